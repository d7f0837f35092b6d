# Place the drawn array over its sixteen read columns and write drivers, odd columns mirrored, and the sixteen
# row decoder slices along its left edge, odd rows mirrored, and print the sizes.
# Run in KLayout: klayout -zz -r tools/stack_columns.py -rd folder=build/layout -rd out=build/layout/array_columns.gds
# The result is for the column figure, the area in the datasheet and checks by hand; the macro's own top cell
# comes with its assembly.

import os

import pya

folder = globals().get("folder", "build/layout")
out_file = globals().get("out", os.path.join(folder, "array_columns.gds"))

stack = pya.Layout()
stack.dbu = 0.001
top = stack.create_cell("array_columns")


def copied(name):
    source = pya.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))
    cell = stack.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell, source


def pin_text(layout, cell, name):
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text.string == name:
                return shape.text
    raise SystemExit(f"no pin {name} in {cell.name}")


def pin_x(layout, cell, name):
    return pin_text(layout, cell, name).x * layout.dbu


def pin_y(layout, cell, name):
    return pin_text(layout, cell, name).y * layout.dbu


array, array_source = copied("sram_array")
pitch = (pin_x(array_source, array_source.cell("sram_array"), "rbl0")
         + pin_x(array_source, array_source.cell("sram_array"), "rbl1")) / 2.0
top.insert(pya.DCellInstArray(array.cell_index(), pya.DTrans()))

# each block's top edge is its y = 0
y = 0.0
for name in ("read_column", "write_driver"):
    block, _ = copied(name)
    for column in range(16):
        if column % 2 == 0:
            place = pya.DTrans(column * pitch, y)
        else:
            place = pya.DTrans(pya.DTrans.M90, (column + 1) * pitch, y)
        top.insert(pya.DCellInstArray(block.cell_index(), place))
    y += block.dbbox().bottom

# row slices, right edge on the array's left edge; the row pitch is the mean height of wwl0 and wwl1,
# since odd rows are mirrored
array_box = array.dbbox()
row_pitch = (pin_y(array_source, array_source.cell("sram_array"), "wwl0")
             + pin_y(array_source, array_source.cell("sram_array"), "wwl1")) / 2.0
slice_cell, _ = copied("rowdec_row")
slice_box = slice_cell.dbbox()
x = array_box.left - slice_box.right
for row in range(16):
    if row % 2 == 0:
        place = pya.DTrans(x, row * row_pitch)
    else:
        place = pya.DTrans(pya.DTrans.M0, x, (row + 1) * row_pitch)
    top.insert(pya.DCellInstArray(slice_cell.cell_index(), place))

stack.write(out_file)
box = top.dbbox()
print(f"column periphery {-y:.2f} um high; row slices {slice_box.width():.3f} um wide; array plus periphery "
      f"{box.width():.1f} by {box.height():.1f} um ({box.area():.0f} um2), array alone {array_box.area():.0f} um2")
