* IF buffer

.subckt if_buffer inp inn vbn ifp ifn vdd vss

* Native followers
* wide for Vgs near 0.1 V at tt, L at the 0.6 flicker floor because longer L loses the 400 MHz into 2 pF
xm4p vdd inp ifp vss sky130_fd_pr__nfet_03v3_nvt w=480 l=0.6 nf=12 ad=81.2 as=69.6 pd=164.06 ps=3.48 nrd=0.0006042 nrs=0.0006042
* same as xm4p
xm4n vdd inn ifn vss sky130_fd_pr__nfet_03v3_nvt w=480 l=0.6 nf=12 ad=81.2 as=69.6 pd=164.06 ps=3.48 nrd=0.0006042 nrs=0.0006042

* Current sinks, 5x the bias diode
* wide for Vdsat of 0.08 V so a 0.1 V drain stays saturated, L 1 for mirror accuracy
xm5p ifp vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20 ad=58 as=63.8 pd=5.8 ps=86.38 nrd=0.000725 nrs=0.000725
* same as xm5p
xm5n ifn vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20 ad=58 as=63.8 pd=5.8 ps=86.38 nrd=0.000725 nrs=0.000725

.ends if_buffer
