"""Figures from the raw files that the transient benches leave in their run folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mamelo import measure, netlist, raw  # noqa: E402
from mamelo.spice import figure_line  # noqa: E402


def vce_max(data, deck):
    """Largest collector-emitter voltage of every npn13G2 in the deck, over the run."""
    worst = {}
    for path, collector, emitter in netlist.npn_instances(deck):
        vce = raw.vector(data, netlist.voltage_name(collector)) if collector not in netlist.GROUND else 0.0
        if emitter not in netlist.GROUND:
            vce = vce - raw.vector(data, netlist.voltage_name(emitter))
        worst[path] = float(max(vce)) if hasattr(vce, "__len__") else float(vce)
    if not worst:
        raise measure.MeasurementError("the deck holds no npn13G2")
    return measure.largest(worst)


def output_current(folder, name):
    """Raw file NAME.raw of a run folder: its data, its time and the load's current."""
    _, data = raw.read_raw(folder / f"{name}.raw")
    return data, raw.vector(data, "time"), raw.vector(data, "i(vload)")


def thd(folder, deck):
    data, time, iout = output_current(folder, "thd")
    print(figure_line("thd_dbc", measure.thd_dbc(time, iout, 1e6, 2e-6, 5)))
    device, value = vce_max(data, netlist.deck_text(deck))
    print(f"largest vce at {device}")
    print(figure_line("vce_max_v", value))


def thd5(folder, deck):
    _, time, iout = output_current(folder, "thd5")
    print(figure_line("thd_dbc", measure.thd_dbc(time, iout, 5e6, 2e-6, 10)))


def step(folder, deck):
    _, time, iout = output_current(folder, "step")
    # The record is read from 0.5 us on: the run starts from the settled levels
    # held as .ic, and their release moves the output by up to 1.3% in its
    # first 100 ns (fast_hot).
    kept = time >= 0.5e-6
    print(figure_line("overshoot_pct", measure.overshoot_pct(time[kept], iout[kept], 1e-6)))


def thd_sweep(folder, deck):
    data, time, iout = output_current(folder, "thd_sweep")
    # the tone frequency that ngspice ran, once the parameters had their say
    tones = raw.vector(data, "f_tone")
    frequency = float(tones[0])
    if frequency <= 0 or not all(tones == frequency):
        raise measure.MeasurementError("the f_tone vector of thd_sweep.raw is not one positive frequency")
    print(f"tone at {frequency:.6g} Hz")
    print(figure_line("thd_dbc", measure.thd_dbc(time, iout, frequency, 2e-6, 5)))


BENCHES = {"thd": thd, "thd5": thd5, "step": step, "thd_sweep": thd_sweep}
