* Mixer testbench fixture
.param frf=2.445e9 flo=2.44e9

* reference: 0.5 V across 10 kohm of res_high_po, mirrored into iref
xrref nref nsense 0 sky130_fd_pr__res_high_po_0p69 l=20.12
vsense nsense 0 0
fref 0 iref vsense 1

* enable held high with the supply, as the radio's control logic holds it
een en 0 vdd 0 1

* RF and LO, 50 ohm a side
vrfp rfsp 0 dc 0 sin(0 {arf/2} {frf})
vrfn rfsn 0 dc 0 sin(0 {-arf/2} {frf})
rrfp rfsp rfp 50
rrfn rfsn rfn 50
vlop losp 0 dc 0 sin(0 {alo/2} {flo})
vlon losn 0 dc 0 sin(0 {-alo/2} {flo})
rlop losp lop 50
rlon losn lon 50

* baseband filter inputs
cifp ifp 0 2p
cifn ifn 0 2p

* calibration units at 100 uA, each equal to a resistor of the mixer whose drop a post-script reads
* RL in the quad
xrcal ncal 0 0 sky130_fd_pr__res_high_po_2p85 l=16.45
ical 0 ncal 100u

* one Rs unit of the transconductor
xrcal_rs ncal_rs 0 0 sky130_fd_pr__res_high_po_5p73 l=1.626
ical_rs 0 ncal_rs 100u

* one MPL source resistor unit in the quad
xrcal_mpl ncal_mpl 0 0 sky130_fd_pr__res_high_po_2p85 l=2.44
ical_mpl 0 ncal_mpl 100u
