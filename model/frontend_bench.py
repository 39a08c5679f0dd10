#!/usr/bin/env python3
# =============================================================================
# frontend_bench.py  model bench: block runs, model, transistor check
# =============================================================================
"""Command bench model, run by signoff for each corner.

    python3 model/frontend_bench.py

It reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the blocks), $SIGNOFF_DIR and
$SIGNOFF_TEMP, measures the block parameters, runs one high-gain conversion
transient of the whole front end, and prints the model's figures as
'name = value'. It also writes model.json, the parameters, in $SIGNOFF_DIR. A
failed simulation or a value that can't be read ends the run with a non-zero
exit and no figure.
"""

import json
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import blocks  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402
import frontend  # noqa: E402
import iq  # noqa: E402
from blocks import complex_value  # noqa: E402
from iq_bench import BenchError, command, read_values, simulate  # noqa: E402

LNA_NAMES = blocks.OPERATING_POINT_NAMES + ("gm_re", "gm_im", "zin_re", "zin_im", "ags_re", "ags_im",
                                            "ytank_re", "ytank_im", "ypin_re", "ypin_im")
CORE_NAMES = (tuple(f"{name}_{mode}_{part}" for mode in frontend.MODES for name in ("ycore", "k")
                    for part in ("re", "im"))
              + tuple(f"{state}_{name}" for state in "ab"
                      for name in ("dc_ip", "dc_in", "dc_qp", "dc_qn", "if_i", "if_q"))
              + blocks.OUTPUT_NAMES)
FRONT_NAMES = ("rf_inoise_hg", "rf_inoise_lg")

MIXER_COLUMNS = ("rf", "mix_ip", "mix_in", "mix_qp", "mix_qn", "gate_ip", "gate_in", "gate_qp", "gate_qn")

# held LO offsets across a quarter period for the noise average
NOISE_PHASES = 8


def read_curve(path, columns):
    """A wrdata file of a DC sweep: the sweep before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 * frontend.TAYLOR_ORDER or data.shape[1] != 2 * columns:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: holds a value that is not a number")
    return data


# =============================================================================
# Blocks
# =============================================================================

def lna_block(values, curve_data, source_ohm):
    lna = frontend.Lna(Gm=complex_value(values, "gm"), Z_in=complex_value(values, "zin"),
                       A_gs=complex_value(values, "ags"), Y_tank=complex_value(values, "ytank"),
                       R_s=source_ohm)
    curve = frontend.Curve(v=curve_data[:, 1], i=curve_data[:, 3], v0=values["op_vgs"])
    return lna, curve


def core_blocks(values, curve_data, transients, f_if):
    node = {mode: frontend.RfNode(Y_core=complex_value(values, f"ycore_{mode}"), k=complex_value(values, f"k_{mode}"))
            for mode in frontend.MODES}
    mixers, curves = {}, {}
    for index, path in enumerate(frontend.PATHS):
        output = blocks.mixer_output(values, path, f_if)
        transfer = 0.5 * (values[f"a_if_{path}"] + values[f"b_if_{path}"])
        mixers[path] = frontend.Mixer(
            R_L=output.R_L, C_out=output.C_out, gm_rf=transfer / output.R_L, G_tran=transients[path],
            T_a=values[f"a_if_{path}"], T_b=values[f"b_if_{path}"],
            V_a=values[f"a_dc_{path}p"] - values[f"a_dc_{path}n"], V_b=values[f"b_dc_{path}p"] - values[f"b_dc_{path}n"])
        # holding sources of the two outputs in columns 2 and 4 (I) or 6 and 8 (Q)
        positive, negative = curve_data[:, 4 * index + 1], curve_data[:, 4 * index + 3]
        curves[path] = frontend.Curve(v=curve_data[:, 0], i=positive - negative, v0=0.0)
    return node, mixers, curves


def mixer_transient(path, hertz):
    """IF at each mixer's outputs over v(rf), and the differential LO swing at its quad gates."""
    wave = fit.read_wave(path, MIXER_COLUMNS)
    start, stop = fit.window(wave)
    rf, _, _ = fit.fit_tone(wave["time"], wave["rf"], hertz["f_rf"], start, stop)
    if not rf > 0:
        raise BenchError("no RF tone at the mixer input")
    gains, swings = {}, {}
    for name in frontend.PATHS:
        amplitude, _, _ = fit.fit_tone(wave["time"], wave[f"mix_{name}p"] - wave[f"mix_{name}n"], hertz["f_if"],
                                       start, stop)
        gains[name] = amplitude / rf
        swings[name], _, _ = fit.fit_tone(wave["time"], wave[f"gate_{name}p"] - wave[f"gate_{name}n"],
                                          hertz["f_lo"], start, stop)
    return gains, swings


def held_offsets(swing):
    """Gate offsets of the held quads, spread evenly in LO phase over a quarter period."""
    if not swing > 0:
        raise BenchError("no LO swing at the quad gates")
    return [0.5 * swing * math.cos((index + 0.5) * math.pi / (2 * NOISE_PHASES)) for index in range(NOISE_PHASES)]


