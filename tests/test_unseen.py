"""Unseen point tests"""

from pathlib import Path

import pytest

from bistable import arcs, interpolate, liberty
from bistable.thresholds import read_header
from bistable.unseen import (FOUND, UnseenError, bound_ps, judge_points, larger_of_orders, plan, points_for,
                             row_of, searches)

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
    for point in FOUND[(CELL, "D", "setup_rising", "rise_constraint")]:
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


# scan and enable flops, whose SCE, SCD and DE tables are the larger of two side states

SCAN_ENABLE = CASES / "kitcompare" / "scan_enable.lib"
SCAN = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
ORDERS = {("SCE", SCAN): ["D=0 SCD=1", "D=1 SCD=0"], ("SCD", SCAN): ["SCE=1 D=0", "SCE=1 D=1"],
          ("DE", ENABLE): ["D=1 Q=0", "D=0 Q=1"]}
ONE_SIDE = {("D", SCAN): "SCE=0", ("D", ENABLE): "DE=1"}


@pytest.fixture(scope="module")
def scan_enable():
    tables, _ = liberty.read_written(SCAN_ENABLE)
    return tables


def arc_of(cell, pin, timing_type):
    return next(arc for arc in arcs.cell_spec(cell).constraint_arcs
                if (arc.pin, arc.timing_type) == (pin, timing_type))


@pytest.mark.parametrize("cell, count", [(SCAN, 12), (ENABLE, 8)])
def test_plan_covers_every_new_table(scan_enable, cell, count):
    print(f"plan the unseen points of {cell}")
    chosen = plan(scan_enable, cell, arcs.cell_spec(cell))
    by_table = {}
    for arc, _, table, entry, constrained, related in chosen:
        by_table.setdefault((arc.pin, arc.timing_type, table), (entry, []))[1].append((constrained, related))
    assert len(by_table) == count
    for key, (entry, points) in by_table.items():
        found = FOUND.get((cell,) + key, ())
        assert len(points) == len(set(points)) == 4 + len(found), key
        assert points[4:] == list(found), key
        points = points[:4]

        # the first and the last interval of both axes, never on the grid
        for axis, values in ((entry["index_1"], [x for x, _ in points]), (entry["index_2"], [y for _, y in points])):
            intervals = {interval_of(axis, value) for value in values}
            assert None not in intervals, key
            assert {0, len(axis) - 2} <= intervals, key


def test_plan_follows_the_written_grid(scan_enable):
    # SCE setup_rising is written on four constrained transitions and DE hold_rising on four related ones, so
    # their points fall in three intervals of that axis
    print("plan the unseen points of the four-point axes")
    chosen = plan(scan_enable, SCAN, arcs.cell_spec(SCAN))
    constrained = {c for arc, _, _, _, c, _ in chosen if (arc.pin, arc.timing_type) == ("SCE", "setup_rising")}
    assert {interval_of([0.01, 0.2, 0.5, 1.5], value) for value in constrained} == {0, 1, 2}
    chosen = plan(scan_enable, ENABLE, arcs.cell_spec(ENABLE))
    related = {r for arc, _, _, _, _, r in chosen if (arc.pin, arc.timing_type) == ("DE", "hold_rising")}
    assert {interval_of([0.01, 0.1, 0.5, 1.5], value) for value in related} == {0, 1, 2}


@pytest.mark.parametrize("cell", [SCAN, ENABLE])
def test_every_order_is_searched(scan_enable, cell):
    print(f"expand the unseen points of {cell} into searches")
    planned = searches(plan(scan_enable, cell, arcs.cell_spec(cell)), 2e-15, "pushout")
    for (arc, _, table, entry, constrained, related), by_side in planned:
        wanted = ORDERS.get((arc.pin, cell)) or [ONE_SIDE[(arc.pin, cell)]]
        assert list(by_side) == wanted
        assert len({point.key() for point in by_side.values()}) == len(wanted)
        table_value = interpolate.arc_value(entry, table, constrained_pin_transition=constrained,
                                            related_pin_transition=related) * 1e-9
        for label, point in by_side.items():
            assert point.side.label == label
            assert point.guesses["pushout"] == pytest.approx(table_value)
            assert (point.constrained_slew, point.related_slew) == (constrained * 1e-9, related * 1e-9)
    assert sum(len(by_side) for _, by_side in planned) == (84 if cell == SCAN else 50)


