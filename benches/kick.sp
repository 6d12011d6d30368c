* kick: pump 2 held UP for 20 ns, then DN for 20 ns, with the divider chain and detector as loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/divider.inc
.model counters d_cosim simulation="$ROOT/build/cosim/divider_cosim.so" delay=200p
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k

* UP from 30 to 50 ns, DN from 50 to 70 ns, at CML levels through 1 kohm
vupp upp_src 0 pwl(0 0.5 30n 0.5 30.05n {vdd} 50n {vdd} 50.05n 0.5)
vupn upn_src 0 pwl(0 {vdd} 30n {vdd} 30.05n 0.5 50n 0.5 50.05n {vdd})
vdnp dnp_src 0 pwl(0 0.5 50n 0.5 50.05n {vdd} 70n {vdd} 70.05n 0.5)
vdnn dnn_src 0 pwl(0 {vdd} 50n {vdd} 50.05n 0.5 70n 0.5 70.05n {vdd})
rupp upp_src upp 1k
rupn upn_src upn 1k
rdnp dnp_src dnp 1k
rdnn dnn_src dnn 1k

* divider held in reset, so the prescaler divides by 4 throughout and run keeps the detector idle
vrst rst_src 0 0
rrst rst_src rst_n 1k
vref ref_src 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
rref ref_src ref 1k

xbias vdd 0 pd vctrl vbn vbp vbl bias_gen
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp
xring vdd 0 vbn vbp p0 n0 p1 n1 p2 n2 p3 n3 vco_core
xpfd vdd 0 vbn vbl run ref fb pfd_upp pfd_upn pfd_dnp pfd_dnn pfd
xpre vdd 0 vbn vbl p0 n0 mc prep pren prescaler
xdivclk vdd 0 pd vbn vbl prep pren div_clk cml2cmos
xclkout vdd 0 pd vbn vbl p2 n2 clk_out cml2cmos
xdummy1 vdd 0 vdd vbn vbl p1 n1 dummy1_out cml2cmos
xdummy3 vdd 0 vdd vbn vbl p3 n3 dummy3_out cml2cmos
cload clk_out 0 50f
xdiv vdd 0 div_clk rst_n mc fb run divider_harness m=40

* start near 1.0 GHz with the ring and the prescaler in defined states
.nodeset v(vbn)=0.57 v(vbp)=0.555 v(vbl)=0.555
.ic v(vctrl)=0.555 v(p0)={vdd} v(n0)=0.6 v(p1)={vdd} v(n1)=0.6 v(p2)=0.6 v(n2)={vdd} v(p3)=0.6 v(n3)={vdd}
.ic v(xpre.m1p)=0.6 v(xpre.m1n)={vdd} v(xpre.q1p)=0.6 v(xpre.q1n)={vdd}
.ic v(xpre.m2p)=0.6 v(xpre.m2n)={vdd} v(pren)=0.6 v(prep)={vdd}
.ic v(xpre.m3p)=0.6 v(xpre.m3n)={vdd} v(xpre.q3p)=0.6 v(xpre.q3n)={vdd}

.control
save v(p0) v(n0) v(prep) v(pren) v(div_clk) v(vbp) v(vctrl) v(xpre.q1p) v(xpre.q1n)
tran 5p 100n 0 10p
let ring = v(p0) - v(n0)
let prescaler = v(prep) - v(pren)
let latch = v(xpre.q1p) - v(xpre.q1n)
wrdata kick.txt ring v(div_clk) v(vbp) prescaler latch
meas tran vbp_min min v(vbp) from=30n to=70n
meas tran vbp_max max v(vbp) from=30n to=70n
meas tran vctrl_up_end find v(vctrl) at=50n
meas tran vctrl_dn_end find v(vctrl) at=70n
echo "vbp_min_v = $&vbp_min"
echo "vbp_max_v = $&vbp_max"
.endc
.end
