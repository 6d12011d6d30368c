* startup: power-down release with the reference running and the divider held, so run stays low
.include benches/top.inc

* $ROOT is filled in only in the deck itself, so the counters' model stays here
.model counters d_cosim simulation="$ROOT/build/cosim/divider_cosim.so" delay=200p

* rst_n held low
vrst rst_src 0 0

.control
save v(xtop.vbn) v(xtop.vctrl) v(xtop.p0) v(xtop.n0) v(run) v(xtop.xbias.xcore.en) v(xtop.xbias.xcore.low)
tran 5p 420n 0 50p

* hand-off: vbn inside 2% of its value at the end, for good
meas tran vbn_final avg v(xtop.vbn) from=400n to=420n
let vbn_error = abs(v(xtop.vbn) - vbn_final) / vbn_final
meas tran t_settled when vbn_error=0.02 fall=last
let bias_ns = (t_settled - 20n) * 1e9

* ring frequency before run would rise
meas tran t_b when v(xtop.p0)=v(xtop.n0) rise=9 from=375n
meas tran t_c when v(xtop.p0)=v(xtop.n0) rise=1 from=375n
let f_start_mhz = 8 / (t_b - t_c) / 1e6

* drift of vctrl while the detector idles
* It counts from the later of the settled bias and the start-up circuit's release (en
* and the floor's pull-down both low). vbn settles a few nanoseconds before the floor
* lets go, and the start-up pull-down read as drift when counted from the settled bias.
let t_en = -1
let t_low = -1
meas tran t_en when v(xtop.xbias.xcore.en)=$&half_vdd fall=last
meas tran t_low when v(xtop.xbias.xcore.low)=$&half_vdd fall=last
let t_from = t_settled
if t_en > t_from
  let t_from = t_en
end
if t_low > t_from
  let t_from = t_low
end
let released_ns = (t_from - 20n) * 1e9
meas tran vctrl_handoff find v(xtop.vctrl) at=t_from
meas tran vctrl_end find v(xtop.vctrl) at=420n
let vctrl_drift_mv = (vctrl_end - vctrl_handoff) * 1e3

echo "bias_ns = $&bias_ns"
echo "f_start_mhz = $&f_start_mhz"
if t_en > 0 & t_low > 0 & t_from < 400n
  echo "released_ns = $&released_ns"
  echo "vctrl_drift_mv = $&vctrl_drift_mv"
end
.endc
.end
