"""Render a GDS top cell to PNG with the kit's layer colours, through KLayout offscreen."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# frame the cell with a small margin, keeping its aspect ratio
bbox = view.cellview(index).cell.dbbox().enlarged(2.0, 2.0)
height = max(1, round(width * bbox.height() / bbox.width()))
view.save_image_with_options(png, width, height, 0, 1, 0, bbox, False)
