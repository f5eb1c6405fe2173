#!/usr/bin/env python3
"""Closed-loop calibration bench: supply ramp, search, then the response with the code found.

cal:    fc_mhz, atten_2fc_db, t_done_us, vce_max_v and code at the corner given.
        The response with the code found comes from .ac, or from a multi-tone
        transient at 80 C and above, where Newton iteration does not converge.
        The search's trim bits, cal_en, ramp_rst and done go to cal_trace.txt.
slow:   the same on a 1 ms supply ramp.
drift:  the code found at 27 C, then fc_mhz at -40, 27 and 105 C.
system: the same power-up with 1 MHz and 30 MHz tones at m = 15%, and the
        30 MHz tone's attenuation against the 1 MHz tone after calibration.
"""

import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mamelo import measure, model, netlist, raw  # noqa: E402
from mamelo.spice import figure_line, read_wrdata  # noqa: E402

import run as settling  # noqa: E402

# the search transient runs on this long after done, for the dc figures
AFTER_DONE_US = 1.5
# The 20 MHz clock has smooth edges, so it sets no breakpoints and
# the time step is set by the circuit. The logic sees an edge at the first time
# point after it, at most one largest step late. The ramp's release and its
# sample both carry that delay, so a crossing time is off by at most 5 ns
# (0.16% of the 3.2 us ramp).
MAX_STEP_NS = 5
# Newton iteration on the PTAT core fails from here up (design notes)
HOT_C = 80
TONE_START_US = 12.0


# ngspice's own line when a transient gives up, for example
# doAnalyses: TRAN:  Timestep too small; time = 1.86e-05, timestep = 1.25e-22: trouble with node "x"
STOP_LINE = re.compile(r"TRAN:\s+(?P<message>[^;\n]+); time = (?P<time>\S+), timestep = \S+: "
                       r"trouble with (?:node \"(?P<node>[^\"\n]+)\"|(?P<model>\S+?)-instance "
                       r"(?P<instance>\S+)|(?P<unrecorded>cause unrecorded))")
STOP_HINTS = ("timestep too small", "simulation(s) aborted", "trouble with")


class Stop(NamedTuple):
    """Where ngspice stopped a transient: its message, the time in s and the node or device named."""
    message: str
    time: float
    where: str


def transient_stop(log_path):
    """The Stop that ngspice reported in a run's log, or None when it reported none.

    A log that is missing, empty, or that hints at a stop without a readable
    stop line fails, so that no stop is passed over as a plain miss.
    """
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"no ngspice log to read: {error}") from None
    if not text.strip():
        raise measure.MeasurementError(f"the ngspice log {Path(log_path).name} is empty")
    match = STOP_LINE.search(text)
    if match is None:
        if any(hint in text.lower() for hint in STOP_HINTS):
            raise measure.MeasurementError(
                f"the ngspice log {Path(log_path).name} reports a stop in a form that cannot be read")
        return None
    try:
        time = float(match.group("time"))
    except ValueError:
        raise measure.MeasurementError(f"unreadable stop time '{match.group('time')}'") from None
    if match.group("node"):
        where = f"node {match.group('node')}"
    elif match.group("instance"):
        where = f"device {match.group('instance')} ({match.group('model')})"
    else:
        where = "no node or device (cause unrecorded)"
    return Stop(match.group("message").strip(), time, where)


def done_missing(folder, name, end_us):
    """The error for a transient whose done never rose, naming ngspice's stop if there was one."""
    stop = transient_stop(Path(folder) / f"{name}.log")
    if stop is None:
        return measure.MeasurementError(f"done never rose within {end_us} us")
    return measure.MeasurementError(
        f"the transient stopped at {stop.time * 1e6:.3f} us before done rose: "
        f"ngspice '{stop.message}', trouble with {stop.where}")


class Ramp(NamedTuple):
    """Supply ramp of a power-up run: vdd, vddd and rst_n times, the run's end."""
    vdd_us: float
    vddd_us: float
    reset_us: float
    end_us: float
    max_step_ns: float
    # on the 1 ms ramp done rises while vdd still climbs (bias_ok at 2.8 to
    # 2.9 V), so that run goes on to the ramp's end, where iin and iout are read
    to_end: bool


