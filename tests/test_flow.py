"""The report reader of benches/flow.py, on excerpts of the flow's reports."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def paths(slow="flow_sta_slow.rpt", fast="flow_sta_fast.rpt", route="flow_route_metrics.json",
          finish="flow_finish_metrics.json", drc="flow_drc.lyrdb"):
    return {
        "sta": {"slow": CASES / slow, "fast": CASES / fast},
        "route_metrics": CASES / route,
        "finish_metrics": CASES / finish,
        "klayout_drc": CASES / drc,
    }


# Corner reports

def test_corner_report_gives_setup_and_hold():
    assert flow.corner_slacks(case("flow_sta_slow.rpt"), "slow") == (4.703, 0.3839)
    assert flow.corner_slacks(case("flow_sta_fast.rpt"), "fast") == (4.8797, 0.134)


def test_negative_slack_keeps_its_sign():
    assert flow.corner_slacks(case("flow_sta_slow_hold_miss.rpt"), "slow") == (12.5, -0.042)


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="names corner fast"):
        flow.corner_slacks(case("flow_sta_fast.rpt"), "slow")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.corner_slacks(case("flow_sta_garbled.rpt"), "slow")


def test_infinite_slack_fails():
    # report_worst_slack gives INF where nothing is constrained
    text = case("flow_sta_slow.rpt").replace("worst slack max 4.7030", "worst slack max INF")
    with pytest.raises(flow.FlowError, match="not finite"):
        flow.corner_slacks(text, "slow")


def test_missing_slack_line_fails():
    text = case("flow_sta_slow.rpt").replace("worst slack min 0.3839\n", "")
    with pytest.raises(flow.FlowError, match="0 lines of worst min slack"):
        flow.corner_slacks(text, "slow")


def test_untimed_endpoints_fail():
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.corner_slacks(case("flow_sta_unconstrained.rpt"), "slow")


def test_worst_picks_the_smaller_slack_in_either_order():
    assert flow.worst({"slow": 4.703, "fast": 4.8797}) == ("slow", 4.703)
    assert flow.worst({"slow": 0.3839, "fast": 0.134}) == ("fast", 0.134)
    assert flow.worst({"slow": -0.042, "fast": 0.085}) == ("slow", -0.042)


# Metrics and DRC

def test_metric_read_and_garbled():
    metrics = flow.read_metrics(CASES / "flow_finish_metrics.json")
    assert flow.metric(metrics, "finish__design__die__area") == 12727.2
    garbled = flow.read_metrics(CASES / "flow_finish_metrics_garbled.json")
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.metric(garbled, "finish__design__die__area")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.metric(metrics, "finish__design__io__area")


def test_metric_given_twice_with_two_values_fails():
    metrics = flow.read_metrics(CASES / "flow_route_metrics_conflict.json")
    assert flow.metric(metrics, "detailedroute__route__drc_errors") == 0
    with pytest.raises(flow.FlowError, match="given 2 times"):
        flow.metric(metrics, "detailedroute__antenna__violating__nets")


def test_klayout_findings_set_density_apart():
    assert flow.klayout_findings(case("flow_drc.lyrdb")) == (2, 3)


def test_truncated_klayout_report_fails():
    with pytest.raises(flow.FlowError, match="KLayout report"):
        flow.klayout_findings(case("flow_drc_truncated.lyrdb"))


# Figures

def test_figures_of_a_run():
    result = flow.figures(paths(), ["slow", "fast"])
    assert result["setup_slack_ns"] == 4.703
    assert result["hold_slack_ns"] == 0.134
    assert result["setup_slack_fast_ns"] == 4.8797
    assert result["hold_slack_slow_ns"] == 0.3839
    # 3 routing, 1 antenna, 1 slew and 2 fanout, 2 KLayout
    assert result["violations"] == 9
    assert result["density_findings"] == 3
    assert result["area_um2"] == 12727.2


def test_figures_with_setup_worst_at_fast_and_hold_worst_at_slow():
    result = flow.figures(paths(slow="flow_sta_slow_hold_miss.rpt", fast="flow_sta_fast_setup_low.rpt"),
                          ["slow", "fast"])
    assert result["setup_slack_ns"] == 2.1
    assert result["hold_slack_ns"] == -0.042


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(paths(fast="flow_sta_none.rpt"), ["slow", "fast"])


def test_printed_lines():
    lines = flow.format_figures({"setup_slack_ns": 4.703, "hold_slack_ns": -0.042, "violations": 0,
                                 "area_um2": 9709.15}).splitlines()
    assert lines == ["setup_slack_ns = 4.7030", "hold_slack_ns = -0.0420", "violations = 0",
                     "area_um2 = 9709.1500"]


# Running

def test_at_most_two_cores(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert "NUM_CORES=2" in flow.make_command()
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: {0})
    assert "NUM_CORES=1" in flow.make_command()


def test_flow_home_without_makefile_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError, match="nokit/Makefile"):
        flow.make_command()
