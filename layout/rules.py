#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LUB_LIMIT_UM = 20.0
LUB_RESOLUTION_UM = 0.002
CIRCLE_POINTS = 256

# width above, run above, space, all in um
WIDE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# spaces are searched out to this multiple of the rule, so a clean layout
# still reports its real margin
REACH = 2


class RuleError(Exception):
    pass


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def region(layout, top, name, needed=False):
    index = layout.find_layer(*LAYERS[name])
    # copy the shapes in: a region built on the shape iterator reports a layer
    # that holds only labels as not empty
    shapes = db.Region()
    if index is not None:
        shapes.insert(top.begin_shapes_rec(index))
    if needed and shapes.is_empty():
        state = "missing" if index is None else "empty"
        raise RuleError(f"layer {name} {LAYERS[name][0]}/{LAYERS[name][1]} is {state}")
    return shapes


def disk(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


# the disk is inscribed in the circle, so apart from the grid the worst
# distance errs high, by at most 1 part in 13000 plus the resolution
def lub_worst(nplus, ties, resolution):
    span = (nplus + ties).bbox()
    low, high = 0, int(1.01 * math.hypot(span.width(), span.height())) + 2
    while high - low > resolution:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    farthest = (nplus - ties.minkowski_sum(disk(low))).bbox().center() if low else nplus.bbox().center()
    return high, farthest


# the kit's deck checks the metal against its wide part as a second layer,
# where the coincident edges of the metal shield two wide lines, or the arms
# of a notch, from each other. The space and notch check of the metal alone
# is made instead, and the run is measured again on the part of each edge
# that bounds a wide part.
def wide_space(metal, wide_source, width, run, reach):
    half = width // 2
    wide = wide_source.sized(-half).sized(half)
    wide_outline = metal.edges() & wide.edges()
    pairs = metal.space_check(reach, False, db.Region.Euclidian, None, run + 1, None)
    spaces = []
    for pair in pairs.interacting(wide).each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([own]) & wide_outline
            found = on_wide.separation_check(db.Edges([other]), reach, False, db.Edges.Euclidian,
                                             None, run + 1, None)
            spaces.extend(space.distance() for space in found.each())
    return min(spaces, default=None)


def check(path, top_name, metals):
    if not metals:
        raise RuleError("--metals names no layer")
    unknown = [name for name in metals if name not in WIDE_RULES]
    if unknown:
        raise RuleError(f"no wide-metal rule for {', '.join(unknown)} (known: {', '.join(WIDE_RULES)})")
    layout, top = read_top(path, top_name)
    dbu = layout.dbu

    def to_dbu(um):
        return round(um / dbu)

    activ = region(layout, top, "Activ", needed=True)
    psd = region(layout, top, "pSD", needed=True)
    metal_regions = {name: region(layout, top, name, needed=True) for name in metals}
    failures = []

    # LU.b
    # every point of an N+ area is measured, as the rule text reads. The kit's
    # deck flags only N+ areas lying wholly beyond 20 um, so a layout clean in
    # the kit's DRC can still fail here.
    outside = region(layout, top, "NWell") + region(layout, top, "PWell.block")
    nplus = activ - psd - region(layout, top, "nSD.block") - outside
    ties = (activ & psd) - outside
    if nplus.is_empty():
        print("lub: no N+ active outside NWell")
    elif ties.is_empty():
        print("lub: N+ active outside NWell but no substrate tie")
        failures.append("lub")
    else:
        worst, farthest = lub_worst(nplus, ties, to_dbu(LUB_RESOLUTION_UM))
        margin = to_dbu(LUB_LIMIT_UM) - worst
        print(f"lub_worst_um = {worst * dbu:.3f}")
        print(f"lub_margin_um = {margin * dbu:.3f}")
        print(f"lub: worst point near ({farthest.x * dbu:.3f}, {farthest.y * dbu:.3f}) um")
        if margin <= 0:
            failures.append("lub")

    # wide-line space
    for name in metals:
        metal = metal_regions[name]
        wide_source = metal - region(layout, top, "IND") if name == "TopMetal2" else metal
        for width, run, rule in WIDE_RULES[name]:
            figure = f"{name.lower()}_wide_{round(rule * 100):03d}"
            reach = REACH * to_dbu(rule)
            space = wide_space(metal, wide_source, to_dbu(width), to_dbu(run), reach)
            if space is None:
                print(f"{figure}: no wide line with a neighbour within {reach * dbu:.3f} um")
                continue
            margin = space - to_dbu(rule)
            print(f"{figure}_space_um = {space * dbu:.3f}")
            print(f"{figure}_margin_um = {margin * dbu:.3f}")
            if margin <= 0:
                failures.append(figure)
    return failures


def main():
    parser = argparse.ArgumentParser(description="Measure IHP SG13G2 LU.b and wide-metal spacing on a GDS layout.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file holds more than one")
    parser.add_argument("--metals", required=True,
                        help="comma-separated metal layers that the layout draws (Metal1 to Metal5, TopMetal2)")
    args = parser.parse_args()
    metals = [name.strip() for name in args.metals.split(",") if name.strip()]
    try:
        failures = check(args.gds, args.top, metals)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    if failures:
        print(f"rules: FAIL, margin not positive: {', '.join(failures)}")
        return 1
    print("rules: every margin is positive")
    return 0


if __name__ == "__main__":
    sys.exit(main())
