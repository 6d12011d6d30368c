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

This is a first landing: every analog block exists as a first-cut schematic on sg13_lv devices, the whole loop locks on transistors at typical, and the corners are not closed yet. Nothing is drawn yet.

## Results

All figures come from the schematic (transistors in ngspice with estimated wire loads); none comes from an extracted layout or from the model yet. Figures of the `signoff` benches are from the CI run of commit c36b2d3; those marked with a run file are from that file, whose header names its commit.

| Figure | Value | Limit | Bench, corner |
|---|---|---|---|
| Frequency error locked at M = 39 (975 MHz) | 41.1 ppm | within 1000 ppm | channel, tt |
| Settling from 2.5% low to 0.1%, M = 40 | 0.32 us | at most 0.6 us | hold, tt |
| Static phase error, last 0.2 us | 4.19 ps | within 30 ps | hold, tt |
| Frequency error locked at M = 40 | -123.5 ppm | within 1000 ppm | hold, tt |
| First fb against its reference edge | -0.015 ns | within 0.5 ns | hold, tt |
| Power of the analog blocks, locked at 1.0 GHz | 3.87 mW | 7 mW with the divider | hold, tt |
| Pump-1 mismatch, mean plus and minus 3 sigma of 50 samples | -2.01 to 1.49% | within 3% | cp, tt |
| Bias start-up after power-down release | 54.7 to 141 ns | at most 200 ns | startup, all five corners |
| Ring frequency at hand-off | 291 to 676 MHz | 300 to 800 MHz (plan) | runs/r5_startup.txt, all five corners |
| Bias amplifier phase margin | 86.8 to 88.5 deg | at least 45 deg | biasloop, tt, ss_hot, ff_hot, ff_cold |
| Tuning window (vctrl) | 0.416 to 0.737 V | | vco, tt |
| VCO range at the window's ends | 286 MHz to 1.72 GHz | 810 MHz, 1.1 GHz | vco, tt |
| Ring ceiling at vctrl = 0.1 V | 2.23 GHz | | vco, tt |
| Supply current of the analog blocks in power-down | 2.5 uA | 20 uA with the divider | pd, ff_hot |
| Transistor wake from power-down at M = 40 | does not lock; clk_out near 3 MHz from 1.4 us | lock within 2 us (model row) | runs/wake_tt.txt, tt |
| I_D, C_B and kappa at 1.0 GHz | 160 uA, 41 fF, 1.97 | | runs/r3_operating_point.txt, tt |
| omega_n / omega_ref and zeta at M = 40 | 1/10.8 and 1.42 | 1/12 and 1.0 within 10% (plan) | runs/r3_operating_point.txt, tt |

Open items, with their reasons and best figures, are listed in `signoff/pending`; CI prints that list at the end. The main ones are the transistor wake, which does not lock yet, the corners of the hold and vco rows, the divider chain losing counts while UP lifts the ring far above its hand-off frequency (row divider_chain), and the model, counter bench, flow and layout, which are not built yet. The design review's findings and their status are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.md`.

## Using it

`make` builds what the benches need (the divider for ngspice's d_cosim, through `ngspice vlnggen`). `make test` runs the measurement tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`. `make signoff` runs the main configuration alone, `make runs` rewrites the review runs under `runs/`, `make wake` runs the full transistor wake at typical (about 25 minutes of one core), and `make tables` regenerates the device and delay tables in `tables/`.

`signoff` is a tool the project needs; it is installed on the machine and is not part of this repository. Its last line gives the verdict, and only SIGNOFF PASS is signed off. At present the verdict is SIGNOFF OPEN, which means that every failing item is on the pending list.

`.ci/run` installs what the checks use (Debian packages and the Python packages of `requirements.txt`, in a venv under `build/`) and runs `make test`. On this machine one whole run on a clean clone took 24 minutes on 8 cores (141 CPU minutes of ngspice and Python); it has not yet been timed on 2 cores.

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
