import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import startup_post

from notaboost import MeasureError

PERIOD = 500e-9
STEP = 1e-9
VCM = 1.5
FULL_SCALE = 0.25


def record(folder, adc, periods=31):
    """A start-up record of the 2 MS/s bench: unit clocks, the alternating full-scale input and the
    adc sides that ``adc(period, sign)`` gives for each period's held conversion."""
    t = np.arange(0, periods * PERIOD + 100e-9, STEP)
    phase = t % PERIOD
    u1 = ((phase < 244e-9)).astype(float)
    u2 = ((phase >= 250e-9) & (phase < 494e-9)).astype(float)
    period = np.floor(t / PERIOD).astype(int)
    sign = np.where(period % 2 == 0, -1.0, 1.0)
    svinp = VCM + sign * FULL_SCALE / 2
    svinn = VCM - sign * FULL_SCALE / 2
    # the adc capacitor takes the conversion of the sample held in this period when p2 ends
    held = np.where(phase >= 494e-9, period, period - 1)
    out = np.array([adc(index, -1.0 if index % 2 == 0 else 1.0) if index >= 0 else 0.0 for index in held])
    lines = ["time v(adcp) v(adcn) v(u1) v(u2) v(svinp) v(svinn)"]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in zip(t, VCM + out / 2, VCM - out / 2, u1, u2, svinp, svinn)]
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")


def figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(sys, "argv", ["startup_post.py"])
    startup_post.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_a_working_stage_reads_its_early_error(tmp_path, monkeypatch, capsys):
    # sample 20 is 0.01 % short of its settled value, every later one is settled
    record(tmp_path, lambda index, sign: 4 * sign * FULL_SCALE * (1 - 1e-4 if index == 19 else 1))
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["working"] == "1"
    assert float(values["error_pct"]) == pytest.approx(0.01, rel=1e-3)


def test_a_stuck_stage_is_judged_against_the_ideal_output(tmp_path, monkeypatch, capsys):
    # a booster at its rail: the outputs sit still, so sample 20 equals sample 30 and only the
    # guard on the late gain keeps the stage from passing
    record(tmp_path, lambda index, sign: 0.3)
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["working"] == "0"
    assert float(values["error_pct"]) > 50


def test_a_shifted_common_mode_fails_the_guard(tmp_path, monkeypatch, capsys):
    record(tmp_path, lambda index, sign: 4 * sign * FULL_SCALE)
    data = tmp_path / "startup.dat"
    rows = [line.split() for line in data.read_text().splitlines()]
    shifted = [rows[0]] + [[row[0], f"{float(row[1]) + 0.2:.9e}", f"{float(row[2]) + 0.2:.9e}", *row[3:]]
                           for row in rows[1:]]
    data.write_text("\n".join(" ".join(row) for row in shifted) + "\n")
    values = figures(tmp_path, monkeypatch, capsys)
    assert values["working"] == "0"


def test_a_short_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, lambda index, sign: 4 * sign * FULL_SCALE, periods=25)
    with pytest.raises(MeasureError):
        figures(tmp_path, monkeypatch, capsys)


def test_a_missing_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        figures(tmp_path, monkeypatch, capsys)
