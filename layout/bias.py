import sys
from pathlib import Path

import draw
import pya
from draw import (LEVEL, Band, Caps, Channel, Mos, Row, build, clashes, columns, drawn, pcell, place, put,
                  snap, start, via, write)

if len(sys.argv) > 2 or any(argument.startswith("-") for argument in sys.argv[1:]):
    raise SystemExit("usage: bias.py [OUT.gds]")
OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
if OUT.suffix != ".gds":
    raise SystemExit(f"bias: {OUT} is no .gds file")

PORTS = "vdd vss iref vbp vbcn vbcp vbcm ibn ibp fast fastb vbpf vbnf".split()

# the bands, well and thick-oxide marker take their width from this
draw.HALF = 31.0

start("bias")


# resistors

# A bent rppd is simulated as (b + 1) l plus this much for every bend (resistors_mod.lib, with
# kappa 1.85 and weff = w + 6 nm), so its stripes are shortened to keep the schematic's length.
# LVS counts 2 w + ps for every bend instead, which with one bend is 0.4 % more, inside its tolerance.
def stripe(length, bends, width=0.5, space=0.18):
    return snap((length - bends * (2 / 1.85 * (width + 0.006) + space)) / (bends + 1))


def pins(cell, trans=None):
    boxes = [shape.dbbox() for shape in cell.each_shape(draw.index["Metal1"])]
    if trans:
        boxes = [box.transformed(trans) for box in boxes]
    if len(boxes) != 2:
        raise SystemExit(f"bias: {cell.name} has {len(boxes)} Metal1 pins, two were expected")
    return sorted(boxes, key=lambda box: box.bottom)


def terminal(pin, net, level_y):
    x = snap(pin.center().x)
    drawn["Metal1"][net].append(pin)
    put("Metal1", x - 0.1, min(level_y, pin.bottom), x + 0.1, max(level_y, pin.top), net)
    via("Metal1", "Metal2", x, level_y, net)


class Strip:
    # one rppd with a single bend, laid across the block with both ends at its right
    def __init__(self, length, lower, upper):
        self.nets, self.well = (lower, upper), None
        self.cell = pcell("rppd", w="0.5u", l=f"{stripe(length, 1):g}u", b="1")
        turn = pya.DCplxTrans(1, 90, False, 0, 0)
        box = self.cell.dbbox().transformed(turn)
        self.x = snap(-(box.left + box.right) / 2)
        self.box = box.moved(self.x, 0)
        self.pins = [pin.moved(self.x, 0) for pin in pins(self.cell, turn)]
        if self.pins[1].bottom < self.pins[0].top:
            raise SystemExit("bias: the ends of the bent rppd do not sit one above the other")
        self.lower, self.upper = Channel(), Channel()
        self.lower.points[lower].append(snap(self.pins[0].center().x))
        self.upper.points[upper].append(snap(self.pins[1].center().x))

    def height(self):
        self.lower.pack()
        self.upper.pack()
        self.below = 1.3 + LEVEL * (self.lower.levels - 1) - self.box.bottom
        self.above = 1.3 + LEVEL * (self.upper.levels - 1) + self.box.top
        return snap(self.below + self.above)

    def extent(self):
        return self.box.left, self.box.right

    def draw(self, y):
        y0 = snap(y + self.below)
        self.lower.draw(lambda level: y0 + self.box.bottom - 1.0 - LEVEL * level)
        self.upper.draw(lambda level: y0 + self.box.top + 1.0 + LEVEL * level)
        place(self.cell, self.x, y0, rotate=True)
        for pin, net, channel in zip(self.pins, self.nets, (self.lower, self.upper)):
            terminal(pin.moved(0, y0), net, channel.y[net])


class Resistor:
    def __init__(self, length, bottom, top):
        self.bottom, self.top = bottom, top
        self.cell = pcell("rhigh", w="0.5u", l=f"{length:g}u")
        self.pins = pins(self.cell)
        box = self.cell.dbbox()
        self.left, self.width, self.high = box.left, box.width(), box.top
        self.x = 0.0

    def pin_x(self, number):
        return snap(self.x + self.pins[number].center().x)


