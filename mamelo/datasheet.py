"""Datasheet plots from a sign-off run: python3 -m mamelo.datasheet [--runs DIR] [--out doc/] [--thd-points DIR]"""

import argparse
import csv
import datetime
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from mamelo import measure
from mamelo.measure import MeasurementError

CORNERS = ("tt", "slow_cold", "fast_hot")
FC_LIMITS_MHZ = (9.5, 10.5)
THD_FREQUENCIES_HZ = (1e6, 5e6)
NOISE_BAND_HZ = (1e3, 1e7)
TRACE_COLUMNS = ["time", *(f"v(xdut.trim{bit})" for bit in range(5)), "v(xdut.cal_en)", "v(done)",
                 "v(xdut.ramp_rst)"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES = ("response", "calibration", "thd", "noise", "mismatch")
MAX_PNG_BYTES = 60_000
SIZE_IN = (5, 3.2)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red",
           1e6: "tab:blue", 5e6: "tab:orange"}


# parsers

def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None


def _rows(path, lines, count):
    """Rows of `count` finite numbers from (line number, text) pairs; blank lines are skipped."""
    rows = []
    for number, line in lines:
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != count:
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns, expected {count}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or inf in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return np.array(rows)


def read_columns(path, count):
    return _rows(path, enumerate(_text(path).splitlines(), start=1), count)


def _rising(path, label, values):
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{path}: {label} does not rise from row to row")


def _positive(path, label, values):
    if np.any(values <= 0):
        raise MeasurementError(f"{path}: {label} holds a value at or below zero")


def read_response(path):
    """Frequency (Hz) and gain (iout over iin) of calibrated_response.txt."""
    table = read_columns(path, 2)
    _rising(path, "frequency", table[:, 0])
    _positive(path, "frequency", table[:, 0])
    _positive(path, "gain", table[:, 1])
    return table[:, 0], table[:, 1]


