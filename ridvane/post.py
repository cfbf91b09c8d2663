"""Figures from the data files that the benches write, printed as name = number."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, column, crossing, gain_margin, phase_margin, read_wrdata, settled_at,
                      unity_crossings, vector_margin)

ROWS = 16


def far(row, prefix="xarray"):
    return f"v({prefix}.w{row}_16)"


# SETTLED START

def settled_start(columns, until, band=0.005, low=0.1, regulated=(2.4, 2.6)):
    """Check that a record opens in the regulated, idle state, with every row deselected.

    The row benches start from an operating point, and a failed one falls back silently to a transient solution,
    so the stretch before EN rises must show a rail that neither moves nor sits outside regulation."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    lead = time < until
    if np.count_nonzero(lead) < 2:
        raise MeasureError(f"the record has no lead-in before {until:g} s")
    swing = np.max(rail[lead]) - np.min(rail[lead])
    if swing > band:
        raise MeasureError(f"the rail moves {swing * 1e3:.1f} mV before {until:g} s, so the record does not start settled")
    if not regulated[0] <= rail[0] <= regulated[1]:
        raise MeasureError(f"the rail starts at {rail[0]:.3f} V, outside {regulated[0]} to {regulated[1]} V")
    for row in range(ROWS):
        name = far(row)
        if name in columns and np.max(columns[name][lead]) > low * rail[0]:
            raise MeasureError(f"row {row} is not deselected before {until:g} s")


# WALK

def walk_errors(columns, start, step, rail_band=0.06, high=0.9, low=0.1):
    """Wrong wordline levels, third-row pulses and rail excursions of the address walk 0 to 15, then EN low."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    rows = [column(columns, far(row)) for row in range(ROWS)]
    if time[-1] < start + (ROWS + 1) * step * 0.999:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the walk does")
    idle = np.interp(start, time, rail)
    errors = []
    for index in range(ROWS + 1):
        begin, end = start + index * step, start + (index + 1) * step
        sample = end - 0.02 * step
        level = np.interp(sample, time, rail)
        selected = index if index < ROWS else None
        previous = index - 1 if index > 0 else None
        window = (time >= begin) & (time <= end)
        for row in range(ROWS):
            value = np.interp(sample, time, rows[row])
            if row == selected and value < high * level:
                errors.append(f"step {index}: row {row} at {value:.3f} V, under {high:.0%} of the rail")
            if row != selected and value > low * level:
                errors.append(f"step {index}: row {row} at {value:.3f} V, over {low:.0%} of the rail")
            if row not in (selected, previous) and np.max(rows[row][window]) > low * level:
                errors.append(f"step {index}: third row {row} pulsed to {np.max(rows[row][window]):.3f} V")
        excursion = np.max(np.abs(rail[window] - idle))
        if excursion > rail_band:
            errors.append(f"step {index}: rail {excursion * 1e3:.1f} mV from its idle {idle:.4f} V")
    return errors, idle


# WORDLINE EDGES

def parse_edges(text):
    """'7:8@1.2e-6,0:15@2.4e-6' as [(from_row, to_row, time)]."""
    edges = []
    for part in text.split(","):
        try:
            rows, when = part.split("@")
            before, after = rows.split(":")
            edges.append((int(before), int(after), float(when)))
        except ValueError:
            raise MeasureError(f"an edge is FROM:TO@TIME, not {part!r}") from None
    return edges


def wordline_figures(columns, edges, vdd, window, address_pins=("v(a0)", "v(a1)", "v(a2)", "v(a3)")):
    """Worst rise, glitch beside the rising row, droop and recovery over the edges."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    pins = [column(columns, name) for name in address_pins]
    rise, glitch, droop, recover = {}, {}, {}, {}
    for before, after, when in edges:
        # an edge that the bench repeats (with A3 late, say) keeps a figure of its own
        name = f"{before}to{after}"
        repeat = 2
        while name in rise:
            name = f"{before}to{after}_{repeat}"
            repeat += 1
        # the edge is the first address pin through half of VDD
        start = min(pins_crossing(time, pin, vdd / 2, when) for pin in pins)
        level = np.interp(start, time, rail)
        end = start + window
        span = (time >= start) & (time <= end)
        rise[name] = crossing(time, column(columns, far(after)), 0.9 * level, 1, start) - start
        beside = [row for row in (after - 1, after + 1) if 0 <= row < ROWS and row != before]
        glitch[name] = max(np.max(column(columns, far(row))[span]) for row in beside)
        droop[name] = level - np.min(rail[span])
        recover[name] = settled_at(time[span], rail[span], level, 0.02, start)
    return rise, glitch, droop, recover


