islbleed supply current in power-down
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

* LO and RF at rest, as in a sleeping radio
.param arf=0 alo=0 t_en=10n

* supply steady, en falls after the operating point
vdd vdd 0 {vdd}
vref nref 0 0.5
ven endrive 0 pwl(0 {vdd} {t_en} {vdd} {t_en + 100p} 0)
ren endrive enpin 1k
viref iref irefpin 0
xdut rfp rfn lop lon ifp ifn irefpin enpin vdd 0 islbleed

* Gear integration, because the trapezoidal rule rings on the idle nodes at these long steps.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(viref) v(irefpin) v(enpin) v(ifp) v(ifn) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.vg) v(xdut.xcore.vbp)
tran 2n 6.1u 0 20n
wrdata sleep.txt i(vdd) i(viref) v(irefpin) v(enpin) v(ifp) v(ifn) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.vg) v(xdut.xcore.vbp)
.endc
.end
