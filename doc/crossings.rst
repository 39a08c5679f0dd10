===========================
Kanrix crossing-corner runs
===========================

1 Corners
=========

The four sign-off corners pair slow silicon with low passives and fast
silicon with high passives. The crossings below take the other pairings and
both supply ends at typical. They are defined in benches/crossings.toml and
run by ``make crossings`` outside CI. Each block's shortest bench was run
once at each crossing, first on the schematic with wire loads, then again
with the core drawn and extracted, and last with every block drawn and
extracted.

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

4 Every block extracted
=======================

The third release's ``make crossings`` ran with the core, the LNA, the bias
and the high-pass extracted, on the final netlists, and included the
low-power rows of the same benches. Every row was met at every crossing but
one: lp_nf reaches 6.25 dB against 6 dB at ff_hot_low_rc_high. There the
constant-gm bias with high resistance at 105 C gives 16.9 uA of LNA
reference, and low power halves the LNA's current from that. The case is
listed in signoff/pending (lp_nf_crossing). The run took 49.9 CPU minutes
and 25 minutes of wall time beside other runs.

The table below gives the full-power figures.

==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========  =======  =======
Corner              Gain (HG)  Step    LG      S11     NF      Power   Start-   iref     rf swing   Least       Tail     Stack
                                       delta                           up       forced   at -34     Re(Z)       margin   margin
                                                                       ratio             dBm
==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========  =======  =======
ss_cold_rc_high     23.90 dB   22.23   0.007   -16.45  3.51    2.06    1.000    12.7 uA  4.9 mV     0.33 ohm    75 mV    150 mV
ff_hot_low_rc_low   24.33 dB   18.88   0.004   -19.91  4.46    4.24    1.000    25.0 uA  7.6 mV     0.40 ohm    123 mV   170 mV
ff_hot_low_rc_high  23.39 dB   20.49   0.010   -16.56  4.94    2.89    1.000    16.9 uA  6.0 mV     0.31 ohm    120 mV   182 mV
tt_low_supply       24.64 dB   20.54   0.002   -18.31  4.01    2.91    1.000    17.4 uA  6.2 mV     0.36 ohm    96 mV    156 mV
tt_high_supply      25.77 dB   21.29   0.002   -18.52  3.84    3.92    1.000    18.6 uA  6.0 mV     0.36 ohm    111 mV   181 mV
==================  =========  ======  ======  ======  ======  ======  =======  =======  =========  ==========  =======  =======

The table below gives the low-power and mid-gain figures of the same run.

==================  =========  ======  ======  ======  ======  =======  =======  =======  ======
Corner              LP gain    LP      LP LG   LP S11  LP NF   LP tail  LP       MG step  MG
                    (HG)       step    delta                   margin   stack             delta
==================  =========  ======  ======  ======  ======  =======  =======  =======  ======
ss_cold_rc_high     13.97 dB   22.53   0.024   -15.32  4.68    123 mV   184 mV   6.98     -0.62
ff_hot_low_rc_low   16.55 dB   19.14   0.003   -18.09  5.51    211 mV   211 mV   6.65     -0.26
ff_hot_low_rc_high  14.19 dB   20.89   0.021   -15.92  6.25    198 mV   217 mV   6.53     -0.30
tt_low_supply       15.71 dB   20.83   0.007   -16.62  5.12    161 mV   195 mV   6.85     -0.45
tt_high_supply      17.12 dB   21.58   0.005   -16.93  4.83    178 mV   221 mV   6.92     -0.49
==================  =========  ======  ======  ======  ======  =======  =======  =======  ======

Steps, deltas, S11 and NF are in dB and power in mW. The least low-power
gain (13.97 dB, ss_cold_rc_high) lies 0.97 dB above its row. The start-up
branch, read through the start-up bench's shadow device, carries at most
19 pA at the hot crossings. With the LNA drawn, the least port resistance
falls from about 0.6 to 0.31 ohm, as at the sign-off corners.
