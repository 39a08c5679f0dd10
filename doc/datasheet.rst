==========================================
Kanrix 2.4 GHz direct-conversion front end
==========================================

1 Description
=============

Kanrix is a 2.4 GHz ISM receive front end for an industrial wireless sensor
chip on SKY130 (1.8 V devices). A cascode common-source LNA with inductive
degeneration drives the RF gates of two double-balanced Gilbert mixers that
share one RF node (rf). The mixers take a quadrature LO of 400 mV peak
differential and give differential I and Q outputs at the IF, which are
AC-coupled through MIM capacitors into res_xhigh_po bias resistors.

The front end has three gain modes. In low-gain mode one NMOS (Msw) at the
mixer RF gates shunts the LNA load through a MIM capacitor, so the gain and
the swing at the RF pairs drop together in one step. In mid-gain mode a
mostly resistive branch shunts the same node for a step near 7 dB. A
constant-gm beta-multiplier with start-up biases every block, and the
enable pin powers everything down, to tens of nA at the sign-off corners of
section 3. With fast silicon at 105 C the standby current rises above the
0.5 uA of the standby row (section 6.1). At enable a one-shot opens a
settle window, during which each IF pin is joined to a low-resistance copy
of the output common-mode divider, so the pins settle within 2 us.

A low-power mode halves the LNA and mixer currents for a short, strong
link. It lives in the bias alone, where the LNA reference and the mixers'
tail reference each have a second leg that low_power turns off by its gate,
so the drawn core is unchanged. It combines with each gain mode, which gives
six operating points, and takes the supply power at tt from 3.40 to
1.85 mW.

Every block but the coils is drawn and extracted: the core (both mixers,
the gain switch and their MIM capacitors), the LNA, the bias and the
high-pass. Unless a section says otherwise, every figure comes from
``signoff run signoff/kanrix.toml`` or from ``signoff sim
signoff/kanrix.toml BENCH --corner CORNER``, which runs each bench as the
whole run does, with all four blocks simulated from their extracted
layouts. The coils are lumped models. The figures of the Python model come from the model
bench of the same run, at the same corners, and are marked as the model's
(section 11).

2 Pins
======

The pins of the top-level subcircuit kanrix are listed below. Digital pins
are static CMOS levels, and every bench drives them through 1 kohm with
1 ns edges.

==========  =========  ==========================================================
Pin         Direction  Description
==========  =========  ==========================================================
rfin        input      50 ohm RF port, 2.400 to 2.4835 GHz, DC-blocked on chip
lo_ip       input      I LO, 200 mV peak from 50 ohm, AC-coupled on chip
lo_in       input      I LO, opposite phase
lo_qp       input      Q LO, lagging the I LO by 90 degrees
lo_qn       input      Q LO, opposite phase
low_gain    input      1 selects the low-gain mode, whatever mid_gain is
mid_gain    input      1 selects the mid-gain mode while low_gain is 0
low_power   input      1 halves the LNA and mixer currents, changes only while enable is 0
enable      input      0 powers every block down, the vcm divider included
if_ip       output     I output, AC-coupled, biased at vcm, 1 pF load
if_in       output     I output, opposite phase
if_qp       output     Q output, leading I by 90 degrees for RF above the LO
if_qn       output     Q output, opposite phase
vdd         supply     1.62 to 1.98 V
vss         supply     ground
==========  =========  ==========================================================

3 Operating corners
===================

The sign-off corners below pair slow silicon with low resistance and
capacitance and fast silicon with high, which is where the conversion gain,
the gain step and the IF pole are worst. The other pairings are covered by
the crossing runs of section 14.3.

=========  =======  ======  ======  ===========
Corner     Process  Supply  Temp.   Res and cap
=========  =======  ======  ======  ===========
tt         tt       1.80 V  27 C    nominal
ss_hot     ss       1.62 V  105 C   low
ss_cold    ss       1.62 V  -40 C   low
ff_cold    ff       1.98 V  -40 C   high
=========  =======  ======  ======  ===========

4 Electrical characteristics
============================

4.1 With every block extracted
------------------------------

The table below gives every row at every corner, with the core, the LNA,
the bias and the high-pass extracted, from one ``signoff run
signoff/kanrix.toml`` on the netlists of commit d2156f7 (SIGNOFF PASS,
every row met and every fault caught). The one-shot's timer was then
shortened from 27 to 26 um (design notes, section 8.6), and the rows that
it moves (the wake, wake_mc, enable and mode benches) are given from
``signoff sim signoff/kanrix.toml BENCH`` at each corner on the final
netlists, the mode bench at its final 31.25 ps step. Conversion gain is the
fitted differential IF amplitude over the fitted RF amplitude at the port,
with a 2.441 GHz tone at -60 dBm and the LO at 2.421 GHz (20 MHz IF),
fitted over 200 ns after 50 ns of settling. Gains and steps are the worse
of I and Q.

=====================================  ==============  ======  ======  =======  =======
Row                                    Limit           tt      ss_hot  ss_cold  ff_cold
=====================================  ==============  ======  ======  =======  =======
Conversion gain, high gain (dB)        at least 13     25.26   26.16   24.90    24.51
Conversion gain, mid gain (dB)                         18.36   19.55   17.85    17.53
Conversion gain, low gain (dB)                         4.24    8.49    4.55     0.75
Gain step (dB)                         at least 12     21.01   17.67   20.34    23.74
Mid-gain step (dB)                     5 to 10         6.90    6.61    7.05     6.97
Gain step, port to rf, AC (dB)         at least 12     21.30   17.85   20.56    24.14
Mid-gain step, port to rf, AC (dB)     4 to 11         7.07    6.72    7.18     7.21
Low-gain gain, -34 less -50 dBm (dB)   within 1        0.002   -0.003  -0.001   0.009
Mid-gain gain, -30 less -50 dBm (dB)   within 1        -0.47   -0.39   -0.57    -0.61
rf swing at -34 dBm, low gain (mV)                     6.0     8.9     6.3      4.5
rf swing at -30 dBm, mid gain (mV)                     49.1    50.6    46.3     49.6
S11 worst in band, three modes (dB)    at most -9      -18.44  -23.26  -20.29   -15.28
LNA noise figure, high gain (dB)       at most 6       3.91    4.57    3.15     3.22
LNA noise figure, mid gain (dB)                        4.28    4.91    3.48     3.55
LNA noise figure, low gain (dB)                        5.72    6.03    4.63     4.67
Supply power, high gain (mW)           at most 4.9     3.41    4.37    2.97     2.79
Phase by which Q leads I (deg)         85 to 95        89.89   89.98   89.99    89.70
I/Q gain error, nominal (dB)                           0.001   -0.002  0.000    0.017
Start-up current ratio                 0.95 to 1.05    1.000   1.000   1.000    1.000
LNA reference current (uA)                             18.1    26.0    18.3     13.4
Least LNA port resistance (ohm)        at least 0      0.36    0.40    0.43     0.33
Mixer tail, Vds less Vdsat (mV)        at least 50     104.6   101.5   78.2     108.0
Mixer stack, Vds less Vdsat (mV)       at least 50     169.7   133.7   132.8    193.2
Gain after a mode change, less (dB)    within 1        0.009   0.006   0.007    0.029
Fall of vrfb at a mode change (mV)     at most 100     1.9     1.1     0.8      3.8
Gain 1 us after enable, less (dB)      within 1        -0.056
Largest IF pin error 2 us after (mV)   at most 5       1.65    2.89    2.43     0.99
Standby current, enable low (uA)       at most 0.5     0.0296  0.0548  0.0008   0.0296
Supply power over the window (mW)      at most 4.9     3.77    4.08    3.35     3.43
Low power: conversion gain (dB)        at least 13     16.48   18.05   16.34    15.25
Low power: step, port to rf (dB)       at least 12     21.30   17.83   20.56    24.15
Low power: -34 less -50 dBm (dB)       within 1        0.006   -0.004  0.004    0.020
Low power: S11, three modes (dB)       at most -9      -16.78  -17.70  -17.45   -14.46
Low power: LNA noise figure (dB)       at most 6       4.96    5.67    4.06     4.14
Low power: tail margin (mV)            at least 50     170.2   188.3   132.2    159.9
Low power: stack margin (mV)           at least 50     209.0   181.2   175.5    220.7
Low power: pin error 2 us after (mV)   at most 5       0.80    1.70    2.01     0.31
Low power: supply power (mW)           at most 2.0     1.861   2.383   1.619    1.525
Pin error, 20 mismatch samples (mV)    at most 5       3.95
Model gain less transistors (dB)       within 1        0.42    0.24    0.34     0.59
IF pole, model (MHz)                   at least 60     84.0    94.2    101.2    75.6
High-pass corner, model (kHz)          at most 25      12.1    19.1    13.7     8.0
Low-gain IIP3, DC-curve model (dBm)    stretch, -26    4.6     -4.3    3.5      -5.0
DSB noise figure, model estimate (dB)  stretch, 10     6.2     6.8     5.1      5.3
=====================================  ==============  ======  ======  =======  =======

