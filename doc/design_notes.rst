Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that is now in
the cells or testbenches. Figures are from the schematic at the typical corner unless a corner is named.
They come from one-corner runs of the project's testbenches on trial copies of the cells, except where a
sign-off run is named.

Junction resistance of fingered devices
---------------------------------------

The first fingered devices carried about half the current of a single finger of the same total width
(80 um in 20 fingers: 103 uA a finger against 209 uA). The source and drain square counts ``nrs`` and
``nrd`` had been written per finger (0.29/Wf), but the kit's BSIM4 cards take them for the whole device,
so the source resistance was 20 times too high. Every device now uses ``nrd = nrs = 0.29/W`` with W the
total width.

Reference current not reaching the mirrors
------------------------------------------

The first bias netlist fed its mirrors from a diode on ``vbn`` and left the ``iref`` port unconnected,
so every current was zero. The reference diode now sits on ``iref``, and the follower sink line
``vbn`` is taken from it through a 1 kohm res_high_po.

Bleed device headroom at ss_cold
--------------------------------

A standard pfet_01v8 needs a source-gate voltage of about 1.6 V for 1 mA at W 60 um, L 0.5 um, and its
threshold rises further at -40 C, so the bleed could not be biased from a 1.62 V supply. The bleed and the
bias PMOS lines use pfet_01v8_lvt, which gives the same overdrive at about 0.45 V less source-gate voltage.

Slow start-up of vg and vlo
---------------------------

From the supply ramp, vg was pulled up only by the replica's I_q/20 (17.5 uA) through the 4 pF of input
coupling, and took 200 ns to arrive. A native follower inside the replica loop now drives vg. The quad gate
level vlo still slews the two 1 pF LO coupling capacitors through the 5 kohm gate resistors, so its
generator current was raised to 42 uA and its decoupling capacitor removed. While vlo is still low the
replica quad is off and vg overshoots to about 1.6 V, and with a 25 uA follower sink it came down too
slowly: at ss, 1.98 V, 85 C, I_q settled at 322 ns. The sink is now 75 uA, and 0.1 pF at the follower
gate keeps the replica loop's phase margin near 80 deg. I_q is within 1% by 170 to 219 ns at the
sign-off corners and by 238 ns in that case, so the function testbench takes its DFT window from 300 ns
to 500 ns and fails if I_q has not settled by 300 ns.

Switching efficiency below the budget
-------------------------------------

With the 0.8 Vpp differential LO the quad commutes the RF current with an efficiency of 0.75 to 0.85,
where the budget assumed 0.97. The transition of a pair near weak inversion spans about 0.15 V of
differential gate voltage, a fifth of each LO period. Wider switches and longer L (W 16 to 64 um, L 0.15
to 0.5 um) moved it by less than 0.1. The transconductor was widened to 80 um to recover the gain.

Gain against compression
------------------------

The first cut with RL 2.6 kohm and I_q 0.35 mA reached 16.4 dB but compressed by 4.7 dB at -15 dBm,
because each quad output had to swing 0.8 V. RL is back at 1.7 kohm with I_q 0.42 mA. The remaining
compression comes from the transconductor and from the RF current exceeding I_q at the peaks. The
degeneration was swept at the typical corner (p1db testbench, schematic):

======================  ==========  ===========
M1 width, Rs            gain (dB)   P1dB (dBm)
======================  ==========  ===========
80 um, 53 ohm           13.86       -15.6
80 um, 70 ohm           12.60       -14.2
80 um, 103 ohm          10.58       -11.9
160 um, 87 ohm          11.58       -13.2
160 um, 103 ohm         10.61       -12.2
======================  ==========  ===========

No point meets both 12 dB and -12 dBm. The first cut keeps 53 ohm for its gain margin over the corners,
and the input_p1db row stays on the pending list.

At ss_hot and -12 dBm (1.62 V, 85 C, schematic) the voltage across Rs shows each M1 current swinging
from 0.65 to 2.0 mA around 1.3 mA, while the bleed takes about 0.95 mA and I_q is 0.38 mA. Each quad
side is therefore cut off near the RF troughs, and its source node jumps from 0.37 to 0.69 V. For a
given clip ratio (RF current over I_q, 1.27 at -12 dBm) the conversion gain is set by the load drop and
the switching efficiency alone: (2/pi) times the switching efficiency, the node and follower losses, 1.27
and the load drop, over 0.112 V. With the measured efficiency of about 0.8 and a 0.71 V drop this gives
about 10.7 dB. Holding 12.5 dB would need a drop of about 0.88 V, which leaves the quad outputs at
about 0.2 V at the -12 dBm peak on a 1.62 V supply. The row needs a higher switching efficiency, not
another degeneration value.

Testbench file names in ngspice loops
-------------------------------------

``wrdata p1db_$level.txt`` failed because ngspice read ``level.txt`` as the variable name. The files are
written as ``p1db_minus_$below`` instead.

Revision 2
==========

Revision 2 takes part of the quad current off RL with PMOS load current sources (MPL), holds the output
common mode with a loop through the bleed, attenuates the RF at the M1 gates with a capacitive divider,
and degenerates the bleed pair. The entries below are the failures met while it was built. Figures are
from one-corner runs of the sign-off testbenches (``signoff sim signoff/islbleed.toml BENCH --corner C``),
on the schematic where ``--schematic`` is named and on the extracted core otherwise.

Quad noise of the first cut
---------------------------

In the first cut the quad's noise term was 5.8 nV/rtHz at 100 kHz. With the quad held switched, each
on switch is a cascode on its source node, and its gate-referred noise (almost all flicker at 100 kHz)
drives a current of about v_n/Z_dp into the output, where Z_dp is the low-frequency impedance at dp:
M1's output resistance in parallel with the bleed's. Revision 2 runs M1 at 2.5 mA with L 0.15 um, so
Z_dp fell to about 1.4 kohm, and the same switches gave 10.5 nV/rtHz, which took the total to
12.5 nV/rtHz against the 10 of the specification (noise testbench at tt, schematic). The gate-bias
resistors add nothing here, because each gate line drives one on switch of each pair and their noise
cancels in the difference.

The switches are now nfet_01v8_lvt. The kit's low-threshold card has far less flicker at this size,
and the quad term fell to 1.8 nV/rtHz with the gain unchanged (13.90 against 13.86 dB, schematic). A
longer standard switch (L 0.5 um) was tried first: its term rose to 11.7 nV/rtHz and the gain fell by
1.4 dB, because the larger gate loads dp.

Common-mode loop out of range at ss_cold
----------------------------------------

The loop testbench found no crossover at ss_cold (loop gain -3.7 dB at 100 kHz). The operating point
showed the sensed common mode 84 mV above the reference with the steering device fully on: the bleed
feed had been raised with the M1 current, and at 1.62 V and -40 C the steered share could not take the
bleed down far enough. The feed is now 80 uA, and the loop holds 68 to 72 deg of phase margin with 32 to
36 dB of gain at 100 kHz at the four corners (schematic).

Gain spread over the corners
----------------------------

The first revision 2 numbers spread from 10.09 dB (ff_hot) to 12.68 dB (ss_cold), 2.6 dB against the
1.0 dB of the gain window (gain testbench, schematic). The product (2/pi) eta alpha Gm RL A_buf splits it:
RL moves from 1345 to 1777 ohm over the resistor corners (1.9 dB), the switching efficiency eta falls from
0.75 at -40 C to 0.67 at 85 C (0.9 dB), and alpha Gm moves by 0.2 to 0.9 dB. Four levers were tried:

=========================================================  ==============================================
Change                                                     Effect (schematic)
=========================================================  ==============================================
LO coupling 1.3 to 1.8 pF, then 3.6 pF a side              ff_hot +0.22 dB, then +0.27; ss_cold +0.07
A threshold-referred share of the M1 current, (V0-Vgs)/R   ff_hot +0.07 dB; at ss_cold the loop ran out
                                                           of range (I_q 0.23 mA), so it was withdrawn
Lower I_q at ff_hot (loop reference raised)                ff_hot +0.15 dB (eta 0.686 to 0.703)
M1 at 2.5 mA instead of 2.25 mA, RL 1.5 to 1.9 kohm        every corner up by about the same amount
=========================================================  ==============================================

