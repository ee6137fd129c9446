import math
from pathlib import Path

import numpy as np
import pytest

from notaboost import (
    MeasureError,
    average_current,
    decay_time_constant,
    edges,
    loop_gain_tian,
    periodic_drift_bound,
    phase_margin,
    read_wrdata,
    sample_at,
    settling_error_pct,
    settling_time,
    snr_db,
    thd_dbc,
    transfer_gain,
    worst,
)

CASES = Path(__file__).parent / "cases"

TRAN_TEXT = """\
 time            v(out)          i(v1)
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-09  5.00000000e-01 -1.00000000e-04
 2.00000000e-09  7.50000000e-01 -5.00000000e-05
"""


def write(tmp_path, text):
    path = tmp_path / "bench.dat"
    path.write_text(text)
    return path


# wrdata reader

def test_read_tran(tmp_path):
    data = read_wrdata(write(tmp_path, TRAN_TEXT))
    assert list(data) == ["time", "v(out)", "i(v1)"]
    assert data["v(out)"].dtype == float
    np.testing.assert_allclose(data["i(v1)"], [0, -1e-4, -5e-5])


def test_read_ac_from_ngspice():
    data = read_wrdata(CASES / "tian_loop.dat", ["i_iinj"])
    assert list(data) == ["frequency", "i_iinj"]
    assert data["frequency"].size == 121
    assert np.iscomplexobj(data["i_iinj"])
    assert data["i_iinj"][0] == pytest.approx(9.9950050014e-01 - 4.9956469053e-05j)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time  v(out)\n", "no data"),
    (TRAN_TEXT + " 3.0e-09  abc  1.0\n", "non-numeric"),
    (TRAN_TEXT + " 3.0e-09  nan  1.0\n", "NaN"),
    (TRAN_TEXT + " 3.0e-09  1.0\n", "fields"),
    (TRAN_TEXT + " 2.0e-09  1.0  1.0\n", "not strictly increasing"),
    (" time  v(out)  time  i(v1)\n 0 0 0 0\n", "wr_singlescale"),
    (" 0 0 0\n 1 1 1\n", "header"),
])
def test_read_rejects(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


def test_read_missing_vector(tmp_path):
    with pytest.raises(MeasureError, match="v\\(in\\)"):
        read_wrdata(write(tmp_path, TRAN_TEXT), ["v(out)", "v(in)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "absent.dat")


# sampling and current

def test_sample_at():
    t = [0.0, 1.0, 2.0]
    v = [0.0, 10.0, 30.0]
    assert sample_at(t, v, 1.5) == pytest.approx(20.0)
    np.testing.assert_allclose(sample_at(t, v, [0.0, 0.5, 2.0]), [0.0, 5.0, 30.0])
    with pytest.raises(MeasureError, match="outside"):
        sample_at(t, v, [1.0, 2.1])


def test_average_current_is_time_weighted():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    i = [0.0, 2.0, 2.0, 0.0, 0.0]
    assert average_current(t, i, 0.0, 4.0) == pytest.approx(1.0)
    assert average_current(t, i, 0.5, 3.5) == pytest.approx(1.25)
    with pytest.raises(MeasureError, match="outside"):
        average_current(t, i, 0.0, 4.5)
    with pytest.raises(MeasureError, match="empty"):
        average_current(t, i, 2.0, 2.0)


def test_worst():
    assert worst([3.0, 1.0, 2.0], "min") == 1.0
    assert worst([1.0, 3.0, 2.0], "min") == 1.0
    assert worst([3.0, 1.0, 2.0], "max") == 3.0
    assert worst([1.0, 2.0, 3.0], "max") == 3.0
    for values, kind in (([], "min"), ([1.0, math.nan], "max"), ([1.0], "typ")):
        with pytest.raises(MeasureError):
            worst(values, kind)


# thd

def tone(harmonics_dbc, count=64, cycles=7, spur_bin=None):
    n = np.arange(count)
    samples = 0.3 + np.sin(2 * np.pi * cycles * n / count + 0.4)
    for order, level in harmonics_dbc.items():
        samples += 10 ** (level / 20) * np.cos(2 * np.pi * order * cycles * n / count + order)
    if spur_bin is not None:
        samples += 1e-3 * np.sin(2 * np.pi * spur_bin * n / count)
    return samples


def test_thd_known_harmonics():
    # the 5th and 7th harmonics alias to bins 29 and 15 of 64
    levels = {2: -80.0, 3: -75.0, 5: -78.0, 7: -85.0}
    expected = 10 * np.log10(sum(10 ** (level / 10) for level in levels.values()))
    assert thd_dbc(tone(levels, spur_bin=3), 7) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("samples, cycles, message", [
    (tone({}, count=64, cycles=8), 8, "coprime"),
    (tone({}, count=64, cycles=33), 33, "Nyquist"),
    (tone({}, count=3, cycles=1), 1, "Nyquist"),
    (np.full(64, 0.5), 7, "fundamental is zero"),
    (tone({}, count=10, cycles=3), 3, "harmonic 9 folds onto bin 3"),
    (tone({}, count=9, cycles=4), 4, "harmonic 8 folds onto bin 4"),
    (np.where(np.arange(64) == 5, math.nan, tone({})), 7, "NaN"),
])
def test_thd_rejects(samples, cycles, message):
    with pytest.raises(MeasureError, match=message):
        thd_dbc(samples, cycles)


# settling

TAU = 10e-9
T_EDGE = 20e-9
SETTLE_0P025 = TAU * math.log(1 / 0.00025)


def step(height, start=0.0):
    t = np.arange(0, 2001) * TAU / 100
    rise = np.where(t < T_EDGE, 0.0, 1 - np.exp(-(t - T_EDGE) / TAU))
    return t, start + height * rise


@pytest.mark.parametrize("height, start", [(0.8, 0.0), (-0.8, 0.0), (-0.8, 0.8)])
def test_settling_time_of_exponential(height, start):
    t, v = step(height, start)
    result = settling_time(t, v, T_EDGE, start + height, 0.025, height)
    assert result == pytest.approx(SETTLE_0P025, rel=0.01)


def test_settling_from_before_the_edge():
    t, v = step(0.8)
    result = settling_time(t, v, 0.0, 0.8, 0.025, 0.8)
    assert result == pytest.approx(T_EDGE + SETTLE_0P025, rel=0.01)


def test_settling_error_at_instant():
    t, v = step(-0.8, 0.8)
    assert settling_error_pct(t, v, T_EDGE + 3 * TAU, 0.0, 0.8) == pytest.approx(
        100 * math.exp(-3), rel=1e-9)


def test_settling_exit_is_interpolated_on_the_right_side():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.2, 0.9, 1.0, 1.0]
    assert settling_time(t, v, 0.0, 1.0, 5.0, 1.0) == pytest.approx(2.5)
    assert settling_time(t, v, 3.0, 1.0, 5.0, 1.0) == 0.0


def test_settling_rejects():
    t, v = step(0.8)
    with pytest.raises(MeasureError, match="ends outside"):
        settling_time(t, v, T_EDGE, 0.0, 0.025, 0.8)
    with pytest.raises(MeasureError, match="ends outside"):
        settling_time(t[:500], v[:500], T_EDGE, 0.8, 0.025, 0.8)
    with pytest.raises(MeasureError, match="t_start"):
        settling_time(t, v, -1e-9, 0.8, 0.025, 0.8)
    with pytest.raises(MeasureError, match="reference is zero"):
        settling_time(t, v, T_EDGE, 0.8, 0.025, 0.0)
    with pytest.raises(MeasureError, match="reference is zero"):
        settling_error_pct(t, v, T_EDGE, 0.8, 0.0)


# loop gain and phase margin

F = np.logspace(0, 10, 201)


def poles(gain, *corners):
    s = 1j * F
    loop = gain * np.ones_like(s)
    for corner in corners:
        loop = loop / (1 + s / corner)
    return loop


def test_phase_margin_single_pole():
    margin, f_cross = phase_margin(F, poles(1000.0, 1e4))
    expected_cross = 1e4 * math.sqrt(1000.0 ** 2 - 1)
    assert f_cross == pytest.approx(expected_cross, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_cross / 1e4)), abs=0.5)


