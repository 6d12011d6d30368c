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


PUMP_RATIO = 0.22


def window(header, netlist, folder, vdd):
    """Tuning window from bias_gen and the pumps alone, as the vco bench measures it."""
    vmid = 0.45 * vdd
    # Same sweep ends as the vco bench. Past them the vbp clamps switch, and at ss_cold
    # the DC sweep failed there at vctrl 0.70 V.
    sweep_low, sweep_high = 0.25 * vdd, 0.72 * vdd
    deck = f"""* tuning window
.include {header}
.include {netlist}
.option method=gear reltol=1e-4 rshunt=1e10
vdd vdd 0 {{vdd}}
vpd pd 0 0
vdown down 0 0
vup up 0 0
bset vctrl 0 v = {vmid:.4f} - max(v(down), 0) + max(v(up), 0)
xbias vdd 0 pd vctrl vbn vbp vbl bias_gen
elow low 0 vctrl 0 1
xpump vdd 0 pd vbn low vdd low vdd vctrl vbp cp
evbn vbncopy 0 vbn 0 1
eup uphold 0 vctrl 0 1
vupmeter upout uphold 0
eup2 up2out 0 vctrl 0 1
xpumpup vdd 0 0 vbncopy vdd low low vdd upout up2out cp
edn dnhold 0 vctrl 0 1
vdnmeter dnout dnhold 0
edn2 dn2out 0 vctrl 0 1
xpumpdn vdd 0 0 vbncopy low vdd vdd low dnout dn2out cp
vtailmeter vdd tailvdd 0
xcopytail copytail vbncopy 0 0 sg13_lv_nmos w=8u l=0.5u ng=4
xcopyin copyout tailvdd copytail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcopydiode copyout copyout tailvdd tailvdd sg13_lv_pmos w=10u l=0.3u ng=4
xcopyctrl copyout vctrl tailvdd tailvdd sg13_lv_pmos w=10u l=0.3u ng=4
rdone xbias.xcore.det vdd 100k
bholdn 0 vbn i = 10m * (0.6 - v(vbn)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
bholdp 0 vbp i = 10m * ({vmid:.4f} - v(vbp)) * (max(-v(down), 0) + max(-v(up), 0)) / 0.05
.control
save v(vbn) i(vupmeter) i(vdnmeter) i(vtailmeter)
foreach half 0 1
  if $half = 0
    dc vdown -0.05 {vmid - sweep_low:.4f} 0.0025
  else
    dc vup -0.05 {sweep_high - vmid:.4f} 0.0025
  end
  let nominal = {PUMP_RATIO} * abs(i(vtailmeter))
  let ratio_up = abs(i(vupmeter)) / nominal
  let ratio_dn = abs(i(vdnmeter)) / nominal
  let ratio_min = (ratio_up lt ratio_dn) * ratio_up + (ratio_up ge ratio_dn) * ratio_dn
  let edge = -1
  meas dc ratio_start find ratio_min at=0
  if ratio_start > 0.9
    meas dc edge when ratio_min=0.9 fall=1 from=0
  end
  if edge > 0
    meas dc bias_n find v(vbn) at=edge
    echo "edge$half = $&edge"
    echo "vbn$half = $&bias_n"
  end
end
.endc
.end
"""
    fig = spice.figures(spice.run(deck, folder / "window", "window"))
    if not all(name in fig for name in ("edge0", "edge1", "vbn0")):
        raise SystemExit("the window sweep found no end")
    return vmid - fig["edge0"], vmid + fig["edge1"], fig["vbn0"]


