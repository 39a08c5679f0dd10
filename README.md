# Kanrix

Kanrix is a 2.4 GHz ISM direct-conversion receive front end for an industrial
wireless sensor chip, designed at transistor level on SKY130 (sky130A, 1.8 V
devices). An inductively degenerated cascode LNA drives the RF gates of two
double-balanced Gilbert mixers (I and Q) with PMOS bleed sources. Their
outputs are AC-coupled into res_xhigh_po bias resistors. A constant-gm
beta-multiplier with start-up biases every block and powers it down.

The low-gain mode is one NMOS at the mixer RF gates. Msw shunts the LNA load
through a 5.8 pF MIM capacitor. Its gate is at vss in high-gain mode (off,
in weak inversion) and at vdd in low-gain mode (triode, 17 to 37 ohm), so
gain and swing at the RF pairs drop together in one step, with no input
attenuator and no second path. A 54 kohm bleed resistor holds the node
between the capacitor and Msw at vss, so the first change of mode after
enable does not disturb the mixer bias. A second pin, mid_gain, switches a
mostly resistive branch (a MIM unit, 175 ohm of poly and a small lvt switch)
across the same node for a mid-gain mode about 7 dB below high gain.

For a duty-cycled radio the front end powers down with enable low, to tens
of nA at the four sign-off corners. With fast silicon at 105 C its standby
current rises above the 0.5 uA of the standby row (datasheet, section 6.1).
At enable a one-shot in the bias opens a settle window, during which each IF
pin is joined to a low-resistance copy of the common-mode divider, so the
pins settle within 2 us instead of the high-pass time constant.

Every block but the coils is drawn by a short gdstk script from the kit's
own device cells and rows drawn from its rules: the core (both mixers, the
gain switch and their MIM capacitors, with common-centroid switching quads
and interdigitated RF pairs and loads), the LNA, the bias and the
high-pass. Each script also writes the block's LEF, and every bench
simulates the extracted layouts of all four blocks. The coils stay lumped
models outside the blocks.

```
 rfin --||--Lg--+ gate            lna_out           rf                      mix_i*       if_i*
        C_in    |        +--Ld--vdd   |    C_c      |   +-------------+     +----------+
             [ LNA  M1 + cascode M2 ]--+----||------+---| I mixer     |-----| highpass |--- if_ip/if_in
                |                                   |   | (LO I)      |     +----------+
               Ls                         R_B to    |   +-------------+     +----------+
                |                         vrfb, Csw +---| Q mixer     |-----| highpass |--- if_qp/if_qn
               vss                        + Msw     |   | (LO Q)      |     +----------+
                                          to vss        +-------------+
 enable --> [ bias: beta multiplier, start-up, settle one-shot ] --> iref_lna, vbn_mix, vbp, vrfb, vlo, vcm, vcm_fast, window
 low_gain, mid_gain --> [ decoder ] --> Msw and mid switch gates   |<------------- core ------------->|
 low_power --> [ bias: switched legs of the LNA and mixer-tail references ]
```

## Pins

The top-level subcircuit kanrix has the pins below. Digital pins are static
CMOS levels, driven in every bench through 1 kohm with 1 ns edges.

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF port, 2.400 to 2.4835 GHz |
| lo_ip, lo_in, lo_qp, lo_qn | input | quadrature LO, 200 mV peak a pin from 50 ohm, Q lagging I by 90 degrees |
| low_gain | input | 1 selects the low-gain mode |
| mid_gain | input | 1 selects the mid-gain mode while low_gain is 0 |
| low_power | input | 1 halves the LNA and mixer currents, and changes only while enable is 0 |
| enable | input | 0 powers every block down |
| if_ip, if_in, if_qp, if_qn | output | I and Q outputs, AC-coupled, biased at vcm, 1 pF load a pin |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

