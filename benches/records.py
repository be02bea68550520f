"""Records too long for CI: gain against LO amplitude, P1dB against RF frequency and IIP3 on the Verilog-A
model, and IIP3 on the transistors beside the model's.

usage: python benches/records.py CARD OUTDIR

CARD is the model card that the model bench fitted at one corner (islbleed_card.spice in its run folder).
The transistors run on the kit header and cell netlist that the model bench's own transistor deck
includes (transistors.sp beside the card). Each record is written to OUTDIR as a CSV file whose
first lines name this generator and its source, and its figures are printed. A record that cannot be
measured prints why and makes the command exit 1 after the other records have run.
"""

import math
import resource
import sys
from pathlib import Path

from islbleed import command, measure

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "islbleed.osdi"
F_LO = 2.44e9
F_IF = 5e6
SETTLE = 60e-9
LO_PEAKS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]       # differential peak at the source: 0.4 to 1.6 V peak-to-peak
RF_FREQUENCIES = [2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9]
P1DB_LEVELS = [-40, -16, -14, -12, -10, -8, -6, -4]
IIP3_LEVELS = [-35, -30, -25]
TONE_SPACING = 1e6
IIP3_WINDOW = 1.0 / TONE_SPACING
IIP3_COLUMNS = ("tone_dbm", "fundamental_dbv", "im3_dbv", "iip3_dbm")
AGREEMENT_DB = 1.0


def deck(card, vdd, tones, lo_peak, f_lo, stop, name):
    """The model driven from 50 ohm a side, each RF tone (frequency, EMF peak) in series, into 2 pF loads."""
    rf_lines = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        previous = "0"
        for index, (frequency, peak) in enumerate(tones):
            node = f"rfs{side}" if index == len(tones) - 1 else f"rf{side}{index}"
            rf_lines.append(f"vrf{side}{index} {node} {previous} dc 0 sin(0 {sign * peak / 2:.6g} {frequency:.8g})")
            previous = node
        rf_lines.append(f"rrf{side} rfs{side} rf{side} 50")
    return f"""\
islbleed model record {name}
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref 0 iref 50u
{chr(10).join(rf_lines)}
vlop losp 0 dc 0 sin(0 {lo_peak / 2:.6g} {f_lo:.8g})
vlon losn 0 dc 0 sin(0 {-lo_peak / 2:.6g} {f_lo:.8g})
rlop losp lop 50
rlon losn lon 50
cifp ifp 0 2p
cifn ifn 0 2p
ndut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed_card
{card}
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 5p {stop:.6g} 0 20p
wrdata {name}.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
"""


def emf(dbm):
    return measure.dbm_to_peak_volts(dbm)


def simulate(folder, card, vdd, tones, lo_peak, f_lo, stop, name):
    command.run_deck(folder, name, deck(card, vdd, tones, lo_peak, f_lo, stop, name))
    data = measure.read_columns(folder / f"{name}.txt", ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
    return data["time"], data["v(ifp)"] - data["v(ifn)"], data["v(rfp)"] - data["v(rfn)"]


def gain_db(folder, card, vdd, dbm, lo_peak, f_rf, name):
    f_lo = f_rf - F_IF
    time, output, pins = simulate(folder, card, vdd, [(f_rf, emf(dbm))], lo_peak, f_lo, SETTLE + 1 / F_IF, name)
    return measure.conversion_gain_db(time, output, pins, F_IF, f_rf, SETTLE, 1 / F_IF)


def transistor_files(card_path):
    """The kit header and cell netlist of the model bench's own transistor deck, beside the card.

    The model bench includes the corner's header and the cell netlist ahead of the project's top level
    and fixture in transistors.sp, so the two other includes are those files.
    """
    deck = Path(card_path).parent / "transistors.sp"
    if not deck.is_file():
        raise measure.MeasurementError(f"{deck} is missing: the card's folder is not a model bench run")
    project = {(ROOT / "cells" / "islbleed.spice").resolve(), (ROOT / "benches" / "fixture.spice").resolve()}
    included = [Path(line.split(None, 1)[1].strip()) for line in deck.read_text().splitlines()
                if line.lower().startswith(".include ")]
    others = [path for path in included if path.resolve() not in project]
    if len(others) != 2 or not all(path.is_file() for path in others):
        raise measure.MeasurementError(f"{deck} does not include one header and one cell netlist beside the project's own")
    return others[0], others[1]


def transistor_includes(header, netlist):
    """Include lines of the whole mixer and the fixture, as command.includes writes them under signoff."""
    return (f".include {header.resolve()}\n.include {netlist.resolve()}\n.include {ROOT}/cells/islbleed.spice\n"
            f".include {ROOT}/benches/fixture.spice\n")


def transistor_deck(includes, vdd, level, stop, name):
    """The mixer in the fixture with two RF tones of level dBm each, the LO 0.8 V peak-to-peak differential."""
    half = emf(level) / 2
    return f"""\
islbleed transistor record {name}
{includes}
.param arf={emf(level):.6g} alo=0.4

* The second tone enters as a current into each pin, which beside the fixture's 50 ohm is the same as a
* second EMF in series with the first. The fixture's sources carry one tone only.
irf2p 0 rfp dc 0 sin(0 {half / 50:.6g} {F_LO + F_IF + TONE_SPACING:.8g})
irf2n 0 rfn dc 0 sin(0 {-half / 50:.6g} {F_LO + F_IF + TONE_SPACING:.8g})

{command.running_mixer(vdd)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn)
tran 5p {stop:.6g} 0 20p
wrdata {name}.txt v(ifp) v(ifn)
.endc
.end
"""


def simulate_transistors(folder, includes, vdd, level, name):
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    command.progress(f"{name} on the transistors")
    command.run_deck(folder, name, transistor_deck(includes, vdd, level, SETTLE + IIP3_WINDOW, name))
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = done.ru_utime + done.ru_stime - used.ru_utime - used.ru_stime
    command.progress(f"{name} done in {seconds:.0f} s of CPU")
    data = measure.read_columns(folder / f"{name}.txt", ["v(ifp)", "v(ifn)"])
    return data["time"], data["v(ifp)"] - data["v(ifn)"]


def iip3_record(run, prefix, failures):
    """Rows of an IIP3 record and its intercept at each level, from run(level) giving time and output."""
    rows, intercepts = [IIP3_COLUMNS], {}
    for level in IIP3_LEVELS:
        try:
            time, output = run(level)
            iip3, fundamental, im3 = measure.two_tone_iip3(time, output, level, F_IF, F_IF + TONE_SPACING, SETTLE,
                                                           IIP3_WINDOW)
        except measure.MeasurementError as error:
            failures.append(f"{prefix}iip3_from_{-level}dbm: {error}")
            continue
        rows.append((level, 20 * math.log10(fundamental), 20 * math.log10(im3), iip3))
        intercepts[level] = iip3
        print(f"{prefix}iip3_from_{-level}dbm_dbm = {iip3:.4g}", flush=True)
    return rows, intercepts


def compare_iip3(model_intercepts, transistor_intercepts):
    for level in IIP3_LEVELS:
        if level not in model_intercepts or level not in transistor_intercepts:
            continue
        modelled, transistors = model_intercepts[level], transistor_intercepts[level]
        difference = modelled - transistors
        print(f"IIP3 from {level} dBm tones: model {modelled:+.2f} dBm, transistors {transistors:+.2f} dBm, "
              f"model less transistors {difference:+.2f} dB", flush=True)
        if abs(difference) > AGREEMENT_DB:
            print(f"The model's IIP3 from {level} dBm tones is {abs(difference):.2f} dB "
                  f"{'above' if difference > 0 else 'below'} the transistors', more than {AGREEMENT_DB:g} dB.",
                  flush=True)


def write(path, header, rows):
    lines = [f"# generated by benches/records.py from {header}", ",".join(rows[0])]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows[1:]]
    path.write_text("\n".join(lines) + "\n")


