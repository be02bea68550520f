islbleed IF bandwidth, quad held switched
.include $ROOT/cells/islbleed.spice
.include $ROOT/benches/fixture.spice

.param arf=0 alo=0

vdd vdd 0 {vdd}
vref nref 0 0.5
xdut rfp rfn lop lon ifp ifn iref en vlop vlon vlo dp dn vdd 0 islbleed_core

* hold the quad: one pair's gates 0.2 V up, the other's 0.2 V down
bvlop vlop 0 v = v(vlo) + 0.2
bvlon vlon 0 v = v(vlo) - 0.2

* differential test current into the quad source nodes
itp 0 dp dc 0 ac 1
itn 0 dn dc 0 ac -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100k 1g
let ohm = abs(v(ifp) - v(ifn))
wrdata ifbw.txt ohm
.endc
.end