Only RL and the M1 current move ff_hot enough, and they move every corner. The gain is therefore set so
that ff_hot, the lowest corner, holds 12 dB on the extracted core, and the 1.62 V corners sit above the
12.0 to 12.8 dB window (about 13.3 dB at ss_hot and 14.8 dB at ss_cold). A constant-gm bias for M1 would
make Gm follow 1/R and remove most of the RL term, but it is a self-biased block with its own start-up and
review, and it is not built.

Output capacitance of the drawn quad
------------------------------------

With MPL at 960/2 um the extracted quad's load pole fell to 72.6 MHz at ss_hot against the 80 MHz of its
own row. About 140 fF a side of the extracted output capacitance is inside the PMOS cells (each drain
strip runs 20 um beside its gate), so routing could not recover the 93 fF needed. The load capacitor CF
is dropped: the drains, the switches, the wiring, the sense network and the buffer place the pole at
82.8 MHz at ss_hot on the drawn quad.

Input compression at 1.62 V
---------------------------

input_p1db is met at tt and ff_hot and missed at ss_hot and ss_cold. Three attempts at the 1.62 V
corners were recorded, each with the p1db and gain testbenches on the schematic
(``signoff sim signoff/islbleed.toml p1db --corner C --schematic``, on a copy of the cells with the
one change named):

===========================================  ==================  ==================  =============================
Attempt                                      ss_hot P1dB, gain   ss_cold P1dB, gain  Least margins at -12 dBm,
                                                                                     ss_cold
===========================================  ==================  ==================  =============================
1. Revision 2 with the 20 uA vbl line        -13.83 dBm, 13.32   -14.06 dBm, 14.85   M3 0.040 V, MPL 0.105 V,
                                                                                     c 0.97
2. Quad gate level 40 mV lower (vlo replica  -13.33 dBm, 13.16   -13.67 dBm, 14.75   M3 0.061 V, MPL 0.100 V,
   resistor 7.6 to 6.7 kohm)                                                         c 0.95
3. Loop reference 30 mV higher (pedestal     -13.66 dBm, 13.37   -13.95 dBm, 14.87   M3 0.048 V, MPL 0.087 V,
   resistor 17 to 22 kohm)                                                           c 1.00
===========================================  ==================  ==================  =============================

The attempts ran before the vbl line was raised to 80 uA, which changes its start-up but not its
operating point. Attempt 2 is the best at both corners but lowers the gain by about 0.15 dB at every corner, and the
extracted ff_hot gain has less than 0.3 dB above 12 dB, so it is not taken. In the final clean-clone CI
run, on the extracted core, P1dB is -11.86 dBm at tt, -9.93 at ff_hot, -13.41 at ss_hot and -13.78 at
ss_cold; the README gives the rest of that run.

The bound is the stack of the architecture's headroom budget. At the 1 dB point each quad output swings
0.217 V x 10^((G - 1)/20) / (2 A_buf) peak, with G the small-signal gain and A_buf 0.835. The stack needs
M1's floor at the RF peak (dp at least 0.29 V at ss_cold), the on switch's margin (about 0.13 V), two
swings and MPL's saturation (about 0.19 V). On 1.62 V that leaves at most 0.50 V of swing a side, which
holds up to G of 13.0 dB. At ss_cold the gain is 14.8 dB, because the gain spread over the corners is
2.7 dB (gain spread, above) and ff_hot must hold 12 dB, so the swing needed is 0.64 V and P1dB falls about
2 dB short, as measured. Meeting -12 dBm at 1.62 V needs the spread under about 1 dB, which this bias
cannot give. Revision 3 below shows why a constant-gm bias does not give it either, and takes a fourth
attempt that meets the row at ss_hot.


Model parameters from block runs
--------------------------------

The model bench takes every parameter of ``model/islbleed.va`` from runs of the core (``islbleed_core``),
never of the top level, and compares the model's conversion gain with the transistors' on the gain
stimulus. The splits of the signal path below were run with ``signoff sim signoff/islbleed.toml model
--corner tt,ss_hot,ss_cold,ff_hot --samples 0`` on the extracted core (gm_stage, bleed and quad
extracted, the IF buffer and bias as schematics). gain_error_db is the model less the transistors:

=====================================================================  ======  ======  =======  ======
Split                                                                  tt      ss_hot  ss_cold  ff_hot
=====================================================================  ======  ======  =======  ======
1. Gm from the Rs drop with the quad held, efficiency from an ideal     -0.73   -0.49   -0.50    -1.19
   test current at dp and dn with the LO running
2. Gm and the quad's input both read as the current at the gm_stage's   -0.06   +0.41   +0.50    -0.94
   drain ports, through zero-volt probes
3. As 2, with the held gates moved so that dp sits at its mean with     +0.00   +0.42   +0.41    -0.85
   the LO running (62 mV lower)
4. As 3, with v_x narrowed where the running quad commutates harder     +0.31   +0.42   +0.41    +0.18
   than its DC steering curve
5. As 4, with the steering curve referred to its plateau, the floor     +0.35   +0.44   +0.44    +0.25
   referred to the transfer's first slope and the source-node pole
   following the root of each side's current (the sign-off bench)
=====================================================================  ======  ======  =======  ======

Split 1 misses at ff_hot. An ideal current at dp divides between the quad with the bleed and the
gm_stage's drain port, which takes back 17 to 20% of it through its drain capacitance and the Miller path
through Cgd to a gate that the divider holds. M1's own current does not flow back into M1, so the
quad's efficiency read that way is about 1.1 dB low. In one run with M1 driven through its gate and the
LO running, the output per ampere at the drain ports was 916 V/A at tt, against 761 V/A for the ideal
test current (extracted, a copy of the model bench's quad deck with the drain-port probes added, run
once outside the project). In split 2 the quad's input is the test current plus the current that the ports carry,
and Gm is what the ports deliver into the held quad. Split 3 lowers Gm by 2% (11.43 to 11.20 mS at tt),
because the held gates had dp 62 mV above its running mean. At ff_hot the running quad's efficiency (0.92)
then exceeded what a tanh fitted to the DC steering curve gives at the gates' LO amplitude, so no
source-node pole could make up the difference. Split 4 narrows v_x to the running efficiency where that
happens, and the source-node pole is then zero.

The bench of split 4 normalised the steering curve by its least-squares tanh, whose swing is 3 to 5%
above the curve's real plateau, while the efficiency is referred to the held transimpedance, which equals
the plateau. Split 5 refers both to the plateau, which narrows v_x only at ff_hot (running efficiency
1.06 times the DC curve's). There the source node cannot follow the LO's edges, which steepens the pair.
The bench fails if that ratio exceeds 1.15.

Three block-run readings are not fitted, or not as first written:

* The clip's width. In the DC transfer of the held quad, the side whose demand reaches zero keeps about
  0.23 mA at tt, because the bleed device leaves saturation as the source node rises. At 2.44 GHz the
  node's capacitance does not follow. A fit to that curve gave 0.3 to 0.5 mA, which cost 0.46 dB of
  small-signal gain. The model rounds the clip over I_q/20.
* The common-mode loop in the DC transfer. With it closed, the loop moved I_q to hold the outputs' mean
  once one side reached its floor, so the transfer holds the bleed gates at their operating point.
* The floor. The transfer's first slope (0.78 to 0.87 of the test current reaches the side) is the
  small-signal division at dp, which the efficiency already holds. Read against the full test current,
  the floor also took that division and bent from the output's rest level, so the model compressed
  1.38 dB early at ss_cold. The floor is now the fall below the first slope.

With split 1's parameters, whose source-node pole was 33 ps at I_q and followed the inverse of each side's
current, the model's P1dB at tt was -15.4 dBm (``benches/records.py`` on that card), 3.5 dB below the
transistors, because the pole's time constant grows at each side's trough and takes RF current with it.
The pole now follows the root of the current, as a switch pair's conductance does in strong inversion.

The first compression comparison interpolated between -40 and -14 dBm, a gap that misplaced the model's
1 dB point by about 0.9 dB at ss_cold (model on a finer grid of levels, run by the review below). The model compression bench now runs the p1db bench's own levels
and fails when the 1 dB point lies between levels more than 3 dB apart. Its figures are in the README.

model_gain compares the model with the top level. Every block run simulates the core with its bias
block, loop and follower, so a slip inside ``islbleed_core`` reaches the block runs and the transistors
alike and leaves the gain error unchanged. What model_gain sees is the top level, the split of the
signal path into the model's terms, and the model itself. The planted LO fault is a gross one (82.7 dB of
gain error at tt) that conversion_gain would also catch.

