# =============================================================================
# frontend.py        Kanrix front-end model
# =============================================================================
"""Front-end model of Kanrix, from block parameters measured at one corner.

    A_rf   = Gm / (Y_tank + Y_core) * k                      port to RF node
    G_mix  = (2/pi) * eta * gm_rf * R_L * |H_IF|              RF node to IF
    H_IF   = 1 / (1 + j f / f_IF),   f_IF = 1 / (2 pi R_L C_IF)
    H_HP   = j w R_hp C_hp / (1 + j w R_hp C_node)
    G      = |A_rf| * G_mix * |H_HP|
    F_DSB  = F_rf + N_mix / (2 S_src |A_e|^2 G_c^2)           Friis, both side bands

Compression and IIP3 come from the DC transfer curves of M1 and of the RF
pair, joined by the linear gain between them in each mode.
"""

import cmath
import dataclasses
import functools
import math

import numpy as np

import iq

BOLTZMANN = 1.380649e-23
T0_K = 290.0
CELSIUS_K = 273.15
SWITCHING_FACTOR = 2 / math.pi

# Taylor coefficients of a transfer curve, from a fifth-order fit about its
# operating point over this span
TAYLOR_SPAN_V = 0.06
TAYLOR_ORDER = 5

# samples of one period in a describing-function integral
PERIOD_POINTS = 256

# power steps of the compression search
POWER_STEP_DB = 0.1
COMPRESSION_DB = 1.0

MODES = ("hg", "lg")
PATHS = ("i", "q")


class ModelError(Exception):
    pass


# =============================================================================
# Block parameters
# =============================================================================

@dataclasses.dataclass(frozen=True)
class Lna:
    Gm: complex         # output current into a short over the port voltage, A/V
    Z_in: complex       # input impedance at the port, ohm
    A_gs: complex       # M1 gate-source voltage over the port voltage
    Y_tank: complex     # LNA output, Ld and wiring at lna_out, S
    R_s: float          # port source resistance, ohm


@dataclasses.dataclass(frozen=True)
class RfNode:
    Y_core: complex     # core input admittance at lna_out, S
    k: complex          # v(rf) over v(lna_out), the C_c divider


@dataclasses.dataclass(frozen=True)
class MixerOutput:
    R_L: float          # load resistance at one output, ohm
    C_out: float        # core capacitance at one output, F


@dataclasses.dataclass(frozen=True)
class Mixer(MixerOutput):
    gm_rf: float        # RF-pair transconductance, S
    G_tran: float       # IF over v(rf) with the LO running, at the bench IF
    T_a: float          # IF over v(rf) with the quads held one way
    T_b: float          # and the other way
    V_a: float          # differential DC output in each held state, V
    V_b: float


@dataclasses.dataclass(frozen=True)
class Highpass:
    R_sim: float        # R_hp as ngspice gives it, with no temperature coefficient, ohm
    C_hp: float         # coupling capacitor, F
    C_node: float       # all capacitance on the output node, F
    C_in: float         # input capacitance seen by the mixer output, F
    tc1: float          # kit coefficients of the res_xhigh_po body
    tc2: float
    tnom: float         # C


@dataclasses.dataclass(frozen=True)
class Curve:
    v: np.ndarray       # input voltage, V
    i: np.ndarray       # output current, A
    v0: float           # operating point, V

    @functools.cached_property
    def coefficients(self):
        return taylor(self)


@dataclasses.dataclass(frozen=True)
class Frontend:
    temp: float                 # C
    f_rf: float                 # Hz
    f_if: float
    f_noise: float
    lna: Lna
    node: dict                  # mode -> RfNode
    mixer: dict                 # path -> Mixer
    highpass: list              # Highpass of each output pin
    lna_curve: Curve
    pair_curve: dict            # path -> Curve
    rf_inoise: float            # port-referred noise at the RF node, high gain, V/rtHz at the source
    if_onoise: dict             # path -> mixer noise at the IF output, V/rtHz


def require(condition, message):
    if not condition:
        raise ModelError(message)


# =============================================================================
# 1 LNA gain and input match
# =============================================================================

