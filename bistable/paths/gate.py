"""Timed path gate"""

import os
import resource
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..pool import FolderLock
from .bisection import open_side, search
from .common import (BOUND, CLOCK_TRANSITION, DATA_TRANSITION, EDGES, NETLIST_DIR, PROCESSES, REPORT_PATH,
                     SCAN_RESISTANCE, SCAN_SEGMENTS, WIRE_CAP, WORK_DIR, PathError)
from .design import check_hand
from .designs import DESIGNS, SDF_DESIGNS
from .sdf import check_sdf, liberty_checks
from .sta import run_sta
from .testbench import Copy, bench, simulate


# error bound


def relative_error(sta, spice):
    if spice == 0:
        raise PathError("the ngspice figure is zero, so no relative error can be formed")
    return abs(sta - spice) / abs(spice)


def worst_error(errors):
    """Name and value of the largest error."""
    if not errors:
        raise PathError("no figures to compare")
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


def within_bound(errors, bound=BOUND):
    name, error = worst_error(errors)
    return name, error, error <= bound


# ngspice runs


def measure_edge(design, edge, bench, search_config, work_dir, stopping=None):
    """ngspice figures of one design and data edge, one deck of every open search's copies a round."""
    rising = edge == "rise"
    folder = Path(work_dir) / design.name / edge
    sides = [open_side(entry.kind, edge, entry.passes_low, search_config) for entry in design.searches]
    plans = {entry.kind: entry for entry in design.searches}
    references = design.references(rising)
    state = {"round": 0, "measured": None}

    def copy_of(side, offset):
        plan = plans[side.kind]
        return Copy(plan.prior, offset, plan.data)

    # probes of different searches that need the same stimulus share one copy
    def evaluate(batch):
        if stopping is not None and stopping.is_set():
            raise PathError(f"{design.name} {edge} data stopped, because another search failed")
        first = state["measured"] is None
        wanted = {copy_of(side, x) for side, x in batch}
        if first:
            wanted |= set(references.values())
        copies = sorted(wanted, key=lambda copy: (copy.prior, copy.data, copy.offset))
        name = f"round{state['round']:02d}"
        print(f"paths: {design.name}, {edge} data, {name}, {len(copies)} copies", flush=True)
        waves, launch, tstop = simulate(design, copies, rising, bench, folder, name)
        state["round"] += 1
        index = {copy: i for i, copy in enumerate(copies)}
        if first:
            places = {key: index[copy] for key, copy in references.items()}
            state["measured"] = design.measure(waves, places, rising, bench, tstop, launch)
        return [
            design.judge(waves, index[copy_of(side, x)], side.kind, rising, bench, tstop, state["measured"])
            for side, x in batch
        ]

    found = search(sides, evaluate)
    offsets = {entry.kind: found[f"{entry.kind} side, {edge} data"] for entry in design.searches}
    return design.figures(edge, offsets, state["measured"], state["round"])


def measure(config, designs, work_dir, netlist_dir=NETLIST_DIR, wire_cap=WIRE_CAP):
    """ngspice figures of every design and data edge, at most PROCESSES runs at a time."""
    cells = sorted({cell for design in designs for cell in design.cells})
    setting = bench(config, cells, netlist_dir, wire_cap)
    workers = max(1, min(PROCESSES, len(os.sched_getaffinity(0))))
    stopping = threading.Event()
    merged = {design.name: {} for design in designs}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(design, pool.submit(measure_edge, design, edge, setting, config.search, work_dir, stopping))
                   for design in designs for edge in design.edges]
        try:
            for design, future in futures:
                merged[design.name].update(future.result())
        except BaseException:
            # let the other searches end at their next round rather than run to the end
            stopping.set()
            for _, future in futures:
                future.cancel()
            raise
    return merged


# the gate


def compare(sta, spice, bound=BOUND):
    """Figures of one design with their errors, and its worst."""
    figures = {}
    for name in sta:
        if name not in spice or spice[name] is None:
            raise PathError(f"no ngspice figure for {name}")
        figures[name] = {"sta": sta[name], "ngspice": spice[name], "error": relative_error(sta[name], spice[name])}
    worst, error, passed = within_bound({name: value["error"] for name, value in figures.items()}, bound)
    return figures, worst, error, passed


