"""IF buffer bench: follower bandwidth and gain into 2 pF."""

import numpy as np

from islbleed import bench, measure

F_IF = 5e6


def at_frequency(frequency, values, target):
    """Value at target, interpolated against log frequency, which must lie inside the sweep."""
    if not frequency[0] <= target <= frequency[-1]:
        raise measure.MeasurementError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def figures():
    data = bench.load("if_buffer.txt", ["follower", "path"])
    frequency = data["frequency"]
    return [
        ("bw_mhz", measure.minus_3db_frequency(frequency, data["follower"]) / 1e6),
        ("gain", at_frequency(frequency, data["follower"], F_IF)),
        ("path_bw_mhz", measure.minus_3db_frequency(frequency, data["path"]) / 1e6),
    ]


bench.main(figures)
