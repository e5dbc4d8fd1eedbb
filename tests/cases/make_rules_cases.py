#!/usr/bin/env python3
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)]


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def nwell(x1, y1, x2, y2):
    return [("NWell", x1, y1, x2, y2)]


def label(layer):
    return [(layer, "label")]


# a wide line along x from 0 to length, with narrow neighbours over x from 0 to run
def lines(layer, width, length, above=None, below=None, run=5.0, neighbour=0.2):
    y = 10.0
    shapes = [(layer, 0, y, length, y + width)]
    if above is not None:
        shapes.append((layer, 0, y + width + above, run, y + width + above + neighbour))
    if below is not None:
        shapes.append((layer, 0, y - below - neighbour, run, y - below))
    return shapes


# two lines along y, of widths left and right, with a gap of space
def side_by_side(layer, left, space, right, length=7.3):
    y = 10.0
    return [(layer, 0, y, left, y + length), (layer, left + space, y, left + space + right, y + length)]


# two arms of one polygon with a notch between them, joined by a wide foot
def notch(layer, arm, space, length=7.3):
    y = 10.0
    return side_by_side(layer, arm, space, arm, length) + [(layer, 0, y - 1, 2 * arm + space, y + 0.5)]


# a Metal1 wire too narrow for any wide-line rule, for the cases of LU.b alone
WIRE = [("Metal1", 0, 5, 5, 5.2)]

# a tie with an N+ area 2 um away, so LU.b holds in every metal case
BASE = tie(0, 0, 1, 1) + nplus(2, 0, 3, 1)

CASES = {
    "lub_holds": WIRE + tie(0, 0, 1, 1) + nplus(2, 0, 20.99, 1),
    "lub_breaks": WIRE + tie(0, 0, 1, 1) + nplus(2, 0, 21.01, 1),
    "lub_diagonal": WIRE + tie(0, 0, 1, 1) + nplus(10, 10, 13, 13),
    "lub_far_last": WIRE + tie(0, 0, 1, 1) + nplus(2, 0, 16, 1) + nplus(0, 3, 1, 19),
    "lub_far_first": WIRE + nplus(0, 3, 1, 19) + nplus(2, 0, 16, 1) + tie(0, 0, 1, 1),
    "lub_nwell": (WIRE + tie(0, 0, 1, 1) + nwell(4, -2, 7, 3) + tie(5, 0, 6, 1) + nplus(8, 0, 9, 1)
                  + nwell(30, -2, 40, 3) + nplus(35, 0, 36, 1)),
    "lub_no_tie": WIRE + nwell(4, -2, 7, 3) + tie(5, 0, 6, 1) + nplus(8, 0, 9, 1),
    "lub_no_nplus": WIRE + tie(0, 0, 1, 1),
    "lub_no_psd": WIRE + nplus(2, 0, 3, 1),
    "lub_empty_activ": WIRE + label("Activ") + [("pSD", 0, 0, 1, 1)],

    "metal1_holds": BASE + lines("Metal1", 0.5, 20, above=0.23),
    "metal1_breaks": BASE + lines("Metal1", 0.5, 20, above=0.21),
    "metal1_run_under": BASE + lines("Metal1", 0.5, 20, above=0.21, run=0.99),
    "metal1_run_over": BASE + lines("Metal1", 0.5, 20, above=0.21, run=1.01),
    "metal1_width_at_limit": BASE + lines("Metal1", 0.3, 20, above=0.2),
    "metal1_near_above": BASE + lines("Metal1", 0.5, 20, above=0.25, below=0.3),
    "metal1_near_below": BASE + lines("Metal1", 0.5, 20, above=0.3, below=0.25)[::-1],
    "metal1_very_wide_holds": BASE + lines("Metal1", 11, 30, above=0.61, run=20),
    "metal1_very_wide_breaks": BASE + lines("Metal1", 11, 30, above=0.59, run=20),
    "metal1_very_wide_run_under": BASE + lines("Metal1", 11, 30, above=0.59, run=9.99),
    "metal1_very_wide_run_over": BASE + lines("Metal1", 11, 30, above=0.59, run=10.01),
    "metal2_holds": BASE + lines("Metal2", 0.4, 20, above=0.25),
    "metal2_breaks": BASE + lines("Metal2", 0.4, 20, above=0.23),
    "metal2_to_5": (BASE + lines("Metal2", 0.4, 20, above=0.26) + lines("Metal3", 0.4, 20, above=0.27)
                    + lines("Metal4", 0.4, 20, above=0.28) + lines("Metal5", 0.4, 20, above=0.29)),
    "metal2_two_wide_holds": BASE + side_by_side("Metal2", 0.5, 0.25, 0.5),
    "metal2_two_wide_breaks": BASE + side_by_side("Metal2", 0.5, 0.23, 0.5),
    "metal2_wide_left": BASE + side_by_side("Metal2", 0.5, 0.23, 0.2),
    "metal2_wide_right": BASE + side_by_side("Metal2", 0.2, 0.23, 0.5),
    "metal2_notch_breaks": BASE + notch("Metal2", 0.5, 0.23),
    "topmetal2_holds": BASE + lines("TopMetal2", 6, 80, above=5.01, run=60, neighbour=2),
    "topmetal2_breaks": BASE + lines("TopMetal2", 6, 80, above=4.99, run=60, neighbour=2),
    "topmetal2_run_under": BASE + lines("TopMetal2", 6, 80, above=4.99, run=49.99, neighbour=2),
    "topmetal2_run_over": BASE + lines("TopMetal2", 6, 80, above=4.99, run=50.01, neighbour=2),
    "metal2_missing": BASE + lines("Metal1", 0.5, 20, above=0.23),
    "metal2_empty": BASE + lines("Metal1", 0.5, 20, above=0.23) + label("Metal2"),

    "two_tops": {"rules": BASE + lines("Metal1", 0.5, 20, above=0.23), "spare": BASE},
}


def write(name, path):
    case = CASES[name]
    cells = case if isinstance(case, dict) else {"rules": case}
    layout = db.Layout()
    layout.dbu = 0.001
    for cell_name, shapes in cells.items():
        cell = layout.create_cell(cell_name)
        for layer, *place in shapes:
            target = cell.shapes(layout.layer(*LAYERS[layer]))
            if len(place) == 1:
                target.insert(db.DText(place[0], db.DTrans()))
            else:
                target.insert(db.DBox(*place))
    layout.write(path)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "."
    os.makedirs(folder, exist_ok=True)
    for name in CASES:
        write(name, os.path.join(folder, f"{name}.gds"))
