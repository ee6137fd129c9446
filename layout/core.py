import sys
from collections import defaultdict
from pathlib import Path

from draw import (Band, Caps, Island, Mos, Row, Skip, Spacer, alternating, build, clashes, columns, ended,
                  enclosed, index, inner_pairs, signal_pairs, start, unit, write)

arguments = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
OUT = Path(arguments[0] if arguments else "build/gds/core.gds")

PORTS = "vdd vss inp inn outp outn vcm vbcm vbp vbcn vbcp ibn ibp p1 p1b p2 p2b vctl vbpf vbnf".split()
SIGNAL_PAIRS = "fnp/fnn spp/spn gcnp/gcnn gcpp/gcpn outp/outn inp/inn"
INNER_PAIRS = ("rop/ron rcp/rcn bn_foldp/bn_foldn bn_srcp/bn_srcn bn_cmtailp/bn_cmtailn "
               "bp_foldp/bp_foldn bp_sinkp/bp_sinkn bp_cmtailp/bp_cmtailn")
signal_pairs += [pair.split("/") for pair in SIGNAL_PAIRS.split()]
inner_pairs += [pair.split("/") for pair in INNER_PAIRS.split()]
PAIRS = signal_pairs + inner_pairs
MATCHED = "fnp fnn spp spn outp outn".split()
PARTNER = dict(zip(MATCHED[::2], MATCHED[1::2]))
CENTROID_LIMIT = 0.5

start("core")


# ota

def ota_rows():
    # The steered fingers sit three a side in each end device, and the right device mirrors the
    # left one, so that the steered halves of fnp and fnn share a centroid.
    sinks = Row([
        Mos("n", 5.3, 2, ended(alternating("fnp", "fnn", 4), "vss"), "vctl"),
        Mos("n", 5.3, 2, ended(alternating("fnp", "fnn", 8), "vss"), "vbcm"),
        Mos("n", 5.3, 2, ended(alternating("fnn", "fnp", 4), "vss"), "vctl"),
    ])
    fast_sinks = Row([Mos("n", 5.3, 2, ended(alternating("fnp", "fnn", 14), "vss"), "vbnf")])
    sides = {"a": ("outp", "gcnp", "fnp"), "b": ("outn", "gcnn", "fnn")}
    ncas = Row([unit("n", 6.25, 0.5, 4, *sides[k]) for k in "abbaabba"])

    # input pair: two rows, cross-coupled, a dummy at each end
    sides = {"a": ("fnn", "inp", "tail"), "b": ("fnp", "inn", "tail")}

    def dummy():
        return Mos("p", 9, 0.5, ["tail"] * 3, "tail", tie=True)

    def pair_row(order):
        return Row([dummy(), *[unit("p", 9, 0.5, 8, *sides[k]) for k in order], dummy()])

    pair = Island([pair_row("abba"), pair_row("baab")], "tail")

    sides = {"a": ("outp", "gcpp", "spp"), "b": ("outn", "gcpn", "spn")}
    pcas = Row([unit("p", 10.415, 0.5, 4, *sides[k]) for k in "abbaabbaabba"], well="vdd")

    # Tail and top sources take turns on vbp and vbpf finger by finger, so every drain strip has
    # one finger of each mode. The turn skips at the middle source strip, which gives the end
    # fingers of the lower row to vbp and those of the upper row to vbpf, and the upper row is the
    # lower one mirrored with spp and spn exchanged. Each mode then has 7 fingers on spp and on
    # spn, 0.14 finger apart, and 12 on the tail, centred between them.
    def by_mode(first, second):
        return [(first, second)[(k + (k > 12)) % 2] for k in range(26)]

    lower = "spp tail spn tail spp spn tail spp tail spn tail spp tail spn".split()
    upper = [{"spp": "spn", "spn": "spp"}.get(net, net) for net in reversed(lower)]
    lower_sources = Row([Mos("p", 16, 2, ended(lower, "vdd"), by_mode("vbp", "vbpf"))], well="vdd")
    upper_sources = Row([Mos("p", 16, 2, ended(upper, "vdd"), by_mode("vbpf", "vbp"))], well="vdd")
    return fast_sinks, sinks, ncas, pair, pcas, lower_sources, upper_sources


