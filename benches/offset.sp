islbleed IF offset
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

* RF at rest, LO running
.param arf=0 alo=0.4

vdd vdd 0 {vdd}
vref nref 0 0.5
xdut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(xdut.dp) v(xdut.dn) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn)
tran 5p 101n 0 20p
wrdata offset.txt v(ifp) v(ifn) v(xdut.dp) v(xdut.dn) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn)
.endc
.end