def third_rows(columns, edges, vdd, window, low=0.1, address_pins=("v(a0)", "v(a1)", "v(a2)", "v(a3)")):
    """Rows other than the old and the new one that pass 10% of the rail after an edge."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    pins = [column(columns, name) for name in address_pins]
    found = []
    for before, after, when in edges:
        start = min(pins_crossing(time, pin, vdd / 2, when) for pin in pins)
        span = (time >= start) & (time <= start + window)
        level = np.interp(start, time, rail)
        for row in range(ROWS):
            peak = np.max(column(columns, far(row))[span])
            if row not in (before, after) and peak > low * level:
                found.append(f"edge {before} to {after}: row {row} reached {peak:.3f} V")
    return found


def pins_crossing(time, wave, level, near):
    """The crossing of an address pin, either way, nearest after `near` minus a little."""
    found = []
    for edge in (1, -1):
        try:
            found.append(crossing(time, wave, level, edge, near - 1e-9))
        except MeasureError:
            pass
    if not found:
        raise MeasureError(f"no address pin crossing near {near:g} s")
    return min(found)


# ALTERNATING ACCESSES

def access_figures(columns, start, access, count, first=6, second=5):
    """Rail sag below its value at `start`, and the lowest level of the selected row at the end of its access, in % of the rail."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    end = start + count * access
    if time[-1] < end:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the last access at {end:g} s")
    level = np.interp(start, time, rail)
    span = (time >= start) & (time <= end)
    sag = level - np.min(rail[span])
    lowest = np.inf
    for index in range(count):
        row = first if index % 2 == 0 else second
        sample = start + (index + 1) * access - 0.02 * access
        lowest = min(lowest, np.interp(sample, time, column(columns, far(row))) / np.interp(sample, time, rail))
    return sag, 100 * lowest


# RAIL STEPS

def hold_steps(columns, row, start, until, band=0.005, high=0.9):
    """Falls of a selected row's far end below 90% of the rail from `start` on, the highest rail and its level at `until`.

    The row must be selected and the rail still between `start` and `until`, the first step."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    wave = column(columns, far(row))
    if time[-1] <= until or not time[0] <= start < until:
        raise MeasureError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold the settled stretch from {start:g} to {until:g} s")
    lead = (time >= start) & (time <= until)
    swing = np.max(rail[lead]) - np.min(rail[lead])
    if swing > band:
        raise MeasureError(f"the rail moves {swing * 1e3:.1f} mV between {start:g} and {until:g} s, before the first step")
    judged = time >= start
    kept = wave[judged] >= high * rail[judged]
    if not kept[0]:
        raise MeasureError(f"row {row} is not selected at {start:g} s")
    falls = int(np.count_nonzero(kept[:-1] & ~kept[1:]))
    return falls, float(np.max(rail[judged])), float(np.interp(until, time, rail))


# START-UP

def startup_settle(columns, order, band=0.02, low=0.1):
    """Settle time from the later supply at 90% until the rail is within band of its end value and every row low.

    A supply that is up from the start of the record is ready at its start."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    supplies = [column(columns, "v(vdd)"), column(columns, "v(vddh)")]
    ready = max(time[0] if supply[0] >= 0.9 * supply[-1] else crossing(time, supply, 0.9 * supply[-1], 1)
                for supply in supplies)
    final = rail[-1]
    settled = settled_at(time, rail, final, band, ready)
    for row in range(ROWS):
        wave = column(columns, f"v(wl{row})")
        high = wave > low * np.maximum(rail, final)
        if high[-1]:
            raise MeasureError(f"row {row} of supply order {order} is still high at the end")
        late = np.nonzero(high & (time >= ready))[0]
        if len(late):
            settled = max(settled, time[late[-1] + 1] - ready)
    return settled


