"""Conversion error after each change of the mode pin, against the same input's settled conversion
in the new mode, with the bias lines and the output common mode at the end of every period."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

import mode_change_clocks as clocks
from notaboost import MeasureError, edges, read_wrdata, sample_at

# the adc capacitor is read this long after p2 falls, once its switch is fully open
HOLD_DELAY = 10e-9
# a measured edge must lie this close to the instant that the bench's schedule gives it
EDGE_SLACK = 3e-9
# conversions after a change, counted from the first period that starts after it
JUDGED = 3
SETTLED = 9
GAIN_RANGE = (3.98, 4.02)
VCM = 1.5
CM_WINDOW = 0.050
# a switched line is judged one fast period after the change, against the same point of the
# period six periods later
LINE_DELAY = 250e-9
LINE_LATER = 6

CHANGES = ["p1_up", "p1_down", "p2_up", "p2_down"]
TABLE = [("vbp", "v(xstage.vbp)"), ("vbcm", "v(xstage.vbcm)"), ("vctl", "v(xstage.vctl)"),
         ("nlev", "v(xstage.xbias.nlev)"), ("vbpf", "v(xstage.vbpf)"), ("vbnf", "v(xstage.vbnf)")]
RUNNING = [("vbp", "v(xstage.vbp)"), ("vbn", "v(xstage.xbias.vbn)"), ("vbcm", "v(xstage.vbcm)"),
           ("vbcn", "v(xstage.vbcn)"), ("vbcp", "v(xstage.vbcp)"), ("nlev", "v(xstage.xbias.nlev)"),
           ("plev", "v(xstage.xbias.plev)"), ("ibn", "v(xstage.ibn)"), ("ibp", "v(xstage.ibp)")]
# lines that set pmos devices are judged against the supply, which moves with the stage's current
FROM_VDD = {"vbp", "vbcp", "plev", "ibp", "vbpf"}
SWITCHED = [("vbpf", "v(xstage.vbpf)"), ("vbnf", "v(xstage.vbnf)")]
SIGNALS = (["v(adcp)", "v(adcn)", "v(xstage.outp)", "v(xstage.outn)", "v(p1)", "v(p2)", "v(p2e)",
            "v(fast)", "v(svinp)", "v(svinn)", "v(vdd)"]
           + sorted({name for _, name in TABLE + RUNNING + SWITCHED}))


def schedule():
    """Nominal start, end and mode of every period, in seconds, from the bench's own clock script."""
    table = list(clocks.periods())
    starts = np.array([start for start, _ in table]) * 1e-9
    ends = np.append(starts[1:], clocks.end_ns() * 1e-9)
    return starts, ends, [mode for _, mode in table]


def check_edges(found, expected, name):
    if len(found) != len(expected):
        raise MeasureError(f"{name}: expected {len(expected)} edges, found {len(found)}")
    late = np.abs(found - expected)
    if np.any(late > EDGE_SLACK):
        index = int(np.argmax(late))
        raise MeasureError(f"{name}: edge {index + 1} at {found[index] * 1e9:.1f} ns, expected near {expected[index] * 1e9:.1f} ns")


def clock_edges(t, wave, vdd, starts, modes):
    """Measured sampling instants, amplification-phase ends and mode-pin edges, checked in order."""
    nominal = {phase: [] for phase in ("p1_fall", "p2_rise", "p2_fall", "p2e_fall")}
    for start, mode in zip(starts, modes):
        phases = clocks.MODES[mode][1]
        # crossings at half the supply lie half an edge after the nominal instant
        half = clocks.EDGE_NS * 0.5e-9
        nominal["p1_fall"].append(start + phases["p1"][1] * 1e-9 + half)
        nominal["p2_rise"].append(start + phases["p2"][0] * 1e-9 + half)
        nominal["p2_fall"].append(start + phases["p2"][1] * 1e-9 + half)
        nominal["p2e_fall"].append(start + phases["p2e"][1] * 1e-9 + half)
    found = {
        "p1_fall": edges(t, wave["v(p1)"], vdd / 2, rising=False),
        "p2_rise": edges(t, wave["v(p2)"], vdd / 2, rising=True),
        "p2_fall": edges(t, wave["v(p2)"], vdd / 2, rising=False),
        "p2e_fall": edges(t, wave["v(p2e)"], vdd / 2, rising=False),
    }
    for name, times in found.items():
        check_edges(times, np.array(nominal[name]), name)
    order = np.concatenate([found["p1_fall"][:, None], found["p2_rise"][:, None],
                            found["p2e_fall"][:, None], found["p2_fall"][:, None]], axis=1).ravel()
    if np.any(np.diff(order) <= 0):
        raise MeasureError("clock edges out of order")

    rising = edges(t, wave["v(fast)"], vdd / 2, rising=True)
    falling = edges(t, wave["v(fast)"], vdd / 2, rising=False)
    changes = [time * 1e-9 for time, _ in clocks.mode_edges()]
    if len(rising) != 2 or len(falling) != 2:
        raise MeasureError(f"mode pin: expected 2 rising and 2 falling edges, found {len(rising)} and {len(falling)}")
    mode_edges = np.array([rising[0], falling[0], rising[1], falling[1]])
    if np.any(np.diff(mode_edges) <= 0):
        raise MeasureError("mode pin edges out of order")
    check_edges(mode_edges, np.array(changes) + clocks.EDGE_NS * 0.5e-9, "fast")
    return found["p1_fall"], found["p2_fall"], mode_edges


