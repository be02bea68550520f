"""Tests of the loop stability margins."""

import numpy as np
import pytest

from islbleed.measure import MeasurementError, stability_margins


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def three_pole_loop(frequency, gain, poles):
    response = np.full(frequency.shape, gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * frequency / pole
    return response


def test_two_pole_margins_match_hand_values():
    print("two-pole loop, 60 dB, poles at 1 kHz and 1 MHz")
    frequency = np.logspace(1, 9, 4001)
    dc, crossover, margin, gain_margin = stability_margins(frequency, two_pole_loop(frequency, 1000.0, 1e3, 1e6))
    # |T| = 1 where f^2 (1 + f^2/1e12) = 1e12, i.e. f = 786 kHz
    assert dc == pytest.approx(60.0, abs=0.01)
    assert crossover == pytest.approx(786.15e3, rel=0.005)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(0.78615)), abs=0.2)
    assert gain_margin == float("inf")


def test_three_pole_gain_margin():
    print("three equal poles at 1 MHz, loop gain 4: phase -180 deg at sqrt(3) MHz where |T| = 0.5")
    frequency = np.logspace(4, 9, 5001)
    dc, crossover, margin, gain_margin = stability_margins(frequency, three_pole_loop(frequency, 4.0, [1e6] * 3))
    assert gain_margin == pytest.approx(6.02, abs=0.05)
    assert crossover < np.sqrt(3) * 1e6
    assert 0 < margin < 60


def test_no_crossover_fails():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(MeasurementError):
        stability_margins(frequency, two_pole_loop(frequency, 1000.0, 1e6, 1e7))


def test_loop_below_unity_fails():
    frequency = np.logspace(1, 6, 50)
    with pytest.raises(MeasurementError):
        stability_margins(frequency, two_pole_loop(frequency, 0.5, 1e3, 1e6))


def test_garbled_input_fails():
    frequency = np.logspace(1, 6, 50)
    loop = two_pole_loop(frequency, 100.0, 1e3, 1e6)
    loop[10] = np.nan
    with pytest.raises(MeasurementError):
        stability_margins(frequency, loop)
    with pytest.raises(MeasurementError):
        stability_margins(frequency[::-1], two_pole_loop(frequency, 100.0, 1e3, 1e6))
