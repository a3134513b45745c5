# -----------------------------------------------------------------------------
# extblock.py
# Adds EXTBlock over the rppd resistors of a GDS
# -----------------------------------------------------------------------------
# Magic's GDS output leaves out EXTBlock (111/0). Without it the kit's decks
# see no resistor, so DRC stays silent over it and LVS finds none. Blocks of
# neighbouring units closer than EXTB.b allows are joined into one.

import sys

import klayout.db as db

GROW_UM  = 0.2
SPACE_UM = 0.31

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    body = (poly.interacting(polyres) + polyres).merged()
    block = body.sized(int(round(GROW_UM / layout.dbu)))
    half_space = int(round(SPACE_UM / 2 / layout.dbu))
    block = block.sized(half_space).sized(-half_space)
    top.shapes(layout.layer(111, 0)).insert(block.merged())
    layout.write(path)
