import math

import numpy as np
import pytest

from ridvane import model_bench
from ridvane.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"
VDD = 1.2
EDGE = model_bench.EDGE
SECOND = model_bench.SECOND


def ramp(time, start, length):
    return np.clip((time - start) / length, 0, 1)


# SLICE

def slice_record(rail=2.5, rise=1.8e-9, fall=1.2e-9, droop=0.0, tau=30e-9, selected_first=True):
    """Lines switch at EDGE in 0.1 ns; row 0's far end ramps up in 2 ns ending rise/0.9 after its line."""
    time = np.arange(0, 100e-9, 0.02e-9)
    line_mid = EDGE + 0.05e-9
    # a linear ramp of 2 ns reaches 90% at 1.8 ns, so it starts at line_mid + rise - 1.8 ns
    up = rail * ramp(time, line_mid + rise - 1.8e-9, 2e-9)
    # 10% on a 2 ns falling ramp is reached at 1.8 ns
    down = rail * (1 - ramp(time, line_mid + fall - 1.8e-9, 2e-9))
    deficit = np.where(time >= EDGE + 2e-9, droop * np.exp(-(time - EDGE - 2e-9) / tau), 0.0)
    columns = {
        "time": time,
        "v(vwl)": rail - deficit,
        "v(xldo.fb)": np.full_like(time, 1.2),
        "v(a0c)": VDD * ramp(time, EDGE, 0.1e-9),
        "v(a0t)": VDD * (1 - ramp(time, EDGE, 0.1e-9)),
        "v(xarray.w1_16)": up if selected_first else rail - up,
        "v(xarray.w2_16)": down,
    }
    return columns


def test_slice_known_rise_and_fall():
    found = model_bench.slice_delays(slice_record(rise=1.8e-9, fall=1.2e-9), VDD)
    assert found["rise"] == pytest.approx(1.8e-9, abs=0.02e-9)
    assert found["fall"] == pytest.approx(1.2e-9, abs=0.02e-9)
    assert found["level"] == pytest.approx(2.5)
    found = model_bench.slice_delays(slice_record(rise=3.6e-9, fall=0.6e-9), VDD)
    assert found["rise"] == pytest.approx(3.6e-9, abs=0.02e-9)
    assert found["fall"] == pytest.approx(0.6e-9, abs=0.02e-9)


def test_slice_row_up_before_the_edge_fails():
    with pytest.raises(MeasureError):
        model_bench.slice_delays(slice_record(selected_first=False), VDD)


def test_slice_moving_rail_before_the_edge_fails():
    record = slice_record()
    record["v(vwl)"] = record["v(vwl)"] - 0.002 * ramp(record["time"], 1e-9, 2e-9)
    with pytest.raises(MeasureError):
        model_bench.slice_delays(record, VDD)


def test_slice_missing_column_fails():
    record = slice_record()
    del record["v(xarray.w2_16)"]
    with pytest.raises(MeasureError):
        model_bench.slice_delays(record, VDD)


def test_recovery_time_constant():
    tau, droop = model_bench.recovery_tau(slice_record(droop=0.04, tau=30e-9))
    assert tau == pytest.approx(30e-9, rel=0.01)
    assert droop == pytest.approx(0.04, rel=0.01)
    tau, _ = model_bench.recovery_tau(slice_record(droop=0.04, tau=15e-9))
    assert tau == pytest.approx(15e-9, rel=0.01)


def test_recovery_without_droop_fails():
    with pytest.raises(MeasureError):
        model_bench.recovery_tau(slice_record(droop=0.0))


# ADDRESS BUFFER

def addrbuf_record(delays):
    """Address 0 to 15 at EDGE and back at SECOND; each line moves 0.1 ns after its delay from the pin."""
    time = np.arange(0, 14e-9, 0.01e-9)
    columns = {"time": time, "v(vwl)": np.full_like(time, 2.5)}
    columns["v(xarray.w0_16)"] = np.full_like(time, 2.5)
    columns["v(xarray.w15_16)"] = np.zeros_like(time)
    pin_up, pin_down = EDGE + 0.05e-9, SECOND + 0.05e-9
    for bit in range(4):
        columns[f"v(a{bit})"] = VDD * (ramp(time, EDGE, 0.1e-9) - ramp(time, SECOND, 0.1e-9))
        true = ramp(time, pin_up + delays[f"a{bit}t_rise"] - 0.05e-9, 0.1e-9)
        true -= ramp(time, pin_down + delays[f"a{bit}t_fall"] - 0.05e-9, 0.1e-9)
        complement = 1 - ramp(time, pin_up + delays[f"a{bit}c_fall"] - 0.05e-9, 0.1e-9)
        complement += ramp(time, pin_down + delays[f"a{bit}c_rise"] - 0.05e-9, 0.1e-9)
        columns[f"v(xrows.a{bit}t)"] = VDD * true
        columns[f"v(xrows.a{bit}c)"] = VDD * complement
    return columns


