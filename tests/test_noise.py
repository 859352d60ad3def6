"""band_noise: the RMS of a noise density over a band."""

import math

import numpy as np
import pytest

from argontone.measure import MeasurementError, band_noise

FREQUENCY = np.logspace(4, 8, 401)


def test_white_density():
    # 10 nV/rtHz over 1 MHz is 10 uV
    density = np.full_like(FREQUENCY, 10e-9)
    assert band_noise(FREQUENCY, density, 1e5, 1.1e6) == pytest.approx(10e-6, rel=1e-6)


def test_band_of_a_single_pole():
    # A first-order low-pass of 1 MHz corner from DC to the corner holds pi/4 of the noise power
    # of the flat part over that band; over 0.1 to 1 MHz the power is the arctan difference.
    corner = 1e6
    density = 10e-9 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    expected = 10e-9 * math.sqrt(corner * (math.atan(1.0) - math.atan(0.1)))
    assert band_noise(FREQUENCY, density, 1e5, 1e6) == pytest.approx(expected, rel=1e-3)


def test_wider_band_holds_more():
    density = np.full_like(FREQUENCY, 1e-9)
    narrow = band_noise(FREQUENCY, density, 1e5, 2e5)
    wide = band_noise(FREQUENCY, density, 1e5, 4e5)
    assert wide == pytest.approx(math.sqrt(3) * narrow, rel=1e-6)


def test_band_outside_sweep_fails():
    density = np.full_like(FREQUENCY, 1e-9)
    with pytest.raises(MeasurementError):
        band_noise(FREQUENCY, density, 1e3, 1e6)
    with pytest.raises(MeasurementError):
        band_noise(FREQUENCY, density, 2e6, 1e6)


def test_garbled_density_fails():
    density = np.full_like(FREQUENCY, 1e-9)
    density[7] = np.nan
    with pytest.raises(MeasurementError):
        band_noise(FREQUENCY, density, 1e5, 1e6)
    with pytest.raises(MeasurementError):
        band_noise(FREQUENCY, -density, 1e5, 1e6)
    with pytest.raises(MeasurementError):
        band_noise(FREQUENCY[:3], density[:3], 1e5, 1e6)