def s11(lna):
    return (lna.Z_in - lna.R_s) / (lna.Z_in + lna.R_s)


def port_over_source(lna):
    """Port voltage over the source EMF."""
    return lna.Z_in / (lna.Z_in + lna.R_s)


def available_dbm(v_port, lna):
    emf = v_port / abs(port_over_source(lna))
    return 10 * math.log10(emf ** 2 / (8 * lna.R_s) / 1e-3)


def port_amplitude(p_dbm, lna):
    emf = math.sqrt(8 * lna.R_s * 1e-3 * 10 ** (p_dbm / 10))
    return emf * abs(port_over_source(lna))


# =============================================================================
# 2 RF node, with R_B and the tank in each mode
# =============================================================================

def rf_gain(lna, node):
    """v(rf) over the port voltage."""
    return lna.Gm / (lna.Y_tank + node.Y_core) * node.k


def rf_node_impedance(node):
    """R_B, the gates and, in low gain, the switch, as one impedance."""
    return node.k / node.Y_core


def coupling_impedance(node):
    return (1 - node.k) / node.Y_core


# =============================================================================
# 3 Mixer conversion and IF pole
# =============================================================================

def if_capacitance(output, highpass):
    return output.C_out + highpass.C_in


def if_pole(output, highpass):
    return 1 / (2 * math.pi * output.R_L * if_capacitance(output, highpass))


def if_response(f, mixer, highpass):
    return 1 / (1 + 1j * f / if_pole(mixer, highpass))


def switching_efficiency(mixer, highpass, f_if):
    """eta, the running gain over the ideal hard-switched gain."""
    return mixer.G_tran / (SWITCHING_FACTOR * mixer.gm_rf * mixer.R_L * abs(if_response(f_if, mixer, highpass)))


def mixer_gain(f, mixer, highpass, eta):
    return SWITCHING_FACTOR * eta * mixer.gm_rf * mixer.R_L * abs(if_response(f, mixer, highpass))


# =============================================================================
# 4 High-pass corner
# =============================================================================

def hp_resistance(highpass, temp):
    """R_hp with the kit's temperature coefficient, which ngspice drops."""
    delta = temp - highpass.tnom
    return highpass.R_sim * (1 + highpass.tc1 * delta + highpass.tc2 * delta ** 2)


def hp_corner(highpass, temp):
    return 1 / (2 * math.pi * hp_resistance(highpass, temp) * highpass.C_node)


def hp_response(f, highpass, temp):
    omega_r = 2j * math.pi * f * hp_resistance(highpass, temp)
    return omega_r * highpass.C_hp / (1 + omega_r * highpass.C_node)


# =============================================================================
# 5 Conversion gain
# =============================================================================

def conversion_gain(f, frontend, mode, path, eta=None):
    mixer, highpass = frontend.mixer[path], output_highpass(frontend.highpass, path)
    if eta is None:
        eta = switching_efficiency(mixer, highpass, frontend.f_if)
    return (abs(rf_gain(frontend.lna, frontend.node[mode])) * mixer_gain(f, mixer, highpass, eta)
            * abs(hp_response(f, highpass, frontend.temp)))


def output_highpass(highpass, path):
    """The high-pass of a path's positive output, which carries the same parts as its negative one."""
    return highpass[PATHS.index(path) * 2]


# =============================================================================
# 6 Noise by Friis
# =============================================================================

def source_density(lna):
    return 4 * BOLTZMANN * T0_K * lna.R_s


def hp_noise_density(highpass, temp, f):
    """Both R_hp of a path, whose body ngspice leaves noiseless, at the IF output."""
    resistance = hp_resistance(highpass, temp)
    node = 1 / (1 / resistance + 2j * math.pi * f * highpass.C_node)
    return 2 * 4 * BOLTZMANN * (temp + CELSIUS_K) / resistance * abs(node) ** 2


