import math

import pytest

from argontone import trim


def f0_for(code):
    return trim.TARGET_HZ / math.sqrt((36 + code) / 68)


def test_centred_part_keeps_mid_code():
    assert trim.production_code(trim.TARGET_HZ) == 32


@pytest.mark.parametrize("code", [0, 7, 32, 50, 63])
def test_code_is_recovered(code):
    assert trim.production_code(f0_for(code)) == code


def test_slow_part_trims_up_and_fast_part_down():
    assert trim.production_code(trim.TARGET_HZ * 0.9) > 32
    assert trim.production_code(trim.TARGET_HZ * 1.1) < 32


def test_trimmed_error_is_within_half_a_step():
    for step in range(200):
        f0 = trim.TARGET_HZ * (0.83 + 0.4 * step / 199)
        code = trim.production_code(f0)
        error = trim.predicted_f0(f0, code) / trim.TARGET_HZ - 1
        assert abs(error) < 0.0071


@pytest.mark.parametrize("f0", [2 * trim.TARGET_HZ, 0.5 * trim.TARGET_HZ])
def test_factor_of_two_is_outside_the_range(f0):
    with pytest.raises(trim.TrimError):
        trim.production_code(f0)


@pytest.mark.parametrize("f0", [None, float("nan"), 0.0, -1.154e6, float("inf")])
def test_missing_or_garbled_f0_fails(f0):
    with pytest.raises(trim.TrimError):
        trim.production_code(f0)
