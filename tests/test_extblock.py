# ============================================================================
# test_extblock.py   EXTBlock added to Magic's rppd cells
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import extblock  # noqa: E402


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(10.0, 5.0))))
    layout.write(str(path))


def extblock_boxes(path, name):
    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(111, 0)
    return [shape.dbox for shape in layout.cell(name).shapes(layer).each()]


def test_known_enclosure(tmp_path):
    gds = tmp_path / "core.gds"
    write(gds, {"rppd_ABC": [((5, 0), (-0.25, 30.0, 0.25, 30.43)),
                             ((128, 0), (-0.25, -30.0, 0.25, 30.0))],
                "nmos": [((5, 0), (0.0, 0.0, 0.13, 1.0))]})
    assert extblock.add_extblock(str(gds)) == 1
    assert extblock_boxes(gds, "rppd_ABC") == [db.DBox(-0.43, -30.18, 0.43, 30.61)]
    assert extblock_boxes(gds, "nmos") == []


def test_run_twice_keeps_one_box(tmp_path):
    gds = tmp_path / "core.gds"
    write(gds, {"rppd_A": [((128, 0), (0.0, 0.0, 0.5, 60.0))]})
    extblock.add_extblock(str(gds))
    extblock.add_extblock(str(gds))
    assert extblock_boxes(gds, "rppd_A") == [db.DBox(-0.18, -0.18, 0.68, 60.18)]


def test_layout_without_resistor_fails(tmp_path):
    gds = tmp_path / "core.gds"
    write(gds, {"nmos": [((5, 0), (0.0, 0.0, 0.13, 1.0))]})
    with pytest.raises(ValueError):
        extblock.add_extblock(str(gds))


def test_resistor_cell_without_poly_fails(tmp_path):
    gds = tmp_path / "core.gds"
    write(gds, {"rppd_B": [((8, 0), (0.0, 0.0, 1.0, 1.0))]})
    with pytest.raises(ValueError):
        extblock.add_extblock(str(gds))


def test_missing_or_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    assert extblock.main(["extblock.py", str(tmp_path / "absent.gds")]) != 0
    assert extblock.main(["extblock.py", str(garbled)]) != 0
