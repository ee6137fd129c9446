"""Behavioural model of the stage in its amplification phase.

One side of the differential stage is written as node equations. Voltages are half of the
differential ones, taken from the common mode, and a side's capacitors are its own::

    node c (Cs top plate, behind the switches)  Cs dvc/dt = (vx - vc) / R
    node x (summing node)   (Cin + Cpar + Cf) dvx/dt - Cf dvo/dt = (vc - vx) / R
    node o (output)         -Cf dvx/dt + (Cf + CL) dvo/dt = -i2 - sum_k gk (vo - uk) - (vo - va) / Radc
    node a (adc capacitor)  Cadc dva/dt = (vo - va) / Radc
    second pole             di2/dt = w2 (N - i2)
    booster k               duk/dt = wk (vo - uk)

with the transconductor N = Imax tanh(gm (vx + F(vo)) / Imax), which slews at Imax and whose
static input is F(vo) = integral from 0 to vo of dv / A(2v), the open-loop gain A against the
differential output level. Each booster holds its cascode's conductance gk off the output at low
frequency and lets it through above its unity-gain frequency wk / 2 pi, which makes the doublet.
R is the resistance of Sxy in series with half of Sbb, Radc that of the adc switch.

At the start of the phase the top plate of Cs holds minus the sampled input, the output and the
summing node sit at the common mode after the reset, and the adc capacitor still holds the
previous sample. The equations are integrated with the second-order backward difference
formula (Gear) at a fixed number of steps, for all samples of a record at once.
"""

import math
from functools import cached_property
from dataclasses import dataclass, field, fields

import numpy as np

from notaboost.measure import MeasureError, settling_time, snr_db, thd_dbc

BOLTZMANN = 1.380649e-23

# a resistance of zero is taken as 1 mohm, whose time constant with cs is femtoseconds
LEAST_RESISTANCE = 1e-3
NEWTON_STEPS = 30
# a step has converged when the transconductor's input moves by less than this share of its
# linear range, Imax / gm
NEWTON_TOLERANCE = 1e-9


class ModelError(MeasureError):
    """A parameter or request from which the model cannot compute a figure."""


@dataclass
class Stage:
    """Parameters of one side at one corner, in SI units."""

    cs: float
    cf: float
    cin: float
    cpar: float
    cl: float
    cadc: float
    r_series: float
    r_adc: float
    gm: float
    i_max: float
    f2: float
    gain_levels: list
    gain_values: list
    doublets: list = field(default_factory=list)
    noise: dict = field(default_factory=dict)

    def __post_init__(self):
        for item in fields(self):
            name, value = item.name, getattr(self, item.name)
            if item.type is float:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ModelError(f"{name}: expected a finite number, got {value!r}")
                least_zero = name in ("cpar", "r_series")
                if value < 0 or (value == 0 and not least_zero):
                    raise ModelError(f"{name}: must be positive, got {value!r}")
        levels = _array("gain_levels", self.gain_levels)
        values = _array("gain_values", self.gain_values)
        if levels.size < 1 or levels.shape != values.shape:
            raise ModelError("gain_levels and gain_values must be non-empty and of equal length")
        if np.any(np.diff(levels) <= 0):
            raise ModelError("gain_levels must increase")
        if np.any(values <= 1):
            raise ModelError("every open-loop gain must exceed 1")
        for doublet in self.doublets:
            if len(doublet) != 2:
                raise ModelError(f"a doublet is (conductance, frequency), got {doublet!r}")
            conductance, frequency = (_number("doublet", value) for value in doublet)
            if conductance < 0 or frequency <= 0:
                raise ModelError(f"doublet {doublet!r}: conductance must not be negative, frequency must be positive")
        for name, value in self.noise.items():
            if _number(f"noise {name}", value) < 0:
                raise ModelError(f"noise {name}: a mean square cannot be negative")

    # closed-loop figures of the single-pole view
    @property
    def beta(self):
        return self.cf / (self.cs + self.cf + self.cin + self.cpar)

    @property
    def load(self):
        """Effective load capacitance: CL, the adc capacitor, whose switch is fast against the
        loop, and Cf in series with the summing node."""
        return self.cl + self.cadc + self.cf * (1 - self.beta)

    @property
    def tau(self):
        """Closed-loop time constant, the loop's 1 / (beta wu) plus R Cs of the switches."""
        return self.load / (self.beta * self.gm) + self.r_series * self.cs

    @property
    def gain(self):
        return self.cs / self.cf

    @cached_property
    def _static_curve(self):
        """F on a grid of half-outputs, and 1 / A at the half-output levels."""
        levels = np.asarray(self.gain_levels, dtype=float) / 2
        inverse = 1 / np.asarray(self.gain_values, dtype=float)
        grid = np.linspace(-2.0, 2.0, 4001)
        slope = np.interp(grid, levels, inverse)
        integral = np.concatenate(([0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(grid))))
        integral -= np.interp(0.0, grid, integral)
        return grid, integral, levels, inverse

    def static_input(self, output):
        """F(vo), the input that holds the half-output ``output`` against the finite gain."""
        grid, integral, levels, inverse = self._static_curve
        return np.interp(output, grid, integral), np.interp(output, levels, inverse)

    def output_noise(self):
        """Rms differential output noise from the input-referred mean squares."""
        if not self.noise:
            raise ModelError("the stage has no noise terms")
        return self.gain * math.sqrt(sum(self.noise.values()))