Crossed corners
---------------

Each block's shortest testbench was run once outside CI at five crossings of process, supply,
temperature and passives that the locked corners do not cover, on the extracted core. Each ran as
``signoff sim CONFIG BENCH --corner C --samples 0`` on scratch copies of the configurations with the
crossings added. The locked corners were not changed.

=================  =====================  ========  ========  ===========  ========  ==========
Crossing           Process, supply,       Divider   Bleed     Quad pole    Gain      Supply
                   temperature, passives  alpha     drain fF  MHz          dB        mA
=================  =====================  ========  ========  ===========  ========  ==========
x_ss_cold_low      ss, 1.62 V, -40 C,     0.574     36.2      113.3        13.52     6.47
                   low
x_ff_hot_lv        ff, 1.62 V, 85 C, low  0.576     37.2      109.7        11.70     6.61
x_ff_hot_lv_high   ff, 1.62 V, 85 C,      0.593     37.6      84.7         12.78     5.16
                   high
x_ss_hot_hv_low    ss, 1.98 V, 85 C, low  0.576     38.0      106.7        12.16     6.91
x_ff_cold_hv_high  ff, 1.98 V, -40 C,     0.593     36.6      92.6         14.93     5.60
                   high
=================  =====================  ========  ========  ===========  ========  ==========

Every block row holds. The conversion gain misses 12 dB at x_ff_hot_lv, which is ff_hot at 1.62 V:
M1's Gm falls 0.23 dB with dp 12 mV lower, the switching efficiency 0.16 dB and the follower 0.15 dB. The
case is kept as the project row conversion_gain_fast_low_supply (ff_hot at 1.62 V), which revision 3
meets (below). The supply
current exceeds 6 mA at the three crossings with low resistors, because iref follows 1/R of res_high_po;
supply_current binds at tt only. Compression, noise, offset and the loop were not run at the crossings.

Revision 3
==========

Revision 3 resizes M1, the switches and the load current sources and lowers the quad gate level, so that
the gain spreads less over the corners and the 1.62 V corners compress later. The entries below are the
failures and findings met on the way. Figures are from one-corner runs of the sign-off testbenches
(``signoff sim signoff/islbleed.toml BENCH --corner C``), on the schematic where ``--schematic`` is named
and on the extracted core otherwise, on trial copies of the cells with the change named.

Constant-gm bias for M1
-----------------------

