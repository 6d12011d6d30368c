# Design failures

Each entry is a failure met while designing, with its symptom, cause and fix. Figures are from schematic runs at the corner named.

## Ring ran at 2.2 GHz at the planned current
Symptom: a four-stage ring of minimum-length symmetric loads ran at 2.2 GHz with 244 uA a stage at tt.
Cause: with L = 0.13 um loads the stage capacitance was only about 27 fF, far below what 1.0 GHz needs at that current.
Fix: loads of 10 um / 0.3 um, which put 1.0 GHz at 160 uA a stage and vctrl = 0.58 V (stage delay table, tt).

## DC sweep of the bias generator fell into the dead state
Symptom: at ss_cold the sweep landed in the zero-current state and reported a singular matrix at the pump tail stacks.
Cause: the dead state is a valid DC solution of any self-biased loop, and the off stacks leave floating nodes when cold.
Fix: biasdc starts each sweep with a push into vbn that fades out, biasloop uses a push that is zero above 0.15 V, and both set rshunt = 1e12.

## Replica error of 73 mV at the window's low end
Symptom: at tt the replica output missed vctrl by 73 mV at the low-vctrl end of the tuning window.
Cause: the amplifier output cannot rise above its pair's source, but the crushed replica there needs vbn near 1 V. The pumps crush exactly like the replica, so the window reached into that region.
Fix: narrower pump switches, so that the pumps leave the window first. The error is now 0.95 mV at tt and at most 1.7 mV at the slow corners.

## Window's low-frequency end near 1 GHz at ff_hot
Symptom: pump 1 fell below 90% of x times the replica tail current over much of the range at ff_hot.
Cause: the stacked pump tail tracks the unit tail 7% low at ff_hot and 9% high at ss_cold.
Fix: pump 1 is set 5% above a quarter at tt (x = 0.2625).

## First pump mismatch reading of -12.7%
Symptom: the cp bench gave -12.7% at tt.
Cause: the DN mirror was still letting go during the UP reading, and the 10 ohm hold resistor moved vctrl by 1 mV between the two readings.
Fix: UP is measured first, then DN, with vctrl held through 1 ohm.

## DN took 60 ns to settle
Symptom: the DN current of pump 1 settled in 60 ns.
Cause: the 100 um2 mirror devices at L = 4 um put about 4 pF on the mirror node.
Fix: L = 2 um, which settles in about 25 ns.

## Start-up stalled after hand-off
Symptom: the bias generator stalled about 250 ns after hand-off.
Cause: C2 held vbp near vdd, so the amplifier tail, which sits on vbp, stayed off.
Fix: vbp and vbl follow vctrl through switches during start-up.

## Hand-off overshoot at the fast corners
Symptom: the ring started near 1.1 GHz at the fast corners.
Cause: the single-speed vctrl pull-down ran past the hand-off point before the detector released it.
Fix: a two-speed pull-down, fast until a detector at a quarter of the hand-off current fires, then slow.

## Power-down current of the pump at ff_hot
Symptom: cp drew 2.35 uA in power-down at ff_hot.
Cause: the start-up pull-down in bias_gen leaked that much when hot, fed through the vctrl clamp.
Fix: a stacked enable switch under the pull-downs.

## Bias amplifier pair g_m below 1 mS
Symptom: the input pair's g_m was 0.8 mS at 1.0 GHz, tt.
Fix: a wider pair and tail, 1.16 mS now.

## Loop-break switch flattened by the netlister
Symptom: the whole-loop bench under signoff stopped with 'device already exists' in bias_gen.
Cause: bias_gen opened its amplifier output for the loop-gain bench with a .if on a parameter, and signoff's netlister keeps both branches of a .if.
Fix: bias_gen is built from two subcircuits, bias_core and bias_output, and biasloop joins them with Tian's probe between them. The product netlist has no switch.

## PFD gain step at zero phase offset
Symptom: with one mirrored AND gate for each flip-flop, UP minus DN jumped by about 106 ps around zero offset.
Cause: the upper and lower inputs of a stacked CML AND have different delays, and each flip-flop was cleared by a different gate.
Fix: one shared reset AND built from two gates with their inputs swapped.

## UP stuck high for large offsets
Symptom: when fb arrived while ref was low, UP never cleared.
Cause: the slave latch's clear device in the hold branch (1 um) was weaker than its hold pair (1.5 um).
Fix: hold pair 1 um, clear 2 um.

## Converter duty cycle unstable behind a CML buffer
Symptom: duty fell to 42% at ss_cold and moved between 40% and 62% at tt with small sizing changes.
Cause: the buffer's low level never reached vctrl at 1.0 GHz, so the PMOS input stage had too little overdrive.
Fix: the PMOS stage is driven directly from the CML pair.

## Parked converter drew current
Symptom: a converter with pd high and vbn live drew 80 uA.
Fix: a PMOS supply header opened by pd.

## PFD reset overlap longer than planned (not fixed)
Symptom: the reset overlap of the PFD is 0.71 ns at tt, against 0.2 to 0.3 ns in the plan.
Cause: each gate of this CML family takes 100 to 250 ps at these loads, the reset path has three to four gates, and the outputs overshoot before they turn back. Doubling the detector's power bought only 50 to 70 ps.
Fix: none yet. At 3% pump mismatch the overlap gives about 21 ps of static phase error, inside 30 ps. A CMOS reset path is the way out if the budget tightens.

## Converter sticks at small swing (not fixed)
Symptom: at ss_hot the converter output sticks when vdd - vctrl is 0.5 V, and is marginal at 0.55 V (36% duty at 500 MHz).
Cause: the PMOS input stage has too little overdrive at that swing.
Fix: none yet. It is a start-up hazard for div_clk at the slow corners.

## Common-mode lock in the bare ring
Symptom: the stage table printed 30 GHz and 7.6 GHz at vbn of 0.9 V or more with no extra load.
Cause: started from 0 V, the ring settled with alternate stages both high and both low, and never oscillated.
Fix: every ring node gets a differential initial condition in the benches and in the table generator. A start with every node at vdd, as after power-down, oscillates.

## Operating point of the vco bench did not converge
Symptom: at vctrl of 0.55 and 0.65 V, gmin and source stepping failed, and the transient fallback had not finished after 15 minutes.
Fix: .nodeset on vbp and vbl as well as vbn.

## Whole loop started with vctrl at vdd
Symptom: the first whole-loop run gave no fb edge in 200 ns.
Cause: with uic, C1 starts with no charge, so vctrl sat at vdd whatever its initial condition said.
Fix: the whole-loop decks start from an operating point with vctrl held at its initial condition.

## Whole loop started 5% low instead of 2.5%
Symptom: the first reference period after release ran at 949 MHz instead of 975 MHz.
Cause: the start-point search stepped vctrl every 30 ns, but the vbp replica settles against C2 with a time constant near 9 ns, and it measured 10 ns after each step. The bias generator and ring alone also ran faster than the loaded ring of the top level.
Fix: the search runs on the loaded top with its detector idle and waits 35 ns after each step. The first period now runs at 975.3 MHz.

## Divider chain loses counts during pump kicks (not fixed)
Symptom: with UP held from hand-off, fb periods hold 60, 70 and 78 ring cycles instead of 39 at tt while the ring sweeps from 0.86 to 3 GHz, and the kick run finds div_clk periods of five to eleven ring cycles around 20 ns UP and DN pulses.
Cause: pump 2 moves vbp, and so the ring, far faster than vbn and vbl follow, so the prescaler runs on the hand-off bias while the ring runs near its ceiling.
Fix: none yet; the row divider_chain is pending.

## Transistor wake at typical does not lock (not fixed)
Symptom: from power-down release at M = 40 with the reference running, the period-averaged clk_out frequency swings between 3 MHz and 1.33 GHz for 1.3 us, then vctrl rises to 0.83 V and the output stays near 3 MHz (make wake, tt).
Cause: not settled yet. The divider chain loses counts during the kicks (see above), and the converter is known to stick below about 0.55 V of swing, which vctrl above 0.65 V gives.
Fix: none yet.

## Ring bus coupling at minimum pitch
Symptom: the first drawn core (commit 536e010) had 13 to 16.5 fF of wiring on each phase net in Magic's extraction, about twice the 8 fF that the schematic had estimated.
Cause: the eight phase tracks ran the whole row at 0.3 um width and 0.3 um space, and each track's largest coupling (4.4 fF) was to its neighbour.
Fix: 0.2 um tracks on a 0.8 um pitch, which gives 11 to 12 fF on each phase net (commit e3a47e4). The extracted core's f_high_mhz at tt went from 1675 to 1729 MHz in the vco bench with its window test set to the retuned pump ratio of 0.22.

## Via2 endcap at the top of the bus
Symptom: DRC V2.c1 at the top track after the tracks were narrowed to 0.2 um.
Cause: the input verticals ended at the top of the bus, so the Via2 onto the top track kept only 5 nm of Metal2 beyond it.
Fix: the verticals end 0.05 um past the top track's via.

## vco bench finds no window after the pump retune (not fixed)
Symptom: at commit 63d4d56 the vco bench prints no figure at any corner, on the schematic and on the extracted core alike ("meas dc low_end ... out of interval").
Cause: the window test asks each pump-1 current for 90% of a quarter of the replica tail current, but pump 1 now gives x = 0.22 of it, which is 88% of a quarter, so the test never passes.
Fix: not made yet. The window test must follow x. With the test at 0.22 the extracted core gives the figures listed under vco_core:spec:vco_high in the pending list.

