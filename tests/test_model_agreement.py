"""Tests of model/agreement.py: the unity-gain frequency error of the model
against the IP, from their loop-gain files."""
import math
import sys
from pathlib import Path

import pytest

from test_measure_loop import FREQUENCY, loop_gain
from test_measure_table import replace_in, write

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import agreement  # noqa: E402
import bench  # noqa: E402
import fit  # noqa: E402


def two_pole_ugb(a0, p1, p2):
    """Unity-gain frequency of a0 / ((1 + s/p1)(1 + s/p2)), from |T|^2 = 1."""
    b = p1**2 + p2**2
    return math.sqrt((-b + math.sqrt(b**2 - 4 * (1 - a0**2) * p1**2 * p2**2)) / 2)


def write_loop(path, a0, p1, p2):
    write(path, "frequency", FREQUENCY, loopgain=loop_gain(FREQUENCY, a0, (p1, p2)))


# Error in both orders

@pytest.mark.parametrize("model, transistor, error", [(3.0e6, 3.3e6, 9.0909), (3.6e6, 3.3e6, 9.0909),
                                                      (3.3e6, 3.3e6, 0.0)])
def test_error_pct(model, transistor, error):
    assert agreement.error_pct(model, transistor) == pytest.approx(error, abs=1e-4)


def test_error_of_a_dead_transistor_loop():
    with pytest.raises(bench.Undecided):
        agreement.error_pct(3e6, 0.0)


@pytest.mark.parametrize("model_p2", [5e6, 40e6])
def test_compare_two_pole_loops(tmp_path, model_p2):
    # Same dominant pole and gain, the second pole below or above the IP's
    a0, p1, p2 = 3e4, 100.0, 10e6
    write_loop(tmp_path / "loop_ac.txt", a0, p1, p2)
    write_loop(tmp_path / "model_loop_ac.txt", a0, p1, model_p2)
    transistor, model, error = agreement.compare(tmp_path / "loop_ac.txt", tmp_path / "model_loop_ac.txt")
    expected_transistor = two_pole_ugb(a0, p1, p2)
    expected_model = two_pole_ugb(a0, p1, model_p2)
    assert transistor.ugb_hz == pytest.approx(expected_transistor, rel=1e-3)
    assert model.ugb_hz == pytest.approx(expected_model, rel=1e-3)
    expected = abs(expected_model - expected_transistor) / expected_transistor * 100
    assert error == pytest.approx(expected, rel=0.02)
    assert 1 < error < 10


@pytest.mark.parametrize("name", ["loop_ac.txt", "model_loop_ac.txt"])
def test_compare_missing_file(tmp_path, name):
    write_loop(tmp_path / "loop_ac.txt", 3e4, 100.0, 40e6)
    write_loop(tmp_path / "model_loop_ac.txt", 3e4, 100.0, 40e6)
    (tmp_path / name).unlink()
    with pytest.raises(fit.DataError, match=name):
        agreement.compare(tmp_path / "loop_ac.txt", tmp_path / "model_loop_ac.txt")


@pytest.mark.parametrize("old, new", [("loopgain", "loop"), ("e+00", "e+0q"), ("e+00", "nan")])
def test_compare_garbled_file(tmp_path, old, new):
    write_loop(tmp_path / "loop_ac.txt", 3e4, 100.0, 40e6)
    write_loop(tmp_path / "model_loop_ac.txt", 3e4, 100.0, 40e6)
    replace_in(tmp_path / "model_loop_ac.txt", old, new)
    with pytest.raises(fit.DataError):
        agreement.compare(tmp_path / "loop_ac.txt", tmp_path / "model_loop_ac.txt")


# SPICE values

@pytest.mark.parametrize("text, value", [("100p", 100e-12), ("1.5k", 1.5e3), ("2meg", 2e6), ("3", 3.0),
                                         ("47P", 47e-12), ("1e-10", 1e-10)])
def test_spice_number(text, value):
    assert agreement.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "100x", "1..5k"])
def test_garbled_spice_number(text):
    with pytest.raises(ValueError):
        agreement.spice_number(text)
