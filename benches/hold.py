#!/usr/bin/env python3
"""hold and channel: the whole loop from 2.5% below its channel, first fb on a reference edge."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ragpll import measure, spice  # noqa: E402
import wholeloop  # noqa: E402

F_REF = 25e6
RELEASE = 10e-9
RUN_TIME = 1.0e-6
TOLERANCE = 1e-3
FIRST_FB_LIMIT = 0.5e-9


def start_point(header, netlist, folder, vdd, f_start):
    """vctrl for f_start, from the top with its detector idle and vctrl stepped through 1 ohm."""
    points = np.linspace(0.42, 0.70, 6)
    # each step waits out four time constants of the vbp replica against C2
    step = 50e-9
    pwl = " ".join(f"{k * step + 0.1e-9:.4e} {v:.4f} {(k + 1) * step:.4e} {v:.4f}" for k, v in enumerate(points))
    rst = "vrst rst_src 0 0"
    deck = wholeloop.preamble("open-loop tuning points", header, netlist)
    deck += wholeloop.top(40, rst, "vref ref_src 0 0")
    deck += f"""vset vset 0 pwl(0 {points[0]:.4f} {pwl})
rset vset xtop.vctrl 1
.ic v(xtop.p0)={vdd} v(xtop.n0)=0.5
.control
save v(xtop.p0) v(xtop.n0)
tran 5p {len(points) * step:.4e} 0 10p
"""
    for k in range(len(points)):
        deck += f"""meas tran ta{k} when v(xtop.p0)=v(xtop.n0) rise=1 from={k * step + 35e-9:.4e}
meas tran tb{k} when v(xtop.p0)=v(xtop.n0) rise=4 from={k * step + 35e-9:.4e}
let f{k} = 3 / (tb{k} - ta{k})
echo "point{k} = {points[k]:.4f} $&f{k}"
"""
    deck += ".endc\n.end\n"
    out = spice.run(deck, folder / "start", "start")
    freqs = []
    for k, v in enumerate(points):
        line = [l for l in out.splitlines() if l.startswith(f"point{k} = ")]
        if len(line) != 1 or len(line[0].split()) != 4:
            raise SystemExit(f"start point {k} gave no frequency")
        freqs.append(float(line[0].split()[3]))
    freqs = np.array(freqs)
    if not np.all(np.diff(freqs) < 0):
        raise SystemExit(f"tuning curve is not monotonic: {freqs}")
    if not freqs.min() < f_start < freqs.max():
        raise SystemExit(f"{f_start / 1e6:.1f} MHz lies outside the open-loop points {freqs / 1e6}")
    return float(np.interp(f_start, freqs[::-1], points[::-1]))


def loop_deck(header, netlist, vdd, m, vctrl, ref_delay, stop, save):
    rst = f"vrst rst_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {{vdd}})"
    if ref_delay is None:
        ref = "vref ref_src 0 0"
    else:
        ref = (f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p "
               f"{wholeloop.REF_PERIOD / 2 - 50e-12:.4e} {wholeloop.REF_PERIOD:.4e})")
    deck = wholeloop.preamble("whole loop", header, netlist) + wholeloop.top(m, rst, ref)
    deck += f"""
.ic v(xtop.vctrl)={vctrl:.5f} v(xtop.p0)={{vdd}} v(xtop.n0)={vctrl:.5f}
.control
save {save} i(vmeter)
tran 5p {stop:.4e} 0 10p
meas tran tfb when v(fb)={vdd / 2} rise=1
echo "first_fb = $&tfb"
meas tran idd avg i(vmeter) from={max(stop - 0.2e-6, 0):.4e} to={stop:.4e}
echo "idd = $&idd"
wrdata loop.txt {save}
.endc
.end
"""
    return deck


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--m", type=int, required=True)
    args = parser.parse_args()
    header, netlist, folder, vdd = wholeloop.signoff_inputs()
    f_target = args.m * F_REF
    f_start = 0.975 * f_target

    vctrl = start_point(header, netlist, folder, vdd, f_start)
    print(f"vctrl_start = {vctrl:.4f}")

    # first pass: ref held low, find the first fb edge
    out = spice.run(loop_deck(header, netlist, vdd, args.m, vctrl, None, RELEASE + 60e-9, "v(fb)"), folder / "pass1", "pass1")
    first = spice.figures(out).get("first_fb")
    if first is None:
        raise SystemExit("pass 1 gave no fb edge")

    # second pass: a reference edge on that fb edge, then the settling run
    stop = first + RUN_TIME
    save = "v(ref) v(fb) v(clk_out)"
    deck = loop_deck(header, netlist, vdd, args.m, vctrl, first - 50e-12 / 2, stop, save)
    out = spice.run(deck, folder / "pass2", "pass2")
    idd = spice.figures(out).get("idd")
    time, wave = measure.read_wrdata(folder / "pass2" / "loop.txt", ["ref", "fb", "clk_out"])
    ref = measure.crossings(time, wave["ref"], vdd / 2)
    fb = measure.crossings(time, wave["fb"], vdd / 2)
    clk = measure.crossings(time, wave["clk_out"], vdd / 2)
    if fb.size == 0 or ref.size == 0:
        raise SystemExit("no fb or ref edges in pass 2")

    offset = measure.edge_offsets(fb[:1], ref, fb[0], fb[0])[0]
    print(f"first_fb_offset_ns = {offset * 1e9:.4f}")
    starts, freqs = measure.period_frequencies(clk, ref)
    print(f"f_first_period_mhz = {freqs[0] / 1e6:.3f}")
    print(f"freq_error_ppm = {(freqs[-1] / f_target - 1) * 1e6:.1f}")
    phase = measure.edge_offsets(fb, ref, stop - 0.2e-6, stop).mean()
    print(f"phase_error_ps = {phase * 1e12:.2f}")
    if idd is not None:
        print(f"power_analog_mw = {idd * vdd * 1e3:.4f}")
    if abs(offset) <= FIRST_FB_LIMIT:
        try:
            settle = measure.settle_time(starts, freqs, f_target, TOLERANCE, origin=ref[0])
            print(f"settle_us = {settle * 1e6:.4f}")
        except measure.MeasureError as err:
            print(f"no settle figure: {err}")
    else:
        print("no settle figure: the first fb missed its reference edge")


if __name__ == "__main__":
    main()
