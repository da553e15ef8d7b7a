import os

import pya

GDS = globals().get("gds", "build/layout/mirror_core.gds").split(",")
OUTPUT = globals().get("output", "doc/mirror_core_layout.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
GAP = 4.0

# drawing layers only, so the pin, text and thermal marker layers don't hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (128, 0),
         (36, 0), (49, 0), (50, 0)}

# several cells side by side, bottoms aligned, in the order given
layout = pya.Layout()
tops = []
for path in GDS:
    known = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(path)
    tops += [cell for cell in layout.top_cells() if cell.cell_index() not in known]
if len(tops) > 1:
    row = layout.create_cell("drawn_cells")
    x = 0.0
    for cell in tops:
        box = cell.dbbox()
        row.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    shown = row
else:
    shown = tops[0]

view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = shown.name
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
view.save_image_with_options(OUTPUT, 1200, 520 if len(tops) > 1 else 640, 1, 0, 0, pya.DBox(), False)
print(f"picture: {OUTPUT}, {len(tops)} cells")
