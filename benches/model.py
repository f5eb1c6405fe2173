#!/usr/bin/env python3
"""Model bench: the model's parameters from block simulations at the corner, its
calibrated cutoff, noise, distortion and dynamic range, and the transistors' own
trim search on the static circuit to compare with."""

import pickle
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mamelo import blocks, measure, model  # noqa: E402
from mamelo.spice import figure_line, read_wrdata  # noqa: E402

import cal  # noqa: E402
import run as settling  # noqa: E402

UNIT_CURRENT = 10e-6
NOISE_CODE = 16
THD_AMPLITUDES = np.round(np.arange(0.05, 0.951, 0.05), 2)
THD_FREQUENCIES = (1e6, 5e6)
NOISE_FREQUENCIES = np.logspace(3, 7, 41)
RAIL_FREQUENCIES = (1e3, 1e9)
# the ramp block's release of ramp_rst
RELEASE_US = 0.5
# the input and output devices' emitter currents, which the rail takes from vl
RAIL_CURRENT = 40e-6
# the bench's source network beside iin (benches/lib/io.spice)
SOURCE_CAPACITANCE = 1e-12

CORE_PORTS = ("vl", "iin", "c1", "co", "i01", "i02", "i03", "n1", "n2", "xh", "cta", "cf", "xl", "crep")
BIAS_PORTS = ("iout", "vl", "c1", "co", "cta", "cf", "n1", "n2")


def wire_loads(nets):
    """The analog level's wire estimates on these nets, as lines for a block deck."""
    text = cal.with_root(ROOT / "circuit" / "mamelo_analog.spice")
    found = {}
    for match in re.finditer(r"(?im)^(Cw_\w+)\s+(\S+)\s+vss\s+(\S+)\s*$", text):
        found[match.group(2).lower()] = f"{match.group(1)} {match.group(2)} 0 {match.group(3)}"
    missing = [net for net in nets if net not in found]
    if missing:
        raise measure.MeasurementError(f"the analog level has no wire estimate on {', '.join(missing)}")
    return [found[net] for net in nets]


class Bench:
    def __init__(self, env):
        self.env = env
        self.folder = Path(env["SIGNOFF_DIR"])
        self.header = cal.header_at(env["SIGNOFF_HEADER"])
        self.cells = Path(env["SIGNOFF_NETLIST"]).read_text()
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddd = float(env["SIGNOFF_VDDD"])
        self.temperature = cal.temperature_of(self.header)

    def run(self, name, lines, control):
        deck = "\n".join([f"* {name}", self.header, self.cells, *lines,
                          ".control", *control, ".endc", ".end", ""])
        return settling.figures(settling.run_ngspice(self.folder, name, deck))

    def level(self, levels, net):
        # iin and iout are the static deck's own nets, the rest lie inside the analog level
        key = net if net in ("iin", "iout") else f"xdut.{net}"
        if key not in levels:
            raise measure.MeasurementError(f"the settling run gave no level for {key}")
        return levels[key]


# Blocks: the model's parameters

