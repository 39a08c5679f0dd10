===========================
Kanrix crossing-corner runs
===========================

1 Corners
=========

The four sign-off corners pair slow silicon with low passives and fast
silicon with high passives. The crossings below take the other pairings and
both supply ends at typical. They are defined in benches/crossings.toml and
run by ``make crossings`` outside CI. Each block's shortest bench was run
once at each crossing, first on the schematic with wire loads and then
again with the core drawn and extracted.

The table below lists the crossing corners.

======================  =======  ======  ======  ===========
Corner                  Process  Supply  Temp.   Res and cap
======================  =======  ======  ======  ===========
ss_cold_rc_high         ss       1.62 V  -40 C   high
ff_hot_low_rc_low       ff       1.62 V  105 C   low
ff_hot_low_rc_high      ff       1.62 V  105 C   high
tt_low_supply           tt       1.62 V  27 C    nominal
tt_high_supply          tt       1.98 V  27 C    nominal
======================  =======  ======  ======  ===========

2 Schematic
===========

Every row was met at every crossing. The table below gives the figures of
the ``make crossings`` run on the schematic of the first cut, after Msw was
widened to 30 um and the LNA reference was centred at 18 uA, and before the
vrfb replica and the bleed resistor were changed.

==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========
Corner              Gain (HG)  Step    LG      S11     NF      Power   Start-   iref     rf swing   Least
                                       delta                           up       forced   at -34     Re(Z)
                                                                       ratio             dBm
==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========
ss_cold_rc_high     23.62 dB   20.72   -0.003  -20.76  3.29    2.06    1.000    12.5 uA  5.5 mV     0.63 ohm
ff_hot_low_rc_low   23.84 dB   17.94   0.001   -18.75  4.32    4.02    1.000    24.7 uA  8.2 mV     0.75 ohm
ff_hot_low_rc_high  22.72 dB   19.14   0.005   -19.22  4.75    2.73    1.000    16.6 uA  6.5 mV     0.59 ohm
tt_low_supply       23.97 dB   19.27   -0.002  -19.73  3.82    2.83    1.000    17.3 uA  6.8 mV     0.68 ohm
tt_high_supply      25.17 dB   20.03   -0.003  -20.41  3.66    3.84    1.000    18.6 uA  6.6 mV     0.68 ohm
==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========

Steps, deltas, S11 and NF are in dB and power in mW. At ss_cold_rc_high the
forced-start current of 12.5 uA sits 4% above the 12 uA floor of the
start-up bench, the same margin as at ff_cold. The start-up device carries
at most 15 pA at the hot crossings, against a 1% bar of about 0.2 uA.

3 Extracted core
================

Every row was met again at every crossing with the core extracted (the LNA,
bias and high-pass from their schematics). The table below gives the
figures of that ``make crossings`` run, which also ran the headroom bench.

==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========  =======  =======
Corner              Gain (HG)  Step    LG      S11     NF      Power   Start-   iref     rf swing   Least       Tail     Stack
                                       delta                           up       forced   at -34     Re(Z)       margin   margin
                                                                       ratio             dBm
==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========  =======  =======
ss_cold_rc_high     25.00 dB   22.15   -0.004  -21.01  3.30    2.10    1.000    12.5 uA  5.4 mV     0.63 ohm    78 mV    153 mV
ff_hot_low_rc_low   24.68 dB   19.00   0.002   -18.74  4.33    4.12    1.000    24.7 uA  8.1 mV     0.75 ohm    119 mV   167 mV
ff_hot_low_rc_high  23.95 dB   20.55   0.007   -19.22  4.76    2.79    1.000    16.6 uA  6.4 mV     0.59 ohm    119 mV   179 mV
tt_low_supply       25.25 dB   20.54   -0.002  -19.73  3.83    2.89    1.000    17.3 uA  6.7 mV     0.68 ohm    96 mV    157 mV
tt_high_supply      26.40 dB   21.31   -0.002  -20.40  3.67    3.91    1.000    18.6 uA  6.5 mV     0.68 ohm    112 mV   181 mV
==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========  =======  =======

The tail margin is least at ss_cold_rc_high (78 mV), close to the 79 mV of
ss_cold. The start-up device carries at most 15 pA at the hot crossings.
The enable and mode runs were not made at the crossings. Each is one long
run of the whole front end, and the bias and the gain switch ran there in
their shorter benches (startup and conversion).