def powerup_peak(columns, order, row, high=0.9, low=0.1):
    """Highest level of any wordline through power-up with `row` addressed, which must end selected and alone."""
    final = column(columns, "v(vwl)")[-1]
    peak = -np.inf
    for other in range(ROWS):
        wave = column(columns, f"v(wl{other})")
        if other == row and wave[-1] < high * final:
            raise MeasureError(f"row {row} of supply order {order} is not selected at the end")
        if other != row and wave[-1] > low * final:
            raise MeasureError(f"row {other} of supply order {order} is still high at the end")
        peak = max(peak, float(np.max(wave)))
    return peak


STARTUP_ORDERS = ("hf", "lf")
POWERUP_ORDERS = ("ovr", "lfr")


# LOOP

LOOP_CODES = (0, 16, 31)


def loop_figures(folder, codes=LOOP_CODES):
    """Worst phase margin, gain margin and |1+L| over the trim codes of one load, from loop_CODE.dat."""
    found = {"pm_deg": [], "gm_db": [], "vm": []}
    crossings = 0
    for code in codes:
        columns = read_wrdata(Path(folder) / f"loop_{code}.dat")
        frequency, gain = column(columns, "frequency"), column(columns, "lg")
        found["pm_deg"].append(phase_margin(frequency, gain))
        found["vm"].append(vector_margin(frequency, gain))
        found_gain = gain_margin(frequency, gain)
        if found_gain is None:
            print(f"post loop: at code {code:05b} the phase never reaches -180 degrees up to {frequency[-1]:g} Hz, "
                  "so the gain margin is not measured", file=sys.stderr)
        else:
            found["gm_db"].append(found_gain)
        unity = unity_crossings(frequency, gain)
        crossings = max(crossings, len(unity))
        print(f"code {code:05b}: phase margin {found['pm_deg'][-1][0]:.1f} deg, "
              f"|1+L| {found['vm'][-1][0]:.3f} at {found['vm'][-1][1] / 1e6:.3g} MHz, "
              f"unity at {', '.join(f'{where / 1e6:.3g}' for where, _ in unity)} MHz", file=sys.stderr)
    figures = {}
    for name, at_name in (("pm_deg", "pm_at_mhz"), ("gm_db", "gm_at_mhz"), ("vm", "vm_at_mhz")):
        # a code without a gain margin leaves the figure out, so its row fails as unmeasured
        if len(found[name]) == len(codes):
            value, where = min(found[name])
            figures[name], figures[at_name] = value, where / 1e6
    figures["unity_crossings"] = crossings
    return figures


# REGULATOR

def value_at(sweep, wave, where):
    """The wave at a point of a rising sweep, interpolated; the point must lie inside the sweep."""
    sweep, wave = np.asarray(sweep, float), np.asarray(wave, float)
    if len(sweep) < 2 or np.any(np.diff(sweep) <= 0):
        raise MeasureError("the sweep needs two or more rising points")
    if not sweep[0] - 1e-12 * abs(sweep[0]) <= where <= sweep[-1] + 1e-12 * abs(sweep[-1]):
        raise MeasureError(f"{where:g} lies outside the sweep from {sweep[0]:g} to {sweep[-1]:g}")
    return float(np.interp(where, sweep, wave))


def regulation(sweep, rail, low, high):
    """Change of the rail from the sweep point low to high, over the change of the swept quantity."""
    return (value_at(sweep, rail, high) - value_at(sweep, rail, low)) / (high - low)


