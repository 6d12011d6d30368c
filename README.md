# ragpll

ragpll is a self-biased integer-N clock synthesizer on IHP SG13G2. It multiplies a 25 MHz reference by M = 36 to 40 into a 900 MHz to 1.0 GHz CMOS clock, and it is meant to lock within 2 us of leaving power-down so that an accelerator's clock can be gated between bursts. It follows Maneatis's self-biased scheme: a replica bias generator sets every delay cell's current from the loop-filter voltage, and two matched charge pumps inject charge in proportion to that current, so damping and the bandwidth-to-reference ratio are set by device and capacitor ratios.

```
 ref --->+-----+ up,dn +------+ vctrl +----------+ vbn,vbp +----------+ 4 phases +----------+
         | pfd |------>|  cp  |------>| bias_gen |-------->| vco_core |--------->| cml2cmos |--> clk_out
 fb ---->|     |  CML  | pump1|       | 5T amp,  |         +----------+    |     +----------+
 run --->+-----+       | pump2|-vbp-->| start-up | vbn,vbl (logic bias)    v
   ^        ^          | C1,C2|       +----------+---> pfd, prescaler +-----------+ CML +----------+
   |        |          +------+                       cml2cmos        | prescaler |---->| cml2cmos | div_clk
   |       +--------------------------------+   mc (CMOS)             |   4/5     |     +----+-----+
   +-------| divider (SystemVerilog)        |------------------------>+-----------+          |
     fb    | program N = 9, 10, swallow A   |<-------------------------------------------------+
           +--------------------------------+
```

pd high powers the analog blocks down. pd must be held high while the supply rises and released once vdd is within 1.08 to 1.32 V. The start-up circuit acts on pd's release, and with pd held low through power-up the bias can stay at zero current, with no clock (seen failing at tt, failure log).

Every analog block is a schematic on sg13_lv devices, and the VCO core is drawn (layout/vco_core.py) and simulated extracted wherever a bench uses it. The whole loop settles from 2.5% low and holds its static phase error within 15 ps at all five corners with the reference's edge of hold's bench, the divider chain counts exactly from power-down release through the ceiling and back to the floor at every corner, and the start-up, range floor, window, bias loop and pump rows hold at all five corners. The transistor wake at typical locks in 1.505 us, and at ff_hot and ff_cold it does not lock within 2 us, failing. The open items stay in `signoff/pending`.

## Results

The table gives each row at its worst corner, from the whole `.ci/run` of 939765c on a clean clone (all five corners; cp_mismatch and pfd_cp_offset from 50 mismatch samples at tt). "Extracted" means that the VCO core came from the extracted layout and the other blocks from their schematics. vco_low and vco_high come from the drawn core's own configuration (`signoff/vco_core.toml`), the other rows from `signoff/ragpll.toml`.