# boostn

def boostn_rows():
    def stack_finger(drain):
        return Mos("n", 2.3, 4, ["vss", drain], "bn_stack")

    lower = Row([stack_finger("bn_cmtailp"), stack_finger("bn_stack"),
                 Mos("n", 2.3, 4, ended(alternating("bn_foldp", "bn_foldn", 6), "vss"), "bn_stack"),
                 stack_finger("bn_cp"), stack_finger("bn_cmtailn")])
    sides = {"a": ["bn_foldp", "gcnp"], "b": ["bn_foldn", "gcnn"]}
    upper = Row([Mos("n", 0.5, 6, ["vss", "bn_mid"], "bn_cn"),
                 Mos("n", 2, 0.5, ["bn_cn", "bn_mid"], "bn_cn"),
                 Mos("n", 2, 1, ["bn_cmtailp", "bn_cmdump"], "gcnp"),
                 Mos("n", 2, 1, ["bn_cmtailp", "bn_cmfb"], "vbcn"),
                 *[Mos("n", 2, 0.5, sides[k], "bn_cn") for k in "abba"],
                 Mos("n", 2, 1, ["bn_cmfb", "bn_cmtailn"], "vbcn"),
                 Mos("n", 2, 1, ["bn_cmdump", "bn_cmtailn"], "gcnn"),
                 Skip(8.66)])
    # the top-plate pins land exactly on the gcnp and gcnn columns, so their vias coincide
    inset = Caps.cell(2.83).dbbox_per_layer(index["TopMetal1"]).left + 0.82
    caps = Caps([(-10.2 - 2.83 + inset, 2.83, "gcnp", "vss"), (10.2 - inset, 2.83, "gcnn", "vss")])

    left = ["bn_cn", "vdd", "ibn", "vdd", "bn_srcp", "vdd", "bn_tail", "vdd"]
    right = ["vdd", "bn_tail", "vdd", "bn_srcn", "vdd", "ibn", "vdd", "bn_stack"]
    mirrors = Row([Mos("p", 2.8, 4, left, "ibn"), Mos("p", 2.8, 4, right, "ibn")], well="vdd")
    sides = {"a": ["bn_srcp", "gcnp"], "b": ["bn_srcn", "gcnn"]}
    small = Row([Mos("p", 0.5, 4, ["vdd", "bn_cp"], "bn_cp"),
                 Mos("p", 1, 1, ["bn_cmdump", "vdd"], "bn_cmdump"),
                 Mos("p", 1, 1, ["bn_srcp", "vdd"], "bn_cmfb"),
                 *[Mos("p", 2, 0.5, sides[k], "bn_cp") for k in "abba"],
                 Mos("p", 1, 1, ["vdd", "bn_srcn"], "bn_cmfb"),
                 Mos("p", 1, 1, ["vdd", "bn_cmfb"], "bn_cmfb"),
                 Skip(4.68)], well="vdd")
    sides = {"a": ("bn_foldp", "fnp", "bn_tail"), "b": ("bn_foldn", "fnn", "bn_tail")}
    pair = Row([unit("p", 4, 0.5, 2, *sides[k]) for k in "abba"], well="bn_tail")
    return lower, upper, caps, mirrors, small, pair


# boostp

