#!/usr/bin/env python3
"""Writes doc/datasheet_figures.rst and the datasheet's curves from a signoff run of signoff/notaboost.toml."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import dcgain_post  # noqa: E402
import settle_post  # noqa: E402
from notaboost import (MeasureError, edges, loop_gain_tian, phase_margin, read_wrdata,  # noqa: E402
                       sample_at, settling_error_pct, settling_time, transfer_gain, worst)

DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "notaboost.toml"
INCLUDE = DOC / "datasheet_figures.rst"
SCRIPT = "doc/datasheet.py"

TYPICAL = "tt"
MODEL = "model"
# the row whose corners are those of the 4 MS/s mode
# the 4 MS/s mode's rows and the mode change, which get a table of their own
MODE_BENCHES = ("mode_change",)
GAIN = 4
SAMPLE_RATE = 2e6
SPECTRUM_POINTS = 4096
SPECTRUM_CORNER = "tt"
# the 2 MS/s settling instant, from the settle bench's table of modes
SETTLED_AT = settle_post.MODES["slow"][1]

SETTLE_VIEW_NS = (-20, 300)
# the final value is read where settle_post.py reads it, just before sadc opens
FINAL_BEFORE_P2E = 2e-9
LOOPS = (("loop_amp", "p2", "amplification (p2)"), ("loop_samp", "p1", "sampling reset (p1)"))
# both sides of the main loop's probe, as the loop benches write them
PROBE_VOLTAGES = ("v(ybp)", "v(ybn)")
PROBE_CURRENTS = ("i(vprp)", "i(vprn)")
GAIN_LEVELS = (-1.0, 1.0)
# the drawn blocks' own runs, read from beside the stage's run folder
BLOCKS = {"sampler": "The drawn sampler", "bias": "The drawn bias generator"}
NOISE_TERMS = (
    ("cs_uv", "kT/C of Cs"),
    ("cf_uv", "kT/C of Cf, divided by the gain"),
    ("p2_uv", "amplification-phase .noise, divided by the gain"),
    ("p1_uv", "sampling-phase .noise, scaled by Cin/Cs"),
)

FIGURE = {"figsize": (6, 3.5), "dpi": 100}
TALL_FIGURE = {"figsize": (6, 4.6), "dpi": 100}
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange",
           "ss_cold": "tab:purple"}

# figures of the model bench, as it prints them, and their columns in the model table; the
# transistors' settling comes from the settle bench of the same corner and run
TRANSISTOR_FIGURES = ("transistor_settle_ns", "agree_pct")
MODEL_FIGURES = (
    ("settle_ns", "model settling (ns)", "{:.1f}"),
    ("transistor_settle_ns", "transistors' settling (ns)", "{:.1f}"),
    ("agree_pct", "agreement (%)", "{:.2f}"),
    ("dr_db", "dynamic range (dB)", "{:.2f}"),
    ("tau_ns", "single-pole tau (ns)", "{:.2f}"),
    ("beta", "beta", "{:.4f}"),
    ("gm_ms", "gm (mS)", "{:.3f}"),
    ("i_max_ua", "Imax (uA)", "{:.1f}"),
    ("f2_mhz", "second pole (MHz)", "{:.0f}"),
    ("r_series_ohm", "Sxy + Sbb/2 (ohm)", "{:.0f}"),
    ("r_adc_ohm", "Sadc (ohm)", "{:.0f}"),
    ("boostn_zero_mhz", "boostn doublet (MHz)", "{:.1f}"),
    ("boostp_zero_mhz", "boostp doublet (MHz)", "{:.1f}"),
)

PNG = {
    "settle": DOC / "settling.png",
    "loops": DOC / "loop_gain.png",
    "dcgain": DOC / "dc_gain.png",
    "spectrum": DOC / "model_spectrum.png",
}


class RunError(Exception):
    """A run folder from which the datasheet cannot be written."""


def need(path):
    if not path.exists():
        raise RunError(f"{path} is missing")
    return path


# configuration

def load_config():
    """Corners and spec rows of the configuration, the project's own rows marked."""
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = [dict(row, own=False) for row in limits["spec"]]
    rows += [dict(row, own=True) for row in config.get("spec", [])]
    for row in rows:
        row["bench"] = row["figure"].split(".", 1)[0]
    return limits["corner"], rows


# run folder

