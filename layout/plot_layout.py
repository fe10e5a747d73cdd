#!/usr/bin/env python3
"""Draws the core's layout to a PNG, with the kit's layer colours.

    python3 layout/plot_layout.py GDS PNG
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# wells, diffusion, poly, metals and the MIM plate; implants and markers would hide the rest
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}
WIDTH = 1400


def main(gds, png):
    if not Path(gds).is_file():
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(str(PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    view.zoom_box(box)
    view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    main(*sys.argv[1:])
