import numpy as np
import pytest

from ridvane import characterise, post
from ridvane.measure import MeasureError

RAIL, VDD = 2.5, 1.2


def ramp(time, start, length):
    return np.clip((time - start) / length, 0, 1)


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# EDGE TIMING

def edge_columns(rise=2e-9, fall=3e-9, en_rise=2.5e-9, en_fall=1.5e-9):
    """EN up at 100 ns with row 7, edge 7 to 8 at 300 ns, EN down at 500 ns; rows ramp linearly over 1 ns."""
    time = np.arange(0, 700e-9, 0.02e-9)
    up = lambda when: ramp(time, when - 0.05e-9, 0.1e-9)
    columns = {"time": time, "v(vwl)": np.full_like(time, RAIL)}
    columns["v(en)"] = VDD * (up(100e-9) - up(500e-9))
    for bit in range(4):
        columns[f"v(a{bit})"] = VDD * (1 - up(300e-9)) if bit < 3 else VDD * up(300e-9)
    # a far end ramping over 1 ns passes 90% 0.9 ns after it starts and 10% 0.9 ns after it starts to fall
    columns["v(xarray.w7_16)"] = RAIL * (ramp(time, 100e-9 + en_rise - 0.9e-9, 1e-9)
                                         - ramp(time, 300e-9 + fall - 0.9e-9, 1e-9))
    columns["v(xarray.w8_16)"] = RAIL * (ramp(time, 300e-9 + rise - 0.9e-9, 1e-9)
                                         - ramp(time, 500e-9 + en_fall - 0.9e-9, 1e-9))
    return columns


def test_edge_timing_known_delays():
    rise, fall, enable = characterise.edge_timing(edge_columns(), [(7, 8, 300e-9)], (7, 100e-9), (8, 500e-9),
                                                  VDD, 150e-9)
    assert rise["7to8"] == pytest.approx(2e-9, abs=0.03e-9)
    assert fall["7to8"] == pytest.approx(3e-9, abs=0.03e-9)
    assert enable["en_rise"] == pytest.approx(2.5e-9, abs=0.03e-9)
    assert enable["en_fall"] == pytest.approx(1.5e-9, abs=0.03e-9)


def test_edge_timing_row_that_never_falls_fails():
    columns = edge_columns()
    columns["v(xarray.w7_16)"] = np.where(columns["time"] > 200e-9, RAIL, columns["v(xarray.w7_16)"])
    with pytest.raises(MeasureError):
        characterise.edge_timing(columns, [(7, 8, 300e-9)], (7, 100e-9), (8, 500e-9), VDD, 150e-9)


def test_edge_timing_without_address_edge_fails():
    columns = edge_columns()
    for bit in range(4):
        columns[f"v(a{bit})"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        characterise.edge_timing(columns, [(7, 8, 300e-9)], (7, 100e-9), (8, 500e-9), VDD, 150e-9)


def edges_main(tmp_path, columns, edges, enable):
    write_record(tmp_path / "edge_timing.dat", columns)
    return characterise.main(["edges", "--dir", str(tmp_path), "--lead", "90e-9", "--enable", enable,
                              "--edges", edges, "--window", "150e-9"])


def test_edges_command_prints_worst_in_either_order(tmp_path, capsys):
    # the edge 8 to 7 at 400 ns falls 4 ns after the pins; the worst fall must be 4 ns whichever edge comes first
    columns = edge_columns()
    time = columns["time"]
    up = lambda when: ramp(time, when - 0.05e-9, 0.1e-9)
    for bit in range(4):
        columns[f"v(a{bit})"] = VDD * (1 - up(300e-9) + up(400e-9)) if bit < 3 else VDD * (up(300e-9) - up(400e-9))
    columns["v(xarray.w8_16)"] = RAIL * (ramp(time, 301.1e-9, 1e-9) - ramp(time, 403.1e-9, 1e-9))
    columns["v(xarray.w7_16)"] = RAIL * (ramp(time, 101.6e-9, 1e-9) - ramp(time, 302.1e-9, 1e-9)
                                         + ramp(time, 401.1e-9, 1e-9) - ramp(time, 500.6e-9, 1e-9))
    for edges in ("7:8@300e-9,8:7@400e-9", "8:7@400e-9,7:8@300e-9"):
        assert edges_main(tmp_path, columns, edges, "7@100e-9,7@500e-9") == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["fall_ns"]) == pytest.approx(4.0, abs=0.03)
        assert float(printed["rise_ns"]) == pytest.approx(2.0, abs=0.03)