def boostp_rows():
    sinks = Row([Mos("n", 2, 4, ended(alternating("bp_sinkp", "bp_sinkn", 6), "vss"), "ibp")])
    left = Row([Mos("n", 2, 4, enclosed("ibp bp_tail ibp bp_tail bp_cmtailp".split(), "vss"), "ibp")])
    right = Row([Mos("n", 2, 4, enclosed("bp_cmtailn bp_tail ibp bp_tail ibp".split(), "vss"), "ibp")])

    sides = {"a": ["bp_sinkp", "gcpp"], "b": ["gcpn", "bp_sinkn"]}
    cascodes = [Mos("n", 1, 0.5, sides[k], "bp_cn") for k in "ababab"]
    sides = {"a": (["bp_tail", "bp_foldp"], "spp"), "b": (["bp_tail", "bp_foldn"], "spn")}
    small = Row([Mos("n", 0.5, 11, ["vss", "bp_stack"], "bp_cn"),
                 Mos("n", 2, 1, ["bp_cmtailp", "bp_cmdump"], "gcpp"),
                 Mos("n", 2, 1, ["bp_cmtailp", "bp_cmfb"], "vbcp"),
                 *cascodes[:3], *[Mos("n", 2, 0.5, *sides[k]) for k in "abba"], *cascodes[3:],
                 Mos("n", 2, 1, ["bp_cmfb", "bp_cmtailn"], "vbcp"),
                 Mos("n", 2, 1, ["bp_cmdump", "bp_cmtailn"], "gcpn"),
                 Mos("n", 1, 0.5, ["bp_cn", "bp_stack"], "bp_cn"),
                 Mos("n", 2, 4, ["vss", "bp_cp"], "ibp"),
                 Skip(4.22)])

    mirrors = Row([Mos("p", 2, 2, ["bp_bp", "vdd"], "bp_bp"),
                   Mos("p", 2, 2, ended(alternating("bp_foldp", "bp_foldn", 8), "vdd"), "bp_bp"),
                   Mos("p", 2, 2, ["vdd", "bp_cn"], "bp_bp")], well="vdd")
    sides = {"a": ["bp_foldp", "gcpp"], "b": ["gcpn", "bp_foldn"]}
    cascodes = [Mos("p", 1, 0.5, sides[k], "bp_cp") for k in "ababab"]
    sides = {"a": ["vdd", "bp_foldp"], "b": ["vdd", "bp_foldn"]}
    upper = Row([Mos("p", 1, 1, ["vdd", "bp_cmdump", "vdd"], "bp_cmdump"),
                 Mos("p", 3, 0.5, ["bp_cp", "bp_bp"], "bp_cp"),
                 *cascodes[:3], *[Mos("p", 1, 1, sides[k], "bp_cmfb") for k in "abba"], *cascodes[3:],
                 Mos("p", 1, 1, ["vdd", "bp_cmfb", "vdd"], "bp_cmfb"),
                 Skip(1.18)], well="vdd")
    return small, sinks, left, right, mirrors, upper


# cmfb

def cmfb_rows():
    switches = [("vctl", "rcp", "p1"), ("vbcm", "rcp", "p2"), ("outp", "rop", "p1"), ("vcm", "rop", "p2"),
                ("vcm", "ron", "p2"), ("outn", "ron", "p1"), ("vbcm", "rcn", "p2"), ("vctl", "rcn", "p1")]
    facing = [[source, plate] if k < 4 else [plate, source] for k, (source, plate, _) in enumerate(switches)]
    nmos = Row([Mos("n", 1 if plate[1] == "o" else 0.3, 0.45, strips, gate)
                for strips, (_, plate, gate) in zip(facing, switches)])
    pmos = Row([Mos("p", 1, 0.4, strips, gate + "b") for strips, (*_, gate) in zip(facing, switches)],
               well="vdd")
    caps = Caps([(-30.0, 14.14, "outp", "vctl"), (-13.5, 11.55, "rop", "rcp"),
                 (1.95, 11.55, "ron", "rcn"), (15.86, 14.14, "outn", "vctl")])
    return caps, nmos, pmos


# floorplan, bottom to top

cmfb_caps, cmfb_nmos, cmfb_pmos = cmfb_rows()
bn_lower, bn_upper, bn_caps, bn_mirrors, bn_small, bn_pair = boostn_rows()
ota = ota_rows()
fast_sinks, sinks, ncas, pair, pcas, lower_sources, upper_sources = ota
bp_small, bp_sinks, bp_left, bp_right, bp_mirrors, bp_upper = boostp_rows()

