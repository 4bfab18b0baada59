"""Tests of layout/xor.py on small layouts drawn here."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "xor.py"

METAL1, METAL2, VIA1, TEXT2 = (8, 0), (10, 0), (19, 0), (10, 25)


def base():
    """Shapes and labels of a small cell: {layer: [box]} and [(layer, text, x, y)], in um."""
    shapes = {METAL1: [(0, 0, 1, 1), (2, 0, 3, 4)], METAL2: [(0, 0, 3, 0.5)], VIA1: [(0.4, 0.1, 0.6, 0.3)]}
    labels = [(TEXT2, "VDD", 1.5, 0.25)]
    return shapes, labels


def write(path, shapes, labels, dbu=0.001, child=False, top="buffer"):
    """A GDS of the shapes and labels; with child, drawn in a subcell placed at the origin."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    draw = layout.create_cell("block") if child else cell
    for layer, boxes in shapes.items():
        for box in boxes:
            draw.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        draw.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    if child:
        cell.insert(db.CellInstArray(draw.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def run(*args):
    """(exit status, {name: value}, stderr) of the script."""
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a figure line: {line!r}"
        figures[name] = value
    return done.returncode, figures, done.stderr


def pair(tmp_path, shapes, labels):
    """The base cell and a changed one, in both orders."""
    a = write(tmp_path / "a.gds", *base())
    b = write(tmp_path / "b.gds", shapes, labels)
    return [run(a, b), run(b, a)]


# SAME GEOMETRY
def test_identical_layouts_pass(tmp_path):
    a = write(tmp_path / "a.gds", *base())
    b = write(tmp_path / "b.gds", *base())
    code, fig, _ = run(a, b)
    assert code == 0
    assert fig["layers"] == "4"
    assert fig["result"] == "pass: no difference"


def test_hierarchy_and_database_unit_are_flattened(tmp_path):
    a = write(tmp_path / "a.gds", *base())
    b = write(tmp_path / "b.gds", *base(), dbu=0.0005, child=True)
    code, fig, _ = run(a, b)
    assert code == 0, fig
    assert fig["result"] == "pass: no difference"


# SHAPES
def test_shape_moved_by_5_nm_fails(tmp_path):
    shapes, labels = base()
    shapes[METAL1][0] = (0.005, 0, 1.005, 1)
    for code, fig, _ in pair(tmp_path, shapes, labels):
        assert code == 1
        # two slivers of 5 nm x 1 um
        assert fig["8/0.xor_um2"].startswith("0.010000 in 2 polygons")
        assert "10/0.xor_um2" not in fig
        assert fig["result"] == "fail: 1 layers differ"


def test_shape_on_an_extra_layer_fails(tmp_path):
    shapes, labels = base()
    shapes[(30, 0)] = [(0, 0, 2, 0.5)]
    for code, fig, _ in pair(tmp_path, shapes, labels):
        assert code == 1
        assert fig["layers"] == "5"
        assert fig["30/0.xor_um2"].startswith("1.000000 in 1 polygons")


def test_missing_shape_fails_in_both_orders(tmp_path):
    shapes, labels = base()
    shapes[VIA1] = []
    for code, fig, _ in pair(tmp_path, shapes, labels):
        assert code == 1
        assert fig["19/0.xor_um2"].startswith("0.040000 in 1 polygons")
        assert fig["result"] == "fail: 1 layers differ"


def test_overlapping_copies_are_the_same_area(tmp_path):
    shapes, labels = base()
    shapes[METAL1] = [(0, 0, 0.6, 1), (0.4, 0, 1, 1), (2, 0, 3, 4)]
    code, fig, _ = pair(tmp_path, shapes, labels)[0]
    assert code == 0
    assert fig["result"] == "pass: no difference"


# LABELS
@pytest.mark.parametrize("label", [(TEXT2, "VDD", 1.505, 0.25), (TEXT2, "VSS", 1.5, 0.25)])
def test_moved_or_renamed_label_fails(tmp_path, label):
    shapes, _ = base()
    for code, fig, _ in pair(tmp_path, shapes, [label]):
        assert code == 1
        assert fig["10/25.labels"].startswith("2 differ")
        assert fig["result"] == "fail: 1 layers differ"


def test_label_on_another_layer_fails(tmp_path):
    shapes, _ = base()
    for code, fig, _ in pair(tmp_path, shapes, [((8, 25), "VDD", 1.5, 0.25)]):
        assert code == 1
        assert fig["10/25.labels"] == fig["8/25.labels"] == "1 differ, first VDD at (1.500, 0.250)"
        assert fig["result"] == "fail: 2 layers differ"


def test_missing_label_fails_in_both_orders(tmp_path):
    shapes, _ = base()
    for code, fig, _ in pair(tmp_path, shapes, []):
        assert code == 1
        assert fig["10/25.labels"] == "1 differ, first VDD at (1.500, 0.250)"


# CANNOT RUN
def test_missing_file_fails(tmp_path):
    a = write(tmp_path / "a.gds", *base())
    for args in [(a, tmp_path / "none.gds"), (tmp_path / "none.gds", a)]:
        code, _, err = run(*args)
        assert code == 2
        assert "cannot read" in err


def test_garbled_file_fails(tmp_path):
    a = write(tmp_path / "a.gds", *base())
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(a.read_bytes()[:100])
    code, _, err = run(a, garbled)
    assert code == 2
    assert "cannot read" in err


def test_missing_or_ambiguous_top_cell_fails(tmp_path):
    a = write(tmp_path / "a.gds", *base())
    code, _, err = run(a, a, "nothing")
    assert code == 2
    assert "no cell nothing" in err
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "two.gds"))
    code, _, err = run(a, tmp_path / "two.gds")
    assert code == 2
    assert "2 top cells" in err
