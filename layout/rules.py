"""Measure two of the kit's layout rules on the drawn cell, with a script of our own.

Usage: python layout/rules.py LAYOUT.gds [TOPCELL]

The top cell (TOPCELL, or the one top cell of the file) is flattened and only
drawing layers (datatype 0) are read. The rules are those of the SG13G2 layout
rules, sections 7.2 (Latch-up), 5.16 (Metal1), 5.17 (Metal(n)) and 5.25
(TopMetal2):

LU.b   Every part of an N+ Activ area outside NWell lies within 20 um of a
       substrate tie. N+ Activ is Activ not covered by pSD; a substrate tie is a
       P+ Activ area (Activ and pSD) outside NWell that holds a contact. The
       figure is the largest distance from any point of such an N+ area to the
       nearest tie (Euclidean, area to area, to 1 database unit; the disc is a
       512-gon inside the circle, so a figure reads high by at most 0.002 %).
       Each N+ area with a part beyond 20 um is one violation.

Wide-line spacing: the space beside a line wider than W, over a parallel run
       above R, is at least S. A wide line is the part of a layer's merged
       shapes that holds a W x W square (an opening by W/2), so "wider than" is
       strict to 1 database unit. The space is measured from the outline of the
       wide part to any facing edge of the same layer (another shape or a notch
       of the same one) where their projections overlap by more than R. Every
       layer prints the smallest such space up to twice S, or says that it has
       no wide line or no shapes; each merged marker below S is one violation.

           rule    layer      W (um)   R (um)   S (um)
           M1.e    Metal1      0.30      1.0     0.22
           M1.f    Metal1     10.0      10.0     0.60
           Mn.e    Metal2-5    0.39      1.0     0.24
           Mn.f    Metal2-5   10.0      10.0     0.60
           TM2.bR  TopMetal2   5.0      50.0     5.00   (also inside IND)

Every figure is printed as a `name = value` line. Exit status: 0 when no rule
is broken, 1 on any violation, 2 when the check cannot run: a file it cannot
read, a missing or ambiguous top cell, no Activ or no Metal1 in the cell, no
pSD or no Cont where there is N+ Activ outside NWell (no tie could exist), or
nSD:block or PWell:block in the cell (they change which Activ is N+ and where
the substrate is, and this script does not derive that). A metal layer above
Metal1 with no shapes, and a layer with no wide line, are plain figures.
"""
import math
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
UNHANDLED = {"nSD:block": (7, 21), "PWell:block": (46, 21)}
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

LU_B_UM = 20.0
DISC_SIDES = 512  # a multiple of 4, so distances along the axes are exact

# rule, layer, wider than W, run above R, space S (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for _n in range(2, 6):
    WIDE_RULES += [(f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24),
                   (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    """The check cannot run on this layout."""


# LAYOUT
def load(path, topcell=None):
    """(layout, top cell) of a GDS or OASIS file."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError with the reader's message
        raise RuleError(f"cannot read {path}: {error}") from None
    if topcell is not None:
        cell = layout.cell(topcell)
        if cell is None:
            raise RuleError(f"no cell {topcell} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one")
    return layout, tops[0]


def region(layout, cell, layer):
    """The merged, flattened shapes of one (layer, datatype) under the cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def box_um(layout, box):
    return (f"({um(layout, box.left)}, {um(layout, box.bottom)}; "
            f"{um(layout, box.right)}, {um(layout, box.top)})")


# CONVEX GEOMETRY FOR THE DISTANCE
def hull(points):
    """Convex hull of integer points, counter-clockwise, with no collinear points."""
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def half(seq):
        chain = []
        for p in seq:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], p) <= 0:
                chain.pop()
            chain.append(p)
        return chain[:-1]

    return half(points) + half(reversed(points))


def cross(o, a, b):
    return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])


def convex_sum(p, q):
    """Minkowski sum of two convex counter-clockwise point lists."""
    if len(p) < 3 or len(q) < 3:
        return hull([(a[0] + b[0], a[1] + b[1]) for a in p for b in q])

    def from_bottom(pts):
        k = min(range(len(pts)), key=lambda i: (pts[i][1], pts[i][0]))
        return pts[k:] + pts[:k]

    p, q = from_bottom(p), from_bottom(q)
    p, q = p + p[:2], q + q[:2]
    out, i, j = [], 0, 0
    while i < len(p) - 2 or j < len(q) - 2:
        out.append((p[i][0] + q[j][0], p[i][1] + q[j][1]))
        ep = (p[i + 1][0] - p[i][0], p[i + 1][1] - p[i][1])
        eq = (q[j + 1][0] - q[j][0], q[j + 1][1] - q[j][1])
        turn = ep[0] * eq[1] - ep[1] * eq[0]
        if turn >= 0 and i < len(p) - 2:
            i += 1
        if turn <= 0 and j < len(q) - 2:
            j += 1
    return out


def disc(radius):
    """Regular polygon inside the circle of the radius (database units)."""
    return hull([(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                  round(radius * math.sin(2 * math.pi * k / DISC_SIDES))) for k in range(DISC_SIDES)])


class TieReach:
    """The area within a distance of the substrate ties."""

    def __init__(self, ties):
        self.pieces = []
        for polygon in ties.each():
            for piece in polygon.decompose_convex():
                self.pieces.append(hull([(pt.x, pt.y) for pt in piece.each_point()]))

    def within(self, radius):
        shape = disc(radius)
        reach = db.Region()
        for piece in self.pieces:
            reach.insert(db.Polygon([db.Point(x, y) for x, y in convex_sum(piece, shape)]))
        return reach.merged()


