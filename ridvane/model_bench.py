"""Real-number model of the macro: parameters from block runs at one corner, and its rise against the transistors."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, column, crossing, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "ridvane_model.sv"
MODEL_BENCH = ROOT / "model" / "ridvane_model_tb.sv"
STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VREF = 1.2
VTEST = 2.5
CODE_LOW, CODE_MIDDLE, CODE_HIGH = 0, 16, 31
RAIL_RANGE = (2.0, 3.0)
EDGE = 5e-9       # s, first edge of every transient
SECOND = 10e-9    # s, second edge of the address buffer run
STEADY = 1e-3     # V the rail may move before the first edge
TRIP_WINDOW = (2.47, 2.515)
LINES = [f"a{bit}{side}" for bit in range(4) for side in "tc"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


# DECKS

def deck_head(title, header, netlist, includes, stdcell=True):
    lines = [title, f".include {header}", f".include {netlist}"] + ([f".include {STDCELL}"] if stdcell else [])
    lines += [f".include {ROOT / path}" for path in includes]
    return "\n".join(lines) + "\n"


SUPPLIES = """
* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg
"""

TRIM_CODE = """
* TRIM CODE
vt0 t0_in 0 {t0}
vt1 t1_in 0 {t1}
vt2 t2_in 0 {t2}
vt3 t3_in 0 {t3}
vt4 t4_in 0 {t4}
xbuf_t0 trim0 t0_in vdd 0 sg13g2_buf_4
xbuf_t1 trim1 t1_in vdd 0 sg13g2_buf_4
xbuf_t2 trim2 t2_in vdd 0 sg13g2_buf_4
xbuf_t3 trim3 t3_in vdd 0 sg13g2_buf_4
xbuf_t4 trim4 t4_in vdd 0 sg13g2_buf_4
"""

# A failed operating point falls back silently to a transient one, so every record is checked for a settled
# start, and a failed analysis leaves its vectors missing, which the reading of its data file catches.
CONTROL_HEAD = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def trim_sources(code, vdd):
    return TRIM_CODE.format(**{f"t{bit}": vdd if code >> bit & 1 else 0 for bit in range(5)})


def set_code(code, vdd):
    return "\n".join(f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5))


def slice_deck(header, netlist, vdd, temp):
    """Slice alone at codes 00000 and 11111, then the divider and the comparator at 10000."""
    slice_waves = "v(vwl) v(xldo.fb) v(a0t) v(a0c) v(xarray.w1_16) v(xarray.w2_16)"
    other = 125.0 if temp == 27.0 else 27.0
    capacitance = " + ".join(f"@c.xldo.xcrail{plate}.c1[capacitance]" for plate in range(10))
    return deck_head(
        "Ridvane model block run: slice of four rows alone at two rail levels, divider and comparator",
        header, netlist, ["netlist/ridvane_ldo.spice", "build/bench/ridvane_array6.sp"],
    ) + SUPPLIES + trim_sources(CODE_LOW, vdd) + f"""
* TESTER LEVEL ON THE PAD
vtest vtest_source 0 {VTEST}
rtest vtest_source vtest 50
ctest vtest 0 0.3p
xpad vtest bondpad

* PREDECODED LINES
* Row 1 is selected at the operating point. At the edge A0T falls and A0C rises, so row 0 rises while its
* neighbour falls, as the new and the old row do in the macro.
va0t a0t_in 0 pwl(0 {{vdd}} {EDGE} {{vdd}} {EDGE + 100e-12} 0)
va0c a0c_in 0 pwl(0 0 {EDGE} 0 {EDGE + 100e-12} {{vdd}})
xbuf_a0t a0t a0t_in vdd 0 sg13g2_buf_4
xbuf_a0c a0c a0c_in vdd 0 sg13g2_buf_4
xbuf_a1t a1t 0 vdd 0 sg13g2_buf_4
xbuf_a1c a1c vdd vdd 0 sg13g2_buf_4
xbuf_a2 a2 vdd vdd 0 sg13g2_buf_4
xbuf_a3 a3 vdd vdd 0 sg13g2_buf_4
xbuf_hold hold 0 vdd 0 sg13g2_buf_4
xbuf_cmpen cmpen vdd vdd 0 sg13g2_buf_4