Revision 2 named a constant-gm bias for M1 as the way to a smaller gain spread. It was checked before it
was designed, and it cannot work with this transconductor. A DC sweep of one M1 side (the revision 2
device, W 120 um L 0.15 on its five Rs units, drain at 0.45 V, at each corner's models and temperature)
gives a transconductance that rises only as the 0.23 to 0.34 power of the drain current near 2.25 mA,
because the short channel is near velocity saturation and Rs takes part of 1/Gm. RL, read through the
kit's res_high_po model at 1 mA, is 1943 ohm at tt, 2271 at ss_hot, 2143 at ss_cold and 1717 at ff_hot.
Holding Gm times RL at its tt value would need M1 at about 0.53 times its current at ss_hot and 1.44
times at ff_hot. At ss_hot that leaves about 1.0 mA a side against a quad current of 0.7 mA, so the bleed
would carry a third of M1's current instead of two thirds and the loop's range would not reach. The bias
was therefore not built.

The extracted gain testbench splits the revision 2 spread as below (alpha Gm and eta as the gain
testbench prints them, RL as above, fast low supply being ff_hot with 1.62 V):

=====================  ======  ======  =======  ======  ===================
Figure                 tt      ss_hot  ss_cold  ff_hot  ff_hot at 1.62 V
=====================  ======  ======  =======  ======  ===================
Gain (dB)              13.61   12.87   14.51    12.23   11.70
alpha Gm (mS)          6.59    5.75    6.43     6.59    6.42
eta                    0.701   0.641   0.720    0.678   0.666
RL (ohm)               1943    2271    2143     1717    1717
=====================  ======  ======  =======  ======  ===================

Between ss_cold and ff_hot at 1.62 V, RL accounts for 1.9 dB and eta for 0.7 dB, while alpha Gm is the
same. RL is the kit's resistor, and its corner and temperature coefficient are not something that a
bias can follow with a transconductance that moves as weakly as this one.

Compression at 1.62 V by mechanism
----------------------------------

The model reproduces the transistors' P1dB at the 1.62 V corners to within 0.6 dB, so its terms were
removed one at a time to see which sets the 1 dB point. The cards are those that the model bench fitted
on the extracted revision 2 core at each corner, and each case ran the model at the p1db levels on a
copy of the card:

======================================================  ===============  ===============
Model card                                              ss_hot P1dB      ss_cold P1dB
======================================================  ===============  ===============
As fitted                                               -12.80 dBm       -13.18 dBm
Transconductor made linear                              -12.51           -12.92
Source-node pole removed                                -12.66           -13.07
Quad current 1.25 times, load source raised with it     -12.90           -13.29
Floor removed                                           -11.01           -11.75
Ceiling removed                                         -11.99           -12.28
Floor and ceiling removed                               -9.91            -10.59
Floor and ceiling widths 0.7 times                      -11.50           -12.11
Gm 1 dB lower                                           -11.88           -12.22
======================================================  ===============  ===============

The output headroom sets the compression, the floor below the output (the on switch and M1 leaving
saturation) more than the load source's ceiling. The clip ratio does not: more quad current leaves P1dB
where it was, and so did 13% more quad current in the transistors (vbl line 80 to 100 uA, p1db
testbench, schematic, no change at either corner). The fixes must therefore lower the floor or the
ceiling, or lower the gain at the 1.62 V corners without lowering it at ff_hot with 1.62 V.

Fourth attempt
--------------

Each change below was run alone and in combination with the p1db testbench at ss_hot and ss_cold and the
gain testbench at tt and ff_hot, which also runs ff_hot at 1.62 V, all on the schematic. The schematic
reads the gain 0.3 to 0.5 dB above the extracted core and P1dB 0.3 to 0.4 dB below it at these corners.

================================================  ======  =======  ======  =======  ======
Change (schematic)                                ss_hot  ss_cold  ss_hot  ss_cold  ff_hot
                                                  P1dB    P1dB     gain    gain     1.62 V
                                                  (dBm)   (dBm)    (dB)    (dB)     gain
================================================  ======  =======  ======  =======  ======
Revision 2                                        -13.82  -14.05   13.35   14.88    11.97
a. M1 L 0.15 to 0.18 (W 130), Ca 0.31 to 0.27 pF  -13.82  -14.24   13.29   15.08    12.50
b. Switches W 64 to 96                            -13.68  -13.99   13.41   14.86    12.29
c. Quad gate level 40 mV lower                    -13.32  -13.67   13.18   14.78    11.84
d. MPL L 2 to 1 (W 960)                           -13.60  -13.87   13.25   14.79    11.87
e. Loop reference 44 mV higher                    -13.67  -13.97   13.40   14.90    12.03
Quad current 13% higher (vbl line 80 to 100 uA)   -13.82  -14.04   13.25   14.84    11.81
a, b, c, d                                        -12.78  -13.60   13.07   14.86    12.39
a, b, c, d, e                                     -12.69  -13.59   13.10   14.87    12.43
a, b (W 128), c, d, e                             -12.38  -13.44   12.96   14.73    12.37
a, b, c, e, MPL W 720 L 1                         -12.90  -13.74   13.12   14.92    12.45
As above, Ca 0.29 pF                              -12.69  -13.59   12.97   14.76    12.30
As above, vbl line 80 to 64 uA                    -12.57  -13.53   13.00   14.76    12.39
f. As above, RL 1.6% longer                       -12.71  -13.63   13.10   14.87    12.50
f, loop reference 44 mV higher                    -12.84  -13.76   13.12   14.88    12.51
f, quad gate level 20 mV lower                    -12.42  -13.48   12.98   14.80    12.34
f, switches W 128                                 -12.40  -13.49   12.94   14.73    12.40
f, vbl line 52 uA                                 -12.67  -13.63   13.11   14.86    12.54
f, vbl line 52 uA, quad gate level 10 mV lower    -12.52  -13.54   13.05   14.83    12.47
f, quad gate level 10 mV lower: revision 3        -12.57  -13.55   13.04   14.84    12.42
================================================  ======  =======  ======  =======  ======

Changes a and b lift ff_hot at 1.62 V by 0.3 to 0.5 dB and the slow corners by 0.2 dB or less. M1's
drain conductance at dp takes part of the RF current that the switches should carry, and it is largest
at the fast corners: 3.9 mS at ff_hot against 2.0 and 2.1 mS at ss_hot and ss_cold, beside 9.5 to 12.8 mS
of switch transconductance (revision 2, operating point of the gain and p1db testbenches' decks with the
LO at rest, schematic). L 0.18 takes about a fifth off it at the same drain voltage (2.64 to 2.16 mS at
tt), and wider switches present a lower impedance at dp. c, d and e lower the floor or raise the
ceiling. Less quad current (the vbl line at 64 uA) lifts ff_hot at 1.62 V by 0.09 dB and P1dB by about 0.1 dB.
52 uA lifts both a little more, but the model's compression no longer follows the transistors there
(model compression with the clip ratio above 1, below).

MPL is drawn at W 720 L 1 (15 um fingers) instead of W 960 L 1, which costs 0.2 dB of P1dB at ss_hot and
keeps the capacitance at the quad outputs below revision 2's. Switches of W 128 gave the best P1dB but add
about a quarter to the switch capacitance at the outputs. Ca first went to 0.27 pF with M1's larger
gate, which put the extracted divider at 0.606 at ss_hot, above the 0.60 of its row (gm_stage
configuration), so it is 0.29 pF. That cost 0.15 dB of gain at every corner, which the lower load source
current and the longer RL give back at ff_hot with 1.62 V. The last 10 mV off the quad gate level buys
0.14 dB of P1dB at ss_hot for 0.08 dB of gain at ff_hot with 1.62 V (0.12 and 0.07 dB on the extracted
core). A loop reference higher still lowers
P1dB, because MPL's margin at the crest then binds. Switches of W 128 or a quad gate level 20 mV lower
would each add about 0.3 dB at ss_hot but take 0.1 to 0.16 dB of the fast corner's gain, whose margin on
the extracted core is 0.06 dB.

Revision 3 on the extracted core
--------------------------------

In the clean-clone CI run of 3124319, revision 3 holds every row of the specification except
input_p1db at ss_cold. Against the revision 2 run (extracted, the same testbenches):

=====================================  ==============  ==============  ==============  ==============
Figure (revision 2, revision 3)        tt              ss_hot          ss_cold         ff_hot
=====================================  ==============  ==============  ==============  ==============
Conversion gain (dB)                   13.61, 13.66    12.87, 12.59    14.51, 14.48    12.23, 12.58
Input P1dB (dBm)                       -11.86, -11.45  -13.41, -11.95  -13.78, -13.19  -9.93, -9.90
Gain at 1.62 V (dB)                                                                    11.70, 12.06
=====================================  ==============  ==============  ==============  ==============

The gain now spreads by 2.4 dB over the corners at 1.62 V (12.06 to 14.48 dB) instead of 2.8 dB, and
the drawn blocks' own rows hold: the divider spans 0.573 to 0.595 against its 0.55 to 0.60 window and
the quad's load pole, at 91.1 MHz at ss_hot, has 11.1 MHz of margin instead of 2.8.

What is left at ss_cold
-----------------------

At ss_cold the gain is 14.48 dB, 2.4 dB above ff_hot at 1.62 V, and P1dB is -13.19 dBm. By the
model (Gm 1 dB lower, above), P1dB would reach -12 dBm with about 1.2 dB less gain at ss_cold, so the
spread between the two 1.62 V corners must shrink from 2.4 to about 1.2 dB. RL's resistor corner and
temperature coefficient account for 1.9 dB of it and the switching efficiency's temperature for most of
the rest. The loads are res_high_po by the specification. A share of M1's current that rises with
temperature was estimated from the M1 sweep above: to take 1.2 dB off ss_cold through a transconductance
that goes as the 0.23 power of the current, M1 would have to run at about 0.55 of its current at -40 C,
and the same share would raise the gain at ss_hot, where the row is now met with 0.05 dB to spare. No
lever of bias or sizing that this work found closes the row at ss_cold, so input_p1db stays pending
there after four recorded attempts.

Crossed corners on revision 3
-----------------------------

The gain testbench was run again at the five crossings on the extracted revision 3 core, as
``signoff sim CONFIG gain --corner C --samples 0`` on a scratch copy of the configuration with the
crossings added. At each crossing it also runs the supply at 1.62 V, because of the row
conversion_gain_fast_low_supply.

=================  ==============================  ===============  ===============
Crossing           Process, temperature, passives  Gain at its      Gain at 1.62 V
                                                   supply (dB)      (dB)
=================  ==============================  ===============  ===============
x_ss_cold_low      ss, -40 C, low                  13.51 (1.62 V)   13.51
x_ff_hot_lv        ff, 85 C, low                   12.06 (1.62 V)   12.06
x_ff_hot_lv_high   ff, 85 C, high                  13.15 (1.62 V)   13.15
x_ss_hot_hv_low    ss, 85 C, low                   11.93 (1.98 V)   11.42
x_ff_cold_hv_high  ff, -40 C, high                 15.60 (1.98 V)   15.08
=================  ==============================  ===============  ===============

The slow, hot corner with low resistors and capacitors misses 12 dB, by 0.07 dB at 1.98 V (12.16 dB in
revision 2) and by 0.58 dB at 1.62 V, which was not run on revision 2. There RL is at its low corner,
the switching efficiency is at its hot value (0.65 at 1.62 V) and M1 is slow, and revision 3 took about
0.3 dB off the slow, hot corners. The locked corners pair the slow process with high resistors. A row can take
a locked corner to another supply or temperature but not to other passives, and a further corner in the
configuration would bring every row of the specification with it, so the case is listed in
``signoff/pending`` under a project key instead of a row. Lifting it by 0.6 dB would cost
about as much P1dB at ss_hot, where input_p1db is met by 0.05 dB, so it waits for the smaller gain
spread that ss_cold also needs.

Model compression with the clip ratio above 1
---------------------------------------------

With the load sources first set at 52 uA, the quad current fell to 0.54 mA a side at ss_hot and the clip
ratio at -12 dBm rose to 1.12. The transistors held P1dB at -11.92 dBm there, but the model compressed
1.58 dB earlier and missed the model_p1db row (clean-clone CI run of fd8347e). The model clips each
side's quad current at zero, rounded over I_q/20, ahead of its source-node pole. In the transistors the
source node stores the excess of the bleed over M1 while the switches of that side are off, and M1's
output conductance takes part of it, so the side's current is not cut the way the model cuts it. A model
run on that card with the quad current 1.25 times its fitted value moved the model's P1dB by 0.7 dB,
while 13% more quad current in the transistors had left their P1dB unchanged (fourth attempt, above).
The load sources are back at 64 uA with the quad gate level 10 mV lower than in the row f above, which is
revision 3. There the clip ratio at ss_hot is 1.00, the transistors' P1dB is -11.95 dBm and the model's
-12.93, 0.98 dB lower and inside the model_p1db row by 0.02 dB (``signoff sim signoff/islbleed.toml
model_p1db --corner ss_hot``, extracted core). With the gate level of row f alone the model was 1.00 dB
low and the transistors missed -12 dBm at ss_hot (-12.07 dBm). A clip that stores the excess on the source
node, with its width taken from a block run at the RF, would let the model follow the transistors at a
clip ratio above 1. It was not written in this revision.

Folded extraction
=================

The kit's device-per-finger extraction puts about 290 transistors in the drawn core against 12 in its
schematics, and one gain transient took 112 s of CPU on it. ``make extract`` now extracts each drawn
block with Magic (capacitance only) and folds each set of parallel fingers into one instance with one
finger's width and m and mult both set to the finger count (``islbleed/fold.py``). The kit scales the
corner threshold shift with the instance width and the threshold mismatch with sqrt(l*w*mult), so this
fold keeps both, where a fold to the total width with nf would run M1 1.3% off its replica at the
process corners. The models configuration simulates these netlists through its ``extracted`` keys. The
three analog configurations keep signoff's own extraction.

The first folded bleed left its substrate floating. The bleed has no substrate tap of its own, so Magic
names the substrate under its n-well VSUBS, and with nothing else on that node every operating point
failed and ngspice fell back to a transient one (the sign-off run's note on the operating point). The
fold now ties VSUBS to ground, which is vss in every testbench, as the chip's substrate is. The gain at
tt was 13.559 dB before and after.

Both netlists of revision 3 were run with the same testbenches before the switch (``signoff sim
CONFIG BENCH --corner C --samples 0``, and ``--samples 30`` for the offset, with CONFIG the models
configuration with and without its ``extracted`` keys). The CPU time is that of ngspice alone on the gain
testbench's deck at tt, rerun in its run folder on an otherwise loaded machine.

==========================================  ================  ================
Figure (revision 3, extracted)              One per finger    Folded
==========================================  ================  ================
Conversion gain at tt (dB)                  13.656            13.656
Conversion gain at ss_hot (dB)              12.586            12.586
Conversion gain at ff_hot with 1.62 V (dB)  12.059            12.059
Input P1dB at ss_hot (dBm)                  -11.949           -11.949
IF offset at tt, 3 sigma of 30 (mV)         -14.90 to 15.25   -18.64 to 21.15
Quad current mismatch at tt (sigma/mean)    0.0105            0.0099
CPU time of one gain run (s)                112.1             9.1
==========================================  ================  ================

Gain and P1dB agree to the printed digit. The offset does not, because each folded instance draws one
threshold where its fingers drew one each, so the 30 samples are other parts. Over 300 samples the
folded netlist gives a sigma of 6.72 mV and a 3 sigma span of -19.88 to 20.44 mV (``--samples 300``), against 6.63 mV over its first 30 and
5.03 mV over the fingers' 30, whose own estimate is uncertain by about 13%. ``benches/fold_mismatch.py``
checks the fold against the kit's area law directly: 400 folded instances and 400 single fingers at tt
with one fixed seed, where the folded drain current spreads by 1.015, 1.025 and 1.09 times the single
finger's spread over the root of the count (MPL, M1 and the switches). The folded netlist therefore follows
the kit's mismatch law and reads the larger offset, so the switch costs offset margin and hides none.
The if_offset row holds on it.

A quad gate pedestal in n+ diffusion (withdrawn)
================================================

The quad gate level vlo is the replica switch's Vgs on a pedestal, a res_high_po drop of a 1/R current,
flat over temperature and resistor corner. The design review's lever P4 was tried as a pedestal in n+
diffusion (sky130_fd_pr__res_generic_nd, tc1 1.42e-3/K against 0.51e-3/K, corner spread +-10% against
+14/-15%), fed with the same current. At the operating point its drop fell from 0.271 V at ss_hot to
0.231 V at ss_cold and rose by about 25 mV at ff_hot's low resistors against the poly pedestal, which
moved the source nodes the same way. Each variant below ran as ``signoff sim signoff/islbleed.toml BENCH
--corner C --samples 0`` on the folded extraction, on a trial copy of the bias block.

=====================================  ==========  ==========  ==========  ==========
Figure (extracted, folded)             Revision 3  a           b           c
=====================================  ==========  ==========  ==========  ==========
Pedestal                               poly        n+ 56.77    n+ 53.25    n+ 51.5
Gate level at ss_hot against rev. 3    0           0           -18 mV      -27 mV
P1dB at tt (dBm)                       -11.45      -11.47      -11.35      -11.29
P1dB at ss_hot (dBm)                   -11.95      -11.95      -11.79      -11.72
P1dB at ss_cold (dBm)                  -13.19      -12.85      -12.69      -12.61
P1dB at ff_hot (dBm)                   -9.90       -10.26
Gain at tt (dB)                        13.66       13.68       13.56       13.49
Gain at ss_hot (dB)                    12.59       12.59       12.45       12.37
Gain at ss_cold (dB)                   14.48       14.34
Gain at ff_hot (dB)                    12.58       12.90       12.78       12.70
Gain at ff_hot with 1.62 V (dB)        12.06       12.35       12.23       12.17
=====================================  ==========  ==========  ==========  ==========

Variant a left ss_hot where revision 3 had it and gave ss_cold 0.34 dB of P1dB and the fast low-supply
gain 0.29 dB. Variant b spent that gain margin on a pedestal 18 mV lower everywhere, and held both thin
margins at 0.2 dB or more at the four corners (P1dB at ss_hot -11.79 dBm, the fast low-supply gain
12.23 dB, the least of 30 mismatch samples at ss_hot 12.28 dB). It passed a whole clean-clone CI run
(commit dca1e63), with P1dB at ss_cold at -12.69 dBm.

The design review of the change (N1 to N4) withdrew it. The lift at ff_hot comes from the kit's corner
files, which move the n+ and poly sheets together, while the kit's statistics hold them as independent
variables. With n+ at its typical sheet and poly at its corner, P1dB at ff, 1.62 V, 85 C and low passives
fell to -12.59 dBm, and one of 30 mismatch samples at ss_hot to 11.98 dB. An n+ share small enough to
keep the ratio's 3 sigma (about 13%) inside the 0.05 dB margin at ss_hot would be about a sixth of the
pedestal, worth about 0.05 dB at ss_cold. The pedestal is res_high_po again, and the design stays at
revision 3.

Thin margins at the hot corners
-------------------------------

P1dB at ss_hot and the gain at ff_hot with 1.62 V stayed close to their limits: -11.95 dBm and 12.06 dB, 0.05 and 0.06 dB of margin in the clean-clone CI run of 3124319. Both are set
by the quad gate level and the gain at 1.62 V, against each other: a lower gate level buys P1dB at ss_hot
and costs gain at ff_hot through the on switch's margin, and every lever recorded so far moves both hot
corners together. The fourth attempt above gives the single changes (switches of W 128, the gate level
20 mV lower, the load sources at 52 uA), and the n+ pedestal was the one lever that separated the two
corners, by a resistor ratio that no corner holds. No other lever was found that costs no row, so the
margins were left as they were and are printed in every CI run. The gain's margin turned out to be the
gain testbench's step error, and both margins were reset later (gain at the fast, hot, low-supply
corner, below).

The model's P1dB, the third thin margin, now lies within 0.1 dB of the transistors' at ss_hot (model:
source nodes that store the excess, below).

What is left at ss_cold, restated
---------------------------------

input_p1db at ss_cold is -13.19 dBm in the clean-clone CI run of 3124319, with 14.48 dB of gain there against
12.06 dB at ff_hot with 1.62 V. The bound is restated here with consistent terms (design review, P1). With the printed terms (M1's floor 0.29 V, switch margin 0.13 V,
MPL 0.19 V) the 1.62 V stack leaves 0.505 V a side, a ceiling of 12.8 dB at ss_cold. The 0.13 V switch
margin is the 85 C figure, and at -40 C it is about 0.085 V. The transistors themselves, at 0.96 dB of
P1dB per dB of gain (the model ablations above), put the ceiling at about 13.2 dB. At 85 C, with the
switch margin at 0.13 V, the ceiling is near 12.8 dB: the fast process with high passives at 1.62 V
and 85 C has 13.15 dB of gain and misses with -12.65 dBm (crossed corners, below, and design review N3).
ss_cold therefore needs about 1.3 dB less gain, while ff_hot at 1.62 V keeps 12 dB and ss_hot stays at or
below its present gain.

The one lever that reaches it (review P5) is a share of M1's current that falls at cold: M1 at about 0.7
of its present current at -40 C and unchanged at 85 C. The earlier estimate of 0.55 counted only the
transconductance and left out that I_M1/Gm is about three quarters of M1's floor. That share takes the
bleed to about 57% at ss_cold and 62% at tt, away from the bleed of about 70% that the design centres
on, and holding 65% instead raises the clip ratio to 1.25 to 1.3, where the model's compression no longer
follows the transistors. The row is therefore marked out of reach, with its attempts and bound, and
stays printed as unmet with its best figure.

Crossed corners
---------------

``make crossings`` (``benches/crossings.py``) runs each block's own testbench and the mixer's gain and
supply testbenches at seven crossings of process, supply, temperature and passives that the locked
corners do not cover, and compression at every 1.62 V crossing. It writes scratch copies of the
configurations with the crossings added, and leaves the locked corners as they are. The block testbenches
run on signoff's own extraction of each block and the mixer on the folded core. The figures below are
from one run of it on revision 3 (commit 3124319). The first run of it compressed at two crossings only,
and the design review found a third miss among the others (N3).

=================  =======================  ========  ========  =========  ========  ======  =======
Crossing           Process, supply,         Divider   Bleed     Quad pole  Gain      Supply  P1dB
                   temperature, passives    alpha     drain fF  MHz        dB        mA      dBm
=================  =======================  ========  ========  =========  ========  ======  =======
x_ss_cold_low      ss, 1.62 V, -40 C, low   0.573     36.2      130.0      13.51     6.45    -12.23
x_ff_hot_lv        ff, 1.62 V, 85 C, low    0.573     37.2      125.5      12.06     6.50    -11.77
x_ff_hot_lv_high   ff, 1.62 V, 85 C, high   0.594     37.6      91.5       13.15     5.03    -12.65
x_ss_hot_hv_low    ss, 1.98 V, 85 C, low    0.573     38.0      122.8      11.93     6.82
x_ss_hot_lv_low    ss, 1.62 V, 85 C, low    0.573     38.3      121.3      11.42     6.38    -11.33
x_ff_cold_hv_high  ff, 1.98 V, -40 C, high  0.595     36.6      104.0      15.60     5.48
x_ff_cold_lv_high  ff, 1.62 V, -40 C, high  0.595     35.9      102.2      15.08     5.04    -13.75
=================  =======================  ========  ========  =========  ========  ======  =======

Every block's own row holds at every crossing. x_ff_hot_lv is the project row
conversion_gain_fast_low_supply, met. The slow, hot process with low passives misses 12 dB, by 0.07 dB
at 1.98 V and 0.58 dB at 1.62 V, as on revision 3's first run. It stays in ``signoff/pending`` under its
project key, because the 0.6 dB that it needs would cost about as much P1dB at ss_hot.

Compression misses -12 dBm at three of the five 1.62 V crossings, each listed in ``signoff/pending`` and
not mended. At -40 C the fast process with high passives (15.08 dB of gain, -13.75 dBm) and the slow
process with low passives (13.51 dB, -12.23 dBm) meet the same stack limit as ss_cold. At 85 C the fast
process with high passives has 13.15 dB of gain and gives -12.65 dBm, because the on switch needs about
0.13 V there and the stack holds only about 12.8 dB. The two met crossings have the least gain
(-11.77 dBm at 12.06 dB and -11.33 dBm at 11.42 dB). The supply current exceeds 6 mA at the four
crossings with low resistors, because iref follows 1/R of res_high_po, and supply_current binds at tt
only.

A rerun on d5b7010, with the power-down switches, the quad gate level at 90 uA and every block of the
mixer extracted, gives the same block figures and moves the mixer's by 0.05 dB or less:

=================  ========  ======  =======
Crossing           Gain      Supply  P1dB
                   dB        mA      dBm
=================  ========  ======  =======
x_ss_cold_low      13.51     6.44    -12.21
x_ff_hot_lv        12.05     6.52    -11.75
x_ff_hot_lv_high   13.13     5.05    -12.61
x_ss_hot_hv_low    11.92     6.81
x_ss_hot_lv_low    11.42     6.38    -11.32
x_ff_cold_hv_high  15.59     5.50
x_ff_cold_lv_high  15.07     5.06    -13.72
=================  ========  ======  =======

Model: source nodes that store the excess
-----------------------------------------

The model's P1dB sat 0.8 to 1.0 dB below the transistors' at ss_hot (model compression with the clip
ratio above 1, above). The cause was not the clip's width: narrowing it made the error worse (-0.44 to
-0.65 dB on the schematic). The clip sat ahead of a pole whose time constant followed the clipped
current, and in each trough that time constant grew, so the pole held the side's current high, lifted its
mean and cut its fundamental.

