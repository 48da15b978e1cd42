"""Add the EXTBlock marker that Magic leaves out of rppd resistors."""

import sys

import klayout.db as db

# Rppd.d asks EXTBlock to enclose each resistor's GatPoly by 0.18 um
ENCLOSURE_UM = 0.18

gds = sys.argv[1]
layout = db.Layout()
layout.read(gds)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(ENCLOSURE_UM / layout.dbu))

count = 0
for cell in layout.each_cell():
    marker = db.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    poly = (db.Region(cell.shapes(gatpoly)) + marker).merged()
    cell.shapes(extblock).insert(poly.interacting(marker).sized(grow))
    count += 1

# Close the gaps between neighbouring units, which are narrower than the
# 0.31 um that EXTB.b allows, as the kit's own GDS rules merge them
top = layout.top_cell()
flat = db.Region(top.begin_shapes_rec(extblock))
bridge = int(round(0.16 / layout.dbu))
closed = flat.sized(bridge).sized(-bridge)
top.shapes(extblock).insert(closed - flat)

layout.write(gds)
print(f"extblock: marked the resistors of {count} cells in {gds}")
