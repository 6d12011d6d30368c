* vco: tuning window, its end frequencies and the ceiling, with bias_gen and cp
.option method=gear reltol=1e-4 seed=1 rshunt=1e12
.param vmid={0.45*vdd}
.csparam vmid={0.45*vdd}
.csparam pump_ratio=0.22
.param lowic=0.6

* The ring side sits at 0 V in the DC sweeps, because its operating point did not
* converge at ss_cold, and is powered from t = 0 in the transient. The window is
* read on a bias generator of its own.
vdd vdd 0 dc 0 pwl(0 {vdd} 1 {vdd})
vwindow vddw 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vctrl held through a source resistance; C1 is inside cp
vset vctrlsrc 0 dc 0 pwl(0 {vmid} 1 {vmid})
rset vctrlsrc vctrl 100

xbias vdd 0 pd vctrl vbn vbp vbl bias_gen
xring vdd 0 vbn vbp p0 n0 p1 n1 p2 n2 p3 n3 vco_core

* pumps idle, driven at CML levels through the detector's load resistance
elow low 0 vctrl 0 1
rupp low upp 1k
rupn vdd upn 1k
rdnp low dnp 1k
rdnn vdd dnn 1k
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp

* ring loads as in the top level: prescaler on p0, converters on the others
vmc mcsrc 0 0
rmc mcsrc mc 1k
xpre vdd 0 vbn vbp p0 n0 mc prep pren prescaler
cprep prep 0 10f
cpren pren 0 10f
xconv1 vdd 0 vdd vbn vbl p1 n1 out1 cml2cmos
xconv2 vdd 0 pd vbn vbl p2 n2 clkout cml2cmos
xconv3 vdd 0 vdd vbn vbl p3 n3 out3 cml2cmos
cclkout clkout 0 50f

* window side: bias generator and idle pump, pump copies held UP-only and DN-only
* with their outputs at vctrl, and a copy of the bias replica whose supply
* current is its tail current
* vctrlw = vmid - down + up, so that both half-sweeps start from the middle
vdown down 0 0
vup up 0 0
bsetw vctrlw 0 v = {vmid} - max(v(down), 0) + max(v(up), 0)
xbiasw vddw 0 pd vctrlw vbnw vbpw vblw bias_gen
eloww loww 0 vctrlw 0 1
xpumpw vddw 0 pd vbnw loww vddw loww vddw vctrlw vbpw cp
evbn vbncopy 0 vbnw 0 1
eup uphold 0 vctrlw 0 1
vupmeter upout uphold 0
eup2 up2out 0 vctrlw 0 1
xpumpup vddw 0 0 vbncopy vddw loww loww vddw upout up2out cp
edn dnhold 0 vctrlw 0 1
vdnmeter dnout dnhold 0
edn2 dn2out 0 vctrlw 0 1
xpumpdn vddw 0 0 vbncopy loww vddw vddw loww dnout dn2out cp
vtailmeter vddw tailvdd 0
xcopytail copytail vbncopy 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xcopyin copyout tailvdd copytail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcopydiode copyout copyout tailvdd tailvdd sg13_lv_pmos w=10u l=0.3u ng=4
xcopyctrl copyout vctrlw tailvdd tailvdd sg13_lv_pmos w=10u l=0.3u ng=4

* start-up already handed off on both sides
rdone xbias.xcore.det vdd 100k
rdonew xbiasw.xcore.det vddw 100k