def read_noise_raw(path):
    """Total and flicker output noise, V/rtHz, at the first point of an ASCII noise raw file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    try:
        head, values = text.split("Values:", 1)
        names = re.findall(r"(?m)^\t\d+\t(\S+)", head.split("Variables:")[-1])
        count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
        words = values.split()
        if len(names) != count or len(words) < count + 1:
            raise ValueError("the variables and values disagree")
        first = dict(zip(names, (float(word.split(",")[0]) for word in words[1:count + 1])))
        total = first["onoise_spectrum"]
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise BenchError(f"{path}: not a noise raw file ({error})") from None
    flicker = math.sqrt(sum(value ** 2 for name, value in first.items() if name.endswith(".1overf")))
    if not (math.isfinite(total) and total > 0 and flicker < total):
        raise BenchError(f"{path}: output noise of {total!r} V/rtHz with {flicker!r} of flicker")
    return total, flicker


def white_noise(folder, offsets):
    """Output noise of each mixer less its flicker, averaged in power over the held offsets."""
    found = {}
    for path in frontend.PATHS:
        powers = []
        for index in range(len(offsets)):
            total, flicker = read_noise_raw(os.path.join(folder, f"noise_{path}_{index}.raw"))
            powers.append(total ** 2 - flicker ** 2)
        found[path] = math.sqrt(sum(powers) / len(powers))
    return found


# =============================================================================
# Bench
# =============================================================================

def measure(header, netlist, folder, temp):
    """Block parameters of the model at this corner, and the transistors' conversion gain."""
    elements = decks.top_level()
    hertz = decks.frequencies()
    _, (port,) = decks.stimulus(["Rrf"])
    source_ohm = float(port.split()[3])

    lna_values = read_values(simulate(decks.lna_deck(header, netlist, elements), "model_lna", folder), LNA_NAMES)
    simulate(decks.lna_curve_deck(header, netlist, elements, lna_values), "model_lna_curve", folder)
    lna, lna_curve = lna_block(lna_values, read_curve(os.path.join(folder, "lna_curve.txt"), 2), source_ohm)

    core = read_values(simulate(decks.core_deck(header, netlist, lna_values), "model_core", folder), CORE_NAMES)
    simulate(decks.pair_curve_deck(header, netlist, lna_values, core), "model_pair_curve", folder)
    pair_data = read_curve(os.path.join(folder, "pair_curve.txt"), 4)

    front = read_values(simulate(decks.front_noise_deck(header, netlist, elements, lna_values),
                                 "model_front_noise", folder), FRONT_NAMES)
    highpass = blocks.highpass_run(header, netlist, folder, "model_highpass", elements, lna_values, core)

    pin = complex_value(lna_values, "ypin")
    if not (pin.real > 0 and pin.imag > 0):
        raise BenchError(f"the LNA output admittance {pin:.4g} S is not a resistor and a capacitor")
    lna_r, lna_c = 1 / pin.real, pin.imag / (2 * math.pi * hertz["f_rf"])
    norton = abs(lna.Gm * frontend.port_over_source(lna))
    with open(netlist) as handle:
        gates = decks.gate_nets(handle.read())
    simulate(decks.mixer_deck(header, netlist, elements, lna_values, lna_r, lna_c, norton, gates), "model_mixer", folder)
    transients, swings = mixer_transient(os.path.join(folder, "mixer_tran.txt"), hertz)
    offsets = held_offsets(min(swings.values()))
    simulate(decks.mixer_noise_deck(header, netlist, elements, lna_values, lna_r, lna_c, offsets),
             "model_mixer_noise", folder)
    noise = white_noise(folder, offsets)
    node, mixers, pair_curves = core_blocks(core, pair_data, transients, hertz["f_if"])

    model = frontend.Frontend(
        temp=temp, f_rf=hertz["f_rf"], f_if=hertz["f_if"], f_noise=decks.NOISE_IF_HZ, lna=lna, node=node,
        mixer=mixers, highpass=highpass, lna_curve=lna_curve, pair_curve=pair_curves,
        rf_inoise=front["rf_inoise_hg"], if_onoise=noise)
    frontend.check(model)

    simulate(decks.frontend_deck(header, netlist), "model_frontend", folder)
    wave = fit.read_wave(os.path.join(folder, "frontend_hg.txt"))
    gains, _, _ = fit.channel_gains(wave, *fit.window(wave))
    return model, {path: fit.db(gains[path]) for path in frontend.PATHS}


def run(header, netlist, folder, temp):
    """The model's figures, with model.json written beside them."""
    model, transistors = measure(header, netlist, folder, temp)
    figures = frontend.figures(model, transistors)
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"parameters": frontend.to_data(model), "transistor_gain_db": transistors}, handle, indent=1)
    for path in frontend.PATHS:
        figures[f"gain_transistors_{path}_db"] = transistors[path]
    print("frontend_bench: nf_dsb_db is an estimate from .noise with the quads held, flicker left out", file=sys.stderr)
    return figures


def main():
    return command("frontend_bench", run,
                   (BenchError, decks.DeckError, fit.FitError, frontend.ModelError, iq.ModelError, OSError),
                   ("HEADER", "NETLIST", "DIR", "TEMP"))


if __name__ == "__main__":
    sys.exit(main())
