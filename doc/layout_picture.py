#!/usr/bin/env python3
# Block layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = 800


def save_picture(layout, png):
    """Write the layout's top cell to png, its longer side SIZE pixels, in the kit's layer colours."""
    view = lay.LayoutView()
    view.show_layout(layout, False)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    scale = SIZE / max(box.width(), box.height())
    width, height = int(box.width() * scale), int(box.height() * scale)
    view.save_image(png, width, height)
    print(f"layout_picture: wrote {png}, {width} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("layout_picture: give one block name, for example tia_pair")
    block = sys.argv[1]
    gds = f"build/gds/{block}.gds"
    if not os.path.exists(gds):
        sys.exit(f"layout_picture: {gds} is missing, run layout/{block}.py first")
    layout = db.Layout()
    layout.read(gds)
    save_picture(layout, f"doc/{block}_layout.png")
