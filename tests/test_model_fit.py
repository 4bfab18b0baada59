"""Tests of model/fit.py: block figures from port admittances, the tail
current, the held operating point and the model's parameters."""
import dataclasses
import math
import sys
from pathlib import Path

import numpy
import pytest

from test_measure_table import replace_in, write

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import loop  # noqa: E402

# dec 20 from 10 Hz to 1 GHz, as the blocks deck sweeps
FREQUENCY = 10 ** (1 + numpy.arange(161) / 20)

# A buffer near the extracted cell at the typical corner, with round numbers
KNOWN = fit.Blocks(gm1=50e-6, fin=14e6, g1=0.2e-6, c1=0.25e-12, cc=2.3e-12, rc=2.0e3,
                   gm2=1.4e-3, g2=0.55e-3, c2=2.2e-12, fm=150e6, gm3=4e-3, go=75e-6,
                   co=3e-12, cb=120e-12, rb=2.7e3)


def port_matrix(blocks, frequency):
    """The port admittances of the model's small-signal circuit with INN, N1,
    N2 and OUT held: what the blocks deck measures on the IP."""
    s = 2j * numpy.pi * frequency
    branch = s * blocks.cc / (1 + s * blocks.rc * blocks.cc)
    bias = s * blocks.cb / (1 + s * blocks.rb * blocks.cb)
    zero = numpy.zeros_like(s)
    y = {(row, column): zero for row in fit.PORTS for column in fit.PORTS}
    y[("n1", "inn")] = -blocks.gm1 / (1 + s / (2 * numpy.pi * blocks.fin))
    y[("n1", "n1")] = blocks.g1 + s * blocks.c1 + branch
    y[("n1", "out")] = -branch
    y[("n2", "n1")] = -blocks.gm2 / (1 + s / (2 * numpy.pi * blocks.fm))
    y[("n2", "n2")] = blocks.g2 + s * blocks.c2
    y[("out", "n1")] = -branch
    y[("out", "n2")] = blocks.gm3 + zero
    y[("out", "out")] = blocks.go + s * blocks.co + bias + branch
    # a little gate capacitance at INN, which no figure reads
    y[("inn", "inn")] = s * 0.4e-12
    return y


def write_ports(folder, blocks=KNOWN, frequency=FREQUENCY):
    y = port_matrix(blocks, frequency)
    for column in fit.PORTS:
        write(folder / f"model_y_{column}.txt", "frequency", frequency,
              **{f"y_{row}": y[(row, column)] + 0j for row in fit.PORTS})


def assert_blocks(found, expected, rel=1e-6):
    for field in dataclasses.fields(fit.Blocks):
        assert getattr(found, field.name) == pytest.approx(getattr(expected, field.name), rel=rel), field.name


def network_loop_gain(blocks, frequency, cload):
    """Loop gain of the loop bench solved from the port matrix, INN = OUT + 1."""
    y = port_matrix(blocks, frequency)
    nodes = ("n1", "n2", "out")
    gain = []
    for index, omega in enumerate(2 * numpy.pi * frequency):
        matrix = numpy.array([[y[(row, column)][index] for column in nodes] for row in nodes], dtype=complex)
        matrix[2, 2] += 1j * omega * cload
        drive = -numpy.array([y[(row, "inn")][index] for row in nodes])
        matrix[:, 2] -= drive
        vout = numpy.linalg.solve(matrix, drive)[2]
        gain.append(-vout / (vout + 1))
    return numpy.array(gain)


# Known elements

def test_blocks_recovers_every_element(tmp_path):
    write_ports(tmp_path)
    assert_blocks(fit.blocks(fit.read_ports(tmp_path)), KNOWN)


@pytest.mark.parametrize("fm, f2", [(150e6, 40e6), (40e6, 150e6)])
def test_inner_pole_pair_in_either_order(tmp_path, fm, f2):
    blocks = dataclasses.replace(KNOWN, fm=fm, c2=KNOWN.g2 / (2 * math.pi * f2))
    write_ports(tmp_path, blocks)
    found = fit.blocks(fit.read_ports(tmp_path))
    assert found.fm == pytest.approx(fm, rel=1e-6)
    assert found.f2 == pytest.approx(f2, rel=1e-6)


def test_derived_figures():
    assert KNOWN.a1 == pytest.approx(250)
    assert KNOWN.a2 == pytest.approx(1.4e-3 / 0.55e-3)
    assert KNOWN.a3 == pytest.approx(4e-3 / 75e-6)
    assert KNOWN.f2 == pytest.approx(0.55e-3 / (2 * math.pi * 2.2e-12))
    miller = 0.25e-12 + 2.3e-12 * (1 + KNOWN.a2 * KNOWN.a3)
    assert KNOWN.dominant_pole == pytest.approx(0.2e-6 / (2 * math.pi * miller))
    assert KNOWN.output_pole(100e-12) == pytest.approx(75e-6 / (2 * math.pi * 103e-12))
    assert KNOWN.rc_zero == pytest.approx(1 / (2 * math.pi * 2.3e-12 * (2.0e3 - 1 / (KNOWN.a2 * 4e-3))))


