"""Draw the datasheet's curves from the runs of `make datasheet`.

Usage: python doc/plots.py --curves build/sheet/curves --mismatch build/sheet/mismatch --out doc

--curves is the --out folder of `signoff sim sheet/buffer.toml noise psrr_curve
startup_curve loop_curve step_curve wake_curve --corner tt,slow_cold,fast_hot`,
--mismatch that of `signoff sim sheet/buffer.toml mismatch --corner slow_cold`. Each
PNG names the netlist, the corners and the date of the runs it is drawn from. The
script prints the noise figures, the supply rejection at 10 kHz and the wake figures
for each corner, and fails on a missing corner, sample, file or figure.
"""
import argparse
import datetime
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

import noise  # noqa: E402
import oppoint  # noqa: E402
import table  # noqa: E402
import transient  # noqa: E402
import wake  # noqa: E402
from table import DataError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#1f4e9c", "slow_cold": "#2a9d8f", "fast_hot": "#c0392b"}
SAMPLES = 40
PSRR_AT_HZ = 1e4
SIZE_IN = (6.0, 3.5)
DPI = 100
NOISE_FIGURES = ("noise_ecg_uvrms", "noise_100k_uvrms", "density_1hz_nv", "density_100hz_nv",
                 "density_10khz_nv")
WAKE_FIGURES = ("wake_us", "pd_glitch_mv", "pd_current_ua", "drift_mv_per_us")
WAKE_BEFORE = 1e-6
WAKE_SPAN = 20e-6
HELD_ZOOM = (0.25, 0.35)
LIMITS = ROOT / "signoff" / "buffer.limits.toml"
# signoff's first deck line, e.g. "* run at ss, 1 V, -20 C, res wcs, cap wcs, hbt wcs"
RUN_LINE = re.compile(r"^\* run at (\w+), ([-+0-9.eE]+) V, ([-+0-9.eE]+) C(, [\w ,]+)?\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


@dataclass
class Run:
    folder: Path
    process: str
    vdd: float
    temp: float
    netlist: str
    date: str
    corner: str = ""

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"


# READING THE RUNS

def describe(folder):
    """Corner, supply, temperature, netlist and date of one run folder."""
    folder = Path(folder)
    try:
        first = (folder / "run.sp").read_text().splitlines()[:1]
        cells = (folder / "cells.spice").read_text().splitlines()[:3]
        stamp = (folder / "run.log").stat().st_mtime
    except OSError as error:
        raise DataError(f"{folder}: {error.strerror}: {error.filename}") from None
    match = RUN_LINE.match(first[0]) if first else None
    if not match:
        raise DataError(f"{folder}/run.sp: the first line does not name the corner, supply and temperature")
    extracted = any(line.startswith("* buffer, extracted") for line in cells)
    return Run(folder=folder, process=match[1], vdd=float(match[2]), temp=float(match[3]),
               netlist="extracted netlist" if extracted else "schematic",
               date=datetime.date.fromtimestamp(stamp).isoformat())


def corners(limits=LIMITS):
    """Process, supply and temperature of each corner of the specification."""
    try:
        with open(limits, "rb") as file:
            entries = tomllib.load(file).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{limits}: {error}") from None
    found = {entry["name"]: (entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in entries}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise DataError(f"{limits}: no corner {', '.join(missing)}")
    return found


def corner_run(folder, corner, limits=LIMITS):
    """The run of one folder, checked against the corner that its folder names."""
    run = describe(folder)
    process, vdd, temp = corners(limits)[corner]
    if (run.process, run.vdd, run.temp) != (process, vdd, temp):
        raise DataError(f"{folder}: the deck ran at {run.process}, {run.vdd:g} V, {run.temp:g} C, "
                        f"corner {corner} is {process}, {vdd:g} V, {temp:g} C")
    run.corner = corner
    return run


def figures(path, *required):
    """The 'name = number' lines of a post script's log, which must hold the
    required names; notes are skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("note:"):
            continue
        match = FIGURE_LINE.match(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: not a figure: {line.strip()!r}")
        values[match[1]] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return values


def corner_runs(curves, bench):
    """One run folder per corner of the bench, in the order of CORNERS."""
    runs = []
    for corner in CORNERS:
        folder = Path(curves) / "spec" / bench / corner
        if not folder.is_dir():
            raise DataError(f"{folder}: no run of {bench} at {corner}")
        runs.append(corner_run(folder, corner))
    return runs


def offsets(mismatch, corner="slow_cold", samples=SAMPLES):
    """Offset of every mismatch sample, as the sample's operating point wrote it."""
    base = Path(mismatch) / "spec" / "mismatch"
    found = sorted(base.glob(f"{corner}_sample_*")) if base.is_dir() else []
    numbers = sorted(int(folder.name.rsplit("_", 1)[1]) for folder in found)
    if numbers != list(range(1, samples + 1)):
        raise DataError(f"{base}: {len(found)} samples at {corner}, samples 1 to {samples} expected")
    values = [oppoint.read(str(base / f"{corner}_sample_{number}" / "mm_op.txt"))[1]
              for number in numbers]
    for number in numbers:
        corner_run(base / f"{corner}_sample_{number}", corner)
    return numpy.array(values), corner_run(base / f"{corner}_sample_1", corner)


def value_at(frequency, values, at):
    """Linear interpolation in log frequency; the point must lie in the record."""
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:g} Hz is outside the record, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(numpy.interp(numpy.log10(at), numpy.log10(frequency), values))


def frequency_record(path, name, kind="real"):
    data = table.read(str(path), 10)
    frequency = data.scale
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency is not positive and strictly increasing")
    return frequency, (data.complex(name) if kind == "complex" else data.real(name))


def time_record(path, *names):
    return table.read_time(str(path), 20, *names)


# DRAWING

def caption(runs, bench):
    dates = sorted({run.date for run in runs})
    netlists = sorted({run.netlist for run in runs})
    return (f"{' and '.join(netlists).capitalize()}, 100 pF, trim code 2; "
            f"signoff sim sheet/buffer.toml {bench}, {', '.join(dates)}")


def new_figure(rows=1, columns=1):
    figure, axes = pyplot.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                   squeeze=False)
    return figure, [axis for row in axes for axis in row]


