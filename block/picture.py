# $PYTHON_EXE block/picture.py GDS LYP PNG [HEIGHT]: a picture of a layout's top cell, 640 by 708
# pixels (the routed counter) or HEIGHT pixels high at the layout's own aspect (a cell's datasheet).
import sys

import klayout.db as db
import klayout.lay as lay

gds, layer_properties, png = sys.argv[1:4]
width, height = 640, 708
if len(sys.argv) > 4:
    height = int(sys.argv[4])
    box = db.Layout()
    box.read(gds)
    bounds = box.top_cell().bbox()
    width = round(height * bounds.width() / bounds.height())
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
