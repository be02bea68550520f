"""Pictures of the drawn blocks for the datasheet."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["gm_stage", "bleed", "quad", "if_buffer", "bias"]
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640


def picture(gds, target):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))

    # draw every level with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(target), WIDTH, height)
    return box


def main():
    gds_folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    if not LAYERS.is_file():
        sys.exit(f"no layer properties at {LAYERS}")
    for block in BLOCKS:
        gds = gds_folder / f"{block}.gds"
        if not gds.is_file():
            sys.exit(f"no GDS for {block} at {gds}; run make layout first")
        target = Path("doc") / f"layout_{block}.png"
        box = picture(gds, target)
        print(f"wrote {target} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
