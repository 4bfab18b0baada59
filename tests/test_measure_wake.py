import math
from dataclasses import dataclass

import numpy
import pytest

from test_measure_table import figures, replace_in, run, write

import wake  # noqa: E402

STEP = 10e-9
EDGE = 10e-9
RAMP = 10e-6
VDD = 1.2
LEVEL = 0.3
DESIGN_UA = 1.7
RUNNING_UA = 480.0
ENTRY_TAU = 50e-9
BUMP_TIME = 2e-6
RING_HZ = 1e6

# Timing of the wake deck: a cold start, then a held one
# Each instant is PD's crossing of 0.5, halfway through its 10 ns edge.
COLD_FALL, HELD_RISE, HELD_FALL, STOP = 30e-6, 70e-6, 90e-6, 120e-6
DECK = ((COLD_FALL, False), (HELD_RISE, True), (HELD_FALL, False))

# Timing of the mismatch deck's wake: a held start only
MISMATCH_EDGES = ((25e-6, True), (45e-6, False))
MISMATCH_STOP = 70e-6

# Timing of the wake deck with 10 us edges (edge=10u)
SLOW_EDGE = 10e-6
SLOW_COLD_FALL, SLOW_HELD_RISE, SLOW_HELD_FALL, SLOW_STOP = 25e-6, 69.98e-6, 99.97e-6, 139.95e-6
SLOW_DECK = ((SLOW_COLD_FALL, False), (SLOW_HELD_RISE, True), (SLOW_HELD_FALL, False))


@dataclass
class Response:
    tau: float = 0.5e-6          # OUT towards its final value
    start: float | None = None   # OUT just after the edge; None: where it was
    final: float = LEVEL
    bump: float = 0.0            # signed peak added at BUMP_TIME
    ring: float = 0.0            # undamped ringing of OUT, V
    ring_until: float = math.inf
    core_tau: float = 0.3e-6
    core_final: float = DESIGN_UA
    core_ring: float = 0.0       # share of core_final
    delay: float = 0.0           # OUT and the core still this long after the crossing


def record(responses=(Response(), Response()), edges=DECK, high=True, stop=STOP,
           currents=(0.02, 0.02), entry=0.0, spike=0.0, drift=0.0, edge=EDGE, entry_delay=0.0):
    time = numpy.linspace(0, stop, round(stop / STEP) + 1)
    pd_logic = numpy.full_like(time, float(high))
    for instant, rising in edges:
        moving = numpy.clip((time - instant) / edge + 0.5, 0, 1)
        pd_logic += moving if rising else -moving

    # First state: powered down from 0 V, or running at the level
    out = numpy.full_like(time, 0.0 if high else LEVEL)
    core = numpy.full_like(time, 0.0 if high else DESIGN_UA)
    supply = numpy.full_like(time, currents[0] if high else RUNNING_UA)

    # Each edge redraws the record from its crossing on
    # entry, spike and drift are each one value for every power-down that
    # follows a rising edge, or one each; the buffer enters power-down, and
    # OUT steps, entry_delay after the crossing.
    responses = iter(responses)
    currents = iter(currents[1:] if high else currents)
    entered = sum(rising for _, rising in edges)
    entries, spikes, drifts = (iter(numpy.broadcast_to(values, entered))
                               for values in (entry, spike, drift))
    for instant, rising in edges:
        later = time > instant
        s = time[later] - instant
        level = numpy.interp(instant, time, out)
        if rising:
            stepped = numpy.maximum(s - entry_delay, 0)
            out[later] = (level + next(entries) * (1 - numpy.exp(-stepped / ENTRY_TAU))
                          + next(spikes) * s / ENTRY_TAU * numpy.exp(1 - s / ENTRY_TAU)
                          + next(drifts) * s)
            core[later] = numpy.interp(instant, time, core) * numpy.exp(-s / ENTRY_TAU)
            supply[time > instant + entry_delay] = next(currents)
        else:
            response = next(responses)
            begin = level if response.start is None else response.start
            s = numpy.maximum(s - response.delay, 0)
            ringing = numpy.sin(2 * math.pi * RING_HZ * s)
            out[later] = (response.final + (begin - response.final) * numpy.exp(-s / response.tau)
                          + response.bump * s / BUMP_TIME * numpy.exp(1 - s / BUMP_TIME)
                          + response.ring * ringing * (s < response.ring_until))
            rise = 1 - numpy.exp(-s / response.core_tau)
            core[later] = response.core_final * rise * (1 + response.core_ring * ringing)
            supply[later] = numpy.interp(instant, time, supply) + RUNNING_UA * rise
    return dict(time=time, vdd_v=VDD * numpy.minimum(time, RAMP) / RAMP, pd_logic=pd_logic,
                out_v=out, core_ua=core, supply_ua=supply)