The last five rows are figures of the model (section 11), fed by block runs
with every block extracted. The low-gain IIP3 is the model's estimate from
DC curves, which a two-tone run of the transistors at tt does not bear out
(section 11.3). Rows marked low power hold the same figures with
low_power high (section 7). Supply power, the power over the settle window,
the low-power supply power, the mismatch run of the pin error and the gain
after enable are rows at tt alone, and the other corners are printed for
information. The AC steps, the mixer headroom, the mode-change, the wake and
the low-power rows are the project's own (sections 5 to 9). The least
port resistance is the real part of the impedance seen into rfin and into
the LNA output from 0.1 to 20 GHz in both modes. Its minimum lies at
20 GHz, where the 100 fF of the pad shunts the port. The I/Q gain
imbalance with mismatch is given in section 10.

With mid_gain tied low, the pin changes no figure. Every bench at tt
printed the same figures, to the last digit, before and after the pin was
added (``make typical`` on both commits, before the mid branch was drawn).

4.2 Schematic beside the extracted blocks
-----------------------------------------

The table below gives the same rows from the schematics of every block,
from ``signoff sim signoff/kanrix.toml BENCH --schematic`` at every corner
on the same netlists as section 4.1 with the one-shot's 26 um timer. No
block's schematic carries wire loads, because they were removed for LVS.
The headroom and mode benches read nets by the flat names of the extracted
core (xmix_i_tail), so they do not run on the schematic, and their rows
here are missing. The iq_model bench was not run on the schematic in this
release. The worst of the 20 mismatch samples of the wake_mc bench on the
schematic is 3.29 mV (seed 12).

====================================  ======  ======  =======  =======
Row (schematic)                       tt      ss_hot  ss_cold  ff_cold
====================================  ======  ======  =======  =======
Conversion gain, high gain (dB)       24.68   25.81   24.81    23.24
Conversion gain, mid gain (dB)        19.41   20.69   19.28    18.05
Conversion gain, low gain (dB)        5.76    10.00   6.33     1.88
Gain step (dB)                        18.92   15.81   18.49    21.36
Mid-gain step (dB)                    5.27    5.12    5.53     5.20
Gain step, port to rf, AC (dB)        18.79   15.71   18.36    21.27
Mid-gain step, port to rf, AC (dB)    5.15    5.04    5.40     5.06
Low-gain gain, -34 less -50 dBm (dB)  -0.002  -0.004  -0.005   0.004
Mid-gain gain, -30 less -50 dBm (dB)  -0.49   -0.41   -0.62    -0.60
S11 worst in band, three modes (dB)   -18.24  -15.81  -18.00   -21.38
LNA noise figure, high gain (dB)      3.67    4.27    2.90     3.04
LNA noise figure, mid gain (dB)       4.01    4.60    3.20     3.37
Supply power, high gain (mW)          3.40    4.48    3.09     2.66
Phase by which Q leads I (deg)        90.04   90.01   90.00    90.04
Start-up current ratio                1.000   1.000   1.000    1.000
Gain 1 us after enable, less (dB)     -0.051
Largest IF pin error 2 us after (mV)  1.47    2.37    1.97     1.02
Standby current, enable low (uA)      0.0292  0.0545  0.0004   0.0292
Supply power over the window (mW)     3.95    4.71    3.68     3.38
Low power: conversion gain (dB)       16.38   18.17   16.97    14.39
Low power: step, port to rf (dB)      18.56   15.53   18.17    20.98
Low power: -34 less -50 dBm (dB)      -0.006  -0.007  -0.006   0.007
Low power: S11, three modes (dB)      -15.00  -13.78  -15.59   -16.16
Low power: LNA noise figure (dB)      4.61    5.25    3.68     3.91
Low power: pin error 2 us after (mV)  0.51    1.19    1.34     0.23
Low power: supply power (mW)          1.854   2.452   1.689    1.449
Model gain less transistors (dB)      -0.09   -0.12   -0.12    -0.05
IF pole, model (MHz)                  103.7   117.0   125.4    93.0
High-pass corner, model (kHz)         12.7    20.1    14.4     8.3
====================================  ======  ======  =======  =======

The extracted front end gains 0.1 to 1.3 dB in high-gain mode over its
schematic, 1.9 to 2.4 dB of step and 1.5 to 1.8 dB of mid-gain step. The
tank at lna_out and rf was tuned with the estimated wire loads of the first
cut (about 55 fF on rf and the shunt node), which the schematic has lost,
while the extraction puts about 61 fF on rf and 18 fF on lna_out. On the
first cut, the conversion bench at tt gave 0.5 dB more high-gain gain and
0.5 dB less low-gain gain with the core's wire loads than without them,
which accounts for about half of the difference in step. The rest was not
traced. The extracted LNA's noise figure lies 0.18 to 0.30 dB above its
schematic's, because of the 47 fF of wiring on M1's gate (design notes,
section 7.3). The bottom plates of C_hp lower the IF pole by 17 to 24 MHz,
and Magic's excess plate capacitance lowers the high-pass corner by 4 to 5%
(section 13.4).

5 Gain modes
============

5.1 Operation
-------------

In high-gain mode the Msw gate is held at vss. Msw is then off, and the LNA
load is its tank in parallel with R_B (about 450 ohm, res_high_po), which
also biases rf from vrfb. In low-gain mode the gate goes to vdd and Msw
shunts rf to vss through Csw (5.8 pF as four 27 um MIM units, 13 ohm at
2.44 GHz). Its on resistance, from an operating point of Msw alone with
10 mV across it in the first cut, is 24 ohm at tt, 37 ohm at ss_hot, 23 ohm
at ss_cold and 17 ohm at ff_cold. A bleed resistor of 54 kohm (four
res_high_po units) holds the node between Csw and Msw at vss, so the mode
change moves no DC level.

In mid-gain mode a second shunt joins rf to vss. It is C_mid (one 27 um MIM
unit, -j43 ohm at 2.44 GHz) in series with R_mid (175 ohm, res_high_po
5.73/1.85) and the mid switch (nfet_01v8_lvt 20/0.15). Its sizing gave the
switch 30 ohm at tt, 55 ohm at ss_hot and 19 ohm at ff_cold, and the branch
about 205 - j43 ohm at tt against the 260 to 290 ohm that rf sees in
high-gain mode, but those sizing runs were not recorded. The branch is kept
mostly resistive, because a capacitive shunt detunes the tank and tilts the
gain across the band instead of lowering it, and most of it is R_mid, so
that the switch's spread moves the step little. A NOR of low_gain and the
inverted mid_gain drives the mid switch, so low_gain takes precedence and
the low-gain mode keeps exactly its own shunt. The node between C_mid and
R_mid has its own 54 kohm bleed.

The table below gives the modes.

==========  ==========  ==========  ==========================================
low_gain    mid_gain    Mode        Shunt at rf
==========  ==========  ==========  ==========================================
0           0           high gain   none
0           1           mid gain    C_mid, R_mid and the mid switch
1           0 or 1      low gain    Csw and Msw
==========  ==========  ==========  ==========================================

The mid-gain step is 6.6 to 7.1 dB in conversion gain and 6.7 to 7.2 dB
from the port to rf (section 4.1). The schematic alone gives 1.4 to 1.7 dB
less, because the tank is tuned for the extracted capacitance on rf. At
-30 dBm the mid-gain gain lies 0.43 to 0.63 dB below its value at -50 dBm,
with rf swinging about 50 mV.

The input match in the three modes at tt, from the match bench, is plotted below
(the band is shaded, and the dotted line is the -9 dB limit).

.. image:: s11.png

5.2 Switched against unswitched
-------------------------------

The table below sets the front end beside the same circuit with Msw, Csw
and the bleed resistor removed, from ``make unswitched`` in the first
release, before the mid-gain branch was added. It was not run again. The
variant has no layout, so both columns come from the schematic. With the
switch removed the high- and low-gain modes are one mode.

=========  ==================  ===============  ====================  ===============
Corner     Step, switched      Step, removed    -34 less -50 dBm,     -34 less -50 dBm,
                                                switched              removed
=========  ==================  ===============  ====================  ===============
tt         18.73 dB            0 dB             -0.002 dB             -0.54 dB
ss_hot     15.64 dB            0 dB             -0.005 dB             -0.46 dB
ss_cold    18.33 dB            0 dB             -0.005 dB             -0.74 dB
ff_cold    21.16 dB            0 dB             0.005 dB              -0.60 dB
=========  ==================  ===============  ====================  ===============

Without the switch, rf swings 52 to 57 mV at -34 dBm, against 4.7 to 10.0 mV
with it. Note that the high-gain mode of this design is more linear than the
specification's description of about -42 dBm, so the removed switch still
holds the -34 dBm point within 1 dB at every corner, with 0.26 dB to spare
at ss_cold.

5.3 Compression curves
----------------------

