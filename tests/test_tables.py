"""Waves, predictions and searches of the constraint tables"""

from pathlib import Path

import pytest

from bistable import arcs, tables
from bistable.crossings import MeasurementError


def points_of(grid, value):
    arc = arcs.ConstraintArc("D", "CLK", "setup_rising", "setup_rising")
    out = []
    for data_rising in (True, False):
        for constrained in grid["constrained"]:
            for related in grid["related"]:
                out.append(tables.ConstraintPoint(arc, data_rising, constrained * 1e-9, related * 1e-9, 2e-15))
    return arc, out


def test_waves_of_a_13_by_16_grid():
    grid = {"constrained": tuple(0.01 * (k + 1) for k in range(13)), "related": tuple(0.02 * (k + 1) for k in range(16))}
    arc, points = points_of(grid, None)
    solved = [(arc, grid, points)]
    waves = tables.plan_waves(solved)
    assert [stride for _, stride in waves] == [None, 8, 4, 2, 1]
    positions = [{tables._grid_position(grid, point) for point in wave} for wave, _ in waves]

    # the corners, then each stride's new points, every point once
    assert positions[0] == {(0, 0), (0, 15), (12, 0), (12, 15)}
    assert positions[1] == {(i, j) for i in (0, 8, 12) for j in (0, 8, 15)} - positions[0]
    assert sum(len(wave) for wave, _ in waves) == len(points)
    assert len({id(point) for wave, _ in waves for point in wave}) == len(points)
    print("points per wave:", [len(wave) for wave, _ in waves])

    # each wave's solved rows and columns reach both ends of the grid, so its predictions interpolate
    done = set()
    for number, (wave, _) in enumerate(waves):
        if number:
            assert {i for i, _ in done} >= {0, 12} and {j for _, j in done} >= {0, 15}
        done |= {tables._grid_position(grid, point) for point in wave}


def test_waves_of_two_points_an_axis():
    grid = {"constrained": (0.01, 1.5), "related": (0.01, 1.5)}
    arc, points = points_of(grid, None)
    waves = tables.plan_waves([(arc, grid, points)])
    assert len(waves) == 1 and len(waves[0][0]) == 8


def surface(x, y):
    """A quadratic in each axis, whose corners all differ, in seconds."""
    return (40 + 120 * x - 30 * x * x + 55 * y - 8 * y * y + 17 * x * y) * 1e-12


def test_prediction_reproduces_a_quadratic_surface_off_the_grid():
    grid = {"constrained": (0.01, 0.05, 0.2, 0.6, 1.0, 1.5), "related": (0.01, 0.03, 0.1, 0.45, 0.9, 1.2, 1.5)}
    arc, points = points_of(grid, None)
    solved = [(arc, grid, points)]
    waves = tables.plan_waves(solved)
    first, stride = waves[0]
    for point in first:
        point.values["pushout"] = surface(point.constrained_slew * 1e9, point.related_slew * 1e9)
        point.values["pass_fail"] = point.values["pushout"] - 30e-12
    second, stride = waves[1]
    tables.predict(solved, second, tables.CRITERIA, 3e-12)

    # two solved points an axis give the plane through the corners, which a hand lookup also gives
    for point in second:
        x, y = point.constrained_slew * 1e9, point.related_slew * 1e9
        fx, fy = (x - 0.01) / 1.49, (y - 0.01) / 1.49
        corners = [[surface(a, b) for b in (0.01, 1.5)] for a in (0.01, 1.5)]
        plane = ((1 - fx) * (1 - fy) * corners[0][0] + fx * (1 - fy) * corners[1][0]
                 + (1 - fx) * fy * corners[0][1] + fx * fy * corners[1][1])
        assert point.guesses["pushout"] == pytest.approx(plane, abs=1e-18)
        assert point.guesses["pass_fail"] == pytest.approx(plane - 30e-12, abs=1e-18)
        assert point.half_width == 3e-12

    # with three or more solved points an axis the quadratic is exact, in the last interval too
    for point in second:
        point.values["pushout"] = surface(point.constrained_slew * 1e9, point.related_slew * 1e9)
        point.values["pass_fail"] = point.values["pushout"] + 5e-12
    rest = [point for wave, _ in waves[2:] for point in wave]
    tables.predict(solved, rest, ("pushout",), 1.5e-12)
    checked = 0
    for point in rest:
        x, y = point.constrained_slew * 1e9, point.related_slew * 1e9
        assert point.guesses["pushout"] == pytest.approx(surface(x, y), abs=1e-18), (x, y)
        assert "pass_fail" not in point.guesses
        checked += x == 1.0 and y == 1.2
    assert checked == 2


