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
    """Tuning window from bias_gen and the pumps alone, as the vco bench measures it, and the
    bias nets across it as rows of vctrl, vbn, vbp and vbl."""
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
save v(vctrl) v(vbn) v(vbp) v(vbl) i(vupmeter) i(vdnmeter) i(vtailmeter)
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
  wrdata bias{{$half}}.txt v(vctrl) v(vbn) v(vbp) v(vbl)
end
.endc
.end
"""
    fig = spice.figures(spice.run(deck, folder / "window", "window"))
    if not all(name in fig for name in ("edge0", "edge1")):
        raise SystemExit("the window sweep found no end")

    # bias nets along both half-sweeps, past the -50 mV start where the holds act
    rows = []
    for half in (0, 1):
        data = spice.read_table(folder / "window" / f"bias{half}.txt")
        if data.shape[1] != 8:
            raise SystemExit(f"bias{half}.txt has {data.shape[1]} columns, expected 8")
        rows.append(data[data[:, 0] >= 0][:, [1, 3, 5, 7]])
    table = np.vstack(rows)
    table = table[np.argsort(table[:, 0])]
    return vmid - fig["edge0"], vmid + fig["edge1"], table


SETTLE = 3e-9
PERIODS = 8


def tuning_points(header, netlist, folder, vdd, points, table, lengths):
    """Rows of vctrl, frequency, vbn, vbp and vbl, one short transient a point, from the top
    without its detector, vctrl held through 1 ohm.

    Each run starts from the bias nets of the DC sweep at its vctrl, so only the ring has to
    start: the frequency is within 0.02% of its settled value after 3 ns. It is averaged
    over whole prescaler cycles (four ring periods), which cancels the ripple that the
    prescaler puts on the ring, over up to eight periods, or over what there is at the
    slow end of the window."""
    bias = [[float(np.interp(v, table[:, 0], table[:, j])) for j in (1, 2, 3)] for v in points]
    deck = f"""* open-loop tuning points
.include {header}
.include {netlist}
.include {wholeloop.STDCELLS}
{wholeloop.open_top()}
.option method=gear reltol=1e-3
.param vc={points[0]:.5f} vbn0={bias[0][0]:.5f} vbp0={bias[0][1]:.5f} vbl0={bias[0][2]:.5f}
vsupply vdd 0 {{vdd}}
vpd pd_src 0 0
rpd pd_src pd 1k
rref ref 0 1k
rfb fb 0 1k
rrun run 0 1k
vmc mc_src 0 0
rmc mc_src mc 1k
xtop vdd 0 pd ref clk_out div_clk mc fb run ragpll_open
xload loadq loadqn div_clk 0 vdd vdd 0 sg13g2_dfrbp_1
cload clk_out 0 50f
vset vset 0 {{vc}}
rset vset xtop.vctrl 1
.ic v(xtop.vbn)={{vbn0}} v(xtop.vbp)={{vbp0}} v(xtop.vbl)={{vbl0}} v(xtop.p0)={{vdd}} v(xtop.n0)={{vc}}
.control
save v(xtop.p0) v(xtop.n0) v(xtop.vbn) v(xtop.vbp) v(xtop.vbl)
"""
    for k, (v, (n, b, l), length) in enumerate(zip(points, bias, lengths)):
        deck += f"""alterparam vc={v:.5f}
