Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the
requirements and the plan. Each fault below was shown with a concrete case. The table gives the failing
case, its severity, the fix or the reason for none, and the testbench run that covers it. No limit was
eased.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the LO held by a DC level on lop and lon, Cl is open in .op, .ac and .noise, so every
       quad gate sits at vlo and a differential current at dp splits equally into both outputs. The IF
       bandwidth has no -3 dB point and the noise estimate loses its transconductor terms.
     - Blocks if_bandwidth and input_noise
     - The gate-bias resistors end on the quad ports vlop and vlon. The top level ties them to vlo, and
       the held testbenches drive them to vlo +/- 0.2 V.
     - ifbw and noise, which print the held low-frequency transimpedance ``held_lf_kohm``
   * - R2
     - At -12 dBm the RF current at each quad side was 1.40 times I_q, which alone compresses 0.8 dB.
     - Blocks input_p1db
     - I_q 0.42 mA (bleed 71%), RL 1.7 kohm, I_q held within +/-5%.
     - p1db at every corner
   * - R3
     - At ss_cold the quad outputs swing 0.58 V, Rs drops 0.27 V at the RF peak and the follower sink
       leaves saturation, about 1.4 dB of compression at -12 dBm.
     - Blocks input_p1db
     - Rs drop 0.1 to 0.15 V, a wide follower with Vgs of 0.3 V or less at ss_cold, gain at the 1.62 V
       corners between 12.0 and 12.8 dB.
     - p1db at ss_cold and ss_hot, which prints ``quad_out_min_v`` and ``follower_out_min_v`` at -12 dBm
   * - R4
     - The gain spread over corners was about 1.5 dB against a window of 0.8 dB.
     - Blocks conversion_gain or input_p1db
     - Source-node pole above 8 GHz, spread budgeted at +/-0.4 dB with the degeneration, a rising share of
       M1 current and the RL temperature coefficient as levers.
     - gain at every corner
   * - R5
     - The running LO lifts the mean quad source node by 65 to 100 mV, so replicas stacked on the
       operating point raise I_q by 15 to 20%.
     - Costs margin, blocks input_p1db with R3
     - Replicas sit at the mean dp with the LO running, and I_q and the mean dp are read from transients.
     - gain at every corner and supply at tt, which print ``iq_ma`` and ``dp_mean_v``
   * - R6
     - At ss_cold the M1 gates settle with a time constant of about 50 ns, after the DFT window had started.
     - Blocks function and function_typical
     - Rg 3 kohm, a vg source impedance of 2 kohm or less, and a DFT window after the bias has settled.
     - function at every corner, which prints ``iq_settle_ns`` and fails if I_q settles after the window
       starts
   * - R7
     - The 2.44 GHz noise terms appear about 40 dB down at the IF output behind CF and the 2 pF load, so
       dividing them by the conversion gain under-reads them by about 40 dB.
     - Changes the meaning of input_noise
     - The transconductor and bleed terms are referred through the held path's own gain at 2.44 GHz with
       both sidebands counted, and the quad, load and follower terms through the measured conversion gain.
     - noise, which prints each group's contribution, and the referral test in ``tests/test_measure.py``
   * - R8
     - A native follower at L 0.5 um and Vgs 0.3 V has flicker noise of about 11 nV/rtHz at the input.
     - Costs margin on input_noise
     - Follower L 0.6 um or more.
     - noise, ``vn_buffer_nv``
   * - R9
     - Once the core is extracted, one nine-level p1db corner would take 24 minutes and the whole run
       about 200 CPU-minutes.
     - Costs time
     - Fewer p1db levels, 60 ns settling, a time step no finer than the LO needs.
     - CI wall time, recorded in the README for each landing run

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three more cases. They were checked with the
shortest run that shows them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - I_q is the difference of two large mirrored currents, set open-loop by small replicas, so random
       mismatch moves it by far more than the corners do. No row looked at it. In the first cut the 30
       offset samples at tt give I_q a sigma of 12% of its mean, so a low part clips early and a high part
       loses headroom.
     - Blocks input_p1db on real parts
     - A project row, quad_current_mismatch, holds sigma over mean to 0.0333 (10% at 3 sigma). It is
       missed and stays on the pending list until the replicas or the I_q loop are redesigned.
     - offset (30 samples), which prints ``iq_ma`` per sample
   * - S2
     - The 1.62 V headroom budget took the Rs drop at the resting current, not at M1's peak, so the gain
       window at the 1.62 V corners is narrower than the planned spread.
     - Blocks input_p1db
     - Not fixed yet. The first cut spreads from 12.75 dB (ff_hot) to 14.61 dB (ss_cold), and at ss_cold
       the lowest quad output at -12 dBm is 0.44 V, so the gain window must be set from the floor at the
       peak current when the compression is reworked.
     - gain at every corner, and p1db at ss_cold and ss_hot (``quad_out_min_v``)
   * - S3
     - A model whose only RF nonlinearity is the clip of I_q reports a P1dB about 1.4 dB too high and an
       IIP3 set by its smoothing width.
     - Would publish wrong linearity figures
     - The model carries a third-order transconductor term and soft limits at the headroom floor and
       ceiling, all from block runs at the same corner. Its P1dB is held within 1 dB of the transistors' by
       the project row model_p1db before the model's linearity records are published.
     - model_p1db at every corner