def test_edges_command_fails_on_garbled_record(tmp_path):
    (tmp_path / "edge_timing.dat").write_text("time v(vwl)\n0 2.5\n1e-9 oops\n")
    assert characterise.main(["edges", "--dir", str(tmp_path), "--lead", "90e-9", "--enable", "7@100e-9,8@500e-9",
                              "--edges", "7:8@300e-9", "--window", "150e-9"]) == 1


def test_edges_command_fails_on_missing_record(tmp_path):
    assert characterise.main(["edges", "--dir", str(tmp_path), "--lead", "90e-9", "--enable", "7@100e-9,8@500e-9",
                              "--edges", "7:8@300e-9", "--window", "150e-9"]) == 1


# ACCESS CYCLE

def walk_columns(rows, start, step, sag=0.0, sag_step=3, stuck=None, third=None):
    """An ideal walk over `rows`, then EN low: each row rises 2 ns into its step and falls 1 ns into the next."""
    time = np.arange(0, start + (len(rows) + 1.5) * step, min(0.5e-9, step / 20))
    columns = {"time": time, "v(vwl)": np.full_like(time, RAIL)}
    for row in range(16):
        columns[post.far(row)] = np.zeros_like(time)
    for index, row in enumerate(rows):
        on = (time > start + index * step + 2e-9) & (time < start + (index + 1) * step + 1e-9)
        if row != stuck:
            columns[post.far(row)] = np.where(on, RAIL, columns[post.far(row)])
    if third is not None:
        row, index = third
        pulse = (time > start + index * step + 3e-9) & (time < start + index * step + 4e-9)
        columns[post.far(row)] = np.where(pulse, 0.6, columns[post.far(row)])
    if sag:
        dip = (time > start + sag_step * step + 3e-9) & (time < start + sag_step * step + 6e-9)
        columns["v(vwl)"] = np.where(dip, RAIL - sag, RAIL)
    return columns


def test_sequence_errors_match_the_walk_bench_on_the_whole_walk():
    start, step = 1e-6, 200e-9
    for case in ({}, {"sag": 0.065}, {"stuck": 5}, {"third": (9, 4)}):
        columns = walk_columns(list(range(16)), start, step, **case)
        ours, _ = characterise.sequence_errors(columns, start, step, range(16))
        theirs, _ = post.walk_errors(columns, start, step)
        assert ours == theirs
        assert bool(ours) == bool(case)


def test_sequence_errors_short_walk():
    rows = list(range(4, 12))
    errors, rail = characterise.sequence_errors(walk_columns(rows, 1e-6, 30e-9, sag=0.055), 1e-6, 30e-9, rows)
    assert errors == [] and rail["lowest"] == (pytest.approx(-0.055), 3) and rail["highest"][0] == 0
    errors, rail = characterise.sequence_errors(walk_columns(rows, 1e-6, 30e-9, sag=0.065, sag_step=5), 1e-6,
                                                30e-9, rows)
    assert len(errors) == 1 and "step 5: rail" in errors[0] and rail["lowest"][1] == 5


def test_sequence_errors_rail_above_idle():
    rows = list(range(4, 12))
    errors, rail = characterise.sequence_errors(walk_columns(rows, 1e-6, 30e-9, sag=-0.065, sag_step=7), 1e-6,
                                                30e-9, rows)
    assert len(errors) == 1 and "step 7: rail" in errors[0]
    assert rail["highest"] == (pytest.approx(0.065), 7) and rail["lowest"][0] == 0


