import math

import numpy as np

HARMONICS = range(2, 10)


class MeasureError(ValueError):
    """A record or argument from which no valid figure can be computed."""


def _finite(name, values, complex_ok=False):
    kind = complex if complex_ok else float
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _record(t, v, complex_ok=False):
    t = _finite("t", t)
    v = _finite("v", v, complex_ok)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"t and v must be 1-D and of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("record has fewer than 2 points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, v


def _inside(t, instants, what):
    outside = (instants < t[0]) | (instants > t[-1])
    if np.any(outside):
        first = float(np.atleast_1d(instants)[np.atleast_1d(outside)][0])
        raise MeasureError(f"{what} {first:g} outside the record [{t[0]:g}, {t[-1]:g}]")


def _scalar(name, value):
    value = _finite(name, value)
    if value.ndim != 0:
        raise MeasureError(f"{name}: expected a single number")
    return float(value)


def sample_at(t, v, times):
    """Linear interpolation of ``v`` at ``times``.

    Returns a float for a scalar ``times`` and an array otherwise. Every
    instant must lie inside the record.
    """
    t, v = _record(t, v)
    times = _finite("times", times)
    _inside(t, times, "instant")
    values = np.interp(times, t, v)
    return float(values) if values.ndim == 0 else values


def _coherent(samples, cycles):
    """Power spectrum of a coherent record and the bins of harmonics 2 to 9."""
    samples = _finite("samples", samples)
    if samples.ndim != 1:
        raise MeasureError("samples must be 1-D")
    count = samples.size
    try:
        whole = int(cycles)
    except (TypeError, ValueError, OverflowError):
        whole = None
    if whole is None or whole != cycles or whole < 1:
        raise MeasureError(f"cycles must be a positive integer, got {cycles!r}")
    cycles = whole
    if count < 4 or 2 * cycles >= count:
        raise MeasureError(f"{count} samples cannot hold {cycles} cycles below Nyquist")
    if math.gcd(count, cycles) != 1:
        raise MeasureError(f"{count} samples and {cycles} cycles are not coprime, "
                           "so the record repeats itself")

    bins = set()
    for order in HARMONICS:
        alias = order * cycles % count
        alias = min(alias, count - alias)
        if alias in (0, cycles):
            raise MeasureError(f"harmonic {order} folds onto bin {alias}, "
                               f"which is DC or the fundamental ({count} samples, {cycles} cycles)")
        bins.add(alias)

    spectrum = np.fft.rfft(samples - samples.mean())
    power = np.abs(spectrum) ** 2
    # the Nyquist bin has no mirror image, so it carries half the weight
    if count % 2 == 0:
        power[count // 2] /= 2
    if power[cycles] <= 1e-24 * max(power.sum(), np.finfo(float).tiny):
        raise MeasureError("fundamental is zero")
    return power, cycles, bins


def thd_dbc(samples, cycles):
    """THD in dBc of a coherently sampled tone.

    ``samples`` holds N samples spanning exactly ``cycles`` periods of the
    fundamental, with gcd(N, cycles) = 1 and cycles < N/2 (the benches use
    64 samples and 7 cycles). The DC bin is dropped, and harmonics 2 to 9 are
    folded into the first Nyquist zone. Harmonics that fold onto the same
    bin are counted once, because that bin holds their sum.
    """
    power, cycles, bins = _coherent(samples, cycles)
    distortion = sum(power[index] for index in bins)
    if distortion == 0:
        return -math.inf
    return float(10 * np.log10(distortion / power[cycles]))


def snr_db(samples, cycles):
    """Signal-to-noise ratio in dB of a coherently sampled tone.

    The noise is every bin but DC, the fundamental and harmonics 2 to 9,
    taken as ``thd_dbc`` takes them, so a full-scale tone gives the
    dynamic range with the harmonics excluded.
    """
    power, cycles, bins = _coherent(samples, cycles)
    noise = power[1:].sum() - power[cycles] - sum(power[index] for index in bins)
    if noise <= 0:
        raise MeasureError("the record holds no noise outside the tone and its harmonics")
    return float(10 * np.log10(power[cycles] / noise))


def _reference(reference):
    reference = _scalar("reference", reference)
    if reference == 0:
        raise MeasureError("reference is zero")
    return abs(reference)


def settling_error_pct(t, v, t_at, final, reference):
    """Settling error at ``t_at`` in percent of ``|reference|``.

    For a step the caller passes the step height (or the ideal final value)
    as ``reference``.
    """
    reference = _reference(reference)
    final = _scalar("final", final)
    value = sample_at(t, v, _scalar("t_at", t_at))
    return 100 * abs(value - final) / reference


def settling_time(t, v, t_start, final, band_pct, reference):
    """Time from ``t_start`` until ``v`` enters the band around ``final``
    for the last time.

    The band half-width is ``band_pct`` percent of ``|reference|``. The
    exit from the last excursion outside the band is interpolated between
    points. The result is 0.0 when ``v`` is already inside the band at
    ``t_start`` and stays there. It raises when the record ends outside the
    band, because the settling time is then unknown.
    """
    t, v = _record(t, v)
    reference = _reference(reference)
    final = _scalar("final", final)
    band_pct = _scalar("band_pct", band_pct)
    if band_pct <= 0:
        raise MeasureError(f"band_pct must be positive, got {band_pct:g}")
    t_start = _scalar("t_start", t_start)
    _inside(t, t_start, "t_start")

    # window from t_start on
    later = t > t_start
    error = np.concatenate(([np.interp(t_start, t, v)], v[later])) - final
    t = np.concatenate(([t_start], t[later]))
    band = band_pct / 100 * reference

    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"record ends outside the {band_pct:g} % band "
                           f"(error {100 * abs(error[-1]) / reference:.3g} % at {t[-1]:g})")

    edge = math.copysign(band, error[last])
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_start)


