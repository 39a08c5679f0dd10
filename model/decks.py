# =============================================================================
# decks.py           block runs of the front-end model
# =============================================================================
"""ngspice decks that measure the model's block parameters at one corner.

Each deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST first, so that the
drawn core of the netlist wins over the schematic copy that a later include
brings in. The blocks are wired from the elements of circuits/kanrix.spice,
and the port, LO and IF loads are taken from benches/stimulus.spice.
"""

import os
import re
import string

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_LEVEL = os.path.join(ROOT, "circuits", "kanrix.spice")
STIMULUS = os.path.join(ROOT, "benches", "stimulus.spice")

# static LO gate offset, each quad then steers fully one way
LO_OFFSET_V = 0.3

# span of the DC transfer curves about the operating point
LNA_SPAN_V = 0.5
PAIR_SPAN_V = 0.4
CURVE_STEP_V = 0.002

# the IF of the noise figure
NOISE_IF_HZ = 1e6

# A noise run needs two points to leave its spectrum plot, and the first is read.
NEXT_POINT = 1.001

# The high-pass blocks are held with the settle window closed and their
# settle switches' source on vcm.
WINDOW_CLOSED = """\
vwindow   window   0        0
vwindow_b window_b 0        {vdd}
vfast     vcm_fast vcm      0"""


class DeckError(Exception):
    pass


# =============================================================================
# Netlist pieces
# =============================================================================

