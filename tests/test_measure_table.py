import contextlib
import io
import os
import runpy
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import table  # noqa: E402


def write(path, scale_name, scale, **columns):
    names = [scale_name]
    data = [numpy.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = numpy.asarray(values)
        if numpy.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    rows = numpy.column_stack(data)
    header = " " + " ".join(f"{name:<24}" for name in names)
    numpy.savetxt(path, rows, fmt="% .16e", header=header, comments="")


def write_op(path, core_ua, offset_mv):
    write(path, "v(out)", [0.3], core_ua=[core_ua], offset_mv=[offset_mv])


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = stderr


def run(script, folder, *arguments, environment=True, separate=False):
    variables = dict(os.environ)
    variables.pop("SIGNOFF_DIR", None)
    if environment:
        variables["SIGNOFF_DIR"] = str(folder)
    if separate:
        done = subprocess.run([sys.executable, f"measure/{script}", *arguments], cwd=ROOT,
                              env=variables, capture_output=True, text=True, timeout=60)
        return Result(done.returncode, done.stdout, done.stderr)

    # In-process run, as the signoff step would start it but faster
    saved = dict(os.environ), list(sys.argv)
    stdout, stderr = io.StringIO(), io.StringIO()
    returncode = 0
    try:
        os.environ.clear()
        os.environ.update(variables)
        sys.argv = [f"measure/{script}", *arguments]
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            runpy.run_path(str(ROOT / "measure" / script), run_name="__main__")
    except SystemExit as exit:
        returncode = exit.code if isinstance(exit.code, int) else 1
    finally:
        os.environ.clear()
        os.environ.update(saved[0])
        sys.argv = saved[1]
    return Result(returncode, stdout.getvalue(), stderr.getvalue())


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def replace_in(path, old, new):
    text = Path(path).read_text()
    assert old in text
    Path(path).write_text(text.replace(old, new, 1))


# Reader

def test_real_and_complex_columns(tmp_path):
    frequency = numpy.array([1.0, 10.0, 100.0])
    gain = numpy.array([1 + 2j, 3 - 4j, -5 + 6j])
    write(tmp_path / "a.txt", "frequency", frequency, loopgain=gain, phase=[1.0, 2.0, 3.0])
    data = table.read(tmp_path / "a.txt", 3)
    assert numpy.array_equal(data.scale, frequency)
    assert numpy.array_equal(data.complex("loopgain"), gain)
    assert numpy.array_equal(data.real("phase"), [1.0, 2.0, 3.0])
    with pytest.raises(table.DataError):
        data.real("loopgain")
    with pytest.raises(table.DataError):
        data.complex("phase")


def test_first_column_is_never_a_vector(tmp_path):
    write_op(tmp_path / "op.txt", 2.0, 0.1)
    data = table.read(tmp_path / "op.txt", 1)
    assert data.real("core_ua")[0] == 2.0
    with pytest.raises(table.DataError):
        data.real("v(out)")


@pytest.mark.parametrize("old, new", [
    ("2.0000000000000000e+00", "2.0000000000000000e+0x"),
    ("2.0000000000000000e+00", "nan"),
    ("2.0000000000000000e+00", ""),
    ("core_ua", "core"),
])
def test_garbled_file(tmp_path, old, new):
    write(tmp_path / "a.txt", "time", [0.0, 1.0, 2.0], core_ua=[1.0, 2.0, 3.0])
    replace_in(tmp_path / "a.txt", old, new)
    with pytest.raises(table.DataError):
        table.read(tmp_path / "a.txt", 3).real("core_ua")


def test_too_few_rows_and_missing_file(tmp_path):
    write(tmp_path / "a.txt", "time", [0.0, 1.0], core_ua=[1.0, 2.0])
    with pytest.raises(table.DataError):
        table.read(tmp_path / "a.txt", 3)
    with pytest.raises(table.DataError):
        table.read(tmp_path / "b.txt", 1)


def test_repeated_name_is_ambiguous(tmp_path):
    (tmp_path / "a.txt").write_text("time x y x\n0 1 2 3\n")
    with pytest.raises(table.DataError):
        table.read(tmp_path / "a.txt", 1)


# Data folder

def test_folder_from_argument_and_none(tmp_path):
    write_op(tmp_path / "op.txt", 2.0, 0.1)
    result = run("loop.py", tmp_path, "--core-ua", "2", "--dir", str(tmp_path), environment=False,
                 separate=True)
    assert figures(result)["core_ua"] == 2.0
    result = run("loop.py", tmp_path, "--core-ua", "2", environment=False, separate=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