* REGULATOR, COMPARATOR, SLICE AND ARRAY
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
xcmp vdd vddh 0 nbias vwl vtest cmpen cmpout ridvane_cmp
xcmpload cmpout_load cmpout vdd 0 sg13g2_inv_1
xslice vdd vwl 0 a0t a0c a1t a1c a2 a3 hold wl0 wl1 wl2 wl3 ridvane_slice4
* Rows 0 and 3 have a quiet neighbour in the next slice, so the ladder has six rows, the outer two held low.
xarray 0 wl0 wl1 wl2 wl3 0 0 ridvane_array

.save {slice_waves} v(vtest) v(cmpout) @n.xldo.xpass.xmp.nsg13_hv_pmos[ids]
""" + CONTROL_HEAD + f"""
* LOW RAIL
tran 10p 15n 0 0.5n
wrdata slice_low.dat {slice_waves}
destroy all

* HIGH RAIL, WITH THE RAIL'S RECOVERY FROM THE ROW'S CHARGE
{set_code(CODE_HIGH, vdd)}
tran 10p 80n 0 0.5n
wrdata slice_high.dat {slice_waves}
destroy all

* MIDDLE CODE: VDDH AND TEMPERATURE
* The sweep starts at the corner's temperature, because an operating point at -40 C and slow process does not
* converge from scratch.
{set_code(CODE_MIDDLE, vdd)}
dc vvddh 3.0 3.6 0.3 temp {temp} {other} {other - temp}
wrdata divider.dat v(vwl)
destroy all

* MIDDLE CODE: COMPARATOR TRIP, STRING CURRENT AND RAIL CAPACITANCE
* Every analysis of this deck starts from a fresh operating point, so the trip is swept over a window that holds
* it at every corner rather than around an operating point of its own.
dc vtest {TRIP_WINDOW[0]} {TRIP_WINDOW[1]} 0.25m
wrdata comparator.dat v(vtest) v(cmpout) v(vwl) @n.xldo.xpass.xmp.nsg13_hv_pmos[ids]
let rail_capacitance = {capacitance}
echo "rail_capacitance_f = $&rail_capacitance"
.endc
.end
"""


def addrbuf_deck(header, netlist, vdd):
    """Address buffer with the four slices and the array on its lines, edges 0 to 15 and 15 to 0."""
    lines = " ".join(f"v(xrows.{line})" for line in LINES)
    waves = f"v(vwl) v(a0) v(a1) v(a2) v(a3) {lines} v(xarray.w0_16) v(xarray.w15_16)"
    address = f"pwl(0 0 {EDGE} 0 {EDGE + 100e-12} {{vdd}} {SECOND} {{vdd}} {SECOND + 100e-12} 0)"
    return deck_head(
        "Ridvane model block run: address buffer on its own load, edges 0 to 15 and 15 to 0",
        header, netlist, ["netlist/ridvane_rows.spice", "netlist/ridvane_ldo.spice", "benches/lib/ridvane_array.sp"],
    ) + SUPPLIES + trim_sources(CODE_MIDDLE, vdd) + f"""
* ADDRESS 0, 15, 0 WITH EN HIGH
va0 a0_in 0 {address}
va1 a1_in 0 {address}
va2 a2_in 0 {address}
va3 a3_in 0 {address}
xbuf_a0 a0 a0_in vdd 0 sg13g2_buf_4
xbuf_a1 a1 a1_in vdd 0 sg13g2_buf_4
xbuf_a2 a2 a2_in vdd 0 sg13g2_buf_4
xbuf_a3 a3 a3_in vdd 0 sg13g2_buf_4
xbuf_en en vdd vdd 0 sg13g2_buf_4

