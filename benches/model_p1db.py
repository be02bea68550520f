"""Model compression bench: the Verilog-A model's input P1dB against the transistors', at one corner.

The model's parameters come from the same block runs as the model bench's (islbleed/model_runs.py).
Model and transistors then run the gain bench's stimulus at -40 dBm, the reference, and at -14, -11 and
-8 dBm, which bracket the p1db bench's figures at every corner, and each P1dB is interpolated as the
p1db bench interpolates its own. p1db_error_db is the model's P1dB less the transistors'.
"""

from pathlib import Path

from islbleed import bench, measure, model, model_runs

LEVELS_BELOW = [40, 14, 11, 8]

ROOT = Path(__file__).resolve().parent.parent


def figures():
    runs = model_runs.Runs(bench.run_folder(), ROOT)
    values, _ = runs.parameters()
    card = model.model_card("islbleed_card", values)
    (runs.folder / "islbleed_card.spice").write_text(card + "\n")
    levels = [-below for below in LEVELS_BELOW]
    modelled = runs.gains(LEVELS_BELOW, card)
    transistors = runs.gains(LEVELS_BELOW)
    model_p1db = measure.p1db_from_sweep(levels, modelled)
    transistor_p1db = measure.p1db_from_sweep(levels, transistors)
    sweep = [(f"model_gain_at_{below}dbm_db", gain) for below, gain in zip(LEVELS_BELOW, modelled)]
    sweep += [(f"transistor_gain_at_{below}dbm_db", gain) for below, gain in zip(LEVELS_BELOW, transistors)]
    return [("p1db_error_db", model_p1db - transistor_p1db), ("model_p1db_dbm", model_p1db),
            ("transistor_p1db_dbm", transistor_p1db)] + sweep


if __name__ == "__main__":
    bench.main(figures)
