"""Gain, settling, supply current and offset of the settle bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from notaboost import (MeasureError, average_current, decay_time_constant, edges, read_wrdata,
                       sample_at, settling_error_pct, settling_time)

PERIODS = 7
LONG_PHASE = 5
BAND_PCT = 0.025
# the adc capacitor is read this long after p2 falls, once its switch is fully open
HOLD_DELAY = 10e-9

# per mode: data file, settling instant, stretch instant (none in fast mode), the least length of
# the long phase, and the supply current's window, the fourth period, a normal one
MODES = {
    "slow": ("settle.dat", 200e-9, 150e-9, 1.5e-6, (1500e-9, 2000e-9)),
    "fast": ("settle_fast.dat", 115e-9, None, 0.9e-6, (750e-9, 1000e-9)),
}
# the output common mode of the long phase must stay at the level of the periods before it
CM_LIMIT = 0.010
# the closed-loop time constant is fitted where the error is between these shares of the step
FIT_BAND = (1e-2, 1e-5)


def figures(folder, vdd, mode="slow"):
    """Figures of one settle run, and the output common-mode error of its long phase."""
    data, settled_at, stretch_at, long_width, current_window = MODES[mode]
    wave = read_wrdata(folder / data, ["v(adcp)", "v(adcn)", "v(xstage.outp)", "v(xstage.outn)",
                                               "v(p1)", "v(p2)", "v(p2e)", "v(svinp)", "v(svinn)",
                                               "i(vsup)"])
    t = wave["time"]
    adc = wave["v(adcp)"] - wave["v(adcn)"]
    vin = wave["v(svinp)"] - wave["v(svinn)"]

    p2_rise = edges(t, wave["v(p2)"], vdd / 2, rising=True)
    p2_fall = edges(t, wave["v(p2)"], vdd / 2, rising=False)
    p2e_fall = edges(t, wave["v(p2e)"], vdd / 2, rising=False)
    p1_fall = edges(t, wave["v(p1)"], vdd / 2, rising=False)
    if not len(p2_rise) == len(p2_fall) == len(p2e_fall) == len(p1_fall) == PERIODS:
        raise MeasureError(f"expected {PERIODS} clock periods, found p2 {len(p2_rise)}/{len(p2_fall)}, p1 {len(p1_fall)}")
    if np.any(p2e_fall <= p2_rise) or np.any(p2_fall <= p2e_fall) or np.any(p2_rise <= p1_fall):
        raise MeasureError("clock edges out of order")
    widths = p2_fall - p2_rise
    if int(np.argmax(widths)) != LONG_PHASE or widths[LONG_PHASE] < long_width:
        raise MeasureError("the long amplification phase is not where the bench puts it")

    sampled = sample_at(t, vin, p1_fall)
    held = sample_at(t, adc, p2_fall + HOLD_DELAY)
    gain = (held[LONG_PHASE] - held[LONG_PHASE - 1]) / (sampled[LONG_PHASE] - sampled[LONG_PHASE - 1])

    # the final value is read just before sadc opens on p2e
    start, end = p2_rise[LONG_PHASE], p2e_fall[LONG_PHASE] - 2e-9
    final = sample_at(t, adc, end)
    window = (t >= start) & (t <= end)
    error = settling_error_pct(t, adc, start + settled_at, final, final)
    settle = settling_time(t[window], adc[window], t[window][0], final, BAND_PCT, final) + t[window][0] - start

    # time constant of the linear part of the step, from the first time the error falls below the
    # upper share of the step until it first falls below the lower one
    step = abs(final - sample_at(t, adc, start))
    later = window & (t > start)
    share = np.abs(adc[later] - final) / step if step > 0 else np.ones(np.count_nonzero(later))
    inside = np.flatnonzero(share < FIT_BAND[0])
    below = np.flatnonzero(share < FIT_BAND[1])
    # a stage that does not settle (a planted slip, say) still has its gain, error and current
    # measured; it has no time constant, which is then left out with a note
    if inside.size == 0 or below.size == 0 or below[0] <= inside[0]:
        tau = None
        print(f"tau_ns is not given: the step never passes through the fitting band from {FIT_BAND[0]:g} "
              f"to {FIT_BAND[1]:g} of its size, so it is no single-pole decay", file=sys.stderr)
    else:
        tau = decay_time_constant(t[later], adc[later], final, t[later][inside[0]], t[later][below[0]])

    common = (wave["v(xstage.outp)"] + wave["v(xstage.outn)"]) / 2
    settled = sample_at(t, common, p2e_fall[LONG_PHASE - 1] - 2e-9)
    steady = window & (t >= start + settled_at)
    cm_error = float(np.max(np.abs(common[steady] - settled)))

    current = -average_current(t, wave["i(vsup)"], *current_window)
    if current <= 0:
        raise MeasureError(f"supply current of {current:g} A flows the wrong way")

    values = {
        "gain": f"{gain:.6f}",
        "final_v": f"{final:.6f}",
        "error_pct": f"{error:.6f}",
    }
    if stretch_at is not None:
        stretch = settling_error_pct(t, adc, start + stretch_at, final, final)
        values["error_stretch_pct"] = f"{stretch:.6f}"
    if tau is not None:
        values["tau_ns"] = f"{tau * 1e9:.3f}"
    return values | {
        "settle_ns": f"{settle * 1e9:.2f}",
        "idd_ma": f"{current * 1e3:.4f}",
        "offset_mv": f"{held[-1] * 1e3:.4f}",
        "cm_error_mv": f"{cm_error * 1e3:.3f}",
    }


def check_common_mode(values):
    cm_error = float(values["cm_error_mv"]) / 1e3
    if cm_error > CM_LIMIT:
        raise SystemExit(f"output common mode of the long phase is {cm_error * 1e3:.1f} mV from its settled level")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "slow"
    if mode not in MODES:
        raise SystemExit(f"unknown mode '{mode}', expected one of {', '.join(MODES)}")
    values = figures(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), mode)
    for name, value in values.items():
        print(f"{name} = {value}")
    check_common_mode(values)


if __name__ == "__main__":
    main()
