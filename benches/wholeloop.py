"""Whole-loop decks: the top netlist beside the divider in d_cosim, as hold, channel and the wake run use it."""
import os
from pathlib import Path

from ragpll import spice

ROOT = spice.ROOT
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REF_PERIOD = 40e-9


def signoff_inputs():
    """Header, netlist, run folder and supply that signoff hands a command bench; all must be there."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def preamble(title, header, netlist):
    # reltol 1e-3 here overrides the header's 1e-4. On the 1 us hold run at tt it settled at
    # the same 0.32 us, with phase error 6.84 against 6.09 ps, in 14.8 instead of 23.8 CPU
    # minutes. A 20 ps maximum step on top of it changed the second period by 2%, so the
    # step stays at 10 ps.
    return (f"* {title}\n.include {header}\n.include {netlist}\n.include {STDCELLS}\n"
            f".include {ROOT}/cells/ragpll.sp\n.include {ROOT}/benches/divider.inc\n"
            f".model counters d_cosim simulation=\"{ROOT}/build/cosim/divider_cosim.so\" delay=200p\n"
            ".option method=gear reltol=1e-3\n")


def open_top():
    """The top netlist as subcircuit ragpll_open, with its detector taken out and the pumps
    held idle at the detector's CML levels through its load resistance."""
    text = (ROOT / "cells" / "ragpll.sp").read_text()
    lines = text.splitlines()
    detector = [k for k, line in enumerate(lines) if line.startswith("xpfd ")]
    opening = [k for k, line in enumerate(lines) if line.startswith(".subckt ragpll ")]
    closing = [k for k, line in enumerate(lines) if line.strip() == ".ends ragpll"]
    if len(detector) != 1 or len(opening) != 1 or len(closing) != 1:
        raise SystemExit("cells/ragpll.sp: expected one .subckt ragpll, one xpfd and one .ends ragpll")
    lines[opening[0]] = lines[opening[0]].replace(".subckt ragpll ", ".subckt ragpll_open ", 1)
    lines[closing[0]] = ".ends ragpll_open"
    lines[detector[0]] = "\n".join([
        "eidle idle vss vctrl vss 1",
        "ridleupp idle upp 1k",
        "ridleupn vdd upn 1k",
        "ridlednp idle dnp 1k",
        "ridlednn vdd dnn 1k",
    ])
    return "\n".join(lines) + "\n"


def top(m, rst, ref_line, pd_line="vpd pd_src 0 0"):
    """Supplies, sources through real impedances, the top and the divider."""
    return f"""
vsupply vdd_src 0 {{vdd}}
vmeter vdd_src vdd 0
{pd_line}
rpd pd_src pd 1k
{ref_line}
rref ref_src ref 1k
{rst}
rrst rst_src rst_n 1k
xtop vdd 0 pd ref clk_out div_clk mc fb run ragpll
xdiv vdd 0 div_clk rst_n mc fb run divider_harness m={m}
cload clk_out 0 50f
"""