def dsb_noise_factor(frontend, path):
    """An estimate, with the mixer's noise from .noise with its quads held."""
    lna, mixer, highpass = frontend.lna, frontend.mixer[path], output_highpass(frontend.highpass, path)
    f = frontend.f_noise
    front = 1 + frontend.rf_inoise ** 2 / source_density(lna)
    source_to_rf = abs(rf_gain(lna, frontend.node["hg"]) * port_over_source(lna))
    eta = switching_efficiency(mixer, highpass, frontend.f_if)
    to_if = mixer_gain(f, mixer, highpass, eta) * abs(hp_response(f, highpass, frontend.temp))
    mixer_noise = frontend.if_onoise[path] ** 2 + hp_noise_density(highpass, frontend.temp, f)
    return front + mixer_noise / (2 * source_density(lna) * source_to_rf ** 2 * to_if ** 2)


# =============================================================================
# 7 Compression and IIP3
# =============================================================================

def taylor(curve):
    """First- and third-order coefficients of the curve about its operating point."""
    offset = curve.v - curve.v0
    pick = np.abs(offset) <= TAYLOR_SPAN_V + 1e-12
    require(np.count_nonzero(pick) > 2 * TAYLOR_ORDER,
            f"the curve holds {np.count_nonzero(pick)} points within {TAYLOR_SPAN_V} V of its operating point")
    require(offset[pick].min() < -0.9 * TAYLOR_SPAN_V and offset[pick].max() > 0.9 * TAYLOR_SPAN_V,
            "the curve does not span its operating point")
    coefficients = np.polynomial.polynomial.polyfit(offset[pick], curve.i[pick], TAYLOR_ORDER)
    return coefficients[1], coefficients[3]


def fundamental(curve, amplitude):
    """Amplitude of the fundamental output for a cosine input about the operating point."""
    theta = 2 * math.pi * np.arange(PERIOD_POINTS) / PERIOD_POINTS
    v = curve.v0 + amplitude * np.cos(theta)
    require(v.min() >= curve.v.min() and v.max() <= curve.v.max(),
            f"a swing of {amplitude:.3g} V leaves the measured curve")
    current = np.interp(v, curve.v, curve.i)
    return 2 / PERIOD_POINTS * float(np.sum(current * np.cos(theta)))


def compression_factor(curve, amplitude):
    slope, _ = curve.coefficients
    if amplitude == 0:
        return 1.0
    return fundamental(curve, amplitude) / (slope * amplitude)


def large_signal_gain(p_dbm, frontend, mode, path):
    """Conversion gain at an RF power, with the LNA and RF pair compressing."""
    lna = frontend.lna
    v_port = port_amplitude(p_dbm, lna)
    lna_factor = compression_factor(frontend.lna_curve, abs(lna.A_gs) * v_port)
    v_rf = abs(rf_gain(lna, frontend.node[mode])) * v_port * lna_factor
    pair_factor = compression_factor(frontend.pair_curve[path], v_rf)
    return conversion_gain(frontend.f_if, frontend, mode, path) * lna_factor * pair_factor


def iip3_dbm(frontend, mode, path):
    """Input IP3 from the third-order terms of M1 and the RF pair, the tank passing only the band."""
    lna = frontend.lna
    a1, a3 = frontend.lna_curve.coefficients
    b1, b3 = frontend.pair_curve[path].coefficients
    transfer = abs(rf_gain(lna, frontend.node[mode])) / (abs(lna.A_gs) * a1)
    linear = b1 * transfer * a1
    cubic = b1 * transfer * a3 + b3 * transfer ** 3 * a1 ** 3
    require(cubic != 0, "the transfer curves have no third-order term")
    v_gs = math.sqrt(4 / 3 * abs(linear / cubic))
    return available_dbm(v_gs / abs(lna.A_gs), lna)


def compression_point_dbm(frontend, mode, path, start_dbm=-70.0):
    small = large_signal_gain(start_dbm, frontend, mode, path)
    power = start_dbm
    while True:
        power += POWER_STEP_DB
        try:
            gain = large_signal_gain(power, frontend, mode, path)
        except ModelError as error:
            raise ModelError(f"no {COMPRESSION_DB:g} dB compression in {mode} mode before {error}") from None
        if 20 * math.log10(gain / small) <= -COMPRESSION_DB:
            return power


# =============================================================================
# 8 I/Q error
# =============================================================================

