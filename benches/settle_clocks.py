"""Types out settle_clocks.spice, the clocks of the settle bench, whose sixth amplification phase lasts 2 us."""

from pathlib import Path

PERIOD_NS = 500
PERIODS = 7
LONG = 5
LONG_END_NS = 4750
LAST_START_NS = 5000
EDGE_NS = 1

# rise and fall of each phase within its period
PHASES = {"p1": (0, 244), "p1e": (0, 241), "p2": (250, 494), "p2e": (250, 491)}


def windows(phase):
    rise, fall = PHASES[phase]
    for period in range(PERIODS):
        start = PERIOD_NS * period if period < PERIODS - 1 else LAST_START_NS
        end = LONG_END_NS - (494 - fall) if period == LONG and phase.startswith("p2") else start + fall
        yield start + rise, end


def pwl(phase, high, low):
    points = []
    for rise, fall in windows(phase):
        points += [(0, high)] if rise == 0 else [(rise, low), (rise + EDGE_NS, high)]
        points += [(fall, high), (fall + EDGE_NS, low)]
    return " ".join(f"{time}n {level}" for time, level in points)


def deck():
    lines = ["* typed out by settle_clocks.py, do not edit"]
    for phase in PHASES:
        lines.append(f"v{phase} s{phase} 0 pwl({pwl(phase, '{vdd}', '0')})")
        lines.append(f"v{phase}b s{phase}b 0 pwl({pwl(phase, '0', '{vdd}')})")
        lines.append(f"r{phase} s{phase} {phase} 100")
        lines.append(f"r{phase}b s{phase}b {phase}b 100")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (Path(__file__).parent / "settle_clocks.spice").write_text(deck())
