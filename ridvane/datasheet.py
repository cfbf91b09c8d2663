"""Table of every row of the specification with its limit and its least, typical and greatest figure."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from .measure import MeasureError

HEADER = ["row", "where", "value", "unit", "netlist"]

def read_rows(config, root):
    """Rows of a configuration and of the files it includes, in their order."""
    path = root / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    rows = read_rows(data["include"], root) if "include" in data else []
    return rows + data.get("spec", [])


def read_values(path):
    """Figures by row name as (where, value, unit, netlist), from sign-off's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            if next(reader, None) != HEADER:
                raise MeasureError(f"{path} does not start with {','.join(HEADER)}")
            for line in reader:
                if len(line) != len(HEADER):
                    raise MeasureError(f"{path}: line {reader.line_num} has {len(line)} fields")
                row, where, value, unit, netlist = line
                try:
                    number = float(value)
                except ValueError as error:
                    raise MeasureError(f"{path}: line {reader.line_num} has no number") from error
                if not where or not netlist:
                    raise MeasureError(f"{path}: line {reader.line_num} names no corner or no netlist")
                values.setdefault(row, []).append((where, number, unit, netlist))
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    return values


def worst(row, numbers):
    """The figure nearest its limit, or past it furthest."""
    margins = []
    for number in numbers:
        margin = []
        if "max" in row:
            margin.append(row["max"] - number)
        if "min" in row:
            margin.append(number - row["min"])
        if not margin:
            raise MeasureError(f"row {row['name']} has no limit")
        margins.append((min(margin), number))
    return min(margins)[1]


def summary(row, figures):
    """Least, typical (the worst over the row's conditions at tt) and greatest value.

    A row without a limit records a figure and has no worst, so its typical is its one figure at tt."""
    numbers = [value for _, value, _, _ in figures]
    at_typical = [value for where, value, _, _ in figures if where.split()[0] == "tt"]
    if not at_typical:
        typical = None
    elif "min" in row or "max" in row:
        typical = worst(row, at_typical)
    elif len(at_typical) == 1:
        typical = at_typical[0]
    else:
        raise MeasureError(f"row {row['name']} has no limit and {len(at_typical)} figures at tt")
    return min(numbers), typical, max(numbers)


def sources(figures):
    """The netlists that the figures come from, in the order of the run."""
    return " and ".join(dict.fromkeys(netlist for _, _, _, netlist in figures))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "none, recorded"


def conditions(row):
    """Where a row runs: its corners, its seeds and its own settings."""
    if "samples" in row:
        where = f"tt, {row['samples']} mismatch seeds"
    elif "corners" in row:
        where = ", ".join(row["corners"])
    else:
        where = "every corner"
    for name, setting in row.get("at", {}).items():
        shown = ", ".join(str(value) for value in setting) if isinstance(setting, list) else str(setting)
        where += f"; {name} {shown}"
    return where


def table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 30 16 9 8 8 8 6 12", "",
             "   * - Row", "     - Figure and condition", "     - Runs at", "     - Limit", "     - Least",
             "     - Typical", "     - Greatest", "     - Unit", "     - From"]
    for row in rows:
        name = row["name"]
        if name not in values:
            raise MeasureError(f"row {name} has no figure")
        least, typical, greatest = summary(row, values[name])
        shown = "" if typical is None else f"{typical:.4g}"
        label = name + (" (stretch)" if row.get("stretch") and ("min" in row or "max" in row) else "")
        lines += [f"   * - {label}", f"     - {row.get('about', '')}", f"     - {conditions(row)}",
                  f"     - {limit_text(row)}", f"     - {least:.4g}", f"     - {shown}",
                  f"     - {greatest:.4g}", f"     - {row.get('unit', values[name][0][2])}",
                  f"     - {sources(values[name])}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", required=True, help="sign-off configuration, from the root")
    parser.add_argument("--values", action="append", required=True, help="values.csv of that configuration's run")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if len(args.config) != len(args.values):
        print("datasheet: give one --values for each --config", file=sys.stderr)
        return 1
    try:
        text = "\n".join(table(read_rows(config, Path(args.root)), read_values(values))
                       for config, values in zip(args.config, args.values))
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    header = ".. Generated by python3 -m ridvane.datasheet from the values.csv of each sign-off run; do not edit by hand.\n\n"
    Path(args.out).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