def average_current(t, i, t0, t1):
    """Time-weighted (trapezoidal) mean of ``i`` over [t0, t1].

    The window should span whole clock periods. Both ends must lie inside
    the record, and they are interpolated.
    """
    t, i = _record(t, i)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise MeasureError(f"empty window [{t0:g}, {t1:g}]")
    _inside(t, np.array([t0, t1]), "window end")

    between = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[between], [t1]))
    values = np.interp(times, t, i)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def worst(values, limit_kind):
    """Worst of ``values`` against a limit of kind ``min`` or ``max``.

    The worst against a ``min`` limit is the smallest value, and against a
    ``max`` limit the largest.
    """
    try:
        values = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError("values are not numeric") from None
    if values.size == 0:
        raise MeasureError("no values")
    if np.any(np.isnan(values)):
        raise MeasureError("values contain NaN")
    if limit_kind == "min":
        return float(values.min())
    if limit_kind == "max":
        return float(values.max())
    raise MeasureError(f"limit_kind must be 'min' or 'max', got {limit_kind!r}")


def loop_gain_tian(v_vinj, i_iinj):
    """Loop gain T(f) by Tian's method, from two AC runs of one testbench.

    The loop is broken by a probe made of a series voltage source
    ``vprobe`` and a shunt current source, both 0 V or 0 A at DC. The
    ``+`` node of ``vprobe`` must be the loop input side (b), the node that
    drives the forward path, and its ``-`` node the return side (a), which
    the loop drives. The current source is connected from ground into b::

        vprobe b a dc 0 ac 1
        iprobe 0 b dc 0 ac 0

    The two runs and the quantities each must record:

    ==================== ================ ================ =================
    run                  vprobe           iprobe           recorded
    ==================== ================ ================ =================
    voltage injection    ac 1             ac 0             ``v(b)``
    current injection    ac 0             ac 1             ``i(vprobe)``
    ==================== ================ ================ =================

    Both runs must use the same frequency points. ``i(vprobe)`` is taken as
    ngspice reports it, positive from b through the source to a. With
    ``v_vinj = v(b)`` and ``i_iinj = i(vprobe)``::

        1 / (1 + T) = 1 + v_vinj - i_iinj
        T = (i_iinj - v_vinj) / (1 + v_vinj - i_iinj)

    ``v_vinj`` equals 1/(1 + Tv) and ``1 - i_iinj``, the share of the
    injected current that flows into b, equals 1/(1 + Ti), so the formula
    is Middlebrook's double-injection result 1/(1 + T) = 1/(1 + Tv) +
    1/(1 + Ti). It is exact for finite impedances on both sides of the
    break. T is positive at DC for negative feedback, and the closed-loop
    response goes as 1/(1 + T).

    For a fully differential loop a probe is placed on each side. The
    differential-mode loop gain is found with opposite polarity on the two
    sides (``ac 1 0`` and ``ac 1 180``) and half-differential quantities, for
    example ``(v(bp) - v(bn)) / 2`` and ``(i(vprobep) - i(vproben)) / 2``.
    The common-mode loop gain uses the same polarity on both sides and the
    common-mode quantities ``(v(bp) + v(bn)) / 2`` and ``(i(vprobep) +
    i(vproben)) / 2``.
    """
    v_vinj = _finite("v_vinj", v_vinj, complex_ok=True)
    i_iinj = _finite("i_iinj", i_iinj, complex_ok=True)
    if v_vinj.ndim != 1 or v_vinj.shape != i_iinj.shape or v_vinj.size == 0:
        raise MeasureError(f"v_vinj and i_iinj must be 1-D, non-empty and of equal length, "
                           f"got {v_vinj.shape} and {i_iinj.shape}")
    inverse = 1 + v_vinj - i_iinj
    if np.any(inverse == 0):
        raise MeasureError("1 + v_vinj - i_iinj is zero, the loop gain is infinite")
    return (i_iinj - v_vinj) / inverse


