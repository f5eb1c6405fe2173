"""Behavioural model of the Mamelo core: operating point, response, calibration, noise and distortion."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import constants, optimize
from scipy.integrate import solve_ivp, trapezoid

CODES = 32
CODE_BITS = 5

JUNCTIONS = ("Qin", "Q1", "Q01", "Q2", "Q02", "Qo", "D1", "D2", "D3", "Ta", "F", "Tf", "Tx")
NETLIST_UNITS = {
    "Qin": 4, "Q1": 6, "Q01": 6, "Q2": 6, "Q02": 6, "Qo": 4,
    "D1": 96, "D2": 96, "D3": 96, "Ta": 96, "F": 96, "Tf": 96, "Tx": 96,
}
BIAS_LINES = ("i01", "i02", "i03", "sink_n1", "sink_n2")
SHOT_SOURCES = tuple(f"{name} {terminal}" for name in JUNCTIONS for terminal in ("collector", "base"))
NOISE_INPUTS = SHOT_SOURCES + BIAS_LINES
INPUTS = ("iin",) + NOISE_INPUTS
# nodes that ride on the vl rail, and the inputs their capacitance to ground draws from
FLOATING_NODES = ("vl", "iin", "n1", "n2", "i01", "i02")
LOADED_INPUTS = ("iin", "i01", "i02")

IDEAL_SINK_RATIOS = (6.0, 12.0)
IDEAL_COPY_RATIO = 1.0 / 50.0

REFERENCE_HZ = 1e5
HALF_POWER_DB = 10.0 * math.log10(2.0)
NOISE_BAND = (1e3, 10e6)
POINTS_PER_DECADE = 250
HARMONICS = 7
THD_LIMIT_DBC = -40.0
DEPTHS = np.round(np.arange(0.05, 0.951, 0.05), 2)
DEPTH_LIMIT = 0.95

# Newton on the junction currents, in ln(A). A full step under the tolerance
# leaves an error near its square, far below rounding.
NEWTON_TOLERANCE = 1e-9
NEWTON_ITERATIONS = 60
LARGEST_STEP = 2.0

# LSODA switches to BDF once the input is slow against the poles
TRANSIENT_METHOD = "LSODA"
TRANSIENT_RTOL = 1e-10


def thermal_voltage(temperature_c):
    return constants.k * (temperature_c + constants.zero_Celsius) / constants.e


def ideal_dac_ratios():
    """Ideal dac ratios to Iref over the 32 codes, keyed as the Parameters fields."""
    k = 0.70 + 0.60 * np.arange(CODES) / (CODES - 1)
    return {
        "ratio_i01": 6.0 * k / 2.0,
        "ratio_i02": 6.0 * k / 2.0,
        "ratio_i03": 6.0 * k / 2.0,
        "ratio_id": k / 2.0,
    }


# Input checks

def _number(label, value, low=None, inclusive=True, allow_inf=False):
    if value is None:
        raise ValueError(f"{label} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{label}: expected a real number, got {value!r}")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not allow_inf):
        raise ValueError(f"{label}: {value} is not finite")
    if low is not None and (value < low or (value == low and not inclusive)):
        relation = "at least" if inclusive else "above"
        raise ValueError(f"{label}: must be {relation} {low:g}, got {value:g}")
    return value


def _count(label, value, low=1):
    if value is None:
        raise ValueError(f"{label} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{label}: expected a whole number, got {value!r}")
    if value < low:
        raise ValueError(f"{label}: must be at least {low}, got {value}")
    return int(value)


def _array(label, values, length=None, positive=False, signed=False):
    if values is None:
        raise ValueError(f"{label} is missing")
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: not a real array ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{label}: expected a 1-D array, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ValueError(f"{label}: {array.size} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label}: NaN or inf at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    if positive and np.any(array <= 0):
        raise ValueError(f"{label}: not positive at index {int(np.flatnonzero(array <= 0)[0])}")
    if not positive and not signed and np.any(array < 0):
        raise ValueError(f"{label}: negative at index {int(np.flatnonzero(array < 0)[0])}")
    array.setflags(write=False)
    return array


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, float, np.integer, np.floating)):
        raise ValueError(f"code: expected a number, got {code!r}")
    if not (0 <= code <= CODES - 1):
        raise ValueError(f"code: {code} is outside 0 to {CODES - 1}")
    return code


# Parameters

@dataclass(frozen=True)
class Junction:
    """One npn13G2 unit (Nx=1), or n of them in parallel after parallel(n)."""

    saturation_current: float = None
    beta: float = None
    emitter_resistance: float = None
    base_resistance: float = None
    # VBE = n VT ln(IC/IS) + ..., n a little above 1 in the kit's npn13G2
    emission_coefficient: float = 1.0

    def __post_init__(self):
        _number("saturation_current", self.saturation_current, 0.0, inclusive=False)
        _number("beta", self.beta, 0.0, inclusive=False, allow_inf=True)
        _number("emitter_resistance", self.emitter_resistance, 0.0)
        _number("base_resistance", self.base_resistance, 0.0)
        _number("emission_coefficient", self.emission_coefficient, 0.0, inclusive=False)

    def parallel(self, units):
        units = _count("units", units)
        return Junction(self.saturation_current * units, self.beta,
                        self.emitter_resistance / units, self.base_resistance / units,
                        self.emission_coefficient)

    @property
    def inverse_beta(self):
        return 0.0 if math.isinf(self.beta) else 1.0 / self.beta

    @property
    def series_resistance(self):
        """VBE drop per ampere of collector current: re IE/IC + rb IB/IC."""
        return self.emitter_resistance * (1.0 + self.inverse_beta) + self.base_resistance * self.inverse_beta


@dataclass(frozen=True, eq=False)
class Parameters:
    """Values for one corner, in SI units.

    The dac ratios are to iref, one value a code, and the sinks are multiples
    of the id master (ratio_id iref). comparator_offset is vramp - vthr where
    cmp switches, and comparator_delay runs from that crossing to cmp at half
    vddd. c1 and c2 are the whole capacitance on n1 and n2.
    """

    temperature_c: float = None
    junction: Junction = None
    units: dict = field(default_factory=lambda: dict(NETLIST_UNITS))

    # dac ratios to iref, one a code
    ratio_i01: np.ndarray = None
    ratio_i02: np.ndarray = None
    ratio_i03: np.ndarray = None
    ratio_id: np.ndarray = None
    iref: float = None
    sink_ratio_n1: float = None
    sink_ratio_n2: float = None

    # calibration ramp and comparator
    copy_ratio: float = None
    crep: float = None
    ithr: float = None
    rthr: float = None
    comparator_offset: float = None
    comparator_delay: float = None
    # from the release of ramp_rst at the logic to the ramp's start
    ramp_delay: float = 0.0
    clock_hz: float = 20e6
    sample_count: int = 64

    c1: float = None
    c2: float = None
    input_current: float = 20e-6

    # bias noise, A^2/Hz on noise_frequencies
    noise_frequencies: np.ndarray = field(default_factory=lambda: np.zeros(0))
    bias_noise: dict = field(default_factory=dict)

    # The core floats on vl. Its nodes' capacitance to ground (F) and the rail's
    # impedance (ohm, complex, on rail_frequencies) shape the response; with
    # neither given, vl is an ideal ground.
    ground_capacitance: dict = field(default_factory=dict)
    rail_frequencies: np.ndarray = field(default_factory=lambda: np.zeros(0))
    rail_impedance: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=complex))

    def __post_init__(self):
        _number("temperature_c", self.temperature_c, -constants.zero_Celsius, inclusive=False)
        if not isinstance(self.junction, Junction):
            raise ValueError(f"junction: expected a Junction, got {self.junction!r}")

        if not isinstance(self.units, dict) or set(self.units) != set(JUNCTIONS):
            raise ValueError(f"units: expected a count for each of {', '.join(JUNCTIONS)}")
        units = {name: _count(f"units of {name}", self.units[name]) for name in JUNCTIONS}
        object.__setattr__(self, "units", units)

        for name in ("ratio_i01", "ratio_i02", "ratio_i03", "ratio_id"):
            object.__setattr__(self, name, _array(name, getattr(self, name), CODES, positive=True))
        for name in ("iref", "sink_ratio_n1", "sink_ratio_n2", "copy_ratio", "crep", "ithr", "rthr",
                     "clock_hz", "c1", "c2", "input_current"):
            _number(name, getattr(self, name), 0.0, inclusive=False)
        _number("comparator_offset", self.comparator_offset)
        _number("comparator_delay", self.comparator_delay, 0.0)
        _number("ramp_delay", self.ramp_delay, 0.0)
        _count("sample_count", self.sample_count)

        if not isinstance(self.bias_noise, dict):
            raise ValueError("bias_noise: expected a dict of bias line to density")
        unknown = set(self.bias_noise) - set(BIAS_LINES)
        if unknown:
            raise ValueError(f"bias_noise: unknown lines {sorted(unknown)}, expected some of {BIAS_LINES}")
        frequencies = _array("noise_frequencies", self.noise_frequencies, positive=True)
        object.__setattr__(self, "noise_frequencies", frequencies)
        if self.bias_noise:
            if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
                raise ValueError("noise_frequencies: need at least 2 strictly increasing points")
            densities = {line: _array(f"bias_noise[{line}]", density, frequencies.size)
                         for line, density in self.bias_noise.items()}
            object.__setattr__(self, "bias_noise", densities)

        if not isinstance(self.ground_capacitance, dict):
            raise ValueError("ground_capacitance: expected a dict of node to capacitance")
        unknown = set(self.ground_capacitance) - set(FLOATING_NODES)
        if unknown:
            raise ValueError(f"ground_capacitance: unknown nodes {sorted(unknown)}, expected some of {FLOATING_NODES}")
        for node, value in self.ground_capacitance.items():
            _number(f"ground_capacitance[{node}]", value, 0.0)
        if len(self.rail_frequencies) or len(self.rail_impedance):
            frequencies = _array("rail_frequencies", self.rail_frequencies, positive=True)
            if frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
                raise ValueError("rail_frequencies: need at least 2 strictly increasing points")
            impedance = np.array(self.rail_impedance, dtype=complex)
            if impedance.shape != frequencies.shape or not np.all(np.isfinite(impedance)):
                raise ValueError("rail_impedance: one finite complex value a rail frequency")
            impedance.setflags(write=False)
            object.__setattr__(self, "rail_frequencies", frequencies)
            object.__setattr__(self, "rail_impedance", impedance)

    @property
    def floating(self):
        """True when the rail or the ground capacitance enters the response."""
        return bool(len(self.rail_frequencies)) or any(self.ground_capacitance.values())

    def rail_at(self, frequencies):
        """vl's impedance to ground: the rail with vl's own ground capacitance beside it."""
        frequencies = np.asarray(frequencies, dtype=float)
        s = 2j * np.pi * frequencies
        if not len(self.rail_frequencies):
            return np.zeros(frequencies.shape, dtype=complex)
        grid = self.rail_frequencies
        if frequencies.min() < grid[0] * (1 - 1e-9) or frequencies.max() > grid[-1] * (1 + 1e-9):
            raise ValueError(f"the rail impedance is given from {grid[0]:g} to {grid[-1]:g} Hz, "
                             f"asked for {frequencies.min():g} to {frequencies.max():g} Hz")
        log_f = np.log10(frequencies)
        rail = (np.interp(log_f, np.log10(grid), self.rail_impedance.real)
                + 1j * np.interp(log_f, np.log10(grid), self.rail_impedance.imag))
        return rail / (1 + s * self.ground_capacitance.get("vl", 0.0) * rail)

    @property
    def vt(self):
        return thermal_voltage(self.temperature_c)

    @property
    def sample_time(self):
        return self.sample_count / self.clock_hz

    def device(self, name):
        return self.junction.parallel(self.units[name])


# Junction equations

def base_emitter_voltage(junction, ic, vt):
    """VBE = n VT ln(IC/IS) + IE re + IB rb for a junction (scaled with parallel() first)."""
    ic = np.asarray(ic, dtype=float)
    if np.any(ic <= 0):
        raise ValueError("collector current must be positive")
    ib = ic * junction.inverse_beta
    vt = vt * junction.emission_coefficient
    return vt * np.log(ic / junction.saturation_current) + (ic + ib) * junction.emitter_resistance \
        + ib * junction.base_resistance


def collector_current(junction, vbe, vt):
    """Inverse of base_emitter_voltage, by Newton on ln(IC) from the ideal diode current.

    The residual is convex and increasing in ln(IC) and the ideal current lies
    above the root, so every step goes down and none overshoots.
    """
    vbe = np.asarray(vbe, dtype=float)
    if not np.all(np.isfinite(vbe)):
        raise ValueError("vbe must be finite")
    log_is = math.log(junction.saturation_current)
    resistance = junction.series_resistance
    vt = vt * junction.emission_coefficient
    log_ic = log_is + vbe / vt
    if resistance == 0:
        return np.exp(log_ic)
    for _ in range(200):
        ic = np.exp(log_ic)
        residual = vt * (log_ic - log_is) + ic * resistance - vbe
        step = residual / (vt + ic * resistance)
        log_ic = log_ic - step
        if np.all(np.abs(step) < 1e-14 * np.maximum(1.0, np.abs(log_ic))):
            return np.exp(log_ic)
    raise ValueError("collector_current: Newton did not converge")


# Closed forms of the ideal core

def pole_frequency(u1, id_, c1, c2, vt):
    """Angular pole frequency w0 (rad/s) of the ideal core."""
    return math.sqrt(u1 * id_) / (math.sqrt(c1 * c2) * vt)


def quality_factor(u1, id_, c1, c2):
    return math.sqrt(c2 / c1) * math.sqrt(u1 / id_)


def ideal_gain(i01, i02, i03):
    return i01 * i02 / i03**2


# Bias currents

@dataclass(frozen=True)
class Bias:
    i01: float
    i02: float
    i03: float
    id_master: float
    sink_n1: float
    sink_n2: float


def _ratio_at(ratios, code):
    if float(code).is_integer():
        return float(ratios[int(code)])
    return float(np.interp(code, np.arange(CODES), ratios))


def bias_currents(params, code):
    """Bias currents at a trim code. A fractional code interpolates the dac ratios."""
    code = _code(code)
    id_master = _ratio_at(params.ratio_id, code) * params.iref
    return Bias(
        i01=_ratio_at(params.ratio_i01, code) * params.iref,
        i02=_ratio_at(params.ratio_i02, code) * params.iref,
        i03=_ratio_at(params.ratio_i03, code) * params.iref,
        id_master=id_master,
        sink_n1=params.sink_ratio_n1 * id_master,
        sink_n2=params.sink_ratio_n2 * id_master,
    )


# Core equations

class SolveError(ValueError):
    """Raised when the junction equations of the core have no solution nearby."""


class Core:
    """The core's equations at one code, solved for given node voltages, input and noise currents.

    Every junction's device current is the unknown of its stage (in ln A), and
    its noise currents are added to its terminal currents. The last solution
    is kept as the start of the next, which a transient relies on.
    """

    def __init__(self, params, code):
        self.params = params
        self.code = code
        self.bias = bias_currents(params, code)
        # every junction equation of the core takes n VT
        self.vt = params.vt * params.junction.emission_coefficient
        self.kb = params.junction.inverse_beta
        self.ke = 1.0 + self.kb
        self.constants = {}
        for name in JUNCTIONS:
            device = params.device(name)
            self.constants[name] = (math.log(device.saturation_current), device.series_resistance)
        self.zero_noise = dict.fromkeys(NOISE_INPUTS, 0.0)
        self.start = self._ideal_start(params.input_current)

    def vbe(self, name, ic):
        log_is, resistance = self.constants[name]
        return self.vt * (math.log(ic) - log_is) + ic * resistance

    def _ideal_start(self, iin):
        bias = self.bias
        id_ = bias.sink_n2 - bias.i02
        if id_ <= 0:
            raise SolveError(f"the n2 sink ({bias.sink_n2:g} A) does not exceed I02 ({bias.i02:g} A)")
        u1 = bias.i03**2 / id_
        return [math.log(u1), math.log(id_), math.log(iin * bias.i02 * bias.i01 / bias.i03**2),
                math.log(bias.i03), math.log(u1)]

    def ideal_state(self, iin):
        """Node voltages of the ideal junctions, the start of the dc solve."""
        bias = self.bias
        id_ = bias.sink_n2 - bias.i02
        u1 = bias.i03**2 / id_
        log_is = {name: constant[0] for name, constant in self.constants.items()}
        v_iin = self.vt * (math.log(iin) - log_is["Qin"])
        v_n1 = v_iin - self.vt * (math.log(u1) - log_is["Q1"])
        v_i01 = v_n1 + self.vt * (math.log(bias.i01) - log_is["Q01"])
        v_n2 = v_i01 - self.vt * (math.log(id_) - log_is["Q2"])
        return np.array([v_n1, v_n2])

    # level shifters: a diode fed by `feed` drives a transistor's base

    def _shifter(self, diode, transistor, feed, drop, start, noise):
        """(ln IC, IC) of the transistor and the diode's device current, with VBE_diode - VBE_transistor = drop.

        The transistor takes its base current from the diode's feed.
        """
        kb, ke, vt = self.kb, self.ke, self.vt
        log_diode, r_diode = self.constants[diode]
        log_transistor, r_transistor = self.constants[transistor]
        fed = feed - noise[f"{transistor} base"] - noise[f"{diode} collector"] - noise[f"{diode} base"]

        x = start
        for _ in range(NEWTON_ITERATIONS):
            device = math.exp(x)
            diode_current = (fed - kb * device) / ke
            residual = (vt * (math.log(diode_current) - log_diode) + diode_current * r_diode
                        - vt * (x - log_transistor) - device * r_transistor - drop)
            derivative = -(vt / diode_current + r_diode) * kb * device / ke - vt - device * r_transistor
            step = residual / derivative
            full = abs(step) <= LARGEST_STEP
            if not full:
                step = math.copysign(LARGEST_STEP, step)
            while fed - kb * math.exp(x - step) <= 0:
                full = False
                step /= 2
                if abs(step) < 1e-15:
                    raise SolveError(f"{transistor} takes more base current than {diode} is fed")
            x -= step
            if full and abs(step) < NEWTON_TOLERANCE:
                device = math.exp(x)
                return x, device, (fed - kb * device) / ke
        raise SolveError(f"the {diode}-{transistor} stage did not converge")

    # u1 loop: D1 D2 D3 up, Ta F Tx down, Tf copies D1 into F

    def _loop_currents(self, a, b, ic2, i03, noise):
        """Device currents of the loop at a = ln IC_Tf, b = ln IC_Tx."""
        kb, ke = self.kb, self.ke
        tf, tx = math.exp(a), math.exp(b)
        ib_tf = kb * tf + noise["Tf base"]
        ib_tx = kb * tx + noise["Tx base"]
        ie_f = tf + noise["Tf collector"] + ib_tx
        f = (ie_f - noise["F collector"] - noise["F base"]) / ke
        ib_f = kb * f + noise["F base"]
        ta = (ic2 + ib_f - noise["Ta collector"] - noise["Ta base"]) / ke
        ib_ta = kb * ta + noise["Ta base"]
        stack = i03 - ib_ta
        d3 = (stack - noise["D3 collector"] - noise["D3 base"]) / ke
        d2 = (stack - noise["D2 collector"] - noise["D2 base"]) / ke
        d1 = (stack - ib_tf - noise["D1 collector"] - noise["D1 base"]) / ke
        return tf, tx, f, ta, d1, d2, d3

    def _loop(self, ic2, i03, start_a, start_b, noise):
        """Newton on the two loop equations: VBE_D1 = VBE_Tf and D1 + D2 + D3 = Ta + F + Tx."""
        kb, ke, vt = self.kb, self.ke, self.vt
        (log_tf, r_tf), (log_tx, r_tx), (log_f, r_f), (log_ta, r_ta), (log_d1, r_d1), (log_d2, r_d2), \
            (log_d3, r_d3) = (self.constants[name] for name in ("Tf", "Tx", "F", "Ta", "D1", "D2", "D3"))
        a, b = start_a, start_b
        for _ in range(NEWTON_ITERATIONS):
            tf, tx, f, ta, d1, d2, d3 = self._loop_currents(a, b, ic2, i03, noise)
            vbe_d1 = vt * (math.log(d1) - log_d1) + d1 * r_d1
            residual_s1 = vbe_d1 - vt * (math.log(tf) - log_tf) - tf * r_tf
            residual_i03 = (vbe_d1 + vt * (math.log(d2) - log_d2) + d2 * r_d2
                            + vt * (math.log(d3) - log_d3) + d3 * r_d3
                            - vt * (math.log(tx) - log_tx) - tx * r_tx
                            - vt * (math.log(f) - log_f) - f * r_f
                            - vt * (math.log(ta) - log_ta) - ta * r_ta)

            # tangents of the device currents along a and b, times dVBE/dIC
            f_a, f_b = tf / ke, kb * tx / ke
            ta_a, ta_b = kb * f_a / ke, kb * f_b / ke
            d3_a, d3_b = -kb * ta_a / ke, -kb * ta_b / ke
            d1_a = d3_a - kb * tf / ke
            g_d1, g_d23 = vt / d1 + r_d1, vt / d2 + r_d2 + vt / d3 + r_d3
            g_f, g_ta = vt / f + r_f, vt / ta + r_ta
            j11 = g_d1 * d1_a - (vt + tf * r_tf)
            j12 = g_d1 * d3_b
            j21 = g_d1 * d1_a + g_d23 * d3_a - g_f * f_a - g_ta * ta_a
            j22 = (g_d1 + g_d23) * d3_b - (vt + tx * r_tx) - g_f * f_b - g_ta * ta_b
            determinant = j11 * j22 - j12 * j21
            step_a = (residual_s1 * j22 - residual_i03 * j12) / determinant
            step_b = (j11 * residual_i03 - j21 * residual_s1) / determinant

            largest = max(abs(step_a), abs(step_b))
            full = largest <= LARGEST_STEP
            if not full:
                step_a *= LARGEST_STEP / largest
                step_b *= LARGEST_STEP / largest
            while min(self._loop_currents(a - step_a, b - step_b, ic2, i03, noise)) <= 0:
                full = False
                step_a /= 2
                step_b /= 2
                if max(abs(step_a), abs(step_b)) < 1e-15:
                    raise SolveError("the u1 loop has no bias: a base current exceeds I03")
            a -= step_a
            b -= step_b
            if full and largest < NEWTON_TOLERANCE:
                return a, b, self._loop_currents(a, b, ic2, i03, noise)
        raise SolveError("the u1 loop did not converge")

    def solve(self, v_n1, v_n2, iin, noise=None):
        """(device currents, terminal currents) at node voltages v_n1, v_n2 relative to vl."""
        noise = self.zero_noise if noise is None else noise
        bias, kb, ke = self.bias, self.kb, self.ke
        start = self.start

        # input: Qin diode from iin, Q1 from iin to n1
        x_q1, q1, qin = self._shifter("Qin", "Q1", iin, v_n1, start[0], noise)
        # Q01 level shifter on n1, Q2 to n2
        i01 = bias.i01 + noise["i01"]
        x_q2, q2, q01 = self._shifter("Q01", "Q2", i01, v_n2 - v_n1, start[1], noise)
        # Q02 level shifter on n2, Qo to vl
        i02 = bias.i02 + noise["i02"]
        x_qo, qo, q02 = self._shifter("Q02", "Qo", i02, -v_n2, start[2], noise)

        ic2 = q2 + noise["Q2 collector"]
        i03 = bias.i03 + noise["i03"]
        a, b, loop = self._loop(ic2, i03, start[3], start[4], noise)
        self.start = [x_q1, x_q2, x_qo, a, b]

        devices = {"Qin": qin, "Q1": q1, "Q01": q01, "Q2": q2, "Q02": q02, "Qo": qo}
        devices.update(zip(("Tf", "Tx", "F", "Ta", "D1", "D2", "D3"), loop))
        terminal = {
            "ie_q1": ke * q1 + noise["Q1 collector"] + noise["Q1 base"],
            "ie_q01": i01 - kb * q2 - noise["Q2 base"],
            "ie_q2": ke * q2 + noise["Q2 collector"] + noise["Q2 base"],
            "ie_q02": i02 - kb * qo - noise["Qo base"],
            "ic1": q1 + noise["Q1 collector"],
            "ic2": ic2,
            "u1": devices["Tx"] + noise["Tx collector"],
            "iout": qo + noise["Qo collector"],
            "sink_n1": bias.sink_n1 + noise["sink_n1"],
            "sink_n2": bias.sink_n2 + noise["sink_n2"],
        }
        return devices, terminal

    def derivatives(self, v_n1, v_n2, iin, noise=None):
        """(dv_n1/dt, dv_n2/dt, Iout) from KCL at the capacitor nodes."""
        _, t = self.solve(v_n1, v_n2, iin, noise)
        dv_n1 = (t["ie_q1"] + t["ie_q01"] - t["sink_n1"] - t["u1"]) / self.params.c1
        dv_n2 = (t["ie_q2"] + t["ie_q02"] - t["sink_n2"]) / self.params.c2
        return dv_n1, dv_n2, t["iout"]

    def observe(self, v_n1, v_n2, iin, noise=None):
        """dv_n1/dt, dv_n2/dt, Iout, then the levels of iin, i01 and i02 over vl and the
        emitter current that Qin and Qo return into vl."""
        noise = self.zero_noise if noise is None else noise
        devices, t = self.solve(v_n1, v_n2, iin, noise)
        dv_n1 = (t["ie_q1"] + t["ie_q01"] - t["sink_n1"] - t["u1"]) / self.params.c1
        dv_n2 = (t["ie_q2"] + t["ie_q02"] - t["sink_n2"]) / self.params.c2
        v_iin = self.vbe("Qin", devices["Qin"])
        v_i01 = v_n1 + self.vbe("Q01", devices["Q01"])
        v_i02 = v_n2 + self.vbe("Q02", devices["Q02"])
        ie_vl = (self.ke * (devices["Qin"] + devices["Qo"]) + noise["Qin collector"] + noise["Qin base"]
                 + noise["Qo collector"] + noise["Qo base"])
        return dv_n1, dv_n2, t["iout"], v_iin, v_i01, v_i02, ie_vl

    def output(self, v_n2):
        """Iout at v_n2 with no noise; only the output stage is solved."""
        x_qo, qo, _ = self._shifter("Q02", "Qo", self.bias.i02, -v_n2, self.start[2], self.zero_noise)
        self.start[2] = x_qo
        return qo


# Operating point

@dataclass(frozen=True)
class OperatingPoint:
    code: float
    iin: float
    v_n1: float
    v_n2: float
    collector_currents: dict
    base_currents: dict
    u1: float
    ic1: float
    ic2: float
    iout: float
    gain: float
    voltages: dict


def _solve_dc(core, iin):
    """dc node voltages (v_n1, v_n2), by scipy root on KCL in units of VT from the ideal state."""
    params = core.params
    guess = core.ideal_state(iin)
    scale = iin

    def kcl(z):
        v = guess + params.vt * z
        dv_n1, dv_n2, _ = core.derivatives(v[0], v[1], iin)
        return [dv_n1 * params.c1 / scale, dv_n2 * params.c2 / scale]

    try:
        result = optimize.root(kcl, np.zeros(2), method="hybr", options={"xtol": 1e-13})
        residual = np.max(np.abs(kcl(result.x)))
    except SolveError as error:
        raise SolveError(f"dc solve at code {core.code}: {error}") from None
    # hybr can report slow progress once x is at rounding level, so the
    # residual decides
    if not np.isfinite(residual) or residual > 1e-10:
        raise SolveError(f"dc solve at code {core.code} failed: {result.message} (KCL residual {residual:g} of Iin)")
    v = guess + params.vt * result.x
    core.derivatives(v[0], v[1], iin)
    return v


def operating_point(params, code, iin=None):
    iin = params.input_current if iin is None else _number("iin", iin, 0.0, inclusive=False)
    core = Core(params, code)
    v_n1, v_n2 = _solve_dc(core, iin)
    devices, terminal = core.solve(v_n1, v_n2, iin)

    v_iin = core.vbe("Qin", devices["Qin"])
    v_i01 = v_n1 + core.vbe("Q01", devices["Q01"])
    v_i02 = v_n2 + core.vbe("Q02", devices["Q02"])
    v_s1 = core.vbe("D1", devices["D1"])
    v_i03 = v_s1 + core.vbe("D2", devices["D2"]) + core.vbe("D3", devices["D3"])
    v_xl = core.vbe("Tx", devices["Tx"])
    v_xh = v_xl + core.vbe("F", devices["F"])
    voltages = {"iin": v_iin, "n1": v_n1, "i01": v_i01, "n2": v_n2, "i02": v_i02,
                "s1": v_s1, "i03": v_i03, "xh": v_xh, "xl": v_xl}
    voltages = {node: float(level) for node, level in voltages.items()}

    return OperatingPoint(
        code=code, iin=iin, v_n1=float(v_n1), v_n2=float(v_n2),
        collector_currents=devices,
        base_currents={name: current * core.kb for name, current in devices.items()},
        u1=terminal["u1"], ic1=terminal["ic1"], ic2=terminal["ic2"], iout=terminal["iout"],
        gain=terminal["iout"] / iin, voltages=voltages,
    )


# Small-signal model

@dataclass(frozen=True)
class StateSpace:
    """dx/dt = A x + B u, Iout = C x + D u, x = [v_n1, v_n2], u in the order of INPUTS.

    The rows of cy and dy give, in the same way, the levels of iin, i01 and i02
    over vl and the emitter current into vl, which the floating core needs.
    """

    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: np.ndarray
    point: OperatingPoint
    cy: np.ndarray = None
    dy: np.ndarray = None
    params: "Parameters" = None

    def transfer(self, frequencies):
        """Iout per unit of each input, shape (inputs, frequencies)."""
        if self.params is not None and self.params.floating:
            return self._floating_transfer(frequencies)
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        a = self.a
        determinant = (s - a[0, 0]) * (s - a[1, 1]) - a[0, 1] * a[1, 0]
        # C (sI - A)^-1 written out for the 2x2 case
        row_1 = (self.c[0] * (s - a[1, 1]) + self.c[1] * a[1, 0]) / determinant
        row_2 = (self.c[0] * a[0, 1] + self.c[1] * (s - a[0, 0])) / determinant
        return np.outer(self.b[0], row_1) + np.outer(self.b[1], row_2) + self.d[:, None]

    def _floating_transfer(self, frequencies):
        """The same with vl = Z (emitter currents + C1 and C2 currents), and each floating
        node's capacitance to ground drawing on its own node.

        Unknowns at each frequency: x1, x2, vl and the currents g of the loaded
        inputs (iin, i01, i02) into their ground capacitance.
        """
        params = self.params
        frequencies = np.asarray(frequencies, dtype=float)
        s = 2j * np.pi * frequencies
        z = params.rail_at(frequencies)
        ground = params.ground_capacitance
        loaded = [INPUTS.index(name) for name in LOADED_INPUTS]
        c_nodes = np.array([params.c1, params.c2])
        g_nodes = np.array([ground.get("n1", 0.0), ground.get("n2", 0.0)])
        g_loaded = np.array([ground.get(name, 0.0) for name in LOADED_INPUTS])
        count = len(frequencies)
        inputs = self.b.shape[1]

        m = np.zeros((count, 6, 6), dtype=complex)
        r = np.zeros((count, 6, inputs), dtype=complex)
        eye = np.eye(2)
        # KCL at n1 and n2
        m[:, :2, :2] = s[:, None, None] * eye - self.a + (s[:, None, None] * np.diag(g_nodes / c_nodes))
        m[:, :2, 2] = s[:, None] * (g_nodes / c_nodes)
        m[:, :2, 3:] = self.b[:, loaded]
        r[:, :2, :] = self.b
        # vl
        m[:, 2, :2] = -z[:, None] * (self.cy[3] + s[:, None] * c_nodes)
        m[:, 2, 2] = 1.0
        m[:, 2, 3:] = z[:, None] * self.dy[3, loaded]
        r[:, 2, :] = z[:, None] * self.dy[3]
        # ground capacitance of iin, i01 and i02
        for row in range(3):
            sc = s * g_loaded[row]
            m[:, 3 + row, :2] = -sc[:, None] * self.cy[row]
            m[:, 3 + row, 2] = -sc
            m[:, 3 + row, 3:] = np.eye(3)[row] + sc[:, None] * self.dy[row, loaded]
            r[:, 3 + row, :] = sc[:, None] * self.dy[row]

        solved = np.linalg.solve(m, r)
        out = (np.einsum("j,fjk->fk", self.c, solved[:, :2, :])
               - np.einsum("j,fjk->fk", self.d[loaded], solved[:, 3:, :]) + self.d[None, :])
        return out.T

    @property
    def poles(self):
        return np.linalg.eigvals(self.a)


def linearize(params, code, iin=None):
    """A, B, C, D (and the floating core's rows) by central differences around the dc operating point."""
    point = operating_point(params, code, iin)
    core = Core(params, code)
    core.solve(point.v_n1, point.v_n2, point.iin)
    x0 = np.array([point.v_n1, point.v_n2])
    voltage_step = 1e-4 * params.vt
    current_step = 1e-4 * point.iin

    def evaluate(x, u_name=None, delta=0.0):
        iin = point.iin
        noise = core.zero_noise
        if u_name == "iin":
            iin += delta
        elif u_name is not None:
            noise = dict(core.zero_noise)
            noise[u_name] = delta
        return np.array(core.observe(x[0], x[1], iin, noise))

    a = np.zeros((2, 2))
    c = np.zeros(2)
    cy = np.zeros((4, 2))
    for column in range(2):
        step = np.zeros(2)
        step[column] = voltage_step
        slope = (evaluate(x0 + step) - evaluate(x0 - step)) / (2 * voltage_step)
        a[:, column] = slope[:2]
        c[column] = slope[2]
        cy[:, column] = slope[3:]

    b = np.zeros((2, len(INPUTS)))
    d = np.zeros(len(INPUTS))
    dy = np.zeros((4, len(INPUTS)))
    for column, name in enumerate(INPUTS):
        slope = (evaluate(x0, name, current_step) - evaluate(x0, name, -current_step)) / (2 * current_step)
        b[:, column] = slope[:2]
        d[column] = slope[2]
        dy[:, column] = slope[3:]
    return StateSpace(a, b, c, d, point, cy, dy, params)


def response(params, code, frequencies, state_space=None):
    """Iout/Iin, complex, at each frequency."""
    state_space = state_space or linearize(params, code)
    return state_space.transfer(frequencies)[0]


def cutoff_hz(params, code, state_space=None):
    """-3 dB frequency against the gain at 100 kHz."""
    state_space = state_space or linearize(params, code)

    def level_db(log_f):
        return 20.0 * math.log10(abs(state_space.transfer([10.0**log_f])[0, 0]))

    target = level_db(math.log10(REFERENCE_HZ)) - HALF_POWER_DB
    low = math.log10(REFERENCE_HZ)
    high = low + 0.1
    while level_db(high) > target:
        low, high = high, high + 0.1
        if high > 11:
            raise ValueError("the response never falls 3 dB below its 100 kHz gain up to 100 GHz")
    return 10.0 ** optimize.brentq(lambda log_f: level_db(log_f) - target, low, high, xtol=1e-13)


def attenuation_db(params, code, frequency, state_space=None):
    """Loss in dB at frequency against the gain at 100 kHz."""
    state_space = state_space or linearize(params, code)
    reference, at = np.abs(state_space.transfer([REFERENCE_HZ, frequency])[0])
    return 20.0 * math.log10(reference / at)


# Calibration

def ramp_current(params, code):
    return params.copy_ratio * operating_point(params, code).ic1


def threshold(params):
    return params.ithr * params.rthr


def crossing_time(params, code):
    """Time from the release of ramp_rst to cmp, at the ramp current of this code."""
    level = threshold(params) + params.comparator_offset
    if level <= 0:
        raise ValueError(f"the comparator switches at {level:g} V, below the ramp's start")
    return params.ramp_delay + params.crep * level / ramp_current(params, code) + params.comparator_delay


def search(crossing_time_of, sample_time=64 / 20e6):
    """Successive approximation of the trim code, as cal_sar runs it.

    crossing_time_of(code) gives the crossing time in seconds at a code. A
    bit is cleared again when the ramp has crossed by the sample. Returns the
    final code and the trials as (code, crossing time, crossed).
    """
    sample_time = _number("sample_time", sample_time, 0.0, inclusive=False)
    code = 0
    trials = []
    for bit in range(CODE_BITS - 1, -1, -1):
        code |= 1 << bit
        time = _number(f"crossing time at code {code}", crossing_time_of(code), 0.0, inclusive=False)
        crossed = time < sample_time
        trials.append((code, time, crossed))
        if crossed:
            code &= ~(1 << bit)
    return code, trials


def calibrated_cutoff(params):
    """(code, cutoff in Hz) after the search on the model's own crossing times."""
    code, _ = search(lambda trial: crossing_time(params, trial), params.sample_time)
    return code, cutoff_hz(params, code)


def continuous_code(params):
    """The fractional code that puts the crossing exactly on the sample."""
    def late(code):
        return crossing_time(params, code) - params.sample_time

    low, high = late(0.0), late(CODES - 1.0)
    if low < 0 or high > 0:
        raise ValueError(f"the crossing is not on the sample anywhere in 0 to {CODES - 1} "
                         f"({low:+.3g} s at code 0, {high:+.3g} s at code {CODES - 1})")
    return optimize.brentq(late, 0.0, CODES - 1.0, xtol=1e-9)


def _without(params, nonideality):
    junction = params.junction
    if nonideality == "beta":
        return replace(params, junction=replace(junction, beta=math.inf))
    if nonideality == "re_rb":
        return replace(params, junction=replace(junction, emitter_resistance=0.0, base_resistance=0.0))
    if nonideality == "dac_ratios":
        return replace(params, **ideal_dac_ratios())
    if nonideality == "sink_ratios":
        return replace(params, sink_ratio_n1=IDEAL_SINK_RATIOS[0], sink_ratio_n2=IDEAL_SINK_RATIOS[1])
    if nonideality == "copy_ratio":
        return replace(params, copy_ratio=IDEAL_COPY_RATIO)
    if nonideality == "comparator_offset":
        return replace(params, comparator_offset=0.0)
    if nonideality == "comparator_delay":
        return replace(params, comparator_delay=0.0)
    if nonideality == "ramp_delay":
        return replace(params, ramp_delay=0.0)
    if nonideality == "emission":
        return replace(params, junction=replace(junction, emission_coefficient=1.0))
    if nonideality == "floating_core":
        return replace(params, ground_capacitance={}, rail_frequencies=np.zeros(0),
                       rail_impedance=np.zeros(0, dtype=complex))
    raise ValueError(f"unknown nonideality {nonideality!r}")


NONIDEALITIES = ("beta", "re_rb", "emission", "dac_ratios", "sink_ratios", "copy_ratio",
                 "comparator_offset", "comparator_delay", "ramp_delay", "floating_core")


def cutoff_breakdown(params):
    """Percent shift of the calibrated cutoff caused by each nonideality.

    Each entry compares the calibrated cutoff with the one found once that
    nonideality alone is removed. quantization compares the cutoff at the
    code found with the cutoff at the fractional code whose crossing falls
    exactly on the sample, and is left out when that code lies outside 0 to
    31.
    """
    code, cutoff = calibrated_cutoff(params)
    shifts = {}
    for nonideality in NONIDEALITIES:
        _, without = calibrated_cutoff(_without(params, nonideality))
        shifts[nonideality] = 100.0 * (cutoff / without - 1.0)
    # Where the target lies past an end of the trim range, the search stops on
    # code 0 or 31 (cal_fail) and there is no exact code to compare with.
    try:
        exact = continuous_code(params)
    except ValueError:
        return shifts
    shifts["quantization"] = 100.0 * (cutoff / cutoff_hz(params, exact) - 1.0)
    return shifts


# Noise

def shot_noise(current):
    return 2.0 * constants.e * current


def log_grid(f_low, f_high, points_per_decade=POINTS_PER_DECADE):
    f_low = _number("f_low", f_low, 0.0, inclusive=False)
    f_high = _number("f_high", f_high, 0.0, inclusive=False)
    if f_high <= f_low:
        raise ValueError(f"empty band: {f_low:g} Hz to {f_high:g} Hz")
    points = max(2, math.ceil(points_per_decade * math.log10(f_high / f_low)) + 1)
    return np.logspace(math.log10(f_low), math.log10(f_high), points)


def band_power(frequencies, density):
    """Trapezoid integral of a power density over its frequencies."""
    return float(trapezoid(density, frequencies))


def bias_noise_density(params, line, frequencies):
    if line not in params.bias_noise:
        return np.zeros(len(frequencies))
    grid = params.noise_frequencies
    frequencies = np.asarray(frequencies, dtype=float)
    # allow a part in 1e9 beyond the ends, for sweep ends written rounded
    if frequencies.min() < grid[0] * (1 - 1e-9) or frequencies.max() > grid[-1] * (1 + 1e-9):
        raise ValueError(f"bias noise of {line} is given from {grid[0]:g} to {grid[-1]:g} Hz, "
                         f"asked for {frequencies.min():g} to {frequencies.max():g} Hz")
    return np.interp(np.log10(frequencies), np.log10(grid), params.bias_noise[line])


def source_densities(params, point, frequencies):
    """Input power density of every noise source (A^2/Hz), keyed as NOISE_INPUTS."""
    count = len(frequencies)
    densities = {}
    for name in JUNCTIONS:
        collector = point.collector_currents[name]
        densities[f"{name} collector"] = np.full(count, shot_noise(collector))
        densities[f"{name} base"] = np.full(count, shot_noise(point.base_currents[name]))
    for line in BIAS_LINES:
        densities[line] = bias_noise_density(params, line, frequencies)
    return densities


def output_noise_density(params, code, frequencies, state_space=None):
    """(total, per source) output noise power density in A^2/Hz."""
    frequencies = _array("frequencies", frequencies, positive=True)
    state_space = state_space or linearize(params, code)
    transfer = state_space.transfer(frequencies)
    densities = source_densities(params, state_space.point, frequencies)
    per_source = {name: np.abs(transfer[INPUTS.index(name)])**2 * densities[name] for name in NOISE_INPUTS}
    return sum(per_source.values()), per_source


def integrated_noise(params, code, f_low=NOISE_BAND[0], f_high=NOISE_BAND[1], state_space=None):
    """Output noise in A rms from f_low to f_high."""
    grid = log_grid(f_low, f_high)
    total, _ = output_noise_density(params, code, grid, state_space)
    return math.sqrt(band_power(grid, total))


def noise_contributions(params, code, f_low=NOISE_BAND[0], f_high=NOISE_BAND[1], state_space=None):
    """Output noise in A rms of each junction (collector and base together) and bias line."""
    grid = log_grid(f_low, f_high)
    _, per_source = output_noise_density(params, code, grid, state_space)
    power = {}
    for name, density in per_source.items():
        owner = name.split()[0]
        power[owner] = power.get(owner, 0.0) + band_power(grid, density)
    return {owner: math.sqrt(value) for owner, value in power.items()}


def signal_to_noise_db(depth, input_current, noise):
    return 20.0 * math.log10(depth * input_current / math.sqrt(2.0) / noise)


def snr_db(params, code, m=0.3, f_low=NOISE_BAND[0], f_high=NOISE_BAND[1]):
    return signal_to_noise_db(m, params.input_current, integrated_noise(params, code, f_low, f_high))


# Distortion

def thd_from_samples(samples, periods, harmonics=HARMONICS):
    """THD in dBc of a record of whole periods of the fundamental, harmonics 2 to `harmonics`."""
    samples = _array("samples", samples, signed=True)
    periods = _count("periods", periods)
    if samples.size < 2 * harmonics * periods + 1:
        raise ValueError(f"{samples.size} samples cannot hold harmonic {harmonics} of {periods} periods")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))**2
    fundamental = spectrum[periods]
    distortion = sum(spectrum[n * periods] for n in range(2, harmonics + 1))
    if fundamental <= 0 or distortion <= 0:
        raise ValueError("no fundamental or no harmonic content in the record")
    return 10.0 * math.log10(distortion / fundamental)


