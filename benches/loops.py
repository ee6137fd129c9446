"""Types out the loop benches, which differ only in where the probe sits and which phases they hold."""

from pathlib import Path

CUTS = {
    "main": ("ybp", "yap", "ybn", "yan"),
    "boostn": ("gnbp", "gnap", "gnbn", "gnan"),
    "boostp": ("gpbp", "gpap", "gpbn", "gpan"),
    "cm": ("vcb", "vca", None, None),
}

BENCHES = {
    "loop_amp": ("main amplifier loop, amplification phase held", "main", ["dm"], [("p2", 0)]),
    "loop_samp": ("main amplifier loop, sampling-phase reset held", "main", ["dm"], [("p1", 1)]),
    "loop_boostn": ("nmos-cascode booster loop in both phases", "boostn", ["dm", "cm"], [("p2", 0), ("p1", 1)]),
    "loop_boostp": ("pmos-cascode booster loop in both phases", "boostp", ["dm", "cm"], [("p2", 0), ("p1", 1)]),
    "loop_cm": ("main common-mode loop in both phases", "cm", ["single"], [("p2", 0), ("p1", 1)]),
}

# last instant of each held phase in the tenth period of the transient
PHASE_END_NS = {"p1": 4993, "p2": 4743}

# printed before the held-phase operating points, so that loop_post.py can check that none of
# them fell back on ngspice's transient method
MARKER = "held-phase operating points"

# nodes whose operating point is held against the transient
CHECKED = (("outp", "v(outp)"), ("outn", "v(outn)"), ("vctl", "v(vca)"))


def probe(cut, mode):
    bp, ap, bn, an = CUTS[cut]
    lines = [f"vprp {bp} {ap} dc 0 ac 1", f"iprp 0 {bp} dc 0 ac 0"]
    if bn:
        phase = "180" if mode == "dm" else "0"
        lines += [f"vprn {bn} {an} dc 0 ac 1 {phase}", f"iprn 0 {bn} dc 0 ac 0 {phase}"]
    return lines


def wires(cut):
    lines = []
    for other, (bp, ap, bn, an) in CUTS.items():
        if other != cut:
            lines.append(f"vw{other}p {bp} {ap} 0")
            if bn:
                lines.append(f"vw{other}n {bn} {an} 0")
    return lines


def control(cut, modes, phases):
    bp, _, bn, _ = CUTS[cut]
    sides = ["p", "n"] if bn else ["p"]
    saved = ["outp", "outn", "vca", bp, *([bn] if bn else []), *(f"vpr{side}#branch" for side in sides)]
    text = [".control", "save " + " ".join(saved), "tran 0.2n 5000n 0 0.2n"]
    for phase, _ in phases:
        at = PHASE_END_NS[phase]
        for node, vector in CHECKED:
            name = f"tran_{node}_{phase}"
            text += [f"meas tran {name} find {vector} at={at}n", f'set {name} = "$&{name}"']
    text += ['echo "phase node op tran" > opcheck.txt', f'echo "{MARKER}"']
    for phase, hold in phases:
        text += ["", f"alterparam hold1 = {hold}", "reset", "op"]
        for node, vector in CHECKED:
            text += [f"let op_{node} = {vector}", f'echo "{phase} {node} $&op_{node} $tran_{node}_{phase}" >> opcheck.txt']
        for mode in modes:
            if mode == "cm":
                text += ["alter @vprn[acphase] = 0", "alter @iprn[acphase] = 0"]
            elif bn:
                text += ["alter @vprn[acphase] = 180", "alter @iprn[acphase] = 180"]
            text += ["ac dec 20 1k 10g", "set wr_singlescale", "set wr_vecnames",
                     f"wrdata vinj_{mode}_{phase}.dat " + " ".join(f"v({node})" for node in ([bp, bn] if bn else [bp]))]
            for side in sides:
                text += [f"alter @vpr{side}[acmag] = 0", f"alter @ipr{side}[acmag] = 1"]
            text += ["ac dec 20 1k 10g",
                     f"wrdata iinj_{mode}_{phase}.dat " + " ".join(f"i(vpr{side})" for side in sides)]
            for side in sides:
                text += [f"alter @vpr{side}[acmag] = 1", f"alter @ipr{side}[acmag] = 0"]
    text += [".endc", ".end"]
    return text


def deck(name, title, cut, modes, phases, fast):
    lines = [f"notaboost {name}: {title}", "* typed out by loops.py, do not edit", f".param fast={fast}",
             ".include loop_fixture.spice", "",
             "* tian probe, and the other loops closed", *probe(cut, modes[0]), *wires(cut), "",
             *control(cut, modes, phases)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    here = Path(__file__).parent
    for name, (title, cut, modes, phases) in BENCHES.items():
        (here / f"{name}.sp").write_text(deck(name, title, cut, modes, phases, 0))
        (here / f"{name}_fast.sp").write_text(deck(f"{name}_fast", title + ", 4 MS/s mode", cut, modes, phases, 1))
