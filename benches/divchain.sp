* divchain: divider chain counting from hand-off to the ring's ceiling with UP held
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/divider.inc
.model counters d_cosim simulation="$ROOT/build/cosim/divider_cosim.so" delay=200p

vsupply vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_src pd 1k

* UP held from the divider's release, DN off
vupp upp_src 0 pwl(0 0.4 200n 0.4 200.1n {vdd})
vupn upn_src 0 pwl(0 {vdd} 200n {vdd} 200.1n 0.4)
vdnp dnp_src 0 0.4
vdnn dnn_src 0 {vdd}
rupp upp_src upp 1k
rupn upn_src upn 1k
rdnp dnp_src dnp 1k
rdnn dnn_src dnn 1k
vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
rrst rst_src rst_n 1k

* the top level without its detector
xbias vdd 0 pd vctrl vbn vbp vbl bias_gen
xpump vdd 0 pd vbn upp upn dnp dnn vctrl vbp cp
xring vdd 0 vbn vbp p0 n0 p1 n1 p2 n2 p3 n3 vco_core
xpre vdd 0 vbn vbl p0 n0 mc prep pren prescaler
xdivclk vdd 0 pd vbn vbl prep pren div_clk cml2cmos
xclkout vdd 0 pd vbn vbl p2 n2 clk_out cml2cmos
xdummy1 vdd 0 vdd vbn vbl p1 n1 dummy1_out cml2cmos
xdummy3 vdd 0 vdd vbn vbl p3 n3 dummy3_out cml2cmos
cload clk_out 0 50f
xdiv vdd 0 div_clk rst_n mc fb run divider_harness m=39

.option method=gear reltol=1e-4
.control
save v(p0) v(n0) v(fb) v(div_clk) v(vctrl)
tran 5p 520n 0 10p
let ring = v(p0) - v(n0)
wrdata chain.txt ring v(fb) v(vctrl)
.endc
.end
