# Draw one cell of a GDS file to a PNG with the kit's layer colours.
# Run in KLayout: klayout -zz -r tools/plot_layout.py -rd gds=FILE -rd cell=NAME -rd out=FILE.png
#   optional: -rd width=PIXELS -rd layers=all|L/D,L/D,... -rd texts=0 -rd window=x0,y0,x1,y1 (um)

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
view.set_config("text-visible", "false" if setting("texts", "1") == "0" else "true")
view.set_config("default-text-size", "0.3")
index = view.load_layout(gds_file, True)
layout = view.cellview(index).layout()
view.cellview(index).cell = layout.cell(cell_name)

properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()

layers = setting("layers", "")
if layers and layers != "all":
    SHOWN = {tuple(int(part) for part in item.split("/")) for item in layers.split(",")}

# li1 is nearly white in the kit's colours
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if layers != "all":
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    if (node.source_layer, node.source_datatype) == (67, 20):
        node.fill_color = 0xD08A2A
        node.frame_color = 0x8A5A10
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
