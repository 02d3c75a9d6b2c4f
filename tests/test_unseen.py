"""Unseen point tests"""

import pytest

from bistable.unseen import UnseenError, bound_ps, judge_points, points_for

AXES = [
    ([0.01, 0.5, 1.5], [0.01, 0.5, 1.5]),
    ([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5], [0.5, 1.30672, 3.41504, 8.92501]),
    ([0.01, 1.5], [0.01, 0.2, 0.5, 1.0, 1.5]),
]


def interval_of(axis, value):
    """Index of the open interval holding VALUE, or None if VALUE is on or outside the axis."""
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        if low < value < high:
            return index
    return None


@pytest.mark.parametrize("index_1, index_2", AXES)
def test_points_off_grid(index_1, index_2):
    points = points_for(index_1, index_2)
    assert len(points) == len(set(points)) >= 3
    for axis, values in ((index_1, [x for x, _ in points]), (index_2, [y for _, y in points])):
        intervals = [interval_of(axis, value) for value in values]
        assert None not in intervals
        assert len(axis) - 2 in intervals
        for value, index in zip(values, intervals):
            middle = 0.5 * (axis[index] + axis[index + 1])
            assert abs(value - middle) > 0.05 * (axis[index + 1] - axis[index])


def test_bound():
    assert bound_ps(100.0) == 5.0
    assert bound_ps(-300.0) == 15.0
    assert bound_ps(10.0) == 2.0
    assert bound_ps(0.0) == 2.0


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_relative_to_bound(reverse):
    # the large absolute error is within its bound, the small one is past the 2 ps floor
    large = {"name": "large", "solved_ps": 1000.0, "table_ps": 1040.0}
    small = {"name": "small", "solved_ps": 10.0, "table_ps": 13.0}
    rows = [large, small][::-1] if reverse else [large, small]
    worst = judge_points(rows)
    assert worst["name"] == "small"
    assert worst["ratio"] == pytest.approx(1.5)
    assert large["ratio"] == pytest.approx(0.8)


@pytest.mark.parametrize("solved", [100.0, -100.0, 10.0])
@pytest.mark.parametrize("share, passes", [(0.999, True), (1.001, False)])
def test_bound_edge(solved, share, passes):
    table = solved + share * bound_ps(solved)
    worst = judge_points([{"solved_ps": solved, "table_ps": table}])
    assert (worst["ratio"] <= 1.0) is passes


def test_no_points():
    with pytest.raises(UnseenError, match="no unseen point"):
        judge_points([])
