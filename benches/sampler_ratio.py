"""Charge gain Cs/Cf of each side of the sampler on its extraction against its schematic."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drawn import run  # noqa: E402
from notaboost import MeasureError  # noqa: E402

NAMES = [f"{node}_{conversion}" for conversion in ("first", "second") for node in ("outp", "outn", "vinp", "vinn")]


def gains(values):
    """Each side's output step over its input step between the two conversions."""
    result = {}
    for side in "pn":
        step = values[f"vin{side}_first"] - values[f"vin{side}_second"]
        if abs(step) < 0.1:
            raise MeasureError(f"the {side} input moved {step:.3g} V between the conversions, not a full-scale step")
        result[side] = (values[f"out{side}_first"] - values[f"out{side}_second"]) / step
    return result


def main():
    views = {view: gains(run("sampler", "sampler_ratio.spice", view, NAMES)) for view in ("schematic", "extracted")}
    for side in "pn":
        schematic, extracted = views["schematic"][side], views["extracted"][side]
        print(f"schematic_gain_{side} = {schematic:.7f}")
        print(f"extracted_gain_{side} = {extracted:.7f}")
        print(f"deviation_{side}_pct = {abs(extracted / schematic - 1) * 100:.5f}")


if __name__ == "__main__":
    main()