Review of the first-cut change
------------------------------

The first cut departs from the plan in its device choices and in its bias block (a low-threshold bleed,
a wider and less degenerated transconductor, longer quad switches, and a 1/20 replica of one mixer side
whose quad current is forced and whose vg is driven by a native follower). A reviewer with no part in it
worked the cases below through the cells in ngspice. The figures in C1 to C6 come from the reviewer's own
decks on the schematic, which are not part of the project. The last column names the project run that
holds each case now, and the README gives that run's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_hot and -12 dBm each transconductor swings 0.66 mA peak against an I_q of 0.378 mA, so one
       quad side is off for 10% of the time and the quad output falls below its source node. The gain
       drops from 12.98 to 8.90 dB. At 1.62 V the load drop, the linear output swing and the source node
       add up to more than the supply.
     - Blocks input_p1db
     - Not fixed. The load must stop carrying the whole quad current (for example current sources at the
       quad outputs with common-mode feedback), which is a change of architecture with its own review.
     - p1db at every corner, and the analysis in the design notes
   * - C2
     - I_q has a sigma of 13% of its mean over 30 mismatch samples. Each replica ratio error is multiplied
       by about 3.45, because I_q is what remains of 1.45 mA after the bleed. The transconductor finger
       against its 20 core fingers gives 12%, the bleed finger 5%, the I_q/20 line 2%.
     - Blocks quad_current_mismatch
     - Not fixed. A larger replica is not enough (a quarter-scale replica reaches about 6% for 0.4 mA
       more). I_q should be regulated from the output common mode against a replica load.
     - offset, 30 samples (``iq_ma``)
   * - C3
     - At ss_hot a part whose mismatch raises I_q to 0.48 mA has its quad outputs low enough that the
       gain falls to about 10 dB. The nominal part passes, so no nominal row shows it.
     - Blocks conversion_gain on real parts
     - New project row conversion_gain_mismatch, which is missed and pending until C2 is fixed.
     - gain at ss_hot, 30 samples
   * - C4
     - I_q moves from -2% to +10% of its 1/R-tracking target over the corners, against +/-5%. The replica
       drain sits 21 to 34 mV below the mean dp with the LO running, and the I_q/20 sink and source run at
       other drain voltages than their diodes.
     - Costs margin
     - Not fixed. Cascode or drain-match the I_q/20 mirror and servo the replica drain to the mean dp, or
       fix C2 with a loop.
     - gain at every corner (``iq_ma``)
   * - C5
     - From a supply ramp, vlo slews the LO coupling capacitors while the replica quad is still off, so vg
       overshoots to about 1.6 V and then falls only through the 25 uA follower sink. At ss, 1.98 V,
       85 C (inside the specified range, not a sign-off corner) I_q settled at 322 ns, after the window.
     - Costs margin, fails inside the range
     - The follower sink is now 75 uA. The same case settles at 238 ns, and the sign-off corners at 170
       to 219 ns.
     - function at every corner (``iq_settle_ns``)
   * - C6
     - The replica loop through the vg follower had 46 to 50 deg of phase margin, and 20 fF of wiring at
       the replica drain took it to 33 deg at ss_cold.
     - Costs margin
     - 0.1 pF at the follower gate. With the 20 fF added the margin is 75 to 81 deg at the four corners.
     - loop at every corner, row replica_loop_stability

