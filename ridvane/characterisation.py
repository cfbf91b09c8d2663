"""Characterisation runs at the corners of the sign-off, and their record doc/characterisation.rst."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .characterise import shortest_passing, spice_number
from .measure import MeasureError

CONFIG = "benches/characterise.toml"
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]
BENCHES = ["edge_timing", "comparator_timing", "supply_current", "pin_capacitance"]
CYCLE = "access_cycle"
CYCLE_STEPS = ["100n", "50n", "30n", "20n", "15n", "10n"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
EXTRACTED = "* ridvane_slice4, extracted by Magic"
SCHEMATIC = ["ridvane_ota", "ridvane_pass", "ridvane_cmp", "ridvane_addrbuf"]


# RUNS

def run_signoff(arguments, cwd):
    """One signoff sim, with its exit status and the CPU seconds of it and every process under it."""
    process = subprocess.Popen(["signoff", "sim", *arguments], cwd=cwd, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, output


def run_folder(out, bench, corner, step=None):
    if step is None:
        return out / bench / corner, out / bench / corner / "spec" / bench / corner
    return out / bench / f"{corner}_{step}", out / bench / f"{corner}_{step}" / "spec" / bench / f"{corner}_tstep_{step}"


def one_run(out, bench, corner, root, step=None):
    top, _ = run_folder(out, bench, corner, step)
    arguments = [CONFIG, bench, "--corner", corner, "--out", str(top)]
    if step is not None:
        arguments += ["--at", f"tstep={step}"]
    status, cpu, output = run_signoff(arguments, root)
    top.mkdir(parents=True, exist_ok=True)
    (top / "signoff.log").write_text(output)
    return {"command": "signoff sim " + " ".join(arguments), "status": status, "cpu_s": round(cpu, 1)}


def cycle_search(out, corner, root):
    """Shortest walk step that passes at one corner, by bisection over CYCLE_STEPS."""
    runs = {}

    def passes(length):
        step = f"{length:g}n"
        runs[step] = one_run(out, CYCLE, corner, root, step)
        figures = read_figures(run_folder(out, CYCLE, corner, step)[1])
        runs[step]["figures"] = figures
        if runs[step]["status"] != 0 or "errors" not in figures:
            raise MeasureError(f"the walk at {step} failed to run at {corner}")
        return figures["errors"] == 0

    result = {"runs": runs}
    try:
        lengths = [spice_number(step) * 1e9 for step in CYCLE_STEPS]
        shortest, failing, tried = shortest_passing(lengths, passes)
        name = lambda length: None if length is None else f"{length:g}n"
        result |= {"shortest": name(shortest), "failing": name(failing), "tried": [name(length) for length in tried]}
    except MeasureError as error:
        result["failure"] = str(error)
    return result


def run_all(out, corners, jobs, root):
    """Every bench at every corner, two at a time; a run that fails is kept in the list with its status."""
    begin = time.time()
    out.mkdir(parents=True, exist_ok=True)
    (out / "runs.json").unlink(missing_ok=True)
    tasks = [(CYCLE, corner) for corner in corners] + [(bench, corner) for bench in BENCHES for corner in corners]

    def task(item):
        bench, corner = item
        if bench == CYCLE:
            return item, cycle_search(out, corner, root)
        return item, one_run(out, bench, corner, root)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(task, tasks))
    runs = {f"{bench}/{corner}": result for (bench, corner), result in results.items()}
    cpu = sum(result.get("cpu_s", 0) for result in runs.values())
    cpu += sum(run["cpu_s"] for result in runs.values() for run in result.get("runs", {}).values())
    summary = {"corners": corners, "jobs": jobs, "wall_s": round(time.time() - begin), "cpu_s": round(cpu, 1),
               "source": source(root), "runs": runs}
    (out / "runs.json").write_text(json.dumps(summary, indent=1))
    failed = [key for key, result in runs.items() if result.get("status", 0) != 0 or "failure" in result]
    return summary, failed


def source(root):
    """Commit of the worktree, and whether it held changes that were not committed."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None
    return {"commit": commit, "changed": bool(changed)}


