import math

import numpy
import pytest

from test_measure_table import figures, replace_in, run, write

import transient  # noqa: E402

STEP = 5e-9
EDGE = 10e-9
EDGES = (1e-6, 51e-6)
STOP = 101e-6
LOW, HIGH = 0.4, 0.9


def first_order(tau):
    return lambda t, size: size * (1 - numpy.exp(-t / tau))


def second_order(zeta, frequency=1e6):
    omega = 2 * math.pi * frequency
    damped = omega * math.sqrt(1 - zeta**2)
    return lambda t, size: size * (1 - numpy.exp(-zeta * omega * t) / math.sqrt(1 - zeta**2)
                                   * numpy.sin(damped * t + math.acos(zeta)))


def ramp(slew_v_per_us):
    return lambda t, size: numpy.sign(size) * numpy.minimum(abs(size), slew_v_per_us * 1e6 * t)


def record(responses, levels=(LOW, HIGH, LOW), edges=EDGES, stop=STOP):
    time = numpy.arange(0, stop + STEP / 2, STEP)
    vref = numpy.full_like(time, levels[0])
    vout = numpy.full_like(time, levels[0])
    for start, before, after, response in zip(edges, levels, levels[1:], responses):
        moving = numpy.clip((time - start) / EDGE, 0, 1)
        vref += (after - before) * moving
        later = time > start
        vout[later] += response(time[later] - start, after - before)
    return time, vout, vref


def write_record(path, time, vout, vref):
    write(path, "time", time, vout=vout, vref=vref)


def step_figures(folder, responses, script="step.py", name="step.txt", arguments=()):
    write_record(folder / name, *record(responses))
    result = run(script, folder, *arguments)
    assert result.returncode == 0, result.stderr
    return figures(result)


# Edges

def test_edges_start_at_the_start_of_each_transition():
    time, vout, vref = record([first_order(1e-6)] * 2)
    vref[time > 80e-6] += 0.01
    edges = transient.find_edges(time, vref)
    assert [time[edge.start] for edge in edges] == pytest.approx(EDGES, abs=1e-12)
    assert [edge.input_step for edge in edges] == pytest.approx([HIGH - LOW, LOW - HIGH])
    assert time[edges[0].stop] == pytest.approx(EDGES[1], abs=1e-12)
    assert edges[1].stop == len(time) - 1


# Known answers

def test_first_order_settling(tmp_path):
    tau = 1e-6
    values = step_figures(tmp_path, [first_order(tau)] * 2)
    assert values["settle_us"] == pytest.approx(tau * math.log(1e3) * 1e6, rel=0.01)
    assert values["overshoot_pct"] == pytest.approx(0, abs=0.01)

    values = step_figures(tmp_path, [first_order(tau)] * 2, arguments=("--band", "1e-2"))
    assert values["settle_us"] == pytest.approx(tau * math.log(1e2) * 1e6, rel=0.01)


def test_second_order_overshoot(tmp_path):
    zeta = 0.3
    values = step_figures(tmp_path, [second_order(zeta)] * 2)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert values["overshoot_pct"] == pytest.approx(expected, rel=0.01)


def test_ramp_slew(tmp_path):
    values = step_figures(tmp_path, [ramp(2.0)] * 2)
    assert values["slew_v_per_us"] == pytest.approx(2.0, rel=0.01)
    assert values["overshoot_pct"] == pytest.approx(0, abs=1e-6)


# Worse edge in both orders

