import math
from pathlib import Path

import numpy as np
import pytest

from argontone import measure

CASES = Path(__file__).resolve().parent / "cases"
F0 = 1.154e6
Q = 0.47
GAIN = 2 / 3


def analytic_edges(f0, q):
    half = 1 / (2 * q)
    root = math.sqrt(1 + half * half)
    return f0 * (root - half), f0 * (root + half)


def test_centre_frequency_and_gain_of_analytic_biquad():
    figures = measure.bandpass(*measure.read_response(CASES / "biquad_f0_1154k_q047.txt"))
    assert figures["f0"] == pytest.approx(F0, rel=2e-4)
    assert figures["gain"] == pytest.approx(GAIN, rel=1e-4)
    assert figures["q"] == pytest.approx(Q, rel=2e-3)


def test_band_edges_in_order():
    lower, upper = measure.band_edges(*measure.read_response(CASES / "biquad_f0_1154k_q047.txt"))
    expected_lower, expected_upper = analytic_edges(F0, Q)
    assert lower == pytest.approx(expected_lower, rel=1e-3)
    assert upper == pytest.approx(expected_upper, rel=1e-3)
    assert lower < F0 < upper


def test_swapped_edge_would_not_pass():
    lower, upper = measure.band_edges(*measure.read_response(CASES / "biquad_f0_1154k_q047.txt"))
    expected_lower, expected_upper = analytic_edges(F0, Q)
    assert upper != pytest.approx(expected_lower, rel=0.05)
    assert lower != pytest.approx(expected_upper, rel=0.05)


def test_factor_of_two_in_f0_is_seen():
    figures = measure.bandpass(*measure.read_response(CASES / "biquad_f0_2308k_q047.txt"))
    assert figures["f0"] == pytest.approx(2 * F0, rel=2e-4)
    assert figures["f0"] != pytest.approx(F0, rel=0.05)


def test_argon_tone_transfer_function():
    # H(s) of the architecture with Rx = R1, C1 = C2, alpha = 1
    r1, c = 6.5e3, 30e-12
    rx = r1
    alpha = 1.0
    frequency = np.logspace(5, 7, 801)
    s = 2j * math.pi * frequency
    h = (1 + alpha) * s * r1 * c / (s * s * rx * r1 * c * c + s * ((1 + alpha) * r1 * c + rx * c) + (1 + alpha))
    figures = measure.bandpass(frequency, h)
    expected = math.sqrt((1 + alpha) / (rx * r1 * c * c)) / (2 * math.pi)
    assert figures["f0"] == pytest.approx(expected, rel=2e-4)
    assert expected == pytest.approx(1.154e6, rel=2e-3)
    assert figures["gain"] == pytest.approx(2 / 3, rel=1e-4)


@pytest.mark.parametrize("name", ["garbled.txt", "two_columns.txt", "empty.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasurementError):
        measure.bandpass(*measure.read_response(CASES / name))


def test_band_edge_outside_sweep_fails():
    with pytest.raises(measure.MeasurementError):
        measure.bandpass(*measure.read_response(CASES / "biquad_edge_outside.txt"))


def test_peak_at_sweep_edge_fails():
    frequency = np.logspace(5, 5.5, 50)
    with pytest.raises(measure.MeasurementError):
        measure.peak(frequency, frequency * 1e-6)


def test_non_finite_and_unsorted_fail():
    frequency = np.logspace(5, 7, 50)
    response = np.ones(50, dtype=complex)
    response[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.peak(frequency, response)
    with pytest.raises(measure.MeasurementError):
        measure.peak(frequency[::-1], np.ones(50))


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_worst_deviation_from_unequal_corners_in_both_orders(order):
    values = {"cold": 1.0 * 1.012, "hot": 1.0 * 0.971}
    ordered = {key: values[key] for key in order}
    worst, where = measure.largest_deviation_pct(ordered, 1.0)
    assert worst == pytest.approx(2.9, abs=1e-9)
    assert where == "hot"


def test_missing_value_fails():
    with pytest.raises(measure.MeasurementError):
        measure.largest_deviation_pct({"cold": 1.01, "hot": None}, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.largest_deviation_pct({}, 1.0)


def second_order_step(zeta, rising=True):
    time = np.linspace(0, 10e-6, 4001)
    wn = 2 * math.pi * 1e6
    t = np.clip(time - 1e-6, 0, None)
    wd = wn * math.sqrt(1 - zeta * zeta)
    response = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * t))
    response[time < 1e-6] = 0.0
    sign = 1 if rising else -1
    return time, 1.2 + 0.01 * sign * response


@pytest.mark.parametrize("rising", [True, False])
def test_overshoot_of_known_second_order_step(rising):
    zeta = 0.5
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))
    time, value = second_order_step(zeta, rising)
    assert measure.overshoot_pct(time, value, 1e-6) == pytest.approx(expected, rel=0.02)