## Extracted core loses a fifth of its speed to wiring at ss_hot (not fixed)
Symptom: at ss_hot and the window's low end (vctrl = 0.380 V) the extracted core of commit e3a47e4 ran at 1019 MHz, the same devices with the extracted wiring capacitors removed at 1295 MHz, and the schematic with no wire loads at 1226 MHz (vco bench with its window test at the retuned pump ratio of 0.22).
Cause: each phase node carries about 40 fF of device capacitance, so each femtofarad of wiring costs about 2% of frequency. The largest parts of the 10 to 12 fF of wiring are the coupling to vdd around the loads, the ring bus, and the coupling between each switching pair's gate and drain wiring.
Fix: the shield between p3 and n3 was dropped and the two load rows now share one drain strap, which gave 1035 MHz at ss_hot and 1755 MHz at tt (commit 90cff79). The row still needs a higher window top at ss_hot.

## Window vanished after the pump retune
Symptom: the vco bench found no window end at tt once pump 1 was set to x = 0.22.
Cause: the benches still compared the pump currents with a quarter of the replica tail current, and 0.22 is only 88% of a quarter.
Fix: the window benches compare with x times the tail current, x = 0.22 as a deck parameter.

## Pump-1 ratio spread across corners
Symptom: with twelve 0.5 um tail segments, the window's low-frequency end reached a replica current of 2 to 7 uA at ss_cold, where the ring stalls into a low-swing irregular oscillation above vctrl = 0.62 V, while at ff_hot the same end stopped at 0.80 V and 830 MHz, above the 810 MHz limit.
Cause: the long stack's ratio to the unit tail was 1.08 x at ss_cold and 0.96 x at ff_hot at mid-window, and it falls differently with current at the two corners. No width moves both ends the right way.
Fix: eight segments of 0.5 um (56 um2). The ratio is 1.09 x at ss_cold and 1.01 x at ff_hot, the low ends sit near 16 uA and 88 uA of replica current, and the 50-sample mismatch stays within 3% at mean plus and minus 3 sigma (-2.23 to 1.63%, cp, tt).

## Operating point of the vco and bias loop benches
Symptom: every DC operating point needed gmin and source stepping, at ss_cold ngspice fell back to a transient operating point at every sweep point and landed in the zero-current state, and a .nodeset at the right values did not help.
Cause: the self-biased loop has a zero-current solution, and with the ring, prescaler and converters attached Newton's method wandered into it from any guess at the slow and cold corner.
Fix: the window is swept on a bias generator of its own, with a hold on vbn and vbp that fades out over the first 50 mV of each sweep. The ring side is at 0 V during the sweeps and starts its transient from initial conditions on the bias nets at mid-window. The bias loop bench holds vbn and vbp with a 50 mV dead band around the sweep's values at each window end.

## High-frequency end read before vbp settled
Symptom: the vco bench read 934 MHz at the ss_hot window top, against 1.11 GHz in a longer run.
Cause: vbp settles against C2 through the vbp replica, which took about 60 ns for the step from the window's low end, and the bench read after 25 ns.
Fix: each end is held until vbp has settled (100 ns at the low end, 60 ns at the high end) and read at the end of the hold.

## Window top at ss_hot below 1.2 GHz (not fixed)
Symptom: the window's high-frequency end is at vctrl = 0.356 V and 1.11 GHz at ss_hot, against 1.2 GHz wanted on the schematic.
Cause: wider pump-1 switches move the pump's own end lower, but from about 0.35 V down the bias amplifier runs out of output range (replica error above 5 mV), and 1.2 GHz needs vctrl near 0.325 V there.
Fix: none in the pumps. The bias amplifier's output range in bias_gen has to reach vbn of about 0.75 V at vctrl = 0.325 V, ss_hot.
## Holding DN turned the bias amplifier off
Symptom: with both pumps held DN and vctrl forced, vbp rose to 1.10 V, vbn fell to 0.35 V and the ring stopped at every vctrl tried (tt).
Cause: pump 2 sources 0.7 I_D into vbp, more than the vbp replica sinks, so vbp ran to vdd. The amplifier's tail is biased from vbp, so it turned off and vbn was no longer held.
Fix: an upper vbp clamp in bias_gen that sinks the surplus once vbp is above vctrl by about a tenth of the load overdrive.

## Proportional vbp clamp conducted in lock
Symptom: at ff_hot with vctrl at the 1.0 GHz point and the pumps idle, the two clamps carried 9 uA against each other, a tenth of the vbp replica's current.
Cause: each clamp mirrored the surplus of a current comparison through a diode. Off, the comparison node sat 0.2 V from its rail, where a minimum-length diode at ff_hot still conducts, and the output repeated it 50 to 80 times.
Fix: the comparison node drives two inverters, which switch a current source of about I_D onto vbp. The switches are at full gate drive off in lock, and the clamps now leak nanoamps there.

## Slow clamp outputs rang against C2
Symptom: with 1 um output devices the clamped vbp oscillated with a 20 ns period during a held pump, and the ring's swing dipped below 0.35 V in the divchain run (tt).
Cause: the large output gates put a pole near the loop's crossover on C2.
Fix: the switched clamps, whose comparators use 0.5 um mirrors. The ripple on vbp is 31 to 37 mV peak to peak at vctrl = 0.6 V, tt.

## Armed floor leaked 47 nA from vctrl
Symptom: the floor deck gave 47.6 nA from vctrl at ff_hot.
Cause: the pull-down mirrors stay on, because the floor's reference stays on, and two stacked minimum-length switches at 0 V gate still leak a few nanoamps a micron when hot.
Fix: the node between the top switch and its mirror is pulled to vdd while off, so the top switch sits at a negative Vgs. The ceiling pull-up is built the same way with its middle node at vss. bias_gen now draws 0.31 nA from vctrl at ff_hot.

## Delay of fb read as miscounts
Symptom: the divchain run at tt counted 40 and 38 ring cycles in two fb periods with no prescaler cycle other than 4 or 5 ring cycles long.
Cause: ring edges were counted between fb edges, but fb lags the ring edge that made it by the prescaler, the converter and the counters, about 0.5 ns, and that delay changes by a good part of a ring cycle as the ring sweeps to 2 GHz.
Fix: each fb is traced back to the prescaler edge before it and that to the ring edge before it, and the ring is counted between those.

## Level-shift converter stuck low at ss_cold
Symptom: the first converter with NMOS followers in front of the PMOS stage gave no output edge at ss_cold, from either 0.35 V or 0.62 V of input swing.
Cause: 4 um PMOS at the followers' levels drove a 1 um NMOS mirror diode so hard that the mirror's PMOS input went to triode and the mirror always won.
Fix: 1.5 um PMOS into a 2 um diode, wider followers and sinks at a quarter of the unit tail.

## Range floor spans the whole allowed band
Symptom: the lowest ring frequency held by the floor with DN held is 265 MHz at ss_cold and 617 MHz at ff_hot (divchain), so ss_cold misses 300 MHz and the corners leave no margin inside 300 to 700 MHz.
Cause: the reference is (vdd - Vgs) / R, which is lowest at 1.08 V and slow cold and highest at 1.32 V and fast hot, the same way the ring's frequency at a given current moves.
Fix: the floor detector now compares the load copy against the current of a resistor held across the Vsg of a PMOS like the loads (75 kohm, 5.5 uA at tt). That current rises at the slow and cold corners, where the ring needs more current for the same frequency. The floor is 473 MHz at tt in divchain, and 416 to 502 MHz from ss_cold to ff_hot in a shorter DN-hold run of the same blocks.

## run rises before the bias has settled (not fixed)
Symptom: with the divider released at pd release, run rose 70 ns after it at tt, while the bias generator settled only at 77.7 ns (startup).
Cause: the prescaler now runs on vbn and vbp and oscillates on its own as soon as its tails conduct, before the ring starts from its power-down state, so div_clk clocks the divider's reset synchronizer early.
Fix: none yet. The detector is freed during the last part of start-up, which the wake run has to show is harmless, or run must also wait for the start-up latch.

## Loop rang after the retune to zeta = 1.0
Symptom: with x = 0.22 and y = 3.2 the R3 run gave 1/11.95 and zeta = 1.00 at tt, but hold at tt overshot to 1015 MHz, undershot to 991 MHz and settled in 0.76 us, and the transistor wake rang at about 2.5 MHz for 2 us before it locked.
Cause: the R3 run took the loop resistor as 1/(b gm) times K_vco. Pump 2 only moves vbp, and the ring's frequency follows vbp alone 0.46 times as steeply as it follows vctrl, which moves vbn and vbp together (2660 against 5840 MHz/V at the 1.0 GHz point, tt), so the real zeta was near 0.46.
Fix: the vbp replica is a quarter unit instead of a half, which doubles its resistance, C2 is halved to keep its pole near 8 omega_n, and y is 3.45. hold at tt then settled in 0.32 us with 4 ps of phase error. The R3 run now measures the ring's frequency per current into vbp and takes zeta from it.

## Offset bench too slow for the mismatch run
Symptom: the first offset bench took about 67 s a sample, near an hour of CPU for the 50 samples of its row.
Cause: a 20 ps maximum step held the 860 ns run to 43,000 points, and each skew got ten periods because the DN mirror was taken to settle with a 110 ns time constant. It leaves about a third of its error each 40 ns period.
Fix: eight periods at three skews, the step left to the error control (trtol=1), and each block read as its settled limit from its last two periods. A sample takes about 9 CPU seconds at tt and lands within 1.6 ps of the same run at a 20 ps maximum step (nominal devices, seeds 5 and 18).

## Offset samples started from a transient operating point
Symptom: 9 of 50 mismatch samples of the offset bench printed no offset, and their charge a period ran from -19 fC to -4 fC across the run (tt).
Cause: with only nodesets on vbn, vbp and vbl, gmin and source stepping failed on those samples and ngspice fell back to a transient operating point, which drops every .ic, so the DN mirror gate started at 1.09 V instead of 0.91 V.
Fix: .ic on the bias nets as well, after which every sample converged by gmin stepping, and the bench prints no offset unless the mirror gate starts at its .ic value.

