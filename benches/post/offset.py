"""Offset bench: mean IF difference with the LO running and RF at rest."""

from islbleed import bench, measure

WINDOW_START = 60e-9


def figures():
    data = bench.load("offset.txt", ["v(ifp)", "v(ifn)", "v(vdd)", "v(ncal)",
                                     "v(xdut.xcore.outp)", "v(xdut.xcore.outn)"])
    stop = WINDOW_START + 100 * bench.LO_PERIOD
    offset = measure.window_mean(data["time"], bench.differential(data, "v(ifp)", "v(ifn)"), WINDOW_START, stop)
    return [
        ("offset_mv", offset * 1e3),
        ("iq_ma", bench.quad_current(data, WINDOW_START, stop) * 1e3),
    ]


bench.main(figures)
