"""Parsers and plots of mamelo/datasheet.py, and the post script of the THD sweep behind them."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
import run  # noqa: E402
from mamelo import datasheet  # noqa: E402
from mamelo.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return CASES / f"datasheet_{name}"


# calibrated response

def test_response_reads_frequency_and_gain():
    frequency, gain = datasheet.read_response(case("response.txt"))
    assert len(frequency) == 19
    assert frequency[0] == 5e5
    assert frequency[-1] == pytest.approx(30e6, rel=1e-6)
    assert gain[0] == pytest.approx(0.999996875, rel=1e-9)


def test_response_garbled_line_fails():
    with pytest.raises(MeasurementError, match=r"response_garbled.txt:2: 3 columns"):
        datasheet.read_response(case("response_garbled.txt"))


def test_response_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_response(case("response_missing.txt"))


def test_response_frequency_must_rise(tmp_path):
    path = tmp_path / "falling.txt"
    path.write_text("2e6 0.9\n1e6 0.99\n")
    with pytest.raises(MeasurementError, match="does not rise"):
        datasheet.read_response(path)


# search trace

def test_trace_reads_every_column():
    trace = datasheet.read_trace(case("cal_trace.txt"))
    assert list(trace) == datasheet.TRACE_COLUMNS
    assert trace["time"][-1] == pytest.approx(30.7e-6)
    assert trace["v(done)"][9] == pytest.approx(0.3)


def test_trace_code_and_done():
    trace = datasheet.read_trace(case("cal_trace.txt"))
    code = datasheet.trim_code(trace, 1.2)
    # 16, then bit 3 tried and dropped, bit 2 the same, bit 1 kept, bit 0 dropped
    assert list(code) == [0, 16, 16, 16, 24, 20, 18, 19, 18, 18, 18, 18]
    # done goes 0.3 to 1.2 V from 29.1 to 29.2 us, so it passes 0.6 V a third of the way
    assert datasheet.first_rise(trace["time"], trace["v(done)"], 0.6) == pytest.approx(29.1e-6 + 0.1e-6 / 3)


def test_trim_bits_read_against_half_vddd():
    zero = np.zeros(2)
    trace = {"time": np.array([0.0, 1e-6]), "v(xdut.trim0)": np.array([0.7, 0.5]),
             "v(xdut.trim1)": zero, "v(xdut.trim2)": zero, "v(xdut.trim3)": zero,
             "v(xdut.trim4)": np.array([0.5, 0.7])}
    assert list(datasheet.trim_code(trace, 1.2)) == [1, 16]


def test_done_that_never_rises_gives_none():
    assert datasheet.first_rise(np.array([0.0, 1.0]), np.array([0.0, 0.5]), 0.6) is None


def test_trace_garbled_header_fails():
    with pytest.raises(MeasurementError, match="columns"):
        datasheet.read_trace(case("cal_trace_garbled.txt"))


def test_trace_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_trace(case("cal_trace_missing.txt"))


def test_vddd_from_header():
    assert datasheet.read_vddd(case("header.spice")) == 1.2


def test_vddd_twice_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".param vddd=1.2\n.param vddd=1.08\n")
    with pytest.raises(MeasurementError, match="2 '.param vddd=' lines"):
        datasheet.read_vddd(path)


def test_vddd_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_vddd(case("header_missing.spice"))


# noise

def test_noise_density_reads_amperes_per_root_hertz():
    frequency, density = datasheet.read_noise_density(case("noise_density.txt"))
    assert frequency[0] == 1e3 and frequency[-1] == pytest.approx(1e7)
    assert density[2] == pytest.approx(9.8994949366e-12, rel=1e-9)


def test_noise_density_garbled_line_fails():
    with pytest.raises(MeasurementError, match=r"noise_density_garbled.txt:2: not a number"):
        datasheet.read_noise_density(case("noise_density_garbled.txt"))


def test_noise_density_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_noise_density(case("noise_density_missing.txt"))


def test_model_noise_is_converted_to_root_hertz():
    frequency, density = datasheet.read_model_noise(case("model_noise.txt"))
    assert frequency[2] == 1e4
    # 8.45e-23 A^2/Hz
    assert density[2] == pytest.approx(9.19239e-12, rel=1e-5)


def test_model_noise_garbled_line_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.read_model_noise(case("noise_density_garbled.txt"))


def test_model_noise_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_model_noise(case("model_noise_missing.txt"))


# THD

def test_model_thd_by_frequency():
    sweeps = datasheet.read_model_thd(case("model_thd.txt"))
    assert sorted(sweeps) == [1e6, 5e6]
    m, thd = sweeps[5e6]
    assert list(m) == pytest.approx([0.05, 0.2, 0.35, 0.5, 0.65, 0.8, 0.95])
    assert thd[1] == -53.9794
    assert sweeps[1e6][1][1] == -59.9794


def test_model_thd_garbled_line_fails():
    with pytest.raises(MeasurementError, match=r"model_thd_garbled.txt:2: 2 columns"):
        datasheet.read_model_thd(case("model_thd_garbled.txt"))


def test_model_thd_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_model_thd(case("model_thd_missing.txt"))


def test_model_thd_repeated_m_fails(tmp_path):
    path = tmp_path / "model_thd.txt"
    path.write_text("1e6 0.3 -55\n1e6 0.3 -54\n")
    with pytest.raises(MeasurementError, match="m repeats"):
        datasheet.read_model_thd(path)


def test_thd_points_sorted_by_m():
    points = datasheet.read_thd_points(case("thd_points.csv"))
    assert sorted(points) == [1e6, 5e6]
    m, thd = points[1e6]
    assert list(m) == [0.1, 0.3, 0.6, 0.9]
    assert list(thd) == [-66.7865, -56.8511, -49.1551, -33.8123]
    assert points[5e6][1][0] == -53.1247


def test_thd_points_without_m_fail():
    with pytest.raises(MeasurementError, match="does not give m"):
        datasheet.read_thd_points(case("thd_points_garbled.csv"))


def test_thd_points_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_thd_points(case("thd_points_missing.csv"))


# values.csv and the netlist

def test_values_of_one_row():
    values = datasheet.read_values(case("values.csv"), "fc_cal_mismatch")
    assert len(values) == 10
    assert values[0] == ("tt sample 1", 10.0709)
    assert values[-1] == ("tt sample 10", 9.92816)
    assert datasheet.read_values(case("values.csv"), "fc_cal") == [
        ("tt", 9.96964), ("slow_cold", 10.1534), ("fast_hot", 10.1303)]


def test_values_garbled_value_fails():
    with pytest.raises(MeasurementError, match=r"values_garbled.csv:4: value '9.98x27' of row fc_cal_mismatch"):
        datasheet.read_values(case("values_garbled.csv"), "fc_cal_mismatch")


def test_values_short_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfc_cal,tt,9.97\n")
    with pytest.raises(MeasurementError, match=r"values.csv:2: 3 fields"):
        datasheet.read_values(path, "fc_cal")


def test_values_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value,unit\nfc_cal,9.97,MHz\n")
    with pytest.raises(MeasurementError, match="header"):
        datasheet.read_values(path, "fc_cal")


def test_values_missing_row_fails():
    with pytest.raises(MeasurementError, match="no values for row snr"):
        datasheet.read_values(case("thd_points.csv"), "snr")


def test_values_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.read_values(case("values_missing.csv"), "fc_cal")


def test_netlist_of_a_run():
    assert datasheet.read_netlist(case("cells.spice")) == "extracted core"
    assert datasheet.read_netlist(case("cells_schematic.spice")) == "schematic core"


def test_netlist_of_another_file_fails():
    with pytest.raises(MeasurementError, match="not a cells file"):
        datasheet.read_netlist(case("header.spice"))


# post script of the transistor THD sweep

def write_sweep_raw(path, frequency, tones):
    """An ASCII raw file like thd_sweep's: 6 uA at frequency with a second harmonic 40 dB down."""
    time = np.linspace(0, 2e-6 + 5 / frequency, 1201)
    iout = -1e-3 + 6e-6 * np.sin(2 * np.pi * frequency * time) + 6e-8 * np.sin(4 * np.pi * frequency * time)
    lines = ["Title: thd sweep", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime", "\t1\ti(vload)\tcurrent", "\t2\tf_tone\tnotype", "Values:"]
    for index, (t, i, f) in enumerate(zip(time, iout, tones(time))):
        lines += [f" {index}\t{t:.12e}", f"\t{i:.12e}", f"\t{f:.12e}"]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("frequency", [1e6, 5e6])
def test_thd_sweep_reads_its_tone(tmp_path, capsys, frequency):
    write_sweep_raw(tmp_path / "thd_sweep.raw", frequency, lambda time: np.full(len(time), frequency))
    post.thd_sweep(tmp_path, tmp_path / "thd_sweep.sp")
    figures = run.figures(capsys.readouterr().out)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_thd_sweep_tone_that_changes_fails(tmp_path):
    write_sweep_raw(tmp_path / "thd_sweep.raw", 1e6, lambda time: np.where(time < 1e-6, 1e6, 5e6))
    with pytest.raises(MeasurementError, match="not one positive frequency"):
        post.thd_sweep(tmp_path, tmp_path / "thd_sweep.sp")


def test_thd_sweep_without_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        post.thd_sweep(tmp_path, tmp_path / "thd_sweep.sp")


# the whole command

def fake_run(root):
    """A sign-off run's folder holding the tests/cases files where the benches leave theirs."""
    for corner in datasheet.CORNERS:
        folder = root / "spec" / "cal" / corner
        folder.mkdir(parents=True)
        shutil.copy(case("response.txt"), folder / "calibrated_response.txt")
        shutil.copy(case("cells.spice"), folder / "cells.spice")
    shutil.copy(case("cal_trace.txt"), root / "spec" / "cal" / "tt" / "cal_trace.txt")
    shutil.copy(case("header.spice"), root / "spec" / "cal" / "tt" / "header.spice")
    noise = root / "spec" / "noise" / "tt"
    noise.mkdir(parents=True)
    shutil.copy(case("noise_density.txt"), noise / "noise_density.txt")
    shutil.copy(case("cells.spice"), noise / "cells.spice")
    model = root / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    shutil.copy(case("model_thd.txt"), model / "model_thd.txt")
    shutil.copy(case("model_noise.txt"), model / "model_noise.txt")
    shutil.copy(case("values.csv"), root / "spec" / "values.csv")
    sample = root / "spec" / "cal" / "tt_sample_1"
    sample.mkdir()
    shutil.copy(case("cells.spice"), sample / "cells.spice")
    return root


def fake_points(root):
    folder = root / "spec" / "thd_sweep" / "tt_f_1000000.0_m_0.1"
    folder.mkdir(parents=True)
    shutil.copy(case("cells.spice"), folder / "cells.spice")
    shutil.copy(case("thd_points.csv"), root / "spec" / "values.csv")
    return root


def test_every_figure_is_a_small_png(tmp_path, monkeypatch):
    # from the folder above the run, as make runs it, so the footnote's paths stay short
    monkeypatch.chdir(tmp_path)
    fake_run(tmp_path / "run")
    fake_points(tmp_path / "points")
    out = tmp_path / "doc"
    assert datasheet.main(["--runs", "run", "--out", "doc", "--thd-points", "points"]) == 0
    for name in datasheet.FIGURES:
        png = (out / f"datasheet_{name}.png").read_bytes()
        assert png.startswith(b"\x89PNG\r\n\x1a\n")
        assert 5_000 < len(png) < datasheet.MAX_PNG_BYTES


def test_a_missing_corner_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    runs = fake_run(tmp_path / "run")
    (runs / "spec" / "cal" / "slow_cold" / "calibrated_response.txt").unlink()
    out = tmp_path / "doc"
    assert datasheet.main(["--runs", "run", "--out", "doc", "--only", "response,noise"]) == 1
    assert "slow_cold/calibrated_response.txt: no such file" in capsys.readouterr().err
    assert not (out / "datasheet_response.png").exists()
    assert (out / "datasheet_noise.png").exists()