The model now carries the quad current of each side into a source node. Each switch pair draws
``iq*softplus(v, w)^2`` from its node, a square law in its overdrive with a knee that passes I_q/20 at
zero overdrive, and the node's capacitance is set for the fitted time constant at rest. While a side's
switches are off its node stores the excess of the bleed over M1 and gives it back before they conduct
again. M1's and the bleed's output conductance take part of it as a leak, k_leak times the pair's
conductance at rest, and the signal current is raised by 1 + k_leak, so the small-signal gain and pole
stay those that gm and tau were fitted to. k_leak comes from a block run of its own (the clip run of the
model bench): the quad with its outputs held at their running level, the LO running, and a test current
at dp and dn of 25 uA and then 1.5 times I_q a side. A lossless node would hold the quad's mean current at
I_q, so the rise of the mean under the large current is what M1 and the bleed took. It fits 0.054 to
0.075 over the corners.

=========  ==================  ==================
Corner     model_p1db before   model_p1db after
=========  ==================  ==================
tt         -0.35 dB            +0.18 dB
ss_hot     -0.82 dB            -0.01 dB
ss_cold    -0.62 dB            -0.03 dB
ff_hot     -0.24 dB            +0.38 dB
=========  ==================  ==================

These are one-corner runs of ``signoff sim signoff/islbleed.toml model_p1db --corner C`` on the trial
revision with the n+ pedestal (above), with the folded extraction, before and after the change. model_gain moved by less than 0.001 dB at every
corner. In trial runs on the card fitted at ss_hot, the knee width moved the error by +0.12 to -0.05 dB over 0.2 to 0.8
times I_q/20 and k_leak from 0 to 0.4 by under 0.01 dB, so storing the excess is what closed the gap.