def test_phase_margin_two_poles():
    gain, first, second = 1000.0, 1e4, 2e7
    # |T| = 1 solved as a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    expected_cross = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(expected_cross / first) + math.atan(expected_cross / second))
    margin, f_cross = phase_margin(F, poles(gain, first, second))
    assert f_cross == pytest.approx(expected_cross, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_takes_last_falling_crossing():
    # a notch at 1 kHz pulls |T| below 1 well before the real crossover
    s = 1j * F
    notch = (1 + s / 1e3 / 50 + (s / 1e3) ** 2) / (1 + s / 1e3 * 5 + (s / 1e3) ** 2)
    loop = poles(100.0, 1e6) * notch
    assert np.abs(loop[F == 1e3]) < 1
    expected_cross = 1e6 * math.sqrt(100.0 ** 2 - 1)
    margin, f_cross = phase_margin(F, loop)
    assert f_cross == pytest.approx(expected_cross, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected_cross / 1e6)), abs=0.5)


def test_phase_margin_rejects():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(F, poles(0.5, 1e4))
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(F[:50], poles(1000.0, 1e4)[:50])
    with pytest.raises(MeasureError, match="NaN"):
        phase_margin(F, np.where(F > 1e5, math.nan, poles(1000.0, 1e4)))
    with pytest.raises(MeasureError, match="increasing"):
        phase_margin(F[::-1], poles(1000.0, 1e4))