| Row | Limit | Worst figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| settling | at most 0.6 us | 0.40 us | tt, ff_hot, ff_cold | hold | extracted |
| phase_error | within 30 ps | 14.42 ps | ff_hot | hold | extracted |
| hold_frequency | within 1000 ppm | 209.1 ppm | tt | hold | extracted |
| channel_39 | within 1000 ppm | 11.9 ppm | tt | channel | extracted |
| vco_low | at most 810 MHz | 571.16 MHz | ff_hot | vco | extracted |
| vco_high | at least 1100 MHz | 1162.2 MHz | ss_hot | vco | extracted |
| cp_mismatch | within 3% at 3 sigma | -1.90 to 1.33% | tt, 50 samples | cp | schematic |
| bias_phase_margin | at least 45 deg | 77.4 deg | ss_cold | biasloop | schematic |
| bias_startup | at most 200 ns | 126.8 ns | ss_hot | startup | extracted |
| startup_drift | within 10 mV | 0.13 mV | ff_cold | startup | extracted |
| startup_frequency | 300 to 800 MHz | 538.2 to 686.0 MHz | ss_hot, ff_cold | startup | extracted |
| run_start | at most 200 ns | 91.9 ns | ss_cold | release | extracted |
| divider_chain | 0 miscounts | 0 | every corner | divchain | extracted |
| ring_gap | at most 1 | 1.0 | every corner | divchain | extracted |
| range_floor | 300 to 700 MHz | 397.7 to 514.6 MHz | ss_cold, ff_cold | divchain | extracted |
| ring_swing | at least 0.35 V | 0.3279 V, missed (the other corners 0.3822 V or more) | ff_hot | divchain | extracted |
| prescaler_swing | at least 0.35 V | 0.4275 V | ff_hot | divchain | extracted |
| ceiling | at least 1200 MHz | 1541.9 MHz | ss_hot | divchain | extracted |
| floor_leakage | at most 2 nA | 0.28 nA | ff_hot | floor | schematic |
| vbp_clamp_lock | at most 1000 nA | 720.4 nA | ff_hot | floor | schematic |
| prescaler_speed | at least 1.3 | 0.802, missed | ff_cold | prescaler | extracted |
| pfd_cp_offset | within 30 ps at 3 sigma | -16.5 to 25.3 ps | tt, 50 samples | offset | schematic |
| active_power | at most 7 mW | analog part 5.26 mW, divider not added | tt | hold | extracted |
| pd_current | at most 20 uA | analog part 3.53 uA, divider not added | ff_hot | pd | extracted |

The model's rows (lock_time, model_agreement, the stretch rows), the counters' logic and reset rows and the flow's rows are not built yet. lock_time is missed on transistors as well, since the wake does not lock within 2 us at ff_hot or ff_cold.

The transistor wake (`make wake`, tt, M = 40) locks 1.505 us after power-down release, to within 0.1% of 1.0 GHz over a reference period (`runs/wake_tt.txt`, f24b56d, the netlists of 48f1f53). Its first overshoot reaches 1.25 GHz, and the swings about 1.0 GHz then fall from +248 to -178, +127, -94 and +48 MHz. The earlier cells of d71cc4c locked in 1.985 us, with overshoots that decayed more slowly. The failure log gives each earlier attempt and its cause.

The divider's fb output reaches the detector through a kit sg13g2_buf_4. The detector's input gates delay a slow edge more than the reference's 50 ps edge, and through a buf_1 the loop held fb 49 to 62 ps early at the slow corners (hold at ss_hot and ss_cold, clean-clone run of 6ffb25e). The flow must keep that cell (or a stronger one) on fb. The reference must reach ref with an edge as fast as hold's (a 50 ps source edge through 1 kohm). A slower edge puts fb late at lock, and with ref driven from a kit sg13g2_buf_1 the static phase error fails its 30 ps limit at ss_hot (failure log).

The ring's ceiling bounds the counters' clock. divchain's shortest div_clk period is 1.48 ns at ff_hot, 1.49 ns at ff_cold, 1.87 ns at tt, 2.37 ns at ss_cold and 2.59 ns at ss_hot (clean-clone run of 939765c, at divchain's 20 ps step, which reads these periods about 1% longer than the 10 ps step did). The counters' register-to-register path estimated from the Liberty views is 2.05 ns slow, 1.38 ns typical and 0.94 ns fast, so each view fits the periods of its own corners. The flow's slack rule will hold the routed counters to these periods.

The loop ratios of the R3 run (`runs/r3_operating_point.txt`, f24b56d) are 1/11.72 and zeta = 0.986 at tt against 1/12 and 1.0. zeta lies between 0.899 (ff_hot) and 0.993 (ff_cold), and omega_n / omega_ref between 1/13.51 (ss_hot) and 1/10.71 (ff_cold), so ss_hot and ff_cold miss the 10% band on omega_n and ff_hot just misses it on zeta (pending row r3_ratios).

