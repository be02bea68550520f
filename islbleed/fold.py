"""Finger fold of a Magic extraction

usage: python3 -m islbleed.fold EXTRACTED SCHEMATIC > FOLDED
"""

import re
import sys
from collections import OrderedDict

RAILS = ("vdd", "vss")

# Magic's name for substrate that no tap in the block reaches. The chip's substrate is vss, which every
# testbench grounds, so it goes to ground instead of floating and failing the operating point.
SUBSTRATE = "VSUBS"
GROUND = "0"
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
GEOMETRY = ("ad", "pd", "as", "ps")


class FoldError(Exception):
    pass


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped, '$' tails cut."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"line {number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def number(text, where):
    """A SPICE number, with its scale suffix: Magic writes a large perimeter as 1.12994k."""
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(4) or "").lower(), 1.0)


def schematic_ports(text, name):
    """The port list of subcircuit name in a schematic."""
    for _, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return words[2:]
    raise FoldError(f"the schematic has no .subckt {name}")


class Transistor:
    def __init__(self, line_number, words):
        where = f"line {line_number}"
        nets, model, params = [], None, OrderedDict()
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise FoldError(f"{where}: '{word}' is no parameter")
                params[key.lower()] = number_or_text(value)
            elif model is None and MOS.match(word):
                model = word
            elif model is None:
                nets.append(word)
            else:
                raise FoldError(f"{where}: '{word}' follows the model name")
        if len(nets) != 4:
            raise FoldError(f"{where}: a transistor needs four nets, found {len(nets)}")
        for key in ("w", "l") + GEOMETRY:
            if key not in params or not isinstance(params[key], float):
                raise FoldError(f"{where}: the transistor has no numeric {key}")
        for key in ("m", "mult", "nf"):
            if key in params and params[key] != 1.0:
                raise FoldError(f"{where}: the transistor is already multiplied ({key}={params[key]:g})")
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.params = params

    def key(self):
        pair = tuple(sorted((self.drain, self.source)))
        return (self.model, self.params["w"], self.params["l"], self.gate, self.bulk, pair)

    def is_dummy(self, rails):
        nets = {self.drain, self.gate, self.source, self.bulk}
        return len(nets) == 1 and self.drain in rails


def number_or_text(value):
    return number(value, "") if NUMBER.match(value) else value


def format_value(value):
    return f"{value:.6g}"


def fold_group(name, fingers):
    """One instance for a set of parallel fingers.

    The instance keeps one finger's w and takes m and mult equal to the finger count. The kit's
    subcircuits scale the corner threshold shift with w and the mismatch with sqrt(l*w*mult), and a
    fold to the total width with nf would move both. m multiplies the diffusion again, so each net's
    areas and perimeters are summed over the fingers and divided by the count.
    """
    count = len(fingers)
    first = fingers[0]
    drains = [finger.drain for finger in fingers]
    pair = sorted({first.drain, first.source})
    drain = max(pair, key=lambda net: (drains.count(net), net == first.drain))
    source = next((net for net in pair if net != drain), drain)

    # sum the diffusion of each net over the fingers
    area = {net: 0.0 for net in pair}
    perimeter = {net: 0.0 for net in pair}
    for finger in fingers:
        area[finger.drain] += finger.params["ad"]
        perimeter[finger.drain] += finger.params["pd"]
        area[finger.source] += finger.params["as"]
        perimeter[finger.source] += finger.params["ps"]
    shares = 2.0 if drain == source else 1.0
    geometry = {
        "ad": area[drain] / shares / count, "pd": perimeter[drain] / shares / count,
        "as": area[source] / shares / count, "ps": perimeter[source] / shares / count,
    }

    params = [f"{key}={format_value(geometry[key])}" for key in GEOMETRY]
    params += [f"w={format_value(first.params['w'])}", f"l={format_value(first.params['l'])}"]
    for key, value in first.params.items():
        if key not in GEOMETRY + ("w", "l"):
            params.append(f"{key}={format_value(value) if isinstance(value, float) else value}")
    params += [f"mult={count}", f"m={count}"]
    return f"{name} {drain} {first.gate} {source} {first.bulk} {first.model} " + " ".join(params)


def fold(extracted, schematic, rails=RAILS):
    """The folded netlist text and a summary (fingers in, instances out, dummies dropped).

    Fingers fold where model, w, l, gate, bulk and the two diffusion nets (in either order) agree.
    Dummies with every terminal on one rail go, and every other element stays as Magic wrote it.
    The ports follow the schematic's .subckt line, and the subcircuit takes the schematic's name.
    """
    lines = logical_lines(extracted)
    subckts = [line for _, line in lines if line.split()[0].lower() == ".subckt"]
    if len(subckts) != 1:
        raise FoldError(f"expected one .subckt in the extraction, found {len(subckts)}")
    words = subckts[0].split()
    if len(words) < 3:
        raise FoldError("the extraction's .subckt line has no ports")
    extracted_ports = words[2:]
    name = words[1][5:] if words[1].startswith("flat_") else words[1]
    ports = schematic_ports(schematic, name)
    if sorted(ports) != sorted(extracted_ports):
        raise FoldError(f"ports differ: extraction {' '.join(extracted_ports)}, schematic {' '.join(ports)}")

    lines = [(number_, " ".join(GROUND if word == SUBSTRATE else word for word in line.split()))
             for number_, line in lines]
    groups = OrderedDict()
    kept = []
    dummies = 0
    fingers = 0
    inside = False
    for number_, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif head == ".end":
            continue
        elif not inside:
            raise FoldError(f"line {number_}: '{line}' lies outside the subcircuit")
        elif head[0] == "x" and any(MOS.match(word) for word in words):
            transistor = Transistor(number_, words)
            fingers += 1
            if transistor.is_dummy(rails):
                dummies += 1
                continue
            groups.setdefault(transistor.key(), []).append(transistor)
        elif head[0] == "c":
            if len(words) != 4:
                raise FoldError(f"line {number_}: a capacitor needs two nets and a value")
            value = words[3]
            scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}.get(value[-1].lower(), 1.0)
            number(value[:-1] if scale != 1.0 else value, f"line {number_}")
            kept.append(line)
        elif head[0] == "x":
            if len(words) < 3:
                raise FoldError(f"line {number_}: '{line}' is no device")
            kept.append(line)
        else:
            raise FoldError(f"line {number_}: '{line}' is no element that the fold knows")

    devices = [fold_group(f"xf{index}", group) for index, group in enumerate(groups.values())]
    text = [f"* {name}, extracted by Magic (capacitance only), parallel fingers folded by islbleed/fold.py",
            f".subckt {name} {' '.join(ports)}"] + devices + kept + [f".ends {name}"]
    summary = {"fingers": fingers, "instances": len(devices), "dummies": dummies, "kept": len(kept)}
    return "\n".join(text) + "\n", summary


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as stream:
            extracted = stream.read()
        with open(argv[2]) as stream:
            schematic = stream.read()
        text, summary = fold(extracted, schematic)
    except (OSError, FoldError) as error:
        print(f"fold failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    print(f"fold: {summary['fingers']} fingers into {summary['instances']} instances, "
          f"{summary['dummies']} dummies dropped, {summary['kept']} other elements kept", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
