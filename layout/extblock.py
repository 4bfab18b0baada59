"""Add EXTBlock (111/0) over each rppd that Magic wrote without it, in place or to a new file.

    $PYTHON_EXE extblock.py build/passives.gds [out.gds]

Shape as in the kit: the KLayout PCell covers the whole resistor (both contact heads
and the body) with EXTBlock, the DRC deck asks for 0.18 um of EXTBlock around the
resistor's GatPoly (Rppd.d) and 0.31 um between EXTBlock shapes (EXTB.b), and Magic's
own cifout rule grows the poly by 0.18 um and merges across 0.31 um. So: the poly of
each resistor (GatPoly heads touching a PolyRes body, and the body), grown by
0.18 um, with gaps under 0.31 um closed. Done cell by cell, where Magic put the poly.
"""
import sys

import klayout.db as db

GROW, MERGE = 0.18, 0.155  # um; MERGE is half of EXTB.b


def add_extblock(layout):
    gatpoly, polyres = layout.layer(5, 0), layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    grow, merge = round(GROW / layout.dbu), round(MERGE / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + body).merged()
        resistors = poly.interacting(body)
        # mode 2: square corners, like Magic's grow
        block = resistors.sized(grow, grow, 2).sized(merge, merge, 2).sized(-merge, -merge, 2)
        block -= db.Region(cell.shapes(extblock))
        cell.shapes(extblock).insert(block)
        added += block.count()
    return added


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    added = add_extblock(layout)
    if added == 0:
        sys.exit(f"{argv[1]}: no rppd body (128/0) found, nothing added")
    layout.write(argv[-1])
    print(f"EXTBlock: {added} shapes added, written to {argv[-1]}")


if __name__ == "__main__":
    main(sys.argv)