* REGULATOR, ROWS AND ARRAY
* The four slices and the wire loads of ridvane_rows are the address buffer's load.
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
xrows vdd vwl 0 a0 a1 a2 a3 en railok wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane_rows
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array

.save {waves}
""" + CONTROL_HEAD + f"""
tran 10p 14n 0 0.5n
wrdata addrbuf.dat {waves}
.endc
.end
"""


def macro_deck(header, netlist):
    """The whole macro in the wordline bench's frame, row 7 selected, edge 7 to 8."""
    waves = "v(vwl) v(a0) v(a1) v(a2) v(a3) v(xarray.w7_16) v(xarray.w8_16)"
    down = f"pwl(0 {{vdd}} {EDGE} {{vdd}} {EDGE + 100e-12} 0)"
    up = f"pwl(0 0 {EDGE} 0 {EDGE + 100e-12} {{vdd}})"
    return deck_head(
        "Ridvane model comparison: whole macro, edge 7 to 8 from a settled start", header, netlist,
        ["benches/lib/macro.sp"], stdcell=False,
    ) + f"""
* SUPPLIES
vvdd vdd 0 {{vdd}}
vvddh vddh 0 {{vddh}}

* UNTRIMMED CODE, COMPARATOR OFF, EN HIGH
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 {{vdd}}
vcmpen cmpen_in 0 0
ven en_in 0 {{vdd}}

* ADDRESS 7, THEN 8
va0 a0_in 0 {down}
va1 a1_in 0 {down}
va2 a2_in 0 {down}
va3 a3_in 0 {up}


.save {waves}
""" + CONTROL_HEAD + f"""
tran 10p 14n 0 0.5n
wrdata macro.dat {waves}
.endc
.end
"""


# RUNS

FAILURE = re.compile(r"^(Error|.*simulation\(s\) aborted|.*[Tt]imestep too small|.*doAnalyses)", re.M)

# ngspice falls back to a transient from zero when Newton and gmin stepping both fail, and that fallback can end
# without an error, so a run that needed it is refused like a failed one.
OP_FALLBACK = re.compile(r"^.*(Transient op started|operating point could not be simulated|Transient op failed)",
                         re.M)


def simulate(folder, name, text):
    """Run one deck in ngspice and return its log, or fail on any error or on an operating point that needed the
    transient fallback."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"model_bench: {name} run took {seconds:.1f} s of CPU", file=sys.stderr)
    report = log.read_text(errors="replace")
    fallback = OP_FALLBACK.search(report)
    if fallback:
        raise MeasureError(f"{name}: the operating point did not converge ({fallback.group(0).strip()}), see {log}")
    found = FAILURE.search(report)
    if result.returncode != 0 or found:
        reason = report[found.start():].splitlines()[0].strip() if found else f"exit {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}), see {log}")
    return report


def printed(report, names, source):
    """Values that a deck printed as name = number, each one present and finite."""
    values = {}
    for name, text in FIGURE.findall(report):
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{source}: {name} is not a number ({text})") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise MeasureError(f"{source}: a value is not finite")
    return {name: values[name] for name in names}


# MEASUREMENTS

def settled_before(time, rail, until, low=RAIL_RANGE[0], high=RAIL_RANGE[1], band=STEADY):
    """Rail at the start of a record, which must sit in regulation and stay still until the first edge."""
    lead = time < until
    if np.count_nonzero(lead) < 2:
        raise MeasureError(f"the record has no lead-in before {until:g} s")
    if not low <= rail[0] <= high:
        raise MeasureError(f"the rail starts at {rail[0]:.3f} V, outside {low} to {high} V")
    swing = np.max(rail[lead]) - np.min(rail[lead])
    if swing > band:
        raise MeasureError(f"the rail moves {swing * 1e3:.2f} mV before {until:g} s, so the start is not settled")
    return rail[0]


def row_state(wave, level, high, name):
    """A far end at the start of a record: above 90% of the rail if selected, else below 10%."""
    if high and wave[0] < 0.9 * level:
        raise MeasureError(f"{name} starts at {wave[0]:.3f} V, not selected")
    if not high and wave[0] > 0.1 * level:
        raise MeasureError(f"{name} starts at {wave[0]:.3f} V, not deselected")


def slice_delays(columns, vdd):
    """Rise of row 0 and fall of row 1 from their lines at VDD/2 at the slice pins, and the rail at the edge."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    rising, falling = column(columns, "v(xarray.w1_16)"), column(columns, "v(xarray.w2_16)")
    level = settled_before(time, rail, EDGE)
    row_state(rising, level, False, "row 0")
    row_state(falling, level, True, "row 1")
    on = crossing(time, column(columns, "v(a0c)"), vdd / 2, 1, EDGE)
    off = crossing(time, column(columns, "v(a0t)"), vdd / 2, -1, EDGE)
    rise = crossing(time, rising, 0.9 * np.interp(on, time, rail), 1, on) - on
    fall = crossing(time, falling, 0.1 * np.interp(off, time, rail), -1, off) - off
    feedback = column(columns, "v(xldo.fb)")[0]
    return {"level": level, "feedback": feedback, "rise": rise, "fall": fall}


