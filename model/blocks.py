# =============================================================================
# blocks.py          block parameters read from the block runs
# =============================================================================

import math

import decks
import frontend
from iq_bench import BenchError, read_values, simulate

OPERATING_POINT_NAMES = ("op_vrfb", "op_vbn", "op_vbp", "op_vlo", "op_vcm", "op_vgs", "op_vs", "op_id")
OUTPUT_NAMES = (tuple(f"a_dc_{pin}" for pin in decks.PINS)
                + tuple(f"yout_{path}_{part}" for path in frontend.PATHS for part in ("re", "im")))
HIGHPASS_NAMES = (("kit_tc1", "kit_tc2", "kit_tnom")
                  + tuple(f"{name}_{pin}" for name in ("op_if", "g_hp", "c_node", "c_in") for pin in decks.PINS)
                  + tuple(f"a_hp_{pin}_{part}" for pin in decks.PINS for part in ("re", "im")))

# the high-pass outputs must sit at vcm, or res_xhigh_po gave a false operating point
OUTPUT_BIAS_TOLERANCE_V = 0.01


def complex_value(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


# =============================================================================
# Mixer outputs
# =============================================================================

def mixer_output(values, path, f_if):
    """Load resistance and core capacitance of one mixer output, from its admittance at the IF."""
    admittance = complex_value(values, f"yout_{path}")
    if not admittance.real > 0:
        raise BenchError(f"the {path} mixer output has a conductance of {admittance.real:g} S")
    return frontend.MixerOutput(R_L=1 / admittance.real, C_out=admittance.imag / (2 * math.pi * f_if))


# =============================================================================
# High-pass
# =============================================================================

def highpass_blocks(values, vcm, f_if):
    blocks = []
    for pin in decks.PINS:
        if abs(values[f"op_if_{pin}"] - vcm) > OUTPUT_BIAS_TOLERANCE_V:
            raise BenchError(f"the high-pass output if_{pin} sits at {values[f'op_if_{pin}']:g} V, not at vcm")
        conductance = values[f"g_hp_{pin}"]
        if not conductance > 0:
            raise BenchError(f"R_hp at if_{pin} has a conductance of {conductance:g} S")
        omega = 2 * math.pi * f_if
        node_capacitance = values[f"c_node_{pin}"]
        transfer = complex_value(values, f"a_hp_{pin}")
        coupling = (transfer * (conductance + 1j * omega * node_capacitance) / (1j * omega)).real
        blocks.append(frontend.Highpass(R_sim=1 / conductance, C_hp=coupling, C_node=node_capacitance,
                                        C_in=values[f"c_in_{pin}"], tc1=values["kit_tc1"], tc2=values["kit_tc2"],
                                        tnom=values["kit_tnom"]))
    return blocks


def highpass_run(header, netlist, folder, name, elements, op, core):
    """The four high-pass outputs, driven from the mixers' bias in state a."""
    deck = decks.highpass_deck(header, netlist, elements, op, core)
    values = read_values(simulate(deck, name, folder), HIGHPASS_NAMES)
    return highpass_blocks(values, op["op_vcm"], decks.frequencies()["f_if"])
