islbleed datasheet
==================

islbleed downconverts a 2.44 GHz RF signal to a low IF in a double-balanced Gilbert cell whose
transconductor current is mostly bled past the switching quad. You get at least 12 dB of voltage
conversion gain into a 2 pF baseband filter input at the four sign-off corners, which span 1.62 to
1.98 V and -40 to 85 C, and the mixer draws 5.85 mA at tt. The input compression point is -12 dBm or
more at tt, ss_hot and ff_hot and falls short of it at 1.62 V and -40 C, with the slow, typical and fast
processes, where it is out of reach of this topology (see Open items). An enable pin powers the mixer
down between bursts. Every block is drawn in SKY130. A Verilog-A model of the mixer, with its parameters taken from block simulations at each corner, covers
the records that are too long for transistor simulation. A second top level, ``islbleed_iq``, pairs two
mixer cores in quadrature behind their own LO divider (see I/Q pair).

Every figure below says where it comes from:

* **extracted**: ngspice with the SKY130 models, every block from its extracted layout (``make
  extract``: Magic, capacitance only, each set of parallel fingers folded into one instance), with
  estimated wire loads between the blocks. These are from ``signoff run signoff/islbleed.toml`` in the
  clean-clone CI run that the README names.
* **model**: the Verilog-A model ``model/islbleed.va`` with parameters that the model bench fitted from
  extracted block runs at the same corner, in the same CI run, or in ``make records`` where named.
* **schematic**: a block testbench on the schematic, named where used.

Pins
----

==========  =========  ===========================================================================
Pin         Direction  Function
==========  =========  ===========================================================================
vdd, vss    supply     1.62 to 1.98 V. vss is also the substrate.
rfp, rfn    input      RF, 2.40 to 2.48 GHz, from 50 ohm per side. AC-coupled inside.
lop, lon    input      LO, 0.8 V peak-to-peak differential open-circuit, 0.2 V peak a side behind 50
                       ohm; a larger drive raises the gain and lowers the compression point.
                       AC-coupled inside.
ifp, ifn    output     IF, each into 2 pF, at 1.00 V common mode at tt (model bench, extracted).
iref        input      50 uA at 27 C sourced into the pin, proportional to 1/R of res_high_po.
en          input      Enable, 1.8 V CMOS, high for on. Pull it low to power the mixer down.
==========  =========  ===========================================================================

Operation
---------

Drive RF through 50 ohm per side into rfp and rfn, and the LO 5 MHz below or above the RF through 50 ohm
per side into lop and lon. Source the reference current into iref from the radio's bias generator. The
IF appears differentially on ifp and ifn. From a supply ramp the quad current settles within 1% in under
500 ns at every corner (extracted, function testbench).

The RF pins see about 0.29 pF and 0.20 mS a side at 2.445 GHz, and the LO pins about 0.37 pF
(model bench, extracted, tt). A capacitive divider passes about 0.57 of the pin voltage to the M1 gates,
which lowers the drain voltage that M1 needs at the RF peak. The bleed supplies about 70% of M1's
current, so the quad carries 0.5 to 0.8 mA a side and switches with a small overdrive. The output
common-mode loop compares the mean of the quad outputs with a reference halfway between a 0.39 V pedestal
and VDD, and trims the bleed through its gate line vbp. The quad current is therefore set by the load
current source's current and RL's drop.

The gain rises with the LO amplitude. The model is held to the transistors at the 0.8 V drive only, and
the transistors' gain falls faster than the model's below it, so don't use the curve below to set the
drive.

.. image:: gain_vs_lo.png

Power-down
----------

Pull en low to power the mixer down, for example between the receive bursts of a duty-cycled radio.
An inverter in the bias block makes the complement of en, and switches take every bias line to the rail
that turns its devices off: iref, vg, vlo and vbn to vss, and the PMOS mirror gates, vbp, vbl and the
common-mode amplifier's output to vdd. A series switch opens the common-mode reference divider. RL then
pulls the quad outputs to vdd, and the followers, whose sinks are off, take ifp and ifn up with them.
Drive en from the radio's 1.8 V control logic. The inverter switches at 0.78 to 1.00 V over the corners
(schematic runs of the power-down review).

