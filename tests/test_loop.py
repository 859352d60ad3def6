import math

import numpy as np
import pytest

from argontone import measure

FREQUENCY = np.logspace(1, 10, 901)


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(gain, first, second):
    # |T| = 1 solved by bisection in log f, then the phase there
    low, high = math.log(first / 10), math.log(second * 1e3)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(two_pole(math.exp(middle), gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.exp(low)
    return 180 + math.degrees(np.angle(two_pole(crossing, gain, first, second))), crossing


def probe_runs(frequency, gm, input_admittance, output_admittance, coupling):
    """The probe's four responses for a transconductance gm from the input side x to the output side y,
    each side with its own admittance to ground and a coupling admittance between them."""
    responses = []
    for vi, ii in ((1, 0), (0, 1)):
        vx_list, iv_list = [], []
        for yx, yy, yc in zip(input_admittance, output_admittance, coupling):
            # unknowns vx, vy, iv: vx - vy = vi; ii = yx vx + yc (vx - vy) + iv; iv = yy vy + yc (vy - vx) + gm vx
            matrix = np.array([[1, -1, 0], [yx + yc, -yc, 1], [gm - yc, yy + yc, -1]], dtype=complex)
            vx, _vy, iv = np.linalg.solve(matrix, np.array([vi, ii, 0], dtype=complex))
            vx_list.append(vx)
            iv_list.append(iv)
        responses += [np.array(vx_list), np.array(iv_list)]
    return responses


def test_tian_gives_the_loop_gain_of_a_one_way_loop():
    s = 2j * math.pi * FREQUENCY
    gm, yx, yy = 1e-3, 1 / 10e3 + s * 1e-12, 1 / 100e3 + s * 10e-12
    gain = measure.tian_loop_gain(*probe_runs(FREQUENCY, gm, yx, yy, np.zeros_like(s)))
    assert np.allclose(gain, gm / (yx + yy), rtol=1e-9)
    assert gain[0].real == pytest.approx(gm / (1 / 10e3 + 1 / 100e3), rel=1e-6)


def test_tian_with_a_two_way_coupling():
    s = 2j * math.pi * FREQUENCY
    gm, yx, yy, yc = 1e-3, 1 / 10e3 + s * 1e-12, 1 / 100e3 + s * 10e-12, s * 0.5e-12
    gain = measure.tian_loop_gain(*probe_runs(FREQUENCY, gm, yx, yy, yc))
    assert np.allclose(gain, (gm - 2 * yc) / (2 * yc + yx + yy), rtol=1e-9)
    # the closed loop's characteristic admittance yx + yy + gm over the broken one
    assert np.allclose(1 + gain, (yx + yy + gm) / (yx + yy + 2 * yc), rtol=1e-9)


def test_swapped_probe_runs_are_seen():
    s = 2j * math.pi * FREQUENCY
    runs = probe_runs(FREQUENCY, 1e-3, 1 / 10e3 + s * 1e-12, 1 / 100e3 + s * 10e-12, np.zeros_like(s))
    right = measure.tian_loop_gain(*runs)
    swapped = measure.tian_loop_gain(runs[2], runs[3], runs[0], runs[1])
    assert not np.allclose(right, swapped, rtol=0.05)


def test_phase_margin_of_a_two_pole_loop():
    margin, crossing = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 1e6))
    expected_margin, expected_crossing = exact_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossing == pytest.approx(expected_crossing, rel=2e-3)
    assert 40 < margin < 60


def test_second_pole_off_by_two_is_seen():
    margin, _ = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 1e6))
    halved, _ = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 0.5e6))
    assert halved == pytest.approx(exact_margin(1000, 1e3, 0.5e6)[0], abs=0.05)
    assert margin - halved > 8


def test_factor_of_two_in_gain_is_seen():
    _, crossing = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 1e3, 10e6))
    _, doubled = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 2000, 1e3, 10e6))
    assert doubled / crossing == pytest.approx(2, rel=0.03)


def test_positive_feedback_fails():
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 1e3, 1e6))


def crossings_in_order(margins):
    """A loop gain that crosses unity three times, with the given phase margins at the first and the last."""
    frequency = np.logspace(3, 9, 601)
    log_f = np.log10(frequency)
    # |T| is 10 at the low end, 1 at 1e5, 2 at 1e6 and 1 again at 1e7
    log_m = np.interp(log_f, [3, 5, 6, 7, 9], [1, 0, math.log10(2), 0, -2])
    phase = np.interp(log_f, [3, 5, 7, 9], [0, margins[0] - 180, margins[1] - 180, -200])
    return frequency, 10 ** log_m * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(70, 35), (35, 70)])
def test_worst_crossing_in_both_orders(margins):
    margin, crossing = measure.phase_margin(*crossings_in_order(margins))
    assert margin == pytest.approx(35, abs=0.5)
    assert crossing == pytest.approx(1e5 if margins[0] == 35 else 1e7, rel=0.02)


def test_loop_without_gain_fails():
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.9, 1e3, 1e6))


def test_crossing_beyond_the_sweep_fails():
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(FREQUENCY[:300], two_pole(FREQUENCY[:300], 1000, 1e3, 1e6))


def test_missing_or_garbled_probe_data_fails():
    s = 2j * math.pi * FREQUENCY
    runs = probe_runs(FREQUENCY, 1e-3, 1 / 10e3 + s * 1e-12, 1 / 100e3 + s * 10e-12, np.zeros_like(s))
    with pytest.raises(measure.MeasurementError):
        measure.tian_loop_gain(runs[0], runs[1], runs[2][:-1], runs[3])
    with pytest.raises(measure.MeasurementError):
        measure.tian_loop_gain([], [], [], [])
    garbled = runs[3].copy()
    garbled[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.tian_loop_gain(runs[0], runs[1], runs[2], garbled)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(FREQUENCY[::-1], two_pole(FREQUENCY[::-1], 1000, 1e3, 1e6))
