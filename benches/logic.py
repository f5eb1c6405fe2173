#!/usr/bin/env python3
"""RTL bench of cal_sar in Icarus: the self-checking testbench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mamelo.measure import MeasurementError  # noqa: E402
from mamelo.spice import figure_line  # noqa: E402

RTL = ROOT / "rtl"
MODEL = RTL / "tb" / "cal_ramp_model.sv"
# cal_sar.sv has no timescale and no delays, so the one it inherits is harmless
COMPILE_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]

SEARCH_TOP = "cal_sar_tb"
RESET_TOP = "cal_sar_reset_tb"
SEARCH_SUMMARY = re.compile(r"cal_sar_tb checks (\d+) failures (\d+)")
RESET_SUMMARY = re.compile(r"cal_sar_reset_tb samples (\d+) known_before_reset (\d+) "
                           r"unknown_inputs (\d+) done ([01]) unknown_bits (\d+)")
OUTPUT_BITS = 9


def work_folder(env):
    folder = Path(env["SIGNOFF_DIR"]) if env.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def compile_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), *COMPILE_FLAGS, "-o", str(image), "-s", top, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise MeasurementError(f"iverilog failed on {top}, see {top}_compile.log")
    return image


def simulate(folder, image):
    top = image.stem
    result = subprocess.run([tool("vvp"), "-n", image.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"vvp stopped {top} with exit status {result.returncode}, see {top}.log")
    return result.stdout


def summary(output, top, pattern):
    """The numbers of the bench's one summary line."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(top + " ")]
    if not lines:
        raise MeasurementError(f"{top} printed no summary line")
    if len(lines) > 1:
        raise MeasurementError(f"{top} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise MeasurementError(f"unreadable summary of {top}: {lines[0]!r}")
    return [int(group) for group in match.groups()]


def search_failures(output):
    """Failed checks of the testbench, which must agree with the FAIL lines it printed."""
    checks, failures = summary(output, SEARCH_TOP, SEARCH_SUMMARY)
    listed = [line for line in output.splitlines() if line.startswith("FAIL ")]
    if checks == 0:
        raise MeasurementError(f"{SEARCH_TOP} made no check")
    if failures > checks:
        raise MeasurementError(f"{SEARCH_TOP} counts {failures} failures in {checks} checks")
    if len(listed) != failures:
        raise MeasurementError(f"{SEARCH_TOP} counts {failures} failures but lists {len(listed)}")
    return failures, listed


def unknown_outputs(output):
    """Output bits of cal_sar seen as x or z once rst_n had been asserted."""
    samples, known_before, unknown_inputs, done, unknown = summary(output, RESET_TOP, RESET_SUMMARY)
    listed = [line for line in output.splitlines() if line.startswith("UNKNOWN ")]
    if samples == 0:
        raise MeasurementError(f"{RESET_TOP} took no sample")
    # A register that starts known would hide a missing reset
    if known_before:
        raise MeasurementError(f"{RESET_TOP}: {known_before} output bits were known before reset")
    if unknown_inputs:
        raise MeasurementError(f"{RESET_TOP}: the inputs were unknown in {unknown_inputs} samples")
    if unknown > OUTPUT_BITS:
        raise MeasurementError(f"{RESET_TOP} counts {unknown} unknown bits of {OUTPUT_BITS}")
    if len(listed) != unknown:
        raise MeasurementError(f"{RESET_TOP} counts {unknown} unknown bits but lists {len(listed)}")
    notes = listed if done else listed + [f"note: the search of {RESET_TOP} did not finish"]
    return unknown, notes


def main():
    folder = work_folder(os.environ)
    design = RTL / "cal_sar.sv"
    search = simulate(folder, compile_bench(folder, SEARCH_TOP, [MODEL, RTL / "tb" / f"{SEARCH_TOP}.sv", design]))
    reset = simulate(folder, compile_bench(folder, RESET_TOP, [MODEL, RTL / "tb" / f"{RESET_TOP}.sv", design]))
    failures, failed = search_failures(search)
    unknown, notes = unknown_outputs(reset)
    for line in failed + notes:
        print(line)
    print(figure_line("failures", failures))
    print(figure_line("unknown_outputs", unknown))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        sys.exit(f"ERROR: {error}")