# READING A RUN

def read_figures(folder):
    """Figures that a run's post printed as name = number, from its post.log; empty if it has none."""
    log = folder / "post.log"
    if not log.exists():
        return {}
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                raise MeasureError(f"{log}: {found.group(1)} is not a number ({found.group(2)})") from None
            if not math.isfinite(value):
                raise MeasureError(f"{log}: {found.group(1)} is not finite")
            figures[found.group(1)] = value
    return figures


def netlist_of(folder):
    """'extracted slice' if the run simulated the slice from its layout and the other blocks from schematics."""
    path = folder / "cells.spice"
    if not path.exists():
        raise MeasureError(f"{folder} has no cells.spice")
    text = path.read_text(errors="replace")
    if EXTRACTED not in text:
        raise MeasureError(f"{path} does not hold the extracted slice")
    missing = [cell for cell in SCHEMATIC if f".subckt {cell} " not in text]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return "extracted slice"


# FIGURES OF THE RECORD
# Each figure: its key, the bench and printed name it comes from, the condition, unit, digits and group.

FIGURES = [
    ("rise", "edge_timing", "rise_ns", "address edge to the new row's far end at 90% of the rail, worst of six edges",
     "ns", 3, "timing"),
    ("fall", "edge_timing", "fall_ns", "address edge to the deselected row's far end at 10% of the rail, worst of "
     "six edges", "ns", 3, "timing"),
    ("en_rise", "edge_timing", "en_rise_ns", "EN rising to the addressed row's far end at 90%, row 7", "ns", 3,
     "timing"),
    ("en_fall", "edge_timing", "en_fall_ns", "EN falling to the row's far end at 10%, row 6", "ns", 3, "timing"),
    ("cycle", CYCLE, "shortest", "shortest step of the walk over rows 4 to 11 that passes the walk's checks, of "
     + ", ".join(step.rstrip("n") for step in CYCLE_STEPS) + " ns", "ns", 0, "timing"),
    ("cmpout_rise", "comparator_timing", "delay_rise_ns", "VTEST stepped from 5 mV over to 5 mV under the trip "
     "point to CMPOUT rising at VDD/2, CMPEN high", "ns", 1, "timing"),
    ("cmpout_fall", "comparator_timing", "delay_fall_ns", "VTEST stepped from 5 mV under to 5 mV over the trip "
     "point to CMPOUT falling at VDD/2, CMPEN high", "ns", 1, "timing"),
    ("cmpen_valid_high", "comparator_timing", "enable_high_ns", "CMPEN rising to CMPOUT valid, rail 5 mV above "
     "the trip point", "ns", 1, "timing"),
    ("cmpen_valid_low", "comparator_timing", "enable_low_ns", "CMPEN rising to CMPOUT valid, rail 5 mV under "
     "the trip point (the end of the output's pulse)", "ns", 1, "timing"),
    ("trip_offset", "comparator_timing", "trip_offset_mv", "rail minus VTEST at the trip point, CMPEN high", "mV",
     2, "timing"),
    ("cap_a", "pin_capacitance", "a_ff", "A[3:0], greatest of the four pins and both edges, EN high", "fF", 1,
     "pins"),
    ("cap_en", "pin_capacitance", "en_ff", "EN, both edges, address 0", "fF", 1, "pins"),
    ("cap_trim", "pin_capacitance", "trim_ff", "TRIM[4:0], greatest of the five pins and both edges", "fF", 1,
     "pins"),
    ("cap_cmpen", "pin_capacitance", "cmpen_ff", "CMPEN, both edges", "fF", 1, "pins"),
    ("cap_vtest", "pin_capacitance", "vtest_ff", "VTEST stepped 2.50 to 2.55 V and back, with CMPEN low and "
     "high", "fF", 1, "pins"),
    ("idle_vdd", "supply_current", "idle_vdd_ua", "EN low, rows idle: VDD", "uA", 4, "current"),
    ("idle_vddh", "supply_current", "idle_vddh_ua", "EN low, rows idle: VDDH", "uA", 2, "current"),
    ("selected_vdd", "supply_current", "selected_vdd_ua", "EN high, row 5 selected, no access: VDD", "uA", 4,
     "current"),
    ("selected_vddh", "supply_current", "selected_vddh_ua", "EN high, row 5 selected, no access: VDDH", "uA", 2,
     "current"),
    ("access_vdd", "supply_current", "access_vdd_ua", "rows 5 and 6 alternating at 20 MHz: VDD", "uA", 2,
     "current"),
    ("access_vddh", "supply_current", "access_vddh_ua", "rows 5 and 6 alternating at 20 MHz: VDDH", "uA", 1,
     "current"),
    ("trim_vdd", "comparator_timing", "trim_vdd_ua", "EN low, CMPEN high, VTEST 5 mV either side of the trip "
     "point: VDD", "uA", 3, "current"),
    ("trim_vddh", "comparator_timing", "trim_vddh_ua", "EN low, CMPEN high, VTEST 5 mV either side of the trip "
     "point: VDDH", "uA", 2, "current"),
    ("ibias", "supply_current", "ibias_ua", "IBIAS, sunk by the macro in every state (the bench's 5 uA and its "
     "100 Mohm shunt)", "uA", 3, "current"),
    ("access_power", "supply_current", "access_mw", "power of rows 5 and 6 alternating at 20 MHz, IBIAS taken "
     "from VDDH as in the power bench", "mW", 3, "current"),
]


