"""Characterisation of the whole macro outside CI: edge timing, access cycle, comparator, supply current, pins."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, column, crossing, read_wrdata
from .post import ROWS, far, parse_edges, settled_start


def edge_start(time, waves, level, near, window):
    """First crossing of `level`, either way, by any of the waves between just before `near` and `near + window`."""
    found = []
    for wave in waves:
        for edge in (1, -1):
            try:
                found.append(crossing(time, wave, level, edge, near - 1e-9))
            except MeasureError:
                pass
    found = [when for when in found if when <= near + window]
    if not found:
        raise MeasureError(f"no pin crosses {level:g} V within {window:g} s of {near:g} s")
    return min(found)


def delay_to(time, wave, level, edge, start, window, name):
    """Time from `start` until the wave crosses `level` in the direction `edge`, within the window."""
    try:
        when = crossing(time, wave, level, edge, start)
    except MeasureError:
        when = np.inf
    if when > start + window:
        raise MeasureError(f"{name} does not {'rise' if edge > 0 else 'fall'} through {level:.3f} V "
                           f"within {window:g} s of {start:g} s")
    return when - start


# EDGE TIMING

def parse_row_time(text):
    """'7@1e-6' as (7, 1e-6)."""
    try:
        row, when = text.split("@")
        return int(row), float(when)
    except ValueError:
        raise MeasureError(f"a row and its time are ROW@TIME, not {text!r}") from None


def edge_timing(columns, edges, enable_rise, enable_fall, vdd, window):
    """Rise of the new row and fall of the old one on each address edge, and a row's rise and fall on EN.

    Each time runs from the pin at VDD/2 to the far end at 90% (rise) or 10% (fall) of the rail at the pin's
    crossing. An address edge starts at the first of the four pins to cross."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    pins = [column(columns, f"v(a{bit})") for bit in range(4)]
    rise, fall = {}, {}
    for before, after, when in edges:
        name = f"{before}to{after}"
        if name in rise:
            raise MeasureError(f"the edge {before} to {after} is listed twice")
        start = edge_start(time, pins, vdd / 2, when, window)
        level = np.interp(start, time, rail)
        rise[name] = delay_to(time, column(columns, far(after)), 0.9 * level, 1, start, window, f"row {after}")
        fall[name] = delay_to(time, column(columns, far(before)), 0.1 * level, -1, start, window, f"row {before}")
    enable = column(columns, "v(en)")
    figures = {}
    for (row, when), edge, fraction, name in ((enable_rise, 1, 0.9, "en_rise"), (enable_fall, -1, 0.1, "en_fall")):
        start = delay_to(time, enable, vdd / 2, edge, when - 1e-9, window, "EN") + when - 1e-9
        level = np.interp(start, time, rail)
        figures[name] = delay_to(time, column(columns, far(row)), fraction * level, edge, start, window, f"row {row}")
    return rise, fall, figures


# ACCESS CYCLE

def parse_rows(text):
    """'4:11' as [4, 5, ..., 11]."""
    try:
        first, last = (int(part) for part in text.split(":"))
    except ValueError:
        raise MeasureError(f"rows are FIRST:LAST, not {text!r}") from None
    if not 0 <= first <= last < ROWS:
        raise MeasureError(f"rows {text} are not a rising range inside 0 to {ROWS - 1}")
    return list(range(first, last + 1))


