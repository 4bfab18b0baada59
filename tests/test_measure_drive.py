import math
from dataclasses import dataclass

import numpy
import pytest

from test_measure_table import figures, replace_in, run, write

import drive  # noqa: E402

STEP = 10e-9
FINE = 0.5e-9
EDGE = 10e-9
CONNECT, STOP = 40e-6, 60e-6
LEVEL = 0.3
CLOAD = 100e-12
DESIGN_UA = 1.7
QUIESCENT_UA = 500.0
LOADED_UA = 40.0
PEAK_MA = 0.4
RISE = 50e-9
DIP = 0.1
FALL = 10e-9
SECOND = 2e-6


@dataclass
class Event:
    tau: float = 0.5e-6              # OUT back to its final value
    final: float = LEVEL
    peaks: tuple = (PEAK_MA,)        # humps of the IP's current, mA, SECOND apart
    creep: float | None = None       # OUT from 50 mV at this rate, V/s, instead
    core_final: float = DESIGN_UA


def hump(s, peak):
    """Peak at RISE after s = 0, zero before."""
    s = numpy.maximum(s, 0)
    return peak * s / RISE * numpy.exp(1 - s / RISE)


def record(event=Event(), connect=CONNECT, stop=STOP, cload=CLOAD, edge=EDGE,
           quiescent=QUIESCENT_UA):
    # Simulator-like time: 0.5 ns steps from 1 us before the connection to 1 us after
    fine_start, fine_stop = connect - 1e-6, connect + 1e-6
    time = numpy.concatenate((
        numpy.linspace(0, fine_start, round(fine_start / STEP) + 1)[:-1],
        numpy.linspace(fine_start, fine_stop, round((fine_stop - fine_start) / FINE) + 1),
        numpy.linspace(fine_stop, stop, round((stop - fine_stop) / STEP) + 1)[1:]))
    s = numpy.maximum(time - connect, 0)

    # OUT dips through the branch and returns, or creeps
    # The dip starts with zero slope, as the switch's edge makes it. The branch
    # carries the IP's current less that of the load capacitor.
    after = time > connect
    if event.creep is None:
        slow, fast = numpy.exp(-s / event.tau), numpy.exp(-s / FALL)
        out = event.final + (LEVEL - event.final) * slow**2 - DIP * (slow - fast)**2
        slope = (-2 * (LEVEL - event.final) * slow**2 / event.tau
                 + 2 * DIP * (slow - fast) * (slow / event.tau - fast / FALL))
    else:
        out = numpy.where(after, 0.05 + event.creep * s, LEVEL)
        slope = numpy.full_like(time, event.creep)
    slope[~after] = 0.0
    current = sum(hump(s - index * SECOND, peak) for index, peak in enumerate(event.peaks))
    branch = current - cload * slope * 1e3

    return dict(time=time, connect_v=numpy.clip((time - connect) / edge + 0.5, 0, 1),
                out_v=out, branch_ma=branch,
                core_ua=numpy.where(time > connect, event.core_final, DESIGN_UA),
                supply_ua=numpy.where(time > connect, LOADED_UA, quiescent),
                cload_f=numpy.full_like(time, cload))


def recovery(event=Event()):
    """Last exit of OUT from its 0.1 % band after the connection, where its
    distance from the final value is (DIP - LEVEL + final) exp(-2 s / tau)."""
    return event.tau / 2 * math.log((DIP - LEVEL + event.final) / (1e-3 * event.final))


def write_record(path, columns):
    columns = dict(columns)
    write(path, "time", columns.pop("time"), **columns)


def drive_figures(folder, columns):
    write_record(folder / "drive.txt", columns)
    result = run("drive.py", folder, "--design-ua", str(DESIGN_UA))
    assert result.returncode == 0, result.stderr
    return figures(result), result


def fails(folder, text):
    result = run("drive.py", folder, "--design-ua", str(DESIGN_UA))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert text in result.stderr


# Figures and recovery

