# islbleed

islbleed is a double-balanced Gilbert-cell downconversion mixer with current bleeding for the 2.44 GHz
direct-conversion receiver of a SKY130 radio chip. A capacitive divider passes about 0.57 of the RF pin
voltage to a degenerated pseudo-differential transconductor, and a PMOS bleed network supplies about 70%
of its current, so the LO switching quad carries only the rest and switches with a small overdrive.
Each quad output has a res_high_po load with a PMOS current source (MPL) beside it, so the load can be
large without a large drop. An output common-mode loop sets the bleed, which holds the quad current and
the output level. A native NMOS source follower drives the 2 pF baseband filter input. Every current is
mirrored from one reference that tracks the poly resistors. An enable pin, en, powers the mixer down
between bursts, and every block is drawn.

A Verilog-A model of the mixer (`model/islbleed.va`, compiled by OpenVAF) takes its parameters from block
simulations of the extracted core at each corner and is held to the transistors on conversion gain and
input compression. It runs the records that are too long for CI.

A second top level, `islbleed_iq`, places two mixer cores on the same RF pins and drives them in
quadrature from its own divide-by-two LO generator, for a direct-conversion receiver (The I/Q pair,
below).

Only `SIGNOFF PASS`, the last line of a `signoff run`, means signed off. This revision is not signed
off: the models configuration ends in `SIGNOFF OPEN`, with input_p1db at ss_cold open in
`signoff/pending`, where the locked limits mark it out of reach, and under the release bars it ends in
`SIGNOFF FAIL` (Release run, below). The five blocks' own configurations end in `SIGNOFF PASS`, and so
does the I/Q pair's configuration, whose divider, buffers and splitter are still simulated from their
schematics.

```
 rfp,rfn ──Cc──┬─ gm_stage ─ dp,dn ─┬─ quad ─ outp,outn ─┬─ if_buffer ─ ifp,ifn ── 2 pF each
  (50 Ω each)  Ca, Rg               │ (M3, RL ∥ MPL)      │
               vg                 bleed ◄── vbp ── CM amplifier ◄── sense (outp+outn)/2
                                    ▲ Rb ─ vlop,vlon ── vlo      vs reference halfway to VDD
                                      Cl ─ lop,lon (50 Ω each)
 iref, en ─ bias ─ vg, vbp, vbl, vlo, vbn
```

## Results

