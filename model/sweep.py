"""Loop gain and closed-loop response of the fitted model over loads and trim
codes, outside CI (make model-sweep).

As a command bench (model/sweep.toml) it fits the model at signoff's corner
with the code of the model bench, runs it in the loop-gain deck at every load
and trim code, writes model_sweep.csv in $SIGNOFF_DIR and prints the margins.
With --collect it gathers the three corners' files into one table."""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "measure"))

import agreement  # noqa: E402
import bench  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402
import table  # noqa: E402
from table import DataError  # noqa: E402

LOADS_PF = (10, 22, 47, 100, 150, 220, 300)
CODES = (0, 1, 2, 3)
CORNERS = ("tt", "slow_cold", "fast_hot")
PM_FLOOR_DEG = 45.0
FILE = "model_sweep.csv"
COLUMNS = ("corner", "cload_pf", "code", "rc_kohm", "ugb_mhz", "pm_deg", "bw_mhz", "peak_db", "state")


def closed_loop(frequency, response):
    """-3 dB bandwidth (Hz) and peaking (dB) of a closed-loop response, both
    against its value at the lowest frequency."""
    magnitude_db = 20 * numpy.log10(numpy.abs(response))
    reference = magnitude_db[0]
    peak_db = float(magnitude_db.max() - reference)
    below = numpy.flatnonzero(magnitude_db < reference - 3.0)
    if not len(below) or below[0] == 0:
        raise bench.Undecided("closed-loop response never falls 3 dB under its low-frequency value")
    index = below[0] - 1
    share = (magnitude_db[index] - reference + 3.0) / (magnitude_db[index] - magnitude_db[index + 1])
    log_frequency = numpy.log10(frequency)
    bandwidth = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
    return float(bandwidth), peak_db


def read_closed_loop(path):
    data = table.read(path, loop.MINIMUM_POINTS)
    return closed_loop(data.scale, data.complex("closedloop"))


def point(corner_name, cload_pf, code, rc_ohm, loop_file=None, closed_file=None, failure=None):
    row = {"corner": corner_name, "cload_pf": cload_pf, "code": code, "rc_kohm": f"{rc_ohm / 1e3:.4g}",
           "ugb_mhz": "", "pm_deg": "", "bw_mhz": "", "peak_db": "", "state": ""}
    if failure is None:
        try:
            found = loop.read_loop(loop_file)
            bandwidth, peak = read_closed_loop(closed_file)
        except (DataError, bench.Undecided) as error:
            failure = str(error)
        else:
            row.update(ugb_mhz=f"{found.ugb_hz / 1e6:.4g}", pm_deg=f"{found.pm_deg:.4g}",
                       bw_mhz=f"{bandwidth / 1e6:.4g}", peak_db=f"{peak:.2f}")
            row["state"] = "margin under 45 deg" if found.pm_deg < PM_FLOOR_DEG else "ok"
    if failure is not None:
        row["state"] = f"failed: {failure}"
    return row


def worst(rows):
    """The row with the smallest phase margin; rows without one are skipped."""
    measured = [row for row in rows if row["pm_deg"] != ""]
    if not measured:
        raise DataError("no row has a phase margin")
    return min(measured, key=lambda row: float(row["pm_deg"]))


