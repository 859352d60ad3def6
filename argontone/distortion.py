"""Harmonic distortion of a settled periodic waveform."""

import math

import numpy as np

from .measure import MeasurementError, read_table


def read_waveform(path):
    """Read an ngspice `wrdata` file of one real vector: time, value."""
    table = read_table(path, 2, least_rows=2)
    return table[:, 0], table[:, 1]


def harmonics(time, value, frequency, periods, count=9, samples_per_period=256):
    """Amplitudes of the fundamental and its harmonics over the last whole periods."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform is empty or holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    if not frequency > 0:
        raise MeasurementError("the frequency must be positive")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0]:
        raise MeasurementError(f"the waveform is shorter than {periods} periods")

    # Uniform resampling over whole periods
    points = periods * samples_per_period
    grid = start + span * np.arange(points) / points
    uniform = np.interp(grid, time, value)
    spectrum = np.fft.rfft(uniform) * 2 / points
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def thd_pct(time, value, frequency, periods=4, count=9):
    amplitudes = harmonics(time, value, frequency, periods, count)
    if amplitudes[0] <= 0:
        raise MeasurementError("the waveform has no fundamental")
    return 100.0 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / float(amplitudes[0])