def tuning_points(header, netlist, folder, vdd, points, vbn_first):
    """Rows of vctrl, frequency, vbn, vbp and vbl from the top with its detector idle and
    vctrl stepped through 1 ohm, in the order given (high-frequency end first)."""
    step = 60e-9
    pwl = " ".join(f"{k * step + 0.1e-9:.4e} {v:.4f} {(k + 1) * step:.4e} {v:.4f}" for k, v in enumerate(points))
    rst = "vrst rst_src 0 0"
    deck = wholeloop.preamble("open-loop tuning points", header, netlist)
    deck += wholeloop.top(40, rst, "vref ref_src 0 0")
    deck += f"""vset vset 0 pwl(0 {points[0]:.4f} {pwl})
rset vset xtop.vctrl 1
{bias_start(vbn_first, points[0], points[0])}
.ic v(xtop.p0)={vdd} v(xtop.n0)=0.5
.control
save v(xtop.p0) v(xtop.n0) v(xtop.vbn) v(xtop.vbp) v(xtop.vbl)
tran 5p {len(points) * step:.4e} 0 10p
let diff = v(xtop.p0) - v(xtop.n0)
"""
    # Each step waits out four time constants of the vbp replica against C2, then times
    # one period, which fits the 25 ns left even at the window's low end at ss_cold.
    for k in range(len(points)):
        begin, end = k * step + 35e-9, (k + 1) * step
        deck += f"""let ta{k} = -1
let tb{k} = -1
meas tran ta{k} when diff=0.1 rise=1 from={begin:.4e} to={end:.4e}
meas tran tb{k} when diff=0.1 rise=2 from={begin:.4e} to={end:.4e}
meas tran n{k} avg v(xtop.vbn) from={begin:.4e} to={end:.4e}
meas tran p{k} avg v(xtop.vbp) from={begin:.4e} to={end:.4e}
meas tran l{k} avg v(xtop.vbl) from={begin:.4e} to={end:.4e}
if ta{k} > 0 & tb{k} > ta{k}
  let f{k} = 1 / (tb{k} - ta{k})
  echo "point{k} = {points[k]:.4f} $&f{k} $&n{k} $&p{k} $&l{k}"
end
"""
    deck += ".endc\n.end\n"
    out = spice.run(deck, folder, "tuning")
    rows = []
    for k in range(len(points)):
        line = [l for l in out.splitlines() if l.startswith(f"point{k} = ")]
        if len(line) != 1 or len(line[0].split()) != 7:
            raise SystemExit(f"tuning point {k} gave no frequency")
        rows.append([float(x) for x in line[0].split()[2:]])
    rows = np.array(rows)
    if not np.all(np.diff(rows[:, 1]) * np.sign(points[-1] - points[0]) < 0):
        raise SystemExit(f"tuning curve is not monotonic: {rows[:, 1]}")
    return rows


def start_point(header, netlist, folder, vdd, f_start, low, high, vbn_low):
    """vctrl, vbn, vbp and vbl for f_start: four points across the window, then one more
    at the cubic estimate, interpolated with its neighbours."""
    coarse = tuning_points(header, netlist, folder / "start", vdd, np.linspace(low, high, 4), vbn_low)
    freqs = coarse[:, 1]
    if not freqs.min() < f_start < freqs.max():
        raise SystemExit(f"{f_start / 1e6:.1f} MHz lies outside the window's points {freqs / 1e6}")
    estimate = float(np.polyval(np.polyfit(freqs, coarse[:, 0], 3), f_start))
    estimate = min(max(estimate, low), high)
    order = np.argsort(freqs)
    vbn_estimate = float(np.interp(f_start, freqs[order], coarse[order, 2]))
    fine = tuning_points(header, netlist, folder / "refine", vdd, [estimate], vbn_estimate)
    rows = np.vstack([coarse, fine])
    order = np.argsort(rows[:, 1])
    return [float(np.interp(f_start, rows[order, 1], rows[order, j])) for j in (0, 2, 3, 4)]


def bias_start(vbn, vbp, vbl):
    """Initial conditions of the bias nets: without them the operating point could fall into
    the zero-current state of the self-biased loop."""
    return f".ic v(xtop.vbn)={vbn:.5f} v(xtop.vbp)={vbp:.5f} v(xtop.vbl)={vbl:.5f}"


def loop_deck(header, netlist, vdd, m, bias, ref_delay, stop, save):
    vctrl, vbn, vbp, vbl = bias
    rst = f"vrst rst_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {{vdd}})"
    if ref_delay is None:
        ref = "vref ref_src 0 0"
    else:
        ref = (f"vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p "
               f"{wholeloop.REF_PERIOD / 2 - 50e-12:.4e} {wholeloop.REF_PERIOD:.4e})")
    deck = wholeloop.preamble("whole loop", header, netlist) + wholeloop.top(m, rst, ref)
    deck += f"""
.ic v(xtop.vctrl)={vctrl:.5f} v(xtop.p0)={{vdd}} v(xtop.n0)={vctrl:.5f}
{bias_start(vbn, vbp, vbl)}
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

    low, high, vbn_low = window(header, netlist, folder, vdd)
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    bias = start_point(header, netlist, folder, vdd, f_start, low, high, vbn_low)
    print(f"vctrl_start = {bias[0]:.4f}")

    # first pass: ref held low, find the first fb edge
    out = spice.run(loop_deck(header, netlist, vdd, args.m, bias, None, RELEASE + 60e-9, "v(fb)"), folder / "pass1", "pass1")
    first = spice.figures(out).get("first_fb")
    if first is None:
        raise SystemExit("pass 1 gave no fb edge")

    # second pass: a reference edge on that fb edge, then the settling run
    stop = first + RUN_TIME
    save = "v(ref) v(fb) v(clk_out)"
    deck = loop_deck(header, netlist, vdd, args.m, bias, first - 50e-12 / 2, stop, save)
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
    # An fb edge in the run's last few picoseconds has its reference edge after the end,
    # so the window stops half a reference period after the last reference edge.
    phase = measure.edge_offsets(fb, ref, stop - 0.2e-6, min(stop, ref[-1] + 0.5 / F_REF)).mean()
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
