* RF transconductor
.subckt gm_stage rfp rfn vg dp dn vss

* input divider, top plates on the gates
* Ca is about two thirds of the gate shunt so that the ratio (0.57) moves little with M1's bias and corner.
xccp gp rfp sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4   $ 0.62 pF, the pins see 0.26 pF
xccn gn rfn sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4
xcap gp vss sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8   $ 0.31 pF against M1's 0.15 pF
xcan gn vss sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8

* gate bias from vg
xrgp vg gp vss sky130_fd_pr__res_high_po_0p69 l=5.25   $ 3 kohm, 9 ns gate settling with the vg replica
xrgn vg gn vss sky130_fd_pr__res_high_po_0p69 l=5.25

* transconductors, 2.25 mA a side
xm1p dp gp sp vss sky130_fd_pr__nfet_01v8 w=130.5 l=0.18 nf=30 ad=18.92 as=20.18 pd=139.2 ps=148.48 nrd=0.002222 nrs=0.002222   $ 11.3 mS with Rs; wider only loads dp and the pins
xm1n dn gn sn vss sky130_fd_pr__nfet_01v8 w=130.5 l=0.18 nf=30 ad=18.92 as=20.18 pd=139.2 ps=148.48 nrd=0.002222 nrs=0.002222

* degeneration, five 165 ohm units a side
xrsp1 sp vss vss sky130_fd_pr__res_high_po_5p73 l=1.626   $ 33 ohm, 74 mV; the replica in the bias block stacks six in series
xrsp2 sp vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsp3 sp vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsp4 sp vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsp5 sp vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsn1 sn vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsn2 sn vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsn3 sn vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsn4 sn vss vss sky130_fd_pr__res_high_po_5p73 l=1.626
xrsn5 sn vss vss sky130_fd_pr__res_high_po_5p73 l=1.626

.ends gm_stage
