import sys

import klayout.db as db

GROW = 0.2
EXTBLOCK = (111, 0)
NSD = (7, 0)

gds, listing = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
extblock = layout.layer(*EXTBLOCK)
nsd = layout.layer(*NSD)

# magic writes rppd and rhigh without EXTBlock, and rhigh without nSD
count = 0
with open(listing) as bodies:
    for line in bodies:
        if not line.strip():
            continue
        kind, *corners = line.split()
        x1, y1, x2, y2 = (float(v) for v in corners)
        box = db.DBox(x1 - GROW, y1 - GROW, x2 + GROW, y2 + GROW)
        top.shapes(extblock).insert(box)
        if kind == "rhigh":
            top.shapes(nsd).insert(box)
        count += 1
if count == 0:
    sys.exit("no resistor bodies listed in " + listing)
layout.write(gds)
