islbleed conversion gain
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

* RF at -40 dBm available
.param arf=8.944m alo=0.4

vdd vdd 0 {vdd}
vref nref 0 0.5
xdut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed

* Step at most 6 ps with reltol 1e-4, where halving the step moves the gain by under 0.005 dB.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(xdut.dp) v(xdut.dn) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn) v(rfp) v(rfn) v(ncal_rs) v(xdut.xcore.xgm.gp) v(xdut.xcore.xgm.gn) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn)
tran 1.5p 260n 0 6p
wrdata gain.txt v(ifp) v(ifn) v(xdut.dp) v(xdut.dn) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn) v(rfp) v(rfn) v(ncal_rs) v(xdut.xcore.xgm.gp) v(xdut.xcore.xgm.gn) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn)
.endc
.end