The reference current still flows into iref with en low. The pin is clamped near 20 mV and sinks the
current to vss outside the supply, so turn the reference generator off with the mixer if its current
counts against the radio's sleep budget.

With the supply steady and the LO and RF at rest, the supply current over 1 us from 5 us after en falls
(extracted, sleep testbench) is:

==========  ===================  ======================  =======================
Corner      Supply current (uA)  iref pin current (uA)   ifp and ifn at rest (V)
==========  ===================  ======================  =======================
tt          0.017                50.0                    1.80
ss_hot      0.006                43.2                    1.62
ss_cold     0.015                45.9                    1.57
ff_hot      0.082                55.9                    1.98
==========  ===================  ======================  =======================

At tt and ss_cold the IF loads are still charging through the followers at 5 us, so those figures
overstate the leakage itself: at tt the current falls from 244 nA at 1 us to 27 nA at 5 us and 9 nA at
6 us. At ss_hot and ff_hot it is flat from 5 us and 1 us on, at 6.5 and 82 nA (the same runs).

When en rises (driven through 1 kohm with a 100 ps edge, supply steady), the bias lines charge as from a
supply ramp, with vlo, the quad gate level, last. The quad current is within 1% of its final value 276,
365, 316 and 223 ns after en rises at tt, ss_hot, ss_cold and ff_hot (extracted, wake testbench), and
the gain with the measurement window opening 500 ns after en rises is 13.75, 12.64, 14.58 and 12.69 dB
at the same corners.

The model follows en at half the supply: with en low its currents stop, its IF outputs follow the quad
outputs to vdd and iref sits at the clamp's level. It does not model the wake-up time.

Blocks
------

==========  ========================================================================  ====================
Block       Devices                                                                   Current, tt at rest
==========  ========================================================================  ====================
gm_stage    nfet_01v8 W 130.5 L 0.18, Rs 33 ohm, Cc 0.62 pF, Ca 0.29 pF, Rg 3 kohm    2.4 mA a side
bleed       pfet_01v8_lvt W 96 L 0.35 with 120 ohm of source resistance               1.7 mA a side
quad        nfet_01v8_lvt W 96 L 0.3 (four), Cl 3.6 pF, Rb 5 kohm, RL 2.0 kohm,       0.66 mA a side
            load current source MPL pfet_01v8 W 720 L 1 with 67 ohm of source         (MPL 0.31 mA)
            resistance
if_buffer   native nfet_03v3_nvt W 480 L 0.6, sink nfet_01v8 W 400 L 1                0.25 mA a side
bias        mirrors, M1 replica for vg, MPL replica for vbl, bleed replica for        0.42 mA
            vbp, quad-gate replica for vlo, common-mode amplifier and reference,
            power-down switches
==========  ========================================================================  ====================

The currents are from the schematic's operating point at tt with the LO at rest (the supply testbench's
deck of fc91029 run to its operating point outside the project). With the LO running the
quad current is 0.66 mA a side (extracted, tt). The bias block takes 0.42 mA at tt (operating point of
the block alone with its outputs held at the reference level, 415.6 uA on the schematic and 415.7 uA
extracted, run outside the project on fc91029), above the 0.35 mA of its budget, because the vg line runs at about
100 uA and the quad gate level at 90 uA for their start-up speed.

Every block is drawn, and the blocks are shown below in the kit's layer colours. The M1 pair is
interdigitated with dummies, the bleed pair is drawn in two mirrored ABBA rows, the switches are one
common-centroid row with both pairs cross-coupled, RL is interdigitated with dummy ends, and the load
current sources are two common-centroid rows with dummies. In the IF buffer the followers are one ABBA
row and the sinks two rows, A B over B A, each with dummies. In the bias block every mirror on iref is
placed in two halves about the reference diode, the PMOS bank about its single-finger device, the error
amplifier's input pair and loads ABBA, and the sense resistors and the reference divider in
interdigitated segments, each with dummies.

