"""Checks bench and corner names against a sign-off configuration before a run empties its folder."""

import argparse
import sys
import tomllib
from pathlib import Path


def configuration(path):
    """Benches and corners of a configuration and of the files that it includes."""
    benches, corners, seen = [], [], set()
    pending = [Path(path)]
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"cannot read {current}: {error}") from None
        benches += [bench["name"] for bench in data.get("bench", [])]
        corners += [corner["name"] for corner in data.get("corner", [])]
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
    return benches, corners


def unknown(names, known):
    return [name for name in names if name not in known]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("benches", help="bench names, separated by spaces")
    parser.add_argument("corners", help="corner names, separated by commas")
    args = parser.parse_args(argv)
    try:
        benches, corners = configuration(args.config)
    except ValueError as error:
        print(f"names: {error}", file=sys.stderr)
        return 2
    asked_benches = args.benches.split()
    asked_corners = [name for name in args.corners.split(",") if name]
    if not asked_benches or not asked_corners:
        print("names: give BENCH and CORNER", file=sys.stderr)
        return 1
    wrong = [f"bench {name}" for name in unknown(asked_benches, benches)]
    wrong += [f"corner {name}" for name in unknown(asked_corners, corners)]
    if wrong:
        print(f"names: {args.config} has no {', no '.join(wrong)}", file=sys.stderr)
        print(f"names: benches {' '.join(benches)}", file=sys.stderr)
        print(f"names: corners {','.join(corners)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
