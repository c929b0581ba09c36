"""Ideal second-order delta-sigma loop, the reference for the ones-count rows."""

import numpy as np


def ideal_bits(x):
    """Decisions y[n] = +1 or -1 of the ideal double-integration loop for inputs x[n] in DAC units.

    Both states start at zero. A zero u2 decides +1, so the first decision after a reset is always +1.
    """
    inputs = np.asarray(x, dtype=float)
    if inputs.ndim != 1:
        raise ValueError("the loop input must be a one-dimensional sequence")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the loop input holds a value that is not finite")

    bits = np.empty(len(inputs), dtype=int)
    u1 = 0.0
    u2 = 0.0
    for n, value in enumerate(inputs):
        y = 1 if u2 >= 0.0 else -1
        bits[n] = y
        u1, u2 = u1 + value - y, u2 + u1 - 2 * y
    return bits