def output_waveform(params, code, m, frequency, periods=2, samples_per_period=128):
    """(t, Iout) over `periods` whole periods, after the filter has settled from the dc point.

    Iin = D (1 + m sin(2 pi f t)) from t = 0 on the dc operating point.
    """
    m = _number("m", m, 0.0, inclusive=False)
    if m >= 1:
        raise ValueError(f"m = {m} takes the class-A input to zero")
    frequency = _number("frequency", frequency, 0.0, inclusive=False)
    state_space = linearize(params, code)
    point = state_space.point
    core = Core(params, code)
    core.solve(point.v_n1, point.v_n2, point.iin)

    damping = min(-state_space.poles.real)
    if damping <= 0:
        raise SolveError(f"the core is not stable at code {code}")
    time_constant = 1.0 / damping
    period = 1.0 / frequency
    settle = max(3, math.ceil(10 * time_constant / period))
    t_end = (settle + periods) * period
    t_samples = (settle + np.arange(periods * samples_per_period) / samples_per_period) * period
    depth = m * point.iin
    angular = 2 * math.pi * frequency

    def rhs(t, x):
        dv_n1, dv_n2, _ = core.derivatives(x[0], x[1], point.iin + depth * math.sin(angular * t))
        return [dv_n1, dv_n2]

    # The start sits on the dc point, where dv/dt is zero, so solve_ivp's own
    # first step would be far too long and its trial states far outside the
    # junctions' range. The longest step is capped for the same reason.
    solution = solve_ivp(rhs, (0.0, t_end), [point.v_n1, point.v_n2], method=TRANSIENT_METHOD,
                         t_eval=t_samples, rtol=TRANSIENT_RTOL, atol=1e-9 * params.vt,
                         first_step=time_constant / 100, max_step=min(4 * time_constant, period / 16))
    if not solution.success:
        raise SolveError(f"transient at m = {m}, f = {frequency:g} Hz failed: {solution.message}")
    iout = np.array([core.output(v_n2) for v_n2 in solution.y[1]])
    return t_samples, iout


