# ============================================================================
# levels.py    bitstream decoding and windowed DC level
# ============================================================================

import numpy as np

FULL_SCALE = 0.6        # V, DAC level +1 as a differential input
CF1_OVER_CS = 2.0       # first integrator, Cf1 = 2 pF over Cs = 1 pF


def thermometer_levels(bit_hi, bit_lo, vdd):
    """Quantizer outputs (volts) to levels: 11 is +1, 01 is 0, 00 is -1."""
    bit_hi = np.asarray(bit_hi, dtype=float)
    bit_lo = np.asarray(bit_lo, dtype=float)
    if bit_hi.shape != bit_lo.shape or bit_hi.ndim != 1 or len(bit_hi) == 0:
        raise ValueError("bit_hi and bit_lo must be equal, non-empty records")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    for name, bits in (("bit_hi", bit_hi), ("bit_lo", bit_lo)):
        undecided = np.abs(bits - vdd / 2) < 0.25 * vdd
        if np.any(undecided) or not np.all(np.isfinite(bits)):
            raise ValueError(f"{name} holds a sample that is not a logic level")
    high = bit_hi > vdd / 2
    low = bit_lo > vdd / 2
    if np.any(high & ~low):
        raise ValueError("bit_hi is set while bit_lo is clear, which is no thermometer code")
    return high.astype(int) + low.astype(int) - 1


def windowed_level(levels, v1_start, v1_end):
    """Input seen by the loop over a window (V, differential).

    The mean feedback level plus the first integrator's charge change,
    which is exact for an ideal first integrator.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) == 0:
        raise ValueError("the window holds no levels")
    if not np.all(np.isin(levels, (-1.0, 0.0, 1.0))):
        raise ValueError("a level is not -1, 0 or +1")
    if not (np.isfinite(v1_start) and np.isfinite(v1_end)):
        raise ValueError("V1 is not finite")
    cycles = len(levels)
    return FULL_SCALE * levels.mean() + CF1_OVER_CS * (v1_end - v1_start) / cycles
