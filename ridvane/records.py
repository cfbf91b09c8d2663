"""Records outside CI: the rail at every trim code beside the model, and the trim over mismatch seeds."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, column, read_wrdata
from .model_bench import MODEL, comparator_trip

ROOT = Path(__file__).resolve().parents[1]
SEARCH_BENCH = ROOT / "model" / "ridvane_trim_search_tb.sv"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]
PLOTTED = ["slow_cold", "tt", "fast_hot"]
CODES = 32
MIDDLE = 16
TARGET = 2.5
PARAMETER = re.compile(r"^localparam real (\w+) = (\S+);$", re.M)
CODE_LINE = re.compile(r"^linearity_code (\d{5})( failed)?\s*$")
RAIL_LINE = re.compile(r"^rail = (\S+)\s*$")


# LINEARITY

def transistor_rails(log_text):
    """Rail by code from the linearity deck's log, with None for a code that it printed as failed."""
    rails = {}
    pending = None
    for raw in log_text.splitlines():
        line = raw.strip()
        found = CODE_LINE.match(line)
        if found:
            if pending is not None:
                raise MeasureError(f"code {pending} has no rail")
            code = int(found.group(1), 2)
            if found.group(2):
                rails[code] = None
            else:
                pending = code
            continue
        found = RAIL_LINE.match(line)
        if found and pending is not None:
            try:
                rails[pending] = float(found.group(1))
            except ValueError:
                raise MeasureError(f"the rail of code {pending} is not a number") from None
            pending = None
    if pending is not None:
        raise MeasureError(f"code {pending} has no rail")
    return rails


def model_rails(path):
    columns = read_wrdata(path)
    codes, rails = column(columns, "code"), column(columns, "rail_v")
    if sorted(codes.astype(int)) != list(range(CODES)):
        raise MeasureError(f"{path} does not hold the {CODES} codes")
    return {int(code): float(rail) for code, rail in zip(codes, rails)}


def linearity_figures(rails, model):
    """Steps, monotonicity and the model's largest distance from the transistors, in mV."""
    missing = [code for code in range(CODES) if rails.get(code) is None]
    if missing:
        raise MeasureError(f"no settled rail at code {', '.join(f'{code:05b}' for code in missing)}")
    levels = np.array([rails[code] for code in range(CODES)])
    steps = np.diff(levels) * 1e3
    distance = np.array([model[code] - rails[code] for code in range(CODES)]) * 1e3
    worst = int(np.argmax(np.abs(distance)))
    return {
        "lowest_v": levels[0], "highest_v": levels[-1],
        "largest_step_mv": float(np.max(steps)), "largest_at": int(np.argmax(steps)),
        "smallest_step_mv": float(np.min(steps)), "smallest_at": int(np.argmin(steps)),
        "not_rising": [code for code in range(CODES - 1) if steps[code] <= 0],
        "model_mv": float(distance[worst]), "model_at": worst,
    }


def read_linearity(runs):
    """Transistor rails, model rails and figures of every corner, or the reason that a corner has none."""
    corners = {}
    for corner in CORNERS:
        entry = {"rails": {}, "model": None, "figures": None, "failure": None}
        try:
            log = runs / "spec" / "linearity" / corner / "run.log"
            if not log.exists():
                raise MeasureError("the linearity run left no log")
            entry["rails"] = transistor_rails(log.read_text(errors="replace"))
            entry["model"] = model_rails(runs / "spec" / "model_blocks" / corner / "model_rail.dat")
            entry["figures"] = linearity_figures(entry["rails"], entry["model"])
        except MeasureError as error:
            entry["failure"] = str(error)
        corners[corner] = entry
    return corners


def step_name(code):
    return f"{code:05b} to {code + 1:05b}"