def corner_values(summary, out):
    """Value of every figure at every corner, None where its run failed, and the reasons of the failures."""
    values = {key: {} for key, *_ in FIGURES}
    failures = []
    for corner in summary["corners"]:
        figures = {}
        for bench in BENCHES:
            result = summary["runs"].get(f"{bench}/{corner}")
            folder = run_folder(out, bench, corner)[1]
            try:
                if result is None:
                    raise MeasureError("was not run")
                found = read_figures(folder)
                if result["status"] != 0 or not found:
                    raise MeasureError(f"failed (signoff sim exit {result['status']}), see {folder}")
                netlist_of(folder)
                figures[bench] = found
            except MeasureError as error:
                failures.append(f"{bench} at {corner}: {error}")
        search = summary["runs"].get(f"{CYCLE}/{corner}")
        if search is None or "failure" in search:
            failures.append(f"{CYCLE} at {corner}: {search['failure'] if search else 'was not run'}")
        else:
            for step in search["runs"]:
                try:
                    netlist_of(run_folder(out, CYCLE, corner, step)[1])
                except MeasureError as error:
                    failures.append(f"{CYCLE} at {corner}: {error}")
            # no step of the search passed: the cycle is longer than the longest step tried
            shortest = search["shortest"]
            figures[CYCLE] = {"shortest": spice_number(shortest) * 1e9 if shortest else math.inf}
        for key, bench, name, *_ in FIGURES:
            value = figures.get(bench, {}).get(name)
            values[key][corner] = value
            if bench in figures and name not in figures[bench] and bench != CYCLE:
                failures.append(f"{bench} at {corner}: no figure {name}")
    return values, failures


def spread(values, typical="tt"):
    """Least and greatest value with their corners, and the typical value; None where no corner has a value."""
    known = {corner: value for corner, value in values.items() if value is not None}
    if not known:
        return None
    least = min(known, key=lambda corner: known[corner])
    greatest = max(known, key=lambda corner: known[corner])
    return {"least": (known[least], least), "greatest": (known[greatest], greatest), "typical": known.get(typical)}


