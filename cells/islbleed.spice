* islbleed top level
.subckt islbleed rfp rfn lop lon ifp ifn iref en vdd vss
xcore rfp rfn lop lon ifp ifn iref en vlo vlo vlo dp dn vdd vss islbleed_core
.ends islbleed

* The quad gate-bias ends and the quad source nodes are ports here so that a testbench can hold
* the quad switched and drive the IF path alone.
.subckt islbleed_core rfp rfn lop lon ifp ifn iref en vlop vlon vlo dp dn vdd vss

xbias iref en outp outn vg vbp vbl vlo vbn vdd vss bias
xgm rfp rfn vg dp dn vss gm_stage
xbleed vbp dp dn vdd bleed
xquad lop lon vlop vlon vbl dp dn outp outn vdd vss quad
xbuf outp outn vbn ifp ifn vdd vss if_buffer

* estimated wire loads between blocks
* The source nodes dp and dn join three drawn blocks, whose extraction carries their wiring, and the IF
* outputs leave the drawn buffer for the filter's 2 pF input.
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vg vg vss 10f
cw_vlo vlo vss 10f
cw_vbp vbp vss 15f
cw_vbl vbl vss 15f

.ends islbleed_core