def test_figures(tmp_path):
    values, result = drive_figures(tmp_path, record())
    assert list(values) == ["recover_us", "drive_peak_ma", "quiescent_ua", "drive",
                            "core_final_ua"]
    assert values["recover_us"] == pytest.approx(recovery() * 1e6, rel=1e-3)
    assert values["core_final_ua"] == pytest.approx(DESIGN_UA, rel=1e-6)
    assert "note:" not in result.stdout


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_recovery_time(tmp_path, tau):
    values, _ = drive_figures(tmp_path, record(Event(tau=tau)))
    assert values["recover_us"] == pytest.approx(recovery(Event(tau=tau)) * 1e6, rel=1e-3)


def test_recovery_to_its_own_final_value(tmp_path):
    # OUT ends 5 mV under its level; the band is 0.1 % of where it ends
    event = Event(final=0.295)
    values, _ = drive_figures(tmp_path, record(event))
    assert values["recover_us"] == pytest.approx(recovery(event) * 1e6, rel=1e-3)


@pytest.mark.parametrize("connect, edge", [(30e-6, EDGE), (CONNECT, 1e-6)])
def test_recovery_from_the_control_crossing_half(tmp_path, connect, edge):
    # The instant is read from the record: another time, or the middle of a
    # slow edge, not its start or its end
    columns = record(connect=connect, stop=connect + 20e-6, edge=edge)
    values, _ = drive_figures(tmp_path, columns)
    assert values["recover_us"] == pytest.approx(recovery() * 1e6, abs=2e-3)


@pytest.mark.parametrize("event", [Event(creep=6e3), Event(core_final=3 * DESIGN_UA),
                                   Event(core_final=0.001)])
def test_never_settles_gets_the_window(tmp_path, event):
    values, result = drive_figures(tmp_path, record(event))
    assert values["recover_us"] == pytest.approx((STOP - CONNECT) * 1e6, rel=1e-6)
    assert "never settled" in result.stdout


def test_final_values_are_tail_means(tmp_path):
    # 1 MHz ripple from 10 us after the connection, at its crest at the end:
    # 0.25 mV on OUT inside its 0.3 mV band, 3 % on the core inside its 5 %
    columns = record()
    late = columns["time"] > CONNECT + 10e-6
    ripple = numpy.cos(2 * math.pi * 1e6 * (columns["time"][late] - STOP))
    columns["out_v"][late] += 0.25e-3 * ripple
    columns["core_ua"][late] *= 1 + 0.03 * ripple
    values, result = drive_figures(tmp_path, columns)
    assert values["core_final_ua"] == pytest.approx(DESIGN_UA, rel=1e-3)
    assert values["recover_us"] < 5
    assert "note:" not in result.stdout


def test_core_final(tmp_path):
    values, _ = drive_figures(tmp_path, record(Event(core_final=1.9)))
    assert values["core_final_ua"] == pytest.approx(1.9, rel=1e-6)


# Output current and drive

@pytest.mark.parametrize("peak", [0.2, 0.4])
def test_peak_and_drive(tmp_path, peak):
    # The branch carries up to 0.5 mA more than the IP while the load capacitor empties
    values, _ = drive_figures(tmp_path, record(Event(peaks=(peak,))))
    assert values["drive_peak_ma"] == pytest.approx(peak, rel=2e-3)
    assert values["drive"] == pytest.approx(peak * 1e3 / QUIESCENT_UA, rel=2e-3)


@pytest.mark.parametrize("peaks", [(0.4, 0.3), (0.3, 0.4)])
def test_larger_peak_in_both_orders(tmp_path, peaks):
    values, _ = drive_figures(tmp_path, record(Event(peaks=peaks)))
    assert values["drive_peak_ma"] == pytest.approx(0.4, rel=2e-3)


@pytest.mark.parametrize("cload", [50e-12, 150e-12])
def test_load_from_the_record(tmp_path, cload):
    values, _ = drive_figures(tmp_path, record(cload=cload))
    assert values["drive_peak_ma"] == pytest.approx(PEAK_MA, rel=2e-3)


