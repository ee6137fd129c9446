import atexit
import os
import shutil
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [tech, tech + "/pycell4klayout-api/source/python"]
# the kit's PCell library writes and deletes fixed names such as ptap1_code_pre.py in the temporary
# folder while it loads, so two layouts drawn at once (the fault builds) broke each other's import;
# each run gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="layout-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABEL = (30, 25)
SPACING = {"GatPoly": 0.18, "Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21,
           "Metal5": 0.21, "TopMetal1": 1.64}

GRID = 0.005
LEVEL = 0.6
GAP = 0.8
HALF = 35.0

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
drawn = defaultdict(lambda: defaultdict(list))
cells = {}

# pairs whose halves get mirrored or equal channel spans; the signal pairs also get levels of their own
signal_pairs = []
inner_pairs = []


def start(name):
    top.name = name
    return top


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def put(layer, x0, y0, x1, y1, net=None):
    box = pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    top.shapes(index[layer]).insert(box)
    drawn[layer][net].append(box)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y, net=None, rotate=False):
    trans = pya.DCplxTrans(1, 90 if rotate else 0, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    if net is None:
        return
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        for shape in cell.each_shape(index[layer]):
            if shape.is_box() or shape.is_polygon():
                drawn[layer][net].append(shape.dbbox().transformed(trans))


def via(bottom, top_layer, x, y, net, rotate=False):
    cell = pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1,
                 vt1_columns=1, vt1_rows=1)
    place(cell, x, y, net, rotate)


# transistors

class Mos:
    def __init__(self, kind, width, length, strips, gate, tie=False):
        self.kind, self.finger, self.length = kind, width, length
        self.strips, self.tie = strips, tie
        self.fingers = len(strips) - 1
        # a list gives each finger a gate of its own; runs of one net share a strap
        self.gates = gate if isinstance(gate, list) else [gate] * self.fingers
        self.gate = self.gates[0]
        self.pitch = length + 0.38
        self.width = snap(self.fingers * self.pitch + 0.3)
        self.x = 0.0

    def strip_x(self, number):
        return snap(self.x + 0.15 + number * self.pitch)

    def gate_x(self, number):
        return snap(self.x + 0.34 + number * self.pitch + self.length / 2)

    def centre(self):
        return snap(self.x + self.width / 2)

    def segments(self):
        runs = []
        for number, net in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1][2] = number
            else:
                runs.append([net, number, number])
        return [(net, self.gate_x(first), self.gate_x(last)) for net, first, last in runs]

    def cell(self):
        name = "nmosHV" if self.kind == "n" else "pmosHV"
        return pcell(name, w=f"{round(self.finger * self.fingers, 4):g}u", l=f"{self.length:g}u",
                     ng=str(self.fingers))


def unit(kind, width, length, fingers, drain, gate, source):
    return Mos(kind, width, length, [drain if k % 2 else source for k in range(fingers + 1)], gate)