.. image:: layout_gm_stage.png
.. image:: layout_bleed.png
.. image:: layout_quad.png
.. image:: layout_if_buffer.png
.. image:: layout_bias.png

Performance
-----------

All figures in this table are extracted. Gain and compression are referred to the differential voltage
at the RF pins, with RF at 2.445 GHz and a 5 MHz IF. The headroom rows are the lowest values during the
-12 dBm run of the compression testbench.

====================================== ======== ======== ======== ======== ========
Figure                                 tt       ss_hot   ss_cold  ff_hot   Limit
====================================== ======== ======== ======== ======== ========
Conversion gain (dB)                   13.71    12.61    14.54    12.65    >= 12
Gain from a supply ramp (dB)           13.75    12.64    14.57    12.69    >= 12
Gain with en rising (dB)               13.75    12.64    14.58    12.69    >= 12
IF -3 dB bandwidth (MHz)               86.6     70.8     77.3     99.9     >= 20
Input P1dB (dBm)                       -11.48   -11.92   -13.21   -9.97    >= -12
Divider ratio alpha                    0.567    0.580    0.580    0.550
alpha Gm (mS)                          6.56     5.59     6.43     6.64
Switching efficiency eta               0.687    0.617    0.696    0.682
I_q, LO running (mA)                   0.659    0.530    0.553    0.796
Mean quad source node (V)              0.356    0.354    0.348    0.359
Clip ratio c at -12 dBm                1.06     1.12     1.25     0.89
Lowest dp at -12 dBm (V)               0.269    0.272    0.258    0.277
Least on-switch Vds at -12 dBm (V)     0.166    0.153    0.079    0.313
Lowest quad output at -12 dBm (V)      0.509    0.491    0.403    0.659
Least MPL Vsd at -12 dBm (V)           0.115    0.116    0.064    0.220
Lowest follower output at -12 dBm (V)  0.513    0.517    0.338    0.714
I_q settled within 1% (ns)             271      359      317      225
I_q settled from en rising (ns)        276      365      316      223
Loop phase margin (deg)                62.7     66.7     63.5     61.7
Loop crossover (MHz)                   9.2      6.5      8.7      10.1
====================================== ======== ======== ======== ======== ========

The supply current is 5.85 mA at tt (extracted, supply testbench). At ff_hot's process, temperature
and passives with a 1.62 V supply the gain is 12.11 dB (extracted, gain testbench, the project row
conversion_gain_fast_low_supply).

The slow, cold corner compresses early because its gain is 14.54 dB, 2.4 dB above the fast, hot
corner at 1.62 V. The gain spreads over the corners with RL's resistor corner and temperature and with the
switching efficiency's temperature, and the fast, hot corner must still hold 12 dB at 1.62 V. At ss_cold
the on switches keep only 79 mV at the trough of the swing and MPL 64 mV at the crest. The 1.62 V
stack holds about 13.2 dB of gain there, and the row is out of reach of this topology at the specified
bleed share (Open items). The design notes give the causes, the attempts and the bound.

.. image:: compression.png

The IF response below is the transimpedance from a differential current at the quad source nodes to
ifp - ifn into the 2 pF loads, with the quad held switched (extracted).

.. image:: if_response.png

Mismatch
--------

Over 30 fixed-seed mismatch samples at tt (extracted), the IF offset with the LO running spans -20.5 to
19.4 mV at 3 sigma, the mean quad current of the two sides spreads by 0.85% (sigma over mean), and the
split between the sides by 0.70% of I_q (sigma). The common-mode loop holds the mean, and the degenerated
bleed and M1 pairs hold the split. The gain of 30 samples at ss_hot is 12.49 dB or more. Over 300 samples
of the core before the bias block was drawn, the offset's sigma was 6.7 mV (design notes, folded
extraction).

Noise
-----

