"""Runs a drawn block's fixture twice at the corner: on the netlist that signoff hands over (the
extraction) and on the block's schematic, so that a bench can judge the drawing alone."""

import os
import subprocess
from pathlib import Path

from notaboost import MeasureError
from notaboost.wrdata import read_printed

ROOT = Path(__file__).resolve().parents[1]


def deck(fixture, netlist, parameters):
    lines = [f"notaboost {fixture} on {Path(netlist).name}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {netlist}", *(f".param {name}={value}" for name, value in parameters.items())]
    for line in (ROOT / "benches" / fixture).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {ROOT / 'benches' / words[1]}"
        lines.append(line)
    return "\n".join(lines + [".end"]) + "\n"


def run(cell, fixture, view, names, **parameters):
    """Values printed by the fixture on one view of the cell, 'extracted' or 'schematic'."""
    netlists = {"extracted": os.environ["SIGNOFF_NETLIST"], "schematic": str(ROOT / "cells" / f"{cell}.spice")}
    suffix = "".join(f"_{name}{value}" for name, value in parameters.items())
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{view}{suffix}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(fixture, netlists[view], parameters))
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or "error" in text.lower():
        raise MeasureError(f"{fixture} on the {view} view: ngspice failed (exit {status}), see {folder / 'run.log'}")
    return read_printed(folder / "values.txt", names)

