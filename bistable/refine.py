"""Grid study of the constraint and delay tables"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arcs, interpolate, tables
from .crossings import Levels
from .netlist import extracted
from .pool import Pool
from .thresholds import read_header

BOUND_PCT = 5.0
FLOOR_PS = 2.0
# count limit of an axis, which only stops a runaway study
COUNT_LIMIT = 24
MAX_PASSES = 8

# share of the bound that an axis may take once refined, leaving room for the other axis and the resolution
TARGET_SHARE = 0.4


def bound_ps(value_ps):
    return max(BOUND_PCT / 100 * abs(value_ps), FLOOR_PS)


def capped(cap_ps):
    """The study's bound, or that bound held to at most CAP_PS where a check downstream needs more."""
    if cap_ps is None:
        return bound_ps
    if not cap_ps > 0:
        raise ValueError(f"a cap of {cap_ps!r} ps must be positive")
    return lambda value_ps: min(bound_ps(value_ps), cap_ps)


def midpoints(axis):
    return [0.5 * (low + high) for low, high in zip(axis, axis[1:])]


def subdivide(axis, marked, errors, cap):
    """Points to add in the marked intervals, most erroneous first, within the cap on the axis.

    Interpolation error falls with the square of the interval, so an interval whose midpoint
    error is E shares of the bound is cut into ceil(sqrt(E / TARGET_SHARE)) parts, at least two.
    """
    room = cap - len(axis)
    added = []
    for k in sorted(marked, key=lambda k: -errors[k]):
        if room <= 0:
            break
        parts = max(2, math.ceil(math.sqrt(errors[k] / TARGET_SHARE)))
        parts = min(parts, room + 1)
        low, high = axis[k], axis[k + 1]
        added += [low + (high - low) * i / parts for i in range(1, parts)]
        room -= parts - 1
    return added


def side_table(side, rising):
    name = arcs.constraint_table(rising)
    return name if side is None else f"{name} {side.label}"


def written_tables(arc):
    """The written table of each edge of ARC, named with the side-state tables it takes the larger of.

    An arc of one side state writes its table as solved, so it has none.
    """
    if len(arc.sides) < 2:
        return {}
    return {f"{arcs.constraint_table(rising)} written": [side_table(side, rising) for side in arc.sides]
            for rising in arc.edges}


def add_written(values, written):
    """Add to VALUES, one point's solved tables, the larger over the side states of every written table."""
    for name, parts in written.items():
        missing = [part for part in parts if part not in values]
        if missing:
            raise ValueError(f"{name}: no value of {', '.join(missing)}")
        values[name] = max(values[part] for part in parts)
    return values