# The 1 ms ramp spends most of its time waiting for bias_ok, so it takes a
# 10 ns largest step (a clock edge at most 0.3% of the ramp late, see MAX_STEP_NS).
STANDARD = Ramp(10.0, 5.0, 5.0, 40.0, MAX_STEP_NS, False)
SLOW = Ramp(1000.0, 500.0, 500.0, 1040.0, 10, True)

# Response of the calibrated circuit from a multi-tone transient, where no
# operating point can be solved: a 0.5 MHz reference tone and tones every
# 0.5 MHz from 5 to 30 MHz, 0.1 uA each, with Schroeder phases, so that their
# sum stays small against the 20 uA dc. Each falls on its own bin of the 2 us
# window that starts 1 us into the run.
TONES_HZ = [0.5e6] + [0.5e6 * k for k in range(10, 61)]
TONE_UA = 0.1
WINDOW_START_US = 1.0
WINDOW_US = 2.0
RESPONSE_STEP_NS = 0.5

# static search: the code settles with the ramp held in reset, then the ramp
# runs a little longer than the sample
RESET_US = 2.0
RAMP_RUN_US = 4.0
STEP_NS = 2
CLOCK_HZ = 20e6
SAMPLE_COUNT = 64

# .ac response: the reference at 0.5 MHz, on to 1 GHz for the stopband
AC_POINTS_PER_DECADE = 100
AC_STOP_HZ = 1e9

# search trace of the cal mode, read by mamelo/datasheet.py
TRACE_FILE = "cal_trace.txt"
TRACE_VECTORS = [*(f"v(xdut.trim{bit})" for bit in range(5)), "v(xdut.cal_en)", "v(done)",
                 "v(xdut.ramp_rst)"]


def environment():
    return settling.environment("SIGNOFF_VDD", "SIGNOFF_VDDD")


def header_at(header_path, temperature=None):
    text = Path(header_path).read_text()
    if temperature is not None:
        text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature}", text)
        if count != 1:
            raise measure.MeasurementError("the header has no single .temp line")
    return text


def with_root(path):
    return Path(path).read_text().replace("$ROOT", str(ROOT))


def run_ngspice(folder, name, deck):
    return settling.figures(settling.run_ngspice(folder, name, deck))


def temperature_of(header):
    match = re.search(r"(?im)^\.temp\s+(\S+)", header)
    if not match:
        raise measure.MeasurementError("the header has no .temp line")
    return float(match.group(1))


def untrimmed_levels(env, folder, header):
    """Settled levels of the static deck at code 16.

    The 1 uF of the source network starts charged to their level of iin (src).
    """
    return settling.settled_levels(folder, static_body(header, env, 16))


def input_level(env, folder, header):
    return untrimmed_levels(env, folder, header)["src"]


