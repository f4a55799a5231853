import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("extblock", Path(__file__).parents[1] / "layout" / "extblock.py")
extblock = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extblock)


def layout_with(*bodies_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    layer = layout.layer(*extblock.POLYRES)
    for body in bodies_um:
        top.shapes(layer).insert(db.DBox(*body))
    return layout


def extblock_boxes(layout):
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*extblock.EXTBLOCK))).merged()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


def test_body_grown_by_018_um_on_every_side():
    layout = layout_with((0, 0, 0.5, 27.5))
    assert extblock.add_extblock(layout) == 1
    assert extblock_boxes(layout) == [(-180, -180, 680, 27680)]


def test_each_body_gets_its_own_block():
    layout = layout_with((0, 0, 0.5, 10), (5, 0, 5.5, 4))
    assert extblock.add_extblock(layout) == 2
    assert extblock_boxes(layout) == [(-180, -180, 680, 10180), (4820, -180, 5680, 4180)]


def test_no_resistor_no_block():
    layout = layout_with()
    assert extblock.add_extblock(layout) == 0
    assert extblock_boxes(layout) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        extblock.main(str(tmp_path / "absent.gds"))
