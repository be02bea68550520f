"""Threshold mismatch of folded fingers against single fingers

usage: python benches/fold_mismatch.py OUTDIR

The kit scales each device's threshold mismatch as 1/sqrt(l*w*mult). A folded instance (one finger's w,
m and mult equal to the finger count) should therefore spread its drain current by the single finger's
spread over the root of the count. This runs 400 of each at tt with mismatch on, one fixed seed, and
prints both spreads for the three folded device types of the core.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

COUNT = 400
SEED = 11

# tag, model, finger w and l, fingers, bulk, gate and drain bias (V)
DEVICES = [
    ("mpl", "sky130_fd_pr__pfet_01v8", 15, 1, 48, "vdd", 0.8, 0.9),
    ("m1", "sky130_fd_pr__nfet_01v8", 4.35, 0.18, 30, "0", 0.75, 0.6),
    ("m3", "sky130_fd_pr__nfet_01v8_lvt", 6, 0.3, 16, "0", 0.55, 0.4),
]
KIT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]
RESULT = re.compile(r"^(folded|single)_(\w+) = ([-+0-9.eE]+)")


def deck(kit):
    lines = ["fold mismatch check", ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {kit}/{name}" for name in KIT_FILES]
    lines += [f".option seed={SEED}", ".temp 27", "vdd vdd 0 1.8"]
    control = [".control", "op"]
    for tag, model, w, l, fingers, bulk, gate, drain in DEVICES:
        source = "vdd" if bulk == "vdd" else "0"
        lines.append(f"vg_{tag} g_{tag} 0 {gate}")

        # one folded instance and one single finger a sample
        for index in range(COUNT):
            lines.append(f"vf_{tag}{index} df_{tag}{index} 0 {drain}")
            lines.append(f"xf_{tag}{index} df_{tag}{index} g_{tag} {source} {bulk} {model} w={w} l={l} "
                         f"mult={fingers} m={fingers}")
            lines.append(f"vs_{tag}{index} ds_{tag}{index} 0 {drain}")
            lines.append(f"xs_{tag}{index} ds_{tag}{index} g_{tag} {source} {bulk} {model} w={w} l={l}")

        # relative spread of each, the single finger's over the root of the count
        for kind, scale in (("f", 1.0), ("s", fingers ** 0.5)):
            control.append(f"let {kind}_{tag} = vector({COUNT})")
            control += [f"let {kind}_{tag}[{index}] = i(v{kind}_{tag}{index})" for index in range(COUNT)]
            name = "folded" if kind == "f" else "single"
            control.append(f"let {name}_{tag} = sqrt(mean(({kind}_{tag}-mean({kind}_{tag}))^2))"
                           f"/abs(mean({kind}_{tag}))/{scale}")
            control.append(f"print {name}_{tag}")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def main(out):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        print(f"fold mismatch: no kit models at {kit}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (out / "fold_mismatch.sp").write_text(deck(kit))
    print(f"fold mismatch: {COUNT} samples of each device at tt, seed {SEED}", flush=True)
    result = subprocess.run(["ngspice", "-b", "fold_mismatch.sp"], cwd=out, capture_output=True, text=True)
    (out / "fold_mismatch.log").write_text(result.stdout + result.stderr)
    spreads = {}
    for line in result.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            spreads[(match.group(1), match.group(2))] = float(match.group(3))
    missing = [tag for tag, *_ in DEVICES if ("folded", tag) not in spreads or ("single", tag) not in spreads]
    if result.returncode != 0 or missing:
        print(f"fold mismatch: ngspice gave no spread for {', '.join(missing) or 'some device'}", file=sys.stderr)
        return 1
    for tag, *_ in DEVICES:
        folded, single = spreads[("folded", tag)], spreads[("single", tag)]
        print(f"{tag}_folded_spread_pct = {100 * folded:.4g}", flush=True)
        print(f"{tag}_single_over_root_count_pct = {100 * single:.4g}", flush=True)
        print(f"{tag}_ratio = {folded / single:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1])))