Third-order intercept of the transistors
----------------------------------------

``make records`` now runs the record's two tones (2.445 and 2.446 GHz, -35, -30 and -25 dBm each, LO at
2.44 GHz and 0.8 V peak-to-peak) on the transistors as well as on the model, at tt on the folded
extraction. The transistors give -1.34, -1.20 and -1.21 dBm and the model +1.20, +1.15 and +0.95 dBm,
2.2 to 2.5 dB above them. The model's third-order term g3 is fitted on the transconductor alone, while
the transistors' third-order products also come from the switching quad and the source nodes, whose
weak nonlinearity the model holds only in its large-signal terms (the stored node and the floor and
ceiling). The datasheet therefore publishes the transistors' IIP3, and the model's IIP3 record is kept
beside it but not published as the mixer's. Its gain and compression records stand, because the model is
held to the transistors on both.

Power-down switches in normal operation
---------------------------------------

The power-down switches sit on the bias lines, so they were checked against the rows that those lines
set. The gain bench was run at tt and ff_hot before the switches were added (ed112fb) and after
(bb83e6e), on the folded extraction of the core with the IF buffer and bias block as schematics, with
``signoff sim signoff/islbleed.toml gain --corner C --samples 0``.

==================================  =========  =========  ==========
Figure                              before     after      change
==================================  =========  =========  ==========
Gain at tt (dB)                     13.656     13.655     -0.001
Gain at ff_hot (dB)                 12.583     12.581     -0.002
Gain at ff_hot, 1.62 V (dB)         12.059     12.057     -0.002
I_q at ff_hot, 1.62 V (mA)          0.7815     0.7808     -0.1%
==================================  =========  =========  ==========

In one-corner runs of bb83e6e at tt, the loop's phase margin (65.17 deg), the noise (7.17 nV/rtHz)
and the two model rows (+0.465 and +0.201 dB) are within 0.01 of the clean-clone CI run of 3124319. The divider switch
at the bottom of the pedestal resistor carries the pedestal and divider currents together and lifts the
pedestal by about 2 mV, which moves the output common mode by about 1 mV.

Ringing in the sleep bench
--------------------------

The first sleep bench read 0.017 uA at tt, but the supply current alternated between +12 and -12 uA
from one time step to the next, and vg by 77 uV. With the LO and RF at rest the transient takes its
20 ns maximum step, and the trapezoidal rule rang on the idle bias nodes. The mean over the window was
right only because the ringing cancelled in it. The bench now integrates with Gear's method, and the
current falls smoothly from 240 nA at 1 us (the IF loads still charging through the followers) to
27 nA at 5 us and 9 nA at 6 us at tt. At ff_hot it is flat at 77 nA from 1 us on, which is the
leakage floor. Because the figure sits three to four decades under its limits, signoff first read it
as printed in the wrong unit, and the sleep bench names ``idd_ua`` in ``as_printed``.

Sizing reasons moved out of the cells
-------------------------------------

