"""Ones counts of a bitstream and their comparison with the ideal loop."""

import numpy as np

from turnsense.loop import ideal_bits


def count_ones(bits, start, length):
    """Ones among bits[start:start + length], where a one is any positive entry (1 of 0/1, +1 of +-1)."""
    values = np.asarray(bits)
    if start < 0 or length <= 0 or start + length > len(values):
        raise ValueError(f"the window of {length} bits from bit {start} does not fit in {len(values)} bits")
    return int(np.count_nonzero(values[start:start + length] > 0))


def compare_with_ideal(bits, x, windows):
    """Measured and ideal ones in each (start, length) window.

    The ideal loop runs over the whole input x from the same reset as the measured bits, so that
    a later window keeps the state that the earlier ones left.
    """
    if len(bits) != len(x):
        raise ValueError(f"{len(bits)} bits but {len(x)} input samples")
    ideal = ideal_bits(x)
    return [(count_ones(bits, start, length), count_ones(ideal, start, length)) for start, length in windows]
