"""Frequency-response measurements of the bandpass: centre frequency, gain and band edges.

The centre frequency is the peak of |H|, found on the simulated grid and refined by a parabola
through the three points around the peak in log-frequency.
"""

import math

import numpy as np


class MeasurementError(ValueError):
    """The data cannot give the figure asked for."""


def read_table(path, columns, least_rows=1):
    """Read an ngspice `wrdata` file with a known number of columns, all finite."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if table.shape[0] < least_rows or table.shape[1] != columns:
        raise MeasurementError(f"{path}: expected {columns} columns and {least_rows} rows or more, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return table


def read_response(path):
    """Read an ngspice `wrdata` file of one complex vector: frequency, real, imaginary."""
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.size < 5 or response.shape != frequency.shape:
        raise MeasurementError("a sweep needs at least five points and one response value for each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("the sweep holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    return frequency, response


def peak(frequency, response):
    """Centre frequency and gain at the peak of |H|."""
    frequency, response = check_sweep(frequency, response)
    magnitude = np.abs(response)
    index = int(np.argmax(magnitude))
    if index == 0 or index == magnitude.size - 1:
        raise MeasurementError("the peak lies at the edge of the sweep")

    # Parabola in log f through the peak and its neighbours
    x = np.log(frequency[index - 1:index + 2])
    y = magnitude[index - 1:index + 2]
    denominator = (x[0] - x[1]) * (x[0] - x[2]) * (x[1] - x[2])
    a = (x[2] * (y[1] - y[0]) + x[1] * (y[0] - y[2]) + x[0] * (y[2] - y[1])) / denominator
    b = (x[2] ** 2 * (y[0] - y[1]) + x[1] ** 2 * (y[2] - y[0]) + x[0] ** 2 * (y[1] - y[2])) / denominator
    c = y[1] - a * x[1] ** 2 - b * x[1]
    if a >= 0:
        return float(frequency[index]), float(magnitude[index])
    x_peak = -b / (2 * a)
    x_peak = min(max(x_peak, x[0]), x[2])
    return float(math.exp(x_peak)), float(a * x_peak ** 2 + b * x_peak + c)


def _crossing(frequency, magnitude, level, start, step):
    index = start
    while 0 <= index + step < magnitude.size:
        here, there = magnitude[index], magnitude[index + step]
        if (here - level) * (there - level) <= 0 and here != there:
            share = (here - level) / (here - there)
            log_f = math.log(frequency[index]) + share * (math.log(frequency[index + step]) - math.log(frequency[index]))
            return math.exp(log_f)
        index += step
    return None


def band_edges(frequency, response):
    """Lower and upper -3 dB frequencies around the peak."""
    frequency, response = check_sweep(frequency, response)
    magnitude = np.abs(response)
    index = int(np.argmax(magnitude))
    level = magnitude[index] / math.sqrt(2.0)
    lower = _crossing(frequency, magnitude, level, index, -1)
    upper = _crossing(frequency, magnitude, level, index, +1)
    if lower is None or upper is None:
        raise MeasurementError("a -3 dB band edge lies outside the sweep")
    if not lower < upper:
        raise MeasurementError("band edges are out of order")
    return lower, upper


def bandpass(frequency, response):
    """All figures of one sweep: f0, gain at f0, band edges, bandwidth and Q."""
    f0, gain = peak(frequency, response)
    lower, upper = band_edges(frequency, response)
    if not lower < f0 < upper:
        raise MeasurementError("the peak does not lie between its band edges")
    return {
        "f0": f0,
        "gain": gain,
        "f_lower": lower,
        "f_upper": upper,
        "bandwidth": upper - lower,
        "q": f0 / (upper - lower),
    }


def largest_deviation_pct(values, reference):
    """Largest |value / reference - 1| in percent, and the key where it occurs."""
    if not values:
        raise MeasurementError("no values to compare")
    if not (reference > 0 and math.isfinite(reference)):
        raise MeasurementError("the reference must be positive and finite")
    worst_key, worst = None, -1.0
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"value at {key} is missing")
        deviation = abs(value / reference - 1.0) * 100.0
        if deviation > worst:
            worst_key, worst = key, deviation
    return worst, worst_key


def overshoot_pct(time, value, step_time):
    """Overshoot of a step response beyond its final value, as a share of the step; 0 when there is none."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 10 or not np.all(np.isfinite(value)):
        raise MeasurementError("the step response is empty or holds a value that is not finite")
    before = value[time < step_time]
    after = value[time >= step_time]
    if before.size == 0 or after.size < 5:
        raise MeasurementError("the response does not span the step")
    initial = before[-1]
    final = float(np.mean(after[-max(3, after.size // 20):]))
    change = final - initial
    if abs(change) <= 1e-12 * max(1.0, abs(final)):
        raise MeasurementError("the response shows no step")
    beyond = (after - final) / change
    return max(0.0, float(beyond.max()) * 100.0)


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain by Tian's method from the two runs of the probe, positive for negative feedback.

    The probe's 0 V source has its + side on the loop's input and carries i from + to -; its
    current source feeds the + side. v and i are the + side's voltage and the source's current, with
    the voltage injected (v_voltage, i_voltage) and with the current injected (v_current, i_current).
    """
    values = [np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current)]
    if values[0].ndim != 1 or values[0].size == 0 or any(value.shape != values[0].shape for value in values):
        raise MeasurementError("the probe's four responses must be equal, non-empty sweeps")
    if not all(np.all(np.isfinite(value)) for value in values):
        raise MeasurementError("a probe response holds a value that is not finite")
    v1, i1, v2, i2 = values
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(inner == 0) or np.any(inner == 1):
        raise MeasurementError("the probe responses give no loop gain")
    return -1 / (1 - 1 / inner)


def phase_margin(frequency, loop_gain):
    """Smallest phase margin over the unity-gain crossings of a loop gain, and the crossing's frequency.

    The loop gain is positive at the sweep's low end for negative feedback, and the phase is followed
    continuously from there.
    """
    frequency, loop_gain = check_sweep(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if not loop_gain[0].real > 0:
        raise MeasurementError("the loop gain is not negative feedback at the low end of the sweep")
    if magnitude[0] <= 1:
        raise MeasurementError("the loop gain is below unity at the low end of the sweep")
    if magnitude[-1] >= 1:
        raise MeasurementError("the loop gain is still above unity at the high end of the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_f = np.log(frequency)
    log_m = np.log(magnitude)
    worst = None
    for index in np.nonzero(np.diff(np.sign(log_m)) != 0)[0]:
        share = log_m[index] / (log_m[index] - log_m[index + 1])
        crossing = math.exp(log_f[index] + share * (log_f[index + 1] - log_f[index]))
        margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (float(margin), crossing)
    return worst


def band_noise(frequency, density, lower, upper):
    """RMS of a noise density (per root hertz) between two frequencies, by the trapezoidal rule in f.

    The band must lie inside the sweep; the density is interpolated in log f at its ends.
    """
    frequency, density = check_sweep(frequency, density)
    if np.any(density < 0):
        raise MeasurementError("a noise density cannot be negative")
    if not frequency[0] <= lower < upper <= frequency[-1]:
        raise MeasurementError(f"the band {lower:.4g} to {upper:.4g} Hz is not inside the sweep")
    inside = (frequency > lower) & (frequency < upper)
    ends = np.interp(np.log([lower, upper]), np.log(frequency), density ** 2)
    f = np.concatenate(([lower], frequency[inside], [upper]))
    power = np.concatenate(([ends[0]], density[inside] ** 2, [ends[1]]))
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f))))


def tone_phasors(time, signal, base_hz, harmonics):
    """Complex amplitudes of harmonics of base_hz over one period of it, sampled evenly, with the mean removed."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 20 * max(harmonics):
        raise MeasurementError("the tone record is empty or too sparse for its highest tone")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the tone record holds a value that is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasurementError("the tone record is not evenly sampled")
    span = time[-1] - time[0] + steps.mean()
    if abs(span * base_hz - 1.0) > 1e-6 + 0.5 * steps.mean() * base_hz:
        raise MeasurementError("the tone record does not span one period of the base frequency")
    signal = signal - signal.mean()
    return np.array([2.0 * np.mean(signal * np.exp(-2j * math.pi * k * base_hz * time)) for k in harmonics])


def _bandpass_model(parameters, frequency):
    """A second-order bandpass of gain k, centre f0 and quality q behind a pole at f0 / lag."""
    k, f0, q, lag = parameters
    s = 1j * frequency / f0
    return k * (s / q) / (1 + s / q + s * s) / (1 + s * lag)


def bandpass_from_tones(frequency, response, sweep):
    """Figures of a bandpass known only at a few tones around its centre, as `bandpass` gives them.

    A second-order bandpass behind one pole (the buffer's) is fitted to the complex responses by
    Gauss-Newton with the step halved until the misfit falls, then measured on the given sweep
    like a simulated one.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 5 or frequency.shape != response.shape or not np.all(np.isfinite(response)):
        raise MeasurementError("the fit needs at least five finite tone responses")

    def residual(parameters):
        error = (_bandpass_model(parameters, frequency) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    centre = float(frequency[np.argmax(np.abs(response))])
    parameters = np.array([float(np.abs(response).max()), centre, 0.5, 0.05])
    error = residual(parameters)
    for _ in range(TONE_FIT_ITERATIONS):
        jacobian = np.empty((error.size, parameters.size))
        for index in range(parameters.size):
            change = np.zeros(parameters.size)
            change[index] = max(abs(parameters[index]), 1e-3) * 1e-6
            jacobian[:, index] = (residual(parameters + change) - error) / change[index]
        step = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        for _halving in range(30):
            trial = parameters + step
            trial_error = residual(trial)
            if np.sum(trial_error ** 2) <= np.sum(error ** 2):
                break
            step = step / 2
        else:
            raise MeasurementError("the bandpass fit to the tones found no better step")
        done = np.all(np.abs(trial - parameters) <= 1e-10 * np.maximum(np.abs(parameters), 1e-3))
        parameters, error = trial, trial_error
        if done:
            break
    else:
        raise MeasurementError("the bandpass fit to the tones did not converge")
    misfit = float(np.sqrt(np.mean(error ** 2)))
    if not (np.all(parameters[:3] > 0) and parameters[3] >= 0 and misfit <= TONE_FIT_MISFIT):
        raise MeasurementError(f"the tones do not fit a bandpass (relative misfit {misfit:.2e})")
    sweep = np.asarray(sweep, dtype=float)
    figures = bandpass(sweep, _bandpass_model(parameters, sweep))
    figures["misfit"] = misfit
    return figures


# Gauss-Newton iterations allowed, and the largest RMS misfit of the fit relative to |H|
TONE_FIT_ITERATIONS = 50
TONE_FIT_MISFIT = 1e-3