def phase_margin(f, T):
    """Phase margin in degrees and crossover frequency of the loop gain T.

    T follows the sign convention of ``loop_gain_tian`` (positive at DC
    for negative feedback), so the margin is 180 degrees plus the phase of
    T at the crossover. The crossover is the last point where ``|T|`` falls
    from 1 or above to below 1, found by interpolating ``|T|`` in dB
    against log frequency. The phase is unwrapped from the lowest frequency
    and interpolated the same way, so the first point must lie where the
    phase is within 180 degrees of its true value.

    Returns ``(margin_deg, f_cross)``.
    """
    f, T = _record(f, T, complex_ok=True)
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = np.abs(T)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")

    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasureError(f"|T| never falls through 1 between {f[0]:g} and {f[-1]:g} Hz")
    k = falling[-1]

    log_f = np.log(f)
    log_magnitude = np.log(magnitude)
    fraction = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
    f_cross = math.exp(log_f[k] + fraction * (log_f[k + 1] - log_f[k]))

    phase = np.degrees(np.unwrap(np.angle(T)))
    phase_cross = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180 + phase_cross), float(f_cross)


def edges(t, v, level, rising):
    """Instants at which ``v`` crosses ``level`` upwards (``rising``) or downwards, interpolated."""
    t, v = _record(t, v)
    level = _scalar("level", level)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def transfer_gain(output, input, at, span):
    """Incremental gain d(output)/d(input) of a DC transfer curve at output level ``at``.

    A straight line is fitted to the points within ``span`` of ``at``, and
    there must be points on both sides of it.
    """
    output = _finite("output", output)
    input = _finite("input", input)
    if output.ndim != 1 or output.shape != input.shape:
        raise MeasureError("output and input must be 1-D and of equal length")
    at, span = _scalar("at", at), _scalar("span", span)
    near = np.abs(output - at) <= span
    if not (np.any(near & (output < at)) and np.any(near & (output > at))):
        raise MeasureError(f"the transfer curve has no points on both sides of {at:g} within {span:g}")
    slope = np.polyfit(output[near], input[near], 1)[0]
    if slope == 0:
        raise MeasureError("the input does not move with the output")
    return 1 / slope


def decay_time_constant(t, v, final, t_from, t_to):
    """Time constant of an exponential approach of ``v`` to ``final``.

    A straight line is fitted to ln|v - final| over the points in
    [t_from, t_to], and the time constant is minus the inverse of its
    slope. The error must keep one sign and fall over the window, which
    needs at least 5 points.
    """
    t, v = _record(t, v)
    final = _scalar("final", final)
    t_from, t_to = _scalar("t_from", t_from), _scalar("t_to", t_to)
    if t_to <= t_from:
        raise MeasureError(f"empty window [{t_from:g}, {t_to:g}]")
    _inside(t, np.array([t_from, t_to]), "window end")

    window = (t >= t_from) & (t <= t_to)
    error = v[window] - final
    if error.size < 5:
        raise MeasureError(f"{error.size} points in the window, 5 needed")
    if np.any(error == 0) or not (np.all(error > 0) or np.all(error < 0)):
        raise MeasureError("the error changes sign or reaches zero inside the window")
    slope = np.polyfit(t[window], np.log(np.abs(error)), 1)[0]
    if slope >= 0:
        raise MeasureError("the error does not decay over the window")
    return float(-1 / slope)


def periodic_drift_bound(values, settled=1e-5, slowest=0.8):
    """Last value of a sequence taken at the same instant of consecutive clock periods, and a
    bound on how far it still lies from the periodic steady state.

    The sequence is taken to approach its limit geometrically, as a switched-capacitor loop
    removes a fixed share of its error each period. With the last two steps d1 and d2 the ratio
    is r = |d2/d1| and the rest of the approach is at most |d2| r / (1 - r). A last step below
    ``settled`` is the bound itself. A ratio of ``slowest`` or more, or a growing step, means
    that the record is too short to tell where the sequence ends, and is refused.
    """
    values = _finite("values", values)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError(f"at least 3 periods are needed, got {values.size}")
    first, last = np.diff(values[-3:])
    if abs(last) < settled:
        return float(values[-1]), float(abs(last))
    if first == 0 or abs(last / first) >= slowest:
        raise MeasureError(f"the steps {first:.3g} and {last:.3g} do not shrink fast enough to bound the drift")
    ratio = abs(last / first)
    return float(values[-1]), float(abs(last) * ratio / (1 - ratio))
