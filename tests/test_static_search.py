"""The trim search on the static circuit (benches/cal.py), its ngspice runs replaced by known crossing times."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cal  # noqa: E402
from mamelo.measure import MeasurementError  # noqa: E402

SAMPLE = cal.SAMPLE_COUNT / cal.CLOCK_HZ


def crossings(edge, missing=()):
    """Crossing times that fall 0.2% per code, on the sample at edge; None where the ramp never crossed."""
    def time_of(env, folder, header, code, levels):
        if code in missing:
            return None
        return SAMPLE * (1 - 0.002 * (code - edge))
    return time_of


@pytest.fixture
def searched(monkeypatch, tmp_path):
    settles = []

    def settled_levels(folder, body, calibrating=False):
        settles.append((body, calibrating))
        return {"src": 1.27}

    monkeypatch.setattr(cal.settling, "settled_levels", settled_levels)
    monkeypatch.setattr(cal, "static_body", lambda header, env, code: f".param code={code}")

    def run(time_of):
        monkeypatch.setattr(cal, "crossing_time", time_of)
        return cal.static_search({}, tmp_path, "* header"), settles
    return run


def test_search_ends_below_the_first_code_that_crosses(searched):
    # a crossing exactly on the sample has not crossed by it
    (code, steps, levels), settles = searched(crossings(18))
    assert code == 18
    assert [step[0] for step in steps] == [16, 24, 20, 18, 19]
    assert [step[2] for step in steps] == [False, True, True, False, True]
    assert levels == {"src": 1.27}
    # one settling run, at code 16 with calibration on
    assert settles == [(".param code=16", True)]


def test_no_crossing_counts_as_late(searched):
    (code, steps, _), _ = searched(crossings(5, missing=(16, 24, 28, 30, 31)))
    assert code == 31
    assert all(not crossed for _, _, crossed in steps)
    assert all(time > SAMPLE for _, time, _ in steps)


def test_negative_crossing_time_fails(searched):
    with pytest.raises(ValueError):
        searched(lambda env, folder, header, code, levels: -1e-6)


def test_crossing_deck_holds_the_ramp_in_reset_then_releases_it(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    deck = cal.crossing_deck("* header", {"SIGNOFF_NETLIST": str(cells)}, 20, {"src": 1.269, "xdut.crep": 0.1})
    assert ".param code=20" in deck
    assert "Vcal_en cal_en_drive 0 {vddd}" in deck
    release = f"pwl(0 {{vddd}} {cal.RESET_US}u {{vddd}} {cal.RESET_US + 0.001}u 0)"
    assert f"Vramp_rst ramp_rst_drive 0 {release}" in deck
    assert ".param src_level=1.269000" in deck
    assert ".ic v(xdut.crep)=0.1" in deck
    assert f"tran {cal.STEP_NS}n {cal.RESET_US + cal.RAMP_RUN_US}u" in deck


def test_crossing_deck_needs_the_settled_input_level(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    with pytest.raises(KeyError):
        cal.crossing_deck("* header", {"SIGNOFF_NETLIST": str(cells)}, 20, {"xdut.crep": 0.1})


def test_crossing_deck_refuses_a_circuit_without_the_ramp_reset(monkeypatch):
    monkeypatch.setattr(cal, "static_body", lambda header, env, code: "Vcal_en cal_en_drive 0 0\n.param src_level=1.4")
    with pytest.raises(MeasurementError, match="Vramp_rst"):
        cal.crossing_deck("* header", {}, 20, {"src": 1.27})


class Stop(Exception):
    pass


@pytest.mark.parametrize("temperature, untrimmed, expected", [
    (105, None, ("settle", 1)),
    (105, {"src": 1.3}, ("settle", 1)),
    (27, None, ("settle", 2)),
    (-40, {"src": 1.3}, ("resettle", None)),
])
def test_response_levels_come_from_the_run_its_temperature_needs(monkeypatch, temperature, untrimmed,
                                                                  expected):
    """The tone run at 80 C and up starts from a first-order settling run, .ac from the others."""
    calls = []

    def settled_levels(folder, body, calibrating=False, order=2):
        calls.append(("settle", order))
        raise Stop

    def resettled_levels(folder, body, levels):
        calls.append(("resettle", None))
        raise Stop

    monkeypatch.setattr(cal.settling, "settled_levels", settled_levels)
    monkeypatch.setattr(cal.settling, "resettled_levels", resettled_levels)
    monkeypatch.setattr(cal, "static_body", lambda header, env, code: "")
    with pytest.raises(Stop):
        cal.response({}, Path("."), f".temp {temperature}\n", 16, "calibrated", untrimmed=untrimmed)
    assert calls == [expected]
