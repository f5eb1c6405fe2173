"""The summary readers and the Icarus steps of benches/logic.py."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from mamelo.measure import MeasurementError  # noqa: E402

SEARCH_LOG = (CASES / "logic_search_two_failures.txt").read_text()
RESET_LOG = (CASES / "logic_reset_two_unknown.txt").read_text()
SEARCH_LINE = "cal_sar_tb checks 1228 failures 2"
RESET_LINE = ("cal_sar_reset_tb samples 474 known_before_reset 0 unknown_inputs 0 done 1 "
              "unknown_bits 2")


def without_listed(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix))


# Testbench summary

def test_failures_of_a_known_log():
    failures, listed = logic.search_failures(SEARCH_LOG)
    assert failures == 2
    assert listed == ["FAIL target 30: code 31, expected 30",
                      "FAIL target 30: cal_fail 1, expected 0"]


def test_clean_log_has_no_failure():
    text = without_listed(SEARCH_LOG, "FAIL ").replace(SEARCH_LINE, "cal_sar_tb checks 1228 failures 0")
    assert logic.search_failures(text) == (0, [])


def test_missing_summary_fails():
    with pytest.raises(MeasurementError, match="no summary"):
        logic.search_failures(SEARCH_LOG.replace(SEARCH_LINE, ""))


def test_garbled_summary_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        logic.search_failures(SEARCH_LOG.replace(SEARCH_LINE, "cal_sar_tb checks 1228 failures two"))


def test_second_summary_fails():
    with pytest.raises(MeasurementError, match="2 summary lines"):
        logic.search_failures(SEARCH_LOG + SEARCH_LINE + "\n")


def test_count_must_match_the_list():
    with pytest.raises(MeasurementError, match="lists 2"):
        logic.search_failures(SEARCH_LOG.replace(SEARCH_LINE, "cal_sar_tb checks 1228 failures 1"))


def test_more_failures_than_checks_fails():
    with pytest.raises(MeasurementError, match="in 1 checks"):
        logic.search_failures(SEARCH_LOG.replace(SEARCH_LINE, "cal_sar_tb checks 1 failures 2"))


def test_no_check_fails():
    text = without_listed(SEARCH_LOG, "FAIL ").replace(SEARCH_LINE, "cal_sar_tb checks 0 failures 0")
    with pytest.raises(MeasurementError, match="no check"):
        logic.search_failures(text)


# Reset test summary

def test_unknown_bits_of_a_known_log():
    unknown, notes = logic.unknown_outputs(RESET_LOG)
    assert unknown == 2
    assert notes[0].startswith("UNKNOWN trim[4]") and notes[1].startswith("UNKNOWN cal_fail")


def test_clean_reset_log():
    text = without_listed(RESET_LOG, "UNKNOWN ").replace("unknown_bits 2", "unknown_bits 0")
    assert logic.unknown_outputs(text) == (0, [])


def test_unfinished_search_is_noted():
    unknown, notes = logic.unknown_outputs(RESET_LOG.replace("done 1", "done 0"))
    assert unknown == 2
    assert notes[-1] == "note: the search of cal_sar_reset_tb did not finish"


def test_known_outputs_before_reset_fail():
    with pytest.raises(MeasurementError, match="known before reset"):
        logic.unknown_outputs(RESET_LOG.replace("known_before_reset 0", "known_before_reset 9"))


def test_unknown_inputs_fail():
    with pytest.raises(MeasurementError, match="inputs were unknown"):
        logic.unknown_outputs(RESET_LOG.replace("unknown_inputs 0", "unknown_inputs 3"))


def test_missing_reset_summary_fails():
    with pytest.raises(MeasurementError, match="no summary"):
        logic.unknown_outputs(RESET_LOG.replace(RESET_LINE, ""))


def test_garbled_reset_summary_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        logic.unknown_outputs(RESET_LOG.replace("unknown_bits 2", "unknown_bits 2.5"))


def test_unknown_count_must_match_the_list():
    with pytest.raises(MeasurementError, match="lists 2"):
        logic.unknown_outputs(RESET_LOG.replace("unknown_bits 2", "unknown_bits 4"))


# Icarus steps

def test_compile_error_fails(tmp_path):
    with pytest.raises(MeasurementError, match="iverilog failed"):
        logic.compile_bench(tmp_path, "logic_broken", [CASES / "logic_broken.sv"])
    assert (tmp_path / "logic_broken_compile.log").exists()
    assert not (tmp_path / "logic_broken.vvp").exists()


def test_simulation_crash_fails(tmp_path):
    image = logic.compile_bench(tmp_path, "logic_fatal", [CASES / "logic_fatal.sv"])
    with pytest.raises(MeasurementError, match="exit status 1"):
        logic.simulate(tmp_path, image)
    assert "stopped" in (tmp_path / "logic_fatal.log").read_text()


def test_work_folder_without_signoff():
    assert logic.work_folder({}) == ROOT / "build" / "logic"


def test_bench_prints_both_figures(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert re.fullmatch(r"failures = \d+", lines[-2])
    assert re.fullmatch(r"unknown_outputs = \d+", lines[-1])
    assert (tmp_path / "cal_sar_tb.log").exists() and (tmp_path / "cal_sar_reset_tb.log").exists()