def recovery_tau(columns, start=EDGE):
    """Time from the deepest droop after `start` until the rail's deficit falls to 1/e of it."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    level = np.interp(start, time, rail)
    after = time >= start
    deepest = np.argmin(np.where(after, rail, np.inf))
    droop = level - rail[deepest]
    if droop <= 0:
        raise MeasureError("the rail does not droop after the edge")
    target = level - droop / math.e
    recovered = crossing(time, rail, target, 1, time[deepest])
    return recovered - time[deepest], droop


def line_delays(columns, vdd):
    """Delay of every predecoded line from its address pin at VDD/2, rising and falling, over edges 0 to 15 and back."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    level = settled_before(time, rail, EDGE)
    row_state(column(columns, "v(xarray.w0_16)"), level, True, "row 0")
    row_state(column(columns, "v(xarray.w15_16)"), level, False, "row 15")
    delays = {}
    for bit in range(4):
        pin = column(columns, f"v(a{bit})")
        pin_up = crossing(time, pin, vdd / 2, 1, EDGE)
        pin_down = crossing(time, pin, vdd / 2, -1, SECOND)
        true, complement = column(columns, f"v(xrows.a{bit}t)"), column(columns, f"v(xrows.a{bit}c)")
        if true[0] > 0.1 * vdd or complement[0] < 0.9 * vdd:
            raise MeasureError(f"the lines of A{bit} do not start at address 0")
        delays[f"a{bit}t_rise"] = crossing(time, true, vdd / 2, 1, pin_up) - pin_up
        delays[f"a{bit}c_fall"] = crossing(time, complement, vdd / 2, -1, pin_up) - pin_up
        delays[f"a{bit}t_fall"] = crossing(time, true, vdd / 2, -1, pin_down) - pin_down
        delays[f"a{bit}c_rise"] = crossing(time, complement, vdd / 2, 1, pin_down) - pin_down
    return delays


def break_before_make(delays):
    """Least time from a predecoded line's fall to its complement's rise at VDD/2, over both edges of every bit."""
    gaps = []
    for bit in range(4):
        try:
            gaps.append(delays[f"a{bit}t_rise"] - delays[f"a{bit}c_fall"])
            gaps.append(delays[f"a{bit}c_rise"] - delays[f"a{bit}t_fall"])
        except KeyError as missing:
            raise MeasureError(f"no delay {missing.args[0]} of the address buffer") from None
    return min(gaps)