The table below holds the worst figure of every row over the corners tt,
ss_hot, ss_cold and ff_cold, with the core, the LNA, the bias and the
high-pass all extracted, from one `signoff run signoff/kanrix.toml` on the
netlists of commit d2156f7 (SIGNOFF PASS, 35 of 35 rows, 6 of 6 faults).
The one-shot's timer was then shortened from 27 to 26 um (datasheet,
section 6.3), and the rows marked "final timer" come from `signoff sim
signoff/kanrix.toml BENCH` on the final netlists for the wake, wake_mc,
enable and mode benches (the mode bench at its final 31.25 ps step). The rows of the four block configurations come
from `signoff run signoff/BLOCK.toml` on the final netlists, each with its
block alone extracted. Model rows come from the model and passband
benches, whose block runs use the same extracted netlists. A row with a
window gives its range.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Conversion gain, high-gain mode, -60 dBm | at least 13 dB | 24.51 dB | ff_cold | every block extracted |
| Conversion gain, high-pass alone (signoff/highpass.toml) | at least 13 dB | 23.16 dB | ff_cold | high-pass alone extracted |
| Gain step between high and low gain | at least 12 dB | 17.67 dB | ss_hot | every block extracted |
| Gain step on the core alone (signoff/core.toml) | at least 12 dB | 17.73 dB | ss_hot | core alone extracted |
| Low-gain compression, -34 against -50 dBm | within 1 dB | 0.009 dB | ff_cold | every block extracted |
| S11 over 2.400 to 2.4835 GHz, three modes | at most -9 dB | -15.28 dB | ff_cold | every block extracted |
| LNA noise figure into the mixer load | at most 6 dB | 4.57 dB | ss_hot | every block extracted |
| LNA noise figure, LNA alone (signoff/lna.toml) | at most 6 dB | 4.55 dB | ss_hot | LNA alone extracted |
| Supply power, high-gain mode | at most 4.9 mW | 3.41 mW | tt | every block extracted |
| I/Q gain imbalance, 40 mismatch samples | within 0.6 dB | -0.262 dB | tt, sample 24 | model from the extracted core, every block extracted |
| Phase by which Q leads I | 85 to 95 deg | 89.70 deg | ff_cold | every block extracted |
| Gain 1 us after enable less its enabled value | within 1 dB | -0.056 dB | tt | every block extracted, final timer |
| Start-up current ratio, here and on the bias alone (signoff/bias.toml) | 0.95 to 1.05 | 1.000 | every corner | every block extracted, and the bias alone |
| Model gain less the transistors' | within 1 dB | 0.59 dB | ff_cold | model, every block extracted |
| Low-gain IIP3 (stretch), the model's DC-curve estimate | at least -26 dBm | -5.0 dBm | ff_cold | model, every block extracted, not borne out by the transistors (below) |
| Front-end DSB noise figure at 1 MHz IF (stretch) | at most 10 dB | 6.8 dB, an estimate from .noise | ss_hot | model, every block extracted |
| LNA port resistance, 0.1 to 20 GHz (project row) | at least 0 ohm | 0.33 ohm | ff_cold | every block extracted |
| Mixer tail Vds less Vdsat (project row) | at least 50 mV | 78.2 mV | ss_cold | every block extracted |
| Mixer stack Vds less Vdsat (project row) | at least 50 mV | 132.8 mV | ss_cold | every block extracted |
| Gain 0.5 us after each mode change less its settled value (project row) | within 1 dB | 0.029 dB | ff_cold | every block extracted, final timer |
| Fall of vrfb after each mode change (project row) | at most 100 mV | 3.8 mV | ff_cold | every block extracted, final timer |
| IF pole (project row) | at least 60 MHz | 75.6 MHz | ff_cold | model (passband bench), every block extracted |
| High-pass corner with the kit's coefficient of R_hp (project row) | at most 25 kHz | 19.1 kHz | ss_hot | model (passband bench), every block extracted |
| High-gain less mid-gain conversion gain (project row) | 5 to 10 dB | 6.61 to 7.05 dB | ss_hot, ss_cold | every block extracted |
| High-gain less mid-gain gain, port to rf (project row) | 4 to 11 dB | 6.72 to 7.21 dB | ss_hot, ff_cold | every block extracted |
| Mid-gain compression, -30 against -50 dBm (project row) | within 1 dB | -0.61 dB | ff_cold | every block extracted |
| High-gain less low-gain gain, port to rf (project row) | at least 12 dB | 17.85 dB | ss_hot | every block extracted |
| Largest IF pin error 2.0 us after enable (project row) | at most 5 mV | 2.89 mV | ss_hot | every block extracted, final timer |
| Largest IF pin error 2.0 us after enable, 20 mismatch samples (project row) | at most 5 mV | 3.95 mV | tt, sample 8 | every block extracted, final timer |
| Supply current with enable low (project row) | at most 0.5 uA | 0.055 uA | ss_hot | every block extracted, final timer |
| Supply power over the settle window (project row) | at most 4.9 mW | 3.77 mW | tt | every block extracted, final timer |
| Low power: conversion gain, high gain (project row) | at least 13 dB | 15.25 dB | ff_cold | every block extracted |
| Low power: high less low gain, port to rf (project row) | at least 12 dB | 17.83 dB | ss_hot | every block extracted |
| Low power: low-gain compression, -34 against -50 dBm (project row) | within 1 dB | 0.020 dB | ff_cold | every block extracted |
| Low power: S11, three modes (project row) | at most -9 dB | -14.46 dB | ff_cold | every block extracted |
| Low power: LNA noise figure (project row) | at most 6 dB | 5.67 dB | ss_hot | every block extracted |
| Low power: mixer tail Vds less Vdsat (project row) | at least 50 mV | 132.2 mV | ss_cold | every block extracted |
| Low power: mixer stack Vds less Vdsat (project row) | at least 50 mV | 175.5 mV | ss_cold | every block extracted |
| Low power: largest IF pin error 2.0 us after enable (project row) | at most 5 mV | 2.01 mV | ss_cold | every block extracted, final timer |
| Low power: supply power, high gain, RF and LO held (project row) | at most 2.0 mW | 1.86 mW | tt | every block extracted, final timer |

