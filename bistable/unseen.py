"""Constraint tables at unseen points"""

from pathlib import Path

from . import arcs, interpolate, liberty, tables
from .crossings import Levels
from .netlist import extracted
from .pool import Pool
from .thresholds import read_header

# interval picks and fractions: (axis-1 interval, fraction, axis-2 interval, fraction);
# interval -1 is the last one, and no fraction is 0.5, which the grid study solves
PICKS = ((-1, 0.3, -1, 0.7), (0, 0.7, -1, 0.35), (-1, 0.65, 0, 0.3), ("middle", 0.4, "middle", 0.6))

BOUND_PCT = 5.0
FLOOR_PS = 2.0

# points found out of bound against an earlier library, by a separately written bisection, by the project's
# own with a side state that the tables then lacked, or where the larger side state changes between grid points,
# kept on the list once the library passes them:
# (constrained, related) transitions in ns, keyed by cell, pin, type and table
FOUND = {
    ("sky130_fd_sc_hd__dfxbp_1", "D", "setup_rising", "rise_constraint"): ((0.0126, 0.0421), (0.0100, 0.0700)),
    ("sky130_fd_sc_hd__sdfxtp_1", "SCD", "hold_rising", "fall_constraint"): ((0.07125, 0.040625), (0.378, 0.625)),
    ("sky130_fd_sc_hd__edfxtp_1", "DE", "hold_rising", "rise_constraint"): ((0.75, 1.0),),
}


class UnseenError(Exception):
    pass


def _at(axis, interval, fraction):
    count = len(axis) - 1
    if count < 1:
        raise UnseenError("an axis of one point has no interval")
    if interval == "middle":
        interval = (count - 1) // 2
    low = axis[interval]
    high = axis[interval + 1] if interval != -1 else axis[-1]
    if interval == -1:
        low = axis[-2]
    return low + fraction * (high - low)


def points_for(index_1, index_2):
    """Fixed off-grid points of one table, off the grid in both axes."""
    out = []
    for pick in PICKS:
        point = (_at(index_1, pick[0], pick[1]), _at(index_2, pick[2], pick[3]))
        if point not in out:
            out.append(point)
    return out


def bound_ps(value_ps):
    return max(BOUND_PCT / 100 * abs(value_ps), FLOOR_PS)


def judge_points(rows):
    """Worst error of solved against interpolated values, each measured against its own bound."""
    if not rows:
        raise UnseenError("no unseen point was solved")
    worst = None
    for row in rows:
        error = abs(row["solved_ps"] - row["table_ps"])
        row["error_ps"] = error
        row["bound_ps"] = bound_ps(row["solved_ps"])
        row["ratio"] = error / row["bound_ps"]
        if worst is None or row["ratio"] > worst["ratio"]:
            worst = row
    return worst


def side_label(side):
    return None if side is None else side.label


def larger_of_orders(arc, solved, where):
    """The value that the library writes at one point: the larger over every side state of ARC.

    SOLVED maps each side state's label (None for an arc without side states) to its value. Every side state
    of the arc must be there, and no other.
    """
    wanted = [side_label(side) for side in arc.sides]
    missing = [label for label in wanted if label not in solved]
    if missing:
        raise UnseenError(f"{where}: no value with {', '.join(str(label) for label in missing)}")
    strangers = [label for label in solved if label not in wanted]
    if strangers:
        raise UnseenError(f"{where}: {', '.join(str(label) for label in strangers)} is no side state of the arc")
    return max(solved[label] for label in wanted)


def plan(written, cell, spec):
    """The fixed unseen points of every constraint table of CELL in a written library, axes matched by name."""
    out = []
    for arc in spec.constraint_arcs:
        for data_rising in arc.edges:
            table = arcs.constraint_table(data_rising)
            try:
                entry = liberty.written_arc(written, (cell, arc.pin, arc.related_pin, arc.timing_type, arc.when, table))
            except liberty.LibertyError as error:
                raise UnseenError(str(error)) from error
            axes = dict(zip((entry["variable_1"], entry["variable_2"]), (entry["index_1"], entry["index_2"])))
            if set(axes) != {"constrained_pin_transition", "related_pin_transition"}:
                raise UnseenError(f"{cell} {arc.pin} {arc.timing_type} {table} has axes {sorted(map(str, axes))}")
            chosen = points_for(axes["constrained_pin_transition"], axes["related_pin_transition"])
            chosen += [point for point in FOUND.get((cell, arc.pin, arc.timing_type, table), ()) if point not in chosen]
            out += [(arc, data_rising, table, entry, constrained, related) for constrained, related in chosen]
    return out


