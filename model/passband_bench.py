#!/usr/bin/env python3
# =============================================================================
# passband_bench.py  passband bench: IF pole and high-pass corner
# =============================================================================
"""Command bench passband, run by signoff for each corner.

    python3 model/passband_bench.py

It takes the bias operating point as the model's LNA block finds it, runs the
core with a static LO and the high-pass alone, and prints the IF pole and
high-pass corner of the front-end model as 'name = value'. A failed
simulation or a value that can't be read ends the run with a non-zero exit and
no figure.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
import decks  # noqa: E402
import frontend  # noqa: E402
from iq_bench import BenchError, command, read_values, simulate  # noqa: E402


def measure(header, netlist, folder, temp):
    elements = decks.top_level()
    f_if = decks.frequencies()["f_if"]

    deck = decks.operating_point_deck(header, netlist, elements)
    op = read_values(simulate(deck, "passband_op", folder), blocks.OPERATING_POINT_NAMES)

    deck = decks.core_output_deck(header, netlist, op)
    core = read_values(simulate(deck, "passband_core", folder), blocks.OUTPUT_NAMES)
    outputs = {path: blocks.mixer_output(core, path, f_if) for path in frontend.PATHS}

    highpass = blocks.highpass_run(header, netlist, folder, "passband_highpass", elements, op, core)
    return frontend.passband(outputs, highpass, temp)


def main():
    return command("passband_bench", measure, (BenchError, decks.DeckError, frontend.ModelError, OSError),
                   ("HEADER", "NETLIST", "DIR", "TEMP"))


if __name__ == "__main__":
    sys.exit(main())
