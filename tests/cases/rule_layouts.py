# Rule check test layouts

from dataclasses import dataclass, field

import klayout.db as db

# Layers typed in from the PDK's KLayout DRC layer definitions, apart from the
# check's own table so that a wrong number there is caught
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

RULES = ["LU.b"] + [f"M{n}.{kind}" for n in range(1, 6) for kind in "ef"] + ["TM2.bR"]


@dataclass
class Case:
    """A drawn cell with the violation count of each rule and text that the
    worst place of one rule must hold. kit lists the rules that the PDK's own
    deck flagged on the cell, run by its run_drc.py with the latchup, metal1,
    metaln and topmetal2 tables on one thread."""
    name: str
    shapes: list
    counts: dict = field(default_factory=dict)
    worst: tuple = None
    kit: tuple = ()

    def write(self, folder):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for layer, box in self.shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        path = folder / f"{self.name}.gds"
        layout.write(str(path))
        return path


# Substrate tie drawn as the kit's ptap1 (1 x 1 um) draws it
def tie(x=0.0, y=0.0, contacted=True):
    shapes = [
        (ACTIV, (x, y, x + 1, y + 1)),
        (PSD, (x - 0.03, y - 0.03, x + 1.03, y + 1.03)),
        (METAL["Metal1"], (x + 0.08, y + 0.03, x + 0.92, y + 0.97)),
    ]
    if contacted:
        for cx in (0.08, 0.42, 0.76):
            for cy in (0.08, 0.42, 0.76):
                shapes.append((CONT, (x + cx, y + cy, x + cx + 0.16, y + cy + 0.16)))
    return shapes


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# A wide line and a narrow one beside it, which runs alongside for run um
def beside(layer, wide, narrow, space, run, length=None):
    length = length or run + 1
    offset = (length - run) / 2
    return [
        (METAL[layer], (0, 0, wide, length)),
        (METAL[layer], (wide + space, offset, wide + space + narrow, offset + run)),
    ]


def mirrored(shapes, axis):
    return [(layer, (2 * axis - right, bottom, 2 * axis - left, top)) for layer, (left, bottom, right, top) in shapes]


# Latch-up cases, kit rule LU.b. The tie's right edge is at x = 1 um.
LATCHUP = [
    Case("lu_within_19um", tie() + nplus(19, 0, 20, 1)),
    Case("lu_beyond_21um", tie() + nplus(22, 0, 23, 1), {"LU.b": 1},
         ("LU.b", "at (23.000, ", "22.000 um from the nearest tie"), ("LU.b",)),
    Case("lu_strip_ends_inside", tie() + nplus(11, 0, 20.95, 1)),

    # The kit flags an N+ shape only where no part of it is in reach, so it
    # passes this strip, whose far end is 50 nm beyond 20 um.
    Case("lu_strip_ends_outside", tie() + nplus(11, 0, 21.05, 1), {"LU.b": 1},
         ("LU.b", "at (21.050, ", "20.050 um from the nearest tie")),

    Case("lu_diagonal_inside", tie() + nplus(15.5, 12.5, 16, 13)),
    Case("lu_off_axis_inside", tie() + nplus(18.5, 7.95, 19, 8.45)),

    # The kit reaches out with octagons, so it passes this corner at 20.62 um.
    Case("lu_diagonal_outside", tie() + nplus(19.5, 8.5, 20, 9), {"LU.b": 1},
         ("LU.b", "at (20.000, 9.000) um, 20.616 um from the nearest tie")),

    # The kit counts P+ without a contact as a tie, so it passes this one.
    Case("lu_tie_without_contact", tie(contacted=False) + nplus(6, 0, 7, 1), {"LU.b": 1},
         ("LU.b", "no substrate tie in the cell")),

    Case("lu_no_tie", nplus(0, 0, 1, 1), {"LU.b": 1}, ("LU.b", "no substrate tie in the cell"), ("LU.b",)),
    Case("lu_ntap_in_nwell", tie() + nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]),

    # Two far areas, the farther on the right, then on the left
    Case("lu_worst_right", tie() + nplus(-26, 0, -25, 1) + nplus(30, 0, 31, 1), {"LU.b": 2},
         ("LU.b", "at (31.000, ", "30.000 um from"), ("LU.b",)),
    Case("lu_worst_left", tie() + nplus(-31, 0, -30, 1) + nplus(25, 0, 26, 1), {"LU.b": 2},
         ("LU.b", "at (-31.000, ", "31.000 um from"), ("LU.b",)),
]