The curves below come from ``make sweep`` with the core extracted, on the
second release's netlists (vrfb replica at 100 uA, no low-power legs), and
were not run again for the third release or with every block drawn. With
every block extracted the full-power gains at -60 dBm lie 0.4 to 0.7 dB
below the core-only figures of section 7.2 (section 4.1). The plot is
drawn by ``make plots`` (scripts/plots.py), which also draws the S11 plot
of section 5.1, the IF response of section 11.4 and, through ``make
layout_plots``, the layouts of section 13. The sweep runs one 250 ns transient for each RF power in each
of the three gain modes at each sign-off corner. The dotted curve is the
same sweep at tt with Msw, Csw and the bleed resistor removed (``make
sweep_removed``, schematic, because the variant has no layout). It is drawn
from the high- and low-gain runs only, because the variant keeps the
mid-gain branch. The thin black lines are the model's high- and low-gain
curves at tt (section 11.4). The model has no mid-gain mode, so mid gain
has no model curve.
The input 1 dB compression point is the available power at the port where
the worse of I and Q has fallen 1 dB below its value at the lowest power.

.. image:: compression.png

The table below gives the compression points as ``make sweep`` printed
them, with the core extracted.

=========  ==============  ==============  ==============
Corner     P1dB, high      P1dB, mid       P1dB, low
           gain            gain            gain
=========  ==============  ==============  ==============
tt         -34.248 dBm     -27.225 dBm     -14.163 dBm
ss_hot     -33.246 dBm     -26.551 dBm     -16.395 dBm
ss_cold    -35.213 dBm     -28.294 dBm     -15.71 dBm
ff_cold    -34.993 dBm     -28.19 dBm      -10.326 dBm
=========  ==============  ==============  ==============

The mid-gain mode lifts the compression point by 6.7 to 7.0 dB, close to
its gain step, and the low-gain mode by 17 to 25 dB. The mid-gain sweep
runs from -50 to -18 dBm in steps of 3 to 4 dB near the point, which puts
its last power at least 8.5 dB past the point at every corner. The
low-gain sweep runs to -6 dBm, because at ff_cold the gain has not fallen
1 dB at -14 dBm. With the switch removed, the front end has one gain of
24.444 dB at tt and compresses 1 dB at -31.676 dBm (schematic), so the
switched low-gain mode holds 1 dB up to 17.5 dB more power. The switched
high-gain point at tt (-34.248 dBm) comes from the extracted core, with
about 1.4 dB more gain than this schematic run, and the two were not
compared on one netlist.

6 Power-down, wake-up and mode changes
======================================

6.1 Power-down
--------------

With enable low every block is off, the vcm divider included. Each leg of
the divider has an lvt switch between its resistor and vcm, so the two legs
drop the same and vcm stays at the resistor ratio when enabled. In
power-down a keeper of two diode-connected pfets (about 15 nA at tt) holds
vcm and the pins near vdd/2, so that the settle window only has to remove
the mixers' step. A second keeper holds vcm_fast likewise.

At the sign-off corners the supply current with enable low is at most
0.055 uA, at ss_hot (section 6.3). With fast silicon at 105 C it rises
above the 0.5 uA of the standby row. This was seen in an operating point
of the whole front end that is not among the project's benches, in which
the devices that stay powered leak below threshold: the keepers of vcm and
vcm_fast, the one-shot's source inverter, the window gate and the mode and
enable buffers. The wake bench, which gives the standby row, runs at the
sign-off corners alone and not at the crossings of section 14.3, so no
figure is given for that case, and signoff/pending lists it.

6.2 Settle window
-----------------

The IF pins return to vcm through R_hp only (R_hp C_hp near 12 us), while
the mixer outputs step down by about 0.1 V when their current returns. A
one-shot in the bias opens a settle window at enable. During the window an
lvt switch (30/0.15 um, body on vcm_fast in an isolated p-well) across each
R_hp joins its pin to vcm_fast, which a low-resistance copy of the divider
drives (two 1.2 kohm res_high_po legs with 207 um lvt switches, 0.73 mA at
tt). A dummy of two thirds of the switch on each pin, driven by the
complement of the window, takes back most of the switch's charge. The
source's gate crosses half the supply 5.5 to 12.9 ns after the switches'
and falls slowly, so that they open against a held vcm_fast.

The window is timed by a current of a res_high_po leg of the bias, (vdd -
Vsg)/R, into one 27 um MIM unit, and closes when the ramp crosses an
inverter. It therefore scales with R*C, as the settling of vrfb through the
core's gain-switch bleed does. vrfb sets the last millivolts of the mixer
outputs. Its replica runs at 25 uA, and a boost unit of 75 uA at the same
current density (its own pfet from pgate, RF-pair slice and tail resistors)
is joined to vrfb while the window is open, so that vrfb settles within the
window at every corner (design notes, sections 4.9 and 4.11). The join is a
transmission gate of an nfet (4/0.15 um) and an lvt pfet (24/0.35 um). It
turns off when the window closes, 5.5 to 12.9 ns before the boost unit's
gate is pulled to vdd, so it carries only the two units' difference. After the
window the boost unit draws no current.