def cap(x, base, size, plus, minus, pins, channel):
    # the terminal channel runs above the cap
    cell = Caps.cell(size)
    place(cell, x, base)
    for layer, net in (("Metal5", minus), ("TopMetal1", plus)):
        drawn[layer][net].append(cell.dbbox_per_layer(draw.index[layer]).moved(x, base))
    (xm, xp), ym, yp = pins, channel.y[minus], channel.y[plus]
    put("Metal5", xm - 0.2, base + size + 0.3, xm + 0.2, ym + 0.15, minus)
    via("Metal2", "Metal5", xm, ym, minus)
    put("TopMetal1", xp - 0.82, base + size - 1.0, xp + 0.82, yp + 0.82, plus)
    via("Metal2", "TopMetal1", xp, yp, plus)
    for layer in ("Metal3", "Metal4"):
        put(layer, xm - 0.21, ym - 0.21, xm + 0.21, ym + 0.21, minus)
        put(layer, xp - 0.21, yp - 0.21, xp + 0.21, yp + 0.21, plus)


class Resistors:
    # Terminals of the lower ends go to a channel below, those of the upper ends and of the caps
    # beside the resistors to one above. Each cap has its bottom plate pin on the side facing the
    # resistors.
    GAP, SIZE = 1.6, 18.26

    def __init__(self, parts, caps=()):
        self.parts, self.caps, self.well = parts, caps, None
        position = -(sum(part.width for part in parts) + self.GAP * (len(parts) - 1)) / 2
        for part in parts:
            part.x = snap(position - part.left)
            position += part.width + self.GAP
        self.lower, self.upper = Channel(), Channel()
        for part in parts:
            self.lower.points[part.bottom].append(part.pin_x(0))
            self.upper.points[part.top].append(part.pin_x(1))
        inset = Caps.cell(self.SIZE).dbbox_per_layer(draw.index["TopMetal1"]).left + 0.82
        self.pins = []
        for x, plus, minus in caps:
            inner, outer = (x + self.SIZE - 0.5, x + inset) if x < 0 else (x + 0.5, x + self.SIZE - inset)
            self.pins.append((snap(inner), snap(outer)))
            self.upper.points[minus].append(snap(inner))
            self.upper.points[plus].append(snap(outer))
        edges = [(part.x + part.left, part.x + part.left + part.width) for part in parts]
        edges += [(x - 0.6, x + self.SIZE + 0.6) for x, _, _ in caps]
        self.x0, self.x1 = min(left for left, _ in edges), max(right for _, right in edges)
        self.high = max([part.high for part in parts] + [self.SIZE + 0.6 for _ in caps])

    def height(self):
        self.lower.pack()
        self.upper.pack()
        self.below = 1.3 + LEVEL * (self.lower.levels - 1)
        self.above = 1.3 + LEVEL * (self.upper.levels - 1)
        return snap(self.below + self.high + self.above)

    def extent(self):
        return self.x0, self.x1

    def draw(self, y):
        y0 = snap(y + self.below)
        self.lower.draw(lambda level: y0 - 1.0 - LEVEL * level)
        self.upper.draw(lambda level: y0 + self.high + 1.0 + LEVEL * level)
        for part in self.parts:
            place(part.cell, part.x, y0)
            for pin, net, channel in zip(part.pins, (part.bottom, part.top), (self.lower, self.upper)):
                terminal(pin.moved(part.x, y0), net, channel.y[net])
        for (x, plus, minus), pins in zip(self.caps, self.pins):
            cap(x, y0, self.SIZE, plus, minus, pins, self.upper)


# rows

def reference_rows():
    def finger(drain, gate):
        return Mos("n", 5.3, 6, ["vss", drain], gate)

    references = Row([Mos("n", 5.3, 6, ["mpf", "vss", "mpf"], "vbn"), finger("pnd", "vbn"), finger("iref", "iref"),
                      finger("vbcp", "vbn"), finger("nbn", "vbn"), finger("mpf", "vbn")])

    def source(drain, gate):
        return Mos("p", 16, 6, ["vdd", drain], gate)

    sources = Row([Mos("p", 16, 6, ["vbpf", "vdd", "vbpf"], "vbpf"), source("pnd", "pnd"), source("vbcn", "vbp"),
                   source("pbp", "vbp"), source("vbpf", "vbpf")], well="vdd")
    return references, sources


