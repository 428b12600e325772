#!/usr/bin/env python3
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: layout_png.py GDS LYP PNG")
gds, properties, png = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, properties, True)
view.max_hier()
view.zoom_fit()

view.save_image(png, 1200, 480)
