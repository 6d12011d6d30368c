#!/usr/bin/env python3
"""Counts ring cycles in every fb period of the divchain run; each must equal M exactly."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ragpll import measure  # noqa: E402

M = 39


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = measure.read_wrdata(folder / "chain.txt", ["ring", "fb", "vctrl"])
    ring = measure.crossings(time, wave["ring"], 0.0)
    fb = measure.crossings(time, wave["fb"], vdd / 2)
    if fb.size < 3:
        raise SystemExit(f"only {fb.size} fb edges: the divider chain stopped")
    counts = measure.counts_between(ring, fb)
    periods = np.diff(ring)
    print(f"chain_periods = {counts.size}")
    print(f"miscounts = {int(np.count_nonzero(counts != M))}")
    print(f"f_peak_mhz = {1e-6 / periods.min():.1f}")
    print(f"vctrl_end = {wave['vctrl'][-1]:.4f}")


if __name__ == "__main__":
    main()