## Comparison in a let line never made its vector
Symptom: once the start check was added, the offset bench printed no offset on any sample.
Cause: ngspice's control language reads `<` in `let started = ... < 1e-3` as a redirection, so the vector was never made and the check failed.
Fix: lt and gt in every comparison of the control section.

## Detector and pump offset under mismatch (not fixed)
Symptom: the offset bench at tt over 50 samples gives a mean of 32.3 ps and a sigma of 43.7 ps, so mean plus and minus 3 sigma spans -98.6 to 163.3 ps against 30 ps.
Cause: the detector's UP and DN outputs are runt pulses that peak at 0.41 to 0.5 V of differential against a 0.62 V full swing, so a few millivolts of offset in the flops or in the 0.85/0.13 um pump switches move a pulse edge by tens of picoseconds. The detector's share has a sigma of 33.5 ps, mostly from the reset path (the input skew alone is 7.8 ps), and the pumps' share has a mean of 29.0 ps and a sigma of 21.4 ps. The mean comes from the DN switch draining into the mirror gate near 0.9 V while the UP switch drains into vctrl at 0.58 V. Fed with the same pulse, the pumps give 1.45 fC a period more DN, and about 0.1 fC with the DN switch drain moved down by 0.32 V in a trial copy of cp.
Fix: none yet. Full-swing, faster detector outputs, a reset that does not race the slave's hold latch, larger pump switches and equal switch drain voltages are the candidates.

## Start-up drift was the floor's own pull-down
Symptom: startup printed vctrl drifts of -6.1 to -10.0 mV with run held low (-11.3 mV at tt on the extracted core), which read as 0.5 to 0.9 uA drawn from C1 after hand-off.
Cause: the drift was counted from the time at which vbn is within 2% of its final value. At tt that is 73.6 ns after release, while the floor's pull-down keeps its 88 uA until about 80 ns, so the last few millivolts of the start-up pull were counted as drift. A run with an ammeter on every device terminal at vctrl showed less than 1 nA net from 150 to 320 ns, and vctrl flat to 0.1 mV.
Fix: startup counts the drift from the later of the settled bias and the start-up circuit's release (en and low both low). ff_hot now gives 0.24 mV.

## Converters over their power budget
Symptom: the cml2cmos bench drew 0.64 mW for its two converters at 1.0 GHz, tt, against 0.6 mW for both.
Cause: each follower sink was a quarter of the unit tail, and the followers alone took half of I_D for every converter.
Fix: sinks at 3/16 of the unit tail give 0.58 mW at tt. At an eighth the 0.35 V case stopped toggling at ss_cold.

## Prescaler slower than the ring when it runs free (not fixed)
Symptom: at tt the free-running prescaler, counted in input cycles, reached only 0.83 to 1.04 times the ring's frequency at the same vbn and vbp (prescaler bench), against at least 1.3.
Cause: every latch output drives its own hold pair, the next latch's data pair and a gate input, all with the ring's loads of L = 0.3 um at half the current, while a ring stage drives one stage.
Fix: none yet. Shorter loads in the latches, scaled to keep the swing, are the next step. divchain still counts exactly up to 2.56 GHz at tt.


## hold's window sweep failed at ss_cold
Symptom: at ss_cold the hold bench stopped before its first transient, with the window sweep failing at vctrl 0.70 V on the clamp's gate node (whole signoff run on a clean clone of 4c0860a).
Cause: hold's own window deck swept vctrl up to 1.0 V, past the bias amplifier's range, where the vbp clamp's comparator and inverters switch and the DC solution lost its way. The vco bench's copy of the same sweep already stopped at 0.72 vdd.
Fix: hold sweeps between the vco bench's ends (0.25 and 0.72 vdd), so both find the same window, 0.306 to 0.580 V at ss_cold.

## Slave cleared before its master
Symptom: with a clear pair under each latch's clock pair, UP stayed set after the first lock-like cycle of the pfd bench at tt, and rst peaked at only 0.2 V of differential.
Cause: the slave's outputs cleared in one stage at 120 uA, so rst ended before the 20 uA master had flipped. The master went back to one and the slave, still tracking with the clock high, set UP again.
Fix: the slave's clear pair sits under its hold pair only, so with the clock high the slave clears through its master and rst lasts until the master has flipped. The master runs at a quarter of the unit tail.

## pfd bench lost its bias at ss_cold
Symptom: the pfd bench at ss_cold measured no edge, with vbn at 0.19 V and vbl above vdd from the start. The detector before the clear rework behaved the same.
Cause: gmin and source stepping failed and ngspice fell back to a transient operating point, which drops every .ic, so bias_gen sat in its zero-current state. Nodesets of 0.6 V or an .ic of the bias nets with vctrl held at 0.579 V did not help.
Fix: vctrl is held at vdd - 0.621 V (the tt swing at 1.0 GHz) and the bias nets and start-up latch start at their running state, as in the offset bench. Every corner now converges without the transient fallback.

## Detector offset after the clear rework (not fixed)
Symptom: with full-swing UP and DN, the offset bench at tt over 50 samples gives a mean of 26.3 ps and a sigma of 15.4 ps (detector -1.1 ps mean and 12.7 ps sigma, pumps 27.4 ps and 9.4 ps), so mean plus 3 sigma is still 72.5 ps against 30.
Cause: the reset overlap is 0.71 ns, because each output still carries two 7.5 um loads at L = 0.3 um and the pump switches at 120 uA, and the AND gate runs at 80 uA. The pumps' mean is the switch drain difference of the earlier entry.
Fix: none yet. A faster AND gate with 0.13 um loads shortened the overlap at tt by only 15 ps, and its run at ss_cold did not converge while the pfd bench still had its old bias start, so it was dropped.

## Whole sign-off run past its time
Symptom: the CI run of the previous landing took 3911 s on a clean clone. A whole run on a clean clone of 4c0860a, with other jobs on the same machine, then stopped hold at four corners and channel at the 45-minute limit and the prescaler bench at all three of its corners at 30 minutes.
Cause: hold's 1 us run took 23.8 CPU minutes at tt on the extracted core at reltol 1e-4, after about ten minutes of start-point search over eight tuning points. The prescaler bench ran three 135 ns transients at a 2 ps maximum step, and divchain and startup took about 15 and 9 CPU minutes a corner.
Fix: reltol 1e-3 in the whole-loop, divchain (later back at 1e-4, see below), startup and kick decks, each compared at tt with its run at 1e-4 (hold 14.8 CPU minutes, settling equal and phase error 0.75 ps apart; divchain 7.8 minutes with equal counts; startup 6.4 minutes with figures within 0.3%). The prescaler bench runs at a 10 ps maximum step, and the start-point search takes four points across the window and one at the cubic estimate.

## Prescaler bench ended before its last divide-by-5 period
Symptom: once the prescaler bench ran at a 10 ps step, it stopped with a failed measure of its divide-by-5 periods at the low point (tt).
Cause: eight divide-by-5 periods at 564 MHz from 72 ns end near 152 ns, after the 135 ns run.
Fix: the run is 165 ns long.

## hold ran without its divider in a copied tree
Symptom: in a clone whose build folder lacked build/cosim/divider_cosim.so, hold's tuning run gave frequencies and only the first pass failed, with no fb edge.
Cause: a d_cosim model that cannot load its library only prints a message, and ngspice goes on without the instance.
Fix: the project's ngspice runner treats that message as a failed run.

## Wake rings after the window and floor rework (not fixed)
Symptom: `make wake` at tt on 4c0860a and on 5accb98 (the full-swing detector) does not lock within 2.5 us. After the first overshoot to 1.25 GHz the period-averaged frequency rings at about 2.1 MHz, near omega_n, between about 930 and 1060 MHz at 2.4 us, and its amplitude shrinks by only 3 to 10% a half cycle. The fb-minus-ref phase swings by 5 to 19 ns.
Cause: not confirmed. The small-signal loop is well damped at tt, because hold from 2.5% low settles in 0.40 us (aa3ee6e) and the R3 run gives zeta = 1.015. With 5 to 19 ns of phase error, pump 2 at about 150 uA would move vbp by far more than the vbp clamp's margin (vbp stays within -158 to +117 mV of vctrl in divchain at tt), so the clamp clips the proportional kick and the loop runs with little damping until the phase error is small. The wake run did not save vbp or the clamp gates, so this has not been seen in a waveform.
Fix: none yet. The next run saves vbp and both clamp gates over the wake. If the clamp is the cause, pump 2's kick must stay inside the margin (a current limit on pump 2 rather than a clamp acting after it) or the margin must grow where the ring's swing allows.

## Loop at its sampling limit at ss_cold (not fixed)
Symptom: hold at ss_cold never settles. On b82bbac the period-averaged frequency runs a nine-period sawtooth between 929 and 1037 MHz, and on 5accb98 it ends 2.1% off.
Cause: the R3 run at ss_cold (1a61c38) gives omega_n / omega_ref = 1/11.05 and zeta = 1.63, where Gardner's limit is 1/11.13. The ring's frequency per current into vbp rises from 7.1 MHz/uA at tt to 10.3 at ss_cold, and the vbp path gain from 0.39 to 0.69, so pump 2 kicks the ring 1.6 times harder than at tt.
Fix: none yet. Pump 2's current must follow the ring's vbp gain over the corners, for example from a replica of the vbp path, so that zeta stays near 1.0.

## Prescaler bench slow at ff_cold (not fixed)
Symptom: in the clean-clone run of d6204d1 the prescaler bench at ff_cold ran for more than 20 minutes, against 5.5 CPU minutes at tt (f7e0179).
Cause: its operating point failed gmin and source stepping and fell back to ngspice's transient operating point, which had not finished 20 minutes later. The deck sets only nodesets on the bias nets and the start-up latch.
Fix: none yet. The bench needs the defined start of the offset and pfd benches (.ic on the bias nets at their running values and the latch set), so that the operating point converges on its own.

