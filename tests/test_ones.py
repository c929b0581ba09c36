import numpy as np
import pytest

from turnsense.loop import ideal_bits
from turnsense.ones import count_ones


@pytest.mark.parametrize("x, ones", [(0.2, 77), (-0.2, 51)])
def test_known_count_in_both_codings(x, ones):
    plus_minus = ideal_bits(np.full(128, x))
    zero_one = (plus_minus + 1) // 2
    assert count_ones(plus_minus, 0, 128) == count_ones(zero_one, 0, 128) == ones


def test_swapping_the_sign_of_the_input_changes_the_count():
    assert count_ones(ideal_bits(np.full(128, 0.2)), 0, 128) - count_ones(ideal_bits(np.full(128, -0.2)), 0, 128) == 26


@pytest.mark.parametrize("bits", [[1, 0, 1, 1, 0], [1.0, 0.0, 1.0, 1.0, 0.0], [True, False, True, True, False],
                                  [1, -1, 1, 1, -1], [1.0, -1.0, 1.0, 1.0, -1.0]])
def test_both_codings_as_ints_floats_and_booleans(bits):
    assert count_ones(bits, 0, 5) == 3
    assert count_ones(bits, 1, 3) == 2


def test_records_of_one_level_are_decisions():
    assert count_ones(np.ones(8), 0, 8) == 8
    assert count_ones(np.zeros(8), 0, 8) == 0
    assert count_ones(-np.ones(8), 0, 8) == 0


@pytest.mark.parametrize("bits", [[1, 0, 2, 1], [1, 0, 0.5, 1], [1, 0, np.nan, 1], [1, -1, np.inf, 1], [1, 0, -1, 1],
                                  [0, 0, -1, -1], [1, 1, 1, -2]])
def test_garbled_entries_fail(bits):
    with pytest.raises(ValueError):
        count_ones(bits, 0, 2)


def test_garbled_entry_outside_the_window_fails_too():
    with pytest.raises(ValueError, match="bit 5 is 2"):
        count_ones([1, 0, 1, 1, 0, 2], 0, 4)


@pytest.mark.parametrize("bits", [["1", "0"], [[1, 0], [0, 1]], [None, 1]])
def test_bits_that_are_not_a_sequence_of_numbers_fail(bits):
    with pytest.raises(ValueError, match="sequence of numbers"):
        count_ones(bits, 0, 1)


@pytest.mark.parametrize("start, length", [(0.0, 4), (0, 4.0), (0.5, 2), (0, 2.5), ("0", 4), (0, None), (True, 2)])
def test_start_or_length_that_is_not_a_whole_number_fails(start, length):
    with pytest.raises(ValueError):
        count_ones([1, 0, 1, 1, 0], start, length)


def test_whole_numbers_of_numpy_are_taken():
    assert count_ones([1, 0, 1, 1, 0], np.int64(2), np.int32(3)) == 2


def test_truncated_record_fails():
    bits = ideal_bits(np.full(127, 0.2))
    with pytest.raises(ValueError):
        count_ones(bits, 0, 128)
    with pytest.raises(ValueError):
        count_ones(bits, 1, 127)
    assert count_ones(bits, 0, 127) == 76
