* ring: vco_core tuning points from bias_gen with vctrl held
.option method=gear reltol=1e-4 seed=1
.csparam vsupply={vdd}
.param lowic=0.6

vdd vdd 0 {vdd}
vring vdd vddring 0
vpd pdsrc 0 0
rpd pdsrc pd 1k

* vctrl through a source resistance, with the cp output's wire load
vset vctrlsrc 0 0.53
rset vctrlsrc vctrl 1k
cvctrl vctrl 0 20f

xbias vdd 0 pd vctrl vbn vbp vbl bias_gen
xring vddring 0 vbn vbp p0 n0 p1 n1 p2 n2 p3 n3 vco_core

* a converter on every phase, the one on p2 running; the top level has the
* prescaler on p0 instead, with a similar input load
xconv0 vdd 0 vdd vbn vbl p0 n0 out0 cml2cmos
xconv1 vdd 0 vdd vbn vbl p1 n1 out1 cml2cmos
xconv2 vdd 0 pd vbn vbl p2 n2 clkout cml2cmos
xconv3 vdd 0 vdd vbn vbl p3 n3 out3 cml2cmos
cclkout clkout 0 50f

* Bias guesses for the operating point. With vbn alone it failed at some
* vctrl values and fell back to ngspice's transient operating point, which
* did not finish.
.nodeset v(vbn)=0.6 v(vbp)=0.6 v(vbl)=0.6

* differential ring start, since from 0 V the ring can settle into a
* common-mode lock
.ic v(p0)={vdd} v(n0)={lowic} v(p1)={vdd} v(n1)={lowic}
.ic v(p2)={lowic} v(n2)={vdd} v(p3)={lowic} v(n3)={vdd}

.control
save v(p0) v(n0) v(vbn) v(vctrl) i(vring)

* tuning points, named by vctrl in mV
foreach point 300 400 450 500 550 600 700
  let volts = $point / 1000
  alter vset dc = $&volts
  tran 3p 70n 0 3p

  let t1 = -1
  let t2 = -1
  meas tran t1 when v(p0)=v(n0) rise=1 td=30n
  meas tran t2 when v(p0)=v(n0) rise=11 td=30n
  if t1 > 0 & t2 > t1
    let freq = 10 / (t2 - t1) / 1e6
    meas tran vbnlevel avg v(vbn) from=t1 to=t2
    meas tran iring avg i(vring) from=t1 to=t2
    let istage = iring / 4 * 1e6
    let power = iring * vsupply * 1e3
    echo "f_vc{$point}_mhz = $&freq"
    echo "vbn_vc{$point} = $&vbnlevel"
    echo "istage_vc{$point}_ua = $&istage"
    echo "power_vc{$point}_mw = $&power"
  end
  destroy all
end

* power-down
alterparam lowic = $&vsupply
reset
alter vpd dc = $&vsupply
alter vset dc = $&vsupply
tran 1n 300n
let ipd = -1
meas tran ipd avg i(vring) from=200n to=300n
let idd_pd = ipd * 1e6
echo "idd_pd_ua = $&idd_pd"
.endc
.end
