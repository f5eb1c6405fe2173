"""Model parameters from the block benches' waveforms."""

import math

import numpy as np

from .measure import MeasurementError, _pair, _real, _scalar, crossing_time
from .model import thermal_voltage


def junction(vbe, ic, ib, temperature_c, at_current, base_resistance):
    """Saturation current, emission coefficient, beta and emitter resistance from a VBE sweep.

    VBE = n VT ln(IC/IS) + IE re + IB rb is fitted by least squares from a fifth
    of at_current to three times it, with rb given, and beta is IC/IB at
    at_current.
    """
    vbe, ic = _pair("vbe", vbe, "ic", ic, min_length=8)
    ib = _real("ib", ib, min_length=8)
    if ib.size != ic.size:
        raise MeasurementError(f"ic has {ic.size} points but ib has {ib.size}")
    if np.any(ic <= 0) or np.any(ib <= 0):
        raise MeasurementError("the collector and base currents must be positive")
    if np.any(np.diff(ic) <= 0):
        raise MeasurementError("the collector current does not rise with VBE")
    _scalar("at_current", at_current, positive=True)
    _scalar("base_resistance", base_resistance)
    low, high = at_current / 5, 3 * at_current
    if not (ic[0] <= low and high <= ic[-1]):
        raise MeasurementError("the sweep must reach from a fifth of the current to three times it")
    fitted = (ic >= low) & (ic <= high)
    if np.count_nonzero(fitted) < 8:
        raise MeasurementError("fewer than 8 points of the sweep lie around the current")

    vt = thermal_voltage(temperature_c)
    beta = float(np.exp(np.interp(math.log(at_current), np.log(ic), np.log(ic / ib))))
    ic, ib, vbe = ic[fitted], ib[fitted], vbe[fitted]
    # unknowns: -n VT ln IS, n, re
    terms = np.vstack([np.ones(ic.size), vt * np.log(ic), ic + ib]).T
    (offset, emission, emitter), *_ = np.linalg.lstsq(terms, vbe - ib * base_resistance, rcond=None)
    saturation = math.exp(-offset / (emission * vt))
    return saturation, float(emission), beta, float(emitter)


def capacitance(frequency, admittance):
    """Capacitance from one complex admittance, Im(Y)/(2 pi f)."""
    _scalar("frequency", frequency, positive=True)
    if not np.isfinite(admittance.imag) or admittance.imag <= 0:
        raise MeasurementError(f"admittance {admittance} is not capacitive")
    return float(admittance.imag / (2 * math.pi * frequency))


def ramp_fit(t, v, current, v_from, v_to, t_release):
    """(capacitance, start delay) of a ramp charged by a constant current.

    The straight line through the ramp's v_from and v_to crossings gives the
    capacitance from its slope, and the delay from t_release to where it
    leaves zero.
    """
    _scalar("current", current, positive=True)
    _scalar("t_release", t_release)
    if not v_to > v_from:
        raise MeasurementError("v_to must be above v_from")
    t_from = crossing_time(t, v, v_from, after=t_release)
    t_to = crossing_time(t, v, v_to, after=t_from)
    slope = (v_to - v_from) / (t_to - t_from)
    return current / slope, t_from - v_from / slope - t_release


def switching_offset(v_in, v_out, v_reference, threshold):
    """Input level less the reference where a rising sweep takes the output through threshold."""
    _scalar("v_reference", v_reference)
    v_in, v_out = _pair("v_in", v_in, "v_out", v_out)
    return crossing_time(v_in, v_out, threshold) - v_reference


def delay(t, v_in, level_in, v_out, level_out):
    """Time from v_in rising through level_in to v_out rising through level_out after it."""
    t_in = crossing_time(t, v_in, level_in)
    return crossing_time(t, v_out, level_out, after=t_in) - t_in
