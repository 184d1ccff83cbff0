# ==============================================================================
# layout_png.py  Layout picture of a drawn cell for the docs
# ==============================================================================
# Run by make layout-png and macro-png, which give gds and png with -rd

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1600

# Layers shown, as GDS layer/datatype: diffusion, poly, li, met1 to met4
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (64, 20)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

# Picture in the cell's own aspect, with a small margin
box = view.cellview(0).cell.dbbox().enlarged(4.0, 4.0)
view.zoom_box(box)
height = int(WIDTH * box.height() / box.width()) + 1
view.save_image(png, WIDTH, height)
