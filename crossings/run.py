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
# thd, the longest bench, only where the split of the adc switch's charge moves most: the skewed
# processes, and mismatch at the fast corners, where the nominal margin is smallest
THD_CORNERS = ["sf_hot", "sf_cold", "fs_hot", "fs_cold"]
THD_MISMATCH = {"corners": ["ff_cold", "ff_hot"], "samples": 5}
ROW = re.compile(r"^row (\w+), (.+?): (.+?) \((.+?)\) at (\w+(?: sample \d+)?)")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.+)")


def run_bench(bench, corners=CORNERS, config=CONFIG, samples=0, wanted=None):
    # the corners of one bench share its run folder, so they run one after another
    rows = []
    for corner in corners:
        result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples)],
                                cwd=ROOT, capture_output=True, text=True)
        lines = result.stdout.splitlines()
        found = [match.groups() for match in map(ROW.match, lines) if match]
        unmeasured = [match.groups() for match in map(UNMEASURED.match, lines) if match]
        if not found and not unmeasured:
            tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
            rows.append((bench, corner, "no figure", "", f"the bench did not run: {tail[0]}"))
        for name, status, value, limit, where in found:
            if wanted is None or name == wanted:
                rows.append((name, where, value, limit, status))
        for name, reason in unmeasured:
            if wanted is None or name == wanted:
                rows.append((name, corner, "no figure", "", f"not measured: {reason}"))
    return rows


def thd_runs():
    """thd at the skewed crossings, then under mismatch at the fast corners of the specification."""
    rows = run_bench("thd", THD_CORNERS, wanted="thd")
    return rows + run_bench("thd", THD_MISMATCH["corners"], "signoff/notaboost.toml", THD_MISMATCH["samples"],
                            wanted="thd_mismatch")


def main():
    with ThreadPoolExecutor(max_workers=4) as pool:
        thd = pool.submit(thd_runs)
        rows = [row for rows in pool.map(run_bench, BENCHES) for row in rows] + thd.result()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    lines = ["Crossings", "=========", "",
             f"Written by crossings/run.py from ``make crossings`` on commit {commit}. Each block's",
             "shortest bench was run once at each crossing with ``signoff sim`` and no mismatch. The dcgain,",
             "noise, settle and startup benches simulate the extracted core with the schematics of the bias",
             "and the sampler; headroom and the loop benches, which reach inside the core, simulate its",
             "blocks' schematics. thd ran at the four skewed crossings, and with five mismatch samples at",
             "ff_cold and ff_hot of the specification's corners, where its margin is smallest.", "",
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
