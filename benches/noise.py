"""Noise bench: input-referred noise estimate with the quad held switched."""

import math
import os
import re
import time
from pathlib import Path

import numpy as np

from islbleed import bench, command, measure

ROOT = Path(__file__).resolve().parent.parent
F_NOISE_IF = 100e3
GAIN_WINDOW_START = 60e-9
HOLD_VOLTS = 0.2

# noise groups by instance path in the held deck, first match wins
# The quad's devices are sorted by their model and nodes instead, because an extracted quad renames them.
QUAD = "xdut.xquad."
GROUPS = [
    ("transconductor", ["xdut.xgm."]),
    ("bleed", ["xdut.xbleed."]),
    ("buffer", ["xdut.xbuf."]),
    ("bias", ["xdut.xbias."]),
    ("fixture", ["rrfp", "rrfn", "rlop", "rlon", "xrref.", "xrcal"]),
]
QUAD_GROUPS = ["quad", "loads", "mpl"]
RF_GROUPS = ["transconductor", "bleed"]
IF_GROUPS = ["quad", "loads", "mpl", "buffer", "bias"]

HELD_DECK = """\
islbleed noise, quad held switched
{includes}
.param arf=0 alo=0

vdd vdd 0 {vdd}
vref nref 0 0.5
xdut rfp rfn lop lon ifp ifn iref en vlop vlon vlo dp dn vdd 0 islbleed_core

* hold the quad: one pair's gates up, the other's down
bvlop vlop 0 v = v(vlo) + {hold}
bvlon vlon 0 v = v(vlo) - {hold}

* differential test current into the quad source nodes
itp 0 dp dc 0 ac 0
itn 0 dn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* drive RF differentially from the fixture's two sources
alter vrfp acmag = 0.5
alter vrfn acmag = 0.5
alter vrfn acphase = 180
ac lin 3 {rf_start} {rf_stop}
let rf_out = mag(v(ifp) - v(ifn))
let rf_in = mag(v(rfp) - v(rfn))
wrdata held_rf_gain.txt rf_out rf_in

* per-generator output noise at the LO and at the IF
* Only the output noise is read, so the input source named here is a formality.
* Each noise run leaves a spectrum plot and an integrated plot, so the spectra are noise1 and noise3.
noise v(ifp, ifn) vrfp lin 3 {rf_start} {rf_stop} 1
setplot noise1
wrdata held_rf_noise.txt all
noise v(ifp, ifn) vrfp lin 3 {if_start} {if_stop} 1
setplot noise3
wrdata held_if_noise.txt all

* swap the RF drive for the test current
alter vrfp acmag = 0
alter vrfn acmag = 0
alter itp acmag = 1
alter itn acmag = -1
ac lin 3 {if_start} {if_stop}
let lf_ohm = mag(v(ifp) - v(ifn))
wrdata held_lf_gain.txt lf_ohm
.endc
.end
"""

GAIN_DECK = """\
islbleed noise, conversion gain of the running mixer
{includes}
* RF at -40 dBm available
.param arf=8.944m alo=0.4

{mixer}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 5p 260n 0 20p
wrdata conversion_gain.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
"""


def device_totals(names):
    """Per-device totals among ngspice's output noise vectors, without their parts."""
    generators = [name for name in names
                  if name.startswith("onoise") and name not in ("onoise_spectrum", "onoise_total")]
    return [name for name in generators
            if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                       for other in generators)]


def instance_path(name):
    """Instance path of an output noise vector, as in xdut.xgm.xm1p.msky130_fd_pr__nfet_01v8."""
    device = re.sub(r"^onoise[._]", "", name)
    match = re.match(r"^[a-z]\.(.+)$", device)
    return match.group(1) if match else device


def quad_roles(netlist):
    """Noise group of each device of the quad subcircuit, by its model and nodes.

    Switches and gate resistors are the quad's own, the PMOS sources and their source resistors are MPL,
    and the resistors on the outputs are the loads. Capacitors make no noise and are left out.
    """
    roles = {}
    inside = False
    for line in netlist.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "quad"]:
            inside = True
            continue
        if not inside or not words or words[0].startswith("*"):
            continue
        if words[0] == ".ends":
            break
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not words[0].startswith("x") or not models:
            continue
        model, nodes = words[models[0]], set(words[1:models[0]])
        if "cap_mim" in model:
            continue
        if "nfet" in model:
            role = "quad"
        elif "pfet" in model:
            role = "mpl"
        elif "res_" in model and nodes & {"loadsp", "loadsn"}:
            role = "mpl"
        elif "res_" in model and nodes & {"outp", "outn"}:
            role = "loads"
        elif "res_" in model:
            role = "quad"
        else:
            raise measure.MeasurementError(f"quad device {words[0]} ({model}) has no noise group")
        roles[words[0]] = role
    if not roles:
        raise measure.MeasurementError("no quad subcircuit with devices in the netlist")
    return roles


