"""Each block's shortest bench at the crossed cases, with the rows that it must still hold."""
import argparse
from concurrent.futures import ThreadPoolExecutor

from ragpll import record, spice

# block, bench, and the figures held to a limit there (name, least, most)
BENCHES = [
    ("bias_gen", "benches/biasdc.sp", [("tail_vds_mv", 50, None), ("replica_error_mv", -5, 5)]),
    ("bias_gen", "benches/biasloop.sp", [("pm_deg", 45, None), ("pm_low_deg", 45, None), ("pm_high_deg", 45, None)]),
    ("cp", "benches/cp.sp", [("mismatch_pct", -3, 3)]),
    ("vco_core", "benches/ring.sp", []),
    ("prescaler", "benches/prescaler.sp", [("speed_ratio_min", 1.3, None)]),
    ("cml2cmos", "benches/cml2cmos.sp", []),
    ("pfd", "benches/pfd.sp", []),
]


def judge(found, limits):
    notes = []
    for name, least, most in limits:
        if name not in found:
            notes.append(f"{name}: not printed")
        elif (least is not None and found[name] < least) or (most is not None and found[name] > most):
            notes.append(f"{name} = {found[name]:.4g}: missed")
    return notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    cases = [(block, deck, limits, case) for block, deck, limits in BENCHES for case in spice.CROSSINGS]

    def one(item):
        block, deck, limits, case = item
        try:
            lines, found = record.run_case(deck, case)
        except (spice.SpiceError, SystemExit) as err:
            return [f"[{block} {deck} {case}]", f"# failed: {err}"], [f"{deck} at {case}: the run failed"]
        notes = judge(found, limits)
        return [f"[{block} {deck} {case}]"] + lines[1:], [f"{deck} at {case}, {n}" for n in notes]

    lines = [f"# crossed cases: {', '.join(f'{k} ({v})' for k, v in spice.CROSSINGS.items())}",
             f"# commit {record.commit()}, schematic cells",
             "# written by ragpll/crossings.py (make runs/crossings.txt)"]
    misses = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for found, notes in pool.map(one, cases):
            lines += found
            misses += notes
    lines.append("# misses")
    lines += [f"# {m}" for m in misses] or ["# none"]
    open(args.out, "w").write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
