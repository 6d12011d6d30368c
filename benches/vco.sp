* vco: tuning window and the frequencies at its ends, with bias_gen and cp
* bias generator, pump and ring loads as schematics; the configuration gives the core
.include cells/bias_gen.sp
.include cells/cp.sp
.include cells/prescaler.sp
.include cells/cml2cmos.sp
.option method=gear reltol=1e-4 seed=1 rshunt=1e10
.param vmid={0.45*vdd}
.csparam vmid={0.45*vdd}
.csparam pump_ratio=0.22
.csparam sweep_low={0.25*vdd} sweep_high={0.72*vdd}
.param lowic=0.6

* The window is read in DC sweeps on a bias generator of its own, and the end
* frequencies in transients on the ring side. Each side is in the circuit only
* for its own analyses (ring = 0 for the sweeps, 1 for the transients), because
* the other would double the devices at every point. The two sides share only pd.
.param ring=0
.param vctrl_start={vmid} vbn_start=0.6 vbp_start={vmid} vbl_start={vmid}
vpd pdsrc 0 0
rpd pdsrc pd 1k

.if (ring == 1)
vdd vdd 0 {vdd}

* vctrl held through a source resistance; C1 is inside cp
vset vctrlsrc 0 0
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

* Start-up already handed off. At the low end det is low, so from the operating
* point alone the start-up latch came out cleared at ss_hot and ss_cold, with vbp
* switched to vctrl, or halfway at tt. It is set here as after a hand-off.
rdone xbias.xcore.det vdd 100k
.ic v(xbias.xcore.started)={vdd} v(xbias.xcore.stb)=0

* Each transient starts from the bias that the sweep found at its window end,
* so vbp needs no time to settle against C2 and the operating point has no
* zero-current state to fall into.
.ic v(vctrl)={vctrl_start} v(vbn)={vbn_start} v(vbp)={vbp_start} v(vbl)={vbl_start}

* The ring gets a differential start, because from 0 V it can settle into
* a common-mode lock. Prescaler in state 000.
.ic v(p0)={vdd} v(n0)={lowic} v(p1)={vdd} v(n1)={lowic}
.ic v(p2)={lowic} v(n2)={vdd} v(p3)={lowic} v(n3)={vdd}
.ic v(xpre.m1p)={lowic} v(xpre.m1n)={vdd} v(xpre.q1p)={lowic} v(xpre.q1n)={vdd}
.ic v(xpre.m2p)={lowic} v(xpre.m2n)={vdd} v(pren)={lowic} v(prep)={vdd}
.ic v(xpre.m3p)={lowic} v(xpre.m3n)={vdd} v(xpre.q3p)={lowic} v(xpre.q3n)={vdd}

.else
* window side: bias generator and idle pump, pump copies held UP-only and DN-only
* with their outputs at vctrl, and a copy of the bias replica whose supply
* current is its tail current
* vctrlw = vmid - down + up, so that both half-sweeps start from the middle
vwindow vddw 0 {vdd}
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

* start-up already handed off
rdonew xbiasw.xcore.det vddw 100k

* Each sweep starts at -50 mV, where vctrlw stays at vmid and a hold on the bias
* nets fades out. From guesses alone the operating point fell into the
* zero-current state at ss_cold, or converged only through ngspice's transient
* fallback.
bholdn 0 vbnw i = 10m * (0.6 - v(vbnw)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
bholdp 0 vbpw i = 10m * ({vmid} - v(vbpw)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
.endif

.control
save v(vbnw) v(vbpw) v(vblw) i(vupmeter) i(vdnmeter) i(vtailmeter)

* window: pump-1 up and down currents each at least 90% of x times the
* replica tail current, swept outwards from mid-window
* The sweeps stop short of the region past the bias amplifier's range, where the
* vbp clamps switch and Newton's method lost its way at ss_cold.
let span_down = vmid - sweep_low
let span_up = sweep_high - vmid
let ends = vector(2)
let bias_n = vector(2)
let bias_p = vector(2)
let bias_l = vector(2)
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
    meas dc vbn_edge find v(vbnw) at=edge
    meas dc vbp_edge find v(vbpw) at=edge
    meas dc vbl_edge find v(vblw) at=edge
    let bias_n[$half] = vbn_edge
    let bias_p[$half] = vbp_edge
    let bias_l[$half] = vbl_edge
    if $half = 0
      let ends[0] = vmid - edge
    else
      let ends[1] = vmid + edge
    end
    let found = found + 1
  end
end

* One transient at each end, from the bias found there. The high end's 16th edge
* comes within 24 ns down to about 1 GHz, and the low end's 6th within 60 ns down
* to about 100 MHz, well below the lowest corner's low end.
if found = 2
  let window_low_v = ends[0]
  let window_high_v = ends[1]
  echo "window_low_v = $&window_low_v"
  echo "window_high_v = $&window_high_v"
  set figures = ( f_high_mhz f_low_mhz )
  set swings = ( swing_high_v swing_low_v )
  set starts = ( 8n 10n )
  set counts = ( 16 6 )
  foreach end 0 1
    let start_v = ends[$end]
    let start_n = bias_n[$end]
    let start_p = bias_p[$end]
    let start_l = bias_l[$end]
    alterparam ring = 1
    alterparam vctrl_start = $&start_v
    alterparam vbn_start = $&start_n
    alterparam vbp_start = $&start_p
    alterparam vbl_start = $&start_l
    reset
    save v(p0) v(n0) v(vbp)
    alter vset dc = $&start_v
    if $end = 0
      tran 5p 24n 0 10p
      set index = 1
      set stop = 24n
    else
      tran 10p 60n 0 20p
      set index = 2
      set stop = 60n
    end

    * Edges are rising crossings of +0.1 V in p0 - n0, so a stopped ring gives none
    let diff = v(p0) - v(n0)
    let t1 = -1
    let t2 = -1
    meas tran t1 when diff=0.1 rise=1 from=$starts[$index] to=$stop
    meas tran t2 when diff=0.1 rise=$counts[$index] from=$starts[$index] to=$stop
    meas tran top max v(p0) from=$starts[$index] to=$stop
    meas tran bottom min v(p0) from=$starts[$index] to=$stop
    if t1 > 0 & t2 > t1
      let freq = ($counts[$index] - 1) / (t2 - t1) / 1e6
      let swing = top - bottom
      echo "$figures[$index] = $&freq"
      echo "$swings[$index] = $&swing"
    end
  end
end
.endc
.end