Some sizing comments in the cells had grown into histories, and they were cut back to a reason beside
the device. The history is kept here.

* Quad switches: 6 um fingers take more of the RF current away from M1's drain conductance at dp, which
  lifts the fast corners' gain more than the slow corners'. The lvt card's flicker is far below the
  standard device's and took the quad's noise term at 100 kHz from 10.5 to 1.8 nV/rtHz at the first
  cut's size. L 0.3 gains 0.1 of switching efficiency over L 0.15 through its output resistance.
* Quad load current sources: L 1 puts the saturation knee low enough for the crest of the swing at
  1.62 V, and its flicker raises their noise term by about 15% over L 2.
* LO coupling: the two 1.8 pF units a side put about 0.9 of the LO on the gates against their 0.6 pF,
  which raises the switching efficiency most at the hot corners.
* Follower sink line: the sinks' drains couple the IF common mode into their gates. On the reference
  diode that would reach the bleed feed and bypass the loop amplifier, so the sinks have their own diode,
  fed from the PMOS bank.
* vg line: the replica finger's drain sits a resistor drop below vg, at M1's own Vds, because the short
  channel's DIBL would otherwise cost M1 about 15% of its current against the replica.
* vbl line: the MPL gates hold about 7 pF, and the line runs at 52 uA to charge them within the start-up
  window.
* Quad gate level: the running LO lifts the mean source node by about 70 mV over the replica, which puts
  the mean dp near 0.37 V and leaves the on switch its margin at the trough of the output swing at
  1.62 V. The line runs at 90 uA since the power-down mode (below).
* Common-mode reference: the 0.39 V pedestal is M1's floor with the switches' margin, less MPL's
  saturation, and it is the poly drop of a 1/R current.
* vbp line: the 80 uA feed keeps the steered share inside the steering device's range at every corner,
  and a PMOS steering device keeps its headroom when vbp is low at ss.

Loop slew at wake-up
--------------------

The plan expected the lines to charge from en rising as from a supply ramp, with the loop never
slewing. On the schematic bias block at tt, iref is up about 20 ns after en rises, vbp follows at 30 to
50 ns, vg at 50 to 75 ns and vbl at 100 to 150 ns. vlo comes last, because its 45 uA feed charges the
quad's LO coupling capacitors from 0 V, and it is at 0.49 V at 100 ns. Until the quad conducts, the
outputs sit at vdd, so the amplifier drives ctrl from 1.80 V down to 0.45 V and back to 0.87 V, and the
outputs undershoot to 0.94 V at 250 ns. I_q is within 1% by 293 to 438 ns after en rises over the
corners (ss_hot last), and the wake bench fails its run if it is later than the window's 500 ns. These
figures are from the first power-down commit, with vlo fed at 45 uA. The next note gives the faster
quad gate level that followed.

Slow quad gate level from en
----------------------------

The bias block's own row holds the last of vg, vbl, vlo and vbn within 1% of its level 400 ns after en
rises, so that the mixer's wake window at 500 ns finds the core biased. With the quad gate level fed at
45 uA, vlo took 478, 557 and 428 ns at tt, ss_hot and ff_hot (schematic, bias bench), while the other
lines were within 1% by 217 ns. Its feed first slewed the 7.8 pF of LO coupling and switch gates from
0 V through the 5 kohm gate resistors, and the replica's 8.8 kohm output resistance then left a time
constant near 100 ns. The feed is now 90 uA, with the replica doubled to four quad fingers and its poly
drop resistor halved (l 5.92), so vlo keeps its level (within 0.1 mV at ss_hot) at half the output
resistance. The bias bench gives 302, 350 and 270 ns on the schematic, the supply current rises by
45 uA to 5.90 mA at tt, and the gain at tt and ff_hot moves by under 0.003 dB.

At ss_hot the slow vlo had also cost the rows that open their window 500 ns after a start. In
one-corner runs on the schematic bias block, I_q settled 347 ns after en rose instead of 438 ns, the
wake gain rose from 12.41 to 12.55 dB and the function gain from 12.41 to 12.55 dB, because vlo and with
it the mean source node (0.339 against 0.353 V) had not reached their levels when the window opened.

The IF buffer and bias block extracted
--------------------------------------

With the IF buffer and bias block simulated from their extracted layouts, and the buffer's output and
the sense capacitors' bottom-plate estimates removed, the clean-clone CI run of c4af07a moves the
figures of the run of 3124319 as follows. No gain or compression figure moves by more than 0.05 dB
except the function gain at ss_hot (+0.13 dB, from the faster quad gate level in the note above).

* The IF bandwidth falls by 4 to 5% (93.3 to 89.0 MHz at tt, 76.1 to 72.7 MHz at ss_hot). The buffer's
  extracted input carries about 20 fF to vdd and 20 fF to the opposite output on each side.
* The loop's phase margin falls by 3 to 4 deg (65.2 to 61.8 deg at tt, 64.1 to 60.7 deg at ff_hot), and
  its crossover by about 1 MHz, from the extracted wiring at the amplifier's output and sense nodes.
* vg sits 1.4 mV lower on the extracted bias block (bias block alone at tt, outputs held), which takes
  about 36 uA off M1's current and leaves the supply current at 5.87 mA at tt, against 5.90 mA with the
  bias block as a schematic.
* The offset's 3 sigma span moves from -18.6 to 21.2 mV to -23.2 to 21.1 mV and the split from 0.55% to
  0.75%. The 30 samples now draw from more devices (the power-down switches and the bias block's folded
  instances, each of which draws one threshold for all its fingers), so they are other samples, and no
  run here separates the new draws from a change of the matching itself.

Each gain run at tt costs about 14.8 s of ngspice analysis against 8.7 s before the power-down mode. The
twelve small power-down devices alone take it from 8.9 to 13.6 s, because each kit MOSFET adds about five
equations and its own BSIM4 evaluation at every iteration, and the extracted bias block adds about 1.2 s.
CI's wall time rose from 343 s to 715 s on c4af07a and 516 s on 0a90c39, within its 30-minute aim.

The I/Q pair
------------

``islbleed_iq`` places two mixer cores on the RF pins and drives their quads from a CML divide-by-two
of a doubled LO through one CML buffer a phase. The notes below give what failed while the pair was
built and what was changed.

LO buffer sized by a pole
~~~~~~~~~~~~~~~~~~~~~~~~~