def number(value, digits):
    if value is None:
        return "failed"
    if value == math.inf:
        return f"over {spice_number(CYCLE_STEPS[0]) * 1e9:.0f}"
    return f"{value:.{digits}f}"


# RECORD

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return lines + [""]


def source_sentence(found):
    if not found:
        return "The commit that the runs were made on was not recorded."
    text = f"The runs were made on commit {found['commit']}"
    return text + (", with changes that were not committed." if found["changed"] else ".")


def lowest_sentence(summary):
    """Where the rail was lowest and highest in the walks of the search, which tells whether eight rows were enough."""
    walks = [run["figures"] for result in summary["runs"].values() if "tried" in result
             for run in result["runs"].values() if "rail_low_step" in run.get("figures", {})]
    if not walks:
        return "No walk of the search gave the rail's lowest point."
    latest = max(walk["rail_low_step"] for walk in walks)
    text = f"In every walk of the search the rail was lowest in step {latest:.0f} or earlier of the nine"
    if all(walk["rail_high_step"] == 8 for walk in walks):
        return text + " and highest in the last, with EN low, so the eight rows hold the rail's deepest sag."
    return text + "."


def record_text(summary, values, failures):
    corners = summary["corners"]
    lines = [
        ".. Generated by python3 -m ridvane.characterisation record from the runs of make characterise; "
        "do not edit by hand.",
        "",
        "Characterisation",
        "================",
        "",
        "These figures characterise the whole macro for its datasheet. No row of the specification judges them.",
        "Every figure comes from the macro ``ridvane`` simulated in ngspice with the regulator, the trim",
        "comparator, the trim shifters and the address buffer from their schematics with estimated wire loads,",
        "and the four slices of rows from the slice's extracted layout (capacitance only), as in the sign-off.",
        "The runs are ``signoff sim benches/characterise.toml``, which includes signoff/ridvane.toml, so its",
        "corners, models and extracted slice are applied exactly as in the sign-off. The corners are tt (tt,",
        "VDD 1.20 V, VDDH 3.3 V, 27 C), slow_hot and slow_cold (ss, 1.08 V, 3.0 V, 125 and -40 C), fast_hot and",
        "fast_cold (ff, 1.32 V, 3.6 V, 125 and -40 C). Each run uses one ngspice thread and the sign-off's fixed",
        "seed, and starts from an operating point with the supplies up and the code at 10000 (untrimmed).",
        "``make characterise`` runs them and ``python3 -m ridvane.characterisation record`` wrote this page.",
        source_sentence(summary.get("source")),
        "",
        "The benches drive the address, EN, TRIM and CMPEN through sg13g2_buf_4 with 100 ps edges, feed VREF",
        "through 10 kohm, sink 5 uA on IBIAS and load every wordline with the array's 16-segment ladder, as",
        "the sign-off's frame does (benches/lib/macro.sp). The pin capacitance bench drives the pins straight",
        "from ideal sources instead.",
        "",
    ]
    if failures:
        lines += ["Failed runs", "-----------", "", "These runs failed, so their figures are missing below:", ""]
        lines += [f"* {failure}" for failure in failures] + [""]
    groups = [("timing", "Timing"), ("current", "Supply current"), ("pins", "Pin capacitance")]
    notes = {
        "timing": [
            "Each delay starts where the pin crosses VDD/2 (the first address pin to cross, for an address edge),",
            "and ends where the row's far end crosses its share of the rail as it was at the start. The edges",
            "are 7 to 8, 8 to 0, 0 to 15, 15 to 0, 0 to 7 and 7 to 6, with EN raised with row 7 addressed and",
            "lowered with row 6 selected (bench edge_timing). The rise here is that of these six edges, beside",
            "the fall. The sign-off's rise row judges the wordline bench's edges, the ones with A3 late too.",
            "",
            *textwrap.wrap(
                "The access cycle is the shortest step at which a walk over rows 4 to 11 and then EN low passes "
                "the checks of the walk bench: after each step the selected row above 90% of the rail and every "
                "other row under 10%, no third row above 10% during a step, and the rail within 60 mV of its "
                "level before the walk (bench access_cycle). The eight rows hold the edge 7 to 8, on which every "
                "address bit moves. Steps of " + ", ".join(step.rstrip("n") for step in CYCLE_STEPS) + " ns were "
                "searched by bisection, at most three walks a corner, on the assumption that a walk which passes "
                "at one step also passes at every longer one. The walk bench itself steps every 100 ns. "
                + lowest_sentence(summary), 100),
            "",
            "The comparator bench finds VTEST's trip point in a DC sweep with CMPEN high, then steps VTEST 5 mV",
            "either side of it. A delay runs from VTEST crossing the trip point to CMPOUT at VDD/2. CMPOUT is",
            "valid after CMPEN rises once it has crossed VDD/2 for the last time (bench comparator_timing).",
            "",
        ],
        "current": [
            "Currents are averages over a settled window of each state, from VDD and from the macro's VDDH pin,",
            "and each window's two halves agree within 2% or 10 nA. The bench's IBIAS source hangs from VDDH, so",
            "its current is taken off the VDDH figure and given apart. The windows are 0.5 to 1.0 us (EN low),",
            "1.5 to 2.0 us (row 5 selected since 1.0 us) and 2.15 to 2.35 us (the fourth to seventh cycle of",
            "rows 6 and 5 alternating from 2.0 us, each access 25 ns) in bench supply_current. The trim's",
            "current comes from the comparator bench, with EN low and code 10000, as the greater of 2.5 to",
            "3.0 us (VTEST 5 mV over the trip point, CMPOUT low) and 3.5 to 4.0 us (5 mV under it, CMPOUT high).",
            "",
        ],
        "pins": [
            "The capacitance of a pin is the charge that an ideal voltage source delivers to it over a 200 ps",
            "edge and the 20 ns after it, divided by the edge's swing, so it holds the charge that the pin's inner",
            "nodes draw while they switch. Each pin moves alone, 50 ns after the one before, and the bench checks",
            "itself on an ideal 100 fF capacitor stepped in the same way (bench pin_capacitance). The address",
            "pins move with EN high, the TRIM pins with EN low, and the rail moves with each trim bit.",
            "",
        ],
    }
    for group, title in groups:
        lines += [title, "-" * len(title), ""] + notes[group]
        rows = []
        for key, bench, _, condition, unit, digits, figure_group in FIGURES:
            if figure_group != group:
                continue
            found = spread(values[key])
            if found is None:
                rows.append([key, condition, "failed", "failed", "failed", unit, bench])
                continue
            least, greatest = found["least"], found["greatest"]
            rows.append([key, condition, f"{number(least[0], digits)} ({least[1]})",
                         number(found["typical"], digits), f"{number(greatest[0], digits)} ({greatest[1]})",
                         unit, bench])
        # the datasheet includes each table between these comments
        lines += [f".. {group} table begins", ""]
        lines += table(["Figure", "Condition", "Least", "Typical (tt)", "Greatest", "Unit", "Run"], rows,
                       [14, 40, 12, 10, 12, 5, 14])
        lines += [f".. {group} table ends", ""]
    lines += ["At each corner", "--------------", ""]
    rows = []
    for key, _, _, _, unit, digits, _ in FIGURES:
        rows.append([key] + [number(values[key].get(corner), digits) for corner in corners] + [unit])
    lines += table(["Figure"] + corners + ["Unit"], rows)
    lines += cycle_text(summary)
    lines += cost_text(summary)
    return "\n".join(lines).rstrip() + "\n"


