# ----------------------------------------------------------------------------
# extblock.py  --  add EXTBlock over poly resistors in Magic's GDS
# ----------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and the kit's extraction then
# finds no resistor.  The block is the SalBlock of each resistor grown by
# 0.18 um, as the kit's own PCell draws it.

import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
top = layout.top_cell()

region = db.Region(top.begin_shapes_rec(salblock))
grow = int(round(0.18 / layout.dbu))
region = region.sized(grow).merged()
top.shapes(extblock).insert(region)
layout.write(path)
print(f"extblock: {region.count()} shapes over poly resistors")