The input-referred noise at 100 kHz IF is an estimate from .noise with the quad held switched, because
ngspice has no periodic noise analysis and its devices are silent in a transient. The transconductor and
bleed terms are taken at 2.44 GHz and referred through the held path's own gain with both sidebands
counted. The quad, load, MPL, buffer and bias terms are taken at 100 kHz and referred through the
conversion gain that the noise testbench measures itself. The source's own noise is excluded. The total
is 7.02 nV/rtHz at tt (extracted), against at most 10.

.. image:: noise.png

The quad's switches are low-threshold devices. With the kit's standard nfet at the same size the quad
term alone was 10.5 nV/rtHz (noise testbench at tt, schematic), because its flicker drives the low
impedance at dp. The kit's res_high_po model has no flicker term, so the resistor figures are thermal
only.

Model
-----

``model/islbleed.va`` describes the mixer by its equations. The pin voltage is divided by alpha onto the
gates, and a transconductor ``gm*v3*tanh(v/v3)`` carries the third-order term g3 = -gm/(3*v3^2). Its
current splits into two quad currents ``iq +- i/2`` into two source nodes. Each node feeds its switch
pair, whose current is a square law in its overdrive with a knee at i_clip, and its capacitance stores
the excess of the bleed over M1 while that pair is off, with a leak k_leak beside it. The quad commutates
the pair currents by ``tanh(k_lo*v_lo/v_x)`` into two outputs. Each output has rl beside the load current source and
one output pole. The quad current stops smoothly at the floor, and the load source saturates at the
ceiling. Followers of gain a_buf drive ifp and ifn. Its pins are those of the transistor mixer, en among
them (Power-down). Build it
and instantiate it as below:

::

    make model          # openvaf model/islbleed.va -> build/model/islbleed.osdi

    .control
    pre_osdi build/model/islbleed.osdi
    .endc
    ndut rfp rfn lop lon ifp ifn iref en vdd vss islbleed_card
    .model islbleed_card islbleed_model alpha=0.568 gm=0.0111 ...

The model bench (``benches/model.py``) fits every parameter at one corner and leaves the card as
``islbleed_card.spice`` in its run folder. It fits from block runs of the core, never from the mixer's own
gain:

* the transconductor with the quad held switched at the running level of its source nodes, RF at five
  levels from -30 to -8 dBm, read as the current at the gm_stage's drain ports (alpha, gm, g3, the RF pins);
* the quad with the LO running and a test current at its source nodes at 2.46 GHz, less the share that the
  gm_stage's drain ports take back (I_q, the switching efficiency, the LO at the pins and gates);
* the held quad: .ac of the test current (output resistance, pole, follower gain), the output against the
  gate voltage (v_x), and a DC transfer with the bleed gates held (floor and ceiling);
* the quad with its outputs held at their running level and a test current of 1.5 times I_q a side,
  which cuts each side off (k_leak, from the rise of the mean quad current).

The knee i_clip is I_q/20. Where the running quad commutates harder than its DC steering curve, v_x
is narrowed to the running efficiency and the source-node pole is zero.

These are the parameters at each corner (model bench, extracted block runs, CI run):

=====================================  ========  ========  ========  ========
Parameter                              tt        ss_hot    ss_cold   ff_hot
=====================================  ========  ========  ========  ========
alpha, divider ratio                   0.568     0.580     0.581     0.551
gm, delivered at the drain ports (mS)  11.10     8.90      10.61     11.66
g3, third-order term (mA/V^3)          -25.7     -19.8     -26.1     -27.5
c_rf, RF pin capacitance (fF)          288       313       312       266
g_rf, RF pin conductance (uS)          203       214       190       210
iq, quad current a side (mA)           0.656     0.530     0.550     0.793
i_clip, switch pair knee (uA)          32.8      26.5      27.5      39.6
tau, source-node pole at iq (ps)       20.9      25.8      22.9      11.7
k_leak, source-node leak               0.049     0.094     0.056     0.039
c_lo, LO pin capacitance (fF)          367       366       362       371
g_lo, LO pin conductance (uS)          46        44        23        69
k_lo, LO at the gates over the pins    0.913     0.922     0.923     0.901
v_x, commutation width (mV)            139.7     150.2     117.7     163.0
rl, load resistance (ohm)              1734      1983      1924      1505
i_load, load current source (mA)       0.253     0.215     0.227     0.277
c_out, output capacitance (fF)         1060      1136      1070      1059
v_floor, floor level (V)               0.061     0.058     0.037     0.083
w_floor, floor width (V)               0.184     0.200     0.174     0.197
w_ceil, ceiling width (V)              0.080     0.084     0.068     0.091
a_buf, follower gain                   0.840     0.826     0.843     0.836
v_shift, follower level shift (V)      -0.073    -0.101    0.013     -0.149
=====================================  ========  ========  ========  ========

