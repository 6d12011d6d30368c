* biasloop: phase margin of the bias amplifier loop at both ends of the tuning window
.param vmid={0.45*vdd}
.csparam vmid={0.45*vdd}
.csparam pump_ratio=0.22
.csparam sweep_low={0.25*vdd} sweep_high={0.72*vdd}

vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* vctrl = vmid - down + up, so that both half-sweeps start from the middle
vdown down 0 0
vup up 0 0
bctrl vctrl 0 v = {vmid} - max(v(down), 0) + max(v(up), 0)

* Tian's injection where the amplifier output meets vbn: vbreak runs from the
* amplifier side to the load side, ibreak pushes into the load side
* The loop is built from bias_gen's two halves. A powered-down bias_gen on nets of its
* own brings the cell's file into the run and loads nothing of the loop.
xwhole vdd 0 vdd whole_vctrl whole_vbn whole_vbp whole_vbl bias_gen
xcore vdd 0 pd vctrl vbn vbp vbl amir asrc bias_core
xout vdd 0 vctrl amir asrc ampout bias_output
vbreak ampout vbn dc 0 ac 0
ibreak 0 vbn dc 0 ac 0

* CML low level follows vctrl
elow low 0 vctrl 0 1

* real loads on vbn, vbp and vbl: the pumps idle, four ring stages, four unit tails
* and four units of load gates
xpump vdd 0 pd vbn low vdd low vdd vctrl vbp cp
xring0 vdd 0 vbn vbp vdd low ring0p ring0n delay_cell
xring1 vdd 0 vbn vbp low vdd ring1p ring1n delay_cell
xring2 vdd 0 vbn vbp vdd low ring2p ring2n delay_cell
xring3 vdd 0 vbn vbp low vdd ring3p ring3n delay_cell
* one of the four tails is a copy of the replica tail, its drain held at the replica's,
* and gives the replica tail current
etail tail_hold 0 xcore.rtail 0 1
vtail_meter tail_hold tail_copy 0
xtail0 tail_copy vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail2 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail3 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xload0 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload1 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload2 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload3 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8

* window probes: pump copies held UP-only and DN-only on a buffered vbn, so that
* they add no load to the loop
evbn vbn_copy 0 vbn 0 1
vup_meter up_out up_hold 0
eup up_hold 0 vctrl 0 1
vdn_meter dn_out dn_hold 0
edn dn_hold 0 vctrl 0 1
eup2 up2_out 0 vctrl 0 1
edn2 dn2_out 0 vctrl 0 1
xpump_up vdd 0 0 vbn_copy vdd low low vdd up_out up2_out cp
xpump_dn vdd 0 0 vbn_copy low vdd vdd low dn_out dn2_out cp

* start-up already handed off
rdone xcore.det vdd 100k