def linearity_text(corners):
    lines = [
        "Trim linearity",
        "==============",
        "",
        "The rail was simulated at every one of the 32 trim codes on settled operating points, at each corner",
        "of the sign-off, with the regulator and the trim comparator of the macro, and the idle rows standing",
        "in as 0.11 uA and 0.8 pF on the rail (benches/linearity.sp on benches/lib/trim_frame.sp,",
        "VREF 1.20 V). The regulator and the comparator are schematic. Beside it stands the rail of the real-number",
        "model, whose parameters come from the block runs of the model_blocks bench at the same corner (codes",
        "00000 and 11111, with the line and drift slopes at 10000). Both come from one ``make linearity``",
        "run, which calls ``signoff sim benches/records.toml linearity model_blocks`` at the five corners and",
        "then ``python3 -m ridvane.records linearity``, which wrote this page.",
        "",
        "Results",
        "-------",
        "",
    ]
    failed = [corner for corner, entry in corners.items() if entry["failure"]]
    if failed:
        lines += ["The record failed at " + ", ".join(failed) + ". The reasons are in the last table.", ""]
    else:
        lines += ["Every code settled at every corner.", ""]
    rising = [corner for corner, entry in corners.items() if entry["figures"] and entry["figures"]["not_rising"]]
    if rising:
        lines += ["The rail does not rise on every step at " + ", ".join(rising) + ".", ""]
    elif not failed:
        lines += ["The rail rises on every one of the 31 steps at every corner.", ""]
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Code 00000",
        "     - Code 11111",
        "     - Largest step",
        "     - Smallest step",
        "     - Steps that do not rise",
        "     - Model minus transistors, largest",
    ]
    for corner, entry in corners.items():
        figures = entry["figures"]
        if figures is None:
            lines += [f"   * - {corner}", "     - failed", "     -", "     -", "     -", "     -", "     -"]
            continue
        not_rising = ", ".join(step_name(code) for code in figures["not_rising"]) or "none"
        lines += [
            f"   * - {corner}",
            f"     - {figures['lowest_v']:.4f} V",
            f"     - {figures['highest_v']:.4f} V",
            f"     - {figures['largest_step_mv']:.2f} mV ({step_name(figures['largest_at'])})",
            f"     - {figures['smallest_step_mv']:.2f} mV ({step_name(figures['smallest_at'])})",
            f"     - {not_rising}",
            f"     - {figures['model_mv']:+.2f} mV at {figures['model_at']:05b}",
        ]
    lines += ["", ".. image:: linearity.png", "", "Rail by code", "------------", "",
              "Transistor rails in volts, from the same run.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Code"]
    lines += [f"     - {corner}" for corner in corners]
    for code in range(CODES):
        lines.append(f"   * - {code:05b}")
        for entry in corners.values():
            value = entry["rails"].get(code)
            lines.append(f"     - {value:.4f}" if value is not None else "     - failed")
    if failed:
        lines += ["", "Failures", "--------", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Reason"]
        for corner in failed:
            lines += [f"   * - {corner}", f"     - {corners[corner]['failure']}"]
    return "\n".join(lines) + "\n"


def linearity_plot(corners, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, color in zip(PLOTTED, ["tab:blue", "black", "tab:red"]):
        entry = corners[corner]
        codes = [code for code in range(CODES) if entry["rails"].get(code) is not None]
        axes.plot(codes, [entry["rails"][code] for code in codes], "o", markersize=3, color=color,
                  label=f"{corner}, transistors")
        if entry["model"]:
            axes.plot(range(CODES), [entry["model"][code] for code in range(CODES)], "-", linewidth=0.8,
                      color=color, label=f"{corner}, model")
    axes.axhline(TARGET, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("VWL (V)")
    axes.set_title("Rail against trim code (make linearity, schematic regulator and model)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


# MISMATCH

def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    values = {name: float(value) for name, value in PARAMETER.findall(text)}
    needed = ["VREF_V", "VDDH_V", "TEMPERATURE_C", "TOTAL", "BELOW0", "TRIP"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return values


def seed_figures(path, vdd):
    """Rail at code 10000 and comparator trip of one seed's run."""
    columns = read_wrdata(path)
    rails = column(columns, "v(vwl)")
    if np.max(rails) - np.min(rails) > 1e-5:
        raise MeasureError("the rail moves over the comparator sweep")
    if not 2.0 < rails[0] < 3.0:
        raise MeasureError(f"the rail is {rails[0]:.3f} V, out of regulation")
    return float(rails[0]), comparator_trip(columns, vdd)


def seed_offsets(rail, trip, parameters):
    """Loop offset that puts the model's rail at 10000 on the seed's, and the comparator's random part."""
    ratio = parameters["TOTAL"] / (parameters["BELOW0"] - MIDDLE)
    return rail / ratio - parameters["VREF_V"], trip - parameters["TRIP"]


def read_seeds(runs, samples, vdd):
    seeds, failures = {}, {}
    for sample in range(1, samples + 1):
        try:
            seeds[sample] = seed_figures(runs / "spec" / "trim_seed" / f"tt_sample_{sample}" / "trim_seed.dat", vdd)
        except MeasureError as error:
            failures[sample] = str(error)
    return seeds, failures


SEARCH_LINE = re.compile(r"^trimmed (\d+) (\d+) (\S+)$")


def model_search(folder, parameters_path, offsets):
    """The model's trim search for every seed: code and rail after the search."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ridvane_model_parameters.svh").write_text(Path(parameters_path).read_text())
    with open(folder / "trim_seeds.txt", "w") as seeds:
        for sample, (loop_offset, cmp_offset) in offsets.items():
            seeds.write(f"{sample} {loop_offset:.9e} {cmp_offset:.9e}\n")
    compiled = folder / "ridvane_trim_search.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "ridvane_trim_search_tb", "-o",
                            str(compiled), str(MODEL), str(SEARCH_BENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "done" not in result.stdout.split():
        raise MeasureError(f"the search bench did not finish: {result.stdout[-400:]}{result.stderr[-400:]}")
    found = {}
    for line in result.stdout.splitlines():
        match = SEARCH_LINE.match(line.strip())
        if match:
            found[int(match.group(1))] = (int(match.group(2)), float(match.group(3)))
    if sorted(found) != sorted(offsets):
        raise MeasureError(f"the search bench trimmed {len(found)} of {len(offsets)} seeds")
    return found


def mismatch_figures(trimmed):
    errors = np.array([rail - TARGET for _, rail in trimmed.values()]) * 1e3
    worst = max(trimmed, key=lambda sample: abs(trimmed[sample][1] - TARGET))
    return {"count": len(errors), "mean_mv": float(np.mean(errors)), "sigma_mv": float(np.std(errors, ddof=1)),
            "worst_mv": (trimmed[worst][1] - TARGET) * 1e3, "worst_sample": worst, "worst_code": trimmed[worst][0]}


def mismatch_text(figures, seeds, trimmed, failures, parameters, samples):
    untrimmed = np.array([rail for rail, _ in seeds.values()]) * 1e3 - TARGET * 1e3
    trips = np.array([trip for _, trip in seeds.values()]) * 1e3
    codes = sorted({code for code, _ in trimmed.values()})
    lines = [
        "Trim over mismatch seeds",
        "========================",
        "",
        f"The rail was trimmed for {samples} mismatch seeds at tt, 27 C and VDDH 3.3 V. Each seed's regulator",
        "and trim comparator were simulated on their own at code 10000, without the rows, whose idle",
        "current of about 0.1 uA against a string current of about 50 uA does not move the rail",
        "(benches/trim_seed.sp, schematic). That run gives the seed's rail at 10000 and the comparator's",
        "trip from a sweep of VTEST. The model then searches the five bits on settled points as the trim",
        "bench does, with the seed's loop offset set so that its rail at 10000 is the seed's, its",
        "comparator offset set from the seed's trip, and the string's total and LSB from the block runs",
        "of model_blocks at tt without mismatch. A mismatch of the string shows only in the rail at",
        "10000, so the other codes keep the nominal steps. All figures come from one ``make mismatch``",
        "run (``signoff sim benches/records.toml trim_seed --samples 300`` at tt, model_blocks at tt, and",
        "``python3 -m ridvane.records mismatch``, which wrote this page).",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Value",
        "   * - seeds trimmed",
        f"     - {figures['count']} of {samples}",
        "   * - trimmed rail minus 2.50 V, mean",
        f"     - {figures['mean_mv']:+.2f} mV",
        "   * - trimmed rail minus 2.50 V, sigma",
        f"     - {figures['sigma_mv']:.2f} mV",
        "   * - trimmed rail minus 2.50 V, worst",
        f"     - {figures['worst_mv']:+.2f} mV (sample {figures['worst_sample']}, code {figures['worst_code']:05b})",
        "   * - rail at 10000 before trim minus 2.50 V, mean and sigma",
        f"     - {np.mean(untrimmed):+.2f} mV, {np.std(untrimmed, ddof=1):.2f} mV",
        "   * - comparator trip above VTEST, mean and sigma",
        f"     - {np.mean(trips):.2f} mV, {np.std(trips, ddof=1):.2f} mV (nominal {parameters['TRIP'] * 1e3:.2f} mV)",
        "   * - codes stored",
        f"     - {', '.join(f'{code:05b}' for code in codes)}",
        "",
        "The limit of the specification is 20 mV at 27 C after trim.",
        "",
        ".. image:: mismatch.png",
    ]
    if failures:
        lines += ["", "Failures", "--------", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Sample", "     - Reason"]
        for sample, reason in failures.items():
            lines += [f"   * - {sample}", f"     - {reason}"]
    else:
        lines += ["", f"Every one of the {samples} seeds gave a settled rail and a trip inside the sweep."]
    return "\n".join(lines) + "\n"


def mismatch_plot(trimmed, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    errors = [(rail - TARGET) * 1e3 for _, rail in trimmed.values()]
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.hist(errors, bins=np.arange(-20, 20.5, 1.0), color="grey", edgecolor="black", linewidth=0.5)
    axes.set_xlabel("trimmed rail minus 2.50 V (mV)")
    axes.set_ylabel("seeds")
    axes.set_title(f"Trimmed rail over {len(errors)} seeds at tt (make mismatch, schematic blocks and model)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="record", required=True)
    linearity = commands.add_parser("linearity")
    linearity.add_argument("runs", type=Path)
    mismatch = commands.add_parser("mismatch")
    mismatch.add_argument("runs", type=Path, help="signoff sim output of trim_seed with samples")
    mismatch.add_argument("model_runs", type=Path, help="signoff sim output of model_blocks at tt")
    mismatch.add_argument("--samples", type=int, default=300)
    mismatch.add_argument("--vdd", type=float, default=1.2)
    for command in (linearity, mismatch):
        command.add_argument("--doc", type=Path, required=True)
        command.add_argument("--plot", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if args.record == "linearity":
            corners = read_linearity(args.runs)
            args.doc.write_text(linearity_text(corners))
            linearity_plot(corners, args.plot)
            failed = [corner for corner, entry in corners.items() if entry["failure"]]
            for corner in failed:
                print(f"records: linearity at {corner}: {corners[corner]['failure']}", file=sys.stderr)
            return 1 if failed else 0
        parameters_path = args.model_runs / "spec" / "model_blocks" / "tt" / "ridvane_model_parameters.svh"
        parameters = read_parameters(parameters_path)
        seeds, failures = read_seeds(args.runs, args.samples, args.vdd)
        if not seeds:
            raise MeasureError("no seed gave a rail and a trip")
        offsets = {sample: seed_offsets(rail, trip, parameters) for sample, (rail, trip) in seeds.items()}
        trimmed = model_search(args.runs / "search", parameters_path, offsets)
        figures = mismatch_figures(trimmed)
        args.doc.write_text(mismatch_text(figures, seeds, trimmed, failures, parameters, args.samples))
        mismatch_plot(trimmed, args.plot)
        for sample, reason in failures.items():
            print(f"records: sample {sample}: {reason}", file=sys.stderr)
        return 1 if failures else 0
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