def test_loop_gain_is_the_port_network():
    gain = fit.loop_gain(FREQUENCY, KNOWN, 100e-12)
    assert numpy.allclose(gain, network_loop_gain(KNOWN, FREQUENCY, 100e-12), rtol=1e-9)


def test_loop_gain_of_a_two_pole_loop():
    # No first-stage, mirror or N2 pole, no capacitance but Cc and the load,
    # Rc = 0: T = gm1 (G - s Cc) / (g1 go + s (g1 CL + Cc (g1 + go + G)) + s^2 Cc CL),
    # with G = a2 gm3; its unity-gain frequency is gm1 / (2 pi Cc (1 + (g1 + go) / G))
    # within 0.1 %, the second pole G / CL and the zero G / Cc being far above it.
    cload = 10e-12
    blocks = dataclasses.replace(KNOWN, fin=1e30, fm=1e30, c2=1e-40, c1=0.0, co=0.0, cb=0.0, rc=0.0)
    frequency = numpy.logspace(0, 10, 2001)
    s = 2j * numpy.pi * frequency
    g = blocks.a2 * blocks.gm3
    g1, go, cc = blocks.g1, blocks.go, blocks.cc
    expected = blocks.gm1 * (g - s * cc) / (g1 * go + s * (g1 * cload + cc * (g1 + go + g)) + s**2 * cc * cload)
    gain = fit.loop_gain(frequency, blocks, cload)
    assert numpy.allclose(gain, expected, rtol=1e-9)

    found = loop.analyse(frequency, gain)
    ugb = blocks.gm1 / (2 * math.pi * cc * (1 + (g1 + go) / g))
    assert found.ugb_hz == pytest.approx(ugb, rel=1e-3)
    second_pole = g / (2 * math.pi * cload)
    zero = g / (2 * math.pi * cc)
    assert found.pm_deg == pytest.approx(
        90 - math.degrees(math.atan(ugb / second_pole) + math.atan(ugb / zero)), abs=0.2)
    assert found.gain_db == pytest.approx(20 * math.log10(KNOWN.a1 * KNOWN.a2 * KNOWN.a3), abs=0.01)


# Files that cannot be read

@pytest.mark.parametrize("column", fit.PORTS)
def test_missing_port_file(tmp_path, column):
    write_ports(tmp_path)
    (tmp_path / f"model_y_{column}.txt").unlink()
    with pytest.raises(fit.DataError, match=f"model_y_{column}.txt"):
        fit.read_ports(tmp_path)


@pytest.mark.parametrize("old, new", [("y_n2", "y_n3"), ("e-06", "e-0x"), ("e-06", "nan"), ("y_out", "y_n1")])
def test_garbled_port_file(tmp_path, old, new):
    write_ports(tmp_path)
    replace_in(tmp_path / "model_y_n1.txt", old, new)
    with pytest.raises(fit.DataError):
        fit.read_ports(tmp_path)


def test_ports_on_other_frequencies(tmp_path):
    write_ports(tmp_path)
    y = port_matrix(KNOWN, FREQUENCY * 1.01)
    write(tmp_path / "model_y_out.txt", "frequency", FREQUENCY * 1.01,
          **{f"y_{row}": y[(row, "out")] + 0j for row in fit.PORTS})
    with pytest.raises(fit.DataError, match="frequencies differ"):
        fit.read_ports(tmp_path)


def test_sweep_that_misses_a_reading_frequency(tmp_path):
    write_ports(tmp_path, frequency=FREQUENCY[FREQUENCY <= 1e7])
    with pytest.raises(fit.DataError, match="no point near"):
        fit.blocks(fit.read_ports(tmp_path))


@pytest.mark.parametrize("change", [
    {"gm3": -4e-3},                 # an output stage that does not invert
    {"gm1": -50e-6},                # inputs swapped
    {"cc": -2.3e-12},               # Cc's branch of the wrong sign
])
def test_not_a_three_stage_buffer(tmp_path, change):
    write_ports(tmp_path, dataclasses.replace(KNOWN, **change))
    with pytest.raises(fit.DataError):
        fit.blocks(fit.read_ports(tmp_path))


# Tail current

VINN = numpy.linspace(0.0, 0.6, 241)


def stage1(itail_low=3.9e-6, itail_high=3.9e-6, gm=50e-6, centre=0.3):
    """Current out of N1: -itail_low at low INN, +itail_high at high INN."""
    x = VINN - centre
    low = itail_low * numpy.tanh(gm * x / itail_low)
    high = itail_high * numpy.tanh(gm * x / itail_high)
    return numpy.where(x < 0, low, high)


def swing(itail, gm=50e-6):
    """Current of the tanh transconductor 0.3 V from its centre."""
    return itail * math.tanh(gm * 0.3 / itail)


def test_tail_current_known():
    assert fit.tail_current(VINN, stage1()) == pytest.approx(swing(3.9e-6), rel=1e-9)
    assert swing(3.9e-6) == pytest.approx(3.9e-6, rel=1e-3)


