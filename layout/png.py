# Draws a small PNG of a GDS in the kit's layer colours:
#   $PYTHON_EXE layout/png.py build/layout/int1.gds doc/img/int1_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()

# Fill and implant layers hide the devices at this scale.
hidden = {(189, 4), (14, 0), (7, 0), (31, 0), (28, 0), (52, 0), (128, 0), (111, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.save_image(png, 640, 1000)