Each pin keeps vcm_fast's level when the window closes and returns to the
divider's level only with R_hp C_hp, so the two levels must agree under
mismatch too. Both dividers are sized from the res_high_po mismatch for a
sigma of their level difference of at most 1.4 mV, as the table below
gives. The sigma is computed with the plan review's body coefficient of
3.47%/sqrt(W*L) and, in the last column, with the kit's own 2.06%/sqrt(W*L)
(models_global.spice of the kit's combined models), both with the kit's head
term of 6.3%/sqrt(W) (design notes, section 4.12).

==============  =====================================  ==========  ==========
Divider         Each leg                               Resistance  Area
==============  =====================================  ==========  ==========
vcm divider     three chains of three 0.35 x 300 um    280 kohm    945 um2
window source   two chains of two 5.73 x 20 um         1.21 kohm   458 um2
==============  =====================================  ==========  ==========

The sigma of the difference of the two levels at 1.8 V is 1.28 mV with the
review's coefficient and 0.83 mV with the kit's, against 3.03 and 1.92 mV
with the single units of the second release.

6.3 Figures
-----------

The table below gives the wake figures at each corner from ``signoff sim
signoff/kanrix.toml wake`` on the final netlists (every block extracted,
the one-shot's 26 um timer, RF and LO held, enable rising through 1 kohm with a
1 ns edge from the powered-down operating point). The bench wakes the front
end once in full power and once in low power. The window source's level is
the mean of vcm_fast over the 35 ns before the close, less vcm at the
enabled operating point, and vrfb is read 5 ns before the close, less its
enabled level. Each pin's step at the close is the change across its
coupling capacitor (pin less mixer output) from 5 ns before to 30 ns after
the close. The on-resistance is that of a shadow switch in the bench at the
pins' level. The power after the window is the mean over the 200 ns before
the pins are read.

======================================  ==============  ======  ======  =======  =======
Figure                                  Limit           tt      ss_hot  ss_cold  ff_cold
======================================  ==============  ======  ======  =======  =======
Window length (us)                                      0.858   0.770   0.974    0.935
Window close after enable (us)          before 1.0      0.861   0.773   0.977    0.937
Settle switch on-resistance (ohm)                       71.5    151.6   137.4    38.0
Window source less divider (mV)                         -0.41   -1.01   -1.13    -0.34
vrfb before the close, less (mV)                        -11.5   -11.7   -5.0     -12.5
Step at close, if_ip and if_qp (mV)                     -1.12   -0.41   -0.82    -0.67
Step at close, if_in and if_qn (mV)                     -1.11   -0.41   -0.81    -0.66
Largest pin error 2.0 us after (mV)     at most 5       1.65    2.89    2.43     0.99
Standby current, enable low (uA)        at most 0.5     0.0296  0.0548  0.0008   0.0296
Supply power over the window (mW)       at most 4.9 tt  3.77    4.08    3.35     3.43
Supply power after the window (mW)                      3.407   4.365   2.968    2.786
Low power: window source less (mV)                      -0.13   -0.66   -1.04    -0.02
Low power: vrfb before the close (mV)                   -11.5   -11.6   -5.0     -12.6
Low power: pin error 2.0 us (mV)        at most 5       0.80    1.70    2.01     0.31
Low power: power over the window (mW)                   2.58    2.73    2.35     2.40
Low power: power after the window (mW)  at most 2.0 tt  1.861   2.383   1.619    1.525
======================================  ==============  ======  ======  =======  =======

The window source's level is read while the pins still draw their last
settling current, so part of it is that current's drop. The pin error has
its least margin at ss_hot (2.11 mV), where the window is shortest. The
supply power over the window is its average from the window's opening,
when the rest of the front end is still starting. With the window held
closed (fault settle_removed) the pins sit 74 to 142 mV from their level
2.0 us after enable.

The row wake_settle_mc repeats the full-power wake-up over 20 fixed-seed
mismatch samples at tt (the wake_mc bench, signoff's seeds 1 to 20, each a
fresh draw of the kit's mismatch). With every block extracted and the
26 um timer, the worst pin error is 3.95 mV (seed 8) against 5 mV, and
the worst differential IF offset 2.0 us after enable is 0.33 mV (seed 7)
(``signoff sim signoff/kanrix.toml wake_mc --corner tt``). It was 1.87 mV
(seed 7) with the core alone drawn, and the samples of the third release's
netlists are in the design notes, section 4.12. The
picture below shows the pins at tt with and without the window (`make
wake_plot`, full power, on the third release's netlists with the core alone
extracted, not run again).

.. image:: wake.png

After enable rises with RF and LO running, the high-gain gain 1.0 us after
the edge lies 0.056 dB from its enabled value, and the IF common mode lies
0.30 mV from its settled level at the fit window (enable bench at tt on the
final netlists, every block extracted). With the core alone extracted and
the 100 uA replica they were 0.010 dB and 0.2 mV. The enabled supply power
at tt is 3.41 mW with the LO running (conversion bench of the sign-off run
of section 4.1).

6.4 Mode changes
----------------

The mode bench enables the front end in high-gain mode from power-down,
with RF and LO held until 1.4 us. It changes to mid gain at 1.52 us and to
low gain at 2.27 us, and fits the IF 0.5 to 0.7 us after each change, so
that no fit reaches the next change. Its reference gains come from runs
that start in each mode from the enabled operating point. After each change
the gain lies within 0.029 dB of its settled value (ff_cold), and vrfb
falls by at most 3.8 mV (ff_cold) in the 0.75 us after the change, against
2.6 mV with the 100 uA replica, because the 25 uA replica alone holds vrfb
after the window. At the change to mid gain vrfb rises by at most 0.46 mV
(mode bench on the final netlists, every block extracted).
Without the bleed resistor vrfb fell by 232 to 258 mV and the mixer tail
node by up to 152 mV at the change to low gain, which stopped the mixers for
about 0.1 us (design notes, section 2.4).

7 Low-power mode
================

7.1 Operation
-------------

With low_power high the LNA and both mixers run at half their current, in
each of the three gain modes. The mode is made in the bias alone, so the
drawn core keeps its layout and LVS. The beta-multiplier loop stays at
25 uA and its start-up is unchanged. The LNA reference is two equal
pfet legs from pgate (7.34/1 um each, two fingers), and the mixers' tail
reference is its own diode vbn_mix (the size of the loop's vbn diode) fed
by two pfet legs from pgate (10/1 um each, two fingers). The core's vbn port takes vbn_mix, so
both tails follow it, and the vbp reference hangs on vbn_mix too, so each
bleed source stays at a quarter of its tail. One leg of each reference has
its gate on pgate_sw, which a transmission gate joins to pgate in full power
and a small pfet pulls to vdd in low power. A leg therefore turns off by its
gate, with no series device in its drain to cost headroom at ss_cold.

The vrfb and vlo replicas keep their current in low power, because each
replica's output is a Vgs plus its current through a resistor, and a
replica at half current would lower vrfb by about 0.15 V and take the
tails out of saturation. With the replicas unchanged, vrfb stays within
0.1 mV of its full-power level and the tails gain headroom (section 9).

low_power must change only while enable is low. A change while enabled
moves each mixer's load drop by about 75 mV, and the IF pins follow it
through C_hp and return to vcm only with R_hp C_hp (about 12 us). The
settle window at the next enable settles them, as it does at every wake-up.

7.2 Operating points
--------------------

The table below gives the six operating points at each corner, with the
core alone extracted, on the netlists of the third release before the LNA,
the bias and the high-pass were drawn (``make low_power`` was not run again
with them drawn, and section 4.1 gives the figures that CI checks with
every block extracted). Gain is the worse of I and Q at -60 dBm, the step is the
high-gain gain less that mode's gain, and compression is the gain at a
mode's test level less its small-signal gain: -40 against -60 dBm in high
gain, -30 against -50 dBm in mid gain and -34 against -50 dBm in low gain.
Power is the supply power with the LO running, which the gain switch does
not change. The figures come from the sign-off run of section 4.1 where
CI holds a row or prints a figure, and the rest (the low-power mid- and
low-gain gain and power, and the high-gain and low-power mid-gain
compression) from one ``make low_power`` run on the same netlists, whose
low-power high-gain gain and power equal the sign-off run's at every
corner.

=======  ==========  =========  =========  =======  ========  ===========  ==========
Corner   Point       Gain (dB)  Step (dB)  NF (dB)  S11 (dB)  Compr. (dB)  Power (mW)
=======  ==========  =========  =========  =======  ========  ===========  ==========
tt       full, high  25.79                 3.75     -23.21    -0.244       3.40
         full, mid   18.85      6.94       4.09     -21.25    -0.511       3.40
         full, low   4.70       21.09      5.49     -20.11    -0.001       3.40
         low, high   17.18                 4.71     -17.01    -0.135       1.85
         low, mid    10.23      6.95       5.28     -16.33    -0.338       1.85
         low, low    -3.93      21.11      7.36     -15.88    -0.003       1.85
ss_hot   full, high  26.62                 4.34     -19.05    -0.198       4.46
         full, mid   19.99      6.63       4.67     -18.05    -0.431       4.46
         full, low   8.91       17.71      5.74     -17.47    -0.004       4.46
         low, high   18.75                 5.33     -15.67    -0.121       2.44
         low, mid    12.13      6.62       5.83     -15.18    -0.310       2.44
         low, low    1.06       17.69      7.37     -14.87    -0.008       2.44
ss_cold  full, high  25.56                 2.98     -22.35    -0.318       3.05
         full, mid   18.49      7.07       3.29     -20.90    -0.627       3.05
         full, low   5.18       20.38      4.37     -20.09    -0.003       3.05
         low, high   17.33                 3.77     -17.46    -0.177       1.67
         low, mid    10.26      7.07       4.29     -16.91    -0.417       1.67
         low, low    -3.06      20.39      5.95     -16.55    -0.003       1.67
ff_cold  full, high  24.90                 3.14     -19.72    -0.293       2.66
         full, mid   17.86      7.04       3.48     -20.71    -0.622       2.66
         full, low   1.03       23.85      4.61     -21.23    0.008        2.66
         low, high   15.68                 4.04     -17.20    -0.160       1.45
         low, mid    8.61       7.08       4.64     -16.90    -0.385       1.45
         low, low    -8.24      23.93      6.43     -16.41    0.016        1.45
=======  ==========  =========  =========  =======  ========  ===========  ==========

S11 is the worst over 2.400 to 2.4835 GHz. In low power M1 runs at half its
current, so its transconductance and the real part of the input impedance
fall, and S11 rises by 2.6 to 6.2 dB, to between -14.9 and -17.5 dB. The
noise figure in high gain rises by 0.8 to 1.0 dB, to at most 5.33 dB
(ss_hot). Compression is milder in low power, because the gain before the
RF pairs is lower (25 against 36 mV of swing at rf at -40 dBm, ss_cold).

7.3 Supply current by block
---------------------------

The table below splits the supply current at tt into its blocks, from
runs on the third release's netlists with the core alone extracted. With
every block extracted, the supply power at tt is 3.41 mW (section 4.1) and
the LNA draws 1.044 mA (model bench, section 11.3). The LNA
current is measured by the stability bench at the operating point through
an ammeter in series with the LNA output, and the mixers' current is the
sum of the two tail currents, which the headroom bench reads from its
shadow tail devices with the LO running. The bias current is estimated as
the whole supply current at the operating point, LO held, less the other
two, so it also holds the LNA reference current through Mb.

=========  ================  ===============  ==========
Block      Full power (mA)   Low power (mA)   Source
=========  ================  ===============  ==========
LNA        1.041             0.539            measured
Mixers     0.674             0.343            measured
Bias       0.172             0.148            estimated
Total      1.887             1.030            measured
=========  ================  ===============  ==========

In low power the LNA keeps 52% of its current and the mixers 51%. The bias
falls by 24 uA, about the current of the switched legs of the two
references and half of the vbp reference, while its replicas (25 uA for
vrfb after the window and 50 uA for vlo) stay as they are. The supply power
with RF and LO held falls from 3.40 to 1.85 mW at tt (lp_power, at most
2.0 mW). The vrfb replica, which runs at 25 uA after the settle window
instead of 100 uA (section 6.2), saves 0.13 mW at tt in both power modes
(3.52 to 3.40 mW in full power, design notes, section 4.11).

8 Start-up
==========

The start-up bench ramps vdd from 0 V in 1 us with enable low and raises
enable 1 us after the supply has settled. It reads the LNA reference
current 5 us after enable, and again after a start forced by a 10 uA, 1 us
pulse into the loop node vbn. The ratio is printed only when the forced
current lies within 40% of 20 uA and the start-up device carries less than
1% of the reference current at the end of both runs. The ratio is 1.000 at
every corner and crossing, and the start-up device carries at most 5 pA at
the sign-off corners (ss_hot).

Because the reference is constant-gm, its current follows the resistor and
the mobility. It spans 12.8 uA (ff_cold) to 26.4 uA (ss_hot), which leaves
about 6% of margin against the bench's window at each end. The low-power
legs hang on pgate outside the loop, so the loop and its start-up are the
same in both power modes, and the bench runs in full power.

9 Mixer headroom
================

The headroom bench runs the whole front end for 20 ns with the LO running
and takes, over the last 15 ns, the least Vds less Vdsat of every device of
both mixer stacks. It reads node voltages only, and each Vdsat comes from a
kit device of the same size in the bench whose terminals are driven to the
mixer device's node voltages, because the extracted core has no device
names to probe. The tail leaves at least 79.9 mV (ss_cold) and the RF
pairs, switches and bleed sources at least 135.0 mV (ss_cold). vrfb sits at
0.92 V (ff_cold) to 1.08 V (ss_hot), and the tail node at 0.19 to 0.30 V.
The bench runs again in low power, where the replicas keep their current,
so vrfb keeps its level while the tails and RF pairs carry half their
current. The tail then leaves at least 134.1 mV and the stack at least
177.7 mV (both ss_cold). The same shadows give each tail's current, which
section 7 uses.

10 Mismatch
===========

The I/Q gain imbalance is a row at tt over 40 fixed-seed mismatch samples.
The iq_model bench runs the extracted core alone for each sample, with the
bias held by ideal sources at the values of an operating point of the whole
front end, the LNA replaced by its output admittance, and each output
loaded by its high-pass and 1 pF. The quads are held fully one way and
then the other through the LO-gate bias ports (0.3 V apart), and an AC run
at 20 MHz gives each mixer's rf-to-IF transfer in each state. The model
(model/iq.py) takes each mixer's gain as 2/pi times the mean of the two
states' magnitudes and prints 20*log10(G_Q/G_I).

The table below gives the spread of the 40 samples. The extracted row comes
from the sign-off run of section 4.1. The schematic row comes from
``signoff sim signoff/kanrix.toml iq_model --corner tt --schematic`` on the
second release's netlists and was not run again. The bench lists the core
alone, but its samples changed when the other blocks were drawn. The likely
cause, which was not checked, is that each sample's draws follow every
device of the netlist in turn. The worst extracted sample is now sample 24 (-0.262 dB), where it was sample 13
(0.151 dB) with the core alone drawn.

===================  ==========  =========  ===========  ==========
Core                 Mean        Sigma      Worst        Samples
                                                         within 0.6
===================  ==========  =========  ===========  ==========
extracted            -0.034 dB   0.094 dB   -0.262 dB    40 of 40
schematic            0.030 dB    0.078 dB   0.171 dB     40 of 40
===================  ==========  =========  ===========  ==========

The 0.6 dB limit lies about 6 sigma from the mean of the extracted core.
``make iq_check``
compares the model's spread with transient runs of the whole front end. It
runs the conversion bench over 20 mismatch samples at tt and takes the I/Q
gain error of each (the gain of Q less that of I).

The table below gives both spreads with the core extracted, from one
``make iq_check`` run, and from an earlier run of the same target on the
schematic of the core, both in the first release, before the mid branch
was added. They were not run again.

===========  =======================  ==========================  =======
Core         Model, 40 samples        Transient, 20 samples       Ratio of
             (mean, sigma)            (mean, sigma)               sigmas
===========  =======================  ==========================  =======
extracted    0.012 dB, 0.097 dB       -0.063 dB, 0.106 dB         0.92
schematic    -0.005 dB, 0.092 dB      -0.018 dB, 0.104 dB         0.88
===========  =======================  ==========================  =======

The two spreads agree within the sampling error of 20 and 40 samples (a
sigma from 20 samples is known to about 16%). The transient figure also
carries the mismatch of the LO paths and the quads at a running LO, which
the static-LO runs see only through the mean of the two states.

11 Model
========

11.1 Equations
--------------

The model (model/frontend.py) computes the front end's figures from block
parameters that its command bench, model (model/frontend_bench.py with the
decks of model/decks.py), measures at each corner. It follows the signal as
below, with every symbol measured and none taken from an earlier run.

=====================  =========================================================
Part                   Equation
=====================  =========================================================
LNA and match          S11 = (Z_in - R_s) / (Z_in + R_s), with Z_in at the port
RF node                A_rf = Gm / (Y_tank + Y_core) * k, in each mode
Mixer                  G_mix = (2/pi) * eta * gm_rf * R_L * abs(H_IF)
IF pole                f_IF = 1 / (2 pi R_L C_IF), C_IF = C_out + C_in,hp
High-pass              H_HP = j w R_hp C_hp / (1 + j w R_hp C_node)
R_hp                   R_hp = R_sim (1 + tc1 dT + tc2 dT^2), dT from the kit's tnom
Conversion gain        G = abs(A_rf) * G_mix * abs(H_HP)
Noise, by Friis        F_DSB = F_rf + N_mix / (2 S_src abs(A_e)^2 G_c^2)
Compression            G(P) = G * c_LNA(v_gs) * c_pair(v_rf), c the describing function of each DC curve
IIP3                   third-order terms of M1 and of the RF pair, joined by the linear gain between them
I/Q error              model/iq.py, from each mixer's static transfers in both held states
=====================  =========================================================

Gm is the LNA's output current into a short over the port voltage, Y_tank
the admittance at lna_out of the LNA output, Ld and the wiring, Y_core the
core's input admittance at lna_out in each mode and k the C_c divider from
lna_out to rf. gm_rf and R_L come from AC runs of the core with the quads
held, and eta, the switching efficiency, from a transient of the core alone
with the LO running and the LNA as a Norton source. F_rf is the noise factor
of the port to rf (A_e is that gain from the source's EMF), S_src the
source's noise at 290 K, G_c the conversion from rf to the IF pins and N_mix
the mixer's noise at the IF pins, to which the model adds the noise of R_hp
because ngspice leaves the res_xhigh_po body noiseless. ngspice also drops
that body's temperature coefficient, so the model takes tc1, tc2 and tnom
from the kit's res_xhigh_po model and evaluates them at the corner (tc1 is
-2.47e-3 at nominal resistance and -2.32e-3 at res low).

11.2 Block runs
---------------

The bench includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in each deck, so
the core is the extracted one, and wires the blocks from the elements of
circuits/kanrix.spice and the sources and loads of the benches' stimulus.
The table below lists its runs at one corner.

===============  =============================================================
Run              Measures
===============  =============================================================
LNA              operating point of the LNA and bias, Gm, Z_in and v_gs over
                 the port voltage with lna_out held, Y_tank with the port at
                 rest
LNA curve        M1's drain current against its gate-source voltage, DC, 0.5 V
                 each side of the operating point
core             Y_core and k in each mode at 2.441 GHz, the rf-to-IF transfer
                 at 20 MHz in both held states, the output admittance
pair curve       each mixer's output current against the rf gate voltage, DC,
                 0.4 V each side, outputs held
front noise      .noise of the LNA into rf with the core loading it
high-pass        R_sim, C_hp, C_node and the input capacitance, the kit's
                 coefficients at the corner, the output bias (checked at vcm)
mixer            250 ns transient of the core with the LO running (eta and the
                 LO swing at the quad gates)
mixer noise      .noise of each mixer at 1 MHz with the quads held at eight
                 offsets across a quarter period of that swing
front end        250 ns high-gain conversion transient of the whole front end,
                 the transistors' gain that the model is held to
===============  =============================================================

The noise figure is an estimate. A .noise run cannot see a running LO, so
the mixer's noise is the white part of its noise with the quads held,
averaged over the held offsets. The flicker of the RF pairs and bleed
sources is left out, because a running LO moves it to the LO frequency, and
the switches' flicker, which a running LO brings to the IF, is left out as
well. With the flicker of the held quads counted, the figure at tt was
15.2 dB (design notes, section 6.1).

The rows if_pole and highpass_corner are read from a second command bench,
passband (model/passband_bench.py), so that the fault hp_resistor_short,
which must fail the high-pass corner, reruns a short bench at each corner
instead of the whole model bench. It runs the LNA block's operating point
for the bias levels, the core run's output admittance with the quads held
and the high-pass run of the table above, and applies the IF-pole and R_hp
equations of section 11.1. Its two figures equal the model bench's at every
corner, because both share the same decks and code.

11.3 Figures at each corner
---------------------------

The table below gives the model's parameters and figures, from the model
bench of the sign-off run of section 4.1, with every block extracted. The
transistors' gain is that of the bench's own whole-front-end transient, the
worse of I and Q. The transistors' P1dB rows come from ``make sweep`` on
the second release's netlists and were not run again.

====================================  ======  ======  =======  =======
Figure                                tt      ss_hot  ss_cold  ff_cold
====================================  ======  ======  =======  =======
Conversion gain, model (dB)           25.72   26.45   25.28    25.13
Conversion gain, transistors (dB)     25.31   26.21   24.95    24.57
Model less transistors (dB)           0.42    0.24    0.34     0.59
Low-gain gain, model (dB)             4.49    8.71    4.80     1.04
Gain step, model (dB)                 21.23   17.74   20.48    24.09
Port to rf, high gain (dB)            21.61   21.44   21.09    21.80
Port to rf, low gain (dB)             0.39    3.70    0.60     -2.29
gm_rf (mS)                            2.49    3.25    2.93     1.99
R_L (ohm)                             1491    1328    1241     1659
C_IF (fF)                             1271    1271    1267     1268
eta                                   0.736   0.702   0.756    0.757
IF pole (MHz)                         84.0    94.2    101.2    75.6
R_hp as ngspice gives it (kohm)       599.1   508.1   509.3    688.9
R_hp with the kit's coefficient       596.2   422.6   591.9    814.1
(kohm)
C_node (pF)                           21.98   19.67   19.67    24.42
High-pass corner (kHz)                12.1    19.1    13.7     8.0
Noise figure, port to rf (dB)         3.92    4.58    3.15     3.22
DSB noise figure, estimate (dB)       6.19    6.84    5.14     5.31
IIP3, high gain (dBm)                 -22.3   -21.2   -22.8    -22.1
IIP3, low gain, DC estimate (dBm)     4.6     -4.3    3.5      -5.0
P1dB, high gain, model (dBm)          -33.5   -31.8   -34.1    -35.6
P1dB, high gain, transistors (dBm)    -34.2   -33.2   -35.2    -35.0
P1dB, low gain, model (dBm)           -11.8   -14.2   -13.1    -10.5
P1dB, low gain, transistors (dBm)     -14.2   -16.4   -15.7    -10.3
S11 at 2.441 GHz, model (dB)          -23.3   -27.3   -26.6    -19.3
====================================  ======  ======  =======  =======

The model covers full power alone, so its figures are those of the
full-power front end, and model_agreement is held there. The model of the
mid-gain and low-power modes is not built yet (section 15).

C_IF is 59 to 63 fF higher than in the first release. Each pin now carries
a settle switch and its dummy, whose junction and overlap capacitance,
estimated from their widths, is about that much, and C_hp passes it to the
mixer output at the IF. The IF pole at ff_cold fell from 93.4 to 88.3 MHz.
With the high-pass drawn, C_IF rises by another 182 to 186 fF, most of it
the bottom plates of C_hp (170 fF a pin), and the IF pole at ff_cold falls
to 75.6 MHz.
The transistors' compression points are those of section 5.3. The
low-gain IIP3 is the model's estimate from the DC curves of M1 and the RF
pair, which leave out M1's nonlinear input capacitance and Msw's on
resistance (section 11.4). A two-tone run of the transistors at tt does not
bear it out and gives a low-gain IIP3 several dB below the model's 4.6 dBm.
That run is not among the project's benches, so no transistor figure is
quoted. The I/Q gain error of the model is zero at
every corner without mismatch, and its spread is the iq_model row of
section 10.

11.4 Model against the transistors
----------------------------------

``make model_check`` (scripts/model_check.py) sets the model beside the
runs that CI does not make: the conversion gain against IF frequency from
``make if_response`` (high gain, tt, 1 to 60 MHz, the LO moved and the RF
fixed, each fitted over at least one IF period) and the compression curves
of ``make sweep`` at every corner. Both transistor runs use the extracted
core. The plot below gives the first, and the model's curves at tt are also
drawn in the compression plot of section 5.3.

.. image:: if_response.png

The table below gives the largest difference of each comparison, model less
transistors, over I and Q and every point of the curve. The model has no
mid-gain mode, so ``make model_check`` reports the mid-gain curves of the
sweep as not compared.

=========  ==================  ==================  ========================
Corner     Curve               Largest difference  At
=========  ==================  ==================  ========================
tt         IF response         +0.32 dB            5 MHz, Q
tt         high-gain curve     -1.01 dB            -28 dBm, I
tt         low-gain curve      +0.87 dB            -14 dBm, Q
ss_hot     high-gain curve     -0.46 dB            -28 dBm, I
ss_hot     low-gain curve      +0.72 dB            -6 dBm, Q
ss_cold    high-gain curve     -0.68 dB            -28 dBm, Q
ss_cold    low-gain curve      +1.33 dB            -6 dBm, I
ff_cold    high-gain curve     -1.40 dB            -28 dBm, I
ff_cold    low-gain curve      +1.44 dB            -14 dBm, Q
=========  ==================  ==================  ========================

The figures come from the ``make model_check`` run on the final netlists
(mid-gain branch, settle window and 100 uA vrfb replica). Over the IF band
the model sits 0.26 to 0.32 dB above the transistors, close to its offset
at 20 MHz (0.29 dB for I and 0.31 dB for Q). The droop from 20 to 60 MHz
is 1.20 dB in the model and 1.17 dB on the transistors.

In high-gain mode the model compresses more sharply than the
transistors beyond the 1 dB point, because its RF-pair curve is a DC curve
with the outputs held, in which the bleed sources cut a switch off at once,
while at 2.4 GHz the drain capacitance softens that edge. In low-gain mode
it compresses later, because it leaves out the nonlinear input
capacitance of M1 and the on resistance of Msw, which moves with the rf
swing.

12 Blocks
=========

The main devices of each block are summarised below. Every size carries its
reason beside it in the block's file under circuits/.

============  ================================================================
Block         Main devices
============  ================================================================
LNA           M1 nfet_01v8 208.8/0.35 (58 fingers), cascode 122.4/0.15, C_in
              4.0 pF (four 22.12 um MIM units), R_g 9.9 kohm res_high_po
              0.69/20.375, Lg 9.0 nH, Ls 1.05 nH, Ld 10.4 nH (Q = 8)
Bias          beta multiplier with K = 4 and 3.3 kohm res_high_po (1.41/13.03,
              25 uA loop at tt), start-up injector, LNA reference of two
              7.34/1 legs and mixer-tail reference vbn_mix of two 10/1 legs,
              one leg of each off in low power, vrfb replica at 25 uA over 2 x 21
              kohm and a 75 uA boost unit joined in the settle window, vlo
              replica at 50 uA, vcm divider (legs of 945 um2) with
              power-down switches and keeper, settle one-shot, window
              source (legs of 458 um2)
Gain switch   R_B 451 ohm res_high_po, Csw 5.8 pF (four 27 um MIM units), Msw
              nfet_01v8_lvt 30/0.15, bleed 54 kohm (four res_high_po
              0.35/12.5 units), two-inverter driver from low_gain, mid
              branch (C_mid one 27 um MIM unit, R_mid 175 ohm res_high_po
              5.73/1.85, nfet_01v8_lvt 20/0.15, bleed 54 kohm), NOR decoder
              of mid_gain and low_gain
Mixer         tail 64/0.5 (0.34 mA at tt, half in low power), RF pair
              48/0.15, bleed pfet 50/1 (a quarter of the tail each), quad 8/0.15, C_lo 1 pF, R_lo 10 kohm, R_L 1.5 kohm
              res_high_po 2.85 um wide
Core          C_c 2.9 pF (two 27 um units), vrfb decoupling 8.7 pF (six 27 um
              units), gain switch, I and Q mixers
High-pass     C_hp 20 pF (twelve 28.7 um MIM units), R_hp 599 kohm
              res_xhigh_po (0.69/190, folded in four), settle switch
              nfet_01v8_lvt 30/0.15 and dummy 20/0.15 on each pin
============  ================================================================

The high-pass corner is a row of the passband bench, which runs the
model's equations (sections 11.2 and 11.3). It is highest at
ss_hot, where the kit's coefficient takes R_hp from the 509 kohm that
ngspice gives to 424 kohm, and the corner to 19.9 kHz.

13 Layout
=========

Every block but the coils is drawn by a short gdstk script under layout/,
from the kit's own device cells that Magic's generators write at build
time and from transistor rows that the scripts draw from the kit's rules.
``make build`` runs each script, which writes build/gds/BLOCK.gds with the
block's subcircuit as its top cell, every port labelled on metal, and
build/lef/BLOCK.lef. The LEF holds the block's size, each pin on its own
metal and one obstruction a metal over the rest, and each block's origin
is its lower-left corner. The pictures of this section are drawn by ``make
layout_plots`` (part of ``make plots``) from the GDS files.

The table below gives the size of each drawn block. The IP less the coils
holds the core, the LNA, the bias and two high-pass blocks, 123,400 um2
(0.123 mm2) as the sum of the block outlines, before any top-level routing,
pads or coils.

=========  ==============================  ================  =========
Block      Script                          Size (um)         Area (um2)
=========  ==============================  ================  =========
Core       layout/core.py, mixer.py        250.9 x 144.5     36,260
LNA        layout/lna.py                   64.0 x 63.2       4,044
Bias       layout/bias.py                  149.1 x 176.8     26,369
High-pass  layout/highpass.py (two used)   222.2 x 127.6     28,348
=========  ==============================  ================  =========

Each block has its own configuration of kind analog (signoff/core.toml,
lna.toml, bias.toml and highpass.toml). Each gives zero errors in the kit's
KLayout deck and in Magic's full rules, an LVS match (dummies whose three
terminals share a net are dropped, and series resistors and parallel
devices are merged), a LEF that signoff's lef check finds true of the
layout, and its one row with that block alone extracted and the others
from their schematics. The table below gives each row from ``signoff run
signoff/BLOCK.toml`` on the final netlists.

=========  ===============================  ============  ======  ======  =======  =======
Block      Row                              Limit         tt      ss_hot  ss_cold  ff_cold
=========  ===============================  ============  ======  ======  =======  =======
Core       gain step (dB)                   at least 12   21.11   17.73   20.39    23.87
LNA        LNA noise figure (dB)            at most 6     3.91    4.55    3.12     3.24
Bias       start-up current ratio           0.95 to 1.05  1.000   1.000   1.000    1.000
High-pass  conversion gain, high gain (dB)  at least 13   24.62   25.76   24.77    23.16
=========  ===============================  ============  ======  ======  =======  =======

The high-pass configuration's gain lies 0.1 to 1.4 dB below that of
section 4.1, because the core, the LNA and the bias are schematics there
(section 4.2 sets the schematic beside the extracted front end).

13.1 Core
---------

The core measures 250.9 x 144.5 um, most of it MIM.

.. image:: core_layout.png

The mixers are mirror images about the centre line. Between them lie C_c,
Csw, R_B, Msw, the bleed resistor and the gate driver, so that rf reaches
both RF pairs by mirrored routes on metal 4. The decoder sits left of the
driver, and the mid switch, its bleed and R_mid lie right of the centre
line above the Msw row, with C_mid under Csw. The vrfb decoupling lies on
the outer side of each mixer, and the ports are labelled on metal at the
edges (lna_out and the bias lines on the left, the IF outputs at the top,
the LO, the LO-gate bias, low_gain and mid_gain at the bottom).

The matching structures of each mixer are listed below.

=============  ===============================================================
Devices        Arrangement
=============  ===============================================================
RF pair        one row of 16 fingers in ABBA units (common centroid), with a
               dummy at each end
Switching      two rows of four 4 um fingers, Xsw_1 to Xsw_4 in the upper row
quad           and Xsw_4 to Xsw_1 in the lower, gates cross-coupled between
               rows, dummies at the row ends
Loads          four resistors side by side (dummy, if_p, if_n, dummy)
Bleed sources  two 10-finger rows, one each side of the loads, in n-wells
               tied to vdd
LO paths       lo_p and lo_n and the C_lo and R_lo of each side are mirror
               images (gate_p 56.3 fF against gate_n 56.5 fF in an
               extraction of the mixer cell alone)
=============  ===============================================================

The extraction puts about 61 fF on rf and 18 fF on lna_out.
Magic also reports about 66 fF between the plates of each 27 um MIM unit
beside the device itself (4.5% of its value), which the extracted benches
carry and which was not checked against another extractor.

13.2 LNA
--------

M1 and M2 lie on one diffusion, 58 fingers of 3.6 x 0.35 um and 34 of
3.6 x 0.15 um, so that M1's last drain strip is M2's first source strip
and the cascode node needs no contact where the two devices meet. Each
gate of M1 is contacted at both ends, through poly bars strapped on metal 1.
M2's drains are contacted only under their own bus, which keeps the
cascode node and lna_out 5.8 fF apart (design notes, section 7.4). Mb is
one finger identical to M1's, on the same orientation beside M1's left end,
and the mirror holds 57.8 to 1 at tt. C_in is four 22.12 um MIM units with
their bottom plates on rfin, and R_g (0.69 x 20.375 um res_high_po) lies
above the row. The source bus rises through via arrays to a metal 4 plate
37.9 um wide that reaches the source port at the bottom edge, and gate,
source, lna_in and lna_out meet the coils on metal 4 at the block's edge.

.. image:: lna_layout.png

The extraction holds capacitance only, so the figures of section 4.1 hold
neither M1's gate resistance nor the source route's inductance. Both are
estimated by hand below, from the kit's sheet and contact resistances
(poly 48.2 ohm/sq, licon on poly 145 ohm each, metal 1 0.125 ohm/sq).

=============================  ===============================================
Item                           Estimate
=============================  ===============================================
One finger's body              48.2 x 3.6/0.35 = 496 ohm, fed at both ends, so
                               496/12 = 41 ohm
One finger's two ends          about 56 ohm each end (poly to the bar, four
                               licons, the bar), 28 ohm for both
M1's gate, 58 fingers          69/58 = 1.2 ohm, and 2.2 ohm with the two
                               metal 1 straps (0.9 ohm)
Contacts at one end only       221 ohm a finger, about 4.8 ohm in all
Source route                   metal 4 plate 37.9 um wide and 3.75 um long
                               with the risers and vias, about 0.3 pH (at most
                               0.6 pH as a strip 5 um over its return)
=============================  ===============================================

At 2.2 ohm the gate adds 2.2/50 x 300/290 = 0.045 to the noise factor,
which raises the LNA noise figure by about 0.08 dB at tt and 0.09 dB at
ss_hot (0.07 dB on the low-power noise figure at ss_hot). Contacts at one
end alone would cost 0.17 to 0.19 dB. The same 2.2 ohm adds to Re(Zin), so
|Gamma| moves by at most 0.022, which takes the S11 of section 4.1 by at
most 1.0 to 1.4 dB towards 0 dB where the two add in phase, and lowers the
gain by about 0.19 dB. The source route's 0.3 pH is 0.03% of Ls (1.05 nH)
and moves Re(Zin) by about 0.02 ohm, which changes S11 and the gain by
under 0.01 dB.

13.3 Bias
---------

The bias is drawn as rows of devices, each row with its tap and rail
below it. Every pin rises on metal 1 to one metal 2 track a net in the
channel above its row, and nets that leave their channel, reach a MIM or a
port run on metal 3 spines at the right edge. The resistor banks and the
four MIMs lie in the column on the left, apart from the loop rows, with the
one-shot's timing MIM (xctimer) at the top. The ports are on metal 3 at the
top edge, and kick and pgate are labelled on metal 2 for the start-up
bench's shadow device.

.. image:: bias_layout.png

The matching structures are listed below. Every row of fingers ends in
dummies on the row's rail net.

===========================  ==============================================
Devices                      Arrangement
===========================  ==============================================
Loop mirror and diode        four 5 um fingers each, common centroid (mirror,
(xmpmirror, xmpdiode)        diode, diode, mirror in two-finger units)
K = 4 device and references  xmnwide's four fingers around xmnref and
(xmnwide, xmnref, xmnmix)    xmnmix (W W R M W W)
Replica pfets (xmplo,        one diffusion of 5.15 um fingers in units
xmprfb, xmpboost)            L B B R B L L B R B B L, so the vlo replica, the
                             vrfb replica and the boost unit share one
                             centroid
Replica slices (xmnrfb,      B B R B B R B B on separate diffusions
xmnboost)
Replica tail resistors       B B R B B R B B, with dummy bars at both ends,
                             so that the join carries only their mismatch
LNA reference legs           fixed, switched, switched, fixed, 3.67 um
(xmpiref, xmpirefsw)         fingers
Mixer tail reference legs    fixed, switched, switched, fixed, 5 um fingers
(xmpmix, xmpmixsw)
vcm divider                  36 bars of 0.35 x 150 um, top and bottom legs
                             interleaved common-centroid, dummy bars at both
                             ends
Window source                T B B T T B B T of 5.73 x 20 um, dummies at both
                             ends
Isolated p-wells             xmcmtop, xmcmbot, xmsrctop and xmsrcbot each in
                             its own p-well with a p-tap on its source, in one
                             deep n-well whose ring is tied to vdd
===========================  ==============================================

The one-shot's reference and timer pfets and xmnvbp are placed as plain
devices.

13.4 High-pass
--------------

Each C_hp is an array of 12 MIM units of 28.7 um (20.03 pF at typical)
with the bottom plates on the mixer side (inp, inn) and the top plates
strapped on metal 4 to the output bars at the top. The two arrays are
mirror images about the centre line. Each R_hp is one folded
res_xhigh_po_0p69 from the kit's generator, four segments of 47.36 um
with no node between them, which Magic extracts as one 0.69 x 190.01 um
device (design notes, section 9.1). Both stand side by side under the
fast-settle switches in the centre column. XMset (6 fingers of 5 um) and
XMdum (4 fingers of 5 um) of both sides share one isolated p-well whose
body, n-well ring and deep n-well are all on vcm_fast, so that no well
junction can be forward-biased and the block needs no vdd.

.. image:: highpass_layout.png

The extraction puts 169.8 fF of bottom plate on each of inp and inn,
18.5 fF on each output and 7.8 fF between each output and vcm_fast. The
bottom plates lower the IF pole from 98.3 MHz (tt) and 88.4 MHz (ff_cold)
with the high-pass from its schematic to the figures of section 4.1. Magic
also adds about 74 fF between the plates of each unit beside the device,
as on the core's units (section 13.1), 887 fF a C_hp or 4.4%, which is most likely
a double count. The high-pass corner of section 4.1 is therefore
optimistic by about 4.2 to 4.7%, and without the excess the worst corner
(ss_hot) would be about 20.0 kHz against the 25 kHz row.

14 Verification
===============

14.1 Benches
------------

Every bench is a plain ngspice deck that feeds the RF port from 50 ohm and
starts from the operating point, except iq_model, model and passband, which
are commands. The table below gives the CPU seconds of each bench at tt,
from ``signoff sim signoff/kanrix.toml BENCH --corner tt -j 1`` under
/usr/bin/time, with the core alone drawn (the third release's netlists
before the other blocks were drawn), with the core and one more block
drawn, and with every block drawn. The runs of one column shared the 8
cores with up to eight others, which moves a figure by about 10%. Each
transient's step was chosen against a 10 ps run (design notes, section
4.8), and every transient bench sets its saves again after each reset,
which drops them. The mode bench ran at 25 ps in every column. It now runs
at 31.25 ps, which took 433 CPU seconds at tt with every block drawn and
holds its figures within 0.001 dB and 0.004 mV of a 10 ps run.

