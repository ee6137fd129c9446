"""Types out mode_change_clocks.spice: the clocks, the mode pin and the alternating inputs of the
mode-change bench, whose mode changes four times."""

from pathlib import Path

from settle_clocks import EDGE_NS, pwl

# the input changes sign this long into every sampling phase, over 5 ns
INPUT_DELAY_NS = 10
INPUT_EDGE_NS = 5

# period and the rise and fall of each phase within it
MODES = {
    "slow": (500, {"p1": (0, 244), "p1e": (0, 241), "p2": (250, 494), "p2e": (250, 491)}),
    "fast": (250, {"p1": (0, 119), "p1e": (0, 116), "p2": (125, 244), "p2e": (125, 241)}),
}

# mode and length of each segment; each change of `fast` is placed either with the new segment's
# first sampling phase or in the middle of the last amplification phase before it
SEGMENTS = [("slow", 4, None), ("fast", 10, "p1"), ("slow", 10, "p1"), ("fast", 10, "p2"), ("slow", 10, "p2")]


def periods():
    """Start and mode of every period."""
    start = 0
    for mode, count, _ in SEGMENTS:
        for _ in range(count):
            yield start, mode
            start += MODES[mode][0]


def end_ns():
    return sum(MODES[mode][0] * count for mode, count, _ in SEGMENTS)


def segment_starts():
    """Index of the first period of every segment."""
    starts, index = [], 0
    for _, count, _ in SEGMENTS:
        starts.append(index)
        index += count
    return starts


def mode_edges():
    """Instant of every change of `fast`, with the placement of the change."""
    table = list(periods())
    for first, (mode, _, placement) in zip(segment_starts(), SEGMENTS):
        if placement is None:
            continue
        if placement == "p1":
            yield table[first][0], placement
        else:
            start, before = table[first - 1]
            rise, fall = MODES[before][1]["p2"]
            yield start + (rise + fall) // 2, placement


def phase_windows(phase):
    for start, mode in periods():
        rise, fall = MODES[mode][1][phase]
        yield start + rise, start + fall


def mode_windows():
    changes = [time for time, _ in mode_edges()]
    return [(changes[index], changes[index + 1]) for index in range(0, len(changes), 2)]


def input_pwl(high, low):
    # the first sampling phase takes the negative full scale, every later one the other sign
    levels = [low, high]
    points = [(0, levels[0])]
    for index, (start, _) in enumerate(periods()):
        if index == 0:
            continue
        at = start + INPUT_DELAY_NS
        points += [(at, levels[(index - 1) % 2]), (at + INPUT_EDGE_NS, levels[index % 2])]
    return " ".join(f"{time}n {level}" for time, level in points)


def deck():
    lines = ["* typed out by mode_change_clocks.py, do not edit", "", "* clocks"]
    for phase in ("p1", "p1e", "p2", "p2e"):
        windows = list(phase_windows(phase))
        lines.append(f"v{phase} s{phase} 0 pwl({pwl(windows, '{vdd}', '0')})")
        lines.append(f"v{phase}b s{phase}b 0 pwl({pwl(windows, '0', '{vdd}')})")
        lines.append(f"r{phase} s{phase} {phase} 100")
        lines.append(f"r{phase}b s{phase}b {phase}b 100")
    lines += ["", "* mode pin"]
    windows = mode_windows()
    lines.append(f"vfast sfast 0 pwl(0n 0 {pwl(windows, '{vdd}', '0')})")
    lines.append(f"vfastb sfastb 0 pwl(0n {{vdd}} {pwl(windows, '0', '{vdd}')})")
    lines.append("rfast sfast fast 100")
    lines.append("rfastb sfastb fastb 100")
    lines += ["", "* inputs"]
    lines.append(f"vvinp svinp 0 pwl({input_pwl('{vicm+vfs/2}', '{vicm-vfs/2}')})")
    lines.append(f"vvinn svinn 0 pwl({input_pwl('{vicm-vfs/2}', '{vicm+vfs/2}')})")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (Path(__file__).parent / "mode_change_clocks.spice").write_text(deck())