The plan sized each buffer at about 3.5 mA into 110 ohm, an I*R of 0.39 V, on the grounds that the
quad's LO port (0.37 pF) and the buffer's own 0.06 pF left the pole near 3.5 GHz. In the buffer's block
testbench at tt on the schematic (``benches/blocks/lo_buffer.sp``, one buffer driving one real quad, the
divider's output stood in by a 0.35 V source through 300 ohm a side) that sizing put only 0.295 V peak
differential of fundamental between glp and gln, against the 0.35 V that the gain rows need. The port
measures about 0.33 pF at the gates, but the buffer's drain junctions, the neutralization and the wire
estimate add to it, and the loads see the whole of it. The load is now 221 ohm a side (two 440 ohm
units), with a low-threshold pair that steers more fully from the divider's swing and 11 fF of
neutralization from each input to the output of the same polarity. The block testbench gives 0.478 V at
tt with the output pole near 2.1 GHz, and the whole pair gives 0.444 V at tt and 0.354 V at ss_hot (the
first whole run of ``signoff/islbleed_iq.toml``, on b8c4149), so the gate amplitude holds its row with
1% to spare at ss_hot. At the band's top, 4.96 GHz, it falls to 0.345 V at ss_hot with 12.31 dB of gain
(a one-corner run on 61a3e61, datasheet). More tail current is the remedy, and the supply row leaves
about 0.6 mA for it.

Splitter settling from en
~~~~~~~~~~~~~~~~~~~~~~~~~

The splitter's PMOS bank needs long channels for its 0.5% copies, and the plain pfet_01v8 card at L 6
needs 1.34 to 1.42 V of Vsg at 50 uA, which leaves the NMOS mirror no drain headroom at 1.62 V. The bank
uses the low-threshold card. Its first cut, a 1:1 mirror at L 8, took 472 ns to settle its gate line
after en rose (a side run of the buffer's block testbench, schematic), which would have left nothing of
the mixer's wake window for the bias blocks. The diode side now runs at three units (150 uA) and L is 6,
which settles irefi within 1% in 141 ns and costs 0.1 mA of supply. In the whole pair the quad current
settles 374 ns after en rises at tt and 468 to 470 ns at ss_hot, against 353 ns for the single mixer
(the first whole run, b8c4149, with a 5 MHz window), and 456 to 458 ns at ss_hot in the clean-clone CI
run of 62e546c (a 10 MHz window), so the wake window at 500 ns keeps about 40 ns at ss_hot.

Cost of a pair run
~~~~~~~~~~~~~~~~~~

The plan put an iq run at 40 to 45 s. The first run took 125 s of analysis at tt on 26,009 time points:
the pair holds about 145 MOSFETs, each time point takes about four Newton iterations, and two thirds of
the time is device evaluation. A 20 ps step limit cut the time by a third but raised the gain by
0.05 dB and lowered the gate amplitude by 1%, so the step stays at 10 ps, which gives the doubled LO 20
points a period. The lock bench holds the quads at their operating point, as the plan has it, with a
current sink on each source node, the outputs held at the common-mode reference and the gate level at
0.95 V, and the rest of the cores left out, which takes a lock run from about 50 s to 16 s. The two
configurations run side by side in ``make signoff``.

At-parameters in the iq deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch rows set the IF to 10 MHz through ``at = {fif = 10e6}``. The first whole run refused the
three rows because the deck never wrote ``{fif}`` as such, although the fixture used fif inside larger
expressions. The deck now passes it to the control block as ``.csparam if_hz={fif}`` and computes its
stop time there.

CI wall time with the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's configuration adds about 5,000 CPU-seconds to CI: 30 mismatch samples of 160 ns, eight
start-up runs past 500 ns, the iq bench at four corners and again under its fault, and 16 lock runs. Its
first whole run alone, before its mismatch rows could run, took 771 s on b8c4149. With both
configurations side by side and the lock bench on held quads, the clean-clone CI of ce77e56 took 1690 s,
against the 20 minutes that CI aims at with the pair. The pair's start-up rows then moved to a 10 MHz
IF, whose window of one IF period costs 100 ns instead of 200 ns, and its configuration to the KLU
solver, which gave the same iq figures at tt to every printed digit in 10% less time. The wake gain at
ss_hot reads 0.09 dB lower at 10 MHz than at 5 MHz (12.21 dB in the CI run of 62e546c against 12.30 dB
in that of ce77e56), from the IF pole and the shorter window. KLU has no noise analysis, so the single
mixer's configuration keeps Sparse 1.3 for its noise bench. The clean-clone CI of 62e546c then took 1193
s, with the single mixer's spec group at 607 s and the pair's at 964 s side by side. The two changes
account for about 15% of the pair's CPU time, and the rest of the difference from the run of ce77e56 was
not traced.

Gain at the fast, hot, low-supply corner
========================================

The gain testbench stepped at most 20 ps, about 20 points an LO cycle, and at that step it read the
conversion gain about 0.05 dB high at every corner. With a 4 ps step and reltol 1e-4 the fast process
with low passives at 1.62 V and 85 C read 11.991 dB, and 11.990 dB at 2 ps, against the 12.05 dB that CI
had printed at 20 ps (``signoff sim signoff/islbleed.toml gain --corner ff_hot --at vdd=1.62`` on the
circuit of 08b4b60, extracted). The 0.05 dB of margin that the documents gave was the step's error, so
the row conversion_gain_fast_low_supply was missed, and at 4 ps it reads under 12 dB on the circuit of
that commit. The gain testbench now steps at 6 ps with reltol 1e-4. On the circuit built below, halving
that step moves the gain by 0.003 to 0.004 dB at tt, ss_hot, and tt and ff_hot with 1.62 V (one-corner
runs at 6 and 3 ps on bb67957), and a 6 ps run costs about two thirds of a 4 ps one. On the circuit of
08b4b60 the p1db testbench at 4 ps gives -11.936 dBm at ss_hot against -11.926 dBm at 20 ps (one-corner
runs, extracted), because P1dB is a ratio of two gains at one step, so it stays at 20 ps. So do the function and wake testbenches, whose rows hold by more than
0.6 dB.

The cause in the circuit is the one given under crossed corners: RL at its low resistor corner and the
switching efficiency at its hot value at the lowest supply. The follower was examined first, because it
sits after the compression. It loses 1.7 dB at that corner in the 4 ps run on 08b4b60 (extracted), where
its body effect and its drain conductance at 0.55 V of Vds each take about a tenth of its gm (operating
point of the same deck). Alone with an ideal sink at that corner, native followers of other widths,
lengths and currents lose 1.41 to 1.51 dB against 1.43 dB for the present one (device decks on the kit's
models, run outside the project), so no lever was found in it. Nor was one found in M1's length, where
L 0.18 gives the most gm over gds for its gate capacitance (single-finger sweeps at 85 C and 27 C, run
outside the project). The changes below were then run as one-corner sign-off runs on trial copies of
08b4b60 with the 4 ps gain testbench, extracted, and P1dB on the p1db testbench.

=================================================  ==============  ===========  ===========
Change from revision 3                             Gain at ff_hot  P1dB at      P1dB at
                                                   with 1.62 V     ss_hot       ss_cold
                                                   (dB)            (dBm)        (dBm)
=================================================  ==============  ===========  ===========
None                                               11.991          -11.926
vbl line 56 uA                                     12.018          -11.903
vbl line 52 uA                                     12.027          -11.897
vbl line 48 uA                                     12.034          -11.895
vbl line 52 uA, RL 0.6% longer                     12.070          -11.927      -13.187
vbl line 52 uA, RL 1.9% longer, gate level -10 mV  12.069          -11.895      -13.168
vbl line 52 uA, RL 2.5% longer, gate level -10 mV  12.110          -11.923      -13.212
=================================================  ==============  ===========  ===========

Less load source current lowers the quad current at the same RL drop, so the switches run at a smaller
overdrive, and both hot corners gain a little. The storing model now follows the transistors at the clip
ratio of 1.12 that this gives at ss_hot, where the first model had missed model_p1db (model compression
with the clip ratio above 1, above). It reads 0.03 dB above the transistors there. Below 52 uA little
more is gained. A longer RL raises the gain at
every corner by about 0.07 dB per percent and costs about 0.05 dB of P1dB at ss_hot per percent, while
each 10 mV off the quad gate level buys back about 0.09 dB of P1dB for about 0.08 dB of gain. The last
row is built: xmnl at W 83.2 (52 uA), RL at l 16.45 and the pedestal resistor xrx at l 5.68 (about
10 mV less). It lifts the gain at ff_hot with 1.62 V by 0.12 dB and leaves P1dB at ss_hot where it was.
P1dB at ss_cold falls 0.05 dB, inside the tenth that the out-of-reach row allows.

In the clean-clone CI run of fc91029 the row reads 12.11 dB on the 6 ps testbench, P1dB at ss_hot
-11.92 dBm and at ss_cold -13.21 dBm, and every other row holds at every corner where it held. The model
bench runs the model and the transistors on the same 20 ps stimulus, so model_gain compares the two at
one step. The slower vbl line leaves the pair's quad current settling 463 ns after en rises at ss_hot,
5 ns later than before, against the 500 ns wake window. The gain testbench's 35 runs in that
configuration made its spec group 792 s long, against 569 s in the CI run of 0b11270, and the whole
CI run took 1121 s.

``make crossings`` on 8c76313, with the gain on the 6 ps testbench, gives the figures below. Against the
run on d5b7010, whose gain testbench stepped at 20 ps, the gain rose by 0.04 to 0.08 dB at every crossing,
the supply current fell by about 0.02 mA and the compression point fell by 0.06 dB or less, the most at
the fast process, -40 C and high passives. Every block's own row still holds at every crossing.

=================  ========  ======  =======
Crossing           Gain      Supply  P1dB
                   dB        mA      dBm
=================  ========  ======  =======
x_ss_cold_low      13.58     6.42    -12.24
x_ff_hot_lv        12.11     6.50    -11.75
x_ff_hot_lv_high   13.17     5.03    -12.62
x_ss_hot_hv_low    12.00     6.80
x_ss_hot_lv_low    11.49     6.36    -11.32
x_ff_cold_hv_high  15.66     5.48
x_ff_cold_lv_high  15.14     5.05    -13.78
=================  ========  ======  =======