def read_values(run):
    """Values of every row in spec/values.csv as (where, value, netlist) tuples."""
    path = need(run / "spec" / "values.csv")
    values = {}
    with path.open(newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise RunError(f"{path}:{number}: {len(fields)} fields, 5 expected")
            row, where, text, _, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: value {text!r} is not finite")
            values.setdefault(row, []).append((where, value, netlist))
    return values


def printed_figures(path, names):
    """Figures printed into a log as 'name = value'."""
    need(path)
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunError(f"{path}:{number}: unreadable line '{line}'") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: not a number in '{line}'")
            found[match.group(1)] = value
    if missing := [name for name in names if name not in found]:
        raise RunError(f"{path} has no line for {', '.join(missing)}")
    return found


def post_figures(folder, names):
    """Figures that a post script printed into post.log."""
    return printed_figures(folder / "post.log", names)


def cell_views(folder):
    """Cells that signoff gave a bench run as extracted layout and as schematic."""
    path = need(folder / "cells.spice")
    text = path.read_text(errors="replace")
    extracted = set(re.findall(r"^\* (\w+), extracted by ", text, re.MULTILINE))
    defined = set(re.findall(r"^\.subckt (\w+)", text, re.MULTILINE | re.IGNORECASE))
    if not defined:
        raise RunError(f"{path} defines no subcircuit")
    return extracted, defined - extracted


def phrase(names):
    names = sorted(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def bench_source(run, bench, netlists):
    """Model, schematic or extracted, as the bench's runs in this run folder saw the circuit."""
    if bench == MODEL:
        return "model"
    if len(netlists) != 1:
        raise RunError(f"values of bench {bench} come from several netlists: {sorted(netlists)}")
    netlist = netlists.pop()
    folders = sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise RunError(f"{run / 'spec' / bench} has no run folders")
    views = {tuple(map(frozenset, cell_views(folder))) for folder in folders}
    if len(views) != 1:
        raise RunError(f"the run folders of bench {bench} hold different views of the cells")
    extracted, schematic = views.pop()
    # signoff calls the extractions that the configuration names (its extracted keys) configured
    if netlist in ("extracted", "configured") and not schematic:
        return "extracted layouts"
    if netlist not in ("schematic", "extracted", "configured"):
        raise RunError(f"bench {bench}: unknown netlist {netlist!r} in values.csv")
    if not extracted:
        return "schematic"
    return f"extracted {phrase(extracted)} with schematic {phrase(schematic)}"


def run_name(run, given):
    """The run as the documents name it: given, or the commit whose files the run used."""
    if given:
        return given
    git = ["git", "-C", str(run)]
    try:
        commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        top = Path(subprocess.run(git + ["rev-parse", "--show-toplevel"], capture_output=True, text=True,
                                  check=True).stdout.strip())
    except (OSError, subprocess.CalledProcessError):
        raise RunError(f"{run} is not inside a git checkout, so name the run with --run") from None

    report = json.loads(need(run / "report.json").read_text())
    tracked = set(subprocess.run(git + ["ls-files", "--full-name", ":/"], capture_output=True, text=True,
                                 check=True).stdout.split())
    inputs = {os.path.normpath(name): digest for name, digest in report.get("inputs", {}).items()}
    inputs = {name: digest for name, digest in inputs.items() if name in tracked}
    if not inputs:
        raise RunError(f"{run / 'report.json'} lists no tracked inputs, so name the run with --run")
    changed = []
    for name, digest in inputs.items():
        blob = subprocess.run(["git", "-C", str(top), "show", f"HEAD:{name}"], capture_output=True,
                              check=True).stdout
        if hashlib.sha256(blob).hexdigest() != digest:
            changed.append(name)
    if changed:
        return f"a signoff run of a working tree that differs from commit {commit}"
    return f"the signoff run of commit {commit}"


# characteristics

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not parts:
        return "no limit"
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def expected_places(row, corners):
    if "samples" in row:
        return None
    return row.get("corners", [corner["name"] for corner in corners])


def worst_of(row, entries):
    """The entry with the least margin against the row's limits."""
    values = [value for _, value, _ in entries]
    if "min" in row and "max" in row:
        margins = [min(value - row["min"], row["max"] - value) for value in values]
        return entries[int(np.argmin(margins))]
    if "min" in row or "max" in row:
        kind = "min" if "min" in row else "max"
        return entries[values.index(worst(values, kind))]
    if len(entries) != 1:
        raise RunError(f"row {row['name']} has no limit and {len(entries)} values")
    return entries[0]


def status(row, value):
    if "min" not in row and "max" not in row:
        return "measured"
    met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
    return ("met" if met else "missed") + (", stretch" if row.get("stretch") else "")


def number(value):
    return np.format_float_positional(value, precision=5, fractional=False, trim="-")


def characteristics(run, rows, corners, values):
    table, sources = [], {}
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            raise RunError(f"{run / 'spec' / 'values.csv'} has no value of row {row['name']}")
        places = expected_places(row, corners)
        if places is not None:
            found = [where for where, _, _ in entries]
            if sorted(found) != sorted(places):
                raise RunError(f"row {row['name']} has values at {found}, expected {places}")
        elif len(entries) != row["samples"] and row.get("statistic") is None:
            raise RunError(f"row {row['name']} has {len(entries)} values, expected {row['samples']} samples")

        bench = row["bench"]
        if bench not in sources:
            sources[bench] = bench_source(run, bench, {netlist for _, _, netlist in entries})
        typical = [value for where, value, _ in entries if where == TYPICAL]
        where, value, _ = worst_of(row, entries)
        about = row["about"][0].upper() + row["about"][1:]
        unit = row.get("unit")
        table.append({
            "characteristic": f"{about} ({unit})" if unit else about,
            "limit": limit_text(row),
            "typical": number(typical[0]) if typical else "",
            "worst": number(value),
            "where": where,
            "source": sources[bench],
            "bench": bench,
            "status": status(row, value),
            "own": row["own"],
        })
    return table, sources


def by_corner(rows, names, values):
    """Each row judged at exactly these corners, with its value at each."""
    table = []
    for row in rows:
        found = {where: value for where, value, _ in values[row["name"]]}
        if sorted(found) != sorted(names):
            continue
        unit = row.get("unit")
        about = row["about"][0].upper() + row["about"][1:]
        table.append([f"{about} ({unit})" if unit else about, limit_text(row)]
                     + [number(found[name]) for name in names])
    return table


def offset(run, rows, values):
    row = row_named(rows, "offset")
    where, sigma, _ = values["offset"][0]
    typical = post_figures(run / "spec" / "settle" / TYPICAL, ["offset_mv"])["offset_mv"]
    samples = [post_figures(run / "spec" / "settle" / f"{TYPICAL}_sample_{index}", ["offset_mv"])["offset_mv"]
               for index in range(1, row["samples"] + 1)]
    return {"typical": typical, "sigma": sigma, "where": where, "samples": samples}


def row_named(rows, name):
    return next(row for row in rows if row["name"] == name)


def fast_row(row):
    return row["bench"].endswith("_fast") or row["bench"] in MODE_BENCHES


def noise(run, rows, values):
    names = [name for name, _ in NOISE_TERMS] + ["vin_uv", "cin_pf", "cunit_pf"]
    where, _, _ = worst_of(row_named(rows, "noise"), values["noise"])
    return {corner: post_figures(run / "spec" / "noise" / corner, names) for corner in dict.fromkeys([TYPICAL, where])}


# curves

def settle_curve(run, corner, vdd):
    folder = run / "spec" / "settle" / corner
    wave = read_wrdata(need(folder / "settle.dat"), ["v(adcp)", "v(adcn)", "v(p2)", "v(p2e)"])
    t = wave["time"]
    adc = wave["v(adcp)"] - wave["v(adcn)"]
    rises = edges(t, wave["v(p2)"], vdd / 2, rising=True)
    falls = edges(t, wave["v(p2e)"], vdd / 2, rising=False)
    if len(rises) != settle_post.PERIODS or len(falls) != settle_post.PERIODS:
        raise RunError(f"{folder / 'settle.dat'}: {len(rises)} amplification phases, "
                       f"{settle_post.PERIODS} expected")
    start = rises[settle_post.LONG_PHASE]
    final = sample_at(t, adc, falls[settle_post.LONG_PHASE] - FINAL_BEFORE_P2E)
    window = (t >= start) & (t <= falls[settle_post.LONG_PHASE] - FINAL_BEFORE_P2E)
    first = t[window][0]
    settle = settling_time(t[window], adc[window], first, final, settle_post.BAND_PCT, final) + first - start
    error = settling_error_pct(t, adc, start + SETTLED_AT, final, final)

    shown = (t >= start + SETTLE_VIEW_NS[0] * 1e-9) & (t <= start + SETTLE_VIEW_NS[1] * 1e-9)
    return {"time_ns": (t[shown] - start) * 1e9, "adc": adc[shown],
            "error_pct": 100 * np.abs(adc[shown] - final) / abs(final),
            "final": final, "settle_ns": settle * 1e9, "error_at": error}


def loop_curves(run):
    curves = {}
    for bench, phase, label in LOOPS:
        folder = run / "spec" / bench / TYPICAL
        voltage = read_wrdata(need(folder / f"vinj_dm_{phase}.dat"), PROBE_VOLTAGES)
        current = read_wrdata(need(folder / f"iinj_dm_{phase}.dat"), PROBE_CURRENTS)
        frequency = voltage["frequency"]
        if not np.array_equal(frequency, current["frequency"]):
            raise RunError(f"{folder}: the two probe runs of {phase} have different frequencies")
        gain = loop_gain_tian((voltage[PROBE_VOLTAGES[0]] - voltage[PROBE_VOLTAGES[1]]) / 2,
                              (current[PROBE_CURRENTS[0]] - current[PROBE_CURRENTS[1]]) / 2)
        margin, crossover = phase_margin(frequency, gain)
        curves[bench] = {"label": label, "frequency": frequency, "gain": gain, "margin": margin,
                         "crossover": crossover}
    return curves


def gain_curves(run, corners):
    curves = {}
    for name in corners:
        path = need(run / "spec" / "dcgain" / name / "dcgain.dat")
        wave = read_wrdata(path, ["vout", "vin"])
        output, input = wave["vout"], wave["vin"]
        levels = np.clip(output[(output >= GAIN_LEVELS[0] - 1e-6) & (output <= GAIN_LEVELS[1] + 1e-6)], *GAIN_LEVELS)
        gains = np.array([transfer_gain(output, input, level, dcgain_post.SPAN) for level in levels])
        if np.any(gains <= 0):
            raise RunError(f"{path}: the open-loop gain is negative at some output level")
        curves[name] = (levels, 20 * np.log10(gains))
    return curves


def spectrum(run, corners):
    for corner in corners:
        if not (run / "spec" / MODEL / corner).is_dir():
            raise RunError(f"{run / 'spec' / MODEL / corner} is missing, so the run has no model at {corner} "
                           f"(--no-model leaves the model out)")
    path = run / "spec" / MODEL / SPECTRUM_CORNER / "model_spectrum.dat"
    if not path.is_file():
        raise RunError(f"{path} is missing (--no-model leaves the model out)")
    table = read_wrdata(path, ["power_dbfs"])
    if "bin" not in table:
        raise RunError(f"{path}: the first column must be 'bin'")
    bins = table["bin"]
    if not np.array_equal(bins, np.arange(SPECTRUM_POINTS // 2 + 1)):
        raise RunError(f"{path}: bins must run from 0 to {SPECTRUM_POINTS // 2} in steps of 1")
    return bins * SAMPLE_RATE / SPECTRUM_POINTS, table["power_dbfs"]


def model_figures(run, corners):
    """The model bench's printed figures at each corner, from its command.log, with the settle
    bench's settling time of the same corner and the agreement between the two."""
    names = [name for name, _, _ in MODEL_FIGURES if name not in TRANSISTOR_FIGURES]
    figures = {}
    for corner in corners:
        found = printed_figures(run / "spec" / MODEL / corner / "command.log", names)
        transistors = post_figures(run / "spec" / "settle" / corner, ["settle_ns"])["settle_ns"]
        found["transistor_settle_ns"] = transistors
        found["agree_pct"] = abs(found["settle_ns"] - transistors) / transistors * 100
        figures[corner] = found
    return figures


def views(run, views_run, corners):
    """Noise and dynamic range of both modes at each corner, from the run on the extracted core
    and from a run of the same benches on the schematics."""
    table = {}
    for view, folder in (("extracted", run), ("schematic", views_run)):
        for corner in corners:
            for mode in ("", "_fast"):
                noise = post_figures(folder / "spec" / f"noise{mode}" / corner, ["vin_uv"])["vin_uv"]
                model = printed_figures(folder / "spec" / f"{MODEL}{mode}" / corner / "command.log", ["dr_db"])
                table[view, corner, mode] = (noise, model["dr_db"])
    return table


def block_rows(folder):
    """Rows of a drawn block's own run, as its spec/table.md gives them."""
    path = need(folder / "spec" / "table.md")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if number == 1:
            if cells[:4] != ["Row", "Limit", "Worst", "Unit"]:
                raise RunError(f"{path}: unexpected header {cells}")
        elif number > 2:
            if len(cells) != 8:
                raise RunError(f"{path}:{number}: {len(cells)} cells, 8 expected")
            rows.append(cells)
    if not rows:
        raise RunError(f"{path} holds no row")
    return rows


def side_match():
    """Sigma of one side's Cs/Cf and of the difference of both sides' ratios from the kit's
    cap_cmim mismatch, a relative sigma of k / sqrt(area in um2) for each unit."""
    path = need(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib")
    text = path.read_text()
    found = re.search(r"\.subckt cap_cmim .*?cap_carea_mm='agauss\(1, ([0-9.eE+-]+), .*?"
                      r"scale='\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*1e12\)\)'", text, re.DOTALL)
    if not found:
        raise RunError(f"{path}: the mismatch law of cap_cmim is not the one this script reads")
    k = float(found.group(1))
    units = {}
    for line in need(ROOT / "cells" / "sampler.spice").read_text().splitlines():
        unit = re.match(r"x(cs|cf)p\d+ \S+ \S+ cap_cmim w=(\S+) l=(\S+)", line)
        if unit:
            units.setdefault(unit.group(1), []).append(float(unit.group(2)) * float(unit.group(3)) * 1e12)
    if set(units) != {"cs", "cf"} or len({area for areas in units.values() for area in areas}) != 1:
        raise RunError("cells/sampler.spice: Cs and Cf of the p side are not units of one size")
    area = units["cs"][0]
    unit_sigma = k / math.sqrt(area) * 100
    ratio_sigma = unit_sigma * math.sqrt(1 / len(units["cs"]) + 1 / len(units["cf"]))
    return {"k_pct": k * 100, "area_um2": area, "cs": len(units["cs"]), "cf": len(units["cf"]),
            "unit_pct": unit_sigma, "ratio_pct": ratio_sigma, "difference_pct": ratio_sigma * math.sqrt(2)}


def save(figure, path, name):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": SCRIPT, "Description": f"generated by {SCRIPT} from {name}"})
    plt.close(figure)


def draw_settle(curves, name):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, **TALL_FIGURE)
    for corner, curve in curves.items():
        colour = COLOURS.get(corner)
        upper.plot(curve["time_ns"], curve["adc"], color=colour, label=corner)
        lower.semilogy(curve["time_ns"], curve["error_pct"], color=colour,
                       label=f"{corner}, {curve['settle_ns']:.0f} ns to the band")
        lower.plot(curve["settle_ns"], settle_post.BAND_PCT, "o", color=colour, markersize=4)
    upper.set_ylabel("adcp - adcn (V)")
    upper.legend(loc="lower right")
    upper.grid(True, alpha=0.3)

    band, mark = settle_post.BAND_PCT, SETTLED_AT * 1e9
    lower.axhline(band, color="black", linestyle="--", linewidth=1)
    lower.axvline(mark, color="black", linestyle=":", linewidth=1)
    lower.text(SETTLE_VIEW_NS[0] + 5, band * 1.5, f"{band:g} % band", fontsize=8)
    lower.text(mark + 4, 100, f"{mark:.0f} ns", fontsize=8)
    lower.set_ylim(1e-5, 1e3)
    lower.set_xlim(*SETTLE_VIEW_NS)
    lower.set_xlabel("time from the rise of p2 (ns)")
    lower.set_ylabel("|error| (% of final)")
    lower.legend(loc="lower left", fontsize=8)
    lower.grid(True, which="major", alpha=0.3)
    save(figure, PNG["settle"], name)


def draw_loops(curves, name):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, **TALL_FIGURE)
    for colour, curve in zip(("tab:blue", "tab:red"), curves.values()):
        label = f"{curve['label']}: fc {curve['crossover'] / 1e6:.1f} MHz, PM {curve['margin']:.1f} deg"
        phase = np.degrees(np.unwrap(np.angle(curve["gain"])))
        upper.semilogx(curve["frequency"], 20 * np.log10(np.abs(curve["gain"])), color=colour, label=label)
        lower.semilogx(curve["frequency"], phase, color=colour)
        upper.plot(curve["crossover"], 0, "o", color=colour, markersize=4)
        lower.plot(curve["crossover"], curve["margin"] - 180, "o", color=colour, markersize=4)
    upper.axhline(0, color="black", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    upper.legend(loc="lower left", fontsize=8)
    upper.grid(True, which="major", alpha=0.3)
    lower.axhline(-180, color="black", linewidth=0.8)
    lower.set_ylabel("phase of T (deg)")
    lower.set_yticks(range(-270, 1, 45))
    lower.set_xlabel("frequency (Hz)")
    lower.grid(True, which="major", alpha=0.3)
    save(figure, PNG["loops"], name)


def draw_gain(curves, limit, name):
    figure, axes = plt.subplots(**FIGURE)
    for corner, (levels, gains) in curves.items():
        axes.plot(levels, gains, color=COLOURS.get(corner), label=corner)
    axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    axes.text(-0.08, limit + 1.5, f"limit {limit:g} dB", fontsize=8)
    axes.set_xlim(*GAIN_LEVELS)
    axes.set_ylim(limit - 6, max(gains.max() for _, gains in curves.values()) + 6)
    axes.set_xlabel("differential output outp - outn (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.legend(loc="center", bbox_to_anchor=(0.5, 0.4), ncol=len(curves), fontsize=8)
    axes.grid(True, alpha=0.3)
    save(figure, PNG["dcgain"], name)


def draw_spectrum(frequency, power, dynamic_range, name):
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(frequency / 1e3, power, color="tab:blue", linewidth=0.6)
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_xlabel(f"frequency (kHz) at {SAMPLE_RATE / 1e6:g} MS/s")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"model, {SPECTRUM_POINTS}-point spectrum at {SPECTRUM_CORNER}, dynamic range {dynamic_range:.1f} dB",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    save(figure, PNG["spectrum"], name)


# generated include

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def corner_table(corners):
    rows = []
    for corner in corners:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        passives = res if res == cap else f"resistors {res}, capacitors {cap}"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']:g} C", passives])
    return list_table(["Corner", "Process", "VDD", "Temperature", "Resistors and capacitors"], rows)


def include_text(name, folder, corners, table, corner_rows, sources, offset_data, noise_data, settle_corners,
                 with_model, model=None, fast_rows=(), view_data=None, views_name=None, blocks=None):
    mark = f"{SETTLED_AT * 1e9:.0f} ns"
    if len(settle_corners) == 1:
        corners_text = f"{TYPICAL}, which is also the corner with the largest error at {mark}"
    else:
        corners_text = f"{TYPICAL} and {settle_corners[1]}, the corner with the largest error at {mark}"
    lines = [f".. generated by {SCRIPT} from {name} (run folder {folder}); do not edit", "",
             f".. |run| replace:: {name}",
             f".. |settle source| replace:: {sources['settle']}",
             f".. |loop source| replace:: {sources['loop_amp']}",
             f".. |dcgain source| replace:: {sources['dcgain']}",
             f".. |settle corners| replace:: {corners_text}", ""]

    lines += [".. part: characteristics", ""]
    lines += [f"The figures are those of {name}. Each row holds the limit of the specification, the value "
              f"at {TYPICAL} and the worst value over the corners or the mismatch samples, with where it "
              f"occurred.", ""]
    lines += corner_table(corners)
    header = ["Characteristic", "Limit", f"Typical ({TYPICAL})", "Worst", "Where", "Source", "Bench", "Status"]
    lines += list_table(header, [[row[key] for key in ("characteristic", "limit", "typical", "worst", "where",
                                                       "source", "bench", "status")] for row in table],
                        widths=[30, 12, 8, 8, 10, 16, 8, 8])
    own = sum(row["own"] for row in table)
    if own:
        lines += ["The last row is the project's own, not the specification's." if own == 1 else
                  f"The last {own} rows are the project's own, not the specification's.", ""]
    lines += ["The rows that are judged at every corner, with their value at each:", ""]
    lines += list_table(["Characteristic", "Limit", *(corner["name"] for corner in corners)], corner_rows,
                        widths=[40, 12] + [9] * len(corners))
    if fast_rows:
        lines += ["The rows of the 4 MS/s mode and the mode change, which are the project's own and judged "
                  "at every corner, with their value at each:", ""]
        lines += list_table(["Characteristic", "Limit", *(corner["name"] for corner in corners)], fast_rows,
                            widths=[40, 12] + [9] * len(corners))
    missed = [row["characteristic"] for row in table if row["status"].startswith("missed")]
    if missed:
        lines += ["These rows miss their limit in this run: " + "; ".join(missed) + ".", ""]
    if not with_model:
        lines += [f"The rows of the model are left out, because this include was generated with "
                  f"``{SCRIPT} --no-model``.", ""]

    lines += [".. part: offset", ""]
    samples = offset_data["samples"]
    lines += [f"With zero input at {TYPICAL}, the differential output held on the ADC capacitor is "
              f"{offset_data['typical']:.2f} mV. Over the {len(samples)} mismatch samples at {TYPICAL} it lies "
              f"between {min(samples):.2f} and {max(samples):.2f} mV, with a mean of {np.mean(samples):.2f} mV "
              f"and a standard deviation of {offset_data['sigma']:.2f} mV ({offset_data['sigma'] / GAIN:.2f} mV "
              f"referred to the input). It comes from the settle testbench on the {sources['settle']} ({name}).", ""]

    lines += [".. part: noise", ""]
    columns = list(noise_data)
    rows = [[text] + [f"{noise_data[corner][key]:.2f}" for corner in columns] for key, text in NOISE_TERMS]
    rows.append(["total, root sum of squares"] + [f"{noise_data[corner]['vin_uv']:.2f}" for corner in columns])
    rows.append(["Cf, measured as a 1 pF cap_cmim (pF)"] + [f"{noise_data[corner]['cunit_pf']:.3f}"
                                                       for corner in columns])
    rows.append(["ota input capacitance Cin (pF)"] + [f"{noise_data[corner]['cin_pf']:.3f}" for corner in columns])
    titles = [f"{corner} (uV)" if corner == TYPICAL else f"{corner}, worst (uV)" for corner in columns]
    lines += [f"Input-referred differential rms terms from {name}, on the {sources['noise']}. "
              "The capacitances are those measured in the same runs.", ""]
    lines += list_table(["Term"] + titles, rows, widths=[60] + [20] * len(columns))

    lines += [".. part: views", ""]
    if view_data:
        view_data, noise_limit, dr_limit = view_data
        names = [corner["name"] for corner in corners]
        rows = []
        for corner in names:
            cells = [corner]
            for index, form in ((0, "{:.2f}"), (1, "{:.2f}")):
                for mode in ("", "_fast"):
                    cells += [form.format(view_data[view, corner, mode][index]) for view in ("extracted", "schematic")]
            rows.append(cells)
        header = ["Corner", "Noise, 2 MS/s, extracted (uV)", "schematic", "Noise, 4 MS/s, extracted (uV)",
                  "schematic", "DR, 2 MS/s, extracted (dB)", "schematic", "DR, 4 MS/s, extracted (dB)", "schematic"]
        lines += [f"Noise and dynamic range of both modes on both views: the extracted core, bias generator "
                  f"and sampler from {name}, and the schematics of every block from {views_name}.", ""]
        lines += list_table(header, rows, widths=[10] + [11] * 8)
        for index, label, limit, kind, unit in ((0, "noise", noise_limit, "max", "uV"),
                                                 (1, "dynamic range", dr_limit, "min", "dB")):
            for mode, mode_name in (("", "2 MS/s"), ("_fast", "4 MS/s")):
                entries = [(view_data[view, corner, mode][index], view, corner)
                           for view in ("extracted", "schematic") for corner in names]
                value, view, corner = (max if kind == "max" else min)(entries)
                margin = limit - value if kind == "max" else value - limit
                lines += [f"- The worst {label} of the {mode_name} mode is {value:.2f} {unit}, on the {view} view "
                          f"at {corner}, {margin:.2f} {unit} inside the limit of {limit:g} {unit}."]
        lines += [""]
    else:
        lines += ["The table of both views is left out, because this include was generated without a run of "
                  "``make views``.", ""]

    lines += [".. part: model", ""]
    if with_model:
        columns = list(model)
        rows = [[text] + [form.format(model[corner][key]) for corner in columns] for key, text, form in MODEL_FIGURES]
        lines += [f"The model's figures and the parameters that its block runs gave, at each corner, from {name}. "
                  "The transistors' settling is that of the settle testbench at the same corner in the same run, "
                  f"and the agreement is judged at {TYPICAL} only, where the model bench runs the settle "
                  "testbench itself.", ""]
        lines += list_table(["Figure"] + columns, rows, widths=[40] + [12] * len(columns))
        lines += [".. figure:: model_spectrum.png", "",
                  f"   The model's {SPECTRUM_POINTS}-point output spectrum at {SPECTRUM_CORNER}, the power of each "
                  f"bin relative to full scale. From the model in {name}, drawn by {SCRIPT}.", ""]
    else:
        lines += [f"The model's figures and spectrum are left out, because this include was generated with "
                  f"``{SCRIPT} --no-model``.", ""]

    lines += [".. part: blocks", ""]
    for block, (title, rows) in blocks.items():
        lines += [f"{title}, from the run of signoff/{block}.toml in {name} (extracted layout against "
                  "the block's schematic):", ""]
        lines += list_table(["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"], rows,
                            widths=[40, 10, 8, 5, 10, 8, 8, 11])
    match = side_match()
    lines += [f"The two sides' Cs/Cf differ only at random, which no nominal extraction shows. The kit gives each "
              f"cap_cmim a relative sigma of {match['k_pct']:g} % um divided by the root of its area, "
              f"{match['unit_pct']:.3f} % for a unit of {match['area_um2']:.1f} um2. With {match['cs']} units in Cs "
              f"and {match['cf']} in Cf, one side's Cs/Cf has a sigma of {match['ratio_pct']:.3f} %, and the "
              f"difference of the two sides' ratios {match['difference_pct']:.3f} % (computed by {SCRIPT} from the "
              "kit's model and cells/sampler.spice).", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="datasheet tables and curves from a signoff run")
    parser.add_argument("folder", metavar="RUN_FOLDER", nargs="?", default="build/signoff/notaboost",
                        help="run folder of signoff/notaboost.toml")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's rows and spectrum")
    parser.add_argument("--run", dest="name", help="name of the run in the documents, e.g. 'the clean-clone CI run "
                                                   "of commit bb02bb5'")
    parser.add_argument("--views", metavar="VIEWS_FOLDER", help="run folder of `make views`, the noise and model "
                                                               "benches of both modes on the schematics")
    parser.add_argument("--views-run", dest="views_name", default="a run of ``make views``",
                        help="name of the views run in the documents")
    arguments = parser.parse_args()
    run = Path(arguments.folder)
    if not run.is_dir():
        raise RunError(f"run folder {run} is missing")

    # everything is read and checked before anything is written
    corners, rows = load_config()
    if arguments.no_model:
        rows = [row for row in rows if row["bench"] not in (MODEL, MODEL + "_fast")]
    values = read_values(run)
    with_model = not arguments.no_model
    model = None
    if with_model:
        frequency, power = spectrum(run, [corner["name"] for corner in corners])
        model = model_figures(run, [corner["name"] for corner in corners])
    view_data = None
    if arguments.views:
        if not with_model:
            raise RunError("the table of both views needs the model's rows")
        view_data = (views(run, Path(arguments.views), [corner["name"] for corner in corners]),
                     row_named(rows, "noise")["max"], row_named(rows, "dynamic_range")["min"])
    name = run_name(run, arguments.name)
    blocks = {block: (title, block_rows(run.parent / block)) for block, title in BLOCKS.items()}
    table, sources = characteristics(run, rows, corners, values)
    offset_data = offset(run, rows, values)
    noise_data = noise(run, rows, values)

    vdd = {corner["name"]: corner["vdd"] for corner in corners}
    settle_worst, _, _ = worst_of(row_named(rows, "settling"), values["settling"])
    settle = {corner: settle_curve(run, corner, vdd[corner]) for corner in dict.fromkeys([TYPICAL, settle_worst])}
    loops = loop_curves(run)
    gains = gain_curves(run, [corner["name"] for corner in corners])
    dc_limit = row_named(rows, "dc_gain")["min"]
    if with_model:
        dynamic_range = next(value for where, value, _ in values["dynamic_range"] if where == SPECTRUM_CORNER)

    # outputs
    draw_settle(settle, name)
    draw_loops(loops, name)
    draw_gain(gains, dc_limit, name)
    if with_model:
        draw_spectrum(frequency, power, dynamic_range, name)
    elif PNG["spectrum"].exists():
        PNG["spectrum"].unlink()
        print(f"removed {PNG['spectrum'].relative_to(ROOT)}, which no longer matches the run")
    names = [corner["name"] for corner in corners]
    corner_rows = by_corner([row for row in rows if not fast_row(row)], names, values)
    fast_rows = by_corner([row for row in rows if fast_row(row)], names, values)
    INCLUDE.write_text(include_text(name, arguments.folder, corners, table, corner_rows, sources, offset_data, noise_data,
                                    list(settle), with_model, model, fast_rows, view_data, arguments.views_name,
                                    blocks)
                       + "\n")

    for path in [INCLUDE, *(path for path in PNG.values() if path.exists())]:
        print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")
    for corner, curve in settle.items():
        print(f"settle {corner}: {curve['settle_ns']:.1f} ns to {settle_post.BAND_PCT:g} %, "
              f"{curve['error_at']:.5f} % at {SETTLED_AT * 1e9:.0f} ns")
    for bench, curve in loops.items():
        print(f"{bench} {TYPICAL}: crossover {curve['crossover'] / 1e6:.2f} MHz, margin {curve['margin']:.2f} deg")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        raise SystemExit(f"datasheet.py: {error}") from None
