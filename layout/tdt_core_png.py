import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Implants, wells and markers hide the devices, so only the drawn conductors are shown.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

area = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.save_image_with_options(png, 1600, round(1600 * area.height() / area.width()), 0, 2, 0, area, False)