Review of revision 2
--------------------

Revision 2 adds PMOS load current sources beside RL, an output common-mode loop through the bleed, a
capacitive divider at each M1 gate, and a degenerated bleed pair. A reviewer with no part in the change
read the specification, the revision and the first cut's cells and figures, and worked the cases below by
hand. Nothing was simulated in that review. The last column names the project run that holds each case,
and the README gives that run's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss_hot and ss_cold and -12 dBm, M1's drain needs at least the RF peak current over Gm,
       v_pk (1 + 1/(c (1 - b))) with c the RF peak over I_q and b the bleed share. With the
       revision's first numbers this floor is 0.53 V, and the 1.62 V stack needs 1.72 V.
     - Blocks input_p1db at 1.62 V
     - Gm stays near 6.5 mS referred to the pins, the bleed share stays at 65 to 70%, and the floor is
       budgeted from this bound. The 1.62 V corners sit at the edge of the topology.
     - p1db at ss_hot and ss_cold (``clip_ratio``, ``dp_min_v``, ``quad_out_min_v``, ``mpl_vsd_min_v``)
   * - V2
     - The output-side noise terms are referred through (2/pi) eta alpha Gm. A lower Gm raises the quad,
       RL and MPL terms, and the total reached 11.6 nV/rtHz against the 10 of input_noise.
     - Blocks input_noise, a met row
     - alpha Gm stays near the first cut's 6.5 mS, and MPL is sized for its own noise term.
     - noise at tt, which prints each group, MPL among them
   * - V3
     - With the gain spread over temperature and a fixed load drop, ss_cold swings 0.59 V a side and
       leaves MPL 0.04 V at the crest of the swing.
     - Blocks input_p1db at ss_cold
     - The loop reference sits halfway between a replica of the floor and VDD less MPL's saturation,
       and the gain window at the 1.62 V corners is 12.0 to 12.8 dB.
     - gain at every corner, and p1db at ss_cold
   * - V4
     - 55 kohm sense resistors into 50 fF put a pole near 58 MHz inside the loop, and at power-up the
       slow amplifier must move vbp by 0.85 V.
     - Blocks loop_stability, costs start-up time
     - The sense resistors are bypassed by MIM capacitors, the loop crosses over at 15 MHz or less,
       the amplifier is degenerated, and vbp is pre-charged at power-up.
     - loop at every corner (row loop_stability), and function at every corner (``iq_settle_ns``)
   * - V5
     - The loop holds only the mean of the two sides. An undegenerated lvt bleed pair splits them with a
       sigma of 2.5% of I_q, so a 3 sigma side runs 10% low and clips at ss_cold.
     - Costs input_p1db margin
     - The bleed pair is source-degenerated with res_high_po, and the clip budget is taken at the
       3 sigma low side.
     - offset, 30 samples (rows quad_current_mismatch and quad_current_split), and p1db at ss_cold
   * - A1
     - A 400 um M1 and switches scaled for 0.7 mA put 465 fF at dp, and the source-node pole at 2.4 GHz
       costs 1.4 dB of gain.
     - Blocks conversion_gain
     - M1 is 200 um wide or less and dp carries 350 fF or less.
     - gain at every corner (``eta``)
   * - A2
     - The soft clip at the source node costs 0.4 dB at c of 0.85 and 0.65 dB at c of 1, well before the
       RF peak reaches I_q.
     - Blocks input_p1db
     - c stays at about 0.9 or less at -12 dBm at every corner, and compression is printed from -18 dBm.
     - p1db at every corner (``clip_ratio``, ``gain_at_18dbm_db``)
   * - A3
     - With M1 at 54% of the gate shunt, Cgs and the Miller Cgd move the divider ratio by +0.28 and
       -0.33 dB over the corners.
     - Costs the gain window
     - Ca takes two thirds of the shunt or more, and the gain bench prints alpha at every corner.
     - gain at every corner (``alpha``), and the gm_stage configuration on the drawn block
   * - A4
     - At ss_hot M1's saturation voltage at its 2.9 mA peak is 0.19 V, not I/gm, and M3 needs 0.13 V at
       the trough, which leaves the 1.62 V stack 90 mV of margin.
     - Blocks input_p1db at ss_hot
     - The gain window at the 1.62 V corners is 12.0 to 12.8 dB, and the p1db bench prints M3's least
       drain-source voltage.
     - p1db at ss_hot and ss_cold (``m3_vds_min_v``)
   * - A5
     - A gm_stage run with dp on an ideal source reads alpha 0.6 dB high, and a quad run without M1's
       drain capacitance reads the node efficiency up to 2 dB high.
     - Costs model_gain
     - The model's block runs load dp with the quad, and the quad run carries M1's drain.
     - model_gain, once the model exists

