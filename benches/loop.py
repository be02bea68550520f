"""Output common-mode loop: loop gain by double injection at the bleed gate line."""

import os
import time
from pathlib import Path

import numpy as np

from islbleed import bench, command, measure

ROOT = Path(__file__).resolve().parent.parent

DECK = """\
islbleed common-mode loop gain
{includes}
* LO and RF at rest
.param arf=0 alo=0

{mixer}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 50 100k 20g
let tv = -v(xdut.xcore.vbp) / v(xdut.xcore.loop_gate)

* current injection
alter @v.xdut.xcore.vloop_probe[acmag] = 0
alter @i.xdut.xcore.iloop_probe[acmag] = 1
ac dec 50 100k 20g
let iy = -i(v.xdut.xcore.vloop_probe)
let ti = (1 - iy) / iy

* combine the two injections
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
.endc
.end
"""


def probed_top_level(text):
    """The top level with a probe pair between the bias block's vbp and the bleed gates.

    The probe sources go into a copy in the run folder only.
    """
    return command.break_bleed_gate(text, ["vloop_probe loop_gate vbp dc 0 ac 1", "iloop_probe vss vbp dc 0 ac 0"])


def figures():
    folder = bench.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    command.write_init(folder)

    # insert the probe into a copy of the top level
    top_level = folder / "loop_top.spice"
    top_level.write_text(probed_top_level((ROOT / "cells" / "islbleed.spice").read_text()))
    includes = command.includes(ROOT).replace(f"{ROOT}/cells/islbleed.spice", str(top_level))
    if str(top_level) not in includes:
        raise measure.MeasurementError("the probed top level did not replace cells/islbleed.spice")

    # run the two injections
    command.progress(f"double injection, corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    started = time.monotonic()
    vdd = float(command.setting("SIGNOFF_VDD"))
    command.run_deck(folder, "loop", DECK.format(includes=includes, mixer=command.running_mixer(vdd)))
    command.progress(f"done in {time.monotonic() - started:.1f} s")

    data = measure.read_columns(folder / "loop.txt", ["loop_re", "loop_im"])
    loop = data["loop_re"] + 1j * data["loop_im"]
    dc, crossover, margin, gain_margin = measure.stability_margins(data["frequency"], loop)

    # Report the attenuation at the top of the sweep when the phase never reaches -180 degrees.
    if not np.isfinite(gain_margin):
        gain_margin = -20.0 * np.log10(abs(loop[-1]))
        command.progress("phase stays above -180 deg, so the gain margin is a lower bound")
    return [
        ("loop_gain_db", dc),
        ("crossover_mhz", crossover / 1e6),
        ("phase_margin_deg", margin),
        ("gain_margin_db", gain_margin),
    ]


if __name__ == "__main__":
    bench.main(figures)
