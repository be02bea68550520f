"""Gain bench: conversion gain, I_q and the mean source node."""

from islbleed import bench, measure

WINDOW_START = 60e-9


def figures():
    data = bench.load("gain.txt", ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(vdd)", "v(ncal)",
                                   "v(xdut.xcore.outp)", "v(xdut.xcore.outn)", "v(xdut.dp)"])
    stop = WINDOW_START + bench.IF_PERIOD
    return [
        ("conv_gain_db", bench.conversion_gain(data, WINDOW_START)),
        ("iq_ma", bench.quad_current(data, WINDOW_START, stop) * 1e3),
        ("dp_mean_v", measure.window_mean(data["time"], data["v(xdut.dp)"], WINDOW_START, stop)),
    ]


bench.main(figures)
