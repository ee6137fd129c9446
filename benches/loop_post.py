"""Phase margins of a loop bench from its Tian probe runs, after its operating-point check."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from notaboost import (MeasureError, loop_gain_tian, periodic_drift_bound, phase_margin, read_wrdata,
                       sample_at, worst)

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loops import CHECKED, MARKER, TRANSIENT_DATA, check_instants_ns

# the dc law must place the outputs and vctl where the clocked circuit settles
OP_TOLERANCE_V = 0.010
# A node's step from one period to the next is resolved to about 0.17 mV at reltol 1e-4, so the
# ratio of two steps under 0.5 mV is mostly noise; such a step is taken as the drift to come, which
# is a twentieth of the tolerance.
RESOLVED_STEP_V = 5e-4


def operating_points(path):
    """Held operating point of every checked node, by phase."""
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    points = {}
    for row in filter(None, (line.strip() for line in path.read_text().split("\n")[1:])):
        fields = row.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}: unreadable line '{row}'")
        phase, node, value = fields
        try:
            points[phase, node] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: unreadable line '{row}'") from None
    return points


def operating_point_error(folder, phases):
    """Largest distance of a held operating point from the clocked circuit's periodic state: the
    node at the end of its phase in the last period of the transient, plus the bound on the
    drift still to come."""
    points = operating_points(folder / "opcheck.txt")
    vectors = dict(CHECKED)
    wave = read_wrdata(folder / TRANSIENT_DATA, list(vectors.values()))
    largest = 0.0
    for phase in phases:
        instants = [instant * 1e-9 for instant in check_instants_ns(phase)]
        for node, vector in vectors.items():
            if (phase, node) not in points:
                raise MeasureError(f"{folder / 'opcheck.txt'} has no line for {node} in {phase}")
            last, drift = periodic_drift_bound(sample_at(wave["time"], wave[vector], instants), RESOLVED_STEP_V)
            error = abs(points[phase, node] - last) + drift
            if error != error:
                raise MeasureError(f"not a number for {node} in {phase}")
            largest = max(largest, error)
    return largest


def direct_operating_points(folder):
    """False where a held-phase operating point fell back on ngspice's transient method, which
    starts the clocks where their pulses start and so can hold the wrong phase."""
    path = folder / "run.log"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if MARKER not in text:
        raise MeasureError(f"{path} has no line '{MARKER}'")
    return "Transient op started" not in text.split(MARKER, 1)[1]


def require_operating_point(folder, phases):
    """Prints the operating-point check and stops the post script where it fails."""
    if not direct_operating_points(folder):
        raise SystemExit("a held-phase operating point fell back on the transient method")
    try:
        error = operating_point_error(folder, phases)
    except MeasureError as failure:
        raise SystemExit(f"operating-point check: {failure}") from None
    print(f"opcheck_mv = {error * 1e3:.3f}")
    if error > OP_TOLERANCE_V:
        raise SystemExit(f"operating point differs from the transient by {error * 1e3:.1f} mV")


def probe_quantity(table, mode):
    vectors = list(table.values())[1:]
    if mode == "single":
        return vectors[0]
    if len(vectors) != 2:
        raise MeasureError(f"a {mode} probe needs both sides, found {len(vectors)} vectors")
    return (vectors[0] - vectors[1]) / 2 if mode == "dm" else (vectors[0] + vectors[1]) / 2


def loop_gain(folder, mode, phase):
    """Frequencies and loop gain of one probe run."""
    voltage = read_wrdata(folder / f"vinj_{mode}_{phase}.dat")
    current = read_wrdata(folder / f"iinj_{mode}_{phase}.dat")
    frequency = list(voltage.values())[0]
    return frequency, loop_gain_tian(probe_quantity(voltage, mode), probe_quantity(current, mode))


def main(modes, phases):
    folder = Path(os.environ["SIGNOFF_DIR"])
    require_operating_point(folder, phases)

    for mode in modes:
        label = "cm_" if mode == "cm" else ""
        margins = []
        for phase in phases:
            margin, crossover = phase_margin(*loop_gain(folder, mode, phase))
            print(f"{label}pm_{phase}_deg = {margin:.2f}")
            print(f"{label}fc_{phase}_mhz = {crossover / 1e6:.2f}")
            margins.append(margin)
        print(f"{label}pm_deg = {worst(margins, 'min'):.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: loop_post.py MODES PHASES (e.g. dm,cm p2,p1)")
    main(sys.argv[1].split(","), sys.argv[2].split(","))
