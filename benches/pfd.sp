* pfd: pulse widths, reset overlap and run hold-off
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* bias from bias_gen with vctrl held at the swing of the 1.0 GHz point of tt
* A fixed 0.579 V failed the operating point at ss_cold.
vctrl vctrl 0 {vdd - 0.621}
vpd pdsrc 0 0
rpd pdsrc pd 1k
xbias aux 0 pd vctrl vbn vbp vbl bias_gen

* 25 MHz reference, first rising edge at 10 ns
vref refsrc 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rref refsrc ref 1k

* fb: three cycles 5 ns late while run is low, then three each at +200, -200 and 0 ps,
* then 25 ns late (ref already low) and a short fb pulse 8 ns before ref (fb low again)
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
+ 450n 0 450.05n {vdd} 470n {vdd} 470.05n 0
+ 515n 0 515.05n {vdd} 518n {vdd} 518.05n 0
+ 522n 0 522.05n {vdd} 525n {vdd} 525.05n 0)
rfb fbsrc fb 1k

* run rises at 100 ns while ref and fb are both high
vrun runsrc 0 pwl(0 0 100n 0 100.05n {vdd})
rrun runsrc run 1k

xdut vdd 0 vbn vbl run ref fb upp upn dnp dnn pfd

* the charge pump is the load
xpump aux 0 pd vbn upp upn dnp dnn vctrl vbp cp

* Bias nets and the start-up latch start at their running state. With nodesets alone
* the operating point failed at ss_cold and ngspice fell back to a transient one, which
* drops every .ic and left the bias dead.
.ic v(vbn)=0.54 v(vbp)={vdd - 0.621} v(vbl)={vdd - 0.621}
.nodeset v(xbias.xcore.started)={vdd} v(xbias.xcore.stb)=0 v(xbias.xcore.en)=0

* both flip-flops start cleared
.ic v(upp)=0.55 v(upn)={vdd} v(dnp)=0.55 v(dnn)={vdd}
+ v(xdut.xflopref.mp)=0.55 v(xdut.xflopref.mn)={vdd}
+ v(xdut.xflopfb.mp)=0.55 v(xdut.xflopfb.mn)={vdd}

.control
save v(upp) v(upn) v(dnp) v(dnn) v(vdd) i(vdd)
tran 20p 540n
let up = v(upp) - v(upn)
let dn = v(dnp) - v(dnn)

* held while run is low
let heldup = 99
let helddn = 99
meas tran heldup max up from=1n to=100n
meas tran helddn max dn from=1n to=100n

* no pulse when run rises with ref and fb high
let runup = 99
let rundn = 99
meas tran runup max up from=100n to=129n
meas tran rundn max dn from=100n to=129n

* large offsets: fb 25 ns late with ref low, fb 8 ns early and low again at ref
let lateup0 = -1
let lateup1 = -1
let earlydn0 = -1
let earlydn1 = -1
meas tran lateup1 when up=0 rise=1 from=489n to=495n
meas tran lateup0 when up=0 fall=1 from=514n to=520n
meas tran earlydn1 when dn=0 rise=1 from=521n to=527n
meas tran earlydn0 when dn=0 fall=1 from=529n to=535n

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

if runup lt 99 and rundn lt 99
  let up_run_mv = runup * 1e3
  let dn_run_mv = rundn * 1e3
  echo "up_run_mv = $&up_run_mv"
  echo "dn_run_mv = $&dn_run_mv"
end

if lateup1 gt 0 and lateup0 gt 0 and earlydn1 gt 0 and earlydn0 gt 0
  let up_late_ns = (lateup0 - lateup1) * 1e9
  let dn_early_ns = (earlydn0 - earlydn1) * 1e9
  echo "up_late_ns = $&up_late_ns"
  echo "dn_early_ns = $&dn_early_ns"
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
