"""Block runs of the model benches, the fit of the model's parameters, and the runs of model and transistors.

The block runs simulate the core (islbleed_core), never the top level, so that a slip in the top level
shows as a difference between the model and the transistors. They are:
- gm: the quad held switched and RF at five levels, for alpha, gm, g3 and the RF pins;
- quad: the LO running, RF at rest and a small test current at the quad source nodes at 2.46 GHz, for
  I_q, the output level, the LO at the gates and pins, and the switching efficiency, with M1's drain
  capacitance in place;
- held: the quad held switched: .ac of a test current at dp and dn (output resistance, pole, follower
  gain), the output against the gate voltage (v_x) and against a DC test current (floor, ceiling);
- clip: the quad run again with its outputs held at their level and a test current large enough to cut
  each side off, for the source node's leak (k_leak).
The transistors on the gain stimulus run the top level, islbleed.
"""

import math
import os
import re
import time
from pathlib import Path

import numpy as np

from islbleed import bench, command, measure, model

CORE = "xdut"
F_TEST = 2.46e9                  # test current at the quad sources: IF 20 MHz
TEST_IF = F_TEST - bench.F_LO
TEST_WINDOW = 50e-9              # 122 LO periods and 123 test periods
TEST_START = 40e-9
TEST_AMPS = 25e-6                # a side, about the RF current at -40 dBm
GM_LEVELS_DBM = [-30, -18, -14, -11, -8]
GM_STEP = 12e-9                  # each level's transient
GM_START = 7.5e-9                # its window starts here, ten RF periods long
GAIN_START = 60e-9               # the gain bench's settling
CLIP_SHARE = 0.05                # the switch pair's current at zero overdrive over I_q
CLIP_RATIO = 1.5                 # test current a side over I_q in the clip run
STEER_AMPS = 50e-6               # test current a side in the steering sweep
ETA_NODE_LIMIT = 1.15            # running efficiency over the DC curve's that is still taken as commutation

HELD = """\
* hold the quad: the gates of one pair v(nvd)/2 up, the other's down, about the LO bias
bvlop vlop 0 v = v(vlo) + v(nvd)/2
bvlon vlon 0 v = v(vlo) - v(nvd)/2
vvd nvd 0 dc 0.4
"""

# side p carries I_q + v(nit) and side n I_q - v(nit)
TEST_CURRENT = """\
bitp dp 0 i = v(nit)
bitn 0 dn i = v(nit)
"""

SUPPLY = "vdd vdd 0 {vdd}\nvref nref 0 0.5\n"
CORE_LINE = "xdut rfp rfn lop lon ifp ifn iref en {vlop} {vlon} vlo dp dn vdd 0 islbleed_core\n"
CONTROL = "set num_threads=1\nset wr_singlescale\nset wr_vecnames\n"


# the current that the gm_stage's drain ports take from dp and dn, through the probes of the probed top level
PORTS = [f"v.{CORE}.vprobe_dp#branch", f"v.{CORE}.vprobe_dn#branch"]


def node(name):
    return f"v({CORE}.{name})"


def gm_deck(includes, vdd, shift):
    columns = ["v(rfsp)", "v(rfsn)", "v(rfp)", "v(rfn)"] + [node(f"xgm.{n}") for n in ("gp", "gn")] + PORTS
    levels = " ".join(str(-level) for level in GM_LEVELS_DBM)
    return columns, f"""\
islbleed model: transconductor with the quad held switched
{includes}
.param arf=0 alo=0
{SUPPLY.format(vdd=vdd)}{CORE_LINE.format(vlop="vlop", vlon="vlon")}{HELD.replace("v(vlo)", f"(v(vlo) + {shift:.6g})")}
.control
{CONTROL}save {" ".join(columns)}
foreach below {levels}
  let emf = sqrt(8*100*1e-3*10^(-$below/10))
  let half = emf/2
  alter @vrfp[sin] = [ 0 $&half 2.445e9 ]
  let neg = -half
  alter @vrfn[sin] = [ 0 $&neg 2.445e9 ]
  tran 2p {GM_STEP:.4g} 0 10p
  wrdata gm_minus_$below {" ".join(columns)}
  destroy all
end
.endc
.end
"""


