"""Grid study tests"""

import pytest

from bistable.refine import study

AXIS = [0.01, 0.5, 1.5]
NAMES = ("rise_constraint", "fall_constraint")


def solver(rise, fall, predictions=None):
    asked = []

    def solve(points, predicted):
        assert not set(points) & set(asked)
        asked.extend(points)
        if predictions is not None:
            predictions.append((list(points), dict(predicted)))
        return {(x, y): {"rise_constraint": rise(x, y), "fall_constraint": fall(x, y)} for x, y in points}

    return solve


def test_bilinear_needs_no_points():
    solve = solver(lambda x, y: 50 + 30 * x - 20 * y + 40 * x * y, lambda x, y: -80 + 10 * x + 60 * y - 5 * x * y)
    axis_1, axis_2, history, _ = study(AXIS, AXIS, solve, NAMES, 0.1, (10, 10))
    assert (axis_1, axis_2) == (AXIS, AXIS)
    assert len(history) == 1
    assert history[0]["worst_centre"] == pytest.approx(0, abs=1e-9)
    assert history[-1]["passed"]


@pytest.mark.parametrize("curved_axis", [1, 2])
def test_curvature_refines_its_own_axis(curved_axis):
    def bent(x, y):
        u, v = (x, y) if curved_axis == 1 else (y, x)
        return 400 * u * u + 20 * v + 50

    solve = solver(bent, lambda x, y: 100 + 10 * x + 10 * y)
    axes = study(AXIS, AXIS, solve, NAMES, 0.1, (10, 10))
    curved, straight = (axes[0], axes[1]) if curved_axis == 1 else (axes[1], axes[0])
    assert straight == AXIS
    assert len(curved) > len(AXIS)
    assert set(AXIS) <= set(curved)
    assert curved == sorted(curved)
    assert all(step[f"insert_{3 - curved_axis}"] == [] for step in axes[2])


@pytest.mark.parametrize("caps", [(4, 3), (5, 5), (3, 3)])
def test_caps_hold(caps):
    solve = solver(lambda x, y: 900 * x * x + 700 * y * y, lambda x, y: 900 * x * x + 700 * y * y)
    axis_1, axis_2, history, _ = study(AXIS, AXIS, solve, NAMES, 0.1, caps)
    assert (len(axis_1), len(axis_2)) == (max(caps[0], 3), max(caps[1], 3))
    assert history[-1]["worst_centre"] > 1
    assert not history[-1]["passed"]


def test_count_limit_is_24():
    from bistable import refine

    assert refine.COUNT_LIMIT == 24


def test_grid_points_cold_first_then_predicted():
    calls = []
    rise = lambda x, y: 400 * x * x + 20 * y + 50
    fall = lambda x, y: -30 + 15 * x - 12 * y + 7 * x * y
    study(AXIS, AXIS, solver(rise, fall, calls), NAMES, 0.1, (24, 24))

    # pass 1: the grid cold, then every midpoint and centre predicted from the grid
    grid_points, predicted = calls[0]
    assert set(grid_points) == {(x, y) for x in AXIS for y in AXIS}
    assert predicted == {}
    between, predicted = calls[1]
    assert set(predicted) == set(between)
    # by hand: the centre of the cell 0.01-0.5 by 0.5-1.5 is the mean of its four corners
    x, y = 0.255, 1.0
    by_hand = 0.5 * (0.5 * (rise(0.01, 0.5) + rise(0.5, 0.5)) + 0.5 * (rise(0.01, 1.5) + rise(0.5, 1.5)))
    assert predicted[(x, y)]["rise_constraint"] == pytest.approx(by_hand)

    # later passes predict their new grid points from the grid before them
    for points, predicted in calls[2:]:
        assert set(predicted) == set(points)


@pytest.mark.parametrize("value, bound", [(300.0, 3.0), (-300.0, 3.0), (50.0, 2.5), (20.0, 2.0)])
def test_capped_bound(value, bound):
    from bistable.refine import bound_ps, capped

    # 5 % or 2 ps, and no more than 3 ps once capped
    assert capped(3.0)(value) == pytest.approx(bound)
    assert capped(None)(value) == pytest.approx(bound_ps(value))