def sequence_errors(columns, start, step, addresses, rail_band=0.06, high=0.9, low=0.1):
    """The walk bench's checks over any sequence of selected rows, then a step with EN low.

    After each step every row must be at its level (the selected one above 90% of the rail, every other one under
    10%), no row but the selected and the previous one may pass 10% during the step, and the rail must stay within
    60 mV of its level at the start. Returns the error lines and the rail's lowest and highest excursion from that
    level, each with the step in which it came."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    rows = [column(columns, far(row)) for row in range(ROWS)]
    sequence = list(addresses) + [None]
    if time[-1] < start + len(sequence) * step * 0.999:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before the walk does")
    idle = np.interp(start, time, rail)
    errors = []
    lowest, highest = (0.0, 0), (0.0, 0)
    for index, selected in enumerate(sequence):
        begin, end = start + index * step, start + (index + 1) * step
        sample = end - 0.02 * step
        level = np.interp(sample, time, rail)
        previous = sequence[index - 1] if index > 0 else None
        window = (time >= begin) & (time <= end)
        for row in range(ROWS):
            value = np.interp(sample, time, rows[row])
            if row == selected and value < high * level:
                errors.append(f"step {index}: row {row} at {value:.3f} V, under {high:.0%} of the rail")
            if row != selected and value > low * level:
                errors.append(f"step {index}: row {row} at {value:.3f} V, over {low:.0%} of the rail")
            if row not in (selected, previous) and np.max(rows[row][window]) > low * level:
                errors.append(f"step {index}: third row {row} pulsed to {np.max(rows[row][window]):.3f} V")
        low_here, high_here = np.min(rail[window]) - idle, np.max(rail[window]) - idle
        lowest = min(lowest, (low_here, index))
        highest = max(highest, (high_here, index))
        excursion = max(-low_here, high_here)
        if excursion > rail_band:
            errors.append(f"step {index}: rail {excursion * 1e3:.1f} mV from its idle {idle:.4f} V")
    return errors, {"lowest": lowest, "highest": highest}


def shortest_passing(candidates, passes):
    """Shortest step of a descending list that passes, by bisection, assuming every longer step passes too.

    `passes(step)` runs one walk. Returns the shortest passing step (None if even the first fails), the longest
    failing one (None if every step passes) and the steps that were run, in order."""
    steps = list(candidates)
    if not steps or any(later >= earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasureError("the steps must be given longest first, without repeats")
    passing, failing = -1, len(steps)
    tried = []
    while failing - passing > 1:
        middle = (passing + failing) // 2
        tried.append(steps[middle])
        if passes(steps[middle]):
            passing = middle
        else:
            failing = middle
    shortest = steps[passing] if passing >= 0 else None
    longest_failing = steps[failing] if failing < len(steps) else None
    return shortest, longest_failing, tried


# COMPARATOR

def comparator_trip(columns, vdd):
    """VTEST at which CMPOUT crosses VDD/2 in the sweep, and the rail minus that VTEST."""
    vtest = column(columns, "v(vtest)")
    output = column(columns, "v(cmpout)")
    rail = column(columns, "v(vwl)")
    if np.any(np.diff(vtest) <= 0):
        raise MeasureError("the trip sweep of VTEST does not rise")
    if output[0] < 0.9 * vdd or output[-1] > 0.1 * vdd:
        raise MeasureError("CMPOUT does not go from high to low over the trip sweep")
    trip = crossing(vtest, output, vdd / 2, -1)
    return trip, float(np.interp(trip, vtest, rail)) - trip


def comparator_timing(columns, trip, vdd, steps, enables):
    """Delay from VTEST through the trip to CMPOUT at VDD/2 on each step, and from CMPEN rising to CMPOUT valid.

    CMPOUT is valid once it has crossed VDD/2 for the last time before the next event; it must then sit on the side
    that VTEST against the trip calls for."""
    time = column(columns, "time")
    vtest = column(columns, "v(vtest)")
    output = column(columns, "v(cmpout)")
    enable = column(columns, "v(cmpen)")
    events = sorted(list(steps) + list(enables)) + [time[-1]]
    rise, fall, valid = [], [], {}
    for when in steps:
        following = events[events.index(when) + 1]
        before = np.interp(when - 1e-9, time, vtest)
        edge = 1 if before < trip else -1
        start = delay_to(time, vtest, trip, edge, when - 1e-9, following - when, "VTEST") + when - 1e-9
        delay = delay_to(time, output, vdd / 2, -edge, start, following - start, "CMPOUT")
        (fall if edge > 0 else rise).append(delay)
    for when in enables:
        following = events[events.index(when) + 1]
        start = delay_to(time, enable, vdd / 2, 1, when - 1e-9, following - when, "CMPEN") + when - 1e-9
        high = np.interp(start, time, vtest) < trip
        span = (time >= start) & (time <= following)
        above = output[span] > vdd / 2
        if above[-1] != high:
            raise MeasureError(f"CMPOUT is {'low' if high else 'high'} before the event after CMPEN rose at "
                               f"{when:g} s, against VTEST and the trip")
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if len(changes) == 0:
            settled = 0.0
        else:
            settled = crossing(time, output, vdd / 2, 1 if high else -1, time[span][changes[-1]]) - start
        valid["high" if high else "low"] = max(valid.get("high" if high else "low", 0.0), settled)
    if not rise or not fall:
        raise MeasureError("the steps do not cross the trip both ways")
    if set(valid) != {"high", "low"}:
        raise MeasureError("CMPEN must rise once with VTEST under the trip and once over it")
    return {"delay_rise": max(rise), "delay_fall": max(fall), "enable_high": valid["high"],
            "enable_low": valid["low"]}


# SUPPLY CURRENT

def parse_window(text):
    """'0.5e-6:1e-6' as (0.5e-6, 1e-6)."""
    try:
        begin, end = (float(part) for part in text.split(":"))
    except ValueError:
        raise MeasureError(f"a window is BEGIN:END, not {text!r}") from None
    if end <= begin:
        raise MeasureError(f"the window {text} ends before it begins")
    return begin, end


def average(time, wave, begin, end):
    """Mean of a wave over [begin, end] by the trapezoid rule on the simulator's own points."""
    if time[0] > begin or time[-1] < end:
        raise MeasureError(f"the record does not hold {begin:g} to {end:g} s")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (end - begin))


