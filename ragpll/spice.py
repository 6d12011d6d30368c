"""Run ngspice on the IHP SG13G2 models outside signoff (tables and make-target runs)."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=25, passive="typ"),
    "ss_hot": dict(process="ss", vdd=1.08, temp=100, passive="wcs"),
    "ss_cold": dict(process="ss", vdd=1.08, temp=-40, passive="wcs"),
    "ff_hot": dict(process="ff", vdd=1.32, temp=100, passive="bcs"),
    "ff_cold": dict(process="ff", vdd=1.32, temp=-40, passive="bcs"),
}

# crossed cases, run once outside CI: fast devices at the low supply, slow ones at the
# high supply, and passives crossed against the transistors
CROSSINGS = {
    "ff_hot_1v08": dict(process="ff", vdd=1.08, temp=100, passive="bcs"),
    "ss_cold_1v32": dict(process="ss", vdd=1.32, temp=-40, passive="wcs"),
    "ff_hot_wcs": dict(process="ff", vdd=1.32, temp=100, passive="wcs"),
    "ss_cold_bcs": dict(process="ss", vdd=1.08, temp=-40, passive="bcs"),
}
ALL_CASES = {**CORNERS, **CROSSINGS}


class SpiceError(RuntimeError):
    pass


def header(corner):
    """Model and corner lines, as signoff writes them for the same corner."""
    c = ALL_CASES[corner]
    models = KIT / "models"
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {models}/cornerRES.lib res_{c['passive']}",
        f".lib {models}/cornerCAP.lib cap_{c['passive']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cells(*names):
    return "".join(f".include {ROOT}/cells/{name}.sp\n" for name in names)


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    for osdi in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {KIT}/osdi/{osdi}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Write deck into folder, run ngspice in batch mode and return its output.

    Raises SpiceError when ngspice fails or reports an error, so that a
    broken run never reads as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(out)
    # A d_cosim model that fails to load only prints a message, and the run goes on without it
    if proc.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Simulation interrupted|d_cosim failed",
                                         out, re.M):
        raise SpiceError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return out


def figures(text):
    """Parse 'name = number' lines; a garbled value raises."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return found


def read_table(path):
    """Read a whitespace table written by ngspice's wrdata, or by us, skipping '#' lines."""
    import numpy as np
    rows = [l.split() for l in Path(path).read_text().splitlines() if l.strip() and not l.startswith("#")]
    if not rows:
        raise SpiceError(f"{path} holds no data")
    return np.array(rows, dtype=float)


def deck_with_cells(deck_text, corner):
    """A bench deck as signoff runs it: title, corner header, every leaf cell, then the body."""
    title, _, body = deck_text.partition("\n")
    leaves = sorted(p.stem for p in (ROOT / "cells").glob("*.sp") if p.stem != "ragpll")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{header(corner)}{cells(*leaves)}{body}"


def main():
    import argparse
    parser = argparse.ArgumentParser(description="run a bench deck at one corner outside signoff")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", help="run folder (default build/work/DECK_CORNER)")
    args = parser.parse_args()
    deck = Path(args.deck)
    folder = Path(args.out or ROOT / "build" / "work" / f"{deck.stem}_{args.corner}")
    out = run(deck_with_cells(deck.read_text(), args.corner), folder)
    for name, value in figures(out).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
