#!/usr/bin/env python3
"""pd: supply current of the analog top in power-down, reference running, from a transient."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ragpll import spice  # noqa: E402
import wholeloop  # noqa: E402


def main():
    header, netlist, folder, vdd = wholeloop.signoff_inputs()
    ref = "vref ref_src 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)"
    rst = "vrst rst_src 0 0"
    deck = wholeloop.preamble("power-down current", header, netlist)
    deck += wholeloop.top(40, rst, ref, pd_line="vpd pd_src 0 {vdd}")
    # the divider harness has its own supply, so that vmeter sees the analog top alone
    deck = deck.replace("xdiv vdd 0 div_clk", "vdiv vdd_div 0 {vdd}\nxdiv vdd_div 0 div_clk")
    deck += f"""
.control
save i(vmeter)
tran 10p 300n 0 50p
meas tran idd avg i(vmeter) from=100n to=300n
let idd_analog_ua = idd * 1e6
echo "idd_analog_ua = $&idd_analog_ua"
.endc
.end
"""
    out = spice.run(deck, folder / "pd", "pd")
    figures = spice.figures(out)
    if "idd_analog_ua" not in figures:
        raise SystemExit("no supply current measured")
    print(f"idd_analog_ua = {figures['idd_analog_ua']:.4f}")
    # The counters' leakage term needs their synthesised netlist, so idd_ua is not printed yet.
    print("no idd_ua figure: the counters' leakage from the slow_1p08V_125C Liberty is not added yet")


if __name__ == "__main__":
    main()
