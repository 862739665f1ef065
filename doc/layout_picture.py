#!/usr/bin/env python3
# Block layout picture

import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 800

if len(sys.argv) != 2:
    sys.exit("layout_picture: give one block name, for example tia_pair")
block = sys.argv[1]
gds, png = f"build/gds/{block}.gds", f"doc/{block}_layout.png"
if not os.path.exists(gds):
    sys.exit(f"layout_picture: {gds} is missing, run layout/{block}.py first")

# load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# write a picture about 800 pixels wide
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
print(f"layout_picture: wrote {png}, {WIDTH} x {height} px, {os.path.getsize(png) // 1024} kB")
