# Adds the EXTBlock layer over each rppd body, which Magic leaves out of its GDS.
# klayout -b -r layout/extblock.py -rd gds=build/layout/CELL.gds
import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
if not bodies.is_empty():
    grown = bodies.sized(int(round(GROWTH_UM / layout.dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(grown)
layout.write(gds)
print(f"{gds}: EXTBlock over {bodies.count()} resistor bodies")