* The off tail stacks leave floating nodes, which made the matrix singular when cold.
* At 1e12 the sweeps still lost convergence deep in subthreshold at ss_cold, so the
* shunts are 1e10 (0.1 nA/V, against 16 uA of replica current at the window's ends).
.option rshunt=1e10

* The zero-current state is also a DC solution of the self-biased loop, and from
* plain guesses the operating point needed gmin and source stepping at every corner
* and ngspice's transient fallback at ss_cold. Each sweep therefore starts at -50 mV,
* where vctrl stays at vmid and a hold on vbn and vbp fades out. Each window end gets
* a hold with a 50 mV dead band around the values that the sweep found there, which
* carries no current and no conductance at the operating point, so the loop gain
* is untouched.
.param vbn_guess=0.6 vbp_guess={vmid} band_on=0
bfaden 0 vbn i = 10m * (0.6 - v(vbn)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
bfadep 0 vbp i = 10m * ({vmid} - v(vbp)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
bbandn 0 vbn i = {band_on} * 1m * (max({vbn_guess} - 0.05 - v(vbn), 0) - max(v(vbn) - {vbn_guess} - 0.05, 0))
bbandp 0 vbp i = {band_on} * 1m * (max({vbp_guess} - 0.05 - v(vbp), 0) - max(v(vbp) - {vbp_guess} - 0.05, 0))

.control
save v(vctrl) v(vbn) v(vbp) v(ampout) i(vbreak) i(vup_meter) i(vdn_meter) i(vtail_meter)
* The sweeps stop short of the region past the bias amplifier's range, where the
* vbp clamps switch and Newton's method lost its way at ss_cold.
let span_down = vmid - sweep_low
let span_up = sweep_high - vmid
let ends = vector(2)
let bias_n = vector(2)
let bias_p = vector(2)
let edges = vector(2)
let margins = vector(2)
let found = 0

* window: both pump-1 currents at least 90% of x times the replica tail current
foreach half 0 1
  if $half = 0
    dc vdown -0.05 $&span_down 0.0025
  else
    dc vup -0.05 $&span_up 0.0025
  end
  let nominal = pump_ratio * abs(i(vtail_meter))
  let ratio_up = abs(i(vup_meter)) / nominal
  let ratio_dn = abs(i(vdn_meter)) / nominal
  let ratio_min = (ratio_up lt ratio_dn) * ratio_up + (ratio_up ge ratio_dn) * ratio_dn
  let edge = -1
  meas dc ratio_start find ratio_min at=0
  if ratio_start > 0.9
    meas dc edge when ratio_min=0.9 fall=1 from=0
  end
  if edge > 0
    meas dc vbn_edge find v(vbn) at=edge
    meas dc vbp_edge find v(vbp) at=edge
    let edges[$half] = edge
    let bias_n[$half] = vbn_edge
    let bias_p[$half] = vbp_edge
    if $half = 0
      let ends[0] = vmid - edge
    else
      let ends[1] = vmid + edge
    end
    let found = found + 1
  end
end

* loop gain at each end, broken by Tian's injection
if found = 2
  foreach half 0 1
    let guess_n = bias_n[$half]
    let guess_p = bias_p[$half]
    let edge = edges[$half]
    alterparam vbn_guess = $&guess_n
    alterparam vbp_guess = $&guess_p
    alterparam band_on = 1
    reset
    if $half = 0
      alter vdown dc = $&edge
    else
      alter vup dc = $&edge
    end

    * run 1: voltage injection
    alter vbreak ac = 1
    alter ibreak ac = 0
    ac dec 20 1e3 1e10
    set voltage_run = $curplot
    let vx = v(ampout)
    let vy = v(vbn)

    * run 2: current injection
    alter vbreak ac = 0
    alter ibreak ac = 1
    ac dec 20 1e3 1e10
    let iy = i(vbreak)
    let tv = -{$voltage_run}.vx / {$voltage_run}.vy
    let ti = -iy / (iy + 1)
    let loop_gain = (tv * ti - 1) / (tv + ti + 2)
    let gain_mag = mag(loop_gain)
    let gain_phase = cph(loop_gain) * 180 / pi

    let unity = -1
    if gain_mag[0] > 1
      meas ac unity when gain_mag=1 fall=1
    end
    if unity > 0
      meas ac phase_unity find gain_phase at=unity
      let margins[$half] = 180 + phase_unity
      let found = found + 1
    end
  end
end

* low and high name the window ends in frequency: low at the high-vctrl end
if found = 4
  let window_low_v = ends[0]
  let window_high_v = ends[1]
  let pm_high_deg = margins[0]
  let pm_low_deg = margins[1]
  let pm_deg = (pm_low_deg lt pm_high_deg) * pm_low_deg + (pm_low_deg ge pm_high_deg) * pm_high_deg
  echo "window_low_v = $&window_low_v"
  echo "window_high_v = $&window_high_v"
  echo "pm_low_deg = $&pm_low_deg"
  echo "pm_high_deg = $&pm_high_deg"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
