"""The deck edits and the figure reader of benches/run.py, on short hand-written decks."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import run  # noqa: E402
from mamelo.measure import MeasurementError  # noqa: E402

DECK = """* two sources
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
Iin 0 src dc 20u
Istim 0 src sin(0 6u 1meg)
istim2 0 src pwl(0 0 1u 1u)
XIstim a b sub
.param src_level=1.4
"""


def test_figures_reads_echo_and_meas_lines():
    output = "\n".join([
        "thd_dbc = -55.03",
        "iin_dc              =  2.000415e-05 from=  5.000000e-07 to=  1.000020e-06",
        "vce_0 = 1.25e+00",
        "largest vce at xdut.xq1",
    ])
    assert run.figures(output) == {"thd_dbc": -55.03, "iin_dc": 2.000415e-05, "vce_0": 1.25}


def test_figures_skip_empty_values():
    # ngspice echoes an empty value when a meas failed, and nan is no figure
    assert run.figures("fc_mhz = \ngain_db = nan\n") == {}


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        run.figures("code = 1.2.3\n")


def test_stimulus_is_left_out_of_the_settling_deck():
    body = run.without_stimulus(DECK)
    assert "Iin 0 src dc 20u" in body
    assert "sin(" not in body and "pwl(" not in body
    # an instance whose name only contains the word stays
    assert "XIstim a b sub" in body


def test_ramped_supplies():
    body = run.ramped(DECK)
    assert f"VDD vdd 0 pwl(0 0 {run.RAMP_US}u {{vdd}})" in body
    assert f"VDDD vddd 0 pwl(0 0 {run.RAMP_US}u {{vddd}})" in body


def test_ramped_needs_both_supply_lines():
    with pytest.raises(MeasurementError, match="VDDD"):
        run.ramped("VDD vdd 0 {vdd}\n")


def test_calibration_window_pulses_cal_en_and_needs_its_line():
    body = run.calibration_window("Vcal_en cal_en_drive 0 0\n")
    points = re.search(r"pwl\(([^)]*)\)", body).group(1).split()
    times = [float(value.rstrip("u")) for value in points[0::2]]
    levels = points[1::2]
    # low until the window opens, high through it, low again after
    assert times == [0, run.CAL_FROM_US, run.CAL_FROM_US + 0.01, run.CAL_TO_US, run.CAL_TO_US + 0.01]
    assert levels == ["0", "0", "{vddd}", "{vddd}", "0"]
    assert run.RAMP_US < run.CAL_FROM_US < run.CAL_TO_US < run.SETTLE_US
    with pytest.raises(MeasurementError, match="Vcal_en"):
        run.calibration_window(DECK)


def test_charged_sets_the_level_and_refuses_a_deck_without_it():
    assert ".param src_level=1.269087" in run.charged(DECK, 1.2690871)
    with pytest.raises(MeasurementError, match="src_level"):
        run.charged("* no input network\n", 1.27)


def test_initial_conditions_skip_thermal_nodes():
    levels = {"src": 1.27, "xdut.xptat.xcore.base": 0.563, "xdut.xptat.xcore.xrptat1.dt": 0.0}
    lines = run.initial_conditions(levels)
    assert lines == [".ic v(src)=1.27", ".ic v(xdut.xptat.xcore.base)=0.563"]
    assert run.nodesets(levels)[-1] == ".nodeset v(xdut.xptat.xcore.xrptat1.dt)=0"


def test_with_no_control_block_the_deck_is_refused():
    with pytest.raises(MeasurementError, match="control"):
        run.split_control(DECK)
