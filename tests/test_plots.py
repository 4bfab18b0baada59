"""Tests of doc/plots.py, which draws the datasheet's curves from the runs."""
import math
import os
import struct
import subprocess
import sys

import numpy
import pytest

from test_measure_loop import loop_gain
from test_measure_table import ROOT, replace_in, write, write_op

sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from table import DataError  # noqa: E402

# The corners of the specification, as signoff's first deck line names them
CONDITIONS = {"tt": (1.2, 27), "slow_cold": (1.0, -20), "fast_hot": (1.32, 85)}
RUN_LINES = {"tt": "* run at tt, 1.2 V, 27 C",
             "slow_cold": "* run at ss, 1 V, -20 C, res wcs, cap wcs, hbt wcs",
             "fast_hot": "* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs"}
NOISE = {"tt": 20e-9, "slow_cold": 25e-9, "fast_hot": 30e-9}
PSRR_SLOPE = {"tt": 20.0, "slow_cold": 25.0, "fast_hot": 30.0}
PNGS = ["loop_gain.png", "step.png", "startup.png", "psrr.png", "noise.png", "offset_histogram.png",
        "wake.png"]
# Alternate offsets of +-1.5 mV about 0.2 mV: mean 0.2, sample sigma 1.5 * sqrt(40 / 39)
OFFSETS = [0.2 + 1.5 * (-1) ** number for number in range(40)]

# Wake deck: PD falls at 30 us, rises at 70 us and falls at 90 us; the record ends at 120 us
WAKE_EDGES = (30e-6, 70e-6, 90e-6)
WAKE_STOP = 120e-6
WAKE_TAU = 2e-6
HELD_DROOP = 0.02
COLD_LEVEL = {"tt": 0.05, "slow_cold": 0.03, "fast_hot": 0.1}
WAKE = {"tt": dict(wake_cold_us=7.9, wake_held_us=4.9, wake_us=7.9, pd_glitch_mv=14.7,
                   pd_current_ua=0.0165, drift_mv_per_us=0.0619),
        "slow_cold": dict(wake_cold_us=12.7, wake_held_us=7.2, wake_us=12.7, pd_glitch_mv=12.3,
                          pd_current_ua=0.00113, drift_mv_per_us=0.00131),
        "fast_hot": dict(wake_cold_us=5.3, wake_held_us=3.7, wake_us=5.3, pd_glitch_mv=4.93,
                         pd_current_ua=0.457, drift_mv_per_us=-2.08)}


def run_folder(folder, corner, extracted=True, post=""):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"{RUN_LINES[corner]}\n.end\n")
    header = "* buffer, extracted by the project" if extracted else "* buffer"
    (folder / "cells.spice").write_text(f"* The cells of bench x\n{header}\n.subckt buffer\n.ends\n")
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    (folder / "post.log").write_text(post)
    return folder


def wake_record(path, cold_level=0.05, edges=WAKE_EDGES, stop=WAKE_STOP, droop=HELD_DROOP):
    """PD high from the start and toggled at each edge (10 ns ramps). OUT sits
    at cold_level until the first falling edge, rises to 0.3 V with WAKE_TAU
    after each falling edge and droops by droop over each power-down."""
    corners = [0.0]
    levels = [1.0]
    for number, instant in enumerate(edges):
        corners += [instant - 5e-9, instant + 5e-9]
        levels += [levels[-1], float(number % 2)]
    time = numpy.union1d(numpy.linspace(0, stop, 2401), [t for t in corners if 0 < t < stop])
    pd_logic = numpy.interp(time, corners + [stop], levels + [levels[-1]])
    out = numpy.full_like(time, cold_level)
    bounds = [0.0] + list(edges) + [stop]
    level = cold_level
    for number, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = (time > start) & (time <= end)
        s = time[inside] - start
        if number % 2:
            out[inside] = 0.3 - (0.3 - level) * numpy.exp(-s / WAKE_TAU)
        elif number:
            out[inside] = level - droop * s / (end - start)
        level = out[inside][-1]
    write(path, "time", time, vdd_v=numpy.minimum(time / 10e-6, 1.2), pd_logic=pd_logic,
          out_v=out, core_ua=numpy.full_like(time, 1.7), supply_ua=numpy.full_like(time, 300.0))
    return path


