#!/usr/bin/env python3
# TIA pair layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/tia_pair.gds"
PNG = "doc/tia_pair_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 800

if not os.path.exists(GDS):
    sys.exit(f"tia_pair_layout: {GDS} is missing, run layout/tia_pair.py first")

# load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# write a picture about 800 pixels wide
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print(f"tia_pair_layout: wrote {PNG}, {WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB")
