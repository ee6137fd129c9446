"""THD of the thd bench from the values held on the adc capacitors."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from notaboost import MeasureError, edges, read_wrdata, sample_at, thd_dbc

WARM_UP = 6
SAMPLES = 64
CYCLES = 7
HOLD_DELAY = 10e-9
# the output common mode must be steady over the record
CM_DRIFT_LIMIT = 0.010


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = {"slow": "thd.dat", "fast": "thd_fast.dat"}
    mode = sys.argv[1] if len(sys.argv) > 1 else "slow"
    if mode not in data:
        raise SystemExit(f"unknown mode '{mode}', expected one of {', '.join(data)}")
    wave = read_wrdata(folder / data[mode], ["v(adcp)", "v(adcn)", "v(p2)"])
    t = wave["time"]
    falls = edges(t, wave["v(p2)"], vdd / 2, rising=False)
    if len(falls) < WARM_UP + SAMPLES:
        raise MeasureError(f"{len(falls)} amplification phases, {WARM_UP + SAMPLES} needed")
    instants = falls[WARM_UP:WARM_UP + SAMPLES] + HOLD_DELAY
    positive = sample_at(t, wave["v(adcp)"], instants)
    negative = sample_at(t, wave["v(adcn)"], instants)
    common = (positive + negative) / 2
    drift = float(np.ptp(common))
    print(f"cm_drift_mv = {drift * 1e3:.3f}")
    if drift > CM_DRIFT_LIMIT:
        raise SystemExit(f"output common mode drifts by {drift * 1e3:.1f} mV over the record")
    samples = positive - negative
    print(f"amplitude_v = {np.ptp(samples) / 2:.4f}")
    print(f"thd_dbc = {thd_dbc(samples, CYCLES):.2f}")


if __name__ == "__main__":
    main()
