* vco: tuning window, its end frequencies and the ceiling, with bias_gen and cp
.option method=gear reltol=1e-4 seed=1
.csparam vsupply={vdd}
.param lowic=0.6

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vctrl held through a source resistance; C1 is inside cp
vset vctrlsrc 0 0.55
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

* window probes: pump copies held UP-only and DN-only with their outputs at
* vctrl, and a copy of the bias replica whose supply current is its tail current
evbn vbncopy 0 vbn 0 1
eup uphold 0 vctrl 0 1
vupmeter upout uphold 0
eup2 up2out 0 vctrl 0 1
xpumpup vdd 0 0 vbncopy vdd low low vdd upout up2out cp
edn dnhold 0 vctrl 0 1
vdnmeter dnout dnhold 0
edn2 dn2out 0 vctrl 0 1
xpumpdn vdd 0 0 vbncopy low vdd vdd low dnout dn2out cp
vtailmeter vdd tailvdd 0
xcopytail copytail vbncopy 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xcopyin copyout tailvdd copytail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcopydiode copyout copyout tailvdd tailvdd sg13_lv_pmos w=10u l=0.3u ng=4
xcopyctrl copyout vctrl tailvdd tailvdd sg13_lv_pmos w=10u l=0.3u ng=4

* Bias guesses for the operating point. With vbn alone it failed at some
* vctrl values and fell back to ngspice's transient operating point, which
* did not finish.
.nodeset v(vbn)=0.6 v(vbp)=0.6 v(vbl)=0.6

* The ring gets a differential start, because from 0 V it can settle into
* a common-mode lock. Prescaler in state 000.
.ic v(p0)={vdd} v(n0)={lowic} v(p1)={vdd} v(n1)={lowic}
.ic v(p2)={lowic} v(n2)={vdd} v(p3)={lowic} v(n3)={vdd}
.ic v(xpre.m1p)={lowic} v(xpre.m1n)={vdd} v(xpre.q1p)={lowic} v(xpre.q1n)={vdd}
.ic v(xpre.m2p)={lowic} v(xpre.m2n)={vdd} v(pren)={lowic} v(prep)={vdd}
.ic v(xpre.m3p)={lowic} v(xpre.m3n)={vdd} v(xpre.q3p)={lowic} v(xpre.q3n)={vdd}

.control
save v(p0) v(n0) i(vupmeter) i(vdnmeter) i(vtailmeter)

* window: pump-1 up and down currents each at least 90% of a quarter of the
* replica tail current
dc vset 0.1 0.95 0.005
let quarter = 0.25 * abs(i(vtailmeter))
let ratio_up = abs(i(vupmeter)) / quarter
let ratio_dn = abs(i(vdnmeter)) / quarter
let ratio_min = (ratio_up lt ratio_dn) * ratio_up + (ratio_up ge ratio_dn) * ratio_dn
let low_end = -1
let high_end = -1
meas dc low_end when ratio_min=0.9 rise=1
meas dc high_end when ratio_min=0.9 fall=last
set ends = ( "$&low_end" "$&high_end" )
let found = (low_end gt 0) & (high_end gt low_end)
set found = "$&found"
if $found = 1
  echo "window_low_v = $&low_end"
  echo "window_high_v = $&high_end"
end
destroy all

* frequencies at the window's ends and at the vctrl floor (0.1 V), where the
* bias amplifier has run out of range
if $found = 1
  set values = ( $ends[2] $ends[1] 0.1 )
  set stops = ( 120n 50n 50n )
  set index = 1
  foreach figure f_low_mhz f_high_mhz ceiling_mhz
    alter vset dc = $values[$index]
    tran 5p $stops[$index] 0 10p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(p0)=v(n0) rise=1 td=25n
    meas tran t2 when v(p0)=v(n0) rise=5 td=25n
    if t1 > 0 & t2 > t1
      let freq = 4 / (t2 - t1) / 1e6
      echo "$figure = $&freq"
    end
    let next = $index + 1
    set index = "$&next"
    destroy all
  end
end
.endc
.end
