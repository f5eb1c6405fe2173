#!/usr/bin/env python3
"""cal_sar through the ORFS flow, then timed at each corner with that corner's Liberty alone.

    python3 benches/flow.py
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_STA = ROOT / "flow" / "corner_sta.tcl"
WORK_HOME = ROOT / "build" / "flow"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
FLOW_LOG = WORK_HOME / "flow.log"

FLOW_VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR",
                  "LOG_DIR", "OBJECTS_DIR")

# KLayout rules over a whole chip's area (global density, coverage of every
# 800 um window). The top level's fill meets them, so they are reported apart.
CHIP_LEVEL_RULE = re.compile(r"density|coverage", re.IGNORECASE)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: not finite: {text!r}")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# Reports

def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) in one corner's report of corner_sta.tcl."""
    header = re.search(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if header is None or header.group(1) != corner:
        found = header.group(1) if header else "none"
        raise FlowError(f"report of corner {corner}: it names corner {found}")

    setup = re.search(r"^check_setup\s*$(.*?)^end check_setup\s*$", text, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise FlowError(f"report of corner {corner}: no check_setup section")
    warnings = [line.strip() for line in setup.group(1).splitlines() if line.strip()]
    if warnings:
        raise FlowError(f"corner {corner}: check_setup: " + "; ".join(warnings[:6]))

    slacks = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"report of corner {corner}: {len(values)} lines of worst {kind} slack")
        slacks[kind] = number(values[0], f"corner {corner}, worst {kind} slack")
    return slacks["max"], slacks["min"]


def worst(slacks):
    """The corner with the least slack, and that slack."""
    if not slacks:
        raise FlowError("no corner timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def metric(metrics, key):
    values = metrics.get(key)
    if not values:
        raise FlowError(f"metric {key} missing")
    # The flow writes some metrics more than once (power at each corner under
    # one name). Equal copies are fine, differing ones leave a figure in doubt.
    if any(value != values[0] for value in values):
        raise FlowError(f"metric {key} given {len(values)} times: {values}")
    value = values[0]
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise FlowError(f"metric {key}: not a number: {value!r}")
    return number(value, f"metric {key}")


def all_values(pairs):
    table = {}
    for key, value in pairs:
        table.setdefault(key, []).append(value)
    return table


def read_metrics(path):
    """The flow's metrics, each name with the list of values written under it."""
    try:
        metrics = json.loads(read_text(path), object_pairs_hook=all_values)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def count(value, what):
    if value < 0 or value != int(value):
        raise FlowError(f"{what}: not a count: {value}")
    return int(value)


def klayout_findings(text):
    """Findings of the flow's KLayout deck, as (block, chip_level) counts."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout report: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("KLayout report: no items")

    descriptions = {}
    for category in database.iter("category"):
        name = category.findtext("name")
        if name:
            descriptions[name] = category.findtext("description") or ""

    block = chip_level = 0
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if CHIP_LEVEL_RULE.search(descriptions.get(rule, "")):
            chip_level += 1
        else:
            block += 1
    return block, chip_level


def figures(paths, corners):
    """Figures of a finished run, from the flow's reports and logs."""
    setup, hold = {}, {}
    for corner in corners:
        setup[corner], hold[corner] = corner_slacks(read_text(paths["sta"][corner]), corner)

    route = read_metrics(paths["route_metrics"])
    finish = read_metrics(paths["finish_metrics"])
    block_drc, chip_level = klayout_findings(read_text(paths["klayout_drc"]))

    route_drc = count(metric(route, "detailedroute__route__drc_errors"), "routing DRC")
    antenna = count(metric(route, "detailedroute__antenna__violating__nets"), "antenna nets")
    electrical = sum(count(metric(finish, f"finish__timing__drv__{kind}"), kind)
                     for kind in ("max_slew", "max_cap", "max_fanout"))

    result = {
        "setup_slack_ns": worst(setup)[1],
        "hold_slack_ns": worst(hold)[1],
        # routing DRC markers after detailed route, nets that still break the
        # antenna rule, slew, capacitance and fanout violations at the finish
        # (either corner), and the KLayout deck's findings on the GDS other
        # than its chip-level density and coverage rules
        "violations": route_drc + antenna + electrical + block_drc,
        # die area, power ring included
        "area_um2": metric(finish, "finish__design__die__area"),
        "core_area_um2": metric(finish, "finish__design__core__area"),
        "route_drc": route_drc,
        "antenna_nets": antenna,
        "electrical_violations": electrical,
        "klayout_drc": block_drc,
        "density_findings": chip_level,
    }
    for corner in corners:
        result[f"setup_slack_{corner}_ns"] = setup[corner]
        result[f"hold_slack_{corner}_ns"] = hold[corner]
    return result


def format_figures(result):
    lines = []
    for name, value in result.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return "\n".join(lines)


# Running the flow

def cores():
    return max(1, min(len(os.sched_getaffinity(0)), 2))


def make_command(*targets):
    makefile = Path(os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no {makefile}")
    return ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK_HOME}",
            f"NUM_CORES={cores()}", *targets]


def environment():
    env = dict(os.environ)
    # yosys-abc can hang on a long TMPDIR when TERM is unset
    env["TMPDIR"] = "/tmp"
    env.pop("WORK_HOME", None)
    return env


def flow_variables():
    targets = [f"print-{name}" for name in FLOW_VARIABLES]
    run = subprocess.run(make_command(*targets), cwd=WORK_HOME, env=environment(),
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise FlowError(f"make print- failed: {run.stderr.strip()[-2000:]}")
    variables = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in FLOW_VARIABLES:
            variables[name] = value.split()
    missing = [name for name in FLOW_VARIABLES if not variables.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return variables


def inside_work_home(folder):
    path = Path(folder).resolve()
    if WORK_HOME.resolve() not in path.parents:
        raise FlowError(f"{path} is outside {WORK_HOME}")
    return path


def run_logged(command, log, env):
    log.write(f"\n$ {' '.join(str(part) for part in command)}\n")
    log.flush()
    run = subprocess.run(command, cwd=WORK_HOME, env=env, stdout=log, stderr=subprocess.STDOUT,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        log.flush()
        tail = FLOW_LOG.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {run.returncode}, see {FLOW_LOG}")


def run_flow(variables):
    for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
        shutil.rmtree(inside_work_home(variables[name][0]), ignore_errors=True)

    results = Path(variables["RESULTS_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])
    corners = variables["CORNERS"]
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow's corners are {corners}, not slow and fast")
    env = environment()

    with open(FLOW_LOG, "w") as log:
        run_logged(make_command(), log, env)
        run_logged(make_command("drc"), log, env)

        sta = {}
        for corner in corners:
            liberty = variables.get(f"{corner.upper()}_LIB_FILES", [])
            if len(liberty) != 1:
                raise FlowError(f"corner {corner}: expected one Liberty file, got {liberty}")
            sta[corner] = reports / f"6_sta_{corner}.rpt"
            sta_env = dict(env, STA_CORNER=corner, STA_LIBERTY=liberty[0],
                           STA_ODB=str(results / "6_final.odb"),
                           STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(SDC),
                           STA_REPORT=str(sta[corner]))
            run_logged(["openroad", "-no_splash", "-no_init", "-exit", str(CORNER_STA)], log,
                       sta_env)

    return {
        "sta": sta,
        "route_metrics": logs / "5_2_route.json",
        "finish_metrics": logs / "6_report.json",
        "klayout_drc": reports / "6_drc.lyrdb",
    }, corners


def main():
    try:
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")
        WORK_HOME.mkdir(parents=True, exist_ok=True)
        variables = flow_variables()
        paths, corners = run_flow(variables)
        print(format_figures(figures(paths, corners)))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
