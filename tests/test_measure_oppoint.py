import pytest

from test_measure_loop import FREQUENCY, loop_gain
from test_measure_table import figures, replace_in, run, write, write_op

import oppoint  # noqa: E402

DESIGN_UA = 1.7


def oppoint_run(folder, core_ua, offset_mv, script="oppoint.py", **options):
    write_op(folder / "op.txt", core_ua, offset_mv)
    return run(script, folder, "--core-ua", str(DESIGN_UA), **options)


# Sane operating points

@pytest.mark.parametrize("core_ua, offset_mv", [
    (1.7, 0.15),
    (1.7, -3.2),
    (1.7 * 1.49, 19.9),
    (1.7 / 1.49, -19.9),
])
def test_good_operating_point(tmp_path, core_ua, offset_mv):
    result = oppoint_run(tmp_path, core_ua, offset_mv)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert set(values) == {"core_ua", "offset_mv"}
    assert values["core_ua"] == pytest.approx(core_ua, rel=1e-5)
    assert values["offset_mv"] == pytest.approx(offset_mv, rel=1e-5)
    assert result.stderr == ""


def test_command_line(tmp_path):
    result = oppoint_run(tmp_path, 1.8, -0.4, separate=True)
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"core_ua": 1.8, "offset_mv": -0.4}


# Operating points that fail the run

@pytest.mark.parametrize("core_ua, offset_mv, reason", [
    (0.01, 0.1, "core current"),
    (1.7 / 2, 0.1, "core current"),
    (1.7 / 1.51, 0.1, "core current"),
    (1.7 * 1.51, 0.1, "core current"),
    (1.7 * 2, 0.1, "core current"),
    (-1.7, 0.1, "core current"),
    (1.7, 50.0, "offset"),
    (1.7, -50.0, "offset"),
    (1.7, 20.1, "offset"),
    (1.7, -20.1, "offset"),
])
def test_bad_operating_point(tmp_path, core_ua, offset_mv, reason):
    result = oppoint_run(tmp_path, core_ua, offset_mv)
    assert result.returncode != 0
    values = figures(result)
    assert values["core_ua"] == pytest.approx(core_ua, rel=1e-5)
    assert values["offset_mv"] == pytest.approx(offset_mv, rel=1e-5)
    assert reason in result.stderr


# One check for both benches

@pytest.mark.parametrize("core_ua, offset_mv", [
    (1.7, 0.1), (0.01, 0.1), (1.7 / 2, 0.1), (1.7 * 2, 0.1), (1.7, 50.0), (1.7, -50.0),
])
def test_same_verdict_as_the_loop_bench(tmp_path, core_ua, offset_mv):
    write(tmp_path / "loop_ac.txt", "frequency", FREQUENCY, loopgain=loop_gain(FREQUENCY, 1e4, (100.0, 5e5)))
    psrr = oppoint_run(tmp_path, core_ua, offset_mv)
    loop = oppoint_run(tmp_path, core_ua, offset_mv, script="loop.py")
    assert (psrr.returncode == 0) == (loop.returncode == 0)
    assert psrr.stderr.split(": ", 1)[1:] == loop.stderr.split(": ", 1)[1:]


def test_window_edges():
    assert oppoint.biased(1.7 * 1.5 * (1 - 1e-12), 1.7)
    assert oppoint.biased(1.7 / 1.5 * (1 + 1e-12), 1.7)
    assert not oppoint.biased(1.7 * 1.5 * (1 + 1e-9), 1.7)
    assert not oppoint.biased(1.7 / 1.5 * (1 - 1e-9), 1.7)
    oppoint.check(1.7, oppoint.OFFSET_LIMIT_MV, 1.7)
    oppoint.check(1.7, -oppoint.OFFSET_LIMIT_MV, 1.7)


# Broken files

@pytest.mark.parametrize("old, new", [
    ("core_ua", "core"),
    ("offset_mv", "offset"),
    ("1.7000000000000000e+00", "1.7.0"),
    ("1.7000000000000000e+00", "nan"),
    ("1.7000000000000000e+00", ""),
])
def test_garbled_file(tmp_path, old, new):
    write_op(tmp_path / "op.txt", 1.7, 0.1)
    replace_in(tmp_path / "op.txt", old, new)
    result = run("oppoint.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert "op.txt" in result.stderr
    assert "=" not in result.stdout


def test_two_rows(tmp_path):
    (tmp_path / "op.txt").write_text("v(out) core_ua offset_mv\n0.3 1.7 0.1\n0.3 1.7 0.1\n")
    result = run("oppoint.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_file(tmp_path):
    write_op(tmp_path / "loop.txt", 1.7, 0.1)
    result = run("oppoint.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert "op.txt" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("arguments", [(), ("--core-ua", "0"), ("--core-ua", "-1.7")])
def test_design_current_needed(tmp_path, arguments):
    write_op(tmp_path / "op.txt", 1.7, 0.1)
    assert run("oppoint.py", tmp_path, *arguments).returncode != 0
