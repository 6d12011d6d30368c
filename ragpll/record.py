"""Run a bench deck at some corners and write its figures to a text record under runs/."""
import argparse
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ragpll import spice


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=spice.ROOT,
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                           capture_output=True, text=True).stdout.strip()
    if head.returncode != 0:
        raise SystemExit("not a git checkout: the record needs the commit that made it")
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run_case(deck, corner, post=None):
    """One corner or crossed case of a deck: its record lines and its figures."""
    deck = Path(deck)
    folder = spice.ROOT / "build" / "runs" / f"{deck.stem}_{corner}"
    out = spice.run(spice.deck_with_cells(deck.read_text(), corner), folder)
    found = spice.figures(out)
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(spice.ALL_CASES[corner]["vdd"]),
                   SIGNOFF_CORNER=corner)
        run = subprocess.run(post.split(), cwd=spice.ROOT, env=env, capture_output=True, text=True)
        if run.returncode != 0:
            raise SystemExit(f"{post} failed at {corner}:\n{run.stdout}{run.stderr}")
        found.update(spice.figures(run.stdout))
    return [f"[{corner}]"] + [f"{name} = {value:.6g}" for name, value in found.items()], found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corners", nargs="+", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--post", help="script run after each corner in its run folder, as signoff's post")
    args = parser.parse_args()
    deck = Path(args.deck)
    lines = [f"# {args.title}", f"# bench {deck.as_posix()}, commit {commit()}, schematic",
             "# written by ragpll/record.py (make runs)"]
    def one(corner):
        return run_case(deck, corner, args.post)[0]

    # one ngspice process for each corner, each in its own folder
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        for found in pool.map(one, args.corners):
            lines += found
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