def test_lagrange_picks_the_nearest_three_nodes():
    nodes = (0.0, 1.0, 2.0, 10.0)
    values = (0.0, 1.0, 4.0, 0.0)
    # nearest three to 1.5 are 0, 1 and 2, which lie on x squared
    assert tables.lagrange(nodes, values, 1.5) == pytest.approx(2.25)
    # nearest three to 8 are 1, 2 and 10
    expected = sum(v * w for v, w in zip((1.0, 4.0, 0.0), (
        (8 - 2) * (8 - 10) / ((1 - 2) * (1 - 10)), (8 - 1) * (8 - 10) / ((2 - 1) * (2 - 10)),
        (8 - 1) * (8 - 2) / ((10 - 1) * (10 - 2)))))
    assert tables.lagrange(nodes, values, 8.0) == pytest.approx(expected)
    assert tables.lagrange((0.0, 2.0), (1.0, 5.0), 0.5) == pytest.approx(2.0)


class FakeRunner:
    """Judges constraint probes against known boundaries instead of simulating them."""

    def __init__(self, boundaries, window=(-800e-12, 1200e-12), warm_window=1.5e-12):
        from types import SimpleNamespace

        self.boundaries = boundaries
        self.spec = SimpleNamespace(name="cell")
        self.header = SimpleNamespace(thresholds=None)
        self.config = SimpleNamespace(search=SimpleNamespace(
            window=window, resolution=0.1e-12, widen_count=6, max_rounds=40, warm_window=warm_window))
        self.probes = []

    def outcomes(self, probes, tag):
        from bistable.crossings import Outcome

        out = []
        for point, offset, reference in probes:
            self.probes.append((point.key(), offset, reference))
            if reference is None:
                out.append(Outcome(True, True, delays=[300e-12]))
                continue
            pushout, pass_fail = self.boundaries[point.key()]
            out.append(Outcome(offset >= pass_fail, offset >= pushout))
        return out


@pytest.fixture
def fake_probes(monkeypatch):
    monkeypatch.setattr(tables, "constraint_probe", lambda runner, point, offset, reference: (point, offset, reference))
    monkeypatch.setattr(tables.arcs, "reference_offset", lambda *args: 1e-9)


@pytest.mark.parametrize("criterion", tables.CRITERIA)
@pytest.mark.parametrize("miss", [30e-12, -30e-12])
def test_prediction_30_ps_off_reaches_the_cold_value(fake_probes, criterion, miss):
    arc = arcs.ConstraintArc("D", "CLK", "setup_rising", "setup_rising")
    boundaries = {"pushout": 71.234e-12, "pass_fail": 40.987e-12}
    values = {}
    for start in ("cold", "warm"):
        point = tables.ConstraintPoint(arc, True, 0.01e-9, 0.07e-9, 2e-15)
        runner = FakeRunner({point.key(): (boundaries["pushout"], boundaries["pass_fail"])})
        if start == "warm":
            point.guesses = {name: value + (miss if name == criterion else 0) for name, value in boundaries.items()}
        tables.solve_constraints(runner, [point], log=lambda text: None)
        values[start] = point.values
        print(f"{start}: {point.probes} probes, pushout {point.values['pushout'] * 1e12:.3f} ps, "
              f"pass-fail {point.values['pass_fail'] * 1e12:.3f} ps")
    for name in tables.CRITERIA:
        assert abs(values["warm"][name] - values["cold"][name]) < 0.1e-12
        assert boundaries[name] <= values["warm"][name] < boundaries[name] + 0.1e-12


def test_outcomes_are_shared_within_a_side_state_only(fake_probes):
    arc = arcs.ConstraintArc("SCE", "CLK", "setup_rising", "setup_rising")

    # two side states at one point, with boundaries far apart in both orders
    first = tables.ConstraintPoint(arc, True, 0.1e-9, 0.1e-9, 2e-15,
                                   side=arcs.Side("D=1 SCD=0", (("D", 1), ("SCD", 0))))
    second = tables.ConstraintPoint(arc, True, 0.1e-9, 0.1e-9, 2e-15,
                                    side=arcs.Side("D=0 SCD=1", (("D", 0), ("SCD", 1))))
    assert first.key() != second.key()
    boundaries = {first.key(): (80.05e-12, 20.05e-12), second.key(): (20.15e-12, -40.15e-12)}
    for order in ((first, second), (second, first)):
        for point in order:
            point.values, point.probes = {}, 0
            point.guesses = {"pushout": 50e-12, "pass_fail": 0.0}
        runner = FakeRunner(boundaries)
        tables.solve_constraints(runner, list(order), log=lambda text: None)
        for point in order:
            pushout, pass_fail = boundaries[point.key()]
            assert pushout <= point.values["pushout"] < pushout + 0.1e-12
            assert pass_fail <= point.values["pass_fail"] < pass_fail + 0.1e-12


