import sys
from pathlib import Path

import klayout.db as db

# literal layer numbers, kept apart from rules/check.py so that a slip there shows up here
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

CASES = {}


class Sketch:
    def __init__(self, top="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)
        self.box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, cell)

    def nplus(self, left, bottom, right, top, cell=None):
        self.box(ACTIV, left, bottom, right, top, cell)

    def save(self, path):
        self.layout.write(str(path))


def case(function):
    CASES[function.__name__] = function
    return function


# latch-up, a 1 um tie at the origin unless noted

@case
def lu_tie_19(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(20, 0, 20.4, 1)


@case
def lu_tie_21(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(22, 0, 22.4, 1)


@case
def lu_diagonal_near(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(14.6, 14.6, 14.7, 14.7)


@case
def lu_diagonal_far(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(15.2, 15.2, 15.6, 15.6)


@case
def lu_inside_nwell(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.box(NWELL, 100, 0, 110, 10)
    sketch.nplus(104, 4, 106, 6)
    sketch.tie(102, 2, 103, 3)


@case
def lu_partly_far(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(11, 0, 31, 1)


@case
def lu_butted(sketch):
    sketch.box(ACTIV, 0, 0, 40, 1)
    sketch.box(PSD, -0.2, -0.2, 1, 1.2)


@case
def lu_pmos_is_no_tie(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.box(NWELL, 30, -2, 36, 3)
    sketch.tie(32, 0, 34, 1)
    sketch.nplus(38, 0, 39, 1)


@case
def lu_no_tie(sketch):
    sketch.nplus(0, 0, 1, 1)


@case
def lu_blocked(sketch):
    sketch.tie(0, 0, 1, 1)
    sketch.nplus(50, 0, 51, 1)
    sketch.box(NSD_BLOCK, 49.8, -0.2, 51.2, 1.2)


@case
def lu_ring(sketch):
    # a guard ring is one polygon with a hole, and the tie reaches inwards from its inner edge
    for layer, grow in ((ACTIV, 0), (PSD, 0.2)):
        ring = db.DPolygon(db.DBox(-grow, -grow, 100 + grow, 100 + grow))
        ring.insert_hole(db.DBox(1 + grow, 1 + grow, 99 - grow, 99 - grow))
        sketch.top.shapes(sketch.layout.layer(*layer)).insert(ring)
    sketch.nplus(49, 49, 51, 51)
    sketch.nplus(5, 50, 6, 51)


@case
def lu_hierarchy(sketch):
    sketch.tie(0, 0, 1, 1)
    child = sketch.layout.create_cell("NMOS")
    sketch.nplus(0, 0, 0.5, 2, cell=child)
    rotation = db.DCplxTrans(1, 90, False, 30, 0)
    sketch.top.insert(db.DCellInstArray(child.cell_index(), rotation))


# metal spacing beside a wide line

def line_pair(sketch, layer, width, gap, run, narrow=None):
    # the narrow line runs alongside the middle of the wide one
    narrow = narrow or 0.2
    sketch.box(layer, 0, 0, width, run + 2)
    sketch.box(layer, width + gap, 1, width + gap + narrow, 1 + run)


PAIRS = {
    "m1_gap_0p215": (METAL[1], 0.5, 0.215, 5, 0.16),
    "m1_gap_0p22": (METAL[1], 0.5, 0.22, 5, 0.16),
    "m1_gap_0p225": (METAL[1], 0.5, 0.225, 5, 0.16),
    "m1_run_0p99": (METAL[1], 0.5, 0.2, 0.99, 0.16),
    "m1_run_1p01": (METAL[1], 0.5, 0.2, 1.01, 0.16),
    "m1_width_0p295": (METAL[1], 0.295, 0.2, 5, 0.16),
    "m1_width_0p3": (METAL[1], 0.3, 0.2, 5, 0.16),
    "m1_width_0p305": (METAL[1], 0.305, 0.2, 5, 0.16),
    "m1_width_0p35_gap_0p23": (METAL[1], 0.35, 0.23, 5, 0.16),
    "m2_width_0p35_gap_0p23": (METAL[2], 0.35, 0.23, 5, 0.2),
    "m2_width_0p5_gap_0p23": (METAL[2], 0.5, 0.23, 5, 0.2),
    "m2_run_0p99": (METAL[2], 0.5, 0.22, 0.99, 0.2),
    "m2_run_1p01": (METAL[2], 0.5, 0.22, 1.01, 0.2),
    "m2_width_0p385": (METAL[2], 0.385, 0.22, 5, 0.2),
    "m2_width_0p395": (METAL[2], 0.395, 0.22, 5, 0.2),
    "m1_wide_gap_0p595": (METAL[1], 10.5, 0.595, 15, 0.16),
    "m1_wide_gap_0p605": (METAL[1], 10.5, 0.605, 15, 0.16),
    "m4_wide_gap_0p595": (METAL[4], 10.5, 0.595, 15, 0.2),
    "m4_wide_gap_0p605": (METAL[4], 10.5, 0.605, 15, 0.2),
    "m4_wide_run_9p99": (METAL[4], 10.5, 0.5, 9.99, 0.2),
    "m4_wide_run_10p01": (METAL[4], 10.5, 0.5, 10.01, 0.2),
    "m4_wide_width_9p99": (METAL[4], 9.99, 0.5, 15, 0.2),
    "m4_wide_width_10": (METAL[4], 10, 0.5, 15, 0.2),
    "m4_wide_width_10p01": (METAL[4], 10.01, 0.5, 15, 0.2),
    "tm2_gap_4p995": (TOPMETAL2, 5.5, 4.995, 55, 2),
    "tm2_gap_5": (TOPMETAL2, 5.5, 5, 55, 2),
    "tm2_gap_5p005": (TOPMETAL2, 5.5, 5.005, 55, 2),
    "tm2_run_49p99": (TOPMETAL2, 5.5, 4, 49.99, 2),
    "tm2_run_50p01": (TOPMETAL2, 5.5, 4, 50.01, 2),
    "tm2_width_5": (TOPMETAL2, 5, 4, 55, 2),
    "tm2_width_5p01": (TOPMETAL2, 5.01, 4, 55, 2),
    "tm1_gap_4p995": (TOPMETAL1, 5.5, 4.995, 55, 2),
}
for level in range(2, 6):
    PAIRS[f"m{level}_gap_0p235"] = (METAL[level], 0.5, 0.235, 5, 0.2)
    PAIRS[f"m{level}_gap_0p245"] = (METAL[level], 0.5, 0.245, 5, 0.2)


def pair_case(name, layer, width, gap, run, narrow):
    def build(sketch):
        line_pair(sketch, layer, width, gap, run, narrow)
    CASES[name] = build


for name, arguments in PAIRS.items():
    pair_case(name, *arguments)


@case
def m1_both_wide(sketch):
    line_pair(sketch, METAL[1], 0.5, 0.2, 5, 0.5)


@case
def m1_drawn_in_pieces(sketch):
    # a 0.5 um line drawn as two 0.3 um strips, beside a narrow line drawn in two halves
    sketch.box(METAL[1], 0, 0, 0.3, 7)
    sketch.box(METAL[1], 0.2, 0, 0.5, 7)
    sketch.box(METAL[1], 0.7, 1, 0.86, 3.5)
    sketch.box(METAL[1], 0.7, 3.5, 0.86, 6)


@case
def m1_notch(sketch):
    sketch.box(METAL[1], 0, 0, 0.5, 7)
    sketch.box(METAL[1], 0, -0.5, 0.86, 0)
    sketch.box(METAL[1], 0.7, -0.5, 0.86, 6)


@case
def m1_pin_and_text(sketch):
    sketch.box(METAL1_PIN, 0, 0, 0.5, 7)
    sketch.box(METAL[1], 0.7, 1, 0.86, 6)
    sketch.top.shapes(sketch.layout.layer(*METAL1_TEXT)).insert(db.DText("vdd", 0.25, 3))


@case
def m1_shielded(sketch):
    sketch.box(METAL[1], 0, 0, 11, 22)
    sketch.box(METAL[1], 11.25, 1, 11.41, 21)
    sketch.box(METAL[1], 11.59, 1, 11.75, 21)


@case
def m3_wide_and_narrow_classes(sketch):
    # one 11 um line with a neighbour on each side, 0.2 um off on the left, 0.5 um on the right
    sketch.box(METAL[3], 0, 0, 11, 14)
    sketch.box(METAL[3], -0.4, 1, -0.2, 13)
    sketch.box(METAL[3], 11.5, 1, 11.7, 13)


# layouts that cannot be checked or have nothing to check

@case
def empty_top(sketch):
    pass


@case
def two_tops(sketch):
    sketch.tie(0, 0, 1, 1)
    spare = sketch.layout.create_cell("SPARE")
    sketch.nplus(0, 0, 1, 1, cell=spare)


def no_cells(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(path))


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in CASES.items():
        sketch = Sketch()
        build(sketch)
        sketch.save(folder / f"{name}.gds")
    no_cells(folder / "no_cells.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_layouts.py FOLDER")
    write_all(sys.argv[1])