* Each sweep starts at -50 mV, where vctrlw stays at vmid and a hold on the bias
* nets fades out. From guesses alone the operating point fell into the
* zero-current state at ss_cold, or converged only through ngspice's transient
* fallback. The transient starts with the ring side's bias held at the values the
* sweep found at vmid, for the same reason, and with the window side held.
bholdn 0 vbnw i = 10m * (0.6 - v(vbnw)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
bholdp 0 vbpw i = 10m * ({vmid} - v(vbpw)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
.param vbn_start=0.6 vbp_start={vmid}
.ic v(vbn)={vbn_start} v(vbp)={vbp_start} v(vbl)={vbp_start}

* The ring gets a differential start, because from 0 V it can settle into
* a common-mode lock. Prescaler in state 000.
.ic v(p0)={vdd} v(n0)={lowic} v(p1)={vdd} v(n1)={lowic}
.ic v(p2)={lowic} v(n2)={vdd} v(p3)={lowic} v(n3)={vdd}
.ic v(xpre.m1p)={lowic} v(xpre.m1n)={vdd} v(xpre.q1p)={lowic} v(xpre.q1n)={vdd}
.ic v(xpre.m2p)={lowic} v(xpre.m2n)={vdd} v(pren)={lowic} v(prep)={vdd}
.ic v(xpre.m3p)={lowic} v(xpre.m3n)={vdd} v(xpre.q3p)={lowic} v(xpre.q3n)={vdd}

.control
save v(p0) v(n0) v(vbnw) v(vbpw) i(vupmeter) i(vdnmeter) i(vtailmeter)

* window: pump-1 up and down currents each at least 90% of x times the
* replica tail current, swept outwards from mid-window
let span_down = vmid - 0.1
let span_up = 1.0 - vmid
let ends = vector(2)
let start_bias = vector(2)
let found = 0
foreach half 0 1
  if $half = 0
    dc vdown -0.05 $&span_down 0.0025
  else
    dc vup -0.05 $&span_up 0.0025
  end
  let nominal = pump_ratio * abs(i(vtailmeter))
  let ratio_up = abs(i(vupmeter)) / nominal
  let ratio_dn = abs(i(vdnmeter)) / nominal
  let ratio_min = (ratio_up lt ratio_dn) * ratio_up + (ratio_up ge ratio_dn) * ratio_dn
  let edge = -1
  meas dc ratio_start find ratio_min at=0
  if ratio_start > 0.9
    meas dc edge when ratio_min=0.9 fall=1 from=0
  end
  if edge > 0
    if $half = 0
      let ends[0] = vmid - edge
      meas dc bias_n find v(vbnw) at=0
      meas dc bias_p find v(vbpw) at=0
      let start_bias[0] = bias_n
      let start_bias[1] = bias_p
    else
      let ends[1] = vmid + edge
    end
    let found = found + 1
  end
end

* One transient from mid-window: the low-frequency end, then the high-frequency
* end, then the vctrl floor (0.1 V), where the bias amplifier has run out of range.
* Each is read only after vbp has settled against C2, which takes about 100 ns at
* the low end and 60 ns at the high end at ss_hot.
if found = 2
  let window_low_v = ends[0]
  let window_high_v = ends[1]
  echo "window_low_v = $&window_low_v"
  echo "window_high_v = $&window_high_v"
  let floor_v = 0.1
  let start_n = start_bias[0]
  let start_p = start_bias[1]
  alterparam vbn_start = $&start_n
  alterparam vbp_start = $&start_p
  reset
  alter vdown dc = -0.05
  alter @vset[pwl] = [ 0 $&vmid 5n $&vmid 6n $&window_high_v 255n $&window_high_v 256n $&window_low_v 375n $&window_low_v 376n $&floor_v 455n $&floor_v ]
  tran 5p 455n 0 10p

  * Edges are rising crossings of +0.1 V in p0 - n0, so a stopped ring gives none
  let diff = v(p0) - v(n0)
  set starts = ( 155n 335n 425n )
  set stops = ( 255n 375n 455n )
  set counts = ( 6 16 16 )
  set swings = ( swing_low_v swing_high_v swing_ceiling_v )
  set index = 1
  foreach figure f_low_mhz f_high_mhz ceiling_mhz
    let t1 = -1
    let t2 = -1
    meas tran t1 when diff=0.1 rise=1 from=$starts[$index] to=$stops[$index]
    meas tran t2 when diff=0.1 rise=$counts[$index] from=$starts[$index] to=$stops[$index]
    meas tran top max v(p0) from=$starts[$index] to=$stops[$index]
    meas tran bottom min v(p0) from=$starts[$index] to=$stops[$index]
    if t1 > 0 & t2 > t1
      let freq = ($counts[$index] - 1) / (t2 - t1) / 1e6
      let swing = top - bottom
      echo "$figure = $&freq"
      echo "$swings[$index] = $&swing"
    end
    let next = $index + 1
    set index = "$&next"
  end
end
.endc
.end
