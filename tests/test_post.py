import numpy as np
import pytest

from ridvane import post
from ridvane.measure import MeasureError

START, STEP, RAIL = 1e-6, 200e-9, 2.5


def walk_record(third=None, stuck=None, sag=0.0):
    """An ideal walk: row k rises 2 ns after step k and falls 1 ns after step k+1."""
    time = np.arange(0, START + 17.5 * STEP, 0.5e-9)
    columns = {"time": time, "v(vwl)": np.full_like(time, RAIL)}
    for row in range(16):
        on = (time > START + row * STEP + 2e-9) & (time < START + (row + 1) * STEP + 1e-9)
        wave = np.where(on, RAIL, 0.0)
        if row == stuck:
            wave[:] = 0.0
        columns[f"v(xarray.w{row}_16)"] = wave
    if third is not None:
        row, step = third
        pulse = (time > START + step * STEP + 5e-9) & (time < START + step * STEP + 8e-9)
        columns[f"v(xarray.w{row}_16)"] = np.where(pulse, 0.6, columns[f"v(xarray.w{row}_16)"])
    if sag:
        dip = (time > START + 3 * STEP + 5e-9) & (time < START + 3 * STEP + 30e-9)
        columns["v(vwl)"] = np.where(dip, RAIL - sag, RAIL)
    return columns


def test_ideal_walk_has_no_error():
    errors, idle = post.walk_errors(walk_record(), START, STEP)
    assert errors == []
    assert idle == pytest.approx(RAIL)


def test_third_row_pulse_counts_once():
    errors, _ = post.walk_errors(walk_record(third=(9, 4)), START, STEP)
    assert len(errors) == 1 and "third row 9" in errors[0]


def test_stuck_row_counts():
    errors, _ = post.walk_errors(walk_record(stuck=5), START, STEP)
    assert len(errors) == 1 and "row 5" in errors[0]


def test_rail_sag_counts_only_past_60_mv():
    assert post.walk_errors(walk_record(sag=0.055), START, STEP)[0] == []
    errors, _ = post.walk_errors(walk_record(sag=0.065), START, STEP)
    assert len(errors) == 1 and "rail" in errors[0]


def test_short_walk_record_fails():
    columns = walk_record()
    cut = columns["time"] < START + 10 * STEP
    with pytest.raises(MeasureError):
        post.walk_errors({name: wave[cut] for name, wave in columns.items()}, START, STEP)


def edge_record(glitch_low, glitch_high):
    """Edge 7 to 8 at 100 ns: pins switch at 100 ns, row 8 far end ramps 2.5 V in 2 ns from 102 ns."""
    time = np.arange(0, 400e-9, 0.05e-9)
    ramp = lambda start, length: np.clip((time - start) / length, 0, 1)
    columns = {"time": time}
    for bit in range(4):
        columns[f"v(a{bit})"] = 1.2 * (1 - ramp(99.95e-9, 0.1e-9)) if bit < 3 else 1.2 * ramp(99.95e-9, 0.1e-9)
    columns["v(xarray.w8_16)"] = RAIL * ramp(102e-9, 2e-9)
    bump = lambda peak: peak * np.exp(-((time - 103e-9) / 1e-9) ** 2)
    columns["v(xarray.w7_16)"] = RAIL * (1 - ramp(101e-9, 1e-9))
    columns["v(xarray.w9_16)"] = bump(glitch_high)
    # rail: 40 mV dip at 103 ns, recovering with 50 ns time constant
    dip = np.where(time >= 103e-9, 0.04 * np.exp(-(time - 103e-9) / 50e-9), 0.0)
    columns["v(vwl)"] = RAIL - dip
    return columns


def test_wordline_known_rise_droop_recovery():
    rise, glitch, droop, recover = post.wordline_figures(edge_record(0, 0.08), [(7, 8, 100e-9)], 1.2, 250e-9)
    # 50% of VDD at 100 ns, far end at 90% at 102 + 1.8 ns
    assert rise["7to8"] == pytest.approx(3.8e-9, abs=0.02e-9)
    assert glitch["7to8"] == pytest.approx(0.08, abs=1e-3)
    assert droop["7to8"] == pytest.approx(0.04, abs=1e-3)
    # 40 mV decays to 20 mV in 50 ns * ln 2 after 103 ns
    assert recover["7to8"] == pytest.approx(3e-9 + 50e-9 * np.log(2), abs=0.2e-9)