def test_one_probe_per_point_and_offset(fake_probes):
    arc = arcs.ConstraintArc("D", "CLK", "setup_rising", "setup_rising")
    point = tables.ConstraintPoint(arc, True, 0.01e-9, 0.01e-9, 2e-15)

    # both criteria start cold from one window, so their first probes coincide
    runner = FakeRunner({point.key(): (70.05e-12, 41.05e-12)})
    tables.solve_constraints(runner, [point], log=lambda text: None)
    offsets = [(key, offset) for key, offset, reference in runner.probes if reference is not None]
    assert len(offsets) == len(set(offsets))
    assert point.probes == len(runner.probes)
    print(f"cold point: {point.probes} probes for both criteria and the reference")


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
        assert len(first) == 4 * sum(len(arc.edges) * len(arc.sides) for arc in spec.constraint_arcs)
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
    warm = [tables.ConstraintPoint(p.arc, p.data_rising, p.constrained_slew, p.related_slew, p.load,
                                   guesses={"pushout": 70e-12, "pass_fail": 40e-12}) for p in points]

    # capture the reference probes of cold and warm points without simulating
    class Captured(Exception):
        pass

    class Runner:
        header = None
        spec = arcs.cell_spec("sky130_fd_sc_hd__dfxbp_1")
        config = type("Run", (), {"corner": type("Corner", (), {"vdd": 1.8})()})()

        def outcomes(self, probes, tag):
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


@pytest.mark.parametrize("constrained, related", [((0.01, 1.5), (0.01, 1.5)), ((0.1,), (0.01, 1.5)),
                                                  ((0.1,), (0.1,)), ((0.01, 1.5), (0.01, 0.5, 1.5))])
def test_small_grids_solve_in_waves(fake_probes, constrained, related):
    # a grid of one or two points an axis is all corners, so no later wave may be left empty
    grid = {"constrained": constrained, "related": related}
    arc, points = points_of(grid, None)
    runner = FakeRunner({point.key(): (70.05e-12 + point.constrained_slew * 1e-3, 41.05e-12) for point in points})
    waves = tables.plan_waves([(arc, grid, points)])
    assert all(wave for wave, _ in waves)
    tables.solve_in_waves(runner, [(arc, grid, points)], log=lambda text: None)
    for point in points:
        pushout, pass_fail = runner.boundaries[point.key()]
        assert pushout <= point.values["pushout"] < pushout + 0.1e-12
        assert pass_fail <= point.values["pass_fail"] < pass_fail + 0.1e-12
    print(f"{len(constrained)} by {len(related)}: {len(waves)} waves, {len(runner.probes)} probes")


@pytest.mark.parametrize("order", [0, 1], ids=["low_first", "high_first"])
def test_slowest_side_state_takes_each_table_on_its_own(order):
    # the delay is larger with CLK high and the slew with CLK low, as on dfrtp_4 at slow RESET_B ramps
    low = {"Q": {"cell_fall": 0.9134, "fall_transition": 0.0833}}
    high = {"Q": {"cell_fall": 0.9225, "fall_transition": 0.0634}}
    measured = [low, high] if order == 0 else [high, low]
    assert tables.slowest(measured, "test") == {"Q": {"cell_fall": 0.9225, "fall_transition": 0.0833}}
    assert tables.slowest([low], "test") == low


def test_slowest_refuses_a_missing_or_different_table():
    with pytest.raises(MeasurementError, match="no side state"):
        tables.slowest([], "test")
    with pytest.raises(MeasurementError, match="different tables"):
        tables.slowest([{"Q": {"cell_fall": 0.9, "fall_transition": 0.08}}, {"Q": {"cell_fall": 0.9}}], "test")


# Side states of the scan and enable flops

ORDERS = (arcs.Side("D=0 SCD=1", (("D", 0), ("SCD", 1))), arcs.Side("D=1 SCD=0", (("D", 1), ("SCD", 0))))


def side_points(arc, values):
    """Points of a 2 by 2 grid in each order, VALUES[order][edge] in ps at every point."""
    grid = {"constrained": (0.01, 1.5), "related": (0.01, 0.5)}
    points = []
    for side, by_edge in zip(arc.sides, values):
        for data_rising in arc.edges:
            for i, constrained in enumerate(grid["constrained"]):
                for j, related in enumerate(grid["related"]):
                    point = tables.ConstraintPoint(arc, data_rising, constrained * 1e-9, related * 1e-9, 2e-15,
                                                   side=side)
                    value = (by_edge[data_rising] + 10 * i + j) * 1e-12
                    point.values = {"pushout": value, "pass_fail": value - 30e-12}
                    points.append(point)
    return grid, points


