"""Function bench: gain after the start-up, and the quad current settling."""

from islbleed import bench, measure

WINDOW_START = 500e-9


def figures():
    data = bench.load("function.txt", ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(xdut.dp)"] + bench.quad_columns())
    time = data["time"]
    stop = WINDOW_START + bench.IF_PERIOD

    # settle the quad current through the LO ripple
    settled = bench.quad_settling(data, 20e-9, WINDOW_START, stop)
    if settled > WINDOW_START:
        raise measure.MeasurementError(
            f"I_q settles at {settled * 1e9:.1f} ns, after the window starts at {WINDOW_START * 1e9:.0f} ns")

    return [
        ("conv_gain_db", bench.conversion_gain(data, WINDOW_START)),
        ("iq_settle_ns", settled * 1e9),
        ("iq_ma", bench.quad_current(data, WINDOW_START, stop) * 1e3),
        ("dp_mean_v", measure.window_mean(time, data["v(xdut.dp)"], WINDOW_START, stop)),
    ]


bench.main(figures)
