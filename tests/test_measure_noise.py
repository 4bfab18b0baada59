import math
import shutil

import numpy
import pytest

from test_measure_table import ROOT, figures, replace_in, run, write, write_op

import noise  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The deck's grid: 20 points a decade from 0.01 Hz to 1 MHz, so that no band
# edge (0.05, 150 Hz, 100 kHz) falls on a point
FREQUENCY = numpy.logspace(-2, 6, 8 * 20 + 1)
NAMES = ["noise_ecg_uvrms", "noise_100k_uvrms", "density_1hz_nv", "density_100hz_nv",
         "density_10khz_nv"]


def white(level):
    return lambda f: numpy.full_like(numpy.asarray(f, dtype=float), level)


def flicker(level_at_1hz):
    return lambda f: level_at_1hz / numpy.sqrt(numpy.asarray(f, dtype=float))


def both(level, level_at_1hz):
    return lambda f: numpy.sqrt(white(level)(f) ** 2 + flicker(level_at_1hz)(f) ** 2)


def bench_folder(folder, density, frequency=FREQUENCY, core_ua=1.7, offset_mv=0.02):
    write_op(folder / "op.txt", core_ua, offset_mv)
    write(folder / "noise.txt", "frequency", frequency, inoise_spectrum=density(frequency))


def noise_figures(folder, separate=False):
    result = run("noise.py", folder, "--core-ua", "1.7", separate=separate)
    assert result.returncode == 0, result.stderr
    return figures(result)


# Known answers

def test_white_density_integrates_to_its_rms(tmp_path):
    level = 20e-9
    bench_folder(tmp_path, white(level))
    values = noise_figures(tmp_path)
    assert values["noise_ecg_uvrms"] == pytest.approx(level * math.sqrt(150 - 0.05) * 1e6, rel=1e-6)
    assert values["noise_100k_uvrms"] == pytest.approx(level * math.sqrt(1e5 - 0.05) * 1e6, rel=1e-6)
    for name in NAMES[2:]:
        assert values[name] == pytest.approx(20.0, rel=1e-6)


def test_one_over_f_density_integrates_to_its_log_ratio(tmp_path):
    level = 100e-9
    bench_folder(tmp_path, flicker(level))
    values = noise_figures(tmp_path)
    assert values["noise_ecg_uvrms"] == pytest.approx(level * math.sqrt(math.log(150 / 0.05)) * 1e6,
                                                      rel=1e-6)
    assert values["noise_100k_uvrms"] == pytest.approx(level * math.sqrt(math.log(1e5 / 0.05)) * 1e6,
                                                       rel=1e-6)
    # Spot densities fall a decade for two decades of frequency
    assert values["density_1hz_nv"] == pytest.approx(100.0, rel=1e-6)
    assert values["density_100hz_nv"] == pytest.approx(10.0, rel=1e-6)
    assert values["density_10khz_nv"] == pytest.approx(1.0, rel=1e-6)


def test_flicker_and_white_together(tmp_path):
    level, level_at_1hz = 25e-9, 400e-9
    bench_folder(tmp_path, both(level, level_at_1hz))
    values = noise_figures(tmp_path, separate=True)
    for name, low, high in noise.BANDS:
        expected = math.sqrt(level_at_1hz**2 * math.log(high / low) + level**2 * (high - low))
        assert values[name] == pytest.approx(expected * 1e6, rel=2e-3)
    assert values["density_1hz_nv"] == pytest.approx(math.hypot(25, 400), rel=1e-3)
    assert values["density_100hz_nv"] == pytest.approx(math.hypot(25, 40), rel=1e-3)


def test_rising_density_and_its_order(tmp_path):
    # Density rising as f: power f^2, integral (high^3 - low^3) / 3
    bench_folder(tmp_path, lambda f: 1e-12 * f)
    values = noise_figures(tmp_path)
    assert values["noise_ecg_uvrms"] == pytest.approx(
        1e-12 * math.sqrt((150**3 - 0.05**3) / 3) * 1e6, rel=1e-6)
    assert values["density_1hz_nv"] < values["density_100hz_nv"] < values["density_10khz_nv"]
    assert values["density_10khz_nv"] == pytest.approx(1e-12 * 1e4 * 1e9, rel=1e-6)