def test_sequence_errors_row_left_high_after_en_falls():
    rows = list(range(4, 12))
    columns = walk_columns(rows, 1e-6, 30e-9)
    late = columns["time"] > 1e-6 + 8 * 30e-9
    columns[post.far(11)] = np.where(late, RAIL, columns[post.far(11)])
    errors, _ = characterise.sequence_errors(columns, 1e-6, 30e-9, rows)
    assert any("row 11" in line for line in errors)


def test_sequence_errors_short_record_fails():
    rows = list(range(4, 12))
    columns = walk_columns(rows, 1e-6, 30e-9)
    cut = columns["time"] < 1e-6 + 5 * 30e-9
    with pytest.raises(MeasureError):
        characterise.sequence_errors({name: wave[cut] for name, wave in columns.items()}, 1e-6, 30e-9, rows)


def test_parse_rows():
    assert characterise.parse_rows("4:11") == list(range(4, 12))
    for text in ("11:4", "4-11", "0:16"):
        with pytest.raises(MeasureError):
            characterise.parse_rows(text)


CANDIDATES = [100, 50, 30, 20, 15, 10]


@pytest.mark.parametrize("threshold, shortest, failing", [(30, 30, 20), (10, 10, None), (100, 100, 50),
                                                          (200, None, 100), (15, 15, 10), (50, 50, 30)])
def test_shortest_passing(threshold, shortest, failing):
    tried = []

    def passes(step):
        tried.append(step)
        return step >= threshold

    found, longest_failing, order = characterise.shortest_passing(CANDIDATES, passes)
    assert (found, longest_failing) == (shortest, failing)
    assert order == tried and len(tried) <= 3


def test_shortest_passing_needs_descending_steps():
    with pytest.raises(MeasureError):
        characterise.shortest_passing([10, 20, 30], lambda step: True)
    with pytest.raises(MeasureError):
        characterise.shortest_passing([], lambda step: True)


def test_shortest_passing_stops_on_a_failed_run():
    def passes(step):
        raise MeasureError("the run failed")

    with pytest.raises(MeasureError):
        characterise.shortest_passing(CANDIDATES, passes)


