import math

import numpy as np
import pytest

from notaboost import MeasureError, settling_time, snr_db
from notaboost.model import ModelError, Stage, figures, record, spectrum_dbfs, step_settling_time, transient

# a stage reduced to the lecture's cases: no switch resistance, a fast adc switch, a transconductor
# that never slews, a very high gain, a second pole far out and no doublet unless a test adds them
PLAIN = dict(cs=4e-12, cf=1e-12, cin=0.5e-12, cpar=0.0, cl=2e-12, cadc=1e-12, r_series=0.0,
             r_adc=1e-3, gm=2e-3, i_max=1e3, f2=1e15, gain_levels=[-1.0, 1.0],
             gain_values=[1e12, 1e12])
VIN = 0.1


def stage(**changes):
    return Stage(**{**PLAIN, **changes})


def response(model, duration, steps=4000):
    """Step response of the adc voltage, normalised to its final value."""
    final, times, wave = transient(model, VIN, 0.0, duration, steps, keep=True)
    ideal = VIN * model.gain
    return times, wave[0] / ideal, final[0] / ideal


def lecture_two_pole(t, loop, pole):
    """Unit-step response of 1 / (s^2 / (pole loop) + s / loop + 1), Two-Pole Settling Error."""
    if pole > 4 * loop:
        root = math.sqrt(pole**2 - 4 * pole * loop)
        fast, slow = (pole + root) / 2, (pole - root) / 2
        return 1 - fast / (fast - slow) * np.exp(-slow * t) - slow / (slow - fast) * np.exp(-fast * t)
    if pole == 4 * loop:
        return 1 - np.exp(-2 * loop * t) - 2 * loop * t * np.exp(-2 * loop * t)
    ring = math.sqrt(loop * pole - pole**2 / 4)
    decay = np.exp(-pole / 2 * t)
    return 1 - decay * np.cos(ring * t) - decay * np.sin(ring * t) / math.sqrt(4 * loop / pole - 1)


def test_single_pole_with_feedforward_zero():
    # Pole and Zero Settling Error: the zero through Cf lies in the right half plane at gm/Cf
    model = stage()
    tau = model.load / (model.beta * model.gm)
    assert model.tau == pytest.approx(tau)
    times, wave, final = response(model, 20 * tau)
    zero = model.gm / model.cf
    expected = 1 - (1 + 1 / (zero * tau)) * np.exp(-times / tau)
    late = times > tau / 10
    assert np.max(np.abs(wave[late] - expected[late])) < 2e-4
    assert final == pytest.approx(1, abs=1e-6)


def test_time_constant_carries_the_switch_resistance():
    model = stage(r_series=200.0, cl=200e-12)
    tau = model.load / (model.beta * model.gm) + 200.0 * model.cs
    assert model.tau == pytest.approx(tau)
    times, wave, _ = response(model, 20 * tau)
    error = np.abs(1 - wave)
    late = (times > 3 * tau) & (times < 12 * tau)
    fitted = -1 / np.polyfit(times[late], np.log(error[late]), 1)[0]
    assert fitted == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("ratio", [10.0, 4.0, 2.0, 1.0])
def test_two_poles_against_the_lecture(ratio):
    # the feedforward zero is moved out of the way by a large load
    model = stage(cl=2000e-12)
    loop = model.beta * model.gm / model.load
    model = stage(cl=2000e-12, f2=ratio * loop / (2 * math.pi))
    times, wave, _ = response(model, 40 / loop, steps=8000)
    expected = lecture_two_pole(times, loop, ratio * loop)
    assert np.max(np.abs(wave - expected)) < 2e-3

    # settling time to 12 bits, against the same time read off the closed form
    dense = np.linspace(0, 40 / loop, 200001)
    closed = settling_time(dense, lecture_two_pole(dense, loop, ratio * loop), 0.0, 1.0, 0.025, 1.0)
    modelled = settling_time(times, wave, 0.0, 1.0, 0.025, 1.0)
    assert modelled == pytest.approx(closed, rel=0.02)


