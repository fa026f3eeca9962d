import os
import sys

import klayout.lay as lay

# usage: python3 layout/plot.py build/gds/BLOCK.gds doc/BLOCK_layout.png
gds, png = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()

# wells, implants and markers hide the devices at this size
hidden = {(14, 0), (7, 0), (44, 0), (51, 0), (52, 0), (63, 0), (32, 0), (40, 0), (111, 0), (28, 0), (128, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

view.save_image(png, 900, 760)
