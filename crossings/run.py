"""Runs each block's shortest bench of both modes at the crossings of crossings.toml, and thd with
mismatch at the fast corners, then writes doc/crossings.rst."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
CORNERS = ["ss_bcs_hot", "ff_wcs_cold", "sf_hot", "sf_cold", "fs_hot", "fs_cold"]
BENCHES = ["headroom", "dcgain", "loop_amp", "loop_samp", "loop_boostn", "loop_boostp", "loop_cm",
           "noise", "settle", "startup"]
MODES = ("", "_fast")
# thd, the longest bench, only where the split of the adc switch's charge moves most: the skewed
# processes, and mismatch at the fast corners, where the nominal margin is smallest
THD_CORNERS = ["sf_hot", "sf_cold", "fs_hot", "fs_cold"]
THD_MISMATCH = {"corners": ["ff_cold", "ff_hot"], "samples": 5}
ROW = re.compile(r"^row (\w+), (.+?): (.+?) \((.+?)\) at (\w+(?: sample \d+)?)")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)")
# each signoff sim runs two simulations at a time, and as many of them run together as the cores
# allow, so that the long runs of one corner do not leave the others idle
JOBS = 2
CALLS = max(1, (os.cpu_count() or 1) // JOBS)


def run(benches, corner, config=CONFIG, samples=0, wanted=None):
    """Rows of one signoff sim of some benches at one corner, each row with signoff's own status."""
    out = ROOT / "build" / "crossings" / f"{corner}-{samples}-{'-'.join(benches[:2])}"
    result = subprocess.run(["signoff", "sim", config, *benches, "--corner", corner, "--samples", str(samples),
                             "-j", str(JOBS), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    found = [match.groups() for match in map(ROW.match, lines) if match]
    unmeasured = [match.groups() for match in map(UNMEASURED.match, lines) if match]
    rows = []
    if not found and not unmeasured:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        rows.append((" ".join(benches), corner, "no figure", "", f"the benches did not run: {tail[0]}"))
    for name, status, value, limit, where in found:
        if wanted is None or name in wanted:
            rows.append((name, where, value, limit, status))
    for name, reason in unmeasured:
        if wanted is None or name in wanted:
            rows.append((name, corner, "no figure", "", f"not measured: {reason}"))
    return rows


def main():
    benches = [bench + mode for mode in MODES for bench in BENCHES]
    # the longest calls first: thd under mismatch, then the corners, then thd at the skewed ones
    calls = [([thd], corner, "signoff/notaboost.toml", THD_MISMATCH["samples"], {thd, f"{thd}_mismatch"})
             for thd in ("thd", "thd_fast") for corner in THD_MISMATCH["corners"]]
    calls += [(benches, corner) for corner in CORNERS]
    calls += [([thd], corner, CONFIG, 0, {thd}) for thd in ("thd", "thd_fast") for corner in THD_CORNERS]
    with ThreadPoolExecutor(max_workers=CALLS) as pool:
        rows = [row for rows in pool.map(lambda call: run(*call), calls) for row in rows]
    rows.sort(key=lambda row: (row[0], row[1]))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    lines = ["Crossings", "=========", "",
             f"Written by crossings/run.py from ``make crossings`` on commit {commit}. Each block's",
             "shortest bench of both modes was run once at each crossing with ``signoff sim`` and no mismatch.",
             "The dcgain, noise, settle, startup and thd benches simulate the extractions of the drawn core,",
             "bias generator and sampler, with their parallel fingers as one device each; headroom and the",
             "loop benches, which reach inside the core, simulate its blocks' schematics with the drawn",
             "capacitance and the other two extractions. thd and thd_fast ran at the four",
             "skewed crossings, and with five mismatch samples at ff_cold and ff_hot of the specification's",
             "corners, where their margin is smallest. Each status is signoff's own.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Figure", "     - Limit", "     - Status"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    missed = [row for row in rows if not row[4].startswith(("met", "measured"))]
    for row in missed:
        print("missed:", *row)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
