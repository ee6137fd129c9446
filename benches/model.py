"""Model bench: the stage's blocks simulated at the corner, the model fed from them, its figures,
and the transistors' own settle run for the agreement, which is judged at the typical corner."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

from notaboost import MeasureError, phase_margin, read_wrdata
from notaboost.wrdata import read_printed
from notaboost.model import Stage, figures, spectrum_dbfs

import dcgain_post
import loop_post
import noise_post
import settle_post

DECKS = {
    "dcgain": "dcgain.sp",
    "core": "model_core.spice",
    "sampler": "model_sampler.spice",
    "boostn": "loop_boostn.sp",
    "boostp": "loop_boostp.sp",
    "noise": "noise.sp",
    "settle": "settle.sp",
}
# the agreement with the transistors' own settle run is judged at the typical corner only, so the
# settle run is made there; the datasheet compares the other corners with the settle bench
AGREEMENT_CORNER = "tt"
# the 4 MS/s mode runs the fast copies of the benches that set its pin
FAST_DECKS = DECKS | {name: deck.replace(".sp", "_fast.sp") for name, deck in DECKS.items() if deck.endswith(".sp")}

# gain against output level, differential volts
LEVELS = (-1.0, -0.5, 0.0, 0.5, 1.0)

# record and phase of the model; the modelled phase ends where sadc opens, on p2e, with a 0.1 ns step
SAMPLES = 4096
CYCLES = 449
FULL_SCALE = 0.25
PHASE = {"slow": 241e-9, "fast": 116e-9}
STEPS = {"slow": 2410, "fast": 1160}
SEED = 1
BAND_PCT = 0.025

# the model is of one side, so the sides' capacitors must match
SIDE_MISMATCH_PCT = 1.0

# frequencies at which the small-signal runs are read
LOW = 100e3
MIDDLE = 1e6
SWITCH = 10e6


def compose(deck, header, netlist, fast):
    """A deck of the project with the corner's header and netlist in place of its cells. The
    model's own fixtures take the mode pin's level from here; the benches set their own."""
    lines = deck.read_text().splitlines()
    if deck.suffix == ".sp":
        title, body = lines[0], lines[1:]
        text = [title, f".include {header}", f".include {netlist}"]
    else:
        title, body = f"notaboost model run {deck.stem}", lines
        text = [title, f".include {header}", f".include {netlist}", f".param fast={int(fast)}"]
    return "\n".join(text + expand(body, deck.parent) + [".end"]) + "\n"


def expand(lines, folder):
    """Lines with the benches' includes written out in place, since an include of theirs can hold
    the level above the cells (stage.spice), whose own includes the netlist replaces."""
    text = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = (folder / words[1].strip('"')).resolve()
            if path.parent == ROOT / "cells":
                # the netlist holds the cells, so only the level above them is taken
                text += [kept for kept in path.read_text().splitlines()
                         if not kept.lower().startswith(".include")]
            else:
                text += expand(path.read_text().splitlines(), path.parent)
        elif words and words[0].lower() == ".end":
            continue
        else:
            text.append(line)
    return text


def simulate(name, top, mode):
    folder = top / name
    folder.mkdir(exist_ok=True)
    decks = FAST_DECKS if mode == "fast" else DECKS
    deck = compose(ROOT / "benches" / decks[name], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   mode == "fast")
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or "error" in text.lower():
        raise SystemExit(f"{name}: ngspice failed (exit {status}), see {folder / 'run.log'}")
    return folder


def at(table, name, frequency):
    """Value of a complex vector at one frequency, which must be a point of the run."""
    scale = list(table.values())[0]
    index = np.flatnonzero(np.isclose(scale, frequency, rtol=1e-6))
    if index.size != 1:
        raise MeasureError(f"no point at {frequency:g} Hz for {name}")
    return complex(table[name][index[0]])


def half(table, positive, negative, frequency, drive=0.5):
    """Admittance into the positive side, from the currents of a half-differential drive.
    A source's current flows out of the circuit, so the admittance is its negative."""
    return -(at(table, positive, frequency) - at(table, negative, frequency)) / 2 / drive


