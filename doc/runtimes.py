#!/usr/bin/env python3
"""Run counts and run times of every bench and fault of a whole signoff run, as a Markdown table."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_minutes(folder):
    """Wall minutes of one run, from its command file (written at the start) to its log's
    last write. A run folder without both files is no run."""
    for stem in ("run", "command"):
        start, end = folder / f"{stem}.log.cmd", folder / f"{stem}.log"
        if start.is_file() and end.is_file():
            return (end.stat().st_mtime - start.stat().st_mtime) / 60
    return None


def bench_runs(spec):
    """Minutes of each run, by bench, under a spec folder."""
    found = {}
    if not spec.is_dir():
        return found
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        times = [run_minutes(case) for case in sorted(bench.iterdir()) if case.is_dir()]
        times = [t for t in times if t is not None]
        if times:
            found[bench.name] = times
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="signoff output folders, e.g. build/signoff/ragpll")
    args = parser.parse_args()

    rows = []
    for config in map(Path, args.configs):
        report = config / "report.json"
        if not report.is_file():
            sys.exit(f"{report} is missing: no whole run to read")
        checks = json.loads(report.read_text())["checks"]
        for bench, times in bench_runs(config / "spec").items():
            rows.append((config.name, "spec", bench, times))
        faults = config / "faults"
        for fault in sorted(p for p in faults.iterdir() if p.is_dir()) if faults.is_dir() else []:
            for bench, times in bench_runs(fault / "run" / "spec").items():
                rows.append((config.name, "faults", f"{fault.name} ({bench})", times))
            if not (fault / "run" / "spec").is_dir():
                minutes = run_minutes(fault)
                if minutes is not None:
                    rows.append((config.name, "faults", fault.name, [minutes]))
        stages = ", ".join(f"{name} {check['seconds']:.0f} s" for name, check in checks.items()
                           if check.get("seconds", 0) >= 1)
        print(f"{config.name}: {stages}\n")

    if not rows:
        sys.exit("no run folders found")
    print("| Configuration | Stage | Bench or fault | Runs | Longest (min) | Total (min) |")
    print("|---|---|---|---|---|---|")
    for config, stage, name, times in rows:
        print(f"| {config} | {stage} | {name} | {len(times)} | {max(times):.1f} | {sum(times):.1f} |")
    total = sum(sum(times) for *_, times in rows)
    print(f"\nAll runs together: {total:.0f} minutes.")


if __name__ == "__main__":
    main()
