"""Finger fold of the extracted blocks"""

from pathlib import Path

import pytest

from islbleed import fold

CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "fold_extracted.spice").read_text()
SCHEMATIC = (CASES / "fold_schematic.spice").read_text()
SCALED = (CASES / "fold_scaled.spice").read_text()


def instances(text):
    """Element lines of a folded netlist by their first net and model, with parameters as numbers."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        params = {key: float(value) for key, _, value in (word.partition("=") for word in words if "=" in word)}
        found.setdefault(words[0][0].lower(), []).append((words, params))
    return found


def transistors(text):
    return [(words, params) for words, params in instances(text).get("x", []) if "fet" in " ".join(words)]


def test_fingers_with_swapped_diffusion_fold_into_one():
    text, summary = fold.fold(EXTRACTED, SCHEMATIC)
    print("fold summary:", summary)
    pair = [(words, params) for words, params in transistors(text) if words[2] == "in"]
    assert len(pair) == 1
    words, params = pair[0]
    assert words[1:5] == ["out", "in", "tail", "vss"]
    assert params["m"] == 3 and params["mult"] == 3
    assert params["w"] == pytest.approx(4.0) and params["l"] == pytest.approx(0.18)
    assert params["ad"] == pytest.approx(3.0 / 3) and params["pd"] == pytest.approx(23.0 / 3)
    assert params["as"] == pytest.approx(1.8 / 3) and params["ps"] == pytest.approx(13.8 / 3)


def test_finger_order_does_not_change_the_fold():
    lines = EXTRACTED.splitlines()
    first, last = lines.index(next(line for line in lines if line.startswith("X0"))), \
        lines.index(next(line for line in lines if line.startswith("X2")))
    lines[first:last + 1] = reversed(lines[first:last + 1])
    forward, _ = fold.fold(EXTRACTED, SCHEMATIC)
    backward, _ = fold.fold("\n".join(lines), SCHEMATIC)
    assert transistors(forward) == transistors(backward)


def test_lone_finger_keeps_its_geometry_and_dummy_goes():
    text, summary = fold.fold(EXTRACTED, SCHEMATIC)
    tail = [(words, params) for words, params in transistors(text) if words[2] == "bias"]
    assert len(tail) == 1
    words, params = tail[0]
    assert params["m"] == 1 and params["mult"] == 1
    assert params["w"] == pytest.approx(20.0) and params["ad"] == pytest.approx(2.9)
    assert all(words[1:5] != ["vss"] * 4 for words, _ in transistors(text))
    assert summary == {"fingers": 5, "instances": 2, "dummies": 1, "kept": 6}


def test_capacitors_and_resistors_stay_and_ports_follow_the_schematic():
    text, _ = fold.fold(EXTRACTED, SCHEMATIC)
    assert ".subckt pair in bias out vdd vss" in text.splitlines()
    assert text.rstrip().endswith(".ends pair")
    assert len(instances(text)["c"]) == 3
    others = [words for words, _ in instances(text)["x"] if "fet" not in " ".join(words)]
    assert sorted(words[0] for words in others) == ["X5", "X6", "X7"]


@pytest.mark.parametrize("line, reason", [
    ("X0 out in sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.18", "four nets"),
    ("X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=four l=0.18", "numeric w"),
    ("X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 ps=4.6 w=4 l=0.18", "numeric as"),
    ("X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.18 m=2", "already"),
    ("R0 out tail 100", "no element"),
    ("C9 out in 1.2q", "not a number"),
])
def test_garbled_line_fails(line, reason):
    text = "\n".join(line if old.startswith("X0 ") else old for old in EXTRACTED.splitlines())
    if line.startswith(("R", "C")):
        text = EXTRACTED.replace("C0 out in 1.25f", line)
    with pytest.raises(fold.FoldError, match=reason):
        fold.fold(text, SCHEMATIC)


def test_scaled_geometry_folds_and_a_wrong_suffix_fails():
    text, summary = fold.fold(SCALED, SCHEMATIC)
    print("fold summary:", summary)
    follower = [(words, params) for words, params in transistors(text) if words[2] == "in"]
    assert len(follower) == 1
    words, params = follower[0]
    assert words[1:5] == ["vdd", "in", "out", "vss"]
    assert params["m"] == 2 and params["w"] == pytest.approx(40.0)
    assert params["pd"] == pytest.approx(1164.06 / 2) and params["ps"] == pytest.approx((1.74 + 1.74) / 2)
    assert summary == {"fingers": 4, "instances": 2, "dummies": 1, "kept": 1}
    with pytest.raises(fold.FoldError, match="numeric pd"):
        fold.fold(SCALED.replace("pd=1.16406k", "pd=1.16406q"), SCHEMATIC)


def test_ports_that_differ_from_the_schematic_fail():
    with pytest.raises(fold.FoldError, match="ports differ"):
        fold.fold(EXTRACTED, SCHEMATIC.replace("vdd vss\n", "vdd vss extra\n", 1))
    with pytest.raises(fold.FoldError, match="no .subckt pair"):
        fold.fold(EXTRACTED, SCHEMATIC.replace(".subckt pair", ".subckt other"))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert fold.main(["fold", str(tmp_path / "missing.spice"), str(CASES / "fold_schematic.spice")]) == 1
    assert "fold failed" in capsys.readouterr().err


def test_scaled_geometry_is_read_with_its_suffix():
    # Magic gives a whole net's diffusion to one finger and writes its perimeter as 1.12994k.
    scaled = (CASES / "fold_scaled_extracted.spice").read_text()
    text, summary = fold.fold(scaled, SCHEMATIC)
    print("fold summary:", summary)
    pair = [(words, params) for words, params in transistors(text) if words[2] == "in"]
    assert len(pair) == 1
    _, params = pair[0]
    assert params["as"] == pytest.approx(162.0978 / 3)
    assert params["ps"] == pytest.approx((4.6 + 4.6 + 1129.94) / 3)
    assert summary["dummies"] == 1


def test_untied_substrate_goes_to_ground():
    text, _ = fold.fold(EXTRACTED, SCHEMATIC)
    assert "VSUBS" not in text
    assert [words[1:3] for words, _ in instances(text)["c"] if words[0] == "C1"] == [["tail", "0"]]
