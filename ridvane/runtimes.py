"""Wall time of each single-thread run of a sign-off, summed by bench, from the times of its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from .measure import MeasureError


def run_seconds(folder):
    """From the deck that signoff writes first to the last file that the run or its post wrote."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{folder} has no run.sp")
    last = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return last - deck.stat().st_mtime


def by_bench(root):
    """Runs and minutes for each folder that holds run folders, keyed by its path under root."""
    runs = sorted(path.parent for path in Path(root).rglob("run.sp"))
    if not runs:
        raise MeasureError(f"{root} holds no run")
    table = defaultdict(lambda: [0, 0.0])
    for folder in runs:
        key = str(folder.parent.relative_to(root))
        table[key][0] += 1
        table[key][1] += run_seconds(folder) / 60
    return dict(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="a sign-off's build folder, such as build/signoff/ridvane")
    args = parser.parse_args(argv)
    try:
        table = by_bench(args.root)
    except (MeasureError, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    for key, (count, minutes) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"{key}\t{count}\t{minutes:.1f}")
    print(f"total\t{sum(count for count, _ in table.values())}\t{sum(minutes for _, minutes in table.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
