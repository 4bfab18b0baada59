"""Tests of model/sweep.py: closed-loop figures, the smallest margin, the
sweep's table and its collection over the corners."""
import math
import shutil
import sys
from pathlib import Path

import numpy
import pytest

from test_measure_loop import FREQUENCY, loop_gain
from test_measure_table import write

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import sweep  # noqa: E402


def second_order(zeta, natural=5e6, frequency=FREQUENCY):
    s = 2j * numpy.pi * frequency
    omega = 2 * numpy.pi * natural
    return omega**2 / (s**2 + 2 * zeta * omega * s + omega**2)


# Closed-loop figures

@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_peaking_and_bandwidth_of_a_second_order_loop(zeta):
    bandwidth, peak = sweep.closed_loop(FREQUENCY, second_order(zeta))
    expected = 5e6 * math.sqrt(1 - 2 * zeta**2 + math.sqrt(4 * zeta**4 - 4 * zeta**2 + 2))
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert peak == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta**2)), abs=0.02)


def test_no_peaking_when_damped():
    bandwidth, peak = sweep.closed_loop(FREQUENCY, second_order(1.0))
    assert peak == pytest.approx(0, abs=1e-9)
    assert bandwidth == pytest.approx(5e6 * math.sqrt(math.sqrt(2) - 1), rel=0.005)


def test_response_that_never_falls():
    with pytest.raises(bench.Undecided):
        sweep.closed_loop(FREQUENCY, numpy.ones_like(FREQUENCY) + 0j)


# Smallest margin, in either order

def row(pm, cload=100, code=2, state="ok"):
    return {"corner": "tt", "cload_pf": str(cload), "code": str(code), "rc_kohm": "1.97", "ugb_mhz": "3.3",
            "pm_deg": pm, "bw_mhz": "5.6", "peak_db": "0.01", "state": state}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_either_order(order):
    rows = [row("61.5", cload=150), row("44.9", cload=300)]
    rows = [rows[index] for index in order]
    assert sweep.worst(rows)["cload_pf"] == "300"


def test_worst_skips_failed_points():
    rows = [row("", state="failed: no crossing"), row("70.1")]
    assert sweep.worst(rows)["pm_deg"] == "70.1"
    with pytest.raises(fit.DataError):
        sweep.worst([row("", state="failed: no crossing")])


# One point

def write_point_files(folder, pm_poles):
    write(folder / "loop.txt", "frequency", FREQUENCY, loopgain=loop_gain(FREQUENCY, 3e4, pm_poles))
    gain = loop_gain(FREQUENCY, 3e4, pm_poles)
    write(folder / "closed.txt", "frequency", FREQUENCY, closedloop=gain / (1 + gain))


@pytest.mark.parametrize("poles, state", [((100.0, 10e6), "ok"), ((100.0, 2e6), "margin under 45 deg")])
def test_point_states(tmp_path, poles, state):
    write_point_files(tmp_path, poles)
    found = sweep.point("tt", 100, 2, 1974.0, tmp_path / "loop.txt", tmp_path / "closed.txt")
    assert found["state"] == state
    assert found["rc_kohm"] == "1.974"
    ugb = float(found["ugb_mhz"]) * 1e6
    margin = 180 - math.degrees(math.atan(ugb / poles[0]) + math.atan(ugb / poles[1]))
    assert float(found["pm_deg"]) == pytest.approx(margin, abs=0.1)


def test_point_with_a_missing_file(tmp_path):
    write_point_files(tmp_path, (100.0, 10e6))
    (tmp_path / "closed.txt").unlink()
    found = sweep.point("tt", 100, 2, 1974.0, tmp_path / "loop.txt", tmp_path / "closed.txt")
    assert found["state"].startswith("failed: ") and "closed.txt" in found["state"]
    assert found["pm_deg"] == ""


def test_point_that_did_not_run():
    found = sweep.point("tt", 100, 2, 1974.0, failure="model_sweep.sp: exit status 1")
    assert found["state"] == "failed: model_sweep.sp: exit status 1"


# Table files

def test_read_rows_case():
    rows = sweep.read_rows(CASES / "model_sweep.csv")
    assert [row["state"] for row in rows] == ["ok", "margin under 45 deg",
                                              "failed: closed-loop response never falls 3 dB under "
                                              "its low-frequency value"]


@pytest.mark.parametrize("old, new", [("67.6", "67..6"), ("67.6", "nan"), ("67.6", ""),
                                      ("peak_db", "peak"), (",ok", ",ok,extra")])
def test_read_rows_garbled(tmp_path, old, new):
    text = (CASES / "model_sweep.csv").read_text()
    assert old in text
    (tmp_path / "rows.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(fit.DataError):
        sweep.read_rows(tmp_path / "rows.csv")


def test_read_rows_missing_or_empty(tmp_path):
    with pytest.raises(fit.DataError):
        sweep.read_rows(tmp_path / "absent.csv")
    (tmp_path / "empty.csv").write_text(",".join(sweep.COLUMNS) + "\n")
    with pytest.raises(fit.DataError):
        sweep.read_rows(tmp_path / "empty.csv")


# Collection over the corners

def corner_rows(corner, low_pm):
    rows = []
    for code in sweep.CODES:
        for cload in sweep.LOADS_PF:
            pm = 80 - 0.1 * cload - code
            rows.append(dict(row(f"{pm:.4g}", cload, code), corner=corner))
    rows[5]["pm_deg"] = f"{low_pm:.4g}"
    rows[5]["state"] = "margin under 45 deg" if low_pm < 45 else "ok"
    return rows


def write_corners(folder, corners=sweep.CORNERS):
    for index, corner in enumerate(corners):
        path = folder / "spec" / "model_sweep" / corner
        path.mkdir(parents=True)
        sweep.write_rows(path / sweep.FILE, corner_rows(corner, 40.0 + index))


def test_collect(tmp_path, capsys):
    write_corners(tmp_path)
    sweep.collect(tmp_path, tmp_path / "table.md")
    text = (tmp_path / "table.md").read_text()
    assert capsys.readouterr().out == text
    assert len([line for line in text.splitlines() if line.startswith("| tt |")]) == 28
    assert "Smallest margin at slow_cold: 41 deg at 220 pF, code 0" in text
    assert "Points with a margin under 45 deg: 3 of 84" in text
    assert "Points that failed: 0 of 84" in text


def test_collect_a_missing_corner(tmp_path):
    write_corners(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "model_sweep" / "fast_hot")
    with pytest.raises(fit.DataError, match="fast_hot"):
        sweep.collect(tmp_path, tmp_path / "table.md")


def test_collect_a_short_corner(tmp_path):
    write_corners(tmp_path)
    path = tmp_path / "spec" / "model_sweep" / "tt" / sweep.FILE
    sweep.write_rows(path, corner_rows("tt", 50.0)[:-1])
    with pytest.raises(fit.DataError, match="27 rows"):
        sweep.collect(tmp_path, tmp_path / "table.md")


def test_collect_with_failed_points(tmp_path):
    write_corners(tmp_path)
    path = tmp_path / "spec" / "model_sweep" / "tt" / sweep.FILE
    rows = corner_rows("tt", 50.0)
    rows[0].update(ugb_mhz="", pm_deg="", bw_mhz="", peak_db="", state="failed: exit status 1")
    sweep.write_rows(path, rows)
    with pytest.raises(bench.Failed):
        sweep.collect(tmp_path, tmp_path / "table.md")
    assert "Points that failed: 1 of 84" in (tmp_path / "table.md").read_text()
