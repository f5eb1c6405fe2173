import math
from dataclasses import replace

import numpy as np
import pytest
from scipy import constants
from scipy.integrate import quad

from mamelo import model
from mamelo.model import (
    CODES,
    Junction,
    Parameters,
    attenuation_db,
    base_emitter_voltage,
    bias_currents,
    calibrated_cutoff,
    collector_current,
    continuous_code,
    crossing_time,
    cutoff_breakdown,
    cutoff_hz,
    dynamic_range_db,
    ideal_dac_ratios,
    ideal_gain,
    integrated_noise,
    largest_depth,
    linearize,
    log_grid,
    band_power,
    operating_point,
    output_noise_density,
    pole_frequency,
    quality_factor,
    ramp_current,
    response,
    search,
    shot_noise,
    signal_to_noise_db,
    snr_db,
    thd_dbc,
    thd_from_samples,
    thermal_voltage,
)

UNIT_CAP = 1.451e-12
SAMPLE_TIME = 64 / 20e6
IDEAL_JUNCTION = Junction(1e-18, 1e9, 0.0, 0.0)


def nominal(**changes):
    values = dict(
        temperature_c=27.0,
        junction=Junction(1e-18, 100.0, 10.0, 100.0),
        iref=20e-6,
        sink_ratio_n1=6.0,
        sink_ratio_n2=12.0,
        copy_ratio=1 / 50,
        crep=4.69e-12,
        ithr=19.5e-6,
        rthr=77 * 552.0,
        comparator_offset=0.0,
        comparator_delay=12e-9,
        c1=36 * UNIT_CAP,
        c2=18 * UNIT_CAP,
        **ideal_dac_ratios(),
    )
    values.update(changes)
    return Parameters(**values)


def ideal(**changes):
    return nominal(junction=IDEAL_JUNCTION, **changes)


def scaled_dacs(params, scale_i01, scale_i02):
    """I01 and I02 moved off I03, with the n1 sink kept equal to I01."""
    return replace(params,
                   ratio_i01=params.ratio_i01 * scale_i01,
                   ratio_i02=params.ratio_i02 * scale_i02,
                   sink_ratio_n1=params.sink_ratio_n1 * scale_i01)


def poles_w0_q(state_space):
    w0 = math.sqrt(np.linalg.det(state_space.a))
    return w0, w0 / -np.trace(state_space.a)


# Junctions

def test_thermal_voltage_at_27c():
    # 1.380649e-23 * 300.15 / 1.602176634e-19; 273 in place of 273.15 is 13 uV off
    assert thermal_voltage(27.0) == pytest.approx(0.0258649, abs=2e-7)


def test_vbe_known_answer():
    unit = Junction(1e-18, 100.0, 10.0, 100.0)
    vt = thermal_voltage(27.0)
    ideal_part = vt * math.log(10e-6 / 1e-18)
    assert ideal_part == pytest.approx(0.774231, abs=2e-6)
    # IE re + IB rb = 10.1 uA * 10 ohm + 0.1 uA * 100 ohm = 111 uV
    assert base_emitter_voltage(unit, 10e-6, vt) == pytest.approx(ideal_part + 111e-6, abs=1e-9)


@pytest.mark.parametrize("unit", [Junction(1e-18, 100.0, 10.0, 100.0), Junction(3e-17, 20.0, 50.0, 800.0),
                                  IDEAL_JUNCTION])
def test_vbe_and_collector_current_round_trip(unit):
    vt = thermal_voltage(27.0)
    current = np.logspace(-10, -2, 41)
    voltage = base_emitter_voltage(unit, current, vt)
    assert np.all(np.diff(voltage) > 0)
    assert collector_current(unit, voltage, vt) == pytest.approx(current, rel=1e-12)