def wake_log(corner):
    lines = [f"{name} = {value:g}" for name, value in WAKE[corner].items()]
    return "\n".join(lines + ["core_final_ua = 1.7", "note: wake.txt: a note", ""])


def curves(base, extracted=True):
    time = numpy.linspace(0, 45e-6, 901)
    frequency = numpy.logspace(0, 8, 8 * 7 + 1)   # no point at 10 kHz
    for corner in CONDITIONS:
        vdd, _ = CONDITIONS[corner]

        folder = run_folder(base / "spec" / "loop_curve" / corner, corner, extracted,
                            "core_ua = 1.7\noffset_mv = 0.01\nugb_mhz = 3.1\npm_deg = 60\n")
        ac = numpy.logspace(0, 9, 361)
        write(folder / "loop_ac.txt", "frequency", ac, loopgain=loop_gain(ac, 1e4, (100.0, 5e5)))

        folder = run_folder(base / "spec" / "step_curve" / corner, corner, extracted,
                            "settle_us = 0.5\novershoot_pct = 2\nslew_v_per_us = 1.3\n")
        vref = numpy.where((time > 25e-6) & (time < 35e-6), 0.4, 0.2)
        write(folder / "step.txt", "time", time, vout=vref, vref=vref)

        folder = run_folder(base / "spec" / "startup_curve" / corner, corner, extracted,
                            "core_final_ua = 1.7\nbias_settle_us = 11\ninjector_pct = 0.01\n")
        supply = vdd * numpy.minimum(time / 10e-6, 1)
        write(folder / "startup.txt", "time", time, vdd_v=supply, out_v=numpy.minimum(supply, 0.3),
              core_ua=1.7 * numpy.minimum(time / 12e-6, 1), inj_ua=numpy.zeros_like(time))

        folder = run_folder(base / "spec" / "psrr_curve" / corner, corner, extracted,
                            "core_ua = 1.7\noffset_mv = 0.01\n")
        # Falls PSRR_SLOPE dB a decade from 120 dB at 1 Hz: 120 - 4 x slope at 10 kHz
        write(folder / "psrr_ac.txt", "frequency", frequency,
              rejection_db=120 - PSRR_SLOPE[corner] * numpy.log10(frequency))

        level = NOISE[corner]
        ecg = level * math.sqrt(150 - 0.05) * 1e6
        folder = run_folder(base / "spec" / "noise" / corner, corner, extracted,
                            f"core_ua = 1.7\noffset_mv = 0.01\nnoise_ecg_uvrms = {ecg:.6g}\n"
                            f"noise_100k_uvrms = 9\ndensity_1hz_nv = {level * 1e9:g}\n"
                            f"density_100hz_nv = {level * 1e9:g}\n"
                            f"density_10khz_nv = {level * 1e9:g}\n")
        noise_frequency = numpy.logspace(-2, 6, 161)
        write(folder / "noise.txt", "frequency", noise_frequency,
              inoise_spectrum=numpy.full_like(noise_frequency, level))

        folder = run_folder(base / "spec" / "wake_curve" / corner, corner, extracted, wake_log(corner))
        wake_record(folder / "wake.txt", COLD_LEVEL[corner])
    return base


def mismatch(base, count=40):
    for number in range(1, count + 1):
        folder = run_folder(base / "spec" / "mismatch" / f"slow_cold_sample_{number}", "slow_cold")
        write_op(folder / "mm_op.txt", 1.7, OFFSETS[number - 1])
    return base


