"""The cal bench's report when the search transient ends before done (benches/cal.py).

The logs in tests/cases follow ngspice's own stop line, "TRAN:  <message>; time = ..,
timestep = ..: trouble with ...", in its node form and in its instance form.
"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cal  # noqa: E402
from mamelo.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def search(monkeypatch, tmp_path):
    """calibrate() with its ngspice run replaced by a case log, and no figures read from it."""
    monkeypatch.setattr(cal, "transient_deck", lambda *args, **kwargs: ("* deck", []))

    def run(case):
        def run_ngspice(folder, name, deck):
            if case is not None:
                shutil.copy(CASES / case, Path(folder) / f"{name}.log")
            return {}
        monkeypatch.setattr(cal, "run_ngspice", run_ngspice)
        return cal.calibrate({}, tmp_path, "* header", 1.27)
    return run


def test_stop_in_a_device_names_time_message_and_device(search):
    with pytest.raises(MeasurementError) as error:
        search("cal_tran_stop_instance.log")
    text = str(error.value)
    assert "stopped at 18.603 us" in text
    assert "'Timestep too small'" in text
    assert "device q.xdut.xptat.xcore.xqs.qnpn13g2" in text
    assert "done never rose" not in text


def test_stop_at_a_node_names_the_node():
    stop = cal.transient_stop(CASES / "cal_tran_stop_node.log")
    assert stop.message == "Timestep too small"
    assert stop.time == pytest.approx(17.6412e-6, rel=1e-6)
    assert stop.where == "node xdut.xptat.xcore.cs"


def test_the_two_stops_are_not_confused():
    first = cal.transient_stop(CASES / "cal_tran_stop_instance.log")
    second = cal.transient_stop(CASES / "cal_tran_stop_node.log")
    assert first.time > second.time
    assert first.where.startswith("device") and second.where.startswith("node")


def test_run_to_the_end_without_done_keeps_the_old_message(search):
    with pytest.raises(MeasurementError, match=f"done never rose within {cal.STANDARD.end_us} us"):
        search("cal_tran_no_done.log")
    assert cal.transient_stop(CASES / "cal_tran_no_done.log") is None


def test_garbled_stop_line_fails(search):
    with pytest.raises(MeasurementError, match="cannot be read"):
        search("cal_tran_stop_garbled.log")


def test_missing_log_fails(search):
    with pytest.raises(MeasurementError, match="no ngspice log"):
        search(None)


def test_empty_log_fails(search):
    with pytest.raises(MeasurementError, match="empty"):
        search("empty.txt")
