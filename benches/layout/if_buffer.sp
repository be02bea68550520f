IF buffer follower bandwidth into 2 pF

* supply and the quad output common mode
* The common-mode loop holds the quad outputs halfway between its 0.39 V pedestal and vdd, 1.1 V at tt.
vdd vdd 0 {vdd}
vcm cm 0 {(vdd + 0.39) / 2}

* quad outputs, 1.7 kohm and 0.75 pF a side
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 1.7k
rsn sn inn 1.7k
csp inp 0 0.75p
csn inn 0 0.75p

* sink bias, a diode at one fifth of the sink width fed with 50 uA
ibias vdd vbn 50u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=81.74 nrd=0.0145 nrs=0.0145

* block under test and the baseband filter input
x1 inp inn vbn ifp ifn vdd 0 if_buffer
clp ifp 0 2p
cln ifn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* report the sink current for the log
op
let sink_ua = 1e6 * (-i(vdd) - 50e-6) / 2
let out_v = v(ifp)
echo "sink_ua = $&sink_ua"
echo "out_v = $&out_v"

* write the follower response and the response from the quad side
* Any earlier file is removed first, so that the post can only read this run's response.
shell rm -f if_buffer.txt
ac dec 100 100k 10g
let follower = mag(v(ifp, ifn) / v(inp, inn))
let path = mag(v(ifp, ifn) / v(sp, sn))
wrdata if_buffer.txt follower path
.endc
.end
