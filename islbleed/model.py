"""Parameters of the Verilog-A model from block runs, and the model's own equations that the fits use.

Each fit below fits the model's own function (the one in model/islbleed.va) to what a block run
measured, so a parameter means in the model what it measured in the circuit.
"""

import math

import numpy as np
from scipy import optimize

from islbleed import measure

# the model's fixed rounding of the floor's knee (V_SMOOTH in model/islbleed.va)
V_SMOOTH = 0.01

# the source node's integration: periods from rest, the last of which is read, and steps a period
NODE_PERIODS = 20
NODE_STEPS = 256

# the largest source-node leak that the fit tries, in switch-pair conductances at I_q
LEAK_LIMIT = 10.0

# the order in which the model card lists the parameters, with the unit that the bench prints
PARAMETERS = [
    ("alpha", 1.0, ""), ("c_rf", 1e-15, "ff"), ("g_rf", 1e-6, "us"), ("gm", 1e-3, "ms"), ("g3", 1e-3, "ma_per_v3"),
    ("iq", 1e-3, "ma"), ("i_clip", 1e-6, "ua"), ("tau", 1e-12, "ps"), ("k_leak", 1.0, ""), ("c_lo", 1e-15, "ff"),
    ("g_lo", 1e-6, "us"), ("k_lo", 1.0, ""), ("v_x", 1e-3, "mv"), ("rl", 1.0, "ohm"), ("i_load", 1e-3, "ma"),
    ("c_out", 1e-15, "ff"), ("v_floor", 1.0, "v"), ("w_floor", 1.0, "v"), ("w_ceil", 1.0, "v"), ("a_buf", 1.0, ""),
    ("v_shift", 1.0, "v"),
]


def softplus(x, width):
    """x above zero, smoothly, as the model's clip: width*ln(1 + exp(x/width))."""
    x = np.asarray(x, dtype=float)
    return np.where(x / width > 40.0, x, width * np.log1p(np.exp(np.minimum(x / width, 40.0))))


def floor_factor(v_out, v_floor, w_floor):
    """Share of the quad current that the stack below an output still carries."""
    return np.tanh(softplus(np.asarray(v_out, dtype=float) - v_floor, V_SMOOTH) / w_floor)


def fundamental(function, amplitude, points=256):
    """Fundamental peak of function(amplitude*sin(theta)) over one period."""
    theta = 2.0 * np.pi * (np.arange(points) + 0.5) / points
    return 2.0 / points * float(np.dot(function(amplitude * np.sin(theta)), np.sin(theta)))


def transconductor(v_gate, gm, g3):
    """The model's differential M1 current: gm*v_3*tanh(v/v_3), whose third-order term is g3."""
    v_gate = np.asarray(v_gate, dtype=float)
    if g3 >= 0.0:
        return gm * v_gate
    v_3 = math.sqrt(-gm / (3.0 * g3))
    return gm * v_3 * np.tanh(v_gate / v_3)


def switching_efficiency(gate_amplitude, v_x):
    """Fundamental of tanh(A*sin/v_x) over the square wave's 4/pi."""
    gate_amplitude = measure._positive(gate_amplitude, "LO amplitude at the gates")
    v_x = measure._positive(v_x, "commutation width")
    return fundamental(lambda v: np.tanh(v / v_x), gate_amplitude) / (4.0 / math.pi)


def node_time_constant(eta_node, frequency):
    """Time constant of a one-pole source node that passes eta_node of the RF current at frequency.

    An eta_node of 1 or more gives zero: a pole cannot add gain, and the bench prints eta_node.
    """
    eta_node = measure._positive(eta_node, "source-node efficiency")
    frequency = measure._positive(frequency, "RF frequency")
    if eta_node >= 1.0:
        return 0.0
    return math.sqrt(1.0 / eta_node**2 - 1.0) / (2.0 * math.pi * frequency)


def knee_width(clip_share):
    """Width w of the switch pair's knee, in overdrives at I_q, whose current at zero overdrive is clip_share of I_q."""
    return math.sqrt(measure._positive(clip_share, "clip share")) / math.log(2.0)


