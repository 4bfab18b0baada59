import math

import numpy
import pytest

from test_measure_table import figures, replace_in, run, write

import startup  # noqa: E402

DESIGN_UA = 1.7
STEP = 20e-9
STOP = 40e-6
RAMP = 10e-6
VDD = 1.2
TIME = numpy.arange(0, STOP + STEP / 2, STEP)
DELAY = 4e-6


def exponential(final, tau=1e-6, delay=DELAY):
    later = TIME > delay
    core = numpy.zeros_like(TIME)
    core[later] = final * (1 - numpy.exp(-(TIME[later] - delay) / tau))
    return core


def injector(share, peak=0.5, tau=0.5e-6, delay=DELAY):
    # Rises with the supply, then decays to its share of the design current
    rising = peak * numpy.minimum(TIME, delay) / delay
    later = TIME > delay
    current = rising.copy()
    current[later] = peak * numpy.exp(-(TIME[later] - delay) / tau) + share * DESIGN_UA
    return current


def piecewise(points):
    times, levels = zip(*points)
    return numpy.interp(TIME, times, levels)


def write_startup(path, core, current=None, time=TIME):
    if current is None:
        current = injector(0.004)
    supply = VDD * numpy.minimum(time, RAMP) / RAMP
    write(path, "time", time, vdd_v=supply, core_ua=core, inj_ua=current)


def startup_figures(folder, core, current=None, arguments=()):
    write_startup(folder / "startup.txt", core, current)
    result = run("startup.py", folder, "--design-ua", str(DESIGN_UA), *arguments)
    assert result.returncode == 0, result.stderr
    return figures(result)


def reference_settle(core_function, final, ramp_start=0.0):
    # Last instant outside 5 % of the final value, on a fine grid
    time = numpy.linspace(0, STOP, 4_000_001)
    outside = numpy.abs(core_function(time) - final) > 0.05 * final
    last = numpy.flatnonzero(outside)[-1]
    return time[last] - ramp_start, numpy.sign(core_function(time[last]) - final)


# Known answers

@pytest.mark.parametrize("tau", [0.5e-6, 1e-6, 2.5e-6])
def test_exponential_settling(tmp_path, tau):
    values = startup_figures(tmp_path, exponential(DESIGN_UA, tau))
    assert set(values) == {"core_final_ua", "bias_settle_us", "injector_pct"}
    assert values["core_final_ua"] == pytest.approx(DESIGN_UA, rel=1e-5)
    assert values["bias_settle_us"] == pytest.approx((DELAY + tau * math.log(20)) * 1e6, rel=0.01)


def test_settling_from_the_ramp_start(tmp_path):
    tau = 1e-6
    values = startup_figures(tmp_path, exponential(DESIGN_UA, tau), arguments=("--ramp-start", "2e-6"))
    assert values["bias_settle_us"] == pytest.approx((DELAY - 2e-6 + tau * math.log(20)) * 1e6, rel=0.01)


def test_already_settled(tmp_path):
    values = startup_figures(tmp_path, numpy.full_like(TIME, DESIGN_UA))
    assert values["bias_settle_us"] == 0


@pytest.mark.parametrize("share", [0.004, -0.004, 0.02, 0.3])
def test_injector_share(tmp_path, share):
    values = startup_figures(tmp_path, exponential(DESIGN_UA), injector(share))
    assert values["injector_pct"] == pytest.approx(100 * abs(share), rel=1e-5)


def test_injector_share_of_the_final_current(tmp_path):
    # Share of the current that flows, not of the design value
    values = startup_figures(tmp_path, exponential(1.25 * DESIGN_UA), injector(0.01))
    assert values["injector_pct"] == pytest.approx(100 * 0.01 / 1.25, rel=1e-5)


# Overshoot before settling

@pytest.mark.parametrize("first, second, expected", [
    (1.3, 0.9, 11e-6),                                  # last exit from below
    (0.9, 1.3, 9e-6 + 4e-6 * 0.25 / 0.3),               # last exit from above
    (1.3, 0.97, 6e-6 + 3e-6 * 0.25 / 0.33),             # undershoot inside the band
    (0.6, 1.04, 6e-6 + 3e-6 * 0.35 / 0.44),             # overshoot inside the band
])
def test_last_exit_from_the_band(tmp_path, first, second, expected):
    core = piecewise([(0, 0), (DELAY, 0), (6e-6, first * DESIGN_UA), (9e-6, second * DESIGN_UA),
                      (13e-6, DESIGN_UA), (STOP, DESIGN_UA)])
    values = startup_figures(tmp_path, core)
    assert values["bias_settle_us"] == pytest.approx(expected * 1e6, rel=1e-5)


@pytest.mark.parametrize("amplitude", [0.6, -0.3, 0.3, -0.6])
def test_decay_into_the_band(tmp_path, amplitude):
    tau = 2e-6
    core = piecewise([(0, 0), (DELAY, 0), (5e-6, DESIGN_UA * (1 + amplitude)), (STOP, DESIGN_UA)])
    later = TIME >= 5e-6
    core[later] = DESIGN_UA * (1 + amplitude * numpy.exp(-(TIME[later] - 5e-6) / tau))
    values = startup_figures(tmp_path, core)
    expected = 5e-6 + tau * math.log(abs(amplitude) / 0.05)
    assert values["bias_settle_us"] == pytest.approx(expected * 1e6, rel=0.01)


