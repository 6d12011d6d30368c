* pfd: pulse widths, reset overlap and run hold-off
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* bias from bias_gen with vctrl held at the 1.0 GHz point
vctrl vctrl 0 0.579
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias aux 0 pd vctrl vbn vbp vbl bias_gen
.nodeset v(vbn)=0.54 v(vbp)=0.58 v(vbl)=0.58

* 25 MHz reference, first rising edge at 10 ns
vref refsrc 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rref refsrc ref 1k

* fb: three cycles 5 ns late while run is low, then three each at +200, -200 and 0 ps
vfb fbsrc 0 pwl(0 0
+ 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0
+ 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0
+ 95n 0 95.05n {vdd} 115n {vdd} 115.05n 0
+ 130.2n 0 130.25n {vdd} 150.2n {vdd} 150.25n 0
+ 170.2n 0 170.25n {vdd} 190.2n {vdd} 190.25n 0
+ 210.2n 0 210.25n {vdd} 230.2n {vdd} 230.25n 0
+ 249.8n 0 249.85n {vdd} 269.8n {vdd} 269.85n 0
+ 289.8n 0 289.85n {vdd} 309.8n {vdd} 309.85n 0
+ 329.8n 0 329.85n {vdd} 349.8n {vdd} 349.85n 0
+ 370n 0 370.05n {vdd} 390n {vdd} 390.05n 0
+ 410n 0 410.05n {vdd} 430n {vdd} 430.05n 0
+ 450n 0 450.05n {vdd} 470n {vdd} 470.05n 0)
rfb fbsrc fb 1k

* run rises at 100 ns while ref and fb are both high
vrun runsrc 0 pwl(0 0 100n 0 100.05n {vdd})
rrun runsrc run 1k

xdut vdd 0 vbn vbl run ref fb upp upn dnp dnn pfd

* the charge pump is the load
xpump aux 0 pd vbn upp upn dnp dnn vctrl vbp cp

* both flip-flops start cleared
.ic v(upp)=0.55 v(upn)={vdd} v(dnp)=0.55 v(dnn)={vdd}
+ v(xdut.xflopref.mp)=0.55 v(xdut.xflopref.mn)={vdd}
+ v(xdut.xflopfb.mp)=0.55 v(xdut.xflopfb.mn)={vdd}

.control
save v(upp) v(upn) v(dnp) v(dnn) v(vdd) i(vdd)
tran 5p 480n
let up = v(upp) - v(upn)
let dn = v(dnp) - v(dnn)

* held while run is low
let heldup = 99
let helddn = 99
meas tran heldup max up from=1n to=100n
meas tran helddn max dn from=1n to=100n

* current: run low (ref and fb toggling), then one locked-like reference period
let idle = 1
let active = 1
let supply = -1
meas tran idle avg i(vdd) from=20n to=100n
meas tran active avg i(vdd) from=440n to=480n
meas tran supply avg v(vdd) from=440n to=480n

* third cycle of each offset: ref edges at 210, 330 and 450 ns
let found = 1
foreach k 1 2 3
  let t0 = 90e-9 + 120e-9 * $k
  let t1 = t0 + 5e-9
  let uprise$k = -1
  let upfall$k = -1
  let dnrise$k = -1
  let dnfall$k = -1
  meas tran uprise$k when up=0 rise=1 from=$&t0 to=$&t1
  meas tran upfall$k when up=0 fall=1 from=$&t0 to=$&t1
  meas tran dnrise$k when dn=0 rise=1 from=$&t0 to=$&t1
  meas tran dnfall$k when dn=0 fall=1 from=$&t0 to=$&t1
end
foreach name uprise1 upfall1 dnrise1 dnfall1 uprise2 upfall2 dnrise2 dnfall2 uprise3 upfall3 dnrise3 dnfall3
  if $name < 0
    let found = 0
  end
end

if heldup < 99 and helddn < 99 and idle < 0 and active < 0 and supply > 0
  let up_held_mv = heldup * 1e3
  let dn_held_mv = helddn * 1e3
  let idle_ua = -idle * 1e6
  let power_mw = -active * supply * 1e3
  echo "up_held_mv = $&up_held_mv"
  echo "dn_held_mv = $&dn_held_mv"
  echo "idle_ua = $&idle_ua"
  echo "power_mw = $&power_mw"
end

if found > 0
  let up_width_p200_ps = (upfall1 - uprise1) * 1e12
  let dn_width_p200_ps = (dnfall1 - dnrise1) * 1e12
  let up_width_m200_ps = (upfall2 - uprise2) * 1e12
  let dn_width_m200_ps = (dnfall2 - dnrise2) * 1e12
  let up_width_0_ps = (upfall3 - uprise3) * 1e12
  let dn_width_0_ps = (dnfall3 - dnrise3) * 1e12
  let lastrise = uprise3
  if dnrise3 > uprise3
    let lastrise = dnrise3
  end
  let firstfall = upfall3
  if dnfall3 < upfall3
    let firstfall = dnfall3
  end
  let reset_ps = (firstfall - lastrise) * 1e12
  let skew_ps = (dnrise3 - uprise3) * 1e12
  echo "up_width_p200_ps = $&up_width_p200_ps"
  echo "dn_width_p200_ps = $&dn_width_p200_ps"
  echo "up_width_m200_ps = $&up_width_m200_ps"
  echo "dn_width_m200_ps = $&dn_width_m200_ps"
  echo "up_width_0_ps = $&up_width_0_ps"
  echo "dn_width_0_ps = $&dn_width_0_ps"
  echo "reset_ps = $&reset_ps"
  echo "skew_ps = $&skew_ps"
end
.endc
.end
