import os

import bench
import table
from bench import Failed

OFFSET_LIMIT_MV = 20.0
CURRENT_RATIO = 1.5


def read(path):
    data = table.read_point(path)
    return float(data.real("core_ua")[0]), float(data.real("offset_mv")[0])


def biased(core_ua, design_ua):
    return design_ua / CURRENT_RATIO <= core_ua <= design_ua * CURRENT_RATIO


def check(core_ua, offset_mv, design_ua):
    # ngspice silently replaces a failed operating point with a dead or
    # half-started state, so figures taken at one are not to be trusted.
    if not biased(core_ua, design_ua):
        raise Failed(f"core current {core_ua:g} uA is outside "
                     f"[{design_ua / CURRENT_RATIO:g}, {design_ua * CURRENT_RATIO:g}] uA")
    if abs(offset_mv) > OFFSET_LIMIT_MV:
        raise Failed(f"offset {offset_mv:g} mV exceeds {OFFSET_LIMIT_MV:g} mV")


def report(folder, design_ua):
    # The figures are printed before the check, so a failed run still shows them.
    core_ua, offset_mv = read(os.path.join(folder, "op.txt"))
    bench.figure("core_ua", core_ua)
    bench.figure("offset_mv", offset_mv)
    check(core_ua, offset_mv, design_ua)


def main():
    arguments = bench.parser()
    arguments.add_argument("--core-ua", type=bench.positive, required=True, help="design core current, uA")
    arguments = arguments.parse_args()
    report(bench.directory(arguments), arguments.core_ua)


if __name__ == "__main__":
    bench.run(main)
