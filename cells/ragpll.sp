* ragpll: top level of the synthesizer, included by the decks
.subckt ragpll vdd vss pd ref clk_out div_clk mc fb run

* bias and loop filter
xbias vdd vss pd vctrl vbn vbp vbl bias_gen
xpump vdd vss pd vbn upp upn dnp dnn vctrl vbp cp

* ring; p0 feeds the prescaler, p2 the output converter
xring vdd vss vbn vbp p0 n0 p1 n1 p2 n2 p3 n3 vco_core

* detector
xpfd vdd vss vbn vbl run ref fb upp upn dnp dnn pfd

* divider chain
xpre vdd vss vbn vbp p0 n0 mc prep pren prescaler
xdivclk vdd vss pd vbn vbl prep pren div_clk cml2cmos
xclkout vdd vss pd vbn vbl p2 n2 clk_out cml2cmos

* Converter copies held in power-down load p1 and p3 as the real converter loads p2,
* so that the ring's phases stay evenly spaced.
xdummy1 vdd vss vdd vbn vbl p1 n1 dummy1_out cml2cmos
xdummy3 vdd vss vdd vbn vbl p3 n3 dummy3_out cml2cmos

* wire loads between blocks
cwvctrl vctrl vss 20f
cwvbn vbn vss 30f
cwvbp vbp vss 20f
cwvbl vbl vss 20f
cwupp upp vss 5f
cwupn upn vss 5f
cwdnp dnp vss 5f
cwdnn dnn vss 5f
cwprep prep vss 5f
cwpren pren vss 5f
cwdivclk div_clk vss 10f
cwclkout clk_out vss 10f
cwmc mc vss 10f
cwfb fb vss 10f
cwrun run vss 10f
cwref ref vss 10f
.ends ragpll
