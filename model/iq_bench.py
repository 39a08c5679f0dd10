#!/usr/bin/env python3
# =============================================================================
# iq_bench.py        iq_model bench: static-LO runs of the core
# =============================================================================
"""Command bench iq_model, run by signoff for each corner and sample.

    python3 model/iq_bench.py

It reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the core) and $SIGNOFF_DIR, and
prints the figures of model/iq.py as 'name = value'. A failed simulation or a
value that can't be read ends the run with a non-zero exit and no figure.
"""

import math
import os
import re
import string
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import iq  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_LEVEL = os.path.join(ROOT, "circuits", "kanrix.spice")

RF_HZ = 2.441e9

# The AC runs are made at the IF and not at the RF. With the quad held, the output
# comes out at the input frequency, and in the running mixer the loads, the IF pole
# and the high-pass only ever carry the IF, while the ideal vrfb source grounds the
# reference RF gate as its decoupling does at the RF.
IF_HZ = 20e6

# gate offset of the static LO, each quad then steers fully one way
LO_OFFSET_V = 0.3

# nets of the core bench, as named at the top level
BENCH_NETS = {"vdd", "vss", "lna_out", "vrfb", "vbn_mix", "vbp", "vcm", "low_gain", "mid_gain", "low_power",
              "vcm_fast", "window", "window_b",
              "lo_ip", "lo_in", "lo_qp", "lo_qn", "mix_ip", "mix_in", "mix_qp", "mix_qn",
              "if_ip", "if_in", "if_qp", "if_qn"}
LOADED_NETS = {"lna_out", "mix_ip", "mix_in", "mix_qp", "mix_qn"}

OP_NAMES = ("op_vrfb", "op_vbn", "op_vbp", "op_vlo", "op_vcm", "lna_g", "lna_b")
CORE_NAMES = tuple(f"{state}_{name}" for state in "ab"
                   for name in ("dc_ip", "dc_in", "dc_qp", "dc_qn", "rf", "if_i", "if_q"))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines of an ngspice log that void its results. An operating point reached only
# by the transient fallback is one of them, since it can leave the bias loop unsettled.
FAILURES = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|"
                      r"no such vector|is not available|undefined parameter|unable to open|can't find|"
                      r"parameters for subcircuit")

# both states of one mixer agree within this, unless a quad failed to steer
STATE_AGREEMENT_DB = 1.0


class BenchError(Exception):
    pass


# =============================================================================
# Decks
# =============================================================================

# The core of $SIGNOFF_NETLIST is included first, because ngspice keeps the first
# definition of a subcircuit and ignores the schematic copy that frontend.spice
# brings in with the other blocks.
OPERATING_POINT = string.Template("""\
Kanrix iq_model operating point of the whole front end
.include "$header"
.include "$netlist"
.include "$root/benches/frontend.spice"

* -----------------------------------------------------------------------------
* Supply, pins and the held LO and RF
* -----------------------------------------------------------------------------
vsup    vdd      0        {vdd}
venable enraw    0        {vdd}
renable enraw    enable   1k
vlg     lgraw    0        0
rlg     lgraw    low_gain 1k
vmg     mgraw    0        0
rmg     mgraw    mid_gain 1k
vlp     lpraw    0        0
rlp     lpraw    low_power 1k
vloip   loipraw  0        0
vloin   loinraw  0        0
vloqp   loqpraw  0        0
vloqn   loqnraw  0        0
rloip   loipraw  lo_ip    50
rloin   loinraw  lo_in    50
rloqp   loqpraw  lo_qp    50
rloqn   loqnraw  lo_qn    50
vrf     rfraw    0        0
rrf     rfraw    rfin     50

* LNA output probe, split from its load by vlna_out
iout    0        lna_out  dc 0 ac 1

.control
set num_threads=1

* bias
op
let op_vrfb = v(vrfb)
let op_vbn  = v(vbn_mix)
let op_vbp  = v(vbp)
let op_vlo  = v(vlo)
let op_vcm  = v(vcm)
print op_vrfb op_vbn op_vbp op_vlo op_vcm

* LNA output admittance
ac lin 1 $rf_hz $rf_hz
let lna_y = i(vlna_out)/v(lna_out)
let lna_g = real(lna_y)
let lna_b = imag(lna_y)
print lna_g lna_b
.endc
.end
""")

