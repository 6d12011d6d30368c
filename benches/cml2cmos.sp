* cml2cmos: duty cycle and delay into 50 fF from the ring's stage and from 0.35 V of swing, power-down current
.option method=gear reltol=1e-4
.param vctrlset=0.579 period=1n pdset=0 parkset=0

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* bias from bias_gen with vctrl held: 0.579 V is the 1.0 GHz point, 0.35 V puts the
* ring near its 2 GHz ceiling
vctrl vctrl 0 {vctrlset + pdset * (vdd - vctrlset)}
vpdbias pdbias 0 {pdset * vdd}
xbias aux 0 pdbias vctrl vbn vbp vbl bias_gen

* converter pd: with the whole macro, or alone while the bias runs (a parked spare)
vpd pdsrc 0 {max(pdset, parkset) * vdd}
rpd pdsrc pd 1k
.nodeset v(vbn)=0.54 v(vbp)=0.58 v(vbl)=0.58

* CML source: a copy of the unit stage on vbp, driven differentially through 1 kohm, 50 ps edges
vdrivep drivepsrc 0 pulse(0 {vdd} 0.2n 50p 50p {period / 2 - 50p} {period})
vdriven drivensrc 0 pulse({vdd} 0 0.2n 50p 50p {period / 2 - 50p} {period})
rdrivep drivepsrc drivep 1k
rdriven drivensrc driven 1k
xsrctail srctail vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xsrcp inn drivep srctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xsrcn inp driven srctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xsrcdiodn inn inn aux aux sg13_lv_pmos w=10u l=0.3u ng=4
xsrcctrln inn vbp aux aux sg13_lv_pmos w=10u l=0.3u ng=4
xsrcdiodp inp inp aux aux sg13_lv_pmos w=10u l=0.3u ng=4
xsrcctrlp inp vbp aux aux sg13_lv_pmos w=10u l=0.3u ng=4

* next ring stage on the same phase, as in the core
xnexttail nexttail vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xnextp nextn inp nexttail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xnextn nextp inn nexttail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xnextdiodn nextn nextn aux aux sg13_lv_pmos w=10u l=0.3u ng=4
xnextctrln nextn vbp aux aux sg13_lv_pmos w=10u l=0.3u ng=4
xnextdiodp nextp nextp aux aux sg13_lv_pmos w=10u l=0.3u ng=4
xnextctrlp nextp vbp aux aux sg13_lv_pmos w=10u l=0.3u ng=4

xdut vdd 0 pd vbn vbl inp inn out cml2cmos
cload out 0 50f

* a second converter from the least swing the chain allows, 0.35 V below vdd, through
* 1 kohm with 50 ps edges
vsmallp smallpsrc 0 pulse({vdd - 0.35} {vdd} 0.2n 50p 50p {period / 2 - 50p} {period})
vsmalln smallnsrc 0 pulse({vdd} {vdd - 0.35} 0.2n 50p 50p {period / 2 - 50p} {period})
rsmallp smallpsrc smallp 1k
rsmalln smallnsrc smalln 1k
xsmall vdd 0 pd vbn vbl smallp smalln outsmall cml2cmos
cloadsmall outsmall 0 50f

.control
save v(inp) v(inn) v(out) v(smallp) v(smalln) v(outsmall) v(vdd) i(vdd)

* 1.0 GHz: cycles 6 to 11
alterparam vctrlset=0.579
alterparam period=1n
reset
tran 1p 12n
let diff = v(inp) - v(inn)
let supply = 1
let crossin = -1
let rise1 = -1
let fall1 = -1
let rise2 = -1
let current = 1
meas tran supply avg v(vdd) from=6n to=11n
let half = supply / 2
meas tran crossin when diff=0 rise=1 from=6n
let crossv = crossin
meas tran rise1 when v(out)=$&half rise=1 from=$&crossv
let rise1v = rise1
meas tran fall1 when v(out)=$&half fall=1 from=$&rise1v
let fall1v = fall1
meas tran rise2 when v(out)=$&half rise=1 from=$&fall1v
meas tran current avg i(vdd) from=6n to=11n
if crossin > 0 and rise1 > crossin and fall1 > rise1 and rise2 > fall1 and current < 0
  let duty_1g_pct = 100 * (fall1 - rise1) / (rise2 - rise1)
  let delay_1g_ps = (rise1 - crossin) * 1e12
  let power_1g_mw = -current * supply * 1e3
  echo "duty_1g_pct = $&duty_1g_pct"
  echo "delay_1g_ps = $&delay_1g_ps"
  echo "power_1g_mw = $&power_1g_mw"