def study(axis_1, axis_2, solve, table_names, resolution_ps, caps, log=print, bound=bound_ps):
    """Refine two axes until every cell of every table passes the bound.

    SOLVE takes a list of points and a dict of predicted values per point (possibly empty)
    and returns the solved values in ps. The last history entry says whether the study passed.
    """
    axis_1, axis_2 = list(axis_1), list(axis_2)
    known = {}
    history = []
    previous = None
    passed = False
    for number in range(MAX_PASSES):
        mids_1, mids_2 = midpoints(axis_1), midpoints(axis_2)

        def interpolated(name, x, y, axes=(axis_1, axis_2)):
            values = [[known[(a, b)][name] for b in axes[1]] for a in axes[0]]
            return interpolate.lookup(axes[0], axes[1], values, x, y)

        def guesses(points, axes):
            return {point: {name: interpolated(name, *point, axes=axes) for name in table_names} for point in points}

        # solve the grid points first, predicted from the last pass's grid once there is one
        on_grid = [(x, y) for x in axis_1 for y in axis_2 if (x, y) not in known]
        if on_grid:
            known.update(solve(on_grid, guesses(on_grid, previous) if previous else {}))

        # solve midpoints and cell centres, predicted from this pass's grid
        between = [(x, y) for x in mids_1 for y in axis_2]
        between += [(x, y) for x in axis_1 for y in mids_2]
        between += [(x, y) for x in mids_1 for y in mids_2]
        between = [point for point in between if point not in known]
        if between:
            known.update(solve(between, guesses(between, (axis_1, axis_2))))

        # axis errors as shares of the bound, worst over rows, columns and tables
        error_1 = [max(abs(known[(x, y)][name] - interpolated(name, x, y)) / bound(known[(x, y)][name])
                       for y in axis_2 for name in table_names) for x in mids_1]
        error_2 = [max(abs(known[(x, y)][name] - interpolated(name, x, y)) / bound(known[(x, y)][name])
                       for x in axis_1 for name in table_names) for y in mids_2]
        insert_1, insert_2 = set(), set()
        worst_centre = 0.0
        for k, x in enumerate(mids_1):
            for l, y in enumerate(mids_2):
                for name in table_names:
                    value = known[(x, y)][name]
                    centre = abs(value - interpolated(name, x, y)) / bound(value)
                    worst_centre = max(worst_centre, centre)
                    budget = error_1[k] + error_2[l] + 2 * resolution_ps / bound(value)
                    if budget > 1 or centre > 1:
                        if error_1[k] >= error_2[l] or error_1[k] > TARGET_SHARE:
                            insert_1.add(k)
                        if error_2[l] > error_1[k] or error_2[l] > TARGET_SHARE:
                            insert_2.add(l)
        history.append({
            "pass": number + 1, "axis_1": list(axis_1), "axis_2": list(axis_2),
            "worst_axis_1": max(error_1, default=0.0), "worst_axis_2": max(error_2, default=0.0),
            "worst_centre": worst_centre, "insert_1": sorted(insert_1), "insert_2": sorted(insert_2),
        })
        log(f"  pass {number + 1}: {axis_1} x {axis_2}: worst share of bound {history[-1]['worst_axis_1']:.2f} "
            f"and {history[-1]['worst_axis_2']:.2f} on the axes, {worst_centre:.2f} at cell centres")
        if not insert_1 and not insert_2:
            passed = True
            break
        added_1 = subdivide(axis_1, insert_1, error_1, caps[0])
        added_2 = subdivide(axis_2, insert_2, error_2, caps[1])
        if not added_1 and not added_2:
            log(f"  the count limit {caps} stops the study with cells still out of bound")
            break
        previous = (list(axis_1), list(axis_2))
        axis_1 = sorted(axis_1 + added_1)
        axis_2 = sorted(axis_2 + added_2)
    history[-1]["passed"] = passed
    return axis_1, axis_2, history, known


def _summary(cell, timing_class, history, axis_names):
    lines = [f"{cell} {timing_class}"]
    for step in history:
        lines.append(
            f"  pass {step['pass']}: {len(step['axis_1'])} x {len(step['axis_2'])}, worst share of bound: "
            f"{axis_names[0]} axis {step['worst_axis_1']:.2f}, {axis_names[1]} axis {step['worst_axis_2']:.2f}, "
            f"cell centres {step['worst_centre']:.2f}"
        )
    verdict = "passes" if history[-1]["passed"] else "MISSES its bound (count limit or pass limit reached)"
    lines.append(f"  {cell} {timing_class} {verdict}")
    return lines


def _rounded(values):
    return [float(f"{value:.6g}") for value in values]


