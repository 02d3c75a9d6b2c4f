"""Seeds and guesses of the constraint tables"""

import pytest

from bistable import arcs, tables


def points_of(grid, value):
    arc = arcs.ConstraintArc("D", "CLK", "setup_rising", "setup_rising")
    out = []
    for data_rising in (True, False):
        for constrained in grid["constrained"]:
            for related in grid["related"]:
                out.append(tables.ConstraintPoint(arc, data_rising, constrained * 1e-9, related * 1e-9, 2e-15))
    return arc, out


def test_seeds_are_every_other_point_and_the_last():
    grid = {"constrained": (0.01, 0.1, 0.5, 1.5), "related": (0.01, 0.5, 1.5)}
    arc, points = points_of(grid, None)
    seeds, others = tables.split_seeds([(arc, grid, points)])

    # rows 0, 2, 3 and columns 0, 2 of both edges
    assert len(seeds) == 2 * 3 * 2
    assert len(others) == len(points) - len(seeds)
    positions = {tables._grid_position(grid, point) for point in seeds}
    assert positions == {(i, j) for i in (0, 2, 3) for j in (0, 2)}


def test_guess_is_the_interpolation_of_the_seeds():
    grid = {"constrained": (0.01, 0.1, 0.5, 1.5), "related": (0.01, 0.5, 1.5)}
    arc, points = points_of(grid, None)
    seeds, others = tables.split_seeds([(arc, grid, points)])

    # seed values that differ at every corner, falling edge offset by 1 ns
    for point in seeds:
        i, j = tables._grid_position(grid, point)
        point.values["pushout"] = (100 * i + 10 * j + (0 if point.data_rising else 1000)) * 1e-12
    tables.guess_from_seeds([(arc, grid, points)], "pushout")

    # by hand: row 1 (0.1 ns) lies 0.09/0.49 of the way from row 0 to row 2 (values 0 and 200 ps);
    # column 1 (0.5 ns) lies 0.49/1.49 of the way from column 0 to column 2 (values 0 and 20 ps)
    for point in others:
        i, j = tables._grid_position(grid, point)
        if (i, j) != (1, 1):
            continue
        expected = 200 * 0.09 / 0.49 + 20 * 0.49 / 1.49 + (0 if point.data_rising else 1000)
        assert point.guess == pytest.approx(expected * 1e-12)
    assert all(point.guess is not None for point in others)
    assert all(point.guess is None for point in seeds)
