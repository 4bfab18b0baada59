import math

import numpy
import pytest
from scipy.optimize import brentq

from test_measure_table import figures, replace_in, run, write, write_op

import loop  # noqa: E402

FREQUENCY = numpy.logspace(0, 9, 9 * 200 + 1)


def loop_gain(frequency, a0, poles, zeros=(), resonance=None):
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    gain = a0 * numpy.ones_like(s)
    for pole in poles:
        gain /= 1 + s / (2 * numpy.pi * pole)
    for zero in zeros:
        gain *= 1 + s / (2 * numpy.pi * zero)
    if resonance:
        centre, quality_zero, quality_pole = resonance
        omega = 2 * numpy.pi * centre
        gain *= (s**2 + omega / quality_zero * s + omega**2) / (s**2 + omega / quality_pole * s + omega**2)
    return gain


def reference_margins(**shape):
    frequency = numpy.logspace(0, 9, 400001)
    gain = loop_gain(frequency, **shape)
    magnitude = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    above = magnitude > 0
    return [180 + phase[index] for index in numpy.flatnonzero(above[:-1] != above[1:])]


def bench_folder(folder, gain, core_ua=2.0, offset_mv=0.15, frequency=FREQUENCY):
    write_op(folder / "op.txt", core_ua, offset_mv)
    write(folder / "loop_ac.txt", "frequency", frequency, loopgain=gain)


# Known answers

def test_two_pole_loop(tmp_path):
    a0, p1, p2 = 1e4, 100.0, 5e5
    bench_folder(tmp_path, loop_gain(FREQUENCY, a0, (p1, p2)))
    result = run("loop.py", tmp_path, "--core-ua", "2.0", separate=True)
    assert result.returncode == 0, result.stderr
    values = figures(result)

    # Analytic crossing from |T|^2 = 1, a quadratic in f^2
    b = p1**2 + p2**2
    ugb = math.sqrt((-b + math.sqrt(b**2 - 4 * (1 - a0**2) * p1**2 * p2**2)) / 2)
    pm = 180 - math.degrees(math.atan(ugb / p1) + math.atan(ugb / p2))
    assert values["core_ua"] == 2.0
    assert values["offset_mv"] == 0.15
    assert values["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert values["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=0.01)
    assert values["pm_deg"] == pytest.approx(pm, rel=0.01)
    assert values["crossings"] == 1

    # Two poles never reach -180 deg
    assert "note: phase never reaches -180 deg; gm_db is taken at the last frequency" in result.stdout
    last = loop_gain([1e9], a0, (p1, p2))[0]
    assert values["gm_db"] == pytest.approx(-20 * math.log10(abs(last)), abs=0.01)


def test_three_pole_gain_margin(tmp_path):
    shape = dict(a0=1e4, poles=(100.0, 2e6, 5e6))
    bench_folder(tmp_path, loop_gain(FREQUENCY, **shape))
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode == 0, result.stderr
    values = figures(result)

    lag = lambda f: sum(math.degrees(math.atan(f / pole)) for pole in shape["poles"]) - 180
    f180 = brentq(lag, 1e5, 1e8)
    gm = -20 * math.log10(abs(loop_gain([f180], **shape)[0]))
    assert values["gm_db"] == pytest.approx(gm, abs=0.05)
    assert values["pm_deg"] == pytest.approx(reference_margins(**shape)[0], abs=0.3)
    assert "note:" not in result.stdout


# Several 0 dB crossings

PEAK_WORSE = dict(a0=1e4, poles=(1e3, 2e8), resonance=(3e7, 2, 60))


def peak_first_worse():
    # A poor first crossing; a phase-advance zero keeps the resonant crossings healthier.
    shape = dict(a0=1e4, poles=(1e3, 1e5), zeros=(2e6,))
    base = abs(loop_gain([3e7], **shape)[0])
    return dict(shape, resonance=(3e7, 1, 1.3 / base))


@pytest.mark.parametrize("shape, worst", [(PEAK_WORSE, 2), (peak_first_worse(), 0)])
def test_smallest_margin_over_every_crossing(tmp_path, shape, worst):
    margins = reference_margins(**shape)
    assert len(margins) == 3
    assert numpy.argmin(margins) == worst
    assert sorted(margins)[1] - min(margins) > 10

    bench_folder(tmp_path, loop_gain(FREQUENCY, **shape))
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["crossings"] == 3
    assert values["pm_deg"] == pytest.approx(min(margins), abs=1.0)
    assert values["ugb_mhz"] < 20


def test_negative_margin_beyond_180_deg_lag():
    gain = loop_gain(FREQUENCY, 1e4, (1e3, 1e6, 2e6))
    result = loop.analyse(FREQUENCY, gain)
    assert result.pm_deg < 0
    assert result.pm_deg == pytest.approx(reference_margins(a0=1e4, poles=(1e3, 1e6, 2e6))[0], abs=0.5)


# Results that cannot be decided

def test_no_crossing(tmp_path):
    bench_folder(tmp_path, loop_gain(FREQUENCY, 0.5, (100.0,)))
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode != 0
    assert "ugb_mhz" not in result.stdout
    assert "pm_deg" not in result.stdout


def test_still_above_0db_at_the_top(tmp_path):
    narrow = FREQUENCY[FREQUENCY < 1e5]
    bench_folder(tmp_path, loop_gain(narrow, 1e4, (100.0,)), frequency=narrow)
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_positive_feedback_at_dc(tmp_path):
    bench_folder(tmp_path, -loop_gain(FREQUENCY, 1e4, (100.0, 5e5)))
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode != 0


# Operating point

@pytest.mark.parametrize("core_ua, offset_mv", [(1e-6, 0.1), (0.2, 0.1), (3.5, 0.1), (2.0, 25.0), (2.0, -25.0)])
def test_bad_operating_point(tmp_path, core_ua, offset_mv):
    bench_folder(tmp_path, loop_gain(FREQUENCY, 1e4, (100.0, 5e5)), core_ua=core_ua, offset_mv=offset_mv)
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode != 0
    assert figures(result) == {"core_ua": core_ua, "offset_mv": offset_mv}
    assert result.stderr


# Broken files

@pytest.mark.parametrize("name, old, new", [
    ("loop_ac.txt", "loopgain", "loop"),
    ("loop_ac.txt", "e+00", "e+0q"),
    ("loop_ac.txt", "e+00", "nan"),
    ("op.txt", "offset_mv", "offset"),
    ("op.txt", "2.0000000000000000e+00", "2.0.0"),
])
def test_garbled_files(tmp_path, name, old, new):
    bench_folder(tmp_path, loop_gain(FREQUENCY, 1e4, (100.0, 5e5)))
    replace_in(tmp_path / name, old, new)
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("name", ["op.txt", "loop_ac.txt"])
def test_missing_file(tmp_path, name):
    bench_folder(tmp_path, loop_gain(FREQUENCY, 1e4, (100.0, 5e5)))
    (tmp_path / name).unlink()
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode != 0
    assert name in result.stderr


def test_too_few_points(tmp_path):
    frequency = numpy.logspace(0, 9, 5)
    bench_folder(tmp_path, loop_gain(frequency, 1e4, (100.0, 5e5)), frequency=frequency)
    result = run("loop.py", tmp_path, "--core-ua", "2.0")
    assert result.returncode != 0
