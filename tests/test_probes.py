"""Tests of the model bench's probed and held copies of the top level."""

import pytest

from islbleed import command
from islbleed.measure import MeasurementError

TOP_LEVEL = """\
.subckt islbleed rfp rfn lop lon ifp ifn iref en vdd vss
xcore rfp rfn lop lon ifp ifn iref en vlo vlo vlo dp dn vdd vss islbleed_core
.ends islbleed
.subckt islbleed_core rfp rfn lop lon ifp ifn iref en vlop vlon vlo dp dn vdd vss
xbias iref en outp outn vg vbp vbl vlo vbn vdd vss bias
xgm rfp rfn vg dp dn vss gm_stage
xbleed vbp dp dn vdd bleed
xquad lop lon vlop vlon vbl dp dn outp outn vdd vss quad
.ends islbleed_core
"""


def test_probes_go_between_the_source_nodes_and_the_gm_stage_only():
    lines = command.probe_gm_drains(TOP_LEVEL).splitlines()
    gm = lines.index("xgm rfp rfn vg dp_m1 dn_m1 vss gm_stage")
    assert lines[gm + 1:gm + 3] == ["vprobe_dp dp dp_m1 0", "vprobe_dn dn dn_m1 0"]
    # the bleed and the quad stay on dp and dn, in the right order
    assert "xbleed vbp dp dn vdd bleed" in lines
    assert "xquad lop lon vlop vlon vbl dp dn outp outn vdd vss quad" in lines


@pytest.mark.parametrize("broken", [
    TOP_LEVEL.replace("xgm rfp rfn vg dp dn vss gm_stage\n", ""),
    TOP_LEVEL.replace("xgm rfp rfn vg dp dn vss gm_stage", "xgm rfp rfn vg dn dp vss gm_stage"),
    TOP_LEVEL.replace("xbleed", "xgm2 rfp rfn vg dp dn vss gm_stage\nxbleed"),
])
def test_a_missing_swapped_or_doubled_gm_stage_fails(broken):
    with pytest.raises(MeasurementError):
        command.probe_gm_drains(broken)


def test_held_bleed_gate():
    lines = command.break_bleed_gate(TOP_LEVEL, ["vhold loop_gate vss dc 0.81"]).splitlines()
    bleed = lines.index("xbleed loop_gate dp dn vdd bleed")
    assert lines[bleed + 1] == "vhold loop_gate vss dc 0.81"
    assert "xbias iref en outp outn vg vbp vbl vlo vbn vdd vss bias" in lines