First-cut cases changed by revision 2
-------------------------------------

These cases of the reviews above are changed by revision 2. The last column names the run that now holds
each one.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Item
     - Now
     - Covered by
   * - S1, C2, C4
     - I_q is set in the core by the output common-mode loop, I_q = I_p + (VDD - V_cm)/RL, instead of an
       open-loop difference of mirrored currents. The project row quad_current_mismatch is held at 2%
       sigma over mean, and the new row quad_current_split holds the open-loop split between the sides.
     - offset, 30 samples at tt (``iq_ma``, ``iq_split``)
   * - S2, C1
     - MPL carries part of I_q, the divider lowers M1's floor, and the gain at the 1.62 V corners is
       printed with the headroom nodes at -12 dBm. The gain window of 12.0 to 12.8 dB at the 1.62 V
       corners is not reached (design notes, gain spread), and input_p1db stays pending at ss_hot and
       ss_cold.
     - gain and p1db at every corner
   * - C3
     - With I_q held by the loop the spread of I_q no longer costs headroom, and the row
       conversion_gain_mismatch is kept.
     - gain at ss_hot, 30 samples
   * - C5
     - The replica loop and its follower are gone, and vg is a plain mirror. Start-up is now set by the
       charge of MPL's gates (about 30 pF) on vbl, so the vbl line runs at 80 uA and the function
       testbench opens its window at 500 ns.
     - function at every corner (``iq_settle_ns``)
   * - C6
     - The replica loop is gone with its row replica_loop_stability. The common-mode loop is held by
       the locked row loop_stability.
     - loop at every corner

Review of the model
-------------------

The model bench splits the signal path differently from the plan: Gm and the quad's input are read as the
current at the gm_stage's drain ports, the held gates are moved to the running level of dp, v_x comes
from a DC steering curve matched at the gates' LO amplitude, the clip width is a fixed share of I_q,
and the floor and ceiling come from a DC transfer with the bleed gates held. A reviewer with no part in it
read the model, the bench and its runs at all four corners, and reran parts of them on the extracted
core. The design notes give the splits that were tried.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The compression comparison interpolated between -40 and -14 dBm. At ss_cold the model had already
       fallen 1.04 dB at -14 dBm, so its P1dB read -15.01 dBm where a finer grid gives -14.13 dBm.
     - Wrong model_p1db figure
     - The comparison runs the p1db bench's levels and fails when the 1 dB point lies between levels more
       than 3 dB apart.
     - model_p1db at every corner
   * - M2
     - The steering curve was divided by the swing of its least-squares tanh, 3 to 5% above its plateau,
       while the efficiency is referred to the held transimpedance, which equals the plateau. v_x and the
       source-node pole were split wrongly, and with a pole following 1/i the model's P1dB at ss_hot fell
       about 1.3 dB below the transistors'.
     - model_p1db passed at ss_hot by a slip
     - Both are referred to the plateau, and the pole follows the root of each side's current. The floor is
       read against the transfer's first slope, which the efficiency already holds.
     - model and model_p1db at every corner, which print v_x_dc_mv, eta_switch and eta_node
   * - M3
     - Any running efficiency above the DC curve's was turned into a narrower v_x without notice. At
       ff_hot the ratio is 1.06.
     - A garbled quad reading could pass
     - The narrowing stays where the ratio is 1.15 or less, because the source node cannot follow the LO's
       edges, and the bench fails above it. Both widths are printed.
     - model at ff_hot
   * - M4
     - The notes and the tt compression record came from an older model card.
     - Stale figures in the documents
     - Every model figure in the documents is taken from the CI run that the README names.
     - The README's results
   * - M5
     - Every block run simulates the whole core, so a slip inside ``islbleed_core`` changes the block runs and
       the transistors alike, and the planted LO fault is gross enough for conversion_gain to catch as well.
     - model_gain is weak evidence for the core
     - Not changed. The design notes state what model_gain can and cannot see, and model_p1db is the row
       that separates one parameter set from another.
     - model_gain with the LO fault at every corner