def rejection(frequency, output, source):
    """Rejection in dB (output over source, with its sign changed) at each point of a noise sweep."""
    frequency, output, source = (np.asarray(x, float) for x in (frequency, output, source))
    if np.any(output <= 0) or np.any(source <= 0):
        raise MeasureError("a noise density is zero or negative")
    return -20 * np.log10(output / source)


def rejection_at(frequency, rejected, where):
    """Rejection at one frequency, interpolated on log frequency."""
    return value_at(np.log10(frequency), rejected, np.log10(where))


def integrated_noise(frequency, density, low, high):
    """Rms of a noise density integrated from low to high, which must be points of the sweep."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(np.isclose(frequency, low, rtol=1e-6)) or not np.any(np.isclose(frequency, high, rtol=1e-6)):
        raise MeasureError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not hold both {low:g} and {high:g} Hz")
    # on a log sweep the integral of S df is that of S f over ln f
    return math.sqrt(np.trapezoid(density[inside] ** 2 * frequency[inside], np.log(frequency[inside])))


RESISTORS = {"string": ("n.xldo.xpass.xrtop.nr1", "n.xldo.xpass.xrbot.nr1"), "rhigh": ("n.xldo.xpass.xrd0.nr1",)}


def resistor_noise(path):
    """Integrated body thermal noise at the rail of the resistors that must make noise, from ngspice's summary."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    found = {}
    for kind, names in RESISTORS.items():
        for name in names:
            match = re.search(rf"^onoise_total_{re.escape(name)}_body thermal noise = (\S+)$", text, re.M)
            if not match:
                raise MeasureError(f"{path} has no thermal noise of {name}")
            value = float(match.group(1))
            if not value > 0:
                raise MeasureError(f"{name} makes no thermal noise at the rail, so resistor noise is off")
            found[kind] = found.get(kind, 0.0) + value
    return found


def regulator_figures(folder):
    load = read_wrdata(Path(folder) / "regulator_load.dat")
    line = read_wrdata(Path(folder) / "regulator_line.dat")
    noise = read_wrdata(Path(folder) / "regulator_noise.dat")
    frequency = column(noise, "frequency")
    output = column(noise, "onoise_spectrum")
    rejected = rejection(frequency, output, column(noise, "inoise_spectrum"))
    worst = int(np.argmin(rejected))
    resistor_noise(Path(folder) / "regulator_noise_total.txt")
    return {"load_mv_per_ma": regulation(column(load, "i-sweep"), column(load, "v(vwl)"), 0.0, 1e-3),
            "line_mv_per_v": regulation(column(line, "v-sweep"), column(line, "v(vwl)"), 3.0, 3.6) * 1e3,
            "psrr_10k_db": rejection_at(frequency, rejected, 1e4),
            "psrr_100k_db": rejection_at(frequency, rejected, 1e5),
            "psrr_1m_db": rejection_at(frequency, rejected, 1e6),
            "psrr_worst_db": float(rejected[worst]), "psrr_worst_mhz": float(frequency[worst]) / 1e6,
            "noise_uv": integrated_noise(frequency, output, 10.0, 10e6) * 1e6}


# RAIL STEPS

def parse_times(text, count=2):
    try:
        times = [float(part) for part in text.split(",")]
    except ValueError:
        raise MeasureError(f"{text!r} is not a list of times") from None
    if len(times) != count or times != sorted(times):
        raise MeasureError(f"{text!r} is not {count} times in order")
    return times


def parse_codes(text):
    """TIME:CODE,... with the code in binary, as 0.2e-6:11111."""
    changes = []
    for part in text.split(","):
        try:
            when, code = part.split(":")
            changes.append((float(when), int(code, 2)))
        except ValueError:
            raise MeasureError(f"code change {part!r} is not TIME:CODE with a binary code") from None
    if [when for when, _ in changes] != sorted(when for when, _ in changes):
        raise MeasureError("the code changes are not in time order")
    return changes