def searches(planned, load, criterion):
    """One constraint point for every side state of every planned point, started from the table's value.

    Returns (planned point, {side label: ConstraintPoint}) pairs.
    """
    out = []
    for arc, data_rising, table, entry, constrained, related in planned:
        guess = interpolate.arc_value(entry, table, constrained_pin_transition=constrained,
                                      related_pin_transition=related) * 1e-9
        by_side = {}
        for side in arc.sides:
            point = tables.ConstraintPoint(arc, data_rising, constrained * 1e-9, related * 1e-9, load, side=side)

            # the library writes the larger order, so the lesser one's search widens from there
            point.guesses[criterion] = guess
            by_side[side_label(side)] = point
        out.append(((arc, data_rising, table, entry, constrained, related), by_side))
    return out


def row_of(cell, planned, solved, criterion):
    """A report row of one unseen point from its solved side states, values in ps."""
    arc, data_rising, table, entry, constrained, related = planned
    where = f"{cell} {arc.pin} {arc.timing_type} {table} at {constrained:.4f}/{related:.4f} ns"
    values = {label: point.values[criterion] * 1e12 for label, point in solved.items() if criterion in point.values}
    interpolated = interpolate.arc_value(entry, table, constrained_pin_transition=constrained,
                                         related_pin_transition=related)
    return {
        "cell": cell, "pin": arc.pin, "timing_type": arc.timing_type, "table": table,
        "constrained_ns": constrained, "related_ns": related,
        "solved_ps": larger_of_orders(arc, values, where), "table_ps": interpolated * 1e3,
        "sides": values if len(arc.sides) > 1 else {},
    }


def run(config, lib_path, workers=None, netlist_dir="build/netlists", work_dir="build/work",
        report_path=Path("build/reports/unseen.txt"), log=print, cache=None):
    """Fresh bisection at the fixed unseen points of every constraint table of LIB_PATH."""
    header = read_header(config.corner.liberty_header)
    levels = Levels.from_thresholds(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                                    config.criteria.glitch_pct)
    try:
        written, _ = liberty.read_written(lib_path)
    except liberty.LibertyError as error:
        raise UnseenError(str(error)) from error
    criterion = config.criteria.table
    rows = []
    for cell in config.cells:
        spec = arcs.cell_spec(cell)
        netlist = extracted(netlist_dir, cell)
        planned = searches(plan(written, cell, spec), config.criteria.constraint_load, criterion)
        points = [point for _, by_side in planned for point in by_side.values()]
        log(f"{cell}: {len(planned)} unseen points, {len(points)} searches")
        with Pool(workers, Path(work_dir) / config.name / cell / "unseen") as pool:
            runner = tables.Runner(config, spec, netlist, pool, levels, header, log, cache=cache)
            tables.solve_constraints(runner, points, log, criteria=(criterion,))
        rows += [row_of(cell, point, by_side, criterion) for point, by_side in planned]

    worst = judge_points(rows)
    passed = worst["ratio"] <= 1.0
    lines = [
        f"Unseen constraint points of {lib_path}, criterion {config.criteria.table}, "
        f"P {config.criteria.pushout_pct:g} %, G {config.criteria.glitch_pct:g} %",
        f"Bound: {BOUND_PCT:g} % or {FLOOR_PS:g} ps, whichever is larger",
        "",
        "Where an arc has several side states, each is solved and the larger is compared.",
        "",
        f"{'cell':28} {'pin':7} {'timing_type':15} {'table':16} {'constr ns':>9} {'related ns':>10} "
        f"{'solved ps':>10} {'table ps':>10} {'error ps':>9} {'bound ps':>9}",
    ]
    for row in rows:
        lines.append(
            f"{row['cell']:28} {row['pin']:7} {row['timing_type']:15} {row['table']:16} "
            f"{row['constrained_ns']:9.4f} {row['related_ns']:10.4f} {row['solved_ps']:10.2f} "
            f"{row['table_ps']:10.2f} {row['error_ps']:9.2f} {row['bound_ps']:9.2f}"
        )
        lines += [f"{'':37}with {label}: {value:.2f} ps" for label, value in row["sides"].items()]
    lines += ["", f"worst: {worst['cell']} {worst['pin']} {worst['timing_type']} {worst['table']} at "
              f"{worst['constrained_ns']:.4f}/{worst['related_ns']:.4f} ns, error {worst['error_ps']:.2f} ps "
              f"against {worst['bound_ps']:.2f} ps", f"unseen points: {'PASS' if passed else 'FAIL'}"]
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return {"passed": passed, "worst": worst, "rows": rows}
