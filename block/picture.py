# $PYTHON_EXE block/picture.py GDS LYP PNG: a picture of the routed counter for its document.
import sys

import klayout.lay as lay

gds, layer_properties, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 708)