def ringing(frequency, tau=3e-6):
    def core(time):
        later = numpy.maximum(time - DELAY, 0)
        shape = 1 - numpy.exp(-later / tau) * numpy.cos(2 * math.pi * frequency * later)
        return numpy.where(time > DELAY, DESIGN_UA * shape, 0.0)
    return core


@pytest.mark.parametrize("frequency", [0.45e6, 0.5e6])
def test_ringing_start(tmp_path, frequency):
    expected, side = reference_settle(ringing(frequency), DESIGN_UA)
    values = startup_figures(tmp_path, ringing(frequency)(TIME))
    assert values["bias_settle_us"] == pytest.approx(expected * 1e6, rel=0.01)


def test_ringing_cases_leave_from_both_sides():
    sides = {reference_settle(ringing(frequency), DESIGN_UA)[1] for frequency in (0.45e6, 0.5e6)}
    assert sides == {-1.0, 1.0}


# Settled at the wrong current

@pytest.mark.parametrize("ratio", [3.0, 0.2, 1.6, 0.6])
def test_wrong_current_gets_the_run_length(tmp_path, ratio):
    values = startup_figures(tmp_path, exponential(ratio * DESIGN_UA))
    assert values["core_final_ua"] == pytest.approx(ratio * DESIGN_UA, rel=1e-5)
    assert values["bias_settle_us"] == pytest.approx(STOP * 1e6, rel=1e-5)
    assert values["injector_pct"] == pytest.approx(100 * 0.004 / ratio, rel=1e-5)


def test_wrong_current_from_the_ramp_start(tmp_path):
    values = startup_figures(tmp_path, exponential(3 * DESIGN_UA), arguments=("--ramp-start", "2e-6"))
    assert values["bias_settle_us"] == pytest.approx((STOP - 2e-6) * 1e6, rel=1e-5)


@pytest.mark.parametrize("ratio", [1.45, 0.7])
def test_inside_the_window_is_started(tmp_path, ratio):
    values = startup_figures(tmp_path, exponential(ratio * DESIGN_UA))
    assert values["bias_settle_us"] == pytest.approx((DELAY + math.log(20) * 1e-6) * 1e6, rel=0.01)


def test_started_flag():
    core = exponential(DESIGN_UA)
    assert startup.analyse(TIME, core, injector(0.004), DESIGN_UA, 0.0).started
    assert not startup.analyse(TIME, 3 * core, injector(0.004), DESIGN_UA, 0.0).started
    assert not startup.analyse(TIME, 0.2 * core, injector(0.004), DESIGN_UA, 0.0).started


# Dead core

@pytest.mark.parametrize("leakage", [0.0, 1e-7, -1e-7, 0.01])
def test_dead_core(tmp_path, leakage):
    write_startup(tmp_path / "startup.txt", numpy.full_like(TIME, leakage), numpy.full_like(TIME, 1e-8))
    result = run("startup.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert "injector share is undefined" in result.stderr
    values = figures(result)
    assert "injector_pct" not in values
    assert values["core_final_ua"] == pytest.approx(leakage, abs=1e-12)
    assert values["bias_settle_us"] == pytest.approx(STOP * 1e6, rel=1e-5)


# Records that cannot be measured

@pytest.mark.parametrize("old, new", [
    ("vdd_v", "vdd"),
    ("core_ua", "core"),
    ("inj_ua", "inj"),
    ("e-06", "e-0x"),
    ("e-06", "nan"),
    ("e-06", "inf"),
])
def test_garbled_file(tmp_path, old, new):
    write_startup(tmp_path / "startup.txt", exponential(DESIGN_UA))
    replace_in(tmp_path / "startup.txt", old, new)
    result = run("startup.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert "startup.txt" in result.stderr
    assert "=" not in result.stdout


def test_missing_file(tmp_path):
    write_startup(tmp_path / "mm_startup.txt", exponential(DESIGN_UA))
    result = run("startup.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert "startup.txt" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("rows, accepted", [(19, False), (20, True)])
def test_too_few_rows(tmp_path, rows, accepted):
    pick = numpy.linspace(0, len(TIME) - 1, rows).astype(int)
    path = tmp_path / "startup.txt"
    supply = VDD * numpy.minimum(TIME, RAMP) / RAMP
    write(path, "time", TIME[pick], vdd_v=supply[pick], core_ua=exponential(DESIGN_UA)[pick],
          inj_ua=injector(0.004)[pick])
    result = run("startup.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert (result.returncode == 0) == accepted


def test_time_going_back(tmp_path):
    time = TIME.copy()
    time[100], time[101] = time[101], time[100]
    write_startup(tmp_path / "startup.txt", exponential(DESIGN_UA), time=time)
    result = run("startup.py", tmp_path, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("ramp_start", ["-1e-6", "40e-6", "50e-6"])
def test_ramp_start_outside_the_record(tmp_path, ramp_start):
    write_startup(tmp_path / "startup.txt", exponential(DESIGN_UA))
    result = run("startup.py", tmp_path, "--design-ua", str(DESIGN_UA), "--ramp-start", ramp_start)
    assert result.returncode != 0


def test_command_line(tmp_path):
    write_startup(tmp_path / "startup.txt", exponential(DESIGN_UA))
    result = run("startup.py", tmp_path, "--design-ua", str(DESIGN_UA), separate=True)
    assert result.returncode == 0, result.stderr
    assert sorted(figures(result)) == ["bias_settle_us", "core_final_ua", "injector_pct"]
