* prescaler: free-running speed against the ring's frequency at three points of its range
.option method=gear reltol=1e-4 seed=1
.param lowic=0.6
.csparam vsupply={vdd}

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vctrl held through a source resistance
vset vctrlsrc 0 0.555
rset vctrlsrc vctrl 1k
cvctrl vctrl 0 20f

xbias vdd 0 pd vctrl vbn vbp vbl bias_gen
xring vdd 0 vbn vbp p0 n0 p1 n1 p2 n2 p3 n3 vco_core

* converters on the other phases, as in the top level, held in power-down
* so that only their input stages load the ring
xconv1 vdd 0 vdd vbn vbl p1 n1 out1 cml2cmos
xconv2 vdd 0 vdd vbn vbl p2 n2 out2 cml2cmos
xconv3 vdd 0 vdd vbn vbl p3 n3 out3 cml2cmos

* the prescaler that loads the ring, mc held low from a CMOS driver
vmc mcsrc 0 0
rmc mcsrc mc 1k
xpre vdd 0 vbn vbp p0 n0 mc outp outn prescaler
* cml2cmos input
coutp outp 0 10f
coutn outn 0 10f

* A copy with its input at rest on the ring's common level runs free. Four times its
* output frequency against the ring's, on the same vbn and vbp, is its speed margin.
rrestp p0 rest 20k
rrestn n0 rest 20k
crest rest 0 50f
vmcfree mcfree 0 0
xfree vdd 0 vbn vbp rest rest mcfree freep freen prescaler
cfreep freep 0 10f
cfreen freen 0 10f

* Bias guesses for the operating point. With vbn alone it failed at some
* vctrl values and fell back to ngspice's transient operating point, which
* did not finish.
.nodeset v(vbn)=0.6 v(vbp)=0.6 v(vbl)=0.6
* bias_gen handed off: its start-up latch set
.nodeset v(xbias.xcore.started)={vdd} v(xbias.xcore.stb)=0 v(xbias.xcore.en)=0

* The ring gets a differential start, because from 0 V it can settle into
* a common-mode lock. Prescaler in state 000.
.ic v(p0)={vdd} v(n0)={lowic} v(p1)={vdd} v(n1)={lowic}
.ic v(p2)={lowic} v(n2)={vdd} v(p3)={lowic} v(n3)={vdd}
.ic v(xpre.m1p)={lowic} v(xpre.m1n)={vdd} v(xpre.q1p)={lowic} v(xpre.q1n)={vdd}
.ic v(xpre.m2p)={lowic} v(xpre.m2n)={vdd} v(outn)={lowic} v(outp)={vdd}
.ic v(xpre.m3p)={lowic} v(xpre.m3n)={vdd} v(xpre.q3p)={lowic} v(xpre.q3n)={vdd}

.control
save v(p0) v(n0) v(freep) v(freen) v(vbn)

* vctrl set by the load swing vdd - vctrl, near 0.5, 1.0 and 1.7 GHz at tt
set swings = ( 0.55 0.645 0.78 )
* Each run ends about two output periods of the free-running copy after its last
* edge at the slowest corner (59 ns, 37 ns and 30 ns at ss_hot). At a 20 ps step the
* ring reads up to 1% slower than at 10 ps, and each ratio moves by at most 0.011.
set stops = ( 80n 55n 45n )
set index = 1
* worst speed ratio, kept in the const plot across the runs
let ratio_min = 99
foreach point low nominal high
  let volts = vsupply - $swings[$index]
  alter vset dc = $&volts
  tran 5p $stops[$index] 0 20p

  * input period over twenty cycles
  let tin1 = -1
  let tin2 = -1
  meas tran tin1 when v(p0)=v(n0) rise=1 td=12n
  meas tran tin2 when v(p0)=v(n0) rise=21 td=12n
  let tin = 0
  if tin1 > 0 & tin2 > tin1
    let tin = (tin2 - tin1) / 20
    let fin = 1e-6 / tin
    echo "f_in_{$point}_mhz = $&fin"
  end

  * free-running copy over four output cycles
  let tf1 = -1
  let tf2 = -1
  meas tran tf1 when v(freep)=v(freen) rise=2 td=12n
  meas tran tf2 when v(freep)=v(freen) rise=6 td=12n
  if tf1 > 0 & tf2 > tf1 & tin > 0
    let ffree = 4 * 4 / (tf2 - tf1) / 1e6
    let margin = ffree * tin * 1e6
    echo "f_free_{$point}_mhz = $&ffree"
    echo "speed_ratio_{$point} = $&margin"
    if margin < const.ratio_min
      let const.ratio_min = margin
    end
  else
    let const.ratio_min = 0
  end

  let vbnlevel = -1
  meas tran vbnlevel avg v(vbn) from=12n to=40n
  echo "vbn_{$point} = $&vbnlevel"

  let next = $index + 1
  set index = "$&next"
  destroy all
end

* A point without a ring or free-running period gives no ratio, so none is printed.
if const.ratio_min > 0 & const.ratio_min < 99
  echo "speed_ratio_min = $&const.ratio_min"
end
.endc
.end