===========  ==========================================  ====  =====  =====  =========  =====
Bench        Analysis                                    Core  + LNA  + bias  + high-   All
                                                                             pass
===========  ==========================================  ====  =====  =====  =========  =====
conversion   four 250 ns transients, 18 ps               92    127    170    108        245
compression  six 250 ns transients, 25 ps                96    138    189    114        272
match        AC, 2.35 to 2.55 GHz, six operating points  4     5      7      7          12
noise        .noise at 2.44 GHz, six operating points    4     5      7      6          11
stability    AC, 0.1 to 20 GHz, two ports                3     4      6      5          9
startup      two 10 us transients, LO and RF held        5     7      9      8          14
headroom     two 20 ns transients, LO running, 10 ps     10    14     18     15         27
mode         two 250 ns and one 3.02 us transient        202   295    410    251        565
enable       250 ns and 1.25 us transients, 25 ps        98    138    203    123        309
wake         two operating points, two 2.32 us, 1 ns     9     13     16     12         27
wake_mc      a 2.04 us transient, 20 samples             88    99     141    89         190
iq_model     operating point, DC and AC, 40 samples      61    62     66     71         68
model        block runs, two 250 ns transients, 15 ps    63    79     103    83         143
passband     DC and AC runs of the core and high-pass    3     4      5      5          9
===========  ==========================================  ====  =====  =====  =========  =====

