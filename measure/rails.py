"""The rails bench: how far the supply rails of the drawn cell move between
the bias block and the output stage, at the operating point of the unity-gain
connection, on a netlist extracted with wiring resistance.

Run by signoff as a command bench once a corner, in $SIGNOFF_DIR. On a
resistance-extracted netlist each rail is split into nodes named after it
(VDD__label4xt260); a device's terminal on the rail is one of them."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))

import bench  # noqa: E402
import oppoint  # noqa: E402
import spice  # noqa: E402
import table  # noqa: E402
from table import DataError  # noqa: E402

DECK = HERE.parent / "benches" / "rails.sp"
MARKER = "* RAIL NODES"
NODES_PER_FILE = 20


@dataclass(frozen=True)
class Group:
    """MOS devices of one kind by the nets of their gate and of the terminal
    away from the rail; the nodes they touch on the rail."""
    model: str
    gate: str
    other: str
    rail: str


# The bias diodes against the output stage: MP1 sets VBP and MP8 sits on VBPO,
# its copy through Rq, MN1 sets VBN, and the output units' bottom devices carry
# the stage's current to VSS.
BIAS_VDD = Group("sg13_lv_pmos", "vbp", "vbp", "vdd")
OUTPUT_VDD = Group("sg13_lv_pmos", "vbpo", "out", "vdd")
BIAS_VSS = Group("sg13_lv_nmos", "vbn", "vbn", "vss")
OUTPUT_VSS = Group("sg13_lv_nmos", "n2", None, "vss")


def net(node):
    return node.split("__")[0].lower()


def devices(text):
    """(drain, gate, source, model) of every MOS device of a flat netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xXmM" and fields[5].lower().startswith("sg13_"):
            found.append((fields[1], fields[2], fields[3], fields[5].lower()))
    return found


def rail_nodes(found, group):
    """The rail nodes of the group's devices; a group that finds nothing fails."""
    nodes = set()
    for drain, gate, source, model in found:
        if model != group.model or net(gate) != group.gate:
            continue
        for here, there in ((drain, source), (source, drain)):
            if net(here) == group.rail and (group.other is None or net(there) == group.other):
                nodes.add(here)
    if not nodes:
        away = group.other or "any net"
        raise DataError(f"no {group.model} with its gate on {group.gate} between {group.rail} and {away}")
    return sorted(nodes)


def worst_difference_mv(reference, far):
    """Largest distance of a far node from the mean of the reference nodes, mV."""
    if not reference or not far:
        raise DataError("no rail voltages to compare")
    mean = sum(reference) / len(reference)
    return max(abs(value - mean) for value in far) * 1000


def probes(nodes):
    """wrdata lines for the nodes, a few to a file, and the files' names."""
    lines, files = [], []
    for start in range(0, len(nodes), NODES_PER_FILE):
        name = f"rails_{len(files)}.txt"
        vectors = " ".join(f"v(xdut.{node})" for node in nodes[start:start + NODES_PER_FILE])
        lines.append(f"wrdata {name} {vectors}")
        files.append(name)
    return lines, files


def read_voltages(paths, nodes):
    voltages = {}
    for path in paths:
        data = table.read_point(path)
        for name, values in data.columns.items():
            voltages[name.lower()] = float(values[0])
    missing = [node for node in nodes if f"v(xdut.{node.lower()})" not in voltages]
    if missing:
        raise DataError(f"no voltage read for {', '.join(missing)}")
    return {node: voltages[f"v(xdut.{node.lower()})"] for node in nodes}


def main():
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--core-ua", type=bench.positive, required=True, help="design core current, uA")
    arguments = arguments.parse_args()
    corner = spice.Corner.from_environment()

    found = devices(corner.netlist.read_text())
    groups = {group: rail_nodes(found, group) for group in (BIAS_VDD, OUTPUT_VDD, BIAS_VSS, OUTPUT_VSS)}
    nodes = sorted({node for members in groups.values() for node in members})

    deck = spice.compose(DECK, corner, {"vdd": corner.vdd})
    if deck.count(MARKER) != 1:
        raise DataError(f"{DECK}: no single '{MARKER}' line")
    lines, files = probes(nodes)
    deck = deck.replace(MARKER, "\n".join(lines))
    outputs = spice.run(deck, corner.folder, "rails", ["op.txt"] + files)
    oppoint.report(str(corner.folder), arguments.core_ua)
    voltages = read_voltages(outputs[1:], nodes)

    def values(group):
        return [voltages[node] for node in groups[group]]

    bench.figure("vdd_nodes", len(groups[OUTPUT_VDD]))
    bench.figure("vss_nodes", len(groups[OUTPUT_VSS]))
    bench.figure("vdd_drop_mv", worst_difference_mv(values(BIAS_VDD), values(OUTPUT_VDD)))
    bench.figure("vss_drop_mv", worst_difference_mv(values(BIAS_VSS), values(OUTPUT_VSS)))


if __name__ == "__main__":
    bench.run(main)
