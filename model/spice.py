"""Decks of the model bench: put together from a bench deck, the corner's
header and netlist, and run in ngspice, one thread and one run at a time."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import bench  # noqa: E402

OSDI = ROOT / "build" / "buffer.osdi"

# ngspice ends with status 0 after many failures, so its log is read too. A
# failed operating point that falls back to a transient one leaves the bias
# in whatever state it reached, so that counts as a failure here. A singular
# matrix on the first Newton step is only a warning: gmin stepping follows.
FAILURES = re.compile(r"^\s*(error\b|.*simulation interrupted|.*timestep too small"
                      r"|.*transient op started|.*no simulations run)",
                      re.IGNORECASE | re.MULTILINE)


class SimulationError(bench.Failed):
    """A simulation that failed fails its bench."""


@dataclass
class Corner:
    """What signoff gives a command bench: the corner's header, the cells'
    netlist, the run folder, the supply and the corner's name."""
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float

    @staticmethod
    def from_environment(environment=None):
        environment = os.environ if environment is None else environment
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD") if not environment.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
        corner = Corner(environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_HEADER"]),
                        Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]),
                        float(environment["SIGNOFF_VDD"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        if not corner.folder.is_dir():
            raise SimulationError(f"{corner.folder}: no such folder")
        return corner


def probe_names(deck, netlist):
    """Hierarchical probes such as xdut.xbias.ns as the netlist names them:
    unchanged on the schematic, xdut.xbias_ns on Magic's flat extraction."""
    def rename(match):
        flat = "_".join(match.group(1).split("."))
        return f"xdut.{flat}" if re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", netlist,
                                           re.IGNORECASE) else match.group(0)
    return re.sub(r"\bxdut\.(\w+(?:\.\w+)+)", rename, deck)


def compose(deck, corner, params, netlist=True, osdi=None, includes=()):
    """A runnable deck: the bench deck's title, the compiled model (osdi, a
    path) if any, the corner's header, the IP netlist, the deck's body and the
    parameters of this run, which come after the deck's own defaults and so win."""
    lines = Path(deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = [lines[0]]
    if osdi is not None:
        if not Path(osdi).is_file():
            raise SimulationError(f"{osdi}: no such file (make model)")
        text += [".control", f"pre_osdi {osdi}", ".endc"]
    text.append(f".include {corner.header}")
    netlist_text = ""
    if netlist:
        text.append(f".include {corner.netlist}")
        netlist_text = corner.netlist.read_text()
    text += [f".include {include}" for include in includes]
    text += body
    text += [f".param {name}={value}" for name, value in params.items()]
    text.append(".end")
    return probe_names("\n".join(text) + "\n", netlist_text) if netlist else "\n".join(text) + "\n"


def run(deck_text, folder, name, outputs):
    """Runs one deck in folder and returns the paths of the files it must write."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck.write_text(deck_text)
    try:
        with open(log, "w") as file:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=file,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SimulationError(f"{deck}: ngspice did not start: {error.strerror}") from None
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise SimulationError(f"{deck}: {reason} (see {log})")
    paths = [folder / output for output in outputs]
    absent = [path.name for path in paths if not path.is_file()]
    if absent:
        raise SimulationError(f"{deck}: wrote no {', '.join(absent)} (see {log})")
    return paths