def test_critical_damping_settles_before_a_single_pole():
    model = stage(cl=2000e-12)
    loop = model.beta * model.gm / model.load
    single = 12 * math.log(2) / loop
    critical = stage(cl=2000e-12, f2=4 * loop / (2 * math.pi))
    times, wave, _ = response(critical, 40 / loop, steps=8000)
    assert settling_time(times, wave, 0.0, 1.0, 100 / 4096, 1.0) < single


def test_doublet_tail():
    # Pole-Zero Doublet: a zero at wz and a pole above it by g / CLeff leave a slow tail that
    # decays with wz. The lecture's amplitude (wp - wz) / (beta wu) holds for wz far below beta wu;
    # the exact one is the residue of the closed loop at its slow root.
    base = stage(cl=200e-12)
    loop = base.beta * base.gm / base.load
    zero = loop / 10
    conductance = 0.02 * zero * base.load
    pole = zero + conductance / base.load
    model = stage(cl=200e-12, doublets=[(conductance, zero / (2 * math.pi))])
    times, wave, _ = response(model, 30 / zero, steps=12000)

    slow, fast = sorted(np.roots([1, pole + loop, loop * zero]).real, reverse=True)
    residue = (slow + pole) / (slow - fast)
    lecture = (pole - zero) / loop
    assert residue == pytest.approx(lecture, rel=0.25)

    tail = (times > 15 / loop) & (times < 8 / zero)
    error = 1 - wave[tail]
    assert np.all(error > 0)
    slope, intercept = np.polyfit(times[tail], np.log(error), 1)
    assert slope == pytest.approx(slow, rel=0.01)
    assert math.exp(intercept) == pytest.approx(residue, rel=0.02)


def test_slew_then_settle():
    # a transconductor whose linear range Imax / gm is 1 mV slews over nearly the whole step
    model = stage(i_max=2e-6)
    tau = model.tau
    rate = model.i_max / model.load
    height = VIN * model.gain / 2
    final, times, wave = transient(model, VIN, 0.0, 1.2e-6, 12000, keep=True)
    half_wave = wave[0] / 2

    # the ramp runs at Imax / CLeff on each side
    middle = (half_wave > 0.3 * height) & (half_wave < 0.6 * height)
    assert np.polyfit(times[middle], half_wave[middle], 1)[0] == pytest.approx(rate, rel=0.005)

    # with a transconductor of Imax tanh(gm vx / Imax) the error e obeys de/dt = -rate
    # tanh(e / (rate tau)), whose solution from e0 is tau (ln sinh(e0 / E) - ln sinh(e / E)) with
    # E = rate tau: slewing at the rate, then one time constant. e0 includes the kick that the
    # step gives the output through Cf at the first instant.
    charges = np.array([[model.cs + model.cin + model.cf, -model.cf],
                        [-model.cf, model.cf + model.cl + model.cadc]])
    _, kick = np.linalg.solve(charges, [-model.cs * VIN / 2, 0.0])
    scale = rate * tau
    band = height * 0.025 / 100
    expected = tau * (math.log(math.sinh((height - kick) / scale)) - math.log(math.sinh(band / scale)))
    measured = settling_time(times, half_wave, 0.0, final[0] / 2, 0.025, final[0] / 2)
    assert measured == pytest.approx(expected, rel=0.01)

    # the hard-limited textbook form is shorter by about (1 - ln 2) tau
    hard = (height - kick - scale) / rate + tau * math.log(scale / band)
    assert measured - hard == pytest.approx((1 - math.log(2)) * tau, rel=0.2)


def test_static_gain_error_and_gain_against_swing():
    # Static Amplifier Errors: the gain falls by 1 / (A beta)
    flat = stage(gain_values=[1000.0, 1000.0])
    _, _, final = response(flat, 40 * flat.tau)
    assert final == pytest.approx(1 / (1 + 1 / (1000 * flat.beta)), rel=1e-5)

    # a gain that falls towards the top of the range compresses the large outputs
    sloped = stage(gain_levels=[0.0, 0.5, 1.0], gain_values=[1e6, 1e6, 200.0])
    small = transient(sloped, 0.01, 0.0, 40 * sloped.tau, 4000)[0] / 0.04
    large = transient(sloped, 0.25, 0.0, 40 * sloped.tau, 4000)[0] / 1.0
    assert small == pytest.approx(1, abs=1e-4)
    # 1 / A grows linearly from 0.5 to 1 V, so the input holding 1 V is about 1.25 mV
    assert 1 - large == pytest.approx(1.25e-3 / model_beta(sloped), rel=0.1)


