#!/usr/bin/env python3
"""Runs a bench deck behind a power-up transient that seeds its operating point.

The self-biased PTAT loop and the level-shifter latches have zero-current
solutions, and ngspice's gmin and source stepping fail to leave them. We first
run the same circuit from the zero state with its supplies ramped over 10 us
(uic) until it settles, with the deck's stimulus (sources named Istim...) left
out, and set the charged 1 uF of the input network to the
input's dc level. A deck with an operating point (.op, .ac, .noise) gets every
node's final level as a .nodeset. A transient deck gets them as .ic instead:
the first operating point then only solves the nodes inside the devices, with
every circuit node held, and the transient starts from the settled state. This
also works at 80 C and above, where Newton iteration on the PTAT core does not
converge even from its own solution (doc/design_notes.md, "Operating points").

    python3 benches/run.py ac        runs benches/ac.sp at the corner given
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mamelo import measure, raw  # noqa: E402
from mamelo.model import CODES  # noqa: E402
from mamelo.spice import figure_line  # noqa: E402

import post  # noqa: E402

SETTLE_US = 25
RAMP_US = 10
# the calibration window of the settling run, see calibration_window
CAL_FROM_US = 11
CAL_TO_US = 15
# A settled circuit moved to another code settles again from its old levels:
# the window shorts the copies' gate filters while they follow the code.
RESETTLE_FROM_US = 0.2
RESETTLE_TO_US = 2.0
RESETTLE_US = 4.0
# only the last stretch of a settling run is kept, for its final levels
KEEP_US = 0.1
# decks that hold only a transient, which starts from the settled levels
TRANSIENT_BENCHES = ("thd", "thd5", "thd_sweep", "step")
# decks whose code comes from the trim search, or from the header for an `at` row
SEARCHED_BENCHES = ("power", "noise")


def environment(*extra):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", *extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasurementError(f"not set: {', '.join(missing)}")
    return os.environ


def expand(path, seen=()):
    """Deck text with $ROOT replaced and its .include lines inlined."""
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1))
            if target in seen:
                raise measure.MeasurementError(f"{target} includes itself")
            lines.append(expand(target, seen + (target,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def split_control(text):
    match = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", text)
    if not match:
        raise measure.MeasurementError("the deck has no .control block")
    return text[:match.start()], text[match.start():match.end()]


def parameters(env):
    """Bench parameters that the sign-off tool passes for `at` rows."""
    known = {"SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED",
             "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_HBT", "SIGNOFF_VDDD"}
    lines = []
    for key, value in env.items():
        if key.startswith("SIGNOFF_") and key not in known and value:
            lines.append(f".param {key[len('SIGNOFF_'):].lower()}={value}")
    return lines


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "ERROR" in result.stdout:
        raise measure.MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


def ramped(body):
    """The supplies of supplies.spice as ramps from zero over RAMP_US."""
    for name, value in (("VDD vdd", "vdd"), ("VDDD vddd", "vddd")):
        line = f"{name} 0 {{{value}}}"
        if line not in body:
            raise measure.MeasurementError(f"the deck has no '{line}' line to ramp")
        body = body.replace(line, f"{name} 0 pwl(0 0 {RAMP_US}u {{{value}}})")
    return body


def calibration_window(body, calibrating=False, start_us=CAL_FROM_US, stop_us=CAL_TO_US):
    """cal_en high from start_us to stop_us, as the logic raises it once bias_ok has
    held; the code stays the deck's own. Until bias_ok the dac's copies follow its
    master through a slow path; the window's short brings their gate filter to the
    master's level as calibration does, and the filter then holds it. A calibrating
    run keeps cal_en high to its end."""
    line = "Vcal_en cal_en_drive 0 0"
    if line not in body:
        raise measure.MeasurementError(f"the deck has no '{line}' line for the calibration window")
    rise = f"0 0 {start_us}u 0 {start_us + 0.01}u {{vddd}}"
    fall = "" if calibrating else f" {stop_us}u {{vddd}} {stop_us + 0.01}u 0"
    return body.replace(line, f"Vcal_en cal_en_drive 0 pwl({rise}{fall})")


def figures(output):
    """name = value lines of an ngspice run, including meas lines with 'from= to='."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasurementError(f"unreadable figure line: {line.strip()}") from None
    return found


def without_stimulus(body):
    """The circuit without its stimulus, the sources whose names start with Istim."""
    return "\n".join(line for line in body.splitlines() if not re.match(r"(?i)^istim", line))


def settled_levels(folder, body, calibrating=False, order=2):
    """Final node levels of a power-up from the zero state, the stimulus left out.

    Second-order gear (order 2) takes a quarter of first-order gear's time steps
    here, with final levels within 1 mV (design notes, "Solver for the settling
    runs"). The cal bench's tone run asks for first-order gear.
    """
    if order not in (1, 2):
        raise measure.MeasurementError(f"gear order {order}, not 1 or 2")
    deck = "\n".join([calibration_window(ramped(without_stimulus(body)), calibrating),
                      f".options method=gear maxord={order} reltol=1e-4 klu", ".control",
                      f"tran 2n {SETTLE_US}u {SETTLE_US - KEEP_US}u 20n uic",
                      "set filetype=binary", "write settle.raw", ".endc", ".end", ""])
    return final_levels(folder, "settle", deck)