def macro_rise(columns, vdd, before=7, after=8):
    """Whole macro: first address pin at VDD/2 to the new row's far end at 90% of the rail at that moment."""
    time = column(columns, "time")
    rail = column(columns, "v(vwl)")
    level = settled_before(time, rail, EDGE)
    row_state(column(columns, f"v(xarray.w{before}_16)"), level, True, f"row {before}")
    row_state(column(columns, f"v(xarray.w{after}_16)"), level, False, f"row {after}")
    moving = [bit for bit in range(4) if (before ^ after) >> bit & 1]
    start = min(crossing(time, column(columns, f"v(a{bit})"), vdd / 2, 1 if after >> bit & 1 else -1, EDGE)
                for bit in moving)
    far_end = column(columns, f"v(xarray.w{after}_16)")
    return crossing(time, far_end, 0.9 * np.interp(start, time, rail), 1, start) - start


def comparator_trip(columns, vdd):
    """Rail minus VTEST at which CMPOUT crosses VDD/2, falling as VTEST rises over the sweep."""
    vtest = column(columns, "v(vtest)")
    output = column(columns, "v(cmpout)")
    rail = column(columns, "v(vwl)")
    if np.any(np.diff(vtest) <= 0):
        raise MeasureError("the comparator sweep does not rise")
    if output[0] < 0.9 * vdd or output[-1] > 0.1 * vdd:
        raise MeasureError("CMPOUT does not go from high to low over the comparator sweep")
    at = crossing(vtest, output, vdd / 2, -1)
    return float(np.interp(at, vtest, rail)) - at


def divider(low, high, line, drift, vddh, temp, vref=VREF):
    """Offset at FB, string total and the part under code 00000, in unit segments, from two codes.

    Each point is (code, rail, feedback) at the corner. The tap tree carries no current, so rail over feedback is
    the string's ratio total / (below0 - code), and the rail at 27 C and VDDH 3.3 V follows from the slopes."""
    (code_low, rail_low, feedback_low), (code_high, rail_high, feedback_high) = low, high
    if code_high <= code_low:
        raise MeasureError("the divider needs a higher code second")
    ratio_low, ratio_high = rail_low / feedback_low, rail_high / feedback_high
    if ratio_high <= ratio_low:
        raise MeasureError(f"the rail does not rise from code {code_low} to code {code_high}")
    total = (code_high - code_low) / (1 / ratio_low - 1 / ratio_high)
    below0 = code_low + total / ratio_low
    shift = line * (vddh - 3.3) + drift * (temp - 27.0)
    offset = ((rail_low - shift) / ratio_low + (rail_high - shift) / ratio_high) / 2 - vref
    return offset, total, below0


def slopes(rails, vddh, temp):
    """Rail change per volt of VDDH and per kelvin, from the sweep of VDDH 3.0, 3.3, 3.6 V inside two temperatures.

    The first temperature is the corner's, the second 27 C (125 C at a 27 C corner). The line is taken between
    3.3 V and the corner's VDDH at the corner's temperature (3.0 to 3.6 V where the corner has 3.3 V)."""
    rails = np.asarray(rails, float)
    if rails.shape != (6,) or not np.all(np.isfinite(rails)):
        raise MeasureError(f"the divider sweep has {rails.size} points, not 6")
    corner, other = rails[:3], rails[3:]
    supplies = [3.0, 3.3, 3.6]
    if abs(vddh - 3.3) < 1e-6:
        line = (corner[2] - corner[0]) / 0.6
    else:
        index = supplies.index(min(supplies, key=lambda value: abs(value - vddh)))
        line = (corner[index] - corner[1]) / (supplies[index] - 3.3)
    if temp == 27.0:
        drift = (other[1] - corner[1]) / (125.0 - 27.0)
    else:
        drift = (corner[1] - other[1]) / (temp - 27.0)
    return line, drift