def quad_deck(includes, vdd):
    columns = (["v(ifp)", "v(ifn)", "v(lop)", "v(lon)", "v(losp)", "v(losn)", "v(nit)", "v(dp)", "v(dn)"] + bench.quad_columns(CORE)
               + [node("xquad.glp"), node("xquad.gln")] + PORTS)
    return columns, f"""\
islbleed model: quad with the LO running and a test current at its sources
{includes}
.param arf=0 alo=0.4
{SUPPLY.format(vdd=vdd)}{CORE_LINE.format(vlop="vlo", vlon="vlo")}
vit nit 0 dc 0 sin(0 {TEST_AMPS:.6g} {F_TEST:.6g})
{TEST_CURRENT}
.control
{CONTROL}save {" ".join(columns)}
tran 5p {TEST_START + TEST_WINDOW:.4g} 0 20p
wrdata quad.txt {" ".join(columns)}
.endc
.end
"""


def held_deck(includes, vdd):
    return f"""\
islbleed model: quad held switched
{includes}
.param arf=0 alo=0
{SUPPLY.format(vdd=vdd)}{CORE_LINE.format(vlop="vlop", vlon="vlon")}{HELD}
vit nit 0 dc 0 ac 1
{TEST_CURRENT}
.control
{CONTROL}
* the bleed gate level, which the transfer holds
op
print {node("vbp")}
print v(dp) v(dn)

* output and IF transimpedance of the differential test current
ac dec 40 1meg 2g
let zout = abs({node("outp")} - {node("outn")})
let zif = abs(v(ifp) - v(ifn))
wrdata held_ac.txt zout zif

* output against the differential gate voltage, with a test current
alter @vit[dc] = {STEER_AMPS:.6g}
dc vvd -0.6 0.6 0.01
let vout = {node("outp")} - {node("outn")}
wrdata steer.txt vout
.endc
.end
"""


def transfer_deck(includes, vdd, sweep_amps):
    """Outputs against a DC test current, the gates held and the bleed gates held at their level.

    Holding the bleed gates opens the common-mode loop, which would otherwise move I_q to hold the
    outputs' mean as one side reaches its floor or clip.
    """
    columns = list(dict.fromkeys(["v(vdd)", "v(ncal)", "v(ncal_mpl)"] + bench.quad_columns(CORE)[3:]))
    step = sweep_amps / 150.0
    return columns, f"""\
islbleed model: quad held switched, DC transfer
{includes}
.param arf=0 alo=0
{SUPPLY.format(vdd=vdd)}{CORE_LINE.format(vlop="vlop", vlon="vlon")}{HELD}
vit nit 0 dc 0
{TEST_CURRENT}
.control
{CONTROL}
dc vit 0 {sweep_amps:.6g} {step:.6g}
wrdata transfer.txt {" ".join(columns)}
.endc
.end
"""


def hold_outputs(text, level):
    """The top level with the quad outputs of islbleed_core held at level by vhold_outp and vhold_outn."""
    lines = text.splitlines()
    index = command.core_instance(
        lines, lambda words: len(words) > 1 and words[0].startswith("x") and words[-1] == "quad", "quad instance")
    lines[index + 1:index + 1] = [f"vhold_outp outp vss dc {level:.6g}", f"vhold_outn outn vss dc {level:.6g}"]
    return "\n".join(lines) + "\n"


def clip_deck(includes, vdd, large_amps):
    """The quad with its outputs held and the LO running, under the small test current and then a large one."""
    columns = [f"v.{CORE}.vhold_outp#branch", f"v.{CORE}.vhold_outn#branch"]
    steps = ""
    for name, amps in (("small", TEST_AMPS), ("large", large_amps)):
        steps += f"""alter @vit[sin] = [ 0 {amps:.6g} {F_TEST:.6g} ]
tran 5p {TEST_START + TEST_WINDOW:.4g} 0 20p
wrdata clip_{name}.txt {" ".join(columns)}
destroy all
"""
    return columns, f"""\
islbleed model: quad with its outputs held and a test current that cuts each side off
{includes}
.param arf=0 alo=0.4
{SUPPLY.format(vdd=vdd)}{CORE_LINE.format(vlop="vlo", vlon="vlo")}
vit nit 0 dc 0 sin(0 {TEST_AMPS:.6g} {F_TEST:.6g})
{TEST_CURRENT}
.control
{CONTROL}save {" ".join(columns)}
{steps}.endc
.end
"""