def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def top_level(text=None):
    """{element name: (nets, words)} of the kanrix subcircuit, with vss as ground."""
    if text is None:
        with open(TOP_LEVEL) as handle:
            text = handle.read()
    try:
        body = text[text.index(".subckt kanrix"):text.index(".ends kanrix")].split("\n", 1)[1]
    except ValueError:
        raise DeckError("the top level holds no subcircuit kanrix") from None
    elements = {}
    for line in logical_lines(body):
        if line.startswith("."):
            continue
        words = ["0" if word.lower() == "vss" else word for word in line.split()]
        name = words[0].lower()
        if name[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            nets = [word.lower() for word in plain[:-1]]
        else:
            nets = [word.lower() for word in words[1:3]]
        elements[name] = (nets, words)
    return elements


def element(elements, name, renames=None):
    """One top-level element as a line, with nets renamed."""
    try:
        nets, words = elements[name]
    except KeyError:
        raise DeckError(f"the top level has no element {name}") from None
    renames = renames or {}
    words = list(words)
    for position in range(1, len(nets) + 1):
        words[position] = renames.get(words[position].lower(), words[position])
    return " ".join(words)


def wire_loads(elements, nets):
    """Top-level wire capacitors on the given nets."""
    return [element(elements, name) for name, (on, _) in elements.items()
            if name.startswith("cw_") and on[0] in nets]


def stimulus(names, text=None):
    """The .param lines of the stimulus and its elements of the given names."""
    if text is None:
        with open(STIMULUS) as handle:
            text = handle.read()
    lines = logical_lines(text)
    params = [line for line in lines if line.lower().startswith(".param")]
    found = {line.split()[0].lower(): line for line in lines if not line.startswith(".")}
    if missing := [name for name in names if name.lower() not in found]:
        raise DeckError(f"the stimulus has no element {', '.join(missing)}")
    return params, [found[name.lower()] for name in names]


def stimulus_value(name, text=None):
    """A plain numeric .param of the stimulus."""
    params, _ = stimulus([], text)
    for line in params:
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            return float(match[1])
    raise DeckError(f"the stimulus sets no number {name}")


# =============================================================================
# LNA block
# =============================================================================

LNA = string.Template("""\
Kanrix model $title
.include "$header"
.include "$netlist"
.include "$root/circuits/coil.spice"
$params
$lna
$bias
$loads
vsup     vdd      0        {vdd}
venable  enable   0        {vdd}
vpower   low_power 0       {lp*vdd}
$port
vlna_out lna_out  lna_pin  0
vhold    held     0        {vdd}
rhold    lna_out  held     {r_hold}
itest    0        lna_out  dc 0 ac {ac_test}
.param r_hold  = 1e-3
.param ac_test = 0
.param ac_port = 1
vrf      rf_emf   0        dc 0 ac {ac_port}

.control
set num_threads=1

${runs}.endc
.end
""")

LNA_OPERATING_POINT = """\
* operating point
op
let op_vrfb = v(vrfb)
let op_vbn  = v(vbn_mix)
let op_vbp  = v(vbp)
let op_vlo  = v(vlo)
let op_vcm  = v(vcm)
let op_vgs  = v(gate) - v(source)
let op_vs   = v(source)
let op_id   = i(vlna_out)
print op_vrfb op_vbn op_vbp op_vlo op_vcm op_vgs op_vs op_id
"""

LNA_AC = string.Template("""\
* output shorted to the supply
ac lin 1 $f_rf $f_rf
let gm   = -i(vlna_out)/v(rfin)
let zin  = v(rfin)/((v(rf_emf) - v(rfin))/$source_ohm)
let ags  = (v(gate) - v(source))/v(rfin)
let gm_re  = real(gm)
let gm_im  = imag(gm)
let zin_re = real(zin)
let zin_im = imag(zin)
let ags_re = real(ags)
let ags_im = imag(ags)
print gm_re gm_im zin_re zin_im ags_re ags_im

* tank, with the port at rest
alterparam r_hold = 1e15
alterparam ac_test = 1
alterparam ac_port = 0
reset
ac lin 1 $f_rf $f_rf
let ytank = 1/v(lna_out)
let ypin  = i(vlna_out)/v(lna_out)
let ytank_re = real(ytank)
let ytank_im = imag(ytank)
let ypin_re  = real(ypin)
let ypin_im  = imag(ypin)
print ytank_re ytank_im ypin_re ypin_im
""")

LNA_CURVE = string.Template("""\
Kanrix model LNA transfer curve
.include "$header"
.include "$netlist"
.include "$root/circuits/coil.spice"
$lna
$source_coil
vsup     vdd      0        {vdd}
vgate    gate     0        {$vg}
rport    rfin     0        50
vlna_out lna_out  lna_pin  0
vhold    lna_out  0        {vdd}

.control
set num_threads=1
dc vgate $start $stop $step
let vgs = v(gate) - v(source)
wrdata lna_curve.txt vgs i(vlna_out)
.endc
.end
""")


def lna_block(header, netlist, elements, title, runs):
    params, (resistor,) = stimulus(["Rrf"])
    return LNA.substitute(
        title=title, header=header, netlist=netlist, root=ROOT, params="\n".join(params),
        lna=element(elements, "xlna", {"lna_out": "lna_pin"}),
        bias="\n".join(element(elements, name) for name in ("xbias", "xlg", "xls", "xld")),
        loads="\n".join(wire_loads(elements, {"rfin", "lna_out", "vbn_mix", "vbp", "vrfb", "vlo", "vcm"})),
        port=resistor, runs=runs)


def lna_deck(header, netlist, elements):
    _, (resistor,) = stimulus(["Rrf"])
    runs = LNA_AC.substitute(f_rf=hertz()["f_rf"], source_ohm=resistor.split()[3])
    return lna_block(header, netlist, elements, "LNA block", LNA_OPERATING_POINT + "\n" + runs)


def operating_point_deck(header, netlist, elements):
    """The bias outputs with the LNA and its coils in place, as the LNA block finds them."""
    return lna_block(header, netlist, elements, "bias operating point", LNA_OPERATING_POINT)


def lna_curve_deck(header, netlist, elements, op):
    """M1's drain current against its gate-source voltage, swept about the operating point."""
    vg = op["op_vgs"] + op["op_vs"]
    return LNA_CURVE.substitute(
        header=header, netlist=netlist, root=ROOT,
        lna=element(elements, "xlna", {"lna_out": "lna_pin", "lna_in": "lna_in_open", "iref_lna": "iref_open"}),
        source_coil=element(elements, "xls"), vg=f"{vg:.6g}",
        start=f"{vg - LNA_SPAN_V:.6g}", stop=f"{vg + LNA_SPAN_V:.6g}", step=f"{CURVE_STEP_V:g}")


# =============================================================================
# Core with a static LO
# =============================================================================

CORE_HEAD = string.Template("""\
.include "$header"
.include "$netlist"
.include "$root/circuits/coil.spice"
.include "$root/circuits/highpass.spice"
$params

* front-end operating point
.param vrfb_op = $op_vrfb
.param vbn_op  = $op_vbn
.param vbp_op  = $op_vbp
.param vlo_op  = $op_vlo
.param vcm_op  = $op_vcm

* 1 and -1 steer the quads, 0 holds them at balance
.param lo_state  = $lo_state
.param lo_offset = $lo_offset

vsup       vdd      0        {vdd}
vbias_rfb  vrfb     0        {vrfb_op}
vbias_bn   vbn_mix  0        {vbn_op}
vbias_bp   vbp      0        {vbp_op}
vbias_cm   vcm      0        {vcm_op}
vmode      low_gain 0        {lg*vdd}
vmid       mid_gain 0        0
vbias_ip   vlo_ip   0        {vlo_op + lo_state*lo_offset}
vbias_in   vlo_in   0        {vlo_op - lo_state*lo_offset}
vbias_qp   vlo_qp   0        {vlo_op + lo_state*lo_offset}
vbias_qn   vlo_qn   0        {vlo_op - lo_state*lo_offset}
xcore   lna_out vrfb vbn_mix vbp vlo_ip vlo_in vlo_qp vlo_qn lo_ip lo_in lo_qp lo_qn low_gain mid_gain
+       mix_ip mix_in mix_qp mix_qn vdd 0  core
""")

CORE = string.Template("""\
Kanrix model $title
$head
$lo_pins

* drive and probes
.param ac_rf  = $ac_rf
.param ac_out = $ac_out
rdc     lna_out  vdd      1e9
iin     0        lna_out  dc 0 ac {ac_rf}
iout_ip 0        mix_ip   dc 0 ac {ac_out}
iout_in 0        mix_in   dc 0 ac {ac_out} 180
iout_qp 0        mix_qp   dc 0 ac {ac_out}
iout_qn 0        mix_qn   dc 0 ac {ac_out} 180

.control
set num_threads=1

${runs}.endc
.end
""")

CORE_INPUT = string.Template("""\
* input of the core at the RF, each mode
ac lin 1 $f_rf $f_rf
let ycore = 1/v(lna_out)
let k     = v(xcore.rf)/v(lna_out)
let ycore_hg_re = real(ycore)
let ycore_hg_im = imag(ycore)
let k_hg_re     = real(k)
let k_hg_im     = imag(k)
print ycore_hg_re ycore_hg_im k_hg_re k_hg_im
alterparam lg = 1
reset
ac lin 1 $f_rf $f_rf
let ycore = 1/v(lna_out)
let k     = v(xcore.rf)/v(lna_out)
let ycore_lg_re = real(ycore)
let ycore_lg_im = imag(ycore)
let k_lg_re     = real(k)
let k_lg_im     = imag(k)
print ycore_lg_re ycore_lg_im k_lg_re k_lg_im

* RF pair to IF, quads held one way, then the other
alterparam lg = 0
reset
""")

STATE_OPERATING_POINT = string.Template("""\
op
let ${state}_dc_ip = v(mix_ip)
let ${state}_dc_in = v(mix_in)
let ${state}_dc_qp = v(mix_qp)
let ${state}_dc_qn = v(mix_qn)
print ${state}_dc_ip ${state}_dc_in ${state}_dc_qp ${state}_dc_qn
""")

STATE = string.Template("""\
alterparam lo_state = $sign
reset
${operating_point}ac lin 1 $f_if $f_if
let ${state}_if_i = mag(v(mix_ip) - v(mix_in))/mag(v(xcore.rf))
let ${state}_if_q = mag(v(mix_qp) - v(mix_qn))/mag(v(xcore.rf))
print ${state}_if_i ${state}_if_q
""")

OUTPUT_ADMITTANCE = string.Template("""\
* output admittance
ac lin 1 $f_if $f_if
let yout_i = 2/(v(mix_ip) - v(mix_in))
let yout_q = 2/(v(mix_qp) - v(mix_qn))
let yout_i_re = real(yout_i)
let yout_i_im = imag(yout_i)
let yout_q_re = real(yout_q)
let yout_q_im = imag(yout_q)
print yout_i_re yout_i_im yout_q_re yout_q_im
""")

OUTPUTS_DRIVEN = """\
* outputs driven, state a
alterparam lo_state = 1
alterparam ac_rf = 0
alterparam ac_out = 1
reset
"""

# The outputs are held at their operating point, so the load resistors carry
# a fixed current and the holding sources read the quad's current alone. The
# rf gate is forced against vrfb, and R_B draws its current from the sweep.
PAIR_CURVE = string.Template("""\
Kanrix model RF pair transfer curve
$head
$lo_pins
rdc      lna_out  vdd      1e9
vhold_ip mix_ip   0        $hold_ip
vhold_in mix_in   0        $hold_in
vhold_qp mix_qp   0        $hold_qp
vhold_qn mix_qn   0        $hold_qn
vpair    xcore.rf vrfb     dc 0

.control
set num_threads=1
dc vpair -$span $span $step
wrdata pair_curve.txt i(vhold_ip) i(vhold_in) i(vhold_qp) i(vhold_qn)
.endc
.end
""")


def frequencies():
    """RF, LO and IF of the benches, in Hz."""
    f_rf, f_lo = stimulus_value("f_rf"), stimulus_value("f_lo")
    if not 0 < f_lo < f_rf:
        raise DeckError(f"the stimulus puts the LO at {f_lo:g} Hz and the RF at {f_rf:g} Hz")
    return {"f_rf": f_rf, "f_lo": f_lo, "f_if": f_rf - f_lo}


def hertz():
    return {name: f"{value:.10g}" for name, value in frequencies().items()}


def core_head(header, netlist, op, lo_state=1):
    params, _ = stimulus([])
    return CORE_HEAD.substitute(
        header=header, netlist=netlist, root=ROOT, params="\n".join(params),
        lo_offset=f"{LO_OFFSET_V:g}", lo_state=lo_state,
        **{name: f"{op[name]:.10g}" for name in ("op_vrfb", "op_vbn", "op_vbp", "op_vlo", "op_vcm")})


def lo_pins_at_rest():
    """LO pins behind their 50 ohm with the sources at 0 V."""
    _, lines = stimulus(["Rlo_ip", "Rlo_in", "Rlo_qp", "Rlo_qn"])
    rested = []
    for line in lines:
        words = line.split()
        rested.append(f"{words[0]} 0 {words[2]} {words[3]}")
    return "\n".join(rested)


def core_deck(header, netlist, op):
    states = [STATE.substitute(state=state, sign=sign, operating_point=STATE_OPERATING_POINT.substitute(state=state),
                               **hertz())
              for state, sign in (("a", 1), ("b", -1))]
    runs = [CORE_INPUT.substitute(hertz()), *states, OUTPUTS_DRIVEN + OUTPUT_ADMITTANCE.substitute(hertz())]
    return CORE.substitute(title="core with a static LO", head=core_head(header, netlist, op),
                           lo_pins=lo_pins_at_rest(), ac_rf=1, ac_out=0, runs="\n".join(runs))


def core_output_deck(header, netlist, op):
    """The outputs' bias in state a and their admittance, in one load of the circuit."""
    runs = [STATE_OPERATING_POINT.substitute(state="a"), OUTPUT_ADMITTANCE.substitute(hertz())]
    return CORE.substitute(title="core outputs with a static LO", head=core_head(header, netlist, op),
                           lo_pins=lo_pins_at_rest(), ac_rf=0, ac_out=1, runs="\n".join(runs))


def pair_curve_deck(header, netlist, op, core):
    """The RF pair's differential current against its gate voltage, quads held in state a."""
    hold = {f"hold_{pin}": f"{core[f'a_dc_{pin}']:.10g}" for pin in ("ip", "in", "qp", "qn")}
    return PAIR_CURVE.substitute(head=core_head(header, netlist, op), lo_pins=lo_pins_at_rest(),
                                 span=f"{PAIR_SPAN_V:g}", step=f"{CURVE_STEP_V:g}", **hold)


# =============================================================================
# LNA and core together, for the noise at the RF node
# =============================================================================

FRONT_NOISE = string.Template("""\
Kanrix model noise of the LNA into the RF node
$head
$lna
$loads
$port
$lo_pins
venable  enable   0        {vdd}
vpower   low_power 0       {lp*vdd}
vrf      rf_emf   0        dc 0 ac 1

.control
set num_threads=1
noise v(xcore.rf) vrf lin 2 $f_rf $f_rf_next
setplot previous
let rf_inoise_hg = inoise_spectrum[0]
print rf_inoise_hg
alterparam lg = 1
reset
noise v(xcore.rf) vrf lin 2 $f_rf $f_rf_next
setplot previous
let rf_inoise_lg = inoise_spectrum[0]
print rf_inoise_lg
.endc
.end
""")


def front_noise_deck(header, netlist, elements, op):
    """The LNA biased by its own block, loaded by the core with the quads held."""
    _, (resistor,) = stimulus(["Rrf"])
    bias_outputs = {name: f"{name}_bias" for name in ("vbn_mix", "vbp", "vrfb", "vlo", "vcm")}
    lna = [element(elements, "xbias", bias_outputs)] + [element(elements, name) for name in ("xlna", "xlg", "xls", "xld")]
    return FRONT_NOISE.substitute(head=core_head(header, netlist, op), lna="\n".join(lna),
                                  loads="\n".join(wire_loads(elements, {"rfin", "lna_out", "vrfb", "vbn_mix", "vbp", "vcm"})),
                                  port=resistor, lo_pins=lo_pins_at_rest(),
                                  f_rf_next=f"{frequencies()['f_rf'] * NEXT_POINT:.10g}", **hertz())


# =============================================================================
# Core with the LO running, then with the quads held for noise
# =============================================================================

# The LNA is its output admittance at the RF and a Norton current. Its noise
# is counted at the RF node, so its resistor is noiseless here.
MIXER = string.Template("""\
Kanrix model mixer with the LO running
$head
$lo
$loads
$if_loads
.param lna_r  = $lna_r
.param lna_c  = $lna_c
.param norton = $norton
rlna     lna_out  vdd      {lna_r}  noisy=0
clna     lna_out  vdd      {lna_c}
ilna     vdd      lna_out  dc 0 sin(0 {norton*rf_emf} {f_rf} 0 0 0) ac 1

.control
set num_threads=1
save $vectors
tran 15p 250n 0 15p
linearize
wrdata mixer_tran.txt $vectors
.endc
.end
""")

# The quads are held at a set of LO gate offsets across a quarter period, and
# the white noise at the IF is averaged over them. rf is tied to vrfb, because
# a running LO carries the RF node's own low-frequency noise away from the IF.
MIXER_NOISE = string.Template("""\
Kanrix model mixer noise with the quads held
$head
$lo_pins
$loads
$if_loads
.param lna_r   = $lna_r
.param lna_c   = $lna_c
rlna     lna_out  vdd      {lna_r}  noisy=0
clna     lna_out  vdd      {lna_c}
ilna     vdd      lna_out  dc 0 ac 1
vshort   rf_short vrfb     dc 0
rshort   xcore.rf rf_short 1e-3

.control
set num_threads=1
set filetype=ascii
$runs
.endc
.end
""")

NOISE_RUN = string.Template("""\
alterparam lo_offset = $offset
reset
noise v(if_${path}p, if_${path}n) ilna lin 2 $f_noise $f_noise_next 1
setplot previous
write noise_${path}_$index.raw
""")


def gate_nets(netlist_text):
    """The quad gate nets of each mixer, as the extracted core or the schematic names them."""
    flat = "xmix_i_gate_p" in netlist_text
    return {path: tuple(f"xcore.xmix_{path}{'_' if flat else '.'}gate_{side}" for side in "pn")
            for path in ("i", "q")}


def mixer_loads(elements):
    loads = [element(elements, name) for name in ("xld", "xhp_i", "xhp_q")]
    loads += wire_loads(elements, {"lna_out", "vbn_mix", "vbp", "vrfb", "vcm", "lo_ip", "lo_in", "lo_qp", "lo_qn"})
    return "\n".join(loads + [WINDOW_CLOSED])


def mixer_deck(header, netlist, elements, op, lna_r, lna_c, norton, gates):
    _, lo = stimulus(["Vlo_ip", "Vlo_in", "Vlo_qp", "Vlo_qn", "Rlo_ip", "Rlo_in", "Rlo_qp", "Rlo_qn"])
    _, if_loads = stimulus(["Cif_ip", "Cif_in", "Cif_qp", "Cif_qn"])
    vectors = ["v(xcore.rf)", "v(mix_ip)", "v(mix_in)", "v(mix_qp)", "v(mix_qn)"]
    vectors += [f"v({net})" for path in ("i", "q") for net in gates[path]]
    return MIXER.substitute(head=core_head(header, netlist, op, lo_state=0), lo="\n".join(lo),
                            loads=mixer_loads(elements), if_loads="\n".join(if_loads),
                            lna_r=f"{lna_r:.10g}", lna_c=f"{lna_c:.10g}", norton=f"{norton:.10g}",
                            vectors=" ".join(vectors))


def mixer_noise_deck(header, netlist, elements, op, lna_r, lna_c, offsets):
    _, if_loads = stimulus(["Cif_ip", "Cif_in", "Cif_qp", "Cif_qn"])
    runs = [NOISE_RUN.substitute(offset=f"{offset:.6g}", path=path, index=index, f_noise=f"{NOISE_IF_HZ:g}",
                                 f_noise_next=f"{NOISE_IF_HZ * NEXT_POINT:.10g}")
            for index, offset in enumerate(offsets) for path in ("i", "q")]
    return MIXER_NOISE.substitute(head=core_head(header, netlist, op, lo_state=1), lo_pins=lo_pins_at_rest(),
                                  loads=mixer_loads(elements), if_loads="\n".join(if_loads),
                                  lna_r=f"{lna_r:.10g}", lna_c=f"{lna_c:.10g}", runs="\n".join(runs))


# =============================================================================
# High-pass block
# =============================================================================

HIGHPASS = string.Template("""\
Kanrix model high-pass block
.include "$header"
.include "$netlist"
$highpass
$if_loads
.param ac_in    = 0
.param ac_probe = 1
vcm      vcm      0        $vcm
$window
vin_ip   mix_ip   0        dc $dc_ip ac {ac_in}
vin_in   mix_in   0        dc $dc_in ac {ac_in}
vin_qp   mix_qp   0        dc $dc_qp ac {ac_in}
vin_qn   mix_qn   0        dc $dc_qn ac {ac_in}
iprb_ip  0        if_ip    dc 0 ac {ac_probe}
iprb_in  0        if_in    dc 0 ac {ac_probe}
iprb_qp  0        if_qp    dc 0 ac {ac_probe}
iprb_qn  0        if_qn    dc 0 ac {ac_probe}

* the kit's temperature coefficient of the res_xhigh_po body at this corner
vtc1     tc1      0        dc {$tc1}
vtc2     tc2      0        dc {$tc2}
vtnom    tnom     0        dc {$tnom}

.control
set num_threads=1
op
let kit_tc1  = v(tc1)
let kit_tc2  = v(tc2)
let kit_tnom = v(tnom)
let op_if_ip = v(if_ip)
let op_if_in = v(if_in)
let op_if_qp = v(if_qp)
let op_if_qn = v(if_qn)
print kit_tc1 kit_tc2 kit_tnom op_if_ip op_if_in op_if_qp op_if_qn

* output nodes, inputs held
ac lin 1 1 1
$conductances
ac lin 1 $f_if $f_if
$capacitances

* inputs driven
alterparam ac_in = 1
alterparam ac_probe = 0
reset
ac lin 1 $f_if $f_if
$transfers
.endc
.end
""")

PINS = ("ip", "in", "qp", "qn")


def kit_temperature_coefficient(header):
    """tc1, tc2 and tnom of the res_xhigh_po body model, as the kit's expressions."""
    with open(header) as handle:
        includes = re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', handle.read())
    for path in includes:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError:
            continue
        match = re.search(r"(?is)\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?\.ends", text)
        if not match:
            continue
        model = re.search(r"(?im)^\s*\.model\s+resbody\s+r\s+(.*)$", match[0])
        if not model:
            raise DeckError(f"{path}: res_xhigh_po has no resbody model")
        found = {}
        for name in ("tc1", "tc2", "tnom"):
            value = re.search(rf"(?i)\b{name}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", model[1])
            if not value:
                raise DeckError(f"{path}: the resbody model gives no {name}")
            found[name] = value[1].strip("{}")
        return found
    raise DeckError(f"no file included by {header} defines sky130_fd_pr__res_xhigh_po")


def highpass_deck(header, netlist, elements, op, core):
    _, if_loads = stimulus(["Cif_ip", "Cif_in", "Cif_qp", "Cif_qn"])
    conductances, capacitances, transfers = [], [], []
    for pin in PINS:
        conductances.append(f"let g_hp_{pin} = real(1/v(if_{pin}))")
        capacitances.append(f"let c_node_{pin} = imag(1/v(if_{pin}))/(2*pi*{hertz()['f_if']})")
        transfers += [f"let a_hp_{pin}_re = real(v(if_{pin}))", f"let a_hp_{pin}_im = imag(v(if_{pin}))",
                      f"let c_in_{pin} = imag(-i(vin_{pin}))/(2*pi*{hertz()['f_if']})"]
    for block in (conductances, capacitances, transfers):
        block.append("print " + " ".join(line.split()[1] for line in block))
    return HIGHPASS.substitute(
        header=header, netlist=netlist, highpass="\n".join(element(elements, name) for name in ("xhp_i", "xhp_q")),
        if_loads="\n".join(if_loads), vcm=f"{op['op_vcm']:.10g}", window=WINDOW_CLOSED,
        **{f"dc_{pin}": f"{core[f'a_dc_{pin}']:.10g}" for pin in PINS},
        **kit_temperature_coefficient(header), conductances="\n".join(conductances),
        capacitances="\n".join(capacitances), transfers="\n".join(transfers), **hertz())


# =============================================================================
# Whole front end
# =============================================================================

FRONTEND = string.Template("""\
Kanrix model whole front end, high-gain conversion
.include "$header"
.include "$netlist"
.include "$root/circuits/kanrix.spice"
.include "$root/benches/stimulus.spice"

.control
set num_threads=1
save v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) vdd#branch
tran 15p 250n 0 15p
linearize
wrdata frontend_hg.txt v(rfin) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vdd)
.endc
.end
""")


def frontend_deck(header, netlist):
    return FRONTEND.substitute(header=header, netlist=netlist, root=ROOT)
