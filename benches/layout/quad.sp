Quad load pole, held switched

* supply and bias lines
* vlop and vlon sit 0.2 V either side of vlo, so one pair is on. Cl is open at DC, so the LO pins only
* see their 50 ohm sources.
vdd vdd 0 {vdd}
vlop vlop 0 1.50
vlon vlon 0 1.10

* vbl replica of the bias block, fed with its 20 uA
* A fixed vbl of 0.568 V, right at tt, drives the outputs to 0.49 V at ss_hot and 1.83 V at ff_hot, so the
* line comes from the replica diode instead and MPL carries its 0.32 mA at every corner.
ibl vbl 0 20u
xmplr vbl vbl lr vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0.009667 nrs=0.009667
xrlr1 vdd lr1 0 sky130_fd_pr__res_high_po_2p85 l=2.44
xrlr2 lr1 lr2 0 sky130_fd_pr__res_high_po_2p85 l=2.44
xrlr3 lr2 lr3 0 sky130_fd_pr__res_high_po_2p85 l=2.44
xrlr4 lr3 lr 0 sky130_fd_pr__res_high_po_2p85 l=2.44
vlos losp 0 0
vlns losn 0 0
rlop losp lop 50
rlon losn lon 50

* source node sinks and the differential test current
idp dp 0 0.76m
idn dn 0 0.76m
itest dn dp dc 0 ac 1

* block under test
x1 lop lon vlop vlon vbl dp dn outp outn vdd 0 quad

* buffer inputs
cbp outp 0 0.25p
cbn outn 0 0.25p

* common-mode sense network, 75 kohm a side
xrsp outp sense 0 sky130_fd_pr__res_high_po_0p35 l=79.7
xrsn outn sense 0 sky130_fd_pr__res_high_po_0p35 l=79.7

.control
set num_threads=1

* find the differential transimpedance and its -3 dB point
ac dec 50 1meg 5g
let z_diff = mag(v(outp) - v(outn))
meas ac z_low find z_diff at=1e6
let edge = z_low / sqrt(2)
meas ac pole when z_diff=edge fall=1
let pole_mhz = pole / 1e6
let held_kohm = z_low / 1e3
echo "pole_mhz = $&pole_mhz"
echo "held_kohm = $&held_kohm"

* report the operating point for the log
op
print v(vbl) v(outp) v(outn) v(dp) v(dn) v(x1.loadsp) v(x1.loadsn)
.endc
.end
