"""Merge the MOS fingers that Magic extracts one by one into multi-finger devices.

Usage: python layout/fingers.py EXTRACTED.spice MERGED.spice

Magic's extraction (build/extracted/buffer.spice, written by `signoff extract`)
holds one sg13_lv device for every drawn finger, over 800 of them, and every
transient then evaluates each finger's PSP model on its own. Fingers of one
model and channel size whose gate, bulk and drain/source pair are the same nets
are one device of the kit's subcircuit with w the sum of their widths and ng
their count, and ad, as, pd and ps the sums of their own, each taken to the
side of the merged device that its net is on. Every other line (wiring
capacitors, resistors, the subcircuit lines) is copied unchanged. The output is
a generated file; signoff reads it as the project's own extraction and checks
that it matches the schematic and holds Magic's wiring capacitance.
"""
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    pass


def number(word):
    """The value of a SPICE number such as 4u, 0.76p or 1.2e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk]?)", word.strip().lower())
    if not match:
        raise NetlistError(f"cannot read the number '{word}'")
    return float(match[1]) * SCALE[match[2]]


def parse_device(line):
    """(name, [d, g, s, b], model, {key: value}) of one MOS line of Magic's netlist."""
    words = line.split()
    if len(words) < 6 or not MOS.fullmatch(words[5]):
        raise NetlistError(f"not a MOS line: '{line[:80]}'")
    values = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not value:
            raise NetlistError(f"cannot read '{word}' in '{line[:80]}'")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"no {key} in '{line[:80]}'")
    if number(values.get("ng", "1")) != 1 or number(values.get("m", "1")) != 1:
        raise NetlistError(f"already a multi-finger device: '{line[:80]}'")
    return words[0], words[1:5], words[5], values


def group_key(nodes, model, values):
    d, g, s, b = nodes
    others = tuple(sorted((key, value) for key, value in values.items() if key not in (*AREAS, "w", "ng", "m")))
    return model.lower(), g, b, tuple(sorted((d, s))), number(values["w"]), others


def merged_line(fingers):
    """One device line for a group of parallel fingers, oriented as the first."""
    name, (drain, gate, source, bulk), model, first = fingers[0]
    sums = dict.fromkeys(AREAS, 0.0)
    for _, (d, _, s, _), _, values in fingers:
        area = {key: number(values.get(key, "0")) for key in AREAS}
        if d == drain:
            sums["ad"] += area["ad"]; sums["pd"] += area["pd"]
            sums["as"] += area["as"]; sums["ps"] += area["ps"]
        else:  # the finger is turned round: its drain is the merged source
            sums["ad"] += area["as"]; sums["pd"] += area["ps"]
            sums["as"] += area["ad"]; sums["ps"] += area["pd"]
    width = sum(number(values["w"]) for *_, values in fingers)
    words = [name, drain, gate, source, bulk, model]
    words += [f"{key}={sums[key]:.6g}" for key in ("ad", "pd", "as", "ps")]
    words += [f"w={width:.6g}", f"l={first['l']}", f"ng={len(fingers)}"]
    words += [f"{key}={value}" for key, value in first.items() if key not in (*AREAS, "w", "l", "ng", "m")]
    return " ".join(words)


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, fingers read, devices written)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    groups, order, out, fingers = {}, [], [], 0
    for line in lines:
        words = line.split()
        if words and words[0].startswith("+"):
            raise NetlistError(f"continuation lines are not read: '{line[:80]}'")
        if words and words[0][0] in "Xx" and len(words) > 5 and MOS.fullmatch(words[5]):
            device = parse_device(line)
            key = group_key(*device[1:])
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)  # placeholder, filled once every finger is read
            groups[key].append(device)
            fingers += 1
        elif words and words[0][0] in "Xx" and MOS.search(line):
            raise NetlistError(f"cannot read the device line '{line[:80]}'")
        else:
            out.append(line)
    if not fingers:
        raise NetlistError("no MOS device")
    text = "\n".join(merged_line(groups[item]) if isinstance(item, tuple) else item for item in out)
    return text + "\n", fingers, len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source, target = argv[1:]
    try:
        with open(source) as handle:
            text = handle.read()
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"fingers: {error}")
    head = (f"* buffer: Magic's extraction ({source}) with parallel fingers merged;\n"
            f"* generated by layout/fingers.py, {fingers} fingers into {devices} devices\n")
    body = "\n".join(line for line in merged.splitlines() if not line.startswith("* buffer, extracted by"))
    with open(target, "w") as handle:
        handle.write(head + body + "\n")
    print(f"fingers: {fingers} fingers into {devices} devices, written to {target}")


if __name__ == "__main__":
    main(sys.argv)
