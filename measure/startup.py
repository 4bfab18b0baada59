import os
from dataclasses import dataclass

import numpy

import bench
import oppoint
import table
import transient
from bench import Undecided
from table import DataError

MINIMUM_POINTS = 20
SETTLE_SHARE = 0.05
DEAD_SHARE = 0.01


@dataclass
class Startup:
    core_final_ua: float
    started: bool
    bias_settle: float
    injector_pct: float | None


def read_record(path):
    time, _, core_ua, injector_ua = table.read_time(path, MINIMUM_POINTS, "vdd_v", "core_ua",
                                                    "inj_ua")
    return time, core_ua, injector_ua


def analyse(time, core_ua, injector_ua, design_ua, ramp_start):
    if not time[0] <= ramp_start < time[-1]:
        raise DataError(f"ramp start {ramp_start:g} s is outside the record")
    final = float(core_ua[-1])
    started = oppoint.biased(final, design_ua)

    # Settling into 5 % of the final current
    # A core that never started, or a start-up that never released, can look
    # settled at the wrong current; it gets the whole run length instead.
    if not started:
        settle = time[-1] - ramp_start
    else:
        instant = transient.last_exit(time, core_ua - final, SETTLE_SHARE * final)
        settle = 0.0 if instant is None else max(0.0, instant - ramp_start)

    # Injector share of the core current
    # A dead core leaves only leakage, which makes any share meaningless.
    injector = 100.0 * abs(injector_ua[-1]) / final if final > DEAD_SHARE * design_ua else None

    return Startup(core_final_ua=final, started=started, bias_settle=float(settle),
                   injector_pct=injector)


def measure_record(path, design_ua, ramp_start=0.0):
    time, core_ua, injector_ua = read_record(path)
    return analyse(time, core_ua, injector_ua, design_ua, ramp_start)


def main():
    arguments = bench.parser()
    arguments.add_argument("--design-ua", type=bench.positive, required=True, help="design core current, uA")
    arguments.add_argument("--ramp-start", type=float, default=0.0, help="supply ramp start, s")
    arguments = arguments.parse_args()
    folder = bench.directory(arguments)
    result = measure_record(os.path.join(folder, "startup.txt"), arguments.design_ua,
                            arguments.ramp_start)

    bench.figure("core_final_ua", result.core_final_ua)
    bench.figure("bias_settle_us", result.bias_settle * 1e6)
    if result.injector_pct is None:
        raise Undecided(f"final core current is {result.core_final_ua:g} uA, "
                        "so the injector share is undefined")
    bench.figure("injector_pct", result.injector_pct)


if __name__ == "__main__":
    bench.run(main)