def test_cycle_command_reads_the_step_from_signoff(tmp_path, capsys, monkeypatch):
    rows = list(range(4, 12))
    write_record(tmp_path / "access_cycle.dat", walk_columns(rows, 1e-6, 30e-9, sag=0.04))
    monkeypatch.setenv("SIGNOFF_TSTEP", "30n")
    assert characterise.main(["cycle", "--dir", str(tmp_path), "--lead", "1e-6", "--start", "1e-6",
                              "--rows", "4:11"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["errors"] == "0" and float(printed["step_ns"]) == pytest.approx(30)
    assert float(printed["rail_low_mv"]) == pytest.approx(-40, abs=0.01)
    assert float(printed["rail_low_step"]) == 3 and float(printed["rail_high_mv"]) == 0
    monkeypatch.delenv("SIGNOFF_TSTEP")
    assert characterise.main(["cycle", "--dir", str(tmp_path), "--lead", "1e-6", "--start", "1e-6",
                              "--rows", "4:11"]) == 1


def test_spice_number():
    assert characterise.spice_number("30n") == pytest.approx(30e-9)
    assert characterise.spice_number("1.5e-8") == pytest.approx(15e-9)
    with pytest.raises(MeasureError):
        characterise.spice_number("thirty")


# COMPARATOR

TRIP = 2.49


def comparator_columns(rise=100e-9, fall=60e-9, valid_high=50e-9, pulse=200e-9, end_state=None):
    """CMPEN up at 1 us (VTEST under the trip), VTEST over the trip at 2 us, under at 3 us, CMPEN down at 4 us and
    up at 4.5 us with VTEST over the trip, where CMPOUT pulses before it settles low."""
    time = np.arange(0, 5.5e-6, 1e-9)
    step = lambda when: ramp(time, when - 0.5e-9, 1e-9)
    vtest = TRIP - 0.005 + 0.01 * (step(2e-6) - step(3e-6) + step(3.9e-6))
    enable = VDD * (step(1e-6) - step(4e-6) + step(4.5e-6))
    output = VDD * (step(1e-6 + valid_high) - step(2e-6 + fall) + step(3e-6 + rise) - step(4e-6)
                    + step(4.5e-6 + 20e-9) - step(4.5e-6 + pulse))
    if end_state == "high":
        output = np.where(time > 5e-6, VDD, output)
    return {"time": time, "v(vwl)": np.full_like(time, 2.5), "v(vtest)": vtest, "v(cmpen)": enable,
            "v(cmpout)": output}


def test_comparator_known_delays():
    timing = characterise.comparator_timing(comparator_columns(), TRIP, VDD, [2e-6, 3e-6], [1e-6, 4.5e-6])
    assert timing["delay_rise"] == pytest.approx(100e-9, abs=1.5e-9)
    assert timing["delay_fall"] == pytest.approx(60e-9, abs=1.5e-9)
    assert timing["enable_high"] == pytest.approx(50e-9, abs=1.5e-9)
    assert timing["enable_low"] == pytest.approx(200e-9, abs=1.5e-9)


def test_comparator_delays_swapped():
    timing = characterise.comparator_timing(comparator_columns(rise=60e-9, fall=100e-9), TRIP, VDD,
                                            [3e-6, 2e-6], [4.5e-6, 1e-6])
    assert timing["delay_rise"] == pytest.approx(60e-9, abs=1.5e-9)
    assert timing["delay_fall"] == pytest.approx(100e-9, abs=1.5e-9)


def test_comparator_wrong_final_state_fails():
    with pytest.raises(MeasureError):
        characterise.comparator_timing(comparator_columns(end_state="high"), TRIP, VDD, [2e-6, 3e-6],
                                       [1e-6, 4.5e-6])


def test_comparator_trip_sweep():
    vtest = np.linspace(2.48, 2.50, 201)
    output = np.where(vtest < 2.4931, VDD, 0.0)
    rail = np.full_like(vtest, 2.5012)
    trip, offset = characterise.comparator_trip({"v(vtest)": vtest, "v(cmpout)": output, "v(vwl)": rail}, VDD)
    assert trip == pytest.approx(2.4931, abs=1e-4)
    assert offset == pytest.approx(0.0081, abs=1e-4)
    with pytest.raises(MeasureError):
        characterise.comparator_trip({"v(vtest)": vtest, "v(cmpout)": VDD - output, "v(vwl)": rail}, VDD)


# SUPPLY CURRENT

def supply_columns(drift=0.0):
    """VDD 2 uA, macro VDDH 50 uA, then 3 uA and 300 uA of 20 MHz pulses averaging 150 uA; IBIAS 5 uA beside."""
    time = np.arange(0, 3e-6, 0.5e-9)
    vddh_node = np.full_like(time, 3.3)
    ibias_node = np.full_like(time, 1.3)
    shunt = (3.3 - 1.3) / 100e6
    pulses = np.where((time % 50e-9) < 25e-9, 300e-6, 0.0)
    macro_vddh = np.where(time < 1e-6, 50e-6, pulses) + drift * time
    macro_vdd = np.where(time < 1e-6, 2e-6, 3e-6)
    return {"time": time, "v(vwl)": np.full_like(time, RAIL), "v(vddh)": vddh_node, "v(ibias)": ibias_node,
            "i(vvdd)": -macro_vdd, "i(vvddh)": -(macro_vddh + 5e-6 + shunt)}


def test_supply_currents_known_values():
    windows = {"idle": (0.5e-6, 0.99e-6), "access": (2e-6, 2.5e-6)}
    currents = characterise.supply_currents(supply_columns(), windows, 5e-6, 100e6)
    assert currents["idle"]["vdd"] == pytest.approx(2e-6, rel=1e-3)
    assert currents["idle"]["vddh"] == pytest.approx(50e-6, rel=1e-3)
    assert currents["idle"]["ibias"] == pytest.approx(5.02e-6, rel=1e-4)
    assert currents["access"]["vdd"] == pytest.approx(3e-6, rel=1e-3)
    assert currents["access"]["vddh"] == pytest.approx(150e-6, rel=1e-2)


def test_supply_current_still_moving_fails():
    with pytest.raises(MeasureError):
        characterise.supply_currents(supply_columns(drift=20.0), {"idle": (0.2e-6, 1e-6)}, 5e-6, 100e6)


def test_supply_window_outside_record_fails():
    with pytest.raises(MeasureError):
        characterise.supply_currents(supply_columns(), {"idle": (2.5e-6, 3.5e-6)}, 5e-6, 100e6)


def test_row_levels():
    time = np.arange(0, 1e-6, 1e-9)
    columns = {"time": time, "v(vwl)": np.full_like(time, RAIL), post.far(5): np.full_like(time, RAIL),
               post.far(6): np.zeros_like(time)}
    characterise.row_levels(columns, (0.2e-6, 0.8e-6), (5, 6), 5)
    with pytest.raises(MeasureError):
        characterise.row_levels(columns, (0.2e-6, 0.8e-6), (5, 6), 6)
    with pytest.raises(MeasureError):
        characterise.row_levels(columns, (0.2e-6, 0.8e-6), (5, 6), None)


# PIN CAPACITANCE

def pin_columns(rise_capacitance=10e-15, fall_capacitance=20e-15, gap=50e-9):
    """Pin a0 up at 100 ns and down `gap` later, and the known 100 fF pin 200 ns later, each edge 200 ps long."""
    time = np.arange(0, 500e-9, 10e-12)
    columns = {"time": time}
    for pin, first, rise_c, fall_c in (("a0", 100e-9, rise_capacitance, fall_capacitance),
                                       ("known", 300e-9, 100e-15, 100e-15)):
        up, down = ramp(time, first, 0.2e-9), ramp(time, first + gap, 0.2e-9)
        columns[f"v({pin})"] = VDD * (up - down)
        slope_up = np.where((time >= first) & (time < first + 0.2e-9), VDD / 0.2e-9, 0.0)
        slope_down = np.where((time >= first + gap) & (time < first + gap + 0.2e-9), -VDD / 0.2e-9, 0.0)
        # the source's current is negative while it delivers charge
        columns[f"i(vpin_{pin})"] = -(rise_c * slope_up + fall_c * slope_down)
    return columns


def test_pin_capacitance_known_values_in_both_orders():
    found = characterise.pin_capacitance(pin_columns(10e-15, 20e-15), ["a0", "known"], 20e-9)
    assert found["a0"] == pytest.approx(20e-15, rel=0.02)
    assert found["known"] == pytest.approx(100e-15, rel=0.02)
    found = characterise.pin_capacitance(pin_columns(20e-15, 10e-15), ["a0", "known"], 20e-9)
    assert found["a0"] == pytest.approx(20e-15, rel=0.02)


def test_pin_that_gives_back_charge_fails():
    columns = pin_columns()
    columns["i(vpin_a0)"] = -columns["i(vpin_a0)"]
    with pytest.raises(MeasureError):
        characterise.pin_capacitance(columns, ["a0"], 20e-9)


def test_pin_that_does_not_move_fails():
    columns = pin_columns()
    columns["v(a0)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError):
        characterise.pin_capacitance(columns, ["a0"], 20e-9)


def test_pin_edges_too_close_fail():
    with pytest.raises(MeasureError):
        characterise.pin_capacitance(pin_columns(gap=10e-9), ["a0"], 20e-9)


def supply_command_columns():
    """Idle to 1 us, row 5 selected from 1 us, rows 6 and 5 alternating from 2 us."""
    time = np.arange(0, 3e-6, 0.5e-9)
    state = np.select([time < 1e-6, time < 2e-6], [0, 1], 2)
    vdd = np.choose(state, [0.01e-6, 0.02e-6, 20e-6])
    vddh = np.choose(state, [60e-6, 61e-6, 150e-6])
    row5 = np.where((state == 1) | ((state == 2) & ((time % 50e-9) >= 25e-9)), RAIL, 0.0)
    row6 = np.where((state == 2) & ((time % 50e-9) < 25e-9), RAIL, 0.0)
    shunt = (3.3 - 1.3) / 100e6
    return {"time": time, "v(vwl)": np.full_like(time, RAIL), "v(vddh)": np.full_like(time, 3.3),
            "v(ibias)": np.full_like(time, 1.3), post.far(5): row5, post.far(6): row6, "i(vvdd)": -vdd,
            "i(vvddh)": -(vddh + 5e-6 + shunt)}


SUPPLY_WINDOWS = ["--idle", "0.5e-6:0.99e-6", "--selected", "1.5e-6:1.99e-6", "--access", "2.5e-6:2.9e-6"]


def test_supply_command_known_currents(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3")
    write_record(tmp_path / "supply_current.dat", supply_command_columns())
    assert characterise.main(["supply", "--dir", str(tmp_path)] + SUPPLY_WINDOWS) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["idle_vdd_ua"] == pytest.approx(0.01, rel=1e-3)
    assert printed["idle_vddh_ua"] == pytest.approx(60.0, rel=1e-3)
    assert printed["selected_vdd_ua"] == pytest.approx(0.02, rel=1e-3)
    assert printed["selected_vddh_ua"] == pytest.approx(61.0, rel=1e-3)
    assert printed["access_vddh_ua"] == pytest.approx(150.0, rel=1e-3)
    assert printed["ibias_ua"] == pytest.approx(5.02, rel=1e-4)
    assert printed["access_mw"] == pytest.approx(1.2 * 0.020 + 3.3 * (0.150 + 0.00502), rel=1e-3)


def test_supply_command_fails_when_the_row_is_not_selected(tmp_path):
    columns = supply_command_columns()
    columns[post.far(5)] = np.zeros_like(columns["time"])
    write_record(tmp_path / "supply_current.dat", columns)
    assert characterise.main(["supply", "--dir", str(tmp_path)] + SUPPLY_WINDOWS) == 1


def test_comparator_command_takes_the_greater_trim_current_in_either_order(tmp_path, capsys):
    sweep = np.linspace(2.48, 2.50, 201)
    write_record(tmp_path / "comparator_trip.dat", {"v(vtest)": sweep, "v(cmpout)": np.where(sweep < TRIP, VDD, 0.0),
                                                    "v(vwl)": np.full_like(sweep, 2.498)})
    for first, second in ((5e-6, 3e-6), (3e-6, 5e-6)):
        columns = comparator_columns()
        time = columns["time"]
        vdd = np.where(time < 2.5e-6, first, second)
        columns |= {"v(vddh)": np.full_like(time, 3.3), "v(ibias)": np.full_like(time, 1.3),
                    "i(vvdd)": -vdd, "i(vvddh)": -(np.where(time < 2.5e-6, 74e-6, 72e-6) + 5.02e-6)}
        write_record(tmp_path / "comparator_timing.dat", columns)
        assert characterise.main(["comparator", "--dir", str(tmp_path), "--enable", "1e-6,4.5e-6",
                                  "--steps", "2e-6,3e-6", "--trim", "1.5e-6:1.9e-6,3.2e-6:3.8e-6"]) == 0
        printed = {name: float(value) for name, value in
                   (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
        assert printed["trim_vdd_ua"] == pytest.approx(5.0, rel=1e-3)
        assert printed["trim_vddh_ua"] == pytest.approx(74.0, rel=1e-3)
        assert printed["trip_offset_mv"] == pytest.approx(8.0, abs=0.15)
        assert printed["delay_rise_ns"] == pytest.approx(100, abs=1.5)
