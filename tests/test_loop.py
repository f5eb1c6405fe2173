import numpy as np
import pytest

from mamelo.measure import MeasurementError, loop_gain, phase_margin_deg
from mamelo.netlist import break_loop

FREQ = np.logspace(2, 10, 801)


def two_pole(freq, dc_gain, first_hz, second_hz):
    s = 1j * freq
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def injection_runs(transconductance, return_admittance, drive_admittance):
    """Both runs of a unilateral loop: a transconductance from the drive node into the return node."""
    total = transconductance + return_admittance + drive_admittance
    return_v = -(transconductance + drive_admittance) / total
    drive_v = return_admittance / total
    shorted_v = 1.0 / total
    source_i = -drive_admittance * shorted_v
    return return_v, drive_v, source_i


def test_loop_gain_of_a_known_loop():
    s = 2j * np.pi * FREQ
    transconductance = 1e-3 / (1 + s / (2 * np.pi * 1e8))
    return_admittance = 1e-7 + s * 2e-13
    drive_admittance = s * 5e-14
    gain = loop_gain(*injection_runs(transconductance, return_admittance, drive_admittance))
    expected = transconductance / (return_admittance + drive_admittance)
    assert np.allclose(gain, expected, rtol=1e-9)
    # negative feedback reads positive at low frequency
    assert gain[0].real > 0


def test_loop_gain_rejects_an_open_break():
    with pytest.raises(MeasurementError, match="open"):
        loop_gain([1.0, 2.0], [0.0, 1.0], [1e-3, 1e-3])


def test_loop_gain_rejects_unequal_lengths():
    with pytest.raises(MeasurementError, match="points"):
        loop_gain([1.0, 2.0], [1.0, 2.0, 3.0], [1e-3, 1e-3])


def test_phase_margin_of_two_poles():
    # 1000 at dc, poles at 1 kHz and 1 MHz: crossover near 0.786 MHz, margin 51.8 deg
    gain = two_pole(FREQ, 1000.0, 1e3, 1e6)
    margin, crossover = phase_margin_deg(FREQ, gain)
    u = crossover / 1e6
    assert abs(crossover / 7.86e5 - 1) < 0.01
    assert margin == pytest.approx(180 - np.degrees(np.arctan(crossover / 1e3) + np.arctan(u)), abs=0.05)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_phase_margin_takes_the_worst_crossing():
    # a resonance lifts the gain back over 0 dB past the first crossing
    s = 1j * FREQ
    peak = 1 / (1 + s / (5e7 * 2) + (s / 5e7) ** 2)
    gain = two_pole(FREQ, 1000.0, 1e3, 1e9) * peak * 40
    margin, crossover = phase_margin_deg(FREQ, gain)
    assert crossover > 2e7
    assert margin < 30


def test_phase_margin_sign_of_a_regenerative_loop_fails():
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin_deg(FREQ, -two_pole(FREQ, 1000.0, 1e3, 1e6))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin_deg(FREQ, two_pole(FREQ, 1e9, 1e9, 1e12))
    with pytest.raises(MeasurementError, match="never above"):
        phase_margin_deg(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))


def test_phase_margin_rejects_garbled_input():
    with pytest.raises(MeasurementError, match="NaN"):
        phase_margin_deg(FREQ[:3], [10.0, np.nan, 0.1])
    with pytest.raises(MeasurementError, match="increasing"):
        phase_margin_deg([1e3, 1e2, 1e4], [10.0, 1.0, 0.1])


NETLIST = """.subckt top a b
Xrail vss vl iu iu vref2 vcg3 vl_rail
.ends top
.subckt other a b
Xrail vss vl iu iu vref2 vcg3 vl_rail
.ends other
"""


def test_break_loop_moves_only_the_port_asked_for():
    text, old = break_loop(NETLIST, "top", "xrail", 3, "loop_vl")
    assert old == "iu"
    lines = text.splitlines()
    assert "Xrail vss vl iu loop_vl_drive vref2 vcg3 vl_rail" in lines
    assert "Vloop_vl loop_vl_drive iu dc 0 ac 0" in lines
    assert "Iloop_vl 0 iu dc 0 ac 0" in lines
    # the same instance in another subcircuit stays closed
    assert lines[-2] == "Xrail vss vl iu iu vref2 vcg3 vl_rail"


def test_break_loop_needs_one_instance_and_a_real_port():
    with pytest.raises(MeasurementError, match="0 lines"):
        break_loop(NETLIST, "top", "Xnone", 3, "loop_vl")
    with pytest.raises(MeasurementError, match="no port"):
        break_loop(NETLIST, "top", "Xrail", 6, "loop_vl")