def _number(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name}: expected a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: expected a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name}: expected a finite number, got {value!r}")
    return value


def _array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not numeric") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: must be a 1-D list of finite numbers")
    return array


def _system(stage):
    """Mass matrix M, linear part L and transconductor column b of M dy/dt = L y + b N(y)."""
    boosters = len(stage.doublets)
    size = 5 + boosters
    mass, linear, column = np.zeros((size, size)), np.zeros((size, size)), np.zeros(size)
    c, x, o, a, i2 = range(5)
    conductance = 1 / max(stage.r_series, LEAST_RESISTANCE)
    adc = 1 / stage.r_adc

    mass[c, c] = stage.cs
    linear[c, [c, x]] = -conductance, conductance

    mass[x, x] = stage.cin + stage.cpar + stage.cf
    mass[x, o] = -stage.cf
    linear[x, [c, x]] = conductance, -conductance

    mass[o, x] = -stage.cf
    mass[o, o] = stage.cf + stage.cl
    linear[o, i2] = -1
    linear[o, o] = -adc
    linear[o, a] = adc

    mass[a, a] = stage.cadc
    linear[a, [o, a]] = adc, -adc

    pole = 2 * math.pi * stage.f2
    mass[i2, i2] = 1
    linear[i2, i2] = -pole
    column[i2] = pole

    for k, (cascode, frequency) in enumerate(stage.doublets):
        u = 5 + k
        linear[o, o] -= cascode
        linear[o, u] += cascode
        omega = 2 * math.pi * frequency
        mass[u, u] = 1
        linear[u, [o, u]] = omega, -omega
    return mass, linear, column


def _transconductor(stage, state):
    """N(y) and its derivatives against vx and vo."""
    offset, inverse_gain = stage.static_input(state[:, 2])
    argument = stage.gm * (state[:, 1] + offset) / stage.i_max
    current = stage.i_max * np.tanh(argument)
    slope = stage.gm / np.cosh(argument) ** 2
    return current, slope, slope * inverse_gain


