import math

import numpy as np
import pytest

from ridvane.measure import (MeasureError, crossing, gain_margin, phase_margin, read_wrdata, settled_at, unity_crossings,
                             vector_margin)

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# CROSSINGS

def test_crossing_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.clip((time - 2e-9) / 4e-9, 0, 1) * 2.5
    assert crossing(time, wave, 0.9 * 2.5, 1) == pytest.approx(5.6e-9, rel=1e-3)
    assert crossing(time, 2.5 - wave, 0.25, -1) == pytest.approx(5.6e-9, rel=1e-3)


def test_crossing_edge_matters():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.clip((time - 2e-9) / 4e-9, 0, 1)
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.5, -1)
    with pytest.raises(MeasureError):
        crossing(time, wave, 0.5, 0)


def test_crossing_after_a_time():
    time = np.linspace(0, 4, 4001)
    wave = np.sin(2 * math.pi * time)
    assert crossing(time, wave, 0, 1, after=0.5) == pytest.approx(1.0, abs=1e-3)


def test_settled_exponential():
    time = np.linspace(0, 1e-6, 20001)
    wave = 2.5 - 0.05 * np.exp(-time / 100e-9)
    # 50 mV decays to 20 mV after tau * ln(2.5)
    assert settled_at(time, wave, 2.5, 0.02, 0) == pytest.approx(100e-9 * math.log(2.5), rel=2e-3)
    assert settled_at(time, wave, 2.5, 0.02, 20e-9) == pytest.approx(100e-9 * math.log(2.5) - 20e-9, rel=2e-3)


def test_settled_needs_the_end_inside():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        settled_at(time, np.ones(11), 0, 0.1, 0)


def test_settled_counts_a_late_excursion():
    time = np.linspace(0, 10, 1001)
    wave = np.where((time > 6) & (time < 7), 1.0, 0.0)
    assert settled_at(time, wave, 0, 0.1, 1) == pytest.approx(6.0, abs=0.02)


# LOOP GAIN

def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(gain, first, second):
    frequencies = np.logspace(0, 10, 200001)
    magnitude = np.abs(two_pole(frequencies, gain, first, second))
    unity = frequencies[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def test_phase_margin_two_poles():
    frequency = np.logspace(1, 9, 161)
    for second in (1e6, 3e6):
        margin, unity = phase_margin(frequency, two_pole(frequency, 1000, 1e3, second))
        assert margin == pytest.approx(exact_margin(1000, 1e3, second), abs=0.5)
        assert 0.5e6 < unity < 3e6


def test_phase_margin_wrong_sign_fails():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_phase_margin_no_crossing_fails():
    frequency = np.logspace(1, 4, 31)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))


def shaped_loop(magnitude_db, phase_deg):
    """A loop gain whose dB and degrees are piecewise linear in log frequency through the given (decade, value) points."""
    decades = np.linspace(1, 9, 1601)
    magnitude = np.interp(decades, *zip(*magnitude_db))
    phase = np.interp(decades, *zip(*phase_deg))
    return 10 ** decades, 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# unity at 10^6 (falling), 10^6.3 (rising) and 10^6.6 (falling)
DIP = [(1, 60), (6, 0), (6.2, -2), (6.4, 2), (6.6, 0), (9, -48)]


def test_phase_margin_worst_of_three_crossings_last():
    frequency, gain = shaped_loop(DIP, [(1, -90), (6, -100), (6.3, -110), (6.6, -150), (9, -200)])
    margin, where = phase_margin(frequency, gain)
    assert margin == pytest.approx(30, abs=0.2)
    assert where == pytest.approx(10 ** 6.6, rel=0.01)


def test_phase_margin_worst_of_three_crossings_first():
    frequency, gain = shaped_loop(DIP, [(1, -90), (6, -140), (6.3, -100), (6.6, -95), (9, -200)])
    margin, where = phase_margin(frequency, gain)
    assert margin == pytest.approx(40, abs=0.2)
    assert where == pytest.approx(1e6, rel=0.01)


def test_gain_margin_single_crossing():
    # phase through -180 at 10^8.04, where the magnitude is -40.8 dB
    frequency, gain = shaped_loop([(1, 60), (6, 0), (9, -60)], [(1, -90), (6.6, -150), (9, -200)])
    margin, where = gain_margin(frequency, gain)
    assert margin == pytest.approx(40.8, abs=0.1)
    assert where == pytest.approx(10 ** 8.04, rel=0.01)


