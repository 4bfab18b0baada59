import os

import bench
import transient


def main():
    arguments = bench.parser()
    arguments.add_argument("--band", type=bench.fraction, default=1e-3,
                           help="settling band as a fraction of the input step")
    arguments = arguments.parse_args()
    folder = bench.directory(arguments)
    responses, slews = transient.measure_record(os.path.join(folder, "step.txt"),
                                                arguments.band, slew=True)

    # Worse edge of each figure
    bench.figure("settle_us", max(response.settle for response in responses) * 1e6)
    bench.figure("overshoot_pct", max(response.overshoot_pct for response in responses))
    bench.figure("slew_v_per_us", min(slews))
    bench.figure("tail_mv", max(response.tail for response in responses) * 1e3)


if __name__ == "__main__":
    bench.run(main)