end
let srise1 = -1
let sfall1 = -1
let srise2 = -1
meas tran srise1 when v(outsmall)=$&half rise=2 from=6n
let srise1v = srise1
meas tran sfall1 when v(outsmall)=$&half fall=1 from=$&srise1v
let sfall1v = sfall1
meas tran srise2 when v(outsmall)=$&half rise=1 from=$&sfall1v
if srise1 > 0 and sfall1 > srise1 and srise2 > sfall1
  let duty_small_1g_pct = 100 * (sfall1 - srise1) / (srise2 - srise1)
  echo "duty_small_1g_pct = $&duty_small_1g_pct"
end

* 2.0 GHz with the bias near the ring's ceiling: cycles 6 to 11
alterparam vctrlset=0.35
alterparam period=0.5n
reset
tran 1p 6n
let diff = v(inp) - v(inn)
let supply = 1
let crossin = -1
let rise1 = -1
let fall1 = -1
let rise2 = -1
let current = 1
meas tran supply avg v(vdd) from=3n to=5.5n
let half = supply / 2
meas tran crossin when diff=0 rise=1 from=3n
let crossv = crossin
meas tran rise1 when v(out)=$&half rise=1 from=$&crossv
let rise1v = rise1
meas tran fall1 when v(out)=$&half fall=1 from=$&rise1v
let fall1v = fall1
meas tran rise2 when v(out)=$&half rise=1 from=$&fall1v
meas tran current avg i(vdd) from=3n to=5.5n
if crossin > 0 and rise1 > crossin and fall1 > rise1 and rise2 > fall1 and current < 0
  let duty_2g_pct = 100 * (fall1 - rise1) / (rise2 - rise1)
  let delay_2g_ps = (rise1 - crossin) * 1e12
  let power_2g_mw = -current * supply * 1e3
  echo "duty_2g_pct = $&duty_2g_pct"
  echo "delay_2g_ps = $&delay_2g_ps"
  echo "power_2g_mw = $&power_2g_mw"
end
let srise1 = -1
let sfall1 = -1
let srise2 = -1
meas tran srise1 when v(outsmall)=$&half rise=2 from=3n
let srise1v = srise1
meas tran sfall1 when v(outsmall)=$&half fall=1 from=$&srise1v
let sfall1v = sfall1
meas tran srise2 when v(outsmall)=$&half rise=1 from=$&sfall1v
if srise1 > 0 and sfall1 > srise1 and srise2 > sfall1
  let duty_small_2g_pct = 100 * (sfall1 - srise1) / (srise2 - srise1)
  echo "duty_small_2g_pct = $&duty_small_2g_pct"
end

* power-down: bias_gen clamps vbn to 0 and vbl to vdd, the drive still toggles at 1.0 GHz
alterparam vctrlset=0.579
alterparam period=1n
alterparam pdset=1
reset
tran 10p 40n
let current = 99
let outmax = -1
meas tran current avg i(vdd) from=20n to=40n
meas tran outmax max v(out) from=20n to=40n
if current < 99 and outmax > -1
  let pd_na = -current * 1e9
  let pd_out_max_mv = outmax * 1e3
  echo "pd_na = $&pd_na"
  echo "pd_out_max_mv = $&pd_out_max_mv"
end

* parked: pd high on the converter alone, bias and drive running at 1.0 GHz
alterparam pdset=0
alterparam parkset=1
reset
tran 10p 40n
let current = 99
let outmax = -1
meas tran current avg i(vdd) from=20n to=40n
meas tran outmax max v(out) from=20n to=40n
if current < 99 and outmax > -1
  let park_na = -current * 1e9
  let park_out_max_mv = outmax * 1e3
  echo "park_na = $&park_na"
  echo "park_out_max_mv = $&park_out_max_mv"
end
.endc
.end
