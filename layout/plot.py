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
view.zoom_fit()

# the full image is drawn large and kept as a palette image to stay small
width = int(os.environ.get("WIDTH", "1400"))
box = view.box()
height = max(200, int(width * box.height() / box.width()))
view.save_image(image_file, width, height)
sys.exit(0)