## divchain at reltol 1e-3 failed at ff_cold
Symptom: in the clean-clone run of d6204d1 the divchain post stopped at ff_cold with "marks lie outside the edges", so divider_chain, ring_gap, range_floor, prescaler_swing and ceiling gave no value there. At tt the same deck at 1e-3 had matched the 1e-4 run.
Cause: found later on 002456e at ff_cold (reltol 1e-4). The last fb came 0.5 ns before the end of the run, and the prescaler edge it was traced back to lay after the ring's last edge, so the ring's phase could not be read there. The same can happen at the start, where the prescaler free-runs while the bias comes up and its edges precede the ring's first.
Fix: divchain is back at reltol 1e-4, and its post counts only the fb periods whose marks lie within the ring's edges. On 002456e at ff_cold that gives 18 periods with no miscount, and the figures at the other four corners did not change.

## Pump-1 DN packet larger than UP at every corner (partly fixed)
Symptom: with the same pulse on both switch pairs, pump 1 gave more DN than UP charge. The offset bench at tt on c3d3615 gave a pumps' share of 27.4 ps mean and 9.4 ps sigma over 50 samples. In the offset deck on nominal devices with the cells of 49f9855 and vctrl at each corner's 1.0 GHz point (0.579 V at tt, 0.423 V at ss_hot and 0.797 V at ff_hot from the R3 operating-point record, the mirror started at its settled level), the share was 26.5, 69.1 and 59.5 ps.
Cause: the DN switch drained into the mirror gate, which idles 0.34 to 0.40 V above vctrl because the mirror carries only about 1 uA on average in lock, while the UP switch drains into vctrl. In a trial copy whose DN switch drained into an ideal source at vctrl (its current copied into the mirror), the share at tt fell to 3.7 ps, and it moved by about 0.16 ps per millivolt of that drain voltage. Holding both off-side drains at vctrl as well changed nothing.
Fix: on a4c5261 the DN switch drains into d1x under an NMOS cascode whose gate is a quarter-size half-buffer replica of vctrl plus one cascode Vgs, so d1x sits near vctrl while DN is on. The offset bench at tt on a4c5261 gives a pumps' share of 4.7 ps mean and 7.6 ps sigma (50 samples), and cp_mismatch at tt stays at -1.90 to 1.80 % at 3 sigma. On nominal devices in the same deck the share is 4.8 ps at tt, -14.1 ps at ss_hot and 25.0 ps at ff_hot. What is left comes from d1x floating up to about 0.3 V above vctrl between pulses, since the idle cascode carries no current, and from undershooting about 50 mV below vctrl early in the pulse.
Tried on the nominal deck, and dropped:
- Cascodes of 2 um and 4 um moved the residue between ss_hot and ff_hot without shrinking it (-47 and 15 ps, -24 and 22 ps).
- A current source of 1/4 um for the cascode diode (weaker, lower cascode gate) gave -4.0 ps at tt but -69.0 ps at ss_hot and 13.1 ps at ff_hot. One of 2/1.3 um gave 7.5, 6.0 and 28.8 ps, so the diode current trades ss_hot against tt and leaves ff_hot near 25 ps.
- 20 fF and 50 fF on d1x slowed its recovery so that the bench's settled-limit extension exceeded 5 ps (4.7 to 13 ps) at every corner, and 1 pF on d1x held it at 0.72 V at tt, too far above vctrl, and took more than 300 ns to settle.
- Precharging d1x to the replica between pulses was not built. With the cascode gate held static, the precharge path draws a standing current from the mirror gate, which the mirror copies into vctrl. Switching the cascode gate instead has to turn it on before the DN switch, which the detector's single pulse cannot give.
What remains open: the detector's own share has 12.8 ps sigma in the same run (mean -0.3 ps), so its 3 sigma of 38 ps alone is beyond the 30 ps row whatever the pumps do. The whole offset at tt on a4c5261 is 4.4 ps mean and 15.4 ps sigma (-41.9 to 50.7 ps at 3 sigma). The ff_hot residue near 25 ps also lands in the hold bench's phase_error row at that corner.

## cp bench off its mid-window at the slow and fast corners (not fixed)
Symptom: the cp bench at ss_hot and ss_cold on a4c5261 printed no mismatch_pct for any of its 50 samples, because the DN-only current read negative (-47.5 to -53.8 uA at ss_hot, against 74.6 to 79.8 uA for UP). A nominal run with pump 1 as on 49f9855 reads the same -50.4 uA at ss_hot, so the cascode is not the cause.
Cause: not confirmed. The bench holds vctrl at a fixed 0.55 V, and at ss_hot the DN mirror is conducting there (mirror gate at 0.63 V), so more than its own current is drawn from vctrl elsewhere, possibly by the range floor, which is armed when vctrl lies above the slow corners' floor.
Fix: none yet. The cp_mismatch row is judged at tt only. At ff_hot the bench on a4c5261 gives mismatch_pct of -190.5 to -10.1 % over 50 samples (UP 5.5 to 112.7 uA, DN 124.6 to 230.4 uA), and a nominal run reads -186.6 % with pump 1 as on 49f9855 and -185.6 % on a4c5261, since 0.55 V lies at the bottom of that corner's 0.551 to 0.861 V window. A reading away from tt needs vctrl at that corner's mid-window.

## Cascoded DN ends the window early at ss_hot
Symptom: the vco bench at ss_hot on a4c5261 gave vco_high 1089.5 MHz against at least 1100, with the window's top at vctrl = 0.359 V. On 4c0860a it was 1161.2 MHz with the top at 0.336 V. The same bench on a4c5261 met both rows at ff_hot (581.1 and 2105.5 MHz) and ss_cold (103.6 and 1140.1 MHz).
Cause: under the 8 um cascode d1x sits a little below vctrl while DN is on, so the DN switch and its tail have less headroom than UP's and DN falls below 90 % of x times the replica's current first.
Fix: the cascode is 16 um (468ba28), and vco_high at ss_hot is back at 1161.2 MHz. On nominal devices in the offset deck the pumps' share moves to 7.9 ps at tt and 0.1 ps at ss_hot, while at ff_hot the settled-limit extension goes above 5 ps and the bench prints no offset.
On 468ba28 the offset bench at tt gives a pumps' share of 8.0 ps mean and 7.6 ps sigma and a whole offset of -38.7 to 53.8 ps at 3 sigma (50 samples), and cp_mismatch at tt is -2.15 to 1.55 %, inside 3 % but past the 2 % pump budget on its low side.

## Switched vbp clamps cut the acquisition kicks
Symptom: a wake at tt on 49f9855 that saved vbp and the clamp gates (1.3 us) showed the clamps toggling on every acquisition kick. A 13 ns DN pulse took vbp 90 mV above vctrl within 2 ns, the upper clamp then switched its whole current on and pulled vbp back to 25 mV, vbp wandered between 25 and 80 mV until the pulse ended, and afterwards it sat 15 mV below vctrl for about 30 ns. The integral of vbp minus vctrl over such a kick was about 0.6 V ns, against about 3 V ns without a clamp, and the loop rang at omega_n, keeping about 0.75 of its amplitude per cycle.
Cause: the inverters made each clamp an on-off regulator with a delay, so it put about I_D on vbp as soon as the margin was crossed, overshot and pushed back after the pulse. The large-signal proportional path was left with a tenth or less of its gain, and the loop had little damping until the phase error was small.
Fix: linear clamps, with the comparator node driving the switch directly. In a trial deck at tt (bias_gen, cp, the ring and the prescaler, vctrl held, 13 ns pulses) the clamp regulates at about 50 mV without oscillating or kicking back, and the integral over a 13 ns UP pulse grows by 30 to 40%.

