#!/usr/bin/env python3
import argparse
import math
import struct
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layer map, (GDS layer, datatype), as in the kit's sg13g2.lyp
ACTIV = (1, 0)
ACTIV_PIN = (1, 2)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
NWELL_PIN = (31, 2)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)

LAYERS = {
    "Activ": ACTIV,
    "Activ.pin": ACTIV_PIN,
    "nSD": NSD,
    "nSD.block": NSD_BLOCK,
    "pSD": PSD,
    "NWell": NWELL,
    "NWell.pin": NWELL_PIN,
    "Metal1": METAL1,
    "Metal1.pin": METAL1_PIN,
    "Metal1.text": METAL1_TEXT,
    "Metal2": METAL2,
    "Metal2.pin": METAL2_PIN,
    "Metal2.text": METAL2_TEXT,
    "Metal3": METAL3,
    "Metal3.pin": METAL3_PIN,
    "Metal3.text": METAL3_TEXT,
    "Metal4": METAL4,
    "Metal4.pin": METAL4_PIN,
    "Metal4.text": METAL4_TEXT,
    "Metal5": METAL5,
    "Metal5.pin": METAL5_PIN,
    "Metal5.text": METAL5_TEXT,
    "TopMetal2": TOPMETAL2,
    "TopMetal2.pin": TOPMETAL2_PIN,
    "TopMetal2.text": TOPMETAL2_TEXT,
}

# latch-up, LU.b
TIE_REACH = 20.0
CIRCLE_POINTS = 256

# edge lookup grid, um
BUCKET_SIZE = 20.0


@dataclass(frozen=True)
class WideSpace:
    name: str
    layer_name: str
    width: float
    space: float
    run: float

    @property
    def text(self):
        return (f"space {self.space:g} um beside {self.layer_name} wider than "
                f"{self.width:g} um over a run above {self.run:g} um")


