islbleed input compression
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

* levels in dB below 1 mW available, from a 100 ohm differential source
.param arf=28.28m alo=0.4

vdd vdd 0 {vdd}
vref nref 0 0.5
xdut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.xquad.glp) v(xdut.xcore.xquad.gln) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn) v(rfp) v(rfn) v(ncal_rs) v(xdut.xcore.xgm.gp) v(xdut.xcore.xgm.gn) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn)
foreach below 30 18 15 12 10 8
  let emf = sqrt(8*100*1e-3*10^(-$below/10))
  let half = emf/2
  alter @vrfp[sin] = [ 0 $&half 2.445e9 ]
  let neg = -half
  alter @vrfn[sin] = [ 0 $&neg 2.445e9 ]
  tran 5p 260n 0 20p
  wrdata p1db_minus_$below v(ifp) v(ifn) v(xdut.dp) v(xdut.dn) v(xdut.xcore.xquad.glp) v(xdut.xcore.xquad.gln) v(vdd) v(ncal) v(ncal_mpl) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.xquad.loadsp) v(xdut.xcore.xquad.loadsn) v(rfp) v(rfn) v(ncal_rs) v(xdut.xcore.xgm.gp) v(xdut.xcore.xgm.gn) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn)
  destroy all
end
.endc
.end
