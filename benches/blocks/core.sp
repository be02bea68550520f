Mixer core block testbench

* Run with the PDK spinit copied to .spiceinit (ngbehavior=hsa).
* The transconductor, bleed and quad run from ideal bias levels near the bias block's own.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/gm_stage.spice
.include ../../cells/bleed.spice
.include ../../cells/quad.spice
.temp 27

* supply and bias levels
vdd vdd 0 1.8
vgg vg 0 0.925
vbp vbp 0 0.767
vlo vlo 0 1.32

* RF at -30 dBm available and LO 0.8 Vpp differential, 50 ohm a side
vrp rfsp 0 dc 0 sin(0 14.14m 2.445g)
vrn rfsn 0 dc 0 sin(0 -14.14m 2.445g)
rrp rfsp rfp 50
rrn rfsn rfn 50
vlp losp 0 dc 0 sin(0 0.2 2.44g)
vln losn 0 dc 0 sin(0 -0.2 2.44g)
rlp losp lop 50
rln losn lon 50

* core and the buffer's input capacitance
xg rfp rfn vg dp dn 0 gm_stage
xbl vbp dp dn vdd bleed
xq lop lon vlo vlo dp dn outp outn vdd 0 quad
cbp outp 0 240f
cbn outn 0 240f

.control
set num_threads=1

* check the operating point
echo "running op"
op
let i_m1 = 1e3 * @m.xg.xm1p.msky130_fd_pr__nfet_01v8[id]
let i_bleed = 1e3 * @m.xbl.xmpp.msky130_fd_pr__pfet_01v8_lvt[id]
echo "m1_ma = $&i_m1"
echo "bleed_ma = $&i_bleed"
echo "dp_rest = $&v(dp)"
echo "out_rest = $&v(outp)"

* run the mixer and write the quad outputs
echo "running transient"
tran 5p 260n 0 10p
set wr_singlescale
set wr_vecnames
wrdata core.txt v(outp) v(outn) v(rfp) v(rfn) v(dp)
.endc
.end