def known_line_delays():
    delays = {}
    for bit in range(4):
        delays |= {f"a{bit}t_rise": (0.9 + 0.05 * bit) * 1e-9, f"a{bit}t_fall": (0.35 + 0.01 * bit) * 1e-9,
                   f"a{bit}c_rise": (1.0 + 0.05 * bit) * 1e-9, f"a{bit}c_fall": (0.28 + 0.01 * bit) * 1e-9}
    return delays


def test_line_delays_known_answer():
    delays = known_line_delays()
    found = model_bench.line_delays(addrbuf_record(delays), VDD)
    assert set(found) == set(delays)
    for name, value in delays.items():
        assert found[name] == pytest.approx(value, abs=0.005e-9), name


def test_line_delays_swapped_lines_fail():
    record = addrbuf_record(known_line_delays())
    record["v(xrows.a2t)"], record["v(xrows.a2c)"] = record["v(xrows.a2c)"], record["v(xrows.a2t)"]
    with pytest.raises(MeasureError):
        model_bench.line_delays(record, VDD)


# WHOLE MACRO

def macro_record(rise, late_pin=None):
    time = np.arange(0, 14e-9, 0.01e-9)
    columns = {"time": time, "v(vwl)": np.full_like(time, 2.5)}
    for bit in range(4):
        start = EDGE + (0.2e-9 if bit == late_pin else 0.0)
        moving = ramp(time, start, 0.1e-9)
        columns[f"v(a{bit})"] = VDD * (moving if bit == 3 else 1 - moving)
    first = EDGE + 0.05e-9
    columns["v(xarray.w7_16)"] = 2.5 * (1 - ramp(time, first + 0.5e-9, 1e-9))
    columns["v(xarray.w8_16)"] = 2.5 * ramp(time, first + rise - 1.8e-9, 2e-9)
    return columns


def line_set(changed=None):
    delays = {}
    for bit in range(4):
        delays |= {f"a{bit}t_rise": 0.50e-9, f"a{bit}c_fall": 0.20e-9, f"a{bit}t_fall": 0.22e-9,
                   f"a{bit}c_rise": 0.55e-9}
    return delays | (changed or {})


@pytest.mark.parametrize("changed, gap", [({}, 0.30e-9), ({"a2c_fall": 0.45e-9}, 0.05e-9),
                                          ({"a0t_fall": 0.60e-9}, -0.05e-9), ({"a3t_rise": 0.30e-9}, 0.10e-9)])
def test_break_before_make_takes_the_least_gap(changed, gap):
    assert model_bench.break_before_make(line_set(changed)) == pytest.approx(gap)


def test_break_before_make_sign():
    # a true line that rises before its complement falls overlaps, so the gap is negative
    assert model_bench.break_before_make(line_set({"a1t_rise": 0.10e-9})) == pytest.approx(-0.10e-9)


def test_break_before_make_missing_line_fails():
    delays = line_set()
    del delays["a3c_rise"]
    with pytest.raises(MeasureError):
        model_bench.break_before_make(delays)


def test_macro_rise_known_answer():
    assert model_bench.macro_rise(macro_record(2.4e-9), VDD) == pytest.approx(2.4e-9, abs=0.01e-9)
    assert model_bench.macro_rise(macro_record(3.5e-9), VDD) == pytest.approx(3.5e-9, abs=0.01e-9)


def test_macro_rise_counts_from_the_first_pin():
    # A3 late by 0.2 ns does not move the start, which is the first pin through VDD/2
    assert model_bench.macro_rise(macro_record(2.4e-9, late_pin=3), VDD) == pytest.approx(2.4e-9, abs=0.01e-9)
    assert model_bench.macro_rise(macro_record(2.4e-9, late_pin=0), VDD) == pytest.approx(2.4e-9, abs=0.01e-9)