def read_trace(path):
    """The cal bench's search trace: a dict from column name to array, time rising."""
    lines = list(enumerate(_text(path).splitlines(), start=1))
    lines = [(number, line) for number, line in lines if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: no data")
    number, header = lines[0]
    names = [name.lower() for name in header.split()]
    if names != TRACE_COLUMNS:
        raise MeasurementError(f"{path}:{number}: columns {names}, expected {TRACE_COLUMNS}")
    table = _rows(path, lines[1:], len(TRACE_COLUMNS))
    _rising(path, "time", table[:, 0])
    return {name: table[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def read_vddd(path):
    """The vddd of a run folder's header.spice."""
    found = re.findall(r"(?im)^\.param\s+vddd\s*=\s*(\S+)\s*$", _text(path))
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} '.param vddd=' lines, expected one")
    try:
        vddd = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: vddd is not a plain number: {found[0]!r}") from None
    if not 0 < vddd < 5:
        raise MeasurementError(f"{path}: vddd = {vddd} V is out of range")
    return vddd


def read_noise_density(path):
    """Frequency (Hz) and output noise density (A/sqrt(Hz)) of the noise bench's noise_density.txt."""
    table = read_columns(path, 2)
    _rising(path, "frequency", table[:, 0])
    _positive(path, "frequency", table[:, 0])
    if np.any(table[:, 1] < 0):
        raise MeasurementError(f"{path}: negative noise density")
    return table[:, 0], table[:, 1]


def read_model_noise(path):
    """Frequency (Hz) and the model's output noise density, converted from A^2/Hz to A/sqrt(Hz)."""
    table = read_columns(path, 2)
    _rising(path, "frequency", table[:, 0])
    _positive(path, "frequency", table[:, 0])
    if np.any(table[:, 1] < 0):
        raise MeasurementError(f"{path}: negative noise power density")
    return table[:, 0], np.sqrt(table[:, 1])


def read_model_thd(path):
    """The model's THD sweep: {frequency: (m, thd_dbc)} with m rising, from rows of f, m, THD."""
    table = read_columns(path, 3)
    sweeps = {}
    for frequency in np.unique(table[:, 0]):
        if frequency <= 0:
            raise MeasurementError(f"{path}: frequency {frequency:g} Hz is not positive")
        rows = table[table[:, 0] == frequency]
        rows = rows[np.argsort(rows[:, 1])]
        if np.any(np.diff(rows[:, 1]) == 0):
            raise MeasurementError(f"{path}: m repeats at {frequency:g} Hz")
        if np.any((rows[:, 1] <= 0) | (rows[:, 1] >= 1)):
            raise MeasurementError(f"{path}: m outside 0 to 1 at {frequency:g} Hz")
        sweeps[float(frequency)] = (rows[:, 1], rows[:, 2])
    return sweeps


def read_values(path, row):
    """(where, value) of every entry of one row in a sign-off run's spec/values.csv."""
    lines = _text(path).splitlines()
    reader = csv.reader(lines)
    try:
        header = next(reader)
    except StopIteration:
        raise MeasurementError(f"{path}: empty") from None
    if header != VALUES_HEADER:
        raise MeasurementError(f"{path}:1: header {header}, expected {VALUES_HEADER}")
    found = []
    for fields in reader:
        number = reader.line_num
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        if fields[0] != row:
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value {fields[2]!r} of row {row} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value {fields[2]!r} of row {row} is not finite")
        found.append((fields[1], value))
    if not found:
        raise MeasurementError(f"{path}: no values for row {row}")
    return found


def _parameter(where, name):
    found = re.findall(rf"(?:^|[\s,]){name}=([^\s,]+)", where)
    if len(found) != 1:
        raise MeasurementError(f"'{where}' does not give {name} once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"'{where}': {name}={found[0]} is not a number") from None


def read_thd_points(path, row="thd_sweep_points"):
    """{frequency: (m, thd_dbc)} with m rising, from the values of the transistor THD sweep."""
    points = {}
    for where, value in read_values(path, row):
        frequency = _parameter(where, "f")
        m = _parameter(where, "m")
        points.setdefault(frequency, []).append((m, value))
    sweeps = {}
    for frequency, pairs in points.items():
        pairs.sort()
        m = np.array([pair[0] for pair in pairs])
        if np.any(np.diff(m) == 0):
            raise MeasurementError(f"{path}: two values of row {row} at f={frequency:g}, m={m[np.diff(m) == 0][0]:g}")
        sweeps[frequency] = (m, np.array([pair[1] for pair in pairs]))
    return sweeps


def read_netlist(path):
    """Which core a run simulated, from the first lines of its folder's cells.spice."""
    text = _text(path)
    if not text.startswith("* The cells of bench "):
        raise MeasurementError(f"{path}: not a cells file of a sign-off run")
    if re.search(r"(?m)^\* biquad_core, extracted by the project\s*$", text):
        return "extracted core"
    if re.search(r"(?m)^\.subckt\s+biquad_core\s", text):
        return "schematic core"
    raise MeasurementError(f"{path}: holds no biquad_core")


# measurements on the trace

def trim_code(trace, vddd):
    """The trim code at every time point, each bit read against vddd/2."""
    code = np.zeros(len(trace["time"]), dtype=int)
    for bit in range(5):
        code += (trace[f"v(xdut.trim{bit})"] > vddd / 2).astype(int) << bit
    return code


def first_rise(time, level, threshold):
    """Time of the first rise of level through threshold, interpolated; None if it never rises."""
    above = np.flatnonzero(level > threshold)
    if above.size == 0:
        return None
    k = int(above[0])
    if k == 0:
        raise MeasurementError(f"the trace starts above {threshold:g} V")
    share = (threshold - level[k - 1]) / (level[k] - level[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


# figures

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return plt


def _shown(path):
    """A path as the footnote gives it, relative to the working folder where it lies below it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def _run_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime)
    return stamp.strftime("%Y-%m-%d")


def _save(plt, figure, target, footnote):
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    note = figure.text(0.01, 0.012, footnote, fontsize=6, color="0.35")

    # shrink a long footnote to keep it on one line
    renderer = figure.canvas.get_renderer()
    while note.get_window_extent(renderer).x1 > figure.bbox.width - 3:
        if note.get_fontsize() <= 4.5:
            plt.close(figure)
            raise MeasurementError(f"{target}: the footnote does not fit on one line: {footnote}")
        note.set_fontsize(note.get_fontsize() - 0.25)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    size = target.stat().st_size
    if size > MAX_PNG_BYTES:
        target.unlink()
        raise MeasurementError(f"{target}: {size} bytes, over {MAX_PNG_BYTES}")
    return size


def response_figure(responses, target, footnote):
    """Calibrated response of each corner, {corner: (frequency, gain)}, against the lowest frequency's gain."""
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.axvspan(FC_LIMITS_MHZ[0] * 1e6, FC_LIMITS_MHZ[1] * 1e6, color="0.9", label="fc limits")
    axis.axhline(-measure.HALF_POWER_DB, color="tab:gray", linestyle=":", linewidth=0.8)
    for corner, (frequency, gain) in responses.items():
        reference = measure.gain_db_at(frequency, gain, frequency[0])
        fc = measure.cutoff_hz(frequency, gain, frequency[0])
        axis.semilogx(frequency, 20 * np.log10(gain) - reference, color=COLOURS.get(corner),
                      marker=".", markersize=2, linewidth=1, label=f"{corner}, fc {fc / 1e6:.2f} MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("iout / iin (dB)")
    axis.set_ylim(-60, 3)
    axis.set_title("calibrated response")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    return _save(plt, figure, target, footnote)


def calibration_figure(trace, vddd, target, footnote):
    """Trim code against time over the search, with cal_en, ramp_rst and done below it."""
    plt = _pyplot()
    time_us = trace["time"] * 1e6
    code = trim_code(trace, vddd)
    done_at = first_rise(trace["time"], trace["v(done)"], vddd / 2)
    if done_at is None:
        raise MeasurementError("done never rises in the trace")
    final = int(code[-1])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.step(time_us, code, where="post", color="tab:blue", linewidth=1)
    top.axvline(done_at * 1e6, color="tab:gray", linestyle=":", linewidth=0.8)
    top.set_ylabel("trim code")
    top.set_ylim(-1, 32)
    top.set_yticks([0, 8, 16, 24, 31])
    top.set_title(f"calibration at tt: code {final}, done at {done_at * 1e6:.2f} us")
    top.grid(True, alpha=0.3)

    signals = [("cal_en", "v(xdut.cal_en)"), ("ramp_rst", "v(xdut.ramp_rst)"), ("done", "v(done)")]
    for offset, (label, name) in enumerate(reversed(signals)):
        bottom.plot(time_us, offset + 0.8 * trace[name] / vddd, color="tab:blue", linewidth=0.8)
    bottom.set_yticks([offset + 0.4 for offset in range(len(signals))])
    bottom.set_yticklabels([label for label, _ in reversed(signals)], fontsize=7)
    bottom.set_ylim(-0.2, len(signals))
    bottom.set_xlabel("time from the supply ramp's start (us)")
    bottom.set_xlim(0, time_us[-1])
    return _save(plt, figure, target, footnote)


def thd_figure(model, points, target, footnote):
    """The model's THD against m at each frequency, with transistor points where given."""
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for frequency in THD_FREQUENCIES_HZ:
        if frequency not in model:
            raise MeasurementError(f"the model's THD sweep has no {frequency:g} Hz")
        m, thd = model[frequency]
        axis.plot(100 * m, thd, color=COLOURS[frequency], linewidth=1,
                  label=f"model, {frequency / 1e6:g} MHz")
    if points is not None:
        for frequency in THD_FREQUENCIES_HZ:
            if frequency not in points:
                raise MeasurementError(f"the transistor points have no {frequency:g} Hz")
            m, thd = points[frequency]
            axis.plot(100 * m, thd, color=COLOURS[frequency], linestyle="none", marker="o",
                      markersize=4, label=f"transistors at code 16, {frequency / 1e6:g} MHz")
    axis.axhline(-40, color="tab:gray", linestyle=":", linewidth=0.8, label="limit at 1 MHz, m = 30%")
    axis.set_xlabel("m (%)")
    axis.set_ylabel("THD (dBc)")
    axis.set_xlim(0, 100)
    # headroom above the points for the legend
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.3 * (high - low))
    axis.set_title("THD against tone amplitude at tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, loc="upper left")
    return _save(plt, figure, target, footnote)


def noise_figure(density, model, target, footnote):
    """Output noise density of the transistors, and of the model where given."""
    plt = _pyplot()
    frequency, value = density
    total = measure.integrated_noise(frequency, value, *NOISE_BAND_HZ)
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.loglog(frequency, value, color="tab:blue", linewidth=1, label="transistors")
    if model is not None:
        axis.loglog(*model, color="tab:orange", linestyle="--", linewidth=1, label="model")
    axis.set_xlim(*NOISE_BAND_HZ)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (A/sqrt(Hz))")
    axis.set_title(f"output noise at tt, {total * 1e9:.1f} nA rms from 1 kHz to 10 MHz")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    return _save(plt, figure, target, footnote)


def mismatch_figure(values, target, footnote):
    """The calibrated cutoff of each mismatch sample, sorted, against the limits."""
    plt = _pyplot()
    fc = np.sort(np.array([value for _, value in values]))
    if fc.size < 2:
        raise MeasurementError(f"{fc.size} mismatch sample, expected two or more")
    met = np.count_nonzero((fc >= FC_LIMITS_MHZ[0]) & (fc <= FC_LIMITS_MHZ[1]))
    sigma_pct = 100 * np.std(fc, ddof=1) / np.mean(fc)
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for limit in FC_LIMITS_MHZ:
        axis.axvline(limit, color="tab:red", linestyle="--", linewidth=0.8,
                     label="limits" if limit == FC_LIMITS_MHZ[0] else None)
    axis.plot(fc, np.arange(1, fc.size + 1), color="tab:blue", linestyle="none", marker="o", markersize=4)
    low = min(FC_LIMITS_MHZ[0], fc[0]) - 0.1
    high = max(FC_LIMITS_MHZ[1], fc[-1]) + 0.1
    axis.set_xlim(low, high)
    axis.set_ylim(0, fc.size + 1)
    axis.set_xlabel("calibrated cutoff (MHz)")
    axis.set_ylabel("sample, in order of cutoff")
    axis.set_title(f"{fc.size} mismatch samples at tt: {met} met, sigma {sigma_pct:.1f}%")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    return _save(plt, figure, target, footnote)


# a sign-off run's files

def _footnote(*sources):
    """'generated by ...' naming each run folder with what was read there, and the newest file's date."""
    parts = [f"{_shown(folder)} ({what})" for folder, what, _ in sources]
    date = max(_run_date(path) for _, _, path in sources)
    return f"generated by mamelo/datasheet.py from {' and '.join(parts)}, {date}"


def make_response(runs, out):
    folders = [runs / "spec" / "cal" / corner for corner in CORNERS]
    responses = {corner: read_response(folder / "calibrated_response.txt")
                 for corner, folder in zip(CORNERS, folders)}
    netlists = sorted({read_netlist(folder / "cells.spice") for folder in folders})
    note = _footnote((runs, f"cal bench, {' and '.join(netlists)}", folders[0] / "calibrated_response.txt"))
    return response_figure(responses, out / "datasheet_response.png", note)


def make_calibration(runs, out):
    folder = runs / "spec" / "cal" / "tt"
    trace = read_trace(folder / "cal_trace.txt")
    vddd = read_vddd(folder / "header.spice")
    note = _footnote((runs, f"cal bench, {read_netlist(folder / 'cells.spice')}", folder / "cal_trace.txt"))
    return calibration_figure(trace, vddd, out / "datasheet_calibration.png", note)


def make_thd(runs, out, thd_points=None):
    source = runs / "spec" / "model" / "tt" / "model_thd.txt"
    model = read_model_thd(source)
    sources = [(runs, "model", source)]
    points = None
    if thd_points is not None:
        values = thd_points / "spec" / "values.csv"
        points = read_thd_points(values)
        folders = sorted((thd_points / "spec" / "thd_sweep").glob("tt*"))
        if not folders:
            raise MeasurementError(f"{thd_points}: no thd_sweep run folders at tt")
        netlists = sorted({read_netlist(folder / "cells.spice") for folder in folders})
        sources.append((thd_points, f"thd_sweep, {' and '.join(netlists)}", values))
    return thd_figure(model, points, out / "datasheet_thd.png", _footnote(*sources))


def make_noise(runs, out):
    folder = runs / "spec" / "noise" / "tt"
    density = read_noise_density(folder / "noise_density.txt")
    model_file = runs / "spec" / "model" / "tt" / "model_noise.txt"
    model = read_model_noise(model_file) if model_file.exists() else None
    what = f"noise bench, {read_netlist(folder / 'cells.spice')}" + ", model bench" * (model is not None)
    note = _footnote((runs, what, folder / "noise_density.txt"))
    return noise_figure(density, model, out / "datasheet_noise.png", note)


def make_mismatch(runs, out):
    source = runs / "spec" / "values.csv"
    values = read_values(source, "fc_cal_mismatch")
    folders = sorted((runs / "spec" / "cal").glob("tt_sample_*"))
    if not folders:
        raise MeasurementError(f"{runs}: no cal run folders of mismatch samples at tt")
    netlists = sorted({read_netlist(folder / "cells.spice") for folder in folders})
    note = _footnote((runs, f"cal bench, row fc_cal_mismatch, {' and '.join(netlists)}", source))
    return mismatch_figure(values, out / "datasheet_mismatch.png", note)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mamelo.datasheet",
                                     description="Datasheet plots from a sign-off run's files.")
    parser.add_argument("--runs", default="build/signoff/mamelo", help="folder of a whole sign-off run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--thd-points", help="folder of a thd_sweep run (make thd-points)")
    parser.add_argument("--only", help="some of " + ", ".join(FIGURES) + ", with commas between them")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    chosen = args.only.split(",") if args.only else list(FIGURES)
    if unknown := [name for name in chosen if name not in FIGURES]:
        parser.error(f"no figure {', '.join(unknown)}; there are {', '.join(FIGURES)}")

    makers = {"response": make_response, "calibration": make_calibration,
              "thd": lambda runs, out: make_thd(runs, out, Path(args.thd_points) if args.thd_points else None),
              "noise": make_noise, "mismatch": make_mismatch}
    # Every figure is tried, so one missing file does not hide the others' errors.
    failed = []
    for name in chosen:
        try:
            size = makers[name](runs, out)
        except (MeasurementError, OSError) as error:
            print(f"ERROR: datasheet_{name}.png: {error}", file=sys.stderr)
            failed.append(name)
        else:
            print(f"wrote {os.path.join(args.out, f'datasheet_{name}.png')} ({size} bytes)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
