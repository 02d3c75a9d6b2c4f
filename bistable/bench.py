"""Probe cost of chunked runs against one ngspice process per probe"""

import dataclasses
import os
import time
from pathlib import Path

from . import arcs, tables, thresholds as thresholds_module
from .crossings import Levels
from .netlist import extracted
from .pool import Pool


class BenchError(Exception):
    pass


def fixed_points(config, spec):
    """The corners of every constraint table, both edges, which every run solves cold."""
    solved = []
    for arc in spec.constraint_arcs:
        points, grid = tables.constraint_points(config, spec, arc)
        solved.append((arc, grid, points))
    sample, _ = tables.split_sample(solved)
    return sample


def solve(config, spec, netlist, pool, levels, header, cache=None):
    points = fixed_points(config, spec)
    runner = tables.Runner(config, spec, netlist, pool, levels, header, lambda text: None, cache=cache)
    started = time.time()
    tables.solve_constraints(runner, points, lambda text: None)
    return {
        "points": points,
        "probes": runner.probes,
        "runs": runner.decks,
        "cpu": runner.cpu,
        "wall": time.time() - started,
    }


def run(config, workers=None, netlist_dir="build/netlists", work_dir="build/work",
        report_path=Path("build/reports/bench.txt"), log=print, cache=None):
    """Solve one fixed set of points twice on the same workers and report both costs and their ratio."""
    header = thresholds_module.read_header(config.corner.liberty_header)
    levels = Levels.from_thresholds(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                                    config.criteria.glitch_pct)
    single = dataclasses.replace(config, search=dataclasses.replace(config.search, batch_size=1))
    modes = (
        (f"chunks of up to {config.search.batch_size} alter-driven probes", config),
        ("one ngspice process per probe", single),
    )
    # both ways must simulate every probe, so the cache is written but never read
    writer = None if cache is None else cache.unread()
    lines = []
    for cell in config.cells:
        spec = arcs.cell_spec(cell)
        netlist = extracted(netlist_dir, cell)
        results = []
        with Pool(workers, Path(work_dir) / config.name / cell / "bench") as pool:
            for label, mode in modes:
                log(f"{cell}: {label} on {pool.workers} workers")
                result = solve(mode, spec, netlist, pool, levels, header, writer)
                log(f"  {result['probes']} probes in {result['runs']} ngspice runs, {result['cpu']:.1f} CPU-s, "
                    f"{result['wall']:.0f} s")
                results.append((label, result))
            used = pool.workers

        # both ways must reach the same values, or the comparison means nothing
        chunked, separate = results[0][1], results[1][1]
        worst = 0.0
        for first, second in zip(chunked["points"], separate["points"]):
            for criterion in tables.CRITERIA:
                worst = max(worst, abs(first.values[criterion] - second.values[criterion]))
        if chunked["probes"] == 0 or separate["probes"] == 0:
            raise BenchError(f"{cell}: a mode ran no probe")
        ratio = (separate["cpu"] / separate["probes"]) / (chunked["cpu"] / chunked["probes"])

        lines += [
            f"{cell} at {config.corner.name}: {len(chunked['points'])} constraint points (the corners of every "
            f"table, both criteria, solved cold), {used} workers, {os.cpu_count()} cores",
            "",
            f"{'mode':48} {'probes':>7} {'runs':>6} {'CPU-s':>8} {'CPU-s/probe':>11} {'wall s':>7}",
        ]
        for label, result in results:
            lines.append(f"{label:48} {result['probes']:7d} {result['runs']:6d} {result['cpu']:8.1f} "
                         f"{result['cpu'] / result['probes']:11.3f} {result['wall']:7.0f}")
        lines += [
            "",
            f"CPU-s per probe, one process per probe over chunks: {ratio:.2f}",
            f"largest difference of a solved value between the two: {worst * 1e12:.3f} ps",
            "",
        ]
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines))
    print("\n".join(lines))
    return lines
