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
EDGE_START = 0.01
QUIESCENT_SPAN = 10e-6
TAIL_SHARE = 0.1
OUT_BAND = 1e-3
CORE_BAND = 5e-2


@dataclass
class Connection:
    start: float
    instant: float


@dataclass
class Result:
    connection: Connection
    window: float
    final: float
    settled: bool
    recover: float
    drive_peak_ma: float
    quiescent_ua: float
    drive: float
    core_final_ua: float
    notes: list


def read_record(path):
    return table.read_time(path, MINIMUM_POINTS, "connect_v", "out_v", "branch_ma", "core_ua",
                           "supply_ua", "cload_f")


def connection(time, connect_v, source="record"):
    """The switch's one closing: the instant at which its control crosses half
    its swing, found by linear interpolation, and the last sample before it at
    1 % of the swing or under, where OUT may start to move."""
    high = connect_v > THRESHOLD
    if high[0]:
        raise Undecided(f"{source}: the switch is closed from the start, so there is no event")
    edges = numpy.flatnonzero(high[1:] != high[:-1])
    if not len(edges):
        raise Undecided(f"{source}: the switch never closes")
    if len(edges) > 1:
        raise DataError(f"{source}: the switch opens again at {time[edges[1]]:g} s")
    index = edges[0]
    share = (THRESHOLD - connect_v[index]) / (connect_v[index + 1] - connect_v[index])
    instant = float(time[index] + share * (time[index + 1] - time[index]))
    before = numpy.flatnonzero((time < instant) & (connect_v <= EDGE_START))
    start = float(time[before[-1]]) if len(before) else float(time[0])
    return Connection(start=start, instant=instant)


def load(cload_f, source="record"):
    value = float(cload_f[0])
    if not value > 0 or numpy.any(cload_f != value):
        raise DataError(f"{source}: cload_f is not one positive value")
    return value


def output_ma(time, out_v, branch_ma, cload):
    """Current that the IP sources into OUT: the branch's current plus that of
    the load capacitor, whose dV/dt is taken on the simulator's own points.
    A repeated instant keeps its last sample."""
    keep = numpy.append(numpy.diff(time) > 0, True)
    time, out_v, branch_ma = time[keep], out_v[keep], branch_ma[keep]
    return time, branch_ma + cload * numpy.gradient(out_v, time) * 1e3


def analyse(time, connect_v, out_v, branch_ma, core_ua, supply_ua, cload_f, design_ua,
            source="record"):
    event = connection(time, connect_v, source)
    cload = load(cload_f, source)
    stop = float(time[-1])

    # Quiescent state before the event
    # OUT must be settled there, or neither the current nor the event means much.
    quiet = event.start - QUIESCENT_SPAN
    if quiet < time[0]:
        raise DataError(f"{source}: the switch closes {event.start - time[0]:g} s into the "
                        f"record, less than {QUIESCENT_SPAN:g} s")
    quiescent = transient.mean_over(time, supply_ua, quiet, event.start)
    if not quiescent > 0:
        raise Undecided(f"{source}: the quiescent supply current is {quiescent:g} uA")
    _, before = transient.segment(time, out_v, quiet, event.start)
    level = float(numpy.mean(before))
    if numpy.any(numpy.abs(before - level) > OUT_BAND * abs(level)):
        raise Undecided(f"{source}: OUT moves by {numpy.ptp(before):g} V in the "
                        f"{QUIESCENT_SPAN * 1e6:g} us before the switch closes")

    # Peak output current
    instants, current = output_ma(time, out_v, branch_ma, cload)
    peak = float(numpy.max(current[instants >= event.start]))

    # Final values
    t, out = transient.segment(time, out_v, event.instant, stop)
    _, core = transient.segment(time, core_ua, event.instant, stop)
    tail_start = stop - TAIL_SHARE * (stop - event.instant)
    tail = t >= tail_start
    if numpy.count_nonzero(tail[1:-1]) < 2:
        raise DataError(f"{source}: too few points in the last 10 % of the record after the "
                        f"switch closes")
    final = transient.mean_over(t, out, tail_start, stop)
    core_final = transient.mean_over(t, core, tail_start, stop)

    # Recovery into the band
    # OUT must stay in its band over the whole tail and the core near its
    # design current, or the recovery is the whole window.
    error = out - final
    limit = OUT_BAND * abs(final)
    settled = (oppoint.biased(core_final, design_ua)
               and not numpy.any(numpy.abs(error[tail]) > limit)
               and not numpy.any(numpy.abs(core[tail] - core_final) > CORE_BAND * core_final))
    window = stop - event.instant
    if settled:
        instant = transient.last_exit(t, error, limit)
        recover = 0.0 if instant is None else instant - event.instant
    else:
        recover = window

    notes = []
    if not settled:
        notes.append(f"{source}: OUT never settled after the switch closed at "
                     f"{event.instant:g} s (OUT ends at {final:g} V, core at {core_final:g} uA), "
                     f"so its recovery is the window's {window * 1e6:g} us")
    return Result(connection=event, window=window, final=final, settled=settled,
                  recover=float(recover), drive_peak_ma=peak, quiescent_ua=quiescent,
                  drive=peak * 1e3 / quiescent, core_final_ua=core_final, notes=notes)


def measure_record(path, design_ua):
    return analyse(*read_record(path), design_ua, source=os.path.basename(path))


def main():
    folder, design_ua = bench.design_run()
    result = measure_record(os.path.join(folder, "drive.txt"), design_ua)

    bench.figure("recover_us", result.recover * 1e6)
    bench.figure("drive_peak_ma", result.drive_peak_ma)
    bench.figure("quiescent_ua", result.quiescent_ua)
    bench.figure("drive", result.drive)
    bench.figure("core_final_ua", result.core_final_ua)
    for text in result.notes:
        bench.note(text.replace("=", " "))


if __name__ == "__main__":
    bench.run(main)