CORE = string.Template("""\
Kanrix iq_model core with a static LO
.include "$header"
.include "$netlist"
.include "$root/circuits/coil.spice"
.include "$root/circuits/highpass.spice"

* -----------------------------------------------------------------------------
* Operating point of the whole front end at this corner
* -----------------------------------------------------------------------------
.param vrfb_op = $op_vrfb
.param vbn_op  = $op_vbn
.param vbp_op  = $op_vbp
.param vlo_op  = $op_vlo
.param vcm_op  = $op_vcm
.param lna_r   = $lna_r
.param lna_c   = $lna_c

* 1 steers each quad one way, -1 the other
.param lo_state  = 1
.param lo_offset = $lo_offset

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
vsup    vdd      0        {vdd}
vrfb    vrfb     0        {vrfb_op}
vbn     vbn_mix  0        {vbn_op}
vbp     vbp      0        {vbp_op}
vcm     vcm      0        {vcm_op}
vlg     low_gain 0        0
vmg     mid_gain 0        0

* settle window closed
vwindow   window   0      0
vwindow_b window_b 0      {vdd}
vfast     vcm_fast vcm    0

* -----------------------------------------------------------------------------
* Static LO, with the LO pins held behind 50 ohm
* -----------------------------------------------------------------------------
vlo_ip  vlo_ip   0        {vlo_op + lo_state*lo_offset}
vlo_in  vlo_in   0        {vlo_op - lo_state*lo_offset}
vlo_qp  vlo_qp   0        {vlo_op + lo_state*lo_offset}
vlo_qn  vlo_qn   0        {vlo_op - lo_state*lo_offset}
rlo_ip  lo_ip    0        50
rlo_in  lo_in    0        50
rlo_qp  lo_qp    0        50
rlo_qn  lo_qn    0        50

* -----------------------------------------------------------------------------
* LNA as its output admittance at the RF, and its signal current
* -----------------------------------------------------------------------------
rlna    lna_out  0        {lna_r}
clna    lna_out  0        {lna_c}
ilna    0        lna_out  dc 0 ac 1m

* -----------------------------------------------------------------------------
* Core and its loads at the top level
* -----------------------------------------------------------------------------
xcore   lna_out vrfb vbn_mix vbp vlo_ip vlo_in vlo_qp vlo_qn lo_ip lo_in lo_qp lo_qn low_gain mid_gain
+       mix_ip mix_in mix_qp mix_qn vdd 0  core
$loads

* IF loads
cif_ip  if_ip    0        1p
cif_in  if_in    0        1p
cif_qp  if_qp    0        1p
cif_qn  if_qn    0        1p

.control
set num_threads=1
$states
.endc
.end
""")

STATE = string.Template("""\
* state $state
${operating_point}ac lin 1 $if_hz $if_hz
let ${state}_rf   = mag(v(xcore.rf))
let ${state}_if_i = mag(v(mix_ip) - v(mix_in))
let ${state}_if_q = mag(v(mix_qp) - v(mix_qn))
print ${state}_rf ${state}_if_i ${state}_if_q
""")


def top_level_elements(text):
    """Elements of the kanrix subcircuit as (name, nets, line), joined over continuation lines."""
    try:
        body = text[text.index(".subckt kanrix"):text.index(".ends kanrix")].split("\n", 1)[1]
    except ValueError:
        raise BenchError("the top level holds no subcircuit kanrix") from None
    lines = []
    for line in body.splitlines():
        if not line.strip() or line.lstrip().startswith(("*", ".")):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    elements = []
    for line in lines:
        words = line.lower().split()
        if words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nets = plain[:-1]
        else:
            nets = words[1:3]
        elements.append((words[0], nets, line))
    return elements


def top_level_loads(text):
    """Every element of the top level, other than the core, that lies on the core bench's nets alone."""
    loads, loaded = [], set()
    for name, nets, line in top_level_elements(text):
        if name != "xcore" and set(nets) <= BENCH_NETS:
            words = line.split()
            for position in range(1, len(nets) + 1):
                if words[position].lower() == "vss":
                    words[position] = "0"
            loads.append(" ".join(words))
            loaded.update(nets)
    if missing := sorted(LOADED_NETS - loaded):
        raise BenchError(f"no element of the top level loads {', '.join(missing)}")
    return loads


