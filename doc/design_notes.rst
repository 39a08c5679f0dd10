===================
Kanrix design notes
===================

Each note below records a design failure met while building the front end,
with its cause and the fix taken. Figures are from schematic runs.

1 LNA
=====

1.1 Minimum-length input device could not be matched
----------------------------------------------------

At L = 0.15 um and gm/ID 13 the Cgs of M1 is about 0.09 pF, which needs
about 49 nH of Lg plus Ls to resonate at 2.44 GHz. M1 was lengthened to
0.35 um, so its own Cgs gives the planned 40 mS seen from the port and no
added gate capacitor is needed.

1.2 Noise figure of the first match
-----------------------------------

The first cut at L = 0.45 um matched with Lg = 6.8 nH but gave 4.3 dB,
because the channel noise of M1 in the kit model is about four times the
long-channel estimate. At 0.35 um the coil loss rises and the device noise
falls, and the noise figure at tt is 3.4 dB with Lg = 9.0 nH.

1.3 Mirror ratio of the gate bias
---------------------------------

A one-finger mirror device against 64 fingers of M1 gave 17% more current
than the finger ratio, because the kit model's width dependence differs
between a single finger and a wide multi-finger device. The finger count
of M1 was set by simulation (58 fingers for 1.3 mA from 20 uA), and the
current then holds within 1.6% across the corners.

1.4 Noise temperature of the source resistor
--------------------------------------------

In ngspice-45 a source resistor with temp=16.85 makes noise for 317 K at
any circuit temperature, so the noise figure read about 0.16 dB high. The
noise bench makes the source resistor noiseless and adds its 290 K noise
in the formula for F instead.

2 Gain switch and core
======================

2.1 Shunt switch across R_B had no gate drive at ss_cold
--------------------------------------------------------

With Msw between rf and vrfb and its body on vrfb, its gate drive in
low-gain mode is vdd - vrfb. The RF pair needs 0.83 V of gate-source
voltage at ss_cold (0.82 V threshold with 0.19 V of body bias) over a tail
at its lowest legal level (0.165 V), so the replica puts vrfb near 0.98 V,
not at the planned 0.80 to 0.95 V. The lvt threshold at L = 0.15 um is
0.69 V at ss_cold, so Msw never reached the 0.2 V of overdrive. Three
sizing attempts were recorded at ss_cold with an AC step at 2.441 GHz.

The table below gives the three attempts.

======= ==================== ========= ====== ======
Attempt Msw                  Threshold R_on   Step
======= ==================== ========= ====== ======
1       W = 32, L = 0.15     0.69 V    2.8 k  1.0 dB
2       W = 128, L = 0.15    0.69 V    680    3.0 dB
3       W = 200, L = 0.5     0.60 V    116    9.9 dB
======= ==================== ========= ====== ======

Attempt 3 also pulled the tank peak from 2.46 to 2.24 GHz and cost 1 dB of
high-gain gain. The fallback of the plan review was then taken. Msw is
referenced to vss through Csw (5.8 pF MIM, 13 ohm at 2.44 GHz) with its
source and body on vss, and its gate swings from vss (high gain) to vdd
(low gain), so the gate drive is the full supply. R_B stays between rf and
vrfb. An lvt RF pair, which would lower vrfb by roughly 0.2 V, was not
tried.

2.2 First fallback size
-----------------------

At W = 10 um Msw gave 68 ohm and a 14.0 dB step at ss_cold, which leaves
little margin at ss_hot, where R_on rises by 1.6 times. W = 20 um gives
34 ohm at ss_cold and 56 ohm at ss_hot.