def cycle_text(summary):
    lines = ["Access cycle search", "-------------------", "",
             "Each walk of the search, in the order run, with the number of failed checks and the rail's lowest",
             "and highest excursion from its level before the walk, each with the step in which it came (step 0",
             "is EN rising with row 4, step 8 is EN low):", ""]
    rows = []
    for corner in summary["corners"]:
        search = summary["runs"].get(f"{CYCLE}/{corner}", {})
        for step in search.get("tried", []):
            run = search["runs"][step]
            figures = run.get("figures", {})
            if "errors" not in figures:
                rows.append([corner, step.replace("n", " ns"), "failed to run", "", "", f"{run['cpu_s']:.0f}"])
                continue
            rows.append([corner, step.replace("n", " ns"), f"{figures['errors']:.0f}",
                         f"{figures['rail_low_mv']:.1f} ({figures['rail_low_step']:.0f})",
                         f"{figures['rail_high_mv']:.1f} ({figures['rail_high_step']:.0f})", f"{run['cpu_s']:.0f}"])
        if "failure" in search:
            rows.append([corner, "", search["failure"], "", "", ""])
    return lines + table(["Corner", "Step", "Failed checks", "Rail lowest, mV", "Rail highest, mV", "CPU s"],
                         rows)


def cost_text(summary):
    lines = ["Runs and their cost", "-------------------", "",
             "Each run is one ``signoff sim`` of one bench at one corner, and its cost is the CPU time of that",
             "command and every process under it (the slice's extraction, ngspice and the measurement).",
             f"The whole target took {summary['cpu_s'] / 60:.1f} CPU minutes and {summary['wall_s'] / 60:.1f} "
             f"minutes of wall time with {summary['jobs']} runs at once.", ""]
    rows = []
    for bench in [CYCLE] + BENCHES:
        seconds = []
        for corner in summary["corners"]:
            result = summary["runs"].get(f"{bench}/{corner}", {})
            if bench == CYCLE:
                seconds += [run["cpu_s"] for run in result.get("runs", {}).values()]
            elif "cpu_s" in result:
                seconds.append(result["cpu_s"])
        command = f"signoff sim {CONFIG} {bench} --corner CORNER" + (" --at tstep=STEP" if bench == CYCLE else "")
        rows.append([bench, f"``{command}``", str(len(seconds)), f"{min(seconds, default=0):.0f}",
                     f"{max(seconds, default=0):.0f}", f"{sum(seconds) / 60:.1f}"])
    return lines + table(["Bench", "Command", "Runs", "Least CPU s", "Most CPU s", "CPU minutes"], rows)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", help="run every bench at every corner")
    run_parser.add_argument("--out", type=Path, default=Path("build/characterise"))
    run_parser.add_argument("--corners", default=",".join(CORNERS))
    run_parser.add_argument("-j", "--jobs", type=int, default=2)
    record_parser = commands.add_parser("record", help="write the record from the runs")
    record_parser.add_argument("runs", type=Path)
    record_parser.add_argument("--doc", type=Path, required=True)
    args = parser.parse_args(argv)
    root = Path.cwd()
    if args.command == "run":
        corners = args.corners.split(",")
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            print(f"characterisation: unknown corner {', '.join(unknown)}", file=sys.stderr)
            return 2
        summary, failed = run_all(args.out, corners, args.jobs, root)
        print(f"characterisation: {summary['cpu_s'] / 60:.1f} CPU minutes, {summary['wall_s']} s of wall time")
        for key in failed:
            print(f"characterisation: {key} failed", file=sys.stderr)
        return 1 if failed else 0
    try:
        summary = json.loads((args.runs / "runs.json").read_text())
    except (OSError, ValueError) as error:
        print(f"characterisation: cannot read the runs' list in {args.runs}: {error}", file=sys.stderr)
        return 1
    try:
        values, failures = corner_values(summary, args.runs)
    except MeasureError as error:
        print(f"characterisation: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(record_text(summary, values, failures))
    for failure in failures:
        print(f"characterisation: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
