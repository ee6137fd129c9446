"""Runs each block's shortest bench at the crossings of crossings.toml and writes doc/crossings.rst."""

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
ROW = re.compile(r"^row (\w+), (.+?): (.+?) \((.+?)\) at (\w+)")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)")


def run_bench(bench):
    # the corners of one bench share its run folder, so they run one after another
    rows = []
    for corner in CORNERS:
        result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"], cwd=ROOT,
                                capture_output=True, text=True)
        lines = result.stdout.splitlines()
        found = [match.groups() for match in map(ROW.match, lines) if match]
        unmeasured = [match.groups() for match in map(UNMEASURED.match, lines) if match]
        if not found and not unmeasured:
            tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
            rows.append((bench, corner, "no figure", "", f"the bench did not run: {tail[0]}"))
        for name, status, value, limit, _ in found:
            rows.append((name, corner, value, limit, status))
        for name, reason in unmeasured:
            rows.append((name, corner, "no figure", "", f"not measured: {reason}"))
    return rows


def main():
    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = [row for rows in pool.map(run_bench, BENCHES) for row in rows]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    lines = ["Crossings", "=========", "",
             f"Written by crossings/run.py from ``make crossings`` on commit {commit}. Each block's",
             "shortest bench was run once at each crossing with ``signoff sim`` and no mismatch. The dcgain,",
             "noise, settle and startup benches simulate the extracted core with the schematics of the bias",
             "and the sampler; headroom and the loop benches, which reach inside the core, simulate its",
             "blocks' schematics.", "",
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
