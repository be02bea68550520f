* Mixer bias and output common-mode loop
.subckt bias iref en outp outn vg vbp vbl vlo vbn vdd vss

* reference diode
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625   $ 50 uA

* pmos mirror bank
xmnf pfeed iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 nrd=0.008056 nrs=0.008056   $ 22.5 uA
xmpf pfeed pfeed vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029   $ 11.25 uA a finger

* follower sink line
* The sinks get their own diode, because their drains couple the IF common mode into their gates.
xmpn vbnd pfeed vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029   $ 22.5 uA
xmnd vbnd vbnd vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 nrd=0.008056 nrs=0.008056   $ the sinks are 11.1x
xrbn vbnd vbn vss sky130_fd_pr__res_high_po_0p69 l=1.01   $ 1 kohm, filters the diode's noise

* vg line
* One M1 finger on six Rs units carries 1/30 of a side. Its drain sits at M1's own Vds for the same DIBL.
xmnv vcp iref vss vss sky130_fd_pr__nfet_01v8 w=43 l=1 nf=2 ad=6.235 as=12.47 pd=43.58 ps=87.16 nrd=0.006744 nrs=0.006744   $ 27 uA
xmpgd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xmpgv vg vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 nrd=0.01208 nrs=0.01208   $ 75 uA
xrvd vg vrd vss sky130_fd_pr__res_high_po_0p69 l=11.75   $ 6.1 kohm
xm1r vrd vg vrs vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.18 nf=1 ad=1.262 as=1.262 pd=9.28 ps=9.28 nrd=0.06667 nrs=0.06667   $ one M1 finger
xrr1 vrs vr1 vss sky130_fd_pr__res_high_po_5p73 l=1.626   $ six Rs units in series, 30x the core's five in parallel
xrr2 vr1 vr2 vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrr3 vr2 vr3 vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrr4 vr3 vr4 vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrr5 vr4 vr5 vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrr6 vr5 vss vss sky130_fd_pr__res_high_po_5p73 l=1.626

* vbl line
* Eight MPL fingers on one degeneration unit carry 1/6 of MPL's current.
xmnl vbl iref vss vss sky130_fd_pr__nfet_01v8 w=83.2 l=1 nf=4 ad=12.07 as=18.1 pd=84.36 ps=126.54 nrd=0.003486 nrs=0.003486   $ 52 uA, for the 7 pF of MPL gates
xmplr vbl vbl lr vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9 nrd=0.002417 nrs=0.002417
xrlr vdd lr vss sky130_fd_pr__res_high_po_2p85 l=2.44   $ one MPL source unit

* quad gate level
* The replica runs at the quad's current density on a poly drop of 0.29 V.
xmpv vlo pfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725   $ 90 uA, to charge the LO coupling capacitors from en
xm3l vlo vlo vx vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208   $ four quad fingers
xrx vx vss vss sky130_fd_pr__res_high_po_0p69 l=5.68   $ 3.2 kohm

* output common-mode sense
* Each sense resistor is bypassed so that the amplifier's input capacitance makes no pole in the loop.
xrsp1 outp rsp1 vss sky130_fd_pr__res_high_po_0p35 l=20.55   $ 80 kohm, 53 RL, in four segments
xrsp2 rsp1 rsp2 vss sky130_fd_pr__res_high_po_0p35 l=20.55
xrsp3 rsp2 rsp3 vss sky130_fd_pr__res_high_po_0p35 l=20.55
xrsp4 rsp3 sense vss sky130_fd_pr__res_high_po_0p35 l=20.55
xrsn1 outn rsn1 vss sky130_fd_pr__res_high_po_0p35 l=20.55
xrsn2 rsn1 rsn2 vss sky130_fd_pr__res_high_po_0p35 l=20.55
xrsn3 rsn2 rsn3 vss sky130_fd_pr__res_high_po_0p35 l=20.55
xrsn4 rsn3 sense vss sky130_fd_pr__res_high_po_0p35 l=20.55
xcsp sense outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF, bottom plate on the output
xcsn sense outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* common-mode reference
* The reference sits halfway between VDD and a 0.39 V pedestal, so the swing stays centred as the supply moves.
xmpr ped pfeed vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058   $ 11.25 uA
xrped1 ped rped vss sky130_fd_pr__res_high_po_0p69 l=22.09   $ 22 kohm in two segments
xrped2 rped pedb vss sky130_fd_pr__res_high_po_0p69 l=22.09
xrrt1 vdd rrt1 vss sky130_fd_pr__res_high_po_0p35 l=25.93   $ 100 kohm in four segments
xrrt2 rrt1 rrt2 vss sky130_fd_pr__res_high_po_0p35 l=25.93
xrrt3 rrt2 rrt3 vss sky130_fd_pr__res_high_po_0p35 l=25.93
xrrt4 rrt3 ref vss sky130_fd_pr__res_high_po_0p35 l=25.93
xrrb1 ref rrb1 vss sky130_fd_pr__res_high_po_0p35 l=25.93
xrrb2 rrb1 rrb2 vss sky130_fd_pr__res_high_po_0p35 l=25.93
xrrb3 rrb2 rrb3 vss sky130_fd_pr__res_high_po_0p35 l=25.93
xrrb4 rrb3 ped vss sky130_fd_pr__res_high_po_0p35 l=25.93

* error amplifier
xmnt tail iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.009062 nrs=0.009062   $ 20 uA
xmir mirror ref dega vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725   $ lvt keeps the tail saturated at 1.62 V
xmis ctrl sense degb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xrda dega tail vss sky130_fd_pr__res_high_po_0p69 l=20.17   $ 10 kohm, for slew
xrdb degb tail vss sky130_fd_pr__res_high_po_0p69 l=20.17
xmpa mirror mirror loada vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625   $ lvt leaves the input pair its drain headroom at 1.62 V
xmpb ctrl mirror loadb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xrla vdd loada vss sky130_fd_pr__res_high_po_0p69 l=20.17   $ 10 kohm, the same drop as the steering device
xrlb vdd loadb vss sky130_fd_pr__res_high_po_0p69 l=20.17

* dominant pole, returned to vdd so that ctrl starts with the steering device off
xcc ctrl vdd sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5   $ 1.2 pF

* vbp line
* A bleed replica diode holds vbp from power-up, and the amplifier trims it by steering part of its feed.
xmnb vbp iref vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=4 ad=18.56 as=27.84 pd=129.16 ps=193.74 nrd=0.002266 nrs=0.002266   $ 80 uA feed
xmpx vbp ctrl xs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625   $ steers 8 to 29 uA over the corners at ss
xrxs vdd xs vss sky130_fd_pr__res_high_po_0p69 l=20.17   $ 10 kohm
xmpbr vbp vbp brs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725   $ one bleed finger of 24
xrbr vdd brs vss sky130_fd_pr__res_high_po_0p69 l=5.07   $ 2.88 kohm, 24x the bleed's degeneration

* power-down
* With en low every NMOS line goes to vss and every PMOS gate to vdd, so each core device is off.
xmie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905   $ minimum inverter
xmpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xmcl iref enb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833   $ holds iref near 20 mV while it sinks the reference
xmsg vg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ line pull-downs: their feeds are off, so they hold only leakage
xmsl vlo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmsn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmuf pfeed en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29   $ pull-ups of the PMOS gates, as small
xmuc vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmul vbl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmub vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmua ctrl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmsd pedb en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625   $ opens the reference divider; about 100 ohm, 2 mV on ped

.ends bias
