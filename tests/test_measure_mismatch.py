import math

import numpy
import pytest
from scipy.optimize import brentq

from test_measure_loop import loop_gain, reference_margins
from test_measure_startup import exponential, injector, write_startup
from test_measure_step import first_order, record, second_order, write_record
from test_measure_table import figures, replace_in, run, write, write_op
from test_measure_wake import MISMATCH_EDGES, MISMATCH_STOP, Response, mismatch_record
from test_measure_wake import write_record as write_wake

DESIGN_UA = 1.7
AC = numpy.logspace(0, 9, 9 * 40 + 1)

# Timing of the mismatch deck: one 45 us run holds the start-up and both edges
LEVELS = (0.3, 0.31, 0.3)
EDGES = (25e-6, 35e-6)
STOP = 45e-6
SETTLED = first_order(1e-6)
LOOPS = ("mm_loop50.txt", "mm_loop100.txt", "mm_loop150.txt")
FILES = ("mm_op.txt", "mm_startup.txt", "mm_step50.txt", "mm_step150.txt", "mm_wake.txt") + LOOPS
FIGURES = ["started", "offset_mv", "steps_ok", "pm_min_deg", "pass", "wake_us", "pd_glitch_mv",
           "wake_pass"]

# A held wake that dips 10 mV and returns with 0.5 us
WAKE = Response(start=0.29)
WAKE_US = 0.5 * math.log(0.01 / 3e-4)


def two_pole_margin(p2, a0=1e4, p1=100.0):
    b = p1**2 + p2**2
    ugb = math.sqrt((-b + math.sqrt(b**2 - 4 * (1 - a0**2) * p1**2 * p2**2)) / 2)
    return 180 - math.degrees(math.atan(ugb / p1) + math.atan(ugb / p2))


def gain_with_margin(pm_deg):
    p2 = brentq(lambda pole: two_pole_margin(pole) - pm_deg, 1e4, 1e9)
    return loop_gain(AC, 1e4, (100.0, p2))


def step_record(responses):
    time, vout, vref = record(responses, levels=LEVELS, edges=EDGES, stop=STOP)
    vout = vout * numpy.clip(time / 8e-6, 0, 1)
    return time, vout, vref


def overshoot_zeta(overshoot_pct):
    logarithm = math.log(overshoot_pct / 100)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


def sample(folder, core_ua=DESIGN_UA, offset_mv=1.3, start=None, share=0.004,
           step50=(SETTLED, SETTLED), step150=(SETTLED, SETTLED), margins=(60.0, 55.0, 65.0),
           wake=WAKE, wake_stop=MISMATCH_STOP):
    write_op(folder / "mm_op.txt", core_ua, offset_mv)
    write_startup(folder / "mm_startup.txt", exponential(DESIGN_UA) if start is None else start,
                  injector(share))
    write_record(folder / "mm_step50.txt", *step_record(step50))
    write_record(folder / "mm_step150.txt", *step_record(step150))
    for name, margin in zip(LOOPS, margins):
        write(folder / name, "frequency", AC, loopgain=gain_with_margin(margin))
    write_wake(folder / "mm_wake.txt", mismatch_record(wake, wake_stop))


def mismatch(folder, separate=False):
    result = run("mismatch.py", folder, "--design-ua", str(DESIGN_UA), separate=separate)
    assert result.returncode == 0, result.stderr
    return figures(result), result


# Passing samples

@pytest.mark.parametrize("margin", [40.0, 47.0, 70.0])
def test_loops_have_the_asked_margin(margin):
    p2 = brentq(lambda pole: two_pole_margin(pole) - margin, 1e4, 1e9)
    assert reference_margins(a0=1e4, poles=(100.0, p2)) == [pytest.approx(margin, abs=0.01)]


@pytest.mark.parametrize("margins", [(52.0, 60.0, 70.0), (70.0, 60.0, 48.0), (60.0, 47.0, 70.0)])
def test_passing_sample(tmp_path, margins):
    sample(tmp_path, margins=margins)
    values, result = mismatch(tmp_path)
    assert list(values) == FIGURES
    assert values["started"] == 1
    assert values["offset_mv"] == pytest.approx(1.3, rel=1e-5)
    assert values["steps_ok"] == 1
    assert values["pm_min_deg"] == pytest.approx(min(margins), abs=0.3)
    assert values["pass"] == 1
    assert values["wake_us"] == pytest.approx(WAKE_US, rel=0.01)
    assert values["pd_glitch_mv"] == pytest.approx(10, rel=0.03)
    assert values["wake_pass"] == 1
    assert "note:" not in result.stdout


