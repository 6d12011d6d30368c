* offset: phase offset of zero net charge on C1, pfd and cp at lock
.param vlock=0.549 mirstart=0.9156
.param skewa=0 skewb=60p skewc=120p
.csparam skewa={skewa} skewb={skewb} skewc={skewc} mirstart={mirstart}

* At the default trtol the runt UP and DN pulses come out a few picoseconds off a run
* at a 20 ps maximum step, so the step control is tightened.
.option trtol=1

vsupply vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vctrl held at the 1.0 GHz point of tt through 1 ohm, so that the source current
* is the net current into C1
vhold hold 0 {vlock}
rhold hold vctrl 1
xbias vdd 0 pd vctrl vbn vbp vbl bias_gen

* ref and fb at 25 MHz with 50 ps edges through the divider's 1 kohm
* fb trails ref by skewa for four periods, then by skewb and skewc for two each. The
* source changes over while every copy of fb is low, so each edge stays a plain ramp.
vref refsrc 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
rref refsrc ref 1k
vfba fba 0 pulse(0 {vdd} {5n + skewa} 50p 50p 19.95n 40n)
vfbb fbb 0 pulse(0 {vdd} {5n + skewb} 50p 50p 19.95n 40n)
vfbc fbc 0 pulse(0 {vdd} {5n + skewc} 50p 50p 19.95n 40n)
bfb fbsrc 0 v = time < 160n ? v(fba) : time < 240n ? v(fbb) : v(fbc)
rfb fbsrc fb 1k

* run rises before the first edge, so the detector starts cleared
vrun runsrc 0 pwl(0 0 1n 0 1.05n {vdd})
rrun runsrc run 1k

xpfd vdd 0 vbn vbl run ref fb upp upn dnp dnn pfd
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp

* wire loads of the top level
cwref ref 0 10f
cwfb fb 0 10f
cwrun run 0 10f
cwupp upp 0 5f
cwupn upn 0 5f
cwdnp dnp 0 5f
cwdnn dnn 0 5f
cwvbn vbn 0 30f
cwvbp vbp 0 20f
cwvbl vbl 0 20f

* ring load on vbn and vbp, inputs parked at CML levels
xring0 vdd 0 vbn vbp vdd hold ring0p ring0n delay_cell
xring1 vdd 0 vbn vbp hold vdd ring1p ring1n delay_cell
xring2 vdd 0 vbn vbp vdd hold ring2p ring2n delay_cell
xring3 vdd 0 vbn vbp hold vdd ring3p ring3n delay_cell

* prescaler and converter load: four unit tails on vbn, four units of load gates on vbl
xtail0 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail1 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail2 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xtail3 0 vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xload0 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload1 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload2 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8
xload3 vdd vbl vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8

* handed-off start
* The self-biased loop also has a zero-current operating point and the start-up latch
* its reset state, so the bias nets start near the running point and the latch is
* steered to its handed-off state. With nodesets alone the operating point failed on
* 9 of 50 mismatch samples and fell back to a transient one, which drops every .ic.
* The DN mirror gate only moves with the short DN pulses, so it starts near its locked
* level, and a run whose mirror did not start there prints no offset.
.ic v(vbn)=0.54 v(vbp)={vlock} v(vbl)={vlock} v(xpump.mir1)={mirstart}
.nodeset v(xbias.xcore.started)={vdd} v(xbias.xcore.stb)=0 v(xbias.xcore.en)=0

.control
save i(vhold) v(upp) v(upn) v(dnp) v(dnn) v(xpump.mir1)
tran 2n 320n

* net charge into C1 over the last two periods of each block
meas tran qa1 integ i(vhold) from=80n to=120n
meas tran qa2 integ i(vhold) from=120n to=160n
meas tran qb1 integ i(vhold) from=160n to=200n
meas tran qb2 integ i(vhold) from=200n to=240n
meas tran qc1 integ i(vhold) from=240n to=280n
meas tran qc2 integ i(vhold) from=280n to=320n