def stimulus_deck(includes, vdd, dut, levels_below, title, osdi=None):
    """The gain bench's stimulus at each level, on the transistors or on the model."""
    columns = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]
    preload = f"pre_osdi {osdi}\n" if osdi else ""
    return columns, f"""\
islbleed model: {title}
{includes}
.param arf=8.944m alo=0.4
{SUPPLY.format(vdd=vdd)}{dut}
.control
{preload}{CONTROL}save {" ".join(columns)}
foreach below {" ".join(str(level) for level in levels_below)}
  let emf = sqrt(8*100*1e-3*10^(-$below/10))
  let half = emf/2
  alter @vrfp[sin] = [ 0 $&half 2.445e9 ]
  let neg = -half
  alter @vrfn[sin] = [ 0 $&neg 2.445e9 ]
  tran 5p 260n 0 20p
  wrdata {title.split()[0]}_minus_$below {" ".join(columns)}
  destroy all
end
.endc
.end
"""


def sweep(data):
    """The scale of a DC sweep, the first column that wrdata wrote."""
    return next(iter(data.values()))


def fundamental(data, column, frequency, t_start, cycles, minus=None):
    values = data[column] - (data[minus] if minus else 0.0)
    return measure.tone(data["time"], values, frequency, t_start, cycles)


def pin_admittance(data, source, pin, frequency, t_start, cycles):
    """Admittance of a pin to ground at frequency, from the drop across its 50 ohm source resistor."""
    current = fundamental(data, source, frequency, t_start, cycles, minus=pin) / 50.0
    voltage = fundamental(data, pin, frequency, t_start, cycles)
    if voltage == 0.0:
        raise measure.MeasurementError(f"no tone at {pin}")
    admittance = current / voltage
    capacitance = admittance.imag / (2.0 * math.pi * frequency)
    if admittance.real < 0.0 or capacitance < 0.0:
        raise measure.MeasurementError(f"{pin} reads {admittance.real:.3g} S and {capacitance:.3g} F, "
                                       "which a passive pin cannot have")
    return admittance.real, capacitance


