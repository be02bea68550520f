input_p1db at ss_cold, bound
============================

At 1 dB of compression each quad output swings in proportion to the small-signal gain, and at 1.62 V the
stack below and above the two swings is fixed: M1's floor at the RF peak (dp at least 0.29 V at ss_cold),
the on switch's margin (about 0.085 V at -40 C, 0.13 V at 85 C) and MPL's saturation (about 0.19 V). With
the printed terms the stack leaves 0.505 V a side, a ceiling of 12.8 dB at ss_cold. The transistors, at
0.96 dB of P1dB per dB of gain (model ablations on the fitted cards), put the ceiling at about 13.2 dB.

The gain spreads about 2 dB over the 1.62 V cases, with RL's resistor corner and temperature and the
switching efficiency's temperature, and the fast, hot corner must keep 12 dB at 1.62 V, so ss_cold sits
above the ceiling. The one lever found that reaches it is M1 at about 0.7 of its current at -40 C,
unchanged at 85 C. That takes the bleed to about 57% at ss_cold and 62% at tt, away from the bleed of
about 70% that the design centres on, and holding 65% instead raises the clip ratio to 1.25 to 1.3.

Design notes, what is left at ss_cold, and the design review of the out-of-reach claim (P1 to P5).
