=============================
Kanrix design review findings
=============================

1 Findings
==========

The plan was reviewed from the specification and the plan alone, by hand
calculation with the kit's model cards, before circuit work began (findings
1 to 8). The first cut was then read as built and given, with the revised
plan, to one more review by reading and hand calculation (findings 9 to
14). Finding 15 was met while the core's LO-gate bias was wired. Findings
16 to 20 are those of the third review of the plan, for the second release
(Kanrix plan review, section 5), and findings 21 to 24 those of the fourth,
for the low-power mode and the repairs of the third release (Kanrix plan
review, section 6). Each
finding below has a failing case, its severity, the fix taken and the run or
test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Msw with its body on vss has 0 to 0.1 V of overdrive in low-gain
       mode at ss_cold, so R_on is 135 to 270 ohm and the gain step falls
       to 7 to 11 dB.
     - high
     - The planned fix (an lvt Msw across R_B with its body on vrfb) gave
       steps of 1.0, 3.0 and 9.9 dB at ss_cold in three recorded sizings,
       so the fallback was taken. Msw (nfet_01v8_lvt 30/0.15) shunts rf to
       vss through Csw (5.8 pF MIM), with its gate swinging from vss to
       vdd, so its gate drive is the full supply at every corner.
     - gain_step and lg_compression rows at ss_cold, and the three sizing
       runs of the design notes (section 2.1)
   * - 2
     - The start-up row gives a ratio of 1 for a dead start-up (both runs
       stuck at zero), for a start-up left on, and for a supply ramp that
       starts the loop by itself.
     - high
     - vdd ramps with enable low and enable rises 1 us later. The ratio is
       printed only when the forced-start current is within 40% of its
       design value and the start-up branch carries under 1% of the
       reference current.
     - startup row at every corner, fault startup_removed
   * - 3
     - With res high at the slow corners, ss at -40 C with res low gives a
       gain step near 10.5 dB that no CI corner runs.
     - medium
     - The slow corners take res and cap low and the fast corner takes them
       high. The other pairings are crossing runs.
     - gain_step at ss_cold
   * - 4
     - At res low, cap low and 105 C the high-pass corner reaches 25.3 kHz
       in silicon, because ngspice drops the temperature coefficient of
       res_xhigh_po.
     - medium
     - R_hp is about 600 kohm, and the model applies the kit's coefficient
       at each corner temperature.
     - the highpass_corner row of the model bench (19.9 kHz at ss_hot,
       where the kit's coefficient takes R_hp from 509 to 424 kohm), the
       fault hp_resistor_short, and the crossing at ff, 1.62 V, 105 C
   * - 5
     - 1 us after enable the outputs can sit 0.1 to 0.9 V from their bias,
       and the fit removes offset and slope, so the wake-up row passes
       regardless.
     - medium
     - vcm stays alive at power-down, and the enable bench prints the IF
       common-mode error in the fit window.
     - cm_error_mv of the enable bench
   * - 6
     - A start-up bench that runs the shared LO for 10 us costs about 120
       CPU minutes a corner, past the 30-minute run limit.
     - medium
     - The start-up bench holds no LO or RF, and the CI budget is counted
       in 250 ns transient units.
     - CPU minutes of each bench in the datasheet
   * - 7
     - With half the tail bled, an RF device runs out of switch current
       near 31 mV at rf. A weak Msw at ss_cold lets rf swing 34 mV at
       -34 dBm, so low-gain compression fails.
     - medium
     - The low-gain rf swing at -34 dBm is held at 20 mV or less at every
       corner by the Msw sizing of finding 1.
     - lg_compression at every corner and rf_swing_34_mv of the
       compression bench
   * - 8
     - The tank and matching budgets used 0.26 pF on lna_out and rf, and a
       2x margin on the I/Q ratio with narrow load resistors.
     - low
     - 0.4 pF, Ld near 10.5 nH, a 1.5x margin on 40 samples, and load
       resistors at least 2 um wide.
     - conversion and iq_imbalance rows
   * - 9
     - A 20 ns transient of the whole front end with the LO running gives
       the mixer tail a Vds less Vdsat of -6 mV at ss_hot, 10 mV at
       ss_cold and 20 mV at tt, against the plan's 50 mV, because vrfb was
       held low for the first Msw topology.
     - medium
     - The headroom bench reads node voltages and takes each Vdsat from a
       shadow device of the same size. vrfb was raised through the
       replica's tail resistors (4 x 0.35/12 to 4 x 0.35/20). Before, the
       bench gave -4.4 mV at ss_hot. After, the least tail margin is
       79.8 mV (ss_cold) on the schematic and 79.3 mV with the core
       extracted.
     - project rows tail_headroom and stack_headroom at every corner, on
       the extracted core
   * - 10
     - driver_inverted patched only the block file, which the extraction
       ignores, and quad_gate_swapped patched the layout script, which
       nothing ran again, so once the core is drawn neither fault could
       flip its row.
     - high
     - driver_inverted patches both views of the driver (the block file
       and layout/core.py, so LVS still matches), and both faults carry
       build = "make build", which draws the copy's core again.
     - driver_inverted caught on spec:gain_step in signoff/kanrix.toml,
       quad_gate_swapped caught on lvs in signoff/core.toml
   * - 11
     - The extracted core renumbers its devices, so a device probe such as
       @m.xdut.xcore.xmix_i.xtail...[vdsat] is an ngspice error that voids
       the run at every corner.
     - high
     - No bench reads a device inside the core. The headroom bench drives
       shadow devices in the bench to the core's node voltages, and the
       iq_model bench reads AC magnitudes and node voltages.
     - headroom and iq_model benches running on the extracted core
   * - 12
     - The node between Csw and Msw has no DC path in high-gain mode. After
       enable it follows rf up, and the first change to low gain pulls rf
       and vrfb down, which starves the mixers for 0.1 to 0.15 us.
     - medium
     - A bleed resistor of 54 kohm (four res_high_po units) from that node
       to vss. The mode bench (enable in high gain, low gain 1.5 us later)
       gave, before the fix, a fall of vrfb of 232 to 258 mV and a gain
       0.5 us after the change within 0.02 dB of its settled value, so the
       fall of vrfb is now a row of its own. After the fix vrfb falls at
       most 14.9 mV on the schematic and 17.0 mV with the core
       extracted.
     - project rows mode_change (within 1 dB) and mode_kick (at most
       100 mV) at every corner, run before and after the bleed resistor
   * - 13
     - Magic's generator clamps cap_mim_m3_1 at 30 um a side and says so
       only on stderr, so Csw, C_c and the vrfb decoupling would come out
       near 1.84 pF each and fail LVS.
     - low
     - Every MIM of the core is split into 27 um units in both the
       schematic and the layout, and the layout script stops when Magic
       reports a clamp.
     - lvs of the core
   * - 14
     - The review table still gave the isolated p-well Msw as the fix of
       finding 1, and scripts/plots.py imports matplotlib, which nothing
       installed, so make plots failed on a fresh machine.
     - low
     - This table states the fix taken. .ci/run installs matplotlib and
       gdstk and the README lists them.
     - this table, and make plots on a clean clone
   * - 15
     - DC and AC runs of the core cannot see mixer gain, because C_lo
       blocks DC at every LO pin and one vlo port biases every quad gate.
       With zero LO the RF-pair signal currents cancel at each output, so
       a DC/AC I/Q bench misses RF-pair gain errors and the mixer .noise
       run with a static LO sees no mixer.
     - high
     - Each mixer has separate core ports for the bias of its positive and
       negative LO gates (vlo_ip, vlo_in, vlo_qp, vlo_qn), joined to vlo
       at the top level. A core bench offsets them by a static LO voltage.
     - an AC run of the core alone at tt with ideal bias sources, which
       gave an rf-to-IF gain of 7e-15 with both LO-gate biases on vlo and
       3.6 with them 0.3 V apart, the iq_model bench, which uses these
       ports, and the model bench, whose AC and noise runs hold the quads
       through them
   * - 16
     - Both ends of a fast-settle switch sit at vcm, 0.81 V at ss_cold. A
       standard nfet with its body on vss has no overdrive there, so a
       small switch conducts 8 to 150 kohm and the pins keep 13 to 87% of
       their error at 2 us.
     - high
     - Each settle switch is an nfet_01v8_lvt of 30/0.15 um in an isolated
       p-well with its body on vcm_fast (not vcm, design notes section
       4.4), with a dummy of two thirds of its size on window_b.
     - wake_settle at ss_cold, and the wake bench's settle_ron_ohm (a
       shadow switch at the pins' level) at each corner in the datasheet,
       section 6.3
   * - 17
     - Each pin keeps the window source's level when the window closes,
       and a resistive source strong enough to recharge the pins in
       0.3 us draws about 1.3 mA, which takes the front end over 4.9 mW
       during the window.
     - high
     - The window source is a copy of the vcm divider at 1/232 of its
       resistance on its own net vcm_fast (610 ohm, 0.73 mA at tt), with
       207 um lvt leg switches so that both legs drop the same.
     - wake_settle and wake_power rows, and the wake bench's
       source_offset_mv and step_*_mv at each corner in the datasheet,
       section 6.3. Resistor mismatch between the source and the divider
       is simulated by the wake_settle_mc row (finding 23).
   * - 18
     - The start-up bench reads the start-up device through a device
       probe, which the extraction of a drawn bias renumbers, so the
       startup row would fail at every corner and startup_removed could
       not be told from a working circuit.
     - high
     - The start-up bench reads the start-up branch through a shadow
       nfet of the injector's size (1 x 0.5 um), whose gate and drain
       follow kick and pgate through controlled sources. Both nets are
       labelled on metal in the drawn bias, and no bench reads a device
       probe inside a drawn block.
     - the startup row in signoff/kanrix.toml and signoff/bias.toml with
       the bias extracted at every corner, and startup_removed caught in
       both views of the bias in the sign-off run
   * - 19
     - The added runs could take CI from 82 to 180 to 290 CPU minutes,
       past the cap.
     - high
     - The wake bench holds RF and LO and runs at 1 ns, the mode bench
       holds them until 1.4 us, mid_gate_stuck is aimed at mg_step_ac and
       driver_inverted at lg_step_ac (both AC rows of the match bench),
       and each transient's step was chosen against a 10 ps run.
     - the step comparisons of the design notes, section 4.8 (``make
       steps``), the CPU seconds of each bench in the datasheet, section
       14.1, and the clean-clone CI time in the README
   * - 20
     - With the mode changes 0.5 us apart, the mid-gain fit opens at the
       change to low gain and reads about 13 dB low, and mode_kick's
       search also ends on that change.
     - medium
     - The changes are 0.75 us apart (mid gain at 1.52 us, low gain at
       2.27 us), and each fit (0.5 to 0.7 us after its change) and each
       kick search (0.75 us after its change) lies inside its own
       interval.
     - mode_change and mode_kick at every corner over the three-mode walk
       of the mode bench
   * - 21
     - Held as the worst difference over the high-, mid- and low-gain
       compression curves, model_agreement would fail where the -60 dBm
       row is met today (-1.01 dB at tt in high gain, +1.33 dB at ss_cold
       in low gain, -1.40 and +1.44 dB at ff_cold), because the model
       compresses too sharply far past P1dB.
     - high
     - model_agreement stays the high-gain conversion gain at -60 dBm. The
       model of the mid-gain and low-power modes, which holds the row in
       both power modes and compares every operating point in ``make
       model_check``, is not built yet.
     - open. model_agreement is held in high gain at full power at every
       corner, and signoff/pending lists the model of every mode.
   * - 22
     - A replica's output is its slice's Vgs plus its current through the
       tail resistors, so turning the 100 uA vrfb replica down to 50 uA
       after the window, or halving either replica in low power, lowers
       vrfb by about 0.15 V and takes the mixer tails out of saturation.
     - high
     - The vrfb replica runs at 25 uA with its pfet, slice and tail
       resistors scaled so that vrfb keeps its level, and a 75 uA boost
       unit at the same current density is joined to vrfb by a
       transmission gate (nfet and lvt pfet) only while the settle window
       is open, then turned off by its gate. Both replicas keep their
       current in low power.
     - tail_headroom and lp_tail_headroom at every corner, wake_settle
       and lp_wake_settle with the boost unit, and the wake bench's
       printed vrfb before the close less its enabled level in both power
       modes (datasheet, section 6.3)
   * - 23
     - The window source and the vcm divider are two dividers whose levels
       differ by resistor mismatch, about 3.1 mV sigma as first sized, of
       which 91% is still on the pins 2.0 us after enable, so 20 samples
       all within 5 mV happen about one time in six.
     - high
     - Each vcm divider leg is three parallel chains of three 0.35 x
       300 um units (945 um2) and each window-source leg two chains of two
       5.73 x 20 um units (458 um2), at the same resistances. The sigma of
       the level difference is 1.28 mV with the review's 3.47%/sqrt(W*L)
       and 0.83 mV with the kit's own 2.06%/sqrt(W*L).
     - the wake_settle_mc row at tt over 20 seeded mismatch samples, which
       also prints the worst differential IF offset, and the dividers'
       sizes and sigma in the datasheet, section 6.2
   * - 24
     - hp_resistor_short fails highpass_corner, a figure of the model
       bench, so it reran the whole model bench (about 73 CPU seconds) at
       every corner, and the low-power runs add to the budget before the
       drawn blocks slow anything.
     - medium
     - if_pole and highpass_corner are read from the passband bench, a
       command bench of one bias operating point and AC runs of the core
       and the high-pass alone (about 4 CPU seconds a corner), with the
       model's equations, and hp_resistor_short is aimed at it.
     - the passband bench's figures, equal to the model bench's at every
       corner, the fault's rerun on it, the CPU seconds of each bench with
       the core alone and with each further block drawn in the datasheet,
       section 14.1, and the clean-clone CI time with every block drawn in
       the README
