* Mixer bias
.subckt bias iref vg vbp vlo vbn vdd vss

* reference diode
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625   $ 50 uA; sinks in if_buffer are 5x

* follower sink gates, filtered against the reference diode's noise
xrbn iref vbn vss sky130_fd_pr__res_high_po_0p69 l=1.01   $ 1 kohm, 14 ns into the sink gates

* sinks for the pmos lines
xmn1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=82 l=1 nf=4 ad=11.89 as=17.84 pd=83.16 ps=124.7 nrd=0.003537 nrs=0.003537   $ 51.5 uA for the bleed line
xmn2 vpq iref vss vss sky130_fd_pr__nfet_01v8 w=34 l=1 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 nrd=0.008529 nrs=0.008529   $ 21 uA, I_q/20

* bleed line, one finger of the bleed device
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318   $ 1/20 of a bleed side, Vsd near the bleed's own

* quad current line
xmpd vpq vpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmpq vgi vpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725   $ forces I_q/20 into the replica
xmpl vlo vpq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625   $ 42 uA: slews the LO coupling caps at start-up

* replica of one mixer side at 1/20
* The replica's transconductor carries its bleed share plus the forced I_q/20, and vg is its cascode drain,
* so the core quad current follows I_q/20 whatever the bleed mirror error.
xmpr dr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.5 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318   $ one bleed finger
xm3r vgi vlo dr vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625   $ 1/12 of a quad side: lower Vgs puts dr at the mean dp with the LO running
xm1r dr vg sr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725   $ one transconductor finger
xrsr1 sr r1 vss sky130_fd_pr__res_high_po_2p85 l=0.6   $ five units in series, 20x the core's four in parallel
xrsr2 r1 r2 vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsr3 r2 r3 vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsr4 r3 r4 vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsr5 r4 vss vss sky130_fd_pr__res_high_po_2p85 l=0.6

* vg follower
* The replica drain can only be pulled up by I_q/20, which would slew the 4 pF of input coupling for 200 ns,
* so a native follower inside the replica loop drives vg.
xmf vdd vgi vg vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029   $ low Vgs keeps vgi under the pmos source
xmn3 vg iref vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 nrd=0.002417 nrs=0.002417   $ 75 uA, pulls vg down after the start-up overshoot
xcgi vgi vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF, phase margin of the replica loop above 75 deg

* quad gate level: a quad device's Vgs over a poly drop, so dp holds near 0.5 V
xm3l vlo vlo vx vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625   $ near the quad's current density
xrx vx vss vss sky130_fd_pr__res_high_po_0p69 l=24.15   $ 11.9 kohm, tracks the 1/R reference

.ends bias