def core_parameters(folder):
    gm_run = read_wrdata(folder / "model_gm.dat")
    frequency = gm_run["frequency"]
    transconductance = (gm_run["i(voutp)"] - gm_run["i(voutn)"]) / 2 / 0.5
    gm = abs(transconductance[0])
    phase = np.degrees(np.unwrap(np.angle(transconductance / transconductance[0])))
    if abs(np.degrees(np.angle(transconductance[0]))) > 5:
        raise MeasureError("the transconductance is not in phase at low frequency")
    below = np.flatnonzero(phase <= -45)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the transconductance never reaches -45 degrees")
    k = below[0]
    share = (-45 - phase[k - 1]) / (phase[k] - phase[k - 1])
    second_pole = math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    omega = 2 * math.pi * MIDDLE
    cin = half(gm_run, "i(vinp)", "i(vinn)", MIDDLE).imag / omega

    output_run = read_wrdata(folder / "model_yout.dat")
    cout = half(output_run, "i(voutp)", "i(voutn)", MIDDLE).imag / omega

    currents = []
    for sign in ("p", "n"):
        values = read_printed(folder / f"model_slew_{sign}.txt", ["i(voutp)", "i(voutn)"])
        currents.append(abs(values["i(voutp)"] - values["i(voutn)"]) / 2)
    return {"gm": gm, "f2": second_pole, "cin": cin, "cout": cout, "i_max": min(currents)}


def sampler_parameters(folder):
    omega = 2 * math.pi * LOW
    sides = [read_wrdata(folder / f"model_in{side}.dat") for side in "pn"]
    cs = [at(side, "i(vvcm)", LOW).imag / omega for side in sides]
    unit = -at(sides[0], "i(vcunit)", LOW).imag / omega

    summing = read_wrdata(folder / "model_sum.dat")
    cf_sides = [at(summing, "i(voutp)", LOW).imag / omega / 0.5, -at(summing, "i(voutn)", LOW).imag / omega / 0.5]
    for name, pair in (("sampling", cs), ("feedback", cf_sides)):
        mismatch = abs(pair[0] - pair[1]) / (sum(pair) / 2) * 100
        print(f"{name}_mismatch_pct = {mismatch:.3f}")
        if not mismatch <= SIDE_MISMATCH_PCT:
            raise SystemExit(f"the {name} capacitors of the two sides differ by {mismatch:.1f} %, "
                             f"and the model is of one side of a symmetric stage")
    cs_mean = sum(cs) / 2
    cf = sum(cf_sides) / 2
    cpar = half(summing, "i(vyp)", "i(vyn)", LOW).imag / omega - cf - cs_mean

    # the real part of the summing-node admittance is that of R in series with cs:
    # g = (w cs)^2 R / (1 + (w cs R)^2), solved for the smaller R
    conductance = half(summing, "i(vyp)", "i(vyn)", SWITCH).real
    a = 2 * math.pi * SWITCH * cs_mean
    root = a**4 - 4 * conductance**2 * a**2
    if conductance <= 0 or root < 0:
        raise MeasureError(f"summing-node conductance of {conductance:g} S fits no series resistance")
    r_series = (a**2 - math.sqrt(root)) / (2 * conductance * a**2)

    output = read_wrdata(folder / "model_out.dat")
    load = half(output, "i(voutp)", "i(voutn)", LOW).imag / omega - cf
    r_adc = 1 / -half(output, "i(vadcp)", "i(vadcn)", MIDDLE).real
    return {"cs": cs_mean, "cf": cf, "cpar": cpar, "cl_sampler": load,
            "r_series": r_series, "r_adc": r_adc, "cunit": unit}