def transient_deck(env, header, source_level, tones=(), ramp=STANDARD, saves=None,
                   stop_after_done=True, trace=None):
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    top = with_root(ROOT / "circuit" / "mamelo.spice")
    analog = with_root(ROOT / "circuit" / "mamelo_analog.spice")
    io = with_root(ROOT / "benches" / "lib" / "io.spice")
    io = settling.charged(io, source_level)
    deck_text = "\n".join([cells, analog, top])
    npns = netlist.npn_instances(deck_text + "\nXdut vdd vddd 0 iin iout clk rst_n done cal_fail mamelo\n")
    saved = {"v(done)", "v(cal_fail)", "v(xdut.cal_en)", "v(xdut.bias_ok)", "i(vload)", "i(vin_sense)"}
    saved |= {f"v(xdut.trim{bit})" for bit in range(5)}
    if trace:
        saved |= set(TRACE_VECTORS)
    saved |= {netlist.voltage_name(net) for _, collector, emitter in npns
              for net in (collector, emitter) if net not in netlist.GROUND}

    lines = ["* calibration from power-up", header, cells, analog, top]
    lines += [
        f"VDD vdd 0 pwl(0 0 {ramp.vdd_us}u {vdd})",
        f"VDDD vddd 0 pwl(0 0 {ramp.vddd_us}u {vddd})",
        # smooth edges, see MAX_STEP_NS
        f"Bclk clk_drive 0 v = {vddd / 2} + {vddd / 2}*tanh(4*sin(2*pi*20e6*(time - 25e-9)))",
        "Rclk clk_drive clk 50",
        f"Vrst rst_drive 0 pwl(0 0 {ramp.reset_us}u 0 {ramp.reset_us + 0.0002}u {vddd})",
        "Rrst rst_drive rst_n 50",
        # the input stage upstream is fed from vdd too, so D ramps up with it
        f"Iin 0 src pwl(0 0 {ramp.vdd_us}u 20u)",
    ]
    for index, (frequency, amplitude) in enumerate(tones):
        lines.append(f"Itone{index} 0 src dc 0 sin(0 {amplitude} {frequency} {TONE_START_US}u)")
    lines += [
        "Xdut vdd vddd 0 iin iout clk rst_n done cal_fail mamelo",
        io,
        ".options method=gear reltol=1e-4 klu",
        ".control",
        "save " + " ".join(sorted(saved)),
    ]
    if stop_after_done:
        lines += [
            f"stop when v(done) > {vddd / 2}",
            f"tran 2n {ramp.end_us}u 0 {ramp.max_step_ns}n uic",
            "let t_stop = time[length(time)-1]",
            f"if t_stop < {ramp.end_us}u",
            "  delete all",
            f"  let t_more = t_stop + {AFTER_DONE_US}u",
            "  stop when time > $&t_more",
            "  resume",
            "end",
        ]
    else:
        lines.append(f"tran 2n {ramp.end_us}u 0 {ramp.max_step_ns}n uic")
    lines += [
        f"meas tran t_done when v(done)={vddd / 2} rise=1",
        "let t_done_us = t_done*1e6",
        "echo \"t_done_us = $&t_done_us\"",
        "let last = length(time)-1",
        "let t_end = time[last]",
        "let t_from = t_end - 1u",
    ]
    for bit in range(5):
        lines.append(f"let trim{bit}_v = v(xdut.trim{bit})[last]")
        lines.append(f"echo \"trim{bit}_v = $&trim{bit}_v\"")
    lines += [
        "let cal_en_max = vecmax(v(xdut.cal_en))",
        "echo \"cal_en_max_v = $&cal_en_max\"",
        "let bias_ok_max = vecmax(v(xdut.bias_ok))",
        "echo \"bias_ok_max_v = $&bias_ok_max\"",
        "let fail_v = v(cal_fail)[last]",
        "echo \"cal_fail_v = $&fail_v\"",
        "meas tran iout_end avg i(Vload) from=$&t_from to=$&t_end",
        "meas tran iin_end avg i(Vin_sense) from=$&t_from to=$&t_end",
    ]
    if saves:
        lines += ["set filetype=binary", f"write {saves}"]
    for index, (path, collector, emitter) in enumerate(npns):
        expression = " - ".join(netlist.voltage_name(net) for net in (collector, emitter)
                                if net not in netlist.GROUND)
        if collector in netlist.GROUND:
            expression = f"0 - {expression}"
        lines.append(f"let vce_{index} = vecmax({expression})")
        lines.append(f"echo \"vce_{index} = $&vce_{index}\"")
    if trace:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {trace} {' '.join(TRACE_VECTORS)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), npns


def static_body(header, env, code):
    """The analog level with a static code, calibration idle, and the bench's input and load."""
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    analog = with_root(ROOT / "circuit" / "mamelo_analog.spice")
    supplies = with_root(ROOT / "benches" / "lib" / "supplies.spice")
    io = with_root(ROOT / "benches" / "lib" / "io.spice")
    # same instance order as the transient deck, so a mismatch sample draws alike
    return "\n".join(["* response with the code found", header, cells, analog,
                      f".param code={code}", supplies, "Iin 0 src dc 20u ac 1",
                      "Xdut vdd vddd 0 iin iout trim4 trim3 trim2 trim1 trim0 cal_en ramp_rst cmp bias_ok",
                      "+ mamelo_analog", io])


