#!/usr/bin/env python3
"""Transistor wake at typical: power-down release at M = 40 with the reference running, to lock."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ragpll import measure, record, spice  # noqa: E402
import wholeloop  # noqa: E402

RELEASE = 20e-9
STOP = 2.5e-6
F_TARGET = 40 * 25e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    vdd = spice.CORNERS[args.corner]["vdd"]
    made_on = record.commit()
    folder = spice.ROOT / "build" / "runs" / f"wake_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(args.corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "cells" / f"{c}.sp").read_text() for c in
                               ("bias_gen", "cp", "delay_cell", "vco_core", "pfd", "prescaler", "cml2cmos")))

    # divider reset is not pd, so it is released with the analog blocks
    pd = f"vpd pd_src 0 pwl(0 {{vdd}} {RELEASE:.3e} {{vdd}} {RELEASE + 100e-12:.3e} 0)"
    rst = f"vrst rst_src 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 100e-12:.3e} {{vdd}})"
    ref = "vref ref_src 0 pulse(0 {vdd} 5n 50p 50p 19.95n 40n)"
    deck = wholeloop.preamble("wake from power-down", header, netlist) + wholeloop.top(40, rst, ref, pd)
    deck += f"""
.control
save v(ref) v(fb) v(clk_out) v(xtop.vctrl) v(xtop.vbp)
tran 5p {STOP:.4e} 0 10p
wrdata wake.txt v(ref) v(fb) v(clk_out) v(xtop.vctrl) v(xtop.vbp)
.endc
.end
"""
    spice.run(deck, folder, "wake")
    time, wave = measure.read_wrdata(folder / "wake.txt", ["ref", "fb", "clk_out", "vctrl", "vbp"])
    ref = measure.crossings(time, wave["ref"], vdd / 2)
    clk = measure.crossings(time, wave["clk_out"], vdd / 2)
    starts, freqs = measure.period_frequencies(clk, ref)
    lines = [f"# transistor wake at M = 40, {args.corner}: power-down release at {RELEASE * 1e9:.0f} ns, reference running",
             f"# benches/wake.py, commit {made_on}, schematic",
             "# written by benches/wake.py (make wake)"]
    lines.append(f"f_peak_period_mhz = {freqs.max() / 1e6:.1f}")
    lines.append(f"f_last_period_mhz = {freqs[-1] / 1e6:.3f}")
    try:
        lock = measure.settle_time(starts, freqs, F_TARGET, 1e-3, origin=RELEASE)
        lines.append(f"lock_us = {lock * 1e6:.4f}")
    except measure.MeasureError as err:
        lines.append(f"no lock figure: {err}")
    lines.append("# reference period start (us), averaged output frequency (MHz)")
    lines += [f"{s * 1e6:.3f} {f / 1e6:.2f}" for s, f in zip(starts, freqs)]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:6]))


if __name__ == "__main__":
    main()
