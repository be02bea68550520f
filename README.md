# islbleed

islbleed is a double-balanced Gilbert-cell downconversion mixer with current bleeding for the 2.44 GHz
direct-conversion receiver of a SKY130 radio chip. A degenerated pseudo-differential transconductor turns
the RF voltage into current, and a PMOS bleed network supplies about 70% of that current, so the LO
switching quad carries only the rest. The quad then switches with a small overdrive, adds less flicker
noise, and drops little voltage in its res_high_po loads. A native NMOS source follower drives the 2 pF
baseband filter input. Every current is mirrored from one reference that tracks the poly resistors.

Only `SIGNOFF PASS`, the last line of a `signoff run`, means signed off. This first cut is not signed
off: its run ends in `SIGNOFF OPEN`, with the open items in `signoff/pending`.

```
 rfp,rfn ──Cc──┬─ gm_stage ─ dp,dn ─┬─ quad ─ outp,outn ─ if_buffer ─ ifp,ifn ── 2 pF each
  (50 Ω each)  Rg                   │  (M3, RL, CF)  ▲
               vg             bleed (MP)      Rb ─ vlop,vlon ── vlo
                                              Cl ─ lop,lon (50 Ω each)
 iref ─ bias ─ vg, vbp, vlo, vbn
```

## Results

Every figure below is from the schematic (no block is drawn yet), from `signoff run
signoff/islbleed.toml` as run by `.ci/run`. Gain and compression are taken with RF at 2.445 GHz and a
2.44 GHz LO, giving a 5 MHz IF, and are referred to the differential voltage at the RF pins.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_typical, gain from a supply ramp (dB) | ≥ 12 | 13.86 | | | | met |
| function, gain from a supply ramp (dB) | ≥ 12 | 13.86 | 13.03 | 14.57 | 12.73 | met |
| conversion_gain (dB) | ≥ 12 | 13.88 | 13.06 | 14.59 | 12.75 | met |
| if_bandwidth (MHz) | ≥ 20 | 129.6 | 101.6 | 111.2 | 154.1 | met |
| input_p1db (dBm) | ≥ −12 | −15.42 | −17.52 | −16.75 | −13.67 | missed, pending |
| input_noise, estimate (nV/√Hz) | ≤ 10 | 7.30 | | | | met |
| input_noise_stretch, estimate (nV/√Hz) | ≤ 6 | 7.30 | | | | missed (stretch) |
| if_offset, mean ± 3σ of 30 samples (mV) | ±30 | −11.9 to 10.6 | | | | met |
| supply_current (mA) | ≤ 6 | 3.81 | | | | met |
| model_gain (dB) | ±1 | | | | | no model yet, pending |
| replica_loop_stability, phase margin (deg) | ≥ 45 | 80.1 | 82.7 | 84.8 | 79.2 | met |
| quad_current_mismatch, σ/mean of I_q over 30 samples | ≤ 0.0333 | 0.123 | | | | missed, pending |
| conversion_gain_mismatch, worst of 30 samples (dB) | ≥ 12 | | 11.01 | | | missed, pending |

The corners are tt (1.8 V, 27 °C), ss_hot (1.62 V, 85 °C, res and cap high), ss_cold (1.62 V, −40 °C,
res and cap high) and ff_hot (1.98 V, 85 °C, res and cap low). The noise figure is an estimate from
.noise with the quad held switched, because ngspice has no periodic noise analysis. The last three rows
are the project's own: the stability of the bias replica loop, the quad current spread from mismatch,
and the gain of 30 mismatch samples at ss_hot.

![Gain against input level](doc/compression.png)

## Setting up

You need the machine's `signoff` sign-off tool, ngspice and the SKY130 PDK under `$PDK_ROOT`, and
Python 3 with `venv`. The Makefile makes a virtual environment with numpy, scipy, matplotlib and pytest.

Run the main job, the whole mixer from a supply ramp at the typical corner:

    make demo

Pass the tests, the whole sign-off run and the pending list, as CI does:

    make check

While you design, `make blocks` runs the one-corner testbenches of the bias block, the IF buffer and
the mixer core at tt, and `signoff sim signoff/islbleed.toml BENCH --corner tt` runs one sign-off
testbench at one corner.

`make check` is the project's test command, and `.ci/run` calls it on a clean clone. The CI wall time of
the first run on an 8-core machine is recorded below.

| Run | Wall time |
|---|---|
| first cut, schematic, 8 cores | 163 s, of which the sign-off run is about 100 s |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; vss is also the substrate |
| rfp, rfn | input | RF from 50 Ω per side, AC-coupled inside |
| lop, lon | input | LO, 2.44 GHz, 0.8 V peak-to-peak differential from 50 Ω per side, AC-coupled inside |
| ifp, ifn | output | IF, each into 2 pF |
| iref | input | 50 µA at 27 °C sourced into the pin, proportional to 1/R of res_high_po |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file (`gm_stage`, `bleed`, `quad`, `if_buffer`, `bias`) and the top level `islbleed.spice` |
| `benches/` | ngspice testbenches, their post-scripts in `benches/post/`, and the noise command bench |
| `islbleed/` | measurement code used by the post-scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and the plot generator |