On commit 2106c0e, a clean clone with an empty HOME ran `.ci/run` green in
18 min 53 s of wall time and 98.4 CPU minutes on 8 cores (5822 s user and
79 s system), with SIGNOFF PASS on kanrix (35 of 35 rows, 6 of 6 faults),
core, lna, bias and highpass. Every figure above equals the one printed
there. On commit 9bd4e69 the same run, with the locked limits beside the
clone, was green on a slower 8-core host in 1 h 10 min of wall time and
392.4 CPU minutes (23396 s user and 151 s system), with every figure above
printed again to its last digit. That is over the CI budget of 120 CPU
minutes and 30 minutes of wall time. There conversion and compression took
25 to 28 minutes a run and mode about 36, so signoff/kanrix.toml allows
the four longest benches 90 minutes a run instead of signoff's 30. The
commits after 2106c0e change documents, the pending list, the copy of the
macro's locked limits and those time-outs alone, and remove the empty file
r2d.txt.

The low-gain IIP3 is the model's estimate from the DC curves of M1 and the
RF pair, which a two-tone run of the transistors does not bear out. At tt
that run gives a low-gain IIP3 several dB below the model's 4.6 dBm
(datasheet, section 11.3). It is not among the project's benches, so no
transistor figure is quoted.

Every row is met at the four sign-off corners. signoff/pending, which `make
test` prints, lists the parts that are not built yet (the model of the
mid-gain and low-power modes, and the drawn macro of the whole front end
less its coils) and two figures missed outside them. At the
crossing of ff at 1.62 V and 105 C with res and cap high, the low-power
noise figure reaches 6.25 dB against 6 dB (`make crossings`, datasheet
section 14.3). With fast silicon at 105 C the standby current rises above
0.5 uA, a case that no bench of the project runs (datasheet section 6.1).
`signoff run` on signoff/core.toml, lna.toml, bias.toml and highpass.toml
also passes DRC (the kit's KLayout deck and Magic's full rules), LVS, the
LEF check and each block's own row with that block alone extracted. The
datasheet (Kanrix 2.4 GHz direct-conversion front end, sections 4 to 7, 11
and 13) gives the figures at each corner, on the schematic and with every
block extracted, the six operating points of the two power modes, the
model beside the transistors, and the layouts.

## Tools

The project needs these tools on PATH:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| Magic | the kit's device cells for the layouts, extraction and DRC (through signoff) |
| Netgen, KLayout | LVS and DRC of the drawn blocks (through signoff) |
| SKY130 PDK (sky130A) under $PDK_ROOT | device models and the Magic technology |
| Python 3 with NumPy, pytest, gdstk and matplotlib | the gm/ID sweep, the IF fits, the model, the layout scripts, the plots and the tests |

.ci/run installs the Debian and Python packages and checks that ngspice,
Magic, Netgen, KLayout and signoff are present.

## Use

Two commands cover normal work:

```
make typical    # every bench at the typical corner, with each row's figure
make test       # build, tests, signoff run on every configuration in signoff/, pending list
```

`make build` sweeps the gm/ID tables and draws every block with its layout
script (layout/BLOCK.py to build/gds/BLOCK.gds and build/lef/BLOCK.lef). Longer runs are make targets whose results are recorded
in doc/: `make crossings` (the crossing corners), `make sweep` (compression
curves in the three gain modes), `make unswitched` and `make sweep_removed`
(the front end with Msw removed), `make if_response` (conversion gain from 1
to 60 MHz IF), `make model_check` (the model against the last two and the sweep),
`make iq_check` (the I/Q model's mismatch spread against transient runs of
the whole front end), `make steps` (each transient bench at tt at its own
step and at 10 ps), `make low_power` (gain and compression of the six
operating points of the two power modes), `make wake_plot` (the IF pins
after enable with and without the settle window, doc/wake.png) and `make
plots`, which draws the datasheet plots doc/compression.png,
doc/if_response.png and doc/s11.png from those runs and a match run, and
with `make layout_plots` a picture of each drawn block
(doc/BLOCK_layout.png). The plots are generated files.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top level kanrix.spice |
| benches/ | ngspice decks, their shared stimulus, and the configurations run outside CI |
| layout/ | core.py (the drawn core), mixer.py (the mixer cell), lna.py, bias.py and highpass.py (the other drawn blocks), kit.py (layers, cuts, the kit's device cells and the LEF writer) |
| model/ | frontend.py (the front-end model), frontend_bench.py, decks.py and blocks.py (the model command bench, its block runs and their readers), passband_bench.py (the passband command bench), iq.py (the I/Q part of the model) and iq_bench.py (the iq_model command bench) |
| scripts/ | fit.py (IF fits), gmid.py (gm/ID tables), iq_check.py, model_check.py, plots.py |
| signoff/ | kanrix.limits.toml, core.limits.toml, lna.limits.toml, bias.limits.toml, highpass.limits.toml and kanrix_macro.limits.toml (copies of the locked limits), kanrix.toml, core.toml, lna.toml, bias.toml, highpass.toml, pending |
| tests/ | tests of the measurements, the model and bench wiring, cases/, faults/ |
| doc/ | datasheet, design review table, design notes, crossing runs, plots |
