"""Table lookup tests"""

import copy
import math

import pytest

from bistable.interpolate import InterpolationError, arc_value, lookup

CONSTRAINED = [0.01, 0.1, 0.5]
RELATED = [0.01, 0.05, 0.2, 1.0]
VALUES = [
    [0.10, 0.12, 0.20, 0.50],
    [0.14, 0.15, 0.26, 0.61],
    [0.30, 0.33, 0.41, 0.90],
]
ARC = {
    "kind": "constraint",
    "pin": "D",
    "related_pin": "CLK",
    "timing_type": "setup_rising",
    "variable_1": "constrained_pin_transition",
    "variable_2": "related_pin_transition",
    "index_1": CONSTRAINED,
    "index_2": RELATED,
    "tables": {"rise_constraint": VALUES},
}


def value(constrained, related, arc=ARC):
    return arc_value(
        arc, "rise_constraint", constrained_pin_transition=constrained, related_pin_transition=related
    )


def test_inside_off_grid():
    # dx1 = 0.0225 / 0.09 = 0.25, dx2 = 0.03 / 0.15 = 0.2 in the cell [0:2, 1:3]
    # 0.75*0.8*0.12 + 0.75*0.2*0.20 + 0.25*0.8*0.15 + 0.25*0.2*0.26 = 0.145
    print("lookup inside the grid")
    assert value(0.0325, 0.08) == pytest.approx(0.145, abs=1e-12)


def test_last_interval_of_both_axes():
    # dx1 = dx2 = 0.5 in the cell [1:3, 2:4], so the mean of 0.26, 0.61, 0.41, 0.90
    print("lookup in the last interval")
    assert value(0.3, 0.6) == pytest.approx(0.545, abs=1e-12)


@pytest.mark.parametrize(
    "constrained, related, expected",
    [(0.01, 0.01, 0.10), (0.01, 1.0, 0.50), (0.5, 0.01, 0.30), (0.5, 1.0, 0.90), (0.1, 0.05, 0.15), (0.1, 0.2, 0.26)],
)
def test_on_grid_points(constrained, related, expected):
    print(f"lookup on the grid point ({constrained}, {related})")
    assert value(constrained, related) == pytest.approx(expected, abs=1e-12)


def test_extrapolation_above():
    # last cell [1:3, 2:4], dx1 = 0.8 / 0.4 = 2, dx2 = 1.2 / 0.8 = 1.5
    # (-1)(-0.5)*0.26 + 2*(-0.5)*0.41 + 2*1.5*0.90 + (-1)*1.5*0.61 = 1.505
    print("extrapolate above both axes")
    assert value(0.9, 1.4) == pytest.approx(1.505, abs=1e-12)


def test_extrapolation_below():
    # first cell [0:2, 0:2], dx1 = -0.09 / 0.09 = -1, dx2 = -0.01 / 0.04 = -0.25
    # 2*1.25*0.10 + (-1)*1.25*0.14 + (-1)(-0.25)*0.15 + 2*(-0.25)*0.12 = 0.0525
    print("extrapolate below both axes")
    assert value(-0.08, 0.0) == pytest.approx(0.0525, abs=1e-12)

    # on the first row, 1.25*0.10 - 0.25*0.12 = 0.095
    assert value(0.01, 0.0) == pytest.approx(0.095, abs=1e-12)


def test_swapped_variable_names_transpose():
    print("swap the axis names of the arc")
    swapped = copy.deepcopy(ARC)
    swapped["variable_1"], swapped["variable_2"] = ARC["variable_2"], ARC["variable_1"]
    assert value(0.08, 0.0325, arc=swapped) == pytest.approx(0.145, abs=1e-12)
    assert value(0.08, 0.0325, arc=swapped) == pytest.approx(lookup(CONSTRAINED, RELATED, VALUES, 0.0325, 0.08))

    # a transposed arc gives the same value for the same named point
    transposed = copy.deepcopy(swapped)
    transposed["index_1"], transposed["index_2"] = RELATED, CONSTRAINED
    transposed["tables"]["rise_constraint"] = [list(column) for column in zip(*VALUES)]
    for constrained, related in ((0.0325, 0.08), (0.3, 0.6), (0.9, 1.4), (0.1, 0.05)):
        assert value(constrained, related, arc=transposed) == pytest.approx(value(constrained, related))


def test_one_dimensional_table():
    print("look up a one-dimensional table")
    arc = {"variable_1": "related_pin_transition", "index_1": [0.1, 0.2, 0.4], "tables": {"rise_constraint": [1.0, 3.0, 4.0]}}
    assert arc_value(arc, "rise_constraint", related_pin_transition=0.15) == pytest.approx(2.0)
    assert arc_value(arc, "rise_constraint", related_pin_transition=0.5) == pytest.approx(4.5)
    assert arc_value(arc, "rise_constraint", related_pin_transition=0.0) == pytest.approx(-1.0)


def test_missing_variable_raises():
    print("leave out one axis name")
    with pytest.raises(InterpolationError, match="related_pin_transition"):
        arc_value(ARC, "rise_constraint", constrained_pin_transition=0.3)
    with pytest.raises(InterpolationError, match="input_net_transition"):
        arc_value(ARC, "rise_constraint", constrained_pin_transition=0.3, input_net_transition=0.07)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "0.3"])
def test_non_finite_coordinate_raises(bad):
    print(f"look up at the coordinate {bad!r}")
    with pytest.raises(InterpolationError):
        value(bad, 0.07)
    with pytest.raises(InterpolationError):
        value(0.3, bad)


def test_bad_table_raises():
    print("look up a missing table and a table of the wrong shape")
    with pytest.raises(InterpolationError, match="fall_constraint"):
        arc_value(ARC, "fall_constraint", constrained_pin_transition=0.3, related_pin_transition=0.07)
    with pytest.raises(InterpolationError):
        lookup(CONSTRAINED, RELATED, VALUES[:2], 0.3, 0.07)
    with pytest.raises(InterpolationError):
        lookup([0.1, 0.1, 0.5], RELATED, VALUES, 0.3, 0.07)
