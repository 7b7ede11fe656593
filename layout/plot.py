# Generates doc/gm_aux_layout.png from build/gds/gm_aux.gds, the GDS that `make layout` writes.
import os

import pya

GDS = "build/gds/gm_aux.gds"
PNG = "doc/gm_aux_layout.png"
SIZE = 900

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Text, fill and marker layers hide the devices at this scale.
hidden = ("TEXT", "HeatTrans", "HeatRes", "Substrate", "Vmim", "Cont", "Via")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.name.startswith(hidden) or ".pin" in properties.name or ".text" in properties.name:
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = round(SIZE * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, SIZE, height)