def settled_average(time, wave, begin, end, name, relative=0.02, absolute=10e-9):
    """Mean over the window, with the two halves agreeing to show that the state has settled."""
    middle = (begin + end) / 2
    first, second = average(time, wave, begin, middle), average(time, wave, middle, end)
    if abs(first - second) > max(relative * abs(first + second) / 2, absolute):
        raise MeasureError(f"{name} moves from {first:.4g} to {second:.4g} over {begin:g} to {end:g} s, "
                           "so the state has not settled")
    return (first + second) / 2


def supply_currents(columns, windows, bias_current, bias_shunt):
    """Current into VDD and into the macro's VDDH pin in each state, in A, and the current into IBIAS.

    The bench's IBIAS source and its shunt hang from VDDH, so they are taken off the VDDH source's current."""
    time = column(columns, "time")
    vdd_source = -column(columns, "i(vvdd)")
    vddh_source = -column(columns, "i(vvddh)")
    bias = bias_current + (column(columns, "v(vddh)") - column(columns, "v(ibias)")) / bias_shunt
    currents = {}
    for state, (begin, end) in windows.items():
        vdd = settled_average(time, vdd_source, begin, end, f"VDD current ({state})")
        vddh = settled_average(time, vddh_source - bias, begin, end, f"VDDH current ({state})")
        currents[state] = {"vdd": vdd, "vddh": vddh, "ibias": average(time, bias, begin, end)}
    return currents


