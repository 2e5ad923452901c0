"""Writes a PNG of a GDS with the kit's layer colours: picture.py GDS PNG [WIDTH HEIGHT]"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) > 3 else (900, 940)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