* UP and DN pulse widths at the switch pairs' crossings, last period of each block
meas tran upa1 when v(upp)=v(upn) rise=1 from=120n to=160n
meas tran upa0 when v(upp)=v(upn) fall=1 from=120n to=160n
meas tran dna1 when v(dnp)=v(dnn) rise=1 from=120n to=160n
meas tran dna0 when v(dnp)=v(dnn) fall=1 from=120n to=160n
meas tran upb1 when v(upp)=v(upn) rise=1 from=200n to=240n
meas tran upb0 when v(upp)=v(upn) fall=1 from=200n to=240n
meas tran dnb1 when v(dnp)=v(dnn) rise=1 from=200n to=240n
meas tran dnb0 when v(dnp)=v(dnn) fall=1 from=200n to=240n
meas tran upc1 when v(upp)=v(upn) rise=1 from=280n to=320n
meas tran upc0 when v(upp)=v(upn) fall=1 from=280n to=320n
meas tran dnc1 when v(dnp)=v(dnn) rise=1 from=280n to=320n
meas tran dnc0 when v(dnp)=v(dnn) fall=1 from=280n to=320n

* Each block is read as its settled limit. The DN mirror closes about two thirds of
* its remaining error every period (0.29 to 0.34 left over at tt), so the last step is
* extended by half its size.
let ya = 1e15 * (qa2 + (qa2 - qa1) / 2)
let yb = 1e15 * (qb2 + (qb2 - qb1) / 2)
let yc = 1e15 * (qc2 + (qc2 - qc1) / 2)
let wa = 1e12 * (dna0 - dna1 - upa0 + upa1)
let wb = 1e12 * (dnb0 - dnb1 - upb0 + upb1)
let wc = 1e12 * (dnc0 - dnc1 - upc0 + upc1)
let sa = 1e12 * skewa
let sb = 1e12 * skewb
let sc = 1e12 * skewc

* zero crossings by inverse quadratic interpolation over the three skews
* detector_ps is the skew at which UP and DN are equally wide at the switch pairs, so
* pump_ps holds what the pumps add, switch and mirror mismatch included. input_ps is
* the fb path's delay to its switch crossing less the ref path's.
let offset_ps = sa * yb * yc / ((ya - yb) * (ya - yc)) + sb * ya * yc / ((yb - ya) * (yb - yc)) + sc * ya * yb / ((yc - ya) * (yc - yb))
let detector_ps = sa * wb * wc / ((wa - wb) * (wa - wc)) + sb * wa * wc / ((wb - wa) * (wb - wc)) + sc * wa * wb / ((wc - wa) * (wc - wb))
let pump_ps = offset_ps - detector_ps
let slope_fc_per_ps = (ya - yc) / (sc - sa)
let overlap_ps = 1e12 * (upb0 - upb1)
let input_ps = 1e12 * (dnb1 - upb1) - sb

* largest extension in picoseconds of skew
* Two periods after a 60 ps step the extension is near 3 ps, and above 5 ps the
* mirror is too far from its settled state for the extension to hold.
let settle_ps = abs(qa2 - qa1)
if abs(qb2 - qb1) gt settle_ps
  let settle_ps = abs(qb2 - qb1)
end
if abs(qc2 - qc1) gt settle_ps
  let settle_ps = abs(qc2 - qc1)
end
let settle_ps = 1e15 * settle_ps / 2 / abs(slope_fc_per_ps)
let started = abs(v(xpump.mir1)[0] - mirstart) lt 1e-3

echo "settle_ps = $&settle_ps"
echo "slope_fc_per_ps = $&slope_fc_per_ps"
echo "overlap_ps = $&overlap_ps"
echo "input_ps = $&input_ps"
if started & (ya gt yb) & (yb gt yc) & (wa gt wb) & (wb gt wc) & (settle_ps lt 5)
  echo "offset_ps = $&offset_ps"
  echo "detector_ps = $&detector_ps"
  echo "pump_ps = $&pump_ps"
end
.endc
.end
