import os

import bench
import transient


def main():
    arguments = bench.parser()
    arguments.add_argument("--band", type=bench.fraction, default=1e-2,
                           help="settling band as a fraction of the input step")
    arguments = arguments.parse_args()
    folder = bench.directory(arguments)
    responses, _ = transient.measure_record(os.path.join(folder, "stability.txt"),
                                            arguments.band)

    # Worse edge of each figure
    bench.figure("overshoot_pct", max(response.overshoot_pct for response in responses))
    bench.figure("settle_us", max(response.settle for response in responses) * 1e6)


if __name__ == "__main__":
    bench.run(main)
