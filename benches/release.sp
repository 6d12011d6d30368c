* release: power-down release with the divider released with it, as in use; run must rise once div_clk runs
.include benches/top.inc

* $ROOT is filled in only in the deck itself, so the counters' model stays here
.model counters d_cosim simulation="$ROOT/build/cosim/divider_cosim.so" delay=200p

vrst rst_src 0 pwl(0 0 20n 0 20.1n {vdd})

.control
save v(run)

* The run ends 1 ns past the row's 200 ns limit after the release at 20 ns, so a run
* that rises later prints no run_ns.
tran 5p 221n 0 50p

let run_rise = -1
meas tran run_rise when v(run)=$&half_vdd rise=1
if run_rise > 0
  let run_ns = (run_rise - 20n) * 1e9
  echo "run_ns = $&run_ns"
end
.endc
.end
