"""Figures of the Mamelo benches, measured from simulated waveforms."""

import math
from collections.abc import Mapping

import numpy as np
from scipy.integrate import trapezoid

HALF_POWER_DB = 10.0 * math.log10(2.0)

# uniform grid for the FFT, per period of the fastest tone
SAMPLES_PER_PERIOD = 256


class MeasurementError(ValueError):
    """Raised when a waveform cannot give the figure asked for."""


# Input checks

def _samples(label, values, min_length=2):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasurementError(f"{label}: not an array ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{label}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_length:
        raise MeasurementError(f"{label}: {array.size} points, at least {min_length} needed")
    if not (np.issubdtype(array.dtype, np.number) and not np.issubdtype(array.dtype, np.bool_)):
        raise MeasurementError(f"{label}: not numeric (dtype {array.dtype})")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasurementError(f"{label}: NaN or inf at index {bad}")
    return array


def _real(label, values, min_length=2):
    array = _samples(label, values, min_length)
    if np.iscomplexobj(array):
        raise MeasurementError(f"{label}: complex values where real ones are expected")
    return array.astype(float)


def _axis(label, values, min_length=2):
    axis = _real(label, values, min_length)
    steps = np.diff(axis)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise MeasurementError(
            f"{label}: not strictly increasing at index {bad + 1} "
            f"({axis[bad]:g} then {axis[bad + 1]:g})")
    return axis


def _pair(x_label, x, y_label, y, min_length=2):
    x = _axis(x_label, x, min_length)
    y = _real(y_label, y, min_length)
    if x.size != y.size:
        raise MeasurementError(f"{x_label} has {x.size} points but {y_label} has {y.size}")
    return x, y


def _scalar(label, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasurementError(f"{label}: expected a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{label}: {value} is not finite")
    if positive and value <= 0:
        raise MeasurementError(f"{label}: must be positive, got {value:g}")
    return value


def _within(label, value, axis, axis_label):
    # The simulator writes sweep ends rounded, so accept a value that lies
    # beyond an end by a part in 1e9 and clamp it onto the data.
    low = axis[0] - 1e-9 * abs(axis[0])
    high = axis[-1] + 1e-9 * abs(axis[-1])
    if value < low or value > high:
        raise MeasurementError(
            f"{label} = {value:g} lies outside {axis_label} ({axis[0]:g} to {axis[-1]:g})")
    return min(max(value, axis[0]), axis[-1])


# Frequency response

def _response_db(freq, gain):
    freq = _axis("freq", freq)
    magnitude = _samples("gain", gain)
    if magnitude.size != freq.size:
        raise MeasurementError(f"freq has {freq.size} points but gain has {magnitude.size}")
    magnitude = np.abs(magnitude).astype(float)
    if freq[0] <= 0:
        raise MeasurementError(f"freq: must be positive, starts at {freq[0]:g}")
    if np.any(magnitude <= 0):
        bad = int(np.flatnonzero(magnitude <= 0)[0])
        raise MeasurementError(f"gain: zero magnitude at {freq[bad]:g} Hz")
    return np.log10(freq), 20.0 * np.log10(magnitude)


def _db_at(log_freq, gain_db, at_freq, label):
    at_freq = _scalar(label, at_freq, positive=True)
    log_at = _within(label, math.log10(at_freq), log_freq, "the swept range in log10(Hz)")
    return float(np.interp(log_at, log_freq, gain_db))


def gain_db_at(freq, gain, at_freq):
    """Gain in dB at at_freq, interpolated in dB against log frequency.

    gain is the linear magnitude. A complex response is accepted and its
    magnitude is used.
    """
    log_freq, gain_db = _response_db(freq, gain)
    return _db_at(log_freq, gain_db, at_freq, "at_freq")


def attenuation_db(freq, gain, ref_freq, at_freq):
    """How far the response at at_freq lies below the gain at ref_freq, in dB."""
    log_freq, gain_db = _response_db(freq, gain)
    reference = _db_at(log_freq, gain_db, ref_freq, "ref_freq")
    return reference - _db_at(log_freq, gain_db, at_freq, "at_freq")


def cutoff_hz(freq, gain, ref_freq):
    """First frequency above ref_freq where a low-pass falls 3.01 dB below its gain at ref_freq.

    The crossing is interpolated linearly in dB against log frequency.
    """
    log_freq, gain_db = _response_db(freq, gain)
    log_ref = math.log10(_scalar("ref_freq", ref_freq, positive=True))
    log_ref = _within("ref_freq", log_ref, log_freq, "the swept range in log10(Hz)")
    target = float(np.interp(log_ref, log_freq, gain_db)) - HALF_POWER_DB

    # walk up from the reference point
    above = log_freq > log_ref
    points_f = np.concatenate(([log_ref], log_freq[above]))
    points_db = np.concatenate(([target + HALF_POWER_DB], gain_db[above]))
    below = np.flatnonzero(points_db <= target)
    if below.size == 0:
        raise MeasurementError(
            f"the response never falls {HALF_POWER_DB:.4f} dB below its gain at "
            f"{ref_freq:g} Hz, up to the end of the sweep at {10 ** log_freq[-1]:g} Hz")
    k = int(below[0])
    f_start, f_end = points_f[k - 1], points_f[k]
    db_start, db_end = points_db[k - 1], points_db[k]
    log_cut = f_start + (target - db_start) * (f_end - f_start) / (db_end - db_start)
    return float(10.0 ** log_cut)


# Loop gain

def _complex(label, values, size):
    array = _samples(label, values)
    if array.size != size:
        raise MeasurementError(f"{label} has {array.size} points, expected {size}")
    return array.astype(complex)


def loop_gain(return_v, drive_v, source_i):
    """Loop gain of a loop broken by a 0 V source, from two .ac runs (Middlebrook's double injection).

    The source runs from the drive node (+), which feeds the loop, to the return
    node (-), where the loop comes back. In the first run it carries 1 V ac:
    return_v and drive_v are the node voltages of that run. In the second it
    carries none and 1 A ac is injected into the return node: source_i is the
    current that ngspice reports through the source in that run. A negative
    feedback loop gives a positive real gain at low frequency.
    """
    size = _samples("return_v", return_v).size
    return_v = _complex("return_v", return_v, size)
    drive_v = _complex("drive_v", drive_v, size)
    source_i = _complex("source_i", source_i, size)
    if np.any(drive_v == 0) or np.any(source_i == 0):
        raise MeasurementError("the drive voltage or the source current is zero, so the break is open")
    voltage_ratio = -return_v / drive_v
    into_drive = -source_i
    current_ratio = (1.0 - into_drive) / into_drive
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin_deg(freq, gain):
    """(phase margin in degrees, frequency) at the worst 0 dB crossing of a loop gain.

    gain is complex and positive real at the lowest frequency for negative
    feedback. A loop that never rises above or never falls below 0 dB has no
    margin to give and fails, as does one that is regenerative at the lowest
    frequency.
    """
    freq = _axis("freq", freq)
    gain = _complex("gain", gain, freq.size)
    if freq[0] <= 0:
        raise MeasurementError(f"freq: must be positive, starts at {freq[0]:g}")
    if np.any(gain == 0):
        raise MeasurementError("gain: zero at some frequency")
    gain_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90.0:
        raise MeasurementError(
            f"the loop gain's phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, so the loop is not negative feedback there")
    if gain_db[0] <= 0:
        raise MeasurementError(f"the loop gain is {gain_db[0]:.2f} dB at {freq[0]:g} Hz, never above 0 dB")
    sign = np.sign(gain_db)
    crossings = np.flatnonzero(sign[:-1] != sign[1:])
    if crossings.size == 0:
        raise MeasurementError(f"the loop gain never falls to 0 dB up to {freq[-1]:g} Hz")
    margins = []
    log_freq = np.log10(freq)
    for k in crossings:
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        at = 10.0 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
        margins.append((float(180.0 + phase[k] + share * (phase[k + 1] - phase[k])), float(at)))
    return min(margins)


# Spectra of transients

def _resample(t, x, t_start, duration, samples):
    """Uniform samples of x over [t_start, t_start + duration), end point left out."""
    t, x = _pair("t", t, "x", x)
    t_start = _scalar("t_start", t_start)
    if t_start < t[0]:
        raise MeasurementError(f"t_start = {t_start:g} s is before the first sample at {t[0]:g} s")
    t_stop = t_start + duration
    # Allow the window to overrun the last sample by a part in 1e9 of its
    # length, because the transient stop time is written rounded.
    if t_stop > t[-1] + 1e-9 * duration:
        raise MeasurementError(
            f"window {t_start:g} s to {t_stop:g} s runs past the last sample at {t[-1]:g} s")
    grid = t_start + duration * np.arange(samples) / samples
    if np.count_nonzero((t >= t_start) & (t <= t_stop)) < 4:
        raise MeasurementError(f"fewer than 4 samples between {t_start:g} s and {t_stop:g} s")
    return np.interp(grid, t, x)


def _whole_count(label, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{label}: expected a whole number, got {value!r}")
    if value < 1:
        raise MeasurementError(f"{label}: must be at least 1, got {value}")
    return int(value)


def _amplitudes(t, x, t_start, duration, bins, samples):
    """Peak amplitudes at FFT bins of a window of length duration (bin k is k / duration Hz)."""
    uniform = _resample(t, x, t_start, duration, samples)
    spectrum = np.fft.rfft(uniform)
    return [2.0 * abs(spectrum[b]) / samples for b in bins]


def tone_amplitude(t, x, f, t_start, periods):
    """Peak amplitude of the component at f over `periods` whole periods from t_start."""
    f = _scalar("f", f, positive=True)
    periods = _whole_count("periods", periods)
    samples = SAMPLES_PER_PERIOD * periods
    (amplitude,) = _amplitudes(t, x, t_start, periods / f, [periods], samples)
    return float(amplitude)


def thd_dbc(t, x, f0, t_start, periods, harmonics=7):
    """THD of x in dBc, harmonics 2 to `harmonics` over `periods` periods of f0 from t_start."""
    f0 = _scalar("f0", f0, positive=True)
    periods = _whole_count("periods", periods)
    harmonics = _whole_count("harmonics", harmonics)
    if harmonics < 2:
        raise MeasurementError("harmonics: must be at least 2")
    bins = [n * periods for n in range(1, harmonics + 1)]
    samples = SAMPLES_PER_PERIOD * periods
    amplitudes = _amplitudes(t, x, t_start, periods / f0, bins, samples)

    fundamental = amplitudes[0]
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    # Harmonics above the fundamental mean the window is not on f0 (a wrong
    # f0 or a node without the tone), which no real THD figure looks like.
    if distortion >= fundamental:
        raise MeasurementError(
            f"harmonics exceed the component at f0 = {f0:g} Hz ({fundamental:g}), check f0")
    if distortion <= 0:
        raise MeasurementError("harmonic content is exactly zero, THD has no finite value")
    return 20.0 * math.log10(distortion / fundamental)


def _periods_in(duration, f, label):
    """The whole number of periods of f in duration, at least one."""
    count = duration * f
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-6:
        raise MeasurementError(
            f"duration {duration:g} s holds {count:.6g} periods of {label}, not a whole number")
    return int(whole)


def tone_ratio_db(t, x, f_a, f_b, t_start, duration):
    """20 log10 of the amplitude at f_a over the amplitude at f_b, in one window.

    duration must hold a whole number of periods of both tones.
    """
    f_a = _scalar("f_a", f_a, positive=True)
    f_b = _scalar("f_b", f_b, positive=True)
    duration = _scalar("duration", duration, positive=True)
    cycles = [_periods_in(duration, f, f"{label} = {f:g} Hz")
              for label, f in (("f_a", f_a), ("f_b", f_b))]

    samples = SAMPLES_PER_PERIOD * max(cycles)
    amplitude_a, amplitude_b = _amplitudes(t, x, t_start, duration, cycles, samples)
    if amplitude_b <= 0:
        raise MeasurementError(f"no component at f_b = {f_b:g} Hz")
    if amplitude_a <= 0:
        raise MeasurementError(f"no component at f_a = {f_a:g} Hz")
    return 20.0 * math.log10(amplitude_a / amplitude_b)


def tone_amplitudes(t, x, freqs, t_start, duration):
    """Peak amplitudes of the tones at freqs over one window of length duration.

    Every tone must fit a whole number of periods into the window, so each
    falls on its own bin of the window's spectrum.
    """
    duration = _scalar("duration", duration, positive=True)
    freqs = _axis("freqs", freqs, min_length=1)
    if freqs[0] <= 0:
        raise MeasurementError("freqs: every tone must be above 0 Hz")
    bins = [_periods_in(duration, f, f"{f:g} Hz") for f in freqs]
    # 64 samples in the period of the highest tone at least
    samples = max(SAMPLES_PER_PERIOD * bins[0], 64 * bins[-1])
    return np.array(_amplitudes(t, x, t_start, duration, bins, samples))


# Noise

def integrated_noise(freq, density, f_low, f_high):
    """RMS of a noise density (unit/sqrt(Hz)) integrated from f_low to f_high.

    The squared density is integrated with the trapezoid rule on the
    simulator's own points, with the band edges interpolated in.
    """
    freq, density = _pair("freq", freq, "density", density)
    if np.any(density < 0):
        bad = int(np.flatnonzero(density < 0)[0])
        raise MeasurementError(f"density: negative value at {freq[bad]:g} Hz")
    f_low = _scalar("f_low", f_low, positive=True)
    f_high = _scalar("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise MeasurementError(f"empty band: f_low = {f_low:g} Hz, f_high = {f_high:g} Hz")
    f_low = _within("f_low", f_low, freq, "the noise sweep")
    f_high = _within("f_high", f_high, freq, "the noise sweep")

    power = density ** 2
    inside = (freq > f_low) & (freq < f_high)
    band_f = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(
        ([np.interp(f_low, freq, power)], power[inside], [np.interp(f_high, freq, power)]))
    return float(math.sqrt(trapezoid(band_power, band_f)))


def snr_db(signal_rms, noise_rms):
    signal_rms = _scalar("signal_rms", signal_rms, positive=True)
    noise_rms = _scalar("noise_rms", noise_rms, positive=True)
    return 20.0 * math.log10(signal_rms / noise_rms)


# Time domain

def settle_time(t, x, final, tolerance, t0=0.0):
    """Time from t0 after which x stays within tolerance * |final| of final to the end."""
    t, x = _pair("t", t, "x", x)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance, positive=True)
    t0 = _scalar("t0", t0)
    if final == 0:
        raise MeasurementError("final is 0, a relative tolerance has no band")
    if t0 < t[0] or t0 >= t[-1]:
        raise MeasurementError(f"t0 = {t0:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    band = tolerance * abs(final)

    error = x - final
    outside = (np.abs(error) > band) & (t >= t0)
    if abs(error[-1]) > band:
        raise MeasurementError(
            f"still outside the band at the end: x = {x[-1]:g}, final = {final:g} +- {band:g}")
    if not outside.any():
        # Refuse rather than report 0, because a record that never leaves the
        # band usually means the wrong node or a late t0.
        raise MeasurementError(f"x is inside the band for the whole record from t0 = {t0:g} s")

    k = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(band, error[k])
    t_in = t[k] + (edge - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])
    return float(t_in - t0)


def overshoot_pct(t, x, t_step):
    """Peak excursion beyond the final value, in percent of the step, for a step at t_step.

    The step runs from x at t_step to the last sample. For a downward step the
    overshoot is the dip below the final value.
    """
    t, x = _pair("t", t, "x", x, min_length=3)
    t_step = _scalar("t_step", t_step)
    if t_step < t[0] or t_step >= t[-1]:
        raise MeasurementError(f"t_step = {t_step:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    after = t > t_step
    if np.count_nonzero(after) < 2:
        raise MeasurementError("fewer than 2 samples after the step")

    initial = float(np.interp(t_step, t, x))
    final = float(x[-1])
    step = final - initial
    before = x[t <= t_step]
    noise = float(np.ptp(before)) if before.size > 1 else 0.0
    # The step must exceed 10 times the pre-step spread. A smaller one gives
    # an overshoot figure made of noise.
    floor = max(10.0 * noise, 1e-9 * max(abs(initial), abs(final)))
    if step == 0 or abs(step) <= floor:
        raise MeasurementError(
            f"step of {step:g} from {initial:g} to {final:g} is too small "
            f"(pre-step spread {noise:g})")

    direction = math.copysign(1.0, step)
    excursion = float(np.max(direction * (x[after] - final)))
    return 100.0 * max(excursion, 0.0) / abs(step)


def crossing_time(t, x, level, rising=True, after=0.0):
    """First time at or after `after` where x crosses level, linearly interpolated."""
    t, x = _pair("t", t, "x", x)
    level = _scalar("level", level)
    after = _scalar("after", after)
    if after > t[-1]:
        raise MeasurementError(f"after = {after:g} s is past the last sample at {t[-1]:g} s")

    start, end = x[:-1], x[1:]
    if rising:
        edges = (start < level) & (end >= level)
    else:
        edges = (start > level) & (end <= level)
    k = np.flatnonzero(edges)
    times = t[k] + (level - start[k]) * (t[k + 1] - t[k]) / (end[k] - start[k])
    times = times[times >= after]
    if times.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasurementError(f"no {kind} crossing of {level:g} after {after:g} s")
    return float(times[0])


# Worst instance

def largest(values):
    """(name, value) of the largest entry of a mapping name -> number.

    Ties go to the entry that comes first.
    """
    if not isinstance(values, Mapping):
        raise MeasurementError(f"expected a mapping of name to number, got {type(values).__name__}")
    if not values:
        raise MeasurementError("no values to compare")
    checked = [(name, _scalar(f"value of {name}", value)) for name, value in values.items()]
    best = checked[0]
    for entry in checked[1:]:
        if entry[1] > best[1]:
            best = entry
    return best


def logic_high(level, supply):
    """1 when a logic output sits above half its supply, else 0."""
    level = _scalar("logic level", level)
    supply = _scalar("logic supply", supply, positive=True)
    return int(level > supply / 2)