def finish(figure, axes, title, note, path):
    axes[0].set_title(title, fontsize=9)
    for axis in axes:
        axis.grid(True, which="major", linewidth=0.4, color="#cccccc")
        axis.tick_params(labelsize=7)
    figure.text(0.01, 0.01, note, fontsize=6, color="#444444")
    # About 0.03 of the height for each line of the note
    figure.tight_layout(rect=(0, 0.01 + 0.03 * (note.count("\n") + 1), 1, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    return Path(path)


def plot_loop(curves, out):
    runs = corner_runs(curves, "loop_curve")
    figure, (magnitude, phase) = new_figure(2)
    for run in runs:
        frequency, gain = frequency_record(run.folder / "loop_ac.txt", "loopgain", "complex")
        values = figures(run.folder / "post.log", "ugb_mhz", "pm_deg")
        label = f"{run.label}: ugb {values['ugb_mhz']:.2f} MHz, pm {values['pm_deg']:.1f} deg"
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), color=COLOURS[run.corner],
                           linewidth=1, label=label)
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))),
                       color=COLOURS[run.corner], linewidth=1)
    magnitude.axhline(0, color="black", linewidth=0.5)
    phase.axhline(-180, color="black", linewidth=0.5)
    magnitude.set_ylabel("gain (dB)", fontsize=7)
    phase.set_ylabel("phase (deg)", fontsize=7)
    phase.set_xlabel("frequency (Hz)", fontsize=7)
    magnitude.legend(fontsize=6, loc="lower left")
    return finish(figure, [magnitude, phase], "Loop gain in the unity-gain connection",
                  caption(runs, "loop_curve"), Path(out) / "loop_gain.png")


def plot_step(curves, out):
    runs = corner_runs(curves, "step_curve")
    figure, (axis,) = new_figure()
    for index, run in enumerate(runs):
        time, vout, vref = time_record(run.folder / "step.txt", "vout", "vref")
        values = figures(run.folder / "post.log", "settle_us")
        if index == 0:
            axis.plot(time * 1e6, vref, color="#888888", linewidth=0.8, linestyle="--", label="input")
        axis.plot(time * 1e6, vout, color=COLOURS[run.corner], linewidth=1,
                  label=f"{run.label}: settles in {values['settle_us']:.2f} us to 0.1 %")
    axis.set_xlim(23, 45)
    axis.set_ylabel("OUT (V)", fontsize=7)
    axis.set_xlabel("time (us)", fontsize=7)
    axis.legend(fontsize=6, loc="upper right")
    return finish(figure, [axis], "200 mV step, 0.2 to 0.4 V and back",
                  caption(runs, "step_curve"), Path(out) / "step.png")


