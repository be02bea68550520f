"""Core block testbench: gain to the quad outputs and the mean source node."""

from islbleed import bench, measure

WINDOW_START = 60e-9


def figures():
    data = bench.load("core.txt", ["v(outp)", "v(outn)", "v(rfp)", "v(rfn)", "v(dp)"])
    stop = WINDOW_START + bench.IF_PERIOD
    gain = measure.conversion_gain_db(
        data["time"], bench.differential(data, "v(outp)", "v(outn)"), bench.differential(data, "v(rfp)", "v(rfn)"),
        bench.F_IF, bench.F_RF, WINDOW_START, bench.IF_PERIOD)
    return [
        ("quad_gain_db", gain),
        ("dp_mean_v", measure.window_mean(data["time"], data["v(dp)"], WINDOW_START, stop)),
    ]


bench.main(figures)
