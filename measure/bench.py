import argparse
import math
import os
import sys

from table import DataError


class Undecided(Exception):
    pass


class Failed(Exception):
    pass


def parser():
    arguments = argparse.ArgumentParser()
    arguments.add_argument("--dir", help="data folder when SIGNOFF_DIR is not set")
    return arguments


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def fraction(text):
    value = float(text)
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a fraction between 0 and 1")
    return value


def directory(arguments):
    folder = os.environ.get("SIGNOFF_DIR") or arguments.dir
    if not folder:
        raise DataError("no data folder: set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(folder):
        raise DataError(f"{folder}: no such folder")
    return folder


def design_run():
    """The data folder and the design core current (--design-ua) of a bench
    whose measurement takes nothing else from its command line."""
    arguments = parser()
    arguments.add_argument("--design-ua", type=positive, required=True,
                           help="design core current, uA")
    arguments = arguments.parse_args()
    return directory(arguments), arguments.design_ua


def figure(name, value):
    if isinstance(value, bool) or isinstance(value, int):
        print(f"{name} = {int(value)}")
        return
    if not math.isfinite(value):
        raise Undecided(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


def run(main):
    script = os.path.basename(sys.argv[0])
    try:
        main()
    except (DataError, Undecided, Failed) as error:
        sys.stdout.flush()
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