def resettled_levels(folder, body, levels):
    """Final node levels of the deck's circuit started from another code's settled levels.

    Only for a circuit at the temperature and sample of those levels; the copies
    then follow the new code within the window, and the rest of the run lets the
    gate filters recover from their switches' charge.
    """
    window = calibration_window(without_stimulus(body), start_us=RESETTLE_FROM_US,
                                stop_us=RESETTLE_TO_US)
    # KLU cannot hold .ic nodes in the first operating point, so this run keeps Sparse
    deck = "\n".join([charged(window, levels["src"]), *initial_conditions(levels),
                      ".options method=gear maxord=2 reltol=1e-4", ".control",
                      f"tran 2n {RESETTLE_US}u {RESETTLE_US - KEEP_US}u 20n",
                      "set filetype=binary", "write resettle.raw", ".endc", ".end", ""])
    return final_levels(folder, "resettle", deck)


def final_levels(folder, name, deck):
    """Node levels at the end of a settling deck, which writes NAME.raw."""
    run_ngspice(folder, name, deck)
    names, data = raw.read_raw(folder / f"{name}.raw")
    levels = {}
    for vector in names:
        match = re.fullmatch(r"v\((.+)\)", vector)
        # nodes inside compact models (name#bi) take no nodeset
        if match and "#" not in match.group(1):
            levels[match.group(1)] = float(data[vector][-1])
    if "src" not in levels:
        raise measure.MeasurementError("the settling run did not give v(src)")
    return levels


def charged(deck, level):
    """Set the charged 1 uF of the input network (io.spice) to the input's dc level."""
    line = ".param src_level=1.4"
    if line not in deck:
        raise measure.MeasurementError("the deck has no src_level line to set")
    return deck.replace(line, f".param src_level={level:.6f}")


def nodesets(levels):
    return [f".nodeset v({node})={value:.6g}" for node, value in sorted(levels.items())]


def initial_conditions(levels):
    """.ic lines; the resistors' thermal nodes (name.dt) take none, so they start at 0 K rise."""
    return [f".ic v({node})={value:.9g}" for node, value in sorted(levels.items())
            if not node.endswith(".dt")]


def header_code(header):
    """The trim code that a `.param code=` line of the header sets, or None."""
    values = re.findall(r"(?im)^\.param\s+code\s*=(.*)$", header)
    if not values:
        return None
    codes = set()
    for value in values:
        try:
            number = float(value.strip())
        except ValueError:
            raise measure.MeasurementError(f"the header sets code to '{value.strip()}'") from None
        if not number.is_integer() or not 0 <= number < CODES:
            raise measure.MeasurementError(f"the header sets code to {value.strip()}, not 0 to {CODES - 1}")
        codes.add(int(number))
    if len(codes) > 1:
        raise measure.MeasurementError(f"the header sets code to {sorted(codes)}")
    return codes.pop()


def chosen_code(header, search):
    """The header's code for an `at` row, else the code that search() returns."""
    code = header_code(header)
    return search() if code is None else code


def searched_code(env, folder, header):
    # cal imports this module, so it is imported here
    import cal
    code, steps, _ = cal.static_search(env, folder, header)
    for trial, time, crossed in steps:
        print(f"search step at code {trial}: {time * 1e6:.4f} us ({'crossed' if crossed else 'not crossed'})")
    return code


def assembled(text, header, cells, env, code=None):
    """Body and control block of a bench deck with the header, cells and parameters in."""
    title, _, rest = text.partition("\n")
    circuit, control = split_control(rest)
    # A later .param wins in ngspice, so the deck's defaults give way to the
    # parameters that the tool sets in the header (the code of an `at` row)
    # and to the code given here.
    names = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", header))
    if code is not None:
        names.add("code")
    for name in sorted(names):
        circuit = re.sub(rf"(?im)^\.param\s+{name}\s*=.*$", f"* {name} is set above", circuit)
    lines = [f"* {title}", header]
    if code is not None:
        lines.append(f".param code={code}")
    body = "\n".join([*lines, cells, circuit, *parameters(env)])
    return body, control


def seeded(env, bench, code=None):
    """The bench deck with header, cells, parameters, operating-point seeds and input level."""
    folder = Path(env["SIGNOFF_DIR"])
    text = expand(ROOT / "benches" / f"{bench}.sp")
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    body, control = assembled(text, header, cells, env, code)
    levels = settled_levels(folder, body)
    body = charged(body, levels["src"])
    seeds = initial_conditions(levels) if bench in TRANSIENT_BENCHES else nodesets(levels)
    return "\n".join([body, *seeds, control, ".end", ""])


def main(bench):
    searched = bench in SEARCHED_BENCHES
    env = environment(*(("SIGNOFF_VDD", "SIGNOFF_VDDD") if searched else ()))
    folder = Path(env["SIGNOFF_DIR"])
    code = None
    if searched:
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        code = chosen_code(header, lambda: searched_code(env, folder, header))
    output = run_ngspice(folder, bench, seeded(env, bench, code))
    for line in output.splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())
    if code is not None:
        print(figure_line("code", code))
    if bench in post.BENCHES:
        post.BENCHES[bench](folder, folder / f"{bench}.sp")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run.py BENCH")
    try:
        main(sys.argv[1])
    except (measure.MeasurementError, OSError) as error:
        sys.exit(f"ERROR: {error}")
