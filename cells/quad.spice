* LO switching quad
.subckt quad lop lon vlop vlon dp dn outp outn vdd vss

* LO coupling, top plate on the gates
xclp glp lop sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ 1 pF against about 0.1 pF of gates
xcln gln lon sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias
xrbp vlop glp vss sky130_fd_pr__res_high_po_0p69 l=16.4   $ 5 kohm
xrbn vlon gln vss sky130_fd_pr__res_high_po_0p69 l=16.4

* switches, 0.21 mA each at rest; drain strips outside keep the source node small
xm3a outp glp dp vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48 nrd=0.006042 nrs=0.006042   $ near weak inversion for a sharp commutation, L 0.3 for output resistance
xm3b outn gln dp vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48 nrd=0.006042 nrs=0.006042
xm3c outp gln dn vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48 nrd=0.006042 nrs=0.006042
xm3d outn glp dn vss sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48 nrd=0.006042 nrs=0.006042

* loads, 1.7 kohm, 2.85 um wide for matching
xrlp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=13.65   $ 0.71 V drop at 0.42 mA
xrln vdd outn vss sky130_fd_pr__res_high_po_2p85 l=13.65

* load pole near 120 MHz with the drains and the buffer
xcfp outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ 0.42 pF
xcfn outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends quad
