#!/usr/bin/env python3
# LU.b and wide-metal spacing on a GDS: $PYTHON_EXE layout/rules/check_rules.py LAYOUT.gds [--top CELL]
# Layers, derived layers and rules as in the kit's "SG13G2 Layout Rules", sections 2, 4.2,
# 5.16, 5.17, 5.25 and 7.2.2.
import math
import sys

import klayout.db as db

DBU = 0.001

# GDS layer, datatype
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)),
          ("Metal4", (50, 0)), ("Metal5", (67, 0)), ("TopMetal2", (134, 0))]

LU_B_UM = 20.0

# Wide-line spacing: rule, width above, run above, least space (um).
# The run is the length over which the two facing edges overlap when one is projected
# onto the other, and it must pass the rule's run by at least one database unit.
# Where both the width and the run pass 10 um the 0.6 um rule replaces the 0.22 um
# (0.24 um) one; a line that passes 10 um in only one of them keeps the narrower rule.
SPACING = {
    "Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}
for number, name in ((2, "Metal2"), (3, "Metal3"), (4, "Metal4"), (5, "Metal5")):
    SPACING[name] = [(f"M{number}.e", 0.39, 1.0, 0.24), (f"M{number}.f", 10.0, 10.0, 0.6)]


class RuleError(Exception):
    pass


def units(microns):
    return int(round(microns / DBU))


def um(value):
    return value * DBU


def inward(value):
    return int(math.floor(value)) if value >= 0 else int(math.ceil(value))


def offset_piece(piece, radius):
    # A convex piece grown by a disc: its edges moved out, with an arc at each corner.
    # Each point is rounded towards its corner, so the grown piece lies inside the true
    # one (at most half a database unit short) and no part of N+ beyond 20 um is missed.
    count = 4 * max(16, int(math.ceil(math.pi / math.acos(1.0 - 0.5 / radius) / 4)))
    step = 2.0 * math.pi / count
    hull = [(p.x, p.y) for p in piece.each_point()]
    if sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(hull, hull[1:] + hull[:1])) < 0:
        hull.reverse()
    normals = []
    for (x0, y0), (x1, y1) in zip(hull, hull[1:] + hull[:1]):
        normals.append(math.atan2(-(x1 - x0), y1 - y0))
    points = []
    for i, (x, y) in enumerate(hull):
        start, stop = normals[i - 1], normals[i]
        while stop < start:
            stop += 2.0 * math.pi
        angles = [start]
        k = math.floor(start / step) + 1
        while k * step < stop:
            angles.append(k * step)
            k += 1
        angles.append(stop)
        for angle in angles:
            point = db.Point(x + inward(radius * math.cos(angle)), y + inward(radius * math.sin(angle)))
            if not points or points[-1] != point:
                points.append(point)
    return db.SimplePolygon(points)


def within(ties, radius):
    # Minkowski sum of the ties with a disc, built from convex pieces.
    covered = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            covered.insert(offset_piece(piece, radius))
    return covered.merged()