def group_generators(names, roles):
    """Sort output noise vectors into the noise groups, refusing any that fits none."""
    groups = {group: [] for group, _ in GROUPS}
    groups.update({group: [] for group in QUAD_GROUPS})
    for name in names:
        path = instance_path(name)
        if path.startswith(QUAD):
            group = roles.get(path[len(QUAD):].split(".")[0])
        else:
            group = next((group for group, prefixes in GROUPS
                          if any(path.startswith(prefix) for prefix in prefixes)), None)
        if group is None:
            raise measure.MeasurementError(f"noise generator {name} is in no group")
        groups[group].append(name)
    return groups


def read_all(path):
    """Read a 'wrdata all' file, whose scale ngspice writes twice."""
    lines = path.read_text().splitlines()
    if not lines:
        raise measure.MeasurementError(f"{path}: file is empty")
    header = lines[0].split()

    # drop the repeated scale, which read_columns refuses as a duplicate
    if len(header) > 1 and header[1] == header[0]:
        rows = [" ".join(line.split()[:1] + line.split()[2:]) for line in lines]
        path = path.with_name(f"{path.stem}_columns.txt")
        path.write_text("\n".join(rows) + "\n")
        header = rows[0].split()
    return measure.read_columns(path, header[1:])


def row_at(data, frequency):
    matches = np.flatnonzero(np.isclose(data["frequency"], frequency, rtol=1e-9, atol=0.0))
    if matches.size != 1:
        raise measure.MeasurementError(f"no single sweep point at {frequency:g} Hz")
    return int(matches[0])


def group_noise(path, frequency, wanted, roles):
    """Output noise PSD of each wanted group at one frequency."""
    data = read_all(path)
    row = row_at(data, frequency)
    groups = group_generators(device_totals(data), roles)
    densities = {}
    for group in wanted:
        if not groups[group]:
            raise measure.MeasurementError(f"{path.name}: no noise generator in group {group}")
        densities[group] = float(sum(data[name][row] for name in groups[group]))
        command.progress(f"{group} at {frequency:g} Hz: {len(groups[group])} generators, "
                 f"{densities[group]:.4g} V^2/Hz at the output")
    return densities


def figures():
    folder = bench.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    command.write_init(folder)
    includes = command.includes(ROOT)
    vdd = float(command.setting("SIGNOFF_VDD"))

    # run the held decks
    # Sweep three points centred on each frequency, because read_columns needs two rows
    # and a two-point lin sweep in ngspice lost its end point.
    command.progress(f"held .ac and .noise at {bench.F_LO:g} Hz and {F_NOISE_IF:g} Hz, corner "
             f"{os.environ.get('SIGNOFF_CORNER', '?')}")
    started = time.monotonic()
    command.run_deck(folder, "held", HELD_DECK.format(
        includes=includes, vdd=vdd, hold=HOLD_VOLTS,
        rf_start=0.5 * bench.F_LO, rf_stop=1.5 * bench.F_LO,
        if_start=0.5 * F_NOISE_IF, if_stop=1.5 * F_NOISE_IF))
    command.progress(f"held decks done in {time.monotonic() - started:.1f} s")

    # read the held path's gains
    rf_gain = measure.read_columns(folder / "held_rf_gain.txt", ["rf_out", "rf_in"])
    row = row_at(rf_gain, bench.F_LO)
    if rf_gain["rf_in"][row] <= 0.0:
        raise measure.MeasurementError("no RF signal at the pins in the held .ac")
    held_rf_gain = rf_gain["rf_out"][row] / rf_gain["rf_in"][row]
    lf_gain = measure.read_columns(folder / "held_lf_gain.txt", ["lf_ohm"])
    held_lf_ohm = lf_gain["lf_ohm"][row_at(lf_gain, F_NOISE_IF)]

    # sum the generators of each group
    roles = quad_roles(Path(command.setting("SIGNOFF_NETLIST")).read_text())
    rf_groups = group_noise(folder / "held_rf_noise.txt", bench.F_LO, RF_GROUPS, roles)
    if_groups = group_noise(folder / "held_if_noise.txt", F_NOISE_IF, IF_GROUPS, roles)

    # run the mixer with the LO for the conversion gain
    command.progress("transient of the running mixer for the conversion gain")
    started = time.monotonic()
    command.run_deck(folder, "conversion_gain",
                     GAIN_DECK.format(includes=includes, mixer=command.running_mixer(vdd)))
    command.progress(f"transient done in {time.monotonic() - started:.1f} s")
    data = measure.read_columns(folder / "conversion_gain.txt", ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
    conversion_gain_db = bench.conversion_gain(data, GAIN_WINDOW_START)

    # refer every group to the RF input
    total, contributions = measure.input_referred_noise(
        rf_groups, held_rf_gain, if_groups, 10.0 ** (conversion_gain_db / 20.0), sidebands=2)

    return ([("vn_nv", total)]
            + [(f"vn_{group}_nv", contributions[group]) for group in RF_GROUPS + IF_GROUPS]
            + [("held_rf_gain_db", 20.0 * math.log10(held_rf_gain)),
               ("conv_gain_db", conversion_gain_db),
               ("held_lf_kohm", held_lf_ohm / 1e3)])


if __name__ == "__main__":
    bench.main(figures)
