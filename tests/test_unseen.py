"""Unseen point tests"""

from pathlib import Path

import pytest

from bistable import arcs, interpolate, liberty
from bistable.thresholds import read_header
from bistable.unseen import FOUND, UnseenError, bound_ps, judge_points, plan, points_for

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxbp_1"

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


@pytest.fixture
def written(tmp_path):
    header = read_header(CASES / "header_derate05.lib")
    path = liberty.write_library([CASES / "kitcompare" / "results_tt.json"], header, "unseen", tmp_path / "u.lib")
    return path


def test_plan_covers_every_table_and_the_found_points(written):
    tables, _ = liberty.read_written(written)
    chosen = plan(tables, CELL, arcs.cell_spec(CELL))
    kinds = {(arc.timing_type, table) for arc, _, table, _, _, _ in chosen}
    assert kinds == {(t, n) for t in ("setup_rising", "hold_rising") for n in ("rise_constraint", "fall_constraint")}
    found = [(c, r) for arc, _, table, _, c, r in chosen if (arc.timing_type, table) == ("setup_rising", "rise_constraint")]
    for point in FOUND[(CELL, "setup_rising", "rise_constraint")]:
        assert point in found
    assert all((c, r) not in found for c, r in [(0.1, 0.1), (1.0, 1.0)])


@pytest.mark.parametrize("constrained, related", [(0.37, 0.7), (1.1, 0.2), (0.05, 0.8), (0.9, 0.016)])
def test_written_tables_interpolate_as_the_store(tmp_path, constrained, related):
    import json

    # ff.json's constraint tables are 3 by 2 with every entry different; points lie off the grid in both
    # axes, in the first and the last interval of each
    store = CASES / "liberty" / "ff.json"
    header = read_header(CASES / "header_derate05.lib")
    path = liberty.write_library([store], header, "interp", tmp_path / "i.lib")
    tables, _ = liberty.read_written(path)
    data = json.loads(store.read_text())
    checked = 0
    for arc in data["timing"]:
        if arc["kind"] != "constraint":
            continue
        for table in arc["tables"]:
            entry = liberty.written_arc(tables, (data["cell"], arc["pin"], arc["related_pin"], arc["timing_type"],
                                                 None, table))
            written = interpolate.arc_value(entry, table, constrained_pin_transition=constrained,
                                            related_pin_transition=related)
            stored = interpolate.arc_value(arc, table, constrained_pin_transition=constrained,
                                           related_pin_transition=related)
            assert written == pytest.approx(stored, abs=1e-6)
            checked += 1
    assert checked == 4


def test_plan_without_a_table_fails(written):
    text = written.read_text()
    start = text.index('timing_type : "hold_rising";')
    begin = text.index("fall_constraint (", start)
    written.write_text(text[:begin] + text[text.index("}", begin) + 1:])
    tables, _ = liberty.read_written(written)
    with pytest.raises(UnseenError, match="no sky130_fd_sc_hd__dfxbp_1 CLK->D hold_rising fall_constraint"):
        plan(tables, CELL, arcs.cell_spec(CELL))
