import os
from dataclasses import dataclass

import numpy

import bench
import oppoint
import table
from bench import Undecided
from table import DataError

MINIMUM_POINTS = 10


@dataclass
class Crossing:
    frequency: float
    phase_deg: float
    downward: bool

    @property
    def margin_deg(self):
        return 180.0 + self.phase_deg


@dataclass
class Loop:
    gain_db: float
    crossings: list
    gm_db: float
    phase_reaches_180: bool

    @property
    def ugb_hz(self):
        return next(crossing.frequency for crossing in self.crossings if crossing.downward)

    @property
    def pm_deg(self):
        return min(crossing.margin_deg for crossing in self.crossings)


def analyse(frequency, gain, source="loop gain"):
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise DataError(f"{source}: frequency is not positive and strictly increasing")
    if numpy.any(gain == 0):
        raise Undecided(f"{source}: loop gain is exactly zero at some frequency")

    # Magnitude and continuous phase
    magnitude_db = 20.0 * numpy.log10(numpy.abs(gain))
    phase_deg = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    log_frequency = numpy.log10(frequency)
    if abs(phase_deg[0]) >= 90.0:
        raise Undecided(f"{source}: phase at the lowest frequency is {phase_deg[0]:.1f} deg, "
                        "so the loop is not negative feedback there")

    # Every 0 dB crossing
    above = magnitude_db > 0.0
    crossings = []
    for index in numpy.flatnonzero(above[:-1] != above[1:]):
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        crossings.append(Crossing(
            frequency=10.0 ** interpolate(log_frequency, index, share),
            phase_deg=interpolate(phase_deg, index, share),
            downward=bool(above[index])))
    if above[-1]:
        raise Undecided(f"{source}: loop gain is still above 0 dB at the highest frequency")
    if not crossings:
        raise Undecided(f"{source}: loop gain never crosses 0 dB")

    # Gain margin at the first -180 deg phase crossing
    lagging = phase_deg <= -180.0
    starts = numpy.flatnonzero(~lagging[:-1] & lagging[1:])
    if len(starts):
        index = starts[0]
        share = (phase_deg[index] + 180.0) / (phase_deg[index] - phase_deg[index + 1])
        gm_db = -interpolate(magnitude_db, index, share)
    else:
        gm_db = -magnitude_db[-1]

    return Loop(gain_db=float(magnitude_db[0]), crossings=crossings,
                gm_db=float(gm_db), phase_reaches_180=bool(len(starts)))


def interpolate(values, index, share):
    return float(values[index] + share * (values[index + 1] - values[index]))


def read_loop(path):
    data = table.read(path, MINIMUM_POINTS)
    return analyse(data.scale, data.complex("loopgain"), os.path.basename(path))


def main():
    arguments = bench.parser()
    arguments.add_argument("--core-ua", type=bench.positive, required=True, help="design core current, uA")
    arguments = arguments.parse_args()
    folder = bench.directory(arguments)

    # Operating point
    # The loop figures are only printed for a sane one.
    oppoint.report(folder, arguments.core_ua)

    # Loop figures
    loop = read_loop(os.path.join(folder, "loop_ac.txt"))
    bench.figure("gain_db", loop.gain_db)
    bench.figure("ugb_mhz", loop.ugb_hz / 1e6)
    bench.figure("pm_deg", loop.pm_deg)
    bench.figure("gm_db", loop.gm_db)
    bench.figure("crossings", len(loop.crossings))
    if not loop.phase_reaches_180:
        bench.note("phase never reaches -180 deg; gm_db is taken at the last frequency")


if __name__ == "__main__":
    bench.run(main)
