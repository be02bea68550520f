"""Tests of the loop bench's probe insertion."""

import importlib.util
from pathlib import Path

import pytest

from islbleed.measure import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "loop.py"

NETLIST = """\
.subckt other a vdd vgi vg
xmf vdd vgi vg vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6
.ends other
.subckt bias iref vg vbp vlo vbn vdd vss
xm3r vgi vlo dr vss sky130_fd_pr__nfet_01v8 w=8 l=0.3
xmf vdd vgi vg vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6
.ends bias
"""


@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_breaks_only_the_follower_gate_in_bias(loop):
    print("probe goes between vgi and the follower gate inside bias only")
    lines = loop.probed_netlist(NETLIST).splitlines()
    assert "xmf vdd loop_gate vg vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6" in lines
    assert "xmf vdd vgi vg vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.6" in lines
    assert "xm3r vgi vlo dr vss sky130_fd_pr__nfet_01v8 w=8 l=0.3" in lines
    follower = lines.index("xmf vdd loop_gate vg vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6")
    assert lines[follower + 1] == "vloop_probe loop_gate vgi dc 0 ac 1"
    assert lines[follower + 2] == "iloop_probe vss vgi dc 0 ac 0"


def test_missing_follower_fails(loop):
    with pytest.raises(MeasurementError):
        loop.probed_netlist(NETLIST.replace("xmf vdd vgi vg vss sky130_fd_pr__nfet_03v3_nvt w=10", "xmf vdd vgx vg vss x w=10"))


def test_two_followers_fail(loop):
    doubled = NETLIST.replace(".ends bias", "xmf2 vdd vgi vg vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6\n.ends bias")
    with pytest.raises(MeasurementError):
        loop.probed_netlist(doubled)
