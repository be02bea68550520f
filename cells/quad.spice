* LO switching quad with load current sources
.subckt quad lop lon vlop vlon vbl dp dn outp outn vdd vss

* LO coupling, top plate on the gates
* Two 1.8 pF units a side put about 0.9 of the LO on the gates.
xclp1 glp lop sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclp2 glp lop sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln1 gln lon sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcln2 gln lon sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gate bias
xrbp vlop glp vss sky130_fd_pr__res_high_po_0p69 l=16.4   $ 5 kohm
xrbn vlon gln vss sky130_fd_pr__res_high_po_0p69 l=16.4

* switches, low threshold, 0.33 mA each at rest
* The lvt card is used for its low flicker. Sources share the inner strips because every fF at dp costs
* switching efficiency.
xm3a outp glp dp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64 nrd=0.003021 nrs=0.003021   $ wide and L 0.3 for switching efficiency
xm3b outn gln dp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64 nrd=0.003021 nrs=0.003021
xm3c outp gln dn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64 nrd=0.003021 nrs=0.003021
xm3d outn glp dn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=15.66 as=13.92 pd=113.22 ps=100.64 nrd=0.003021 nrs=0.003021

* loads, 2.85 um wide for matching
xrlp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=16.45   $ 2.03 kohm, 0.70 V drop at 0.35 mA
xrln vdd outn vss sky130_fd_pr__res_high_po_2p85 l=16.45

* load current source degeneration, six 400 ohm units in parallel a side
xrdp1 vdd loadsp vss sky130_fd_pr__res_high_po_2p85 l=2.44   $ 26 mV drop, unit shared with the vbl replica
xrdp2 vdd loadsp vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdp3 vdd loadsp vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdp4 vdd loadsp vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdp5 vdd loadsp vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdp6 vdd loadsp vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdn1 vdd loadsn vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdn2 vdd loadsn vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdn3 vdd loadsn vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdn4 vdd loadsn vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdn5 vdd loadsn vss sky130_fd_pr__res_high_po_2p85 l=2.44
xrdn6 vdd loadsn vss sky130_fd_pr__res_high_po_2p85 l=2.44

* load current sources, 0.31 mA a side
* Their drain capacitance sets the load pole near 110 MHz, so no load capacitor is drawn.
xmplp outp vbl loadsp vdd sky130_fd_pr__pfet_01v8 w=720 l=1 nf=48 ad=104.4 as=108.75 pd=733.9 ps=764.5 nrd=0.000403 nrs=0.000403   $ L 1 for headroom at the 1.62 V crest
xmpln outn vbl loadsn vdd sky130_fd_pr__pfet_01v8 w=720 l=1 nf=48 ad=104.4 as=108.75 pd=733.9 ps=764.5 nrd=0.000403 nrs=0.000403

.ends quad
