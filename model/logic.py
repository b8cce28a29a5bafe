"""Conversion logic rules"""

import numpy as np

CLOCKS_PER_PERIOD = 256
TRIM_ONE = 4096
TRIM_MIN = -256
TRIM_MAX = 255
COUNT_MIN = -(1 << 15)
COUNT_MAX = (1 << 15) - 1
OVR_RUN = 112
NPERS = (1, 4, 16, 64)


def check_nper(nper):
    if nper not in NPERS:
        raise ValueError(f"nper must be 1, 4, 16 or 64, got {nper!r}")
    return nper


def check_trim(trim):
    trim = np.asarray(trim)
    if not np.issubdtype(trim.dtype, np.integer) or np.any(trim < TRIM_MIN) or np.any(trim > TRIM_MAX):
        raise ValueError(f"trim must be an integer from {TRIM_MIN} to {TRIM_MAX}, got {trim!r}")
    return trim


def phi(phase, mode):
    """Multiplying wave of a phase: phi_I (mode 0) or phi_Q (mode 1), +1 or -1."""
    phase = np.asarray(phase) % CLOCKS_PER_PERIOD
    if mode == 0:
        return np.where(phase < 128, 1, -1)
    if mode == 1:
        return np.where((phase >= 192) | (phase < 64), 1, -1)
    raise ValueError(f"mode must be 0 (real) or 1 (imaginary), got {mode!r}")


def publish(counter, end_weight, trim):
    """Published COUNT and OVR from the window's counter, its end weight e and TRIM.

    COUNT = round((2 counter + e) (4096 + TRIM) / 8192), where an exact half
    rounds toward the sign of e, saturated to 16 bits with OVR set. Integer
    arithmetic, as in the logic: it adds 4096 for e = +1 and 4095 for e = -1
    before dropping 13 bits.
    """
    counter = np.asarray(counter, dtype=np.int64)
    end_weight = np.asarray(end_weight, dtype=np.int64)
    if np.any(np.abs(end_weight) != 1):
        raise ValueError("the end weight must be +1 or -1")
    trim = check_trim(trim).astype(np.int64)

    # scale, and round a half toward the residue
    numerator = (2 * counter + end_weight) * (TRIM_ONE + trim)
    count = (numerator + TRIM_ONE - (end_weight < 0)) // (2 * TRIM_ONE)

    # saturate
    saturated = (count < COUNT_MIN) | (count > COUNT_MAX)
    count = np.clip(count, COUNT_MIN, COUNT_MAX)
    if count.ndim == 0:
        return int(count), bool(saturated)
    return count, saturated
