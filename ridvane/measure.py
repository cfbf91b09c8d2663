"""Waveform measurements that ngspice's meas cannot make."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# READING

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: a value is not a number ({error})") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: rows do not have the {width} columns of the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for index, name in enumerate(header):
        key = name.lower()
        if key in columns:
            # complex vectors are written as two columns of one name: real, then imaginary
            columns[key] = columns[key] + 1j * data[:, index]
        else:
            columns[key] = data[:, index]
    return columns


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(columns)}") from None


# CROSSINGS

def crossing(time, wave, level, edge, after=None):
    """First time after `after` at which the wave crosses `level`, rising (edge=+1) or falling (-1)."""
    if edge not in (1, -1):
        raise MeasureError("edge is +1 (rising) or -1 (falling)")
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    for index in range(max(start, 1), len(time)):
        before, now = wave[index - 1] - level, wave[index] - level
        if edge * before < 0 <= edge * now:
            fraction = before / (before - now)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise MeasureError(f"no {'rising' if edge > 0 else 'falling'} crossing of {level:g} after {after}")


def settled_at(time, wave, target, band, start):
    """Time from `start` after which the wave stays within `band` of `target` to the end of the record."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    outside = np.abs(wave - target) > band
    if outside[-1]:
        raise MeasureError(f"still {wave[-1] - target:+.4g} from {target:.4g} at the end of the record")
    window = time >= start
    if not np.any(window):
        raise MeasureError(f"the record ends before {start:g}")
    late = np.nonzero(outside & window)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    # interpolate the last exit from the band
    edge = target + math.copysign(band, wave[last] - target)
    fraction = (wave[last] - edge) / (wave[last] - wave[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


# LOOP GAIN

def loop_phase(frequency, gain):
    """Checked sweep of a complex loop gain: frequency, magnitude and unwrapped phase in degrees."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs three or more rising frequencies")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so its sign is wrong")
    return frequency, magnitude, np.degrees(np.unwrap(np.angle(gain)))


def level_crossings(frequency, wave, level):
    """Every crossing of `level` by a wave sampled against frequency, either way, interpolated on log frequency."""
    found = []
    above = wave > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        found.append((index, fraction))
    return found


def interpolate(frequency, values, index, fraction):
    log_frequency = math.log10(frequency[index]) + fraction * math.log10(frequency[index + 1] / frequency[index])
    return 10 ** log_frequency, values[index] + fraction * (values[index + 1] - values[index])


def phase_margin(frequency, gain):
    """Worst phase margin in degrees over every unity crossing of a complex loop gain, and the frequency of that crossing."""
    frequency, magnitude, phase = loop_phase(frequency, gain)
    crossings = level_crossings(frequency, np.log10(magnitude), 0.0)
    if not crossings:
        raise MeasureError("the loop gain never falls to 1")
    margins = []
    for index, fraction in crossings:
        unity, crossing_phase = interpolate(frequency, phase, index, fraction)
        margins.append((180.0 + crossing_phase, unity))
    return min(margins)


def gain_margin(frequency, gain):
    """Worst gain margin in dB over every crossing of -180 degrees (and of -540, ...), and its frequency.

    None where the phase never reaches -180 degrees inside the sweep: the margin is then unknown, not zero."""
    frequency, magnitude, phase = loop_phase(frequency, gain)
    margins = []
    level = -180.0
    while level >= np.min(phase):
        for index, fraction in level_crossings(frequency, phase, level):
            where, log_magnitude = interpolate(frequency, np.log10(magnitude), index, fraction)
            margins.append((-20.0 * log_magnitude, where))
        level -= 360.0
    return min(margins) if margins else None


def vector_margin(frequency, gain, steps=16):
    """Smallest |1 + L| over the sweep, and its frequency.

    Between two points the magnitude in dB and the phase are interpolated on log frequency, as in the margins
    above, so a minimum between the points of a sweep of 20 a decade is not missed."""
    frequency, magnitude, phase = loop_phase(frequency, gain)
    log_frequency, log_magnitude = np.log10(frequency), np.log10(magnitude)
    fraction = np.linspace(0.0, 1.0, steps, endpoint=False)
    fine_frequency = np.concatenate([log_frequency[:-1, None] + fraction * np.diff(log_frequency)[:, None],
                                     log_frequency[-1:, None]], axis=None)
    fine_magnitude = np.interp(fine_frequency, log_frequency, log_magnitude)
    fine_phase = np.radians(np.interp(fine_frequency, log_frequency, phase))
    distance = np.abs(1 + 10 ** fine_magnitude * np.exp(1j * fine_phase))
    index = int(np.argmin(distance))
    return float(distance[index]), float(10 ** fine_frequency[index])


def unity_crossings(frequency, gain):
    """Frequencies at which the loop gain crosses 1, either way, and whether each one falls."""
    frequency, magnitude, _ = loop_phase(frequency, gain)
    log_magnitude = np.log10(magnitude)
    found = []
    for index, fraction in level_crossings(frequency, log_magnitude, 0.0):
        found.append((interpolate(frequency, log_magnitude, index, fraction)[0],
                      bool(log_magnitude[index + 1] < log_magnitude[index])))
    return found
