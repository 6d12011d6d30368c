Design review
=============

Before design, the plan went through three independent reviews, each hunting one kind of failure (ordinary operation; limits, errors and mode changes; budgets) with cases worked by hand and with small event models. A second reading of the plan against the specification added case C1. R12 to R21 came from the records of the first transistor landing, after which the plan was revised, and R22 and R23 from the records of the drawn core. Each row gives the failing case, its severity, the fix, the run or test that covers it and its status on this commit. The runs named ``runs/...`` are make targets (``make runs``) whose text results are committed with the commit that made them. Rows of ``signoff/ragpll.toml`` are judged by every ``signoff run``.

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
     - Closed on the schematic for stability: bias_phase_margin is at least 77.9 deg (ff_cold) at both window ends at every corner (clean-clone run of 4c0860a). ``runs/r1_bias_headroom.txt`` dates from dc344ca, before the amplifier pair's wells moved to vdd, and has not been rerun.
   * - R2
     - Pump 2 at 2.1 times the vbp replica's current collapses every load on vbp; with the prescaler and PFD on vbp the prescaler stops and the loop locks up.
     - blocker
     - vbp feeds only the ring; the PFD, prescaler and converters take vbl from a separate replica that no pump touches; C2 smooths the kicks.
     - ``runs/r2_pump_kick.txt`` (kick bench: UP held 20 ns then DN held 20 ns at tt, ss_cold and ff_cold, with vbp, latch and converter swings and ring cycles per div_clk period).
     - Closed on the schematic. The kick run holds UP then DN for 200 ns each at all five corners with zero miscounts (``runs/r2_pump_kick.txt``, e45ac10); the smallest ring half swings are 0.322 V with UP and 0.321 V with DN held at ff_hot and at least 0.367 V elsewhere, and the prescaler's at least 0.432 V. The ring's swing below 0.35 V at ff_hot is R18's.
   * - R3
     - At C_B = 40 fF the ring needs only 0.3 to 0.6 mW, while 1.5 mW implies C_B of 100 to 200 fF and C1 three times the area budget.
     - major
     - One operating point from the delay tables; C1 at the area budget.
     - ``runs/r3_operating_point.txt`` (I_D, g_m, C_B, kappa, I_CP, C1, omega_n / omega_ref, zeta).
     - Operating point from the delay tables: I_D = 166 uA at 1.0 GHz, tt, C1 = 29.4 pF at the area budget (``runs/r3_operating_point.txt``, 1a61c38). The loop ratios are listed under R15.
   * - R4
     - Acquisition peaks above 1.1 GHz on average and near the ring's ceiling during kicks, beyond what the divider chain was sized for.
     - major
     - The chain must count up to the ring's ceiling at each corner; the vco bench reaches the vctrl floor.
     - Row divider_chain (divchain bench, UP held to the ceiling, every corner); row ceiling; model and flow slack not built yet.
     - Partly closed. divchain counts exactly up to the ceiling at every corner (1541.9 MHz at ss_hot to 2699.1 MHz at ff_hot, clean-clone run of 939765c), and the extracted core's vco_high is 1162.2 MHz at ss_hot. The vco bench no longer runs to the vctrl floor, since divchain's ceiling row covers the ring's top with the whole chain attached. The model's peaks and the flow's slack wait for the model and the flow.
   * - R5
     - At wake, ref toggles while fb is held low, so UP latches and pumps vctrl down before the divider counts.
     - major
     - The PFD has a run input from the divider and stays cleared until run rises.
     - Row bias_startup and ``runs/r5_startup.txt`` (startup bench: bias_ns, f_start_mhz, vctrl drift before run, every corner).
     - Closed on the schematic: with run low, vctrl drifts by at most 0.28 mV (ff_hot) and the ring starts between 539 and 687 MHz at every corner, and bias_startup is at most 124.9 ns (ss_hot), all from the clean-clone run of 4c0860a. run now rises 37 to 92 ns after release, before the bias has settled (see the failure log). ``runs/r5_startup.txt`` dates from dc344ca.
   * - R6
     - With the PFD free at release and no fixed first-fb latency, the same circuit settled in 0.12 to 0.60 us depending on the start.
     - major
     - PFD idle until run, latches with defined starts, fixed divider latency (first fb on the fourth div_clk edge after release), the bench puts a reference edge on the first fb.
     - hold and channel print first_fb_offset_ns and give no settle figure beyond 0.5 ns.
     - Closed for the transistor bench: first_fb_offset_ns is -0.021 at tt (hold, aa3ee6e). The model's sweep over start offsets waits for the model.
   * - R7
     - With the window defined at 90% of the mid-range pump current, its low end sat near 949 MHz and vco_low missed at every corner.
     - major
     - The window is where pump 1's up and down currents each stay at least 90% of x times the replica tail current at the same vctrl, measured in the vco deck.
     - vco bench (window_low_v, window_high_v, f_low_mhz, f_high_mhz) and ``runs/r7_window.txt``.
     - Closed on the extracted core: the vco bench finds the window at every corner, with f_low at most 581 MHz (ff_hot) and f_high at least 1161 MHz (ss_hot), clean-clone run of 4c0860a. ``runs/r7_window.txt`` dates from dc344ca.
   * - R8
     - About 79 runs, six of them 1 us whole-loop transients, against 30 minutes of CI.
     - major
     - No planted fault on a hold row; the start point from an open-loop run; minutes = 45 on hold and channel; CI time on 2 cores in the README.
     - The CI time recorded in the README.
     - Closed with R22 on 8 cores: no fault aims at a hold row, the start point comes from short open-loop runs, and the whole run of 939765c took 30 min 45 s and 195.9 CPU minutes (README). The 2-core time is under R22.
   * - R9
     - The divider runs in Verilator and draws no current, so power_mw reads about 0.3 mW low.
     - minor
     - hold adds the divider's power from the flow's report.
     - hold prints power_analog_mw; row active_power.
     - Open: the flow does not exist yet, so active_power stays pending. hold prints power_analog_mw = 4.72 at tt (aa3ee6e).
   * - R10
     - Noise on vbp and vbn moves all four stages together and can reach -111 dBc/Hz with a 0.2 mS amplifier pair.
     - minor
     - Amplifier input g_m of at least 1 mS; the model adds bias_gen's noise by contributor.
     - bias_gen .noise and the model.
     - Open: the model is not built yet.
   * - R11
     - The plan gave Gardner's limit as 1/9.2.
     - minor
     - Corrected to 1/7.6 at zeta = 1.
     - ``runs/r3_operating_point.txt`` prints the limit at the measured zeta; the model will print it at every corner.
     - Closed for the R3 run, which prints Gardner's limit at each corner's zeta (f24b56d): 1/7.05 to 1/7.51, against omega_n / omega_ref of 1/10.71 to 1/13.51, so every corner has a margin of at least 1.4. The model will print it too.
   * - C1
     - At wake a long UP pulse lifts the ring towards its ceiling; if the prescaler, converter or divider miss counts there, fb comes late, UP stays on and the loop never locks, while every other row passes.
     - major
     - A bench from power-down release with UP held from hand-off to the vctrl floor, requiring the exact count of M in every fb period; a flow slack of at least 1.9 ns at 275 MHz; a transistor wake at typical.
     - Row divider_chain (divchain bench, every corner); ``make wake``; the flow's slack rule waits for the flow.
     - Closed on the schematic at tt. divchain counts exactly from release to the ceiling and back to the floor at every corner, and ``make wake`` at tt locks 1.505 us after release (``runs/wake_tt.txt``, f24b56d, the netlists of 48f1f53), with its swings about 1.0 GHz falling from +248 to +48 MHz over three cycles. The flow's slack rule waits for the flow.
   * - R12
     - divchain at every corner on the first landing, UP held from hand-off: the ring went from 0.86 to 3 GHz at tt while the prescaler sat on the hand-off vbn and vbl, so 3 of 14 fb periods held fewer than M ring cycles (4 of 5 at ss_hot).
     - blocker
     - The prescaler is a scaled copy of the ring's stage on vbn and vbp, at least 1.3 times faster than the ring at the same biases.
     - Row divider_chain (divchain, UP held to the ceiling, every corner); row prescaler_speed (prescaler bench).
     - Partly closed. divider_chain is met at every corner with zero miscounts (clean-clone run of 48f1f53). prescaler_speed misses: the free-running prescaler reaches only 0.80 to 0.89 times the ring's frequency (same run). A faster cell reached 1.25 at tt but lost 2 of 11 counts at ss_cold in divchain (0a9f135), so it was not kept.
   * - R13
     - make wake at tt on the first landing: DN pulses took vctrl to 0.83 V, where the ring crawled near 3 MHz with too little swing for the converters, so fb kept coming early and DN stayed on.
     - blocker
     - The start-up detector stays armed after hand-off as a range floor, off above it.
     - divchain's DN half (floor frequency, zero miscounts, every corner); ``make wake`` at tt; the floor deck's leakage.
     - Closed on the schematic: range_floor is 398.3 MHz (ss_cold) to 515.1 MHz (ff_cold) with zero miscounts at every corner (clean-clone run of 48f1f53), and the wake at tt no longer stalls at the bottom of the range and locks (see C1).
   * - R14
     - Pump-kick run at ss_hot: below about 0.55 V of input swing the converter stopped toggling.
     - major
     - Both converters toggle from 0.35 V of swing at every corner.
     - divchain counts div_clk through the converter over the whole range at every corner.
     - Closed on the schematic: divchain counts every div_clk edge through the converter at every corner, with the prescaler's smallest swing 0.440 V (ff_hot, cells of 002456e, post of 1934e98).
   * - R15
     - R3 run at tt: zeta = 1.42 and omega_n / omega_ref = 1/10.8, because y was set for a C1 above the area budget; Gardner's margin fell to 1.1.
     - major
     - C1 held at its area budget, x = 0.22 and y = 3.2.
     - ``runs/r3_operating_point.txt`` at all five corners, both ratios within 10% of target.
     - Partly closed. On f24b56d (``runs/r3_operating_point.txt``) zeta is 0.986 at tt and 0.899 to 0.993 over the corners, so ff_hot sits just outside 10% of 1.0 (1.031 on 29df447, before the latest clamps), and omega_n / omega_ref is within 10% at tt (1/11.72), ss_cold and ff_hot, but 1/13.51 at ss_hot and 1/10.71 at ff_cold. The omega_n spread comes from temperature (K_vco I_CP / C1 falls by about a third from cold to hot), and no pump-1 trim for it has been tried (pending row r3_ratios). y is 4.0 at tt rather than 3.2 because pump 2 acts through vbp alone.
   * - R16
     - The hold search was fixed at vctrl 0.42 to 0.70 V, so four corners printed nothing; vco_high was 1033 MHz at ss_hot, and at ss_cold the ring did not oscillate at the window's low end.
     - major
     - The search spans the window measured at the same corner; more UP headroom at ss_hot until the schematic reaches 1.2 GHz; the ss_cold low end oscillates.
     - Rows settling, phase_error, hold_frequency, vco_low, vco_high and bias_phase_margin at all five corners.
     - Closed on the extracted core. The search spans each corner's window, and hold settles in 0.20 to 0.44 us, ends within 116 ppm of 1.0 GHz and holds its static phase error between -7.0 ps (ss_cold) and 14.8 ps (ff_hot) at every corner (clean-clone run of 48f1f53). The slow-corner phase error came from fb's edge through a buf_1 (failure log). vco_low and vco_high are met on the extracted core at every corner (1162.2 MHz at ss_hot), and the schematic core reaches 1356.6 MHz at ss_hot (vco --schematic, ca9fe39).
   * - R17
     - At the 0.71 ns reset overlap, 3% pump mismatch gives 21 ps, and the PFD's input offset under mismatch adds a skew no bench measured.
     - major
     - A static phase error budget of 21 ps (pump), 5 ps (PFD skew) and 2 ps (floor leakage), and an offset bench.
     - Project row pfd_cp_offset (offset bench, pfd and cp with real edges, 50 samples at tt, mean plus and minus 3 sigma within 30 ps).
     - Closed at tt. Mean plus and minus 3 sigma is -16.5 to 25.3 ps (clean-clone run of 48f1f53), from -26.0 to 36.8 ps on 6ffb25e. A split of the mismatch by device group put most of the pumps' sigma in the pump-1 switches' thresholds, so they are 16 um wide now, and the offset deck holds vctrl at the 1.0 GHz point of the current cells. The detector's reset overlap is 0.65 ns at tt.
   * - R18
     - divchain at tt, UP held: the ring's differential output fell below 20 mV from 210 to 330 ns and restarted near 4 GHz, and the zero-crossing count read numerical noise as edges.
     - blocker
     - vbp clamped to vctrl within a fixed margin in both directions, so the ring and the prescaler keep 0.35 V of swing with either pump held on; edges counted with hysteresis.
     - divchain's longest ring period (project row ring_gap) and smallest swings; the kick run; a test of the edge counter on a flat signal with sub-millivolt noise.
     - Partly closed. The clamps are linear, with short sensing paths, and a third upper clamp on the floor's own reference holds vbp near vctrl at the floor without clipping acquisition kicks. The ring never stops (ring_gap 1.0 at every corner, the floor's periods counted from its first trip) and the edge counter's test on a flat noisy signal gives no edge. ring_swing is 0.3822 V or more at four corners but 0.3305 V at ff_hot (clean-clone run of 48f1f53), at the onset of a held UP, where the lower clamp's lag trades against its lock current (pending row ring_swing). vbp_clamp_lock is 720 nA at ff_hot against 1000, all three clamps counted.
   * - R19
     - ss_hot: the hand-off level that the floor keeps gives 0.48 V of swing, where the converter already sticks, so div_clk never toggles and run never rises.
     - blocker
     - Both converters toggle from 0.35 V of swing, with a restoring CML stage on vbl where needed; the floor lies between 300 and 700 MHz.
     - startup with the prescaler, converters and divider attached, and release, the same top with the divider released at power-down release (run rises at all five corners); divchain's DN half.
     - Closed on the schematic: run rises 40.1 ns (ff_hot) to 91.7 ns (ss_hot) after release at every corner, against 200 ns in project row run_start (release, clean-clone run of ab37d61), and the floor lies within 300 to 700 MHz (R13).
   * - R20
     - ff_hot in lock: one off NMOS of 12/0.13 um between vctrl and vss leaks about 25 nA, 29 ps of static phase error on its own.
     - major
     - The detector's output devices are switched fully off above the floor, two stacked, with hysteresis.
     - Project row floor_leakage (floor deck at ff_hot, at most 2 nA); hold at ff_hot.
     - Closed: floor_leakage is 0.28 nA at ff_hot (clean-clone run of 48f1f53). vctrl's power-down clamp in the pumps also leaked at ff_hot, about 16 ps of static phase error, and is now two stacked devices with the node between them pulled down; hold at ff_hot holds 14.8 ps.
   * - R21
     - Slow Liberty: a 3 GHz ceiling gives a 1.33 ns div_clk period, in which a flop and the compare logic cannot fit, and a vctrl clamp alone does not bound the ceiling because the kick acts through vbp.
     - major
     - The vbp clamp and a lower vctrl clamp bound the ceiling: at least 1.2 GHz at ss_hot, at most four times the counters' shortest period.
     - divchain prints the ceiling and the shortest div_clk period at every corner; the flow's slack rule follows from it.
     - Partly closed. The ceiling is 1541.9 MHz at ss_hot and 2699.1 MHz at ff_hot, and the shortest div_clk periods are 2.59 ns at ss_hot, 2.37 ns at ss_cold, 1.87 ns at tt, 1.48 ns at ff_hot and 1.49 ns at ff_cold (clean-clone run of 939765c, at divchain's 20 ps step, about 1% longer than at 10 ps). Against the estimates of the counters' path from the Liberty views (2.05 ns slow, 1.38 ns typical, 0.94 ns fast) every corner fits its view. The flow does not exist yet (pending row flow_setup_margin).
   * - R22
     - A clean clone of ba8b2d1 on 8 cores of another machine of the same kind: hold at five corners and channel passed their 45-minute time-outs and divchain its 30, the spec stage ended in ERROR after 5876 s, and the run took 1 h 56 min and 613 CPU minutes.
     - blocker
     - The six 1 us loop runs stay and everything around them is cut: hold's start search on the top without its detector, divchain and prescaler cut to what their rows read, release stopped just after its limit, the VCO range rows in the vco_core configuration alone, which runs beside the main one, channel stopped once its locked frequency can be read, and the extracted core's fingers merged. Every time-out is at least 2.5 times its run, and the sequential stages' longest time-outs add up to at most 100 minutes.
     - A whole ``.ci/run`` on a clean clone with nothing else running, with a table of every bench's runs and minutes in the README; a run of the same commit under ``taskset -c 0-1``.
     - Closed on 8 cores: the clean-clone run of 939765c took 30 min 45 s of wall time and 195.9 CPU minutes, against 40 minutes and 220, with every time-out at least 2.5 times its longest run and the sequential stages' longest time-outs adding up to 80 minutes (README). Step and tolerance changes were compared on whole benches, and the loop run keeps its 10 ps step, because 20 ps moved settling at tt by a reference period (failure log). On 2 cores it is not closed yet (pending row ci_two_cores).
   * - R23
     - A transistor wake of ba8b2d1 at ff_hot on the extracted core swings about 1.0 GHz with a 0.5 us period and decays by only about 0.87 a half-period, so it has not locked at 2.5 us; at tt the extracted core has not locked by 1.7 us, and at ff_cold the wake barely shrinks.
     - blocker
     - The large-signal kick is measured from isolated pump pulses of 1 to 20 ns of both signs, its loss between vbp and the ring's phase is found and removed, and the model takes the kick from that run.
     - Row lock_time (model bench, every corner); transistor wakes on the extracted core at tt, ff_hot and ff_cold under ``runs/``.
     - Open: the kick run and the model are not built yet (pending rows lock_time and model_agreement).
   * - R24
     - pd low through the supply's rise leaves the bias dead (tt). ref through a buf_1 fails phase_error at ss_hot.
     - major
     - The README states both as conditions of use.
     - Failure log runs on 0f48be7.
     - Open in the circuit.
