"""EXTBlock for Magic's resistors."""

import sys

import klayout.db as db

# Magic's IHP set-up writes rppd without EXTBlock (111/0), which the kit's decks need to see a resistor
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
block = layout.layer(111, 0)
top = layout.top_cell()

# cover each resistor's pSD box in the top cell
covered = db.Region()
for instance in db.RecursiveInstanceIterator(layout, top):
    cell = instance.inst_cell()
    if cell.name.startswith("rppd_"):
        box = db.Region(cell.shapes(psd)).bbox()
        if box.empty():
            sys.exit(f"extblock: no pSD in {cell.name}")
        covered.insert(box.transformed(instance.trans() * instance.inst_trans()))
if covered.is_empty():
    sys.exit(f"extblock: no rppd in {path}")

# merge neighbours closer than the EXTBlock spacing
closing = int(round(0.16 / layout.dbu))
top.shapes(block).insert(covered.sized(closing).merged().sized(-closing))
layout.write(path)
print(f"extblock: EXTBlock over {covered.count()} resistors of {path}")
