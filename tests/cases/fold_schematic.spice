* Fold test pair
.subckt pair in bias out vdd vss
xm1 out in tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.18 nf=3
xm2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1
xr1 vdd out vss sky130_fd_pr__res_high_po_0p69 l=5.25
xc1 in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pair