The model is held to the extracted transistors on two figures, in the same CI run:

====================================== ======== ======== ======== ======== ========
Figure                                 tt       ss_hot   ss_cold  ff_hot   Limit
====================================== ======== ======== ======== ======== ========
Conversion gain, model (dB)            14.26    13.22    15.16    13.15
Model less transistors, gain (dB)      +0.50    +0.56    +0.56    +0.45    +-1
Input P1dB, model (dBm)                -11.37   -11.90   -13.14   -9.59
Model less transistors, P1dB (dB)      +0.12    +0.03    +0.08    +0.39    +-1
====================================== ======== ======== ======== ======== ========

The model's P1dB lies 0.03 to 0.39 dB above the transistors' at the four corners, and its gain 0.45 to
0.56 dB above theirs.

Records
-------

``make records`` fits the model at tt with the model bench and runs ``benches/records.py`` on its card,
and runs the two-tone IIP3 on the transistors as well. The results are in ``doc/records/`` and below
(tt, 1.8 V, ``make records`` on bb67957, every block extracted). Every record ran without failure.

=================================================  ===================================================
Record                                             Result
=================================================  ===================================================
Gain against LO, 0.4 to 1.6 V peak-to-peak         12.20, 13.67, 14.26, 14.53, 14.67, 14.75, 14.80 dB
differential at the source (RF -40 dBm), model,    at 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6 V
not held to the transistors away from 0.8 V
Input P1dB against RF frequency, LO 5 MHz below,   -11.40, -11.39, -11.38, -11.38, -11.37 dBm
model                                              at 2.40, 2.42, 2.44, 2.46, 2.48 GHz
IIP3, two tones at 2.445 and 2.446 GHz, LO         -1.88, -1.49, -1.42 dBm extrapolated from tones of
2.44 GHz, IF 5 and 6 MHz, extracted                -35, -30 and -25 dBm each
=================================================  ===================================================

The model has no element that varies across the band other than its pin admittances and its pole, so its
P1dB is flat over frequency. It was checked against the transistors at 2.445 GHz only. The IIP3 above is
the transistors'. The model gives +0.58, +0.53 and +0.33 dBm on the same tones, 1.8 to 2.5 dB higher,
because its third-order term is fitted on the transconductor alone while the quad and the source nodes
add third-order products in the transistors. The model's IIP3 record (``doc/records/iip3.csv``) is
therefore not the mixer's figure. The IIP3 lies about 10 dB above the P1dB because the compression is set
by the output headroom rather than by a smooth third-order term.

I/Q pair
--------

``islbleed_iq`` gives you the I and Q products of the same RF for a direct-conversion receiver. Two
mixer cores share the RF pins, and a CML divide-by-two of an LO at twice the frequency drives their quads
in quadrature through one CML buffer a phase. Each core keeps its own bias block and common-mode loop. The
figures in this section come from ``signoff run signoff/islbleed_iq.toml`` in the clean-clone CI run that
the README names, with the core's blocks extracted and the divider, buffers and splitter on their
schematics (see Open items).