Every figure below is from `signoff run signoff/islbleed.toml` in the clean-clone CI run of commit
7345368 (`.ci/run`, 1151 s, table under Setting up). The circuit is revision 3 with the
power-down mode, the quad gate level at 90 uA, and the load sources, RL and quad gate pedestal set for
the gain at ff_hot with 1.62 V (design notes, gain at the fast, hot, low-supply corner). Every block is
simulated from the project's folded extraction of its layout (`make extract`, capacitance only), with
estimated wire loads between the blocks. Gain and compression are taken with RF at 2.445 GHz and a 2.44 GHz LO, giving a 5 MHz IF, and
are referred to the differential voltage at the RF pins. The gain testbench steps at 6 ps. The function
and wake testbenches step at 20 ps, which reads their gains about 0.05 dB high, and so does the
compression testbench, whose P1dB at ss_hot agrees with a 4 ps run within 0.01 dB (design notes).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typical, gain from a supply ramp (dB) | ≥ 12 | 13.75 |  |  |  | met |
| function, gain from a supply ramp (dB) | ≥ 12 | 13.75 | 12.64 | 14.57 | 12.69 | met |
| conversion_gain (dB) | ≥ 12 | 13.71 | 12.61 | 14.54 | 12.65 | met |
| if_bandwidth (MHz) | ≥ 20 | 86.6 | 70.8 | 77.3 | 99.9 | met |
| input_p1db (dBm) | ≥ −12 | -11.48 | -11.92 | -13.21 | -9.97 | met at tt, ss_hot and ff_hot; short at 1.62 V and −40 °C with the slow, typical and fast processes; out of reach at ss_cold, pending |
| input_noise, estimate (nV/√Hz) | ≤ 10 | 7.02 |  |  |  | met |
| input_noise_stretch, estimate (nV/√Hz) | ≤ 6 | 7.02 |  |  |  | missed (stretch) |
| supply_current (mA) | ≤ 6 | 5.85 |  |  |  | met |
| loop_stability, phase margin (deg) | ≥ 45 | 62.7 | 66.7 | 63.5 | 61.7 | met |
| if_offset, 3σ span of 30 samples at tt (mV) | ±30 | -20.52 to 19.38 |  |  |  | met |
| model_gain, model less transistors (dB) | ±1 | +0.50 | +0.56 | +0.56 | +0.45 | met |
| quad_current_mismatch, σ/mean of I_q over 30 samples | ≤ 0.02 | 0.0085 |  |  |  | met |
| quad_current_split, σ of (I_qp − I_qn)/I_q over 30 samples | ≤ 0.02 | 0.0070 |  |  |  | met |
| conversion_gain_mismatch, worst of 30 samples (dB) | ≥ 12 |  | 12.49 |  |  | met |
| conversion_gain_fast_low_supply, ff_hot at 1.62 V (dB) | ≥ 12 |  |  |  | 12.11 | met |
| input_p1db_met_corners (dBm) | ≥ −12 | -11.48 | -11.92 |  | -9.97 | met |
| model_p1db, model less transistors (dB) | ±1 | +0.12 | +0.03 | +0.08 | +0.39 | met |
| sleep_current_typical, supply with en low (µA) | ≤ 1 | 0.017 |  |  |  | met |
| sleep_current, supply with en low (µA) | ≤ 10 | 0.017 | 0.006 | 0.015 | 0.082 | met |
| wake_gain, gain with the window 500 ns after en rises (dB) | ≥ 12 | 13.75 | 12.64 | 14.58 | 12.69 | met |

The corners are tt (1.8 V, 27 °C), ss_hot (1.62 V, 85 °C, res and cap high), ss_cold (1.62 V, −40 °C,
res and cap high) and ff_hot (1.98 V, 85 °C, res and cap low). The noise figure is an estimate from
.noise with the quad held switched, because ngspice has no periodic noise analysis. The model rows
compare the Verilog-A model, with parameters from the model bench's block runs at the same corner, with
the extracted transistors. The last nine rows are the project's own: the spread of the mean quad current
and of the split between the sides over mismatch, the gain of 30 mismatch samples at ss_hot, the gain at
ff_hot's process, temperature and passives with a 1.62 V supply, input_p1db at the three corners where
it is met, the model's P1dB against the transistors', which must hold before the model's linearity
records are published, and the power-down mode's sleep current (the mean over 1 µs from 5 µs after en
falls, with the LO and RF at rest) and wake-up gain (en driven through 1 kΩ with a 100 ps edge). The
quad current settles within 1% 223 to 365 ns after en rises.

Against the CI run of c4af07a, the gain rose by 0.04 to 0.08 dB at the four corners on a testbench
that now reads it about 0.05 dB lower, compression moved by 0.05 dB or less at tt, ss_hot and ss_cold
and by 0.08 dB at ff_hot, the IF bandwidth fell by about 3% with the longer RL, and the supply current
fell by 0.02 mA. Two margins stay thin: P1dB at ss_hot is 0.08 dB above -12 dBm and the fast
low-supply gain 0.11 dB above 12 dB (design notes, thin margins at the hot corners and gain at the fast,
hot, low-supply corner).

## The I/Q pair