@pytest.mark.parametrize("cap", [0.0, -1.0])
def test_capped_bound_must_be_positive(cap):
    from bistable.refine import capped

    with pytest.raises(ValueError, match="must be positive"):
        capped(cap)


def test_cap_refines_where_the_bound_alone_passes():
    from bistable.refine import capped

    # a bump of 8 ps in the middle of the first interval passes 5 % of about 300 ps but not a cap of 3 ps
    def bent(x, y):
        bump = 4 * (x - 0.01) * (0.5 - x) / 0.49 ** 2 if x < 0.5 else 0.0
        return 300 + 20 * y + 8 * bump

    plain = study(AXIS, AXIS, solver(bent, bent), NAMES, 0.1, (24, 24))
    held = study(AXIS, AXIS, solver(bent, bent), NAMES, 0.1, (24, 24), bound=capped(3.0))
    print(f"plain {plain[0]}, capped {held[0]}")
    assert plain[0] == AXIS and plain[2][-1]["passed"]
    assert len(held[0]) > len(AXIS) and held[2][-1]["passed"]


# written tables of arcs with several side states

def test_written_tables_of_an_arc_with_several_side_states():
    from bistable import arcs
    from bistable.refine import written_tables

    cell = arcs.cell_spec("sky130_fd_sc_hd__edfxtp_1")
    enable = next(arc for arc in cell.constraint_arcs if arc.timing_class == "DE_hold_rising")
    data = next(arc for arc in cell.constraint_arcs if arc.timing_class == "hold_rising")
    assert written_tables(data) == {}
    assert written_tables(enable) == {
        "rise_constraint written": ["rise_constraint D=1 Q=0", "rise_constraint D=0 Q=1"],
        "fall_constraint written": ["fall_constraint D=1 Q=0", "fall_constraint D=0 Q=1"],
    }


@pytest.mark.parametrize("first, second", [(-213.0, -212.0), (-212.0, -213.0)])
def test_written_is_the_larger_in_either_order(first, second):
    from bistable.refine import add_written

    values = add_written({"rise a": first, "rise b": second}, {"rise written": ["rise a", "rise b"]})
    assert values["rise written"] == -212.0


def test_written_without_a_side_state_fails():
    from bistable.refine import add_written

    with pytest.raises(ValueError, match="rise written: no value of rise b"):
        add_written({"rise a": -213.0}, {"rise written": ["rise a", "rise b"]})


CREASE = 0.8


def crossing_solver():
    from bistable.refine import add_written

    # two planes that cross near x = CREASE, inside the interval 0.5 to 1.5, so each side is exact in a bilinear
    # table and the larger is not; the four corners of the larger all differ
    def solve(points, predicted):
        return {(x, y): add_written({"rise a": -200 + 60 * (x - CREASE) + 5 * y,
                                     "rise b": -200 - 60 * (x - CREASE) + 3 * y},
                                    {"rise written": ["rise a", "rise b"]}) for x, y in points}

    return solve


def test_each_side_alone_misses_the_crease():
    axis_1, axis_2, history, _ = study(AXIS, AXIS, crossing_solver(), ("rise a", "rise b"), 0.1, (24, 24))
    assert (axis_1, axis_2) == (AXIS, AXIS) and history[-1]["passed"]


def test_written_table_refines_across_the_crease():
    from bistable import interpolate

    names = ("rise a", "rise b", "rise written")
    axis_1, axis_2, history, _ = study(AXIS, AXIS, crossing_solver(), names, 0.1, (24, 24))
    print(f"axis 1 {axis_1} in {len(history)} passes")
    assert history[0]["worst_axis_1"] > 1 and history[-1]["passed"]
    assert axis_2 == AXIS
    assert any(low < CREASE < high for low, high in zip(axis_1, axis_1[1:]) if high - low < 0.5)

    # off the grid in both axes and in the last interval, the written table holds its bound
    solved = crossing_solver()
    grid = solved([(x, y) for x in axis_1 for y in axis_2], {})
    values = [[grid[(x, y)]["rise written"] for y in axis_2] for x in axis_1]
    for x, y in [(0.77, 0.3), (0.83, 1.2), (1.45, 1.4)]:
        direct = solved([(x, y)], {})[(x, y)]["rise written"]
        assert abs(interpolate.lookup(axis_1, axis_2, values, x, y) - direct) <= max(0.05 * abs(direct), 2.0)