def source_node(ratio, tau, clip_share, k_leak, frequency):
    """Mean and fundamental of a switch pair's current, both over I_q, with I_q*(1 + ratio*sin) into its node.

    This is the model's source node: the pair carries softplus(v, w)^2 and the node integrates what the pair
    and the leak do not take. It starts at rest and is integrated by the trapezoidal rule, with a Newton
    solve each step because a short tau makes the node stiff.
    """
    ratio = measure._finite(ratio, "signal ratio")
    tau = measure._finite(tau, "source-node time constant")
    k_leak = measure._finite(k_leak, "source-node leak")
    frequency = measure._positive(frequency, "RF frequency")
    if min(ratio, tau, k_leak) < 0.0:
        raise measure.MeasurementError("the source node needs a signal ratio, time constant and leak of zero or more")
    width = knee_width(clip_share)
    v_rest = 1.0 + width * math.log(1.0 - math.exp(-1.0 / width))
    g_rest = 2.0 * (1.0 - math.exp(-1.0 / width))
    g_leak = k_leak * g_rest
    capacitance = max(tau, 1e-15) * (g_rest + g_leak)
    step = 1.0 / (frequency * NODE_STEPS)

    def knee(v):
        return v if v > 40.0 * width else width * math.log1p(math.exp(v / width))

    def slope(drive, v):
        return (drive - knee(v) ** 2 - g_leak * (v - v_rest)) / capacitance

    def slope_derivative(v):
        return -(knee(v) * (1.0 + math.tanh(0.5 * v / width)) + g_leak) / capacitance

    # integrate from rest
    phases = 2.0 * math.pi * np.arange(1, NODE_PERIODS * NODE_STEPS + 1) / NODE_STEPS
    drives = 1.0 + (1.0 + k_leak) * ratio * np.sin(phases)
    currents = np.empty(phases.size)
    v = v_rest
    last = slope(1.0, v)
    for index, drive in enumerate(drives):
        guess = v
        for _ in range(50):
            residual = guess - v - 0.5 * step * (last + slope(drive, guess))
            change = residual / (1.0 - 0.5 * step * slope_derivative(guess))
            guess -= change
            if abs(change) < 1e-12 * (1.0 + abs(guess)):
                break
        else:
            raise measure.MeasurementError("the source node's step did not converge")
        v = guess
        last = slope(drive, v)
        currents[index] = knee(v) ** 2

    # read the last period
    period = slice(-NODE_STEPS, None)
    current = currents[period]
    fundamental_amplitude = 2.0 * abs(np.mean(current * np.exp(-1j * phases[period])))
    return float(np.mean(current)), float(fundamental_amplitude)


def fit_leak(ratio, mean_rise, tau, clip_share, frequency):
    """k_leak whose source node lifts the switch pair's mean current by mean_rise of I_q at this signal ratio.

    Without a leak the node gives every stored charge back to the switches and their mean current stays at
    I_q, so the rise measures what M1 and the bleed took as the node moved.
    """
    rise = measure._finite(mean_rise, "mean rise")
    if rise < 0.0:
        raise measure.MeasurementError(f"the quad's mean current fell by {-rise:.3g} of I_q, which no leak gives")

    def error(k_leak):
        return source_node(ratio, tau, clip_share, k_leak, frequency)[0] - 1.0 - rise

    if error(0.0) >= 0.0:
        return 0.0
    if error(LEAK_LIMIT) < 0.0:
        raise measure.MeasurementError(f"a mean rise of {rise:.3g} of I_q is beyond a leak of {LEAK_LIMIT:g}")
    return float(optimize.brentq(error, 0.0, LEAK_LIMIT, xtol=1e-4))