def row_levels(columns, window, rows, selected, high=0.9, low=0.1):
    """Check that `selected` (or no row, if None) is the one row up over the whole window."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    span = (time >= window[0]) & (time <= window[1])
    for row in rows:
        wave = column(columns, far(row))[span]
        if row == selected and np.min(wave / rail[span]) < high:
            raise MeasureError(f"row {row} is not selected over {window[0]:g} to {window[1]:g} s")
        if row != selected and np.max(wave / rail[span]) > low:
            raise MeasureError(f"row {row} is not deselected over {window[0]:g} to {window[1]:g} s")


# PIN CAPACITANCE

PINS = ["a0", "a1", "a2", "a3", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "cmpen", "vtest"]
GROUPS = {"a": ["a0", "a1", "a2", "a3"], "en": ["en"], "trim": ["trim0", "trim1", "trim2", "trim3", "trim4"],
          "cmpen": ["cmpen"], "vtest": ["vtest"]}


def pin_edges(time, voltage, name):
    """Crossings of the middle of a pin's swing, each way."""
    low, high = float(np.min(voltage)), float(np.max(voltage))
    if high - low < 1e-3:
        raise MeasureError(f"pin {name} does not move")
    middle = (low + high) / 2
    above = voltage > middle
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (middle - voltage[index]) / (voltage[index + 1] - voltage[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def pin_capacitance(columns, pins, window, lead=1e-9):
    """Charge that each pin's source delivers over each of its edges, divided by the edge's swing, in F.

    The charge is taken from just before the edge to `window` after it, so it holds what the pin's inner nodes
    draw while they switch. Edges of different pins must be further apart than that."""
    time = column(columns, "time")
    edges = {pin: pin_edges(time, column(columns, f"v({pin})"), pin) for pin in pins}
    ordered = sorted(edge for values in edges.values() for edge in values)
    for earlier, later in zip(ordered, ordered[1:]):
        if later - earlier < window + 2 * lead:
            raise MeasureError(f"the edges at {earlier:g} and {later:g} s are too close to be told apart")
    found = {}
    for pin in pins:
        voltage = column(columns, f"v({pin})")
        delivered = -column(columns, f"i(vpin_{pin})")
        found[pin] = []
        for edge in edges[pin]:
            begin, end = edge - lead, edge + window
            swing = np.interp(end, time, voltage) - np.interp(begin, time, voltage)
            charge = average(time, delivered, begin, end) * (end - begin)
            capacitance = charge / swing
            if capacitance <= 0:
                raise MeasureError(f"pin {pin} gives back charge on its edge at {edge:g} s")
            found[pin].append((edge, capacitance))
    return {pin: max(value for _, value in values) for pin, values in found.items()}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["edges", "cycle", "comparator", "supply", "pins"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--lead", type=float, help="edges, cycle: end of the settled lead-in, when EN rises, s")
    parser.add_argument("--edges", help="edges: FROM:TO@TIME,...")
    parser.add_argument("--enable", help="edges: ROW@TIME of EN rising, then of EN falling; "
                                         "comparator: times of CMPEN rising")
    parser.add_argument("--window", type=float, help="edges: time judged after each edge; pins: charge window, s")
    parser.add_argument("--start", type=float, help="cycle: time of the first step, s")
    parser.add_argument("--rows", help="cycle: FIRST:LAST rows walked")
    parser.add_argument("--step", type=float, default=None, help="cycle: step length, s (else SIGNOFF_TSTEP)")
    parser.add_argument("--steps", help="comparator: times of the VTEST steps")
    parser.add_argument("--idle", help="supply: window with EN low")
    parser.add_argument("--selected", help="supply: window with row 5 selected and no access")
    parser.add_argument("--access", help="supply: window of whole cycles of rows 5 and 6 alternating")
    parser.add_argument("--trim", help="comparator: windows of settled CMPOUT with CMPEN high, for the current")
    parser.add_argument("--bias", type=float, default=5e-6, help="supply, comparator: the bench's IBIAS, A")
    parser.add_argument("--bias-shunt", type=float, default=100e6,
                        help="supply, comparator: the bench's shunt on IBIAS, ohm")
    parser.add_argument("--known", type=float, help="pins: the known capacitor, F")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    vddh = float(os.environ.get("SIGNOFF_VDDH", "3.3"))
    try:
        figures = run(args, folder, vdd, vddh)
    except MeasureError as error:
        print(f"characterise {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def need(args, *names):
    missing = [name for name in names if getattr(args, name) is None]
    if missing:
        raise MeasureError(f"{args.bench} needs " + ", ".join("--" + name.replace("_", "-") for name in missing))


def run(args, folder, vdd, vddh):
    if args.bench == "edges":
        need(args, "lead", "edges", "enable", "window")
        enables = [parse_row_time(part) for part in args.enable.split(",")]
        if len(enables) != 2:
            raise MeasureError("--enable takes the row of EN rising and the row of EN falling")
        columns = read_wrdata(folder / "edge_timing.dat")
        settled_start(columns, args.lead)
        rise, fall, enable = edge_timing(columns, parse_edges(args.edges), enables[0], enables[1], vdd, args.window)
        for name in rise:
            print(f"edge {name}: rise {rise[name] * 1e9:.3f} ns, fall {fall[name] * 1e9:.3f} ns", file=sys.stderr)
        return {"rise_ns": max(rise.values()) * 1e9, "fall_ns": max(fall.values()) * 1e9,
                "en_rise_ns": enable["en_rise"] * 1e9, "en_fall_ns": enable["en_fall"] * 1e9}
    if args.bench == "cycle":
        need(args, "lead", "start", "rows")
        step = args.step
        if step is None:
            text = os.environ.get("SIGNOFF_TSTEP")
            if text is None:
                raise MeasureError("cycle needs --step or SIGNOFF_TSTEP")
            step = spice_number(text)
        columns = read_wrdata(folder / "access_cycle.dat")
        settled_start(columns, args.lead)
        errors, rail = sequence_errors(columns, args.start, step, parse_rows(args.rows))
        for line in errors:
            print(f"walk error: {line}", file=sys.stderr)
        return {"errors": len(errors), "rail_low_mv": rail["lowest"][0] * 1e3, "rail_low_step": rail["lowest"][1],
                "rail_high_mv": rail["highest"][0] * 1e3, "rail_high_step": rail["highest"][1],
                "step_ns": step * 1e9}
    if args.bench == "comparator":
        need(args, "enable", "steps", "trim")
        trip, offset = comparator_trip(read_wrdata(folder / "comparator_trip.dat"), vdd)
        enables = [float(part) for part in args.enable.split(",")]
        steps = [float(part) for part in args.steps.split(",")]
        columns = read_wrdata(folder / "comparator_timing.dat")
        timing = comparator_timing(columns, trip, vdd, steps, enables)
        windows = {f"trim{index}": parse_window(part) for index, part in enumerate(args.trim.split(","))}
        currents = supply_currents(columns, windows, args.bias, args.bias_shunt)
        return {"trip_offset_mv": offset * 1e3, "delay_rise_ns": timing["delay_rise"] * 1e9,
                "delay_fall_ns": timing["delay_fall"] * 1e9, "enable_high_ns": timing["enable_high"] * 1e9,
                "enable_low_ns": timing["enable_low"] * 1e9,
                "enable_valid_ns": max(timing["enable_high"], timing["enable_low"]) * 1e9,
                "trim_vdd_ua": max(values["vdd"] for values in currents.values()) * 1e6,
                "trim_vddh_ua": max(values["vddh"] for values in currents.values()) * 1e6}
    if args.bench == "supply":
        need(args, "idle", "selected", "access")
        windows = {state: parse_window(getattr(args, state)) for state in ("idle", "selected", "access")}
        columns = read_wrdata(folder / "supply_current.dat")
        row_levels(columns, windows["idle"], (5, 6), None)
        row_levels(columns, windows["selected"], (5, 6), 5)
        currents = supply_currents(columns, windows, args.bias, args.bias_shunt)
        figures = {}
        for state, values in currents.items():
            figures[f"{state}_vdd_ua"] = values["vdd"] * 1e6
            figures[f"{state}_vddh_ua"] = values["vddh"] * 1e6
        figures["ibias_ua"] = currents["idle"]["ibias"] * 1e6
        access = currents["access"]
        figures["access_mw"] = (vdd * access["vdd"] + vddh * (access["vddh"] + access["ibias"])) * 1e3
        return figures
    need(args, "window", "known")
    columns = read_wrdata(folder / "pin_capacitance.dat")
    capacitance = pin_capacitance(columns, PINS + ["known"], args.window)
    known = capacitance.pop("known")
    if abs(known - args.known) > 0.02 * args.known:
        raise MeasureError(f"the known capacitor reads {known * 1e15:.2f} fF, not {args.known * 1e15:.2f} fF")
    figures = {f"{group}_ff": max(capacitance[pin] for pin in pins) * 1e15 for group, pins in GROUPS.items()}
    figures["known_ff"] = known * 1e15
    return figures


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """'30n' or '3e-8' as a float."""
    text = text.strip().lower()
    try:
        if text and text[-1] in SUFFIXES:
            return float(text[:-1]) * SUFFIXES[text[-1]]
        return float(text)
    except ValueError:
        raise MeasureError(f"{text!r} is not a number") from None


if __name__ == "__main__":
    sys.exit(main())