class Runs:
    """The decks of one corner, run in one folder."""

    def __init__(self, folder, root):
        self.root = Path(root)
        self.osdi = self.root / "build" / "model" / "islbleed.osdi"
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        command.write_init(self.folder)
        self.vdd = float(command.setting("SIGNOFF_VDD"))
        self.includes = command.includes(self.root)

        # the block runs that read the transconductor's port current simulate a probed copy of the top level
        top_level = self.folder / "probed_top.spice"
        top_level.write_text(command.probe_gm_drains((self.root / "cells" / "islbleed.spice").read_text()))
        self.probed_includes = self.includes.replace(f"{self.root}/cells/islbleed.spice", str(top_level))
        if str(top_level) not in self.probed_includes:
            raise measure.MeasurementError("the probed top level did not replace cells/islbleed.spice")

    def run(self, name, text):
        command.progress(f"{name}, corner {os.environ.get('SIGNOFF_CORNER', '?')}")
        started = time.monotonic()
        command.run_deck(self.folder, name, text)
        command.progress(f"{name} done in {time.monotonic() - started:.1f} s")

    def load(self, name, columns):
        return measure.read_columns(self.folder / name, columns)

    # block runs

    def transconductor(self, values):
        # the held gates are moved together so that the source nodes sit at their mean with the LO running
        shift = self.running_source - self.held_source
        columns, text = gm_deck(self.probed_includes, self.vdd, shift)
        self.run("gm", text)
        cycles = 10
        pins, gates, currents = [], [], []
        for level in GM_LEVELS_DBM:
            data = self.load(f"gm_minus_{-level}", columns)
            pins.append(abs(fundamental(data, "v(rfp)", bench.F_RF, GM_START, cycles, minus="v(rfn)")))
            gates.append(abs(fundamental(data, node("xgm.gp"), bench.F_RF, GM_START, cycles, minus=node("xgm.gn"))))
            # the current delivered into dp and dn is the negative of what the probes carry into the ports
            currents.append(abs(fundamental(data, PORTS[0], bench.F_RF, GM_START, cycles, minus=PORTS[1])))
            if level == GM_LEVELS_DBM[0]:
                values["g_rf"], values["c_rf"] = pin_admittance(data, "v(rfsp)", "v(rfp)", bench.F_RF, GM_START,
                                                                cycles)
        pins = np.array(pins)
        values["alpha"] = gates[0] / pins[0]
        # the gate is taken as alpha times the pin, so the fit folds any compression of the divider into g3
        values["gm"], values["g3"] = model.fit_transconductor(values["alpha"] * pins, currents)
        return {"gate_compression_db": 20 * math.log10((gates[-1] / pins[-1]) / values["alpha"]),
                "gm_gate_shift_v": shift}

    def held(self, values):
        self.run("held", held_deck(self.includes, self.vdd))
        extra = {}
        found = re.findall(r"^v\(xdut\.vbp\) = ([-+0-9.eE]+)$", (self.folder / "held.log").read_text(), re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasurementError("held.log: no single operating point of vbp")
        vbp = float(found[0])
        extra["vbp_v"] = vbp
        log = (self.folder / "held.log").read_text()
        levels = [re.findall(rf"^v\({name}\) = ([-+0-9.eE]+)$", log, re.MULTILINE) for name in ("dp", "dn")]
        if any(len(level) != 1 for level in levels):
            raise measure.MeasurementError("held.log: no single operating point of dp and dn")
        self.held_source = 0.5 * (float(levels[0][0]) + float(levels[1][0]))
        extra["held_dp_v"] = self.held_source

        # output resistance, follower gain and the output pole
        ac = self.load("held_ac.txt", ["zout", "zif"])
        r_eff = ac["zout"][0] / 2.0
        values["a_buf"] = ac["zif"][0] / ac["zout"][0]
        bandwidth = measure.minus_3db_frequency(ac["frequency"], ac["zif"])
        extra["bw_mhz"] = bandwidth / 1e6
        extra["r_eff_ohm"] = r_eff
        self.z_out_lf = float(ac["zout"][0])
        self.z_out_at = lambda f: float(np.interp(math.log(f), np.log(ac["frequency"]), ac["zout"]))

        # commutation width
        self.steer = measure.read_columns(self.folder / "steer.txt", ["vout"])
        extra["v_x_lsq_mv"] = model.fit_steering(sweep(self.steer), self.steer["vout"]) * 1e3

        # floor, ceiling and clip from the DC transfer, with the bleed gates held
        top_level = self.folder / "held_top.spice"
        top_level.write_text(command.break_bleed_gate((self.root / "cells" / "islbleed.spice").read_text(),
                                                      [f"vhold loop_gate vss dc {vbp:.6g}"]))
        includes = self.includes.replace(f"{self.root}/cells/islbleed.spice", str(top_level))
        if str(top_level) not in includes:
            raise measure.MeasurementError("the held top level did not replace cells/islbleed.spice")
        columns, text = transfer_deck(includes, self.vdd, 1.6e-3)
        self.run("transfer", text)
        data = measure.read_columns(self.folder / "transfer.txt", columns)
        test = sweep(data)
        positive, negative = bench.side_traces(data, CORE)
        mpl_p, mpl_n = bench.load_currents(data, CORE)
        # The transfer's first slope is the small-signal division of the test current at dp, which the
        # efficiency already holds, so the floor is the fall below that line.
        start = test <= 0.1 * positive[0]
        if np.count_nonzero(start) < 3:
            raise measure.MeasurementError("transfer.txt: fewer than three points on its first slope")
        division = np.polyfit(test[start], positive[start], 1)[0]
        share = positive / (positive[0] + division * test)
        extra["dc_division"] = division
        values["v_floor"], values["w_floor"] = model.fit_floor(data[node("outp")], share)
        _, values["w_ceil"] = model.fit_ceiling(data["v(vdd)"] - data[node("outn")], mpl_n)
        # The source node's leak is not read here: in this DC transfer the clipped side keeps its current
        # because the bleed device leaves saturation as the source node rises, which the node's capacitance
        # does not allow at 2.44 GHz. The clip run reads it at the RF instead.
        extra["clip_side_ma"] = float(np.min(negative)) * 1e3
        extra["held_iq_ma"] = 0.5 * (positive[0] + negative[0]) * 1e3
        self.r_eff = r_eff
        return extra

    def quad(self, values):
        columns, text = quad_deck(self.probed_includes, self.vdd)
        self.run("quad", text)
        data = self.load("quad.txt", columns)
        stop = TEST_START + TEST_WINDOW
        lo_cycles = int(round(TEST_WINDOW * bench.F_LO))
        if_cycles = int(round(TEST_WINDOW * TEST_IF))

        values["iq"] = bench.quad_current(data, TEST_START, stop, CORE)
        values["i_clip"] = CLIP_SHARE * values["iq"]
        v_cm = 0.5 * (measure.window_mean(data["time"], data[node("outp")], TEST_START, stop)
                      + measure.window_mean(data["time"], data[node("outn")], TEST_START, stop))
        if_cm = 0.5 * (measure.window_mean(data["time"], data["v(ifp)"], TEST_START, stop)
                       + measure.window_mean(data["time"], data["v(ifn)"], TEST_START, stop))

        # LO at the pins and at the gates
        values["g_lo"], values["c_lo"] = pin_admittance(data, "v(losp)", "v(lop)", bench.F_LO, TEST_START, lo_cycles)
        lo_pins = abs(fundamental(data, "v(lop)", bench.F_LO, TEST_START, lo_cycles, minus="v(lon)"))
        lo_gates = abs(fundamental(data, node("xquad.glp"), bench.F_LO, TEST_START, lo_cycles,
                                   minus=node("xquad.gln")))
        values["k_lo"] = lo_gates / lo_pins

        # The test current divides at dp between the quad with the bleed and the gm_stage's drain port, which
        # takes back a share through its drain capacitance and the Miller path to its gate. M1's own current
        # reaches the quad less that share only, so the quad's input is the test current plus the ports' current.
        test_cycles = int(round(TEST_WINDOW * F_TEST))
        pulled = 2.0 * fundamental(data, "v(nit)", F_TEST, TEST_START, test_cycles)
        ports = fundamental(data, PORTS[0], F_TEST, TEST_START, test_cycles, minus=PORTS[1])
        into_quad = abs(pulled + ports)

        # switching efficiency: the IF output over (2/pi) of that current through the held transimpedance
        output = abs(fundamental(data, node("outp"), TEST_IF, TEST_START, if_cycles, minus=node("outn")))
        eta = output / (2.0 / math.pi * 0.5 * into_quad * self.z_out_at(TEST_IF))
        # The DC steering curve gives v_x, and what the running quad loses beyond it is the source-node pole.
        # Where the running quad commutates harder than its DC curve (dp cannot follow the LO's edges, which
        # steepens the pair), v_x is narrowed to the running efficiency and the pole is zero.
        plateau = STEER_AMPS * self.z_out_lf
        values["v_x"], eta_switch = model.matched_width(sweep(self.steer), self.steer["vout"], lo_gates, plateau)
        v_x_dc = values["v_x"]
        eta_node = eta / eta_switch
        if eta_node > ETA_NODE_LIMIT:
            raise measure.MeasurementError(f"the running quad's efficiency is {eta_node:.3f} of its DC curve's, "
                                           f"above {ETA_NODE_LIMIT}, so one of the two readings is wrong")
        if eta_node >= 1.0:
            values["v_x"] = model.width_for_efficiency(lo_gates, eta)
        values["tau"] = model.node_time_constant(min(eta_node, 1.0), F_TEST)
        self.node_share = into_quad / abs(pulled)
        self.running_source = 0.5 * (measure.window_mean(data["time"], data["v(dp)"], TEST_START, stop)
                                     + measure.window_mean(data["time"], data["v(dn)"], TEST_START, stop))
        return {"eta": eta, "eta_switch": eta_switch, "eta_node": eta_node, "v_cm": v_cm, "if_cm": if_cm,
                "running_dp_v": self.running_source, "v_x_dc_mv": v_x_dc * 1e3,
                "lo_gate_v": lo_gates, "port_share": abs(ports) / abs(pulled)}

    def clip(self, values, v_cm):
        # hold the outputs at their running level, so that the output headroom takes no part
        top_level = self.folder / "clip_top.spice"
        top_level.write_text(hold_outputs((self.root / "cells" / "islbleed.spice").read_text(), v_cm))
        includes = self.includes.replace(f"{self.root}/cells/islbleed.spice", str(top_level))
        if str(top_level) not in includes:
            raise measure.MeasurementError("the clip top level did not replace cells/islbleed.spice")
        large_amps = CLIP_RATIO * values["iq"]
        columns, text = clip_deck(includes, self.vdd, large_amps)
        self.run("clip", text)
        stop = TEST_START + TEST_WINDOW
        if_cycles = int(round(TEST_WINDOW * TEST_IF))
        means, outputs = {}, {}
        for name in ("small", "large"):
            data = self.load(f"clip_{name}.txt", columns)
            means[name] = measure.window_mean(data["time"], data[columns[0]] + data[columns[1]], TEST_START, stop)
            outputs[name] = abs(fundamental(data, columns[0], TEST_IF, TEST_START, if_cycles, minus=columns[1]))

        # The held outputs give up whatever the switches take beyond I_q, and a lossless source node would
        # give every stored charge back to them, so the rise of the quad's mean current is the leak's.
        rise = (means["small"] - means["large"]) / (2.0 * values["iq"])
        ratio = CLIP_RATIO * self.node_share
        values["k_leak"] = model.fit_leak(ratio, rise, values["tau"], CLIP_SHARE, F_TEST)

        # compare the IF current's compression with the model's
        measured = (outputs["large"] / large_amps) / (outputs["small"] / TEST_AMPS)
        small_ratio = TEST_AMPS / values["iq"] * self.node_share
        node = [model.source_node(level, values["tau"], CLIP_SHARE, values["k_leak"], F_TEST)[1] / level
                for level in (small_ratio, ratio)]
        return {"clip_mean_rise": rise, "clip_node_ratio": ratio, "clip_compression_db": 20 * math.log10(measured),
                "clip_model_compression_db": 20 * math.log10(node[1] / node[0])}

    def parameters(self):
        """Every model parameter at this corner, and the side figures of the block runs."""
        values, extra = {}, {}
        extra.update(self.held(values))
        extra.update(self.quad(values))
        extra.update(self.transconductor(values))
        extra.update(self.clip(values, extra["v_cm"]))

        # output balance: rl and i_load such that the output sits at v_cm with resistance r_eff
        rl = self.r_eff
        for _ in range(20):
            i_load = model.output_balance(self.vdd, extra["v_cm"], values["iq"], rl, values["w_ceil"],
                                          values["v_floor"], values["w_floor"])
            rl = model.load_resistance(self.r_eff, self.vdd, extra["v_cm"], values["iq"], i_load, values["w_ceil"],
                                       values["v_floor"], values["w_floor"])
        values["rl"], values["i_load"] = rl, i_load
        values["c_out"] = 1.0 / (2.0 * math.pi * self.r_eff * extra["bw_mhz"] * 1e6)
        values["v_shift"] = values["a_buf"] * extra["v_cm"] - extra["if_cm"]
        return values, extra

    # the gain stimulus

    def gains(self, levels_below, card=None):
        """Conversion gain at each level, of the model with this card or of the transistors."""
        if card is None:
            dut, title, osdi = "xdut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed\n", "transistors on the gain stimulus", None
        else:
            if not self.osdi.exists():
                raise measure.MeasurementError(f"{self.osdi} is missing: make model builds it")
            dut = f"ndut rfp rfn lop lon ifp ifn iref en vdd 0 islbleed_card\n{card}\n"
            title, osdi = "model on the gain stimulus", self.osdi
        includes = self.includes if card is None else command.includes(self.root, cells=False)
        columns, text = stimulus_deck(includes, self.vdd, dut, levels_below, title, osdi)
        name = title.split()[0]
        self.run(name, text)
        gains = []
        for level in levels_below:
            data = self.load(f"{name}_minus_{level}", columns)
            gains.append(bench.conversion_gain(data, GAIN_START))
        return gains