def test_parallel_units_scale_the_resistances():
    unit = Junction(1e-18, 100.0, 10.0, 100.0)
    six = unit.parallel(6)
    assert six.emitter_resistance == pytest.approx(10.0 / 6)
    assert six.base_resistance == pytest.approx(100.0 / 6)
    assert six.saturation_current == pytest.approx(6e-18)
    # six units at six times the current sit at the unit's VBE
    vt = thermal_voltage(27.0)
    assert base_emitter_voltage(six, 60e-6, vt) == pytest.approx(base_emitter_voltage(unit, 10e-6, vt), abs=1e-12)


def test_base_emitter_voltage_rejects_zero_current():
    with pytest.raises(ValueError, match="positive"):
        base_emitter_voltage(Junction(1e-18, 100.0, 10.0, 100.0), [1e-6, 0.0], 0.025)


# Ideal limit

def test_ideal_dac_ratios():
    ratios = ideal_dac_ratios()
    assert ratios["ratio_i01"][0] == pytest.approx(3 * 0.70)
    assert ratios["ratio_i03"][31] == pytest.approx(3 * 1.30)
    assert ratios["ratio_id"][31] == pytest.approx(1.30 / 2)
    # k = 1 at code 15.5, so 60 uA on Iref = 20 uA
    k_one = 0.5 * (ratios["ratio_i02"][15] + ratios["ratio_i02"][16])
    assert k_one * 20e-6 == pytest.approx(60e-6)


@pytest.mark.parametrize("scale_i01, scale_i02", [(1.2, 0.8), (0.8, 1.25)])
def test_ideal_operating_point(scale_i01, scale_i02):
    params = scaled_dacs(ideal(), scale_i01, scale_i02)
    bias = bias_currents(params, 16)
    point = operating_point(params, 16)
    assert bias.i01 != pytest.approx(bias.i03)
    assert point.ic2 == pytest.approx(bias.sink_n2 - bias.i02, rel=1e-6)
    assert point.u1 == pytest.approx(bias.i03**2 / point.ic2, rel=1e-6)
    assert point.ic1 == pytest.approx(point.u1, rel=1e-6)
    assert point.gain == pytest.approx(ideal_gain(bias.i01, bias.i02, bias.i03), rel=1e-6)
    assert point.gain == pytest.approx(scale_i01 * scale_i02, rel=1e-6)


@pytest.mark.parametrize("scale_i01, scale_i02", [(1.0, 1.0), (1.2, 0.8), (0.8, 1.25)])
def test_ideal_pole_frequency_and_q(scale_i01, scale_i02):
    params = scaled_dacs(ideal(), scale_i01, scale_i02)
    state_space = linearize(params, 16)
    point = state_space.point
    id_ = point.ic2
    w0, q = poles_w0_q(state_space)
    assert w0 == pytest.approx(pole_frequency(point.u1, id_, params.c1, params.c2, params.vt), rel=1e-3)
    assert q == pytest.approx(quality_factor(point.u1, id_, params.c1, params.c2), rel=1e-3)


def test_closed_forms_known_values():
    vt = thermal_voltage(27.0)
    assert quality_factor(60e-6, 60e-6, 52.2e-12, 26.1e-12) == pytest.approx(0.70711, abs=1e-5)
    assert pole_frequency(60e-6, 60e-6, 52.2e-12, 26.1e-12, vt) / (2 * math.pi) == pytest.approx(10.0e6, rel=1e-3)
    # Q rises with u1 and falls with Id
    assert quality_factor(120e-6, 60e-6, 52.2e-12, 26.1e-12) == pytest.approx(1.0, abs=1e-9)
    assert ideal_gain(72e-6, 48e-6, 60e-6) == pytest.approx(0.96)
    assert ideal_gain(1.0, 2.0, 4.0) == pytest.approx(0.125)


def test_ideal_cutoff_is_w0_and_butterworth_attenuation():
    params = ideal()
    state_space = linearize(params, 16)
    w0, q = poles_w0_q(state_space)
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    cutoff = cutoff_hz(params, 16, state_space)
    assert cutoff == pytest.approx(w0 / (2 * math.pi), rel=1e-3)
    # 10 log10(1 + 2^4)
    assert attenuation_db(params, 16, 2 * cutoff, state_space) == pytest.approx(12.30, abs=0.01)