`islbleed_iq` is a second top level for a direct-conversion receiver, beside the single mixer. It places
two mixer cores on the same RF pins and drives their quads in quadrature from a CML divide-by-two of an
LO at twice the frequency, so the I and Q products of the same RF leave at four IF pins. Each core keeps
its own bias block and common-mode loop, so the two paths share only the RF pins, the reference, en and
the LO generation. One CML buffer a phase drives each core's LO port, and a reference splitter gives each
core, the divider and the buffers their own copy of iref. Every block takes en.

```
 rfp,rfn ─(50 Ω each)─┬─ islbleed_core (I) ─ ifip,ifin ── 2 pF each
                      └─ islbleed_core (Q) ─ ifqp,ifqn ── 2 pF each
 lo2p,lo2n ─(50 Ω each)─ Cin ─ lo_divider ─ I 0°/180° ─ lo_buffer ─ lop,lon of core I
  4.80 to 4.96 GHz                         └ Q 90°/270° ─ lo_buffer ─ lop,lon of core Q
 iref ─ ref_split ─ iref of core I, iref of core Q, divider and buffer tails      en ─ every block
```

`signoff/islbleed_iq.toml` holds the pair's rows, which are the project's own, at the single mixer's four
corners. The figures below are from its run in the clean-clone CI run of 7345368 (1151 s for the
whole `.ci/run`, table under Setting up). The core's five
blocks are simulated from their folded extraction and the divider, buffers and splitter from their
schematics, with estimated wire loads between the blocks, so each row reads "met on the schematic". The
gains are referred to the RF pins, as the single mixer's are, and the iq bench also prints them referred to
the source's open-circuit voltage. The doubled LO is 4.88 GHz and the RF 5 MHz above half of it. The
start-up rows use a 10 MHz IF, and the mismatch rows a 10 MHz IF over 100 ns.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| iq_gain, the lesser of I and Q (dB) | ≥ 12 | 14.19 | 12.54 | 14.95 | 13.24 | met |
| gain referred to the source, the lesser (dB), printed | | 13.16 | 11.39 | 13.81 | 12.33 | |
| lo_at_gates, LO fundamental between glp and gln, the lesser core (V peak) | ≥ 0.35 | 0.446 | 0.355 | 0.446 | 0.441 | met |
| function, lesser gain from a supply ramp (dB) | ≥ 12 | 14.14 | 12.44 | 14.88 | 13.20 | met |
| wake_gain, lesser gain 500 ns after en rises (dB) | ≥ 12 | 14.12 | 12.33 | 14.85 | 13.20 | met |
| phase_error, Q against I less 90° (deg) | ±1 | -0.04 | -0.01 | -0.04 | -0.02 | met |
| phase_error_mismatch, mean ± 3σ of 30 samples (deg) | ±3 | -2.25 to 2.62 | | | | met |
| gain_imbalance, I over Q, mean ± 3σ of 30 samples (dB) | ±0.5 | -0.27 to 0.27 | | | | met |
| image_rejection, least of 30 samples (dB) | ≥ 30 | 34.3 | | | | met |
| divider_lock, phase drift between two windows of 100 periods (deg) | ≤ 2 | 0.008 | 0.011 | 0.007 | 0.004 | met |
| supply_current (mA) | ≤ 22 | 21.35 | | | | met |
| sleep_current_typical, supply with en low (µA) | ≤ 2 | 0.029 | | | | met |
| sleep_current, supply with en low (µA) | ≤ 20 | 0.029 | 0.017 | 0.033 | 0.183 | met |

The lock row takes the worst of 4.56 and 5.21 GHz at the nominal drive and 3 dB below it at each
corner, with the quads held at their operating point as the load. A deliberate test bug that exchanges
the divider's I and Q taps at the buffers (`tests/faults/iq_taps_swapped.patch`) is caught by the
phase-error row, which reads about -180 deg at every corner. Three margins are thin: the LO at the gates
at ss_hot is 1.6% above its row at 4.88 GHz and 0.347 V at the band's top, 4.96 GHz, where the gain is
12.43 dB (a one-corner run, datasheet), the quad current settles 461 to 463 ns after en rises at ss_hot against
the wake window's 500 ns, and the supply current at tt is 0.65 mA under its row (design notes, the I/Q
pair). The divider, buffers and splitter are not drawn yet (`signoff/pending`).