def crossing_deck(header, env, code, levels):
    """Static circuit at code with calibration running, started from settled levels.

    The ramp is held in reset for RESET_US while the copies follow the code, then
    released; the crossing time runs from ramp_rst to cmp, both at half vddd.
    """
    body = settling.charged(static_body(header, env, code), levels["src"])
    for line, drive in (("Vcal_en cal_en_drive 0 0", "Vcal_en cal_en_drive 0 {vddd}"),
                        ("Vramp_rst ramp_rst_drive 0 {vddd}",
                         f"Vramp_rst ramp_rst_drive 0 pwl(0 {{vddd}} {RESET_US}u {{vddd}} "
                         f"{RESET_US + 0.001}u 0)")):
        if line not in body:
            raise measure.MeasurementError(f"the static deck has no '{line}' line")
        body = body.replace(line, drive)
    lines = [body, *settling.initial_conditions(levels),
             ".options method=gear reltol=1e-4",
             ".control",
             "save v(ramp_rst) v(cmp) v(xdut.crep) v(xdut.vthr)",
             f"tran {STEP_NS}n {RESET_US + RAMP_RUN_US}u 0 {STEP_NS}n",
             "wrdata crossing.txt v(ramp_rst) v(cmp) v(xdut.crep) v(xdut.vthr)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def crossing_time(env, folder, header, code, levels):
    """Time from the ramp's release to cmp, or None when cmp stays low to the run's end."""
    settling.run_ngspice(folder, f"crossing_{code}", crossing_deck(header, env, code, levels))
    data = read_wrdata(folder / "crossing.txt", ["ramp_rst", "cmp", "crep", "vthr"])
    half = float(env["SIGNOFF_VDDD"]) / 2
    released = measure.crossing_time(data["x"], data["ramp_rst"], half, rising=False)
    try:
        tripped = measure.crossing_time(data["x"], data["cmp"], half, after=released)
    except measure.MeasurementError:
        return None
    return tripped - released


def static_search(env, folder, header):
    """The trim search of cal_sar on the static circuit, one crossing run for each step.

    Returns the code, the steps as (code, crossing time, crossed) and the
    levels of the calibrating settling run at code 16 that every step starts from.
    """
    levels = settling.settled_levels(folder, static_body(header, env, 16), calibrating=True)
    sample = SAMPLE_COUNT / CLOCK_HZ
    times = {}

    def time_of(code):
        if code not in times:
            measured = crossing_time(env, folder, header, code, levels)
            # no crossing within the run counts as a crossing after the sample
            times[code] = measured if measured is not None else sample + RAMP_RUN_US * 1e-6
        return times[code]

    code, steps = model.search(time_of, sample)
    return code, steps, levels


def ac_deck(header, env, code, levels):
    """Static-code deck for .ac, its operating point seeded by settled levels (see run.py)."""
    body = settling.charged(static_body(header, env, code), levels["src"])
    lines = [body, *settling.nodesets(levels),
             ".control",
             "op",
             "let iout_dc = i(Vload)",
             "let iin_dc = i(Vin_sense)",
             "echo \"iout_dc = $&iout_dc\"",
             "echo \"iin_dc = $&iin_dc\"",
             f"ac dec {AC_POINTS_PER_DECADE} {TONES_HZ[0]:.6g} {AC_STOP_HZ:.6g}",
             "wrdata response_ac.txt i(Vload)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def tone_deck(header, env, code, levels):
    """Static-code deck with the tones, started from settled levels (see run.py).

    No operating point is solved: the settled levels are held as .ic for the
    first one, which only solves the nodes inside the devices.
    """
    body = settling.charged(static_body(header, env, code), levels["src"])
    count = len(TONES_HZ)
    tones = [f"Istim{k} 0 src sin(0 {TONE_UA}u {f:.6g} 0 0 {-180.0 * k * k / count:.4f})"
             for k, f in enumerate(TONES_HZ)]
    end_us = WINDOW_START_US + WINDOW_US
    lines = [body, *tones, *settling.initial_conditions(levels),
             ".options method=gear",
             ".control",
             "save i(Vload) i(Vin_sense)",
             f"tran {RESPONSE_STEP_NS}n {end_us}u 0 {RESPONSE_STEP_NS}n",
             f"meas tran iout_dc avg i(Vload) from={WINDOW_START_US}u to={end_us}u",
             f"meas tran iin_dc avg i(Vin_sense) from={WINDOW_START_US}u to={end_us}u",
             "set filetype=binary",
             "write response.raw",
             ".endc", ".end", ""]
    return "\n".join(lines)


def ac_response(folder):
    """Frequencies and |iout| per unit of ac input from the .ac run."""
    data = read_wrdata(folder / "response_ac.txt", ["iout"], complex_values=True)
    return data["x"], np.abs(data["iout"])


def tone_response(folder):
    """Tone frequencies and iout amplitude over each tone's input amplitude."""
    _, data = raw.read_raw(folder / "response.raw")
    time = raw.vector(data, "time")
    iout = raw.vector(data, "i(vload)")
    amplitudes = measure.tone_amplitudes(time, iout, TONES_HZ, WINDOW_START_US * 1e-6,
                                         WINDOW_US * 1e-6)
    return np.array(TONES_HZ), amplitudes / (TONE_UA * 1e-6)


def code_from(figures, vddd):
    code = 0
    for bit in range(5):
        key = f"trim{bit}_v"
        if key not in figures:
            raise measure.MeasurementError(f"the transient did not report {key}")
        level = figures[key] / vddd
        if 0.1 < level < 0.9:
            raise measure.MeasurementError(f"trim{bit} ends at {figures[key]:.3f} V, neither 0 nor 1")
        code += (level > 0.5) << bit
    return code


def calibrate(env, folder, header, source_level, ramp=STANDARD, trace=None):
    deck, npns = transient_deck(env, header, source_level, ramp=ramp,
                                stop_after_done=not ramp.to_end, trace=trace)
    figures = run_ngspice(folder, "cal_tran", deck)
    if "t_done_us" not in figures:
        raise done_missing(folder, "cal_tran", ramp.end_us)
    if abs(figures.get("iin_end", 0.0) - 20e-6) > 0.2e-6:
        raise measure.MeasurementError("the dc current into iin is not 20 uA within 1%")
    vddd = float(env["SIGNOFF_VDDD"])
    code = code_from(figures, vddd)
    vce = {path: figures[f"vce_{index}"] for index, (path, _, _) in enumerate(npns)
           if f"vce_{index}" in figures}
    if len(vce) != len(npns):
        raise measure.MeasurementError("the transient did not report every VCE")
    return code, figures, vce


def response(env, folder, header, code, name, iout_reference=None, untrimmed=None):
    """Cutoff and attenuation at twice the cutoff of the static circuit at the code found.

    Below HOT_C the response comes from .ac, seeded by the levels of the code
    found (seeds from code 16 sent Newton to a wrong state at slow_cold). Those
    come from a short run from the untrimmed levels where the bench has them for
    the same header, else from a settling run. From HOT_C up it comes from the
    tone run, which starts from the levels of a whole settling run.
    """
    body = static_body(header, env, code)
    hot = temperature_of(header) >= HOT_C
    if hot:
        # The tone run's operating point holds every node at these levels. With
        # second-order gear's levels one fast_hot sample fell to gmin stepping
        # for over 20 minutes; with first-order gear's it converged at once
        # (design notes, "Solver for the settling runs").
        levels = settling.settled_levels(folder, body, order=1)
    elif untrimmed is None:
        levels = settling.settled_levels(folder, body)
    else:
        levels = settling.resettled_levels(folder, body, untrimmed)
    deck = tone_deck if hot else ac_deck
    figures = run_ngspice(folder, name, deck(header, env, code, levels))
    for key in ("iout_dc", "iin_dc"):
        if key not in figures:
            raise measure.MeasurementError(f"{name} did not report {key}")
    if abs(figures["iin_dc"] - 20e-6) > 0.2e-6:
        raise measure.MeasurementError("the dc current into iin is not 20 uA within 1%")
    # A sample must keep its mismatch from the search to the response run.
    # The search's iout_end is read 1.5 us after done, while the gate filters
    # that calibration shorted still settle from their switches' charge (0.9%
    # above the operating point at tt and slow_cold, extracted core), so the
    # two may differ by 1.5%; a wrong state of Newton's (10% at slow_cold in an
    # earlier run) still fails.
    if iout_reference is not None and abs(figures["iout_dc"] / iout_reference - 1) > 0.015:
        raise measure.MeasurementError(
            f"dc output {figures['iout_dc']:.4e} A differs from the calibrated run's "
            f"{iout_reference:.4e} A, so the two runs are not the same sample")
    frequency, gain = tone_response(folder) if hot else ac_response(folder)
    table = "".join(f"{f:.6e} {g:.9e}\n" for f, g in zip(frequency, gain))
    (folder / f"{name}_response.txt").write_text(table)
    fc = measure.cutoff_hz(frequency, gain, TONES_HZ[0])
    atten = measure.attenuation_db(frequency, gain, TONES_HZ[0], 2 * fc)
    return fc, atten


def main(mode):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    if mode in ("cal", "slow"):
        header = header_at(env["SIGNOFF_HEADER"])
        ramp = SLOW if mode == "slow" else STANDARD
        trace = TRACE_FILE if mode == "cal" else None
        untrimmed = untrimmed_levels(env, folder, header)
        code, figures, vce = calibrate(env, folder, header, untrimmed["src"], ramp, trace)
        fc, atten = response(env, folder, header, code, "calibrated", iout_reference=figures["iout_end"],
                             untrimmed=untrimmed)
        device, largest = measure.largest(vce)
        print(figure_line("code", code))
        print(figure_line("cal_fail", measure.logic_high(figures["cal_fail_v"], float(env["SIGNOFF_VDDD"]))))
        print(figure_line("t_done_us", figures["t_done_us"]))
        print(figure_line("fc_mhz", fc / 1e6))
        print(figure_line("atten_2fc_db", atten))
        print(f"largest vce at {device}")
        print(figure_line("vce_max_v", largest))
    elif mode == "dropout":
        # vdd ramps to the row's supply, under the supply detector's trip, and
        # stays there; the search must not start
        header = header_at(env["SIGNOFF_HEADER"])
        deck, _ = transient_deck(env, header, input_level(env, folder, header),
                                 stop_after_done=False)
        figures = run_ngspice(folder, "dropout", deck)
        vddd = float(env["SIGNOFF_VDDD"])
        for key in ("cal_en_max_v", "bias_ok_max_v", "iout_end", "iin_end"):
            if key not in figures:
                raise measure.MeasurementError(f"the transient did not report {key}")
        print(figure_line("bias_ok_rose", measure.logic_high(figures["bias_ok_max_v"], vddd)))
        print(figure_line("cal_en_rose", measure.logic_high(figures["cal_en_max_v"], vddd)))
        print(figure_line("dc_gain", figures["iout_end"] / figures["iin_end"]))
    elif mode == "drift":
        header = header_at(env["SIGNOFF_HEADER"], 27)
        code, figures, _ = calibrate(env, folder, header, input_level(env, folder, header))
        print(figure_line("code", code))
        for temperature in (-40, 27, 105):
            fc, _ = response(env, folder, header_at(env["SIGNOFF_HEADER"], temperature), code,
                             f"drift_{temperature}".replace("-", "m"))
            print(f"cutoff at {temperature} C follows")
            print(figure_line("fc_mhz", fc / 1e6))
    elif mode == "system":
        header = header_at(env["SIGNOFF_HEADER"])
        tones = ((1e6, 3e-6), (30e6, 3e-6))
        deck, _ = transient_deck(env, header, input_level(env, folder, header), tones,
                                 saves="system.raw", stop_after_done=False)
        figures = run_ngspice(folder, "system", deck)
        if "t_done_us" not in figures:
            raise done_missing(folder, "system", STANDARD.end_us)
        if figures["t_done_us"] > STANDARD.end_us - 3:
            raise measure.MeasurementError("calibration ended too late for the tone window")
        if abs(figures.get("iin_end", 0.0) - 20e-6) > 0.2e-6:
            raise measure.MeasurementError("the dc current into iin is not 20 uA within 1%")
        _, data = raw.read_raw(folder / "system.raw")
        time = raw.vector(data, "time")
        iout = raw.vector(data, "i(vload)")
        print(figure_line("code", code_from(figures, float(env["SIGNOFF_VDDD"]))))
        print(figure_line("t_done_us", figures["t_done_us"]))
        print(figure_line("atten_30mhz_db", measure.tone_ratio_db(
            time, iout, 1e6, 30e6, (STANDARD.end_us - 2) * 1e-6, 2e-6)))
    else:
        raise measure.MeasurementError(f"unknown mode {mode}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cal.py cal|slow|dropout|drift|system")
    try:
        main(sys.argv[1])
    except (measure.MeasurementError, OSError) as error:
        sys.exit(f"ERROR: {error}")
