* I/Q pair testbench fixture
* The deck sets the IF, fif, before it includes this file.
.include $ROOT/benches/iq/sources.spice
.param flo={flo2/2} frf={flo + fif}

* RF, 50 ohm a side
vrfp rfsp 0 dc 0 sin(0 {arf/2} {frf})
vrfn rfsn 0 dc 0 sin(0 {-arf/2} {frf})
rrfp rfsp rfp 50
rrfn rfsn rfn 50

* baseband filter inputs
cifip ifip 0 2p
cifin ifin 0 2p
cifqp ifqp 0 2p
cifqn ifqn 0 2p

* calibration units at 100 uA, each equal to a resistor of the mixer whose drop a post-script reads
* RL in the quad
xrcal ncal 0 0 sky130_fd_pr__res_high_po_2p85 l=16.45
ical 0 ncal 100u

* one MPL source resistor unit in the quad
xrcal_mpl ncal_mpl 0 0 sky130_fd_pr__res_high_po_2p85 l=2.44
ical_mpl 0 ncal_mpl 100u