Review of the claim that input_p1db is out of reach at ss_cold
---------------------------------------------------------------

Revision 3 met input_p1db at tt, ss_hot and ff_hot and missed it at ss_cold (-13.19 dBm, extracted). A
reviewer with no part in the design read the specification, the cells, the results and the design notes,
and tried to break the claim by hand. Nothing was simulated in the review. The row stands out of reach in
the locked limits with its attempts and bound, and the project row input_p1db_met_corners keeps the
other three corners gating.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The printed terms (M1's floor 0.29 V, switch margin 0.13 V, MPL 0.19 V) leave 0.505 V a side and
       a ceiling of 12.8 dB at ss_cold, not 13.0. The switch margin is the 85 C figure and scales to
       about 0.085 V at -40 C. With 0.96 dB of P1dB per dB of gain the transistors put the ceiling at
       about 13.2 dB.
     - The analysis was inconsistent, the verdict stands
     - The design notes restate the bound with consistent terms and the transistor ceiling.
     - p1db at ss_cold, which prints ``dp_min_v`` and ``m3_vds_min_v`` (design notes, what is left at
       ss_cold)
   * - P2
     - Degeneration in n+ diffusion (tc1 1.42e-3/K against 0.51e-3/K) widens the cold-to-hot spread by
       about 0.36 dB, and a shunt across the outputs would throw away about 18 dB to take 1.2 dB at cold.
     - None, recorded so that it is not tried
     - None. A diffusion resistor serves in the quad gate pedestal instead (P4).
     - Hand calculation only, not simulated
   * - P3
     - Supply, follower, quad current and the common-mode reference have no leverage at ss_cold: 13%
       more quad current moved P1dB by 0.01 dB, and the reference is bound by both margins.
     - None
     - None
     - The fourth attempt in the design notes
   * - P4
     - The quad gate pedestal is flat over temperature, so lowering it costs the fast low-supply gain one
       for one. A pedestal with a larger temperature coefficient falls at cold alone.
     - Worth 0.15 to 0.2 dB at ss_cold
     - Tried as an n+ diffusion pedestal and withdrawn, because the pedestal then follows the n+ to poly
       sheet ratio, which no corner holds (N1 below).
     - The design notes (a quad gate pedestal in n+ diffusion)
   * - P5
     - M1 at about 0.7 of its current at -40 C (unchanged at 85 C) would put P1dB at ss_cold near -12.3
       to -11.85 dBm, but the bleed share falls to about 57% at ss_cold and 62% at tt. Holding 65%
       instead raises the clip ratio to 1.25 to 1.3.
     - Meets the row only by leaving the specified bleed share
     - Not taken, because the design centres on a bleed of about 70%. The row is marked out of reach.
     - The design notes, which restate the lever and its cost

Review of the folded extraction
-------------------------------

The models configuration simulates the project's own extraction of the drawn blocks, with parallel
fingers folded, because the kit's device-per-finger extraction made every transient about twelve times
as costly. A reviewer with no part in it read the change and the kit's device models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q3
     - The kit's subcircuits scale the corner threshold shift (delvto) with the instance width. Folded to
       the total width with nf, M1 sees +/-19.6 mV of corner shift against +/-22.1 mV per finger, which
       runs it 1.3% off its single-finger replica at ss and ff (0.03 to 0.07 dB of gain), and its
       mismatch is 11% smaller.
     - Costs the fast low-supply gain's margin
     - The fold keeps one finger's w with m and mult both set to the finger count, which keeps both
       width terms, and the two netlists were compared before the switch.
     - The side-by-side comparison in the design notes (folded extraction), and ``tests/test_fold.py``

Review of the n+ pedestal, the storing model and the folded extraction
----------------------------------------------------------------------

A trial revision drew the quad gate pedestal in n+ diffusion (P4), with the pedestal 18 mV lower at
ss_hot, and it met every row at the four corners with both hot margins at 0.2 dB or more. A reviewer
with no part in it read the specification, the change, the model's storing source nodes and the folded
extraction, and ran one testbench at one corner at a time on scratch copies of the project, some with
crossings added as ``make crossings`` adds them. The pedestal was withdrawn. The storing model and the
folded extraction stand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The kit's corner files move the n+ sheet (+-10%) and the res_high_po sheet (+14/-15%) together,
       while its statistics hold them as independent variables (sigma 2.5% and 3.5%). Fed with a poly
       current, the n+ pedestal follows their ratio. With n+ held at its typical sheet and poly at its
       corner, P1dB at ff, 1.62 V, 85 C, low passives fell to -12.59 dBm (-11.77 with the poly pedestal),
       and at ss_hot the gain fell to 12.20 dB and one of 30 mismatch samples to 11.98 dB.
     - Fails input_p1db and conversion_gain_mismatch at a resistor skew that no corner holds
     - The pedestal is res_high_po again, as in revision 3. The thin hot margins stay as they were, with
       their reason in the design notes.
     - ``signoff sim`` p1db at that crossing and gain at ss_hot with ``--samples 30``, on scratch copies
       with the pedestal scaled by 120/108 and 120/132
   * - N2
     - The n+ pedestal rose 25 mV at the low-resistor corners, which took P1dB at ff, 1.62 V, 85 C, low
       passives from -11.77 to -11.98 dBm, while the documents said that the thin margins widened.
     - A wrong statement and a lost margin outside the corners
     - Withdrawn with N1. ``make crossings`` now runs compression at every 1.62 V crossing.
     - ``make crossings``
   * - N3
     - P1dB at ff, 1.62 V, 85 C, high passives is -12.62 dBm with 13.14 dB of gain (-12.65 in revision 3),
       a miss of input_p1db inside the specified range that no list held, because compression ran only
       at the two 1.62 V crossings of highest gain. The bound of about 13.2 dB holds at -40 C only. At
       85 C the on switch needs about 0.13 V rather than 0.085 V, and the ceiling is near 12.8 dB.
     - An unlisted miss and a wrong bound
     - Listed in ``signoff/pending``, and the bound is restated for both temperatures.
     - ``make crossings``
   * - N4
     - The documents said the gate level fell 30 mV at -40 C. At the operating point vlo rose 15 mV from
       ss_hot to ss_cold (0.915 to 0.930 V), and what fell was the pedestal (0.271 to 0.231 V, 15%), since
       the replica current itself rose 1.7%.
     - Wrong statements in the documents
     - The design notes give the pedestal levels as simulated.
     - ``.op`` decks of the bias block at each corner's header, run outside the project

The reviewer also reran the gain at every corner, the fast low-supply gain, P1dB at ss_hot, the start-up
at ss_cold and the model at ss_hot, and found the figures as recorded. They compared the folded and the
per-finger netlists at ss_hot, where the gain agreed to every printed digit, and checked that the bleed is
the only block with an untied substrate. They also noted that the kit gives res_generic_nd no mismatch
term. The loop, noise, supply, offset and IF bandwidth were not rerun in the review.

Review of the power-down mode
-----------------------------

The plan's review of the power-down mode (Q1 to Q5) found four faults before it was built, and Q3 is
recorded above with the folded extraction. The built mode was then reviewed by a reviewer with no part
in it, who read the bias block's switches, the sleep and wake benches, the planted slip and the model's
en pin, worked the supply paths, floating nodes and wake-up order by hand, and ran one testbench at one
corner at a time on scratch copies (E1 to E3). The last column names the runs that cover each item. The
sleep and wake rows run at every corner in the clean-clone CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With en low, the common-mode reference divider (xrrt, xrrb and xrped) still closes a path of about
       236 kohm from vdd to vss, 7.6 uA at tt and 9.3 uA at ff_hot.
     - Blocks the sleep row
     - A series switch, xmsd, at the bottom of xrped opens the divider and the pedestal path together.
       It is 97 to 152 ohm at its 19 uA and lifts the pedestal by 2 to 3 mV.
     - The sleep bench at every corner (0.006 to 0.077 uA in one-corner runs of b4839aa)
   * - Q2
     - The slip the plan first named (the vg pull-down left out) lets vg rise only about 0.1 V on leakage,
       and M1 stays in series with the off bleed and quad, so it draws tens of nA and no row sees it.
     - Blocks the power-down fault
     - The planted slip leaves out the reference clamp xmcl, so the mirrors on iref keep running.
     - The fault ``iref_clamp_missing.patch`` on ``spec:sleep_current`` (223 uA at tt and 205 uA at
       ss_cold in one-corner runs)
   * - Q4
     - With the sinks off, each follower still charges its 2 pF in subthreshold, about 67 nA a side at
       1 us after en falls.
     - Costs margin on the sleep row
     - The sleep current is the mean over 1 us from 5 us after en falls.
     - The sleep bench. At tt the current is 240 nA at 1 us, 27 nA at 5 us and 9 nA at 6 us, so the
       figure is still an upper bound on the leakage at tt and ss_cold.
   * - Q5
     - The bench's 50 uA still flows into iref with en low, fifty times the sleep limit if the radio
       leaves its reference on, and once the bias block is extracted cb_outp and cb_outn would count the
       sense capacitors' bottom plates twice.
     - Cosmetic
     - The sleep bench prints the iref pin's current (iref_ua) and the datasheet states it. The two
       estimates go when the bias block is simulated extracted.
     - The sleep bench and the datasheet's power-down section
   * - E1
     - No check held the plan's wake-up time. The wake bench printed the settling of I_q (293 ns at
       ff_hot, 344 ns at tt, 390 ns at ss_cold, 438 ns at ss_hot) but went on when I_q settled after the
       window opened. vlo comes up last, and until the quad conducts the outputs sit at vdd, so the loop
       drives ctrl from 1.80 down to 0.45 V and the outputs undershoot to 0.94 V at 250 ns. The loop
       slews at wake-up, against the plan's statement.
     - Costs coverage, 62 ns of margin at ss_hot
     - The wake bench fails its run when I_q settles after the window opens, as the function bench
       does. The slew is written down in the design notes. The quad gate level now runs at 90 uA, and the
       bias block's own row holds its lines within 1% by 400 ns.
     - The wake bench at every corner (I_q within 1% 195 to 353 ns after en rises in the CI run of
       c4af07a) and the bias block's row bias_wake
   * - E2
     - The model's followers gave a_buf V(outp) - v_shift whatever en was, so with en low ifp sat at
       1.19 V at tt against the transistors' 1.80 V.
     - The model's off state was wrong at its output pins
     - With en low the model's outputs follow the quad outputs to vdd. It now gives 1.80 V at tt with en
       low and the clamp's 18 mV at iref. It does not model the wake-up time.
     - An operating point of the model card fitted at tt with en at 0 V, run outside the project
   * - E3
     - The datasheet had no en pin and no power-down figures, and Q1, Q2, Q4 and Q5 were not recorded.
     - Blocks a complete datasheet
     - The datasheet has the en pin and a power-down section, and this table holds the items.
     - The datasheet

