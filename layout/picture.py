import os

import pya

GDS = globals().get("gds", "build/layout/mirror_core.gds")
OUTPUT = globals().get("output", "doc/mirror_core_layout.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# drawing layers only, so the pin, text and thermal marker layers don't hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    if not node.has_children():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(OUTPUT, 900, 640, 1, 0, 0, pya.DBox(), False)
print(f"picture: {OUTPUT}")
