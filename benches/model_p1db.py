"""Model compression bench: the Verilog-A model's input P1dB against the transistors', at one corner.

The model's parameters come from the same block runs as the model bench's (islbleed/model_runs.py).
Model and transistors then run the p1db bench's stimulus and levels (-30 dBm, the reference, then -18,
-15, -12, -10 and -8 dBm), and each P1dB is interpolated as the p1db bench interpolates its own. A 1 dB
point between levels more than 3 dB apart fails, because a straight line across a wide gap misplaces it.
p1db_error_db is the model's P1dB less the transistors'.
"""

from pathlib import Path

from islbleed import bench, measure, model, model_runs

LEVELS_BELOW = [30, 18, 15, 12, 10, 8]
WIDEST_GAP_DB = 3.0

ROOT = Path(__file__).resolve().parent.parent


def bracketed_p1db(levels, gains, what):
    """P1dB of a sweep, which must fall between two levels at most WIDEST_GAP_DB apart."""
    p1db = measure.p1db_from_sweep(levels, gains)
    lower = [level for level in levels if level <= p1db]
    higher = [level for level in levels if level > p1db]
    if not lower or not higher or min(higher) - max(lower) > WIDEST_GAP_DB:
        raise measure.MeasurementError(f"the 1 dB point of the {what}, {p1db:.2f} dBm, lies in a gap wider "
                                       f"than {WIDEST_GAP_DB:g} dB")
    return p1db


def figures():
    runs = model_runs.Runs(bench.run_folder(), ROOT)
    values, _ = runs.parameters()
    card = model.model_card("islbleed_card", values)
    (runs.folder / "islbleed_card.spice").write_text(card + "\n")
    levels = [-below for below in LEVELS_BELOW]
    modelled = runs.gains(LEVELS_BELOW, card)
    transistors = runs.gains(LEVELS_BELOW)
    model_p1db = bracketed_p1db(levels, modelled, "model")
    transistor_p1db = bracketed_p1db(levels, transistors, "transistors")
    sweep = [(f"model_gain_at_{below}dbm_db", gain) for below, gain in zip(LEVELS_BELOW, modelled)]
    sweep += [(f"transistor_gain_at_{below}dbm_db", gain) for below, gain in zip(LEVELS_BELOW, transistors)]
    return [("p1db_error_db", model_p1db - transistor_p1db), ("model_p1db_dbm", model_p1db),
            ("transistor_p1db_dbm", transistor_p1db)] + sweep


if __name__ == "__main__":
    bench.main(figures)