def test_tian_against_simulated_loop():
    """tests/cases/tian_loop.dat was written by ngspice from this loop:

        e1 n1 0 b 0 -2000
        r1 n1 n2 1k
        c1 n2 0 15.915494309n
        e2 n3 0 n2 0 1
        r2 n3 n4 1k
        c2 n4 0 7.9577471546p
        e3 n5 0 n4 0 1
        ro n5 a 10k
        rin b 0 10k
        cin b 0 1p
        vprobe b a dc 0 ac 1
        iprobe 0 b dc 0 ac 0

    with ``ac dec 20 1k 1g`` run once as shown and once with vprobe at
    ac 0 and iprobe at ac 1. It holds v(b) of the first run as v_vinj and
    i(vprobe) of the second as i_iinj. The analytic loop gain is
    T = 2000 / ((1 + s/w1)(1 + s/w2)) * Zin / (Zin + 10k), with poles at
    10 kHz and 20 MHz and Zin = 10k parallel 1p.
    """
    data = read_wrdata(CASES / "tian_loop.dat", ["v_vinj", "i_iinj"])
    f = data["frequency"]
    loop = loop_gain_tian(data["v_vinj"], data["i_iinj"])

    s = 2j * np.pi * f
    z_in = 10e3 / (1 + s * 10e3 * 1e-12)
    expected = 2000 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 20e6))) * z_in / (z_in + 10e3)
    np.testing.assert_allclose(loop, expected, rtol=1e-6)

    # the voltage-injection ratio alone reads 2000 at DC, not 1000
    voltage_only = (1 - data["v_vinj"]) / data["v_vinj"]
    assert abs(voltage_only[0]) == pytest.approx(2000, rel=0.01)

    margin, _ = phase_margin(f, loop)
    f_dense = np.logspace(3, 9, 6001)
    s = 2j * np.pi * f_dense
    z_in = 10e3 / (1 + s * 10e3 * 1e-12)
    dense = 2000 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 20e6))) * z_in / (z_in + 10e3)
    assert margin == pytest.approx(phase_margin(f_dense, dense)[0], abs=0.5)


def test_tian_matches_double_injection_for_bilateral_break():
    # two-port seen from the break (currents into the network), with reverse transfer
    y11, y12, y21, y22 = 1e-4 + 2e-5j, 3e-3 - 1e-3j, -2e-5 + 4e-5j, 2e-4 + 1e-4j
    # probe: v(b) - v(a) = vprobe, i(vprobe) flows from b to a, iprobe into b
    circuit = np.array([[-1, 1, 0], [y11, y12, -1], [y21, y22, 1]])
    _, v_vinj, _ = np.linalg.solve(circuit, [1, 0, 0])
    _, _, i_iinj = np.linalg.solve(circuit, [0, 0, 1])

    t_voltage = (y12 + y22) / (y11 + y21)
    t_current = (y11 + y12) / (y21 + y22)
    expected = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
    assert loop_gain_tian([v_vinj], [i_iinj])[0] == pytest.approx(expected, rel=1e-9)


