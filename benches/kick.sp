* kick: both pumps held UP for 200 ns, then DN for 200 ns, with the divider chain and detector as loads
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/divider.inc
.model counters d_cosim simulation="$ROOT/build/cosim/divider_cosim.so" delay=200p
.option method=gear reltol=1e-3

vsupply vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd pd_src pd 1k

* power-down release at 5 ns; UP from 200 to 400 ns, DN from 400 to 600 ns, at CML levels through 1 kohm
vupp upp_src 0 pwl(0 0.5 200n 0.5 200.05n {vdd} 400n {vdd} 400.05n 0.5)
vupn upn_src 0 pwl(0 {vdd} 200n {vdd} 200.05n 0.5 400n 0.5 400.05n {vdd})
vdnp dnp_src 0 pwl(0 0.5 400n 0.5 400.05n {vdd} 600n {vdd} 600.05n 0.5)
vdnn dnn_src 0 pwl(0 {vdd} 400n {vdd} 400.05n 0.5 600n 0.5 600.05n {vdd})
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
xpre vdd 0 vbn vbp p0 n0 mc prep pren prescaler
xdivclk vdd 0 pd vbn vbl prep pren div_clk cml2cmos
xclkout vdd 0 pd vbn vbl p2 n2 clk_out cml2cmos
xdummy1 vdd 0 vdd vbn vbl p1 n1 dummy1_out cml2cmos
xdummy3 vdd 0 vdd vbn vbl p3 n3 dummy3_out cml2cmos
cload clk_out 0 50f
xdiv vdd 0 div_clk rst_n mc fb run divider_harness m=40

* the ring and the prescaler start from power-down, as they do in use
.option rshunt=1e12

.control
save v(p0) v(n0) v(prep) v(pren) v(div_clk) v(vbp) v(vctrl) v(xpre.q1p) v(xpre.q1n)
tran 5p 610n 0 10p
let ring = v(p0) - v(n0)
let prescaler = v(prep) - v(pren)
let latch = v(xpre.q1p) - v(xpre.q1n)
wrdata kick.txt ring v(div_clk) v(vbp) prescaler latch
meas tran vbp_min min v(vbp) from=200n to=600n
meas tran vbp_max max v(vbp) from=200n to=600n
meas tran vctrl_up_end find v(vctrl) at=400n
meas tran vctrl_dn_end find v(vctrl) at=600n
echo "vbp_min_v = $&vbp_min"
echo "vbp_max_v = $&vbp_max"
echo "vctrl_up_end_v = $&vctrl_up_end"
echo "vctrl_dn_end_v = $&vctrl_dn_end"
.endc
.end