def settled_level(time, wave, until, window=100e-9, drift=1e-3):
    """Mean of the wave over the window before `until`; the wave must move less than `drift` in it."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= until - window) & (time < until)
    if inside.sum() < 2 or time[0] > until - window:
        raise MeasureError(f"the record holds no settled window before {until:g} s")
    moved = float(np.max(wave[inside]) - np.min(wave[inside]))
    if moved > drift:
        raise MeasureError(f"the rail moves {moved * 1e3:.2f} mV in the {window * 1e9:.0f} ns before {until:g} s, "
                           "so it has not settled")
    return float(np.mean(wave[inside]))


def step_response(time, wave, start, end, band):
    """(old, new, lowest, highest, settle): settled levels before start and end, extremes between, and the time
    from start after which the wave stays within band of the new level."""
    old, new = settled_level(time, wave, start), settled_level(time, wave, end)
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= start) & (time < end)
    settle = settled_at(time[inside], wave[inside], new, band, start)
    return old, new, float(np.min(wave[inside])), float(np.max(wave[inside])), settle


def code_change_figures(time, rail, changes, end, band=5e-3):
    """Worst excursion beyond the span of the settled old and new levels over every code change, and the longest
    time to within band of the new level."""
    worst, slowest = None, None
    bounds = [when for when, _ in changes] + [end]
    for index, (when, code) in enumerate(changes):
        old, new, lowest, highest, settle = step_response(time, rail, when, bounds[index + 1], band)
        beyond = max(highest - max(old, new), min(old, new) - lowest)
        print(f"code {code:05b} at {when * 1e6:.2f} us: {old:.4f} to {new:.4f} V, {beyond * 1e3:.1f} mV beyond, "
              f"within {band * 1e3:g} mV after {settle * 1e9:.0f} ns", file=sys.stderr)
        worst = beyond if worst is None else max(worst, beyond)
        slowest = settle if slowest is None else max(slowest, settle)
    return worst, slowest


def rail_step_figures(folder, changes, load, line, end):
    columns = read_wrdata(Path(folder) / "rail_steps.dat")
    time, rail = column(columns, "time"), column(columns, "v(vwl)")
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the record ends at {time[-1]:g} s, before {end:g} s")
    beyond, settle = code_change_figures(time, rail, changes, load[0])
    figures = {"code_change_mv": beyond * 1e3, "code_settle_ns": settle * 1e9}
    steps = {"load_on": (load[0], load[1], -1), "load_off": (load[1], line[0], 1),
             "vddh_step": (line[0], line[1], 0), "vddh_back": (line[1], end, 0)}
    for name, (start, stop, sign) in steps.items():
        old, _, lowest, highest, settle = step_response(time, rail, start, stop, 20e-3)
        # a load step is judged by its undershoot on and its overshoot off, a VDDH step by its larger excursion
        excursion = {-1: old - lowest, 1: highest - old, 0: max(old - lowest, highest - old)}[sign]
        figures[f"{name}_mv"], figures[f"{name}_ns"] = excursion * 1e3, settle * 1e9
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["walk", "wordline", "startup", "startup_row", "loop", "power", "regulator",
                                          "rail_steps", "hold_steps"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, help="walk: time of the first step; hold_steps: start of the judged record, s")
    parser.add_argument("--step", type=float, help="walk: step length; power: access length, s")
    parser.add_argument("--count", type=int, help="power: accesses judged")
    parser.add_argument("--edges", help="wordline: FROM:TO@TIME,...")
    parser.add_argument("--window", type=float, help="wordline: time after each edge that is judged, s")
    parser.add_argument("--row", type=int, help="startup_row: row addressed in the supply orders ovr and lfr; hold_steps: row selected")
    parser.add_argument("--until", type=float, help="hold_steps: time of the first step, which ends the settled lead-in, s")
    parser.add_argument("--lead", type=float, help="walk, wordline, power: end of the settled lead-in, when EN rises, s")
    parser.add_argument("--codes", help="rail_steps: code changes, TIME:CODE,...")
    parser.add_argument("--load", help="rail_steps: times of the load step on and off, s")
    parser.add_argument("--line", help="rail_steps: times of the VDDH step and its return, s")
    parser.add_argument("--end", type=float, help="rail_steps: end of the record, s")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        figures = run(args, folder, vdd)
    except MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(args, folder, vdd):
    if args.bench == "loop":
        return loop_figures(folder)
    if args.bench == "regulator":
        return regulator_figures(folder)
    if args.bench == "rail_steps":
        if not (args.codes and args.load and args.line and args.end):
            raise MeasureError("rail_steps needs --codes, --load, --line and --end")
        return rail_step_figures(folder, parse_codes(args.codes), parse_times(args.load), parse_times(args.line), args.end)
    figures = {}
    if args.bench in ("walk", "wordline", "power") and args.lead is None:
        raise MeasureError(f"{args.bench} needs --lead")
    if args.bench == "walk":
        if args.start is None or args.step is None:
            raise MeasureError("walk needs --start and --step")
        columns = read_wrdata(folder / "walk.dat")
        settled_start(columns, args.lead)
        errors, idle = walk_errors(columns, args.start, args.step)
        for line in errors:
            print(f"walk error: {line}", file=sys.stderr)
        figures |= {"errors": len(errors), "idle_rail_v": idle}
    elif args.bench == "wordline":
        if not args.edges or args.window is None:
            raise MeasureError("wordline needs --edges and --window")
        columns = read_wrdata(folder / "wordline.dat")
        edges = parse_edges(args.edges)
        settled_start(columns, args.lead)
        rise, glitch, droop, recover = wordline_figures(columns, edges, vdd, args.window)
        thirds = third_rows(columns, edges, vdd, args.window)
        for line in thirds:
            print(f"third row: {line}", file=sys.stderr)
        for name in rise:
            print(f"edge {name}: rise {rise[name] * 1e9:.3f} ns, glitch {glitch[name] * 1e3:.1f} mV, "
                  f"droop {droop[name] * 1e3:.1f} mV, recovery {recover[name] * 1e9:.1f} ns", file=sys.stderr)
        figures |= {"rise_ns": max(rise.values()) * 1e9, "glitch_mv": max(glitch.values()) * 1e3,
                    "droop_mv": max(droop.values()) * 1e3, "recover_ns": max(recover.values()) * 1e9,
                    "third_rows": len(thirds)}
    elif args.bench == "power":
        if args.start is None or args.step is None or not args.count:
            raise MeasureError("power needs --start, --step and --count")
        columns = read_wrdata(folder / "power.dat")
        settled_start(columns, args.lead)
        sag, lowest = access_figures(columns, args.start, args.step, args.count)
        figures |= {"sag_mv": sag * 1e3, "row_level_pct": lowest}
    elif args.bench == "startup":
        settle = [startup_settle(read_wrdata(folder / f"startup_{order}.dat"), order) for order in STARTUP_ORDERS]
        figures["settle_us"] = max(settle) * 1e6
    elif args.bench == "hold_steps":
        if args.row is None or args.start is None or args.until is None:
            raise MeasureError("hold_steps needs --row, --start and --until")
        columns = read_wrdata(folder / "hold_steps.dat")
        falls, peak, level = hold_steps(columns, args.row, args.start, args.until)
        figures |= {"row_falls": falls, "rail_peak_v": peak, "rail_level_v": level}
    elif args.bench == "startup_row":
        if args.row is None:
            raise MeasureError("startup_row needs --row")
        figures["wl_peak_v"] = max(powerup_peak(read_wrdata(folder / f"startup_{order}.dat"), order, args.row)
                                   for order in POWERUP_ORDERS)
    return figures


if __name__ == "__main__":
    sys.exit(main())