@pytest.mark.parametrize("offset_mv", [-2.7, 0.0, 50.0, -50.0])
def test_offset_is_the_operating_point(tmp_path, offset_mv):
    # The offset feeds a sigma over the samples, so a large one fails nothing
    sample(tmp_path, offset_mv=offset_mv)
    values, _ = mismatch(tmp_path)
    assert values["offset_mv"] == pytest.approx(offset_mv, rel=1e-5)
    assert values["pass"] == 1


def test_mild_overshoot_passes(tmp_path):
    mild = second_order(overshoot_zeta(20))
    sample(tmp_path, step50=(mild, mild), step150=(mild, mild))
    values, _ = mismatch(tmp_path)
    assert values["steps_ok"] == 1
    assert values["pass"] == 1


def test_command_line(tmp_path):
    sample(tmp_path)
    values, _ = mismatch(tmp_path, separate=True)
    assert values["pass"] == 1


# Failing samples

@pytest.mark.parametrize("step50, step150", [
    ((SETTLED, SETTLED), (second_order(0.3), SETTLED)),
    ((SETTLED, SETTLED), (SETTLED, second_order(0.3))),
    ((SETTLED, second_order(overshoot_zeta(30))), (SETTLED, SETTLED)),
])
def test_ringing_step(tmp_path, step50, step150):
    sample(tmp_path, step50=step50, step150=step150)
    values, _ = mismatch(tmp_path)
    assert values["steps_ok"] == 0
    assert values["pass"] == 0
    assert values["started"] == 1
    assert values["pm_min_deg"] == pytest.approx(55.0, abs=0.3)


@pytest.mark.parametrize("edge", [0, 1])
def test_unsettled_step(tmp_path, edge):
    # Rings inside the overshoot limit but never enters the 2 % band
    ringing = lambda t, size: size * (1 + 0.1 * numpy.sin(2 * math.pi * 1e6 * t))
    responses = [SETTLED, SETTLED]
    responses[edge] = ringing
    sample(tmp_path, step150=tuple(responses))
    values, _ = mismatch(tmp_path)
    assert values["steps_ok"] == 0
    assert values["pass"] == 0


def test_output_not_following(tmp_path):
    sample(tmp_path)
    time, vout, vref = step_record((SETTLED, SETTLED))
    write_record(tmp_path / "mm_step50.txt", time, numpy.full_like(vout, 0.25), vref)
    values, result = mismatch(tmp_path)
    assert values["steps_ok"] == 0
    assert values["pass"] == 0
    assert "note: mm_step50.txt" in result.stdout


@pytest.mark.parametrize("margins, passed", [
    ((40.0, 60.0, 70.0), 0),
    ((60.0, 70.0, 40.0), 0),
    ((60.0, 44.0, 70.0), 0),
    ((60.0, 46.0, 70.0), 1),
])
def test_phase_margin_limit(tmp_path, margins, passed):
    sample(tmp_path, margins=margins)
    values, _ = mismatch(tmp_path)
    assert values["pm_min_deg"] == pytest.approx(min(margins), abs=0.3)
    assert values["pass"] == passed
    assert values["steps_ok"] == 1
    assert values["started"] == 1


def test_loop_without_crossing(tmp_path):
    sample(tmp_path)
    write(tmp_path / "mm_loop100.txt", "frequency", AC, loopgain=loop_gain(AC, 0.5, (100.0,)))
    values, result = mismatch(tmp_path)
    assert "pm_min_deg" not in values
    assert values["pass"] == 0
    assert "note: mm_loop100.txt" in result.stdout


@pytest.mark.parametrize("ratio", [3.0, 0.2])
def test_start_up_at_the_wrong_current(tmp_path, ratio):
    sample(tmp_path, start=exponential(ratio * DESIGN_UA))
    values, _ = mismatch(tmp_path)
    assert values["started"] == 0
    assert values["pass"] == 0
    assert values["steps_ok"] == 1


def test_dead_start_up(tmp_path):
    sample(tmp_path, start=numpy.zeros_like(exponential(DESIGN_UA)))
    values, _ = mismatch(tmp_path)
    assert values["started"] == 0
    assert values["pass"] == 0


@pytest.mark.parametrize("share, started", [(0.02, 0), (0.009, 1)])
def test_injector_left_on(tmp_path, share, started):
    sample(tmp_path, share=share)
    values, _ = mismatch(tmp_path)
    assert values["started"] == started
    assert values["pass"] == started


@pytest.mark.parametrize("core_ua", [0.01, DESIGN_UA / 2, DESIGN_UA * 2])
def test_dead_bias_at_the_operating_point(tmp_path, core_ua):
    sample(tmp_path, core_ua=core_ua, offset_mv=-312.0)
    values, result = mismatch(tmp_path)
    assert values["started"] == 0
    assert values["offset_mv"] == pytest.approx(-312.0, rel=1e-5)
    assert values["pass"] == 0
    assert "operating point" in result.stdout