def iq_figures(frontend):
    mixers = [iq.mixer(m.T_a, m.T_b, m.V_a, m.V_b) for m in (frontend.mixer["i"], frontend.mixer["q"])]
    return iq.figures(*mixers)


# =============================================================================
# Figures
# =============================================================================

def db(ratio):
    require(ratio > 0, f"a gain of {ratio!r} has no value in dB")
    return 20 * math.log10(ratio)


def worst_by_magnitude(values):
    """The value of largest magnitude; on a tie the first."""
    return max(values, key=abs)


def passband(outputs, highpass, temp):
    """IF pole of each path and the lower, and the highest high-pass corner."""
    check_passband(outputs, highpass)
    found = {f"if_pole_{path}_mhz": 1e-6 * if_pole(outputs[path], output_highpass(highpass, path)) for path in PATHS}
    found["if_pole_mhz"] = min(found["if_pole_i_mhz"], found["if_pole_q_mhz"])
    found["hp_corner_khz"] = 1e-3 * max(hp_corner(h, temp) for h in highpass)
    found["r_hp_kohm"] = 1e-3 * min(hp_resistance(h, temp) for h in highpass)
    return found


def figures(frontend, transistor_gains):
    """Model figures, with the gain error against the transistors' gain of each path in dB."""
    found = {}
    for path in PATHS:
        for mode in MODES:
            found[f"gain_{mode}_{path}_db"] = db(conversion_gain(frontend.f_if, frontend, mode, path))
        found[f"gain_error_{path}_db"] = found[f"gain_hg_{path}_db"] - transistor_gains[path]
        found[f"eta_{path}"] = switching_efficiency(frontend.mixer[path], output_highpass(frontend.highpass, path),
                                                    frontend.f_if)
        found[f"nf_dsb_{path}_db"] = 10 * math.log10(dsb_noise_factor(frontend, path))
        for mode in MODES:
            found[f"iip3_{mode}_{path}_dbm"] = iip3_dbm(frontend, mode, path)
            found[f"p1db_{mode}_{path}_dbm"] = compression_point_dbm(frontend, mode, path)

    found["gain_error_db"] = worst_by_magnitude([found["gain_error_i_db"], found["gain_error_q_db"]])
    found["gain_hg_db"] = min(found["gain_hg_i_db"], found["gain_hg_q_db"])
    found["step_db"] = min(found[f"gain_hg_{p}_db"] - found[f"gain_lg_{p}_db"] for p in PATHS)
    found.update(passband(frontend.mixer, frontend.highpass, frontend.temp))
    found["nf_dsb_db"] = max(found["nf_dsb_i_db"], found["nf_dsb_q_db"])
    found["nf_rf_db"] = 10 * math.log10(1 + frontend.rf_inoise ** 2 / source_density(frontend.lna))
    for mode in MODES:
        found[f"iip3_{mode}_dbm"] = min(found[f"iip3_{mode}_i_dbm"], found[f"iip3_{mode}_q_dbm"])
        found[f"p1db_{mode}_dbm"] = min(found[f"p1db_{mode}_i_dbm"], found[f"p1db_{mode}_q_dbm"])
        found[f"rf_gain_{mode}_db"] = db(abs(rf_gain(frontend.lna, frontend.node[mode])))
    found["s11_db"] = db(abs(s11(frontend.lna)))
    found["iq_imbalance_db"] = iq_figures(frontend)["imbalance_db"]
    return found


# =============================================================================
# Parameters as plain data
# =============================================================================

def to_data(frontend):
    """The parameters as JSON-ready data, complex numbers as [real, imaginary]."""
    def plain(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        if isinstance(value, np.ndarray):
            return value.tolist()
        if dataclasses.is_dataclass(value):
            return {field.name: plain(getattr(value, field.name)) for field in dataclasses.fields(value)}
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, list):
            return [plain(item) for item in value]
        return value
    return plain(frontend)