# LU.b
def latchup(layout, cell, out):
    """Print the LU.b figures; return the number of violations."""
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    cont, nwell = region(layout, cell, CONT), region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ptap = (activ & psd) - nwell
    ties = ptap.interacting(cont & ptap)
    out("LU.b.limit_um", f"{LU_B_UM:.3f}")
    out("LU.b.nplus_areas", nplus.count())
    out("LU.b.ties", ties.count())
    if nplus.is_empty():
        out("LU.b.max_distance_um", "no N+ Activ outside NWell")
        out("LU.b.violations", 0)
        return 0
    for name, layer in (("pSD", PSD), ("Cont", CONT)):
        if layout.find_layer(*layer) is None or region(layout, cell, layer).is_empty():
            raise RuleError(f"no {name} ({layer[0]}/{layer[1]}) in the cell, "
                            "but it has N+ Activ outside NWell that needs a substrate tie")
    if ties.is_empty():
        out("LU.b.max_distance_um", "no substrate tie")
        report_far(layout, nplus, nplus, out)
        return nplus.count()

    reach = TieReach(ties)
    limit = round(LU_B_UM / layout.dbu)
    beyond = nplus - reach.within(limit)
    # Largest distance by bisection: nplus lies within hi of a tie, not within lo
    if beyond.is_empty():
        lo, hi = 0, limit
    else:
        everything = (nplus + ties).bbox()
        lo, hi = limit, math.ceil(1.01 * math.hypot(everything.width(), everything.height())) + 2
        if not (nplus - reach.within(hi)).is_empty():
            raise RuleError(f"N+ Activ lies farther from a tie than the bound {um(layout, hi)} um")
    worst = beyond
    while hi - lo > 1:
        mid = (lo + hi) // 2
        left = nplus - reach.within(mid)
        if left.is_empty():
            hi = mid
        else:
            lo, worst = mid, left
    if worst.is_empty():  # hi is the limit and nothing is left at any tried distance
        worst = nplus - reach.within(lo)
    out("LU.b.max_distance_um", um(layout, hi))
    out("LU.b.max_distance_at_um", box_um(layout, worst.bbox()))
    far = nplus.interacting(beyond)
    report_far(layout, far, beyond, out)
    return far.count()


def report_far(layout, far, beyond, out):
    out("LU.b.violations", far.count())
    for k, area in enumerate(far.each(), 1):
        part = (beyond & db.Region(area)).bbox()
        out(f"LU.b.violation.{k}",
            f"N+ Activ {box_um(layout, area.bbox())}, beyond {LU_B_UM:g} um of a tie {box_um(layout, part)}")


# WIDE-LINE SPACING
def wide_spacing(layout, cell, out):
    """Print the spacing figures of each rule; return {rule: violations}."""
    dbu = layout.dbu
    found = {}
    for rule, name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            out(f"{rule}.min_space_um", f"no {name} shapes")
            out(f"{rule}.violations", 0)
            found[rule] = 0
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        out(f"{rule}.wide_lines", wide.count())
        if wide.is_empty():
            out(f"{rule}.min_space_um", f"no {name} line wider than {width:g} um")
            out(f"{rule}.violations", 0)
            found[rule] = 0
            continue
        outline = metal.edges()
        beside = wide.edges() & outline  # the wide part's sides that are metal edges
        limit, search = round(space / dbu), round(2 * space / dbu)
        pairs = beside.separation_check(outline, search, False, db.Metrics.Euclidian, None,
                                        round(run / dbu) + 1, None)
        if pairs.is_empty():
            out(f"{rule}.min_space_um", f"none below {2 * space:.3f} um beside a wide line")
        else:
            nearest = min(pairs.each(), key=lambda pair: pair.distance())
            out(f"{rule}.min_space_um", um(layout, nearest.distance()))
            out(f"{rule}.min_space_at_um", box_um(layout, nearest.bbox()))
        close = [pair for pair in pairs.each() if pair.distance() < limit]
        markers = db.Region([pair.normalized().polygon(0) for pair in close]).merged()
        out(f"{rule}.violations", markers.count())
        for k, marker in enumerate(markers.each(), 1):
            gap = min(pair.distance() for pair in close if marker.touches(pair.normalized().polygon(0)))
            out(f"{rule}.violation.{k}", f"space {um(layout, gap)} at {box_um(layout, marker.bbox())}")
        found[rule] = markers.count()
    return found


# MAIN
def check(path, topcell=None, write=print):
    """Measure both rules and print their figures; return the violations by rule."""
    def out(name, value):
        write(f"{name} = {value}")

    layout, cell = load(path, topcell)
    for name, layer in REQUIRED.items():
        if region(layout, cell, layer).is_empty():
            raise RuleError(f"no {name} ({layer[0]}/{layer[1]}) in cell {cell.name}")
    for name, layer in UNHANDLED.items():
        if not region(layout, cell, layer).is_empty():
            raise RuleError(f"{name} ({layer[0]}/{layer[1]}) in cell {cell.name}: "
                            "this script does not derive N+ Activ and wells under it")
    out("layout", path)
    out("topcell", cell.name)
    violations = {"LU.b": latchup(layout, cell, out)}
    violations.update(wide_spacing(layout, cell, out))
    broken = {rule: count for rule, count in violations.items() if count}
    out("violations", sum(broken.values()))
    out("result", "fail: " + ", ".join(f"{rule} {count}" for rule, count in broken.items())
        if broken else "pass")
    return violations


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        violations = check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    return 1 if any(violations.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