The reviewer also found no closed supply path at any corner (the operating-point floor is 1.0 nA at tt,
6.0 nA at ss_hot and 76.5 nA at ff_hot), every floating node within the rails with en low, the inverter
switching at 0.78 to 1.00 V over the corners, the gain at ff_hot within 0.003 dB of a copy with every
switch removed, the lines waking in order (iref, vbp, vg, vbl, vlo), the loop starting with the right
sign, and the wake gain within 0.003 dB of the function bench's at ss_hot and at ff_hot with 1.62 V.

Review of the I/Q pair
----------------------

The plan gained a second top level, ``islbleed_iq``: two mixer cores on shared RF pins, driven by a CML
divide-by-two of a doubled LO through CML buffers, with a reference splitter. A reviewer with no part in
it read the specification, the plan, the cells and the datasheet, and worked the cases below by hand,
with the LO waveforms carried through the model's commutation law. Nothing was simulated in that review.
The last column names the run that holds each case now, and the README gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - Each buffer was sized for a 5 GHz pole, 100 ohm at 3 mA. Fully switched, that puts 0.146 V peak of
       fundamental on each gate against the 0.176 V of the single mixer's testbench drive, and the quad's
       LO port alone keeps the pole near 3.7 GHz. The rounded square costs 0.24 dB at tt and 0.48 dB at
       ss_hot, which takes the pair's function gain at ss_hot to 11.8 to 11.95 dB.
     - Blocks the gain rows
     - The buffer is sized by the gate amplitude, and the row lo_at_gates holds at least 0.35 V peak
       differential of fundamental between glp and gln of each core at every corner. The plan's
       3.5 mA into 110 ohm still fell short (design notes, LO buffer sized by a pole), and the built
       buffer runs 3.56 mA into 221 ohm.
     - The iq bench's gate fundamental (0.354 to 0.444 V) and the rows iq_gain, function and wake_gain,
       the clean-clone CI run of 62e546c
   * - I2
     - en reached neither the splitter nor the divider nor the buffers. With en low at tt the splitter
       would feed about 0.1 mA into the cores' clamped reference pins and the LO tails would keep
       running, about 8.2 mA in all.
     - Blocks power-down
     - Each of the three blocks takes en, clamps its reference line to vss with its own inverter and lets
       its outputs rise to vdd. The pair has its own sleep and wake rows.
     - The rows sleep_current_typical, sleep_current and wake_gain of ``signoff/islbleed_iq.toml``,
       the clean-clone CI run of 62e546c
   * - I3
     - The quadrature budget did not match its rows. Without mismatch the two paths are identical, so an
       image-rejection row at the corners could hardly fail, and the mismatch rows together allowed
       28.2 dB. Two cores differ by the square root of two times one core's sigma, and a 1.5 um^2 clock
       device alone gives 0.7 deg sigma. A divide-by-two turns 1% of duty into 1.8 deg, not 3.6 deg.
     - Costs margin
     - Image rejection is judged in each of 30 samples at tt, the splitter's copies are sized for 0.5%
       sigma (0.40% by hand from the kit's mismatch terms), the clock devices are 40 um by 0.15 um (6 um^2), and
       the clock input is AC-coupled and biased from a replica.
     - The rows phase_error_mismatch, gain_imbalance and image_rejection over 30 samples at tt,
       the clean-clone CI run of 62e546c
   * - I4
     - Centred at 4.6 GHz of input at tt, the divider's self-oscillation would fall to about 3.9 GHz at
       ss_hot, 1.33 times below the 5.21 GHz test point, while a frequency count over 50 periods cannot
       tell a lock from slow slipping, and buffers run alone lack their load.
     - Costs margin, risks the lock row
     - The divider free-runs at 2.908 GHz at tt (5.82 GHz of input, its block testbench). Lock is judged
       by a constant output phase against half the input over two windows of 100 output periods, with
       the quads held at their operating point as the load, at 4.56 and 5.21 GHz and at the nominal drive
       and 3 dB below.
     - The row divider_lock at every corner, the clean-clone CI run of 62e546c
   * - I5
     - Two cores present 0.57 pF and 0.39 mS a side, so through 50 ohm the pin voltage is 0.91 dB below the
       source's open circuit at tt and 1.04 dB at ss_hot, against 0.29 dB for the single mixer. The plan
       had 0.13 dB.
     - Wrong figure, costs margin at system level
     - The iq bench prints the gain referred to the source beside the gain referred to the pins, and the
       datasheet gives both.
     - The iq bench, the clean-clone CI run of 62e546c

The reviewer also found that the divider's stack fits 1.62 V at ss_cold with low-threshold upper pairs,
and that the divider has two states 180 deg apart with Q lagging I in both, so it needs no reset. The
divider locks at ss_cold at both ends of the band and both drives in the run above. The reviewer's
estimate of 40 to 45 s for an iq run was short: it takes about 125 s of analysis at tt (design notes,
cost of a pair run).

The gain testbench's step
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The 20 ps gain step read 0.05 dB high, hiding 11.99 dB at ff, 1.62 V, 85 C, low passives.
     - Blocks a row
     - 6 ps step, vbl 52 uA, RL 2.5% longer, pedestal -10 mV
     - CI of fc91029, extracted

The documents' LO drive and compression corners
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Pins read 0.8 Vpp from 50 ohm; the LO record read as the transistors'; cold P1dB named ss_cold only.
     - Misleads users
     - Open-circuit drive stated, record marked model only, tt and ff named
     - Documents only, no run