def npn_unit(bench):
    bench.run("npn_unit", [
        "Vb b 0 0.7",
        "Ec c x b 0 1",
        "Vcx x 0 0.5",
        "Xq c b 0 0 npn13G2 Nx=1 selft=0",
    ], [
        "op",
        "showmod q.xq.qnpn13g2 : rbx rbi",
        "dc Vb 0.55 0.95 1m",
        "let ic = -i(Vcx)",
        "let ib = -i(Vb)",
        "wrdata npn_unit.txt ic ib",
    ])
    output = (bench.folder / "npn_unit.log").read_text()
    rb = 0.0
    for name in ("rbx", "rbi"):
        match = re.search(rf"^\s*{name}\s+([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not match:
            raise measure.MeasurementError(f"showmod did not print {name} of the npn13G2 model")
        rb += float(match.group(1))
    data = read_wrdata(bench.folder / "npn_unit.txt", ["ic", "ib"])
    saturation, emission, beta, emitter = blocks.junction(data["x"], data["ic"], data["ib"],
                                                          bench.temperature, UNIT_CURRENT, rb)
    return model.Junction(saturation_current=saturation, beta=beta, emitter_resistance=emitter,
                          base_resistance=rb, emission_coefficient=emission)


def ptat_currents(bench, levels):
    """iref, ithr, icmp and icas of the PTAT alone, each into its load's settled level."""
    held = {net: bench.level(levels, net) for net in ("iref", "icas", "ithr", "icmp")}
    figures = bench.run("ptat_block", [
        f"VDD vdd 0 pwl(0 0 {settling.RAMP_US}u {bench.vdd})",
        f"VDDD vddd 0 pwl(0 0 {settling.RAMP_US / 2}u {bench.vddd})",
        f"Vcal_en cal_en 0 pwl(0 0 {settling.CAL_FROM_US}u 0 {settling.CAL_FROM_US + 0.01}u {bench.vdd})",
        # the loads come up with the supply, as the dac and comparator do
        *(f"V{net} {net} 0 pwl(0 0 {settling.RAMP_US}u {value:.6f})" for net, value in held.items()),
        "Xptat vdd vddd 0 cal_en iref icas ithr icmp bias_ok ok ptat",
        "Cbias_ok bias_ok 0 2f",
        "Cok ok 0 20f",
        ".options method=gear maxord=1",
    ], [
        f"tran 5n {settling.SETTLE_US}u 0 20n uic",
        f"meas tran iref avg i(Viref) from={settling.SETTLE_US - 1}u to={settling.SETTLE_US}u",
        f"meas tran ithr avg i(Vithr) from={settling.SETTLE_US - 1}u to={settling.SETTLE_US}u",
        f"meas tran icmp avg i(Vicmp) from={settling.SETTLE_US - 1}u to={settling.SETTLE_US}u",
        f"meas tran icas avg i(Vicas) from={settling.SETTLE_US - 1}u to={settling.SETTLE_US}u",
    ])
    currents = {}
    for name in ("iref", "ithr", "icmp", "icas"):
        if name not in figures:
            raise measure.MeasurementError(f"the PTAT block did not report {name}")
        # current out of the block flows into the holding source's plus node
        currents[name] = figures[name]
        if currents[name] <= 0:
            raise measure.MeasurementError(f"the PTAT block gives {name} = {currents[name]:.3e} A")
    return currents


def threshold(bench, ithr):
    """vthr of calramp fed with ithr."""
    figures = bench.run("threshold_block", [
        f"VDD vdd 0 {bench.vdd}",
        f"Vcal_en cal_en 0 {bench.vdd}",
        "Vramp_rst ramp_rst 0 0",
        "Vicopy icopy 0 0.4",
        "Vcrep crep 0 0.4",
        f"Iithr 0 ithr {ithr:.6e}",
        "Xcalramp vdd 0 icopy ithr crep ramp_rst cal_en vramp vthr calramp",
    ], [
        "op",
        "let vthr_v = v(vthr)",
        "echo \"vthr_v = $&vthr_v\"",
    ])
    if "vthr_v" not in figures:
        raise measure.MeasurementError("the threshold block did not report vthr")
    return figures["vthr_v"]


def held_core(bench, levels, driven=(), source=""):
    """The drawn core with every port held at its settled level; the driven ports carry a source too."""
    lines = []
    for port in CORE_PORTS:
        value = bench.level(levels, port)
        extra = source if port in driven else ""
        lines.append(f"Vcore_{port} core_{port} 0 {value:.6f} {extra}".rstrip())
    lines.append("Xcore 0 " + " ".join(f"core_{port}" for port in CORE_PORTS) + " biquad_core")
    return lines


def admittances(bench, name, lines, sources):
    """-I/V of each source at 1 MHz, from one .ac point with every listed source at ac 1."""
    control = ["ac lin 1 1e6 1e6"]
    control += [f"wrdata {name}_{source}.txt i({source})" for source in sources]
    bench.run(name, lines, control)
    result = {}
    for source in sources:
        data = read_wrdata(bench.folder / f"{name}_{source}.txt", ["i"], complex_values=True)
        # a source's current flows from its plus node through it, so the load draws -I
        result[source] = -complex(data["i"][0])
    return result


def ground_capacitances(bench, levels, iref, id_current, iu_current, icas, ic1):
    """Capacitance to ground of every node that rides on vl: the core's own, then
    the sinks' and the dac copies' on the nodes they feed, and the bench's source.

    All the floating nodes move together in the core's run, so only what returns
    to ground or to a held node draws current.
    """
    core = admittances(bench, "ground_core", held_core(bench, levels, model.FLOATING_NODES, "ac 1"),
                       [f"Vcore_{node}" for node in model.FLOATING_NODES])
    own = {node: blocks.capacitance(1e6, core[f"Vcore_{node}"]) for node in model.FLOATING_NODES}

    ground = dict(own)
    sinks = admittances(bench, "ground_sinks", bias_lines(bench, levels, id_current, iu_current, icas, ic1,
                                                          driven=("n1", "n2")), ["Vn1", "Vn2"])
    ground["n1"] += blocks.capacitance(1e6, sinks["Vn1"])
    ground["n2"] += blocks.capacitance(1e6, sinks["Vn2"])
    copies = admittances(bench, "ground_dac", [*dac_lines(bench, levels, iref, NOISE_CODE, idle=True,
                                                          driven=("i01", "i02")), *wire_loads(["i01", "i02"])],
                         ["Vi01", "Vi02"])
    ground["i01"] += blocks.capacitance(1e6, copies["Vi01"])
    ground["i02"] += blocks.capacitance(1e6, copies["Vi02"])
    ground["iin"] += SOURCE_CAPACITANCE
    return ground, own


def rail_impedance(bench, levels, id_current, iu_current, icas, ic1):
    """vl over an ac current into it, the rail loop closed and carrying the core's emitter currents."""
    lines = bias_lines(bench, levels, id_current, iu_current, icas, ic1, rail_fed=True)
    bench.run("rail_impedance", lines, [
        f"ac dec 20 {RAIL_FREQUENCIES[0]:.6g} {RAIL_FREQUENCIES[1]:.6g}",
        "wrdata rail_impedance.txt v(vl)",
    ])
    data = read_wrdata(bench.folder / "rail_impedance.txt", ["vl"], complex_values=True)
    return data["x"], data["vl"]


def core_capacitances(bench, levels):
    """C1 and C2 from the admittance of the held core at 1 MHz."""
    result = {}
    for node in ("n1", "n2"):
        name = f"cap_{node}"
        bench.run(name, held_core(bench, levels, node, "ac 1"), [
            "ac lin 1 1e6 1e6",
            f"wrdata {name}.txt i(Vcore_{node})",
        ])
        data = read_wrdata(bench.folder / f"{name}.txt", ["i"], complex_values=True)
        # the source's current flows out of its plus node into the core: Y = -I
        result[node] = blocks.capacitance(1e6, -complex(data["i"][0]))
    return result["n1"], result["n2"]


def ramp_block(bench, levels, ithr, icmp, bias, iramp):
    """Crep and the ramp's start delay, the ramp charged by the bias block's copy.

    bias gives the bias block's feeds (id, iu, icas, ic1) and iramp the copy's
    dc current, so Crep takes in what the copy's own drain and its switch add.
    ramp_rst comes from the logic through its level shifter, and the delay runs
    from ramp_rst at half vddd to the ramp's start, as the search sees it.
    """
    lines = [line for line in held_core(bench, levels) if not line.startswith("Vcore_crep")]
    lines = [line.replace("core_crep", "crep") for line in lines]
    lines += bias_lines(bench, levels, *bias, ramp_load=True)
    lines = [line for line in lines if not line.startswith(("VDD ", "Vcal_en "))]
    lines += [
        f"VDD vdd 0 {bench.vdd}",
        f"VDDD vddd 0 {bench.vddd}",
        f"Vcal_en cal_en 0 {bench.vdd}",
        f"Vramp_rst ramp_rst_drive 0 pwl(0 {bench.vddd} {RELEASE_US}u {bench.vddd} {RELEASE_US + 0.0002}u 0)",
        "Rramp_rst ramp_rst_drive ramp_rst 50",
        "Xlvlrst vdd vddd 0 ramp_rst ramp_rst_h ramp_rst_hb lvlup",
        f"Iithr 0 ithr {ithr:.6e}",
        f"Iicmp 0 icmp {icmp:.6e}",
        "Xcalramp vdd 0 icopy ithr crep ramp_rst_h cal_en vramp vthr calramp",
        "Xcomparator vdd vddd 0 vramp vthr icmp cal_en cmp comparator",
        "Ccmp cmp 0 2f",
        *wire_loads(["crep", "icopy", "vthr", "ramp_rst_h"]),
    ]
    bench.run("ramp_block", lines, [
        f"tran 0.5n {RELEASE_US + 4.0}u 0 2n",
        "wrdata ramp_block.txt v(ramp_rst) v(crep) v(vthr)",
    ])
    data = read_wrdata(bench.folder / "ramp_block.txt", ["ramp_rst", "crep", "vthr"])
    released = measure.crossing_time(data["x"], data["ramp_rst"], bench.vddd / 2, rising=False)
    top = float(data["vthr"][-1])
    return blocks.ramp_fit(data["x"], data["crep"], iramp, 0.1 * top, 0.9 * top, released)


def dac_lines(bench, levels, iref, code, idle, driven=(), noise_input=False):
    """The dac fed with iref, its outputs held at their settled levels. While idle the
    copies sit behind their gate filter, else they follow the master as in calibration."""
    outputs = ("i01", "i02", "i03", "id")
    lines = [f"VDD vdd 0 {bench.vdd}", f"I{'noise_in' if noise_input else 'iref'} 0 iref {iref:.6e}"
             + (" ac 1" if noise_input else ""),
             f"Vhold_b hold_b 0 {bench.vdd if idle else 0}", f"Ven en 0 {bench.vdd}",
             f"Viu iu 0 {bench.level(levels, 'iu'):.6f}"]
    lines += [f"V{out} {out} 0 {bench.level(levels, out):.6f}{' ac 1' if out in driven else ''}"
              for out in outputs]
    lines += [f"Vb{bit} b{bit} 0 {bench.vdd if code >> bit & 1 else 0}" for bit in range(5)]
    lines.append("Xdac vdd 0 iref b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 i01 i02 i03 id iu hold_b en dac")
    return lines


def dac_ratios(bench, levels, iref):
    """Output currents of the dac over iref at every code, copies following the master."""
    outputs = ("i01", "i02", "i03", "id")
    control = []
    for code in range(32):
        for bit in range(5):
            control.append(f"alter Vb{bit} = {bench.vdd if code >> bit & 1 else 0}")
        control.append("op")
        for out in outputs:
            control.append(f"let {out}_{code} = i(V{out})")
            control.append(f"echo \"{out}_{code} = $&{out}_{code}\"")
    figures = bench.run("dac_block", dac_lines(bench, levels, iref, 0, idle=False), control)
    ratios = {}
    for out in outputs:
        values = []
        for code in range(32):
            key = f"{out}_{code}"
            if key not in figures:
                raise measure.MeasurementError(f"the dac block did not report {key}")
            values.append(figures[key] / iref)
        ratios[out] = np.array(values)
    return ratios


def noise_spectra(bench, name, lines, sources, control_first=()):
    """Output current noise density (A^2/Hz) of each held source, through a CCVS on it,
    and the power gain from the noise input Inoise_in to that source."""
    senses = [f"H{source} sense_{source} 0 V{source} 1" for source in sources]
    control = list(control_first)
    for index, source in enumerate(sources):
        # each noise analysis adds a spectrum plot and an integral plot
        control += [
            f"noise v(sense_{source}) Inoise_in dec 10 {NOISE_FREQUENCIES[0]:.6g} {NOISE_FREQUENCIES[-1]:.6g}",
            f"setplot noise{2 * index + 1}",
            f"wrdata {name}_{source}.txt onoise_spectrum inoise_spectrum",
        ]
    bench.run(name, [*lines, *senses, ".options itl1=1000"], control)
    spectra, gains = {}, {}
    log_f = np.log(NOISE_FREQUENCIES)
    for source in sources:
        data = read_wrdata(bench.folder / f"{name}_{source}.txt", ["output", "input"])
        spectra[source] = np.interp(log_f, np.log(data["x"]), data["output"] ** 2)
        gains[source] = np.interp(log_f, np.log(data["x"]), (data["output"] / data["input"]) ** 2)
    return spectra, gains


def dac_noise(bench, levels, iref, code):
    """Noise of the dac's copies with calibration idle, their gate filter in place."""
    lines = dac_lines(bench, levels, iref, code, idle=True, noise_input=True)
    spectra, _ = noise_spectra(bench, "dac_noise", lines, ("i01", "i02", "i03", "id"), ["op"])
    return spectra


def bias_lines(bench, levels, id_current, iu_current, icas, ic1, ramp_middle=None, driven=(),
               noise_input=False, rail_fed=False, ramp_load=False):
    """The bias block fed by its dac currents, its core ports held at their settled levels.

    Q1's cascode carries ic1. Calibration runs when the ramp's middle level is
    given, and the copy's output is held there, or left to the ramp with
    ramp_load. With rail_fed, vl is left to the rail and fed with the core's
    emitter currents and an ac current instead of being held.
    """
    calibrating = ramp_middle is not None or ramp_load
    lines = [f"VDD vdd 0 {bench.vdd}", f"Vcal_en cal_en 0 {bench.vdd if calibrating else 0}",
             f"Vok ok 0 {bench.vdd}",
             f"I{'noise_in' if noise_input else 'id'} 0 id {id_current:.6e}" + (" ac 1" if noise_input else ""),
             f"Iiu 0 iu {iu_current:.6e}", f"Iicas 0 icas {icas:.6e}",
             f"Ic1 c1 0 {ic1:.6e}", "Cfilt_b filt_b 0 20f"]
    if not ramp_load:
        lines.append(f"Vicopy icopy 0 {ramp_middle if ramp_middle is not None else 0}")
    for port in BIAS_PORTS:
        if port == "c1" or (rail_fed and port == "vl"):
            continue
        lines.append(f"V{port} {port} 0 {bench.level(levels, port):.6f}{' ac 1' if port in driven else ''}")
    if rail_fed:
        lines.append(f"Ivl 0 vl dc {RAIL_CURRENT:.6e} ac 1")
    lines.append("Xbias vdd 0 iout id iu icas cal_en ok filt_b icopy vl c1 co cta cf n1 n2 biquad_bias")
    return lines


def bias_ratios(bench, levels, id_current, iu_current, icas, ic1, ramp_middle):
    """Sink currents over id, and the ramp copy over the current in Q1's cascode, calibrating."""
    figures = bench.run("bias_block", bias_lines(bench, levels, id_current, iu_current, icas, ic1,
                                                 ramp_middle), [
        "op",
        "let sink_n1 = -i(Vn1)",
        "let sink_n2 = -i(Vn2)",
        "let copy = i(Vicopy)",
        "echo \"sink_n1 = $&sink_n1\"",
        "echo \"sink_n2 = $&sink_n2\"",
        "echo \"copy = $&copy\"",
    ])
    for key in ("sink_n1", "sink_n2", "copy"):
        if key not in figures:
            raise measure.MeasurementError(f"the bias block did not report {key}")
    return figures["sink_n1"] / id_current, figures["sink_n2"] / id_current, figures["copy"] / ic1


def sink_noise(bench, levels, id_current, iu_current, icas, ic1):
    """Noise of the sinks under n1 and n2 with calibration idle, their gate filter in place."""
    lines = bias_lines(bench, levels, id_current, iu_current, icas, ic1, noise_input=True)
    return noise_spectra(bench, "sink_noise", lines, ("n1", "n2"), ["op"])


def comparator_figures(bench, vthr, icmp, slope):
    """Offset from a slow sweep of inp, and the delay at the calibration slope."""
    common = [f"VDD vdd 0 {bench.vdd}", f"VDDD vddd 0 {bench.vddd}", f"Vcal_en cal_en 0 {bench.vdd}",
              f"Vinn inn 0 {vthr:.6f}", f"Iicmp 0 icmp {icmp:.6e}",
              "Xcomparator vdd vddd 0 inp inn icmp cal_en cmp comparator", "Ccmp cmp 0 2f"]
    bench.run("comparator_offset", [*common, f"Vinp inp 0 {vthr:.6f}"], [
        f"dc Vinp {vthr - 0.03:.6f} {vthr + 0.03:.6f} 0.1m",
        "wrdata comparator_offset.txt v(cmp)",
    ])
    data = read_wrdata(bench.folder / "comparator_offset.txt", ["cmp"])
    offset = blocks.switching_offset(data["x"], data["cmp"], vthr, bench.vddd / 2)
    start = vthr - 0.3
    span_us = 0.6 / slope * 1e6
    bench.run("comparator_delay", [*common, f"Vinp inp 0 pwl(0 {start:.6f} 0.5u {start:.6f} "
                                            f"{0.5 + span_us:.6f}u {start + 0.6:.6f})"], [
        f"tran 0.2n {0.5 + span_us:.6f}u 0 1n",
        "wrdata comparator_delay.txt v(inp) v(cmp)",
    ])
    data = read_wrdata(bench.folder / "comparator_delay.txt", ["inp", "cmp"])
    delay = blocks.delay(data["x"], data["inp"], vthr + offset, data["cmp"], bench.vddd / 2)
    return offset, delay


def parameters(bench, levels):
    npn = npn_unit(bench)
    currents = ptat_currents(bench, levels)
    vthr = threshold(bench, currents["ithr"])
    c1, c2 = core_capacitances(bench, levels)
    ratios = dac_ratios(bench, levels, currents["iref"])

    # the bias block's ratios at code 16, Q1's cascode carrying its k = 1 share
    id16 = ratios["id"][16] * currents["iref"]
    ic1 = 6 * id16
    sink_n1, sink_n2, copy = bias_ratios(bench, levels, id16, 4 * id16, currents["icas"], ic1, vthr / 2)
    crep, start = ramp_block(bench, levels, currents["ithr"], currents["icmp"],
                             (id16, 4 * id16, currents["icas"], ic1), copy * ic1)
    offset, delay = comparator_figures(bench, vthr, currents["icmp"], copy * ic1 / crep)

    # bias noise with calibration idle; the id copy's noise reaches each sink
    # through the sink mirror and its gate filter
    copies = dac_noise(bench, levels, currents["iref"], NOISE_CODE)
    idn = ratios["id"][NOISE_CODE] * currents["iref"]
    sinks, through = sink_noise(bench, levels, idn, 4 * idn, currents["icas"], 6 * idn)
    bias_noise = {line: copies[line] for line in ("i01", "i02", "i03")}
    bias_noise["sink_n1"] = sinks["n1"] + through["n1"] * copies["id"]
    bias_noise["sink_n2"] = sinks["n2"] + through["n2"] * copies["id"]

    ground, own = ground_capacitances(bench, levels, currents["iref"], idn, 4 * idn, currents["icas"], 6 * idn)
    # C1 and C2 as measured hold the core's own share of n1's and n2's capacitance
    # to ground, which the model counts apart
    c1 -= own["n1"]
    c2 -= own["n2"]
    rail_frequencies, rail = rail_impedance(bench, levels, idn, 4 * idn, currents["icas"], 6 * idn)

    params = model.Parameters(
        temperature_c=bench.temperature, junction=npn,
        iref=currents["iref"], ratio_i01=ratios["i01"], ratio_i02=ratios["i02"],
        ratio_i03=ratios["i03"], ratio_id=ratios["id"],
        sink_ratio_n1=sink_n1, sink_ratio_n2=sink_n2, copy_ratio=copy,
        crep=crep, ithr=currents["ithr"], rthr=vthr / currents["ithr"],
        comparator_offset=offset, comparator_delay=delay, ramp_delay=start,
        clock_hz=cal.CLOCK_HZ, sample_count=cal.SAMPLE_COUNT,
        c1=c1, c2=c2, noise_frequencies=NOISE_FREQUENCIES, bias_noise=bias_noise,
        ground_capacitance=ground, rail_frequencies=rail_frequencies, rail_impedance=rail)
    extras = {"iref_ua": currents["iref"] * 1e6, "ithr_ua": currents["ithr"] * 1e6, "vthr_v": vthr,
              "beta": npn.beta, "emission": npn.emission_coefficient,
              "re_ohm": npn.emitter_resistance, "rb_ohm": npn.base_resistance,
              "sink_ratio_n1": sink_n1, "sink_ratio_n2": sink_n2, "copy_ratio": copy,
              "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "crep_pf": crep * 1e12,
              "comparator_offset_mv": offset * 1e3, "comparator_delay_ns": delay * 1e9,
              "ramp_delay_ns": start * 1e9,
              **{f"cg_{node}_pf": value * 1e12 for node, value in ground.items()},
              "rail_ohm_10mhz": abs(np.interp(7.0, np.log10(rail_frequencies), rail.real)
                                    + 1j * np.interp(7.0, np.log10(rail_frequencies), rail.imag))}
    return params, extras


def main():
    env = settling.environment("SIGNOFF_VDD", "SIGNOFF_VDDD")
    bench = Bench(env)

    code_t, steps_t, levels = cal.static_search(env, bench.folder, bench.header)
    fc_t, atten_t = cal.response(env, bench.folder, bench.header, code_t, "searched")
    params, extras = parameters(bench, levels)
    code_m, fc_m = model.calibrated_cutoff(params)
    # the corner's parameters, for model runs outside the bench
    with open(bench.folder / "model_parameters.pickle", "wb") as file:
        pickle.dump(params, file)

    for name, value in extras.items():
        print(figure_line(name, value))
    for code, time, crossed in steps_t:
        print(f"step at code {code}: transistors {time * 1e6:.4f} us ({'crossed' if crossed else 'not crossed'}), "
              f"model {model.crossing_time(params, code) * 1e6:.4f} us")
    shifts = model.cutoff_breakdown(params)
    for name, shift in shifts.items():
        print(f"cutoff shift without {name}: {shift:+.3f}%")
    if "quantization" not in shifts:
        print(f"the model's search stopped on code {code_m}, at an end of the trim range, "
              "so quantization is not split out")
    print(figure_line("transistor_code", code_t))
    print(figure_line("transistor_fc_mhz", fc_t / 1e6))
    print(figure_line("transistor_atten_2fc_db", atten_t))
    print(figure_line("code", code_m))
    print(figure_line("fc_mhz", fc_m / 1e6))
    print(figure_line("atten_2fc_db", model.attenuation_db(params, code_m, 2 * fc_m)))
    # the row holds the size of the error, so its sign is printed on its own
    print(figure_line("fc_diff_pct", (fc_m / fc_t - 1) * 100))
    print(figure_line("fc_error_pct", abs(fc_m / fc_t - 1) * 100))

    # noise at code 16, distortion and range at the model's code
    frequencies = model.log_grid(*model.NOISE_BAND)
    total, _ = model.output_noise_density(params, NOISE_CODE, frequencies)
    (bench.folder / "model_noise.txt").write_text(
        "".join(f"{f:.6e} {d:.6e}\n" for f, d in zip(frequencies, total)))
    print(figure_line("noise_na", model.integrated_noise(params, NOISE_CODE) * 1e9))
    rows = []
    for frequency in THD_FREQUENCIES:
        for m, thd in zip(THD_AMPLITUDES, model.thd_sweep(params, code_m, frequency, THD_AMPLITUDES)):
            rows.append(f"{frequency:.6e} {m:.3f} {thd:.4f}\n")
    (bench.folder / "model_thd.txt").write_text("".join(rows))
    m_max, dr = model.dynamic_range_db(params, code_m)
    print(figure_line("dr_m_max", m_max))
    print(figure_line("dr_db", dr))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError, ValueError) as error:
        sys.exit(f"ERROR: {error}")
