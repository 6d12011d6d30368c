#!/usr/bin/env python3
"""Swings and counts of the kick run: each div_clk period must hold exactly four ring cycles."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ragpll import measure  # noqa: E402

SWING = 0.35          # least differential swing (half peak-to-peak)
BAND = 0.3 * SWING    # edge thresholds, so a stopped stage gives no edge
HOLDS = (("up", 200e-9, 400e-9), ("dn", 400e-9, 600e-9))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["ring", "div_clk", "vbp", "prescaler", "latch"]
    time, wave = measure.read_wrdata(folder / "kick.txt", names)
    ring = measure.hysteresis_edges(time, wave["ring"], -BAND, BAND)
    prescaler = measure.hysteresis_edges(time, wave["prescaler"], -BAND, BAND)
    latch = measure.hysteresis_edges(time, wave["latch"], -BAND, BAND)
    div_clk = measure.hysteresis_edges(time, wave["div_clk"], 0.3 * vdd, 0.7 * vdd)
    div_clk = div_clk[(div_clk > 180e-9) & (div_clk < ring[-1])]
    if div_clk.size < 20:
        raise SystemExit(f"only {div_clk.size} div_clk edges after 180 ns: the chain stopped")

    for name, start, stop in HOLDS:
        for label, edges in (("ring", ring), ("prescaler", prescaler), ("latch", latch)):
            inside = edges[(edges >= start) & (edges <= stop)]
            if inside.size < 3:
                raise SystemExit(f"{label} stopped while {name} was held")
            swing = measure.cycle_swings(time, wave[label], inside).min()
            print(f"{label}_swing_{name}_v = {swing:.4f}")
        part = wave["div_clk"][(time >= start) & (time < stop)]
        print(f"div_clk_swing_{name}_v = {part.max() - part.min():.4f}")

    counts, residue = measure.phase_counts(ring, div_clk)
    if residue > 0.35:
        raise SystemExit(f"div_clk moved by {residue:.2f} ring cycles against the ring: count is ambiguous")
    periods = np.diff(ring[ring > 180e-9])
    print(f"div_clk_periods = {counts.size}")
    print(f"miscounts = {int(np.count_nonzero(counts != 4))}")
    print(f"f_ring_peak_mhz = {1e-6 / periods.min():.1f}")
    print(f"ring_period_max_ns = {periods.max() * 1e9:.4f}")


if __name__ == "__main__":
    main()
