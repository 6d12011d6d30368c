* top level with the divider, power-down released at 20 ns; the deck gives rst_src and the counters' model
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/ragpll.sp
.include benches/divider.inc

vsupply vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_src pd 1k
vref ref_src 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
rref ref_src ref 1k
rrst rst_src rst_n 1k
xtop vdd 0 pd ref clk_out div_clk mc fb run ragpll
xdiv vdd 0 div_clk rst_n mc fb run divider_harness m=40
cload clk_out 0 50f

* reltol 1e-3 overrides the header's 1e-4, as in the whole-loop decks. At tt it moved no
* count and no figure by more than 0.6%, for half the CPU time.
* The decks run at a 50 ps maximum step with trapezoidal integration, because gear's
* damping slows the running ring at that step (f_start_mhz 3.3 MHz low at tt). Trap at
* 50 ps reads within 0.6 MHz of gear at 20 ps at every corner, for about a third less
* CPU time.
.option method=trap reltol=1e-3 rshunt=1e12
.csparam half_vdd={vdd/2}
