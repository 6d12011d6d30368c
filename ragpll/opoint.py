"""Operating point at 1.0 GHz, tt: device figures from the tables, pump currents and the vbp
replica's resistance from ngspice, and the loop ratios that follow (linear loop)."""
import argparse
import math
import re
from pathlib import Path

from ragpll import record, spice

M = 40
F_REF = 25e6
CAP_DENSITY = 1.5e-15     # F/um2, cap_cmim at cap_typ


def table(path):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", Path(path).read_text(), re.M)}


def capacitance(cell, plate):
    """Sum of the cap_cmim instances on net plate in a cell file, from their drawn w and l."""
    total = 0.0
    for line in (spice.ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        parts = line.split()
        if len(parts) >= 6 and parts[0].lower().startswith("x") and parts[3] == "cap_cmim" and parts[1] == plate:
            size = dict(p.split("=") for p in parts[4:6])
            total += float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")) * CAP_DENSITY
    if total == 0:
        raise SystemExit(f"no cap_cmim on {plate} in {cell}")
    return total


def measure(vctrl):
    deck = f"""* pump currents and vbp replica resistance at one vctrl
vdd vdd 0 {{vdd}}
vpd pd 0 0

* pumps with UP held, vctrl and vbp held at the bias generator's values
vhold vhold 0 {vctrl}
xbias vdd 0 pd vhold vbn vbp_bias vbl bias_gen
evbp vbp_copy 0 vbp_bias 0 1
vp1 vhold cp_vctrl 0
vp2 vbp_copy cp_vbp 0
xpump vdd 0 pd vbn vdd 0.5 0.5 vdd cp_vctrl cp_vbp cp

* second bias generator for the replica resistance, a current into vbp
vhold2 vhold2 0 {vctrl}
xbias2 vdd 0 pd vhold2 vbn2 vbp2 vbl2 bias_gen
iinject 0 vbp2 0
.nodeset v(vbn)=0.57 v(vbn2)=0.57 v(vbp_bias)={vctrl} v(vbp2)={vctrl}
.option rshunt=1e12
.control
op
let icp1 = i(vp1)
let icp2 = i(vp2)
echo "icp1_ua = $&icp1"
echo "icp2_ua = $&icp2"
dc iinject -2u 2u 4u
let r_vbp = (v(vbp2)[1] - v(vbp2)[0]) / 4u
echo "r_vbp_ohm = $&r_vbp"
.endc
.end
"""
    out = spice.run(spice.deck_with_cells(deck, "tt"), spice.ROOT / "build" / "runs" / "opoint")
    fig = spice.figures(out)
    for name in ("icp1_ua", "icp2_ua", "r_vbp_ohm"):
        if name not in fig:
            raise SystemExit(f"operating-point deck gave no {name}")
    return abs(fig["icp1_ua"]), abs(fig["icp2_ua"]), fig["r_vbp_ohm"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    op = table(spice.ROOT / "tables" / "operating_point_tt.txt")
    icp1, icp2, r_vbp = measure(op["vctrl_V"])
    c1 = capacitance("cp", "vctrl")
    c2 = capacitance("cp", "vbp")
    kvco = abs(op["K_vco_MHz_per_V"]) * 1e6 * 2 * math.pi
    omega_ref = 2 * math.pi * F_REF
    omega_n = math.sqrt(icp1 * kvco / (2 * math.pi * M * c1))
    y = icp2 / icp1
    r_loop = y * r_vbp
    zeta = r_loop * c1 * omega_n / 2
    gardner = (math.sqrt(zeta ** 2 + 1) - zeta) / math.pi
    lines = [
        "# R3: operating point at 1.0 GHz, tt, and the linear loop's ratios at M = 40",
        f"# tables/operating_point_tt.txt and a pump and replica deck, commit {record.commit()}, schematic",
        "# written by ragpll/opoint.py (make runs)",
        f"I_D_uA = {op['I_D_uA']:.1f}",
        f"g_m_uS = {op['g_m_uS']:.1f}",
        f"C_B_fF = {op['C_B_fF']:.1f}",
        f"kappa = {op['kappa']:.3f}",
        f"vctrl_V = {op['vctrl_V']:.4f}",
        f"K_vco_MHz_per_V = {abs(op['K_vco_MHz_per_V']):.0f}",
        f"I_CP_uA = {icp1 * 1e6:.2f}",
        f"x = {icp1 / (op['I_D_uA'] * 1e-6):.4f}",
        f"y = {y:.3f}",
        f"R_vbp_ohm = {r_vbp:.0f}",
        f"b_g_m_uS = {1e6 / r_vbp:.1f}",
        f"C1_pF = {c1 * 1e12:.2f}",
        f"C2_pF = {c2 * 1e12:.2f}",
        f"C1_over_kappa_C_B = {c1 / (op['kappa'] * op['C_B_fF'] * 1e-15):.1f}",
        f"omega_n_over_omega_ref = 1/{omega_ref / omega_n:.2f}",
        f"zeta = {zeta:.3f}",
        f"gardner_limit = 1/{1 / gardner:.2f}",
        f"c2_pole_over_omega_n = {1 / (r_vbp * c2) / omega_n:.2f}",
    ]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