The VCO core is the four delay cells in a row with dummies at both ends (below, drawn from the GDS by layout/plot.py). It passes the kit's DRC with no error and matches its schematic in LVS, and its area is 848.29 um2 (39.2 by 21.6 um), from signoff's vco_core.area_um2.

Magic extracts every finger of the core as a device of its own, 144 in all with the 32 dummies. make writes the netlist that both configurations simulate (`extracted` in `signoff/ragpll.toml` and `signoff/vco_core.toml`) from Magic's with layout/merge_fingers.py, which drops the dummies, whose four terminals sit on one rail, and merges each set of parallel fingers into one finger of the kit device times m, with the drain and source areas shared out evenly. That leaves 28 devices and gives the same figures as Magic's netlist (vco_high 1162.2 MHz at ss_hot and vco_low 571.16 MHz at ff_hot on both). A device of ng = 4 would not: the kit's model divides its outer fringe capacitance by ng, so the ring ran 13% faster on such a netlist (failure log).

vco_high has the thinnest margin of the rows that are met, 5.6% at ss_hot. There the high end is the tuning window's low-vctrl end, and that is set by pump 1's UP headroom at 1.08 V: at vctrl = 0.336 V the UP switch, the 2.2 kohm poly resistor under it and the eight-segment tail stack on vbn no longer carry 90% of their share of the replica's current. A shorter tail stack (traded against how well the pump tracks the delay cell over the corners) or a smaller resistor (traded against the switch-threshold offset that the 16 um switches were widened for) would move that end lower. Below about 0.35 V the bias amplifier also starts to run out of output range, so that would have to move too, and less wiring capacitance on the phase nets would raise the frequency at the same vctrl.

![VCO core layout](doc/vco_core_layout.png)

The design review's findings and their status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.md`.

## Using it

`make` builds what the benches need: the divider for ngspice's d_cosim (through `ngspice vlnggen`), the VCO core's GDS and its merged extracted netlist. `make test` runs the measurement tests, then `signoff run` whole on both configurations in `signoff/`, the drawn core's on two cores beside the main one (its report is printed after the main one's), then prints `signoff/pending`. `make signoff` runs the main configuration alone, `make runs` rewrites the review runs under `runs/`, `make wake` runs the full transistor wake at typical (about 35 minutes of one core), `make runs/crossings.txt` runs each block's shortest bench at the crossed cases (about an hour of one core, outside CI), and `make tables` regenerates the device and delay tables in `tables/`.

`signoff` is a tool the project needs; it is installed on the machine and is not part of this repository. Its last line gives the verdict, and only SIGNOFF PASS is signed off. The verdict is meant to be SIGNOFF OPEN, which means that every failing item is on the pending list.

## CI time

`.ci/run` installs what the checks use (Debian packages and the Python packages of `requirements.txt`, in a venv under `build/`), runs `make test` and prints its wall time and the CPU time of every process that it waited for. A whole `.ci/run` of 939765c on a clean clone with an empty HOME and nothing else running took 30 min 45 s of wall time on 8 cores and 195.9 CPU minutes (user plus system, installs included). ragpll ended SIGNOFF OPEN, with every failing item on the pending list, and vco_core SIGNOFF PASS. ragpll's spec stage took 1532 s and its planted faults 297 s, and the vco_core configuration (DRC 58 s, spec 183 s, fault 8 s) ran beside them.

Each bench's time-out (`minutes`) is at least 2.5 times its longest run below, because machines of the same kind differ by about two times in speed. The stages that run one after another are the build, ragpll's spec stage, whose longest time-out is hold's 65 minutes, and its faults, whose longest is startup's 15 minutes, so a slow machine still ends within 80 minutes plus the build (84 with the vco bench's 4 minutes, should the drawn core's configuration ever run after the main one). The table gives every bench and fault of that run, with each run's wall minutes on one core under CI's own load, from its run folder's files (doc/runtimes.py made the table from `build/signoff`).