==========================  =========  ================================================================
Pin                         Direction  Function
==========================  =========  ================================================================
vdd, vss                    supply     1.62 to 1.98 V. vss is also the substrate.
rfp, rfn                    input      RF, 2.40 to 2.48 GHz, from 50 ohm per side, to both cores.
lo2p, lo2n                  input      Twice the LO, 4.80 to 4.96 GHz, 0.8 V peak-to-peak differential
                                       open-circuit, 0.2 V peak a side behind 50 ohm; a larger drive
                                       raises the gain and lowers the compression point. AC-coupled
                                       inside.
ifip, ifin, ifqp, ifqn      output     I and Q IF, each into 2 pF.
iref                        input      50 uA, as for the single mixer.
en                          input      Enable of both cores, the divider, the buffers and the splitter.
==========================  =========  ================================================================

Drive lo2p and lo2n at twice the LO frequency you want. The divider has two states 180 deg apart, and in
both the Q LO lags the I LO by 90 deg, so it needs no reset. A flip of state inverts both IF outputs
together. With the RF above the LO, the Q IF leads the I IF by 90 deg. The clock input is AC-coupled
by 0.81 pF a side and biased from a replica of the clock pairs' common mode, so a duty-cycle error of the
doubled LO does not reach the latches.

=============  ==========================================================================  ============
Block          Devices                                                                     Current, tt
                                                                                           (schematic)
=============  ==========================================================================  ============
lo_divider     Two CML latches in a master-slave loop: clock pairs of nfet_01v8 (40 um by   2.08 mA
               0.15 um), low-threshold tracking and cross-coupled pairs, 440 ohm loads,
               tails mirrored from the splitter, and the clock-bias replica. It free-runs
               at 2.908 GHz at tt (5.82 GHz of input, schematic, its block testbench).
lo_buffer      One CML stage a phase: a low-threshold pair, 221 ohm loads, 11 fF of          3.56 mA each
               neutralization a side, and a 72-unit tail mirror. It drives the quad's LO
               port directly, and the quad's coupling capacitors take its common mode
               away.
ref_split      An NMOS diode on iref and long-channel low-threshold PMOS mirrors of 50 uA      0.40 mA
               units: one to each core, one to the divider and two to the buffers.
=============  ==========================================================================  ============

The currents are from each block's own testbench at tt (the divider's and the buffer's in
``benches/blocks/``, the splitter in the buffer's), on the schematic.

The two RF inputs in parallel load the pins with about 0.57 pF and 0.39 mS a side, so through 50 ohm the
pin voltage is about 1 dB below the source's open circuit, against 0.29 dB for the single mixer. The gain
rows are referred to the pins, and the table gives the gain referred to the source beside them.

=======================================  ========  ========  ========  ========  =========
Figure                                   tt        ss_hot    ss_cold   ff_hot    Limit
=======================================  ========  ========  ========  ========  =========
I gain, referred to the pins (dB)        14.19     12.55     14.95     13.24     >= 12
Q gain, referred to the pins (dB)        14.19     12.54     14.95     13.24     >= 12
I gain, referred to the source (dB)      13.16     11.40     13.81     12.33
Q gain, referred to the source (dB)      13.16     11.39     13.81     12.33
LO at the gates, lesser core (V peak)    0.446     0.355     0.446     0.441     >= 0.35
Phase error (deg)                        -0.04     -0.01     -0.04     -0.02     +-1
Gain from a supply ramp (dB)             14.14     12.44     14.88     13.20     >= 12
Gain 500 ns after en rises (dB)          14.12     12.33     14.85     13.20     >= 12
I_q settled after en rises (ns)          382       463       426       329
Supply current (mA)                      21.35     17.96     18.40     24.93     <= 22 tt
Supply current with en low (uA)          0.029     0.017     0.033     0.183     <= 20
=======================================  ========  ========  ========  ========  =========

.. image:: iq_outputs.png

The Q output leads the I output by a quarter of the IF period, as the RF sits above the LO. The start-up
gains are read at a 10 MHz IF. Over 30 mismatch samples at tt (10 MHz IF, 100 ns window) the
gain imbalance is -0.001 dB mean with a 0.09 dB sigma, the phase error 0.18 deg mean with a 0.81 deg
sigma, and the image rejection 34.3 dB in the worst sample and 43.6 dB on average. The image rejection
follows from the gain ratio e and the phase error phi of the two IF tones as
(1 + 2 e cos phi + e^2) / (1 - 2 e cos phi + e^2).

