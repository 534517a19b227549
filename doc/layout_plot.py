#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_plot.py    Picture of a drawn block
# ------------------------------------------------------------------------------

# Run with $PYTHON_EXE, which has the klayout module. The picture is drawn from
# the GDS that layout/cleduty_BLOCK.py writes, with the kit's layer colours.
# The block is named on the command line (default comparator).

import os
import sys
from pathlib import Path

import klayout.lay as klay

ROOT = Path(__file__).resolve().parent.parent
BLOCK = sys.argv[1] if len(sys.argv) > 1 else "comparator"
GDS = ROOT / "build" / "layout" / f"cleduty_{BLOCK}.gds"
PNG = ROOT / "doc" / f"{BLOCK}_layout.png"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

HEIGHT = 1400    # pixels, the width follows the layout

if not GDS.exists():
    sys.exit(f"layout_plot: {GDS} is missing; run layout/cleduty_{BLOCK}.py first")

view = klay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(GDS), False)
if LYP.exists():
    view.load_layer_props(str(LYP))
view.max_hier()
view.zoom_fit()
bbox = view.cellview(0).cell.dbbox()
width = int(HEIGHT * bbox.width() / bbox.height()) + 40

# implants and markers cover the devices, so they are hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (70, 5), (66, 44), (67, 44), (68, 44), (69, 44)}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()

PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), width, HEIGHT)
print(f"wrote {PNG}")