def test_existing_cells_search_without_a_side(written):
    print(f"expand the unseen points of {CELL} into searches")
    tables, _ = liberty.read_written(written)
    planned = searches(plan(tables, CELL, arcs.cell_spec(CELL)), 2e-15, "pushout")
    assert all(list(by_side) == [None] and by_side[None].side is None for _, by_side in planned)


@pytest.mark.parametrize("cell, pin", [(SCAN, "SCE"), (ENABLE, "DE")])
@pytest.mark.parametrize("swap", [False, True])
def test_larger_order_is_compared(scan_enable, cell, pin, swap):
    # one order 1 ps above the table and the other 50 ps below it, and only the larger lies within the bound
    print(f"judge {pin} of {cell} with the orders {'swapped' if swap else 'in place'}")
    planned = searches(plan(scan_enable, cell, arcs.cell_spec(cell)), 2e-15, "pushout")
    point, by_side = next(item for item in planned if item[0][0].pin == pin)
    _, _, table, entry, constrained, related = point
    table_ps = interpolate.arc_value(entry, table, constrained_pin_transition=constrained,
                                     related_pin_transition=related) * 1e3
    values = [table_ps + 1.0, table_ps - 50.0]
    if swap:
        values.reverse()
    for solved, value in zip(by_side.values(), values):
        solved.values["pushout"] = value * 1e-12
    row = row_of(cell, point, by_side, "pushout")
    assert row["solved_ps"] == pytest.approx(table_ps + 1.0)
    assert list(row["sides"].values()) == pytest.approx(values)
    assert judge_points([row])["ratio"] < 1.0


@pytest.mark.parametrize("values, larger", [((120.0, 135.0), 135.0), ((135.0, 120.0), 135.0), ((-80.0, -95.0), -80.0),
                                            ((-95.0, -80.0), -80.0)])
def test_larger_of_orders(values, larger):
    print(f"take the larger of {values}")
    arc = arc_of(SCAN, "SCE", "hold_rising")
    assert larger_of_orders(arc, dict(zip(ORDERS[("SCE", SCAN)], values)), "test") == larger


def test_missing_order_fails(scan_enable):
    print("judge a DE point and an SCE point with one order unsolved")
    planned = searches(plan(scan_enable, ENABLE, arcs.cell_spec(ENABLE)), 2e-15, "pushout")
    point, by_side = next(item for item in planned if item[0][0].pin == "DE")
    by_side["D=1 Q=0"].values["pushout"] = 150e-12
    with pytest.raises(UnseenError, match="no value with D=0 Q=1"):
        row_of(ENABLE, point, by_side, "pushout")
    with pytest.raises(UnseenError, match="no value with D=1 SCD=0"):
        larger_of_orders(arc_of(SCAN, "SCE", "setup_rising"), {"D=0 SCD=1": 120.0}, "test")


def test_stranger_order_fails():
    print("judge points with an order of another cell and with no value at all")
    arc = arc_of(ENABLE, "DE", "setup_rising")
    with pytest.raises(UnseenError, match="D=1 SCD=0 is no side state"):
        larger_of_orders(arc, {"D=1 Q=0": 1.0, "D=0 Q=1": 2.0, "D=1 SCD=0": 3.0}, "test")
    with pytest.raises(UnseenError, match="no value with None"):
        larger_of_orders(arc_of(CELL, "D", "setup_rising"), {}, "test")


class StandInPool:
    def __init__(self, workers, folder):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def stand_in_solver(skip=None):
    """Solve each search at its table value, the first order 30 ps below it and the second 1 ps above."""

    def solve(runner, points, log, criteria):
        for point in points:
            if point.side_label == skip:
                continue
            orders = ORDERS.get((point.arc.pin, runner.spec.name))
            shift = (-30e-12, 1e-12)[orders.index(point.side_label)] if orders else 0.0
            point.values[criteria[0]] = point.guesses[criteria[0]] + shift
        return points

    return solve


@pytest.fixture
def scan_enable_run(monkeypatch):
    import dataclasses

    from bistable import config, unseen

    run = config.load(Path(__file__).resolve().parent.parent / "configs" / "sky130hd_tt.toml")
    monkeypatch.setattr(unseen, "extracted", lambda folder, cell: Path(folder) / f"{cell}.spice")
    monkeypatch.setattr(unseen, "Pool", StandInPool)
    return unseen, dataclasses.replace(run, cells=(SCAN, ENABLE))


