# Layout rule checks

`check.py` measures two groups of the kit's layout rules on a layout with the project's own
KLayout code: latch-up rule LU.b and the spacing beside wide metal lines. It does not use the
kit's DRC deck, which the sign-off run applies in full. The script runs under any Python with
the `klayout` module, single-threaded on flat regions.

```
$PYTHON_EXE rules/check.py build/gds/core.gds [--top CELL]
make rules [GDS=path]
```

Without `--top` the layout must have exactly one top cell. `--layers` prints the layer map.

## Layers

The numbers are those of the kit's `libs.tech/klayout/tech/sg13g2.lyp`. Only the drawing
purposes take part in the checks. Pin and text shapes are not metal and are ignored.

| Layer | Drawing | Pin | Text |
|---|---|---|---|
| Activ | 1/0 | 1/2 | |
| nSD | 7/0, block 7/21 | | |
| pSD | 14/0 | | |
| NWell | 31/0 | 31/2 | |
| Metal1 | 8/0 | 8/2 | 8/25 |
| Metal2 | 10/0 | 10/2 | 10/25 |
| Metal3 | 30/0 | 30/2 | 30/25 |
| Metal4 | 50/0 | 50/2 | 50/25 |
| Metal5 | 67/0 | 67/2 | 67/25 |
| TopMetal2 | 134/0 | 134/2 | 134/25 |

N+ is the default source/drain implant on this process, so active area is N+ wherever it is
covered by neither pSD nor nSD:block. P+ is active area under pSD.

## LU.b

Every part of the N+ area outside NWell must lie within 20 um of a substrate tie, which is P+
active area outside NWell. The ties are grown by a 20 um circle (a 256-sided polygon with its
corners on the circle) and the N+ area left outside is reported, one violation for each
separate piece. A layout with N+ area and no tie reports all of its N+ area.

## Spacing beside wide lines

| Rule | Layers | Line wider than | Run above | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M1.f, Mn.f | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

Each layer is merged first. Shapes that touch or overlap are one shape, and the space is only
measured between separate merged shapes, never across a notch of one shape. The wide part of a
shape is what survives shrinking it by half the width limit and growing it back, so a line
exactly at the limit is not wide. Facing edges closer than the space are found with projection
metrics and shielding, so a line hidden behind a nearer one is not measured. The run is the
length over which the opposite edge projects onto the part of the shape's outline that borders
its wide part. A pair counts when that run is longer than the limit. Gaps found from both sides,
as between two wide lines, are merged and count once.

## Output

Every rule gets one line with its count of violations, the rule text and the number of merged
input shapes, followed by the bounding box in um of each violation. The last line is
`rules: clean` or names the broken rules.

| Exit status | Meaning |
|---|---|
| 0 | no violation |
| 1 | at least one violation |
| 2 | the check could not run: missing, unreadable or cut-off file, no top cell, several top cells without `--top`, unknown `--top` cell |

A cut-off GDS stream is caught by walking its records to ENDLIB, because KLayout reads such a
file without an error. A layer that is absent from the layout is reported as zero shapes.
