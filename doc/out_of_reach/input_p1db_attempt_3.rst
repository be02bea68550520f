input_p1db at ss_cold, attempt 3
================================

Change: revision 3, with M1 at L 0.18, switches of W 96, MPL at W 720 L 1, the quad gate level 50 mV
lower, the loop reference 44 mV higher and RL 1.6% longer. The design notes' fourth attempt gives the 20
schematic variants that led to it.

Run: ``signoff run signoff/islbleed.toml`` in the clean-clone CI run of commit 81c0575, on the extracted
core.

Result (extracted): P1dB -13.19 dBm at ss_cold with 14.48 dB of gain, -11.95 dBm at ss_hot, -11.45 dBm at
tt and -9.90 dBm at ff_hot. The row was met at tt, ss_hot and ff_hot for the first time.

Design notes, revision 3.
