"""Plots for the documents, from the data files of a bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .datasheet import read_values  # noqa: E402
from .measure import MeasureError, column, loop_phase, read_wrdata  # noqa: E402
from .post import LOOP_CODES, far  # noqa: E402
from .timing import decisions, read_timing  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]


def walk(folder, output, label):
    columns = read_wrdata(Path(folder) / "walk.dat")
    time = column(columns, "time") * 1e6
    shown = time >= 0.5
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[1, 2])
    top.plot(time[shown], column(columns, "v(vwl)")[shown] * 1e3 - 2500, color="black", linewidth=0.8)
    top.set_ylabel("VWL - 2.5 V (mV)")
    for row in range(16):
        bottom.plot(time[shown], column(columns, far(row))[shown], linewidth=0.8)
    bottom.set_ylabel("far ends (V)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"Address walk 0 to 15, then EN low ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def edge(folder, output, label, start, stop):
    columns = read_wrdata(Path(folder) / "wordline.dat")
    time = column(columns, "time")
    shown = (time >= start) & (time <= stop)
    time = (time[shown] - start) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=[1, 2])
    top.plot(time, column(columns, "v(vwl)")[shown] * 1e3 - 2500, color="black", linewidth=0.8)
    top.set_ylabel("VWL - 2.5 V (mV)")
    bottom.plot(time, column(columns, "v(a3)")[shown], label="A3 pin", linewidth=0.8)
    for row, name in ((7, "row 7"), (8, "row 8"), (9, "row 9")):
        bottom.plot(time, column(columns, far(row))[shown], label=f"{name} far end", linewidth=0.8)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from edge window start (ns)")
    bottom.legend(fontsize=7)
    top.set_title(f"Address edge 7 to 8 ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def trim(folder, output, label):
    columns = read_wrdata(Path(folder) / "trim_transient.dat")
    time = column(columns, "time") * 1e6
    threshold = column(columns, "v(vdd)") / 2
    code = sum((column(columns, f"v(trim{bit})") > threshold).astype(int) << bit for bit in range(5))
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 5.4), height_ratios=[2, 1.4, 1, 1])
    rail, trim_code, comparator, done = axes
    rail.plot(time, column(columns, "v(vwl)"), color="black", linewidth=0.8)
    rail.axhline(2.5, color="grey", linewidth=0.6, linestyle="--")
    rail.set_ylabel("VWL (V)")
    trim_code.step(time, code, where="post", color="tab:blue", linewidth=0.9)
    shown = sorted(set(code.tolist()))
    trim_code.set_yticks(shown, [f"{value:05b}" for value in shown], fontsize=7)
    trim_code.set_ylabel("TRIM pins")
    comparator.plot(time, column(columns, "v(cmpout)"), color="tab:red", linewidth=0.8)
    comparator.set_ylabel("CMPOUT (V)")
    done.plot(time, column(columns, "v(done)"), color="tab:green", linewidth=0.8)
    done.set_ylabel("DONE (V)")
    done.set_xlabel("time (us)")
    rail.set_title(f"Transient trim by the engine's RTL, VREF 1.14 V ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def loop(folder, output, label):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    for code, color in zip(LOOP_CODES, ("tab:blue", "black", "tab:red")):
        columns = read_wrdata(Path(folder) / f"loop_{code}.dat")
        frequency, magnitude, phase = loop_phase(column(columns, "frequency"), column(columns, "lg"))
        top.semilogx(frequency, 20 * np.log10(magnitude), color=color, linewidth=0.8, label=f"code {code:05b}")
        bottom.semilogx(frequency, phase, color=color, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("loop gain (dB)")
    top.legend(fontsize=7)
    bottom.axhline(-180, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"Regulator loop gain ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def powerup(folder, output, label, row):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    for axis, order, title in ((axes[0], "ovr", "VDD 1 us after VDDH"), (axes[1], "lfr", "VDD first")):
        columns = read_wrdata(Path(folder) / f"startup_{order}.dat")
        time = column(columns, "time") * 1e6
        axis.plot(time, column(columns, "v(vddh)"), label="VDDH", color="grey", linewidth=0.8)
        axis.plot(time, column(columns, "v(vdd)"), label="VDD", color="tab:green", linewidth=0.8)
        axis.plot(time, column(columns, "v(vwl)"), label="VWL", color="black", linewidth=0.8)
        axis.plot(time, column(columns, f"v(wl{row})"), label=f"row {row} far end", color="tab:red", linewidth=0.8)
        axis.axhline(2.75, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylabel(f"{title} (V)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].set_xlabel("time (us)")
    axes[0].set_title(f"Power-up with EN high and row {row} addressed ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def corners(values_path, output, label, row):
    figures = read_values(values_path).get(row)
    if not figures:
        raise MeasureError(f"{values_path} has no figure of row {row}")
    by_corner = {where.split()[0]: value for where, value, _, _ in figures if "sample" not in where}
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise MeasureError(f"row {row} has no figure at {', '.join(missing)}")
    unit = figures[0][2]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.bar(CORNERS, [by_corner[corner] for corner in CORNERS], color="tab:blue")
    axis.set_ylabel(f"{row} ({unit})")
    axis.set_title(f"{row} against corner ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def timing(record_path, output, label):
    records = read_timing(Path(record_path).read_text())
    clocks = np.array([record["clock"] for record in records])
    rows = [("START", "start", False), ("CMPEN", "cmpen", False), ("TRIM[4:0]", "trim", True),
            ("CMPOUT", "cmpout", False), ("DONE", "done", False), ("CODE[4:0]", "code", True)]
    figure, axis = plt.subplots(figsize=(8, 3.4))
    for index, (name, key, bus) in enumerate(rows):
        base = (len(rows) - 1 - index) * 1.5
        levels = np.array([record[key] for record in records])
        if bus:
            changes = [0] + [position for position in range(1, len(levels)) if levels[position] != levels[position - 1]]
            for first, last in zip(changes, changes[1:] + [len(levels)]):
                left, right = clocks[first], clocks[last - 1] + 1
                axis.fill_between([left, right], base, base + 1, color="none", edgecolor="black", linewidth=0.7)
                axis.text((left + right) / 2, base + 0.5, f"{levels[first]:05b}", ha="center", va="center", fontsize=6)
        else:
            axis.step(clocks, base + levels, where="post", color="black", linewidth=0.8)
        axis.text(clocks[0] - 3, base + 0.5, name, ha="right", va="center", fontsize=7)
    for clock, _, _ in decisions(records):
        axis.axvline(clock, color="tab:blue", linewidth=0.6, linestyle="--")
        axis.text(clock, len(rows) * 1.5 - 0.2, f"{clock}", ha="center", va="bottom", fontsize=6, color="tab:blue")
    axis.set_yticks([])
    axis.set_xlim(clocks[0] - 1, clocks[-1] + 1)
    axis.set_xlabel("CLK rising edges after the one that raises CMPEN (10 MHz, 100 ns each)")
    axis.set_title(f"One trim, decisions dashed, CMPOUT sampled two clocks before each ({label})", fontsize=8)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["walk", "edge", "trim", "loop", "powerup", "corners", "timing"])
    parser.add_argument("folder", help="run folder, values.csv for corners, the bench's record for timing")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="the run, e.g. 'signoff sim walk, tt, schematic'")
    parser.add_argument("--start", type=float, default=1.29e-6)
    parser.add_argument("--stop", type=float, default=1.36e-6)
    parser.add_argument("--row", default="rise", help="corners: the row; powerup: the addressed row")
    args = parser.parse_args(argv)
    try:
        if args.kind == "walk":
            walk(args.folder, args.output, args.label)
        elif args.kind == "trim":
            trim(args.folder, args.output, args.label)
        elif args.kind == "loop":
            loop(args.folder, args.output, args.label)
        elif args.kind == "powerup":
            powerup(args.folder, args.output, args.label, int(args.row))
        elif args.kind == "timing":
            timing(args.folder, args.output, args.label)
        elif args.kind == "corners":
            corners(args.folder, args.output, args.label, args.row)
        else:
            edge(args.folder, args.output, args.label, args.start, args.stop)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
