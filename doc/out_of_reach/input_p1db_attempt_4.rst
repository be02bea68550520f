input_p1db at ss_cold, attempt 4
================================

Change: revision 3 with the quad gate pedestal in n+ diffusion (sky130_fd_pr__res_generic_nd, w 1, l
53.25) instead of res_high_po, fed with the same 1/R current, so that the gate level's pedestal falls at
-40 C and sits 18 mV lower at ss_hot.

Run: ``signoff run signoff/islbleed.toml`` in the clean-clone CI run of commit dca1e63, on the folded
extraction of the core.

Result (extracted): P1dB -12.69 dBm at ss_cold with 14.24 dB of gain, -11.79 dBm at ss_hot, -11.35 dBm at
tt and -10.04 dBm at ff_hot. It was withdrawn, because the pedestal then follows the n+ to poly sheet
ratio, which the kit's corners move together and its statistics hold independent. With n+ at its
typical sheet and poly at its corner, P1dB at ff, 1.62 V, 85 C and low passives fell to -12.59 dBm and
the least gain of 30 mismatch samples at ss_hot to 11.98 dB.

Design notes, a quad gate pedestal in n+ diffusion, and the design review of it (N1 to N4).
