import math

import numpy as np
import pytest

from mamelo.measure import (
    MeasurementError,
    attenuation_db,
    crossing_time,
    cutoff_hz,
    gain_db_at,
    integrated_noise,
    largest,
    logic_high,
    overshoot_pct,
    settle_time,
    snr_db,
    thd_dbc,
    tone_amplitude,
    tone_amplitudes,
    tone_ratio_db,
)


def butterworth2(freq, fc, gain=1.0):
    return gain / np.sqrt(1.0 + (freq / fc) ** 4)


def biquad_magnitude(freq, f0, q):
    u = freq / f0
    return 1.0 / np.sqrt((1.0 - u**2) ** 2 + (u / q) ** 2)


def uneven_time(t_stop, points, seed=1):
    """A strictly increasing time axis with uneven steps, like a variable-step transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps))) * t_stop / steps.sum()


def second_order_step(t, t_step, initial, final, f0, q):
    zeta = 1.0 / (2.0 * q)
    wn = 2.0 * math.pi * f0
    wd = wn * math.sqrt(1.0 - zeta**2)
    tau = np.clip(t - t_step, 0.0, None)
    unit = 1.0 - np.exp(-zeta * wn * tau) * (
        np.cos(wd * tau) + zeta / math.sqrt(1.0 - zeta**2) * np.sin(wd * tau))
    return initial + (final - initial) * unit


SWEEP = np.logspace(5, 9, 401)


# Cutoff and attenuation

@pytest.mark.parametrize("fc", [7e6, 10e6, 13.5e6])
def test_cutoff_of_butterworth(fc):
    gain = butterworth2(SWEEP, fc, gain=0.8)
    assert cutoff_hz(SWEEP, gain, 1e5) == pytest.approx(fc, rel=1e-3)


def test_cutoff_accepts_complex_response():
    s = 1j * SWEEP / 10e6
    response = 1.0 / (s**2 + math.sqrt(2.0) * s + 1.0)
    assert cutoff_hz(SWEEP, response, 1e5) == pytest.approx(10e6, rel=1e-3)


def test_cutoff_past_peaking():
    # Q = 2 peaks near f0 and falls through -3 dB above it
    q = 2.0
    a = 2.0 - 1.0 / q**2
    expected = 10e6 * math.sqrt((a + math.sqrt(a**2 + 4.0)) / 2.0)
    freq = np.logspace(5, 9, 801)
    assert cutoff_hz(freq, biquad_magnitude(freq, 10e6, q), 1e5) == pytest.approx(expected, rel=1e-3)


def test_cutoff_takes_first_crossing_in_log_frequency():
    freq = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
    gain_db = np.array([0.0, -1.0, -6.0, -1.0, -10.0])
    fraction = (-10 * math.log10(2) + 1.0) / (-6.0 + 1.0)
    expected = 2.0 ** (1.0 + fraction)
    assert cutoff_hz(freq, 10 ** (gain_db / 20), 1.0) == pytest.approx(expected, rel=1e-9)


def test_cutoff_reference_inside_sweep():
    gain = butterworth2(SWEEP, 10e6)
    shifted = cutoff_hz(SWEEP, gain, 5e6)
    reference_db = 20 * math.log10(butterworth2(5e6, 10e6))
    target = 10 ** ((reference_db - 10 * math.log10(2)) / 20)
    expected = 10e6 * (1 / target**2 - 1) ** 0.25
    assert shifted == pytest.approx(expected, rel=2e-3)
    assert shifted > 10e6


def test_cutoff_without_3db_drop_fails():
    freq = np.logspace(5, math.log10(8e6), 40)
    with pytest.raises(MeasurementError, match="never falls"):
        cutoff_hz(freq, butterworth2(freq, 10e6), 1e5)


@pytest.mark.parametrize("bad", ["nan", "short", "zero", "order", "length"])
def test_cutoff_rejects_bad_data(bad):
    freq = SWEEP.copy()
    gain = butterworth2(freq, 10e6)
    if bad == "nan":
        gain[30] = np.nan
    elif bad == "short":
        freq, gain = freq[:1], gain[:1]
    elif bad == "zero":
        gain[50] = 0.0
    elif bad == "order":
        freq[[20, 21]] = freq[[21, 20]]
    elif bad == "length":
        gain = gain[:-1]
    with pytest.raises(MeasurementError):
        cutoff_hz(freq, gain, 1e5)


def test_cutoff_reference_outside_sweep_fails():
    with pytest.raises(MeasurementError, match="outside"):
        cutoff_hz(SWEEP, butterworth2(SWEEP, 10e6), 1e4)


def test_gain_at_frequency():
    gain = butterworth2(SWEEP, 10e6, gain=2.0)
    assert gain_db_at(SWEEP, gain, 1e5) == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    expected = 20 * math.log10(2.0) - 10 * math.log10(17.0)
    assert gain_db_at(SWEEP, gain, 20e6) == pytest.approx(expected, abs=0.01)
    with pytest.raises(MeasurementError):
        gain_db_at(SWEEP, gain, 2e9)


def test_attenuation_at_twice_cutoff():
    gain = butterworth2(SWEEP, 10e6, gain=0.5)
    assert attenuation_db(SWEEP, gain, 1e5, 20e6) == pytest.approx(12.30, abs=0.01)
    assert attenuation_db(SWEEP, gain, 20e6, 1e5) == pytest.approx(-12.30, abs=0.01)
    assert attenuation_db(SWEEP, gain, 1e5, 30e6) == pytest.approx(10 * math.log10(82), abs=0.01)


def test_attenuation_rejects_nan():
    gain = butterworth2(SWEEP, 10e6)
    gain[-1] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        attenuation_db(SWEEP, gain, 1e5, 20e6)


# Spectra

F0 = 1e6
T_SETTLE = 3e-6


def distorted_sine(t, amplitudes, phases=None, offset=0.4):
    """Harmonic n of F0 with amplitude amplitudes[n - 1], after a start-up tail that dies before T_SETTLE."""
    phases = phases or [0.3 * n for n in range(len(amplitudes))]
    x = offset + sum(a * np.sin(2 * np.pi * (n + 1) * F0 * t + p)
                     for n, (a, p) in enumerate(zip(amplitudes, phases)))
    return x + 0.5 * np.exp(-t / 0.1e-6)


@pytest.fixture(scope="module")
def tone_time():
    return uneven_time(15e-6, 60001)


def test_thd_of_known_harmonics(tone_time):
    x = distorted_sine(tone_time, [0.3, 0.003, 0.0015])
    expected = 20 * math.log10(math.hypot(0.003, 0.0015) / 0.3)
    assert thd_dbc(tone_time, x, F0, T_SETTLE, 10) == pytest.approx(expected, abs=0.1)


def test_thd_counts_harmonics_up_to_the_limit(tone_time):
    x = distorted_sine(tone_time, [1.0, 0, 0, 0, 0, 0, 0, 0.01])
    assert thd_dbc(tone_time, x, F0, T_SETTLE, 10, harmonics=8) == pytest.approx(-40.0, abs=0.1)
    assert thd_dbc(tone_time, x, F0, T_SETTLE, 10, harmonics=7) < -70.0


def test_thd_bigger_harmonic_reads_higher(tone_time):
    low = thd_dbc(tone_time, distorted_sine(tone_time, [1.0, 0.001]), F0, T_SETTLE, 10)
    high = thd_dbc(tone_time, distorted_sine(tone_time, [1.0, 0.002]), F0, T_SETTLE, 10)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)


def test_thd_on_wrong_frequency_fails(tone_time):
    x = distorted_sine(tone_time, [0.0, 0.3, 0.01])
    with pytest.raises(MeasurementError, match="check f0"):
        thd_dbc(tone_time, x, F0, T_SETTLE, 10)


@pytest.mark.parametrize("bad", ["window", "before", "nan", "periods", "order"])
def test_thd_rejects_bad_input(tone_time, bad):
    t = tone_time.copy()
    x = distorted_sine(t, [1.0, 0.01])
    t_start, periods = T_SETTLE, 10
    if bad == "window":
        periods = 13
    elif bad == "before":
        t_start = -1e-6
    elif bad == "nan":
        x[40000] = np.nan
    elif bad == "periods":
        periods = 2.5
    elif bad == "order":
        t[100] = t[99]
    with pytest.raises(MeasurementError):
        thd_dbc(t, x, F0, t_start, periods)


def two_tone(t, amplitude_a, amplitude_b):
    return (0.1 + amplitude_a * np.sin(2 * np.pi * 30e6 * t + 0.7)
            + amplitude_b * np.sin(2 * np.pi * 1e6 * t + 0.2))


@pytest.fixture(scope="module")
def fast_time():
    return uneven_time(3e-6, 150001, seed=2)


def test_tone_amplitude(fast_time):
    x = two_tone(fast_time, 0.05, 0.3)
    assert tone_amplitude(fast_time, x, 1e6, 1e-6, 2) == pytest.approx(0.3, rel=1e-3)
    assert tone_amplitude(fast_time, x, 30e6, 1e-6, 60) == pytest.approx(0.05, rel=1e-3)


def test_tone_ratio_both_orders(fast_time):
    x = two_tone(fast_time, 0.03, 0.3)
    assert tone_ratio_db(fast_time, x, 30e6, 1e6, 1e-6, 2e-6) == pytest.approx(-20.0, abs=0.05)
    assert tone_ratio_db(fast_time, x, 1e6, 30e6, 1e-6, 2e-6) == pytest.approx(20.0, abs=0.05)


def test_tone_ratio_needs_whole_periods(fast_time):
    x = two_tone(fast_time, 0.03, 0.3)
    with pytest.raises(MeasurementError, match="whole"):
        tone_ratio_db(fast_time, x, 30e6, 1e6, 1e-6, 1.5e-6)


# Noise

NOISE_SWEEP = np.logspace(0, 9, 181)


def test_flat_noise():
    density = np.full(NOISE_SWEEP.size, 10e-9)
    expected = 10e-9 * math.sqrt(10e6 - 1e3)
    assert integrated_noise(NOISE_SWEEP, density, 1e3, 10e6) == pytest.approx(expected, rel=1e-9)


def test_noise_band_edges_between_points():
    # density squared rising linearly in f, which the trapezoid rule integrates exactly
    slope = 4e-24
    density = np.sqrt(slope * NOISE_SWEEP)
    f_low, f_high = 1.234e3, 7.654e6
    expected = math.sqrt(slope / 2 * (f_high**2 - f_low**2))
    assert integrated_noise(NOISE_SWEEP, density, f_low, f_high) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("band", [(0.5, 1e6), (1e3, 2e9), (1e6, 1e3), (1e3, 1e3)])
def test_noise_band_must_lie_in_data(band):
    density = np.full(NOISE_SWEEP.size, 10e-9)
    with pytest.raises(MeasurementError):
        integrated_noise(NOISE_SWEEP, density, *band)


def test_noise_rejects_nan_and_negative():
    density = np.full(NOISE_SWEEP.size, 10e-9)
    density[90] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        integrated_noise(NOISE_SWEEP, density, 1e3, 10e6)
    density[90] = -1e-9
    with pytest.raises(MeasurementError, match="negative"):
        integrated_noise(NOISE_SWEEP, density, 1e3, 10e6)


def test_snr():
    assert snr_db(0.3, 300e-6) == pytest.approx(60.0)
    assert snr_db(300e-6, 0.3) == pytest.approx(-60.0)
    with pytest.raises(MeasurementError):
        snr_db(0.3, 0.0)
    with pytest.raises(MeasurementError):
        snr_db(float("nan"), 1e-3)


# Settling

TAU = 2e-6


def exponential_settle(t, t0, start, final):
    return np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / TAU))


@pytest.mark.parametrize("tolerance", [0.01, 0.001])
def test_settle_rising(tolerance):
    t = np.linspace(0, 60e-6, 30001)
    x = exponential_settle(t, 5e-6, 0.0, 1.0)
    expected = TAU * math.log(1 / tolerance)
    assert settle_time(t, x, 1.0, tolerance, t0=5e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_band_is_relative_to_final():
    t = np.linspace(0, 60e-6, 30001)
    x = exponential_settle(t, 0.0, 3.0, 2.0)
    expected = TAU * math.log(1 / 0.02)
    assert settle_time(t, x, 2.0, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settle_takes_last_entry_into_band():
    t = np.arange(6) * 1e-6
    x = np.array([0.0, 0.995, 1.5, 1.0, 1.0, 1.0])
    assert settle_time(t, x, 1.0, 0.01) == pytest.approx(2e-6 + 0.98e-6, rel=1e-9)


def test_settle_failures():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError, match="end"):
        settle_time(t, exponential_settle(t, 0.0, 0.0, 1.0), 1.0, 0.001)
    with pytest.raises(MeasurementError, match="inside the band"):
        settle_time(t, np.full(t.size, 1.0), 1.0, 0.01)
    with pytest.raises(MeasurementError):
        settle_time(t, np.zeros(t.size), 0.0, 0.01)
    x = exponential_settle(t, 0.0, 0.0, 1.0)
    x[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        settle_time(t, x, 1.0, 0.5)


# Step response

STEP_TIME = np.linspace(0, 2e-6, 40001)


@pytest.mark.parametrize("initial, final", [(0.5, 1.5), (1.5, 0.5), (-0.2, -0.21)])
def test_overshoot_butterworth(initial, final):
    x = second_order_step(STEP_TIME, 0.2e-6, initial, final, 10e6, 1 / math.sqrt(2))
    assert overshoot_pct(STEP_TIME, x, 0.2e-6) == pytest.approx(100 * math.exp(-math.pi), abs=0.01)


@pytest.mark.parametrize("initial, final", [(0.0, 1.0), (1.0, 0.0)])
def test_overshoot_q_of_one(initial, final):
    x = second_order_step(STEP_TIME, 0.2e-6, initial, final, 10e6, 1.0)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert overshoot_pct(STEP_TIME, x, 0.2e-6) == pytest.approx(expected, abs=0.01)


def test_overshoot_of_first_order_step_is_zero():
    x = np.where(STEP_TIME < 0.2e-6, 1.0, 1.0 - 0.3 * (1 - np.exp(-(STEP_TIME - 0.2e-6) / 20e-9)))
    assert overshoot_pct(STEP_TIME, x, 0.2e-6) == 0.0


def test_overshoot_rejects_flat_and_noisy_steps():
    with pytest.raises(MeasurementError, match="too small"):
        overshoot_pct(STEP_TIME, np.full(STEP_TIME.size, 0.7), 0.2e-6)
    rng = np.random.default_rng(3)
    x = second_order_step(STEP_TIME, 0.2e-6, 0.0, 1e-3, 10e6, 0.707) + rng.normal(0, 1e-3, STEP_TIME.size)
    with pytest.raises(MeasurementError, match="too small"):
        overshoot_pct(STEP_TIME, x, 0.2e-6)
    with pytest.raises(MeasurementError):
        overshoot_pct(STEP_TIME[:2], np.array([0.0, 1.0]), 0.0)


# Crossings

def test_crossing_rising_and_falling():
    t = uneven_time(3e-6, 30001, seed=4)
    x = np.sin(2 * np.pi * F0 * t)
    period = 1 / F0
    assert crossing_time(t, x, 0.5) == pytest.approx(period / 12, rel=1e-4)
    assert crossing_time(t, x, 0.5, rising=False) == pytest.approx(5 * period / 12, rel=1e-4)
    assert crossing_time(t, x, 0.5, after=0.5 * period) == pytest.approx(13 * period / 12, rel=1e-4)
    assert crossing_time(t, x, -0.5, rising=False, after=period) == pytest.approx(
        period + 7 * period / 12, rel=1e-4)


def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([0.0, 0.2, 1.0, 0.0])
    assert crossing_time(t, x, 0.6) == pytest.approx(1.5)
    assert crossing_time(t, x, 0.6, rising=False) == pytest.approx(2.4)


def test_crossing_missing_fails():
    t = np.linspace(0, 1e-6, 101)
    x = np.sin(2 * np.pi * F0 * t)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing_time(t, x, 1.5)
    with pytest.raises(MeasurementError):
        crossing_time(t, x, 0.5, after=2e-6)
    with pytest.raises(MeasurementError):
        crossing_time(t[:1], x[:1], 0.5)


# Largest value

def test_largest_either_order():
    assert largest({"a": 1, "b": 2}) == ("b", 2.0)
    assert largest({"a": 2, "b": 1}) == ("a", 2.0)


def test_largest_vce_of_instances():
    vce = {"xcore.xq1a": 1.21, "xcore.xq2c": 1.43, "xcore.xq01b": -0.2, "xcore.xqin3": 1.39}
    assert largest(vce) == ("xcore.xq2c", 1.43)


@pytest.mark.parametrize("values", [{}, {"a": 1.0, "b": float("nan")}, {"a": "1.2"}, [("a", 1.0)]])
def test_largest_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        largest(values)


# Response from a multi-tone transient

TONES_HZ = np.concatenate(([0.25e6], np.arange(5e6, 30e6 + 1, 0.25e6)))


def butterworth_tones(t, fc):
    """20 uA dc and 0.1 uA tones shaped by a second-order Butterworth low-pass at fc."""
    gains = 1.0 / np.sqrt(1.0 + (TONES_HZ / fc) ** 4)
    phases = -np.pi * np.arange(TONES_HZ.size) ** 2 / TONES_HZ.size
    x = np.full_like(t, 20e-6)
    for f, g, phase in zip(TONES_HZ, gains, phases):
        x += 0.1e-6 * g * np.sin(2 * np.pi * f * t + phase)
    return x, 0.1e-6 * gains


def test_tone_amplitudes_give_the_response():
    t = uneven_time(5e-6, 20001, seed=4)
    x, expected = butterworth_tones(t, 10.03e6)
    amplitudes = tone_amplitudes(t, x, TONES_HZ, 1e-6, 4e-6)
    assert amplitudes == pytest.approx(expected, rel=2e-3)
    # cutoff and attenuation at twice the cutoff, read from the tones alone
    fc = cutoff_hz(TONES_HZ, amplitudes, 0.25e6)
    assert fc == pytest.approx(10.03e6, rel=2e-3)
    assert attenuation_db(TONES_HZ, amplitudes, 0.25e6, 2 * fc) == pytest.approx(
        10 * math.log10(17), abs=0.03)


def test_tone_amplitudes_tell_two_cutoffs_apart():
    t = uneven_time(5e-6, 20001, seed=5)
    low, _ = butterworth_tones(t, 9.0e6)
    high, _ = butterworth_tones(t, 11.0e6)
    fc_low = cutoff_hz(TONES_HZ, tone_amplitudes(t, low, TONES_HZ, 1e-6, 4e-6), 0.25e6)
    fc_high = cutoff_hz(TONES_HZ, tone_amplitudes(t, high, TONES_HZ, 1e-6, 4e-6), 0.25e6)
    assert fc_low == pytest.approx(9.0e6, rel=2e-3)
    assert fc_high == pytest.approx(11.0e6, rel=2e-3)


@pytest.mark.parametrize("freqs, duration, message", [
    ([1e6, 1.1e6], 4e-6, "whole number"),
    ([2e6, 1e6], 4e-6, "increasing"),
    ([], 4e-6, "freqs"),
    ([0.0, 1e6], 4e-6, "above 0"),
])
def test_tone_amplitudes_refuse_bad_tones(freqs, duration, message):
    t = uneven_time(5e-6, 2001, seed=6)
    with pytest.raises(MeasurementError, match=message):
        tone_amplitudes(t, np.sin(2 * np.pi * 1e6 * t), freqs, 1e-6, duration)


def test_tone_amplitudes_refuse_a_short_record():
    t = uneven_time(3e-6, 2001, seed=7)
    with pytest.raises(MeasurementError, match="runs past"):
        tone_amplitudes(t, np.sin(2 * np.pi * 1e6 * t), [1e6], 1e-6, 4e-6)


def test_logic_high_at_half_supply():
    assert logic_high(0.72, 1.2) == 1
    assert logic_high(0.48, 1.2) == 0
    # the threshold follows the supply, so 0.65 V is high at 1.08 V and low at 1.32 V
    assert logic_high(0.65, 1.08) == 1
    assert logic_high(0.65, 1.32) == 0


@pytest.mark.parametrize("level, supply", [(float("nan"), 1.2), ("1.2", 1.2), (0.6, 0.0), (0.6, -1.2)])
def test_logic_high_rejects(level, supply):
    with pytest.raises(MeasurementError):
        logic_high(level, supply)
