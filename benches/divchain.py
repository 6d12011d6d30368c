#!/usr/bin/env python3
"""Counts, periods and swings of the divchain run; every fb period must hold exactly M ring cycles."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ragpll import measure  # noqa: E402

M = 39
SWING = 0.35          # least differential swing (half peak-to-peak) of ring and prescaler
BAND = 0.3 * SWING    # edge thresholds at +-30% of it, so a stopped stage gives no edge
UP_START = 150e-9
DN_START = 350e-9
FLOOR_WINDOW = 120e-9  # end of the run, where the floor holds the ring; two of its trips at ff_hot


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["ring", "prescaler", "fb", "div_clk", "vctrl", "vbp"]
    time, wave = measure.read_wrdata(folder / "chain.txt", names)
    stop = time[-1]

    ring = measure.hysteresis_edges(time, wave["ring"], -BAND, BAND)
    prescaler = measure.hysteresis_edges(time, wave["prescaler"], -BAND, BAND)
    fb = measure.hysteresis_edges(time, wave["fb"], 0.3 * vdd, 0.7 * vdd)
    div_clk = measure.hysteresis_edges(time, wave["div_clk"], 0.3 * vdd, 0.7 * vdd)
    if ring.size < 100 or prescaler.size < 20 or div_clk.size < 20:
        raise SystemExit(f"the chain stopped: {ring.size} ring, {prescaler.size} prescaler, "
                         f"{div_clk.size} div_clk edges")
    if fb.size < 4:
        raise SystemExit(f"only {fb.size} fb edges: the divider chain stopped")

    # Counts from the first fb on, through both holds. fb lags the ring by the converter
    # and the counters, which is more than a ring cycle at the ceiling, so each fb is
    # traced back to the prescaler edge before it and that edge to the ring edge before it.
    # A mark before the ring's first edge (the prescaler free-runs while the bias comes up)
    # or after its last (an fb in the run's last ring cycle) has no ring phase to read.
    marks = prescaler[measure.preceding(prescaler, fb)]
    marks = marks[(marks >= ring[0]) & (marks <= ring[-1])]
    counts, residue = measure.phase_counts(ring, marks)
    if residue > 0.35:
        raise SystemExit(f"the prescaler moved by {residue:.2f} ring cycles against the ring: count is ambiguous")
    print(f"chain_periods = {counts.size}")
    print(f"miscounts = {int(np.count_nonzero(counts != M))}")

    # gaps: every ring period from the first pump hold to the end, against the floor's
    # longest, which is where it trips
    # The floor's periods run from the first time vctrl reaches the band that the floor
    # holds it in at the end. Each trip's longest period differs from the next by a few
    # picoseconds, so the end window alone could miss the longest trip. A ring that
    # stalls inside the band shows as a floor below its range instead.
    periods = np.diff(ring)
    held = periods[ring[:-1] >= UP_START]
    band = wave["vctrl"][time >= stop - FLOOR_WINDOW].min()
    reached = time[(time >= DN_START) & (wave["vctrl"] >= band)]
    if reached.size == 0:
        raise SystemExit("vctrl never reached the floor's band while DN is held")
    floor = periods[ring[:-1] >= reached[0]]
    if held.size < 50 or floor.size < 10:
        raise SystemExit("too few ring periods in the holds or at the floor")
    print(f"ring_period_max_ns = {held.max() * 1e9:.4f}")
    print(f"ring_gap_ratio = {held.max() / floor.max():.4f}")
    print(f"f_floor_mhz = {1e-6 / floor.max():.1f}")

    # ceiling: highest frequency over four ring cycles while UP is held
    up = ring[(ring >= UP_START) & (ring < DN_START)]
    if up.size < 10:
        raise SystemExit("too few ring edges while UP is held")
    print(f"f_ceiling_mhz = {4e-6 / (up[4:] - up[:-4]).min():.1f}")

    # smallest swings over single cycles, from the first hold to the end
    ring_held = ring[ring >= UP_START]
    pre_held = prescaler[prescaler >= UP_START]
    print(f"ring_swing_min_v = {measure.cycle_swings(time, wave['ring'], ring_held).min():.4f}")
    print(f"prescaler_swing_min_v = {measure.cycle_swings(time, wave['prescaler'], pre_held).min():.4f}")

    # shortest div_clk period once the divider counts
    clock = div_clk[div_clk >= fb[0]]
    print(f"div_clk_period_min_ns = {np.diff(clock).min() * 1e9:.4f}")
    print(f"vbp_offset_min_mv = {1e3 * (wave['vbp'] - wave['vctrl'])[time >= UP_START].min():.1f}")
    print(f"vbp_offset_max_mv = {1e3 * (wave['vbp'] - wave['vctrl'])[time >= UP_START].max():.1f}")


if __name__ == "__main__":
    main()
