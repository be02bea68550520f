"""Compression bench: gain against level, P1dB and the lowest nodes at -12 dBm."""

from islbleed import bench, measure

WINDOW_START = 60e-9
LEVELS_DBM = [-30, -18, -15, -12, -10]
COLUMNS = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(xdut.xcore.outp)", "v(xdut.xcore.outn)"]


def figures():
    stop = WINDOW_START + bench.IF_PERIOD
    gains = []
    lowest = []
    for level in LEVELS_DBM:
        data = bench.load(f"p1db_minus_{-level}", COLUMNS)
        gains.append(bench.conversion_gain(data, WINDOW_START))
        if level == -12:
            time = data["time"]
            quad_low = min(measure.window_min(time, data[node], WINDOW_START, stop)
                           for node in ("v(xdut.xcore.outp)", "v(xdut.xcore.outn)"))
            follower_low = min(measure.window_min(time, data[node], WINDOW_START, stop)
                               for node in ("v(ifp)", "v(ifn)"))
            lowest = [("quad_out_min_v", quad_low), ("follower_out_min_v", follower_low)]

    # print the sweep for the datasheet curve
    sweep = [(f"gain_at_{abs(level)}dbm_db", gain) for level, gain in zip(LEVELS_DBM, gains)]
    return [("p1db_dbm", measure.p1db_from_sweep(LEVELS_DBM, gains))] + lowest + sweep


bench.main(figures)
