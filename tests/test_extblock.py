"""Tests of layout/extblock.py on small resistor cells drawn here, as Magic writes them."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extblock.py"

GATPOLY, POLYRES, PSD, NSD, EXTBLOCK, METAL1 = (5, 0), (128, 0), (14, 0), (7, 0), (111, 0), (8, 0)


def resistor(layout, name, x, length=10.0, width=0.5):
    """A cell as Magic's generator writes it: body, two GatPoly heads, pSD 0.18 around the poly."""
    cell = layout.create_cell(name)
    top = length / 2
    shapes = {POLYRES: [(x, -top, x + width, top)],
              GATPOLY: [(x, top, x + width, top + 0.43), (x, -top - 0.43, x + width, -top)],
              PSD: [(x - 0.18, -top - 0.61, x + width + 0.18, top + 0.61)]}
    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return cell


def write(path, cells):
    """A GDS with one top cell holding the named resistor cells ({name: x}) and a wire."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("buffer")
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 5, 1))
    for name, x in cells.items():
        top.insert(db.CellInstArray(resistor(layout, name, x).cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def region(path, cellname, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cellname)
    return db.Region(cell.shapes(layout.layer(*layer))), layout.dbu


def boxes(reg, dbu):
    return sorted(tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
                  for b in (p.bbox() for p in reg.each()))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_rhigh_gets_extblock_and_nsd_over_the_whole_resistor(tmp_path):
    gds = write(tmp_path / "a.gds", {"rhigh_ABC": 0.0})
    done = run(gds, tmp_path / "b.gds")
    assert done.returncode == 0, done.stderr
    ext, dbu = region(tmp_path / "b.gds", "rhigh_ABC", EXTBLOCK)
    nsd, _ = region(tmp_path / "b.gds", "rhigh_ABC", NSD)
    psd, _ = region(tmp_path / "b.gds", "rhigh_ABC", PSD)
    # poly 0 .. 0.5 x -5.43 .. 5.43, grown by 0.18
    assert boxes(ext, dbu) == [(-0.18, -5.61, 0.68, 5.61)]
    assert (nsd ^ psd).is_empty()


def test_rppd_gets_extblock_only(tmp_path):
    gds = write(tmp_path / "a.gds", {"rppd_XYZ": 2.0})
    assert run(gds, tmp_path / "b.gds").returncode == 0
    ext, dbu = region(tmp_path / "b.gds", "rppd_XYZ", EXTBLOCK)
    nsd, _ = region(tmp_path / "b.gds", "rppd_XYZ", NSD)
    assert boxes(ext, dbu) == [(1.82, -5.61, 2.68, 5.61)]
    assert nsd.is_empty()


def test_both_kinds_in_one_file_in_place(tmp_path):
    gds = write(tmp_path / "a.gds", {"rppd_XYZ": 0.0, "rhigh_ABC": 3.0})
    done = run(gds)
    assert done.returncode == 0, done.stderr
    assert "EXTBlock: 2 shapes added, nSD: 1" in done.stdout
    assert region(gds, "rppd_XYZ", NSD)[0].is_empty()
    assert not region(gds, "rhigh_ABC", NSD)[0].is_empty()


def test_no_resistor_fails(tmp_path):
    done = run(write(tmp_path / "a.gds", {}))
    assert done.returncode != 0
    assert "no poly resistor body" in done.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "missing.gds").returncode != 0


def test_rhigh_without_psd_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("buffer")
    cell = layout.create_cell("rhigh_ABC")
    cell.shapes(layout.layer(*POLYRES)).insert(db.DBox(0, -5, 0.5, 5))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "a.gds"))
    done = run(tmp_path / "a.gds")
    assert done.returncode != 0
    assert "no pSD" in done.stderr
