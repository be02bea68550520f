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


def includes(root, netlist=None, cells=True):
    """Include lines of a command deck: the corner's header, the cells, the top level and the fixture.

    Without cells, only the header and the fixture: a deck of the model, whose fixture still needs the kit.
    """
    header = f".include {setting('SIGNOFF_HEADER')}\n"
    fixture = f".include {root}/benches/fixture.spice\n"
    if not cells:
        return header + fixture
    return (header + f".include {netlist or setting('SIGNOFF_NETLIST')}\n"
            f".include {root}/cells/islbleed.spice\n" + fixture)


def running_mixer(vdd):
    """Supply, reference and the whole mixer, as the deck testbenches place them."""
    return f"vdd vdd 0 {vdd}\nvref nref 0 0.5\nxdut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed\n"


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


def core_instance(lines, matches, what):
    """Index of the one line inside islbleed_core for which matches(words) holds."""
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "islbleed_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and matches(words):
            found.append(index)
    if len(found) != 1:
        raise measure.MeasurementError(f"expected one {what} in islbleed_core, found {len(found)}")
    return found[0]


def break_bleed_gate(text, inserted):
    """The top level with the bleed gates of islbleed_core on their own node, loop_gate, and lines inserted.

    The bleed instance is found by its gate port inside islbleed_core, and a top level where it is not
    there exactly once fails.
    """
    lines = text.splitlines()
    index = core_instance(lines, lambda words: len(words) >= 6 and words[-1] == "bleed" and words[1] == "vbp",
                          "bleed instance on vbp")
    words = lines[index].split()
    words[1] = "loop_gate"
    lines[index] = " ".join(words)
    lines[index + 1:index + 1] = list(inserted)
    return "\n".join(lines) + "\n"


def probe_gm_drains(text):
    """The top level with zero-volt probes between the quad source nodes and the gm_stage's drain ports.

    The probes read the current that the transconductor delivers to, or takes back from, dp and dn.
    The gm_stage instance of islbleed_core must be there exactly once, on dp and dn.
    """
    lines = text.splitlines()
    index = core_instance(lines, lambda words: len(words) == 8 and words[-1] == "gm_stage" and words[4:6] == ["dp", "dn"],
                          "gm_stage instance on dp and dn")
    words = lines[index].split()
    words[4:6] = ["dp_m1", "dn_m1"]
    lines[index] = " ".join(words)
    lines[index + 1:index + 1] = ["vprobe_dp dp dp_m1 0", "vprobe_dn dn dn_m1 0"]
    return "\n".join(lines) + "\n"