def test_response_at_low_frequency_is_the_incremental_dc_gain():
    # Base currents shift Iout by a fixed amount, so with finite beta the slope
    # dIout/dIin is above Iout/Iin.
    params = nominal()
    state_space = linearize(params, 16)
    gain = response(params, 16, [10.0, 100.0], state_space)
    step = 1e-3 * params.input_current
    above = operating_point(params, 16, params.input_current + step).iout
    below = operating_point(params, 16, params.input_current - step).iout
    assert np.abs(gain) == pytest.approx((above - below) / (2 * step), rel=1e-6)
    assert abs(np.angle(gain[1])) < 1e-4
    assert np.abs(gain[0]) > state_space.point.gain


def test_response_of_the_ideal_core_is_the_dc_gain():
    params = ideal()
    state_space = linearize(params, 16)
    assert abs(response(params, 16, [10.0], state_space)[0]) == pytest.approx(state_space.point.gain, rel=1e-6)


# Junction nonidealities

def test_finite_beta_lowers_the_gain():
    # Iout = IC_Qin IC_Q01 IC_Q02 / (IC1 IC2) round the translinear loop. To first
    # order in 1/beta, with every core current at 3 D: IC_Qin loses (1 + 3)/beta,
    # IC_Q01 2/beta, IC_Q02 (1 + 1/3)/beta, IC1 IC2 = I03^2 (1 - 4/beta), so the
    # gain falls by 10/(3 beta).
    beta = 1000.0
    reference = operating_point(ideal(), 16).gain
    lowered = operating_point(nominal(junction=Junction(1e-18, beta, 0.0, 0.0)), 16).gain
    assert lowered / reference == pytest.approx(1 - 10 / (3 * beta), abs=1e-4)
    assert operating_point(nominal(junction=Junction(1e-18, 100.0, 0.0, 0.0)), 16).gain < lowered


def test_emitter_resistance_lowers_the_cutoff():
    # re divides the transconductance of Q1 and Q2 by 1 + IC re_n / VT
    re = 10.0
    params = nominal(junction=Junction(1e-18, 1e9, re, 0.0))
    point = operating_point(params, 16)
    ratio = cutoff_hz(params, 16) / cutoff_hz(ideal(), 16)
    assert ratio == pytest.approx(1 / (1 + point.ic1 * re / 6 / params.vt), rel=1e-4)
    assert 0.99 < ratio < 0.999


def test_operating_point_levels_of_the_core():
    point = operating_point(nominal(), 16)
    levels = point.voltages
    # each level is a VBE above the node it sits on
    assert levels["i01"] - levels["n1"] == pytest.approx(levels["iin"], abs=0.02)
    assert levels["i03"] == pytest.approx(3 * levels["s1"], abs=0.01)
    assert levels["xh"] - levels["xl"] == pytest.approx(levels["s1"], abs=0.005)
    assert 0.7 < levels["iin"] < 0.8


# Calibration search

def synthetic_crossing(edge):
    """Crossing times with the sample between codes edge and edge + 1."""
    return lambda code: SAMPLE_TIME * (1 + 0.01 * (edge + 0.5 - code))


@pytest.mark.parametrize("edge", [0, 7, 16, 30, 31])
def test_search_finds_the_code_before_the_crossing(edge):
    code, trials = search(synthetic_crossing(edge), SAMPLE_TIME)
    assert code == edge
    assert len(trials) == 5
    assert trials[0][0] == 16


def test_search_trials_follow_the_bits():
    _, trials = search(synthetic_crossing(7), SAMPLE_TIME)
    assert [trial[0] for trial in trials] == [16, 8, 4, 6, 7]
    assert [trial[2] for trial in trials] == [True, True, False, False, False]


@pytest.mark.parametrize("time, expected", [(SAMPLE_TIME / 2, 0), (2 * SAMPLE_TIME, 31), (SAMPLE_TIME, 31)])
def test_search_stuck_ends(time, expected):
    # a crossing exactly on the sample has not crossed by it
    code, _ = search(lambda code: time, SAMPLE_TIME)
    assert code == expected


