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

The front end has two gain modes. In low-gain mode one NMOS (Msw) at the
mixer RF gates shunts the LNA load through a MIM capacitor, so the gain and
the swing at the RF pairs drop together in one step. A constant-gm
beta-multiplier with start-up biases every block, and the enable pin powers
everything down except the output common-mode divider.

Every figure in this datasheet comes from the schematic, with junction
areas on every MOSFET and estimated wire loads, unless a section says
otherwise. No figure comes from the extracted layout or from the model yet.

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
low_gain    input      1 selects the low-gain mode
enable      input      0 powers every block down but the vcm divider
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
the crossing runs of section 9.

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

The table below gives every row at every corner, from the last whole run of
``signoff run signoff/kanrix.toml``. Conversion gain is the fitted
differential IF amplitude over the fitted RF amplitude at the port, with a
2.441 GHz tone at -60 dBm and the LO at 2.421 GHz (20 MHz IF), fitted over
200 ns after 50 ns of settling. Gains and steps are the worse of I and Q.

=====================================  ==============  ======  ======  =======  =======
Row                                    Limit           tt      ss_hot  ss_cold  ff_cold
=====================================  ==============  ======  ======  =======  =======
Conversion gain, high gain (dB)        at least 13     24.63   25.72   24.58    23.30
Conversion gain, low gain (dB)                         4.88    9.15    5.35     1.04
Gain step (dB)                         at least 12     19.74   16.57   19.23    22.24
Low-gain gain, -34 less -50 dBm (dB)   within 1        -0.002  -0.006  -0.005   0.006
rf swing at -34 dBm, low gain (mV)                     6.6     9.9     7.0      4.7
S11 worst in band, both modes (dB)     at most -9      -20.12  -17.51  -20.10   -18.72
LNA noise figure, high gain (dB)       at most 6       3.73    4.31    2.96     3.15
LNA noise figure, low gain (dB)                        5.46    5.70    4.34     4.62
Supply power, high gain (mW)           at most 4.9     3.33    4.40    2.99     2.55
Phase by which Q leads I (deg)         85 to 95        89.98   90.00   90.00    89.88
I/Q gain error, nominal (dB)                           -0.011  -0.002  -0.001   -0.031
Start-up current ratio                 0.95 to 1.05    1.000   1.000   1.000    1.000
LNA reference current (uA)                             18.0    26.8    18.3     12.6
Least LNA port resistance (ohm)        at least 0      0.68    0.75    0.80     0.63
Gain 1 us after enable, less (dB)      within 1        -0.08
=====================================  ==============  ======  ======  =======  =======

Supply power is a row at tt alone, and the other corners are printed for
information. The least port resistance is the real part of the impedance
seen into rfin and into the LNA output from 0.1 to 20 GHz in both modes.
Its minimum lies at 20 GHz, where the 100 fF of the pad shunts the port.
The I/Q gain imbalance with mismatch is not yet measured, because its model
and the drawn core are not built yet.

5 Gain modes
============

5.1 Operation
-------------

In high-gain mode the Msw gate is held at vss. Msw is then off, and the LNA
load is its tank in parallel with R_B (about 450 ohm, res_high_po), which
also biases rf from vrfb. In low-gain mode the gate goes to vdd and Msw
shunts rf to vss through Csw (5.8 pF, 13 ohm at 2.44 GHz). Its on
resistance, from an operating point of Msw alone with 10 mV across it, is
24 ohm at tt, 37 ohm at ss_hot, 23 ohm at ss_cold and 17 ohm
at ff_cold. The mode change moves no DC level, because Csw blocks it.

The input match in both modes at tt, from the match bench, is plotted below
(the band is shaded, and the dotted line is the -9 dB limit).

.. image:: s11.png

5.2 Switched against unswitched
-------------------------------

The table below sets the front end beside the same circuit with Msw and
Csw removed, from ``make unswitched`` on the schematic. With the switch
removed both modes are the high-gain mode.

=========  ==================  ===============  ====================  ===============
Corner     Step, switched      Step, removed    -34 less -50 dBm,     -34 less -50 dBm,
                                                switched              removed
=========  ==================  ===============  ====================  ===============
tt         19.74 dB            0 dB             -0.002 dB             -0.69 dB
ss_hot     16.57 dB            0 dB             -0.006 dB             -0.59 dB
ss_cold    19.23 dB            0 dB             -0.005 dB             -0.91 dB
ff_cold    22.24 dB            0 dB             -0.002 dB             -0.82 dB
=========  ==================  ===============  ====================  ===============

Without the switch, rf swings 57 to 62 mV at -34 dBm, against 4.7 to 9.9 mV
with it. Note that the high-gain mode of this design is more linear than the
specification's description of about -42 dBm, so the removed switch still
holds the -34 dBm point within 1 dB at every corner, with 0.09 dB to spare
at ss_cold.

5.3 Compression curves
----------------------

The curves below come from ``make sweep``, and the plot is drawn by
``make plots`` (scripts/plots.py), which also draws the S11 plot of
section 5.1. The sweep runs one 250 ns transient
for each RF power in each mode at each sign-off corner on the schematic.
The input 1 dB compression point is the available power at the port where
the worse of I and Q has fallen 1 dB below its value at the lowest power.

.. image:: compression.png

The table below gives the compression points read from the same runs.

=========  ==============  ==============
Corner     P1dB, high      P1dB, low
           gain            gain
=========  ==============  ==============
tt         -33.2 dBm       -14.3 dBm
ss_hot     -32.3 dBm       -16.6 dBm
ss_cold    -34.5 dBm       -15.8 dBm
ff_cold    -34.0 dBm       -11.1 dBm
=========  ==============  ==============

