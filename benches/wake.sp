islbleed wake-up from power-down
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

* RF at -30 dBm available, LO 0.8 Vpp differential, as in the function bench
.param arf=28.28m alo=0.4 t_en=10n

* supply steady, en rises through 1 kohm with a 100 ps edge
vdd vdd 0 {vdd}
vref nref 0 0.5
ven endrive 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren endrive enpin 1k
xdut rfp rfn lop lon ifp ifn iref enpin vdd 0 islbleed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(enpin) v(xdut.dp) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn)
tran 5p 710n 0 20p
wrdata wake.txt v(ifp) v(ifn) v(rfp) v(rfn) v(enpin) v(xdut.dp) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn)
.endc
.end
