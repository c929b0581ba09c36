"""Add EXTBlock (111/0) over every poly resistor of a GDS written by Magic, in place."""
import sys

import klayout.db as db

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    grow = int(round(0.18 / layout.dbu))
    # Magic leaves the layer out, so the kit's decks would see no rppd. It covers the whole
    # poly, heads included, grown by 0.18 um as Magic's own output rule would draw it.
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(polyres))
    heads = db.Region(top.begin_shapes_rec(poly)).merged().interacting(bodies)
    top.shapes(extblock).insert((heads + bodies).merged().sized(grow))
    layout.write(path)
