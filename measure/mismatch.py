import os

import bench
import loop
import oppoint
import startup
import transient
import wake
from bench import Undecided

INJECTOR_LIMIT_PCT = 1.0
OVERSHOOT_LIMIT_PCT = 25.0
SETTLE_BAND = 2e-2
PHASE_MARGIN_LIMIT_DEG = 45.0
WAKE_LIMIT_US = 20.0
GLITCH_LIMIT_MV = 20.0


def main():
    folder, design_ua = bench.design_run()
    notes = []

    # Operating point
    # A dead or half-started bias fails the sample, not the run; its offset
    # is still printed.
    core_ua, offset_mv = oppoint.read(os.path.join(folder, "mm_op.txt"))
    biased = oppoint.biased(core_ua, design_ua)
    if not biased:
        notes.append(f"core current {core_ua:g} uA at the operating point is off design")

    # Start-up
    result = startup.measure_record(os.path.join(folder, "mm_startup.txt"), design_ua)
    started = (biased and result.started and result.injector_pct is not None
               and result.injector_pct <= INJECTOR_LIMIT_PCT)

    # Small steps
    steps_ok = True
    for name in ("mm_step50.txt", "mm_step150.txt"):
        try:
            responses, _ = transient.measure_record(os.path.join(folder, name), SETTLE_BAND)
        except transient.NotFollowing as error:
            notes.append(str(error))
            steps_ok = False
            continue
        for response in responses:
            if response.overshoot_pct > OVERSHOOT_LIMIT_PCT or not response.settled:
                steps_ok = False

    # Phase margin over the three loops
    # A readable loop gain without a usable 0 dB crossing fails the sample
    # instead of the run; its margin is left unprinted.
    margins = []
    for name in ("mm_loop50.txt", "mm_loop100.txt", "mm_loop150.txt"):
        try:
            margins.append(loop.read_loop(os.path.join(folder, name)).pm_deg)
        except Undecided as error:
            notes.append(str(error))
    pm_min_deg = min(margins) if len(margins) == 3 else None

    # Wake from a held power-down
    # A wake that never settles fails the sample, not the run, and a sample
    # counts as waking only if it also passes as above.
    wake_result = wake.measure_record(os.path.join(folder, "mm_wake.txt"), design_ua)
    notes += wake_result.notes
    wake_us = wake_result.wake * 1e6
    pd_glitch_mv = wake_result.glitch * 1e3
    woke = all(each.settled for each in wake_result.wakes) \
        and wake_us <= WAKE_LIMIT_US and pd_glitch_mv <= GLITCH_LIMIT_MV

    bench.figure("started", started)
    bench.figure("offset_mv", offset_mv)
    bench.figure("steps_ok", steps_ok)
    if pm_min_deg is not None:
        bench.figure("pm_min_deg", pm_min_deg)
    passed = started and steps_ok and pm_min_deg is not None \
        and pm_min_deg >= PHASE_MARGIN_LIMIT_DEG
    bench.figure("pass", passed)
    bench.figure("wake_us", wake_us)
    bench.figure("pd_glitch_mv", pd_glitch_mv)
    bench.figure("wake_pass", passed and woke)
    for text in notes:
        bench.note(text.replace("=", " "))


if __name__ == "__main__":
    bench.run(main)