def test_tian_rejects():
    with pytest.raises(MeasureError, match="equal length"):
        loop_gain_tian([0.1, 0.2], [0.3])
    with pytest.raises(MeasureError, match="NaN"):
        loop_gain_tian([0.1, math.nan], [0.3, 0.4])
    with pytest.raises(MeasureError, match="infinite"):
        loop_gain_tian([0.5], [1.5])


# clock edges

def test_edges_of_a_clock():
    t = np.arange(1001) * 1e-9
    clock = np.where(np.arange(1001) % 500 < 250, 3.3, 0.0)
    rises = edges(t, clock, 1.65, rising=True)
    falls = edges(t, clock, 1.65, rising=False)
    assert np.allclose(rises, [499.5e-9, 999.5e-9], atol=1e-12)
    assert np.allclose(falls, [249.5e-9, 749.5e-9], atol=1e-12)


def test_edges_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    assert edges(t, np.array([0.0, 0.0, 4.0]), 1.0, rising=True)[0] == pytest.approx(1.25)
    assert edges(t, np.array([4.0, 4.0, 0.0]), 1.0, rising=False)[0] == pytest.approx(1.75)


def test_edges_reject_nan():
    with pytest.raises(MeasureError):
        edges(np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.5, rising=True)


# gain from a dc transfer curve

def test_transfer_gain_of_a_compressing_amplifier():
    # vin = vout/a0 + k vout^3, so the incremental gain is 1/(1/a0 + 3 k vout^2)
    a0, k = 1e5, 2e-6
    vout = np.arange(-21, 22) * 0.05
    vin = vout / a0 + k * vout**3
    for level in (-1.0, 0.0, 1.0):
        expected = 1 / (1 / a0 + 3 * k * level**2)
        assert transfer_gain(vout, vin, level, 0.06) == pytest.approx(expected, rel=0.01)
    assert transfer_gain(vout, vin, 1.0, 0.06) < 0.7 * a0


def test_transfer_gain_sign():
    vout = np.array([-0.1, 0.0, 0.1])
    assert transfer_gain(vout, -vout / 1e4, 0.0, 0.15) == pytest.approx(-1e4)


def test_transfer_gain_needs_both_sides():
    vout = np.array([0.9, 0.95, 1.0])
    with pytest.raises(MeasureError):
        transfer_gain(vout, vout / 1e4, 1.0, 0.06)


def test_transfer_gain_flat_input_fails():
    vout = np.array([-0.1, 0.0, 0.1])
    with pytest.raises(MeasureError):
        transfer_gain(vout, np.zeros(3), 0.0, 0.15)


# time constant of an exponential approach

def exponential(tau, final=1.0, step=-2.0, sign=1.0):
    t = np.linspace(0, 200e-9, 2001)
    return t, final + sign * step * np.exp(-t / tau)


def test_decay_time_constant_of_an_exponential():
    t, v = exponential(12e-9)
    assert decay_time_constant(t, v, 1.0, 20e-9, 120e-9) == pytest.approx(12e-9, rel=1e-6)


def test_decay_time_constant_tells_a_factor_of_two():
    t, v = exponential(24e-9)
    assert decay_time_constant(t, v, 1.0, 20e-9, 120e-9) == pytest.approx(24e-9, rel=1e-6)


def test_decay_time_constant_from_above_and_below():
    t, v = exponential(10e-9, sign=-1.0)
    assert decay_time_constant(t, v, 1.0, 20e-9, 120e-9) == pytest.approx(10e-9, rel=1e-6)


def test_decay_time_constant_of_a_wrong_final_value_fails():
    # the error crosses zero when the final value is taken from the wrong side of the curve
    t, v = exponential(10e-9)
    with pytest.raises(MeasureError):
        decay_time_constant(t, v, v[1200], 20e-9, 180e-9)


def test_decay_time_constant_of_a_rising_error_fails():
    t = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        decay_time_constant(t, 1.0 + 1e-3 * np.exp(t / 50e-9), 1.0, 20e-9, 120e-9)


def test_decay_time_constant_needs_points_and_a_window():
    t, v = exponential(10e-9)
    with pytest.raises(MeasureError):
        decay_time_constant(t, v, 1.0, 20e-9, 20.2e-9)
    with pytest.raises(MeasureError):
        decay_time_constant(t, v, 1.0, 120e-9, 20e-9)
    with pytest.raises(MeasureError):
        decay_time_constant(t, v, 1.0, 20e-9, 300e-9)


