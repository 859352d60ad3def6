"""Production trim: one f0 measured at code 32 in, one code out.

I0 = ILSB (36 + code), and f0 follows sqrt(I0), so f0(code) = f0(32) sqrt((36 + code) / 68).
The code whose predicted f0 lies nearest the target is returned.
"""

import math

TARGET_HZ = 1.154e6
MID_CODE = 32
FIXED_UNITS = 36
CODES = range(64)


class TrimError(ValueError):
    """The measured f0 cannot be trimmed."""


def predicted_f0(f0_mid, code):
    return f0_mid * math.sqrt((FIXED_UNITS + code) / (FIXED_UNITS + MID_CODE))


def production_code(f0_mid, target=TARGET_HZ):
    """Trim code for an f0 measured at code 32 (2.5 V, 27 C)."""
    if f0_mid is None or not math.isfinite(f0_mid) or f0_mid <= 0:
        raise TrimError(f"measured f0 {f0_mid!r} is not a positive frequency")
    ratio = target / f0_mid
    if not predicted_f0(1.0, CODES[0]) * 0.9 < ratio < predicted_f0(1.0, CODES[-1]) * 1.1:
        raise TrimError(f"f0 at code {MID_CODE} is {f0_mid:.4g} Hz, outside the trim range for {target:.4g} Hz")
    return min(CODES, key=lambda code: abs(predicted_f0(f0_mid, code) / target - 1.0))
