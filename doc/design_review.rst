Design review
=============

The plan was reviewed before design by three reviewers who worked failing cases through it by hand and with small event models. A second reading of the plan against the specification added case C1. Each row gives the failing case, its severity, the fix, the run or test that covers it and its status on this commit. The runs named ``runs/...`` are make targets (``make runs``) whose text results are committed with the commit that made them. Rows of ``signoff/ragpll.toml`` are judged by every ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At ss_cold and 1.08 V an NMOS input pair at vctrl sits below threshold with its tail in triode, so vbn is not regulated.
     - blocker
     - PMOS-input five-transistor amplifier, tail biased from vbp, NMOS mirror load on vbn, input pair g_m of at least 1 mS (1.16 mS at 1.0 GHz, tt).
     - ``runs/r1_bias_headroom.txt`` (biasdc at ss_cold and ss_hot: tail V_DS at least 50 mV, replica error at most 5 mV); row bias_phase_margin (biasloop at both window ends, every corner).
     - Closed on the schematic: 53.1 mV and 1.7 mV at ss_cold, 129 mV and 1.2 mV at ss_hot. The ss_cold margin over 50 mV is small.
   * - R2
     - Pump 2 at 2.1 times the vbp replica's current collapses every load on vbp; with the prescaler and PFD on vbp the prescaler stops and the loop locks up.
     - blocker
     - vbp feeds only the ring; the PFD, prescaler and converters take vbl from a separate replica that no pump touches; C2 smooths the kicks.
     - ``runs/r2_pump_kick.txt`` (kick bench: UP held 20 ns then DN held 20 ns at tt, ss_cold and ff_cold, with vbp, latch and converter swings and ring cycles per div_clk period).
     - Open. The swings hold at all three corners (latch and prescaler differential swing at least 1.05 V, div_clk at least 1.13 V, vbp between 0.40 and 1.02 V), but from 180 ns on the ring cycles per div_clk period differ from four in 8 of 11 periods at tt, 5 of 7 at ss_cold and 12 of 17 at ff_cold, around the kicks.
   * - R3
     - At C_B = 40 fF the ring needs only 0.3 to 0.6 mW, while 1.5 mW implies C_B of 100 to 200 fF and C1 three times the area budget.
     - major
     - One operating point from the delay tables; C1 at the area budget.
     - ``runs/r3_operating_point.txt`` (I_D, g_m, C_B, kappa, I_CP, C1, omega_n / omega_ref, zeta).
     - Open: I_D = 160 uA, C_B = 41 fF and kappa = 1.97 at 1.0 GHz, tt. C1 = 29.4 pF is capped by area, so omega_n / omega_ref = 1/10.8 and zeta = 1.42, outside 10% of 1/12 and 1.0.
   * - R4
     - Acquisition peaks above 1.1 GHz on average and near the ring's ceiling during kicks, beyond what the divider chain was sized for.
     - major
     - The chain must count up to the ring's ceiling at each corner; the vco bench reaches the vctrl floor.
     - Row divider_chain (divchain bench, every corner); vco bench prints ceiling_mhz; model and flow slack not built yet.
     - Open: divchain loses counts at every corner (see C1), and vco_high is 1033 MHz at ss_hot.
   * - R5
     - At wake, ref toggles while fb is held low, so UP latches and pumps vctrl down before the divider counts.
     - major
     - The PFD has a run input from the divider and stays cleared until run rises.
     - Row bias_startup and ``runs/r5_startup.txt`` (startup bench: bias_ns, f_start_mhz, vctrl drift before run, every corner).
     - Open. The detector stays idle with run low, but vctrl drifts by -10.4 mV at tt, -11.9 at ss_hot, -0.3 at ss_cold, -7.4 at ff_hot and -10.7 at ff_cold against 10 mV, and the ring starts at 291 MHz at ss_hot, below 300 MHz. bias_startup is met at every corner (141 ns at most).
   * - R6
     - With the PFD free at release and no fixed first-fb latency, the same circuit settled in 0.12 to 0.60 us depending on the start.
     - major
     - PFD idle until run, latches with defined starts, fixed divider latency (first fb on the fourth div_clk edge after release), the bench puts a reference edge on the first fb.
     - hold and channel print first_fb_offset_ns and give no settle figure beyond 0.5 ns.
     - Closed for the transistor bench (offset -0.015 ns at tt). The model's sweep over start offsets waits for the model.
   * - R7
     - With the window defined at 90% of the mid-range pump current, its low end sat near 949 MHz and vco_low missed at every corner.
     - major
     - The window is where pump 1's up and down currents each stay at least 90% of x times the replica tail current at the same vctrl, measured in the vco deck.
     - vco bench (window_low_v, window_high_v, f_low_mhz, f_high_mhz) and ``runs/r7_window.txt``.
     - Closed at tt on the schematic: 0.416 to 0.737 V, 286 MHz to 1.72 GHz.
   * - R8
     - About 79 runs, six of them 1 us whole-loop transients, against 30 minutes of CI.
     - major
     - No planted fault on a hold row; the start point from an open-loop run; minutes = 45 on hold and channel; CI time on 2 cores in the README.
     - The CI time recorded in the README.
     - Open: one whole CI run on a clean clone took 24 minutes on 8 cores (141 CPU minutes); it has not been timed on 2 cores yet.
   * - R9
     - The divider runs in Verilator and draws no current, so power_mw reads about 0.3 mW low.
     - minor
     - hold adds the divider's power from the flow's report.
     - hold prints power_analog_mw; row active_power.
     - Open: the flow does not exist yet, so active_power stays pending.
   * - R10
     - Noise on vbp and vbn moves all four stages together and can reach -111 dBc/Hz with a 0.2 mS amplifier pair.
     - minor
     - Amplifier input g_m of at least 1 mS; the model adds bias_gen's noise by contributor.
     - bias_gen .noise and the model.
     - Open: g_m is 1.16 mS, the model is not built yet.
   * - R11
     - The plan gave Gardner's limit as 1/9.2.
     - minor
     - Corrected to 1/7.6 at zeta = 1.
     - ``runs/r3_operating_point.txt`` prints the limit at the measured zeta; the model will print it at every corner.
     - Open: at zeta = 1.42 the limit is 1/9.9, so 1/10.8 leaves only a margin of 1.1.
   * - C1
     - At wake a long UP pulse lifts the ring towards its ceiling; if the prescaler, converter or divider miss counts there, fb comes late, UP stays on and the loop never locks, while every other row passes.
     - major
     - A bench from power-down release with UP held from hand-off to the vctrl floor, requiring the exact count of M in every fb period; a flow slack of at least 1.9 ns at 275 MHz; a transistor wake at typical.
     - Row divider_chain (divchain bench, every corner); ``make wake``; the flow's slack rule waits for the flow.
     - Open, and the case holds on transistors. In divchain at tt the first three fb periods after release hold 60, 70 and 78 ring cycles instead of 39 while the ring sweeps from 0.86 to 3 GHz. The wake at typical (``runs/wake_tt.txt``) does not lock: the period-averaged clk_out frequency swings between 3 MHz and 1.33 GHz, and from 1.4 us on vctrl rises to 0.83 V and the output stays near 3 MHz.