def fit_transconductor(gate_amplitudes, currents):
    """gm and g3 from the M1 current's fundamental against the gate amplitude.

    The first, smallest level sets gm; g3 is then the least-squares fit of the relative error over
    every level. A transconductor that does not compress (no level below gm*v) gets g3 = 0.
    """
    gates = measure._array(gate_amplitudes, "gate amplitudes")
    amps = measure._array(currents, "M1 currents")
    if gates.size != amps.size or gates.size < 3:
        raise measure.MeasurementError("the transconductor fit needs three or more levels, one current each")
    if np.any(gates <= 0.0) or np.any(amps <= 0.0) or np.any(np.diff(gates) <= 0.0):
        raise measure.MeasurementError("the transconductor levels must be positive and rising")
    gm = amps[0] / gates[0]
    if np.all(amps / gates >= gm):
        return gm, 0.0

    def error(log_v3):
        v_3 = math.exp(log_v3[0])
        g3 = -gm / (3.0 * v_3**2)
        model = np.array([fundamental(lambda v: transconductor(v, gm, g3), a) for a in gates])
        return model / amps - 1.0

    start = math.log(max(gates[-1], 1e-3))
    result = optimize.least_squares(error, [start], bounds=([math.log(1e-3)], [math.log(100.0)]))
    if not result.success:
        raise measure.MeasurementError(f"transconductor fit failed: {result.message}")
    v_3 = math.exp(result.x[0])
    return gm, -gm / (3.0 * v_3**2)


def fit_steering(v_gate, v_out):
    """Commutation width v_x from the differential output against the differential gate voltage.

    Fits v_out = k*tanh((v - v_os)/v_x) + c; returns v_x.
    """
    return float(_steering_parameters(v_gate, v_out)[2])


def _steering_parameters(v_gate, v_out):
    """k, v_os, v_x and c of the least-squares fit v_out = k*tanh((v - v_os)/v_x) + c."""
    v_gate = measure._array(v_gate, "gate voltages")
    v_out = measure._array(v_out, "output voltages")
    if v_gate.size != v_out.size or v_gate.size < 8:
        raise measure.MeasurementError("the steering fit needs eight or more points")
    span = 0.5 * (v_out.max() - v_out.min())
    if span <= 0.0:
        raise measure.MeasurementError("the output does not move with the gates")
    # the sign of k follows the data; start v_x at a tenth of the sweep
    k = span if v_out[-1] > v_out[0] else -span
    start = [k, 0.0, 0.1 * (v_gate.max() - v_gate.min()), 0.5 * (v_out.max() + v_out.min())]

    def error(p):
        return p[0] * np.tanh((v_gate - p[1]) / p[2]) + p[3] - v_out

    result = optimize.least_squares(error, start, bounds=([-np.inf, -np.inf, 1e-3, -np.inf],
                                                          [np.inf, np.inf, 10.0, np.inf]))
    if not result.success:
        raise measure.MeasurementError(f"steering fit failed: {result.message}")
    return [float(value) for value in result.x]


def width_for_efficiency(gate_amplitude, efficiency):
    """Commutation width whose tanh has this switching efficiency at the LO amplitude."""
    gate_amplitude = measure._positive(gate_amplitude, "LO amplitude at the gates")
    if not 0.0 < efficiency < 1.0:
        raise measure.MeasurementError(f"a switching efficiency of {efficiency:.4g} is out of the tanh's reach")
    return float(optimize.brentq(lambda width: switching_efficiency(gate_amplitude, width) - efficiency, 1e-4, 10.0))


def matched_width(v_gate, v_out, gate_amplitude, plateau):
    """Commutation width whose tanh has the fundamental of the measured steering curve at the LO amplitude.

    The curve is taken about the mean of its two ends and divided by its plateau, the output with the
    test current fully steered, which is also what the efficiency is referred to. A least-squares tanh
    would be softer than a MOS pair near full steering and would overstate the plateau.
    Returns (v_x, measured switching efficiency).
    """
    v_gate = measure._array(v_gate, "gate voltages")
    v_out = measure._array(v_out, "output voltages")
    gate_amplitude = measure._positive(gate_amplitude, "LO amplitude at the gates")
    plateau = measure._positive(plateau, "steering plateau")
    if v_gate.size != v_out.size or v_gate.size < 8 or np.any(np.diff(v_gate) <= 0.0):
        raise measure.MeasurementError("the steering curve needs eight or more rising gate voltages")
    if gate_amplitude > min(-v_gate[0], v_gate[-1]):
        raise measure.MeasurementError("the steering sweep does not reach the LO amplitude")
    centre = 0.5 * (v_out[0] + v_out[-1])
    sign = 1.0 if v_out[-1] > v_out[0] else -1.0
    shape = lambda v: sign * (np.interp(v, v_gate, v_out) - centre) / plateau
    efficiency = fundamental(shape, gate_amplitude) / (4.0 / math.pi)
    return width_for_efficiency(gate_amplitude, efficiency), float(efficiency)