![I and Q outputs at tt](doc/iq_outputs.png)

## Still pending

`signoff/pending` lists one row of the specification, the project's own items from the crossed
corners and the I/Q pair's undrawn blocks, and CI prints it:

- **input_p1db at 1.62 V and −40 °C, out of reach.** Compression falls short of −12 dBm at 1.62 V and
  −40 °C with the slow, typical and fast processes. The locked limits mark the row out of reach, so it
  stays pending and printed with its best figure, -13.16 dBm at ss_cold (extracted, the CI run of c4af07a).
  It reads -13.21 dBm in the CI run above, after the mend of the gain at ff_hot with 1.62 V. The
  gain at ss_cold is 14.54 dB, 2.4 dB above ff_hot at 1.62 V, and the 1.62 V stack (M1's floor, the
  switches' margin, two output swings and the load source's saturation) holds about 13.2 dB there. The
  one lever found, M1 at about 0.7 of its current at −40 °C, takes the bleed to about 57%, away from the
  bleed of about 70% that the design centres on. The typical and fast processes at 1.62 V and −40 °C,
  each with its own resistors and capacitors, also have more gain than that stack carries; they are not
  among the locked corners or the crossings, so no run of the project gives their figures. The design
  notes give the attempts and the bound, and `doc/out_of_reach/` holds a record of each.
- **crossing_slow_hot_low_passives.** At the slow process and 85 °C with low resistors and capacitors,
  a crossing that the locked corners do not reach, the gain is 11.49 dB at 1.62 V and 12.00 dB at
  1.98 V (`make crossings` on 8c76313, every block extracted, run outside CI). It waits for a smaller
  gain spread.
- **crossing_slow_cold_low_passives_p1db, crossing_fast_hot_high_passives_p1db,
  crossing_fast_cold_high_passives_p1db.** Compression at 1.62 V misses -12 dBm at three crossings
  (`make crossings` on 8c76313): -12.24 dBm at ss, −40 °C and low passives, -12.62 dBm at ff, 85 °C and
  high passives, and -13.78 dBm at ff, −40 °C and high passives. Each has more gain than its
  temperature's stack can carry, as at ss_cold, and is listed, not mended.
- **iq_pair_layout.** The I/Q pair's divider, buffers and splitter are not drawn yet, so its
  configuration simulates them on their schematics beside the core's extracted blocks.

Each block also passes its own configuration (`signoff/gm_stage.toml`, `signoff/bleed.toml`,
`signoff/quad.toml`, `signoff/if_buffer.toml`, `signoff/bias.toml`) with zero DRC errors in KLayout's and
Magic's rules, an LVS match, and one row on the block alone, simulated on signoff's own extraction at
tt, ss_hot and ff_hot (the CI run above):

| Block | Row | Limit | Range | Area |
|---|---|---|---|---|
| gm_stage | gm_stage_divider, RF at the M1 gates over RF at the pins | 0.55 to 0.60 | 0.573 to 0.595 | 2712 µm² |
| bleed | bleed_drain_capacitance at one drain (fF) | ≤ 40 | 37.0 to 38.6 | 807 µm² |
| quad | quad_load_pole with the quad held switched (MHz) | ≥ 80 | 88.7 to 124.6 | 14146 µm² |
| if_buffer | if_buffer_bandwidth, follower into 2 pF from the quad's drive (MHz) | ≥ 200 | 361.7 to 426.1 | 3114 µm² |
| bias | bias_wake, last of vg, vbl, vlo and vbn within 1% after en rises (ns) | ≤ 400 | 269.5 to 349.5 | 14407 µm² |