def write_rows(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_rows(path):
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if not rows:
        raise DataError(f"{path}: no rows")
    for number, row in enumerate(rows, 2):
        if list(row) != list(COLUMNS) or None in row.values():
            raise DataError(f"{path}:{number}: columns are not {', '.join(COLUMNS)}")
        for name in ("cload_pf", "code", "rc_kohm", "ugb_mhz", "pm_deg", "bw_mhz", "peak_db"):
            value = row[name]
            if value == "" and name not in ("cload_pf", "code", "rc_kohm") and row["state"].startswith("failed"):
                continue
            try:
                if not math.isfinite(float(value)):
                    raise ValueError
            except ValueError:
                raise DataError(f"{path}:{number}: {name} is {value!r}, not a number") from None
    return rows


def sweep(core_ua):
    corner = spice.Corner.from_environment()
    fitted = agreement.characterise(corner, core_ua)
    rows = []
    for code in CODES:
        rc_ohm = fitted.values["runit"] * fit.rc_units(code)
        for cload_pf in LOADS_PF:
            try:
                loop_file, closed_file = agreement.model_loop(corner, fitted, f"{cload_pf}p", code,
                                                              name=f"model_sweep_{cload_pf}p_code{code}")
            except spice.SimulationError as error:
                rows.append(point(corner.name, cload_pf, code, rc_ohm, failure=str(error)))
                continue
            rows.append(point(corner.name, cload_pf, code, rc_ohm, loop_file, closed_file))
    write_rows(corner.folder / FILE, rows)

    for row in rows:
        if row["pm_deg"] != "":
            bench.figure(f"pm_deg_{row['cload_pf']}pf_code{row['code']}", float(row["pm_deg"]))
    lowest = worst(rows)
    bench.figure("worst_pm_deg", float(lowest["pm_deg"]))
    bench.figure("worst_pm_cload_pf", int(lowest["cload_pf"]))
    bench.figure("worst_pm_code", int(lowest["code"]))
    bench.figure("under_45_deg", sum(row["state"] == "margin under 45 deg" for row in rows))
    failed = [row for row in rows if row["state"].startswith("failed")]
    if failed:
        raise bench.Failed(f"{len(failed)} of {len(rows)} points failed, first: {failed[0]['state']}")


def collect(folder, output):
    """One table of the three corners' files under folder, in corner order."""
    rows = []
    for corner in CORNERS:
        found = sorted(Path(folder).rglob(f"{corner}/{FILE}"))
        if len(found) != 1:
            raise DataError(f"{folder}: {len(found)} files {corner}/{FILE}, one expected")
        corner_rows = read_rows(found[0])
        if any(row["corner"] != corner for row in corner_rows):
            raise DataError(f"{found[0]}: rows of another corner")
        expected = len(LOADS_PF) * len(CODES)
        if len(corner_rows) != expected:
            raise DataError(f"{found[0]}: {len(corner_rows)} rows, {expected} expected")
        rows += corner_rows

    lines = ["| Corner | Load (pF) | Code | Rc (kOhm) | UGB (MHz) | PM (deg) | BW (MHz) | Peak (dB) | State |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append("| " + " | ".join(str(row[name]) for name in COLUMNS) + " |")
    lines.append("")
    for corner in CORNERS:
        lowest = worst([row for row in rows if row["corner"] == corner])
        lines.append(f"Smallest margin at {corner}: {lowest['pm_deg']} deg at {lowest['cload_pf']} pF, "
                     f"code {lowest['code']}")
    under = [row for row in rows if row["state"] == "margin under 45 deg"]
    failed = [row for row in rows if row["state"].startswith("failed")]
    lines.append(f"Points with a margin under {PM_FLOOR_DEG:g} deg: {len(under)} of {len(rows)}")
    lines.append(f"Points that failed: {len(failed)} of {len(rows)}")
    text = "\n".join(lines) + "\n"
    Path(output).write_text(text)
    print(text, end="")
    if failed:
        raise bench.Failed(f"{len(failed)} points failed")


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--core-ua", type=bench.positive, help="design core current, uA (sweep)")
    arguments.add_argument("--collect", metavar="FOLDER", help="gather the corners' files under FOLDER")
    arguments.add_argument("--table", default="build/model_sweep.md", help="table written by --collect")
    arguments = arguments.parse_args()
    if arguments.collect:
        collect(arguments.collect, arguments.table)
    elif arguments.core_ua:
        sweep(arguments.core_ua)
    else:
        raise DataError("give --core-ua to sweep at signoff's corner, or --collect FOLDER")


if __name__ == "__main__":
    bench.run(main)
