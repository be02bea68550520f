islbleed datasheet
==================

islbleed downconverts a 2.44 GHz RF signal to a low IF in a double-balanced Gilbert cell whose
transconductor current is mostly bled past the switching quad. This sheet gives the first cut's figures.
Every figure comes from the schematic simulated in ngspice with the SKY130 models, junction areas and
estimated wire loads, in the ``signoff run signoff/islbleed.toml`` of the CI run recorded in the README.
No figure here comes from the model or from an extracted layout yet.

Operation
---------

You feed RF through 50 ohm per side into rfp and rfn, and a 0.8 V peak-to-peak differential LO through
50 ohm per side into lop and lon. Both are AC-coupled inside with the kit's MIM capacitors. A reference
current of 50 uA at 27 C, proportional to 1/R of res_high_po, is sourced into iref. The IF outputs ifp
and ifn drive a 2 pF load each.

Blocks
------

=========  ==============================================================  ==================
Block      Devices                                                         Current
=========  ==============================================================  ==================
gm_stage   nfet_01v8 W 80 L 0.15, Rs 53 ohm, Cc 2 pF, Rg 3 kohm             1.45 mA a side
bleed      pfet_01v8_lvt W 44 L 0.5                                        1.03 mA a side
quad       nfet_01v8 W 48 L 0.3 (four), RL 1.7 kohm, CF 0.42 pF, Cl 1 pF,   0.42 mA a side
           Rb 5 kohm
if_buffer  native nfet_03v3_nvt W 480 L 0.6, sink nfet_01v8 W 400 L 1       0.25 mA a side
bias       reference diode, bleed and I_q lines, 1/20 replica of one side  0.27 mA in all
=========  ==============================================================  ==================

The bias block forces the replica's quad current to I_q/20. The replica's transconductor carries its
bleed share plus that current, and a native follower drives vg from the replica, so the core I_q follows
the forced current. The quad gate level vlo is a quad-type diode stacked on a res_high_po drop, which
holds the quad source nodes near 0.5 V at rest.

Performance
-----------

Schematic, CI run. Gain and compression are referred to the differential voltage at the RF pins, with RF
at 2.445 GHz and a 5 MHz IF.

=================================  ========  ========  ========  ========  =========
Figure                             tt        ss_hot    ss_cold   ff_hot    Limit
=================================  ========  ========  ========  ========  =========
Conversion gain (dB)               13.88     13.06     14.59     12.75     >= 12
Gain from a supply ramp (dB)       13.86     13.03     14.57     12.73     >= 12
IF -3 dB bandwidth (MHz)           129.6     101.6     111.2     154.1     >= 20
Input P1dB (dBm)                   -15.42    -17.52    -16.75    -13.67    >= -12
I_q with the LO running (mA)       0.441     0.364     0.358     0.511
Mean quad source node (V)          0.545     0.505     0.502     0.576
Lowest quad output at -12 dBm (V)  0.541     0.488     0.451     0.675
Lowest follower output (V)         0.536     0.511     0.375     0.725
I_q settled within 1% (ns)         195       219       211       170
Replica loop phase margin (deg)    80.1      82.7      84.8      79.2
=================================  ========  ========  ========  ========  =========

At tt the supply current is 3.81 mA with the LO running, and the IF offset of 30 fixed-seed mismatch
samples is -0.7 mV mean with a 3 sigma span from -11.9 to 10.6 mV. I_q spreads by 12.3% (sigma over
mean) over the same samples, which is too much for the compression budget, and at ss_hot one of 30
samples falls to 11.0 dB of gain.

.. image:: compression.png

The IF response below is the transimpedance from a differential current at the quad source nodes to
ifp - ifn into the 2 pF loads, with the quad held switched.

.. image:: if_response.png

Noise
-----

The input-referred noise at 100 kHz IF is an estimate from .noise with the quad held switched, because
ngspice has no periodic noise analysis and its devices are silent in a transient. The transconductor and
bleed terms are taken at 2.44 GHz and referred through the held path's own gain with both sidebands
counted. The quad, load, buffer and bias terms are taken at 100 kHz and referred through the conversion
gain that the noise testbench measures itself. The source's own noise is excluded.

==============  ===================
Group           nV/rtHz at the input
==============  ===================
transconductor  3.55
bleed           1.76
quad            5.80
loads           1.25
buffer          1.56
bias            below 0.001
total           7.30
==============  ===================

The kit's res_high_po model has no flicker term, so the load and Rb figures are thermal only. The quad
term is the on pair's flicker with the quad held, and leaves out the flicker that the switches add
during commutation.

Open items
----------

The input compression point misses -12 dBm at every corner, the quad current spread from mismatch is
above its own limit and costs gain at ss_hot, and the Verilog-A model is not built. These stand in ``signoff/pending`` with their
reasons.