def test_search_rejects_a_garbled_time():
    with pytest.raises(ValueError, match="code 16"):
        search(lambda code: float("nan"), SAMPLE_TIME)


@pytest.mark.parametrize("offset, direction", [(0.02, 1), (-0.02, -1)])
def test_comparator_offset_moves_the_code(offset, direction):
    base, _ = calibrated_cutoff(nominal())
    shifted, _ = calibrated_cutoff(nominal(comparator_offset=offset))
    assert (shifted - base) * direction > 0


def test_crossing_time_known_answer():
    params = nominal()
    point = operating_point(params, 16)
    assert ramp_current(params, 16) == pytest.approx(point.ic1 / 50)
    expected = 4.69e-12 * 19.5e-6 * 77 * 552 / (point.ic1 / 50) + 12e-9
    assert crossing_time(params, 16) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("change, factor", [({"crep": 2 * 4.69e-12}, 2.0), ({"ithr": 2 * 19.5e-6}, 2.0),
                                            ({"copy_ratio": 2 / 50}, 0.5)])
def test_crossing_time_scales(change, factor):
    delay = nominal().comparator_delay
    base = crossing_time(nominal(), 16) - delay
    assert crossing_time(nominal(**change), 16) - delay == pytest.approx(factor * base, rel=1e-9)


def test_calibrated_code_of_the_ideal_core():
    # ramp IC1/50 = 60 k uA / 50 with k = 0.7 + 0.6 code/31, crossing at
    # crep Vthr / ramp = Ts gives k = 1.01236, code 16.14
    params = ideal(comparator_delay=0.0)
    k = 4.69e-12 * 19.5e-6 * 77 * 552 * 50 / (60e-6 * SAMPLE_TIME)
    exact = (k - 0.7) / 0.6 * 31
    assert continuous_code(params) == pytest.approx(exact, abs=1e-3)
    code, cutoff = calibrated_cutoff(params)
    assert code == math.floor(exact)
    assert cutoff == pytest.approx(cutoff_hz(params, code), rel=1e-12)


def test_cutoff_breakdown_of_a_delay_alone():
    # 100 ns asks for 3 % more ramp current, about 1.6 codes
    params = nominal(junction=Junction(1e-18, math.inf, 0.0, 0.0), comparator_delay=100e-9)
    shifts = cutoff_breakdown(params)
    for name in ("beta", "re_rb", "dac_ratios", "sink_ratios", "copy_ratio", "comparator_offset"):
        assert shifts[name] == 0.0
    # the delay lets the ramp run longer, so the search settles on a higher code
    assert shifts["comparator_delay"] > 0
    assert -3.0 < shifts["quantization"] <= 0.0


def test_continuous_code_fails_outside_the_range():
    with pytest.raises(ValueError, match="not on the sample"):
        continuous_code(nominal(crep=3 * 4.69e-12))


def test_breakdown_past_the_end_of_the_trim_range():
    # Crep 40% large asks for k near 1.4, past code 31's 1.3: the search
    # stops on 31 and the breakdown leaves quantization out
    params = nominal(crep=1.4 * 4.69e-12)
    code, _ = calibrated_cutoff(params)
    assert code == CODES - 1
    shifts = cutoff_breakdown(params)
    assert "quantization" not in shifts
    assert shifts["comparator_delay"] == 0.0
    # and a target inside the range keeps it
    assert "quantization" in cutoff_breakdown(nominal())


# Noise

def test_shot_noise_through_a_flat_transfer():
    grid = log_grid(1e3, 10e6)
    assert grid.size >= 200 * 4 + 1
    density = shot_noise(60e-6) * np.ones(grid.size)
    expected = 2 * constants.e * 60e-6 * (10e6 - 1e3)
    assert band_power(grid, density) == pytest.approx(expected, rel=1e-12)


