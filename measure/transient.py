import os
from dataclasses import dataclass

import numpy

import table
from bench import Undecided
from table import DataError

MINIMUM_POINTS = 20
EDGE_SHARE = 0.5
TAIL_SHARE = 0.1
TAIL_AFTER = 1e-6


class NotFollowing(Undecided):
    pass


@dataclass
class Edge:
    start: int
    stop: int
    input_step: float


@dataclass
class Response:
    edge_time: float
    window: float
    initial: float
    final: float
    step: float
    settle: float
    settled: bool
    overshoot_pct: float
    tail: float


def read_record(path):
    return table.read_time(path, MINIMUM_POINTS, "vout", "vref")


def segment(time, values, start, stop):
    """The record from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                                 [numpy.interp(stop, time, values)]))
    return points, samples


def mean_over(time, values, start, stop):
    points, samples = segment(time, values, start, stop)
    return float(numpy.trapezoid(samples, points) / (stop - start))


def find_edges(time, vref, source="record"):
    # Monotonic runs of the reference
    change = numpy.diff(vref)
    tolerance = 1e-9 * max(numpy.ptp(vref), numpy.finfo(float).tiny)
    direction = numpy.where(numpy.abs(change) > tolerance, numpy.sign(change), 0.0)
    runs = []
    index = 0
    while index < len(direction):
        if direction[index] == 0:
            index += 1
            continue
        end = index
        while end + 1 < len(direction) and direction[end + 1] == direction[index]:
            end += 1
        runs.append((index, end + 1, vref[end + 1] - vref[index]))
        index = end + 1

    # Edges are the runs larger than half the largest one
    if not runs:
        raise DataError(f"{source}: vref never moves, fewer than two edges")
    largest = max(abs(size) for _, _, size in runs)
    starts = [(start, size) for start, _, size in runs if abs(size) > EDGE_SHARE * largest]
    if len(starts) < 2:
        raise DataError(f"{source}: {len(starts)} edge in vref, at least two needed")

    # Each window runs to the next edge
    stops = [start for start, _ in starts[1:]] + [len(time) - 1]
    return [Edge(start, stop, float(size)) for (start, size), stop in zip(starts, stops)]


def last_exit(time, error, limit):
    """Instant at which the error last leaves the band of +-limit, found by
    linear interpolation; None if it is never outside. The last sample must
    be inside the band."""
    outside = numpy.flatnonzero(numpy.abs(error) > limit)
    if not len(outside):
        return None
    last = outside[-1]
    bound = limit * numpy.sign(error[last])
    share = (error[last] - bound) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def measure_edge(time, vout, edge, band, source="record"):
    begin = time[edge.start]
    end = time[edge.stop]
    window = slice(edge.start, edge.stop + 1)
    t = time[window]
    v = vout[window]

    # Initial and final values
    tail_start = end - TAIL_SHARE * (end - begin)
    tail = t >= tail_start
    if numpy.count_nonzero(tail) < 2:
        raise DataError(f"{source}: too few points in the last 10 % of the window at {begin:g} s")
    initial = float(vout[edge.start])
    final = mean_over(t, v, tail_start, end)
    step = final - initial
    if step * edge.input_step <= 0 or abs(step) < 0.5 * abs(edge.input_step):
        raise NotFollowing(f"{source}: output moves {step:g} V for a {edge.input_step:g} V edge "
                           f"at {begin:g} s")

    # Settling into the band
    limit = band * abs(edge.input_step)
    error = v - final
    outside = numpy.abs(error) > limit
    settled = not numpy.any(outside[tail])
    if not settled:
        settle = end - begin
    else:
        instant = last_exit(t, error, limit)
        settle = 0.0 if instant is None else instant - begin

    # Overshoot in the direction of the step
    excursion = numpy.max(numpy.sign(step) * error)
    overshoot = 100.0 * max(0.0, excursion) / abs(step)

    # Tail: the largest distance from the final value from 1 us after the edge
    late = t >= begin + TAIL_AFTER
    if not numpy.any(late):
        raise DataError(f"{source}: the window at {begin:g} s ends within {TAIL_AFTER:g} s")
    tail_error = float(numpy.max(numpy.abs(error[late])))

    return Response(edge_time=float(begin), window=float(end - begin), initial=initial,
                    final=final, step=step, settle=float(settle), settled=settled,
                    overshoot_pct=float(overshoot), tail=tail_error)


def slew_v_per_us(time, vout, edge, response, source="record"):
    window = slice(edge.start, edge.stop + 1)
    t = time[window]
    fraction = (vout[window] - response.initial) / response.step
    instants = []
    for level in (0.2, 0.8):
        reached = numpy.flatnonzero(fraction >= level)
        if not len(reached) or reached[0] == 0:
            raise Undecided(f"{source}: output never crosses {100 * level:.0f} % of the step "
                            f"at {response.edge_time:g} s")
        index = reached[0]
        share = (level - fraction[index - 1]) / (fraction[index] - fraction[index - 1])
        instants.append(t[index - 1] + share * (t[index] - t[index - 1]))
    if instants[1] <= instants[0]:
        raise Undecided(f"{source}: 20 % to 80 % rise time is zero at {response.edge_time:g} s")
    return abs(response.step) * 0.6 / (instants[1] - instants[0]) / 1e6


def measure_record(path, band, slew=False):
    source = os.path.basename(path)
    time, vout, vref = read_record(path)
    responses = []
    slews = []
    for edge in find_edges(time, vref, source):
        response = measure_edge(time, vout, edge, band, source)
        responses.append(response)
        if slew:
            slews.append(slew_v_per_us(time, vout, edge, response, source))
    return responses, slews
