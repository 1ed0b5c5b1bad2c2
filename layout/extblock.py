# Magic writes rppd without EXTBlock (111/0). Copy each rppd cell's PolyRes marker (128/0)
# to EXTBlock, which the kit's decks need to see the resistor.
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(cell.shapes(polyres))
layout.write(path)
