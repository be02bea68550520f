IF buffer block testbench

* Run with the PDK spinit copied to .spiceinit (ngbehavior=hsa).
* Without it the fingered devices bin on total width and fail to find a model.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/if_buffer.spice
.temp 27

* Supplies and input common mode
vdd vdd 0 1.8
vss vss 0 0
vcm cm 0 1.08

* Quad output emulation
* The source resistors are noiseless so the noise figure covers the buffer alone.
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 1.7k noisy=0
rsn sn inn 1.7k noisy=0
csp inp vss 0.75p
csn inn vss 0.75p

* Bias diode, one fifth of the sink
ibias vdd vbn 50u
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=81.74 nrd=0.0145 nrs=0.0145

* Buffer and load
xbuf inp inn vbn ifp ifn vdd vss if_buffer
clp ifp vss 2p
cln ifn vss 2p

.control
set num_threads=1

* Check the operating point
echo "running op"
op
let vgs_m4 = v(inp) - v(ifp)
let vds_m5 = v(ifp)
let i_p_ua = 1e6 * @m.xbuf.xm5p.msky130_fd_pr__nfet_01v8[id]
let i_n_ua = 1e6 * @m.xbuf.xm5n.msky130_fd_pr__nfet_01v8[id]
let i_bias_ua = 1e6 * @m.xdiode.msky130_fd_pr__nfet_01v8[id]
let v_vbn = v(vbn)
print vgs_m4 vds_m5 i_p_ua i_n_ua i_bias_ua v_vbn

* Report the followers
foreach dev m4p m4n
  let {$dev}_vgs = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[vgs]
  let {$dev}_vds = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[vds]
  let {$dev}_vth = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[vth]
  let {$dev}_vdsat = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[vdsat]
  let {$dev}_gm_ms = 1e3 * @m.xbuf.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[gm]
  let {$dev}_gmbs_ms = 1e3 * @m.xbuf.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[gmbs]
  let {$dev}_gds_ms = 1e3 * @m.xbuf.x{$dev}.msky130_fd_pr__nfet_03v3_nvt[gds]
  print {$dev}_vgs {$dev}_vds {$dev}_vth {$dev}_vdsat {$dev}_gm_ms {$dev}_gmbs_ms {$dev}_gds_ms
  let margin = {$dev}_vds - {$dev}_vdsat
  if margin > 0
    echo "{$dev}_region = saturation"
  else
    echo "{$dev}_region = triode"
  end
end

* Report the sinks
foreach dev m5p m5n
  let {$dev}_vgs = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let {$dev}_vds = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let {$dev}_vth = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_01v8[vth]
  let {$dev}_vdsat = @m.xbuf.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let {$dev}_gm_ms = 1e3 * @m.xbuf.x{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let {$dev}_gds_ms = 1e3 * @m.xbuf.x{$dev}.msky130_fd_pr__nfet_01v8[gds]
  print {$dev}_vgs {$dev}_vds {$dev}_vth {$dev}_vdsat {$dev}_gm_ms {$dev}_gds_ms
  let margin = {$dev}_vds - {$dev}_vdsat
  if margin > 0
    echo "{$dev}_region = saturation"
  else
    echo "{$dev}_region = triode"
  end
end

* Report the bias diode
let diode_vgs = @m.xdiode.msky130_fd_pr__nfet_01v8[vgs]
let diode_vth = @m.xdiode.msky130_fd_pr__nfet_01v8[vth]
let diode_vdsat = @m.xdiode.msky130_fd_pr__nfet_01v8[vdsat]
let diode_gm_ms = 1e3 * @m.xdiode.msky130_fd_pr__nfet_01v8[gm]
print diode_vgs diode_vth diode_vdsat diode_gm_ms

* Measure gain, bandwidth and input capacitance
echo "running ac"
ac dec 100 100k 10g
let h_buf = mag(v(ifp, ifn) / v(inp, inn))
let h_path = mag(v(ifp, ifn) / v(sp, sn))
let h_side = mag(v(ifp) / v(inp))
meas ac a_buf find h_side at=5e6
meas ac a_diff find h_buf at=5e6
let edge_buf = a_diff / sqrt(2)
meas ac f3db_buf when h_buf=edge_buf fall=1
meas ac a_path find h_path at=5e6
let edge_path = a_path / sqrt(2)
meas ac f3db_path when h_path=edge_path fall=1
let c_in = imag((v(sp) - v(inp)) / 1.7k / v(inp)) / (2 * pi * frequency) - 0.75p
meas ac c_in_5m find c_in at=5e6
let a_buf_db = 20 * log10(a_buf)
let bw_buf_mhz = f3db_buf / 1e6
let bw_path_mhz = f3db_path / 1e6
let c_in_ff = c_in_5m * 1e15
print a_buf a_buf_db bw_buf_mhz bw_path_mhz c_in_ff

* Refer the buffer noise to its differential input
set a_diff_value = "$&a_diff"
echo "running noise"
noise v(ifp,ifn) vsp lin 2 100k 5meg
setplot previous
let en_in_100k_nv = 1e9 * onoise_spectrum[0] / $a_diff_value
let en_in_5m_nv = 1e9 * onoise_spectrum[1] / $a_diff_value
print en_in_100k_nv en_in_5m_nv

* Sweep the p input below 0 V and track the sink
echo "running dc"
save v(inp) v(ifp) @m.xbuf.xm5p.msky130_fd_pr__nfet_01v8[vdsat] @m.xbuf.xm5p.msky130_fd_pr__nfet_01v8[id]
dc vsp 0 -1.2 -0.002
let vin = v(inp)
let vout = v(ifp)
let vdsat_m5 = @m.xbuf.xm5p.msky130_fd_pr__nfet_01v8[vdsat]
let sat_margin = vout - vdsat_m5
let i_sink = @m.xbuf.xm5p.msky130_fd_pr__nfet_01v8[id]

* Find the sink edge and the 0.1 V drain point
meas dc vin_sat_min find vin when sat_margin=0 fall=1
meas dc vout_sat_min find vout when sat_margin=0 fall=1
meas dc i_sink_sat_min find i_sink when sat_margin=0 fall=1
meas dc vin_100m find vin when vout=0.1 fall=1
meas dc vdsat_m5_100m find vdsat_m5 when vout=0.1 fall=1
meas dc i_sink_100m find i_sink when vout=0.1 fall=1
let swing_sat = 1.08 - vin_sat_min
let i_sink_sat_min_ua = 1e6 * i_sink_sat_min
let i_sink_100m_ua = 1e6 * i_sink_100m
print vin_sat_min swing_sat vout_sat_min i_sink_sat_min_ua
print vin_100m vdsat_m5_100m i_sink_100m_ua
.endc

.end
