# ----------------------------------------------------------------------
# prbs.py  PRBS7 pattern, x^7 + x^6 + 1
# ----------------------------------------------------------------------
import numpy as np


def prbs7(count, seed=0x7F):
    """First count bits of the x^7 + x^6 + 1 sequence from a non-zero seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = state >> 6 & 1
        state = ((state << 1) | new) & 0x7F
    return bits