def run(config, workers=None, netlist_dir="build/netlists", work_dir="build/work",
        report_path=Path("build/reports/refine.txt"), log=print, classes=None, cells=None, cap_ps=None, cache=None):
    bound = capped(cap_ps)
    header = read_header(config.corner.liberty_header)
    levels = Levels.from_thresholds(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                                    config.criteria.glitch_pct)
    resolution_ps = config.search.resolution * 1e12
    cap = "" if cap_ps is None else f", held to at most {cap_ps:g} ps"
    lines = [f"Grid study, bound {BOUND_PCT:g} % or {FLOOR_PS:g} ps{cap}, resolution {resolution_ps:g} ps, "
             f"criterion {config.criteria.table}",
             "Where an arc has several side states, each side state's table and the written larger one are judged.",
             ""]
    fragment = []
    missed = []
    for cell in cells or config.cells:
        spec = arcs.cell_spec(cell)
        netlist = extracted(netlist_dir, cell)
        folder = "refine" if not classes else "refine_" + "_".join(sorted(classes))
        with Pool(workers, Path(work_dir) / config.name / cell / folder) as pool:

            # constraint grids, every arc's study in its own thread so their rounds share the pool
            def constraint_study(arc):
                grid = config.grid(cell, arc.timing_class)
                runner = tables.Runner(config, spec, netlist, pool, levels, header, log, cache=cache)

                # each side state's table, and the larger of them that the library writes, which creases
                # where the larger side state changes
                written = written_tables(arc)
                names = [side_table(side, rising) for side in arc.sides for rising in arc.edges] + list(written)

                def solve(points, predicted):
                    layout = [(x, y, side, rising) for x, y in points for side in arc.sides for rising in arc.edges]
                    batch = [tables.ConstraintPoint(arc, rising, x * 1e-9, y * 1e-9, config.criteria.constraint_load,
                                                    side=side) for x, y, side, rising in layout]
                    # only the table's criterion shapes the grid
                    needed = (config.criteria.table,)

                    def log_arc(text):
                        log(f"{arc.timing_class}: {text.strip()}")

                    # a first grid with nothing to predict from is solved in waves, as a characterisation is
                    axes = {"constrained": tuple(sorted({x for x, _ in points})),
                            "related": tuple(sorted({y for _, y in points}))}
                    if not predicted and len(points) == len(axes["constrained"]) * len(axes["related"]):
                        tables.solve_in_waves(runner, [(arc, axes, batch)], needed, log_arc)
                    else:
                        # start a predicted point from a warm bracket around its prediction
                        for point, (x, y, side, rising) in zip(batch, layout):
                            if (x, y) in predicted:
                                point.guesses[config.criteria.table] = (
                                    predicted[(x, y)][side_table(side, rising)] * 1e-12)
                        tables.solve_constraints(runner, batch, log_arc, criteria=needed)
                    out = {}
                    for point, (x, y, side, rising) in zip(batch, layout):
                        out.setdefault((x, y), {})[side_table(side, rising)] = (
                            point.values[config.criteria.table] * 1e12)
                    return {point: add_written(values, written) for point, values in out.items()}

                log(f"{cell} {arc.timing_class}: study from {grid['constrained']} x {grid['related']}")
                axis_1, axis_2, history, _ = study(grid["constrained"], grid["related"], solve,
                                                   names, resolution_ps,
                                                   (COUNT_LIMIT, COUNT_LIMIT),
                                                   lambda text: log(f"{arc.timing_class}: {text.strip()}"), bound)
                missed.extend([] if history[-1]["passed"] else [f"{cell} {arc.timing_class}"])
                return (_summary(cell, arc.timing_class, history, ("constrained", "related")),
                        [f"[grids.{cell}.{arc.timing_class}]", f"constrained = {_rounded(axis_1)}",
                         f"related = {_rounded(axis_2)}", ""])

            chosen = [arc for arc in spec.constraint_arcs if not classes or arc.timing_class in classes]
            with ThreadPoolExecutor(max_workers=max(1, len(chosen))) as studies:
                for summary, grid_lines in studies.map(constraint_study, chosen):
                    lines += summary
                    fragment += grid_lines

            # delay grids
            for arc in spec.delay_arcs:
                if classes and arc.timing_class not in classes:
                    continue
                grid = config.grid(cell, arc.timing_class)
                names = [f"{output}:{table}" for output in arc.outputs for table in arc.tables]

                runner = tables.Runner(config, spec, netlist, pool, levels, header, log, cache=cache)

                def solve(points, predicted, arc=arc, runner=runner):
                    figures = tables.measure_delay_points(runner, arc, [(x * 1e-9, y * 1e-15) for x, y in points])
                    return {point: {f"{output}:{table}": value * 1e3 for output, values in figure.items()
                                    for table, value in values.items()} for point, figure in zip(points, figures)}

                log(f"{cell} {arc.timing_class}: study from {len(grid['transition'])} x {len(grid['load_ff'])}")
                axis_1, axis_2, history, _ = study(grid["transition"], grid["load_ff"], solve, names, 0.0,
                                                   (COUNT_LIMIT, COUNT_LIMIT), bound=bound)
                missed.extend([] if history[-1]["passed"] else [f"{cell} {arc.timing_class}"])
                lines += _summary(cell, arc.timing_class, history, ("transition", "load"))
                fragment += [f"[grids.{cell}.{arc.timing_class}]", f"transition = {_rounded(axis_1)}",
                             f"load_ff = {_rounded(axis_2)}", ""]

    lines += ["", "Grids to commit in the run configuration:", ""] + fragment
    lines += ["", f"grid study: {'MISSED by ' + ', '.join(missed) if missed else 'every arc passes'}"]
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return {"passed": not missed, "missed": missed}
