* divider in d_cosim behind kit sg13g2 buffers; m is a parameter, rst_n an analog CMOS input
.subckt divider_harness vdd vss div_clk rst_n mc fb run m=40

* modulus bits
vm5 m5 vss {vdd*(floor(m/32)-2*floor(m/64))}
vm4 m4 vss {vdd*(floor(m/16)-2*floor(m/32))}
vm3 m3 vss {vdd*(floor(m/8)-2*floor(m/16))}
vm2 m2 vss {vdd*(floor(m/4)-2*floor(m/8))}
vm1 m1 vss {vdd*(floor(m/2)-2*floor(m/4))}
vm0 m0 vss {vdd*(m-2*floor(m/2))}

* thresholds at mid-supply so that no input is ever unknown
ain [m5 m4 m3 m2 m1 m0 rst_n div_clk] [dm5 dm4 dm3 dm2 dm1 dm0 drst dclk] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* counters (the deck gives the model, whose path needs $ROOT)
adut [dm5 dm4 dm3 dm2 dm1 dm0 drst dclk] [drun dfb dmc] counters

aout [drun dfb dmc] [run_q fb_q mc_q] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=40p t_fall=40p)

* kit buffers to the analog blocks
* fb leaves through a buf_4: the detector's inverter pairs delay a slow edge more than
* the reference's, and a buf_1's edge put fb 16 ps (tt) to 72 ps (ss_cold) early at lock
* against 7 to -3 ps with both inputs on like edges (offset deck with fb through each
* buffer, nominal devices); a buf_4 gives -1 to 20 ps, a buf_8 7 to 28 ps.
xbrun run run_q vdd vss sg13g2_buf_1
xbfb fb fb_q vdd vss sg13g2_buf_4
xbmc mc mc_q vdd vss sg13g2_buf_1

* div_clk loads a kit flop's clock pin
xload loadq loadqn div_clk vss vdd vdd vss sg13g2_dfrbp_1
.ends divider_harness
