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
        folder = spice.ROOT / "build" / "runs" / f"{deck.stem}_{corner}"
        out = spice.run(spice.deck_with_cells(deck.read_text(), corner), folder)
        found = [f"[{corner}]"] + [f"{name} = {value:.6g}" for name, value in spice.figures(out).items()]
        if args.post:
            env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(spice.CORNERS[corner]["vdd"]),
                       SIGNOFF_CORNER=corner)
            post = subprocess.run(args.post.split(), cwd=spice.ROOT, env=env, capture_output=True, text=True)
            if post.returncode != 0:
                raise SystemExit(f"{args.post} failed at {corner}:\n{post.stdout}{post.stderr}")
            found += [f"{name} = {value:.6g}" for name, value in spice.figures(post.stdout).items()]
        return found

    # one ngspice process for each corner, each in its own folder
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        for found in pool.map(one, args.corners):
            lines += found
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
