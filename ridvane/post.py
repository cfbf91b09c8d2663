"""Figures from the data files that the benches write, printed as name = number."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, column, crossing, gain_margin, phase_margin, read_wrdata, settled_at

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
        name = f"{before}to{after}"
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

def rail_steps(columns, row, start, until, band=0.005, high=0.9):
    """Falls of a selected row's far end below 90% of the rail from `start` on, the highest rail and its level at `until`.

    The row must be selected and the rail still between `start` and `until`, the first step."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    wave = column(columns, far(row))
    if time[-1] <= until or not time[0] <= start < until:
        raise MeasureError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold the lead-in {start:g} to {until:g} s")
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

def startup_settle(columns, suffix, band=0.02, low=0.1):
    """Settle time from the later supply at 90% until the rail is within band of its end value and every row low.

    A supply that is up from the start of the record is ready at its start."""
    time = column(columns, "time")
    rail = column(columns, f"v(vwl_{suffix})")
    supplies = [column(columns, f"v(vdd_{suffix})"), column(columns, f"v(vddh_{suffix})")]
    ready = max(time[0] if supply[0] >= 0.9 * supply[-1] else crossing(time, supply, 0.9 * supply[-1], 1)
                for supply in supplies)
    final = rail[-1]
    settled = settled_at(time, rail, final, band, ready)
    for row in range(ROWS):
        wave = column(columns, f"v(wl{row}_{suffix})")
        high = wave > low * np.maximum(rail, final)
        if high[-1]:
            raise MeasureError(f"row {row} of supply order {suffix} is still high at the end")
        late = np.nonzero(high & (time >= ready))[0]
        if len(late):
            settled = max(settled, time[late[-1] + 1] - ready)
    return settled


def powerup_peak(columns, suffix, row, high=0.9, low=0.1):
    """Highest level of any wordline through power-up with `row` addressed, which must end selected and alone."""
    final = column(columns, f"v(vwl_{suffix})")[-1]
    peak = -np.inf
    for other in range(ROWS):
        wave = column(columns, f"v(wl{other}_{suffix})")
        if other == row and wave[-1] < high * final:
            raise MeasureError(f"row {row} of supply order {suffix} is not selected at the end")
        if other != row and wave[-1] > low * final:
            raise MeasureError(f"row {other} of supply order {suffix} is still high at the end")
        peak = max(peak, float(np.max(wave)))
    return peak


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["walk", "wordline", "startup", "startup_row", "loop", "power", "rail_step"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, help="walk: time of the first step; rail_step: start of the judged record, s")
    parser.add_argument("--step", type=float, help="walk: step length; power: access length, s")
    parser.add_argument("--count", type=int, help="power: accesses judged")
    parser.add_argument("--edges", help="wordline: FROM:TO@TIME,...")
    parser.add_argument("--more", default="", help="wordline: further edges judged for third rows only")
    parser.add_argument("--window", type=float, help="wordline: time after each edge that is judged, s")
    parser.add_argument("--row", type=int, help="startup_row: row addressed in the supply orders ovr and lfr; rail_step: row selected")
    parser.add_argument("--until", type=float, help="rail_step: time of the first step, which ends the settled lead-in, s")
    parser.add_argument("--lead", type=float, help="walk, wordline, power: end of the settled lead-in, when EN rises, s")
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
        columns = read_wrdata(folder / "loop.dat")
        frequency, gain = column(columns, "frequency"), column(columns, "lg")
        margin, unity = phase_margin(frequency, gain)
        figures = {"pm_deg": margin, "pm_at_mhz": unity / 1e6}
        worst_gain = gain_margin(frequency, gain)
        if worst_gain is None:
            # no figure, so the gain margin row fails as unmeasured rather than passing or reading zero
            print(f"post loop: the phase never reaches -180 degrees up to {frequency[-1]:g} Hz, "
                  "so the gain margin is not measured", file=sys.stderr)
        else:
            figures |= {"gm_db": worst_gain[0], "gm_at_mhz": worst_gain[1] / 1e6}
        return figures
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
        thirds = third_rows(columns, edges + (parse_edges(args.more) if args.more else []), vdd, args.window)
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
        columns = read_wrdata(folder / "startup.dat")
        orders = {suffix: startup_settle(columns, suffix) for suffix in ("hf", "lf")}
        figures["settle_us"] = max(orders.values()) * 1e6
    elif args.bench == "rail_step":
        if args.row is None or args.start is None or args.until is None:
            raise MeasureError("rail_step needs --row, --start and --until")
        columns = read_wrdata(folder / "rail_step.dat")
        falls, peak, level = rail_steps(columns, args.row, args.start, args.until)
        figures |= {"row_falls": falls, "rail_peak_v": peak, "rail_level_v": level}
    elif args.bench == "startup_row":
        if args.row is None:
            raise MeasureError("startup_row needs --row")
        columns = read_wrdata(folder / "startup.dat")
        figures["wl_peak_v"] = max(powerup_peak(columns, suffix, args.row) for suffix in ("ovr", "lfr"))
    return figures


if __name__ == "__main__":
    sys.exit(main())
