"""Tests of the loop bench's probe insertion."""

import pytest

from islbleed.measure import MeasurementError

TOP_LEVEL = """\
.subckt islbleed rfp rfn lop lon ifp ifn iref en vdd vss
xcore rfp rfn lop lon ifp ifn iref en vlo vlo vlo dp dn vdd vss islbleed_core
xbleed vbp dp dn vdd bleed
.ends islbleed
.subckt islbleed_core rfp rfn lop lon ifp ifn iref en vlop vlon vlo dp dn vdd vss
xbias iref en outp outn vg vbp vbl vlo vbn vdd vss bias
xbleed vbp dp dn vdd bleed
cw_vbp vbp vss 15f
.ends islbleed_core
"""



def test_probe_breaks_only_the_bleed_gate_in_the_core(loop):
    print("probe goes between the bias block's vbp and the bleed gates inside islbleed_core only")
    lines = loop.probed_top_level(TOP_LEVEL).splitlines()
    assert lines.count("xbleed vbp dp dn vdd bleed") == 1
    assert lines.index("xbleed vbp dp dn vdd bleed") < lines.index(".ends islbleed")
    assert "xbias iref en outp outn vg vbp vbl vlo vbn vdd vss bias" in lines
    assert "cw_vbp vbp vss 15f" in lines
    bleed = lines.index("xbleed loop_gate dp dn vdd bleed")
    assert lines[bleed + 1] == "vloop_probe loop_gate vbp dc 0 ac 1"
    assert lines[bleed + 2] == "iloop_probe vss vbp dc 0 ac 0"


def test_missing_bleed_fails(loop):
    with pytest.raises(MeasurementError):
        loop.probed_top_level(TOP_LEVEL.replace("xbleed vbp dp dn vdd bleed\ncw_vbp", "xbleed vbx dp dn vdd bleed\ncw_vbp"))


def test_two_bleeds_fail(loop):
    doubled = TOP_LEVEL.replace(".ends islbleed_core", "xbleed2 vbp dp dn vdd bleed\n.ends islbleed_core")
    with pytest.raises(MeasurementError):
        loop.probed_top_level(doubled)
