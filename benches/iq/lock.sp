islbleed_iq divider lock
.include $ROOT/cells/islbleed_iq.spice
.include $ROOT/benches/iq/sources.spice

* doubled LO 0.8 Vpp differential
.param alo2=0.4
.csparam tstop={21n + 400/flo2}

vdd vdd 0 {vdd}
vref nref 0 0.5
xdut lo2p lo2n iref en irefi irefq loip loin loqp loqn vdd 0 islbleed_lo

* each core's reference diode, as in its bias block
xmri irefi irefi 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625
xmrq irefq irefq 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625

* quads held at their operating point
* Each side sinks the mean quad current, the gate level sits at the bias block's vlo, and both outputs
* are held at the common-mode loop's reference with the load sources off.
vlo vlo 0 0.94
vout outh 0 {(vdd + 0.39)/2}
xquadi loip loin vlo vlo vdd dpi dni outh outh vdd 0 quad
xquadq loqp loqn vlo vlo vdd dpq dnq outh outh vdd 0 quad
idpi dpi 0 0.66m
idni dni 0 0.66m
idpq dpq 0 0.66m
idnq dnq 0 0.66m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xquadi.glp) v(xquadi.gln) v(xquadq.glp) v(xquadq.gln)
tran 5p $&tstop 0 10p
wrdata lock.txt v(xdut.lip) v(xdut.lin) v(xdut.lqp) v(xdut.lqn) v(xquadi.glp) v(xquadi.gln) v(xquadq.glp) v(xquadq.gln)
.endc
.end
