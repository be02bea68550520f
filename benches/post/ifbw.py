"""IF bandwidth bench: -3 dB point of the held transimpedance into 2 pF."""

from islbleed import bench, measure


def figures():
    data = bench.load("ifbw.txt", ["ohm"])
    frequency = data["frequency"]
    transimpedance = data["ohm"]
    return [
        ("bw_mhz", measure.minus_3db_frequency(frequency, transimpedance) / 1e6),
        ("held_lf_kohm", transimpedance[0] / 1e3),
    ]


bench.main(figures)