def test_damped_step_has_no_overshoot():
    time = np.linspace(0, 10e-6, 2001)
    value = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 0.5e-6))
    assert measure.overshoot_pct(time, value, 1e-6) == pytest.approx(0.0, abs=1e-3)


def test_step_response_without_step_fails():
    time = np.linspace(0, 10e-6, 2001)
    with pytest.raises(measure.MeasurementError):
        measure.overshoot_pct(time, np.ones_like(time), 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.overshoot_pct(time, np.ones_like(time), 20e-6)


def tone_record(f0, q, base, harmonics, points):
    # Steady-state tones through an analytic bandpass behind a 12 MHz pole, sampled over one base period
    time = np.arange(points) / (points * base)
    frequency = np.array(harmonics) * base
    s = 1j * frequency / f0
    response = GAIN * (s / q) / (1 + s / q + s * s) / (1 + 1j * frequency / 12e6)
    phases = np.linspace(0, 3, len(harmonics))
    source = sum(np.cos(2 * math.pi * f * time + p) for f, p in zip(frequency, phases))
    output = 1.6 + sum(abs(h) * np.cos(2 * math.pi * f * time + p + np.angle(h))
                       for f, h, p in zip(frequency, response, phases))
    return time, source, output, frequency


def test_bandpass_from_tones_finds_f0_and_gain():
    base, harmonics = F0 / 20, range(17, 24)
    for f0 in (1.08e6, F0, 1.21e6):
        time, source, output, frequency = tone_record(f0, Q, base, harmonics, 8000)
        response = (measure.tone_phasors(time, output, base, harmonics)
                    / measure.tone_phasors(time, source, base, harmonics))
        sweep = np.logspace(5, 7, 401)
        figures = measure.bandpass_from_tones(frequency, response, sweep)
        s = 1j * sweep / f0
        expected = measure.bandpass(sweep, GAIN * (s / Q) / (1 + s / Q + s * s) / (1 + 1j * sweep / 12e6))
        assert figures["f0"] == pytest.approx(expected["f0"], rel=1e-6)
        assert figures["gain"] == pytest.approx(expected["gain"], rel=1e-6)
        assert figures["f0"] != pytest.approx(2 * f0, rel=0.05)


def test_tone_record_of_wrong_length_fails():
    base, harmonics = F0 / 20, range(17, 24)
    time, _source, output, _frequency = tone_record(F0, Q, base, harmonics, 8000)
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasors(time[:7000], output[:7000], base, harmonics)


def test_tones_that_are_no_bandpass_fail():
    frequency = np.arange(17, 24) * F0 / 20
    flat = np.full(frequency.size, 0.5 + 0.0j) * np.exp(1j * np.linspace(0, 2, frequency.size))
    with pytest.raises(measure.MeasurementError):
        measure.bandpass_from_tones(frequency, flat, np.logspace(5, 7, 401))