Each drawn finger and dummy is a device of its own in the extracted
netlist, so every drawn block adds to each transient. In a 60 ns piece of
the conversion bench's high-gain run at tt (ngspice alone, one thread), the
front end with every block extracted took 11.8 s, 8.0 s with the bias from
its schematic, 9.7 s with the LNA from its schematic and 7.0 s with the
core alone extracted. The bias costs the most although it holds no RF,
because its 223 transistor fingers, 69 resistors and 712 wiring capacitors
are evaluated at every time step. ``signoff run signoff/kanrix.toml`` with every block drawn took 101 CPU
minutes and 17.7 minutes of wall time on 8 cores, of which the mode bench
took 38 CPU minutes at 25 ps. The core's and the high-pass's own configurations run
only the conversion runs that hold their rows, the high- and low-gain runs
for the core (benches/conversion_step.sp) and the high-gain run for the
high-pass (benches/conversion_hg.sp), and took 4.4 and 1.6 CPU minutes. The mode bench at each corner is the longest single run and
sets the wall time of the sign-off run, so ``make signoff`` runs
signoff/kanrix.toml beside the four block configurations. The whole CI
time on a clean clone is given in the README.

The runs outside CI took, on the same machine, 16.5 CPU minutes for
``make if_response`` (seven 250 ns to 1.05 us transients) and 8.9 CPU
minutes for the switch-removed sweep of ``make sweep_removed`` (schematic),
both in the first release. With the mid-gain curves added, ``make sweep``
(26 transients of 250 ns at each of the four corners, extracted core) took
67.2 CPU minutes and 17 minutes of wall time, ``make if_response`` 7.5 CPU
minutes and ``make sweep_removed`` 8.1, all on the machine of the tables
above and beside other runs. In the third release ``make low_power`` (eight
250 ns transients at each of the four corners) took 12.9 CPU minutes and
6.5 minutes of wall time beside other runs.

