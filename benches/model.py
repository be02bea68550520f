"""Model bench: the Verilog-A model's parameters from block runs, and its conversion gain against the transistors.

The block runs are in islbleed/model_runs.py. The model and the transistors then run the gain bench's
stimulus (RF at -40 dBm, 60 ns settling, one IF period), and gain_error_db is the model's conversion gain
less the transistors'. Every parameter is printed, and the model card is left in the run folder.
"""

from pathlib import Path

from islbleed import bench, model, model_runs

ROOT = Path(__file__).resolve().parent.parent


def figures():
    runs = model_runs.Runs(bench.run_folder(), ROOT)
    values, extra = runs.parameters()
    card = model.model_card("islbleed_card", values)
    (runs.folder / "islbleed_card.spice").write_text(card + "\n")
    transistors = runs.gains([40])[0]
    modelled = runs.gains([40], card)[0]
    return ([("gain_error_db", modelled - transistors), ("model_gain_db", modelled),
             ("transistor_gain_db", transistors)] + model.printed(values) + sorted(extra.items()))


if __name__ == "__main__":
    bench.main(figures)
