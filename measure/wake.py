import os
from dataclasses import dataclass

import numpy

import bench
import oppoint
import table
import transient
from bench import Undecided
from table import DataError

MINIMUM_POINTS = 20
THRESHOLD = 0.5
LOW_LEVEL = 0.01
HIGH_LEVEL = 0.99
TAIL_SHARE = 0.1
OUT_BAND = 1e-3
CORE_BAND = 5e-2
ENTRY_SPAN = 1e-6
ENTRY_SHARE = 0.1
OPERATING_SPAN = 1e-6
CURRENT_SPAN = 10e-6
DRIFT_SPAN = 10e-6
DRIFT_POINTS = 1001


@dataclass
class PowerDown:
    start: float
    high_start: float
    high_stop: float
    stop: float
    entered: bool
    ended: bool


@dataclass
class Wake:
    edge_time: float
    window: float
    held: bool
    initial: float
    final: float
    core_final_ua: float
    settled: bool
    wake: float
    glitch: float


@dataclass
class Result:
    power_downs: list
    wakes: list
    wake_cold: float | None
    wake_held: float | None
    wake: float
    glitch: float
    current_ua: float
    drift: float | None
    core_final_ua: float
    notes: list


def read_record(path):
    time, _, pd_logic, out_v, core_ua, supply_ua = table.read_time(
        path, MINIMUM_POINTS, "vdd_v", "pd_logic", "out_v", "core_ua", "supply_ua")
    return time, pd_logic, out_v, core_ua, supply_ua


def crossings(time, pd_logic):
    """Instants at which PD crosses half its swing, found by linear
    interpolation, each with True for a rising edge."""
    high = pd_logic > THRESHOLD
    edges = []
    for index in numpy.flatnonzero(high[1:] != high[:-1]):
        share = (THRESHOLD - pd_logic[index]) / (pd_logic[index + 1] - pd_logic[index])
        instant = time[index] + share * (time[index + 1] - time[index])
        edges.append((float(instant), bool(high[index + 1])))
    return edges


def rise_start(time, pd_logic, instant):
    """Instant at which a rising edge of PD that crosses half its swing at
    instant leaves its low level: the last sample before it at 1 % of the
    swing or under. OUT may move as soon as PD does."""
    before = numpy.flatnonzero((time < instant) & (pd_logic <= LOW_LEVEL))
    return float(time[before[-1]]) if len(before) else float(time[0])


def rise_end(time, pd_logic, instant):
    """Instant at which a rising edge of PD that crosses half its swing at
    instant reaches its high level: the first sample after it at 99 % of the
    swing or over, or the record's end."""
    after = numpy.flatnonzero((time > instant) & (pd_logic >= HIGH_LEVEL))
    return float(time[after[0]]) if len(after) else float(time[-1])


def fall_start(time, pd_logic, instant):
    """Instant at which a falling edge of PD that crosses half its swing at
    instant leaves its high level: the last sample before it at 99 % of the
    swing or over."""
    before = numpy.flatnonzero((time < instant) & (pd_logic >= HIGH_LEVEL))
    return float(time[before[-1]]) if len(before) else float(time[0])


def power_downs(time, pd_logic):
    """Each power-down runs from the start of PD's rising edge (or the record's
    start) to its falling edge's crossing (or the record's end), and holds PD
    at its high level from high_start to high_stop."""
    intervals = []
    start = float(time[0]) if pd_logic[0] > THRESHOLD else None
    high_start = start
    entered = False
    for instant, rising in crossings(time, pd_logic):
        if rising:
            start, entered = rise_start(time, pd_logic, instant), True
            high_start = rise_end(time, pd_logic, instant)
        else:
            intervals.append(PowerDown(start, high_start, fall_start(time, pd_logic, instant),
                                       instant, entered, True))
            start = None
    if start is not None:
        intervals.append(PowerDown(start, high_start, float(time[-1]), float(time[-1]), entered,
                                   False))
    return intervals


def measure_wake(time, out_v, core_ua, start, stop, held, design_ua, source="record"):
    """The wake from PD's falling edge, timed from its crossing of half its
    swing at start, however slow the edge, to stop. OUT's level at the wake is
    its level at that crossing, so that its drift while PD is still above half
    its swing is not taken for an excursion."""
    t, out = transient.segment(time, out_v, start, stop)
    _, core = transient.segment(time, core_ua, start, stop)

    # Final values
    tail_start = stop - TAIL_SHARE * (stop - start)
    tail = t >= tail_start
    if numpy.count_nonzero(tail[1:-1]) < 2:
        raise DataError(f"{source}: too few points in the last 10 % of the wake at {start:g} s")
    initial = float(out[0])
    final = transient.mean_over(t, out, tail_start, stop)
    core_final = transient.mean_over(t, core, tail_start, stop)

    # Settling into both bands
    # The wake ends when the later of OUT and the core has last left its band.
    # A core that ends off its design current has not woken, however still.
    settled = oppoint.biased(core_final, design_ua)
    exits = [start]
    for values, value, band in ((out, final, OUT_BAND), (core, core_final, CORE_BAND)):
        error = values - value
        limit = band * abs(value)
        if not settled or numpy.any(numpy.abs(error[tail]) > limit):
            settled = False
            break
        instant = transient.last_exit(t, error, limit)
        if instant is not None:
            exits.append(instant)
    wake = max(exits) - start if settled else stop - start

    # Excursion beyond the path
    # OUT should move only from its level at the edge towards its final value.
    low, high = min(initial, final), max(initial, final)
    glitch = max(0.0, float(numpy.max(out - high)), float(numpy.max(low - out)))

    return Wake(edge_time=float(start), window=float(stop - start), held=held, initial=initial,
                final=final, core_final_ua=core_final, settled=settled, wake=float(wake),
                glitch=glitch)