## Linear clamps on the old comparators leaked 5.6 uA
Symptom: with the inverters removed, the floor bench at ff_hot gave vbp_clamp_na = 5607 against 1000 (49f9855 with the trial cell).
Cause: the comparator nodes idled 0.2 V from their rails (lonode at 1.12 V, hinode at 0.22 V), where the switches at ff_hot are near threshold, and the two clamps fought each other.
Fix: the device that wins each comparison in lock is wide, so that it runs near weak inversion and holds its node within about 0.15 V of the rail (on the lower clamp this needs a mirror from vctrl's sensing device), and the lower switch is 4 um wide. The floor bench at ff_hot gives 651 nA.

## Linear clamp lagged a held UP at ss_cold
Symptom: in the trial deck at ss_cold with UP held, vbp fell 75 to 85 mV below vctrl within 3 ns before the lower clamp caught it, and the ring's half swing fell to 0.15 to 0.24 V for a few cycles. A steady -64 mV gives 0.515 V, so the dip is the overshoot, not the clamp's level.
Cause: pump 2 takes vbp down at about 65 mV/ns at ss_cold, and the 1 um comparator devices lagged by about 2 ns. Tripling their width and current did not help, because it leaves the current density and so the speed the same.
Fix: the sensing paths at L = 0.3 um. The same trial deck then gives a smallest half swing of 0.398 V at ss_cold, and 0.429 V at tt.

## CMOS reset from the pump-side outputs was slower (not fixed)
Symptom: a reset gate made of two series PMOS pairs on upn and dnn, a sink on vdd and two inverters gave a reset overlap of 0.85 ns at tt and 1.81 ns at ss_cold, against 0.66 ns at tt for the CML AND in the same trial deck (the pfd bench's sources and pump load at a 20 ns reference period, 49f9855 with the trial cell).
Cause: the PMOS gates only ever see the CML swing below vdd, which leaves them little overdrive, so the pull-up took about 0.5 ns to trip the first inverter. Their gate load and the matching dummies on upp and dnp also delayed the slave's rising edge by about 140 ps.
Fix: none. A CMOS reset needs a level shift in front of it, which costs the current we are trying to save.

## Direct slave clear made runt pulses (not fixed)
Symptom: with the slave's clear pair moved under its clock pair, so that rst clears the slave in one stage, the overlap fell to 0.46 ns at tt in the same trial deck, but UP peaked at 394 mV of differential against a 645 mV swing, and rst fell 23 ps before the master crossed.
Cause: with only the AND and the slave left in the reset loop, the loop is shorter than the time the loaded slave output needs to reach its full swing. The master also loses the race described under "Slave cleared before its master" again.
Fix: none. The clear stays under the slave's hold pair.

## Short loads slowed the cold corner (not fixed)
Symptom: every load of the detector at L = 0.13 um and half the width shortened the reset overlap from 642 to 532 ps at tt but lengthened it from 1092 to 1423 ps at ss_cold (pfd bench, 49f9855 with the trial cell). The held swing at ss_cold grew from 652 to 715 mV, and the operating point of the trial deck at ss_cold failed.
Cause: vbl comes from a replica with 0.3 um loads, and short loads on vbl do not carry the same current at the same drop across corners, so the swing and the output time constant no longer track the replica.
Fix: none. The loads stay at the replica's length. The levers left are more slave current, which the power budget does not allow, and a smaller switch load in the pumps.

## Quarter-width hold pairs lost counts near the ceiling
Symptom: with the gates merged into the latches, hold pairs at a quarter of the data pair and the ring's 0.3 um loads, the prescaler bench at tt gave a worst speed ratio of 1.675 (commit 0fb357c), 1.814 at ss_hot and 1.583 at ff_cold. divchain at tt on the same commit then found prescaler periods of 2 to 3 ring cycles from 222 ns on, while UP was held and the ring passed 1.3 GHz with vbp 60 to 110 mV below vctrl. Its post stopped with "a mark comes before the first edge", because the divider's first fb came at 62.7 ns, before the ring had started.
Cause: vbp below vctrl lowers the load resistance, and a 1 um hold pair then has a loop gain below one in hold. The latches stop holding, and the prescaler runs at its own free rate whatever the ring does. The prescaler bench could not see it, because it holds vbp at vctrl. The same shows in a trial deck with the biases set directly and vbp 70 mV below the replica's output, where the prescaler divided by 3.49 instead of 4 with a 1.74 GHz ring. The early fb comes from the prescaler running free at low swing while the bias starts and the ring is still at rest. The converter turns those cycles into div_clk edges, as it did on f7e0179 (first fb at 80.9 ns there).
Fix: hold pairs at half the data pair, which divide by 4 up to a 2.7 GHz ring with vbp 110 mV low in the trial deck. At 1.5 um they failed at that point (2.56 instead of 4). Minimum-length loads at half the width won back part of the speed (commit f5d6a0f). That was not enough either, see the next entry.

## Half-width hold pairs are slow at ss_hot and still miscount at the ceiling (not fixed)
Symptom: with minimum-length loads and hold pairs at half the data pair (commit f5d6a0f), the prescaler bench gave a worst ratio of 1.481 at tt (1.552 at 1.0 GHz, 1.975 at 1.5 GHz, 0.998 mW at 1.0 GHz) but only 1.180 at ss_hot. divchain at tt on the same commit gave 2 miscounts (38 ring cycles instead of 39). Both came from prescaler periods of 3 ring cycles, at 339 and 350 ns, near the end of the UP hold, where the ring was close to its 2589 MHz ceiling and vbp was up to 161 mV below vctrl.
Cause: the prescaler's free rate falls steeply as the hold pair grows, while a held pump's vbp offset needs a stronger hold pair. In a trial deck at tt with a 1.74 GHz ring and vbp 70 mV low, the minimum-length loads gave a ratio of 1.76 with 2 um hold pairs and 1.18 with 4 um. The prescaler bench cannot see the hold failure, because its free copy and its driven copy both run with vbp at vctrl.
Fix: none yet. Hold pairs at three quarters of the data pair are the next trial (commit 41efc64). A latch whose hold strength does not fall with vbp would break the trade.

## Prescaler bench's high point sits on the ceiling pull-up (not fixed)
Symptom: at tt the high point printed ratio_mc0_high = 3.63 and ratio_mc1_high = 4.49 (commit f5d6a0f), and 3.95 and 4.53 on 0fb357c, although the prescaler divided exactly by 4 and 5 in a saved run of 0fb357c.
Cause: with the swing at 0.78 V, vctrl is set below the ceiling's trip point, and the ceiling pull-up in bias_gen pushes it up against the 1 kohm source. vctrl sat at 0.457 V instead of 0.42 V for the first 30 ns and then hunted between 0.430 and 0.439 V, so the ring ran at 1488 MHz while the input period was measured and near 1610 MHz later.
Fix: none yet. The speed ratio is not affected, because the ring and the free copy are read in the same window, but the high point should sit below the ceiling.

## Three-quarter hold pairs divide exactly but are too slow (not fixed)
Symptom: with hold pairs at three quarters of the data pair (commit 41efc64), the prescaler bench at tt gave a worst ratio of 1.248 (1.284 at 1.0 GHz, 1.533 at 1.5 GHz, 1.002 mW). In divchain at tt every prescaler period held 4 or 5 ring cycles in the 4-4-4-4-4-4-5-5-5 pattern of M = 39 from the ring's start to the end, through both holds, but the post stopped with "marks lie outside the edges".
Cause: the post's failure is the early fb of the quarter-width entry. The prescaler runs free at low swing before the ring starts, and the first fb (66.6 ns) came before the first ring edge (67.2 ns).
Fix: none yet in the prescaler. The post must count from the first fb after the ring's first edge.

## Three-quarter hold pairs miscount at ss_cold (not fixed)
Symptom: with the prescaler of 41efc64 on the linear vbp clamps and the divchain post that counts only periods within the ring's edges (0a9f135), divchain gave zero miscounts at tt and ss_hot but 2 of 11 periods wrong at ss_cold, with a ring swing of at least 0.387 V and a prescaler swing of at least 0.630 V. The prescaler bench at tt gave 1.249.
Cause: not examined yet.
Fix: none. The prescaler of main before the merge is kept (0.829 at tt, zero miscounts at every corner), and the faster cell stays a trial.

## Detector offset set by the master's clear (partly fixed)
Symptom: the offset bench at tt on 468ba28 gave the detector's share a sigma of 12.8 ps over 50 samples, so its 3 sigma alone was 38 ps against the 30 ps row.
Cause: we moved the threshold of one detector device at a time by its own sigma (the kit's 3.9 mV um for NMOS and 2.2 mV um for PMOS over the root of its area, as a source in series with its gate) in the offset deck on nominal models at tt. The sum over all 80 devices came to 13.0 ps, so threshold mismatch explains the whole sigma. Each flop gave 9.1 ps, of which the master's clear took 7.7 ps (clear pair 4.3 and 2.5 ps, tail 4.2 ps, loads 2.9 and 1.7 ps, hold pair 2.3 ps) and the slave's track pair, which watches the master's slow output, 3.2 and 2.7 ps. The inputs gave 1 ps a side and the AND 0.4 ps. Every device that sets a threshold on rst or on the master's output adds its offset over a slope near 2 mV/ps.
Fix: on 6f87ba9 rst goes through one shifter to full-swing clrp and clrn, which clear the slave at the top of its tail and the master under its clock pair. The shifter is common to both flops, so its own offset cancels, and the fall of UP and DN no longer waits for the master. The same deck then gives 2.8 ps for the ref side, mostly the slave's loads (1.7 and 1.4 ps) and track pair (1.1 ps). With the master no longer in the timing path it runs at s = 1/8 (06e75f1). On 06e75f1 the offset bench at tt gives the detector's share a mean of -1.25 ps and a sigma of 4.2 ps, the overlap 659 ps (mean of 50 samples), and the whole offset 7.0 ps mean and 10.6 ps sigma, or -24.7 to 38.7 ps at 3 sigma. The pumps' share in the same run is 8.3 ps mean and 10.2 ps sigma, against 7.6 ps on 468ba28. The samples draw the pump devices in a different order once the detector has other devices, and the pump switches' sensitivities were found equal with both detectors (3.8, 3.2, 3.8 and 3.4 ps per sigma on xup1, xup1b, xdn1 and xdn1b), so the pump draw and not the detector moved that figure. The pfd bench on 06e75f1 gives reset_ps of 595 ps at tt and 1039 ps at ss_cold (648 and 1092 ps before) and power_mw of 0.467 at tt (0.518 before).
Tried in the same deck, and dropped:
- The master at twice its current with every device doubled brought a flop from 9.1 to 7.0 ps only, because the master's own loads set its slopes.
- A cross-coupled shifter with PMOS inputs on rstp and rstn never flipped with 0.5 um pull-downs, and with 0.3/0.5 um pull-downs it took the overlap to 1179 ps at tt, because the PMOS inputs only turn on near the bottom of the CML swing and then fight the latch.
- A ratioed inverter on rstn with the AND's loads at full width gave 998 ps at tt. Narrower AND loads at the replica's length widen the swing on rstn, so it crosses the inverter's threshold sooner, and the overlap fell to 664 ps.
What remains open: the whole offset still misses 30 ps at 3 sigma through the pumps' share, and the detector is 0.067 mW over its 0.4 mW budget at tt.

## Pump-2 tail shapes ranked at twice their current
Symptom: on a scratch deck that gave each tail shape its own switch at the unit tail's full size, one 0.5 um device looked 15% weaker at the slow corners than the two-segment stack, so it seemed to cut zeta there by itself. Scaled to its real share (4.7 um, 107 uA at tt), R3's pump deck (49f9855 with pump 2 edited, not committed) gave it the stack's corner shape exactly, 1.48 and 1.59 times its tt current at ss_hot and ss_cold.
Cause: near 300 uA the 3 um switch took the tail's drain into triode at ss_cold, where vbp sits near 0.39 V, so the scratch deck measured headroom and not the tail.
Fix: shapes are compared at their working current, one branch at a time in the full pump.

## First weights of the two pump-2 tails
Symptom: with a 10.1 um, 2 um long tail and a 10.4 um vctrl-gated tail, R3's pump deck (same uncommitted state) gave pump 2 132 uA at ss_cold, which puts zeta near 1.20 against the 0.99 the fit had promised.
Cause: the fit came from a scratch deck whose bias generator settled at 198 uA of replica current at ss_cold instead of 190 uA, and the long tail's share of the unit tail moves steeply with vbn.
Fix: each tail's current was taken alone from the pump deck itself and the two weights refitted (8.1 um long tail, 13.6 um vctrl-gated tail), which gives 108 uA at ss_cold.

## hold at ff_cold rings and grows (not fixed)
Symptom: hold at ff_cold on 29df447 never settles. The period-averaged frequency swings between 930 and 1042 MHz with a period near 0.4 us, close to omega_n, the swing grows over the run, and fb minus ref reaches 3 ns. It ends 4.1% off. hold at ss_hot on the same commit settles in 0.24 us but holds fb 47 ps late, outside the 30 ps phase-error limit.
Cause: not confirmed. The R3 run on 29df447 gives zeta = 0.999 and omega_n / omega_ref = 1/10.73 at ff_cold, well inside Gardner's limit of 1/7.58, so the linear loop is stable. Pump 2 now carries 169 uA there, above the vbp clamps' sources of about one unit tail (161 uA), so a likely cause is the clamp clipping the proportional kick once the phase error passes a few hundred picoseconds, which takes damping away as the swing grows. No run saved vbp or the clamp gates. The ss_hot phase error has no run of the earlier pump 2 to compare against.
Fix: none yet. The next hold run at ff_cold saves vbp, vctrl and both clamp gates, and the same run with the earlier pump 2 tells whether the new sizing caused it.

## Upper clamp let vbp sit 65 mV high at the ff_hot floor (partly fixed)
Symptom: divchain at ff_hot on the cells of 002456e gave a smallest ring half swing of 0.3175 V, in the last part of the run where DN is held and the floor holds vctrl at 0.874 V, with vbp 65 mV above vctrl. At that vctrl the ring has only about 0.45 V below vdd to swing in.
Cause: the upper comparator's 1.3 ratio and the low gain of its 0.3 um devices. A DC trial of that state (bias_gen and cp, vctrl held, DN on) needed hinode at 0.49 V to sink pump 2's 61 uA, which the comparator reached only 65 mV past vctrl. A ratio of 1.15, a 16 um switch or 1 um comparator devices alone brought it to 56, 54 and 49 mV, and a 16 um switch with a 1.15 ratio to 44 mV but leaked 1.07 uA in lock.
Fix: 1 um comparator devices with a 1.15 ratio and the 4 um switch gave 38 mV in the DC trial and 767 nA in lock (floor bench, ff_hot), and divchain at ff_hot 0.3311 V, still short of 0.35. That comparator cost the wake its lock (see below), so it was taken back, and ff_hot stays at 0.3175 V.

## hold read an fb edge with no reference edge after it
Symptom: hold on the cells of b6903da printed phase_error_ps of 7951 at ss_hot and 7938 at ss_cold, and channel 7980 at tt, while the loop had settled and fb rose 39 ps ahead of ref in every period.
Cause: the run stops one microsecond after the first fb edge, which lands about 20 ps before its reference edge. When fb leads ref by more than that at the end, the last fb edge falls inside the run but its reference edge does not, so it was paired with the reference edge 40 ns before it, and one offset of 40 ns in five made the mean 8 ns.
Fix: the phase window ends half a reference period after the last reference edge. Applied to the same runs it gives -47.0 ps at ss_hot, -64.1 ps at ss_cold and -18.8 ps for channel at tt, and leaves tt, ff_hot and ff_cold as they were.

## Wake rang again after the pump and detector merges
Symptom: `make wake` at tt on 002456e (linear vbp clamps) locked 2.025 us after release, its overshoots falling from 277 to 175, 100 and 50 MHz. On b6903da, which adds pump 1's DN cascode, the new detector, the pump-2 tails that follow the ring's vbp gain and the upper clamp at a 1.15 ratio, the overshoots fall only from 213 to 203, 163, 130, 113 and 83 MHz, and the run ends at 923 MHz without a lock. The run on 002456e named a later commit in its record, because the record's commit was read at the end of the run, so that record was not kept and benches/wake.py now reads it at the start.
Cause: not separated. In both runs the clamps hold vbp within about -60 and +100 mV of vctrl while pump 2 kicks, so the proportional path saturates during acquisition and the large-signal damping depends on where the clamps act, which the upper clamp's new ratio moved, and on pump 2's current as vctrl swings, which the new tails moved.
Fix: the upper clamp is back at a 1.3 ratio on 0.3 um devices. A wake on c064082 with only that change (the netlists of 6ffb25e) locks 1.985 us after release, with overshoots of 275, 145, 85 and 42 MHz (runs/wake_tt.txt), so the 1.15 ratio had cost the damping, because it clipped the DN kicks sooner.

## Static phase error at the slow corners came from fb's edge
Symptom: hold on 6ffb25e put fb 49.4 ps (ss_hot) and 61.6 ps (ss_cold) ahead of ref in lock, and 18.5 ps at tt, while the offset deck, with ref and fb both through 1 kohm from 50 ps edges, gave the detector and pumps only 7 to -3 ps at the same corners once vctrl was held at each corner's 1.0 GHz point (0.549 V at tt, 0.381 V at ss_hot, 0.353 V at ss_cold, nominal devices, scratch copies of the deck on fa30830).
Cause: in the whole loop fb reaches the detector from the divider through a kit buf_1, whose edge at ss_hot is several times slower than the reference's. The detector's input NOR delays a slow edge more, so the loop settles with fb's mid-supply crossing early. The same offset deck with fb through a buf_1 gave -16.3 (tt), -48.7 (ss_hot), -72.4 (ss_cold), 7.5 (ff_hot) and -4.5 ps (ff_cold) at the pins, the hold figures within 11 ps. The deck's fixed vctrl of 0.579 V was also stale, about 850 MHz on the current cells, and at the slow corners outside the window.
Fix: fb leaves the divider through a buf_4 (-1 to 20 ps in the same deck, a buf_8 7 to 28 ps), and the offset deck holds vctrl at the 1.0 GHz point of tt. hold then gave 9.6 ps at tt, 1.9 ps at ss_hot and -7.0 ps at ss_cold (fa30830).

## vctrl's power-down clamp leaked at ff_hot
Symptom: the offset deck at ff_hot with nominal devices put the pumps' share at 24.8 ps, against 3.5 to 6.4 ps at the other corners.
Cause: the power-down clamp on vctrl was one 4/0.13 um PMOS at zero gate drive, which at ff_hot and 100 C leaks several nanoamps into vctrl, and the loop answers with longer UP pulses. The same deck without the clamp gave 8.3 ps, with two stacked devices 15.1 ps.
Fix: two stacked PMOS with the node between them pulled to vss while the clamp is off, so that the device on vctrl sits at a reverse gate bias. The deck then gives 8.3 ps, as without the clamp.

## Stronger upper comparator clipped the typical kicks as well
Symptom: a DC trial of bias_gen and cp with vctrl held and DN on (the cells of fa30830 with the upper clamp edited, not committed) gave vbp 67.5 mV above vctrl at the ff_hot floor (vctrl = 0.874 V). A 16 um upper switch brought it to 56.0 mV and 1 um comparator devices at the 1.3 ratio to 50.2 mV. With 150 uA pushed into vbp at the tt lock point (vctrl = 0.577 V) the same two cells held vbp at 67.3 and 61.4 mV above vctrl, against 81.9 mV on fa30830, so they would have clipped pump 2's DN kicks sooner in acquisition.
Cause: the held-DN floor and an acquisition kick load the comparator alike. Its reference device carries 31 uA at the ff_hot floor and 69 uA at the tt lock point, and pump 2 carries about 0.95 of the unit tail in both, so more gain or a stronger switch moves both. A transient trial of the ring with vctrl held at 0.874 V (ff_hot) gave 0.392 V of swing with the pumps idle and 0.297 V with DN held, so the ring loses about 1.4 mV of swing per millivolt of offset there.
Fix: a separate upper clamp that compares vbp with the floor's own reference and acts only a few tens of millivolts above the floor's trip point, so the comparator that shapes the kicks is unchanged. The DC trial gives 23.9 mV at the ff_hot floor, 29.8 mV at ff_cold and 39.3 mV at tt, and the same 81.9 mV at the tt lock point. divchain on e8eadbc: ff_hot 0.3175 V (0.3048 V on fa30830), ff_cold 0.3666 V, tt 0.3753 V, with the smallest swing now at the onset of the held UP (below).
After each floor trip the new clamp lets vbp ring for about 20 ns at a period near 7 ns and about 12 mV (divchain at ff_cold on e8eadbc). The ring keeps 0.45 V of swing through it.

## Held UP overshoots at the ff_hot hand-off level (partly fixed)
Symptom: divchain at ff_hot on e8eadbc gave its smallest ring swing, 0.3175 V, at 152.2 ns, two cycles after UP is held at the hand-off level (vctrl = 0.838 V). vbp dips 58 mV below vctrl there before the lower clamp settles at 38 mV. On fa30830 the same cycles gave 0.3214 V. A trial deck (bias_gen, cp and the schematic ring, vctrl held at 0.84 V, UP held from 20 ns) gave 0.309 V at the onset and 0.376 V once settled, and 0.332 V even at the ff_hot 1.0 GHz point (0.80 V).
Cause: vbp falls at about 25 mV/ns for almost 3 ns before the lower switch conducts, because lonode idles within 0.2 V of vdd to keep the clamp's lock current down. In the trial deck, lorefp and lorefo at 8, 10, 12 and 14 um gave onset swings of 0.357, 0.347, 0.339 and 0.332 V, but 1.41, 1.04, 0.82 and 0.67 uA of lower-clamp current in lock at ff_hot (0.59 uA at 32 um). An 8 um switch gave 0.329 V and 1.01 uA, twice the comparator current 0.359 V and 1.27 uA, 8 um mirrors with a 0.2 um switch 0.336 V and 0.84 uA, and 32 um mirrors in two or four fingers 0.275 V.
Fix: partial. lorefp and lorefo are 16 um, which keeps the lock current (0.586 uA in the trial deck, vbp_clamp_na 657 nA from the floor bench on 058dc04) and gives 0.327 V at the onset in the trial deck. Over a 13 ns UP kick at the tt lock point the integral of vbp - vctrl grows from 616 to 676 mV ns, so acquisition kicks are clipped less, not more. divchain at ff_hot on 95bd536 gives 0.3303 V, still short of 0.35 V.

## ring_gap compares one floor trip with another
Symptom: divchain at ss_cold on 95bd536 gave ring_gap_ratio = 1.0004. The longest held period was 2.5092 ns at 474.2 ns, the first floor trip, which falls before the bench's floor window (the last 150 ns), and the longest in the window was 2.5081 ns at 613.6 ns. divchain at ff_cold on 058dc04 gave 1.0009 the same way (1.9391 ns at 481.9 ns against 1.9373 ns at 606.0 ns), where e8eadbc had given 1.0.
Cause: with DN held the floor trips every 41 to 46 ns, and the longest period of each trip differs by a few picoseconds (2.5002 to 2.5092 ns at ss_cold here, 2.5183 to 2.5279 ns in the clean-clone run of 6ffb25e, where the largest happened to fall inside the window). The ring does not stall.
Fix: the post takes the floor's periods from the first time vctrl reaches the band that the floor holds it in at the end of the run, so every trip counts. A ring that stalled inside that band would lower f_floor_mhz below its range instead. The same waveforms then give 1.0000 at every corner (ff_hot, ss_hot and ss_cold on 95bd536, tt and ff_cold on 058dc04), with the floors within 0.5 MHz of before.

## Pump-1 switches set the offset under mismatch (partly fixed)
Symptom: the offset bench at tt on fa30830 and again on ca9fe39 gave offset_ps of -21.5 to 32.3 ps at mean plus and minus 3 sigma (50 samples). The pumps' share had a sigma of 8.61 ps against 3.46 ps for the detector.
Cause: we split the pumps' share by device group. Copies of the offset deck of ca9fe39 under /tmp ran the row's 50 seeds on a copy of the kit's mismatch models in which each device's variation is scaled by an instance factor, 1 for the group under test and 1e-6 for every other device. A factor of exactly zero makes ngspice skip the draw and shifts every later device's numbers, which the small factor avoids. The pump-1 switches alone gave the pumps' share a sigma of 6.88 ps, the DN mirror 4.37 ps, and the tails with their resistors 2.71 ps, which add in squares to the 8.61 ps of the whole run. With 120 fF more on clrp and clrn the overlap went from 579 to 934 ps (nominal), and over seeds 1 to 20 the mirror's sigma grew from 4.13 to 6.78 ps, in proportion, while the switches' went only from 6.23 to 6.81 ps. So the mirror's part is a current error over the overlap, as expected from a mirror at about 0.55 uA in weak inversion. The switches' part is the steering instant of each edge moving with the switch threshold (5.4 mV of sigma at 4/0.13 um), because UP and DN rise at only about 2 mV/ps of differential.
Fix: the four pump-1 switches are 16/0.13 um (987862d). Over seeds 1 to 20 the switches' sigma fell from 6.23 ps to 4.68 ps at 8 um and 3.74 ps at 16 um, while the nominal overlap grew to 595 and 624 ps. Beyond 16 um the longer overlap gives the mirror back about what the switches gain. The wider switches alone moved the window's top at ss_hot from vctrl = 0.336 to 0.314 V, where vbp sat 10.7 mV above vctrl against 3.5 mV before, so the amplifier and not the pumps would have ended the window. The resistors under the switches are therefore 8.2 um long (2.18 kohm at tt, against 1.74 kohm at 6.5 um), which puts the top back at 0.336 V (vco bench, ss_hot, 987862d, vco_high 1158.7 MHz). On 987862d the offset bench at tt gives offset_ps of -19.8 to 27.0 ps at 3 sigma (mean 3.6 ps, sigma 7.8 ps), with the detector's share at 4.06 ps sigma, the pumps' at 6.83 ps and the overlap at 625 ps.
What remains open: the row is met by 3 ps. The mirror's and the tails' shares follow the overlap, so a reset overlap of 0.2 to 0.3 ns would take about half of them off, and the detector's own share grew from 3.46 to 4.06 ps with the larger switch load.

## run's rise went unmeasured once it had a deck of its own
Symptom: after run's rise moved from startup into the release deck (168e319), the clean-clone run of 48f1f53 printed "not run, as no row uses them: release", so no corner printed run_ns.
Cause: signoff runs only the benches that a row reads, and run_ns had been printed beside startup's rows without a row of its own.
Fix: project row run_start holds release.run_ns to at most 200 ns, the bias start-up row's limit. The release deck alone gave 40.1 ns (ff_hot) to 91.7 ns (ss_hot) at the four outer corners on the cells of a4417d0.

## Merged fingers ran the extracted ring 13% faster
Symptom: with the extracted core's fingers merged into one device of ng = 4 each, the open-loop tuning points of hold at tt ran 13% faster than on Magic's netlist (1355 against 1197 MHz at vctrl = 0.512 V, 787 against 693 MHz at 0.610 V), although every net kept the same total width, junction area, perimeter and wiring capacitance.
Cause: the kit's model sets the outer fringe capacitance of a device to cfrw = 2e-16 / ng (NMOS) or 1e-16 / ng (PMOS), so it does not treat a device of ng = 4 as four devices of ng = 1. At tt, 0.7 V on the gate and 0.6 V on the drain, four 2/0.13 um fingers give 10.15 fF of gate capacitance and 5.54 fF of drain capacitance at 1 GHz, and one 8/0.13 um device of ng = 4 with the same summed areas gives 7.76 fF and 4.30 fF, with the same drain current to ten digits. Magic writes each finger as its own device, so every extracted run so far carried that extra capacitance, part of what the failure log put down to wiring.
Fix: the merged netlist keeps each finger's width at one finger and gives the count as the kit device's m, with the drain and source areas and perimeters shared out evenly over the fingers, which reproduces four separate fingers exactly (same deck: 10.15 fF and the same current). The vco_core configuration gives the same figures on it as on Magic's netlist at all five corners (vco_high 1162.2 MHz at ss_hot, vco_low 571.16 MHz at ff_hot). Figures on the extracted core therefore keep Magic's finger form. Which form is closer to silicon was not settled here, and the schematic core, with ng = 4, runs faster for the same reason as well as for its missing wiring.

## A 20 ps step in the loop run moved settling by a reference period (not taken)
Symptom: hold at tt with a 20 ps maximum step in both the start search and the loop run, on Magic's netlist of the core, settled in 0.44 us against 0.40 us at 10 ps, with phase_error_ps 8.64 against 8.82 and freq_error_ppm -90.5 against -12.9. It took 1125 against 1479 CPU seconds.
Cause: at 20 ps the ring runs 0.4% slower at 1 GHz for the same vctrl (start search, 691.6 against 693.1 MHz at 0.610 V, 1189.6 against 1197.5 MHz at 0.512 V), so the start point moved from vctrl = 0.5537 to 0.5528 V and every reference period's mean frequency afterwards moved by up to 1300 ppm. The tenth period was -1237 ppm against -906 ppm, on the other side of the 1000 ppm band.
Fix: none. The loop run keeps its 10 ps step, because the settling figures differ by 40 ns at tt against the 16 ns allowed, and ss_cold and ff_hot were not run at 20 ps.

## vco bench read its low end with the start-up latch cleared
Symptom: at the window's low end the vco bench's transient started with the bias generator's start-up latch cleared at ss_hot and ss_cold (and once halfway, 0.598 V, at tt), so vbp was switched to vctrl. f_low_mhz read 202.4 MHz at ss_hot and 145.5 MHz at ss_cold on Magic's netlist.
Cause: at the low end the detector's output is low, so the latch has no defined state in the transient's operating point, while the window sweep measured the bias with the latch set.
Fix: the deck sets the latch with initial conditions on its two nodes. f_low_mhz is then 306.8 MHz at ss_hot and 269.3 MHz at ss_cold, with the ring running steadily at a small swing (0.23 and 0.18 V), and the other corners are unchanged.

## Gear at a longer step slowed the running ring in startup (not taken)
Symptom: startup at tt with gear at a 35, 50 and 70 ps maximum step read f_start_mhz 1.6, 3.3 and 5.4 MHz low against gear at 20 ps, and saved only 11 to 14% of the Newton iterations, because rejected time points rose from 3,286 to between 4,880 and 5,981.
Cause: gear's numerical damping grows with the step and slows an oscillator, and its error control rejected more points.
Fix: startup and release run with trapezoidal integration at a 50 ps maximum step. bias_ns moved by at most 0.4 ns and f_start_mhz by at most 0.6 MHz at every corner against gear at 20 ps, run_ns by at most 0.014 ns, with 27 to 49% less CPU time, and the start-up fault reads the same bias_ns either way (185.8 against 185.9 ns at tt, 370.7 against 370.9 ns at ss_hot). Trap at 100 ps cost the same as at 50 ps and read f_start_mhz 3.4 MHz low. The waveforms of vbn and vctrl show no trapezoidal ringing.

## Offset bench settings that moved the offset (not taken)
Symptom: on seeds 1 to 3 (3.97, 9.53 and 6.76 ps), trtol = 7 moved offset_ps by -1.5 ps on seed 1, trtol = 2 by up to 0.50 ps, reltol 1e-3 by +1.0 to +2.8 ps and trapezoidal integration by up to 0.54 ps, against a tenth of the row's margin of about 0.5 ps. One lead-in period instead of two left settle_ps at 6.5 ps, above the 5 ps at which the deck prints no offset. KLU saved about 1%, since the factor and solve are about 5% of the time.
Cause: most time points sit on the reference and feedback edges (about 60% at the rising and 27% at the falling ones), where the runt UP and DN pulses need the tight step control, and the measures already read every period from 80 to 320 ns.
Fix: none. The offset deck is unchanged.

## divchain at a 20 ps step and reltol 1e-3 moved ring_swing at ff_hot by more than a tenth of its margin
Symptom: divchain at a 20 ps maximum step and reltol 1e-3, stopped at 630 ns with a 120 ns floor window in its post, gave the same counts (0 miscounts, ring_gap 1.0000) at all five corners and moved range_floor by at most 1.2 MHz, prescaler_swing by at most 0.5 mV and ring_swing by at most 1.8 mV at four corners, against the run at 10 ps and 1e-4. ring_swing at ff_hot went from 0.3305 to 0.3279 V, 2.6 mV against a tenth of its (negative) margin of 1.95 mV. The ceiling read about 1% lower at every corner (1558.0 to 1541.9 MHz at ss_hot, against 35.8 MHz allowed) and the shortest div_clk period about 1% longer (2.5679 to 2.5917 ns at ss_hot, 1.4657 to 1.4832 ns at ff_hot). One run took 236 to 421 CPU seconds, against 816 to 1375.
Cause: the smallest ring swing at ff_hot falls in the first cycles after UP is asserted at 150 ns, so it depends on the ring's phase at that instant. At 10 ps and 1e-4 with UP moved 0.158 ns earlier, so that the ring's phase matched the new run's, it read 0.3281 V, within 0.2 mV of the new run, and four start phases at the old setting spread over 4.7 mV. The 1% on the ceiling is the accuracy that reltol 1e-3 costs at the top of the range, where ff_cold's flat ceiling also reads 0.8% lower. At reltol 1e-4 a 20 ps bound saved only 6 to 7%, because the error control kept the median step at 5.5 to 6.7 ps.
Fix: the new setting is kept, with the miss written down here. ring_swing at ff_hot was already unmet and now reads lower, so nothing that was met moved past its limit. The ceiling and the div_clk periods that the counters' timing rule quotes are taken from the new runs. UP stays held for 200 ns, because at the hot corners the ring still climbs at the end of the hold (about 4.5 MHz/ns at ff_hot), and DN runs until the floor has tripped twice at every corner (604 ns at ff_hot).

## Prescaler bench trimmed to its speed ratio
Symptom: the prescaler bench took 8.5 CPU minutes a corner here, most of it in three 165 ns runs that timed eight divide-by-4 and eight divide-by-5 output periods and a 300 ns power-down run, none of which a row reads.
Cause: the count checks and the power-down current are divchain's and pd's rows, where they run on the whole chain.
Fix: each point now runs only until the free-running copy has given its periods (80, 55 and 45 ns), at a 20 ps step, with mc held low. speed_ratio_min moved from 0.8277 to 0.8292 (tt), 0.8862 to 0.8875 (ss_hot) and 0.7962 to 0.8016 (ff_cold), against a tenth of the margin of about 0.045. One run takes 71 to 96 CPU seconds.

## Whole sign-off run past its time on another machine
Symptom: a clean clone of ba8b2d1, run as CI runs it on 8 cores of another machine of the same kind, stopped hold at five corners and channel at their 45-minute time-outs and divchain at five corners at its 30, and the spec stage ended in ERROR after 5876 s. The run took 1 h 56 min and 613 CPU minutes, against 49 minutes for 48f1f53 on another machine.
Cause: a 1 us whole-loop run is about 100,000 time points of about 500 PSP devices, 144 of them the extracted core's separate fingers, and hold searched its start point on the whole top for 16 to 21 minutes a corner before it. divchain ran 650 ns at a 10 ps step and reltol 1e-4, the prescaler bench three 165 ns runs a corner, and the vco bench ran in both configurations. Time-outs sat near the runs, so a machine two times slower could not finish.
Fix: the start search runs on the top without its detector, one short run a point from the DC sweep's bias; the core is Magic's netlist with its dummies dropped and its fingers merged as m; divchain, prescaler, startup, release, cp and vco are cut as the entries above give; the vco bench runs in the vco_core configuration alone, beside the main one; channel stops 0.7 us after its first fb. The clean-clone run of 939765c took 30 min 45 s and 195.9 CPU minutes on 8 cores, with every time-out at least 2.5 times its longest run.

## Supply ramp with pd low left the bias at zero current (not fixed)
Symptom: the whole top at tt with the loop held open (run, fb, mc and ref low through 1 kohm), clk_out loaded with 50 fF, pd from a kit sg13g2_buf_1 held low, and the supply ramped from 0 V in 1 ns or in 1 us with no initial condition, gave no clk_out crossing in the last 100 ns of the 500 ns after the ramp. The ring did not run at all (p0 - n0 flat), with vbn at 0.119 V (1 ns ramp) and 0.122 V (1 us ramp), vbp near 1.15 V and vctrl at 0.627 V. With pd held high through the same two ramps and released 100 ns after them, vbn came within 2% of its final 0.488 V 76 ns after the release and clk_out had 62 rising edges in the last 100 ns (about 620 MHz with the loop open) (trial deck of the top under /tmp, 0f48be7, extracted core, waveforms read).
Cause: the start-up latch (started, stb) is cleared only by pd. With pd low it powers up set, so en stays low and neither the vbn kick nor the vbp and vbl follow switches ever act. In the 1 ns ramp det was pulled to 0.7 V during the ramp, before the references settled, and set the latch. In the 1 us ramp the latch came up set at about 0.45 V of supply while det was still low. The range floor then pulled vctrl down from the supply until det read high near 0.63 V, because det senses vctrl and not the replica's current. The amplifier's tail is fed from vbp, which stayed near vdd, so the bias loop stayed in its zero-current state. Only the free latch was run. Pushing it into either state during the ramp was not tried.
Fix: none in the circuit. The README states that pd must be held high while the supply rises and released once vdd is inside its range.

## A slower reference edge put fb late at lock (not fixed)
Symptom: hold at ss_hot (M = 40, extracted core, fb through a buf_4, clk_out at 50 fF) with only the reference's drive changed, in copies of the bench on 0f48be7:

| Drive of ref | 20-80% rise at the ref pin | phase_error_ps | settle_us |
|---|---|---|---|
| 50 ps source edge through 1 kohm (the bench's own) | 41.8 ps | 5.87 | 0.28 |
| 100 ps source edge through a kit sg13g2_buf_2 | 88.1 ps | 29.19 | 0.28 |
| 100 ps source edge through a kit sg13g2_buf_1 | 175.1 ps | 60.51, fails its 30 ps | 0.28 |

With either buffer, fb lagged ref in every period after about 0.35 us, and the loop settled alike in all three runs.
Cause: the detector's input gates delay a slow edge more than a fast one, as they did fb's edge through a buf_1 (entry "Static phase error at the slow corners came from fb's edge"), so the loop settles with fb's mid-supply crossing later than ref's by about the extra delay of ref's slow edge.
Fix: none in the circuit. The README states the reference's drive as a condition of the static phase error. Every hold run drives ref from a 50 ps source edge through 1 kohm, so the rows never meet a slower edge.

## Wake at the fast corners did not lock within 2 us (not fixed)
Symptom: benches/wake.py at ff_hot and ff_cold on 0f48be7 (M = 40, pd released at 20 ns from a powered-down operating point, reference running, run to 2.48 us after the release), on the schematic core as `make wake` runs it and, in a copy of the bench, on the extracted core:

| Corner | Core | Lock to 0.1% of 1.0 GHz | Last swing of the reference-period mean |
|---|---|---|---|
| ff_hot | schematic | none by 2.48 us | 896 to 1111 MHz |
| ff_hot | extracted | none by 2.48 us | 844 to 1126 MHz |
| ff_cold | schematic | 2.305 us, past the 2 us limit | settled |
| ff_cold | extracted | none by 2.48 us | 713 to 1293 MHz |

The ring ran throughout, and the mean frequency swung about 1.0 GHz with a period of about 0.5 us at ff_hot and 0.42 us at ff_cold (waveforms read). On the extracted core its peaks fell only from 1379 to 1126 MHz at ff_hot and from 1406 to 1293 MHz at ff_cold over the run. The same wake at tt locks in 1.505 us on the same cells (runs/wake_tt.txt).
Cause: not separated. In every swing the kicks of vbp - vctrl reach the vbp clamps' levels (about +0.1 and -0.06 V), which clip pump 2's proportional path, the same picture as the design review's R23 on ba8b2d1. Whether the clamps or another large-signal loss of the kick sets the weak damping was not tested.
Fix: none yet. lock_time stays pending, and the README states that the wake misses 2 us at ff_hot and ff_cold.
