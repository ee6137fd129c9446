"""Types out the clocks of the settle benches, settle_clocks.spice at 500 ns and
settle_fast_clocks.spice at 250 ns, whose sixth amplification phase is long."""

from pathlib import Path

PERIODS = 7
LONG = 5
EDGE_NS = 1

# period, rise and fall of each phase within it, end of the long phase and start of the last period
MODES = {
    "settle_clocks.spice": (500, {"p1": (0, 244), "p1e": (0, 241), "p2": (250, 494), "p2e": (250, 491)}, 4750, 5000),
    "settle_fast_clocks.spice": (250, {"p1": (0, 119), "p1e": (0, 116), "p2": (125, 244), "p2e": (125, 241)}, 2375, 2500),
}


def windows(period_ns, phases, phase, long_end_ns, last_start_ns):
    rise, fall = phases[phase]
    p2_fall = phases["p2"][1]
    for index in range(PERIODS):
        start = period_ns * index if index < PERIODS - 1 else last_start_ns
        long = index == LONG and phase.startswith("p2")
        end = long_end_ns - (p2_fall - fall) if long else start + fall
        yield start + rise, end


def pwl(edges, high, low):
    points = []
    for rise, fall in edges:
        points += [(0, high)] if rise == 0 else [(rise, low), (rise + EDGE_NS, high)]
        points += [(fall, high), (fall + EDGE_NS, low)]
    return " ".join(f"{time}n {level}" for time, level in points)


def deck(name):
    period_ns, phases, long_end_ns, last_start_ns = MODES[name]
    lines = ["* typed out by settle_clocks.py, do not edit"]
    for phase in phases:
        edges = list(windows(period_ns, phases, phase, long_end_ns, last_start_ns))
        lines.append(f"v{phase} s{phase} 0 pwl({pwl(edges, '{vdd}', '0')})")
        lines.append(f"v{phase}b s{phase}b 0 pwl({pwl(edges, '0', '{vdd}')})")
        lines.append(f"r{phase} s{phase} {phase} 100")
        lines.append(f"r{phase}b s{phase}b {phase}b 100")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name in MODES:
        (Path(__file__).parent / name).write_text(deck(name))
