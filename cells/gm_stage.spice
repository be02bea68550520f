* RF transconductor
.subckt gm_stage rfp rfn vg dp dn vss

* input coupling, top plate on the gate side
xccp gp rfp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF, 33 ohm at 2.44 GHz
xccn gn rfn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* gate bias from vg
xrgp vg gp vss sky130_fd_pr__res_high_po_0p69 l=9.5    $ 3 kohm, 6 ns with Cc
xrgn vg gn vss sky130_fd_pr__res_high_po_0p69 l=9.5

* transconductors, 1.45 mA a side
xm1p dp gp sp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.003625 nrs=0.003625   $ 4.5 mS in circuit; 4 um fingers as in the bias replica
xm1n dn gn sn vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.003625 nrs=0.003625

* degeneration, four 212 ohm units in parallel a side
xrsp1 sp vss vss sky130_fd_pr__res_high_po_2p85 l=0.6   $ 53 ohm, 77 mV drop; unit shared with the replica
xrsp2 sp vss vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsp3 sp vss vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsp4 sp vss vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsn1 sn vss vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsn2 sn vss vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsn3 sn vss vss sky130_fd_pr__res_high_po_2p85 l=0.6
xrsn4 sn vss vss sky130_fd_pr__res_high_po_2p85 l=0.6

.ends gm_stage