@pytest.mark.parametrize("low, high", [(3e-6, 4e-6), (4e-6, 3e-6)])
def test_tail_current_unequal_ends_and_either_direction(low, high):
    current = stage1(low, high)
    expected = (swing(3e-6) + swing(4e-6)) / 2
    assert fit.tail_current(VINN, current) == pytest.approx(expected, rel=1e-9)
    assert fit.tail_current(VINN[::-1], current[::-1]) == pytest.approx(expected, rel=1e-9)
    assert fit.tail_current(VINN, -current) == pytest.approx(expected, rel=1e-9)


def test_tail_not_steered():
    with pytest.raises(fit.DataError, match="not all steered"):
        fit.tail_current(VINN, stage1(gm=10e-6))


def test_current_without_sign_change():
    with pytest.raises(fit.DataError, match="sign"):
        fit.tail_current(VINN, stage1(centre=0.8))


def test_tail_current_file(tmp_path):
    write(tmp_path / "model_stage1.txt", "v-sweep", VINN, i_n1=stage1())
    assert fit.read_tail_current(tmp_path) == pytest.approx(swing(3.9e-6), rel=1e-9)
    replace_in(tmp_path / "model_stage1.txt", "i_n1", "i_n2")
    with pytest.raises(fit.DataError):
        fit.read_tail_current(tmp_path)
    (tmp_path / "model_stage1.txt").unlink()
    with pytest.raises(fit.DataError, match="model_stage1.txt"):
        fit.read_tail_current(tmp_path)


# Held operating point

def write_held(folder, **currents):
    values = {f"{port}_a": [currents.get(port, 1e-12)] for port in fit.PORTS}
    write(folder / "model_held.txt", "vdd", [1.2], **values)


def test_held_point_at_the_closed_loop(tmp_path):
    write_held(tmp_path)
    fit.check_held(tmp_path)


@pytest.mark.parametrize("port", fit.PORTS)
@pytest.mark.parametrize("current", [2e-9, -2e-9])
def test_held_point_elsewhere(tmp_path, port, current):
    write_held(tmp_path, **{port: current})
    with pytest.raises(fit.DataError, match=f"holding {port}"):
        fit.check_held(tmp_path)


def test_held_file_missing_or_garbled(tmp_path):
    with pytest.raises(fit.DataError):
        fit.check_held(tmp_path)
    write_held(tmp_path)
    replace_in(tmp_path / "model_held.txt", "n2_a", "n2")
    with pytest.raises(fit.DataError):
        fit.check_held(tmp_path)


# Operating point and parameters

POINT = fit.OperatingPoint(core_ua=1.72, offset_mv=0.05, n1_v=0.37, n2_v=0.40, out_v=0.30005, inp_v=0.3,
                           supply_ua=491.0)


def write_point(folder, point=POINT):
    write(folder / "model_op.txt", "vdd", [1.2], **{name: [value] for name, value in vars(point).items()})


def test_operating_point_file(tmp_path):
    write_point(tmp_path)
    assert fit.read_operating_point(tmp_path) == POINT
    replace_in(tmp_path / "model_op.txt", "supply_ua", "supply")
    with pytest.raises(fit.DataError):
        fit.read_operating_point(tmp_path)
    (tmp_path / "model_op.txt").unlink()
    with pytest.raises(fit.DataError, match="model_op.txt"):
        fit.read_operating_point(tmp_path)


def test_rc_units_follow_the_trim_table():
    # Rc = (3 + 2 !TRIM1 + !TRIM0) units; code 2 is TRIM1 high, TRIM0 low
    assert [fit.rc_units(code) for code in range(4)] == [6, 5, 4, 3]
    with pytest.raises(ValueError):
        fit.rc_units(4)


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_parameters(code):
    values = fit.parameters(KNOWN, 3.9e-6, POINT, code)
    assert values["runit"] * fit.rc_units(code) == pytest.approx(KNOWN.rc)
    assert values["r1"] == pytest.approx(5e6)
    assert values["ro"] == pytest.approx(1 / 75e-6)
    assert values["a2"] == pytest.approx(KNOWN.a2)
    assert values["f2"] == pytest.approx(KNOWN.f2)
    assert values["itail"] == 3.9e-6
    assert values["iq"] == pytest.approx(491e-6)
    # The model in unity gain gives v(OUT) - v(INP) = (vos A - v(INP)) / (1 + A),
    # which must be the IP's offset
    gain = KNOWN.a1 * KNOWN.a2 * KNOWN.a3
    offset = (values["vos"] * gain - POINT.inp_v) / (1 + gain)
    assert offset == pytest.approx(POINT.out_v - POINT.inp_v, rel=1e-9)
    assert values["vos"] > POINT.out_v - POINT.inp_v


def test_model_card():
    values = fit.parameters(KNOWN, 3.9e-6, POINT, 2)
    card = fit.model_card(values)
    words = card.split()
    assert words[:3] == [".model", "buffer_fit", "buffer"]
    read = dict(word.split("=") for word in words[3:])
    assert set(read) == set(values)
    for name, value in values.items():
        assert float(read[name]) == pytest.approx(value, rel=1e-8)