def test_macro_rise_without_selected_row_fails():
    record = macro_record(2.4e-9)
    record["v(xarray.w7_16)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        model_bench.macro_rise(record, VDD)


# COMPARATOR

def comparator_record(trip, rail=2.5, width=0.3e-3):
    vtest = np.arange(2.47, 2.515, 0.25e-3)
    output = VDD / 2 * (1 - np.tanh((vtest - (rail - trip)) / width))
    return {"v(vtest)": vtest, "v(cmpout)": output, "v(vwl)": np.full_like(vtest, rail)}


def test_comparator_trip_known_answer():
    assert model_bench.comparator_trip(comparator_record(7.75e-3), VDD) == pytest.approx(7.75e-3, abs=0.02e-3)
    assert model_bench.comparator_trip(comparator_record(15.5e-3), VDD) == pytest.approx(15.5e-3, abs=0.02e-3)
    assert model_bench.comparator_trip(comparator_record(-4e-3), VDD) == pytest.approx(-4e-3, abs=0.02e-3)


def test_comparator_outside_the_window_fails():
    with pytest.raises(MeasureError):
        model_bench.comparator_trip(comparator_record(60e-3), VDD)


def test_comparator_inverted_output_fails():
    record = comparator_record(7.75e-3)
    record["v(cmpout)"] = VDD - record["v(cmpout)"]
    with pytest.raises(MeasureError):
        model_bench.comparator_trip(record, VDD)


# DIVIDER

def rail(code, offset=0.003, total=336.0, below0=177.0, line=0.004, drift=5e-5, vddh=3.3, temp=27.0, vref=1.2):
    ratio = total / (below0 - code)
    return (vref + offset) * ratio + line * (vddh - 3.3) + drift * (temp - 27.0), ratio


def divider_points(vddh, temp, **shape):
    points = []
    for code in (0, 31):
        value, ratio = rail(code, vddh=vddh, temp=temp, **shape)
        # the feedback node sits at rail / ratio
        points.append((code, value, value / ratio))
    return points


@pytest.mark.parametrize("vddh, temp", [(3.3, 27.0), (3.0, 125.0), (3.6, -40.0)])
def test_divider_known_answer(vddh, temp):
    shape = {"offset": 0.003, "total": 336.0, "below0": 177.0, "line": 0.004, "drift": 5e-5}
    low, high = divider_points(vddh, temp, **shape)
    offset, total, below0 = model_bench.divider(low, high, shape["line"], shape["drift"], vddh, temp)
    assert total == pytest.approx(336.0, rel=1e-9)
    assert below0 == pytest.approx(177.0, rel=1e-9)
    assert offset == pytest.approx(0.003, abs=1e-9)


def test_divider_negative_offset():
    low, high = divider_points(3.3, 27.0, offset=-0.006, line=0.0, drift=0.0)
    offset, _, _ = model_bench.divider(low, high, 0.0, 0.0, 3.3, 27.0)
    assert offset == pytest.approx(-0.006, abs=1e-9)


def test_divider_codes_in_wrong_order_fail():
    low, high = divider_points(3.3, 27.0)
    with pytest.raises(MeasureError):
        model_bench.divider(high, low, 0.0, 0.0, 3.3, 27.0)


def sweep(line, drift, temp, vddh_corner):
    other = 125.0 if temp == 27.0 else 27.0
    return [2.5 + line * (supply - 3.3) + drift * (temperature - 27.0)
            for temperature in (temp, other) for supply in (3.0, 3.3, 3.6)]


@pytest.mark.parametrize("vddh, temp", [(3.3, 27.0), (3.0, 125.0), (3.6, -40.0)])
def test_slopes_known_answer(vddh, temp):
    line, drift = model_bench.slopes(sweep(0.004, 5e-5, temp, vddh), vddh, temp)
    assert line == pytest.approx(0.004, rel=1e-6)
    assert drift == pytest.approx(5e-5, rel=1e-6)
    line, drift = model_bench.slopes(sweep(-0.002, -8e-5, temp, vddh), vddh, temp)
    assert line == pytest.approx(-0.002, rel=1e-6)
    assert drift == pytest.approx(-8e-5, rel=1e-6)


def test_slopes_short_sweep_fails():
    with pytest.raises(MeasureError):
        model_bench.slopes([2.5, 2.5, 2.5, 2.5], 3.3, 27.0)


# COMPARISON

def test_rise_error_in_both_orders():
    assert model_bench.rise_error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model_bench.rise_error_pct(1.8, 2.0) == pytest.approx(10.0)
    assert model_bench.rise_error_pct(4.0, 2.0) == pytest.approx(100.0)
    assert model_bench.rise_error_pct(1.0, 2.0) == pytest.approx(50.0)


def test_rise_error_of_a_missing_rise_fails():
    with pytest.raises(MeasureError):
        model_bench.rise_error_pct(2.0, 0.0)


# MODEL LOG

def model_log(rises=None, drop=None):
    lines = [f"rail {code} {2.27 + 0.0155 * code:.7f} {int(code > 15)}" for code in range(32)]
    for first in range(16):
        for second in range(16):
            if first != second:
                value = (rises or {}).get((first, second), 2.0)
                lines.append(f"rise {first} {second} {value:.5f} 2.5000000")
    lines += ["third_rows 0", "done"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop))) + "\n"