def model_beta(model):
    return model.beta


def test_adc_capacitor_starts_at_the_previous_sample():
    model = stage(r_adc=2e3)
    start = transient(model, VIN, -0.4, 1e-12, 2, keep=True)[2][0][0]
    assert start == pytest.approx(-0.4)
    settled = transient(model, VIN, -0.4, 40 * model.tau, 4000)[0]
    assert settled == pytest.approx(VIN * model.gain, rel=1e-5)


def test_dynamic_range_of_a_noisy_record():
    sigma = 100e-6
    model = stage(noise={"input": sigma**2})
    noisy, clean = record(model, 1024, 101, 0.25, 40 * model.tau, 400, seed=1)
    expected = 20 * math.log10(0.25 * model.gain / math.sqrt(2) / (sigma * model.gain))
    assert snr_db(noisy, 101) == pytest.approx(expected, abs=0.3)
    assert np.max(np.abs(clean - 0.25 * model.gain * np.sin(2 * np.pi * 101 * np.arange(1024) / 1024))) < 1e-5


def test_spectrum_full_scale():
    count = 512
    tone = 0.5 * np.sin(2 * np.pi * 37 * np.arange(count) / count)
    power = spectrum_dbfs(tone, 1.0)
    assert power[37] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert np.max(np.delete(power, 37)) < -200


def test_figures_of_a_plain_stage():
    model = stage(noise={"input": (60e-6) ** 2}, r_series=100.0, r_adc=1.2e3, i_max=0.2e-3, f2=700e6)
    results, (times, wave), noisy = figures(model, 256, 31, 0.25, 241e-9, 1205, 1, 0.025)
    assert results["gain"] == pytest.approx(4, rel=1e-4)
    assert 8 * model.tau < results["settle_ns"] * 1e-9 < 15 * model.tau
    assert noisy.size == 256
    assert results["dr_db"] == pytest.approx(20 * math.log10(0.25 / math.sqrt(2) / 60e-6), abs=1.0)


@pytest.mark.parametrize("name, value", [
    ("cs", "four"), ("cf", float("nan")), ("gm", -1e-3), ("i_max", 0.0), ("r_adc", None),
    ("r_series", -1.0), ("f2", float("inf")), ("cl", True),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ModelError):
        stage(**{name: value})


def test_missing_parameter_fails():
    given = dict(PLAIN)
    del given["gm"]
    with pytest.raises(TypeError):
        Stage(**given)


@pytest.mark.parametrize("changes", [
    {"gain_levels": [1.0, -1.0]},
    {"gain_values": [1e6]},
    {"gain_values": [1e6, 0.5]},
    {"gain_values": [1e6, float("nan")]},
    {"doublets": [(1e-6,)]},
    {"doublets": [(1e-6, -5e6)]},
    {"noise": {"p2": -1e-12}},
    {"noise": {"p2": "loud"}},
])
def test_garbled_curve_or_term_fails(changes):
    with pytest.raises(ModelError):
        stage(**changes)


def test_no_noise_terms_fails():
    with pytest.raises(ModelError):
        stage().output_noise()


@pytest.mark.parametrize("arguments", [
    (float("nan"), 0.0, 1e-7, 100), (0.1, 0.0, 0.0, 100), (0.1, 0.0, 1e-7, 1), (0.1, 0.0, 1e-7, 10.5),
])
def test_bad_request_fails(arguments):
    with pytest.raises(ModelError):
        transient(stage(), *arguments)


def test_record_that_never_settles_fails():
    # with a very slow stage the step ends outside the band, and the settling time is unknown
    with pytest.raises(ModelError):
        step_settling_time(stage(gm=1e-6), 0.025, 0.25, 241e-9, 500)