def test_decay_time_constant_rejects_nan():
    t, v = exponential(10e-9)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        decay_time_constant(t, v, 1.0, 20e-9, 120e-9)


def test_snr_of_a_tone_in_known_noise():
    count, cycles, sigma = 4096, 449, 1e-3
    index = np.arange(count)
    noise = np.random.default_rng(7).standard_normal(count) * sigma
    tone = np.sin(2 * np.pi * cycles * index / count)
    expected = 20 * math.log10((1 / math.sqrt(2)) / sigma)
    assert snr_db(tone + noise, cycles) == pytest.approx(expected, abs=0.2)
    # twice the noise costs 6 dB
    assert snr_db(tone + 2 * noise, cycles) == pytest.approx(expected - 6.02, abs=0.2)


def test_snr_leaves_out_harmonics_and_dc():
    count, cycles = 1024, 31
    index = np.arange(count)
    tone = np.sin(2 * np.pi * cycles * index / count)
    noise = np.random.default_rng(3).standard_normal(count) * 1e-4
    distorted = tone + 0.01 * np.sin(2 * np.pi * 3 * cycles * index / count) + 0.5 + noise
    assert snr_db(distorted, cycles) == pytest.approx(snr_db(tone + noise, cycles), abs=0.05)


def test_snr_of_a_silent_record_fails():
    with pytest.raises(MeasureError):
        snr_db(np.zeros(64), 7)


@pytest.mark.parametrize("samples, cycles", [
    (np.full(64, np.nan), 7), (np.ones((8, 8)), 7), (np.arange(64.0), 8), (np.arange(64.0), 40),
])
def test_snr_garbled_record_fails(samples, cycles):
    with pytest.raises(MeasureError):
        snr_db(samples, cycles)


# drift still to come in a periodically clocked circuit

def geometric(limit, step, ratio, count=6):
    return [limit - step * ratio**period for period in range(count)]


@pytest.mark.parametrize("ratio", [0.3, 0.6])
def test_drift_bound_of_a_geometric_approach_reaches_the_limit(ratio):
    values = geometric(1.5, 2e-3, ratio)
    last, drift = periodic_drift_bound(values)
    assert last == values[-1]
    assert last + drift == pytest.approx(1.5, abs=1e-12)


def test_drift_bound_from_above_and_below():
    falling = geometric(1.5, -2e-3, 0.5)
    last, drift = periodic_drift_bound(falling)
    assert last - drift == pytest.approx(1.5, abs=1e-12)


def test_drift_bound_tells_a_slower_approach():
    # the same last step with twice the share left per period leaves twice and more the drift
    _, fast = periodic_drift_bound([1.0, 1.0 + 4e-4, 1.0 + 6e-4])
    _, slow = periodic_drift_bound([1.0, 1.0 + 2.67e-4, 1.0 + 4.67e-4])
    assert fast == pytest.approx(2e-4, rel=1e-6)
    assert slow > 2 * fast


def test_drift_bound_of_a_settled_node_is_its_last_step():
    assert periodic_drift_bound([1.1, 1.1 + 3e-6, 1.1 + 2e-6]) == pytest.approx((1.1 + 2e-6, 1e-6))


def test_drift_bound_of_an_oscillating_approach():
    values = [1.5 + 1e-3 * (-0.5) ** period for period in range(6)]
    last, drift = periodic_drift_bound(values)
    assert abs(last - 1.5) <= drift


@pytest.mark.parametrize("values", [
    [1.0, 1.001, 1.0019],          # too slow to bound within the record
    [1.0, 1.001, 1.003],           # growing
    [1.0, 1.0, 1.001],             # a step out of a still record
])
def test_drift_bound_refuses_a_record_that_has_not_settled(values):
    with pytest.raises(MeasureError):
        periodic_drift_bound(values)


@pytest.mark.parametrize("values", [[1.0, 1.001], [1.0, np.nan, 1.0, 1.0], "abc", [[1.0, 1.0], [1.0, 1.0]]])
def test_drift_bound_garbled_record_fails(values):
    with pytest.raises(MeasureError):
        periodic_drift_bound(values)
