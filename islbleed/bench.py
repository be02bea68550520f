"""Shared steps of the mixer testbench post-scripts."""

import os
import sys
from pathlib import Path

import numpy as np

from islbleed import measure

F_LO = 2.44e9
F_RF = 2.445e9
F_IF = 5e6
IF_PERIOD = 1.0 / F_IF
LO_PERIOD = 1.0 / F_LO
CAL_CURRENT = 100e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    if not folder:
        raise measure.MeasurementError("no run folder: SIGNOFF_DIR is unset and none was given")
    return Path(folder)


def load(name, columns):
    return measure.read_columns(run_folder() / name, columns)


def differential(data, plus, minus):
    return data[plus] - data[minus]


def load_resistance(data):
    """RL at this corner, from the calibration unit driven with 100 uA."""
    return measure.window_mean(data["time"], data["v(ncal)"], data["time"][0], data["time"][-1]) / CAL_CURRENT


def quad_current(data, t_start, t_stop):
    """Mean quad current of one side, from the drop across both loads."""
    time = data["time"]
    drop = data["v(vdd)"] - 0.5 * (data["v(xdut.xcore.outp)"] + data["v(xdut.xcore.outn)"])
    return measure.window_mean(time, drop, t_start, t_stop) / load_resistance(data)


def conversion_gain(data, t_start):
    return measure.conversion_gain_db(
        data["time"], differential(data, "v(ifp)", "v(ifn)"), differential(data, "v(rfp)", "v(rfn)"),
        F_IF, F_RF, t_start, IF_PERIOD)


def lo_average(time, values, t_start, t_stop):
    """Values averaged over each LO period, to read bias settling through the LO ripple."""
    periods = int(np.floor((t_stop - t_start) / LO_PERIOD))
    if periods < 2:
        raise measure.MeasurementError("fewer than two LO periods to average")
    edges = t_start + LO_PERIOD * np.arange(periods + 1)
    grid = np.linspace(t_start, edges[-1], periods * 64 + 1)
    sampled = np.interp(grid, time, values)
    means = sampled[:-1].reshape(periods, 64).mean(axis=1)
    return edges[1:], means


def report(figures):
    for name, value in figures:
        measure.print_figure(name, value)


def main(body):
    try:
        report(body())
    except measure.MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
