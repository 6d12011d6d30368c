* divchain: divider chain from power-down release, UP held to the ring's ceiling, then DN held to the floor
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/divider.inc
.model counters d_cosim simulation="$ROOT/build/cosim/divider_cosim.so" delay=200p

* power-down asserted from t = 0, so the operating point is the parked state; the
* divider's reset follows pd as in the top level
vsupply vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_src pd 1k
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1k

* pumps at CML levels through the detector's load resistance: UP held from 150 ns,
* DN held from 350 ns to the end
vupp upp_src 0 pwl(0 0.4 150n 0.4 150.1n {vdd} 350n {vdd} 350.1n 0.4)
vupn upn_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0.4 350n 0.4 350.1n {vdd})
vdnp dnp_src 0 pwl(0 0.4 350n 0.4 350.1n {vdd})
vdnn dnn_src 0 pwl(0 {vdd} 350n {vdd} 350.1n 0.4)
rupp upp_src upp 1k
rupn upn_src upn 1k
rdnp dnp_src dnp 1k
rdnn dnn_src dnn 1k

* the top level without its detector
xbias vdd 0 pd vctrl vbn vbp vbl bias_gen
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp
xring vdd 0 vbn vbp p0 n0 p1 n1 p2 n2 p3 n3 vco_core
xpre vdd 0 vbn vbp p0 n0 mc prep pren prescaler
xdivclk vdd 0 pd vbn vbl prep pren div_clk cml2cmos
xclkout vdd 0 pd vbn vbl p2 n2 clk_out cml2cmos
xdummy1 vdd 0 vdd vbn vbl p1 n1 dummy1_out cml2cmos
xdummy3 vdd 0 vdd vbn vbl p3 n3 dummy3_out cml2cmos
cload clk_out 0 50f
xdiv vdd 0 div_clk rst_n mc fb run divider_harness m=39

* the parked state leaves the stack nodes of the off tails floating
* Against reltol 1e-4 and a 10 ps step, this setting reads the ceiling about 1% lower
* and the shortest div_clk period about 1% longer at every corner.
.option method=gear reltol=1e-3 rshunt=1e12
.control
save v(p0) v(n0) v(prep) v(pren) v(fb) v(div_clk) v(vctrl) v(vbp)
* UP stays held for 200 ns, because at the hot corners the ring is still climbing at
* the end of it (about 4 MHz/ns at ff_hot) and a shorter hold would lengthen the
* shortest div_clk period. The run ends once the floor has tripped twice at every
* corner (the second trip near 605 ns at ff_hot).
tran 5p 630n 0 20p
let ring = v(p0) - v(n0)
let prescaler = v(prep) - v(pren)
wrdata chain.txt ring prescaler v(fb) v(div_clk) v(vctrl) v(vbp)
.endc
.end
