"""Model parameters from block waveforms (mamelo/blocks.py), on synthetic records with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from mamelo import blocks  # noqa: E402
from mamelo.measure import MeasurementError  # noqa: E402

import model as model_bench  # noqa: E402


def sweep(saturation, beta, emitter, base, temperature=27.0, emission=1.0):
    """VBE, IC and IB of a junction with series resistances, IC from 1 nA to 200 uA."""
    vt = blocks.thermal_voltage(temperature)
    ic = np.logspace(-9, math.log10(200e-6), 400)
    ib = ic / beta
    vbe = emission * vt * np.log(ic / saturation) + ic * (1 + 1 / beta) * emitter + ib * base
    return vbe, ic, ib


def test_thermal_voltage_at_27_c():
    assert blocks.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("emitter, emission", [(30.0, 1.0), (60.0, 1.0), (40.0, 1.023)])
def test_junction_recovers_its_parameters(emitter, emission):
    vbe, ic, ib = sweep(7e-18, 800.0, emitter, 108.0, emission=emission)
    saturation, n, beta, found = blocks.junction(vbe, ic, ib, 27.0, 10e-6, 108.0)
    assert saturation == pytest.approx(7e-18, rel=1e-3)
    assert n == pytest.approx(emission, abs=1e-5)
    assert beta == pytest.approx(800.0, rel=1e-3)
    assert found == pytest.approx(emitter, abs=0.05)


def test_junction_at_another_temperature_needs_that_temperature():
    vbe, ic, ib = sweep(1e-15, 200.0, 40.0, 0.0, temperature=105.0)
    _, n_hot, _, at_hot = blocks.junction(vbe, ic, ib, 105.0, 10e-6, 0.0)
    assert n_hot == pytest.approx(1.0, abs=1e-5)
    assert at_hot == pytest.approx(40.0, abs=0.05)
    _, n_room, _, _ = blocks.junction(vbe, ic, ib, 27.0, 10e-6, 0.0)
    assert n_room == pytest.approx((105.0 + 273.15) / (27.0 + 273.15), rel=1e-4)


def test_junction_needs_a_sweep_around_the_current():
    vbe, ic, ib = sweep(7e-18, 800.0, 60.0, 108.0)
    short = ic < 20e-6
    with pytest.raises(MeasurementError, match="three times"):
        blocks.junction(vbe[short], ic[short], ib[short], 27.0, 10e-6, 108.0)
    late = ic > 3e-6
    with pytest.raises(MeasurementError, match="fifth"):
        blocks.junction(vbe[late], ic[late], ib[late], 27.0, 10e-6, 108.0)


def test_junction_refuses_negative_or_unordered_currents():
    vbe, ic, ib = sweep(7e-18, 800.0, 60.0, 108.0)
    bad = ib.copy()
    bad[5] = -1e-12
    with pytest.raises(MeasurementError, match="positive"):
        blocks.junction(vbe, ic, bad, 27.0, 10e-6, 108.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        blocks.junction(vbe, ic[::-1].copy(), ib, 27.0, 10e-6, 108.0)


def test_capacitance_from_admittance():
    c = 26.8e-12
    y = 2e-3 + 2j * math.pi * 1e6 * c
    assert blocks.capacitance(1e6, y) == pytest.approx(c, rel=1e-9)
    assert blocks.capacitance(2e6, y) == pytest.approx(c / 2, rel=1e-9)
    with pytest.raises(MeasurementError, match="not capacitive"):
        blocks.capacitance(1e6, 2e-3 - 1e-4j)


def test_ramp_fit_from_a_known_ramp():
    t = np.linspace(0, 4e-6, 4001)
    current, c, start = 1.2e-6, 4.7e-12, 0.51e-6
    v = np.maximum(current * (t - start) / c, 0.0)
    found, delay = blocks.ramp_fit(t, v, current, 0.08, 0.76, 0.5e-6)
    assert found == pytest.approx(c, rel=1e-6)
    assert delay == pytest.approx(10e-9, abs=1e-11)
    assert blocks.ramp_fit(t, v, 2 * current, 0.08, 0.76, 0.5e-6)[0] == pytest.approx(2 * c, rel=1e-6)
    with pytest.raises(MeasurementError, match="above"):
        blocks.ramp_fit(t, v, current, 0.76, 0.08, 0.5e-6)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        blocks.ramp_fit(t, v, current, 0.1, 5.0, 0.5e-6)


@pytest.mark.parametrize("offset", [2e-3, -1.5e-3])
def test_switching_offset_keeps_its_sign(offset):
    reference = 0.85
    v_in = np.linspace(reference - 0.03, reference + 0.03, 601)
    v_out = 1.2 / (1 + np.exp(-(v_in - reference - offset) / 1e-4))
    assert blocks.switching_offset(v_in, v_out, reference, 0.6) == pytest.approx(offset, abs=2e-5)


def test_delay_counts_from_the_input_crossing():
    t = np.linspace(0, 1e-6, 10001)
    v_in = 1.0 * t / 1e-6
    # an early glitch on the output before the input crosses is not the answer
    v_out = np.where((t > 0.2e-6) & (t < 0.21e-6), 1.2, 0.0)
    v_out = np.where(t >= 0.515e-6, 1.2, v_out)
    assert blocks.delay(t, v_in, 0.5, v_out, 0.6) == pytest.approx(15e-9, abs=0.2e-9)
    with pytest.raises(MeasurementError):
        blocks.delay(t, v_in, 0.5, np.zeros_like(t), 0.6)


def test_wire_loads_come_from_the_analog_level():
    lines = model_bench.wire_loads(["crep", "icopy"])
    assert lines == ["Cw_crep crep 0 20f", "Cw_icopy icopy 0 20f"]
    with pytest.raises(MeasurementError, match="nowire"):
        model_bench.wire_loads(["nowire"])