def test_input_and_output_device_noise_of_the_ideal_core():
    params = ideal()
    grid = log_grid(1e3, 10e6)
    state_space = linearize(params, 16)
    _, per_source = output_noise_density(params, 16, grid, state_space)
    d = params.input_current
    # Qo's collector noise reaches iout directly
    assert band_power(grid, per_source["Qo collector"]) == pytest.approx(2 * constants.e * d * (10e6 - 1e3), rel=1e-3)
    # Qin's collector noise is an input current: 2 q D |H|^2 of a Butterworth at w0
    f0 = cutoff_hz(params, 16, state_space)
    butterworth, _ = quad(lambda f: 1 / (1 + (f / f0) ** 4), 1e3, 10e6)
    assert band_power(grid, per_source["Qin collector"]) == pytest.approx(2 * constants.e * d * butterworth, rel=2e-3)


@pytest.mark.parametrize("diode", ["Qin", "Q01", "Q02", "D2", "D3"])
def test_base_noise_of_a_diode_is_beta_below_its_collector_noise(diode):
    # in a diode-connected junction both sources sit across the diode
    frequencies = [1e3, 1e6, 10e6]
    _, per_source = output_noise_density(nominal(), 16, frequencies)
    ratio = per_source[f"{diode} base"] / per_source[f"{diode} collector"]
    assert ratio == pytest.approx(np.full(3, 1 / 100.0), rel=1e-6)


def test_total_noise_of_the_ideal_core():
    # By hand: Qin 2 q D 8.7 MHz (55.6 nA2), Qo 2 q D 10 MHz (64 nA2), and ten
    # core junctions at 3 D that each refer 2 q D^2 / (3 D) to the input
    # (18.5 nA2 each), 305 nA2 or 17.5 nA. D1 cancels through Tf.
    noise = integrated_noise(ideal(), 16)
    assert 15e-9 < noise < 25e-9


