"""Types out the drawn capacitance of the core's nets for the loop benches, whose stage is wired
from the core's blocks and so would otherwise carry none of it.

usage: core_wires.py EXTRACTED_CORE_NETLIST OUTPUT
"""

import sys
from collections import defaultdict
from pathlib import Path

# core nets as the open stage names them; a cut net takes its capacitance on the side that the
# block driving it sees
NAMES = {
    "inp": "ybn", "inn": "ybp", "vctl": "vca",
    "gcnp": "gnap", "gcnn": "gnan", "gcpp": "gpap", "gcpn": "gpan",
}
SAME = ("vdd vss outp outn vcm vbcm vbp vbcn vbcp ibn ibp p1 p1b p2 p2b vbpf vbnf "
        "fnp fnn spp spn").split()


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def capacitors(path):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4 and not fields[0].lower().startswith("cap"):
            found.append((fields[1], fields[2], value(fields[3])))
    if not found:
        raise SystemExit(f"{path} holds no capacitors, so it is not a capacitance extraction")
    return found


# the extraction names an inner net x1_n for x1/n, and ngspice reaches it from the open stage as x1.n
BLOCKS = ("xota", "xboostn", "xboostp", "xcmfb")


def reachable(net):
    if net in NAMES:
        return NAMES[net]
    if net in SAME:
        return net
    block, _, inner = net.partition("_")
    if block in BLOCKS and inner:
        return f"{block}.{inner}"
    raise SystemExit(f"the extracted net {net} is neither a net of the core nor an inner net of its blocks")


def wires(found):
    """Every capacitance of the extraction, between the same nets of the open stage."""
    kept = defaultdict(float)
    for first, second, farad in found:
        a, b = reachable(first), reachable(second)
        if a != b:
            kept[tuple(sorted((a, b)))] += farad
    return kept


def deck(kept):
    lines = ["* typed out by core_wires.py from the extraction of the core that layout/core.py draws, do not edit",
             f"* {sum(kept.values()) * 1e15:.0f} fF in all; inner nets of the blocks are reached by their hierarchical names"]
    for index, ((a, b), farad) in enumerate(sorted(kept.items())):
        lines.append(f"cw{index} {a} {b} {farad:.4g}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source = Path(sys.argv[1])
    output = Path(sys.argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(deck(wires(capacitors(source))))
