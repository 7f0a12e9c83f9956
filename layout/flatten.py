import sys

import klayout.db as db

PR_BOUNDARY = (189, 4)

gds, flat = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# the device cells' own pin texts would name every net after a terminal, and
# their prBoundary shapes would redefine the flat cell's boundary in Magic
boundary = layout.find_layer(*PR_BOUNDARY)
for cell in layout.each_cell():
    if cell.cell_index() == top.cell_index():
        continue
    for layer in layout.layer_indexes():
        shapes = [shape for shape in cell.shapes(layer).each() if shape.is_text() or layer == boundary]
        for shape in shapes:
            cell.shapes(layer).erase(shape)

# one flat cell, so that the resistor marks of the top cell reach the bodies
top.flatten(-1, True)
left = [cell.name for cell in layout.each_cell()]
if left != [top.name]:
    sys.exit(f"{gds}: cells {left} left after flattening")
layout.write(flat)
