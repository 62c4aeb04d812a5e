import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import gds_markers  # noqa: E402


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def extblock(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    return db.Region(cell.shapes(layout.layer(*gds_markers.EXTBLOCK))).merged()


def test_rppd_gets_extblock_over_body_and_heads(tmp_path):
    body = (gds_markers.POLYRES, (-500, -5000, 500, 5000))
    head_low = (gds_markers.GATPOLY, (-500, -5430, 500, -5000))
    head_high = (gds_markers.GATPOLY, (-500, 5000, 500, 5430))
    guard = ((14, 0), (-1240, -6170, 1240, 6170))
    write(tmp_path / "in.gds", {"rppd_ABC": [body, head_low, head_high, guard], "nmos_X": [head_low]})
    assert gds_markers.mark(tmp_path / "in.gds", tmp_path / "out.gds") == 1
    marked = extblock(tmp_path / "out.gds", "rppd_ABC")
    assert marked.bbox() == db.Box(-680, -5610, 680, 5610)
    assert extblock(tmp_path / "out.gds", "nmos_X").is_empty()


def test_rhigh_and_bodiless_rppd_are_refused(tmp_path):
    head = (gds_markers.GATPOLY, (-500, 5000, 500, 5430))
    write(tmp_path / "rhigh.gds", {"rhigh_ABC": [head]})
    with pytest.raises(SystemExit, match="rhigh"):
        gds_markers.mark(tmp_path / "rhigh.gds", tmp_path / "out.gds")
    write(tmp_path / "bare.gds", {"rppd_ABC": [head]})
    with pytest.raises(SystemExit, match="no PolyRes"):
        gds_markers.mark(tmp_path / "bare.gds", tmp_path / "out.gds")


def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        gds_markers.mark(tmp_path / "absent.gds", tmp_path / "out.gds")