def thd_dbc(params, code, m, f, periods=2):
    _, iout = output_waveform(params, code, m, f, periods)
    return thd_from_samples(iout, periods)


def thd_sweep(params, code, f, m_values=DEPTHS):
    return np.array([thd_dbc(params, code, m, f) for m in m_values])


# Dynamic range

def largest_depth(thd_of_depth, depths=DEPTHS, limit_dbc=THD_LIMIT_DBC, tolerance=1e-3):
    """The largest m up to which THD stays at or below limit_dbc.

    The sweep finds the first depth over the limit, and bisection between it
    and the depth before refines the edge.
    """
    depths = _array("depths", depths, positive=True)
    if np.any(np.diff(depths) <= 0) or depths[-1] > DEPTH_LIMIT:
        raise ValueError(f"depths must increase and stay at or below {DEPTH_LIMIT}")
    def over(depth):
        return _number(f"THD at m = {depth:g}", thd_of_depth(depth)) > limit_dbc

    passing = None
    for depth in depths:
        if over(depth):
            break
        passing = depth
    else:
        return float(depths[-1])
    if passing is None:
        raise ValueError(f"THD is above {limit_dbc} dBc already at m = {depths[0]}")
    failing = depth
    while failing - passing > tolerance:
        middle = 0.5 * (passing + failing)
        if over(middle):
            failing = middle
        else:
            passing = middle
    return float(passing)


def dynamic_range_db(params, code, frequency=1e6, depths=DEPTHS):
    """(m_max, DR in dB): the class-A depth at the THD limit against the integrated noise."""
    m_max = largest_depth(lambda m: thd_dbc(params, code, m, frequency), depths)
    return m_max, signal_to_noise_db(m_max, params.input_current, integrated_noise(params, code))
