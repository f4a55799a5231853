# Adds the EXTBlock layer over each rppd body, which Magic leaves out of its GDS.
# klayout -b -r layout/extblock.py -rd gds=build/layout/CELL.gds
import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18


def add_extblock(layout):
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    if not bodies.is_empty():
        top.shapes(layout.layer(*EXTBLOCK)).insert(bodies.sized(int(round(GROWTH_UM / layout.dbu))))
    return bodies.count()


def main(path):
    layout = db.Layout()
    layout.read(path)
    count = add_extblock(layout)
    layout.write(path)
    print(f"{path}: EXTBlock over {count} resistor bodies")


if "gds" in globals():
    main(gds)  # noqa: F821, set by klayout -rd