The quad's configuration also plants a layout slip, one switch's drains strapped to the wrong output
(`tests/faults/quad_drain_swap.patch`), which its LVS catches. The models configuration plants three
faults. A reference diode drawn at a tenth of its width, in the schematic and the layout alike
(`tests/faults/reference_diode_width.patch`), is caught by the supply testbench. The reference clamp of
the power-down switches left out of both (`tests/faults/iref_clamp_missing.patch`) keeps every mirror on
iref running with en low, 182 to 247 µA over the corners, and the sleep row catches it. Both rebuild the bias block's
extraction before the row runs. A top-level slip that wires the core's negative LO input to the positive
LO pin (`tests/faults/lo_phase_swap.patch`) is caught by model_gain, because the model's block runs
simulate the core and cannot see it. The I/Q pair's configuration plants its own fault (The I/Q pair,
above).

## Release run

`make release` runs `signoff run CONFIG --release` on every configuration in `signoff/`, under which
an open item fails unless the locked limits mark it out of reach. It was run on commit 0e4bb19, in a
clean clone (539 s). The single mixer's load sources, RL and quad gate pedestal have changed since
(bb67957), and the release run was not repeated on them. The I/Q pair's configuration came later and
has not been run under the release bars, and its undrawn blocks stand in the pending list.

| Configuration | Verdict |
|---|---|
| `signoff/bias.toml` | SIGNOFF PASS |
| `signoff/bleed.toml` | SIGNOFF PASS |
| `signoff/gm_stage.toml` | SIGNOFF PASS |
| `signoff/if_buffer.toml` | SIGNOFF PASS |
| `signoff/quad.toml` | SIGNOFF PASS |
| `signoff/islbleed.toml` | SIGNOFF FAIL, on input_p1db alone |