def rise_figures(rises):
    """The model's worst rise over every edge between two rows, and its rise of the edge 7 to 8."""
    edges = {(first, second) for first in range(16) for second in range(16) if first != second}
    if set(rises) != edges:
        raise MeasureError(f"the model's rises cover {len(set(rises) & edges)} of the 240 edges")
    worst = max(rises, key=lambda edge: rises[edge])
    return {"rise_ns": rises[worst], "rise_worst_from": worst[0], "rise_worst_to": worst[1],
            "rise_model_ns": rises[(7, 8)]}


def rise_error_pct(model, transistors):
    if transistors <= 0 or model <= 0:
        raise MeasureError(f"a rise is not positive (model {model:g} ns, transistors {transistors:g} ns)")
    return 100.0 * abs(model - transistors) / transistors


# MODEL

def parameter_text(parameters, corner):
    lines = [f"// Written by python3 -m ridvane.model_bench from the block runs at {corner}."]
    lines += [f"localparam real {name} = {float(value)!r};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


MODEL_LINE = re.compile(r"^(rail|rise|third|third_rows|done|error)\b(.*)$")


def read_model_log(text):
    """Rails by code, rises by edge, the edge 7 to 8 and third rows from the model bench's log."""
    rails, rises, thirds, finished = {}, {}, None, False
    for raw in text.splitlines():
        found = MODEL_LINE.match(raw.strip())
        if not found:
            continue
        kind, words = found.group(1), found.group(2).split()
        try:
            if kind == "rail":
                rails[int(words[0])] = float(words[1])
            elif kind == "rise":
                rises[(int(words[0]), int(words[1]))] = float(words[2])
            elif kind == "third_rows":
                thirds = int(words[0])
            elif kind == "done":
                finished = True
            elif kind == "error":
                raise MeasureError(f"model bench: {' '.join(words)}")
        except (IndexError, ValueError):
            raise MeasureError(f"model bench: cannot read {raw.strip()!r}") from None
    if not finished or thirds is None:
        raise MeasureError("the model bench did not finish")
    if sorted(rails) != list(range(32)):
        raise MeasureError(f"the model bench gave the rail at {len(rails)} codes, not 32")
    if len(rises) != 16 * 15:
        raise MeasureError(f"the model bench gave {len(rises)} edges, not 240")
    if not all(math.isfinite(value) and value > 0 for value in rises.values()):
        raise MeasureError("a rise of the model is not a positive number")
    return rails, rises, thirds


def run_model(folder, parameters, corner):
    (folder / "ridvane_model_parameters.svh").write_text(parameter_text(parameters, corner))
    compiled = folder / "ridvane_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-s", "ridvane_model_tb", "-o", str(compiled),
                            str(MODEL), str(MODEL_BENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed: {build.stdout}{build.stderr}")
    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / "ridvane_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp failed with exit {result.returncode}")
    return read_model_log(result.stdout)


# BLOCK RUNS

def corner_conditions():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vddh, temp = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDH", "SIGNOFF_TEMP"))
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    except ValueError as error:
        raise MeasureError(f"a corner setting is not a number ({error})") from None
    return header, netlist, vdd, vddh, temp


def block_runs(folder, header, netlist, vdd, vddh, temp):
    """Parameters of the model from the slice, divider and comparator run and the address buffer run."""
    report = simulate(folder, "slice", slice_deck(header, netlist, vdd, temp))
    capacitance = printed(report, ["rail_capacitance_f"], "slice run")["rail_capacitance_f"]
    low = slice_delays(read_wrdata(folder / "slice_low.dat"), vdd)
    high_record = read_wrdata(folder / "slice_high.dat")
    high = slice_delays(high_record, vdd)
    tau, droop = recovery_tau(high_record)
    sweep = column(read_wrdata(folder / "divider.dat"), "v(vwl)")
    line, drift = slopes(sweep, vddh, temp)
    offset, total, below0 = divider((CODE_LOW, low["level"], low["feedback"]),
                                    (CODE_HIGH, high["level"], high["feedback"]), line, drift, vddh, temp)
    comparator = read_wrdata(folder / "comparator.dat")
    trip = comparator_trip(comparator, vdd)
    middle = column(comparator, "v(vwl)")[0]
    current = column(comparator, "@n.xldo.xpass.xmp.nsg13_hv_pmos[ids]")[0]
    # the comparator's sweep follows the temperature sweep, so it must find the corner's own rail again
    corner_rail = sweep[[3.0, 3.3, 3.6].index(min([3.0, 3.3, 3.6], key=lambda value: abs(value - vddh)))]
    if abs(middle - corner_rail) > 0.2e-3:
        raise MeasureError(f"the comparator sweep sees the rail at {middle:.5f} V, not the corner's {corner_rail:.5f} V")
    if current <= 0 or capacitance <= 0:
        raise MeasureError("the string current or the rail capacitance is not positive")

    simulate(folder, "addrbuf", addrbuf_deck(header, netlist, vdd))
    delays = line_delays(read_wrdata(folder / "addrbuf.dat"), vdd)

    parameters = {
        "VREF_V": VREF, "VDDH_V": vddh, "VTEST_V": VTEST, "TEMPERATURE_C": temp,
        "OFFSET": offset, "TOTAL": total, "BELOW0": below0, "LINE": line, "DRIFT": drift,
        "TAU_UP": tau * 1e9, "SLEW_DOWN": current / capacitance * 1e-9,
        "TRIP": trip,
    }
    for line_name in LINES:
        for edge in ("rise", "fall"):
            parameters[f"{line_name.upper()}_{edge.upper()}"] = delays[f"{line_name}_{edge}"] * 1e9
    parameters |= {"LEVEL_LOW": low["level"], "RISE_LOW": low["rise"] * 1e9, "FALL_LOW": low["fall"] * 1e9,
                   "LEVEL_HIGH": high["level"], "RISE_HIGH": high["rise"] * 1e9, "FALL_HIGH": high["fall"] * 1e9}
    figures = {
        "address_rise_ns": max(delays[f"{name}_rise"] for name in LINES) * 1e9,
        "bbm_gap_ns": break_before_make(delays) * 1e9,
        "slice_rise_low_ns": low["rise"] * 1e9, "slice_rise_high_ns": high["rise"] * 1e9,
        "rail_low_v": low["level"], "rail_high_v": high["level"], "rail_middle_v": middle,
        "droop_mv": droop * 1e3, "tau_up_ns": tau * 1e9, "trip_mv": trip * 1e3,
    }
    return parameters, figures


# COMMAND LINE

def measure(compare, folder, corner):
    header, netlist, vdd, vddh, temp = corner_conditions()
    parameters, figures = block_runs(folder, header, netlist, vdd, vddh, temp)
    rails, rises, thirds = run_model(folder, parameters, corner)
    if thirds:
        raise MeasureError(f"the model raised {thirds} third rows")
    with open(folder / "model_rail.dat", "w") as record:
        record.write("code rail_v\n")
        for code in range(32):
            record.write(f"{code} {rails[code]:.7f}\n")
    figures["divider_error_mv"] = (rails[CODE_MIDDLE] - figures["rail_middle_v"]) * 1e3
    figures["lsb_mv"] = (rails[CODE_MIDDLE + 1] - rails[CODE_MIDDLE]) * 1e3
    figures |= rise_figures(rises)
    if compare:
        simulate(folder, "macro", macro_deck(header, netlist))
        transistors = macro_rise(read_wrdata(folder / "macro.dat"), vdd) * 1e9
        figures["rise_transistors_ns"] = transistors
        figures["rise_err_pct"] = rise_error_pct(figures["rise_model_ns"], transistors)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["blocks", "compare"],
                        help="blocks: block runs and the model; compare: also the whole macro's edge 7 to 8")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    try:
        figures = measure(args.mode == "compare", Path(args.dir).resolve(), corner)
    except MeasureError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
