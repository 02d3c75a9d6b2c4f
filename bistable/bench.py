"""Characterisation timing with several worker counts"""

import dataclasses
import json
import os
from pathlib import Path

from . import tables
from .pool import default_workers


def run(config, worker_counts=(2, 0), netlist_dir="build/netlists", work_dir="build/work",
        report_path=Path("build/reports/bench.txt"), log=print):
    rows = []
    for requested in worker_counts:
        workers = requested or default_workers()
        scratch = Path("build/bench") / f"workers{workers}"
        trial = dataclasses.replace(config, results_dir=scratch, name=f"{config.name}_bench{workers}")
        for cell in config.cells:
            log(f"=== {cell} with {workers} workers")
            path = tables.characterise(trial, cell, workers=workers, netlist_dir=netlist_dir, work_dir=work_dir,
                                       log=log)
            statistics = json.loads(Path(path).read_text())["statistics"]
            constraints = statistics["constraints"]["all"]
            rows.append({
                "cell": cell,
                "workers": workers,
                "points": constraints["points"],
                "probes_per_point": constraints["probes"] / constraints["points"],
                "cpu_per_point": constraints["ngspice_cpu_seconds"] / constraints["points"],
                "constraint_wall": constraints["wall_seconds"],
                "wall": statistics["wall_seconds"],
                "cpu": statistics["ngspice_cpu_seconds"],
            })

    lines = [
        f"Characterisation of {', '.join(config.cells)} at {config.corner.name} on {default_workers()} cores",
        "",
        f"{'cell':28} {'workers':>7} {'points':>6} {'probes/point':>12} {'CPU-s/point':>11} "
        f"{'constraint wall s':>17} {'total wall s':>12} {'ngspice CPU-s':>13}",
    ]
    for row in rows:
        lines.append(
            f"{row['cell']:28} {row['workers']:7d} {row['points']:6d} {row['probes_per_point']:12.1f} "
            f"{row['cpu_per_point']:11.2f} {row['constraint_wall']:17.0f} {row['wall']:12.0f} {row['cpu']:13.0f}"
        )
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return rows