@pytest.mark.parametrize("rising, falling", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_worse_settling_edge(tmp_path, rising, falling):
    values = step_figures(tmp_path, [first_order(rising), first_order(falling)])
    assert values["settle_us"] == pytest.approx(max(rising, falling) * math.log(1e3) * 1e6, rel=0.01)


@pytest.mark.parametrize("rising, falling", [(0.2, 0.5), (0.5, 0.2)])
def test_worse_overshoot_edge(tmp_path, rising, falling):
    values = step_figures(tmp_path, [second_order(rising), second_order(falling)])
    zeta = min(rising, falling)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert values["overshoot_pct"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("rising, falling", [(3.0, 1.0), (1.0, 3.0)])
def test_worse_slew_edge(tmp_path, rising, falling):
    values = step_figures(tmp_path, [ramp(rising), ramp(falling)])
    assert values["slew_v_per_us"] == pytest.approx(1.0, rel=0.01)


# Stability bench

def test_stability_figures(tmp_path):
    zeta = 0.4
    values = step_figures(tmp_path, [first_order(1e-6), second_order(zeta)],
                          script="stability.py", name="stability.txt")
    assert set(values) == {"overshoot_pct", "settle_us"}
    assert values["overshoot_pct"] == pytest.approx(
        100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), rel=0.01)
    assert values["settle_us"] == pytest.approx(1e-6 * math.log(1e2) * 1e6, rel=0.01)


def test_unsettled_edge_reports_the_window(tmp_path):
    ringing = lambda t, size: size * (1 + 0.2 * numpy.sin(2 * math.pi * 1e6 * t))
    values = step_figures(tmp_path, [first_order(1e-6), ringing],
                          script="stability.py", name="stability.txt")
    assert values["settle_us"] == pytest.approx((STOP - EDGES[1]) * 1e6, rel=1e-6)
    assert values["overshoot_pct"] == pytest.approx(20, rel=0.01)


# Records that cannot be measured

def test_one_edge(tmp_path):
    write_record(tmp_path / "step.txt", *record([first_order(1e-6)], levels=(LOW, HIGH), edges=EDGES[:1]))
    result = run("step.py", tmp_path)
    assert result.returncode != 0
    assert "edge" in result.stderr


def test_dead_output(tmp_path):
    time, vout, vref = record([first_order(1e-6)] * 2)
    write_record(tmp_path / "step.txt", time, numpy.full_like(vout, 0.3), vref)
    result = run("step.py", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("script, name", [("step.py", "step.txt"), ("stability.py", "stability.txt")])
@pytest.mark.parametrize("old, new", [("vout", "vo"), ("vref", "vin"), ("e-06", "e-0x"), ("e-06", "nan")])
def test_garbled_file(tmp_path, script, name, old, new):
    write_record(tmp_path / name, *record([first_order(1e-6)] * 2))
    replace_in(tmp_path / name, old, new)
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("script", ["step.py", "stability.py"])
def test_missing_file(tmp_path, script):
    write_record(tmp_path / "other.txt", *record([first_order(1e-6)] * 2))
    result = run(script, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_too_few_points(tmp_path):
    time, vout, vref = record([first_order(1e-6)] * 2)
    pick = numpy.linspace(0, len(time) - 1, 12).astype(int)
    write_record(tmp_path / "step.txt", time[pick], vout[pick], vref[pick])
    assert run("step.py", tmp_path).returncode != 0


def test_command_line(tmp_path):
    write_record(tmp_path / "step.txt", *record([first_order(1e-6)] * 2))
    result = run("step.py", tmp_path, "--band", "1e-3", separate=True)
    assert result.returncode == 0, result.stderr
    assert sorted(figures(result)) == ["overshoot_pct", "settle_us", "slew_v_per_us", "tail_mv"]


# Tail from 1 us after the edge

@pytest.mark.parametrize("rising, falling", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_worse_tail_edge(tmp_path, rising, falling):
    # A first-order edge is e^(-1 us / tau) of its 0.5 V step from its final
    # value 1 us after the edge
    values = step_figures(tmp_path, [first_order(rising), first_order(falling)])
    worse = max(rising, falling)
    assert values["tail_mv"] == pytest.approx(500 * math.exp(-1e-6 / worse), rel=0.02)


def test_tail_of_a_late_bump(tmp_path):
    # Settled at once, then a 0.2 mV bump 2 us after the edge: the tail sees it
    def bump(t, size):
        return size + 2e-4 * numpy.exp(-((t - 2e-6) / 0.2e-6) ** 2)
    values = step_figures(tmp_path, [bump, lambda t, size: size])
    assert values["tail_mv"] == pytest.approx(0.2, rel=0.02)