def test_report_gives_each_order(scan_enable_run, monkeypatch, tmp_path):
    unseen, run = scan_enable_run
    monkeypatch.setattr(unseen.tables, "solve_constraints", stand_in_solver())
    print("run the unseen points of scan_enable.lib with every search solved beside its table value")
    outcome = unseen.run(run, SCAN_ENABLE, work_dir=tmp_path / "work", report_path=tmp_path / "unseen.txt",
                         log=lambda text: None)
    assert outcome["passed"]
    assert len(outcome["rows"]) == 83
    sided = [row for row in outcome["rows"] if row["sides"]]
    assert len(sided) == 51 and {row["pin"] for row in sided} == {"SCE", "SCD", "DE"}
    assert all(row["solved_ps"] == pytest.approx(row["table_ps"] + 1.0) for row in sided)
    text = (tmp_path / "unseen.txt").read_text()
    assert text.count("with D=0 SCD=1: ") == text.count("with D=1 SCD=0: ") == 16
    assert text.count("with SCE=1 D=0: ") == text.count("with SCE=1 D=1: ") == 18
    assert text.count("with D=1 Q=0: ") == text.count("with D=0 Q=1: ") == 17
    assert text.rstrip().endswith("unseen points: PASS")


@pytest.mark.parametrize("skip", ["D=1 SCD=0", "D=0 Q=1"])
def test_run_with_an_order_unsolved_fails(scan_enable_run, monkeypatch, tmp_path, skip):
    unseen, run = scan_enable_run
    monkeypatch.setattr(unseen.tables, "solve_constraints", stand_in_solver(skip))
    print(f"run the unseen points of scan_enable.lib with {skip} left unsolved")
    with pytest.raises(UnseenError, match=f"no value with {skip}"):
        unseen.run(run, SCAN_ENABLE, work_dir=tmp_path / "work", report_path=tmp_path / "unseen.txt",
                   log=lambda text: None)
    assert not (tmp_path / "unseen.txt").exists()


# points where the written table, the larger of the side states, was found out of bound

ROOT = Path(__file__).resolve().parent.parent
RELEASE_LIB = ROOT / "doc" / "samples" / "bistable_tt.lib"
NETLISTS = ROOT / "build" / "netlists"

LARGER_ROWS = [
    # SCD's when "SCE" names no level of D, so the table must hold at either level
    (SCAN, "SCD", "hold_rising", "SCE", False, 0.07125, 0.040625),
    (SCAN, "SCD", "hold_rising", "SCE", False, 0.378, 0.625),
    # found where the larger order changed inside one grid interval (D high at DE 0.5 ns, D low at 1.0 ns)
    (ENABLE, "DE", "hold_rising", None, True, 0.75, 1.0),
]


@pytest.mark.parametrize("cell, pin, timing_type, when, data_rising, constrained, related", LARGER_ROWS)
def test_written_table_at_the_larger_side_state(tt_setting, tmp_path, cell, pin, timing_type, when, data_rising,
                                                 constrained, related):
    from bistable import tables
    from bistable.netlist import extracted
    from bistable.pool import Pool

    run, header, levels = tt_setting
    criterion = run.criteria.table
    arc = arc_of(cell, pin, timing_type)
    table = arcs.constraint_table(data_rising)
    written, _ = liberty.read_written(RELEASE_LIB)
    entry = liberty.written_arc(written, (cell, pin, "CLK", timing_type, when, table))
    planned, by_side = searches([(arc, data_rising, table, entry, constrained, related)],
                                run.criteria.constraint_load, criterion)[0]

    # solve every side state with the project's bisection, and judge the larger against the written table
    print(f"solve {cell} {pin} {timing_type} {table} at {constrained}/{related} ns in each side state")
    with Pool(2, tmp_path / "work") as pool:
        runner = tables.Runner(run, arcs.cell_spec(cell), extracted(NETLISTS, cell), pool, levels, header,
                               log=lambda *_: None)
        tables.solve_constraints(runner, list(by_side.values()), lambda *_: None, criteria=(criterion,))
    row = row_of(cell, planned, by_side, criterion)
    judge_points([row])
    solved = ", ".join(f"{label}: {value:.2f} ps" for label, value in row["sides"].items())
    print(f"{solved}, written {row['table_ps']:.2f} ps, error {row['error_ps']:.2f} ps against "
          f"{row['bound_ps']:.2f} ps")
    assert row["ratio"] <= 1.0
