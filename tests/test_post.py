import math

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


def test_wordline_repeated_edge_keeps_both_figures():
    record = edge_record(0, 0.08)
    late = edge_record(0, 0.08)
    late["v(xarray.w8_16)"] = RAIL * np.clip((late["time"] - 103e-9) / 2e-9, 0, 1)
    joined = {name: np.concatenate([record[name], late[name][1:]]) for name in record}
    joined["time"] = np.concatenate([record["time"], late["time"][1:] + 400e-9])
    for edges in ([(7, 8, 100e-9), (7, 8, 500e-9)], [(7, 8, 500e-9), (7, 8, 100e-9)]):
        rise, _, _, _ = post.wordline_figures(joined, edges, 1.2, 250e-9)
        assert sorted(rise.values()) == pytest.approx([3.8e-9, 4.8e-9], abs=0.02e-9)


def test_wordline_rise_counts_from_the_first_pin_of_a_skewed_edge():
    record = edge_record(0, 0.08)
    ramp = lambda start, length: np.clip((record["time"] - start) / length, 0, 1)
    record["v(a3)"] = 1.2 * ramp(100.15e-9, 0.1e-9)
    record["v(xarray.w8_16)"] = RAIL * ramp(102.2e-9, 2e-9)
    rise, _, _, _ = post.wordline_figures(record, [(7, 8, 100e-9)], 1.2, 250e-9)
    assert rise["7to8"] == pytest.approx(4.0e-9, abs=0.02e-9)


def test_edge_text():
    assert post.parse_edges("7:8@1e-6,15:0@2e-6") == [(7, 8, 1e-6), (15, 0, 2e-6)]
    with pytest.raises(MeasureError):
        post.parse_edges("7-8@1e-6")


def startup_record(rail_delay=12e-6, late_row=None):
    """One supply order: both supplies at 90% at 9 us, the rail at 2.48 V 16 ns before rail_delay."""
    time = np.arange(0, 40e-6, 10e-9)
    ramp = np.clip(time / 10e-6, 0, 1)
    columns = {"time": time, "v(vdd)": 1.2 * ramp, "v(vddh)": 3.3 * ramp,
               "v(vwl)": 2.5 * np.clip((time - rail_delay + 2e-6) / 2e-6, 0, 1)}
    for row in range(16):
        columns[f"v(wl{row})"] = np.zeros_like(time)
    if late_row is not None:
        columns[f"v(wl{late_row})"] = np.where((time > 20e-6) & (time < 21e-6), 2.5, 0.0)
    return columns


def test_startup_settle_known_answer():
    assert post.startup_settle(startup_record(12e-6), "hf") == pytest.approx(2.984e-6, abs=0.02e-6)
    assert post.startup_settle(startup_record(14e-6), "lf") == pytest.approx(4.984e-6, abs=0.02e-6)


def test_startup_supply_up_from_the_start():
    columns = startup_record(14e-6)
    columns["v(vdd)"] = np.full_like(columns["time"], 1.2)
    columns["v(vddh)"] = 3.3 * np.clip((columns["time"] - 2e-6) / 10e-6, 0, 1)
    # VDDH at 90% at 11 us, rail at 2.48 V at 13.984 us
    assert post.startup_settle(columns, "lf") == pytest.approx(2.984e-6, abs=0.02e-6)


def test_startup_late_wordline_counts():
    assert post.startup_settle(startup_record(14e-6, late_row=3), "lf") == pytest.approx(12e-6, abs=0.02e-6)


def test_startup_row_high_at_the_end_fails():
    columns = startup_record()
    columns["v(wl7)"][-5:] = 2.5
    with pytest.raises(MeasureError):
        post.startup_settle(columns, "hf")


