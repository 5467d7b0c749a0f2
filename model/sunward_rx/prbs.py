"""The PRBS7 pattern that the lane sends, for the model's eyes and the benches."""

import numpy as np


class PrbsError(ValueError):
    pass


def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, as a Fibonacci register; returns count bits."""
    if not 1 <= state <= 0x7F:
        raise PrbsError("PRBS7 state must be 1 to 127")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits
