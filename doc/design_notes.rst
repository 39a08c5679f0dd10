===================
Kanrix design notes
===================

Each note below records a design failure met while building the front end,
with its cause and the fix taken. Figures are from schematic runs, and the
layout notes (section 5) from DRC and LVS runs of the core.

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
current then holds within 1.6% across the corners. Those runs were made
outside signoff's start-up file. Under it, with the LNA drawn, the
extracted M1 carries 1.041 mA at tt from 18.0 uA in Mb (57.8 to 1), as the
schematic does, and the difference between the two views is about 2% at
ss_hot (section 7).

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

2.3 Gain step margin at ss_hot
------------------------------

The first whole-circuit run gave a gain step of 13.8 dB at ss_hot, where
R_B is smallest (res low) and R_on of Msw is largest (56 ohm). Msw was
widened from 20 to 30 um, so R_on is 37 ohm at ss_hot and the step there
is 16.6 dB. The high-gain gain did not move, because the added drain
capacitance sits in series with Csw.

2.4 First change to low gain after enable
-----------------------------------------

The node between Csw and Msw (shunt) had no DC path in high-gain mode.
At enable it followed rf up through Csw, and at the first change to low
gain Msw pulled it to vss, so rf and vrfb shared its charge. The mode
bench (enable in high gain, change to low gain 1.5 us later) gave a fall
of vrfb of 232 to 258 mV and of the I-mixer tail node of 115 to 152 mV
over the four corners, with the tail node down to 8.5 mV at ss_cold, so
the mixers stopped for about 0.1 us. The gain 0.5 us after the change was
already within 0.02 dB of its settled value, so the fit alone does not see
the fault, and the fall of vrfb is now a project row (mode_kick, at most
100 mV).

A bleed resistor from shunt to vss was added. A first cut of four
res_high_po units of 0.35 x 25 um was meant as 50 kohm but came out at
103 kohm at tt (118 kohm at ff_cold), because the narrow resistor is about
1 kohm per um. It left shunt at 0.18 V at the change at ff_cold (0.83 us
decay, slowed by the settling of vrfb), and vrfb still fell 55 mV there.
The units are now 12.5 um long (54 kohm at tt), which loads rf by 19 uS
beside the 2.2 mS of R_B. On the schematic vrfb now falls 1.7 mV (ss_cold) to 14.9 mV
(ff_cold), and the tail node at most 14.6 mV.

3 Bias
======

3.1 Replica tail slice gave no defined vrfb
-------------------------------------------

A saturated tail slice fed from a PMOS mirror has no fixed drain voltage,
and the narrow slice carried about 10% less than its ratio. With the source
at 0.9 of the slice current vrfb went to 1.48 V at tt, and at 0.7 the core
tail lost about 20% of its current. The tail slice was replaced by a
res_high_po under the RF slice. Under constant gm its drop tracks the tail
overdrive. With the replica at 50 uA (note 4.1), the operating point of the
whole front end puts vrfb at 0.84 V (ff_cold) to 0.94 V (ss_hot and
ss_cold), 0.88 V at tt, and vlo at 1.13 to 1.34 V.

3.2 Constant-gm spread against the forced-start window
------------------------------------------------------

The reference current follows the resistor and the mobility, and spans 2.1
to 1 over the four corners. At 20 uA at tt it reached 29.9 uA at ss_hot,
outside the 40% window that the start-up bench puts round 20 uA, and at
17.2 uA at tt it fell to 12.04 uA at ff_cold, just inside the window. The
LNA mirror is now 0.78 of the loop (18 uA at tt), which leaves about 4% of
margin at each end (12.6 uA at ff_cold, 26.8 uA at ss_hot).

3.3 Long pull-up device at the slow corner
------------------------------------------

A pfet_01v8 of W = 0.42 um and L = 20 um stops the operating point at the
ss corner with "Fatal: Pclm negative" from the kit's model bin. The start-up
pull-up uses L = 15 um.

3.4 Ringing of the reference current in the start-up bench
----------------------------------------------------------

With trapezoidal integration the reference current alternated between 17
and 20 uA from step to step while vrfb charged. The start-up bench uses
Gear integration.

3.5 A start-up bench that passed with its probe missing
-------------------------------------------------------

With the start-up device removed, a failed assignment left an old value in
place and the bench still printed a ratio. Every reading now starts from a
failing value, so a probe that cannot be read gives no figure.

3.6 Mixer tail at the edge of saturation
----------------------------------------

The headroom bench reads the node voltages of each mixer-stack device and
takes its Vdsat from a shadow device of the same size in the bench. With
the replica's tail resistors at 4 x 13 kohm it gave a tail Vds less Vdsat
of -4.4 mV at ss_hot, 13.1 mV at ss_cold, 23.3 mV at tt and 47.1 mV at
ff_cold, against the 50 mV of the project row. vrfb had been held low for
the first Msw topology, which no longer depends on it. The resistors were
lengthened twice, and each step was run at the four corners.

The table below gives the least margins of each attempt.

=========  ======================  ==============  ==============
Attempt    Replica tail resistors  Tail, least     Stack, least
=========  ======================  ==============  ==============
start      4 x 0.35/12             -4.4 mV         215 mV
1          4 x 0.35/17             54.3 mV         156 mV
2          4 x 0.35/20             79.8 mV         127 mV
=========  ======================  ==============  ==============

Attempt 1 met the row by 4 mV at ss_cold, which the extraction and the
crossings could take away, so attempt 2 was kept. vrfb is now 0.92 V
(ff_cold) to 1.08 V (ss_hot), and the RF pairs keep at least 127 mV over
their saturation voltage.

3.7 Split references and the kit's width term
---------------------------------------------

The low-power mode splits the LNA reference (one 15.5/1 um pfet) into two
equal legs and feeds the mixers' new tail reference vbn_mix from two legs of
half the loop mirror (20/1 um). Drawn at exactly half width (7.75 and
10 um), the legs carried more per um than the single devices, because the
kit's pfet threshold holds a term in 1/W. With low_power low, an operating
point at tt gave 1.076 mA in the LNA against 1.041 mA, and 0.690 mA in the
mixers against 0.672 mA. A sweep of the two widths at tt put the legs at
7.46 and 9.72 um, which hold both currents within 0.1% at tt. The term
scales with each corner's threshold shift, so at the other corners the LNA
current lies 1.4% below (ss_hot) to 1.5% above (ff_cold) that of the
single device, and the tails within 1.2%.

4 Whole front end
=================

4.1 Wake-up slower than the enable row allows
---------------------------------------------

The first enable run gave a high-gain gain 1.7 dB low 1.0 us after enable.
The vrfb replica sourced 12.6 uA into the 10 pF vrfb decoupling, so vrfb
was still 0.1 V low at the fit window, and the RF pairs and tails with it.
The vrfb and vlo replicas now run at 50 uA (four times the slices), so
both settle within 0.6 us of enable and the gain 1.0 us after enable is
within 0.1 dB of its enabled value. The cost is 0.14 mW. The vrfb replica
was later doubled again for the settle window (section 4.9).

4.2 Inner nets of the extracted core
------------------------------------

The first headroom run on the extracted core failed its operating point
with a singular matrix, because its shadow devices sensed nets such as
xdut.xcore.xmix_i.tail, which the flat extracted core names
xdut.xcore.xmix_i_tail. signoff does not rename nets in a deck, so the
headroom and mode benches use the extracted names, and the core's ports
(the IF nets of the mixers among them) are reached by their names at the
top level.

4.3 Window source charge on vcm
-------------------------------

The first window source drove vcm itself, and the settle switches joined
each pin to vcm. When the window closed, the channel and gate charge of the
source switches fell on vcm (0.85 pF), which dropped by 0.35 V at tt and
0.55 V at ss_hot. The settle switches were still partly on, so the pins
stepped by -18 mV, and the rest reached them through R_hp while the divider
recovered (wake bench, first cut, schematic). The source now drives its own
net vcm_fast, which the settle switches join to the pins, and it turns off
about 20 ns after them and slowly, so the switches open against a held
source. vcm_fast carries two 27 um MIM units and its own keeper.

4.4 Settle-switch bodies forward-biased at ss_hot
-------------------------------------------------

With vcm_fast in place and the settle switches' bodies on vcm, vcm_fast
still fell by 0.55 V when the source opened. That forward-biased the
switches' source junctions at 105 C, pulled vcm down by 150 mV and the pins
by 7 mV through R_hp, and gave a wake_settle of 8.9 mV at ss_hot (wake
bench, schematic). The bodies of the settle switches and their dummies are
now on vcm_fast, so its fall reverses their junctions, and vcm stays within
1 mV of its level.

4.5 Window too short against the vrfb tail
------------------------------------------

The mixer outputs step about 0.25 us after enable (0.22 us at ss_hot, 0.34 us
at ff_cold), when vrfb reaches the RF pairs, and then drift by another 10 mV
for about 1 us. The drift comes from vrfb, which sags while the core's gain
switch bleed charges Csw (5.8 pF into 100 kohm, 0.58 us). A window closing
at 0.37 us at tt left 57 mV on the pins at 2 us. The first one-shot was
timed by a current from the loop (pgate) into the MIM unit with an inverter
at vdd/2, which spread the window from 0.28 us (ss_hot) to 0.51 us
(ff_cold). Scaled up to close near 0.65 us at ss_hot, it would have closed
after 1.0 us at ff_cold. The ramp current is now set by a res_high_po leg
of the bias, (vdd - Vsg)/R, so the window scales with R*C as the bleed's
time constant does, and it spreads only from 0.70 us (ss_hot) to 0.89 us
(ff_cold). An inverter with its threshold near the nfet threshold was also
tried, and it lengthened ss_cold to 0.90 us against 0.63 us at ss_hot.

4.6 Narrow divider switches moved vcm at ss_cold
------------------------------------------------

The first power-down divider had 0.42 um lvt switches in its legs, and the
window source was its copy with switches 247 times wider. At ss_cold the
narrow switches' resistance split unevenly, so vcm sat at 0.781 V instead of
0.81 V, and the wide copy did not follow, which left 23.6 mV between the
window source and the divider and 20 mV on the pins at 2 us (wake bench,
schematic). The divider switches are now 2 um wide and the source switches
207 um, so that both drops are small and vcm lies within 0.6 mV of vdd/2 at
every corner.

4.7 Step of the wake transient
------------------------------

The wake bench holds RF and LO, so its transient runs at a 1 ns step. At
tt it gave a wake_settle of 3.7201 mV against 3.7128 mV from the same deck
at 10 ps, a difference of 0.007 mV (within the 0.1 mV allowed), with the
window 0.802 us against 0.802 us. The 1 ns run took 6.6 CPU seconds and the
10 ps run 246 CPU seconds (`signoff sim signoff/kanrix.toml wake --corner
tt`, extracted core, the bias and high-pass from their schematic).

4.8 Transient steps
-------------------

Every transient of the sign-off benches first ran at a 10 ps step. With
the core extracted, that put the whole sign-off near its CPU budget, so
each step was chosen again by running the bench at tt at a coarser step
and at 10 ps on the same netlists, and keeping a step whose row figures
stayed within 0.05 dB (0.1 mV for the wake bench) of the 10 ps run.
``make steps`` makes that comparison on the current netlists. The first
round ran before the mid-gain branch was added (``signoff sim
signoff/kanrix.toml BENCH --corner tt`` on copies of the decks at each
step, extracted core), and its figures are listed below.

===========  ===============  =========  =========  =========  =========  =========  =========
Bench        Figure           10 ps      16 ps      18 ps      20 ps      25 ps      40 ps
===========  ===============  =========  =========  =========  =========  =========  =========
conversion   gain_hg_db       25.880     25.833     25.869     25.913     25.927     25.896
conversion   step_db          21.021     21.049     21.062     21.075     21.114     21.265
compression  delta_db         -0.0020                                     -0.0016    -0.0021
enable       gain_delta_db    -0.0535                          -0.0525    -0.0518    -0.1047
model        gain_error_db    0.1739                           0.1728                0.4903
===========  ===============  =========  =========  =========  =========  =========  =========

The errors do not fall steadily with the step, because the LO period
(413 ps) and the step set where the switching edges are sampled, so the
steps were checked again with ``make steps`` once the mid-gain branch was
in. The model's gain error missed by 0.053 dB at 20 ps in that run, and
18 ps missed by 0.082 dB, so the model bench runs at 15 ps. The figures
below come from the last ``make steps`` run, at tt on the final netlists
(extracted core with the mid-gain branch, the settle window and the
100 uA vrfb replica). It took 29 CPU minutes.

===========  ===============  =========  =============
Bench        Figure           10 ps      Chosen step
===========  ===============  =========  =============
conversion   gain_hg_db       25.831     25.790 (18 ps)
conversion   step_db          21.079     21.090 (18 ps)
conversion   mg_step_db       6.941      6.945 (18 ps)
conversion   iq_phase_deg     89.904     89.902 (18 ps)
compression  delta_db         -0.0020    -0.0015 (25 ps)
compression  mg_delta_db      -0.532     -0.512 (25 ps)
enable       gain_delta_db    -0.0102    -0.0080 (25 ps)
mode         mode_delta_db    0.0087     0.0090 (25 ps)
mode         vrfb_dip_mv      1.193      1.190 (25 ps)
model        gain_error_db    0.2825     0.3062 (15 ps)
===========  ===============  =========  =============

The largest difference is 0.041 dB, on the high-gain conversion gain.

The steps kept are 18 ps for the conversion bench, 25 ps for the
compression, enable and mode benches (the mode bench 31.25 ps since every
block was drawn, below), 15 ps for the two transients of the
model bench and 1 ns for the wake bench, which holds the RF and the LO
(section 4.7). The headroom bench (20 ns) keeps 10 ps.

With every block drawn, the mode bench took 38 of the 121 CPU minutes of a
clean-clone CI, so its step was chosen again on the final netlists, at tt
with every block extracted (``signoff sim signoff/kanrix.toml mode --corner
tt`` on copies of the deck at each step). A step must divide 250 ns, or the
reference runs' linearized waves end short of their fit window, which the
36 ps run showed.

=============  =========  =========  =========  =========
Figure         10 ps      25 ps      31.25 ps   45 ps
=============  =========  =========  =========  =========
mode_delta_db  0.0085     0.0090     0.0092     0.2521
vrfb_dip_mv    1.9412     1.9395     1.9373     1.9385
CPU s          1147       547        433        335
=============  =========  =========  =========  =========

The bench runs at 31.25 ps, 0.0007 dB and 0.004 mV from the 10 ps run.

The mode bench holds the RF and the LO at their t = 0 levels until 1.4 us
(the stimulus parameter t_signal), because the settling after enable needs
neither. ngspice still bounds the step by tstep for the whole run, so this
saves only the Newton iterations of the settling phase: 151 against 174 CPU
seconds at tt, with every figure within 0.002 dB and 0.04 mV.

4.9 vrfb tail after the mid branch
----------------------------------

With the mid branch in the core, the first CI run with the wake bench gave
a wake_settle of 5.18 mV at ss_hot against 4.54 mV before the branch, and
the wake bench alone at tt gave 4.45 mV against 3.72 mV. At ss_hot the
mixer outputs still fell by 3.8 mV after the window had closed, following
vrfb. When the window closed, vrfb was still about 30 mV short of its level
at tt and about 35 mV at ff_cold. vrfb approaches its level through the
replica's output resistance, 1/gm plus the tail resistors (about 5 kohm),
on about 20 pF (the decoupling, Csw, C_c and C_mid), while the bleed
recharges Csw. Three changes were tried (`signoff sim signoff/kanrix.toml
wake --corner CORNER`, extracted core, the bias and high-pass from their
schematic).

========  ==============================  ======  ======  =======  =======
Attempt   Change                          tt      ss_hot  ss_cold  ff_cold
========  ==============================  ======  ======  =======  =======
before    none                            4.45    5.18
1         bleeds of 27 kohm               4.22    4.52
2         bleeds of 13.5 kohm             3.71    3.78    2.06     5.37
3         vrfb replica at 100 uA          1.26    2.03    1.65     1.01
========  ==============================  ======  ======  =======  =======

The figures are wake_settle in mV. A shorter bleed moved the charge of Csw
into the window but left the replica's own settling, which is slowest at
ff_cold, where the replica carries least current. The replica now carries
100 uA (two times the width of the pfet and the nfet slice, and eight tail
resistors), which halves its output resistance and doubles its slew, at
about 0.09 mW more supply power. The bleeds stay at 54 kohm. Section 4.11
keeps the doubled current for the window alone.

4.10 Memory of the compression sweep
------------------------------------

The first ``make sweep`` with the mid-gain curves (26 transients a corner,
extracted core) gave curves at tt and ff_cold only. At ss_hot and ss_cold
ngspice was killed by the kernel for want of memory (exit code -9), at
6.3 GB and 7.6 GB, because ngspice keeps every plot of a deck and each
250 ns run of the extracted core adds about 0.3 GB. The sweep now destroys
every plot once its file is written, and each corner stays near 0.2 GB.
On a shortened copy of the tt deck the files were identical with and
without it, and the tt and ff_cold figures of the next run were the same as
in the first. The compression points of that run, in all three modes, are
given in section 5.3 of the datasheet.

4.11 Join of the vrfb boost unit at ss_cold
-------------------------------------------

The 100 uA vrfb replica of section 4.9 is needed only to slew and settle vrfb
inside the settle window, and costs about 0.13 mW for the rest of the time
it is enabled. The replica now runs at 25 uA, with the pfet, the slice and
the tail resistors scaled to a quarter so that vrfb keeps its level, and a
boost unit of 75 uA at the same current density is joined to vrfb while the
window is open. The join opens on window, and the boost's gate is pulled to
vdd on source_on, which falls 5.5 ns (ff_cold) to 12.9 ns (ss_hot) later, so
the join opens while both units still sit at their level and carries only
the current of their difference (about 1 mV without mismatch).

The first join was a transmission gate of standard devices (nfet 4 um, pfet
8 um, L = 0.15 um). The nfet has no overdrive near the settled vrfb, and the
pfet with its body on vdd gave 36 kohm at ss_cold with both ends at 1.0 V
(311 kohm at 0.9 V), so the boost unit fell away before vrfb had settled.
The wake bench gave a wake_settle of 5.76 mV at ss_cold, with vrfb 32 mV
below its enabled level just before the window closed. The pfet of the join
is now a pfet_01v8_lvt of 24 um at L = 0.35 um (the shortest that the kit
models), which a run of one 8 um device put at 1.9 kohm at ss_cold and 1.0 V.

The table below gives the wake figures of each step at every corner
(`signoff sim signoff/kanrix.toml wake`, extracted core, the bias and
high-pass from their schematic, full power).

=============================  =========================  ======  ======  =======  =======
Replica                        Figure                     tt      ss_hot  ss_cold  ff_cold
=============================  =========================  ======  ======  =======  =======
100 uA                         wake_settle_mv             1.35    2.07    1.69     1.16
100 uA                         vrfb_close_mv              -10.6   -9.8    -4.7     -12.4
25 + 75 uA, standard join      wake_settle_mv             1.75    2.74    5.76     0.77
25 + 75 uA, standard join      vrfb_close_mv              -16.2   -15.1   -32.2    -12.7
25 + 75 uA, lvt join           wake_settle_mv             1.27    2.31    1.84     0.73
25 + 75 uA, lvt join           vrfb_close_mv              -11.9   -12.2   -6.5     -12.3
50 + 50 uA, lvt join           wake_settle_mv             1.36    2.16    1.74     1.12
50 + 50 uA, lvt join           vrfb_close_mv              -11.2   -10.5   -5.1     -12.7
=============================  =========================  ======  ======  =======  =======

Both splits meet every wake row. The 25 + 75 uA split was kept, because it
leaves the low-power supply power at 1.855 mW at tt against 1.897 mW for
50 + 50 uA and 1.982 mW with the 100 uA replica (lp_power, at most 2.0 mW).
In full power, enabled, after the window, it saves 0.129 mW at tt (3.525
to 3.396 mW, RF and LO held). The mode bench (`signoff sim
signoff/kanrix.toml mode`) gave a mode_kick of at most 3.7 mV (ff_cold)
and a mode_change of at most 0.028 dB with the 25 uA replica alone after
the window, and the headroom bench left the tail margin at 79.9 mV
(ss_cold), as with the 100 uA replica. Because the 25 uA replica settles
the last millivolts of vrfb more slowly, the enable bench's gain 1.0 us
after enable moved from -0.010 to -0.048 dB of its enabled value at tt
(`signoff sim signoff/kanrix.toml enable --corner tt`).

4.12 Window source against the divider under mismatch
-----------------------------------------------------

Each pin keeps the window source's level when the window closes, and about
91% of any difference from the divider's level is still on it 2.0 us after
enable. The divider legs were single 0.35 x 300 um res_high_po units and the
source legs single 5.73 x 20 um units, about 105 and 115 um2. The kit's
model card (models_global.spice of the combined models) gives the
res_high_po body a mismatch of 2.06%/sqrt(W*L) and the head 6.3%/sqrt(W)
on its own resistance. Against the 3.47%/sqrt(W*L) used in the plan review
(Kanrix plan review, section 6, finding 23), the sigma of the difference of
the two levels at 1.8 V was 3.03 mV, and 1.92 mV with the kit's own
coefficient.

Each divider leg is now three parallel chains of three 0.35 x 300 um units
(945 um2, 280 kohm as before), and each source leg two parallel chains of
two 5.73 x 20 um units (458 um2, 1.21 kohm as before), so the leg switches
and the source's resistance are unchanged. The sigma of the difference is
1.28 mV with 3.47%/sqrt(W*L) and 0.83 mV with the kit's coefficients, both
with the head term. Without mismatch the source level less the divider's is
-0.40 mV at tt (-0.36 mV before the change).

The wake_mc bench runs the full-power wake-up with the kit's mismatch on,
one sample a run, and the row wake_settle_mc takes 20 samples at tt, which
signoff seeds 1 to 20. The table below gives each sample (`signoff sim
signoff/kanrix.toml wake_mc --corner tt --samples 20`, extracted core, the
bias and high-pass from their schematic). The pin error is the largest
over the four pins, and the offset the larger of the two pairs, each
against the sample's own enabled operating point.

======  ===============  ===========  ======  ===============  ===========
Seed    Pin error (mV)   Offset (mV)  Seed    Pin error (mV)   Offset (mV)
======  ===============  ===========  ======  ===============  ===========
1       1.052            0.104        11      0.613            0.201
2       1.407            0.024        12      0.346            0.038
3       1.678            0.199        13      1.726            0.131
4       1.170            0.116        14      0.788            0.049
5       0.460            0.207        15      0.398            0.216
6       1.231            0.186        16      0.260            0.126
7       1.865            0.102        17      1.108            0.198
8       0.500            0.094        18      0.914            0.079
9       0.263            0.095        19      1.019            0.159
10      0.916            0.105        20      1.353            0.113
======  ===============  ===========  ======  ===============  ===========

The worst pin error is 1.87 mV (seed 7) and the worst differential offset
0.22 mV (seed 15). The 20 samples took 72 CPU seconds.

4.13 Saves dropped at each reset
-------------------------------

A transient bench that runs several cases sets its saves once and then
changes a parameter with alterparam and reset. ngspice drops the save list
at each reset, so every run after the first kept every node of the
extracted core. Each such bench now sets its saves again after each reset.
At tt the compression bench took 96 CPU seconds with the saves set again
(run six at a time) and 105 without them (run alone), with every printed
figure the same to the last digit. The conversion bench took 92 CPU
seconds with the saves set again, against 103 to 116 before (run two at a
time). The wake_mc bench read v(vdd), which it had not
saved, and gave no figure until v(vdd) joined its saves.

5 Layout
========

5.1 Cuts snapped one by one
---------------------------

The first via arrays were centred from an off-grid start and each cut was
snapped on its own. A box exactly one cut and two enclosures wide could
then hold no cut without an error, and two neighbouring via2 cuts of a
metal 1 to metal 4 stack landed 0.195 um apart against 0.2 um. Cut arrays
are now counted in whole grid steps at the exact pitch.

5.2 Size clamp of the kit's generators
--------------------------------------

Magic's generators clamp a capacitor over 30 um a side and print only
"Capacitor width must be <= 30.0" on stderr. The first layout script looked
for the word clamp, which that message does not hold, so an oversized MIM
would have been drawn at 30 um without an error. The script now stops on
any "must be <=" or "must be >=" line of the generators, and every MIM of
the core is a 27 um unit.

5.3 Dummies that LVS keeps
--------------------------

A dummy finger with its gate on vss and its source and drain shorted was
merged by LVS in parallel with the device beside it, which then failed on
size. A dummy is dropped only when its gate, source and drain share one
net, so every dummy takes the net of its outer diffusion strip on all
three terminals (if_n in the quad, tail in the RF pair). The resistor
generator's dummy option draws nothing, so the load dummies are the outer
two resistors of a four-wide array with both heads on vdd.

5.4 Generated transistors
-------------------------

A single-finger device from Magic's generator carries an unused gate pad
of 0.067 um2 of metal 1, under the 0.083 um2 minimum area, so the driver
devices are generated with that pad left off. With several fingers the
generator alternates gate contacts top and bottom whatever its options
say, so Msw is wired from both sides. Four bleed units generated one by one
could not share a guard ring because of the 0.84 um spacing of the
high-resistance poly marker, and they are generated as one array of four.

6 Model
=======

6.1 Mixer noise with the quads held
-----------------------------------

The first noise estimate took the whole output noise of the core at 1 MHz
with the quads held one way, and gave a DSB noise figure of 15.2 dB at tt.
Of the 79 nV/rtHz at the IF, 77 nV/rtHz was the flicker noise of the RF
pairs and bleed sources, which a running LO carries to the LO frequency and
away from the IF. The model bench now writes every generator of each noise
run (ngspice's per-device summary), leaves out the flicker generators, and
averages the white noise in power over eight held LO offsets spread across
a quarter period of the LO swing measured at the quad gates. The figure is
an estimate and is printed as one. It leaves out the switches' own flicker,
which a running LO does bring to the IF.

6.2 Block runs outside signoff's start-up file
----------------------------------------------

Block runs started from a scratch folder outside signoff gave a
whole-front-end gain of 26.83 dB at tt against 25.89 dB under signoff, from
the same header and netlist. signoff starts ngspice with its own start-up file
(ngbehavior=hsa), which changes how the kit's cards are read, and a run
outside it is not the sign-off circuit. The model's figures come only from
runs of the bench under signoff (``signoff sim`` or ``signoff run``).

6.3 Noise of the poly resistors
-------------------------------

A run of one device of each kind at 105 C with a noiseless source showed
that res_high_po makes its thermal noise in .noise, and that the body of
res_xhigh_po, whose resistance is a voltage-dependent expression, makes
none and also loses its temperature coefficient. The model adds the
thermal noise of both R_hp of a path at the IF, and applies the kit's
coefficient of the res_xhigh_po body (tc1 = -1.47e-3 - 5e-7 rs, tc2 =
2.7e-6, tnom 25 C, read from the kit's model file and evaluated at the
corner) to R_hp.

6.4 Noise runs at one frequency
-------------------------------

A .noise run over a single frequency leaves no spectrum plot to read, so
every noise run of the model takes two points 0.1% apart and reads the
first.

7 Drawn LNA
===========

The notes below come from DRC, LVS and extraction runs of the drawn LNA
(layout/lna.py) and from ``signoff sim`` runs of signoff/kanrix.toml with the
LNA and the core extracted.

7.1 Res_high_po at 1 um
-----------------------

Magic's generators draw res_high_po only at the kit widths (0.35, 0.69,
1.41, 2.85 and 5.73 um), and asking for the plain device stops the script
with "No import routine". Rg is drawn 0.69 um wide and 20.375 um long, which
in the schematic's model gives 9.895 kohm at tt, as w = 1, l = 30 does, with
half the body area on lna_in (one operating point under signoff's start-up
file). The extracted device takes the kit's own card for the 0.69 um width,
which gives 10.41 kohm at the same size, 5% more. Rg carries no DC current
and its noise reaches the gate only through C_in and the source, so the
difference is left.

7.2 Implant gaps between the row's diffusions
---------------------------------------------

Mb, the dummies, and M1 with M2 lie on separate diffusions 0.27 um apart,
and an n+ implant drawn around each one left gaps of 0.02 um, under the
0.38 um spacing of the KLayout deck. One implant now covers the whole row.
Rg's p+ implant also stood 0.37 um from the upper substrate tap and was
moved up by 0.1 um.

7.3 Gate wiring capacitance
---------------------------