def test_model_log_worst_in_both_orders():
    for slowest in [(0, 1), (15, 14)]:
        rails, rises, thirds = model_bench.read_model_log(model_log({slowest: 3.2, (7, 8): 2.4}))
        assert max(rises.values()) == pytest.approx(3.2)
        assert max(rises, key=rises.get) == slowest
        assert rises[(7, 8)] == pytest.approx(2.4)
        assert rails[16] == pytest.approx(2.27 + 0.0155 * 16)
        assert thirds == 0


def edge_rises(changed):
    rises = {(first, second): 2.0 for first in range(16) for second in range(16) if first != second}
    return rises | changed


@pytest.mark.parametrize("slowest", [(0, 1), (15, 14)])
@pytest.mark.parametrize("reverse", [False, True])
def test_rise_figures_take_the_worst_edge(slowest, reverse):
    rises = edge_rises({slowest: 3.2, (7, 8): 2.4, (8, 7): 2.9})
    if reverse:
        rises = dict(reversed(list(rises.items())))
    figures = model_bench.rise_figures(rises)
    assert figures["rise_ns"] == pytest.approx(3.2)
    assert (figures["rise_worst_from"], figures["rise_worst_to"]) == slowest
    assert figures["rise_model_ns"] == pytest.approx(2.4)


def test_rise_figures_from_the_log():
    rails, rises, thirds = model_bench.read_model_log(model_log({(15, 14): 3.2, (7, 8): 2.4}))
    figures = model_bench.rise_figures(rises)
    assert figures["rise_ns"] == pytest.approx(3.2)
    assert figures["rise_model_ns"] == pytest.approx(2.4)


def test_rise_figures_missing_edge_fails():
    rises = edge_rises({})
    del rises[(3, 12)]
    with pytest.raises(MeasureError):
        model_bench.rise_figures(rises)


def test_model_log_missing_code_fails():
    with pytest.raises(MeasureError):
        model_bench.read_model_log(model_log(drop="rail 31 "))


def test_model_log_unfinished_fails():
    with pytest.raises(MeasureError):
        model_bench.read_model_log(model_log(drop="done"))


def test_model_log_truncated_case_fails():
    with pytest.raises(MeasureError):
        model_bench.read_model_log((CASES / "model_truncated.txt").read_text())


def test_model_log_garbled_line_fails():
    with pytest.raises(MeasureError):
        model_bench.read_model_log(model_log().replace("rise 7 8 2.00000", "rise 7 8 2.0O000"))


def test_printed_values():
    report = "rail_capacitance_f = 4.98586e-11\nother = 1\n"
    assert model_bench.printed(report, ["rail_capacitance_f"], "deck") == {"rail_capacitance_f": 4.98586e-11}
    with pytest.raises(MeasureError):
        model_bench.printed(report, ["string_current_a"], "deck")
    with pytest.raises(MeasureError):
        model_bench.printed("rail_capacitance_f = nan\n", ["rail_capacitance_f"], "deck")


# MODEL IN ICARUS