14.2 Planted faults
-------------------

Each fault below is a patch that signoff applies to a copy of the project.
Every fault sits in a drawn block, in its schematic and in its layout
script alike, so LVS still matches and the extraction carries it, and the
copy's blocks are drawn again (make build or make -B layout) before the
check runs. Every fault turns its item from met to missed.

=================  ==========================================  ==================
Fault              Slip                                        Must fail
=================  ==========================================  ==================
driver_inverted    the driver's second inverter takes          spec:lg_step_ac
                   low_gain, not mode_n (core)
mid_gate_stuck     the mid switch's gate is tied to its guard  spec:mg_step_ac
                   ring, vss (core)
startup_removed    the start-up injector's drain is on a       spec:startup
                   misspelled net (bias)
settle_removed     the one-shot's output inverter has its      spec:wake_settle
                   gates on vss, so the window never opens
                   (bias)
lp_leg_stuck       the switched leg of the LNA reference has   spec:lp_power
                   its gate on pgate, so it stays on in low
                   power (bias)
hp_resistor_short  one high-pass bias resistor is drawn at a   spec:highpass_corner
                   tenth of its length, 19 um and about        (passband bench)
                   60 kohm (high-pass)
quad_gate_swapped  one finger of a switching-quad device is    lvs of the core
                   contacted on the wrong LO net, in the       (signoff/core.toml)
                   layout script alone
