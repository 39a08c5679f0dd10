=============================
Kanrix design review findings
=============================

1 Findings
==========

The plan was reviewed from the specification and the plan alone, by hand
calculation with the kit's model cards, before circuit work began. A second
reading of the plan added finding 9. Each finding below has a failing case,
its severity, the fix taken and the run or test that covers it.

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
     - Msw is an nfet_01v8_lvt in its own isolated p-well with the body on
       vrfb, sized at ss_cold for at most 85 ohm with at least 0.2 V of
       overdrive. vrfb is kept as low as the mixer stack allows.
     - gain_step and lg_compression rows at ss_cold
   * - 2
     - The start-up row gives a ratio of 1 for a dead start-up (both runs
       stuck at zero), for a start-up left on, and for a supply ramp that
       starts the loop by itself.
     - high
     - vdd ramps with enable low and enable rises 1 us later. The ratio is
       printed only when the forced-start current is within 40% of its
       design value and the start-up branch carries under 1% of the
       reference current.
     - startup row at every corner, fault startup_removed (pending)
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
     - model high-pass corner at ss_hot (pending with the model)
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
       3.6 with them 0.3 V apart; iq_model bench (pending)
