"""Every output line of the bias generator on its extraction against its schematic, in both modes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drawn import run  # noqa: E402
from notaboost import MeasureError  # noqa: E402

LINES = ["vbp", "vbcn", "vbcp", "vbcm", "vbpf", "vbnf"]
CURRENTS = ["vibn#branch", "vibp#branch"]


def main():
    worst_mv, worst_pct = 0.0, 0.0
    for fast in (0, 1):
        mode = "_fast" if fast else ""
        schematic, extracted = (run("bias", "bias_lines.spice", view, LINES + CURRENTS, fast=fast)
                                for view in ("schematic", "extracted"))
        for line in LINES:
            deviation = abs(extracted[line] - schematic[line]) * 1e3
            print(f"{line}{mode}_mv = {deviation:.4f}")
            worst_mv = max(worst_mv, deviation)
        for current in CURRENTS:
            if abs(schematic[current]) < 1e-6:
                raise MeasureError(f"{current} carries {schematic[current]:.3g} A on the schematic, not a booster current")
            deviation = abs(extracted[current] / schematic[current] - 1) * 100
            print(f"{current.split('#')[0][1:]}{mode}_pct = {deviation:.4f}")
            worst_pct = max(worst_pct, deviation)
    print(f"deviation_mv = {worst_mv:.4f}")
    print(f"deviation_pct = {worst_pct:.4f}")


if __name__ == "__main__":
    main()
