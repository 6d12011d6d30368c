* prescaler: 4/5 counts driven by the ring at three points of its range, and its free-running speed
.option method=gear reltol=1e-4 seed=1
.param lowic=0.6
.csparam vsupply={vdd}

* supplies, split so the prescaler's current can be read
vdd vdd 0 {vdd}
vpre vdd vddpre 0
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

* mc from a CMOS driver, rising at 62 ns
vmc mcsrc 0 pulse(0 {vdd} 62n 20p 20p 1 2)
rmc mcsrc mc 1k

xpre vddpre 0 vbn vbp p0 n0 mc outp outn prescaler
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
save v(p0) v(n0) v(outp) v(outn) v(freep) v(freen) v(vbn) i(vpre)

* vctrl set by the load swing vdd - vctrl, near 0.5, 1.0 and 1.7 GHz at tt
set swings = ( 0.55 0.645 0.78 )
set index = 1
* worst speed ratio, kept in the const plot across the runs
let ratio_min = 99
foreach point low nominal high
  let volts = vsupply - $swings[$index]
  alter vset dc = $&volts
  tran 5p 165n 0 10p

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
  meas tran vbnlevel avg v(vbn) from=12n to=60n
  echo "vbn_{$point} = $&vbnlevel"

  * worst of eight output periods, counted in input cycles
  * Eight divide-by-5 periods at the low point end near 152 ns, hence the 165 ns run.
  foreach mode 0 1
    if $mode = 0
      set td = 12n
      let nominal = 4
    else
      set td = 72n
      let nominal = 5
    end
    let worst = nominal
    let found = 0
    let k = 1
    while k <= 8
      let ta = -1
      let tb = -1
      meas tran ta when v(outp)=v(outn) rise=$&k td=$td
      let kb = k + 1
      meas tran tb when v(outp)=v(outn) rise=$&kb td=$td
      if ta > 0 & tb > ta & tin > 0
        let ratio = (tb - ta) / tin
        if abs(ratio - nominal) > abs(worst - nominal)
          let worst = ratio
        end
        let found = found + 1
      end
      let k = k + 1
    end
    if found = 8
      echo "ratio_mc{$mode}_{$point} = $&worst"
    end
  end

  * power at 1.0 GHz with mc low
  if $index = 2
    let ipre = 0
    meas tran ipre avg i(vpre) from=12n to=60n
    let power = ipre * vsupply * 1e3
    echo "power_mw = $&power"
  end
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* A point without a ring or free-running period gives no ratio, so none is printed.
if const.ratio_min > 0 & const.ratio_min < 99
  echo "speed_ratio_min = $&const.ratio_min"
end

* power-down, mc held low. The start state moves to vdd too, because a node
* forced low would be kicked above vdd on release and take microseconds to
* leak back.
alterparam lowic = $&vsupply
reset
alter vpd dc = $&vsupply
alter vset dc = $&vsupply
alter @vmc[pulse] = [ 0 0 0 20p 20p 1 2 ]
tran 1n 300n
let ipd = -1
meas tran ipd avg i(vpre) from=200n to=300n
let idd_pd = ipd * 1e6
echo "idd_pd_ua = $&idd_pd"
.endc
.end
