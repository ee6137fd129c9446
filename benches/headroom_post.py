"""Least vds - vdsat of each device group at -1, 0 and +1 V differential output."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from notaboost import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent))

# the dc law is the dcgain bench's, and so is the window in which it must place the outputs
from dcgain_post import PLACEMENT_WINDOW

LEVELS = (-1.0, 0.0, 1.0)

# groups held to the row, then groups that are only printed
GROUPS = {
    "cascode": r"xota\.xc[np][pn]\.",
    "boost_out": r"xboostn\.xm[np][67]\.|xboostp\.xm[np][78]\.",
    "boost_tail": r"xboostn\.xmp3\.|xboostp\.xmn4\.",
    "sink": r"xota\.xsn",
    "top": r"xota\.xtp",
    "tail": r"xota\.xtail",
}
# in fast mode the doubled current costs the tail about 30 mV, so the tail is held as well
HELD = {"slow": ("cascode", "boost_out", "boost_tail"), "fast": ("cascode", "boost_out", "boost_tail", "tail")}


def read_rows(path):
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            level, name, vds, vdsat = float(fields[0]), fields[1], float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: unreadable line '{line}'") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"{path}: not a number in '{line}'")
        # the sweep reaches each level up to rounding
        nearest = min(LEVELS, key=lambda wanted: abs(wanted - level))
        if abs(nearest - level) > 1e-6:
            raise MeasureError(f"{path}: level {level:g} V is not one of {LEVELS}")
        rows.append((nearest, name, vds, vdsat))
    return rows


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "slow"
    if mode not in HELD:
        raise SystemExit(f"unknown mode '{mode}', expected one of {', '.join(HELD)}")
    rows = read_rows(Path(os.environ["SIGNOFF_DIR"]) / "headroom.txt")

    outputs = {level: vds for level, name, vds, _ in rows if name == "output"}
    if missing := [level for level in LEVELS if level not in outputs]:
        raise MeasureError(f"no operating point at {missing} V")
    placed = max(abs(outputs[level] - level) for level in LEVELS)
    print(f"placement_mv = {placed * 1e3:.3f}")
    if placed > PLACEMENT_WINDOW:
        raise MeasureError("the outputs are not where the dc law puts them")

    least = {}
    for group, pattern in GROUPS.items():
        margins = [vds - vdsat for level, name, vds, vdsat in rows if re.search(pattern, name)]
        devices = {name for _, name, _, _ in rows if re.search(pattern, name)}
        if len(margins) != len(devices) * len(LEVELS):
            raise MeasureError(f"group {group}: {len(margins)} readings for {len(devices)} devices")
        least[group] = min(margins)
        print(f"{group}_mv = {least[group] * 1e3:.1f}")
    print(f"headroom_mv = {min(least[group] for group in HELD[mode]) * 1e3:.1f}")


if __name__ == "__main__":
    main()
