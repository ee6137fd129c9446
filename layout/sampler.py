import sys
from collections import defaultdict
from pathlib import Path

import draw
from draw import (LEVEL, Band, Mos, Skip, Spacer, build, clashes, columns, drawn, index, layout, pcell, place,
                  put, snap, start, write)
import pya

arguments = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
if len(arguments) != 1:
    raise SystemExit("usage: sampler.py OUT.gds")
OUT = Path(arguments[0])

PORTS = "vdd vss vinp vinn yp yn outp outn adcp adcn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb".split()
SIDES = {"vinp": "vinn", "bp": "bn", "outp": "outn", "adcp": "adcn", "xp": "xn", "yp": "yn"}
SIDES.update({negative: positive for positive, negative in SIDES.items()})

# layers that draw.py leaves out
for name, number in {"TopMetal2": (134, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}.items():
    index[name] = layout.layer(*number)
draw.SPACING["TopMetal2"] = 2.0

# bands and thick oxide 47 um wide
draw.HALF = 23.5
start("sampler")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


ADC = {"adcp", "adcn"}


def other(net):
    return SIDES.get(net, net)


def box(layer, x0, y0, x1, y1, net=None):
    put(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)


def stack(bottom, top_layer, x, y, net):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1,
                 vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(cell, x, y, net)
    if top_layer == "TopMetal2":
        drawn["TopMetal2"][net].append(pya.DBox(x - 1, y - 1, x + 1, y + 1))
    # the stack's own Metal3 and Metal4 pads are below the minimum area
    order = [*METALS, "TopMetal2"]
    for layer in ("Metal3", "Metal4"):
        if order.index(bottom) < order.index(layer) < order.index(top_layer):
            put(layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21, net)


# switch rows

# A row whose drain channel takes its levels from a list, so that both halves stay mirror images
# and the summing nodes keep an empty level between them and the outputs.
class Row(draw.Row):
    def __init__(self, parts, well=None, levels=None):
        super().__init__(parts, well)
        self.order = levels

    def height(self):
        size = super().height()
        if self.order is None:
            return size
        # a vss level follows the ADC level, to shield it from the output's
        order = []
        for nets in self.order:
            order.append(nets)
            if ADC & set(nets):
                self.shield = len(order)
                order.append([])
        spans = self.drains.spans()
        level = {net: number for number, nets in enumerate(order) for net in nets}
        if set(spans) != set(level):
            raise SystemExit(f"sampler: row levels {sorted(level)} do not match its nets {sorted(spans)}")
        for nets in order:
            ranges = sorted(spans[net] for net in nets)
            for (_, end), (start_x, _) in zip(ranges, ranges[1:]):
                if end + 0.4 > start_x:
                    raise SystemExit(f"sampler: nets {nets} overlap on one level")
        self.drains.level, self.drains.levels = level, len(order)
        self.above = 0.9 + LEVEL * (self.drains.levels - 1)
        return snap(self.below + self.high + self.above)

    def draw_device(self, device, y0):
        # The ADC switches and their dummies sit at the top of the row, so that their strips climb to
        # the drain channel beside the output's for as short a run as the row allows.
        if ADC & set(device.strips):
            y0 = snap(y0 + self.high - device.finger)
        super().draw_device(device, y0)


def mirror(device):
    return Mos(device.kind, device.finger, device.length, [other(net) for net in reversed(device.strips)],
               [other(net) for net in reversed(device.gates)])


def halves(left, middle=None):
    return [*left, *([Skip(middle)] if middle else []), *[mirror(device) for device in reversed(left)]]


def alternate(first, second, fingers):
    return [(first, second)[k % 2] for k in range(fingers + 1)]


# sadc and its dummies, sin, and half of sbb on each side of the axis
bottom_nmos = Row(halves([
    Mos("n", 2, 0.45, ["outp", "adcp"], "p2e"),
    Mos("n", 1, 0.45, ["adcp", "adcp"], "p2eb"),
    Mos("n", 5, 0.45, alternate("vinp", "bp", 4), "p1"),
    Mos("n", 5, 0.45, alternate("bp", "bn", 4), "p2"),
]), levels=[["adcp", "adcn"], ["outp", "outn"], ["vinp", "vinn"], ["bp"], ["bn"]])
bottom_pmos = Row(halves([
    Mos("p", 2, 0.4, ["outp", "adcp", "outp"], "p2eb"),
    Mos("p", 2, 0.4, ["adcp", "adcp"], "p2e"),
    Mos("p", 10, 0.4, alternate("vinp", "bp", 4), "p1b"),
    Mos("p", 5, 0.4, alternate("bp", "bn", 4), "p2b"),
]), well="vdd", levels=[["adcp", "adcn"], ["outp", "outn"], ["vinp", "vinn"], ["bn"], ["bp"]])

# sres, left of the yp column so that its output strips stay clear of it
reset_nmos = Row(halves([Mos("n", 8, 0.45, ["outp", "yp", "outp"], "p1")], 8.0),
                 levels=[["outp", "outn"], [], ["yp", "yn"]])
reset_pmos = Row(halves([Mos("p", 4, 0.4, ["outp", "yp"], "p1b")], 9.76), well="vdd",
                 levels=[["outp", "outn"], [], ["yp", "yn"]])

# stop and sxy
top_pmos = Row(halves([Mos("p", 2, 0.4, ["vcm", "xp"], "p1eb"), Mos("p", 2, 0.4, ["xp", "yp"], "p2b")]),
               well="vdd", levels=[["vcm"], ["xp", "xn"], ["yp", "yn"]])
top_nmos = Row(halves([Mos("n", 5, 0.45, ["vcm", "xp", "vcm"], "p1e"),
                       Mos("n", 5, 0.45, alternate("xp", "yp", 8), "p2")]),
               levels=[["vcm"], ["xp", "xn"], ["yp", "yn"]])

switches = [
    Band("p", "vss"), bottom_nmos, Band("p", "vss"), bottom_pmos, Band("n", "vdd", "vdd"), Spacer(1.0),
    Band("p", "vss"), reset_nmos, Band("p", "vss"), reset_pmos, Band("n", "vdd", "vdd"),
    top_pmos, Band("n", "vdd", "vdd"), Spacer(1.0), Band("p", "vss"), top_nmos, Band("p", "vss"),
]

# columns on Metal3, x in um, the n side mirrored; the ADC columns stand over their own switches,
# clear of the output columns
columns.update({"p2": [0.0], "vss": [-24.5, 24.5], "vdd": [-25.5, 25.5]})
for net, x in {"p2b": 2.0, "vcm": 8.0, "p1e": 9.5, "p1eb": 11.0, "p1": 12.5, "p1b": 13.5, "p2e": 15.0,
               "p2eb": 16.0}.items():
    columns[net] = [-x, x]
for net, x in {"yp": 4.0, "xp": 6.5, "adcp": 10.3, "vinp": 17.5, "bp": 19.0, "outp": 20.5}.items():
    columns[net], columns[other(net)] = [-x], [x]


# capacitor array

UNIT = 18.26
PITCH = 25.7                # 8 um between top plates, the reach of Magic's sidewall coupling
PLATE = UNIT / 2 + 0.6      # bottom plate, Metal5
RIM = PLATE + 0.62          # inner edge of the frame, from the centre of a dummy beside it
TOP = UNIT / 2 - 0.31       # top plate, the PCell's own TopMetal1
TIE = RIM + 0.3             # a dummy's top plate on its outer side, over its tie to the frame
LANE = PITCH / 2 - TOP      # half the space between neighbouring top plates
INSIDE = 1.0                # TopVia2 taps, inside the edges of their top plates
REACH = LANE + INSIDE
WIDE = 2.0                  # TopMetal2 lines
BAR = 0.82                  # half a TopMetal1 bridge
FRAME = 3.0
LINES = {"bp": 4.0, "bn": -4.0, "out": 0.0}

# Four rows of five units, with Cf in the centre column and a checkerboard of Cs around it that
# is point-symmetric about the centre with the sides exchanged. The top plates keep the PCell's
# own TopMetal1 and no vss grid runs between the units, because a plate grown over its bottom
# plate and a grid beside it both load the summing nodes.
ARRAY = {}
for row in range(4):
    for column in range(-2, 3):
        if column == 0:
            ARRAY[row, column] = "cfn" if row in (0, 3) else "cfp"
        else:
            ARRAY[row, column] = "csp" if (row + column) % 2 == 0 else "csn"
PLATES = {"csp": ("xp", "bp"), "csn": ("xn", "bn"), "cfp": ("yp", "outp"), "cfn": ("yn", "outn")}
COUNTS = {"csp": 8, "csn": 8, "cfp": 2, "cfn": 2}


def centre(row, column, origin):
    return column * PITCH, origin + (row - 1.5) * PITCH


placed = []


def centroids():
    # each capacitor's units against the centre of the active units as drawn
    xs = [x for _, x, _ in placed]
    ys = [y for _, _, y in placed]
    middle_x, middle_y = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for name, x, y in placed:
        total = sums[name]
        total[0] += x - middle_x
        total[1] += y - middle_y
        total[2] += 1
    return {name: (x / count, y / count, count) for name, (x, y, count) in sums.items()}


def unit(x, y, top_net, bottom_net):
    place(pcell("cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u"), x - UNIT / 2, y - UNIT / 2)
    drawn["Metal5"][bottom_net].append(pya.DBox(x - PLATE, y - PLATE, x + PLATE, y + PLATE))
    drawn["TopMetal1"][top_net].append(pya.DBox(x - TOP, y - TOP, x + TOP, y + TOP))


def dummy(x, y, side):
    unit(x, y, "vss", "vss")
    # the top plate joins the bottom plate and the frame on the outer side, through TopVia1
    dx, dy = side
    for k in range(-10, 11):
        along = k * 0.9
        vx, vy = (x + dx * 10.0, y + along) if dx else (x + along, y + dy * 10.0)
        put("TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
    if dx:
        box("Metal5", x + dx * (PLATE - 0.1), y - PLATE, x + dx * (RIM + 0.1), y + PLATE, "vss")
        box("TopMetal1", x + dx * (TOP - 1.0), y - TIE, x + dx * TIE, y + TIE, "vss")
    else:
        box("Metal5", x - PLATE, y + dy * (PLATE - 0.1), x + PLATE, y + dy * (RIM + 0.1), "vss")
        box("TopMetal1", x - TIE, y + dy * (TOP - 1.0), x + TIE, y + dy * TIE, "vss")


def tap(x, y, net):
    put("TopMetal2", x - WIDE / 2, y - WIDE / 2, x + WIDE / 2, y + WIDE / 2, net)
    put("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def bridge(corner_x, corner_y, turn, net):
    box("TopMetal1", corner_x - BAR, corner_y - LANE - 1.64, corner_x + BAR, corner_y + LANE + 1.64, net)
    for end in (-1, 1):
        arm_x, arm_y = corner_x - end * turn * (LANE + 0.1), corner_y + end * LANE
        box("TopMetal1", corner_x + end * turn * BAR, arm_y, arm_x, arm_y + end * 1.64, net)


# The top plates of each half of Cs meet at the three corners between its two columns, where the
# diagonals of the two sides cross. A TopMetal2 jumper joins one side's plates and a TopMetal1
# bridge under it the other's. The jumpers carry xp in the left half and xn in the right, so
# that the array stays point-symmetric with the sides exchanged.
def corners(origin):
    for side in (-1, 1):
        pair = (-2, -1) if side < 0 else (1, 2)
        corner_x = side * 1.5 * PITCH
        jumper = "xp" if side < 0 else "xn"
        for row in range(3):
            corner_y = origin + (row - 1) * PITCH
            turn = 1 if PLATES[ARRAY[row, pair[0]]][0] == jumper else -1
            put("TopMetal2", corner_x - REACH - WIDE / 2, corner_y - WIDE / 2, corner_x + REACH + WIDE / 2,
                corner_y + WIDE / 2, jumper)
            for end in (-1, 1):
                x = corner_x + end * turn * REACH
                box("TopMetal2", x - WIDE / 2, corner_y, x + WIDE / 2, corner_y + end * REACH, jumper)
            bridge(corner_x, corner_y, turn, other(jumper))

        # taps at both corners of each unit on a jumper
        for (row, column), name in ARRAY.items():
            if column not in pair or PLATES[name][0] != jumper:
                continue
            x, y = centre(row, column, origin)
            toward = 1 if x < corner_x else -1
            for corner in (row - 1, row):
                if 0 <= corner < 3:
                    corner_y = origin + (corner - 1) * PITCH
                    tap(corner_x - toward * REACH, corner_y + (REACH if y > corner_y else -REACH), jumper)


def array(base):
    # collector: the x runs just above the switches, the y jogs on Metal4 above them
    run_y = base + 3.0
    jog_y = run_y + 4.0
    bottom = jog_y + 2.0
    origin = snap(bottom + FRAME + RIM + 2.5 * PITCH)
    edge = 3 * PITCH + RIM + FRAME
    top_y = origin + 2.5 * PITCH + RIM + FRAME
    under, over = origin - 2.0 * PITCH, origin + 2.0 * PITCH

    # frame
    box("Metal5", -edge, bottom, edge, bottom + FRAME, "vss")
    box("Metal5", -edge, top_y - FRAME, edge, top_y, "vss")
    box("Metal5", -edge, bottom + FRAME, -edge + FRAME, top_y, "vss")
    box("Metal5", edge - FRAME, bottom + FRAME, edge, top_y, "vss")

    # dummy ring
    for row in range(-1, 5):
        for column in range(-3, 4):
            if (row, column) in ARRAY:
                continue
            side = (-1 if column < 0 else 1, 0) if abs(column) == 3 else (0, -1 if row < 0 else 1)
            dummy(*centre(row, column, origin), side)

    # active units, each with a Via4 onto its row's line
    for (row, column), name in ARRAY.items():
        x, y = centre(row, column, origin)
        top_net, bottom_net = PLATES[name]
        unit(x, y, top_net, bottom_net)
        placed.append((name, x, y))
        line = LINES.get(bottom_net, LINES["out"])
        stack("Metal4", "Metal5", x, y + line, bottom_net)

    # bottom plate lines on Metal4, one set to each row
    span = 2 * PITCH + 9.0
    lines = defaultdict(list)
    for row in range(4):
        _, y = centre(row, 0, origin)
        out = "outn" if row in (0, 3) else "outp"
        for net, offset in (("bp", LINES["bp"]), ("bn", LINES["bn"]), (out, LINES["out"])):
            put("Metal4", -span, y + offset - 0.15, span, y + offset + 0.15, net)
            stack("Metal3", "Metal4", columns[net][0], y + offset, net)
            lines[net].append(y + offset)

    corners(origin)

    # The halves of xp join in the lane above the top row and those of xn in the lane below the
    # bottom row, each past the Cf unit between them.
    for net, row, link_y in (("xp", 3, over), ("xn", 0, under)):
        toward = 1 if link_y > origin else -1
        ends_x = []
        for column in (-1, 1):
            x, y = centre(row, column, origin)
            tap_x, tap_y = x - column * (TOP - INSIDE), y + toward * (TOP - INSIDE)
            tap(tap_x, tap_y, net)
            box("TopMetal2", tap_x - WIDE / 2, tap_y, tap_x + WIDE / 2, link_y + toward * WIDE / 2, net)
            ends_x.append(tap_x)
        box("TopMetal2", ends_x[0] - WIDE / 2, link_y - WIDE / 2, ends_x[1] + WIDE / 2, link_y + WIDE / 2,
            net)

    # each side leaves from its lowest unit beside its jumpers' corners, down the lane between the
    # dummies, and runs to its column just above the switches
    for net, column in (("xp", -2), ("xn", 1)):
        corner_x = (-1.5 if net == "xp" else 1.5) * PITCH
        x, y = centre(0, column, origin)
        toward = 1 if x < corner_x else -1
        tap_x, tap_y = corner_x - toward * REACH, y - TOP + INSIDE
        tap(tap_x, tap_y, net)
        box("TopMetal2", tap_x - WIDE / 2, under - WIDE / 2, tap_x + WIDE / 2, tap_y, net)
        box("TopMetal2", tap_x - toward * WIDE / 2, under - WIDE / 2, corner_x, under + WIDE / 2, net)
        put("TopMetal2", corner_x - WIDE / 2, run_y - WIDE / 2, corner_x + WIDE / 2, under + WIDE / 2, net)
        box("TopMetal2", corner_x, run_y - WIDE / 2, columns[net][0], run_y + WIDE / 2, net)
        stack("Metal3", "TopMetal2", columns[net][0], run_y, net)

    # Cf: a trunk in the lane beside the centre column, tapped by each unit of its side. The two
    # trunks are mirror images up to the top row, and pass under the xn link on TopMetal1.
    for net in ("yp", "yn"):
        side = -1 if net == "yp" else 1
        lane_x = side * 0.5 * PITCH
        _, high = centre(3, 0, origin)
        put("TopMetal2", lane_x - WIDE / 2, under + 3.0, lane_x + WIDE / 2, high + WIDE / 2, net)
        put("TopMetal2", lane_x - WIDE / 2, jog_y - WIDE / 2, lane_x + WIDE / 2, under - 3.0, net)
        put("TopMetal1", lane_x - 0.95, under - 4.95, lane_x + 0.95, under + 4.95, net)
        for y in (under - 4.0, under + 4.0):
            put("TopVia2", lane_x - 0.45, y - 0.45, lane_x + 0.45, y + 0.45)
        for (row, column), name in ARRAY.items():
            if PLATES[name][0] == net:
                _, y = centre(row, column, origin)
                tap_x = side * (TOP - INSIDE)
                box("TopMetal2", lane_x, y - WIDE / 2, tap_x, y + WIDE / 2, net)
                tap(tap_x, y, net)
        stack("Metal4", "TopMetal2", lane_x, jog_y, net)
        box("Metal4", lane_x, jog_y - 0.2, columns[net][0], jog_y + 0.2, net)
        stack("Metal3", "Metal4", columns[net][0], jog_y, net)

    # every bottom plate column runs up past the last line, so that each crosses the lines of the
    # other three nets equally often; an output that saw more of bp or bn than the other output
    # would move the common mode of the shorted bottom plates with the signal
    ends = {"xp": run_y, "xn": run_y, "yp": jog_y, "yn": jog_y}
    ends.update({net: max(max(ys) for ys in lines.values()) + 0.35 for net in lines})
    return bottom, ends, run_y


# output load capacitors beside the switches, below the array

CX = 36.5


def loads():
    for side in (-1, 1):
        net = "outp" if side < 0 else "outn"
        x0 = side * 28.2 - (CX if side < 0 else 0)
        y0 = 1.5
        place(pcell("cmim", w=f"{CX:g}u", l=f"{CX:g}u"), x0, y0)
        drawn["Metal5"]["vss"].append(pya.DBox(x0 - 0.6, y0 - 0.6, x0 + CX + 0.6, y0 + CX + 0.6))
        drawn["TopMetal1"][net].append(pya.DBox(x0 - 0.02, y0 - 0.02, x0 + CX + 0.02, y0 + CX + 0.02))

        # top plate to the output column, bottom plate to the vss column
        tab_y = y0 + CX / 2
        column_x = columns[net][0]
        inner = x0 + CX if side < 0 else x0
        box("TopMetal1", inner + side * 1.0, tab_y - 0.82, column_x - side * 0.82, tab_y + 0.82, net)
        stack("Metal3", "TopMetal1", column_x, tab_y, net)
        lift(net, tab_y, min(channel.y[net] for channel in draw.channels if net in channel.y), column_x)
        edge = x0 + CX + 0.6 if side < 0 else x0 - 0.6
        vss_x = columns["vss"][0 if side < 0 else 1]
        for y in (y0 + 6, y0 + CX - 6):
            box("Metal5", edge + side * 0.5, y - 0.6, vss_x - side * 0.31, y + 0.6, "vss")
            stack("Metal3", "Metal5", vss_x, y, "vss")


# The reset switch's own drain and source strips and their wiring put 1.2 fF between yp and outp
# on Magic's extraction, which the schematic does not have and which lowers the charge gain by
# 0.12 %. Each side gets a TopMetal1 plate over a wider Metal5 plate between xp and bp, under its
# side's run, sized on the ratio bench so that Cs/Cf stays at four with the array's own strays
# (4.1 fF). The wide bottom plate takes the top plate's fringe, which would otherwise load the
# summing node.
TRIM = 7.7
MARGIN = 3.0


def trims(base, run_y):
    for side in (-1, 1):
        top_net, bottom_net = ("xp", "bp") if side < 0 else ("xn", "bn")
        y = base + 0.5
        x = side * (26.6 + MARGIN + TRIM / 2)
        reach = TRIM / 2 + MARGIN
        box("Metal5", x - reach, y - reach, x + reach, y + reach, bottom_net)
        box("TopMetal1", x - TRIM / 2, y - TRIM / 2, x + TRIM / 2, y + TRIM / 2, top_net)
        put("TopVia2", x - 0.45, run_y - 0.45, x + 0.45, run_y + 0.45)

        # the bottom plate from its column on Metal4
        column_x = columns[bottom_net][0]
        box("Metal4", column_x, y - 0.15, x, y + 0.15, bottom_net)
        stack("Metal3", "Metal4", column_x, y, bottom_net)
        stack("Metal4", "Metal5", x - side * (TRIM / 2 + MARGIN / 2), y, bottom_net)


# ADC shields

# Wherever an ADC strip faces a strip of another net, within a switch or across the gap to the next
# device, a vss fence on Metal1 runs between them from the device up to the vss level above the ADC
# level. Once the wiring is shielded, Metal1 beside Metal1 is what couples the output to the held
# sample, about 0.05 fF for each micrometre of facing strips.
def fences(row):
    level_y = row.drains.y["adcp"] + LEVEL * row.shield
    strips = sorted((device.strip_x(number), net, device.y)
                    for device in row.devices for number, net in enumerate(device.strips))
    xs = []
    for (left_x, left, left_y), (right_x, right, right_y) in zip(strips, strips[1:]):
        if (left in ADC) != (right in ADC):
            x = snap((left_x + right_x) / 2)
            put("Metal1", x - 0.08, max(left_y, right_y), x + 0.08, level_y, "vss")
            draw.via("Metal1", "Metal2", x, level_y, "vss", rotate=True)
            xs.append(x)
    return level_y, xs


# The ADC column climbs from the nmos row's level to the pmos row's between two vss columns, which
# tie both rows' vss levels to the rail of the band between the rows.
GUARD = 1.1


def shields():
    rail = switches[switches.index(bottom_nmos) + 1].rail.fixed
    column_x = columns["adcp"][0]
    levels = []
    for row in (bottom_nmos, bottom_pmos):
        level_y, xs = fences(row)
        levels.append(level_y)
        ends = [*row.drains.spans()["adcp"], column_x - GUARD - 0.25, column_x + GUARD + 0.25]
        ends += [x for x in xs if x < 0]
        for side in (-1, 1):
            box("Metal2", side * min(ends), level_y - 0.15, side * max(ends), level_y + 0.15, "vss")
    for x in (column_x - GUARD, column_x + GUARD, -column_x - GUARD, -column_x + GUARD):
        box("Metal3", x - 0.15, levels[0] - 0.35, x + 0.15, levels[1] + 0.35, "vss")
        for y in (*levels, rail):
            draw.via("Metal2", "Metal3", x, y, "vss")


def lift(net, y_from, y_to, x=None):
    for x in ([x] if x is not None else columns[net]):
        box("Metal3", x - 0.15, y_from, x + 0.15, y_to, net)


def problems():
    found = []
    for name, (x, y, count) in sorted(centroids().items()):
        if count != COUNTS[name] or abs(x) > 0.01 or abs(y) > 0.01:
            found.append(f"{name}: {count} units, centroid {x:+.3f}, {y:+.3f} um off the array's centre")
    return found + clashes()


if __name__ == "__main__":
    build(switches, PORTS)
    base = switches[-1].top
    bottom, ends, run_y = array(base)
    loads()
    trims(base, run_y)
    shields()

    # columns up into the collector and the array
    highest = {net: max(channel.y[net] for channel in draw.channels if net in channel.y) for net in columns}
    for net, y in ends.items():
        lift(net, highest[net], y)
    for x in columns["vss"]:
        lift("vss", highest["vss"], bottom + FRAME / 2, x)
        stack("Metal3", "Metal5", x, bottom + FRAME / 2, "vss")

    if "--centroids" in sys.argv:
        for name, (x, y, count) in sorted(centroids().items()):
            print(f"{name}: {count} units at {x:+.3f}, {y:+.3f} um from the centre")
    if trouble := problems():
        print("\n".join(trouble[:50]))
        raise SystemExit(f"sampler: {len(trouble)} problems, no layout written")
    write(OUT)
