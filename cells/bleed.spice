* Current bleed
.subckt bleed vbp dp dn vdd

* 1.03 mA a side, 71% of the transconductor current
xmpp dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.5 nf=20 ad=6.38 as=7.018 pd=49.8 ps=54.78 nrd=0.006591 nrs=0.006591   $ low Vt: a standard pfet needs Vsg above 1.62 V at ss_cold
xmpn dn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=0.5 nf=20 ad=6.38 as=7.018 pd=49.8 ps=54.78 nrd=0.006591 nrs=0.006591

.ends bleed
