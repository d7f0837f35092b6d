# Draw one cell of a GDS file to a PNG with the kit's layer colours.
# Run in KLayout: klayout -zz -r tools/plot_layout.py -rd gds=FILE -rd cell=NAME -rd out=FILE.png
#   optional: -rd width=PIXELS -rd layers=all -rd window=x0,y0,x1,y1 (um)

import os

import pya

# drawing layers shown by default (layer, datatype)
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (69, 20),
         (68, 44), (68, 5), (69, 5), (67, 5), (68, 16), (69, 16)}


def setting(name, default):
    return globals().get(name, default)


gds_file = setting("gds", None)
cell_name = setting("cell", None)
out_file = setting("out", None)
width = int(setting("width", "900"))
if not gds_file or not cell_name or not out_file:
    raise SystemExit("plot_layout.py needs -rd gds=..., -rd cell=... and -rd out=...")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.3")
index = view.load_layout(gds_file, True)
layout = view.cellview(index).layout()
view.cellview(index).cell = layout.cell(cell_name)

properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()

if setting("layers", "") != "all":
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        view.set_layer_properties(iterator, node)
        iterator.next()

if setting("window", ""):
    x0, y0, x1, y1 = (float(value) for value in setting("window", "").split(","))
    box = pya.DBox(x0, y0, x1, y1)
else:
    box = layout.cell(cell_name).dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
height = max(1, int(width * box.height() / box.width()))
view.save_image(out_file, width, height)