def write_report(path, result):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [
        "Timed paths",
        "",
        f"Liberty: {result['liberty']}",
        f"Wire {result['wire_cap'] * 1e15:g} fF, on the scan design behind {SCAN_RESISTANCE:g} Ohm in "
        f"{SCAN_SEGMENTS} segments, clock and data transitions "
        f"{CLOCK_TRANSITION * 1e12:g} ps and {DATA_TRANSITION * 1e12:g} ps, "
        f"offsets at the passing end, resolution {result['resolution'] * 1e12:g} ps",
    ]
    details = {design.name: design.details for design in DESIGNS}
    edges = {design.name: design.edges for design in DESIGNS}
    for name, design in result["designs"].items():
        lines += [
            "",
            f"{name}: {design['title']}",
            "",
            f"{'figure':<20}{'OpenSTA ps':>12}{'ngspice ps':>12}{'error %':>10}{'bound %':>10}",
        ]
        for figure_name, figure in design["figures"].items():
            lines.append(
                f"{figure_name:<20}{figure['sta'] * 1e12:>12.2f}{figure['ngspice'] * 1e12:>12.2f}"
                f"{figure['error'] * 100:>10.2f}{result['bound'] * 100:>10.1f}"
            )

        # list the ngspice figures behind the table
        measured = design["ngspice"]
        columns = edges.get(name, EDGES)
        lines += ["", f"{'ngspice detail':<34}" + "".join(f"{edge + ' ps':>10}" for edge in columns)]
        for label, key in details.get(name, ()):
            values = [measured.get(key.format(edge)) for edge in columns]
            if None not in values:
                lines.append(f"{label:<34}" + "".join(f"{value * 1e12:>10.2f}" for value in values))
        rounds = [measured.get(f"rounds {edge}") for edge in columns]
        if None not in rounds:
            lines.append(f"{'ngspice rounds':<34}" + "".join(f"{count:>10}" for count in rounds))
        lines.append(f"{'worst':<20}{design['worst']}, {design['worst_error'] * 100:.2f} %")
    if result.get("sdf"):
        lines += ["", "SDF, written by OpenSTA and read back with every check and delay annotated", "",
                  f"{'design':<12}{'checks':>8}{'with COND':>12}  file"]
        lines += [f"{name:<12}{sdf['checks']:>8}{sdf['conditional']:>12}  {sdf['path']}"
                  for name, sdf in result["sdf"].items()]
    lines += [
        "",
        f"Worst: {result['worst']}, {result['worst_error'] * 100:.2f} %",
        f"Status: {result['status']}",
        f"CPU time: {result['cpu_seconds']:.1f} s",
        "",
    ]
    path.write_text("\n".join(lines))


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(config, lib_path, report_path=REPORT_PATH, work_dir=WORK_DIR, measured=None, wire_cap=WIRE_CAP,
        designs=DESIGNS, netlist_dir=NETLIST_DIR, sdf_designs=SDF_DESIGNS):
    """Time every design with OpenSTA on LIB_PATH and compare it with ngspice; MEASURED reuses ngspice figures."""
    with FolderLock(work_dir):
        return _run(config, lib_path, report_path, Path(work_dir), measured, wire_cap, designs, netlist_dir,
                    sdf_designs)


def _run(config, lib_path, report_path, work_dir, measured, wire_cap, designs, netlist_dir, sdf_designs):
    start = _cpu()

    # run OpenSTA first, because it is quick and fails early
    sta = {}
    for design in designs:
        print(f"paths: {design.name} OpenSTA on {lib_path}", flush=True)
        folder = work_dir / design.name / "sta"
        text = run_sta(lib_path, folder, design.script, wire_cap=wire_cap, inputs=design.sta_inputs(folder, wire_cap))
        sta[design.name] = design.parse_report(text)
        check_hand(design, sta[design.name], lib_path, wire_cap, text)

    # write the SDF of every design, check it against the library and read it back
    expected = liberty_checks(lib_path) if sdf_designs else {}
    sdf = {design.name: check_sdf(design, lib_path, work_dir / "sdf", wire_cap, expected=expected)
           for design in sdf_designs}

    # simulate unless the ngspice figures are given
    if measured is None:
        measured = measure(config, designs, work_dir / "ngspice", netlist_dir, wire_cap)

    # compare every design, and take the worst over all of them
    results = {}
    errors = {}
    for design in designs:
        if design.name not in measured:
            raise PathError(f"no ngspice figures for {design.name}")
        figures, worst, error, _ = compare(sta[design.name], measured[design.name])
        results[design.name] = {"title": design.title, "figures": figures, "worst": worst, "worst_error": error,
                                "ngspice": measured[design.name]}
        errors.update({f"{design.name} {name}": figure["error"] for name, figure in figures.items()})
    worst, error, passed = within_bound(errors)

    result = {
        "status": "pass" if passed else "fail",
        "passed": passed,
        "liberty": str(lib_path),
        "bound": BOUND,
        "wire_cap": wire_cap,
        "resolution": config.search.resolution,
        "designs": results,
        "worst": worst,
        "worst_error": error,
        "ngspice": measured,
        "sdf": sdf,
        "cpu_seconds": _cpu() - start,
    }
    write_report(report_path, result)
    print(f"paths: worst {worst} {error * 100:.2f} %, {result['status']}", flush=True)
    return result
