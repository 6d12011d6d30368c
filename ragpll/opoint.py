"""Loop ratios at 1.0 GHz and M = 40 at every corner, from short runs of the loaded
top, the pumps and the vbp replica (linear loop)."""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ragpll import record, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import hold  # noqa: E402
import wholeloop  # noqa: E402

M = 40
F_REF = 25e6
F_TARGET = 1.0e9
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}    # cap_cmim area density against typical


def capacitance(cell, plate, corner):
    """Sum of the cap_cmim instances on net plate in a cell file, at the corner's density."""
    density = 1.5e-15 * CAP_FACTOR[spice.CORNERS[corner]["passive"]]
    total = 0.0
    for line in (spice.ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        parts = line.split()
        if len(parts) >= 6 and parts[0].lower().startswith("x") and parts[3] == "cap_cmim" and parts[1] == plate:
            size = dict(p.split("=") for p in parts[4:6])
            total += float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")) * density
    if total == 0:
        raise SystemExit(f"no cap_cmim on {plate} in {cell}")
    return total


def corner_inputs(corner, folder):
    """Header and netlist files for the whole-loop decks, as signoff hands them to hold."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(spice.header(corner))
    netlist = folder / "netlist.sp"
    leaves = sorted(p.stem for p in (spice.ROOT / "cells").glob("*.sp") if p.stem != "ragpll")
    netlist.write_text(spice.cells(*leaves))
    return header, netlist


def tuning(corner, folder):
    """vctrl and gain at 1.0 GHz from the top without its detector: eight points across the window, then
    three points 15 mV apart around the 1.0 GHz point."""
    header, netlist = corner_inputs(corner, folder)
    vdd = spice.CORNERS[corner]["vdd"]
    low, high, table = hold.window(header, netlist, folder, vdd)
    rows = hold.tuning_points(header, netlist, folder / "coarse", vdd, np.linspace(low, high, 8), table, [30e-9] * 8)
    order = np.argsort(rows[:, 1])
    vctrl = float(np.interp(F_TARGET, rows[order, 1], rows[order, 0]))
    points = np.array([vctrl - 0.015, vctrl, vctrl + 0.015])
    fine = hold.tuning_points(header, netlist, folder / "fine", vdd, points, table, [20e-9] * 3)
    kvco = (fine[2, 1] - fine[0, 1]) / (points[2] - points[0])
    vctrl = float(np.interp(F_TARGET, fine[::-1, 1], points[::-1]))
    bias = [vctrl] + [float(np.interp(F_TARGET, fine[::-1, 1], fine[::-1, j])) for j in (2, 3, 4)]
    return bias, abs(kvco), (low, high)


def proportional_gain(corner, folder, bias):
    """Ring frequency per ampere into vbp with vctrl held, which is pump 2's path.

    Pump 2 moves vbp alone, and the ring's frequency follows vbp less steeply than vctrl,
    which moves vbn and vbp together, so the loop resistor is not 1/(b gm) times K_vco."""
    header, netlist = corner_inputs(corner, folder)
    vdd = spice.CORNERS[corner]["vdd"]
    step, current = 60e-9, 2e-6
    deck = wholeloop.preamble("proportional gain", header, netlist)
    deck += wholeloop.top(40, "vrst rst_src 0 0", "vref ref_src 0 0")
    deck += f"""vset vset 0 {bias[0]:.5f}
rset vset xtop.vctrl 1
iinject 0 xtop.vbp pwl(0 {-current:.3e} {step:.4e} {-current:.3e} {step + 1e-9:.4e} {current:.3e})
{hold.bias_start(*bias[1:])}
.ic v(xtop.p0)={vdd} v(xtop.n0)=0.5
.control
save v(xtop.p0) v(xtop.n0)
tran 5p {2 * step:.4e} 0 10p
let diff = v(xtop.p0) - v(xtop.n0)
"""
    for k in range(2):
        begin, end = k * step + 30e-9, (k + 1) * step
        deck += f"""meas tran ta{k} when diff=0.1 rise=1 from={begin:.4e} to={end:.4e}
meas tran tb{k} when diff=0.1 rise=21 from={begin:.4e} to={end:.4e}
let f{k} = 20 / (tb{k} - ta{k})
echo "f{k} = $&f{k}"
"""
    deck += ".endc\n.end\n"
    fig = spice.figures(spice.run(deck, folder / "proportional", "proportional"))
    if not ("f0" in fig and "f1" in fig):
        raise SystemExit(f"proportional-gain deck gave no frequency at {corner}")
    return abs(fig["f1"] - fig["f0"]) / (2 * current)


def pumps(corner, folder, vctrl):
    """Pump currents with UP held, the replica tail current and the vbp replica's resistance.
    A transient from held bias nets, because the self-biased loop also has a zero-current
    operating point."""
    deck = f"""* pump currents and vbp replica resistance at one vctrl
vdd vdd 0 {{vdd}}
vpd pd 0 0

* pumps with UP held, vctrl and vbp held at the bias generator's values
vhold vhold 0 {vctrl:.5f}
xbias vdd 0 pd vhold vbn vbp_bias vbl bias_gen
evbp vbp_copy 0 vbp_bias 0 1
vp1 vhold cp_vctrl 0
vp2 vbp_copy cp_vbp 0
xpump vdd 0 pd vbn vdd 0.5 0.5 vdd cp_vctrl cp_vbp cp

* second bias generator for the replica resistance, a current step into vbp
vhold2 vhold2 0 {vctrl:.5f}
xbias2 vdd 0 pd vhold2 vbn2 vbp2 vbl2 bias_gen
iinject 0 vbp2 pwl(0 -2u 300n -2u 301n 2u)
rdone xbias.xcore.det vdd 100k
rdone2 xbias2.xcore.det vdd 100k
.ic v(vbn)=0.55 v(vbp_bias)={vctrl:.5f} v(vbn2)=0.55 v(vbp2)={vctrl:.5f}
.option rshunt=1e12
.control
save i(vp1) i(vp2) v(vbp2) @n.xbias.xcore.xrtail.nsg13_lv_nmos[ids]
tran 1n 600n 0 1n
meas tran icp1 avg i(vp1) from=250n to=300n
meas tran icp2 avg i(vp2) from=250n to=300n
meas tran itail avg @n.xbias.xcore.xrtail.nsg13_lv_nmos[ids] from=250n to=300n
meas tran vbp_low avg v(vbp2) from=250n to=300n
meas tran vbp_high avg v(vbp2) from=550n to=600n
let r_vbp = (vbp_high - vbp_low) / 4u
echo "icp1 = $&icp1"
echo "icp2 = $&icp2"
echo "itail = $&itail"
echo "r_vbp_ohm = $&r_vbp"
.endc
.end
"""
    out = spice.run(spice.deck_with_cells(deck, corner), folder / "pumps")
    fig = spice.figures(out)
    for name in ("icp1", "icp2", "itail", "r_vbp_ohm"):
        if name not in fig:
            raise SystemExit(f"pump deck gave no {name} at {corner}")
    return abs(fig["icp1"]), abs(fig["icp2"]), abs(fig["itail"]), fig["r_vbp_ohm"]


def one(corner):
    folder = spice.ROOT / "build" / "runs" / f"opoint_{corner}"
    bias, kvco, window = tuning(corner, folder)
    vctrl = bias[0]
    kprop = proportional_gain(corner, folder, bias)
    icp1, icp2, itail, r_vbp = pumps(corner, folder, vctrl)
    c1 = capacitance("cp", "vctrl", corner)
    c2 = capacitance("cp", "vbp", corner)
    omega_ref = 2 * math.pi * F_REF
    omega_n = math.sqrt(icp1 * 2 * math.pi * kvco / (2 * math.pi * M * c1))
    y = icp2 / icp1
    # pump 2 acts as a resistor of y kprop / kvco in series with C1
    zeta = y * kprop / kvco * c1 * omega_n / 2
    gardner = (math.sqrt(zeta ** 2 + 1) - zeta) / math.pi
    return [
        f"[{corner}]",
        f"window_v = {window[0]:.4f} {window[1]:.4f}",
        f"vctrl_V = {vctrl:.4f}",
        f"K_vco_MHz_per_V = {kvco / 1e6:.0f}",
        f"I_D_uA = {itail * 1e6:.1f}",
        f"I_CP_uA = {icp1 * 1e6:.2f}",
        f"x = {icp1 / itail:.4f}",
        f"y = {y:.3f}",
        f"R_vbp_ohm = {r_vbp:.0f}",
        f"K_prop_MHz_per_uA = {kprop / 1e12:.3f}",
        f"vbp_path_gain = {kprop / (r_vbp * kvco):.3f}",
        f"C1_pF = {c1 * 1e12:.2f}",
        f"omega_n_over_omega_ref = 1/{omega_ref / omega_n:.2f}",
        f"zeta = {zeta:.3f}",
        f"gardner_limit = 1/{1 / gardner:.2f}",
        f"c2_pole_over_omega_n = {1 / (r_vbp * c2) / omega_n:.2f}",
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=sorted(spice.CORNERS))
    args = parser.parse_args()
    lines = [
        "# R3: loop ratios at 1.0 GHz and M = 40, linear loop, at each corner",
        f"# commit {record.commit()}, schematic; written by ragpll/opoint.py (make runs)",
        "# K_vco is the slope of the loaded top's tuning curve over 30 mV around 1.0 GHz (hold's",
        "# stepped open-loop run), I_D the bias replica's tail current and I_CP pump 1's UP",
        "# current at that vctrl; C1 is cap_cmim at the corner's area density. K_prop is the",
        "# ring's frequency per current into vbp with vctrl held, so pump 2 acts as a resistor",
        "# of y K_prop / K_vco, and vbp_path_gain = K_prop / (R_vbp K_vco).",
    ]
    # two corners at a time, one ngspice process each
    with ThreadPoolExecutor(max_workers=2) as pool:
        for found in pool.map(one, args.corners):
            lines += found
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