def test_wordline_worst_is_taken_in_both_orders():
    record = edge_record(0, 0.08)
    record["v(xarray.w15_16)"] = record["v(xarray.w8_16)"]
    record["v(xarray.w14_16)"] = 0.5 * record["v(xarray.w9_16)"]
    record["v(xarray.w0_16)"] = record["v(xarray.w7_16)"]
    record["v(xarray.w1_16)"] = np.zeros_like(record["time"])
    rise, glitch, _, _ = post.wordline_figures(record, [(7, 8, 100e-9), (0, 15, 100e-9)], 1.2, 250e-9)
    assert glitch == pytest.approx({"7to8": 0.08, "0to15": 0.04}, abs=1e-3)
    rise, glitch, _, _ = post.wordline_figures(record, [(0, 15, 100e-9), (7, 8, 100e-9)], 1.2, 250e-9)
    assert max(glitch.values()) == pytest.approx(0.08, abs=1e-3)


def test_edge_text():
    assert post.parse_edges("7:8@1e-6,15:0@2e-6") == [(7, 8, 1e-6), (15, 0, 2e-6)]
    with pytest.raises(MeasureError):
        post.parse_edges("7-8@1e-6")


def startup_record(late_row=None):
    time = np.arange(0, 40e-6, 10e-9)
    ramp = np.clip(time / 10e-6, 0, 1)
    columns = {"time": time}
    for suffix, rail_delay in (("hf", 12e-6), ("lf", 14e-6)):
        columns[f"v(vdd_{suffix})"] = 1.2 * ramp
        columns[f"v(vddh_{suffix})"] = 3.3 * ramp
        columns[f"v(vwl_{suffix})"] = 2.5 * np.clip((time - rail_delay + 2e-6) / 2e-6, 0, 1)
        for row in range(16):
            columns[f"v(wl{row}_{suffix})"] = np.zeros_like(time)
    if late_row is not None:
        columns[f"v(wl{late_row}_lf)"] = np.where((time > 20e-6) & (time < 21e-6), 2.5, 0.0)
    return columns


def test_startup_settle_known_answer():
    # supplies at 90% at 9 us; rails reach 2.48 V at 11.984 and 13.984 us
    assert post.startup_settle(startup_record(), "hf") == pytest.approx(2.984e-6, abs=0.02e-6)
    assert post.startup_settle(startup_record(), "lf") == pytest.approx(4.984e-6, abs=0.02e-6)


def test_startup_supply_up_from_the_start():
    columns = startup_record()
    columns["v(vdd_lf)"] = np.full_like(columns["time"], 1.2)
    columns["v(vddh_lf)"] = 3.3 * np.clip((columns["time"] - 2e-6) / 10e-6, 0, 1)
    # VDDH at 90% at 11 us, rail at 2.48 V at 13.984 us
    assert post.startup_settle(columns, "lf") == pytest.approx(2.984e-6, abs=0.02e-6)


def test_startup_late_wordline_counts():
    assert post.startup_settle(startup_record(late_row=3), "lf") == pytest.approx(12e-6, abs=0.02e-6)


def powerup_record(peaks, ends=None):
    time = np.arange(0, 30e-6, 10e-9)
    columns = {"time": time}
    ends = ends or {}
    for suffix, peak in peaks.items():
        columns[f"v(vwl_{suffix})"] = np.full_like(time, 2.5)
        for row in range(16):
            columns[f"v(wl{row}_{suffix})"] = np.zeros_like(time)
        overshoot = np.where((time > 10e-6) & (time < 11e-6), peak, 2.5)
        columns[f"v(wl5_{suffix})"] = np.where(time > 5e-6, overshoot, 0.0)
        for row, level in ends.get(suffix, {}).items():
            columns[f"v(wl{row}_{suffix})"][-10:] = level
    return columns


def test_powerup_peak_known_answer():
    assert post.powerup_peak(powerup_record({"hfr": 2.6}), "hfr", 5) == pytest.approx(2.6)


def test_powerup_peak_worst_order_both_ways():
    for peaks in ({"hfr": 2.6, "lfr": 2.9}, {"hfr": 2.9, "lfr": 2.6}):
        columns = powerup_record(peaks)
        worst = max(post.powerup_peak(columns, suffix, 5) for suffix in ("hfr", "lfr"))
        assert worst == pytest.approx(2.9)