@pytest.mark.parametrize("larger", [0, 1])
def test_entry_takes_the_larger_order_at_every_point(larger):
    from types import SimpleNamespace

    arc = arcs.ConstraintArc("SCE", "CLK", "setup_rising", "SCE_setup_rising", sides=ORDERS)
    high = {True: 175.0, False: 60.0}
    low = {True: 75.0, False: 90.0}
    values = [low, low]
    values[larger] = high
    grid, points = side_points(arc, values)
    config = SimpleNamespace(criteria=SimpleNamespace(table="pushout"))
    entry = tables.constraint_entry(config, arc, grid, points)

    # rise from the order given 175 ps, fall from the other one's 90 ps, both criteria
    assert entry["tables"]["rise_constraint"] == [[pytest.approx(0.175), pytest.approx(0.176)],
                                                  [pytest.approx(0.185), pytest.approx(0.186)]]
    assert entry["tables"]["fall_constraint"][0][0] == pytest.approx(0.090)
    assert entry["criteria"]["pass_fail"]["rise_constraint"][1][1] == pytest.approx(0.156)
    assert [side["side"] for side in entry["sides"]] == ["D=0 SCD=1", "D=1 SCD=0"]
    assert entry["sides"][larger]["criteria"]["pushout"]["rise_constraint"][0][0] == pytest.approx(0.175)
    assert entry["sides"][1 - larger]["criteria"]["pushout"]["rise_constraint"][0][0] == pytest.approx(0.075)
    assert entry["sides"][0]["levels"] == {"D": 0, "SCD": 1}
    print(f"order {larger} larger: rise {entry['tables']['rise_constraint']}")


def test_entry_of_one_side_state_keeps_it():
    from types import SimpleNamespace

    side = arcs.Side("SCE=0", (("SCE", 0), ("SCD", "old")))
    arc = arcs.ConstraintArc("D", "CLK", "setup_rising", "setup_rising", "!SCE", "SCE == 1'b0", sides=(side,))
    grid, points = side_points(arc, [{True: 130.0, False: 200.0}])
    entry = tables.constraint_entry(SimpleNamespace(criteria=SimpleNamespace(table="pushout")), arc, grid, points)
    assert entry["when"] == "!SCE" and entry["sdf_cond"] == "SCE == 1'b0"
    assert entry["sides"] == [{"side": "SCE=0", "levels": {"SCE": 0, "SCD": "old"}, "criteria": entry["criteria"]}]


def test_larger_refuses_tables_of_different_shapes():
    one = {"pushout": {"rise_constraint": [[1.0, 2.0]]}}
    other = {"pushout": {"rise_constraint": [[1.0]]}}
    with pytest.raises(tables.CharacterisationError, match="different shapes"):
        tables.larger([one, other], "SCE setup_rising")
    with pytest.raises(tables.CharacterisationError, match="no side state"):
        tables.larger([], "SCE setup_rising")


def test_pin_that_cannot_reach_q_fails_the_run_naming_the_point(monkeypatch):
    from types import SimpleNamespace

    from bistable import config, thresholds

    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    run = config.load("configs/sky130hd_tt.toml")
    header = thresholds.read_header(run.corner.liberty_header)
    spec = arcs.cell_spec("sky130_fd_sc_hd__sdfxtp_1")

    # D setup with SCE high: the captured value is SCD's, so no value of D can be measured
    wrong = arcs.Side("SCE=1", (("SCE", 1), ("SCD", "old")))
    arc = arcs.ConstraintArc("D", "CLK", "setup_rising", "setup_rising", "SCE", "SCE == 1'b1", sides=(wrong,))
    point = tables.ConstraintPoint(arc, True, 0.01e-9, 0.5e-9, 2e-15, side=wrong)
    simulated = []
    runner = SimpleNamespace(spec=spec, config=run, header=header,
                             outcomes=lambda probes, tag: simulated.append(probes))
    with pytest.raises(tables.CharacterisationError) as error:
        tables.solve_constraints(runner, [point], log=lambda text: None)
    message = str(error.value)
    print(message)
    assert "D setup_rising rise_constraint with SCE=1 at D 0.01 ns, CLK 0.5 ns" in message
    assert "D cannot reach Q" in message
    assert point.values == {} and simulated == []
