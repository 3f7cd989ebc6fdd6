"""Waveform measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't be measured."""


def read_table(path, columns=None):
    """Read an ngspice wrdata file (one scale, named vectors) into a dict of arrays."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    data = np.empty((len(rows), width))
    for number, row in enumerate(rows):
        if len(row) != width:
            raise MeasureError(f"{path}: row of {len(row)} values under {width} names")
        try:
            data[number] = [float(value) for value in row]
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
    return table


def rising(time, value, threshold):
    """Interpolated times at which a record crosses a threshold upwards."""
    level = np.asarray(value, dtype=float) - threshold
    index = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    return time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def time_average(time, value):
    """Mean of a record over time, since the simulator's steps crowd round every edge."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError("record too short to average")
    return float(np.trapezoid(np.asarray(value, dtype=float), time) / (time[-1] - time[0]))


def uniform(time, value, points_per_period, frequency):
    """Resample onto a uniform grid of points_per_period a period."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 16 or time.size != value.size:
        raise MeasureError("waveform too short or columns of unequal length")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    step = 1.0 / (frequency * points_per_period)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def frequency(time, value):
    """Mean frequency from rising zero crossings of the AC part."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - np.mean(value)
    below = value[:-1] < 0
    above = value[1:] >= 0
    index = np.nonzero(below & above)[0]
    if index.size < 3:
        raise MeasureError("fewer than three rising zero crossings")
    fraction = -value[index] / (value[index + 1] - value[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return (index.size - 1) / (crossings[-1] - crossings[0])


def phasor(time, value, at_frequency):
    """Complex amplitude of the fundamental over whole periods at the end of the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    periods = math.floor((time[-1] - time[0]) * at_frequency)
    if periods < 1:
        raise MeasureError("record shorter than one period")
    start = time[-1] - periods / at_frequency
    grid, sample = uniform(time, value, 256, at_frequency)
    keep = grid >= start
    grid, sample = grid[keep], sample[keep]
    basis = np.exp(-2j * math.pi * at_frequency * grid)
    return 2 * np.mean(sample * basis)


def window_amplitude(time, value, at_frequency):
    """Amplitude of a sinusoid fitted by least squares, with an offset."""
    omega = 2 * math.pi * at_frequency
    design = np.column_stack([np.sin(omega * time), np.cos(omega * time), np.ones_like(time)])
    solution, *_ = np.linalg.lstsq(design, value, rcond=None)
    return math.hypot(solution[0], solution[1])


def envelope_ratio(time, current, cycles=300, share=0.1, nominal_frequency=16e6):
    """Envelope over the last tenth of the run against the first tenth.

    Both windows are fitted with a sinusoid at the measured frequency, so for an
    exponential envelope the ratio is the growth between the window centres.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    length = cycles / nominal_frequency
    if time.size < 2 or time[-1] - time[0] < 0.999 * length:
        raise MeasureError(f"record covers {(time[-1] - time[0]) * nominal_frequency:.1f} of {cycles} cycles")
    found = frequency(time, current)
    if abs(found / nominal_frequency - 1) > 0.01:
        raise MeasureError(f"oscillation at {found:.6g} Hz, not near {nominal_frequency:.6g} Hz")
    grid, sample = uniform(time, current, 200, found)
    span = share * length
    first = grid <= grid[0] + span
    last = grid >= grid[0] + length - span
    first_amplitude = window_amplitude(grid[first], sample[first], found)
    last_amplitude = window_amplitude(grid[last], sample[last], found)
    if first_amplitude <= 0:
        raise MeasureError("no oscillation in the first window")
    return last_amplitude / first_amplitude


def negative_resistance(frequency_hz, real_ohm, at_frequency):
    """-Re(Z) at a frequency, interpolated from an AC sweep."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    real_ohm = np.asarray(real_ohm, dtype=float)
    if frequency_hz.size == 0 or frequency_hz.size != real_ohm.size:
        raise MeasureError("empty or ragged AC sweep")
    if not frequency_hz[0] <= at_frequency <= frequency_hz[-1]:
        raise MeasureError(f"{at_frequency:.6g} Hz outside the sweep")
    return -float(np.interp(at_frequency, frequency_hz, real_ohm))


def lowest_code_meeting(rn_by_code, limit):
    """Lowest code whose Rn meets the limit, or None."""
    for code in sorted(rn_by_code):
        if rn_by_code[code] >= limit:
            return code
    return None


def gain_at_zero_degrees(phase, magnitude):
    """Largest loop-gain magnitude where the phase crosses 0 degrees, and the count of crossings.

    A sign change between points that both lie within 90 degrees of zero is a crossing.
    The wrap between +180 and -180 degrees is not.
    """
    phase = np.asarray(phase, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if phase.size < 2 or phase.size != magnitude.size:
        raise MeasureError("loop gain sweep too short or ragged")
    near = np.abs(phase) < math.pi / 2
    crossing = (phase[:-1] * phase[1:] <= 0) & near[:-1] & near[1:]
    if not crossing.any():
        return 0.0, 0
    largest = np.maximum(magnitude[:-1], magnitude[1:])[crossing]
    return float(largest.max()), int(crossing.sum())


def read_phasors(path, names):
    """Read one complex row that ngspice's wrdata wrote (frequency, then each vector's real and
    imaginary parts under its name twice) into a dict of complex values."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows, not one")
    if len(header) < 3 or len(header) % 2 == 0 or header[1::2] != header[2::2]:
        raise MeasureError(f"{path}: header {' '.join(header)} is not a scale and complex pairs")
    if len(rows[0]) != len(header):
        raise MeasureError(f"{path}: {len(rows[0])} values under {len(header)} names")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: value not finite")
    found = {header[index]: complex(values[index], values[index + 1]) for index in range(1, len(header), 2)}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} (has {', '.join(found)})")
    return found