def replica_rows():
    # the fast copy is the replica moved sideways, finger for finger
    def nmos(suffix, gate):
        return [Mos("n", 5.3, 2, ["vss", "nm" + suffix, "vss"], "cmd" + suffix),
                Mos("n", 7.15, 0.5, ["nm" + suffix, "cmd" + suffix, "nm" + suffix], gate)]

    def pmos(suffix, gate, cascode):
        return [Mos("p", 16, 2, ["vdd", "pm" + suffix, "vdd"], gate),
                Mos("p", 11.9, 0.5, ["pm" + suffix, "cmd" + suffix] * 2, cascode)]

    lower = Row([*nmos("f", "vbcnf"), *nmos("", "vbcn"),
                 Mos("n", 1, 0.45, ["vbnf", "vss"], "fastb"),
                 Mos("n", 2, 0.45, ["vdd", "mpf", "vbpf"], ["fastb", "fast"]),
                 Mos("n", 2.38, 0.5, ["ibn", "nbn"], "vbcn"), Mos("n", 2.38, 0.5, ["vbcn", "nlev"], "vbcn")])
    upper = Row([*pmos("f", "vbpf", "vbcpf"), *pmos("", "vbp", "vbcp"),
                 Mos("p", 2, 0.4, ["vbpf", "vdd"], "fast"),
                 Mos("p", 5.95, 0.5, ["ibp", "pbp"], "vbcp"), Mos("p", 5.95, 0.5, ["vbcp", "plev"], "vbcp")],
                well="vdd")
    return lower, upper


def resistor_rows():
    filters = Resistors([Resistor(11, "vbcnf", "vbcn"), Resistor(11, "vbcm", "cmd"), Resistor(2, "vbnf", "cmdf"),
                         Resistor(11, "vbcp", "vbcpf"), Resistor(11, "pnd", "vbp"), Resistor(11, "iref", "vbn")],
                        [(-29.9, "vdd", "vbcpf"), (11.64, "vdd", "vbp")])
    return Strip(117, "nlev", "vss"), filters, Strip(110, "vdd", "plev")


class FloorCaps(Caps):
    # caps at the foot of the stack, with their terminal channel above them
    def draw(self, y):
        high = max(size for _, size, _, _ in self.caps)
        self.terminals.draw(lambda level: y + self.height() - 0.5 - LEVEL * level)
        for x, size, plus, minus in self.caps:
            cap(x, snap(y + 0.8 + high - size), size, plus, minus, self.pins(x, size), self.terminals)


def cap_row():
    size, gap = 18.26, 2.0
    return FloorCaps([(-1.5 * size - gap + k * (size + gap), size, plus, "vss")
                      for k, plus in enumerate(("vbcnf", "vbcm", "vbn"))])


# floorplan, bottom to top

references, sources = reference_rows()
replica_n, replica_p = replica_rows()
level_n, filters, level_p = resistor_rows()
caps = cap_row()

stack = [
    caps, Band("p", "vss"), references, replica_n, Band("p", "vss"), level_n, filters, level_p,
    Band("n", "vdd", "vdd"), replica_p, sources, Band("n", "vdd", "vdd"),
]

# columns on Metal3, x in um
columns.update({
    "vss": [-32.5, 32.5], "vdd": [-33.5, 33.5],
    "vbcnf": [-6.6], "vbcm": [-5.4], "cmdf": [-4.2], "vbcpf": [-3.0], "pnd": [-1.8], "cmd": [-0.6], "vbnf": [0.6],
    "iref": [1.8], "vbp": [3.0], "fastb": [5.4], "vbcn": [6.6], "vbpf": [7.8], "mpf": [9.0], "fast": [10.2],
    "ibp": [11.4], "vbn": [13.2], "ibn": [14.4], "vbcp": [15.6], "pbp": [16.8], "nbn": [18.0], "plev": [19.2],
    "nlev": [20.4],
})


if __name__ == "__main__":
    build(stack, PORTS)
    if trouble := clashes():
        print("\n".join(trouble[:50]))
        raise SystemExit(f"bias: {len(trouble)} problems, no layout written")
    write(OUT)
