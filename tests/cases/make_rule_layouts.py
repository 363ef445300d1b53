#!/usr/bin/env python3
# Generator of the layouts for the LU.b and wide-metal tests:
# $PYTHON_EXE tests/cases/make_rule_layouts.py FOLDER
import os
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0), "GatPoly": (5, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


# A substrate tie, an NMOS beside it, and a PMOS with its NWell tie; every case has them.
BASE = tie(0, 0) + [
    ("Activ", 3, 0, 5, 1), ("GatPoly", 3.9, -0.2, 4.1, 1.2),
    ("NWell", 10, -2, 16, 4),
    ("Activ", 11, 0, 13, 1), ("pSD", 10.9, -0.1, 13.1, 1.1), ("GatPoly", 11.9, -0.2, 12.1, 1.2),
    ("Activ", 14, 0, 15, 1),
    ("Metal1", 0, 2, 5, 2.2),
]


def pair(layer, width, length, space, x, y, other=None):
    # A line of this width, and a second line (of width other) above it at this space.
    other = width if other is None else other
    return [(layer, x, y, x + length, y + width),
            (layer, x, y + width + space, x + length, y + width + space + other)]


def wide_beside(layer, run):
    # A 12 um square, and a 1 um line of this length 0.5 um above it.
    return [(layer, 20, 30, 32, 42), (layer, 21, 42.5, 21 + run, 43.5)]


def far_nplus(x, gap, side=1):
    # A tie at x, and a 2 um N+ area to its right (side 1) or left (side -1) whose far
    # edge is gap from the tie.
    if side > 0:
        return tie(x, 0) + [("Activ", x + 1 + gap - 2, 0, x + 1 + gap, 1)]
    return tie(x, 0) + [("Activ", x - gap, 0, x - gap + 2, 1)]


CASES = {
    "clean": BASE
        + pair("Metal1", 0.5, 2, 0.22, 20, 10, other=0.29)
        + pair("Metal2", 0.5, 2, 0.24, 20, 20)
        + pair("Metal5", 0.4, 5, 0.24, 30, 20)
        + pair("Metal3", 12, 12, 0.6, 20, 30)
        + pair("TopMetal2", 6, 60, 5.0, 20, 60)
        + far_nplus(100, 19)
        + [("NWell", 150, -5, 160, 5), ("Activ", 154, 0, 156, 1)],
    "lu_far": BASE + far_nplus(100, 25),
    "lu_far_mirrored": BASE + far_nplus(100, 25, side=-1),
    "lu_near": BASE + far_nplus(100, 19),
    "lu_at_limit": BASE + far_nplus(100, 20),
    "lu_one_step_over": BASE + far_nplus(100, 20.005),
    "lu_nwell": BASE + [("NWell", 150, -5, 160, 5), ("Activ", 154, 0, 156, 1)],
    # An N+ strip between two ties 49 um apart: its farthest point lies midway, 24.5 um
    # from both, where neither end of the strip is.
    "lu_strip": BASE + tie(100, 0) + tie(150, 0) + [("Activ", 105, 0, 145, 1)],
    "lu_no_tie": [("Activ", 3, 0, 5, 1), ("Metal1", 0, 2, 5, 2.2)],
    "m1_close": BASE + pair("Metal1", 0.5, 2, 0.21, 20, 10, other=0.29),
    "m1_edge": BASE + pair("Metal1", 0.5, 2, 0.22, 20, 10, other=0.29),
    "m1_narrow": BASE + pair("Metal1", 0.29, 0.9, 0.21, 20, 10),
    "m1_narrow_long": BASE + pair("Metal1", 0.29, 2, 0.21, 20, 10),
    "m1_width_edge": BASE + pair("Metal1", 0.3, 2, 0.21, 20, 10),
    "m1_width_over": BASE + pair("Metal1", 0.305, 2, 0.21, 20, 10, other=0.29),
    "m1_short_run": BASE + pair("Metal1", 0.5, 0.9, 0.21, 20, 10),
    "m1_run_edge": BASE + pair("Metal1", 0.5, 1.0, 0.21, 20, 10),
    "m1_run_over": BASE + pair("Metal1", 0.5, 1.005, 0.21, 20, 10),
    # A neighbour with a step: 0.20 um over 1.5 um of the run and 0.21 over 2.5 um.
    "m1_step": BASE + [("Metal1", 20, 10, 24, 10.5), ("Metal1", 20, 10.70, 21.5, 11), ("Metal1", 21.5, 10.71, 24, 11)],
    "m1_step_mirrored": BASE + [("Metal1", 20, 10, 24, 10.5), ("Metal1", 20, 10.71, 22.5, 11), ("Metal1", 22.5, 10.70, 24, 11)],
    "m2_close": BASE + pair("Metal2", 0.5, 2, 0.23, 20, 20),
    "m2_narrow": BASE + pair("Metal2", 0.39, 2, 0.23, 20, 20),
    # Under both Metal1 rules at once: one violation, of the stricter.
    "m1_wide_very_close": BASE + pair("Metal1", 12, 12, 0.2, 20, 30),
    "m1_wide_short_run": BASE + wide_beside("Metal1", 9),
    "m3_wide_close": BASE + pair("Metal3", 12, 12, 0.5, 20, 30),
    "m3_wide_short_run": BASE + wide_beside("Metal3", 9),
    "m1_long_narrow": BASE + pair("Metal1", 5, 12, 0.5, 20, 30),
    "m3_long_narrow": BASE + pair("Metal3", 5, 12, 0.5, 20, 30),
    "tm2_close": BASE + pair("TopMetal2", 6, 60, 4.5, 20, 60),
    "tm2_short_run": BASE + pair("TopMetal2", 6, 50, 4.5, 20, 60),
    "no_activ": [("Metal1", 0, 2, 5, 2.2)],
    "no_metal": tie(0, 0) + [("Activ", 3, 0, 5, 1)],
}


def write(path, shapes, tops=("top",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in tops:
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, shapes in CASES.items():
        write(os.path.join(folder, name + ".gds"), shapes)
    write(os.path.join(folder, "two_tops.gds"), CASES["clean"], tops=("top", "other"))

    # Broken files: text in place of a GDS, and a GDS cut in its middle.
    with open(os.path.join(folder, "garbled.gds"), "w") as out:
        out.write("HEADER 600\nBGNLIB this is not a stream file\n")
    with open(os.path.join(folder, "clean.gds"), "rb") as source:
        data = source.read()
    with open(os.path.join(folder, "cut.gds"), "wb") as out:
        out.write(data[:len(data) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_layouts.py FOLDER")
    main(sys.argv[1])
