#!/usr/bin/env python3
# a drawn cell's gds to a png with the kit's klayout layer colours
# usage: plot.py LAYOUT.gds IMAGE.png [WIDTH_PX]

import os
import sys
from pathlib import Path

import klayout.lay as lay

layout, image = Path(sys.argv[1]), Path(sys.argv[2])
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(str(layout), True)
view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(1, round(width * box.height() / box.width()))
image.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(image), width, height)
