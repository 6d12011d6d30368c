* biasdc: bias_gen headroom and replica error across the tuning window
.param vmid={0.45*vdd}
.csparam vmid={0.45*vdd}
.csparam pump_ratio=0.22
.csparam sweep_low={0.25*vdd} sweep_high={0.72*vdd}

vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* vctrl = vmid - down + up, so that both half-sweeps start from the middle. Each sweep
* starts at -50 mV, where vctrl stays at vmid and a push into vbn fades out: the
* zero-current state is also a valid DC solution of the self-biased loop.
vdown down 0 0
vup up 0 0
bctrl vctrl 0 v = {vmid} - max(v(down), 0) + max(v(up), 0)
bassist 0 vbn i = 20u * (max(-v(down), 0) + max(-v(up), 0)) / 0.05

xbias vdd 0 pd vctrl vbn vbp vbl bias_gen

* CML low level follows vctrl
elow low 0 vctrl 0 1

* real loads: the pumps idle, four ring stages, four unit tails and four units of load gates
xpump vdd 0 pd vbn low vdd low vdd vctrl vbp cp
xring0 vdd 0 vbn vbp vdd low ring0p ring0n delay_cell
xring1 vdd 0 vbn vbp low vdd ring1p ring1n delay_cell
xring2 vdd 0 vbn vbp vdd low ring2p ring2n delay_cell
xring3 vdd 0 vbn vbp low vdd ring3p ring3n delay_cell
xtail0 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail2 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail3 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xload0 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload1 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload2 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload3 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8

* window probes: pump copies held UP-only and DN-only, outputs held at vctrl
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
rdone xbias.xcore.det vdd 100k

* The off tail stacks leave floating nodes, which made the matrix singular when cold.
* At 1e12 the sweeps still lost convergence deep in subthreshold at ss_cold, so the
* shunts are 1e10 (0.1 nA/V, against 16 uA of replica current at the window's ends).
.option rshunt=1e10

.control
save v(vctrl) v(xbias.xcore.rep) v(xbias.asrc) v(vdd) i(vup_meter) i(vdn_meter) @n.xbias.xcore.xrtail.nsg13_lv_nmos[ids]
* The sweeps stop short of the region past the bias amplifier's range, where the
* vbp clamps switch and Newton's method lost its way at ss_cold.
let span_down = vmid - sweep_low
let span_up = sweep_high - vmid
let ends = vector(2)
let vds_min = vector(2)
let error_max = vector(2)
let found = 0

foreach half 0 1
  if $half = 0
    dc vdown -0.05 $&span_down 0.0025
  else
    dc vup -0.05 $&span_up 0.0025
  end

  * window: both pump-1 currents at least 90% of x times the replica tail current
  let nominal = pump_ratio * abs(@n.xbias.xcore.xrtail.nsg13_lv_nmos[ids])
  let ratio_up = abs(i(vup_meter)) / nominal
  let ratio_dn = abs(i(vdn_meter)) / nominal
  let ratio_min = (ratio_up lt ratio_dn) * ratio_up + (ratio_up ge ratio_dn) * ratio_dn
  let tail_vds = v(vdd) - v(xbias.asrc)
  let replica_error = abs(v(xbias.xcore.rep) - v(vctrl))

  let edge = -1
  let vds_half = -1
  let error_half = -1
  meas dc ratio_start find ratio_min at=0
  if ratio_start > 0.9
    meas dc edge when ratio_min=0.9 fall=1 from=0
  end
  * The range measures see only the sweep's own points, so the edge itself, where
  * the error is largest, is read as well.
  if edge > 0
    meas dc vds_half min tail_vds from=0 to=edge
    meas dc error_half max replica_error from=0 to=edge
    meas dc vds_edge find tail_vds at=edge
    meas dc error_edge find replica_error at=edge
    if error_half >= 0
      let vds_half = (vds_half lt vds_edge) * vds_half + (vds_half ge vds_edge) * vds_edge
      let error_half = (error_half gt error_edge) * error_half + (error_half le error_edge) * error_edge
    end
  end
  if error_half >= 0
    let found = found + 1
    if $half = 0
      let ends[0] = vmid - edge
      let vds_min[0] = vds_half
      let error_max[0] = error_half
    else
      let ends[1] = vmid + edge
      let vds_min[1] = vds_half
      let error_max[1] = error_half
    end
  end
end

if found = 2
  let window_low_v = ends[0]
  let window_high_v = ends[1]
  let tail_vds_mv = 1e3 * ((vds_min[0] lt vds_min[1]) * vds_min[0] + (vds_min[0] ge vds_min[1]) * vds_min[1])
  let replica_error_mv = 1e3 * ((error_max[0] gt error_max[1]) * error_max[0] + (error_max[0] le error_max[1]) * error_max[1])
  echo "window_low_v = $&window_low_v"
  echo "window_high_v = $&window_high_v"
  echo "tail_vds_mv = $&tail_vds_mv"
  echo "replica_error_mv = $&replica_error_mv"
end
.endc
.end