# phase through -180 at 10^6.8, 10^7.25 and 10^7.7
WIGGLE = [(1, -90), (6, -100), (7, -200), (7.5, -160), (8.1, -220), (9, -230)]


def test_gain_margin_worst_first():
    frequency, gain = shaped_loop([(1, 60), (6, 0), (6.8, -16), (7.25, -25), (7.7, -34), (9, -60)], WIGGLE)
    margin, where = gain_margin(frequency, gain)
    assert margin == pytest.approx(16, abs=0.1)
    assert where == pytest.approx(10 ** 6.8, rel=0.01)


def test_gain_margin_worst_last():
    frequency, gain = shaped_loop([(1, 60), (6, 0), (6.8, -40), (7.25, -30), (7.7, -12), (9, -60)], WIGGLE)
    margin, where = gain_margin(frequency, gain)
    assert margin == pytest.approx(12, abs=0.1)
    assert where == pytest.approx(10 ** 7.7, rel=0.01)


def test_gain_margin_of_two_poles_is_unknown_not_zero():
    frequency = np.logspace(1, 9, 161)
    assert gain_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6)) is None


def test_gain_margin_wrong_sign_fails():
    frequency, gain = shaped_loop([(1, 60), (6, 0), (9, -60)], [(1, -90), (9, -200)])
    with pytest.raises(MeasureError):
        gain_margin(frequency, -gain)


def test_vector_margin_of_a_constant_phase():
    # at -150 degrees the nearest point to -1 is sin(30 deg) = 0.5 away, where |L| = cos(30 deg), 1.249 dB under unity
    frequency, gain = shaped_loop([(1, 60), (6, 0), (9, -60)], [(1, -90), (5, -150), (9, -150)])
    distance, where = vector_margin(frequency[::10], gain[::10])
    assert distance == pytest.approx(0.5, abs=0.002)
    assert where == pytest.approx(10 ** (6 + 1.249 / 20), rel=0.02)


def test_vector_margin_of_two_poles():
    frequency = np.logspace(1, 9, 161)
    dense = np.logspace(1, 9, 400001)
    for second in (1e6, 3e6):
        exact = np.min(np.abs(1 + two_pole(dense, 1000, 1e3, second)))
        distance, _ = vector_margin(frequency, two_pole(frequency, 1000, 1e3, second))
        assert distance == pytest.approx(exact, abs=0.005)


def test_vector_margin_finds_a_plateau_that_the_phase_margin_misses():
    # unity crossed once with 60 degrees, then the gain stays 1 dB under unity near -150 degrees over a decade
    frequency, gain = shaped_loop([(1, 60), (6, 0), (6.3, -1), (7.3, -1), (7.4, -20), (9, -40)],
                                  [(1, -90), (6, -120), (6.3, -150), (7.3, -150), (9, -200)])
    assert phase_margin(frequency, gain)[0] == pytest.approx(60, abs=0.3)
    distance, where = vector_margin(frequency[::10], gain[::10])
    assert distance == pytest.approx(np.min(np.abs(1 + gain)), abs=0.002)
    assert distance < 0.55
    assert 10 ** 6.3 <= where <= 10 ** 7.4


def test_vector_margin_wrong_sign_fails():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError):
        vector_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_unity_crossings_count_and_direction():
    frequency, gain = shaped_loop(DIP, [(1, -90), (9, -200)])
    found = unity_crossings(frequency, gain)
    assert [falling for _, falling in found] == [True, False, True]
    assert [where for where, _ in found] == pytest.approx([1e6, 10 ** 6.3, 10 ** 6.6], rel=0.01)
    frequency = np.logspace(1, 9, 161)
    assert len(unity_crossings(frequency, two_pole(frequency, 1000, 1e3, 1e6))) == 1


# FILES

def test_read_complex_columns(tmp_path):
    frequency = np.logspace(1, 9, 161)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    path = tmp_path / "loop.dat"
    path.write_text(" frequency lg lg\n" + "".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(frequency, gain)))
    columns = read_wrdata(path)
    margin, _ = phase_margin(columns["frequency"], columns["lg"])
    assert margin == pytest.approx(exact_margin(1000, 1e3, 1e6), abs=0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.dat")


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "garbled.dat")


def test_ragged_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "ragged.dat")
