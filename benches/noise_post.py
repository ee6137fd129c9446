"""Input-referred sampled noise of the stage, an estimate from kT/C and .noise."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from notaboost import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_post import require_operating_point

BOLTZMANN = 1.380649e-23
# Cs against the measured 1 pF, which is Cf
UNITS_IN_CS = 4
GAIN = 4


def terms(kelvin, unit, cin, output_p2, input_p1):
    """Mean-square input-referred terms in V^2, differential."""
    cs, cf = UNITS_IN_CS * unit, unit
    return {
        "cs": 2 * BOLTZMANN * kelvin / cs,
        "cf": 2 * BOLTZMANN * kelvin / cf / GAIN**2,
        "p2": output_p2 / GAIN**2,
        "p1": input_p1 * (cin / cs) ** 2,
    }


def read(folder, celsius):
    """Capacitor unit, input capacitance and the mean-square terms of one noise run."""
    path = folder / "noise.txt"
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    fields = path.read_text().split()
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: unreadable '{' '.join(fields)}'") from None
    if len(values) != 4 or not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"{path}: expected four positive numbers, found '{' '.join(fields)}'")
    unit, cin, output_p2, input_p1 = values
    return unit, cin, terms(celsius + 273.15, unit, cin, output_p2, input_p1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    require_operating_point(folder, ["p1", "p2"])
    # the deck runs at the corner's temperature, which signoff passes on
    unit, cin, parts = read(folder, float(os.environ["SIGNOFF_TEMP"]))
    for name, value in parts.items():
        print(f"{name}_uv = {math.sqrt(value) * 1e6:.2f}")
    print(f"cunit_pf = {unit * 1e12:.4f}")
    print(f"cin_pf = {cin * 1e12:.4f}")
    print(f"vin_uv = {math.sqrt(sum(parts.values())) * 1e6:.2f}")


if __name__ == "__main__":
    main()