def write_record(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_startup_takes_the_later_order_in_both_orders(tmp_path, capsys):
    for delays, expected in (((12e-6, 14e-6), 4.984), ((14e-6, 12e-6), 4.984)):
        for order, delay in zip(post.STARTUP_ORDERS, delays):
            write_record(tmp_path / f"startup_{order}.dat", startup_record(delay))
        assert post.main(["startup", "--dir", str(tmp_path)]) == 0
        assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(expected, abs=0.02)


def test_startup_missing_order_fails(tmp_path, capsys):
    write_record(tmp_path / "startup_hf.dat", startup_record())
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "startup_lf.dat" in capsys.readouterr().err


def powerup_record(peak, ends=None):
    time = np.arange(0, 30e-6, 10e-9)
    columns = {"time": time, "v(vwl)": np.full_like(time, 2.5)}
    for row in range(16):
        columns[f"v(wl{row})"] = np.zeros_like(time)
    overshoot = np.where((time > 10e-6) & (time < 11e-6), peak, 2.5)
    columns["v(wl5)"] = np.where(time > 5e-6, overshoot, 0.0)
    for row, level in (ends or {}).items():
        columns[f"v(wl{row})"][-10:] = level
    return columns


def test_powerup_peak_known_answer():
    assert post.powerup_peak(powerup_record(2.6), "ovr", 5) == pytest.approx(2.6)


def test_powerup_peak_worst_order_both_ways(tmp_path, capsys):
    for peaks in ((2.6, 2.9), (2.9, 2.6)):
        for order, peak in zip(post.POWERUP_ORDERS, peaks):
            write_record(tmp_path / f"startup_{order}.dat", powerup_record(peak))
        assert post.main(["startup_row", "--row", "5", "--dir", str(tmp_path)]) == 0
        assert capsys.readouterr().out.strip() == "wl_peak_v = 2.9"


def test_powerup_row_never_selected_fails():
    with pytest.raises(MeasureError):
        post.powerup_peak(powerup_record(2.6, ends={5: 0.0}), "ovr", 5)


def test_powerup_other_row_left_high_fails():
    with pytest.raises(MeasureError):
        post.powerup_peak(powerup_record(2.6, ends={4: 2.5}), "ovr", 5)


def test_powerup_wrong_row_fails():
    with pytest.raises(MeasureError):
        post.powerup_peak(powerup_record(2.6), "ovr", 6)


def test_powerup_garbled_record_fails(tmp_path, capsys):
    write_record(tmp_path / "startup_ovr.dat", powerup_record(2.6))
    (tmp_path / "startup_lfr.dat").write_text("time v(vwl)\n0 2.5\nnot numbers\n")
    assert post.main(["startup_row", "--row", "5", "--dir", str(tmp_path)]) == 1


def hold_steps_record(first=0.15, second=0.17, dips=(), late=False):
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


def test_hold_steps_known_answer():
    falls, peak, level = post.hold_steps(hold_steps_record(), 5, 0.3e-6, 0.4e-6)
    assert falls == 0
    assert peak == pytest.approx(2.545 + 0.17, abs=1e-4)
    assert level == pytest.approx(2.545, abs=1e-6)


def test_hold_steps_counts_each_fall():
    falls, _, _ = post.hold_steps(hold_steps_record(dips=(0.45e-6, 1.55e-6)), 5, 0.3e-6, 0.4e-6)
    assert falls == 2


def test_hold_steps_counts_a_fall_that_lasts_to_the_end():
    falls, _, _ = post.hold_steps(hold_steps_record(dips=(3.3e-6,)), 5, 0.3e-6, 0.4e-6)
    assert falls == 1


def test_hold_steps_peak_in_both_orders():
    for first, second in ((0.15, 0.21), (0.21, 0.15)):
        _, peak, _ = post.hold_steps(hold_steps_record(first, second), 5, 0.3e-6, 0.4e-6)
        assert peak == pytest.approx(2.545 + 0.21, abs=1e-4)


def test_hold_steps_row_not_selected_fails():
    with pytest.raises(MeasureError):
        post.hold_steps(hold_steps_record(late=True), 5, 0.3e-6, 0.4e-6)


def test_hold_steps_moving_lead_in_fails():
    columns = hold_steps_record()
    columns["v(vwl)"] = columns["v(vwl)"] + np.where(columns["time"] < 0.35e-6, 0.01, 0.0)
    with pytest.raises(MeasureError):
        post.hold_steps(columns, 5, 0.3e-6, 0.4e-6)


def test_hold_steps_short_record_fails():
    columns = hold_steps_record()
    cut = columns["time"] < 0.38e-6
    with pytest.raises(MeasureError):
        post.hold_steps({name: wave[cut] for name, wave in columns.items()}, 5, 0.3e-6, 0.4e-6)


def test_hold_steps_garbled_data_fails(tmp_path, capsys):
    (tmp_path / "hold_steps.dat").write_text("time v(vwl) v(xarray.w5_16)\n0 2.5 x\n")
    assert post.main(["hold_steps", "--dir", str(tmp_path), "--row", "5", "--start", "0", "--until", "1e-9"]) == 1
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


def shaped(magnitude_db, phase_deg):
    decades = np.linspace(1, 9, 1601)
    magnitude = np.interp(decades, *zip(*magnitude_db))
    phase = np.interp(decades, *zip(*phase_deg))
    return 10 ** decades, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# one falling crossing at 10^6 with 80 degrees; -180 degrees at 10^8.5, where the gain is -40 dB
CLEAN = shaped([(1, 60), (6, 0), (8.5, -40), (9, -50)], [(1, -90), (6, -100), (8.5, -180), (9, -200)])


def write_codes(folder, loops):
    for code, (frequency, gain) in loops.items():
        write_loop(folder / f"loop_{code}.dat", frequency, gain)


def loop_figures(capsys, folder):
    assert post.main(["loop", "--dir", str(folder)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_loop_prints_worst_margins(tmp_path, capsys):
    dip = shaped([(1, 60), (6, 0), (6.2, -2), (6.4, 2), (6.6, 0), (9, -48)],
                 [(1, -90), (6, -100), (6.3, -110), (6.6, -150), (9, -200)])
    write_codes(tmp_path, {0: CLEAN, 16: dip, 31: CLEAN})
    figures = loop_figures(capsys, tmp_path)
    # worst of three unity crossings at code 10000; phase -180 at 10^8.04 where the gain is -28.8 dB
    assert figures["pm_deg"] == pytest.approx(30, abs=0.2)
    assert figures["gm_db"] == pytest.approx(28.8, abs=0.1)
    assert figures["unity_crossings"] == 3


def test_loop_vm_known_answer(tmp_path, capsys):
    # -150 degrees from 10^5 on: the nearest approach to -1 is sin(30 deg) = 0.5
    flat = shaped([(1, 60), (6, 0), (9, -60)], [(1, -90), (5, -150), (9, -150)])
    write_codes(tmp_path, {0: CLEAN, 16: CLEAN, 31: flat})
    figures = loop_figures(capsys, tmp_path)
    assert figures["vm"] == pytest.approx(0.5, abs=0.002)
    assert figures["vm_at_mhz"] == pytest.approx(10 ** (6 + 1.249 / 20) / 1e6, rel=0.02)


def test_loop_worst_code_in_either_order(tmp_path, capsys):
    # a plateau 1 dB under unity near -150 degrees at one code; the others cross cleanly
    plateau = shaped([(1, 60), (6, 0), (6.3, -1), (7.3, -1), (7.4, -20), (9, -40)],
                     [(1, -90), (6, -120), (6.3, -150), (7.3, -150), (9, -200)])
    expected = np.min(np.abs(1 + plateau[1]))
    for loops in ({0: plateau, 16: CLEAN, 31: CLEAN}, {0: CLEAN, 16: CLEAN, 31: plateau}):
        write_codes(tmp_path, loops)
        figures = loop_figures(capsys, tmp_path)
        assert figures["vm"] == pytest.approx(expected, abs=0.003)
        assert figures["pm_deg"] == pytest.approx(60, abs=0.3)
        # -180 degrees at 10^8.32, where the plateau's loop is down to -31.5 dB
        assert figures["gm_db"] == pytest.approx(31.5, abs=0.2)


def test_loop_without_phase_crossing_says_so(tmp_path, capsys):
    frequency = np.logspace(1, 9, 161)
    s = 2j * np.pi * frequency
    two_poles = (frequency, 1000 / ((1 + s / 2e3 / np.pi) * (1 + s / 2e6 / np.pi)))
    write_codes(tmp_path, {0: CLEAN, 16: two_poles, 31: CLEAN})
    assert post.main(["loop", "--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert "pm_deg" in captured.out and "vm" in captured.out and "gm_db" not in captured.out
    assert "never reaches -180" in captured.err


def test_loop_missing_code_fails(tmp_path, capsys):
    write_codes(tmp_path, {0: CLEAN, 16: CLEAN})
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "loop_31.dat" in capsys.readouterr().err


def test_loop_garbled_code_fails(tmp_path, capsys):
    write_codes(tmp_path, {0: CLEAN, 16: CLEAN, 31: CLEAN})
    (tmp_path / "loop_16.dat").write_text(" frequency lg lg\n 1e3 2.0 nonsense\n")
    assert post.main(["loop", "--dir", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


# REGULATOR

def test_regulation_of_a_straight_line():
    load = np.linspace(0, 1e-3, 21)
    assert post.regulation(load, 2.5 - 3.0 * load, 0.0, 1e-3) == pytest.approx(-3.0)
    supply = np.linspace(3.0, 3.6, 13)
    assert post.regulation(supply, 2.5 + 2e-4 * (supply - 3.0), 3.0, 3.6) == pytest.approx(2e-4)
    with pytest.raises(MeasureError):
        post.regulation(load, load, 0.0, 2e-3)


def test_rejection_and_its_worst(tmp_path):
    frequency = np.logspace(1, 8, 141)
    source = np.full_like(frequency, 1e-6)
    # rail over VDDH rises 20 dB a decade from -80 dB at 10 Hz to -4 dB at 10^4.8, then falls again
    gain_db = np.where(frequency < 10 ** 4.8, -80 + 20 * np.log10(frequency / 10), -4 - 20 * np.log10(frequency / 10 ** 4.8))
    rejected = post.rejection(frequency, source * 10 ** (gain_db / 20), source)
    assert post.rejection_at(frequency, rejected, 1e3) == pytest.approx(40, abs=0.01)
    assert post.rejection_at(frequency, rejected, 1e4) == pytest.approx(20, abs=0.01)
    assert float(np.min(rejected)) == pytest.approx(4, abs=0.2)
    with pytest.raises(MeasureError):
        post.rejection_at(frequency, rejected, 1e9)
    with pytest.raises(MeasureError):
        post.rejection(frequency, np.zeros_like(frequency), source)


def test_integrated_noise_known_answers():
    frequency = np.logspace(1, 8, 141)
    white = np.full_like(frequency, 10e-9)
    assert post.integrated_noise(frequency, white, 10, 10e6) == pytest.approx(10e-9 * math.sqrt(10e6 - 10), rel=1e-3)
    # 1/f: the power over three decades is a ln(1000)
    flicker = np.sqrt(1e-12 / frequency)
    assert post.integrated_noise(frequency, flicker, 1e3, 1e6) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-3)
    with pytest.raises(MeasureError):
        post.integrated_noise(frequency, white, 10, 20e6 * 10)


def write_regulator(folder, summary=True, rhigh=1e-9):
    load = np.linspace(0, 1e-3, 21)
    (folder / "regulator_load.dat").write_text(" i-sweep v(vwl)\n" + "".join(f" {x:.8e} {2.5 - 3.0 * x:.10e}\n" for x in load))
    supply = np.linspace(3.0, 3.6, 13)
    (folder / "regulator_line.dat").write_text(" v-sweep v(vwl)\n" + "".join(f" {x:.8e} {2.5 + 1e-4 * (x - 3.0):.10e}\n" for x in supply))
    frequency = np.logspace(1, 8, 141)
    # rail over VDDH peaks at 0.5 at 1 MHz, and falls 20 dB a decade each side of it
    gain = 0.5 * np.minimum(frequency / 1e6, 1e6 / frequency)
    output = np.full_like(frequency, 20e-9)
    (folder / "regulator_noise.dat").write_text(" frequency onoise_spectrum inoise_spectrum\n" + "".join(
        f" {f:.8e} {o:.8e} {o / g:.8e}\n" for f, o, g in zip(frequency, output, gain)))
    lines = ["onoise_total = 1e-4"]
    if summary:
        lines += [f"onoise_total_n.xldo.xpass.xrtop.nr1_body thermal noise = 2e-5",
                  f"onoise_total_n.xldo.xpass.xrbot.nr1_body thermal noise = 2e-5",
                  f"onoise_total_n.xldo.xpass.xrd0.nr1_body thermal noise = {rhigh:g}"]
    (folder / "regulator_noise_total.txt").write_text("\n".join(lines) + "\n")


def test_regulator_figures(tmp_path, capsys):
    write_regulator(tmp_path)
    assert post.main(["regulator", "--dir", str(tmp_path)]) == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["load_mv_per_ma"] == pytest.approx(-3.0, rel=1e-6)
    assert figures["line_mv_per_v"] == pytest.approx(0.1, rel=1e-6)
    assert figures["psrr_10k_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(26.02, abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["psrr_worst_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["psrr_worst_mhz"] == pytest.approx(1.0, rel=1e-6)
    assert figures["noise_uv"] == pytest.approx(20e-9 * math.sqrt(10e6 - 10) * 1e6, rel=1e-3)


def test_regulator_needs_resistor_noise(tmp_path, capsys):
    write_regulator(tmp_path, rhigh=0)
    assert post.main(["regulator", "--dir", str(tmp_path)]) == 1
    assert "resistor noise is off" in capsys.readouterr().err
    write_regulator(tmp_path, summary=False)
    assert post.main(["regulator", "--dir", str(tmp_path)]) == 1
    assert "no thermal noise" in capsys.readouterr().err


# RAIL STEPS

STEP_CODES = "1e-6:11111,3e-6:00000,5e-6:10000,6e-6:01111,7e-6:10000"


def rail_record(bumps, end=14e-6):
    """Settled levels of each interval, with a triangular excursion of (time, height, width) added."""
    time = np.arange(0, end + 1e-9, 1e-9)
    levels = [(0, 2.27), (1e-6, 2.76), (3e-6, 2.27), (5e-6, 2.50), (6e-6, 2.4845), (7e-6, 2.50),
              (8e-6, 2.497), (10e-6, 2.50), (11e-6, 2.501), (12.5e-6, 2.50)]
    rail = np.zeros_like(time)
    for when, level in levels:
        rail[time >= when] = level
    for when, height, width in bumps:
        rail += height * np.clip(1 - np.abs(time - when) / width, 0, None)
    return time, rail


def write_steps(folder, bumps):
    time, rail = rail_record(bumps)
    (folder / "rail_steps.dat").write_text(" time v(vwl)\n" + "".join(f" {t:.10e} {v:.10e}\n" for t, v in zip(time, rail)))


def step_figures(capsys, folder):
    assert post.main(["rail_steps", "--dir", str(folder), "--codes", STEP_CODES, "--load", "8e-6,10e-6",
                      "--line", "11e-6,12.5e-6", "--end", "14e-6"]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_rail_steps_known_answers(tmp_path, capsys):
    # 30 mV under the new level after 11111 to 00000, a 300 mV drop on the load step and 200 mV over on its release
    write_steps(tmp_path, [(3.2e-6, -0.03, 50e-9), (8.05e-6, -0.297, 40e-9), (10.05e-6, 0.2, 40e-9),
                           (11.05e-6, 0.15, 40e-9), (12.55e-6, -0.1, 40e-9)])
    figures = step_figures(capsys, tmp_path)
    assert figures["code_change_mv"] == pytest.approx(30, abs=0.1)
    assert figures["load_on_mv"] == pytest.approx(300, abs=0.1)
    assert figures["load_off_mv"] == pytest.approx(203, abs=0.1)
    assert figures["vddh_step_mv"] == pytest.approx(151, abs=0.1)
    assert figures["vddh_back_mv"] == pytest.approx(101, abs=0.1)
    # the 300 mV triangle of 40 ns half width is back within 20 mV 37.3 ns after its peak
    assert figures["load_on_ns"] == pytest.approx(50 + 40 * (1 - 0.02 / 0.297), abs=1)


def test_rail_steps_worst_change_in_either_order(tmp_path, capsys):
    # an overshoot over the new level on the way up and an undershoot on the way down, each the worst in turn
    for up, down, worst in ((0.02, -0.04, 40), (0.04, -0.02, 40)):
        write_steps(tmp_path, [(1.2e-6, up, 50e-9), (3.2e-6, down, 50e-9)])
        assert step_figures(capsys, tmp_path)["code_change_mv"] == pytest.approx(worst, abs=0.1)
    # a kick of 40 mV on the new level of a falling change of 15.5 mV goes 24.5 mV over the old level
    write_steps(tmp_path, [(6.02e-6, 0.04, 15e-9)])
    assert step_figures(capsys, tmp_path)["code_change_mv"] == pytest.approx(24.5, abs=0.1)


def test_rail_steps_unsettled_rail_fails(tmp_path, capsys):
    write_steps(tmp_path, [(2.99e-6, 0.01, 60e-9)])
    assert post.main(["rail_steps", "--dir", str(tmp_path), "--codes", STEP_CODES, "--load", "8e-6,10e-6",
                      "--line", "11e-6,12.5e-6", "--end", "14e-6"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_rail_steps_garbled_arguments_fail(tmp_path, capsys):
    write_steps(tmp_path, [])
    for codes in ("1e-6:11112", "1e-6", "3e-6:00000,1e-6:11111"):
        assert post.main(["rail_steps", "--dir", str(tmp_path), "--codes", codes, "--load", "8e-6,10e-6",
                          "--line", "11e-6,12.5e-6", "--end", "14e-6"]) == 1
    assert post.main(["rail_steps", "--dir", str(tmp_path), "--codes", STEP_CODES, "--load", "8e-6",
                      "--line", "11e-6,12.5e-6", "--end", "14e-6"]) == 1
    assert post.main(["rail_steps", "--dir", str(tmp_path), "--codes", STEP_CODES, "--load", "8e-6,10e-6",
                      "--line", "11e-6,12.5e-6", "--end", "15e-6"]) == 1
    capsys.readouterr()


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