The divider holds its lock at 4.56 and 5.21 GHz of input, 5% outside the band on both sides, at the
nominal drive and 3 dB below it, at every corner: the phase of its output against half the input drifts
by at most 0.011 deg between two windows of 100 output periods, with the quads held at their operating
point. The divider's output is 0.29 to 0.40 V peak differential there, least at ss_hot, 5.21 GHz and 3 dB
below the nominal drive, where the LO at the held quads' gates falls to 0.336 V.

The LO at the gates falls with frequency, because the buffers' output pole sits near 2 GHz. At ss_hot,
one-corner runs of the iq bench at the band's ends (``signoff sim signoff/islbleed_iq.toml iq --corner
ss_hot --at flo2=...`` on fc91029, on the same netlists as the CI run: the core extracted, the
divider, buffers and splitter on their schematics) give:

=================================  ===========  ===========  ===========
Doubled LO (GHz)                   4.80         4.88         4.96
=================================  ===========  ===========  ===========
LO at the gates (V peak)           0.364        0.355        0.347
Lesser gain, pins (dB)             12.65        12.54        12.43
=================================  ===========  ===========  ===========

At the band's top the gate amplitude is 0.003 V under the 0.35 V that the buffers are sized for, and
the gain still holds 12 dB. The row lo_at_gates is judged at 4.88 GHz.

With en low, every block of the pair is off: the supply current is 0.017 to 0.183 uA, the LO lines sit
at vdd and the IF outputs within 0.06 V of it, and the bench's reference current flows to vss through the splitter's clamp,
which holds iref at 14 to 23 mV. The quad current settles within 1% 329 to 463 ns after en rises, about
100 ns later than in the single mixer, because the splitter's long-channel mirrors charge first.

Open items
----------

The input compression point falls short of -12 dBm at 1.62 V and -40 C, with the slow, typical and fast
processes. At ss_cold it is -13.21 dBm (extracted, the CI run of 7345368), and -13.16 dBm at best
(extracted, the CI run of c4af07a, before the gain at ff_hot with 1.62 V was mended; design notes). The 1.62 V stack holds about 13.2 dB of
gain at ss_cold, which has 14.54 dB because the gain spreads 2.4 dB over the 1.62 V cases, and the one
lever found (M1 at about 0.7 of its current at -40 C) would take the bleed to about 57%, away from the
share that the design centres on. The typical and fast processes at 1.62 V and -40 C, each with its own
resistors and capacitors, have more gain than that stack carries as well; they are not among the locked
corners or the crossings below, so no run of the project gives their figures. The locked limits mark
the row out of reach, and it stays printed as unmet with its best figure. Outside the
locked corners (``make crossings`` on 8c76313, extracted), the gain misses 12 dB at the slow process,
85 C and 1.62 V with low resistors and capacitors (11.49 dB) and reaches 12.00 dB there at 1.98 V, and
with a 1.62 V supply P1dB is -12.24 dBm at the slow process, -40 C and low passives, -12.62 dBm at the
fast process, 85 C and high passives, and -13.78 dBm at the fast process, -40 C and high passives. All
stand in ``signoff/pending``. P1dB at ss_hot and the gain at ff_hot with 1.62 V hold their limits by
0.08 and 0.11 dB. The bias block takes about 0.07 mA more than its budget, because its vg and vlo
lines run fast enough for start-up and wake-up, and the supply current at tt is 5.85 mA against 6.

The I/Q pair's divider, buffers and splitter are not drawn yet, so its figures come from their
schematics beside the core's extracted blocks. Its thin margins are the LO at the gates at ss_hot (1.6%
above 0.35 V at 4.88 GHz, and 0.347 V at the band's top) and the quad current's settling after
en at ss_hot, 37 ns before the wake window opens.
