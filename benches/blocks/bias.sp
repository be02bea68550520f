Bias block testbench

* Run with the PDK spinit copied to .spiceinit (ngbehavior=hsa).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/bias.spice
.temp 27

* supply and reference
vdd vdd 0 1.8
iref vdd iref 50u

* loads: the gate networks of the core, the follower sink gates
xb iref vg vbp vlo vbn vdd 0 bias
rgp vg gp 3k
rgn vg gn 3k
cgp gp 0 2p
cgn gn 0 2p
rbp vlo glp 5k
rbn vlo gln 5k
clp glp 0 1p
cln gln 0 1p
cbn vbn 0 7p

.control
set num_threads=1

* check the operating point
echo "running op"
op
let i_bias_ua = -1e6 * i(vdd) - 50
echo "vg = $&v(vg)"
echo "vbp = $&v(vbp)"
echo "vlo = $&v(vlo)"
echo "vbn = $&v(vbn)"
echo "replica_drain = $&v(xb.dr)"
let i_m1r = 1e6 * @m.xb.xm1r.msky130_fd_pr__nfet_01v8[id]
let i_mpr = 1e6 * @m.xb.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
let i_mpq = 1e6 * @m.xb.xmpq.msky130_fd_pr__pfet_01v8_lvt[id]
echo "replica_m1_ua = $&i_m1r"
echo "replica_bleed_ua = $&i_mpr"
echo "forced_iq_ua = $&i_mpq"
echo "bias_supply_ua = $&i_bias_ua"
.endc
.end
