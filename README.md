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
attenuator and no second path.

```
 rfin --||--Lg--+ gate            lna_out           rf                      mix_i*       if_i*
        C_in    |        +--Ld--vdd   |    C_c      |   +-------------+     +----------+
             [ LNA  M1 + cascode M2 ]--+----||------+---| I mixer     |-----| highpass |--- if_ip/if_in
                |                                   |   | (LO I)      |     +----------+
               Ls                         R_B to    |   +-------------+     +----------+
                |                         vrfb, Csw +---| Q mixer     |-----| highpass |--- if_qp/if_qn
               vss                        + Msw     |   | (LO Q)      |     +----------+
                                          to vss        +-------------+
 enable --> [ bias: beta multiplier, start-up ] --> iref_lna, vbn, vbp, vrfb, vlo, vcm
 low_gain --> [ gate driver ] --> Msw gate           |<------------- core ------------->|
```

## Results

The table below holds the last whole run of `signoff run signoff/kanrix.toml`
(the sign-off step of `make test`), on the schematic with junction areas and
estimated wire loads. Each worst figure is over the corners tt, ss_hot,
ss_cold and ff_cold. No figure comes from the extracted layout or from the
model yet.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Conversion gain, high-gain mode, -60 dBm | at least 13 dB | 23.30 dB | ff_cold | schematic |
| Gain step between modes | at least 12 dB | 16.57 dB | ss_hot | schematic |
| Low-gain compression, -34 against -50 dBm | within 1 dB | 0.006 dB | ff_cold | schematic |
| S11 over 2.400 to 2.4835 GHz, both modes | at most -9 dB | -17.51 dB | ss_hot | schematic |
| LNA noise figure into the mixer load | at most 6 dB | 4.31 dB | ss_hot | schematic |
| Supply power, high-gain mode | at most 4.9 mW | 3.33 mW | tt | schematic |
| I/Q gain imbalance, model from the extracted core | within 0.6 dB | not built | | pending |
| Phase by which Q leads I | 85 to 95 deg | 89.88 deg | ff_cold | schematic |
| Gain 1 us after enable less its enabled value | within 1 dB | -0.08 dB | tt | schematic |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | every corner | schematic |
| Model gain less the transistors' | within 1 dB | not built | | pending |
| LNA port resistance, 0.1 to 20 GHz (project row) | at least 0 ohm | 0.63 ohm | ff_cold | schematic |
| Low-gain IIP3, model (stretch) | at least -26 dBm | not built | | pending |
| Front-end DSB noise figure, model (stretch) | at most 10 dB | not built | | pending |

The verdict of that run is SIGNOFF OPEN: every failing item is on the pending
list, signoff/pending, which `make test` prints. The datasheet (Kanrix 2.4 GHz
direct-conversion front end, section 4) gives the figures at each corner.

## Tools

The project needs these tools on PATH:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| SKY130 PDK (sky130A) under $PDK_ROOT | device models |
| Python 3 with NumPy and pytest | the gm/ID sweep, the IF fit and the tests |

.ci/run installs the Debian and Python packages and checks that ngspice and
signoff are present.

## Use

Two commands cover normal work:

```
make typical    # every bench at the typical corner, with each row's figure
make test       # build, tests, signoff run on every configuration in signoff/, pending list
```

Longer runs are make targets whose results are recorded in doc/:
`make crossings` (the crossing corners), `make sweep` (compression curves in
both modes), `make unswitched` (the front end with Msw removed) and
`make plots`, which draws the datasheet plots doc/compression.png and
doc/s11.png from the sweep and a match run. The plots are generated files.

## Folders

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top level kanrix.spice |
| benches/ | ngspice decks, their shared stimulus, and the configurations run outside CI |
| scripts/ | fit.py (IF fit), gmid.py (gm/ID tables) |
| signoff/ | kanrix.limits.toml (copy of the locked limits), kanrix.toml, pending |
| tests/ | tests of the measurements and bench wiring, cases/, faults/ |
| doc/ | datasheet, design review table, design notes, crossing runs |