The first cut strapped both gate bars of M1 with met1 and met2 2 um deep,
0.2 um from the vss tap rails. Extraction gave 66 fF of wiring on the gate
(34 fF to vss, 18 fF to the source and 14 fF to the cascode node) against
the 16 fF of the schematic's estimate, and the noise figure at tt rose from
3.75 dB (schematic) to 4.05 dB, with S11 from -20.1 to -15.3 dB. Leaving
out every extracted capacitor of the block gave 3.56 dB, so the wiring, not
the devices, cost the difference. The straps are now met1 alone, 0.89 um
deep and 1.2 um clear of the rails, which brings the gate wiring to 47 fF
and the noise figure at tt to 3.92 dB (S11 -18.4 dB). The met2 strap would
halve the strap resistance (0.9 to 0.46 ohm), worth about 0.02 dB, but its
capacitance cost 0.06 dB in the extracted run.

7.4 Negative output resistance from M2's strips
-----------------------------------------------

With the row drawn strip by strip, each source strip of M2 (the cascode
node) faced a drain strip (lna_out) at 0.48 um pitch along its whole height,
in li and met1. Extraction put 24.9 fF between the two nets, which bridges
M2, and the stability bench gave the LNA output a real part of -15.0 ohm
near 10 GHz at tt (lna_stability, at least 0 ohm). Removing that one
capacitor from the extracted netlist gave +10.7 ohm, so the attempts below
each cut it further, at tt.

======= ============================================== ========= ===========
Attempt Change                                         Cascode   Least real
                                                       to        part of the
                                                       lna_out   output
======= ============================================== ========= ===========
0       first cut                                      24.9 fF   -15.0 ohm
1       met1 of each M2 strip only over its own bus    12.2 fF   -2.5 ohm
2       lna_out carried out on met2, lifted past the   11.4 fF   -1.4 ohm
        row's end instead of met3 and met4 over M2
3       met2 buses 0.9 um apart instead of 0.3 um      10.1 fF   +0.3 ohm
4       M2's drains contacted only under their own bus 5.8 fF    +5.6 ohm
======= ============================================== ========= ===========

Attempt 4 was kept. The uncontacted upper half of each drain strip adds a
few ohms in series with the tank, which extraction of capacitance alone does
not show and which does not matter at a 1.3 kohm node. The output's least
real part is now 3.7 to 6.9 ohm over the four corners, and the row is set
by the input, as in the schematic.

8 Bias layout
=============

8.1 Finger width of the mirrors
-------------------------------

The matched pfets of the bias are drawn as rows of equal fingers, so the
loop mirror and diode became four 5 um fingers each instead of one 20 um
finger, and the legs and replicas followed with their ratios unchanged. The
kit's threshold moves with the finger width, and an operating point of the
bias schematic at tt (signoff's tt header, ngbehavior=hsa as signoff starts
ngspice) then gave 2.4% more LNA reference current and a vlo 11 mV low. The vlo replica moved into the
replica row (41.2 um in 5.15 um fingers), and the LNA legs became two
3.67 um fingers (7.34 um) each. These hold the LNA reference within 0.2%,
and vrfb and vlo within 1 mV, of the single-finger sizes at tt. A first
sizing from operating points run outside signoff's start-up file (section
6.2) gave 7.52 um for the legs and was discarded.

8.2 Narrow strips
-----------------

mixer.py's row draws each strip's li and metal 1 inside the diffusion. On
the 0.42 um devices of the bias that left the licon and mcon short of their
enclosure at the diffusion's edges (li.5 and met1.5, 240 and 140 errors in
Magic's rules). A strip of a diffusion narrower than 0.8 um now carries li
and metal 1 past both edges, and the gate pads of such a device stand off
as far as a pfet's, so that the li below the strip keeps its spacing to
the gate bar.

8.3 Implant spacing to the resistor banks
-----------------------------------------

A resistor bank standing 0.6 um above its row's tap strip left the tap's
psdm 0.27 um from the implant of the bank's guard ring, against 0.38 um
(psdm.1). The banks stand 0.8 um above the tap.

8.4 Cut spacing at an odd finger width
--------------------------------------

Fingers of 3.665 um put each strip's column of mcons half a grid step off
the grid, and the cuts snapped apart to 0.185 um against 0.19 um (ct.2,
7 errors). The LNA legs take 3.67 um fingers, which centre the column on
the grid.

8.5 Width of the degeneration resistor
--------------------------------------

Magic's generator draws res_high_po only at its five fixed widths, so the
1 x 8.9 um degeneration resistor had no kit cell. It is a 1.41 x 13.03 um
unit, whose loop current at tt lies within 0.1% of the 1 um unit's at the
schematic's operating point.

8.6 Settle window with the bias extracted
-----------------------------------------

With every block extracted, the settle window of the wake bench grew by 12
to 22% over the schematic bias's (0.804 to 0.920 us at tt), and closed at
1.042 us after enable at ss_cold and 1.003 us at ff_cold, past the 1.0 us
by which it must close. The one-shot's timing MIM was resized from the
wake bench at every corner (``signoff sim signoff/kanrix.toml wake``, every
block extracted).