def test_powerup_row_never_selected_fails():
    with pytest.raises(MeasureError):
        post.powerup_peak(powerup_record({"hfr": 2.6}, ends={"hfr": {5: 0.0}}), "hfr", 5)


def test_powerup_other_row_left_high_fails():
    with pytest.raises(MeasureError):
        post.powerup_peak(powerup_record({"hfr": 2.6}, ends={"hfr": {4: 2.5}}), "hfr", 5)


def test_powerup_wrong_row_fails():
    with pytest.raises(MeasureError):
        post.powerup_peak(powerup_record({"hfr": 2.6}), "hfr", 6)


def rail_step_record(first=0.15, second=0.17, dips=(), late=False):
    """Rail 2.545 V with a bump after the release at 0.4 us and the VDDH step at 1.4 us; row 5 follows it."""
    time = np.arange(0, 3.6e-6, 1e-9)
    bump = lambda at, height: height * np.clip(np.minimum((time - at) / 20e-9, (at + 200e-9 - time) / 180e-9), 0, 1)
    rail = 2.545 + bump(0.4e-6, first) + bump(1.4e-6, second)
    columns = {"time": time, "v(vwl)": rail}
    row = rail.copy()
    if late:
        row[time < 0.35e-6] = 0.0
    for at in dips:
        row[(time > at) & (time < at + 0.5e-6)] = 0.0
    columns["v(xarray.w5_16)"] = row
    return columns


def test_rail_step_known_answer():
    falls, peak, level = post.rail_steps(rail_step_record(), 5, 0.3e-6, 0.4e-6)
    assert falls == 0
    assert peak == pytest.approx(2.545 + 0.17, abs=1e-4)
    assert level == pytest.approx(2.545, abs=1e-6)


def test_rail_step_counts_each_fall():
    falls, _, _ = post.rail_steps(rail_step_record(dips=(0.45e-6, 1.55e-6)), 5, 0.3e-6, 0.4e-6)
    assert falls == 2


def test_rail_step_counts_a_fall_that_lasts_to_the_end():
    falls, _, _ = post.rail_steps(rail_step_record(dips=(3.3e-6,)), 5, 0.3e-6, 0.4e-6)
    assert falls == 1


def test_rail_step_peak_in_both_orders():
    for first, second in ((0.15, 0.21), (0.21, 0.15)):
        _, peak, _ = post.rail_steps(rail_step_record(first, second), 5, 0.3e-6, 0.4e-6)
        assert peak == pytest.approx(2.545 + 0.21, abs=1e-4)


def test_rail_step_row_not_selected_fails():
    with pytest.raises(MeasureError):
        post.rail_steps(rail_step_record(late=True), 5, 0.3e-6, 0.4e-6)


def test_rail_step_moving_lead_in_fails():
    columns = rail_step_record()
    columns["v(vwl)"] = columns["v(vwl)"] + np.where(columns["time"] < 0.35e-6, 0.01, 0.0)
    with pytest.raises(MeasureError):
        post.rail_steps(columns, 5, 0.3e-6, 0.4e-6)


def test_rail_step_short_record_fails():
    columns = rail_step_record()
    cut = columns["time"] < 0.38e-6
    with pytest.raises(MeasureError):
        post.rail_steps({name: wave[cut] for name, wave in columns.items()}, 5, 0.3e-6, 0.4e-6)


