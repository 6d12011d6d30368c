* release: power-down release with the divider released with it, as in use; run must rise once div_clk runs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/ragpll.sp
.include benches/divider.inc
.model counters d_cosim simulation="$ROOT/build/cosim/divider_cosim.so" delay=200p

vsupply vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_src pd 1k
vref ref_src 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)
rref ref_src ref 1k
vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_src rst_n 1k
xtop vdd 0 pd ref clk_out div_clk mc fb run ragpll
xdiv vdd 0 div_clk rst_n mc fb run divider_harness m=40
cload clk_out 0 50f

* reltol 1e-3 overrides the header's 1e-4, as in the whole-loop decks. At tt it moved no
* count and no figure by more than 0.6%, for half the CPU time.
.option method=gear reltol=1e-3 rshunt=1e12
.csparam half_vdd={vdd/2}
.control
save v(run)
tran 5p 250n 0 20p
let run_rise = -1
meas tran run_rise when v(run)=$&half_vdd rise=1
if run_rise > 0
  let run_ns = (run_rise - 20n) * 1e9
  echo "run_ns = $&run_ns"
end
.endc
.end
