"""Ones counts of a bitstream and their comparison with the ideal loop."""

import numpy as np

from turnsense.loop import ideal_bits


def count_ones(bits, start, length):
    """Ones among bits[start:start + length] of a record of decisions, coded 0/1 or -1/+1.

    A record with any other entry (2, 0.5, NaN, or 0 and -1 in one record) is garbled and fails, as
    do a start or length that is not a whole number and a window that does not fit in the record.
    """
    for name, value in (("start", start), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"the window's {name} {value!r} is not a whole number")
    values = np.asarray(bits)
    if values.ndim != 1 or values.dtype.kind not in "biuf":
        raise ValueError("the bits must be a one-dimensional sequence of numbers")
    garbled = ~np.isin(values, (-1, 0, 1))
    if np.any(garbled):
        first = int(np.argmax(garbled))
        raise ValueError(f"bit {first} is {values[first]}, not a decision 0/1 or -1/+1")
    if np.any(values == 0) and np.any(values == -1):
        raise ValueError("the bits mix 0 and -1, so they are neither 0/1 nor -1/+1 decisions")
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