def test_noise_scales_with_every_current():
    base = ideal()
    doubled = replace(base, iref=2 * base.iref, input_current=2 * base.input_current,
                      c1=2 * base.c1, c2=2 * base.c2)
    assert cutoff_hz(doubled, 16) == pytest.approx(cutoff_hz(base, 16), rel=1e-6)
    noise, noise_doubled = integrated_noise(base, 16), integrated_noise(doubled, 16)
    # shot noise power doubles with the current, the signal doubles in amplitude
    assert noise_doubled == pytest.approx(math.sqrt(2) * noise, rel=1e-3)
    assert snr_db(doubled, 16) - snr_db(base, 16) == pytest.approx(10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("line, dc_transfer", [("i01", 2 / 3), ("sink_n1", 1 / 3)])
def test_bias_line_noise_at_low_frequency(line, dc_transfer):
    # at dc IC1 = u1 + Isink1 - I01 and Iout = Iin I01 I02 / (IC1 IC2), so with
    # every core current at 3 D: dIout/dI01 = 1/3 + 1/3, dIout/dIsink1 = -1/3
    frequencies = np.array([1e2, 1e3, 1e8])
    params = ideal(noise_frequencies=frequencies, bias_noise={line: np.full(3, 1e-22)})
    total, per_source = output_noise_density(params, 16, [1e3])
    assert per_source[line][0] == pytest.approx(dc_transfer**2 * 1e-22, rel=1e-3)
    assert total[0] > per_source[line][0]


def test_bias_noise_outside_its_frequencies_fails():
    frequencies = np.array([1e4, 1e8])
    params = ideal(noise_frequencies=frequencies, bias_noise={"i02": np.full(2, 1e-22)})
    with pytest.raises(ValueError, match="bias noise of i02"):
        integrated_noise(params, 16)


def test_log_grid_rejects_an_empty_band():
    with pytest.raises(ValueError, match="empty band"):
        log_grid(1e6, 1e3)


# Distortion

def test_thd_helper_recovers_a_known_harmonic():
    periods = 3
    phase = 2 * np.pi * np.arange(periods * 128) / 128
    second = 10 ** (-30 / 20)
    samples = 20e-6 * (1 + 0.3 * np.sin(phase) + 0.3 * second * np.sin(2 * phase + 0.7))
    assert thd_from_samples(samples, periods) == pytest.approx(-30.0, abs=0.1)
    # a third harmonic of the same size adds its power
    samples += 20e-6 * 0.3 * second * np.sin(3 * phase)
    assert thd_from_samples(samples, periods) == pytest.approx(-30.0 + 10 * math.log10(2), abs=0.1)


def test_thd_helper_rejects_a_short_record():
    with pytest.raises(ValueError, match="harmonic 7"):
        thd_from_samples(np.sin(np.arange(10)), 1)


def test_ideal_core_is_externally_linear():
    assert thd_dbc(ideal(), 16, 0.3, 1e6) < -80.0


def test_emitter_resistance_distortion_rises_with_depth():
    # At 1 MHz IC1 and IC2 hardly move, and Qin and Qo carry nearly the same
    # current, so most of their re drops cancel round the loop. What is left
    # is first order in re and grows with m.
    params = nominal(junction=Junction(1e-18, 1e9, 10.0, 0.0))
    values = [thd_dbc(params, 16, m, 1e6) for m in (0.1, 0.4, 0.8)]
    assert values[0] < values[1] < values[2]
    tenfold = thd_dbc(nominal(junction=Junction(1e-18, 1e9, 100.0, 0.0)), 16, 0.4, 1e6)
    assert tenfold - values[1] == pytest.approx(20.0, abs=1.0)


def test_finite_beta_distortion_rises_with_depth():
    params = nominal(junction=Junction(1e-18, 100.0, 0.0, 0.0))
    values = [thd_dbc(params, 16, m, 1e6) for m in (0.1, 0.4, 0.8)]
    assert values[0] < values[1] < values[2]
    assert values[1] > -80.0


def test_thd_rejects_a_depth_past_class_a():
    with pytest.raises(ValueError, match="class-A"):
        thd_dbc(nominal(), 16, 1.0, 1e6)


# Dynamic range

def test_largest_depth_on_a_known_curve():
    # -70 dBc + 50 dB per unit of m crosses -40 dBc at m = 0.6
    assert largest_depth(lambda m: -70 + 50 * m) == pytest.approx(0.6, abs=1e-3)
    assert largest_depth(lambda m: -70 + 10 * m) == pytest.approx(0.95)
    with pytest.raises(ValueError, match="already"):
        largest_depth(lambda m: -30.0)
    with pytest.raises(ValueError, match="THD at m = 0.05"):
        largest_depth(lambda m: float("nan"))


def test_dynamic_range_follows_depth_and_noise(monkeypatch):
    monkeypatch.setattr(model, "thd_dbc", lambda params, code, m, f: -70 + 50 * m)
    monkeypatch.setattr(model, "integrated_noise", lambda params, code: 20e-9)
    m_max, dr = dynamic_range_db(nominal(), 16)
    assert m_max == pytest.approx(0.6, abs=1e-3)
    # 0.6 * 20 uA / sqrt(2) against 20 nA
    assert dr == pytest.approx(52.553, abs=0.02)
    assert signal_to_noise_db(0.6, 20e-6, 20e-9) == pytest.approx(52.553, abs=1e-3)


# Garbled parameters

@pytest.mark.parametrize("change, message", [
    ({"c1": -1e-12}, "c1"),
    ({"c2": 0.0}, "c2"),
    ({"ratio_i01": np.ones(31)}, "ratio_i01"),
    ({"ratio_id": np.full(32, np.nan)}, "ratio_id"),
    ({"iref": float("nan")}, "iref"),
    ({"crep": None}, "crep is missing"),
    ({"comparator_delay": -1e-9}, "comparator_delay"),
    ({"sample_count": 64.5}, "sample_count"),
    ({"units": {"Qin": 4}}, "units"),
    ({"bias_noise": {"i04": np.ones(2)}, "noise_frequencies": np.array([1e3, 1e7])}, "unknown"),
    ({"bias_noise": {"i01": np.ones(3)}, "noise_frequencies": np.array([1e3, 1e7])}, "bias_noise"),
    ({"bias_noise": {"i01": np.ones(2)}}, "noise_frequencies"),
])
def test_garbled_parameters_fail(change, message):
    with pytest.raises(ValueError, match=message):
        nominal(**change)


@pytest.mark.parametrize("fields", [{"beta": float("nan")}, {"saturation_current": -1e-18},
                                    {"emitter_resistance": None}])
def test_garbled_junction_fails(fields):
    values = {"saturation_current": 1e-18, "beta": 100.0, "emitter_resistance": 10.0, "base_resistance": 100.0}
    values.update(fields)
    with pytest.raises(ValueError):
        Junction(**values)


def test_missing_parameters_fail():
    with pytest.raises(ValueError, match="temperature_c is missing"):
        Parameters()


@pytest.mark.parametrize("code", [-1, 32, 15.5j, True])
def test_code_outside_the_trim_fails(code):
    with pytest.raises(ValueError, match="code"):
        bias_currents(nominal(), code)


def test_sink_below_i02_fails():
    # the n2 sink must carry I02 and Id, so 5 masters leave no Id
    with pytest.raises(ValueError, match="n2 sink"):
        operating_point(nominal(sink_ratio_n2=5.0), 16)


# Emission coefficient and the floating core

def test_emission_coefficient_scales_the_pole_frequency():
    ideal_n1 = ideal()
    ideal_n2 = nominal(junction=Junction(1e-18, 1e9, 0.0, 0.0, emission_coefficient=2.0))
    w1, q1 = poles_w0_q(linearize(ideal_n1, 16))
    w2, q2 = poles_w0_q(linearize(ideal_n2, 16))
    assert w2 == pytest.approx(w1 / 2, rel=1e-3)
    assert q2 == pytest.approx(q1, rel=1e-3)


def test_floating_core_on_an_ideal_rail_with_no_ground_capacitance_is_unchanged():
    params = nominal()
    floating = replace(params, ground_capacitance={"n1": 0.0}, rail_frequencies=[1e3, 1e9],
                       rail_impedance=[0.0, 0.0])
    assert floating.floating
    frequencies = [1e5, 5e6, 2e7]
    assert np.allclose(response(floating, 16, frequencies), response(params, 16, frequencies), rtol=1e-9)


def test_ground_capacitance_on_a_resistive_rail_moves_the_response():
    params = nominal()
    cutoff = cutoff_hz(params, 16)
    rail = dict(rail_frequencies=[1e3, 1e9], rail_impedance=[300.0, 300.0])
    # with no ground capacitance the rail carries the core, so the response stays
    on_rail = replace(params, **rail)
    assert cutoff_hz(on_rail, 16) == pytest.approx(cutoff, rel=1e-6)
    # capacitance from n2 to ground against vl's movement raises the cutoff, the
    # more so for twice the capacitance
    one = cutoff_hz(replace(params, ground_capacitance={"n2": 0.5e-12}, **rail), 16)
    two = cutoff_hz(replace(params, ground_capacitance={"n2": 1.0e-12}, **rail), 16)
    assert cutoff < one < two
    assert (two - cutoff) == pytest.approx(2 * (one - cutoff), rel=0.2)


def test_rail_impedance_outside_its_frequencies_fails():
    params = replace(nominal(), ground_capacitance={"n2": 0.5e-12}, rail_frequencies=[1e5, 1e8],
                     rail_impedance=[100.0, 100.0])
    with pytest.raises(ValueError, match="rail impedance"):
        response(params, 16, [1e4])


def test_garbled_floating_parameters_fail():
    with pytest.raises(ValueError, match="unknown nodes"):
        nominal(ground_capacitance={"xh": 1e-12})
    with pytest.raises(ValueError, match="rail_impedance"):
        nominal(rail_frequencies=[1e3, 1e9], rail_impedance=[1.0])
    with pytest.raises(ValueError, match="ground_capacitance"):
        nominal(ground_capacitance={"n1": -1e-12})
