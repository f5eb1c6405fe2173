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


def test_resettling_window_closes_before_the_kept_stretch():
    body = run.calibration_window("Vcal_en cal_en_drive 0 0\n", start_us=run.RESETTLE_FROM_US,
                                  stop_us=run.RESETTLE_TO_US)
    points = re.search(r"pwl\(([^)]*)\)", body).group(1).split()
    times = [float(value.rstrip("u")) for value in points[0::2]]
    assert times == [0, run.RESETTLE_FROM_US, run.RESETTLE_FROM_US + 0.01,
                     run.RESETTLE_TO_US, run.RESETTLE_TO_US + 0.01]
    # the filters recover from the window for at least as long as it lasted
    kept_from = run.RESETTLE_US - run.KEEP_US
    assert kept_from - run.RESETTLE_TO_US >= run.RESETTLE_TO_US - run.RESETTLE_FROM_US
    assert 0 < run.KEEP_US < run.SETTLE_US - run.CAL_TO_US


SETTLE_BODY = DECK + "Vcal_en cal_en_drive 0 0\n"


@pytest.mark.parametrize("order", [1, 2])
def test_settling_deck_takes_the_gear_order(monkeypatch, tmp_path, order):
    decks = []
    monkeypatch.setattr(run, "final_levels", lambda folder, name, deck: decks.append(deck) or {"src": 1.4})
    run.settled_levels(tmp_path, SETTLE_BODY, order=order)
    options = [line for line in decks[0].splitlines() if line.startswith(".options")]
    assert options == [f".options method=gear maxord={order} reltol=1e-4 klu"]


def test_settling_deck_defaults_to_second_order(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(run, "final_levels", lambda folder, name, deck: decks.append(deck) or {"src": 1.4})
    run.settled_levels(tmp_path, SETTLE_BODY)
    assert "maxord=2 " in decks[0] and "maxord=1" not in decks[0]


@pytest.mark.parametrize("order", [0, 3, "2"])
def test_settling_deck_refuses_another_order(monkeypatch, tmp_path, order):
    monkeypatch.setattr(run, "final_levels", lambda folder, name, deck: pytest.fail("ran"))
    with pytest.raises(MeasurementError):
        run.settled_levels(tmp_path, SETTLE_BODY, order=order)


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


# Code of the power and noise benches

HEADER = """* tt
.temp 27
.param vdd=3.3
.param vddd=1.2
.param codes=5
"""

BENCH_DECK = """Mamelo bench
.param code=16
.param m=0.3
Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok mamelo_analog
.control
op
.endc
"""


def test_header_code_reads_the_row_code():
    assert run.header_code(HEADER + ".param code=8\n") == 8
    assert run.header_code(".PARAM CODE = 31\n" + HEADER) == 31
    assert run.header_code(HEADER + ".param code=0\n.param code=0\n") == 0


def test_header_without_code_gives_none():
    # vdd, vddd and a parameter whose name only starts with the word set no code
    assert run.header_code(HEADER) is None
    assert run.header_code("") is None


@pytest.mark.parametrize("value", ["abc", "", "1.5", "32", "-1", "{code}"])
def test_garbled_header_code_fails(value):
    with pytest.raises(MeasurementError, match="code"):
        run.header_code(HEADER + f".param code={value}\n")


def test_two_header_codes_fail():
    with pytest.raises(MeasurementError, match=r"\[8, 24\]"):
        run.header_code(HEADER + ".param code=24\n.param code=8\n")


def test_header_code_wins_and_no_search_runs():
    calls = []

    def search():
        calls.append(True)
        return 21

    assert run.chosen_code(HEADER + ".param code=8\n", search) == 8
    assert calls == []


def test_without_header_code_the_search_picks_it():
    calls = []

    def search():
        calls.append(True)
        return 21

    assert run.chosen_code(HEADER, search) == 21
    assert calls == [True]


def test_garbled_header_code_fails_before_any_search():
    def search():
        raise AssertionError("the search ran")

    with pytest.raises(MeasurementError):
        run.chosen_code(HEADER + ".param code=x\n", search)


def test_given_code_replaces_the_deck_default():
    body, control = run.assembled(BENCH_DECK, HEADER, "* cells", {}, code=18)
    assert not re.search(r"(?m)^\.param code=16", body)
    # the code comes before the circuit, and the deck's other parameters stay
    assert body.index(".param code=18") < body.index("Xdut")
    assert ".param m=0.3" in body
    assert control.startswith(".control")


def test_header_code_replaces_the_deck_default():
    body, _ = run.assembled(BENCH_DECK, HEADER + ".param code=0\n", "* cells", {})
    assert re.findall(r"(?m)^\.param code=.*$", body) == [".param code=0"]


def test_without_a_code_the_deck_keeps_its_own():
    body, _ = run.assembled(BENCH_DECK, HEADER, "* cells", {})
    assert re.findall(r"(?m)^\.param code=.*$", body) == [".param code=16"]


@pytest.mark.parametrize("bench", run.SEARCHED_BENCHES)
def test_searched_decks_set_no_code_of_their_own(bench):
    text = run.expand(run.ROOT / "benches" / f"{bench}.sp")
    assert "Xdut" in text
    assert not re.search(r"(?im)^\s*\.param\s+code\s*=", text)
