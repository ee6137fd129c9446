"""Types out a drawn block's extraction with each set of parallel fingers as one device of m
fingers, for the stage's benches (generated netlist; this script is its generator).

Magic writes every finger of a drawn block as a device of its own (405 transistors in the core,
99 devices once each set of parallel fingers is one), and the stage's transient benches spent most
of their time evaluating them. Fingers with the same model, w and l whose gate, bulk and pair of
source and drain nets are the same are one device in parallel, and the kit's transistor scales
every current and charge by m. The merged device carries the mean of its fingers' junction
areas and perimeters, so each junction keeps the total that Magic extracted: with ad_i, pd_i of
finger i,

    m = N,   ad = (ad_1 + ... + ad_N) / N,   pd = (pd_1 + ... + pd_N) / N,   and so for as, ps.

A finger is turned end for end (source and drain exchanged with their areas) so that every finger
of a set names its pair of nets in one order; the kit's transistor is symmetric in source and
drain. Every wiring capacitor and every other element is kept as Magic wrote it. A finger with a
zero junction area is kept as it is, because the kit's device computes its own areas for a zero.
A shorted dummy, whose drain and source are one net, gets zero for all four: Magic writes the
whole net's Metal1 area and perimeter on one dummy of such a net (7.95 um2 and 101 um on an adc
node of the sampler) and zero on the other, so the kit's own areas are the nearer ones.

Under mismatch a merged device draws one threshold offset with the sigma of its whole area, as N
separate fingers do on average, and one width and length offset for all its fingers, as the
schematic's device does; Magic's separate fingers each draw their own.

usage: fingers.py MAGIC_EXTRACTION OUTPUT
"""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "as", "pd", "ps")


def value(text):
    found = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([munpf]?)", text)
    if not found:
        raise SystemExit(f"fingers: can't read the value {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def transistor(fields):
    """(d, g, s, b, model, parameters) of a kit transistor's line, or None for any other line."""
    if len(fields) < 6 or fields[0][0] not in "xX" or not re.fullmatch(r"sg13_(hv|lv)_[np]mos", fields[5]):
        return None
    pairs = [field.split("=", 1) for field in fields[6:]]
    parameters = dict(pairs)
    if len(parameters) != len(pairs):
        raise SystemExit(f"fingers: a parameter is given twice: {' '.join(fields)}")
    missing = [key for key in (*JUNCTION, "w", "l") if key not in parameters]
    if missing or "m" in parameters or "ng" in parameters:
        raise SystemExit(f"fingers: a finger of Magic's form was expected, with no m or ng and with "
                         f"{' '.join(JUNCTION)} w l: {' '.join(fields)}")
    return (*fields[1:6], parameters)


def merged(lines):
    sets, fingers, kept, out = {}, 0, 0, []
    for line in lines:
        fields = line.split()
        device = transistor(fields)
        if fields and fields[0].lower() == ".ends":
            for n, ((model, d, g, s, b, w, l, rest), members) in enumerate(sets.items()):
                mean = {key: sum(finger[key] for finger in members) / len(members) for key in JUNCTION}
                out.append(f"XF{n} {d} {g} {s} {b} {model} ad={mean['ad']:.6g} pd={mean['pd']:.6g} "
                           f"as={mean['as']:.6g} ps={mean['ps']:.6g} w={w} l={l} m={len(members)} {rest}".rstrip())
            out.append(line)
            sets = {}
        elif device:
            fingers += 1
            d, g, s, b, model, parameters = device
            areas = {key: value(parameters[key]) for key in JUNCTION}
            if d == s:
                out.append(" ".join(f"{field.split('=')[0]}=0" if field.split("=")[0] in JUNCTION else field
                                    for field in fields))
                kept += 1
                continue
            if min(areas.values()) <= 0:
                out.append(line)
                kept += 1
                continue
            if s < d:
                d, s = s, d
                areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
            rest = " ".join(f"{key}={text}" for key, text in parameters.items() if key not in (*JUNCTION, "w", "l"))
            sets.setdefault((model, d, g, s, b, parameters["w"], parameters["l"], rest), []).append(areas)
        else:
            out.append(line)
    if sets:
        raise SystemExit("fingers: the extraction's transistors are not closed by .ends, so none is written")
    return out, fingers, kept


def main(source, target):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise SystemExit(f"fingers: {source} is missing; run `make extraction` first")
    out, fingers, kept = merged(source.read_text().splitlines())
    if not fingers:
        raise SystemExit(f"fingers: {source} holds no kit transistor, so it is no extraction of a drawn block")
    devices = kept + sum(1 for line in out if line.startswith("XF"))
    target.parent.mkdir(parents=True, exist_ok=True)
    header = [f"* Magic's extraction of a drawn block ({source.name}) with parallel fingers as one device each,",
              f"* typed out by layout/fingers.py: {fingers} fingers in {devices} devices, {kept} of them kept as drawn"]
    target.write_text("\n".join(header + out) + "\n")
    print(f"fingers: {fingers} fingers in {devices} devices -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