alterparam vbn0={n:.5f}
alterparam vbp0={b:.5f}
alterparam vbl0={l:.5f}
reset
tran 5p {length:.4e} 0 10p
let diff = v(xtop.p0) - v(xtop.n0)
wrdata point{k}.txt diff v(xtop.vbn) v(xtop.vbp) v(xtop.vbl)
destroy all
"""
    deck += ".endc\n.end\n"
    spice.run(deck, folder, "tuning")
    rows = []
    for k, v in enumerate(points):
        time, wave = measure.read_wrdata(folder / f"point{k}.txt", ["diff", "vbn", "vbp", "vbl"])
        edges = measure.hysteresis_edges(time, wave["diff"], -0.1, 0.1)
        edges = edges[edges >= SETTLE]
        count = min(PERIODS, (edges.size - 1) // 4 * 4) or edges.size - 1
        if count < 1:
            raise SystemExit(f"tuning point {k} at vctrl {v:.4f} gave {edges.size} edges, too few for a frequency")
        start, stop = edges[0], edges[count]
        inside = (time >= start) & (time <= stop)
        means = [float(np.trapezoid(wave[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
                 for name in ("vbn", "vbp", "vbl")]
        rows.append([v, count / (stop - start)] + means)
    return np.array(rows)


def start_point(header, netlist, folder, vdd, f_start, low, high, table):
    """vctrl, vbn, vbp and vbl for f_start: four points across the window, a cubic fit for the
    first estimate, then secant steps until a point lies within 0.02% of f_start, and the
    last two points interpolated."""
    # the window's top runs near 100 MHz at ss_cold, so its point runs longest
    coarse = tuning_points(header, netlist, folder / "start", vdd, np.linspace(low, high, 4), table,
                           [10e-9, 10e-9, 12e-9, 30e-9])
    freqs = coarse[:, 1]
    if not np.all(np.diff(freqs) < 0):
        raise SystemExit(f"tuning curve is not monotonic: {freqs / 1e6} MHz")
    if not freqs.min() < f_start < freqs.max():
        raise SystemExit(f"{f_start / 1e6:.1f} MHz lies outside the window's points {freqs / 1e6}")
    fit = np.polyfit(freqs, coarse[:, 0], 3)
    estimate = min(max(float(np.polyval(fit, f_start)), low), high)
    length = SETTLE + (PERIODS + 1.5) / f_start
    previous = None
    for step in range(4):
        last = tuning_points(header, netlist, folder / f"refine{step}", vdd, [estimate], table, [length])[0]
        if previous is not None and abs(last[1] / f_start - 1) < 2e-4:
            break
        if step == 3:
            raise SystemExit(f"the start search ended {last[1] / f_start - 1:+.2e} from {f_start / 1e6:.1f} MHz")
        if previous is None:
            slope = 1 / float(np.polyval(np.polyder(fit), last[1]))
        else:
            slope = (last[1] - previous[1]) / (last[0] - previous[0])
        previous = last
        estimate = min(max(last[0] + (f_start - last[1]) / slope, low), high)
    weight = (f_start - previous[1]) / (last[1] - previous[1])
    return [float(previous[j] + weight * (last[j] - previous[j])) for j in (0, 2, 3, 4)]


def bias_start(vbn, vbp, vbl):
    """Initial conditions of the bias nets: without them the operating point could fall into
    the zero-current state of the self-biased loop."""
    return f".ic v(xtop.vbn)={vbn:.5f} v(xtop.vbp)={vbp:.5f} v(xtop.vbl)={vbl:.5f}"


def loop_deck(header, netlist, vdd, m, bias, ref_delay, stop, save):
    """The whole loop from the start bias; with ref_delay None, ref stays low and the run
    stops at the first fb edge."""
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
"""
    if ref_delay is None:
        deck += f"""stop when v(fb) > {0.9 * vdd:.4f}
tran 5p {stop:.4e} 0 10p
meas tran tfb when v(fb)={vdd / 2} rise=1
echo "first_fb = $&tfb"
"""
    else:
        deck += f"""tran 5p {stop:.4e} 0 10p
meas tran idd avg i(vmeter) from={max(stop - 0.2e-6, 0):.4e} to={stop:.4e}
echo "idd = $&idd"
wrdata loop.txt {save}
"""
    return deck + ".endc\n.end\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--m", type=int, required=True)
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6,
                        help="length of the settling run from the first fb edge")
    args = parser.parse_args()
    header, netlist, folder, vdd = wholeloop.signoff_inputs()
    f_target = args.m * F_REF
    f_start = 0.975 * f_target

    low, high, table = window(header, netlist, folder, vdd)
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    bias = start_point(header, netlist, folder, vdd, f_start, low, high, table)
    print(f"vctrl_start = {bias[0]:.4f}")

    # first pass: ref held low until the first fb edge
    out = spice.run(loop_deck(header, netlist, vdd, args.m, bias, None, RELEASE + 60e-9, "v(fb)"), folder / "pass1", "pass1")
    first = spice.figures(out).get("first_fb")
    if first is None:
        raise SystemExit("pass 1 gave no fb edge")

    # second pass: a reference edge on that fb edge, then the settling run
    stop = first + args.run_us * 1e-6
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
