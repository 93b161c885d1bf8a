#!/usr/bin/env python3
# ==============================================================================
# layout_png.py    Renders a drawn cell's GDS to a PNG plot
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
OVERSAMPLING = 2

# Implants and markers cover the devices in the plot, so only wells,
# diffusion, poly, salicide block (the rppd bodies) and routing are shown
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0),
         (129, 0), (28, 0), (31, 0)}


def render(gds, png):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    properties = pdk / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not Path(gds).is_file():
        raise SystemExit(f"ERROR: {gds} not found")
    if not properties.is_file():
        raise SystemExit(f"ERROR: layer properties {properties} not found")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    for node in view.each_layer():
        source = node.source_layer, node.source_datatype
        node.visible = source in SHOWN

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise SystemExit(f"ERROR: {gds} holds no shapes")
    box = box.enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(png), WIDTH, height, 0, OVERSAMPLING, 0,
                                 box, False)


def main(argv):
    if len(argv) != 2:
        print("usage: layout_png.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    render(*argv)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