def test_rail_step_garbled_data_fails(tmp_path, capsys):
    (tmp_path / "rail_step.dat").write_text("time v(vwl) v(xarray.w5_16)\n0 2.5 x\n")
    assert post.main(["rail_step", "--dir", str(tmp_path), "--row", "5", "--start", "0", "--until", "1e-9"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_post_missing_data_fails(tmp_path, capsys):
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_third_row_after_a_skewed_edge():
    record = edge_record(0, 0.08)
    time = record["time"]
    for row in range(16):
        record.setdefault(f"v(xarray.w{row}_16)", np.zeros_like(time))
    assert post.third_rows(record, [(7, 8, 100e-9)], 1.2, 250e-9) == []
    record["v(xarray.w0_16)"] = np.where((time > 101e-9) & (time < 102e-9), 0.3, 0.0)
    found = post.third_rows(record, [(7, 8, 100e-9)], 1.2, 250e-9)
    assert len(found) == 1 and "row 0" in found[0]
    # the neighbour glitch of 80 mV stays under 10% of the rail
    record["v(xarray.w0_16)"] = np.zeros_like(time)
    record["v(xarray.w9_16)"] = np.where((time > 101e-9) & (time < 102e-9), 0.26, 0.0)
    assert len(post.third_rows(record, [(7, 8, 100e-9)], 1.2, 250e-9)) == 1


def test_access_sag_and_row_level():
    time = np.arange(0, 1.2e-6, 0.1e-9)
    start, access = 100e-9, 25e-9
    index = np.floor((time - start) / access)
    selected_six = (time >= start) & (index % 2 == 0)
    rail = RAIL - np.where((time > 500e-9) & (time < 510e-9), 0.07, 0.0)
    columns = {"time": time, "v(vwl)": rail,
               "v(xarray.w6_16)": np.where(selected_six, 0.95 * RAIL, 0.0),
               "v(xarray.w5_16)": np.where(~selected_six, 0.97 * RAIL, 0.0)}
    sag, lowest = post.access_figures(columns, start, access, 40)
    assert sag == pytest.approx(0.07, abs=1e-6)
    assert lowest == pytest.approx(95, abs=0.01)
    # the rows swapped: the worst is still the row at 95%
    columns["v(xarray.w6_16)"], columns["v(xarray.w5_16)"] = (np.where(selected_six, 0.97 * RAIL, 0.0),
                                                              np.where(~selected_six, 0.95 * RAIL, 0.0))
    assert post.access_figures(columns, start, access, 40)[1] == pytest.approx(95, abs=0.01)
    with pytest.raises(MeasureError):
        post.access_figures(columns, start, access, 60)


def write_loop(path, frequency, gain):
    path.write_text(" frequency lg lg\n" + "".join(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n"
                                                   for f, g in zip(frequency, gain)))


def test_loop_prints_worst_margins(tmp_path, capsys):
    decades = np.linspace(1, 9, 1601)
    magnitude = np.interp(decades, [1, 6, 6.2, 6.4, 6.6, 9], [60, 0, -2, 2, 0, -48])
    phase = np.interp(decades, [1, 6, 6.3, 6.6, 9], [-90, -100, -110, -150, -200])
    write_loop(tmp_path / "loop.dat", 10 ** decades, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase)))
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # worst of three unity crossings; phase -180 at 10^8.04 where the gain is -28.8 dB
    assert float(figures["pm_deg"]) == pytest.approx(30, abs=0.2)
    assert float(figures["gm_db"]) == pytest.approx(28.8, abs=0.1)


def test_loop_without_phase_crossing_says_so(tmp_path, capsys):
    frequency = np.logspace(1, 9, 161)
    s = 2j * np.pi * frequency
    write_loop(tmp_path / "loop.dat", frequency, 1000 / ((1 + s / 2e3 / np.pi) * (1 + s / 2e6 / np.pi)))
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "pm_deg" in captured.out and "gm_db" not in captured.out
    assert "never reaches -180" in captured.err


def test_settled_start_passes_an_idle_lead_in():
    post.settled_start(walk_record(), START)


def test_settled_start_fails_a_moving_rail():
    columns = walk_record()
    columns["v(vwl)"] = RAIL - 0.05 * np.exp(-columns["time"] / 200e-9)
    with pytest.raises(MeasureError, match="moves"):
        post.settled_start(columns, START)
    # 3 mV of drift is inside the band
    columns["v(vwl)"] = RAIL - 0.003 * np.exp(-columns["time"] / 200e-9)
    post.settled_start(columns, START)


def test_settled_start_fails_an_unregulated_rail():
    columns = walk_record()
    columns["v(vwl)"] = np.full_like(columns["time"], 3.1)
    with pytest.raises(MeasureError, match="outside"):
        post.settled_start(columns, START)


def test_settled_start_fails_a_selected_row():
    columns = walk_record()
    columns["v(xarray.w11_16)"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(MeasureError, match="row 11"):
        post.settled_start(columns, START)


def test_settled_start_needs_a_lead_in(tmp_path, capsys):
    with pytest.raises(MeasureError, match="lead-in"):
        post.settled_start(walk_record(), 0)
    assert post.main(["walk", "--dir", str(tmp_path), "--start", "1e-6", "--step", "2e-7"]) == 1
    assert "needs --lead" in capsys.readouterr().err