def farthest(piece, ties):
    # Bisection on the radius that first covers the whole piece: the largest distance
    # from any point of the piece to a tie, to one database unit, and where it lies.
    low, high = units(LU_B_UM), 2 * units(LU_B_UM)
    span = ties.bbox() + piece.bbox()
    limit = 2 * int(math.hypot(span.width(), span.height())) + units(LU_B_UM)

    def left(radius):
        near = ties.interacting(db.Region(piece.bbox().enlarged(radius, radius)))
        return piece - within(near, radius)

    while not left(high).is_empty():
        low, high = high, 2 * high
        if high > limit:
            raise RuleError("LU.b: distance search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if left(middle).is_empty():
            high = middle
        else:
            low = middle
    return left(low).bbox().center(), high


def latchup(layout, top, extent):
    def get(layer):
        return region(layout, top, layer)

    activ = get(ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ (1/0) shapes: LU.b has nothing to measure")

    # N+Activ inside PWell, and the substrate tie, from the derived layers of section 4.2
    chip = db.Region(extent)
    nsd = (chip - (get(PSD) + get(NSD_BLOCK))) + get(NSD)
    pwell = (chip - (get(NWELL) + get(PWELL_BLOCK))) + get(PWELL)
    nplus = activ & nsd & pwell
    ties = (activ & get(PSD) & pwell).merged()

    # The kit's deck flags only N+ shapes with no tie within 20 um at all; here every part
    # of N+ is measured, as the rule reads.
    found = []
    if ties.is_empty():
        for piece in nplus.merged().each():
            found.append(("LU.b", "Activ", piece.bbox().center(), "no substrate tie in the layout"))
        return found
    for polygon in (nplus - within(ties, units(LU_B_UM))).merged().each():
        place, distance = farthest(db.Region(polygon), ties)
        found.append(("LU.b", "Activ", place, f"{um(distance):.3f} um from the nearest substrate tie (max {LU_B_UM:g})"))
    return found


def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    dx, dy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    ends = [(p.x - first.p1.x) * dx + (p.y - first.p1.y) * dy for p in (second.p1, second.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def spacing(layout, top, name, layer):
    metal = region(layout, top, layer).merged()
    inductor = region(layout, top, IND)
    pairs = []
    for rule, width, run, space in SPACING[name]:
        if units(width) % 2:
            raise RuleError(f"{rule}: width {width} um is an odd number of database units")
        half = units(width) // 2
        wide = metal.sized(-half).sized(half)
        wide_edges = metal.edges().and_(wide)
        checked = wide_edges.separation_check(metal.edges(), units(space), False, db.Metrics.Projection,
                                              None, units(run) + 1, None)
        for pair in checked.each():
            area = pair.polygon(0)
            if rule == "TM2.bR" and db.Region(area).inside(inductor).count():
                continue
            pairs.append((area, rule, space, pair.distance(), run_length(pair)))

    # One violation a place: overlapping pairs (both edges wide, or both rules) merge.
    # The place takes the strictest rule among them, and the least space with its run.
    found = []
    places = db.Region([area for area, *_ in pairs]).merged()
    for place in places.each():
        mine = [p for p in pairs if db.Region(p[0]).interacting(db.Region(place)).count()]
        rule, space = max(((p[1], p[2]) for p in mine), key=lambda item: item[1])
        least, run = min(((p[3], -p[4]) for p in mine))
        found.append((rule, name, place.bbox().center(),
                      f"space {um(least):.3f} um over a run of {um(-run):.3f} um (min {space:g})"))
    return found


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def main(argv):
    args = argv[1:]
    top_name = None
    if "--top" in args:
        at = args.index("--top")
        if at + 1 >= len(args):
            raise RuleError("--top needs a cell name")
        top_name = args[at + 1]
        del args[at:at + 2]
    if len(args) != 1:
        raise RuleError("usage: check_rules.py LAYOUT.gds [--top CELL]")
    path = args[0]

    global DBU
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"can't read {path}: {str(error).splitlines()[0]}")
    DBU = layout.dbu

    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells ({' '.join(c.name for c in tops)}): name one with --top")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    extent = top.bbox().enlarged(units(1.0), units(1.0))

    lu_b = latchup(layout, top, extent)
    metal = []
    drawn = 0
    for name, layer in METALS:
        if not region(layout, top, layer).is_empty():
            drawn += 1
            metal += spacing(layout, top, name, layer)
    if not drawn:
        raise RuleError("no shapes on Metal1 to Metal5 or TopMetal2")

    for rule, layer, place, text in lu_b + metal:
        print(f"{rule} {layer} at {um(place.x):.3f} {um(place.y):.3f} um: {text}")
    print(f"lu_b_violations = {len(lu_b)}")
    print(f"metal_space_violations = {len(metal)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        sys.exit(2)
