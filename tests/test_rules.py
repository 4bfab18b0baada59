"""Tests of layout/rules.py on small layouts drawn here, just inside and just outside each limit."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}
TOL = 0.0015  # um: one database unit and the disc's share of it


class Cell:
    """A flat test cell; coordinates in um."""

    def __init__(self, base=True):
        self.shapes = []
        if base:
            # a tie with an N+ area 2 um from it and a narrow Metal1 wire, far from the cases
            self.tie(-100, -100, -99, -99)
            self.nplus(-98, -100, -97, -99)
            self.add(METAL[1], -100, -90, -99.8, -89)

    def add(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, (x1, y1, x2, y2)))
        return self

    def nplus(self, x1, y1, x2, y2):
        return self.add(ACTIV, x1, y1, x2, y2)

    def pplus(self, x1, y1, x2, y2):
        return self.add(ACTIV, x1, y1, x2, y2).add(PSD, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        return self.pplus(x1, y1, x2, y2).add(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    def write(self, path, top="top"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(top)
        for layer, box in self.shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        layout.write(str(path))
        return path


def run(path, *args):
    """(exit status, {name: value}, stderr) of the script on one file."""
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *args], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a figure line: {line!r}"
        figures[name] = value
    return done.returncode, figures, done.stderr


def check(tmp_path, cell):
    return run(cell.write(tmp_path / "case.gds"))


# LU.b
@pytest.mark.parametrize("far, status", [(19.9, 0), (20.1, 1)])
def test_tie_distance_along_an_axis(tmp_path, far, status):
    # tie 0..1, N+ from 3 um to 1 + far: its far end is `far` from the tie's edge
    code, fig, _ = check(tmp_path, Cell().tie(0, 0, 1, 1).nplus(3, 0, 1 + far, 1))
    assert code == status
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(far, abs=TOL)
    assert fig["LU.b.violations"] == str(status)
    assert fig["result"] == ("pass" if status == 0 else "fail: LU.b 1")


@pytest.mark.parametrize("dy, status", [(15.9, 0), (16.1, 1)])
def test_tie_distance_is_euclidean(tmp_path, dy, status):
    # the N+ corner is 12 um right and dy up from the tie's corner: 19.92 or 20.08 um,
    # where a square measure reads 16 and a Manhattan one 28
    cell = Cell().tie(0, 0, 1, 1).nplus(1 + 11, 1 + dy - 1, 1 + 12, 1 + dy)
    code, fig, _ = check(tmp_path, cell)
    assert code == status
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx((12**2 + dy**2) ** 0.5, abs=TOL)
    assert fig["LU.b.violations"] == str(status)


@pytest.mark.parametrize("left, right", [(15, 12), (12, 15)])
def test_largest_distance_is_picked_in_either_order(tmp_path, left, right):
    cell = Cell().tie(0, 0, 1, 1).nplus(-left, 0, -1, 1).nplus(2, 0, 1 + right, 1)
    code, fig, _ = check(tmp_path, cell)
    assert code == 0
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(15, abs=TOL)
    # where: the end of the farther area, x = -15 on the left or 16 on the right
    where = fig["LU.b.max_distance_at_um"].strip("()").replace(";", ",")
    x1, _, x2, _ = (float(word) for word in where.split(","))
    assert (x1 + x2) / 2 == pytest.approx(-15 if left == 15 else 16, abs=0.01)
    assert fig["LU.b.nplus_areas"] == "3" and fig["LU.b.ties"] == "2"


@pytest.mark.parametrize("left, right", [(25, 21), (21, 25)])
def test_each_far_area_is_one_violation(tmp_path, left, right):
    cell = Cell().tie(0, 0, 1, 1).nplus(-left, 0, -1, 1).nplus(2, 0, 1 + right, 1)
    code, fig, _ = check(tmp_path, cell)
    assert code == 1
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(25, abs=TOL)
    assert fig["LU.b.violations"] == "2"
    assert "LU.b.violation.2" in fig and "LU.b.violation.3" not in fig


def test_ring_tie_reaches_inwards(tmp_path):
    # a 1 um tie ring 0..30 around an N+ bar 5..25 x 14..16: the bar's centre is
    # 14 um from each inner edge of the ring
    cell = Cell()
    for box in ((0, 0, 30, 1), (0, 29, 30, 30), (0, 1, 1, 29), (29, 1, 30, 29)):
        cell.pplus(*box)
    cell.add(CONT, 0.42, 0.42, 0.58, 0.58).nplus(5, 14, 25, 16)
    code, fig, _ = check(tmp_path, cell)
    assert code == 0
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(14, abs=TOL)


@pytest.mark.parametrize("decoy", ["in_well", "no_contact"])
def test_pplus_that_is_no_tie_does_not_count(tmp_path, decoy):
    # a P+ area 5 um from the N+ is in an n-well or has no contact; the real tie is 25 um away
    cell = Cell().tie(-25, 0, -24, 1).nplus(0, 0, 1, 1)
    if decoy == "in_well":
        cell.tie(6, 0, 7, 1).add(NWELL, 5, -1, 8, 2)
    else:
        cell.pplus(6, 0, 7, 1)
    code, fig, _ = check(tmp_path, cell)
    assert code == 1
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(25, abs=TOL)


def test_nplus_inside_a_well_is_not_measured(tmp_path):
    cell = Cell().nplus(50, 0, 51, 1).add(NWELL, 49, -1, 52, 2)
    code, fig, _ = check(tmp_path, cell)
    assert code == 0
    assert fig["LU.b.nplus_areas"] == "1"
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(2, abs=TOL)


def test_no_tie_at_all_fails(tmp_path):
    cell = Cell(base=False).nplus(0, 0, 1, 1).tie(5, 0, 6, 1).add(NWELL, 4, -1, 7, 2)
    cell.add(METAL[1], 0, 5, 0.2, 6)
    code, fig, _ = check(tmp_path, cell)
    assert code == 1
    assert fig["LU.b.max_distance_um"] == "no substrate tie"
    assert fig["LU.b.violations"] == "1"


# WIDE-LINE SPACING
def pair(cell, layer, width, gap, run, other=0.2, x=0, y=0):
    """A line of the width and a neighbour `other` wide above it, over `run`."""
    cell.add(layer, x, y, x + run, y + width)
    return cell.add(layer, x, y + width + gap, x + run, y + width + gap + other)


@pytest.mark.parametrize("width, gap, violations", [
    (0.31, 0.225, 0), (0.31, 0.215, 1), (0.29, 0.215, 0)])
def test_metal1_space_beside_a_wide_line(tmp_path, width, gap, violations):
    code, fig, _ = check(tmp_path, pair(Cell(), METAL[1], width, gap, 1.1))
    assert code == violations
    assert fig["M1.e.violations"] == str(violations)
    if width > 0.3:
        assert float(fig["M1.e.min_space_um"]) == pytest.approx(gap, abs=TOL)
        assert fig["M1.e.wide_lines"] == "1"
    else:
        assert fig["M1.e.min_space_um"] == "no Metal1 line wider than 0.3 um"


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_run_must_pass_one_micron(tmp_path, run, violations):
    code, fig, _ = check(tmp_path, pair(Cell(), METAL[1], 0.31, 0.215, run))
    assert code == violations
    assert fig["M1.e.violations"] == str(violations)
    if violations == 0:
        assert fig["M1.e.min_space_um"] == "none below 0.440 um beside a wide line"


@pytest.mark.parametrize("width, gap, run, violations", [
    (0.300, 0.215, 1.1, 0), (0.301, 0.215, 1.1, 1),     # wider than 0.3 um
    (0.31, 0.215, 1.000, 0), (0.31, 0.215, 1.001, 1),   # a run above 1 um
    (0.31, 0.220, 1.1, 0), (0.31, 0.219, 1.1, 1)])      # a space of at least 0.22 um
def test_metal1_limits_to_one_database_unit(tmp_path, width, gap, run, violations):
    code, fig, _ = check(tmp_path, pair(Cell(), METAL[1], width, gap, run))
    assert code == violations
    assert fig["M1.e.violations"] == str(violations)


@pytest.mark.parametrize("far, status", [(20.0, 0), (20.002, 1)])
def test_tie_distance_at_the_limit(tmp_path, far, status):
    code, fig, _ = check(tmp_path, Cell().tie(0, 0, 1, 1).nplus(3, 0, 1 + far, 1))
    assert code == status
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(far, abs=0.0005)


def test_only_the_wide_part_of_a_line_counts(tmp_path):
    # 0.31 um wide for 0.5 um, then 0.2 um wide for 2 um; flat side 0.215 um from a neighbour
    cell = Cell().add(METAL[1], 0, 0, 0.5, 0.31).add(METAL[1], 0.5, 0.11, 2.5, 0.31)
    cell.add(METAL[1], 0, 0.525, 2.5, 0.725)
    code, fig, _ = check(tmp_path, cell)
    assert code == 0
    assert fig["M1.e.violations"] == "0"


def test_notch_of_one_shape_counts(tmp_path):
    # a U: a 0.31 um bottom bar with two arms, the right arm folded back over the bar
    cell = Cell().add(METAL[1], 0, 0, 1.5, 0.31).add(METAL[1], 1.3, 0.31, 1.5, 0.725)
    cell.add(METAL[1], 0, 0.525, 1.5, 0.725)
    code, fig, _ = check(tmp_path, cell)
    assert code == 1
    assert float(fig["M1.e.min_space_um"]) == pytest.approx(0.215, abs=TOL)


@pytest.mark.parametrize("below, above", [(0.25, 0.23), (0.23, 0.25)])
def test_smallest_space_is_picked_in_either_order(tmp_path, below, above):
    cell = Cell().add(METAL[1], 0, 0, 2, 0.31)
    cell.add(METAL[1], 0, -below - 0.2, 2, -below).add(METAL[1], 0, 0.31 + above, 2, 0.51 + above)
    code, fig, _ = check(tmp_path, cell)
    assert code == 0
    assert float(fig["M1.e.min_space_um"]) == pytest.approx(0.23, abs=TOL)
    y = -0.23 if below == 0.23 else 0.31
    assert f", {y:.3f}; " in fig["M1.e.min_space_at_um"]


@pytest.mark.parametrize("n", [2, 3, 4, 5])
@pytest.mark.parametrize("width, gap, violations", [
    (0.40, 0.245, 0), (0.40, 0.235, 1), (0.38, 0.235, 0)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, n, width, gap, violations):
    code, fig, _ = check(tmp_path, pair(Cell(), METAL[n], width, gap, 1.1))
    assert code == violations
    assert fig[f"M{n}.e.violations"] == str(violations)
    assert fig["result"] == ("pass" if violations == 0 else f"fail: M{n}.e 1")
    if width > 0.39:
        assert float(fig[f"M{n}.e.min_space_um"]) == pytest.approx(gap, abs=TOL)


@pytest.mark.parametrize("layer, rule", [(1, "M1.f"), (3, "M3.f")])
@pytest.mark.parametrize("size, gap, violations", [
    (10.1, 0.61, 0), (10.1, 0.59, 1), (9.9, 0.59, 0)])
def test_space_beside_a_ten_micron_line(tmp_path, layer, rule, size, gap, violations):
    # a square of `size` with a 0.3 um neighbour over the same run
    code, fig, _ = check(tmp_path, pair(Cell(), METAL[layer], size, gap, size, other=0.3))
    assert code == violations
    assert fig[f"{rule}.violations"] == str(violations)
    assert fig[rule.replace(".f", ".e") + ".violations"] == "0"
    if size > 10:
        assert float(fig[f"{rule}.min_space_um"]) == pytest.approx(gap, abs=TOL)
    else:
        assert fig[f"{rule}.min_space_um"] == f"no Metal{layer} line wider than 10 um"


@pytest.mark.parametrize("width, run, gap, violations", [
    (5.1, 50.1, 5.1, 0), (5.1, 50.1, 4.9, 1), (4.9, 50.1, 4.9, 0), (5.1, 49.9, 4.9, 0)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, width, run, gap, violations):
    code, fig, _ = check(tmp_path, pair(Cell(), METAL["TM2"], width, gap, run, other=2))
    assert code == violations
    assert fig["TM2.bR.violations"] == str(violations)
    if width > 5 and run > 50:
        assert float(fig["TM2.bR.min_space_um"]) == pytest.approx(gap, abs=TOL)


def test_layers_without_wide_lines_or_shapes_are_plain_figures(tmp_path):
    code, fig, _ = check(tmp_path, Cell().add(METAL[2], 0, 0, 5, 0.2))
    assert code == 0
    assert fig["M1.e.min_space_um"] == "no Metal1 line wider than 0.3 um"
    assert fig["M2.e.min_space_um"] == "no Metal2 line wider than 0.39 um"
    assert fig["M3.e.min_space_um"] == "no Metal3 shapes"
    assert fig["TM2.bR.min_space_um"] == "no TopMetal2 shapes"
    assert fig["violations"] == "0" and fig["result"] == "pass"


def test_violations_of_both_rules_are_counted(tmp_path):
    cell = pair(Cell().tie(0, 0, 1, 1).nplus(2, 0, 22, 1), METAL[2], 0.4, 0.2, 2, y=10)
    code, fig, _ = check(tmp_path, cell)
    assert code == 1
    assert fig["violations"] == "2"
    assert fig["result"] == "fail: LU.b 1, M2.e 1"


# INPUTS THAT CANNOT BE MEASURED
def test_the_shapes_of_subcells_are_measured(tmp_path):
    layout = db.Layout()
    top, sub = layout.create_cell("top"), layout.create_cell("sub")
    sub.shapes(layout.layer(*ACTIV)).insert(db.DBox(2, 0, 22, 1))
    for layer, box in Cell().tie(0, 0, 1, 1).shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(0, 0)))
    layout.write(str(tmp_path / "tree.gds"))
    code, fig, _ = run(tmp_path / "tree.gds", "top")
    assert code == 1
    assert float(fig["LU.b.max_distance_um"]) == pytest.approx(21, abs=TOL)
    code, _, error = run(tmp_path / "tree.gds")
    assert code == 1 and "name one" not in error  # one top cell: found without a name


@pytest.mark.parametrize("drop, message", [
    (ACTIV, "no Activ"), (METAL[1], "no Metal1"), (PSD, "no pSD"), (CONT, "no Cont")])
def test_missing_layer_fails(tmp_path, drop, message):
    cell = Cell().tie(0, 0, 1, 1).nplus(2, 0, 3, 1)
    cell.shapes = [(layer, box) for layer, box in cell.shapes if layer != drop]
    code, fig, error = check(tmp_path, cell)
    assert code == 2
    assert message in error
    assert "result" not in fig


@pytest.mark.parametrize("layer", [(7, 21), (46, 21)])
def test_layer_that_changes_the_substrate_fails(tmp_path, layer):
    code, _, error = check(tmp_path, Cell().add(layer, 0, 0, 1, 1))
    assert code == 2
    assert "does not derive" in error


def test_unreadable_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    code, fig, error = run(garbled)
    assert code == 2 and "cannot read" in error and not fig
    code, fig, error = run(tmp_path / "none.gds")
    assert code == 2 and "cannot read" in error and not fig


def test_missing_top_cell_fails(tmp_path):
    path = Cell().write(tmp_path / "case.gds")
    code, fig, error = run(path, "buffer")
    assert code == 2 and "no cell buffer" in error and not fig
    assert run(path, "top")[0] == 0


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("a", "b"):
        cell = layout.create_cell(name)
        for layer, box in Cell().shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "two.gds"))
    code, _, error = run(tmp_path / "two.gds")
    assert code == 2 and "name one" in error
    assert run(tmp_path / "two.gds", "b")[0] == 0


def test_wrong_arguments_fail(tmp_path):
    assert run(Cell().write(tmp_path / "case.gds"), "top", "extra")[0] == 2
