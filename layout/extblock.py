# EXTBlock for poly resistors

# Magic writes no EXTBlock (111/0) over an rppd, so the kit's rules see no
# resistor there. Each generated rppd cell gets its poly heads and its body
# (RES, 128/0) grown by 0.18 um, as the kit's own resistor cells draw it.
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
marked = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged()
    if db.Region(cell.shapes(body)).is_empty():
        sys.exit(f"extblock: {cell.name} has no resistor body")
    cell.shapes(block).insert(region.sized(int(round(0.18 / layout.dbu))))
    marked += 1
if marked == 0:
    sys.exit(f"extblock: {path} has no rppd cell")
layout.write(path)
print(f"extblock: marked {marked} resistor cells in {path}")
