#!/usr/bin/env python3
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, spec, left, bottom, right, top, cell=None):
        index = self.layout.layer(*spec)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def lines(self, spec, x, width, length, space, neighbour, neighbour_length=None, cell=None):
        self.box(spec, x, 0, x + width, length, cell)
        edge = x + width + space
        self.box(spec, edge, 0, edge + neighbour, neighbour_length or length, cell)

    def n_plus(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(NSD, left, bottom, right, top, cell)

    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left, bottom, right, top, cell)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def spacing_cases():
    cases = []
    for name, spec, width, neighbour, space in [
        ("m1_inside", METAL1, 0.5, 0.16, 0.23),
        ("m1_outside", METAL1, 0.5, 0.16, 0.21),
        ("m2_inside", METAL2, 0.5, 0.2, 0.25),
        ("m2_outside", METAL2, 0.5, 0.2, 0.23),
        ("m3_inside", METAL3, 0.5, 0.2, 0.25),
        ("m3_outside", METAL3, 0.5, 0.2, 0.23),
        ("m5_inside", METAL5, 0.5, 0.2, 0.25),
        ("m5_outside", METAL5, 0.5, 0.2, 0.23),
    ]:
        case = Case(name)
        case.lines(spec, 0, width, 5, space, neighbour)
        cases.append(case)

    for name, spec, space in [
        ("m1_wide_long_inside", METAL1, 0.61),
        ("m1_wide_long_outside", METAL1, 0.59),
        ("m2_wide_long_inside", METAL2, 0.61),
        ("m2_wide_long_outside", METAL2, 0.59),
        ("m2_wide_long_040", METAL2, 0.40),
    ]:
        case = Case(name)
        case.lines(spec, 0, 12, 12, space, 0.2)
        cases.append(case)

    for name, space in [("tm2_inside", 5.05), ("tm2_outside", 4.95)]:
        case = Case(name)
        case.lines(TOPMETAL2, 0, 6, 60, space, 2)
        cases.append(case)

    # lines exactly at the width limits are not wide
    case = Case("narrow")
    case.lines(METAL1, 0, 0.3, 5, 0.21, 0.16)
    case.lines(METAL2, 0, 0.39, 5, 0.22, 0.2)
    cases.append(case)

    case = Case("short_run")
    case.lines(METAL1, 0, 0.5, 5, 0.2, 0.16, neighbour_length=0.9)
    case.lines(TOPMETAL2, 10, 6, 40, 4.5, 2)
    cases.append(case)

    # wide, but short of 10 um in run or in width, so only the narrower rules apply
    case = Case("below_ten")
    case.lines(METAL2, 0, 12, 12, 0.40, 0.2, neighbour_length=8)
    case.lines(METAL1, 20, 9.9, 12, 0.40, 0.16)
    cases.append(case)

    # one metal1 pair in a child cell
    case = Case("mixed")
    child = case.layout.create_cell("metal1_pair")
    case.lines(METAL1, 0, 0.5, 5, 0.23, 0.16, cell=child)
    case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-20, 0))))
    case.lines(METAL2, 0, 12, 12, 0.40, 0.2)
    case.lines(TOPMETAL2, 30, 6, 60, 4.95, 2)
    cases.append(case)
    return cases


def latchup_cases():
    cases = []

    # a p+ area and an n+ tap inside nwell near the far end, neither of which counts
    case = Case("lub_one_end")
    case.tie(0, 0, 2, 2)
    case.n_plus(2, 0, 62, 2)
    case.box(NWELL, 50, 10, 70, 20)
    case.n_plus(52, 12, 54, 14)
    case.tie(58, 12, 60, 14)
    cases.append(case)

    case = Case("lub_both_ends")
    child = case.layout.create_cell("tie")
    case.tie(0, 0, 2, 2, cell=child)
    for x in (0, 38):
        case.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    case.n_plus(2, 0, 38, 2)
    cases.append(case)

    # n+ under the pwell block layer is not in the p well and is left out
    case = Case("lub_diagonal")
    case.tie(0, 0, 2, 2)
    case.n_plus(12, 5, 14, 7)
    case.n_plus(100, 0, 102, 2)
    case.box(PWELL_BLOCK, 98, -2, 104, 4)
    cases.append(case)

    case = Case("lub_no_tie")
    case.n_plus(0, 0, 60, 2)
    cases.append(case)
    return cases


def error_cases():
    case = Case("two_tops")
    case.box(METAL1, 0, 0, 1, 1)
    other = case.layout.create_cell("other_top")
    other.shapes(case.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    return [case]


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: make_cases.py FOLDER")
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    for case in spacing_cases() + latchup_cases() + error_cases():
        case.write(folder)
    db.Layout().write(os.path.join(folder, "no_cells.gds"))


if __name__ == "__main__":
    main(sys.argv[1:])
