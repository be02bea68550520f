"""Plumbing of the command testbenches, which write and run their own ngspice decks."""

import os
import re
import subprocess
import sys

from islbleed import measure

FAILURES = re.compile(r"error|could not find|not found|timestep too small|no such vector|aborted",
                      re.IGNORECASE)


def progress(message):
    name = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    print(f"{name}: {message}", file=sys.stderr, flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasurementError(f"{name} is unset, so run this bench through signoff")
    return value


def includes(root, netlist=None):
    """Include lines of a command deck: the corner's header, the cells, the top level and the fixture."""
    return (f".include {setting('SIGNOFF_HEADER')}\n"
            f".include {netlist or setting('SIGNOFF_NETLIST')}\n"
            f".include {root}/cells/islbleed.spice\n"
            f".include {root}/benches/fixture.spice\n")


def running_mixer(vdd):
    """Supply, reference and the whole mixer, as the deck testbenches place them."""
    return f"vdd vdd 0 {vdd}\nvref nref 0 0.5\nxdut rfp rfn lop lon ifp ifn iref vdd 0 islbleed\n"


def write_init(folder):
    """Set the kit's compatibility mode, which the fingered devices need, before the decks are read."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    failures = [line.strip() for line in log.read_text().splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise measure.MeasurementError(f"ngspice failed on {deck.name} ({detail}), see {log}")
