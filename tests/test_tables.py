"""Seeds and guesses of the constraint tables"""

from pathlib import Path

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


def test_release_run_solves_the_ci_sample_first_in_its_order(monkeypatch):
    from bistable import config

    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    release = config.load("configs/sky130hd_tt.toml")
    sample = config.load("configs/ci.toml")

    def keys(points):
        return [(p.arc.timing_type, p.data_rising, p.constrained_slew, p.related_slew, p.load) for p in points]

    for cell in release.cells:
        spec = arcs.cell_spec(cell)
        solved = {}
        for name, run in (("release", release), ("sample", sample)):
            solved[name] = []
            for arc in spec.constraint_arcs:
                points, grid = tables.constraint_points(run, spec, arc)
                solved[name].append((arc, grid, points))

        # the release run's first call is exactly the sample run's only one
        first, rest = tables.split_sample(solved["release"])
        whole, nothing = tables.split_sample(solved["sample"])
        assert nothing == []
        assert keys(first) == keys(whole)
        assert len(first) == 4 * 2 * len(spec.constraint_arcs)
        assert len(first) + len(rest) == sum(len(points) for _, _, points in solved["release"])


def test_sample_of_a_two_by_three_grid():
    grid = {"constrained": (0.01, 1.5), "related": (0.01, 0.5, 1.5)}
    arc, points = points_of(grid, None)
    sample, rest = tables.split_sample([(arc, grid, points)])
    assert {tables._grid_position(grid, point) for point in sample} == {(0, 0), (0, 2), (1, 0), (1, 2)}
    assert {tables._grid_position(grid, point) for point in rest} == {(0, 1), (1, 1)}
    assert len(sample) == 8


def test_reference_keeps_the_full_window_for_a_warm_point(monkeypatch):
    from bistable import thresholds

    header = thresholds.read_header(Path(__file__).parent / "cases" / "header_derate05.lib")
    grid = {"constrained": (0.01, 1.5), "related": (0.01, 1.5)}
    arc, points = points_of(grid, None)
    warm = [tables.ConstraintPoint(p.arc, p.data_rising, p.constrained_slew, p.related_slew, p.load, guess=70e-12)
            for p in points]

    # capture the reference probes of cold and warm points without simulating
    class Captured(Exception):
        pass

    class Runner:
        header = None
        config = type("Run", (), {"corner": type("Corner", (), {"vdd": 1.8})()})()

        def run(self, probes, tag):
            raise Captured(probes)

    runner = Runner()
    runner.header = header
    seen = []
    for batch in (points, warm):
        with pytest.raises(Captured) as caught:
            tables.measure_references(runner, batch)
        seen.append(caught.value.args[0])
    assert [p.sources for p in seen[0]] == [p.sources for p in seen[1]]
    offsets = [arcs.reference_offset(p.arc.timing_type, p.data_rising, p.constrained_slew, p.related_slew,
                                     header.thresholds) for p in warm]
    assert min(offsets) > 0.3e-9