def _paired(x, y, x_name, y_name, what):
    """Two equal arrays of eight or more points for a fit."""
    x = measure._array(x, x_name)
    y = measure._array(y, y_name)
    if x.size != y.size or x.size < 8:
        raise measure.MeasurementError(f"the {what} fit needs eight or more points")
    return x, y


def _solved(error, start, bounds, what):
    """Least-squares parameters, or a failure that names the fit."""
    result = optimize.least_squares(error, start, bounds=bounds)
    if not result.success:
        raise measure.MeasurementError(f"{what} fit failed: {result.message}")
    return [float(value) for value in result.x]


def fit_floor(v_out, share):
    """v_floor and w_floor from the share of its demanded current that a side carries, against its output."""
    v_out, share = _paired(v_out, share, "output voltages", "current shares", "floor")
    if share.min() > 0.9:
        raise measure.MeasurementError("the side never reaches its floor in the transfer")
    return tuple(_solved(lambda p: floor_factor(v_out, p[0], p[1]) - share, [float(v_out.min()), 0.1],
                         ([-1.0, 1e-3], [5.0, 2.0]), "floor"))


def fit_ceiling(v_sd, current):
    """i_load at saturation and w_ceil from the load source's current against its source-drain voltage."""
    v_sd, current = _paired(v_sd, current, "source-drain voltages", "load currents", "ceiling")
    if current.max() <= 0.0:
        raise measure.MeasurementError("the load source carries no current")
    return tuple(_solved(lambda p: (p[0] * np.tanh(v_sd / p[1]) - current) / current.max(), [current.max(), 0.1],
                         ([0.0, 1e-3], [np.inf, 5.0]), "ceiling"))


def output_balance(vdd, v_cm, iq, rl, w_ceil, v_floor, w_floor):
    """The load source current that holds the outputs at v_cm with iq a side."""
    v_sd = vdd - v_cm
    if v_sd <= 0.0:
        raise measure.MeasurementError(f"output level {v_cm:.4g} V is not below the supply {vdd:.4g} V")
    sink = iq * float(floor_factor(v_cm, v_floor, w_floor))
    return (sink - v_sd / rl) / math.tanh(v_sd / w_ceil)


def load_resistance(r_eff, vdd, v_cm, iq, i_load, w_ceil, v_floor, w_floor):
    """rl such that the output's small-signal resistance at v_cm is r_eff.

    The floor's and the load source's slopes add conductance beside rl.
    """
    v_sd = vdd - v_cm
    g_ceil = i_load / w_ceil / math.cosh(v_sd / w_ceil) ** 2
    step = 1e-4
    g_floor = iq * float(floor_factor(v_cm + step, v_floor, w_floor) - floor_factor(v_cm - step, v_floor, w_floor)) / (
        2.0 * step)
    conductance = 1.0 / r_eff - g_ceil - g_floor
    if conductance <= 0.0:
        raise measure.MeasurementError("the output's slopes exceed its measured conductance")
    return 1.0 / conductance


def model_card(name, values):
    """A .model line for the compiled Verilog-A module, every parameter named."""
    missing = [key for key, _, _ in PARAMETERS if key not in values]
    if missing:
        raise measure.MeasurementError(f"model parameters missing: {', '.join(missing)}")
    words = " ".join(f"{key}={values[key]:.6g}" for key, _, _ in PARAMETERS)
    return f".model {name} islbleed_model {words}"


def printed(values):
    """The parameters as figures, each in the unit of its name."""
    return [(f"{key}_{unit}" if unit else key, values[key] / scale) for key, scale, unit in PARAMETERS]