def test_model_known_answer(tmp_path):
    """Rail from the divider formula, and rise 7 to 8 as the last new line's rise plus the row's delay at the rail."""
    parameters = {"VREF_V": 1.2, "VDDH_V": 3.0, "VTEST_V": 2.5, "TEMPERATURE_C": 125.0,
                  "OFFSET": 0.003, "TOTAL": 336.0, "BELOW0": 177.0, "LINE": 0.004, "DRIFT": 5e-5,
                  "TAU_UP": 30.0, "SLEW_DOWN": 0.9e-3, "TRIP": 7.5e-3}
    for bit in range(4):
        parameters |= {f"A{bit}T_RISE": 0.9 + 0.1 * bit, f"A{bit}T_FALL": 0.3,
                       f"A{bit}C_RISE": 1.0 + 0.1 * bit, f"A{bit}C_FALL": 0.3}
    parameters |= {"LEVEL_LOW": 2.25, "RISE_LOW": 2.4, "FALL_LOW": 1.6,
                   "LEVEL_HIGH": 2.75, "RISE_HIGH": 2.0, "FALL_HIGH": 1.4}
    rails, rises, thirds = model_bench.run_model(tmp_path, parameters, "a test corner")
    for code in (0, 16, 31):
        expected, _ = rail(code, vddh=3.0, temp=125.0)
        assert rails[code] == pytest.approx(expected, abs=2e-6)
    middle = rails[16]
    weight = (1 / middle - 1 / 2.75) / (1 / 2.25 - 1 / 2.75)
    row = 2.0 + weight * (2.4 - 2.0)
    # edge 7 to 8: A3T rises (1.2 ns), A0C, A1C, A2C rise (1.0, 1.1, 1.2 ns), so the last line is at 1.2 ns
    assert rises[(7, 8)] == pytest.approx(1.2 + row, abs=2e-3)
    # edge 8 to 15: only A0T to A2T rise (0.9 to 1.1 ns)
    assert rises[(8, 15)] == pytest.approx(1.1 + row, abs=2e-3)
    assert thirds == 0


def test_model_without_parameter_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.run_model(tmp_path, {"VREF_V": 1.2}, "a test corner")


def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDH", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["blocks", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF" in capsys.readouterr().err


# OPERATING POINTS

STUB = """#!/bin/sh
# Stand-in for ngspice: counts its runs; a deck that asks for 'fallback' reaches its operating point through the
# transient fallback and ends without an error, one that asks for 'unconverged' fails its operating point, one that
# asks for 'broken' fails otherwise, and any other prints one figure.
echo run >> runs.txt
if grep -q fallback "$2"; then
    echo 'Note: Transient op started'
    echo 'Note: Transient op finished successfully'
    echo 'answer = 42'
    exit 0
fi
if grep -q unconverged "$2"; then
    echo 'Error: The operating point could not be simulated successfully.'
    exit 1
fi
if grep -q broken "$2"; then
    echo 'Error: unknown subcircuit broken'
    exit 1
fi
echo 'Note: Starting dynamic gmin stepping'
echo 'Note: Dynamic gmin stepping completed'
echo 'answer = 42'
"""


@pytest.fixture
def stub_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stub = bin_dir / "ngspice"
    stub.write_text(STUB)
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{__import__('os').environ['PATH']}")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    return run_dir


def runs(folder):
    return (folder / "runs.txt").read_text().count("run")


def test_converged_operating_point_runs_once(stub_ngspice):
    report = model_bench.simulate(stub_ngspice, "deck", "title\n.end\n")
    assert "answer = 42" in report
    assert runs(stub_ngspice) == 1


def test_transient_fallback_fails_without_a_retry(stub_ngspice):
    with pytest.raises(MeasureError, match="operating point did not converge .*Transient op started"):
        model_bench.simulate(stub_ngspice, "deck", "title\n* fallback\n.end\n")
    assert runs(stub_ngspice) == 1


def test_failed_operating_point_fails(stub_ngspice):
    with pytest.raises(MeasureError, match="operating point"):
        model_bench.simulate(stub_ngspice, "deck", "title\n* unconverged\n.end\n")
    assert runs(stub_ngspice) == 1


def test_other_errors_fail(stub_ngspice):
    with pytest.raises(MeasureError, match="unknown subcircuit"):
        model_bench.simulate(stub_ngspice, "deck", "title\n* broken\n.end\n")
    assert runs(stub_ngspice) == 1


def test_block_decks_carry_no_shunt_and_no_solver_of_their_own():
    for deck in [model_bench.slice_deck("h", "n", 1.2, 27.0), model_bench.addrbuf_deck("h", "n", 1.2),
                 model_bench.macro_deck("h", "n")]:
        assert "rshunt" not in deck
        assert not [line for line in deck.splitlines() if line.startswith(".options")]