def wake_records(path):
    """OUT from 1 us before each falling edge of PD to 20 us after it, or to
    PD's next rising edge, against the time from the edge: the cold start
    (PD high from the record's start) and the held start (after a rising edge)."""
    time, pd_logic, out_v, _, _ = wake.read_record(str(path))
    intervals = wake.power_downs(time, pd_logic)
    starts = {}
    for index, interval in enumerate(intervals):
        if not interval.ended:
            continue
        kind = "held" if interval.entered else "cold"
        if kind in starts:
            raise DataError(f"{path}: more than one {kind} start")
        stop = intervals[index + 1].start if index + 1 < len(intervals) else float(time[-1])
        stop = min(stop, interval.stop + WAKE_SPAN)
        points, out = transient.segment(time, out_v, max(interval.stop - WAKE_BEFORE, float(time[0])), stop)
        starts[kind] = (points - interval.stop, out)
    missing = [kind for kind in ("cold", "held") if kind not in starts]
    if missing:
        raise DataError(f"{path}: no {' and no '.join(missing)} start")
    return starts["cold"], starts["held"]


def plot_wake(curves, out):
    runs = corner_runs(curves, "wake_curve")
    figure, (cold, held) = new_figure(1, 2)
    table_ = {}
    lines = []
    for run in runs:
        starts = wake_records(run.folder / "wake.txt")
        values = figures(run.folder / "post.log", "wake_cold_us", "wake_held_us", *WAKE_FIGURES)
        table_[run.corner] = values
        for axis, (time, vout), name in zip((cold, held), starts, ("wake_cold_us", "wake_held_us")):
            axis.plot(time * 1e6, vout, color=COLOURS[run.corner], linewidth=1,
                      label=f"{run.label}: {values[name]:.1f} us")
        lines.append(f"{run.label}: wake {values['wake_us']:.1f} us, glitch "
                     f"{values['pd_glitch_mv']:.1f} mV, power-down current "
                     f"{values['pd_current_ua']:.3g} uA, drift {values['drift_mv_per_us']:.3g} mV/us")
    # The zoom widens rather than cut a curve off
    low, high = held.get_ylim()
    held.set_ylim(min(low, HELD_ZOOM[0]), max(high, HELD_ZOOM[1]))
    for axis in (cold, held):
        axis.axvline(0, color="#888888", linewidth=0.5)
        axis.set_xlim(-WAKE_BEFORE * 1e6, WAKE_SPAN * 1e6)
        axis.set_xlabel("time from PD falling (us)", fontsize=7)
        axis.legend(fontsize=6, loc="lower right")
    cold.set_ylabel("OUT (V)", fontsize=7)
    held.set_title("Held start, after a power-down from 0.3 V", fontsize=9)
    note = "\n".join(lines + [caption(runs, "wake_curve")])
    path = finish(figure, [cold, held], "Cold start, PD high while VDD ramps", note,
                  Path(out) / "wake.png")
    return path, table_


def plot_startup(curves, out):
    runs = corner_runs(curves, "startup_curve")
    figure, (voltage, current) = new_figure(2)
    for run in runs:
        time, vdd, vout, core = time_record(run.folder / "startup.txt", "vdd_v", "out_v", "core_ua")
        values = figures(run.folder / "post.log", "bias_settle_us")
        colour = COLOURS[run.corner]
        voltage.plot(time * 1e6, vdd, color=colour, linewidth=0.8, linestyle="--")
        voltage.plot(time * 1e6, vout, color=colour, linewidth=1,
                     label=f"{run.label}: bias within 5 % at {values['bias_settle_us']:.1f} us")
        current.plot(time * 1e6, core, color=colour, linewidth=1)
    voltage.set_ylabel("VDD (dashed), OUT (V)", fontsize=7)
    current.set_ylabel("core current (uA)", fontsize=7)
    current.set_xlabel("time from the start of the 10 us supply ramp (us)", fontsize=7)
    voltage.legend(fontsize=6, loc="lower right")
    return finish(figure, [voltage, current], "Start-up from the supply ramp",
                  caption(runs, "startup_curve"), Path(out) / "startup.png")