def operating_point_deck(header, netlist):
    return OPERATING_POINT.substitute(header=header, netlist=netlist, root=ROOT, rf_hz=f"{RF_HZ:g}")


def core_deck(header, netlist, point, top_level):
    """The core alone, at the front end's operating point, with the LO held in each state."""
    if not point["lna_g"] > 0:
        raise BenchError(f"the LNA output conductance is {point['lna_g']:g} S, not positive")
    if not point["lna_b"] > 0:
        raise BenchError(f"the LNA output susceptance is {point['lna_b']:g} S, not capacitive")
    states = [STATE.substitute(state=state, if_hz=f"{IF_HZ:g}",
                               operating_point=decks.STATE_OPERATING_POINT.substitute(state=state))
              for state in "ab"]
    states.insert(1, "alterparam lo_state = -1\nreset")
    return CORE.substitute(
        header=header, netlist=netlist, root=ROOT,
        **{name: f"{point[name]:.10g}" for name in ("op_vrfb", "op_vbn", "op_vbp", "op_vlo", "op_vcm")},
        lna_r=f"{1 / point['lna_g']:.10g}", lna_c=f"{point['lna_b'] / (2 * math.pi * RF_HZ):.10g}",
        lo_offset=f"{LO_OFFSET_V:g}", loads="\n".join(top_level_loads(top_level)), states="\n".join(states))


# =============================================================================
# Simulator output
# =============================================================================

def simulate(deck, name, folder):
    """Run a deck in ngspice in folder, and return its log."""
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    # Line buffering keeps a message on stderr from landing inside a printed number.
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error}") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    check_log(text, log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    return text


def check_log(text, where="the log"):
    for line in text.splitlines():
        if FAILURES.search(line):
            raise BenchError(f"{where}: {line.strip()[:160]}")


def read_values(text, names):
    """{name: value} of the lines 'name = number' for every name, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1].lower() not in names:
            continue
        name, word = match[1].lower(), match[2]
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
            raise BenchError(f"{name} = {word} is not a number")
        found[name] = float(word)
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"no value of {', '.join(missing)}")
    return found


def mixers(states):
    """The I and Q mixers of the model, from the values that the core run printed."""
    found = []
    for name in ("i", "q"):
        transfers, outputs = [], []
        for state in "ab":
            if not states[f"{state}_rf"] > 0:
                raise BenchError(f"no AC signal at rf in state {state}")
            transfers.append(states[f"{state}_if_{name}"] / states[f"{state}_rf"])
            outputs.append(states[f"{state}_dc_{name}p"] - states[f"{state}_dc_{name}n"])
        if min(transfers) <= 0 or abs(20 * math.log10(transfers[0] / transfers[1])) > STATE_AGREEMENT_DB:
            raise BenchError(f"the {name.upper()} mixer gives {transfers[0]:.4g} and {transfers[1]:.4g} V/V "
                             "in its two LO states, so a quad did not steer fully")
        found.append(iq.mixer(*transfers, *outputs))
    return found


# =============================================================================
# Bench
# =============================================================================

def run(header, netlist, folder):
    # The operating point is drawn with this sample's mismatch of the bias, as a chip's would be.
    point = read_values(simulate(operating_point_deck(header, netlist), "iq_op", folder), OP_NAMES)
    with open(TOP_LEVEL) as handle:
        top_level = handle.read()
    deck = core_deck(header, netlist, point, top_level)
    states = read_values(simulate(deck, "iq_core", folder), CORE_NAMES)
    return iq.figures(*mixers(states))


def environment(names):
    """The signoff variables SIGNOFF_NAME of a command bench, TEMP as a number."""
    values = []
    for name in names:
        key = f"SIGNOFF_{name}"
        if key not in os.environ:
            raise BenchError(f"{key} is not set")
        values.append(os.environ[key])
        if name == "TEMP":
            try:
                values[-1] = float(values[-1])
            except ValueError:
                raise BenchError(f"{key} is not a temperature") from None
    return values


def command(program, measure, errors, names=("HEADER", "NETLIST", "DIR")):
    """Run a command bench and print its figures, or exit non-zero with none."""
    try:
        settings = environment(names)
    except BenchError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 2
    try:
        figures = measure(*settings)
    except errors as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def main():
    return command("iq_bench", run, (BenchError, iq.ModelError, OSError))


if __name__ == "__main__":
    sys.exit(main())
