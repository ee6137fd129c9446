import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import settle_post

VDD = 3.3
STEP = 0.5e-9
VCM = 1.5
FULL_SCALE = 0.25
# the 2 MS/s settle clocks: six periods, the sixth with a long amplification phase to 4750 ns, and
# a seventh at zero input for the offset
P1 = [(0, 244e-9), (500e-9, 744e-9), (1000e-9, 1244e-9), (1500e-9, 1744e-9), (2000e-9, 2244e-9),
      (2500e-9, 2744e-9), (5000e-9, 5244e-9)]
P2 = [(251e-9, 494e-9), (751e-9, 994e-9), (1251e-9, 1494e-9), (1751e-9, 1994e-9), (2251e-9, 2494e-9),
      (2751e-9, 4750e-9), (5251e-9, 5494e-9)]


def high(t, spans, early=0.0):
    return sum(((t >= start) & (t < end - early)).astype(float) for start, end in spans) * VDD


def record(folder, output):
    """A settle record whose differential output from the start of each amplification phase is
    ``output(t, start, final, before)``, a step from the last phase's value to four times the input."""
    t = np.arange(0, 5600e-9, STEP)
    inputs = [(-1) ** (n + 1) * FULL_SCALE for n in range(6)] + [0.0]
    vin = np.zeros_like(t)
    adc = np.zeros_like(t)
    for n, ((p1_start, p1_end), (p2_start, p2_end)) in enumerate(zip(P1, P2)):
        vin[t >= p1_start] = inputs[n]
        within = t >= p2_start
        adc[within] = output(t[within], p2_start, 4 * inputs[n], 4 * inputs[n - 1] if n else 0.0)
    columns = {"v(adcp)": VCM + adc / 2, "v(adcn)": VCM - adc / 2, "v(xstage.outp)": VCM + adc / 2,
               "v(xstage.outn)": VCM - adc / 2, "v(p1)": high(t, P1), "v(p2)": high(t, P2),
               "v(p2e)": high(t, P2, early=3e-9), "v(svinp)": VCM + vin / 2, "v(svinn)": VCM - vin / 2,
               "i(vsup)": np.full_like(t, -1e-3)}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(t, *columns.values())]
    (folder / "settle.dat").write_text("\n".join(lines) + "\n")


def test_a_settling_stage_gives_its_time_constant(tmp_path):
    record(tmp_path, lambda t, start, final, before: final + (before - final) * np.exp(-(t - start) / 10e-9))
    values = settle_post.figures(tmp_path, VDD)
    assert float(values["gain"]) == pytest.approx(4, rel=1e-4)
    assert float(values["tau_ns"]) == pytest.approx(10, rel=0.02)


def test_a_stage_stuck_at_its_rail_gives_its_gain_and_no_time_constant(tmp_path, capsys):
    # a crossed booster leaves the output at the rail: the gain is measured, and with no decay
    # through the fitting band there is no time constant to give
    record(tmp_path, lambda t, start, final, before: np.full_like(t, -3.1))
    values = settle_post.figures(tmp_path, VDD)
    assert abs(float(values["gain"])) < 0.01
    assert "tau_ns" not in values
    assert "tau_ns is not given" in capsys.readouterr().err
