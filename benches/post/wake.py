"""Wake bench: gain with the window opening 500 ns after en rises, and the quad current settling."""

from islbleed import bench, measure

EN_RISES = 10e-9
WINDOW_START = EN_RISES + 500e-9


def figures():
    data = bench.load("wake.txt", ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(enpin)", "v(xdut.dp)"] + bench.quad_columns())
    time = data["time"]
    stop = WINDOW_START + bench.IF_PERIOD
    if measure.window_mean(time, data["v(enpin)"], 0.0, EN_RISES) > 0.01:
        raise measure.MeasurementError("en is not low before it rises")

    # settle the quad current through the LO ripple, from en rising
    settled = bench.quad_settling(data, EN_RISES, WINDOW_START, stop)
    if settled > WINDOW_START:
        raise measure.MeasurementError(
            f"I_q settles {(settled - EN_RISES) * 1e9:.1f} ns after en rises, after the window opens")

    return [
        ("conv_gain_db", bench.conversion_gain(data, WINDOW_START)),
        ("iq_settle_ns", (settled - EN_RISES) * 1e9),
        ("iq_ma", bench.quad_current(data, WINDOW_START, stop) * 1e3),
        ("dp_mean_v", measure.window_mean(time, data["v(xdut.dp)"], WINDOW_START, stop)),
    ]


bench.main(figures)
