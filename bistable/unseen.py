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

# points that a separately written bisection found out of bound against an earlier grid, kept on the list
# once the grid passes them: (constrained, related) transitions in ns
FOUND = {
    ("sky130_fd_sc_hd__dfxbp_1", "setup_rising", "rise_constraint"): ((0.0126, 0.0421), (0.0100, 0.0700)),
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


def plan(written, cell, spec):
    """The fixed unseen points of every constraint table of CELL in a written library, axes matched by name."""
    out = []
    for arc in spec.constraint_arcs:
        for data_rising in arc.edges:
            table = "rise_constraint" if data_rising else "fall_constraint"
            try:
                entry = liberty.written_arc(written, (cell, arc.pin, arc.related_pin, arc.timing_type, arc.when, table))
            except liberty.LibertyError as error:
                raise UnseenError(str(error)) from error
            axes = dict(zip((entry["variable_1"], entry["variable_2"]), (entry["index_1"], entry["index_2"])))
            if set(axes) != {"constrained_pin_transition", "related_pin_transition"}:
                raise UnseenError(f"{cell} {arc.timing_type} {table} has axes {sorted(map(str, axes))}")
            chosen = points_for(axes["constrained_pin_transition"], axes["related_pin_transition"])
            chosen += [point for point in FOUND.get((cell, arc.timing_type, table), ()) if point not in chosen]
            out += [(arc, data_rising, table, entry, constrained, related) for constrained, related in chosen]
    return out


def run(config, lib_path, workers=None, netlist_dir="build/netlists", work_dir="build/work",
        report_path=Path("build/reports/unseen.txt"), log=print):
    """Fresh bisection at the fixed unseen points of every constraint table of LIB_PATH."""
    header = read_header(config.corner.liberty_header)
    levels = Levels.from_thresholds(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                                    config.criteria.glitch_pct)
    try:
        written, _ = liberty.read_written(lib_path)
    except liberty.LibertyError as error:
        raise UnseenError(str(error)) from error
    rows = []
    for cell in config.cells:
        spec = arcs.cell_spec(cell)
        netlist = extracted(netlist_dir, cell)

        points = []
        entries = []
        for arc, data_rising, table, entry, constrained, related in plan(written, cell, spec):
            point = tables.ConstraintPoint(arc, data_rising, constrained * 1e-9, related * 1e-9,
                                           config.criteria.constraint_load)

            # start from the table's value, which the search brackets before it halves
            point.guesses[config.criteria.table] = interpolate.arc_value(
                entry, table, constrained_pin_transition=constrained, related_pin_transition=related) * 1e-9
            points.append(point)
            entries.append(entry)
        log(f"{cell}: {len(points)} unseen points")
        with Pool(workers, Path(work_dir) / config.name / cell / "unseen") as pool:
            runner = tables.Runner(config, spec, netlist, pool, levels, header, log)
            tables.solve_constraints(runner, points, log, criteria=(config.criteria.table,))
        for point, entry in zip(points, entries):
            table = "rise_constraint" if point.data_rising else "fall_constraint"
            interpolated = interpolate.arc_value(
                entry, table,
                constrained_pin_transition=point.constrained_slew * 1e9,
                related_pin_transition=point.related_slew * 1e9,
            )
            rows.append({
                "cell": cell, "timing_type": point.arc.timing_type, "table": table,
                "constrained_ns": point.constrained_slew * 1e9, "related_ns": point.related_slew * 1e9,
                "solved_ps": point.values[config.criteria.table] * 1e12, "table_ps": interpolated * 1e3,
            })

    worst = judge_points(rows)
    passed = worst["ratio"] <= 1.0
    lines = [
        f"Unseen constraint points of {lib_path}, criterion {config.criteria.table}, "
        f"P {config.criteria.pushout_pct:g} %, G {config.criteria.glitch_pct:g} %",
        f"Bound: {BOUND_PCT:g} % or {FLOOR_PS:g} ps, whichever is larger",
        "",
        f"{'cell':28} {'timing_type':15} {'table':16} {'constr ns':>9} {'related ns':>10} "
        f"{'solved ps':>10} {'table ps':>10} {'error ps':>9} {'bound ps':>9}",
    ]
    for row in rows:
        lines.append(
            f"{row['cell']:28} {row['timing_type']:15} {row['table']:16} {row['constrained_ns']:9.4f} "
            f"{row['related_ns']:10.4f} {row['solved_ps']:10.2f} {row['table_ps']:10.2f} "
            f"{row['error_ps']:9.2f} {row['bound_ps']:9.2f}"
        )
    lines += ["", f"worst: {worst['cell']} {worst['timing_type']} {worst['table']} at "
              f"{worst['constrained_ns']:.4f}/{worst['related_ns']:.4f} ns, error {worst['error_ps']:.2f} ps "
              f"against {worst['bound_ps']:.2f} ps", f"unseen points: {'PASS' if passed else 'FAIL'}"]
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return {"passed": passed, "worst": worst, "rows": rows}
