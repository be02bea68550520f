"""Tests of the model's parameter fits: known answers, and garbled inputs that must fail."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from islbleed import model, model_runs
from islbleed.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VERILOG_A = ROOT / "model" / "islbleed.va"


def test_card_names_every_parameter_of_the_verilog_a_model():
    declared = re.findall(r"^\s*parameter real (\w+)", VERILOG_A.read_text(), re.MULTILINE)
    fitted = [name for name, _, _ in model.PARAMETERS]
    print("parameters the bench fits but the model lacks:", sorted(set(fitted) - set(declared)))
    assert set(fitted) <= set(declared)
    # r_ref and r_clamp only set the reference pin's level, on and off, and are left at their defaults
    assert set(declared) - set(fitted) == {"r_ref", "r_clamp"}


def test_transconductor_fit_recovers_gm_and_g3():
    gm, g3 = 12e-3, -20e-3
    gates = np.array([0.005, 0.05, 0.1, 0.15, 0.2])
    currents = [model.fundamental(lambda v: model.transconductor(v, gm, g3), a) for a in gates]
    found_gm, found_g3 = model.fit_transconductor(gates, currents)
    print(f"gm {found_gm:.5g} against {gm}, g3 {found_g3:.5g} against {g3}")
    assert found_gm == pytest.approx(gm, rel=2e-3)
    assert found_g3 == pytest.approx(g3, rel=0.02)


def test_transconductor_without_compression_has_no_third_order_term():
    gates = np.array([0.01, 0.05, 0.1])
    found_gm, found_g3 = model.fit_transconductor(gates, 0.01 * gates * np.array([1.0, 1.01, 1.02]))
    assert found_gm == pytest.approx(0.01)
    assert found_g3 == 0.0


@pytest.mark.parametrize("gates, currents", [
    ([0.01, 0.05], [1e-4, 5e-4]),                  # too few levels
    ([0.01, 0.05, 0.1], [1e-4, 5e-4]),             # unequal lengths
    ([0.05, 0.01, 0.1], [5e-4, 1e-4, 1e-3]),       # not rising
    ([0.01, 0.05, 0.1], [1e-4, -5e-4, 1e-3]),      # a negative current
    ([0.01, np.nan, 0.1], [1e-4, 5e-4, 1e-3]),     # a NaN
])
def test_transconductor_fit_rejects_garbled_input(gates, currents):
    with pytest.raises(MeasurementError):
        model.fit_transconductor(gates, currents)


def test_switching_efficiency_limits():
    # a square LO gives 1; a small one is linear: fundamental A/v_x over 4/pi
    assert model.switching_efficiency(10.0, 0.01) == pytest.approx(1.0, abs=2e-3)
    assert model.switching_efficiency(0.001, 0.1) == pytest.approx(0.01 * math.pi / 4.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        model.switching_efficiency(0.0, 0.1)


def test_node_time_constant():
    assert model.node_time_constant(1.0 / math.sqrt(2.0), 1e9) == pytest.approx(1.0 / (2.0 * math.pi * 1e9))
    assert model.node_time_constant(1.05, 1e9) == 0.0
    with pytest.raises(MeasurementError):
        model.node_time_constant(-0.5, 1e9)


def test_steering_fit_recovers_the_width_either_sign():
    v = np.linspace(-0.6, 0.6, 121)
    for sign in (1.0, -1.0):
        out = sign * 0.19 * np.tanh((v - 0.012) / 0.21) + 0.003
        assert model.fit_steering(v, out) == pytest.approx(0.21, rel=1e-3)


def test_steering_fit_rejects_a_flat_output():
    v = np.linspace(-0.6, 0.6, 121)
    with pytest.raises(MeasurementError):
        model.fit_steering(v, np.zeros_like(v))


def test_floor_fit_recovers_level_and_width():
    v = np.linspace(0.25, 1.1, 60)
    share = model.floor_factor(v, 0.31, 0.12)
    found = model.fit_floor(v, share)
    assert found == pytest.approx((0.31, 0.12), rel=1e-3)


def test_floor_fit_fails_when_the_floor_is_not_reached():
    v = np.linspace(0.8, 1.1, 20)
    with pytest.raises(MeasurementError):
        model.fit_floor(v, np.ones_like(v))


def test_ceiling_fit_recovers_current_and_width():
    v_sd = np.linspace(0.02, 0.8, 40)
    current = 0.48e-3 * np.tanh(v_sd / 0.11)
    found = model.fit_ceiling(v_sd, current)
    assert found[0] == pytest.approx(0.48e-3, rel=1e-3)
    assert found[1] == pytest.approx(0.11, rel=1e-3)


def test_output_balance_and_load_resistance_hold_the_level():
    vdd, v_cm, iq = 1.8, 1.06, 0.86e-3
    w_ceil, v_floor, w_floor = 0.11, 0.3, 0.12
    rl = 1.9e3
    i_load = model.output_balance(vdd, v_cm, iq, rl, w_ceil, v_floor, w_floor)
    sink = iq * float(model.floor_factor(v_cm, v_floor, w_floor))
    assert (vdd - v_cm) / rl + i_load * math.tanh((vdd - v_cm) / w_ceil) == pytest.approx(sink)
    # the slopes of the two limits only lower the resistance, so rl comes out above the measured r_eff
    assert model.load_resistance(1.6e3, vdd, v_cm, iq, i_load, w_ceil, v_floor, w_floor) > 1.6e3
    with pytest.raises(MeasurementError):
        model.output_balance(vdd, 1.9, iq, rl, w_ceil, v_floor, w_floor)


def test_model_card_needs_every_parameter():
    values = {name: 1.0 for name, _, _ in model.PARAMETERS}
    card = model.model_card("islbleed_card", values)
    assert card.startswith(".model islbleed_card islbleed_model ")
    assert card.count("=") == len(model.PARAMETERS)
    del values["v_x"]
    with pytest.raises(MeasurementError):
        model.model_card("islbleed_card", values)


def test_matched_width_of_a_tanh_curve_is_its_own_width():
    v = np.linspace(-2.0, 2.0, 401)
    out = -0.19 * np.tanh(v / 0.2) + 0.002
    v_x, efficiency = model.matched_width(v, out, 0.36, 0.19)
    assert v_x == pytest.approx(0.2, rel=5e-3)
    assert efficiency == pytest.approx(model.switching_efficiency(0.36, 0.2), rel=5e-3)


def test_matched_width_takes_the_plateau_it_is_given():
    # a plateau twice the curve's halves its efficiency, which a wider tanh must match
    v = np.linspace(-2.0, 2.0, 401)
    out = 0.19 * np.tanh(v / 0.2)
    narrow, _ = model.matched_width(v, out, 0.36, 0.19)
    wide, efficiency = model.matched_width(v, out, 0.36, 0.38)
    assert efficiency == pytest.approx(0.5 * model.switching_efficiency(0.36, 0.2), rel=5e-3)
    assert wide > narrow


def test_matched_width_needs_the_sweep_to_cover_the_lo():
    v = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasurementError):
        model.matched_width(v, np.tanh(v / 0.2), 0.36, 1.0)


def test_width_for_efficiency_inverts_the_switching_efficiency():
    assert model.width_for_efficiency(0.36, model.switching_efficiency(0.36, 0.15)) == pytest.approx(0.15, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.width_for_efficiency(0.36, 1.02)


def test_knee_width_gives_the_clip_current_at_zero_overdrive():
    # the pair carries softplus(0, w)^2 = (w*ln 2)^2 of I_q there
    assert (model.knee_width(0.05) * math.log(2.0)) ** 2 == pytest.approx(0.05, rel=1e-9)
    assert model.knee_width(0.05) == pytest.approx(0.3226, rel=1e-3)
    with pytest.raises(MeasurementError):
        model.knee_width(-0.05)


@pytest.mark.parametrize("k_leak", [0.0, 0.3])
def test_source_node_passes_a_small_signal_through_its_pole(k_leak):
    tau, frequency = 20e-12, 2.46e9
    _, amplitude = model.source_node(0.01, tau, 0.05, k_leak, frequency)
    pole = 1.0 / math.sqrt(1.0 + (2.0 * math.pi * frequency * tau) ** 2)
    print(f"leak {k_leak}: small-signal share {amplitude / 0.01:.5f} against the pole's {pole:.5f}")
    assert amplitude / 0.01 == pytest.approx(pole, rel=1e-3)


def test_source_node_without_a_leak_gives_back_what_it_stores():
    # cut off for part of each period, yet the mean stays at I_q
    mean, amplitude = model.source_node(1.5, 20e-12, 0.05, 0.0, 2.46e9)
    assert mean == pytest.approx(1.0, abs=1e-4)
    assert 1.0 < amplitude < 1.5


def test_source_node_leak_lifts_the_mean_as_a_quasi_static_square_law():
    # A square law with k_leak = 1 and no capacitance lifts the mean by r^2/8 * k/(1 + k) = r^2/16.
    mean, _ = model.source_node(0.2, 0.0, 1e-4, 1.0, 2.46e9)
    print(f"mean rise {mean - 1.0:.6f} against 0.0025")
    assert mean - 1.0 == pytest.approx(0.0025, rel=0.01)


def test_leak_fit_recovers_k_leak():
    ratio, tau, frequency = 1.25, 20e-12, 2.46e9
    rise = model.source_node(ratio, tau, 0.05, 0.2, frequency)[0] - 1.0
    found = model.fit_leak(ratio, rise, tau, 0.05, frequency)
    print(f"mean rise {rise:.4f} of I_q gives k_leak {found:.4f} against 0.2")
    assert rise > 0.01
    assert found == pytest.approx(0.2, rel=0.01)
    assert model.fit_leak(ratio, 0.0, tau, 0.05, frequency) == 0.0


@pytest.mark.parametrize("ratio, rise, clip_share", [
    (1.25, -0.02, 0.05),         # the mean fell
    (1.25, np.nan, 0.05),        # no reading
    (-1.25, 0.02, 0.05),         # a negative signal ratio
    (1.25, 5.0, 0.05),           # beyond any leak
    (1.25, 0.02, 0.0),           # no knee
])
def test_leak_fit_rejects_garbled_input(ratio, rise, clip_share):
    with pytest.raises(MeasurementError):
        model.fit_leak(ratio, rise, 20e-12, clip_share, 2.46e9)


def test_clip_run_holds_the_outputs_inside_the_core():
    text = (ROOT / "cells" / "islbleed.spice").read_text()
    lines = model_runs.hold_outputs(text, 0.99).splitlines()
    core = lines.index(next(line for line in lines if line.startswith(".subckt islbleed_core")))
    end = lines.index(".ends islbleed_core")
    for name in ("outp", "outn"):
        assert core < lines.index(f"vhold_{name} {name} vss dc 0.99") < end
    without_quad = "\n".join(line for line in text.splitlines() if not line.startswith("xquad "))
    with pytest.raises(MeasurementError):
        model_runs.hold_outputs(without_quad, 0.99)
