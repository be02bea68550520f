islbleed conversion gain
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

* RF at -40 dBm available
.param arf=8.944m alo=0.4

vdd vdd 0 {vdd}
vref nref 0 0.5
xdut rfp rfn lop lon ifp ifn iref vdd 0 islbleed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(ncal) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.dp) v(xdut.dn)
tran 5p 260n 0 10p
wrdata gain.txt v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) v(ncal) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.dp) v(xdut.dn)
.endc
.end