def line_error(t, v, edge, period):
    """How far a line lies, one fast period after a change, from the same point of a later period."""
    at = edge + LINE_DELAY
    return abs(sample_at(t, v, at) - sample_at(t, v, at + LINE_LATER * period))


def figures(folder, vdd):
    path = folder / "mode_change.dat"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    wave = read_wrdata(path, SIGNALS)
    t = wave["time"]
    starts, ends, modes = schedule()
    count = len(starts)
    if t[-1] < ends[-1]:
        raise MeasureError(f"record ends at {t[-1] * 1e9:.1f} ns, before the last of {count} periods")
    sampled_at, p2_fall, mode_edges = clock_edges(t, wave, vdd, starts, modes)
    read_at = p2_fall + HOLD_DELAY
    if read_at[-1] > t[-1]:
        raise MeasureError("record ends before the last conversion is read")

    adc = sample_at(t, wave["v(adcp)"] - wave["v(adcn)"], read_at)
    vin = sample_at(t, wave["v(svinp)"] - wave["v(svinn)"], sampled_at)
    period_end = ends - 1e-9
    common = sample_at(t, (wave["v(xstage.outp)"] + wave["v(xstage.outn)"]) / 2, period_end)
    lines = {label: sample_at(t, wave[name], period_end) for label, name in TABLE}
    running = {label: wave["v(vdd)"] - wave[name] if label in FROM_VDD else wave[name]
               for label, name in RUNNING}

    report = ["| period | mode | end us | " + " | ".join(label for label, _ in TABLE) + " | out cm |",
              "|---" * (len(TABLE) + 4) + "|"]
    for index in range(count):
        cells = [f"{lines[label][index]:.4f}" for label, _ in TABLE]
        report.append(f"| {index + 1} | {modes[index]} | {ends[index] * 1e6:.3f} | " + " | ".join(cells)
                      + f" | {common[index]:.4f} |")

    firsts = clocks.segment_starts()[1:]
    if len(firsts) != len(CHANGES):
        raise MeasureError(f"expected {len(CHANGES)} changes in the schedule, found {len(firsts)}")
    segment_ends = firsts[1:] + [count]
    values, faults = {}, []
    disturbance = {label: 0.0 for label, _ in RUNNING}
    line_errors = {label: 0.0 for label, _ in SWITCHED}
    switched = {label: wave["v(vdd)"] - wave[name] if label in FROM_VDD else wave[name]
                for label, name in SWITCHED}
    for name, first, stop, edge in zip(CHANGES, firsts, segment_ends, mode_edges):
        if stop - first < SETTLED:
            raise MeasureError(f"change {name}: {stop - first} periods in the new mode, {SETTLED} needed")
        judged, settled = first + JUDGED - 1, first + SETTLED - 1
        if np.sign(vin[judged]) != np.sign(vin[settled]) or vin[settled] == 0:
            raise MeasureError(f"change {name}: the judged and settled conversions have different inputs")
        gain = (adc[settled] - adc[settled - 1]) / (vin[settled] - vin[settled - 1])
        cm_error = max(abs(common[settled - 1] - VCM), abs(common[settled] - VCM))
        values[f"gain_{name}"] = f"{gain:.5f}"
        values[f"cm_error_{name}_mv"] = f"{cm_error * 1e3:.2f}"
        if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
            faults.append(f"change {name}: settled gain {gain:.5f} outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}")
        if cm_error > CM_WINDOW:
            faults.append(f"change {name}: settled output common mode {cm_error * 1e3:.1f} mV from vcm")
        values[f"error_{name}_pct"] = abs(adc[judged] - adc[settled]) / abs(adc[settled]) * 100

        # running lines from the change to the end of the judged conversion, against their level
        # just before it; switched lines one fast period after the change
        window = (t >= edge) & (t <= period_end[judged])
        for label, _ in RUNNING:
            level = running[label]
            shift = np.abs(level[window] - sample_at(t, level, edge - 1e-9))
            disturbance[label] = max(disturbance[label], float(np.max(shift)))
        period = clocks.MODES[modes[first]][0] * 1e-9
        for label, _ in SWITCHED:
            error = line_error(t, switched[label], edge, period)
            values[f"line_{label}_{name}_mv"] = f"{error * 1e3:.3f}"
            line_errors[label] = max(line_errors[label], error)

    for label, _ in RUNNING:
        values[f"disturb_{label}_mv"] = f"{disturbance[label] * 1e3:.2f}"
    for label, _ in SWITCHED:
        values[f"line_{label}_mv"] = f"{line_errors[label] * 1e3:.3f}"
    return report, values, faults


def main():
    report, values, faults = figures(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    print("\n".join(report))
    errors = {name: value for name, value in values.items() if name.startswith("error_")}
    for name, value in values.items():
        if name not in errors:
            print(f"{name} = {value}")
    if faults:
        # a stage that is not working gives no error figure, so the row cannot pass
        raise SystemExit("; ".join(faults))
    for name, value in errors.items():
        print(f"{name} = {value:.6f}")
    print(f"error_pct = {max(errors.values()):.6f}")


if __name__ == "__main__":
    main()