# Metal1 cases, kit rules M1.e and M1.f
METAL1 = [
    Case("m1_space_022", beside("Metal1", 0.35, 0.16, 0.22, 2)),
    Case("m1_space_021", beside("Metal1", 0.35, 0.16, 0.21, 2), {"M1.e": 1},
         ("M1.e", "0.210 um space at (0.455, 1.500) um"), ("M1.e",)),
    Case("m1_width_030", beside("Metal1", 0.30, 0.16, 0.21, 2)),
    Case("m1_width_031", beside("Metal1", 0.31, 0.16, 0.21, 2), {"M1.e": 1}, kit=("M1.e",)),
    Case("m1_run_10", beside("Metal1", 0.35, 0.16, 0.21, 1.0)),
    Case("m1_run_11", beside("Metal1", 0.35, 0.16, 0.21, 1.1), {"M1.e": 1}, kit=("M1.e",)),
]

# Metal2 to Metal5 cases, kit rules Mn.e and Mn.f
METALN = [
    Case("m2_space_025", beside("Metal2", 0.5, 0.2, 0.25, 2)),
    Case("m2_space_023", beside("Metal2", 0.5, 0.2, 0.23, 2), {"M2.e": 1},
         ("M2.e", "0.230 um space at (0.615, 1.500) um"), ("M2.e",)),
    Case("m2_run_09", beside("Metal2", 0.5, 0.2, 0.23, 0.9)),
    Case("m2_run_10", beside("Metal2", 0.5, 0.2, 0.23, 1.0)),
    Case("m2_run_11", beside("Metal2", 0.5, 0.2, 0.23, 1.1), {"M2.e": 1}, kit=("M2.e",)),
    Case("m2_width_039", beside("Metal2", 0.39, 0.2, 0.23, 2)),
    Case("m2_width_040", beside("Metal2", 0.40, 0.2, 0.23, 2), {"M2.e": 1}, kit=("M2.e",)),

    # Two narrow lines, the closer on the left, then on the right
    Case("m2_worst_left", beside("Metal2", 0.5, 0.2, 0.23, 2) + mirrored(beside("Metal2", 0.5, 0.2, 0.22, 2), 0.25)[1:],
         {"M2.e": 2}, ("M2.e", "0.220 um space at (-0.110, 1.500) um"), ("M2.e",)),
    Case("m2_worst_right", beside("Metal2", 0.5, 0.2, 0.22, 2) + mirrored(beside("Metal2", 0.5, 0.2, 0.23, 2), 0.25)[1:],
         {"M2.e": 2}, ("M2.e", "0.220 um space at (0.610, 1.500) um"), ("M2.e",)),
]
for number in (3, 4, 5):
    METALN += [
        Case(f"m{number}_space_025", beside(f"Metal{number}", 0.5, 0.2, 0.25, 2)),
        Case(f"m{number}_space_023", beside(f"Metal{number}", 0.5, 0.2, 0.23, 2), {f"M{number}.e": 1},
             kit=(f"M{number}.e",)),
    ]

# Space of 0.6 um beside lines over 10 um wide, kit rules M1.f and Mn.f
WIDE = []
for number in range(1, 6):
    layer = f"Metal{number}"
    WIDE += [
        Case(f"m{number}_wide_space_061", beside(layer, 10.5, 0.5, 0.61, 11)),
        Case(f"m{number}_wide_space_059", beside(layer, 10.5, 0.5, 0.59, 11), {f"M{number}.f": 1},
             (f"M{number}.f", "0.590 um space at (10.795, 6.000) um"), (f"M{number}.f",)),
        Case(f"m{number}_wide_run_95", beside(layer, 10.5, 0.5, 0.59, 9.5)),
        Case(f"m{number}_wide_width_100", beside(layer, 10.0, 0.5, 0.59, 11)),
    ]

# TopMetal2 cases, kit rule TM2.bR
TOPMETAL2 = [
    Case("tm2_space_51", beside("TopMetal2", 6, 2, 5.1, 55)),
    Case("tm2_space_49", beside("TopMetal2", 6, 2, 4.9, 55), {"TM2.bR": 1},
         ("TM2.bR", "4.900 um space at (8.450, 28.000) um"), ("TM2.bR",)),
    Case("tm2_run_49", beside("TopMetal2", 6, 2, 4.9, 49)),
    Case("tm2_width_50", beside("TopMetal2", 5, 2, 4.9, 55)),
]

CASES = LATCHUP + METAL1 + METALN + WIDE + TOPMETAL2
