"""Worst-in-band picker"""

import numpy as np
import pytest

from lovage import MeasureError
from lovage.band import worst_in_band

BAND = (2.40e9, 2.48e9)


def test_same_answer_in_any_order():
    frequency = np.array([2.30e9, 2.40e9, 2.42e9, 2.45e9, 2.48e9, 2.60e9])
    value = np.array([9.0, 1.5, 2.5, 0.5, 3.5, -9.0])

    # shuffle with a fixed seed and reverse
    order = np.random.default_rng(7).permutation(len(frequency))
    for permuted in (np.arange(len(frequency)), order, order[::-1]):
        assert worst_in_band(frequency[permuted], value[permuted], BAND, "max") == 3.5
        assert worst_in_band(frequency[permuted], value[permuted], BAND, "min") == 0.5


def test_band_edges_are_inclusive():
    frequency = [2.40e9 * (1 - 1e-12), 2.48e9 * (1 + 1e-12)]
    assert worst_in_band(frequency, [4.0, 5.0], BAND, "max") == 5.0
    assert worst_in_band(frequency, [4.0, 5.0], BAND, "min") == 4.0


def test_empty_band_fails():
    with pytest.raises(MeasureError, match="no point within"):
        worst_in_band([2.3e9, 2.5e9], [1.0, 2.0], BAND, "max")


def test_nan_in_band_fails():
    with pytest.raises(MeasureError, match="NaN"):
        worst_in_band([2.41e9, 2.42e9], [1.0, np.nan], BAND, "max")


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        worst_in_band([2.41e9, 2.42e9], [1.0], BAND, "max")
