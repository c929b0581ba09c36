import numpy as np
import pytest

from turnsense.loop import ideal_bits
from turnsense.ones import compare_with_ideal, count_ones


# Hand-worked decisions of the ideal loop from reset
def test_zero_input_repeats_every_four_cycles():
    assert list(ideal_bits(np.zeros(8))) == [1, -1, -1, 1, 1, -1, -1, 1]


def test_positive_half_scale():
    assert list(ideal_bits(np.full(9, 0.5))) == [1, -1, -1, 1, 1, 1, 1, 1, 1]


def test_negative_half_scale():
    assert list(ideal_bits(np.full(9, -0.5))) == [1, -1, -1, -1, 1, -1, -1, 1, -1]


def test_zero_state_decides_plus_one():
    assert ideal_bits([0.0])[0] == 1
    assert ideal_bits([-0.9])[0] == 1


@pytest.mark.parametrize("x", [0.2, -0.2, 0.4, -0.4, 0.07])
def test_mean_follows_input(x):
    # u1 stays bounded, so the running sum of x - y is at most a few units
    bits = ideal_bits(np.full(4096, x))
    assert abs(np.sum(x - bits)) < 3
    ones = count_ones(bits, 0, 128)
    assert abs(ones - 64 * (1 + x)) <= 2


@pytest.mark.parametrize("first, second, counts", [(0.2, 0.4, (77, 89)), (-0.2, -0.4, (51, 39))])
def test_window_counts_at_twenty_and_forty_millivolts(first, second, counts):
    x = np.concatenate([np.full(128, first), np.full(128, second)])
    (measured20, ideal20), (measured40, ideal40) = compare_with_ideal(ideal_bits(x), x, [(0, 128), (128, 128)])
    assert (measured20, measured40) == (ideal20, ideal40) == counts


def test_second_window_continues_the_state():
    # after 128 cycles at 0.33 the states are not zero, and a fresh reset would give one less
    x = np.concatenate([np.full(128, 0.33), np.full(128, 0.4)])
    continued = compare_with_ideal(np.ones(256), x, [(128, 128)])[0][1]
    fresh = count_ones(ideal_bits(x[128:]), 0, 128)
    assert (continued, fresh) == (90, 89)


def test_count_ones_takes_both_codings():
    assert count_ones([1, 0, 1, 1, 0], 0, 5) == 3
    assert count_ones([1, -1, 1, 1, -1], 1, 3) == 2
    assert count_ones([-1, -1, 1], 0, 2) == 0


@pytest.mark.parametrize("start, length", [(0, 6), (-1, 2), (4, 2), (0, 0)])
def test_window_outside_bits_fails(start, length):
    with pytest.raises(ValueError):
        count_ones([1, 0, 1, 1, 0], start, length)


def test_input_that_is_not_finite_fails():
    with pytest.raises(ValueError):
        ideal_bits([0.1, np.nan, 0.2])


def test_lengths_must_match():
    with pytest.raises(ValueError):
        compare_with_ideal([1, 0, 1], [0.1, 0.1], [(0, 2)])
