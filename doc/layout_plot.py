#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_plot.py    Pictures of the drawn blocks
# ------------------------------------------------------------------------------

# Run with $PYTHON_EXE, which has the klayout module. Each picture is drawn from
# the GDS that the block's script under layout/ writes, with the kit's layer
# colours.

import os
import sys
from pathlib import Path

import klayout.lay as klay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

#          cell                  picture                 height in pixels
PICTURES = [("cleduty_comparator", "comparator_layout.png", 1400),
            ("cleduty_dac",        "dac_layout.png",        800),
            ("cleduty_bias",       "bias_layout.png",       1000)]

# implants and markers cover the devices, so they are hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (68, 5), (69, 5), (70, 5), (66, 44), (67, 44), (68, 44), (69, 44)}


def picture(cell, name, height):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / name
    if not gds.exists():
        sys.exit(f"layout_plot: {gds} is missing; run layout/{cell}.py first")

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), False)
    if LYP.exists():
        view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    bbox = view.cellview(0).cell.dbbox()
    width = int(height * bbox.width() / bbox.height()) + 40

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


for cell, name, height in PICTURES:
    picture(cell, name, height)
