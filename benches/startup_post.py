"""Start-up error: sample 20 against sample 30, once sample 30 shows a working stage."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from notaboost import MeasureError, edges, read_wrdata, sample_at

# per mode: data file and the samples compared, the early one 10 us after the ramp starts and the
# late one 5 us after it
MODES = {"slow": ("startup.dat", 20, 30), "fast": ("startup_fast.dat", 40, 60)}
GAIN_RANGE = (3.98, 4.02)
VCM = 1.5
CM_WINDOW = 0.050
HOLD_DELAY = 10e-9


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "slow"
    if mode not in MODES:
        raise SystemExit(f"unknown mode '{mode}', expected one of {', '.join(MODES)}")
    data, early_sample, late_sample = MODES[mode]
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = read_wrdata(folder / data, ["v(adcp)", "v(adcn)", "v(u1)", "v(u2)", "v(svinp)", "v(svinn)"])
    t = wave["time"]

    # the clocks follow the supply ramp, so their edges are taken from the unit waveforms
    p2_fall = edges(t, wave["v(u2)"], 0.5, rising=False)
    p1_fall = edges(t, wave["v(u1)"], 0.5, rising=False)
    if len(p2_fall) < late_sample or len(p1_fall) < late_sample:
        raise MeasureError(f"only {len(p2_fall)} amplification phases, {late_sample} needed")
    held_at = p2_fall[:late_sample] + HOLD_DELAY
    sampled_at = p1_fall[:late_sample]
    if any(p1 >= p2 for p1, p2 in zip(sampled_at, p2_fall)):
        raise MeasureError("sampling and amplification edges out of order")

    adc = sample_at(t, wave["v(adcp)"] - wave["v(adcn)"], held_at)
    common = sample_at(t, (wave["v(adcp)"] + wave["v(adcn)"]) / 2, held_at)
    vin = sample_at(t, wave["v(svinp)"] - wave["v(svinn)"], sampled_at)

    early, late = early_sample - 1, late_sample - 1
    gain = (adc[late] - adc[late - 1]) / (vin[late] - vin[late - 1])
    drift = abs(common[late] - VCM)
    print(f"gain_late = {gain:.5f}")
    print(f"cm_error_late_mv = {drift * 1e3:.2f}")
    working = GAIN_RANGE[0] <= gain <= GAIN_RANGE[1] and drift <= CM_WINDOW
    if working:
        error = abs(adc[early] - adc[late]) / abs(adc[late])
    else:
        # a stuck stage is judged against the ideal output, so it cannot pass
        ideal = 4 * vin[early]
        error = abs(adc[early] - ideal) / abs(ideal)
    print(f"working = {int(working)}")
    print(f"error_pct = {error * 100:.5f}")


if __name__ == "__main__":
    main()