The low-gain mode lifts the compression point by 16 to 23 dB. A first
sweep that stopped at -14 dBm in low-gain mode gave no figure at ff_cold,
because the gain had not yet fallen 1 dB there, so the low-gain sweep now
runs to -6 dBm.

6 Power-down and wake-up
========================

With enable low the front end draws 3.0 uA at tt (2.9 uA at ff_cold and
3.1 uA at ss_hot), which is the vcm divider, kept alive so that the output
common mode holds. These currents come from a 20 ns transient of the
conversion deck with enable held low and the LO and RF off. After enable
rises, vrfb, vlo and the supply current settle within 0.6 us (a 1.3 us
transient of the enable deck at tt with the LO and RF off), and in the
enable bench the high-gain gain 1.0 us after the edge lies 0.08 dB from its
enabled value. The IF outputs then still sit 92 mV below their settled common mode,
because the mixer outputs step down as their current returns and the
high-pass couples the step to the pins. It decays with R_hp C_hp (12 us at
tt), so the common mode settles to within 1 mV about 55 us after enable,
which is a hand estimate from these two figures.

7 Start-up
==========

The start-up bench ramps vdd from 0 V in 1 us with enable low and raises
enable 1 us after the supply has settled. It reads the LNA reference
current 5 us after enable, and again after a start forced by a 10 uA, 1 us
pulse into the loop node vbn. The ratio is printed only when the forced
current lies within 40% of 20 uA and the start-up device carries less than
1% of the reference current at the end of both runs. The ratio is 1.000 at
every corner and crossing, and the start-up device carries at most 15 pA
(ff, 1.62 V, 105 C).

Because the reference is constant-gm, its current follows the resistor and
the mobility. It spans 12.6 uA (ff_cold) to 26.8 uA (ss_hot), which leaves
about 4% of margin against the bench's window at each end.

8 Blocks
========

The main devices of each block are summarised below. Every size carries its
reason beside it in the block's file under circuits/.

============  ================================================================
Block         Main devices
============  ================================================================
LNA           M1 nfet_01v8 208.8/0.35 (58 fingers), cascode 122.4/0.15, C_in
              4.0 pF, R_g 10 kohm, Lg 9.0 nH, Ls 1.05 nH, Ld 10.4 nH (Q = 8)
Bias          beta multiplier with K = 4 and 3.3 kohm res_high_po (25 uA loop
              at tt), start-up injector, vrfb and vlo replicas at 50 uA,
              vcm divider of two 150 kohm resistors
Gain switch   R_B 451 ohm res_high_po, Csw 5.8 pF, Msw nfet_01v8_lvt 30/0.15,
              two-inverter driver from low_gain
Mixer         tail 64/0.5 (0.4 mA), RF pair 48/0.15, bleed pfet 50/1 (0.1 mA
              each), quad 8/0.15, C_lo 1 pF, R_lo 10 kohm, R_L 1.5 kohm
              res_high_po 2.85 um wide
Core          C_c 3 pF, vrfb decoupling 10 pF, gain switch, I and Q mixers
High-pass     C_hp 20 pF MIM, R_hp 599 kohm res_xhigh_po (0.69/190)
============  ================================================================

The high-pass corner is 13.2 kHz at tt from the values of R_hp and C_hp in
an operating-point and AC run of the two devices alone. At ss_hot that run
gives 509 kohm and 17.8 pF (17.5 kHz), but
it drops the temperature coefficient of res_xhigh_po. With the kit's
coefficient applied by hand, R_hp is about 424 kohm at 105 C and the corner
about 21 kHz, under the 25 kHz of the specification. This is a hand
estimate until the model computes it.

9 Verification
==============

9.1 Benches
-----------

Every bench is a plain ngspice deck that feeds the RF port from 50 ohm and
starts from the operating point. The table below gives the CPU time of each
bench at one corner, measured by running each deck of the last whole sign-off
run again under /usr/bin/time, six at once on this machine.

===========  ============================================  ===========
Bench        Analysis                                      CPU minutes
===========  ============================================  ===========
conversion   two 250 ns transients, high and low gain      0.37
compression  two 250 ns transients, low gain               0.37
match        AC, 2.35 to 2.55 GHz, both modes              0.01
noise        .noise at 2.44 GHz, both modes                0.01
stability    AC, 0.1 to 20 GHz, two ports, both modes      0.01
startup      two 10 us transients, LO and RF held at 0 V   0.02
enable       250 ns and 1.25 us transients                 1.05
===========  ============================================  ===========

The whole sign-off run of signoff/kanrix.toml, with both planted faults,
takes 1 min 48 s of wall time on 8 cores. The CI entry point on a clean
clone with an empty HOME, package installs and tests included, took
2 min 36 s of wall time and 6.5 CPU minutes. A 250 ns transient takes about
11 CPU seconds, far below the 3 CPU minutes that the plan budgeted.

9.2 Planted faults
------------------

Each fault below is a patch that signoff applies to a copy of the project.
Both turn their row from met to missed.

=================  ==========================================  ===============
Fault              Slip                                        Must fail
=================  ==========================================  ===============
driver_inverted    the driver takes low_gain, not its inverse  spec:gain_step
startup_removed    the start-up injector drain is on a         spec:startup
                   misspelled net
=================  ==========================================  ===============

9.3 Crossing corners
--------------------

Every bench but the enable run was run once at five crossing corners on the
schematic, and every row was met. The figures are in the crossing-run
record (Kanrix crossing-corner runs, section 2).

10 Open items
=============

The I/Q imbalance row, the model and its agreement row, the drawn and
extracted core, the high-pass corner row, the remaining two planted faults,
and the crossing runs on the extracted core are not built yet. Each stands
in signoff/pending with its reason.
