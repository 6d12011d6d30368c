#!/usr/bin/env python3
"""Swings and counts of the kick run: each div_clk period must hold exactly four ring cycles."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ragpll import measure  # noqa: E402


def swing(time, wave, start, stop):
    """Smallest peak-to-peak of a differential wave over 10 ns slices of [start, stop]."""
    edges = np.arange(start, stop + 1e-12, 10e-9)
    spans = []
    for a, b in zip(edges[:-1], edges[1:]):
        part = wave[(time >= a) & (time < b)]
        if part.size < 2:
            raise SystemExit(f"no samples between {a:.3e} and {b:.3e}")
        spans.append(part.max() - part.min())
    return min(spans)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = measure.read_wrdata(folder / "kick.txt", ["ring", "div_clk", "vbp", "prescaler", "latch"])
    ring = measure.crossings(time, wave["ring"], 0.0)
    div_clk = measure.crossings(time, wave["div_clk"], vdd / 2)
    div_clk = div_clk[div_clk > 180e-9]
    if div_clk.size < 3:
        raise SystemExit("div_clk stopped")
    counts = measure.counts_between(ring, div_clk)
    for name, start, stop in (("up", 200e-9, 220e-9), ("dn", 220e-9, 240e-9)):
        print(f"latch_swing_{name}_v = {swing(time, wave['latch'], start, stop):.4f}")
        print(f"prescaler_swing_{name}_v = {swing(time, wave['prescaler'], start, stop):.4f}")
        part = wave["div_clk"][(time >= start) & (time < stop)]
        print(f"div_clk_swing_{name}_v = {part.max() - part.min():.4f}")
    print(f"div_clk_periods = {counts.size}")
    print(f"miscounts = {int(np.count_nonzero(counts != 4))}")
    print(f"f_ring_peak_mhz = {1e-6 / np.diff(ring).min():.1f}")


if __name__ == "__main__":
    main()
