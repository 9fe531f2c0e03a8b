import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Only wells, poly, metals and the MIM layer are shown, because implants and contacts hide the
# structure at this scale
shown = {(66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (64, 20)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

# 1500 pixels wide, with the height following the cell's outline and a small margin
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1500, round(1500 * box.height() / box.width()) + 40)