def test_operating_point_is_printed_first(tmp_path):
    bench_folder(tmp_path, white(20e-9))
    values = noise_figures(tmp_path)
    assert list(values) == ["core_ua", "offset_mv"] + NAMES


def test_band_integral_functions():
    frequency = numpy.logspace(0, 3, 31)
    density = numpy.full_like(frequency, 3e-9)
    assert noise.rms(frequency, density, 10, 1000) == pytest.approx(3e-9 * math.sqrt(990))
    assert noise.density_at(frequency, density, 500) == pytest.approx(3e-9)


# Records that cannot be measured

@pytest.mark.parametrize("old, new", [
    ("inoise_spectrum", "onoise_spectrum"),
    ("e-08", "e-0x"),
    ("e-08", "nan"),
    ("e-08", "inf"),
])
def test_garbled_file(tmp_path, old, new):
    bench_folder(tmp_path, white(20e-9))
    replace_in(tmp_path / "noise.txt", old, new)
    result = run("noise.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert "noise.txt" in result.stderr
    assert not set(NAMES) & set(figures(result))


def test_complex_column_fails(tmp_path):
    write_op(tmp_path / "op.txt", 1.7, 0.02)
    write(tmp_path / "noise.txt", "frequency", FREQUENCY,
          inoise_spectrum=white(20e-9)(FREQUENCY) * (1 + 1j))
    result = run("noise.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert not set(NAMES) & set(figures(result))


@pytest.mark.parametrize("name", ["noise.txt", "op.txt"])
def test_missing_file(tmp_path, name):
    bench_folder(tmp_path, white(20e-9))
    (tmp_path / name).unlink()
    result = run("noise.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert name in result.stderr
    assert not set(NAMES) & set(figures(result))


@pytest.mark.parametrize("frequency", [
    numpy.logspace(-1, 6, 141),     # starts above 0.05 Hz
    numpy.logspace(-2, 4.5, 131),   # stops under 100 kHz
])
def test_record_short_of_a_band(tmp_path, frequency):
    bench_folder(tmp_path, white(20e-9), frequency=frequency)
    result = run("noise.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert "band" in result.stderr
    assert not set(NAMES) & set(figures(result))


def test_density_that_is_zero_fails(tmp_path):
    density = white(20e-9)(FREQUENCY)
    density[40] = 0.0
    bench_folder(tmp_path, lambda f: density)
    result = run("noise.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert not set(NAMES) & set(figures(result))


def test_frequency_going_back(tmp_path):
    frequency = FREQUENCY.copy()
    frequency[50], frequency[51] = frequency[51], frequency[50]
    bench_folder(tmp_path, white(20e-9), frequency=frequency)
    result = run("noise.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert not set(NAMES) & set(figures(result))


def test_too_few_points(tmp_path):
    bench_folder(tmp_path, white(20e-9), frequency=numpy.logspace(-2, 6, 9))
    assert run("noise.py", tmp_path, "--core-ua", "1.7").returncode != 0


@pytest.mark.parametrize("core_ua, offset_mv", [(0.1, 0.02), (1.7, 30.0)])
def test_bad_operating_point(tmp_path, core_ua, offset_mv):
    bench_folder(tmp_path, white(20e-9), core_ua=core_ua, offset_mv=offset_mv)
    result = run("noise.py", tmp_path, "--core-ua", "1.7")
    assert result.returncode != 0
    assert not set(NAMES) & set(figures(result))


# A record written by ngspice itself

def test_ngspice_record_of_one_resistor(tmp_path):
    # tests/cases/noise_resistor.sp: 10 kOhm at 27 C, sqrt(4 k T R) = 12.87 nV/sqrt(Hz), flat
    shutil.copy(CASES / "noise_resistor.txt", tmp_path / "noise.txt")
    write_op(tmp_path / "op.txt", 1.7, 0.02)
    values = noise_figures(tmp_path)
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3)
    assert values["density_100hz_nv"] == pytest.approx(density * 1e9, rel=1e-4)
    assert values["noise_ecg_uvrms"] == pytest.approx(density * math.sqrt(150 - 0.05) * 1e6, rel=1e-4)
    assert values["noise_100k_uvrms"] == pytest.approx(density * math.sqrt(1e5 - 0.05) * 1e6, rel=1e-4)