def ended(drains, source):
    # drains at both ends take one finger each, which is how two devices of an odd finger
    # count share one transistor
    return [drains[k // 2] if k % 2 == 0 else source for k in range(2 * len(drains) - 1)]


def alternating(first, second, count):
    return [(first, second)[k % 2] for k in range(count)]


def enclosed(drains, source):
    return [drains[k // 2] if k % 2 else source for k in range(2 * len(drains) + 1)]


class Skip:
    def __init__(self, width):
        self.width = width


# channels: one Metal2 segment for each net, packed into levels

columns = {}
channels = []
turns = defaultdict(int)


class Channel:
    def __init__(self, fixed=None):
        self.points = defaultdict(list)
        self.fixed = fixed
        channels.append(self)

    def spans(self):
        result = {}
        for net, xs in self.points.items():
            xs = xs + columns.get(net, [])
            result[net] = (min(xs) - 0.25, max(xs) + 0.25)
        # the halves of a pair get mirrored or equal spans, for equal wiring capacitance
        for positive, negative in signal_pairs + inner_pairs:
            if positive in result and negative in result:
                (p0, p1), (n0, n1) = result[positive], result[negative]
                if abs(p0 + n1) > 0.01 or abs(p1 + n0) > 0.01:
                    result[positive] = result[negative] = (min(p0, n0), max(p1, n1))
        return result

    def pack(self):
        spans = self.spans()
        signal = [pair for pair in signal_pairs if pair[0] in spans and pair[1] in spans]
        apart = {net for pair in signal for net in pair}
        self.level, ends = {}, []
        for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            if net in apart:
                continue
            for number, end in enumerate(ends):
                if end + 0.4 <= x0:
                    ends[number] = x1
                    self.level[net] = number
                    break
            else:
                self.level[net] = len(ends)
                ends.append(x1)
        # A main signal pair takes two levels of its own with an empty one below and between them,
        # so that both halves have the same neighbours and little capacitance to each other. The
        # halves take turns on the lower level.
        count = len(ends)
        for pair in signal:
            count += 1 if count else 0
            lower, upper = pair if turns[pair[0]] % 2 == 0 else pair[::-1]
            turns[pair[0]] += 1
            self.level[lower], self.level[upper] = count, count + 2
            count += 3
        self.levels = max(count, 1)

    def draw(self, level_y):
        self.y = {}
        for net, (x0, x1) in self.spans().items():
            y = self.fixed if self.fixed is not None else level_y(self.level[net])
            self.y[net] = y
            put("Metal2", x0, y - 0.15, x1, y + 0.15, net)


# rows: gate channel below, strips up into a channel above

class Row:
    def __init__(self, parts, well=None):
        self.well = well
        self.devices = [part for part in parts if isinstance(part, Mos)]
        position = -(sum(part.width for part in parts) + GAP * (len(parts) - 1)) / 2
        for part in parts:
            part.x = snap(position)
            position += part.width + GAP
        self.x0, self.x1 = self.devices[0].x, max(d.x + d.width for d in self.devices)
        self.high = max(d.finger for d in self.devices)
        self.gates, self.drains = Channel(), Channel()
        for device in self.devices:
            if not device.tie:
                for net, first, last in device.segments():
                    self.gates.points[net].append(snap((first + last) / 2))
            for number, net in enumerate(device.strips):
                self.drains.points[net].append(device.strip_x(number))

    def height(self):
        self.gates.pack()
        self.drains.pack()
        self.below = 0.705 + LEVEL * (self.gates.levels - 1)
        self.above = 0.9 + LEVEL * (self.drains.levels - 1)
        return snap(self.below + self.high + self.above)

    def extent(self):
        return self.x0, self.x1

    def draw(self, y):
        y0 = snap(y + self.below)
        self.gates.draw(lambda level: y0 - 0.355 - LEVEL * level)
        self.drains.draw(lambda level: y0 + self.high + 0.55 + LEVEL * level)
        for device in self.devices:
            self.draw_device(device, y0)

    def draw_device(self, device, y0):
        place(device.cell(), device.x, y0)
        device.y = y0
        finger, length = device.finger, device.length

        for number, net in enumerate(device.strips):
            x, level_y = device.strip_x(number), self.drains.y[net]
            drawn["Metal1"][net].append(pya.DBox(x - 0.08, y0, x + 0.08, y0 + finger))
            put("Metal1", x - 0.08, y0 + finger - 0.01, x + 0.08, level_y, net)
            via("Metal1", "Metal2", x, level_y, net, rotate=True)

        # gate straps
        for number in range(device.fingers):
            x = device.gate_x(number)
            drawn["GatPoly"][device.gates[number]].append(
                pya.DBox(x - length / 2, y0 - 0.18, x + length / 2, y0 + finger + 0.18))
            put("Cont", x - 0.08, y0 - 0.41, x + 0.08, y0 - 0.25)
        for gate, first, last in device.segments():
            centre = snap((first + last) / 2)
            put("GatPoly", first - length / 2, y0 - 0.48, last + length / 2, y0 - 0.18, gate)
            left, right = first - 0.13, last + 0.13
            if right - left < 0.5:
                # a one-finger strap under a via is below the Metal1 minimum area
                left, right = centre - 0.25, centre + 0.25
            if device.tie:
                x = device.strip_x(0)
                left = x - 0.08
                put("Metal1", x - 0.08, y0 - 0.46, x + 0.08, y0 + 0.01, gate)
            put("Metal1", left, y0 - 0.46, right, y0 - 0.25, gate)
            if device.tie:
                continue
            level_y = self.gates.y[gate]
            if level_y < y0 - 0.4:
                put("Metal1", centre - 0.105, level_y, centre + 0.105, y0 - 0.3, gate)
            via("Metal1", "Metal2", centre, level_y, gate)


class Band:
    def __init__(self, kind, net, well=None):
        self.kind, self.net, self.well = kind, net, well
        self.x0, self.x1 = -HALF, HALF
        self.rail = Channel(fixed=0)
        self.rail.points[net] += [self.x0 + 0.6, self.x1 - 0.6]

    def height(self):
        return 2.4

    def extent(self):
        return self.x0, self.x1

    def draw(self, y):
        name = "ptap1" if self.kind == "p" else "ntap1"
        place(pcell(name, w=f"{self.x1 - self.x0:g}u", l="1u"), self.x0, y + 0.7, self.net)
        self.rail.fixed = snap(y + 1.2)
        self.rail.draw(None)
        strap(self.x0, self.x1, self.rail.fixed, self.net)


class Spacer:
    well = None

    def __init__(self, size):
        self.size = size

    def height(self):
        return self.size

    def draw(self, y):
        pass


def strap(x0, x1, y, net):
    x = x0 + 0.6
    while x <= x1 - 0.6:
        via("Metal1", "Metal2", x, y, net)
        x += 1.0


def ring(x0, y0, x1, y1, width, net, substrate):
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        put("Activ", *side)
        put("Metal1", *side, net=net)
        if substrate:
            put("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    for y in (y0 + width / 2, y1 - width / 2):
        count = int((x1 - x0 - 0.6) / 0.5)
        for k in range(count + 1):
            x = (x0 + x1) / 2 + (k - count / 2) * 0.5
            put("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    for x in (x0 + width / 2, x1 - width / 2):
        count = int((y1 - y0 - 2 * width - 0.6) / 0.5)
        for k in range(count + 1):
            y = (y0 + y1) / 2 + (k - count / 2) * 0.5
            put("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


class Island:
    # The drain lines of one row face the gate lines of the next, where only one half of each pair
    # would couple. The gap keeps that unbalanced gate-drain capacitance small.
    MARGIN, RING, WELL, GAP = 1.0, 0.7, 0.8, 1.2

    def __init__(self, rows, net):
        self.rows, self.net, self.well = rows, net, None
        m, w, n = self.MARGIN, self.RING, self.WELL
        x0 = min(row.x0 for row in rows) - 1.0
        x1 = max(row.x1 for row in rows) + 1.0
        self.inner = (x0 - m - w, x1 + m + w)
        self.outer = (x0 - m - w - 2 * n - w, x1 + m + w + 2 * n + w)
        self.edge = w + 2 * n + w + m
        self.well_rail, self.substrate_rail = Channel(fixed=0), Channel(fixed=0)
        self.well_rail.points[net] += [self.inner[0] + 0.6, self.inner[1] - 0.6]
        self.substrate_rail.points["vss"] += [self.outer[0] + 0.6, self.outer[1] - 0.6]

    def height(self):
        self.heights = [row.height() for row in self.rows]
        return snap(sum(self.heights) + self.GAP * (len(self.rows) - 1) + 2 * self.edge + 0.6)

    def extent(self):
        return self.outer

    def draw(self, y):
        w, n = self.RING, self.WELL
        y_top = y + self.height()
        position = y + self.edge + 0.3
        for row, size in zip(self.rows, self.heights):
            row.draw(position)
            position += size + self.GAP

        # well ring inside the well, substrate ring outside it
        (nx0, nx1), ny0, ny1 = self.inner, y + w + 2 * n, y_top - w - 2 * n
        ring(nx0, ny0, nx1, ny1, w, self.net, False)
        put("NWell", nx0 - n, ny0 - n, nx1 + n, ny1 + n)
        ring(self.outer[0], y, self.outer[1], y_top, w, "vss", True)
        for rail, net, (x0, x1), yc in ((self.well_rail, self.net, self.inner, ny1 - w / 2),
                                        (self.substrate_rail, "vss", self.outer, y_top - w / 2)):
            rail.fixed = snap(yc)
            rail.draw(None)
            strap(x0, x1, rail.fixed, net)


class Caps:
    def __init__(self, caps):
        self.caps, self.well = caps, None
        self.terminals = Channel()
        for x, size, plus, minus in caps:
            xm, xp = self.pins(x, size)
            self.terminals.points[minus].append(xm)
            self.terminals.points[plus].append(xp)

    @staticmethod
    def cell(size):
        return pcell("cmim", w=f"{size:g}u", l=f"{size:g}u")

    def pins(self, x, size):
        # the top plate leaves on TopMetal1 at the full minimum width, inside the plate's edge
        inset = self.cell(size).dbbox_per_layer(index["TopMetal1"]).left + 0.82
        if x + size / 2 < 0:
            return snap(x + 0.5), snap(x + size - inset)
        return snap(x + size - 0.5), snap(x + inset)

    def height(self):
        self.terminals.pack()
        self.lift = 1.2 + LEVEL * self.terminals.levels + 0.9
        return snap(self.lift + max(size for _, size, _, _ in self.caps) + 0.8)

    def extent(self):
        return (min(x for x, *_ in self.caps) - 0.6, max(x + size for x, size, *_ in self.caps) + 0.6)

    def draw(self, y):
        base = snap(y + self.lift)
        self.terminals.draw(lambda level: y + 0.5 + LEVEL * level)
        for x, size, plus, minus in self.caps:
            cell = self.cell(size)
            place(cell, x, base)
            for layer, net in (("Metal5", minus), ("TopMetal1", plus)):
                drawn[layer][net].append(cell.dbbox_per_layer(index[layer]).moved(x, base))
            (xm, xp), ym, yp = self.pins(x, size), self.terminals.y[minus], self.terminals.y[plus]
            put("Metal5", xm - 0.2, ym - 0.15, xm + 0.2, base - 0.3, minus)
            via("Metal2", "Metal5", xm, ym, minus)
            put("TopMetal1", xp - 0.82, yp - 0.82, xp + 0.82, base + 1.0, plus)
            via("Metal2", "TopMetal1", xp, yp, plus)
            # the stacks' own Metal3 and Metal4 pads are below the minimum area
            for layer in ("Metal3", "Metal4"):
                put(layer, xm - 0.21, ym - 0.21, xm + 0.21, ym + 0.21, minus)
                put(layer, xp - 0.21, yp - 0.21, xp + 0.21, yp + 0.21, plus)


# floorplan, bottom to top

def build(stack, ports):
    y = 0.0
    for item in stack:
        size = item.height()
        item.bottom, item.top = y, snap(y + size)
        item.draw(y)
        y = item.top

    # one well for each run of items on the same well net
    run = []
    for item in stack + [Spacer(0)]:
        if run and item.well != run[0].well:
            x0 = min(part.extent()[0] for part in run) - 1.0
            x1 = max(part.extent()[1] for part in run) + 1.0
            put("NWell", x0, run[0].bottom, x1, run[-1].top)
            run = []
        if item.well:
            run.append(item)
    put("ThickGateOx", -HALF - 0.5, -0.5, HALF + 0.5, y + 0.5)

    # columns, with a via at every segment of their net
    for net, xs in columns.items():
        ys = sorted(channel.y[net] for channel in channels if net in channel.y)
        for x in xs:
            put("Metal3", x - 0.15, ys[0] - 0.35, x + 0.15, ys[-1] + 0.35, net)
            for level_y in ys:
                via("Metal2", "Metal3", x, level_y, net)

    for net in ports:
        ys = sorted(channel.y[net] for channel in channels if net in channel.y)
        top.shapes(layout.layer(*LABEL)).insert(pya.DText(net, pya.DTrans(columns[net][0], ys[len(ys) // 2])))


def clashes():
    found = []
    seen = defaultdict(int)
    for channel in channels:
        for net in channel.y:
            seen[net] += 1
    found += [f"{net} has no column" for net, count in sorted(seen.items()) if count > 1 and net not in columns]

    # different nets that touch or come too close on one layer
    for layer, space in SPACING.items():
        regions = {}
        for net, boxes in drawn[layer].items():
            if net is not None:
                regions[net] = pya.Region([box.to_itype(layout.dbu) for box in boxes]).merged()
        for net, region in regions.items():
            others = pya.Region()
            for other, shapes in regions.items():
                if other != net:
                    others += shapes
            close = (region & others) + region.separation_check(others, round(space / layout.dbu)).polygons()
            found += [f"{layer} {net} at {polygon.bbox().to_dtype(layout.dbu)}" for polygon in close.each()]
    return found


def write(path):
    box = top.dbbox()
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
