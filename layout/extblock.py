# extblock: the EXTBlock layer (111/0) over every rppd resistor of a GDS that Magic wrote
# Magic's IHP technology leaves it out, and without it the kit's DRC and LVS see no resistor.
# Shape as the kit's PCell: the resistor's poly, heads included, grown by pSD's 0.18 um.
# Usage: $PYTHON_EXE layout/extblock.py FILE.gds   (rewrites FILE.gds; fails if it can't read it)
import sys
import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: extblock.py FILE.gds")
layout = db.Layout()
layout.read(sys.argv[1])
poly, polyres, ext = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
    if body.is_empty():
        sys.exit(f"extblock: {cell.name} has no poly")
    cell.shapes(ext).insert(body.sized(round(0.18 / layout.dbu)))
    count += 1
layout.write(sys.argv[1])
print(f"extblock: {count} rppd cells in {sys.argv[1]}")
