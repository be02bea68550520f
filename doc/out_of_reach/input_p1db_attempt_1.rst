input_p1db at ss_cold, attempt 1
================================

Change: revision 2 with the quad gate level 40 mV lower (vlo replica resistor 7.6 to 6.7 kohm).

Run: ``signoff sim signoff/islbleed.toml p1db --corner C --schematic`` at ss_hot and ss_cold, with the
gain testbench beside it, on a copy of the revision 2 cells with this one change.

Result (schematic): P1dB -13.67 dBm at ss_cold with 14.75 dB of gain, and -13.33 dBm at ss_hot with
13.16 dB. At -12 dBm at ss_cold the on switch kept 0.061 V and MPL 0.100 V, with a clip ratio of 0.95.
The gain fell about 0.15 dB at every corner, which the fast, hot corner could not spare.

Design notes, input compression at 1.62 V.