# Wake

@pytest.mark.parametrize("until, passed", [(19e-6, 1), (21e-6, 0)])
def test_wake_limit(tmp_path, until, passed):
    # Last exit of a 1 mV sine from the 0.3 mV band before it stops
    sample(tmp_path, wake=Response(ring=1e-3, ring_until=until))
    values, result = mismatch(tmp_path)
    expected = until * 1e6 - math.asin(0.3) / (2 * math.pi)
    assert values["wake_us"] == pytest.approx(expected, abs=0.01)
    assert values["pd_glitch_mv"] == pytest.approx(1, rel=0.01)
    assert values["wake_pass"] == passed
    assert values["pass"] == 1
    assert "note:" not in result.stdout


@pytest.mark.parametrize("dip_mv, passed", [(15, 1), (25, 0)])
def test_glitch_limit(tmp_path, dip_mv, passed):
    sample(tmp_path, wake=Response(start=0.3 - dip_mv * 1e-3))
    values, _ = mismatch(tmp_path)
    assert values["pd_glitch_mv"] == pytest.approx(dip_mv, rel=0.03)
    assert values["wake_us"] < 5
    assert values["wake_pass"] == passed
    assert values["pass"] == 1


@pytest.mark.parametrize("response", [Response(ring=1e-3), Response(core_ring=0.1)])
def test_wake_never_settles(tmp_path, response):
    sample(tmp_path, wake=response)
    values, result = mismatch(tmp_path)
    window = (MISMATCH_STOP - MISMATCH_EDGES[1][0]) * 1e6
    assert values["wake_us"] == pytest.approx(window, rel=1e-6)
    assert values["wake_pass"] == 0
    assert values["pass"] == 1
    assert "note: mm_wake.txt" in result.stdout


def test_short_wake_window_that_never_settles(tmp_path):
    # 15 us of ringing is under the limit, but it never settled
    sample(tmp_path, wake=Response(ring=1e-3), wake_stop=60e-6)
    values, result = mismatch(tmp_path)
    assert values["wake_us"] == pytest.approx(15, rel=1e-6)
    assert values["wake_pass"] == 0
    assert "note: mm_wake.txt" in result.stdout


def test_wake_pass_needs_the_class_a_pass(tmp_path):
    # A good wake of a sample that fails its phase margin does not count
    sample(tmp_path, margins=(40.0, 60.0, 70.0))
    values, _ = mismatch(tmp_path)
    assert values["pass"] == 0
    assert values["wake_us"] < 5
    assert values["wake_pass"] == 0


def test_wake_of_a_dead_core_fails_the_sample(tmp_path):
    sample(tmp_path, wake=Response(start=0.29, core_final=DESIGN_UA / 3))
    values, result = mismatch(tmp_path)
    assert values["wake_pass"] == 0
    assert "note: mm_wake.txt" in result.stdout


# Broken files

@pytest.mark.parametrize("name", FILES)
def test_missing_file(tmp_path, name):
    sample(tmp_path)
    (tmp_path / name).unlink()
    result = run("mismatch.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert name in result.stderr
    assert "pass" not in figures(result)


@pytest.mark.parametrize("name, old, new", [
    ("mm_op.txt", "offset_mv", "offset"),
    ("mm_op.txt", "1.3000000000000000e+00", "1.3.0"),
    ("mm_startup.txt", "inj_ua", "inj"),
    ("mm_startup.txt", "e-06", "e-0x"),
    ("mm_step50.txt", "vref", "vin"),
    ("mm_step150.txt", "e-06", "nan"),
    ("mm_loop50.txt", "loopgain", "loop"),
    ("mm_loop150.txt", "e+00", "e+0q"),
    ("mm_wake.txt", "out_v", "out"),
    ("mm_wake.txt", "e-05", "e-0x"),
])
def test_garbled_file(tmp_path, name, old, new):
    sample(tmp_path)
    replace_in(tmp_path / name, old, new)
    result = run("mismatch.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert name in result.stderr
    assert "pass" not in figures(result)


def test_wake_without_falling_edge(tmp_path):
    sample(tmp_path)
    columns = mismatch_record()
    columns["pd_logic"][columns["time"] > MISMATCH_EDGES[0][0]] = 1.0
    write_wake(tmp_path / "mm_wake.txt", columns)
    result = run("mismatch.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert "mm_wake.txt" in result.stderr
    assert "pass" not in figures(result)


def test_design_current_needed(tmp_path):
    sample(tmp_path)
    assert run("mismatch.py", tmp_path).returncode != 0
