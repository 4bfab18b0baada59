"""Add the implant layers that Magic leaves out of its poly resistors, in place or to a new file.

    $PYTHON_EXE extblock.py build/layout/buffer.gds [out.gds]

Shape as in the kit: the KLayout PCells cover the whole resistor (both contact heads
and the body) with EXTBlock (111/0), and an rhigh with nSD (7/0) as well, identical to
its pSD (Rhi.b). The DRC deck asks for 0.18 um of EXTBlock around the resistor's
GatPoly (Rppd.d, Rhi.e) and 0.31 um between EXTBlock shapes (EXTB.b), and Magic's
own cifout rule grows the poly by 0.18 um and merges across 0.31 um. So: the poly of
each resistor (GatPoly heads touching a PolyRes body, and the body), grown by
0.18 um, with gaps under 0.31 um closed. Magic writes an rppd and an rhigh alike
otherwise, with pSD 0.18 um around the poly; it names the cell of an rhigh rhigh_*,
and that cell's pSD is copied to nSD, without which Magic reads the resistor back
as an rppd. Done cell by cell, where Magic put the poly.
"""
import sys

import klayout.db as db

GROW, MERGE = 0.18, 0.155  # um; MERGE is half of EXTB.b
RHIGH = "rhigh_"  # prefix of the cells that Magic's rhigh generator writes


def add_extblock(layout):
    """(EXTBlock shapes, nSD shapes) added to the resistor cells of the layout."""
    gatpoly, polyres = layout.layer(5, 0), layout.layer(128, 0)
    extblock, psd, nsd = layout.layer(111, 0), layout.layer(14, 0), layout.layer(7, 0)
    grow, merge = round(GROW / layout.dbu), round(MERGE / layout.dbu)
    added = [0, 0]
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
        added[0] += block.count()
        if cell.name.startswith(RHIGH):
            implant = db.Region(cell.shapes(psd)).merged() - db.Region(cell.shapes(nsd))
            if implant.is_empty():
                raise ValueError(f"{cell.name}: an rhigh with no pSD to copy to nSD")
            cell.shapes(nsd).insert(implant)
            added[1] += implant.count()
    return tuple(added)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    try:
        extblock, nsd = add_extblock(layout)
    except ValueError as error:
        sys.exit(f"{argv[1]}: {error}")
    if extblock == 0:
        sys.exit(f"{argv[1]}: no poly resistor body (128/0) found, nothing added")
    layout.write(argv[-1])
    print(f"EXTBlock: {extblock} shapes added, nSD: {nsd}, written to {argv[-1]}")


if __name__ == "__main__":
    main(sys.argv)
