#!/usr/bin/env python3
"""Phase margin of each regulation loop of the analog level, by double injection at a break.

Each loop is broken inside its block by a 0 V source at the port that drives
it (see netlist.break_loop). The deck's operating point is seeded by the
power-up transient of benches/run.py. One .ac run puts 1 V across the source,
a second injects 1 A into the loop's return node, and measure.loop_gain
combines them. The worst margin over the loops is phase_margin_deg.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mamelo import measure, netlist  # noqa: E402
from mamelo.spice import figure_line, read_wrdata  # noqa: E402

import run  # noqa: E402

# loop name: subcircuit, instance, index of the port that drives the loop,
# and the instance path of that subcircuit in the deck
LOOPS = {
    "vl": ("biquad_bias", "Xrail", 3, "xdut.xcorebias"),
}
SWEEP = "dec 20 1 10g"


def injections(name, path):
    """Control lines of the voltage and current runs of one loop."""
    source = f"v.{path}.vloop_{name}"
    injector = f"i.{path}.iloop_{name}"
    return [
        f"alter @{source}[acmag] = 1",
        f"ac {SWEEP}",
        f"wrdata loop_{name}_voltage.txt v({path}.loop_{name}_drive)",
        f"alter @{source}[acmag] = 0",
        f"alter @{injector}[acmag] = 1",
        f"ac {SWEEP}",
        f"wrdata loop_{name}_current.txt i({source})",
        f"alter @{injector}[acmag] = 0",
    ]


def deck(env):
    folder = Path(env["SIGNOFF_DIR"])
    text = run.expand(ROOT / "benches" / "loops.sp")
    title, _, rest = text.partition("\n")
    circuit, control = run.split_control(rest)
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    for name, (subckt, instance, port, _) in LOOPS.items():
        cells, _ = netlist.break_loop(cells, subckt, instance, port, f"loop_{name}")
    for parameter in re.findall(r"(?im)^\.param\s+(\w+)\s*=", header):
        circuit = re.sub(rf"(?im)^\.param\s+{parameter}\s*=.*$",
                         f"* {parameter} is set by the header", circuit)
    body = "\n".join([f"* {title}", header, cells, circuit, *run.parameters(env)])
    levels = run.settled_levels(folder, body)
    body = run.charged(body, levels["src"])
    runs = [line for name, (_, _, _, path) in LOOPS.items() for line in injections(name, path)]
    control = re.sub(r"(?im)^\.endc\s*$", "\n".join(runs + [".endc"]), control)
    return "\n".join([body, *run.nodesets(levels), control, ".end", ""])


def margin(folder, name, path):
    drive = f"v({path}.loop_{name}_drive)"
    current = f"i(v.{path}.vloop_{name})"
    voltage_run = read_wrdata(folder / f"loop_{name}_voltage.txt", [drive], complex_values=True)
    current_run = read_wrdata(folder / f"loop_{name}_current.txt", [current], complex_values=True)
    freq = voltage_run["x"].real
    if freq.size != current_run["x"].size or not (freq == current_run["x"].real).all():
        raise measure.MeasurementError(f"the two runs of loop {name} have different sweeps")
    # the source holds the drive node exactly 1 V above the return node
    gain = measure.loop_gain(voltage_run[drive] - 1.0, voltage_run[drive], current_run[current])
    phase, crossover = measure.phase_margin_deg(freq, gain)
    return phase, crossover, measure.gain_db_at(freq, gain, freq[0])


def main():
    env = run.environment()
    folder = Path(env["SIGNOFF_DIR"])
    run.run_ngspice(folder, "loops", deck(env))
    worst = {}
    for name, (_, _, _, path) in LOOPS.items():
        phase, crossover, dc_gain = margin(folder, name, path)
        print(figure_line(f"{name}_dc_gain_db", dc_gain))
        print(figure_line(f"{name}_crossover_mhz", crossover / 1e6))
        print(figure_line(f"{name}_phase_margin_deg", phase))
        worst[name] = -phase
    name, value = measure.largest(worst)
    print(f"smallest margin in loop {name}")
    print(figure_line("phase_margin_deg", -value))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError) as error:
        sys.exit(f"ERROR: {error}")
