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

# The transient starts from the held amplification phase and runs the clocks, so that the check
# can compare each held operating point with the clocked circuit. The end of each held phase in
# its last three periods bounds the drift that the switched-capacitor cmfb has still to make.
PERIOD_NS = 500
PERIODS = 6
PHASE_END_NS = {"p2": 243, "p1": 493}
CHECKED_PERIODS = 3
# a 5 ns step limit; the 0.2 ns limit that the inductors of an earlier dc law needed made the loop
# benches 1.6 times as long and moved no figure
TRANSIENT = f"tran 0.2n {PERIOD_NS * PERIODS}n 0 5n"
TRANSIENT_DATA = "held_tran.dat"

# printed before the held-phase operating points, so that loop_post.py can check that none of
# them fell back on ngspice's transient method
MARKER = "held-phase operating points"

# nodes whose operating point is held against the transient
CHECKED = (("outp", "v(outp)"), ("outn", "v(outn)"), ("vctl", "v(vca)"),
           ("bp", "v(xstage.xsampler.bp)"), ("bn", "v(xstage.xsampler.bn)"))


def check_instants_ns(phase):
    """Ends of one held phase in the last periods of the transient."""
    return [PERIOD_NS * period + PHASE_END_NS[phase] for period in range(PERIODS - CHECKED_PERIODS, PERIODS)]


def transient_check():
    """Control lines that run the clocked transient, write the checked nodes and give the bottom
    plates' law of the amplification phase their level at its end."""
    vectors = " ".join(vector for _, vector in CHECKED)
    end = check_instants_ns("p2")[-1]
    return [TRANSIENT, "set wr_singlescale", "set wr_vecnames", f"wrdata {TRANSIENT_DATA} {vectors}",
            f"meas tran bottomp find v(xstage.xsampler.bp) at={end}n",
            f"meas tran bottomn find v(xstage.xsampler.bn) at={end}n",
            "let bottom = (bottomp + bottomn)/2", "alterparam vbottom = $&bottom",
            'echo "phase node op" > opcheck.txt', f'echo "{MARKER}"']


def held_operating_point(phase, hold):
    """Control lines that find one held phase's operating point and write its checked nodes."""
    text = [f"alterparam hold1 = {hold}", "reset", "op"]
    for node, vector in CHECKED:
        text += [f"let op_{node} = {vector}", f'echo "{phase} {node} $&op_{node}" >> opcheck.txt']
    return text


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
    checked = [vector[2:-1] for _, vector in CHECKED]
    saved = [*checked, bp, *([bn] if bn else []), *(f"vpr{side}#branch" for side in sides)]
    text = [".control", "save " + " ".join(saved), *transient_check()]
    for phase, hold in phases:
        text += ["", *held_operating_point(phase, hold)]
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