def slow_record(responses=(Response(), Response()), edges=SLOW_DECK, stop=SLOW_STOP, **options):
    return record(responses, edges=edges, stop=stop, edge=SLOW_EDGE, **options)


def write_record(path, columns):
    columns = dict(columns)
    write(path, "time", columns.pop("time"), **columns)


def mismatch_record(response=Response(start=0.29), stop=MISMATCH_STOP):
    return record((response,), edges=MISMATCH_EDGES, high=False, stop=stop, currents=(0.02,))


def wake_figures(folder, columns):
    write_record(folder / "wake.txt", columns)
    result = run("wake.py", folder, "--design-ua", str(DESIGN_UA))
    assert result.returncode == 0, result.stderr
    return figures(result), result


def fails(folder, text=None):
    result = run("wake.py", folder, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert "=" not in result.stdout
    if text is not None:
        assert text in result.stderr
    return result


# Power-downs and wake windows

def test_power_downs_of_the_wake_deck():
    columns = record()
    intervals = wake.power_downs(columns["time"], columns["pd_logic"])
    # A power-down starts where PD's edge leaves its low level, half an edge
    # before its crossing, at the sample at or before that
    assert [interval.start for interval in intervals] == pytest.approx(
        [0, HELD_RISE - EDGE / 2 - STEP / 2], abs=STEP / 2 + 1e-12)
    assert [interval.stop for interval in intervals] == pytest.approx([COLD_FALL, HELD_FALL],
                                                                      abs=1e-12)
    assert [interval.entered for interval in intervals] == [False, True]
    assert [interval.ended for interval in intervals] == [True, True]


def test_power_down_to_the_record_end():
    columns = record((), edges=MISMATCH_EDGES[:1], high=False, stop=40e-6, currents=(0.02,))
    intervals = wake.power_downs(columns["time"], columns["pd_logic"])
    assert len(intervals) == 1
    assert intervals[0].start == pytest.approx(MISMATCH_EDGES[0][0] - EDGE / 2 - STEP / 2,
                                               abs=STEP / 2 + 1e-12)
    assert intervals[0].stop == pytest.approx(40e-6, abs=1e-12)
    assert intervals[0].entered and not intervals[0].ended


def test_figures_of_the_wake_deck(tmp_path):
    values, result = wake_figures(tmp_path, record())
    assert list(values) == ["wake_cold_us", "wake_held_us", "wake_us", "pd_glitch_mv",
                            "pd_current_ua", "drift_mv_per_us", "core_final_ua"]
    assert "note:" not in result.stdout


# Wake times

@pytest.mark.parametrize("tau", [0.4e-6, 1e-6, 2e-6])
def test_cold_start_from_zero(tmp_path, tau):
    values, _ = wake_figures(tmp_path, record((Response(tau=tau), Response())))
    assert values["wake_cold_us"] == pytest.approx(tau * math.log(1e3) * 1e6, rel=0.01)
    assert values["wake_held_us"] == pytest.approx(0.3 * math.log(20), rel=0.01)
    assert values["wake_us"] == values["wake_cold_us"]


@pytest.mark.parametrize("tau", [0.4e-6, 1e-6])
def test_held_start_dips_and_returns(tmp_path, tau):
    values, _ = wake_figures(tmp_path, record((Response(), Response(tau=tau, start=0.27))))
    assert values["wake_held_us"] == pytest.approx(tau * math.log(1e2) * 1e6, rel=0.01)
    assert values["pd_glitch_mv"] == pytest.approx(30, rel=0.03)


@pytest.mark.parametrize("held", [False, True])
def test_core_settles_after_the_output(tmp_path, held):
    late = Response(tau=0.4e-6, start=0.27 if held else None, core_tau=2e-6)
    responses = (Response(), late) if held else (late, Response())
    values, _ = wake_figures(tmp_path, record(responses))
    name = "wake_held_us" if held else "wake_cold_us"
    assert values[name] == pytest.approx(2 * math.log(20), rel=0.01)


@pytest.mark.parametrize("cold_tau, held_tau", [(1e-6, 0.3e-6), (0.3e-6, 1e-6)])
def test_cold_and_held_in_both_orders(tmp_path, cold_tau, held_tau):
    values, _ = wake_figures(tmp_path, record((Response(tau=cold_tau),
                                               Response(tau=held_tau, start=0.27))))
    cold = cold_tau * math.log(1e3) * 1e6
    held = held_tau * math.log(1e2) * 1e6
    assert values["wake_cold_us"] == pytest.approx(cold, rel=0.01)
    assert values["wake_held_us"] == pytest.approx(held, rel=0.01)
    assert values["wake_us"] == pytest.approx(max(cold, held), rel=0.01)


@pytest.mark.parametrize("cold_ua, held_ua", [(1.9, 1.6), (1.6, 1.9)])
def test_core_final_of_the_last_wake(tmp_path, cold_ua, held_ua):
    values, _ = wake_figures(tmp_path, record((Response(core_final=cold_ua),
                                               Response(core_final=held_ua))))
    assert values["core_final_ua"] == pytest.approx(held_ua, rel=1e-4)


def test_cold_start_alone(tmp_path):
    columns = record((Response(),), edges=DECK[:1], stop=60e-6)
    values, _ = wake_figures(tmp_path, columns)
    assert list(values) == ["wake_cold_us", "wake_us", "pd_glitch_mv", "pd_current_ua",
                            "core_final_ua"]
    assert values["wake_us"] == pytest.approx(0.5 * math.log(1e3), rel=0.01)


def test_held_start_alone(tmp_path):
    values, _ = wake_figures(tmp_path, mismatch_record())
    assert list(values) == ["wake_held_us", "wake_us", "pd_glitch_mv", "pd_current_ua",
                            "drift_mv_per_us", "core_final_ua"]
    assert values["wake_us"] == pytest.approx(0.5 * math.log(0.01 / 3e-4), rel=0.01)


# Wakes that never settle

@pytest.mark.parametrize("held, response", [
    (True, Response(ring=1e-3)),
    (False, Response(ring=1e-3)),
    (True, Response(core_ring=0.1)),
])
def test_never_settles_gets_the_window(tmp_path, held, response):
    responses = (Response(), response) if held else (response, Response())
    values, result = wake_figures(tmp_path, record(responses))
    # The cold wake's window ends where the held power-down's edge begins
    window = STOP - HELD_FALL if held else HELD_RISE - COLD_FALL
    name = "wake_held_us" if held else "wake_cold_us"
    assert values[name] == pytest.approx(window * 1e6, abs=2 * EDGE * 1e6)
    assert values["wake_us"] == pytest.approx(window * 1e6, abs=2 * EDGE * 1e6)
    assert "never settled" in result.stdout


def test_ringing_that_stops(tmp_path):
    # Last exit of a 1 mV sine from the 0.3 mV band before it stops at 12 us
    values, result = wake_figures(tmp_path, record((Response(), Response(ring=1e-3,
                                                                        ring_until=12e-6))))
    expected = 12 - math.asin(0.3) / (2 * math.pi)
    assert values["wake_held_us"] == pytest.approx(expected, abs=0.01)
    assert "note:" not in result.stdout


# Glitches

@pytest.mark.parametrize("entry", [12e-3, -12e-3])
def test_entry_step(tmp_path, entry):
    values, _ = wake_figures(tmp_path, record(entry=entry))
    assert values["pd_glitch_mv"] == pytest.approx(12, rel=1e-3)


@pytest.mark.parametrize("spike", [15e-3, -15e-3])
def test_entry_spike(tmp_path, spike):
    values, _ = wake_figures(tmp_path, record(spike=spike))
    assert values["pd_glitch_mv"] == pytest.approx(15, rel=1e-3)


@pytest.mark.parametrize("held", [False, True])
def test_overshoot_above_the_final_value(tmp_path, held):
    overshoot = Response(tau=0.15e-6, bump=8e-3)
    responses = (Response(), overshoot) if held else (overshoot, Response())
    values, _ = wake_figures(tmp_path, record(responses))
    assert values["pd_glitch_mv"] == pytest.approx(8, abs=0.05)


def test_undershoot_below_the_level_at_the_wake(tmp_path):
    # The held level drifts to 0.295 V, so an 11 mV dip under 0.3 V is 6 mV out
    columns = record((Response(), Response(tau=0.15e-6, bump=-11e-3)), drift=-0.25e3)
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_glitch_mv"] == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("entry, bump, expected", [(-12e-3, 8e-3, 12), (-5e-3, 14e-3, 14)])
def test_larger_glitch_of_entry_and_wake(tmp_path, entry, bump, expected):
    columns = record((Response(), Response(tau=0.15e-6, bump=bump)), entry=entry)
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_glitch_mv"] == pytest.approx(expected, abs=0.05)


# Power-down current and drift

@pytest.mark.parametrize("currents", [(0.02, 0.6), (0.6, 0.02)])
def test_larger_power_down_current(tmp_path, currents):
    values, _ = wake_figures(tmp_path, record(currents=currents))
    assert values["pd_current_ua"] == pytest.approx(0.6, rel=1e-6)


def test_current_over_the_last_10_us(tmp_path):
    # 5 uA in the held power-down's first 9.5 us, 0.1 uA in its last 10.5 us
    columns = record(currents=(0.02, 0.1))
    early = (columns["time"] > HELD_RISE) & (columns["time"] < HELD_FALL - 10.5e-6)
    columns["supply_ua"][early] = 5.0
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_current_ua"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("drift", [2e3, -1.5e3])
def test_drift(tmp_path, drift):
    values, _ = wake_figures(tmp_path, record(drift=drift, entry=-4e-3))
    assert values["drift_mv_per_us"] == pytest.approx(drift * 1e-3, rel=1e-4)


def test_drift_over_the_last_10_us(tmp_path):
    # OUT bends as s squared; the line's slope is its slope 5 us before the wake
    columns = record()
    held = (columns["time"] > HELD_RISE) & (columns["time"] <= HELD_FALL)
    s = columns["time"][held] - HELD_RISE
    columns["out_v"][held] += 5e7 * s**2
    values, _ = wake_figures(tmp_path, columns)
    assert values["drift_mv_per_us"] == pytest.approx(2 * 5e7 * 15e-6 * 1e-3, rel=1e-3)


@pytest.mark.parametrize("drifts", [(2e3, -3e3), (-3e3, 2e3)])
def test_largest_drift_keeps_its_sign(tmp_path, drifts):
    edges = DECK + ((110e-6, True), (130e-6, False))
    columns = record((Response(),) * 3, edges=edges, stop=160e-6, currents=(0.02,) * 3,
                     drift=drifts)
    values, _ = wake_figures(tmp_path, columns)
    assert values["drift_mv_per_us"] == pytest.approx(-3, rel=1e-4)


def test_drift_within_the_first_microsecond_is_entry(tmp_path):
    # The microsecond runs from the start of PD's edge, 10 to 20 ns before the
    # record's drift begins
    values, _ = wake_figures(tmp_path, record(drift=3e3))
    assert values["pd_glitch_mv"] == pytest.approx(3, rel=0.025)


# Records that cannot be measured

def test_missing_file(tmp_path):
    write_record(tmp_path / "mm_wake.txt", record())
    fails(tmp_path, "wake.txt")


@pytest.mark.parametrize("old, new", [
    ("vdd_v", "vdd"),
    ("pd_logic", "pd"),
    ("out_v", "out"),
    ("core_ua", "core"),
    ("supply_ua", "supply"),
    ("e-05", "e-0x"),
    ("e-05", "nan"),
])
def test_garbled_file(tmp_path, old, new):
    write_record(tmp_path / "wake.txt", record())
    replace_in(tmp_path / "wake.txt", old, new)
    fails(tmp_path, "wake.txt")


@pytest.mark.parametrize("columns", [
    record((), edges=(), high=False, stop=40e-6),
    record((), edges=(), high=True, stop=40e-6),
    record((), edges=MISMATCH_EDGES[:1], high=False, stop=40e-6, currents=(0.02,)),
])
def test_no_falling_edge(tmp_path, columns):
    write_record(tmp_path / "wake.txt", columns)
    fails(tmp_path, "never falls")


@pytest.mark.parametrize("edges", [
    ((8e-6, False), (HELD_RISE, True), (HELD_FALL, False)),
    ((COLD_FALL, False), (HELD_FALL - 9e-6, True), (HELD_FALL, False)),
])
def test_short_power_down(tmp_path, edges):
    write_record(tmp_path / "wake.txt", record(edges=edges))
    fails(tmp_path, "shorter than")


def test_too_few_rows(tmp_path):
    columns = record()
    pick = numpy.linspace(0, len(columns["time"]) - 1, 19).astype(int)
    write_record(tmp_path / "wake.txt", {name: values[pick] for name, values in columns.items()})
    fails(tmp_path, "rows")


def test_time_going_back(tmp_path):
    columns = record()
    columns["time"][[100, 101]] = columns["time"][[101, 100]]
    write_record(tmp_path / "wake.txt", columns)
    fails(tmp_path, "not increasing")


def test_command_line(tmp_path):
    write_record(tmp_path / "wake.txt", record())
    result = run("wake.py", tmp_path, "--design-ua", str(DESIGN_UA), separate=True)
    assert result.returncode == 0, result.stderr
    assert sorted(figures(result)) == ["core_final_ua", "drift_mv_per_us", "pd_current_ua",
                                       "pd_glitch_mv", "wake_cold_us", "wake_held_us", "wake_us"]


# Design current

@pytest.mark.parametrize("core_final", [DESIGN_UA / 3, DESIGN_UA * 3, 0.001])
def test_core_off_its_design_current_never_woke(tmp_path, core_final):
    # OUT settles quickly, but the core ends off its design current
    columns = record((Response(), Response(core_final=core_final)))
    values, result = wake_figures(tmp_path, columns)
    assert values["wake_held_us"] == pytest.approx((STOP - HELD_FALL) * 1e6, rel=1e-3)
    assert values["wake_cold_us"] < 5
    assert "never settled" in result.stdout


def test_design_current_is_required(tmp_path):
    write_record(tmp_path / "wake.txt", record())
    result = run("wake.py", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_entry_that_begins_with_the_edge(tmp_path):
    # OUT steps 5 mV as soon as PD starts to rise, before its crossing: the
    # step is the entry's, and the cold wake before it still settled
    columns = record()
    moving = (columns["time"] > HELD_RISE - EDGE / 2) & (columns["time"] < HELD_RISE + STEP / 2)
    columns["out_v"][moving] -= 5e-3
    values, result = wake_figures(tmp_path, columns)
    assert values["pd_glitch_mv"] == pytest.approx(5, rel=1e-3)
    assert values["wake_cold_us"] < 5
    assert "never settled" not in result.stdout


# Slow edges of PD

def test_power_downs_with_slow_edges():
    columns = slow_record()
    intervals = wake.power_downs(columns["time"], columns["pd_logic"])
    # Each edge leaves its level at 1 % of the swing, a tenth of a microsecond
    # into the edge, and reaches the other at 99 %, a tenth before its end
    half = SLOW_EDGE / 2
    inside = 0.01 * SLOW_EDGE
    assert [interval.start for interval in intervals] == pytest.approx(
        [0, SLOW_HELD_RISE - half + inside], abs=STEP + 1e-12)
    assert [interval.high_start for interval in intervals] == pytest.approx(
        [0, SLOW_HELD_RISE + half - inside], abs=STEP + 1e-12)
    assert [interval.high_stop for interval in intervals] == pytest.approx(
        [SLOW_COLD_FALL - half + inside, SLOW_HELD_FALL - half + inside], abs=STEP + 1e-12)
    assert [interval.stop for interval in intervals] == pytest.approx(
        [SLOW_COLD_FALL, SLOW_HELD_FALL], abs=1e-12)


@pytest.mark.parametrize("delay", [1e-6, 5.5e-6])
def test_entry_late_in_a_slow_edge(tmp_path, delay):
    # OUT steps 15 mV 6 us after the rising edge starts, or 0.5 us after the
    # edge has reached its high level
    columns = slow_record(entry=-15e-3, entry_delay=delay)
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_glitch_mv"] == pytest.approx(15, rel=1e-3)

    # A microsecond from the edge's start sees nothing of it
    held = wake.power_downs(columns["time"], columns["pd_logic"])[1]
    assert wake.entry_glitch(columns["time"], columns["out_v"], held.start,
                             held.start + wake.ENTRY_SPAN) < 1e-9


def test_entry_ends_a_microsecond_after_the_supply_falls(tmp_path):
    # The buffer enters power-down 1 us after the crossing of a 10 us edge and
    # OUT steps 6 mV; OUT also drifts 4 mV/us from the crossing. The window
    # ends 1 us after the supply falls (2 us of drift, 14 mV), not 1 us after
    # PD reaches its high level (6 us of drift, 30 mV).
    columns = slow_record(entry=-6e-3, drift=-4e3, entry_delay=1e-6)
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_glitch_mv"] == pytest.approx(14, rel=0.01)


def test_supply_that_never_falls(tmp_path):
    # PD rises but the buffer keeps drawing its running current
    columns = record(currents=(0.02, wake.ENTRY_SHARE * RUNNING_UA * 1.01))
    write_record(tmp_path / "wake.txt", columns)
    fails(tmp_path, "never falls")


@pytest.mark.parametrize("cold_delay, held_delay", [(2e-6, 4e-6), (4e-6, 2e-6)])
def test_slow_falling_edge_wakes_from_the_crossing(tmp_path, cold_delay, held_delay):
    # OUT and the core start some us after the crossing, as the power-down
    # releases part-way down the edge
    columns = slow_record((Response(tau=1e-6, delay=cold_delay),
                           Response(tau=0.4e-6, start=0.27, delay=held_delay)))
    values, result = wake_figures(tmp_path, columns)
    cold = cold_delay + 1e-6 * math.log(1e3)
    held = held_delay + 0.4e-6 * math.log(1e2)
    assert values["wake_cold_us"] == pytest.approx(cold * 1e6, rel=0.01)
    assert values["wake_held_us"] == pytest.approx(held * 1e6, rel=0.01)
    assert values["pd_glitch_mv"] == pytest.approx(30, rel=0.03)
    assert "note:" not in result.stdout


def test_drift_down_a_slow_falling_edge_is_not_the_wake(tmp_path):
    # OUT drifts from 0.3 to 0.28 V while PD falls to its crossing, stays
    # there 2 us and rises back without overshoot: the level at the wake is
    # the one at the crossing, so there is no excursion
    half = SLOW_EDGE / 2
    columns = slow_record((Response(), Response(start=0.28, delay=2e-6)))
    time = columns["time"]
    falling = (time > SLOW_HELD_FALL - half) & (time <= SLOW_HELD_FALL)
    columns["out_v"][falling] -= 20e-3 * (time[falling] - (SLOW_HELD_FALL - half)) / half
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_glitch_mv"] < 0.01


def test_current_before_a_slow_falling_edge(tmp_path):
    # The PD inverter draws 20 uA once PD's slow falling edge has started
    columns = slow_record(currents=(0.02, 0.1))
    time, pd_logic = columns["time"], columns["pd_logic"]
    falling = (pd_logic < 0.99) & (time > SLOW_HELD_FALL - SLOW_EDGE) & (time <= SLOW_HELD_FALL)
    columns["supply_ua"][falling] = 20.0
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_current_ua"] == pytest.approx(0.1, rel=1e-3)


def test_drift_before_a_slow_falling_edge(tmp_path):
    # OUT drifts 1 mV/us at PD's high level, and 3 mV/us more once PD's
    # falling edge has started
    columns = slow_record(drift=1e3)
    time = columns["time"]
    falling = (time > SLOW_HELD_FALL - SLOW_EDGE / 2) & (time <= SLOW_HELD_FALL)
    columns["out_v"][falling] += 3e3 * (time[falling] - (SLOW_HELD_FALL - SLOW_EDGE / 2))
    values, _ = wake_figures(tmp_path, columns)
    assert values["drift_mv_per_us"] == pytest.approx(1, rel=0.01)


@pytest.mark.parametrize("entries", [(-8e-3, 15e-3), (15e-3, -8e-3)])
@pytest.mark.parametrize("edge", [EDGE, SLOW_EDGE])
def test_larger_of_two_entries(tmp_path, entries, edge):
    # Two held power-downs, each entered with its own step
    half = edge / 2
    edges = ((SLOW_COLD_FALL, False), (SLOW_HELD_RISE, True), (SLOW_HELD_FALL, False),
             (150e-6 + half, True), (190e-6 + half, False))
    columns = record((Response(),) * 3, edges=edges, stop=230e-6, currents=(0.02,) * 3,
                     entry=entries, edge=edge, entry_delay=0.5e-6)
    values, _ = wake_figures(tmp_path, columns)
    assert values["pd_glitch_mv"] == pytest.approx(15, rel=1e-3)


@pytest.mark.parametrize("edges, stop", [
    # The held power-down is 12 us long, but at its high level for 2 us
    (((SLOW_COLD_FALL, False), (SLOW_HELD_RISE, True), (SLOW_HELD_RISE + 12e-6, False)),
     SLOW_HELD_RISE + 40e-6),
    # The record ends within the rising edge
    (((SLOW_COLD_FALL, False), (SLOW_HELD_RISE, True)), SLOW_HELD_RISE + 2e-6),
])
def test_slow_power_down_too_short(tmp_path, edges, stop):
    write_record(tmp_path / "wake.txt", slow_record(edges=edges, stop=stop))
    fails(tmp_path, "shorter than")


@pytest.mark.parametrize("old, new", [("pd_logic", "pd"), ("e-05", "nan")])
def test_garbled_slow_record(tmp_path, old, new):
    write_record(tmp_path / "wake.txt", slow_record())
    replace_in(tmp_path / "wake.txt", old, new)
    fails(tmp_path, "wake.txt")


def test_missing_slow_record(tmp_path):
    write_record(tmp_path / "mm_wake.txt", slow_record())
    fails(tmp_path, "wake.txt")
