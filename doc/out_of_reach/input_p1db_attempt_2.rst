input_p1db at ss_cold, attempt 2
================================

Change: revision 2 with the loop reference 30 mV higher (pedestal resistor 17 to 22 kohm).

Run: ``signoff sim signoff/islbleed.toml p1db --corner C --schematic`` at ss_hot and ss_cold, with the
gain testbench beside it, on a copy of the revision 2 cells with this one change.

Result (schematic): P1dB -13.95 dBm at ss_cold with 14.87 dB of gain, and -13.66 dBm at ss_hot with
13.37 dB. At -12 dBm at ss_cold the on switch kept 0.048 V and MPL 0.087 V, with a clip ratio of 1.00:
the higher reference moved the bind from the switches to MPL's saturation at the crest.

Design notes, input compression at 1.62 V.