def from_data(data):
    """The inverse of to_data. A missing or malformed entry raises ModelError."""
    def build(kind, entry):
        try:
            values = {}
            for field in dataclasses.fields(kind):
                value = entry[field.name]
                if field.type is complex:
                    value = complex(float(value[0]), float(value[1]))
                elif field.type is float:
                    value = float(value)
                elif field.type is np.ndarray:
                    value = np.asarray(value, dtype=float)
                values[field.name] = value
            return kind(**values)
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise ModelError(f"the {kind.__name__} parameters are incomplete or malformed ({error!r})") from None

    try:
        frontend = Frontend(
            temp=float(data["temp"]), f_rf=float(data["f_rf"]), f_if=float(data["f_if"]),
            f_noise=float(data["f_noise"]),
            lna=build(Lna, data["lna"]),
            node={mode: build(RfNode, data["node"][mode]) for mode in MODES},
            mixer={path: build(Mixer, data["mixer"][path]) for path in PATHS},
            highpass=[build(Highpass, entry) for entry in data["highpass"]],
            lna_curve=build(Curve, data["lna_curve"]),
            pair_curve={path: build(Curve, data["pair_curve"][path]) for path in PATHS},
            rf_inoise=float(data["rf_inoise"]),
            if_onoise={path: float(data["if_onoise"][path]) for path in PATHS})
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the model parameters are incomplete or malformed ({error!r})") from None
    check(frontend)
    return frontend


def check_passband(outputs, highpass):
    """The mixer outputs and the high-pass blocks hold numbers that their poles need."""
    require(sorted(outputs) == sorted(PATHS), f"mixer outputs {sorted(outputs)}, expected I and Q")
    require(len(highpass) == 2 * len(PATHS), f"{len(highpass)} high-pass outputs, expected 4")
    for path, output in outputs.items():
        for name in ("R_L", "C_out"):
            value = getattr(output, name)
            require(math.isfinite(value) and value > 0, f"the {path} mixer's {name} of {value!r} is not positive")
    for block in highpass:
        for name in ("R_sim", "C_hp", "C_node", "C_in"):
            value = getattr(block, name)
            require(math.isfinite(value) and value > 0, f"a high-pass {name} of {value!r} is not positive")
        require(block.C_node >= block.C_hp, "the high-pass output node holds less than C_hp")
        for name in ("tc1", "tc2", "tnom"):
            require(math.isfinite(getattr(block, name)), f"the high-pass {name} is not a number")


def check(frontend):
    """Every parameter is a finite number of the sign that its equation needs."""
    lna = frontend.lna
    check_passband(frontend.mixer, frontend.highpass)
    numbers = [frontend.temp, frontend.f_rf, frontend.f_if, frontend.f_noise, lna.R_s, frontend.rf_inoise]
    numbers += [abs(lna.Gm), abs(lna.Z_in), abs(lna.A_gs), abs(lna.Y_tank)]
    for value in numbers:
        require(math.isfinite(value), f"a parameter of {value!r} is not a number")
    require(lna.R_s > 0 and lna.Z_in.real > 0, "the port has no positive resistance")
    require(abs(lna.Gm) > 0 and abs(lna.A_gs) > 0, "the LNA has no gain")
    for mode, node in frontend.node.items():
        require(cmath.isfinite(node.Y_core) and cmath.isfinite(node.k) and abs(node.k) > 0,
                f"the {mode} RF node is not measured")
    for path, mixer in frontend.mixer.items():
        for name in ("gm_rf", "G_tran", "T_a", "T_b"):
            value = getattr(mixer, name)
            require(math.isfinite(value) and value > 0, f"the {path} mixer's {name} of {value!r} is not positive")
        require(math.isfinite(mixer.V_a) and math.isfinite(mixer.V_b), f"the {path} mixer's offsets are not numbers")
        require(math.isfinite(frontend.if_onoise[path]) and frontend.if_onoise[path] > 0,
                f"the {path} mixer has no output noise")
    for curve in [frontend.lna_curve, *frontend.pair_curve.values()]:
        require(curve.v.ndim == 1 and curve.v.shape == curve.i.shape and curve.v.size > 2 * TAYLOR_ORDER,
                "a transfer curve is empty or its columns differ")
        require(bool(np.all(np.isfinite(curve.v)) and np.all(np.isfinite(curve.i))), "a transfer curve holds a non-number")
        require(bool(np.all(np.diff(curve.v) > 0)), "a transfer curve's input does not rise")