The models configuration fails because signoff reads each entry of the row's `out_of_reach` list as the
path of a file that records an attempt ("out_of_reach of input_p1db: there is no file attempt 1,
revision 2 with the quad gate level 40 mV lower: ..."), and the locked limits list the attempts as
sentences. Every other check of that configuration passed, its three faults among them. The records that
such a list can name are in `doc/out_of_reach/` (four attempts and the bound). The fourth, the n+
pedestal, gave a better figure and was withdrawn. Only the owner of the locked limits can change the
list, so no release can be cut until it names files. The clone had no locked limits beside it, so its
lock check was not applicable. `signoff lock` in the work tree, which has them, compares the copy as unchanged.

![Gain against input level](doc/compression.png)

| gm_stage | bleed | quad |
|---|---|---|
| ![gm_stage](doc/layout_gm_stage.png) | ![bleed](doc/layout_bleed.png) | ![quad](doc/layout_quad.png) |

| if_buffer | bias |
|---|---|
| ![if_buffer](doc/layout_if_buffer.png) | ![bias](doc/layout_bias.png) |

## Setting up

You need the machine's `signoff` sign-off tool, ngspice, Magic, OpenVAF and the SKY130 PDK under
`$PDK_ROOT`, and Python 3 with `venv`. The Makefile makes a virtual environment with numpy, scipy, matplotlib and pytest.

Run the main job, the whole mixer from a supply ramp at the typical corner (it builds the venv, the layouts and their extraction first, 122 s on a fresh clone of c4af07a):

    make demo

Pass the tests, the whole sign-off run and the pending list, as CI does:

    make check

`make layout` builds the GDS of the five blocks from their Magic scripts in `layout/`, which share the
drawing procedures of `layout/draw.tcl`, into `build/gds/`. `make extract` extracts each of them with Magic (capacitance only) and folds
each set of parallel fingers into one instance with one finger's width and m and mult set to the finger
count, into `build/extract/`; the models configuration simulates these netlists. `make model` compiles the
Verilog-A model with OpenVAF into `build/model/`. `make records` fits the model at tt with the model bench,
then runs gain against LO amplitude, P1dB against RF frequency and IIP3 on it, runs the same two-tone IIP3
on the transistors, and copies the results to `doc/records/`. `make crossings` runs the block, gain and
supply testbenches at seven crossings of process, supply, temperature and passives outside the locked
corners, and compression at each of the five with a 1.62 V supply, into `build/crossings/`. `make release` runs every configuration
under the release bars. The datasheet gives the records. While you design, `make blocks` runs the
one-corner testbenches of the IF buffer, gm_stage, quad, LO divider and LO buffer at tt, and `signoff sim
signoff/islbleed.toml BENCH --corner tt` (or `signoff/islbleed_iq.toml`) runs one sign-off testbench at
one corner. `python doc/plots.py` and `$PYTHON_EXE
doc/layout_pictures.py` (which needs the klayout module) remake the curves and layout pictures from
finished runs of both configurations and the committed records.

`make check` is the project's test command, and `.ci/run` calls it on a clean clone. It runs the tests,
builds and extracts the layouts, and runs `signoff run` whole on every configuration in `signoff/`. The
configurations run side by side, each into its own log, and the logs are printed whole at the end. The CI
wall times on an 8-core machine are recorded below. The kit's own extraction holds each finger as its own
device, about 290 transistors in the drawn core, which made each transient about twelve times as costly as
the folded extraction that the models configuration now simulates. The power-down switches add twelve
small devices, each with its own equations and evaluation at every iteration, which makes each mixer
transient about half again as costly (design notes, the IF buffer and bias block extracted).

| Run | Wall time |
|---|---|
| first cut, schematic, 8 cores | 163 s, of which the sign-off run is about 100 s |
| revision 2, extracted core, 8 cores, transients at a 10 ps maximum step | 2187 s, over the 30 minutes that CI aims at |
| revision 2, extracted core, 8 cores, transients at a 20 ps maximum step | 1238 s |
| with the model and model compression benches, the LO fault and the fast low-supply row (b8e2517) | 1868 s, 68 s over the 30 minutes that CI aims at |
| the same content, 42a673d | 2329 s, of which the models configuration's spec group took 1954 s against 1604 s in the run above |
| the same figures, f0942a5 | 2471 s, of which the models configuration's spec group took 2087 s |
| revision 3 with the load sources at 52 uA, fd8347e | 3519 s, failed on model_p1db at ss_hot (design notes); other simulations shared the machine for part of the run |
| revision 3, 81c0575 | 3553 s; the crossed-corner runs and `make records` shared the machine for part of the run |
| the n+ pedestal (withdrawn) on the folded extraction, dca1e63 | 330 s for the whole `.ci/run`, of which `make check` took 325 s and the models configuration's spec group 185 s, on an otherwise idle machine |
| revision 3 on the folded extraction with the storing model, 3124319 | 343 s for the whole `.ci/run`, of which `make check` took 339 s and the models configuration's spec group 203 s, on an otherwise idle machine |
| the same circuit with the documents, records and pending list of 3124319's results, 17a6b54 | 356 s for the whole `.ci/run`, of which `make check` took 351 s and the models configuration's spec group 200 s |
| the power-down mode with the sleep and wake benches and a third fault, every block extracted, c4af07a | 715 s for the whole `.ci/run`, of which the models configuration's spec group took 429 s and its faults 121 s, on an otherwise idle machine |
| the same circuit with the documents, records, pending list and release verdicts above, 0a90c39 | 516 s for the whole `.ci/run`, of which the models configuration's spec group took 296 s and its faults 84 s, with the same figures to every printed digit; no other job ran in either run, and the difference between the two was not traced |
| the I/Q pair with its own configuration, run side by side with the others, ce77e56 | 1690 s for the whole `.ci/run`, of which the pair's spec group took 1439 s and its fault 142 s, over the 20 minutes that CI aims at with the pair |
| the pair on KLU with its start-up rows at a 10 MHz IF, df5f041 | failed: the single mixer's noise bench on KLU, which has no noise analysis, and the pair's sleep deck without its IF; a second clone's CI shared the machine for its first 40 s |
| the same with the single mixer back on Sparse 1.3, 62e546c | 1193 s for the whole `.ci/run`, of which the single mixer's spec group took 607 s and the pair's 964 s, side by side; the single mixer's figures match those of c4af07a in the table above to every digit shown |
| the same circuit with the pair's documents, band-edge runs and plot, d754af4 | 962 s for the whole `.ci/run`, of which the single mixer's spec group took 506 s and the pair's 789 s, with the same figures as 62e546c to every printed digit; the spread between these two runs was not traced |
| the pair's sources shared between its fixture and lock deck, with the documents' run labels, 0b11270 | 1079 s for the whole `.ci/run`, of which the single mixer's spec group took 569 s and the pair's 882 s, with the same figures as 62e546c to every printed digit |
| the gain testbench at a 6 ps step with reltol 1e-4, the load sources at 52 uA, RL 2.5% longer and the quad gate pedestal 10 mV lower, fc91029 | 1121 s for the whole `.ci/run`, of which the single mixer's spec group took 792 s and the pair's 942 s, side by side |
| the documents of fc91029's results and the lock bench's held quads at the new quad current and gate level, 7345368 (the results above) | 1151 s for the whole `.ci/run`, of which the single mixer's spec group took 778 s and the pair's 948 s, with the same figures as fc91029 to every printed digit except the divider's lock drift, which moved in the fourth decimal |
| the documents' compression corners, LO record and LO drive, 3d885bc | 1158 s for the whole `.ci/run`, of which the single mixer's spec group took 768 s and the pair's 953 s, with the same verdicts as 7345368 and the same figures in both results tables above to every printed digit |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; vss is also the substrate |
| rfp, rfn | input | RF from 50 Ω per side, AC-coupled inside |
| lop, lon | input | LO, 2.44 GHz, 0.8 V peak-to-peak differential open-circuit, 0.2 V peak a side behind 50 ohm; a larger drive raises the gain and lowers the compression point. AC-coupled inside |
| ifp, ifn | output | IF, each into 2 pF |
| iref | input | 50 µA at 27 °C sourced into the pin, proportional to 1/R of res_high_po |
| en | input | enable, 1.8 V CMOS, high for on; low powers the mixer down to 0.017 µA at tt (extracted, the CI run of 7345368), while the reference current still flows into iref |

The I/Q pair's pins (rfp, rfn, lo2p, lo2n, ifip, ifin, ifqp, ifqn, iref, en, vdd, vss) are in the
datasheet's section on the pair.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file (`gm_stage`, `bleed`, `quad`, `if_buffer`, `bias`, and for the I/Q pair `lo_divider`, `lo_buffer`, `ref_split`), the top level `islbleed.spice` and the I/Q pair's top level `islbleed_iq.spice` |
| `layout/` | Magic scripts of the drawn blocks, which place the kit's device generators and wire them, and the capacitance extraction script |
| `model/` | the Verilog-A model |
| `benches/` | ngspice testbenches, their post-scripts in `benches/post/`, the noise, loop, model and model compression command benches, the records, the crossed-corner runs, the fold's mismatch check, block testbenches in `benches/blocks/`, the drawn blocks' own testbenches in `benches/layout/`, and the I/Q pair's testbenches with their post-scripts in `benches/iq/` |
| `islbleed/` | measurement code used by the post-scripts and command benches, the model's fits and block runs, and the finger fold of the extraction |
| `signoff/` | the models configuration of the whole mixer, the I/Q pair's own models configuration, one analog configuration for each drawn block, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, the records in `doc/records/`, the records of the input_p1db attempts in `doc/out_of_reach/`, and the generators of the curves and layout pictures |