def plot_psrr(curves, out):
    runs = corner_runs(curves, "psrr_curve")
    figure, (axis,) = new_figure()
    at_10k = {}
    for run in runs:
        frequency, rejection = frequency_record(run.folder / "psrr_ac.txt", "rejection_db")
        figures(run.folder / "post.log", "core_ua", "offset_mv")
        at_10k[run.corner] = value_at(frequency, rejection, PSRR_AT_HZ)
        axis.semilogx(frequency, rejection, color=COLOURS[run.corner], linewidth=1,
                      label=f"{run.label}: {at_10k[run.corner]:.1f} dB at 10 kHz")
    axis.axvline(PSRR_AT_HZ, color="#888888", linewidth=0.5)
    axis.set_ylabel("supply rejection (dB)", fontsize=7)
    axis.set_xlabel("frequency (Hz)", fontsize=7)
    axis.legend(fontsize=6, loc="lower left")
    path = finish(figure, [axis], "Supply rejection in the unity-gain connection",
                  caption(runs, "psrr_curve"), Path(out) / "psrr.png")
    return path, at_10k


def plot_noise(curves, out):
    runs = corner_runs(curves, "noise")
    figure, (axis,) = new_figure()
    table_ = {}
    for run in runs:
        frequency, density = noise.read_noise(str(run.folder / "noise.txt"))
        values = figures(run.folder / "post.log", *NOISE_FIGURES)
        table_[run.corner] = values
        axis.loglog(frequency, density * 1e9, color=COLOURS[run.corner], linewidth=1,
                    label=f"{run.label}: {values['noise_ecg_uvrms']:.2f} uV rms in 0.05 to 150 Hz")
    axis.axvspan(0.05, 150, color="#eeeeee", linewidth=0)
    axis.set_ylabel("input noise (nV/sqrt(Hz))", fontsize=7)
    axis.set_xlabel("frequency (Hz)", fontsize=7)
    axis.legend(fontsize=6, loc="upper right")
    path = finish(figure, [axis], "Input-referred noise density", caption(runs, "noise"),
                  Path(out) / "noise.png")
    return path, table_


def plot_offsets(mismatch, out):
    values, run = offsets(mismatch)
    mean, sigma = float(numpy.mean(values)), float(numpy.std(values, ddof=1))
    figure, (axis,) = new_figure()
    axis.hist(values, bins=12, color=COLOURS[run.corner], edgecolor="white")
    axis.set_xlabel("input offset before trim (mV)", fontsize=7)
    axis.set_ylabel("samples", fontsize=7)
    note = (f"{run.netlist.capitalize()}, {run.label}, 100 pF, trim code 2; "
            f"signoff sim sheet/buffer.toml mismatch, {run.date}")
    path = finish(figure, [axis], f"Offset of {len(values)} mismatch samples at {run.label}\n"
                  f"mean {mean:.3f} mV, sigma {sigma:.3f} mV", note, Path(out) / "offset_histogram.png")
    return path, mean, sigma


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--curves", required=True, help="out folder of the curve benches")
    arguments.add_argument("--mismatch", required=True, help="out folder of the mismatch bench")
    arguments.add_argument("--out", required=True, help="folder of the PNGs")
    arguments = arguments.parse_args(argv)
    if not os.path.isdir(arguments.out):
        raise DataError(f"{arguments.out}: no such folder")

    # The PNGs are drawn in a scratch folder and replace those in --out only
    # when every curve has been read and drawn.
    with tempfile.TemporaryDirectory(dir=arguments.out) as scratch:
        drawn = [plot_loop(arguments.curves, scratch),
                 plot_step(arguments.curves, scratch),
                 plot_startup(arguments.curves, scratch)]
        path, at_10k = plot_psrr(arguments.curves, scratch)
        drawn.append(path)
        path, noise_table = plot_noise(arguments.curves, scratch)
        drawn.append(path)
        path, wake_table = plot_wake(arguments.curves, scratch)
        drawn.append(path)
        path, mean, sigma = plot_offsets(arguments.mismatch, scratch)
        drawn.append(path)
        paths = []
        for path in drawn:
            paths.append(Path(arguments.out) / path.name)
            os.replace(path, paths[-1])

    for corner in CORNERS:
        line = ", ".join(f"{name} = {noise_table[corner][name]:.4g}" for name in NOISE_FIGURES)
        wake_line = ", ".join(f"{name} = {wake_table[corner][name]:.4g}" for name in WAKE_FIGURES)
        print(f"{corner}: {line}, psrr_10khz_db = {at_10k[corner]:.4g}, {wake_line}")
    print(f"slow_cold offset over {SAMPLES} samples: mean {mean:.4g} mV, sigma {sigma:.4g} mV")
    for path in paths:
        print(f"wrote {path}: {path.stat().st_size / 1000:.1f} kB")


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
