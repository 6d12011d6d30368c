* biasloop: phase margin of the bias amplifier loop at both ends of the tuning window
.param vmid={0.45*vdd}
.csparam vmid={0.45*vdd}

vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* vctrl = vmid - down + up, so that both half-sweeps start from the middle
vdown down 0 0
vup up 0 0
bctrl vctrl 0 v = {vmid} - v(down) + v(up)

* Tian's injection where the amplifier output meets vbn: vbreak runs from the
* amplifier side to the load side, ibreak pushes into the load side
* The loop is built from bias_gen's two halves. A powered-down bias_gen on nets of its
* own brings the cell's file into the run and loads nothing of the loop.
xwhole vdd 0 vdd whole_vctrl whole_vbn whole_vbp whole_vbl bias_gen
xcore vdd 0 pd vctrl vbn vbp vbl amir asrc bias_core
xout 0 vctrl amir asrc ampout bias_output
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

* Start-up already handed off. The zero-current state is also a valid DC solution of
* the self-biased loop, so a push into vbn that is zero above 0.15 V rules it out
* without touching the live operating point or its small-signal model.
rdone xcore.det vdd 100k
bassist 0 vbn i = 20u * max(0.15 - v(vbn), 0) / 0.15

* The off tail stacks leave floating nodes in the first guess, which is singular when cold.
.option rshunt=1e12

.control
save v(vctrl) v(vbn) v(ampout) i(vbreak) i(vup_meter) i(vdn_meter) i(vtail_meter)
let span_down = vmid - 0.15
let span_up = 1.1 - vmid
let ends = vector(2)
let margins = vector(2)
let found = 0

foreach half 0 1
  if $half = 0
    dc vdown 0 $&span_down 0.005
  else
    dc vup 0 $&span_up 0.005
  end

  * window: both pump-1 currents at least 90% of a quarter of the replica tail current
  let quarter = 0.25 * abs(i(vtail_meter))
  let ratio_up = abs(i(vup_meter)) / quarter
  let ratio_dn = abs(i(vdn_meter)) / quarter
  let ratio_min = (ratio_up lt ratio_dn) * ratio_up + (ratio_up ge ratio_dn) * ratio_dn
  let edge = -1
  if ratio_min[0] > 0.9
    meas dc edge when ratio_min=0.9 fall=1
  end
  if edge > 0
    if $half = 0
      let ends[0] = vmid - edge
      alter vdown dc = $&edge
    else
      let ends[1] = vmid + edge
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

    alter vbreak ac = 0
    alter ibreak ac = 0
    alter vdown dc = 0
    alter vup dc = 0
  end
end

* low and high name the window ends in frequency: low at the high-vctrl end
if found = 2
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