| Configuration | Stage | Bench or fault | Runs | Longest (min) | Total (min) | Time-out (min) |
|---|---|---|---|---|---|---|
| ragpll | spec | hold | 5 | 19.8 | 93.0 | 65 |
| ragpll | spec | channel | 1 | 13.1 | 13.1 | 45 |
| ragpll | spec | divchain | 5 | 7.6 | 30.8 | 20 |
| ragpll | spec | offset | 50 | 0.5 | 16.7 | 3 |
| ragpll | spec | startup | 5 | 3.1 | 13.0 | 15 |
| ragpll | spec | release | 5 | 1.8 | 6.6 | 6 |
| ragpll | spec | prescaler | 3 | 1.5 | 3.9 | 5 |
| ragpll | spec | cp | 50 | 0.1 | 2.3 | 2 |
| ragpll | spec | biasloop | 5 | 0.8 | 2.0 | 2 |
| ragpll | spec | pd | 1 | 0.8 | 0.8 | 5 |
| ragpll | spec | floor | 1 | 0.0 | 0.0 | 2 |
| ragpll | faults | fault_bias_startup (startup) | 5 | 3.3 | 11.5 | 15 |
| ragpll | faults | cp_mirror_half_width (cp) | 50 | 0.1 | 1.7 | 2 |
| vco_core | spec | vco | 5 | 1.3 | 5.4 | 4 |
| vco_core | faults | fault_layout_crossing | 1 | 0.0 | 0.0 | none (LVS only) |

The six whole-loop runs (hold at five corners and channel) are over half of it, about 18.5 CPU minutes for each microsecond of loop. What was cut around them, measured at tt on this machine during the work, one run at a time beside other simulations (CPU seconds):

| Bench | Before | After | What changed |
|---|---|---|---|
| hold | 1679 | 1232 | start search on the top without its detector, one short run a point from the DC bias (about 90 s in place of 8 minutes); first pass stops at the first fb; core of 28 merged devices in place of 144 |
| channel | as hold | 786 in CI | the same, and the run stops 0.7 us after the first fb, since its row reads only the locked frequency |
| divchain | 1027 | 411 | 20 ps step and reltol 1e-3, run to 630 ns |
| prescaler | 512 | 71 | only the speed ratio's runs, each as long as its periods need, at a 20 ps step |
| startup | 337 | 192 | trapezoidal integration at a 50 ps step |
| release | 223 | 114 | the same, and stopped 1 ns past its 200 ns limit |
| vco | 307 | 44 | in the vco_core configuration only, ceiling run dropped, each side of the deck present only for its own analyses |
| cp, 50 samples | 378 | 114 | 100 ns run at a 1 ns step, DN read from 80 ns |

Each change was compared on the whole bench before and after (failure log). The loop run itself keeps its 10 ps step and reltol 1e-3: a 20 ps step at tt moved settling from 0.40 to 0.44 us, against the 16 ns allowed, so it was not taken. The new start search moved hold's settling at tt from 0.44 us (clean-clone run of 48f1f53) to 0.40 us, because the period from 0.40 to 0.44 us read -1018 ppm there and -906 ppm now, on either side of the 1000 ppm band. Its phase error moved from 14.84 to 14.42 ps at ff_hot and from -7.0 to -8.98 ps at ss_cold.

A later machine of this kind may have only 2 cores, where the CPU minutes set the wall time: 196 CPU minutes on 2 cores are already near 100 minutes. The last recorded run under `taskset -c 0-1`, of 7e61987 with the other six cores busy, did not finish within 120 minutes (pending row ci_two_cores).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist ragpll.sp |
| rtl/ | the divider in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks and the command benches (Python) that signoff runs |
| ragpll/ | the ngspice runner, waveform measurements and run records |
| tables/ | gm/ID, current density and fT tables and the stage delay table, with their generators |
| runs/ | text results of the design review's runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, and their cases |
