"""Usage: python layout/xor.py REFERENCE.gds LAYOUT.gds [TOPCELL]

Both top cells (TOPCELL, or each file's one top cell) are flattened. Every
layer/datatype that holds a shape in either is compared as merged area (XOR),
and its labels as text and position. Exit status: 0 when nothing differs, 1 on
any difference, 2 when a file or its top cell cannot be read.
"""
import sys
from collections import Counter

import klayout.db as db

from rules import RuleError, load


def flatten(layout, cell, dbu):
    """{(layer, datatype): (merged region, Counter of (text, x, y))} in units of dbu."""
    scale = db.ICplxTrans(layout.dbu / dbu)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()
        labels = Counter()
        walk = cell.begin_shapes_rec(index)
        walk.shape_flags = db.Shapes.STexts
        while not walk.at_end():
            text = walk.shape().text.transformed(scale * walk.trans())
            labels[(text.string, text.x, text.y)] += 1
            walk.next()
        if not shapes.is_empty() or labels:
            found[(info.layer, info.datatype)] = (shapes, labels)
    return found


def compare(reference, layout, topcell=None, write=print):
    """Print the differences layer by layer; return the number of layers that differ."""
    def out(name, value):
        write(f"{name} = {value}")

    ref_layout, ref_cell = load(reference, topcell)
    new_layout, new_cell = load(layout, topcell)
    dbu = min(ref_layout.dbu, new_layout.dbu)
    old = flatten(ref_layout, ref_cell, dbu)
    new = flatten(new_layout, new_cell, dbu)
    empty = (db.Region(), Counter())
    out("reference", f"{reference} ({ref_cell.name})")
    out("layout", f"{layout} ({new_cell.name})")
    out("layers", len(old.keys() | new.keys()))
    differ = 0
    for key in sorted(old.keys() | new.keys()):
        name = f"{key[0]}/{key[1]}"
        (old_shapes, old_labels), (new_shapes, new_labels) = old.get(key, empty), new.get(key, empty)
        xor = old_shapes ^ new_shapes
        labels = (old_labels - new_labels) + (new_labels - old_labels)
        if not xor.is_empty():
            out(f"{name}.xor_um2", f"{xor.area() * dbu * dbu:.6f} in {xor.count()} polygons, "
                f"at ({xor.bbox().left * dbu:.3f}, {xor.bbox().bottom * dbu:.3f}; "
                f"{xor.bbox().right * dbu:.3f}, {xor.bbox().top * dbu:.3f})")
        if labels:
            text, x, y = min(labels)
            out(f"{name}.labels", f"{sum(labels.values())} differ, first {text} at ({x * dbu:.3f}, {y * dbu:.3f})")
        differ += not xor.is_empty() or bool(labels)
    out("result", f"fail: {differ} layers differ" if differ else "pass: no difference")
    return differ


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        differ = compare(argv[1], argv[2], argv[3] if len(argv) == 4 else None)
    except RuleError as error:
        print(f"xor.py: {error}", file=sys.stderr)
        return 2
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
