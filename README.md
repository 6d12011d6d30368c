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

Every analog block is a schematic on sg13_lv devices, and the VCO core is drawn (layout/vco_core.py) and simulated extracted wherever a bench uses it. The whole loop settles from 2.5% low and holds its static phase error within 15 ps at all five corners, the divider chain counts exactly from power-down release through the ceiling and back to the floor at every corner, and the start-up, range floor, window, bias loop and pump rows hold at all five corners. The transistor wake at typical locks in 1.505 us. The open items stay in `signoff/pending`.

## Results

The table gives each row at its worst corner, from the whole `.ci/run` of 48f1f53 on a clean clone (all five corners; cp_mismatch and pfd_cp_offset from 50 mismatch samples at tt), except run_start, which comes from the clean-clone run of ab37d61 (the same netlists, with the release deck that a4417d0 gave a row). "Extracted" means that the VCO core came from the extracted layout and the other blocks from their schematics.

| Row | Limit | Worst figure | Corner | Bench | Netlist |
|---|---|---|---|---|---|
| settling | at most 0.6 us | 0.44 us | tt, ff_hot | hold | extracted |
| phase_error | within 30 ps | 14.84 ps | ff_hot | hold | extracted |
| hold_frequency | within 1000 ppm | -116.0 ppm | ss_cold | hold | extracted |
| channel_39 | within 1000 ppm | -80.1 ppm | tt | channel | extracted |
| vco_low | at most 810 MHz | 571.2 MHz | ff_hot | vco | extracted |
| vco_high | at least 1100 MHz | 1162.2 MHz | ss_hot | vco | extracted |
| cp_mismatch | within 3% at 3 sigma | -1.90 to 1.33% | tt, 50 samples | cp | schematic |
| bias_phase_margin | at least 45 deg | 77.4 deg | ss_cold | biasloop | schematic |
| bias_startup | at most 200 ns | 126.8 ns | ss_hot | startup | extracted |
| startup_drift | within 10 mV | 0.13 mV | ff_cold | startup | extracted |
| startup_frequency | 300 to 800 MHz | 538.4 to 686.6 MHz | ss_hot, ff_cold | startup | extracted |
| run_start | at most 200 ns | 91.7 ns | ss_hot | release | extracted |
| divider_chain | 0 miscounts | 0 | every corner | divchain | extracted |
| ring_gap | at most 1 | 1.0 | every corner | divchain | extracted |
| range_floor | 300 to 700 MHz | 398.3 to 515.1 MHz | ss_cold, ff_cold | divchain | extracted |
| ring_swing | at least 0.35 V | 0.3305 V, missed (the other corners 0.3822 V or more) | ff_hot | divchain | extracted |
| prescaler_swing | at least 0.35 V | 0.428 V | ff_hot | divchain | extracted |
| ceiling | at least 1200 MHz | 1558.0 MHz | ss_hot | divchain | extracted |
| floor_leakage | at most 2 nA | 0.28 nA | ff_hot | floor | schematic |
| vbp_clamp_lock | at most 1000 nA | 720.4 nA | ff_hot | floor | schematic |
| prescaler_speed | at least 1.3 | 0.796, missed | ff_cold | prescaler | extracted |
| pfd_cp_offset | within 30 ps at 3 sigma | -16.5 to 25.3 ps | tt, 50 samples | offset | schematic |
| active_power | at most 7 mW | analog part 5.26 mW, divider not added | tt | hold | extracted |
| pd_current | at most 20 uA | analog part 3.53 uA, divider not added | ff_hot | pd | extracted |

The model's rows (lock_time, model_agreement, the stretch rows), the counters' logic and reset rows and the flow's rows are not built yet.

The transistor wake (`make wake`, tt, M = 40) locks 1.505 us after power-down release, to within 0.1% of 1.0 GHz over a reference period (`runs/wake_tt.txt`, f24b56d, the netlists of 48f1f53). Its first overshoot reaches 1.25 GHz, and the swings about 1.0 GHz then fall from +248 to -178, +127, -94 and +48 MHz. The earlier cells of d71cc4c locked in 1.985 us, with overshoots that decayed more slowly. The failure log gives each earlier attempt and its cause.

The divider's fb output reaches the detector through a kit sg13g2_buf_4. The detector's input gates delay a slow edge more than the reference's 50 ps edge, and through a buf_1 the loop held fb 49 to 62 ps early at the slow corners (hold at ss_hot and ss_cold, clean-clone run of 6ffb25e). The flow must keep that cell (or a stronger one) on fb.

The ring's ceiling bounds the counters' clock. divchain's shortest div_clk period is 1.47 ns at ff_hot, 1.48 ns at ff_cold, 1.85 ns at tt, 2.35 ns at ss_cold and 2.57 ns at ss_hot (clean-clone run of 48f1f53). The counters' register-to-register path estimated from the Liberty views is 2.05 ns slow, 1.38 ns typical and 0.94 ns fast, so each view fits the periods of its own corners. The flow's slack rule will hold the routed counters to these periods.

The loop ratios of the R3 run (`runs/r3_operating_point.txt`, f24b56d) are 1/11.72 and zeta = 0.986 at tt against 1/12 and 1.0. zeta lies between 0.899 (ff_hot) and 0.993 (ff_cold), and omega_n / omega_ref between 1/13.51 (ss_hot) and 1/10.71 (ff_cold), so ss_hot and ff_cold miss the 10% band on omega_n and ff_hot just misses it on zeta (pending row r3_ratios).

The VCO core is the four delay cells in a row with dummies at both ends (below, drawn from the GDS by layout/plot.py). It passes the kit's DRC with no error and matches its schematic in LVS, and its area is 848.29 um2 (39.2 by 21.6 um), from signoff's vco_core.area_um2.

![VCO core layout](doc/vco_core_layout.png)

The design review's findings and their status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.md`.

## Using it

`make` builds what the benches need (the divider for ngspice's d_cosim, through `ngspice vlnggen`). `make test` runs the measurement tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`. `make signoff` runs the main configuration alone, `make runs` rewrites the review runs under `runs/`, `make wake` runs the full transistor wake at typical (about 35 minutes of one core), `make runs/crossings.txt` runs each block's shortest bench at the crossed cases (about an hour of one core, outside CI), and `make tables` regenerates the device and delay tables in `tables/`.

`signoff` is a tool the project needs; it is installed on the machine and is not part of this repository. Its last line gives the verdict, and only SIGNOFF PASS is signed off. The verdict is meant to be SIGNOFF OPEN, which means that every failing item is on the pending list.

`.ci/run` installs what the checks use (Debian packages and the Python packages of `requirements.txt`, in a venv under `build/`) and runs `make test`. A whole `.ci/run` of 48f1f53 on a clean clone with an empty HOME took 2917 s (49 minutes) on 8 cores and ended SIGNOFF OPEN on both configurations. Its spec stage took 2184 s, the planted faults 444 s and the vco_core configuration about 4 minutes. The run of ab37d61, which adds the run_start row and so the release deck, took 3124 s (52 minutes) on 8 cores and ended SIGNOFF OPEN on both configurations too. A whole run of 7e61987 under `taskset -c 0-1`, with the other six cores busy with simulations the whole time, did not finish within 120 minutes: its spec stage alone took 133 minutes, and it was stopped at 142 minutes in the planted faults (pending row ci_two_cores).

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