def entered(time, supply_ua, interval, source="record"):
    """Instant at which the buffer has entered power-down: the first sample
    from the start of PD's rising edge at which the supply current is under a
    tenth of its mean over the microsecond before that edge. A slow edge trips
    the power-down part-way."""
    running = transient.mean_over(time, supply_ua, interval.start - OPERATING_SPAN, interval.start)
    off = numpy.flatnonzero((time >= interval.start) & (time <= interval.high_stop)
                            & (supply_ua < ENTRY_SHARE * running))
    if not len(off):
        raise Undecided(f"{source}: the supply current never falls under a tenth of its "
                        f"{running:g} uA after PD rises at {interval.start:g} s")
    return float(time[off[0]])


def entry_glitch(time, out_v, start, stop):
    """OUT's largest step from its level where PD's rising edge starts at
    start, until stop."""
    _, out = transient.segment(time, out_v, start, stop)
    return float(numpy.max(numpy.abs(out - out[0])))


def drift(time, out_v, stop):
    """Slope of the least-squares line through OUT over the last 10 us of a
    power-down before stop, where PD's falling edge starts, in V/s, on an even
    grid so that the simulator's steps do not weight it."""
    grid = numpy.linspace(stop - DRIFT_SPAN, stop, DRIFT_POINTS)
    slope = numpy.polyfit((grid - grid[0]) / DRIFT_SPAN, numpy.interp(grid, time, out_v), 1)[0]
    return float(slope / DRIFT_SPAN)


def analyse(time, pd_logic, out_v, core_ua, supply_ua, design_ua, source="record"):
    intervals = power_downs(time, pd_logic)

    # Power-down current
    # Taken where PD is at its high level: once its falling edge has started,
    # the PD inverter draws current.
    currents = []
    for interval in intervals:
        length = interval.high_stop - interval.high_start
        if length < CURRENT_SPAN:
            raise DataError(f"{source}: PD is at its high level for {length:g} s in the power-down "
                            f"at {interval.start:g} s, shorter than {CURRENT_SPAN:g} s")
        currents.append(transient.mean_over(time, supply_ua, interval.high_stop - CURRENT_SPAN,
                                            interval.high_stop))

    # Wakes
    # Each runs from a falling edge to the next rising edge or the record's end.
    wakes = []
    for index, interval in enumerate(intervals):
        if not interval.ended:
            continue
        stop = intervals[index + 1].start if index + 1 < len(intervals) else float(time[-1])
        wakes.append(measure_wake(time, out_v, core_ua, interval.stop, stop, interval.entered,
                                  design_ua, source))
    if not wakes:
        raise Undecided(f"{source}: PD never falls, so there is no wake")

    # Entry and drift
    # Drift is taken where OUT was left settled, not after the cold start.
    glitches = [wake.glitch for wake in wakes]
    drifts = []
    for interval in intervals:
        if interval.entered:
            stop = entered(time, supply_ua, interval, source) + ENTRY_SPAN
            glitches.append(entry_glitch(time, out_v, interval.start, stop))
            drifts.append(drift(time, out_v, interval.high_stop))

    cold = [wake.wake for wake in wakes if not wake.held]
    held = [wake.wake for wake in wakes if wake.held]
    notes = [f"{source}: the wake at {wake.edge_time:g} s never settled (core ends at "
             f"{wake.core_final_ua:g} uA), so its time is the window's {wake.window * 1e6:g} us"
             for wake in wakes if not wake.settled]
    return Result(power_downs=intervals, wakes=wakes,
                  wake_cold=max(cold) if cold else None,
                  wake_held=max(held) if held else None,
                  wake=max(wake.wake for wake in wakes),
                  glitch=max(glitches),
                  current_ua=max(currents),
                  drift=max(drifts, key=abs) if drifts else None,
                  core_final_ua=wakes[-1].core_final_ua,
                  notes=notes)


def measure_record(path, design_ua):
    return analyse(*read_record(path), design_ua, source=os.path.basename(path))


def main():
    folder, design_ua = bench.design_run()
    result = measure_record(os.path.join(folder, "wake.txt"), design_ua)

    if result.wake_cold is not None:
        bench.figure("wake_cold_us", result.wake_cold * 1e6)
    if result.wake_held is not None:
        bench.figure("wake_held_us", result.wake_held * 1e6)
    bench.figure("wake_us", result.wake * 1e6)
    bench.figure("pd_glitch_mv", result.glitch * 1e3)
    bench.figure("pd_current_ua", result.current_ua)
    if result.drift is not None:
        bench.figure("drift_mv_per_us", result.drift * 1e-3)
    bench.figure("core_final_ua", result.core_final_ua)
    for text in result.notes:
        bench.note(text.replace("=", " "))


if __name__ == "__main__":
    bench.run(main)
