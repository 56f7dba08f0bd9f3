#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db

# the kit's GDS numbers, typed here apart from tools/rules so that a wrong number there shows
ACTIV, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
        self.box(CONT, centre_x - 0.08, centre_y - 0.08, centre_x + 0.08, centre_y + 0.08)
        self.box(METAL1, x1, y1, x2, y2)


# LU.B CASES
# One tie at (0, 0)-(2, 2) um; the N+ areas are placed by their farthest point from it.
def lu_b_pass():
    case = Case("lu_b_pass")
    case.tie(0, 0, 2, 2)
    case.box(ACTIV, 20.5, 0, 21.9, 2)                   # 19.9 um straight out
    case.box(ACTIV, 14.5, 14.5, 16.1, 16.1)             # 19.94 um along the diagonal
    case.box(ACTIV, 60, 0, 62, 2)                       # in a well
    case.box(NWELL, 59, -1, 63, 3)
    case.box(ACTIV, 0, 60, 2, 62)                       # under the nSD block, as an emitter
    case.box(NSD_BLOCK, -0.2, 59.8, 2.2, 62.2)
    return case


def lu_b_far():
    case = Case("lu_b_far")
    case.tie(0, 0, 2, 2)
    case.box(ACTIV, 20.5, 0, 22.1, 2)                   # 20.1 um
    return case


def lu_b_diagonal():
    # 14.2 um out in x and in y: within 20 um by the larger of the two, 20.08 um in fact
    case = Case("lu_b_diagonal")
    case.tie(0, 0, 2, 2)
    case.box(ACTIV, 15, 15, 16.2, 16.2)
    return case


def lu_b_false_ties():
    # a p+ Activ with no contact, and a contacted p+ Activ in an NWell, are no substrate ties
    case = Case("lu_b_false_ties")
    case.box(ACTIV, 0, 0, 2, 1)
    case.box(ACTIV, 3, 0, 5, 1)
    case.box(PSD, 2.9, -0.1, 5.1, 1.1)
    case.tie(0, 2, 2, 3)
    case.box(NWELL, -1, 1.5, 3, 4)
    case.tie(40, 0, 42, 2)
    return case


def npn(name, tied):
    """The kit's npn13G2 alone; tied, its substrate ring gets a contact and Metal1."""
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    case = Case(name)
    device = case.layout.create_cell("npn13G2")
    device.copy_tree(kit.cell("npn13G2"))
    case.top.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    if tied:
        # the ring's Activ spans y -3.13 to -2.63 below the device
        case.box(CONT, -1.0, -2.96, -0.84, -2.80)
        case.box(METAL1, -1.2, -3.05, 1.2, -2.71)
    return case


def no_n_plus():
    case = Case("no_n_plus")
    case.box(METAL2, 0, 0, 5, 5)
    return case


# WIDE-METAL CASES
def no_metal():
    case = Case("no_metal")
    case.box(ACTIV, 0, 0, 5, 5)
    return case


def wide_pass():
    case = Case("wide_pass")
    case.box(METAL1, 0, 0, 2, 5)                        # M1.e at its least space
    case.box(METAL1, 2.22, 0, 2.42, 5)
    case.box(METAL1, 10, 0, 10.3, 5)                    # 0.3 um is not wider than 0.3 um
    case.box(METAL1, 10.48, 0, 10.78, 5)
    case.box(METAL2, 0, 0, 2, 5)                        # M2.e at its least space
    case.box(METAL2, 2.24, 0, 2.44, 5)
    case.box(METAL2, -0.71, 0, -0.21, 0.5)              # a run of 0.5 um
    case.box(METAL2, -0.41, 2, -0.21, 3)                # a run of exactly 1 um
    case.box(METAL3, 0, 0, 12, 12)                      # M3.f at its least space
    case.box(METAL3, 12.6, 0, 12.8, 12)
    case.box(METAL4, 0, 0, 0.39, 5)                     # 0.39 um is not wider than 0.39 um
    case.box(METAL4, 0.6, 0, 0.99, 5)
    case.box(METAL5, 0, 0, 10, 12)                      # 10 um is not wider than 10 um
    case.box(METAL5, 10.3, 0, 10.5, 12)
    case.box(TOPMETAL2, 0, 0, 6, 60)                    # TM2.bR at its least space
    case.box(TOPMETAL2, 11, 0, 13, 60)
    case.box(TOPMETAL2, 20, 0, 26, 50)                  # a run of exactly 50 um
    case.box(TOPMETAL2, 29, 0, 31, 50)
    return case


def wide_m1e():
    case = Case("wide_m1e")
    case.box(METAL1, 0, 0, 2, 5)
    case.box(METAL1, 2.21, 0, 2.41, 5)
    return case


def wide_m2e():
    case = Case("wide_m2e")
    case.box(METAL2, 0, 0, 0.4, 5)
    case.box(METAL2, 0.63, 2, 0.83, 3.1)
    return case


def wide_m4e_pair():
    # both lines wide, as two crossover bands
    case = Case("wide_m4e_pair")
    case.box(METAL4, 0, 0, 8, 0.6)
    case.box(METAL4, 0, 0.83, 8, 1.43)
    return case


def wide_m3f():
    case = Case("wide_m3f")
    case.box(METAL3, 0, 0, 12, 12)
    case.box(METAL3, 12.5, 0.5, 12.7, 11.5)
    return case


def wide_m5_notch():
    # one polygon: a wide plate and an arm that comes back beside it
    case = Case("wide_m5_notch")
    case.polygon(METAL5, [(0, 0), (3, 0), (3, 5.2), (-0.42, 5.2), (-0.42, 1), (-0.22, 1), (-0.22, 5), (0, 5)])
    return case


def wide_tm2():
    case = Case("wide_tm2")
    case.box(TOPMETAL2, 0, 0, 6, 60)
    case.box(TOPMETAL2, 10.9, 2, 12.9, 57)
    return case


def two_tops():
    case = Case("two_tops")
    case.box(METAL2, 0, 0, 5, 5)
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*METAL2)).insert(db.DBox(0, 0, 1, 1))
    return case


CASES = [lu_b_pass, lu_b_far, lu_b_diagonal, lu_b_false_ties,
         lambda: npn("npn_untied", False), lambda: npn("npn_tied", True), no_n_plus, no_metal,
         wide_pass, wide_m1e, wide_m2e, wide_m4e_pair, wide_m3f, wide_m5_notch, wide_tm2, two_tops]


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = []
    for build in CASES:
        case = build()
        case.layout.write(str(folder / f"{case.name}.gds"))
        names.append(case.name)
    return names


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    print("\n".join(write_all(sys.argv[1])))