@pytest.mark.parametrize("quiescent", [400.0, 800.0])
def test_quiescent_current(tmp_path, quiescent):
    values, _ = drive_figures(tmp_path, record(quiescent=quiescent))
    assert values["quiescent_ua"] == pytest.approx(quiescent, rel=1e-6)
    assert values["drive"] == pytest.approx(PEAK_MA * 1e3 / quiescent, rel=2e-3)


def test_quiescent_over_the_last_10_us(tmp_path):
    # 5 mA until 10.5 us before the connection, the loaded 40 uA after it
    columns = record()
    columns["supply_ua"][columns["time"] < CONNECT - 10.5e-6] = 5000.0
    values, _ = drive_figures(tmp_path, columns)
    assert values["quiescent_ua"] == pytest.approx(QUIESCENT_UA, rel=1e-6)


# Records that cannot be measured

def test_output_not_settled_before(tmp_path):
    columns = record()
    before = columns["time"] < CONNECT
    columns["out_v"][before] -= 1e3 * (CONNECT - columns["time"][before])
    write_record(tmp_path / "drive.txt", columns)
    fails(tmp_path, "before the switch closes")


@pytest.mark.parametrize("connect_v, text", [(0.0, "never closes"), (1.0, "from the start")])
def test_switch_never_moves(tmp_path, connect_v, text):
    columns = record()
    columns["connect_v"][:] = connect_v
    write_record(tmp_path / "drive.txt", columns)
    fails(tmp_path, text)


def test_switch_opens_again(tmp_path):
    columns = record()
    columns["connect_v"][columns["time"] > 50e-6] = 0.0
    write_record(tmp_path / "drive.txt", columns)
    fails(tmp_path, "opens again")


def test_too_little_before_the_switch(tmp_path):
    write_record(tmp_path / "drive.txt", record(connect=8e-6, stop=28e-6))
    fails(tmp_path, "less than")


def test_load_not_one_value(tmp_path):
    columns = record()
    columns["cload_f"][-1] = 2 * CLOAD
    write_record(tmp_path / "drive.txt", columns)
    fails(tmp_path, "cload_f")


def test_missing_file(tmp_path):
    write_record(tmp_path / "wake.txt", record())
    fails(tmp_path, "drive.txt")


@pytest.mark.parametrize("old, new", [
    ("connect_v", "connect"),
    ("out_v", "out"),
    ("branch_ma", "branch"),
    ("core_ua", "core"),
    ("supply_ua", "supply"),
    ("cload_f", "cload"),
    ("e-05", "e-0x"),
    ("e-05", "nan"),
])
def test_garbled_file(tmp_path, old, new):
    write_record(tmp_path / "drive.txt", record())
    replace_in(tmp_path / "drive.txt", old, new)
    fails(tmp_path, "drive.txt")


def test_too_few_rows(tmp_path):
    columns = record()
    pick = numpy.linspace(0, len(columns["time"]) - 1, 19).astype(int)
    write_record(tmp_path / "drive.txt", {name: values[pick] for name, values in columns.items()})
    fails(tmp_path, "rows")


def test_time_going_back(tmp_path):
    columns = record()
    columns["time"][[100, 101]] = columns["time"][[101, 100]]
    write_record(tmp_path / "drive.txt", columns)
    fails(tmp_path, "not increasing")


def test_design_current_is_required(tmp_path):
    write_record(tmp_path / "drive.txt", record())
    result = run("drive.py", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_line(tmp_path):
    write_record(tmp_path / "drive.txt", record())
    result = run("drive.py", tmp_path, "--design-ua", str(DESIGN_UA), separate=True)
    assert result.returncode == 0, result.stderr
    assert sorted(figures(result)) == ["core_final_ua", "drive", "drive_peak_ma", "quiescent_ua",
                                       "recover_us"]
