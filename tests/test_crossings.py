"""Threshold crossings and window extremes"""

import numpy as np
import pytest

from bistable.crossings import MeasurementError, crossings, extreme, first_crossing

# rises steeply, dips, rises again, then falls gently
TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
VALUES = np.array([0.0, 0.2, 1.8, 1.2, 1.6, 1.0, 0.4])


def test_crossings_both_directions():
    found = crossings(TIME, VALUES, 1.4)
    print(f"crossings of 1.4: {found}")
    assert found == pytest.approx([1.75, 2 + 0.4 / 0.6, 3.5, 4 + 0.2 / 0.6])


def test_rising_only():
    assert crossings(TIME, VALUES, 1.4, rising=True) == pytest.approx([1.75, 3.5])


def test_falling_only():
    assert crossings(TIME, VALUES, 1.4, rising=False) == pytest.approx([2 + 0.4 / 0.6, 4 + 0.2 / 0.6])


def test_first_crossing_after():
    assert first_crossing(TIME, VALUES, 1.4, True) == pytest.approx(1.75)
    assert first_crossing(TIME, VALUES, 1.4, True, after=1.75) == pytest.approx(3.5)
    assert first_crossing(TIME, VALUES, 0.7, False) == pytest.approx(5.5)
    assert first_crossing(TIME, VALUES, 1.4, True, after=3.5) is None
    assert first_crossing(TIME, VALUES, 2.0, True) is None


def test_mismatched_waveform():
    with pytest.raises(MeasurementError):
        crossings(TIME, VALUES[:-1], 1.0)
    with pytest.raises(MeasurementError):
        crossings(TIME[:1], VALUES[:1], 1.0)


def test_extreme_inside_window():
    assert extreme(TIME, VALUES, 1.5, 4.5, high=True) == pytest.approx(1.8)
    assert extreme(TIME, VALUES, 1.5, 4.5, high=False) == pytest.approx(1.0)


def test_extreme_at_interpolated_ends():
    # window ends fall between samples, so the extremes are interpolated
    assert extreme(TIME, VALUES, 2.25, 2.75, high=True) == pytest.approx(1.65)
    assert extreme(TIME, VALUES, 2.25, 2.75, high=False) == pytest.approx(1.35)
    assert extreme(TIME, VALUES, 5.5, 6.0, high=False) == pytest.approx(0.4)


def test_extreme_empty_window():
    assert extreme(TIME, VALUES, 3.0, 3.0, high=True) is None
    assert extreme(TIME, VALUES, 4.0, 3.0, high=False) is None