def sheet(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    return curves(tmp_path / "curves"), mismatch(tmp_path / "mismatch"), out


def draw(curve_folder, mismatch_folder, out):
    plots.main(["--curves", str(curve_folder), "--mismatch", str(mismatch_folder), "--out", str(out)])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# The whole sheet

def test_every_png_is_small_and_every_figure_printed(tmp_path, capsys):
    draw(*sheet(tmp_path))
    out = capsys.readouterr().out
    for name in PNGS:
        path = tmp_path / "doc" / name
        assert png_size(path) == (600, 350)
        assert path.stat().st_size < 60_000
        assert f"wrote {path}" in out
    assert sorted(os.listdir(tmp_path / "doc")) == sorted(PNGS)

    lines = {line.split(":")[0]: line for line in out.splitlines()}
    for corner, slope in PSRR_SLOPE.items():
        assert f"psrr_10khz_db = {120 - 4 * slope:.4g}" in lines[corner]
        assert f"density_1hz_nv = {NOISE[corner] * 1e9:.4g}" in lines[corner]
        for name in plots.WAKE_FIGURES:
            assert f"{name} = {WAKE[corner][name]:.4g}" in lines[corner]
    assert f"mean 0.2 mV, sigma {1.5 * math.sqrt(40 / 39):.4g} mV" in out


def test_command_line(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    done = subprocess.run([sys.executable, "doc/plots.py", "--curves", str(curve_folder),
                           "--mismatch", str(mismatch_folder), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("wrote") == len(PNGS)


# Reading the runs

def test_run_description(tmp_path):
    folder = run_folder(tmp_path / "a", "slow_cold")
    run = plots.describe(folder)
    assert (run.process, run.vdd, run.temp) == ("ss", 1.0, -20.0)
    assert run.netlist == "extracted netlist"
    assert plots.corner_run(folder, "slow_cold").label == "slow_cold, 1 V, -20 C"
    with pytest.raises(DataError, match="corner fast_hot is ff"):
        plots.corner_run(folder, "fast_hot")
    assert plots.describe(run_folder(tmp_path / "b", "tt", extracted=False)).netlist == "schematic"


def test_caption_names_netlist_bench_and_date(tmp_path):
    runs = [plots.corner_run(run_folder(tmp_path / corner, corner), corner) for corner in CONDITIONS]
    text = plots.caption(runs, "noise")
    assert text.startswith("Extracted netlist")
    assert "sheet/buffer.toml noise" in text
    assert runs[0].date in text


def test_offsets_of_every_sample(tmp_path):
    values, run = plots.offsets(mismatch(tmp_path))
    assert list(values) == pytest.approx(OFFSETS)
    assert run.corner == "slow_cold"


def test_value_between_points_and_outside():
    frequency = numpy.array([1e3, 1e5])
    assert plots.value_at(frequency, numpy.array([60.0, 20.0]), 1e4) == pytest.approx(40.0)
    assert plots.value_at(frequency, numpy.array([20.0, 60.0]), 1e4) == pytest.approx(40.0)
    with pytest.raises(DataError):
        plots.value_at(frequency, numpy.array([60.0, 20.0]), 1e6)


# What must fail, leaving the PNGs of --out as they were

def check_fails(curve_folder, mismatch_folder, out, text):
    with pytest.raises(DataError, match=text):
        draw(curve_folder, mismatch_folder, out)
    assert os.listdir(out) == []


def test_missing_corner(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    os.rename(curve_folder / "spec" / "psrr_curve" / "fast_hot", tmp_path / "moved")
    check_fails(curve_folder, mismatch_folder, out, "no run of psrr_curve at fast_hot")


def test_missing_wake_corner(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    os.rename(curve_folder / "spec" / "wake_curve" / "slow_cold", tmp_path / "moved")
    check_fails(curve_folder, mismatch_folder, out, "no run of wake_curve at slow_cold")


def test_missing_sample(tmp_path):
    curve_folder, _, out = sheet(tmp_path)
    check_fails(curve_folder, mismatch(tmp_path / "fewer", 39), out, "39 samples")


def test_deck_at_another_corner(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    replace_in(curve_folder / "spec" / "noise" / "tt" / "run.sp", "run at tt", "run at ff")
    check_fails(curve_folder, mismatch_folder, out, "ran at ff, 1.2 V, 27 C")


def test_deck_at_another_supply(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    replace_in(curve_folder / "spec" / "step_curve" / "fast_hot" / "run.sp", "1.32 V", "1 V")
    check_fails(curve_folder, mismatch_folder, out, "ran at ff, 1 V, 85 C")


def test_sample_at_another_corner(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    replace_in(mismatch_folder / "spec" / "mismatch" / "slow_cold_sample_12" / "run.sp",
               "run at ss", "run at tt")
    check_fails(curve_folder, mismatch_folder, out, "sample_12")


def test_corners_of_the_specification():
    assert plots.corners() == {"tt": ("tt", 1.2, 27.0), "slow_cold": ("ss", 1.0, -20.0),
                               "fast_hot": ("ff", 1.32, 85.0)}


def test_limits_without_a_corner(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(DataError, match="no corner slow_cold, fast_hot"):
        plots.corners(tmp_path / "limits.toml")
    with pytest.raises(DataError):
        plots.corners(tmp_path / "none.toml")


# The wake curve

def test_wake_records_from_each_falling_edge(tmp_path):
    (cold_time, cold), (held_time, held) = plots.wake_records(wake_record(tmp_path / "wake.txt", 0.05))
    # Each edge crosses 0.5 halfway through its 10 ns ramp, at the nominal instant
    assert cold_time[0] == pytest.approx(-1e-6) and cold_time[-1] == pytest.approx(20e-6)
    assert held_time[0] == pytest.approx(-1e-6) and held_time[-1] == pytest.approx(20e-6)
    assert numpy.interp(0, cold_time, cold) == pytest.approx(0.05, abs=1e-4)
    assert numpy.interp(WAKE_TAU, cold_time, cold) == pytest.approx(0.3 - 0.25 / math.e, abs=1e-4)
    assert numpy.interp(-1e-6, held_time, held) == pytest.approx(0.3 - HELD_DROOP * 19 / 20, abs=1e-4)
    assert numpy.interp(0, held_time, held) == pytest.approx(0.3 - HELD_DROOP, abs=1e-4)
    assert numpy.interp(WAKE_TAU, held_time, held) == pytest.approx(0.3 - HELD_DROOP / math.e,
                                                                    abs=1e-4)


def test_wake_records_end_at_the_next_rising_edge_or_the_record_end(tmp_path):
    path = wake_record(tmp_path / "wake.txt", edges=(30e-6, 45e-6, 65e-6), stop=75e-6)
    (cold_time, _), (held_time, _) = plots.wake_records(path)
    # The cold window ends where PD starts to rise, 5 ns before its crossing
    assert cold_time[-1] == pytest.approx(15e-6 - 5e-9, abs=1e-10)
    assert held_time[-1] == pytest.approx(10e-6, abs=1e-10)


@pytest.mark.parametrize("edges, text", [((), "no cold and no held start"),
                                         ((30e-6,), "no held start"),
                                         ((30e-6, 50e-6, 65e-6, 80e-6, 95e-6), "more than one held start")])
def test_wake_records_without_both_starts(tmp_path, edges, text):
    with pytest.raises(DataError, match=text):
        plots.wake_records(wake_record(tmp_path / "wake.txt", edges=edges))


@pytest.mark.parametrize("extracted, netlist", [(True, "Extracted netlist"), (False, "Schematic")])
def test_wake_plot_names_its_run_and_figures(tmp_path, monkeypatch, extracted, netlist):
    drawn = {}

    def keep(figure, axes, title, note, path):
        drawn.update(axes=axes, note=note)
        return finish(figure, axes, title, note, path)

    finish = plots.finish
    monkeypatch.setattr(plots, "finish", keep)
    folder = curves(tmp_path / "curves", extracted)
    path, values = plots.plot_wake(folder, tmp_path)
    assert png_size(path) == (600, 350)
    assert path.stat().st_size < 60_000

    lines = drawn["note"].splitlines()
    date = plots.describe(folder / "spec" / "wake_curve" / "tt").date
    assert lines[-1] == (f"{netlist}, 100 pF, trim code 2; signoff sim sheet/buffer.toml wake_curve, "
                         f"{date}")
    assert lines[1] == ("slow_cold, 1 V, -20 C: wake 12.7 us, glitch 12.3 mV, power-down current "
                        "0.00113 uA, drift 0.00131 mV/us")
    assert "drift -2.08 mV/us" in lines[2] and lines[2].startswith("fast_hot")
    for corner in CONDITIONS:
        assert values[corner]["pd_current_ua"] == WAKE[corner]["pd_current_ua"]

    # One curve a corner in each panel, cold start on the left, from its own level
    cold, held = drawn["axes"]
    assert [line.get_label() for line in cold.get_lines()[:3]] == [
        "tt, 1.2 V, 27 C: 7.9 us", "slow_cold, 1 V, -20 C: 12.7 us", "fast_hot, 1.32 V, 85 C: 5.3 us"]
    assert held.get_lines()[0].get_label() == "tt, 1.2 V, 27 C: 4.9 us"
    for line, corner in zip(cold.get_lines(), CONDITIONS):
        time, out = line.get_data()
        assert numpy.interp(0, time, out) == pytest.approx(COLD_LEVEL[corner], abs=1e-4)
    assert held.get_ylim() == pytest.approx(plots.HELD_ZOOM)


def test_held_zoom_widens_rather_than_cut_a_curve(tmp_path, monkeypatch):
    drawn = {}

    def keep(figure, axes, title, note, path):
        drawn.update(axes=axes)
        return finish(figure, axes, title, note, path)

    finish = plots.finish
    monkeypatch.setattr(plots, "finish", keep)
    folder = curves(tmp_path / "curves")
    wake_record(folder / "spec" / "wake_curve" / "fast_hot" / "wake.txt", droop=0.1)
    plots.plot_wake(folder, tmp_path)
    low, high = drawn["axes"][1].get_ylim()
    assert low < 0.2 and high == pytest.approx(plots.HELD_ZOOM[1])


@pytest.mark.parametrize("bench, name, old, new", [
    ("loop_curve", "loop_ac.txt", "loopgain", "loop"),
    ("step_curve", "step.txt", "e-01", "e-0x"),
    ("startup_curve", "startup.txt", "out_v", "vout"),
    ("psrr_curve", "psrr_ac.txt", "rejection_db", "psrr"),
    ("noise", "noise.txt", "e-08", "nan"),
    ("noise", "post.log", "noise_ecg_uvrms", "noise_ecg"),
    ("loop_curve", "post.log", "pm_deg = 60", "pm_deg = sixty"),
    ("step_curve", "post.log", "settle_us = 0.5", "settle_us: 0.5"),
    ("psrr_curve", "run.sp", "* run at", "* ran at"),
    ("wake_curve", "wake.txt", "pd_logic", "pd"),
    ("wake_curve", "wake.txt", "e-01", "e-0x"),
    ("wake_curve", "post.log", "drift_mv_per_us", "drift"),
    ("wake_curve", "post.log", "wake_held_us = 7.2", "wake_held_us = nan"),
])
def test_garbled_file(tmp_path, bench, name, old, new):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    replace_in(curve_folder / "spec" / bench / "slow_cold" / name, old, new)
    with pytest.raises(DataError):
        draw(curve_folder, mismatch_folder, out)
    assert os.listdir(out) == []


@pytest.mark.parametrize("bench, name", [("loop_curve", "loop_ac.txt"), ("startup_curve", "post.log"),
                                         ("noise", "cells.spice"), ("step_curve", "run.log"),
                                         ("wake_curve", "wake.txt"), ("wake_curve", "post.log")])
def test_missing_file(tmp_path, bench, name):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    (curve_folder / "spec" / bench / "tt" / name).unlink()
    check_fails(curve_folder, mismatch_folder, out, name)


def test_garbled_sample(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    replace_in(mismatch_folder / "spec" / "mismatch" / "slow_cold_sample_7" / "mm_op.txt",
               "offset_mv", "offset")
    check_fails(curve_folder, mismatch_folder, out, "mm_op.txt")


def test_command_line_fails_on_a_missing_folder(tmp_path):
    curve_folder, mismatch_folder, out = sheet(tmp_path)
    done = subprocess.run([sys.executable, "doc/plots.py", "--curves", str(tmp_path / "none"),
                           "--mismatch", str(mismatch_folder), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "no run of loop_curve" in done.stderr
    assert os.listdir(out) == []