def transient(stage, vin, adc_before, duration, steps, keep=False):
    """Amplification phase of each sample.

    ``vin`` is the sampled differential input and ``adc_before`` the differential voltage on the
    adc capacitor before the phase, both scalars or arrays of one length. Returns the
    differential adc voltage at ``duration``, and with ``keep`` the times and every step.
    """
    vin = _array("vin", np.atleast_1d(vin))
    adc_before = _array("adc_before", np.broadcast_to(np.atleast_1d(adc_before), vin.shape))
    duration = _number("duration", duration)
    if duration <= 0:
        raise ModelError(f"duration must be positive, got {duration:g}")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 2:
        raise ModelError(f"steps must be an integer of at least 2, got {steps!r}")

    mass, linear, column = _system(stage)
    size = mass.shape[0]
    state = np.zeros((vin.size, size))
    state[:, 0] = -vin / 2
    state[:, 3] = adc_before / 2
    step = duration / steps

    # backward Euler for the first step, Gear's second order after it
    methods = {}
    for gamma in (step, 2 * step / 3):
        system = mass - gamma * linear
        inverse = np.linalg.inv(system)
        methods[gamma] = system, inverse, inverse @ column

    history = [2 * state[:, 3].copy()] if keep else None
    previous = None
    for index in range(steps):
        if previous is None:
            gamma, target = step, state @ mass.T
        else:
            gamma, target = 2 * step / 3, (4 * state - previous) / 3 @ mass.T
        system, inverse, through = methods[gamma]

        guess = state.copy()
        for _ in range(NEWTON_STEPS):
            current, by_x, by_o = _transconductor(stage, guess)
            residual = guess @ system.T - gamma * np.outer(current, column) - target
            first = residual @ inverse.T
            weight = by_x * first[:, 1] + by_o * first[:, 2]
            share = 1 - gamma * (by_x * through[1] + by_o * through[2])
            change = first + np.outer(gamma * weight / share, through)
            guess -= change
            moved = np.abs(change[:, 1]) + np.abs(change[:, 2]) * np.max(by_o / by_x)
            if np.max(moved) * stage.gm / stage.i_max < NEWTON_TOLERANCE:
                break
        else:
            raise ModelError(f"no convergence at step {index} of {steps}")
        previous, state = state, guess
        if keep:
            history.append(2 * state[:, 3].copy())

    final = 2 * state[:, 3]
    if keep:
        return final, np.linspace(0, duration, steps + 1), np.array(history).T
    return final


def step_settling_time(stage, band_pct, input_step, duration, steps):
    """Settling time of the adc voltage to ``band_pct`` of its final value, for an input
    going from ``-input_step`` to ``+input_step`` with the adc capacitor at the previous result.

    The final value is the one at ``duration``, so the last tenth of the window must stay
    within a tenth of the band of it."""
    before = transient(stage, -input_step, input_step * stage.gain, duration, steps)
    final, times, wave = transient(stage, input_step, before, duration, steps, keep=True)
    wave, final = wave[0], final[0]
    tail = wave[times >= 0.9 * duration]
    if np.max(np.abs(tail - final)) > band_pct / 1000 * abs(final):
        raise ModelError(f"the step has not settled within {duration * 1e9:g} ns")
    return settling_time(times, wave, 0.0, final, band_pct, final), times, wave


def record(stage, count, cycles, amplitude, duration, steps, seed):
    """Coherent record of ``count`` adc samples of a tone of ``amplitude`` (differential input
    peak), each sample the end of an amplification phase, with the seeded output noise."""
    index = np.arange(count)
    vin = amplitude * np.sin(2 * np.pi * cycles * index / count)

    # the adc capacitor starts each phase at the previous sample: a first pass from the ideal
    # previous samples, then one from the model's own
    samples = np.roll(vin * stage.gain, 1)
    for _ in range(2):
        samples = transient(stage, vin, np.roll(samples, 1), duration, steps)
    noise = np.random.default_rng(seed).standard_normal(count) * stage.output_noise()
    return samples + noise, samples


def spectrum_dbfs(samples, full_scale):
    """Power of each bin of a record against a full-scale sine of peak ``full_scale``, in dB."""
    samples = _array("samples", samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:len(samples) // 2 + (len(samples) % 2)] *= 2
    reference = (full_scale * len(samples) / 2) ** 2 * 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / reference)


def figures(stage, count, cycles, amplitude, duration, steps, seed, band_pct):
    """The model's figures: settling time, dynamic range, THD, SNR and gain."""
    settle, times, wave = step_settling_time(stage, band_pct, amplitude, duration * 2, steps * 2)
    noisy, clean = record(stage, count, cycles, amplitude, duration, steps, seed)
    return {
        "settle_ns": settle * 1e9,
        "tau_ns": stage.tau * 1e9,
        "dr_db": snr_db(noisy, cycles),
        "thd_db": thd_dbc(clean, cycles),
        "gain": float(2 * np.abs(np.fft.rfft(clean)[cycles]) / count / amplitude),
        "noise_uv": stage.output_noise() / stage.gain * 1e6,
    }, (times, wave), noisy