def main(card_path, out):
    out.mkdir(parents=True, exist_ok=True)
    command.write_init(out)
    card = Path(card_path).read_text().strip()
    if not card.startswith(".model islbleed_card islbleed_model "):
        raise measure.MeasurementError(f"{card_path}: not a model card of the model bench")
    if not OSDI.exists():
        raise measure.MeasurementError(f"{OSDI} is missing: make model builds it")
    header, netlist = transistor_files(card_path)
    vdd = float(command.setting("SIGNOFF_VDD"))
    source = f"{card_path} at {vdd} V"
    failures = []

    # gain against LO amplitude, RF at -40 dBm
    rows = [("lo_peak_to_peak_v", "gain_db")]
    for peak in LO_PEAKS:
        gain = gain_db(out, card, vdd, -40, peak, F_LO + F_IF, f"lo_{peak:.1f}")
        rows.append((2 * peak, gain))
        print(f"gain_at_lo_{2 * peak:.1f}vpp_db = {gain:.4g}", flush=True)
    write(out / "gain_vs_lo.csv", source, rows)

    # P1dB against RF frequency, the LO 5 MHz below
    rows = [("rf_ghz", "p1db_dbm")]
    for f_rf in RF_FREQUENCIES:
        gains = [gain_db(out, card, vdd, level, 0.4, f_rf, f"p1db_{f_rf / 1e6:.0f}_{-level}") for level in P1DB_LEVELS]
        try:
            p1db = measure.p1db_from_sweep(P1DB_LEVELS, gains)
        except measure.MeasurementError as error:
            failures.append(f"P1dB at {f_rf / 1e9:.2f} GHz: {error}")
            continue
        rows.append((f_rf / 1e9, p1db))
        print(f"p1db_at_{f_rf / 1e6:.0f}mhz_dbm = {p1db:.4g}", flush=True)
    write(out / "p1db_vs_frequency.csv", source, rows)

    # IIP3 from two tones 1 MHz apart, IF tones at 5 and 6 MHz, third-order products at 4 and 7 MHz
    f1 = F_LO + F_IF

    def model_run(level):
        time, output, _ = simulate(out, card, vdd, [(f1, emf(level)), (f1 + TONE_SPACING, emf(level))], 0.4, F_LO,
                                   SETTLE + IIP3_WINDOW, f"iip3_{-level}")
        return time, output

    rows, model_intercepts = iip3_record(model_run, "", failures)
    write(out / "iip3.csv", source, rows)

    # the transistors' IIP3 on the same stimulus
    includes = transistor_includes(header, netlist)

    def transistor_run(level):
        return simulate_transistors(out, includes, vdd, level, f"iip3_transistors_{-level}")

    rows, transistor_intercepts = iip3_record(transistor_run, "transistor_", failures)
    where = Path(card_path).parent
    write(out / "iip3_transistors.csv", f"{where / netlist.name} with {where / header.name} at {vdd} V", rows)
    compare_iip3(model_intercepts, transistor_intercepts)

    for failure in failures:
        print(f"record failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], Path(sys.argv[2])))
    except measure.MeasurementError as error:
        print(f"record failed: {error}", file=sys.stderr)
        sys.exit(1)