======  ===========  =========  =========  =========  =========  ==========
Timer   Figure       tt         ss_hot     ss_cold    ff_cold    wake_mc
======  ===========  =========  =========  =========  =========  ==========
27 um   close (us)   0.920      0.826      1.042      1.003
27 um   pins (mV)    1.41       2.56       2.30       0.79       3.64
25 um   close (us)   0.803      0.723      0.913      0.873
25 um   pins (mV)    1.96       3.33       2.60       1.29       4.37
26 um   close (us)   0.861      0.773      0.977      0.937
26 um   pins (mV)    1.65       2.89       2.43       0.99       3.95
======  ===========  =========  =========  =========  =========  ==========

The pins' error at 2.0 us grows as the window shortens, and the 25 um
timer took the worst mismatch sample (seed 8) to 4.37 mV against 5 mV, so
the timer is 26 um. The cause of the longer window was not traced. Magic's
excess plate capacitance of a 27 um unit (about 66 fF, 4.5%) accounts for
part of it.

9 High-pass layout
==================

9.1 Series segments of R_hp voided the mismatch runs
----------------------------------------------------

The first drawn high-pass split each R_hp into three 63.33 um segments in
series, so that both fitted the centre column under the switches. With the
block extracted, every nominal run at tt was sound, but the fixed-seed
mismatch runs stopped on an ngspice error ("out of range for ^") in the
body expression of a res_xhigh_po segment during the operating point. The
kit's body resistance falls with the voltage across it and passes through
zero at some hundreds of volts, which is also the source of the false
operating points known for this device. A node between two segments has
no other DC path, and in some samples the Newton iterations threw it far
enough out for the expression to overflow. ngspice then reached the
operating point by gmin stepping, but signoff voids a run with an error.
The third attempt drew each R_hp as one straight 190 um resistor lying
along the top of the arrays, with no inner node. Each R_hp is now one
folded device from the kit's generator (snake 1, nx 4), whose body runs in
four segments with no node between them, and both stand side by side under
the switches in the centre column.

The table below gives the voided samples of each attempt, from signoff sim
at tt with the high-pass extracted.

=========  ========================  ================  =================
Attempt    R_hp                      wake_mc voided    iq_model voided
=========  ========================  ================  =================
1          three 63.33 um segments   10 of 20          21 of 40
2          two 95 um segments        15 of 20          22 of 40
3          one 190 um resistor       0 of 20           0 of 40
4          one folded 190 um device  0 of 20           0 of 40
=========  ========================  ================  =================

The operating point of the wake_mc deck, run alone under signoff's
start-up file, gave the same 15 of 20 for attempt 2 and none in 60 seeds
once the two segments of each side in the extracted netlist were replaced
by one resistor.

The row of attempt 4 comes from signoff sim signoff/kanrix.toml wake_mc
--corner tt and iq_model --corner tt, in which the worst wake_settle_mc of
the 20 samples was 3.64 mV.

The generator's l is the length of one segment, and Magic's extraction
counts the folded body as the four segments plus 0.19 um for each bend.
Segments of 47.36 um therefore extract as one res_xhigh_po_0p69 of
190.01 um, which matches the schematic's 0.69 x 190 um. The generator's
own value adds one square for each bend and comes to 0.8% more than that
of the straight resistor. The strip above the arrays is no longer needed,
so the block is 222.16 x 127.6 um instead of 222.16 x 131.0 um.

The table below compares the straight and folded drawings, from signoff
sim signoff/kanrix.toml passband at each corner with the high-pass
extracted.

==========================  ======  ======  =======  =======
Figure                      tt      ss_hot  ss_cold  ff_cold
==========================  ======  ======  =======  =======
Corner, straight (kHz)      12.147  19.149  13.674   8.007
Corner, folded (kHz)        12.147  19.148  13.673   8.006
IF pole, straight (MHz)     83.90   94.18   101.10   75.58
IF pole, folded (MHz)       83.95   94.23   101.19   75.65
==========================  ======  ======  =======  =======

The wake-up and gain figures below come from signoff sim
signoff/kanrix.toml wake at tt and ss_hot and conversion at tt, with the
high-pass extracted.

============================  ========  ======
Figure                        Straight  Folded
============================  ========  ======
wake_settle, tt (mV)          1.41      1.41
lp_wake_settle, tt (mV)       0.77      0.78
wake_settle, ss_hot (mV)      2.56      2.56
lp_wake_settle, ss_hot (mV)   1.65      1.66
Conversion gain, tt (dB)      25.26     25.26
============================  ========  ======

9.2 A second copy of the folded resistor lost its implant
----------------------------------------------------------

The first folded layout generated R_p and R_n as two kit cells with the
same parameters, which Magic writes under one cell name. The second GDS
that Magic wrote in the session had no URPM layer (79/20) in the folded
body, and that copy was the one placed, so both R_hp extracted as
res_generic_po and LVS failed. Two straight resistors written the same way
both kept the layer. Both sides now place the one cell that Magic writes
first.