def booster(folder):
    """Crossover of a booster loop in the amplification phase and its loop gain at 1 kHz."""
    loop_post.require_operating_point(folder, ["p1", "p2"])
    frequency, gain = loop_post.loop_gain(folder, "dm", "p2")
    _, crossover = phase_margin(frequency, gain)
    return crossover, abs(gain[0])


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "slow"
    if mode not in PHASE:
        raise SystemExit(f"unknown mode '{mode}', expected one of {', '.join(PHASE)}")
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    folders = {}
    for name in DECKS:
        if name == "settle" and os.environ["SIGNOFF_CORNER"] != AGREEMENT_CORNER:
            continue
        folders[name] = simulate(name, top, mode)

    output, input, _, _ = dcgain_post.transfer(folders["dcgain"])
    gains = [dcgain_post.gain_at(output, input, level) for level in LEVELS]
    core = core_parameters(folders["core"])
    sampler = sampler_parameters(folders["sampler"])

    # each booster's doublet: its zero at the booster's crossover, and the cascode conductance it
    # hides bounded by the whole boosted output conductance times its own loop gain
    boosted = core["gm"] / gains[LEVELS.index(0.0)]
    doublets = []
    for name in ("boostn", "boostp"):
        crossover, loop = booster(folders[name])
        doublets.append((boosted * (1 + loop), crossover))

    loop_post.require_operating_point(folders["noise"], ["p1", "p2"])
    _, _, noise = noise_post.read(folders["noise"], celsius)

    stage = Stage(cs=sampler["cs"], cf=sampler["cf"], cin=core["cin"], cpar=sampler["cpar"],
                  cl=sampler["cl_sampler"] + core["cout"], cadc=sampler["cunit"],
                  r_series=sampler["r_series"], r_adc=sampler["r_adc"], gm=core["gm"],
                  i_max=core["i_max"], f2=core["f2"], gain_levels=list(LEVELS), gain_values=gains,
                  doublets=doublets, noise=noise)
    results, _, record = figures(stage, SAMPLES, CYCLES, FULL_SCALE, PHASE[mode], STEPS[mode], SEED, BAND_PCT)

    power = spectrum_dbfs(record, FULL_SCALE * stage.gain)
    lines = ["bin power_dbfs"] + [f"{index} {value:.3f}" for index, value in enumerate(power)]
    (top / "model_spectrum.dat").write_text("\n".join(lines) + "\n")

    print(f"cs_pf = {stage.cs * 1e12:.4f}")
    print(f"cf_pf = {stage.cf * 1e12:.4f}")
    print(f"cin_pf = {stage.cin * 1e12:.4f}")
    print(f"cpar_pf = {stage.cpar * 1e12:.4f}")
    print(f"cl_pf = {stage.cl * 1e12:.4f}")
    print(f"cadc_pf = {stage.cadc * 1e12:.4f}")
    print(f"beta = {stage.beta:.5f}")
    print(f"r_series_ohm = {stage.r_series:.1f}")
    print(f"r_adc_ohm = {stage.r_adc:.1f}")
    print(f"gm_ms = {stage.gm * 1e3:.4f}")
    print(f"i_max_ua = {stage.i_max * 1e6:.2f}")
    print(f"f2_mhz = {stage.f2 / 1e6:.1f}")
    for name, (conductance, frequency) in zip(("boostn", "boostp"), doublets):
        print(f"{name}_zero_mhz = {frequency / 1e6:.2f}")
        print(f"{name}_conductance_us = {conductance * 1e6:.4f}")
    print(f"dc_gain_db = {20 * math.log10(min(gains)):.2f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")

    if "settle" not in folders:
        return
    measured = settle_post.figures(folders["settle"], vdd, mode)
    settle_post.check_common_mode(measured)
    transistors = float(measured["settle_ns"])
    print(f"transistor_settle_ns = {transistors:.2f}")
    if "tau_ns" in measured:
        print(f"transistor_tau_ns = {measured['tau_ns']}")
    print(f"agree_pct = {abs(results['settle_ns'] - transistors) / transistors * 100:.2f}")


if __name__ == "__main__":
    main()