WIDE_SPACE_RULES = [
    WideSpace("M1.e", "Metal1", 0.3, 0.22, 1.0),
    WideSpace("M1.f", "Metal1", 10.0, 0.6, 10.0),
    *(rule
      for level in range(2, 6)
      for rule in (WideSpace(f"M{level}.e", f"Metal{level}", 0.39, 0.24, 1.0),
                   WideSpace(f"M{level}.f", f"Metal{level}", 10.0, 0.6, 10.0))),
    WideSpace("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class CheckError(Exception):
    pass


GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = 0x04


def check_gds_end(path):
    # KLayout reads a cut-off GDS stream without complaint, so walk the records up to ENDLIB
    with open(path, "rb") as stream:
        data = stream.read()
    if not data.startswith(GDS_HEADER):
        return
    position = 0
    while position + 4 <= len(data):
        length, record = struct.unpack_from(">HB", data, position)
        if record == GDS_ENDLIB:
            return
        if length < 4:
            break
        position += length
    raise CheckError(f"{path}: the GDS stream stops before its ENDLIB record")


@dataclass
class Result:
    name: str
    text: str
    inputs: str
    markers: list


class Design:
    def __init__(self, path, top_name=None):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
        check_gds_end(path)
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: cannot be read as a layout ({error})") from None

        if top_name is not None:
            self.top = self.layout.cell(top_name)
            if self.top is None:
                raise CheckError(f"{path}: no cell named {top_name}")
        else:
            tops = self.layout.top_cells()
            if not tops:
                raise CheckError(f"{path}: the layout has no top cell")
            if len(tops) > 1:
                names = ", ".join(sorted(cell.name for cell in tops))
                raise CheckError(f"{path}: several top cells ({names}), choose one with --top")
            self.top = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def to_dbu(self, value):
        return round(value / self.dbu)


def circle(radius, points=CIRCLE_POINTS):
    # vertices on the circle, so the polygon never reaches further than the radius
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def shapes(count):
    return f"{count} shape" if count == 1 else f"{count} shapes"


def check_latchup(design):
    activ = design.region(ACTIV)
    psd = design.region(PSD)
    nwell = design.region(NWELL)

    # N+ is the default implant, so Activ is N+ wherever neither pSD nor nSD.block covers it
    nplus = (activ - psd - design.region(NSD_BLOCK) - nwell).merged()
    ties = ((activ & psd) - nwell).merged()

    if ties.is_empty():
        far = nplus
    else:
        reach = ties.minkowski_sum(circle(design.to_dbu(TIE_REACH)))
        far = (nplus - reach).merged()

    return Result("LU.b",
                  f"N+ outside NWell further than {TIE_REACH:g} um from a substrate tie",
                  f"N+ {shapes(nplus.count())}, ties {shapes(ties.count())}",
                  list(far.each()))


def facing(piece, opposite):
    # overlap of the opposite edge's projection onto the piece, and the gap between them
    length = math.hypot(piece.dx(), piece.dy())
    if length == 0:
        return 0.0, None
    ux = (piece.p2.x - piece.p1.x) / length
    uy = (piece.p2.y - piece.p1.y) / length

    def along(point):
        return (point.x - piece.p1.x) * ux + (point.y - piece.p1.y) * uy

    start, end = along(opposite.p1), along(opposite.p2)
    low = max(0.0, min(start, end))
    high = min(length, max(start, end))
    if high <= low:
        return 0.0, None

    def on_piece(t):
        return db.DPoint(piece.p1.x + ux * t, piece.p1.y + uy * t)

    def on_opposite(t):
        fraction = (t - start) / (end - start)
        return db.DPoint(opposite.p1.x + (opposite.p2.x - opposite.p1.x) * fraction,
                         opposite.p1.y + (opposite.p2.y - opposite.p1.y) * fraction)

    gap = db.DPolygon([on_piece(low), on_piece(high), on_opposite(high), on_opposite(low)])
    return high - low, gap.to_itype(1.0)


class Buckets:
    # clip each edge against the few wide shapes near it, since a boolean with the whole layer per edge is slow
    def __init__(self, region, size):
        self.size = size
        self.polygons = list(region.each())
        self.table = defaultdict(list)
        for number, polygon in enumerate(self.polygons):
            for key in self.keys(polygon.bbox()):
                self.table[key].append(number)

    def keys(self, box):
        for column in range(box.left // self.size, box.right // self.size + 1):
            for row in range(box.bottom // self.size, box.top // self.size + 1):
                yield column, row

    def near(self, box):
        numbers = set()
        for key in self.keys(box):
            numbers.update(self.table.get(key, ()))
        return db.Region([self.polygons[number] for number in sorted(numbers)])


def check_wide_space(design, rule):
    layer = design.region(LAYERS[rule.layer_name]).merged()
    half_width = design.to_dbu(rule.width / 2)
    run = design.to_dbu(rule.run)

    # opening: whatever survives a shrink by half the width is wider than the width
    wide = layer.sized(-half_width).sized(half_width) & layer

    markers = db.Region()
    if not wide.is_empty():
        # isolated_check only pairs edges of different polygons, so notches inside one merged shape are skipped
        pairs = layer.isolated_check(design.to_dbu(rule.space), metrics=db.Metrics.Projection,
                                     shielded=True)
        buckets = Buckets(wide, design.to_dbu(BUCKET_SIZE))
        for pair in pairs.each():
            for edge, opposite in ((pair.first, pair.second), (pair.second, pair.first)):
                for piece in (db.Edges(edge) & buckets.near(edge.bbox())).each():
                    overlap, gap = facing(piece, opposite)
                    if overlap > run:
                        markers.insert(gap)

    return Result(rule.name, rule.text, f"{rule.layer_name} {shapes(layer.count())}",
                  list(markers.merged().each()))


def run_checks(design):
    results = [check_latchup(design)]
    results += [check_wide_space(design, rule) for rule in WIDE_SPACE_RULES]
    return results


def report(results, dbu, out=sys.stdout):
    width = max(len(result.name) for result in results)
    for result in results:
        print(f"{result.name:<{width}}  {len(result.markers):>4}  {result.text} "
              f"({result.inputs})", file=out)
        boxes = [marker.bbox().to_dtype(dbu) for marker in result.markers]
        for box in sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top)):
            print(f"    box {box.left:.3f},{box.bottom:.3f} {box.right:.3f},{box.top:.3f} um",
                  file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-line metal spacing rules on a layout.")
    parser.add_argument("gds", nargs="?", help="layout file (GDS or OASIS)")
    parser.add_argument("--top", help="top cell, required when the layout has several")
    parser.add_argument("--layers", action="store_true", help="print the layer map and exit")
    args = parser.parse_args(argv)

    if args.layers:
        for name, (layer, datatype) in LAYERS.items():
            print(f"{name:<15} {layer}/{datatype}")
        return 0
    if args.gds is None:
        parser.error("a layout file is required")

    try:
        design = Design(args.gds, args.top)
        results = run_checks(design)
    except (CheckError, RuntimeError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"rules: {args.gds}, top cell {design.top.name}")
    report(results, design.dbu)
    broken = [result.name for result in results if result.markers]
    if broken:
        print(f"rules: broken {' '.join(broken)}")
        return 1
    print("rules: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
