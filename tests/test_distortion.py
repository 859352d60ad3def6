import math

import numpy as np
import pytest

from argontone import distortion
from argontone.measure import MeasurementError

F = 1.154e6


def waveform(second, third, periods=12, points=4000, jitter=False):
    time = np.linspace(0, periods / F, points)
    if jitter:
        rng = np.random.default_rng(7)
        time = np.sort(time + rng.uniform(-0.3, 0.3, points) * (time[1] - time[0]))
    w = 2 * math.pi * F * time
    return time, 1.1 + 0.2 * np.sin(w) + 0.2 * second * np.sin(2 * w + 0.3) + 0.2 * third * np.cos(3 * w)


def test_pure_tone_has_no_distortion():
    assert distortion.thd_pct(*waveform(0, 0), F) < 0.01


def test_known_harmonics():
    assert distortion.thd_pct(*waveform(0.01, 0), F) == pytest.approx(1.0, rel=0.02)
    assert distortion.thd_pct(*waveform(0.006, 0.008), F) == pytest.approx(1.0, rel=0.02)


def test_uneven_time_steps():
    assert distortion.thd_pct(*waveform(0.02, 0, jitter=True), F) == pytest.approx(2.0, rel=0.03)


def test_wrong_frequency_is_not_a_clean_tone():
    time, value = waveform(0, 0)
    assert distortion.thd_pct(time, value, F / 2) > 50


def test_short_or_garbled_waveform_fails():
    time, value = waveform(0, 0, periods=2)
    with pytest.raises(MeasurementError):
        distortion.thd_pct(time, value, F, periods=4)
    time, value = waveform(0, 0)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        distortion.thd_pct(time, value, F)