=================  ==========================================  ==================

14.3 Crossing corners
---------------------

Each block's shortest bench (conversion, compression, match, noise,
stability, startup and headroom) was run once at five crossing corners by
``make crossings``, on the schematic of the first cut, with the core
extracted, and with every block extracted on the final netlists. In the
last run every row was met at every crossing but lp_nf, which reaches
6.25 dB against 6 dB at ff, 1.62 V and 105 C with res and cap high, where
the bias gives its least LNA current. It is listed in signoff/pending. The
least full-power figures of that run are a conversion gain of 23.39 dB and
a noise figure of 4.94 dB (the same crossing), a step of 18.88 dB (ff at
1.62 V and 105 C with res and cap low), a low-power gain of 13.97 dB and a
tail margin of 75 mV (ss at -40 C with res and cap high). The figures are
in the crossing-run record (Kanrix crossing-corner runs, sections 2 to 4).

14.4 Tests
----------

``make pytest`` runs the tests of every measurement that the project
writes: the IF fits, the inputs of the compression plot, the I/Q model and
its bench, the front-end model, its block readers and decks, and the model
check. They hold signals with known answers, worst picks in both orders
wherever a worst is picked, and missing or garbled inputs, which must fail.

14.5 Logic
----------

The front end holds no logic beyond the static gate driver of the gain
switch, two inverters of transistors inside the core, which every bench
simulates. It therefore has no RTL bench and no OpenROAD flow.

15 Open items
=============

Every row of the specification and every project row is met at every
corner, in both power modes, with every block but the coils drawn and
extracted. Outside the sign-off corners, lp_nf misses by 0.25 dB at one
crossing (section 14.3), which signoff/pending lists with a mend not yet
tried, and with fast silicon at 105 C the standby current rises above
0.5 uA (section 6.1), which it lists too. The model covers full power
alone, so model_agreement is held in high gain at full power and ``make
model_check`` does not compare the mid-gain and low-power operating points,
and signoff/pending lists this part too. The drawn macro of the whole front
end less its coils, with its LEF and symbol, is not built yet, and
signoff/pending lists it.
The DSB noise figure is an estimate from .noise (section 11.2), and the
model's compression curves and low-gain IIP3 leave out M1's input
capacitance and Msw's on resistance (sections 11.3 and 11.4). The
extraction holds capacitance only, so M1's gate resistance and the source
route's inductance are hand estimates (section 13.2), and the high-pass
corner counts Magic's excess plate capacitance (section 13.4). The window
source and the vcm divider are sized for their mismatch, which is simulated
in the wake_mc bench at tt and in full power only.

The long runs outside CI were not repeated with the LNA, the bias and the
high-pass drawn: ``make sweep``, ``make if_response``, ``make
model_check``, ``make low_power``, ``make steps`` and ``make iq_check``.
Their figures in sections 5.3, 7.2, 11.4 and 14.1 and in the design notes
come from the core alone extracted, and each section names its run.
``make crossings`` was run again with every block drawn (section 14.3).
