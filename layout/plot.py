import os
import sys

import pya

layout_file = os.environ.get("LAYOUT", "build/layout/dvcccta.gds")
image_file = os.environ.get("IMAGE", "doc/dvcccta_layout.png")
layer_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(layout_file, True)
view.load_layer_props(layer_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
width = int(os.environ.get("WIDTH", "900"))
height = int(width * box.height() / box.width())
view.save_image_with_options(image_file, width, height, 0, 0, 0, box, False)
sys.exit(0)