stack = [
    cmfb_caps, Band("p", "vss"), cmfb_nmos, Band("p", "vss"),
    cmfb_pmos, Band("n", "vdd", "vdd"), bn_small, bn_mirrors, Band("n", "vdd", "vdd"),
    Spacer(2.0), Band("n", "bn_tail", "bn_tail"), bn_pair, Spacer(1.0),
    Band("p", "vss"), bn_upper, bn_caps, bn_lower, Band("p", "vss"),
    fast_sinks, sinks, Band("p", "vss"), ncas, pair, Spacer(1.0),
    pcas, Band("n", "vdd", "vdd"), lower_sources, Band("n", "vdd", "vdd"),
    upper_sources, Band("n", "vdd", "vdd"), bp_upper, bp_mirrors, Spacer(1.0),
    Band("p", "vss"), bp_small, bp_sinks, Band("p", "vss"), bp_left, bp_right, Band("p", "vss"),
]

# columns on Metal3, x in um
columns.update({
    "vss": [-36.5, 36.5], "vdd": [-37.5, 37.5], "vctl": [-7.0, 7.0], "tail": [-19.5, 19.5],
    "vbcm": [0.6], "vcm": [0.0], "vbp": [0.0], "vbpf": [1.0], "vbnf": [-1.5], "ibp": [0.0], "ibn": [-16.0],
    "vbcn": [6.0], "vbcp": [10.0],
    "bn_stack": [24.0], "bn_tail": [-4.5], "bn_cmfb": [5.0], "bn_cmdump": [-11.4], "bn_cn": [-14.0],
    "bn_cp": [14.6], "bp_bp": [14.0], "bp_cp": [15.0], "bp_cn": [19.0], "bp_tail": [-3.0],
    "bp_sinkp": [5.8], "bp_sinkn": [7.0], "bp_cmtailp": [4.0], "bp_cmtailn": [-4.0],
    "bp_cmdump": [-13.0], "bp_cmfb": [-9.0],
})
mirrored = {"outp/outn": 3.9, "rop/ron": 1.5, "rcp/rcn": 5.4, "p1/p2": 6.2, "p1b/p2b": 6.2,
            "gcnp/gcnn": 10.2, "fnp/fnn": 9.0, "inp/inn": 12.5, "spp/spn": 17.5, "gcpp/gcpn": 16.0,
            "bn_cmtailp/bn_cmtailn": 13.4, "bn_foldp/bn_foldn": 2.0, "bn_srcp/bn_srcn": 8.2,
            "bp_foldp/bp_foldn": 1.0}
for names, x in mirrored.items():
    left_net, right_net = names.split("/")
    columns[left_net], columns[right_net] = [-x], [x]


def centroids():
    positive = {negative: positive for positive, negative in PAIRS}
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    rows = [row for item in ota for row in getattr(item, "rows", [item])]
    for device in (device for row in rows for device in row.devices):
        for number, gate in enumerate(device.gates):
            for net in set(device.strips[number:number + 2]) & set(MATCHED):
                total = sums[positive.get(gate, gate), net]
                total[0] += device.gate_x(number)
                total[1] += device.y + device.finger / 2
                total[2] += 1
    return {key: (x / count, y / count, count) for key, (x, y, count) in sums.items()}


def problems():
    found = []

    # in the ota, each gate of a side drives both halves of a pair with one centroid
    centre = centroids()
    for (gate, net), (xp, yp, count_p) in sorted(centre.items()):
        if net in PARTNER:
            xn, yn, count_n = centre.get((gate, PARTNER[net]), (0, 0, 0))
            if count_p != count_n or abs(xp - xn) > CENTROID_LIMIT or abs(yp - yn) > CENTROID_LIMIT:
                found.append(f"{gate} drives {net} with {count_p} fingers at {xp:.2f}, {yp:.2f} um and "
                             f"{PARTNER[net]} with {count_n} at {xn:.2f}, {yn:.2f} um")
    return found + clashes()


if __name__ == "__main__":
    build(stack, PORTS)
    if "--centroids" in sys.argv:
        for (gate, net), (x, y, count) in sorted(centroids().items()):
            print(f"{gate:6} {net:5} {count:3} fingers at {x:7.2f} {y:7.2f} um")
    if trouble := problems():
        print("\n".join(trouble[:50]))
        raise SystemExit(f"core: {len(trouble)} problems, no layout written")
    write(OUT)
