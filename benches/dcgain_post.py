"""Open-loop DC gain at -1, 0 and +1 V differential output, the worst of the three."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from notaboost import MeasureError, read_wrdata, transfer_gain, worst

LEVELS = {"m1": -1.0, "0": 0.0, "p1": 1.0}
SPAN = 0.06
VCM = 1.5
# the outputs must sit where the dc law puts them, never at a rail
PLACEMENT_WINDOW = 0.010
CM_WINDOW = 0.050


def read_transfer(folder):
    """Output and input of the dc transfer curve, and how far the outputs lie from where the
    dc law puts them."""
    wave = read_wrdata(folder / "dcgain.dat", ["vout", "vin", "vcmo"])
    setting = list(wave.values())[0]
    output, input, common = wave["vout"], wave["vin"], wave["vcmo"]
    placed = float(np.max(np.abs(output - setting)))
    shifted = float(np.max(np.abs(common - VCM)))
    return output, input, placed, shifted


def check_placement(placed, shifted):
    if placed > PLACEMENT_WINDOW or shifted > CM_WINDOW:
        raise MeasureError(f"the outputs are not where the dc law puts them "
                           f"({placed * 1e3:.3f} mV, common mode {shifted * 1e3:.2f} mV)")


def transfer(folder):
    """The dc transfer curve, which must lie where the dc law puts it."""
    output, input, placed, shifted = read_transfer(folder)
    check_placement(placed, shifted)
    return output, input, placed, shifted


def gain_at(output, input, level):
    gain = transfer_gain(output, input, level, SPAN)
    if gain <= 0:
        raise MeasureError(f"gain of {gain:g} at {level} V: the loop is not negative")
    return gain


def main():
    output, input, placed, shifted = read_transfer(Path(os.environ["SIGNOFF_DIR"]))
    print(f"placement_mv = {placed * 1e3:.3f}")
    print(f"cm_shift_mv = {shifted * 1e3:.2f}")
    check_placement(placed, shifted)

    gains = []
    for name, level in LEVELS.items():
        gain = gain_at(output, input, level)
        gain_db = 20 * math.log10(gain)
        print(f"gain_{name}_db = {gain_db:.2f}")
        gains.append(gain_db)
    print(f"gain_db = {worst(gains, 'min'):.2f}")


if __name__ == "__main__":
    main()
