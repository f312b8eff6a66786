"""Adds to an rhigh cell's GDS the nSD (7/0) and EXTBlock (111/0) that Magic's output leaves out.

Both are drawn equal to the cell's pSD, as the kit's rhigh cell has them.
"""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
marks = [layout.layer(7, 0), layout.layer(111, 0)]
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        region = db.Region(cell.shapes(psd))
        for mark in marks:
            cell.shapes(mark).insert(region)
layout.write(path)
