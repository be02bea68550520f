islbleed function from a supply ramp
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

* RF at -30 dBm available, LO 0.8 Vpp differential
.param arf=28.28m alo=0.4

* supply and reference ramp together
vdd vdd 0 pwl(0 0 20n {vdd})
vref nref 0 pwl(0 0 20n 0.5)
xdut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.vg) v(xdut.xcore.vbp) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn)
tran 5p 700n 0 20p
wrdata function.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.vg) v(xdut.xcore.vbp) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn)
.endc
.end
