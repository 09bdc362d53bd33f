# Picture of the drawn core for the documents: the three cells stacked in one view.
# Run after layout/core.py: klayout -zz -r layout/plot.py
import os

import pya

SOURCE = os.environ.get("CORE_OUT", "build/layout")
TARGET = "doc/core_layout.png"
CELLS = ["nblgen", "boost", "writedriver"]
SHOWN = [(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)]

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
y = 0.0
for name in CELLS:
    part = pya.Layout()
    part.read(os.path.join(SOURCE, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(-box.left, y - box.bottom))))
    y += box.height() + 4.0

view = pya.LayoutView()
view.show_layout(layout, False)
view.active_cellview().cell = top
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(TARGET, 1100, 900)
