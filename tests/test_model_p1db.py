"""Tests of the model compression bench's bracketing of the 1 dB point."""

import pytest

from islbleed.measure import MeasurementError

LEVELS = [-30, -18, -15, -12, -10, -8]


def test_a_point_between_close_levels_is_taken(model_p1db):
    gains = [14.0, 13.9, 13.7, 13.2, 12.4, 11.2]
    p1db = model_p1db.bracketed_p1db(LEVELS, gains, "model")
    assert -12.0 < p1db < -10.0
    assert p1db == pytest.approx(-12 + 2 * (13.0 - 13.2) / (12.4 - 13.2))


def test_a_point_in_the_wide_gap_fails(model_p1db):
    # compressed by more than 1 dB already at -18 dBm, so the point lies between -30 and -18
    gains = [14.0, 12.8, 12.0, 11.0, 10.0, 9.0]
    with pytest.raises(MeasurementError):
        model_p1db.bracketed_p1db(LEVELS, gains, "model")


def test_no_compression_fails(model_p1db):
    with pytest.raises(MeasurementError):
        model_p1db.bracketed_p1db(LEVELS, [14.0] * 6, "transistors")
