import math
import os

import numpy

import bench
import oppoint
import table
from table import DataError

MINIMUM_POINTS = 10

# Diagnostic ECG band, and the band up to 100 kHz from the same lowest frequency
BANDS = (("noise_ecg_uvrms", 0.05, 150.0), ("noise_100k_uvrms", 0.05, 1e5))
SPOTS = (("density_1hz_nv", 1.0), ("density_100hz_nv", 100.0), ("density_10khz_nv", 1e4))


def check(frequency, density, source="noise"):
    if len(frequency) < 2 or frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise DataError(f"{source}: frequency is not positive and strictly increasing")
    if numpy.any(density <= 0):
        raise DataError(f"{source}: noise density is zero or negative at some frequency")


def covered(frequency, low, high, source="noise"):
    if not frequency[0] <= low < high <= frequency[-1]:
        raise DataError(f"{source}: the record runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"the band from {low:g} to {high:g} Hz")


def density_at(frequency, density, at, source="noise"):
    """Density at one frequency, interpolated as a straight line in log-log."""
    check(frequency, density, source)
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{source}: {at:g} Hz is outside the record, "
                        f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(math.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(density))))


def rms(frequency, density, low, high, source="noise"):
    """Integrated noise over [low, high]: the square root of the integral of
    density squared. Between points the power density is taken as the power
    law through both ends, which is exact for white and 1/f noise."""
    check(frequency, density, source)
    covered(frequency, low, high, source)

    # Points inside the band, with the band edges interpolated
    inside = (frequency > low) & (frequency < high)
    f = numpy.concatenate(([low], frequency[inside], [high]))
    power = numpy.concatenate(([density_at(frequency, density, low, source)], density[inside],
                               [density_at(frequency, density, high, source)])) ** 2

    # Power law S = S1 (f / f1)^k on each segment
    ratio = f[1:] / f[:-1]
    slope = numpy.log(power[1:] / power[:-1]) / numpy.log(ratio)
    exponent = slope + 1.0
    near_one_over_f = numpy.abs(exponent) < 1e-9
    safe = numpy.where(near_one_over_f, 1.0, exponent)
    segment = numpy.where(near_one_over_f,
                          power[:-1] * f[:-1] * numpy.log(ratio),
                          power[:-1] * f[:-1] * (ratio ** safe - 1.0) / safe)
    return float(math.sqrt(numpy.sum(segment)))


def read_noise(path):
    data = table.read(path, MINIMUM_POINTS)
    frequency = data.scale
    density = data.real("inoise_spectrum")
    check(frequency, density, os.path.basename(path))
    return frequency, density


def main():
    arguments = bench.parser()
    arguments.add_argument("--core-ua", type=bench.positive, required=True, help="design core current, uA")
    arguments = arguments.parse_args()
    folder = bench.directory(arguments)

    # Operating point
    # Noise taken at a dead or half-started bias means nothing.
    oppoint.report(folder, arguments.core_ua)

    # Input-referred noise
    path = os.path.join(folder, "noise.txt")
    frequency, density = read_noise(path)
    source = os.path.basename(path)
    figures = [(name, rms(frequency, density, low, high, source) * 1e6) for name, low, high in BANDS]
    figures += [(name, density_at(frequency, density, at, source) * 1e9) for name, at in SPOTS]
    for name, value in figures:
        bench.figure(name, value)


if __name__ == "__main__":
    bench.run(main)
