"""Constraint and delay tables of a cell"""

import json
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, batch, netlist as netlist_module, provenance, thresholds as thresholds_module
from .crossings import Levels, MeasurementError, extreme, first_crossing, judge, output_slew
from .pool import Pool
from .search import Bracket, SearchError

CRITERIA = ("pushout", "pass_fail")


class CharacterisationError(Exception):
    pass


@dataclass
class ConstraintPoint:
    arc: arcs.ConstraintArc
    data_rising: bool
    constrained_slew: float
    related_slew: float
    load: float
    reference: float = None
    values: dict = field(default_factory=dict)
    probes: int = 0
    guess: float = None

    @property
    def label(self):
        edge = "rise" if self.data_rising else "fall"
        return (f"{self.arc.pin} {self.arc.timing_type} {edge}_constraint at {self.arc.pin} "
                f"{self.constrained_slew * 1e9:g} ns, {self.arc.related_pin} {self.related_slew * 1e9:g} ns")


class Runner:
    """Batches probes of one cell into decks and runs them on the pool."""

    def __init__(self, config, spec, netlist, pool, levels, header, log=print):
        self.config = config
        self.spec = spec
        self.netlist = netlist
        self.pool = pool
        self.levels = levels
        self.header = header
        self.log = log
        self.decks = 0
        self.probes = 0
        self.cpu = 0.0

    def run(self, probes, tag, tmax=None):
        """Simulate PROBES in batches and return each probe's waveforms, in order."""
        order = sorted(range(len(probes)), key=lambda index: probes[index].end)
        # split by count alone, so the decks and their results do not depend on the number of workers
        count = -(-len(order) // self.config.search.batch_size)
        size = -(-len(order) // count)
        chunks = [order[start:start + size] for start in range(0, len(order), size)]
        names = [f"{tag}_{number:04d}" for number in range(len(chunks))]

        def simulate(folder, job):
            name, chunk = job
            started = time.process_time()
            waves = batch.simulate(self.config, self.spec, [probes[i] for i in chunk], folder, name, self.netlist,
                                   tmax)
            return waves, started

        before = os.times()
        results = self.pool.map(simulate, list(zip(names, chunks)))
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.decks += len(chunks)
        self.probes += len(probes)
        out = [None] * len(probes)
        for chunk, (waves, _) in zip(chunks, results):
            for index, wave in zip(chunk, waves):
                out[index] = wave
        return out


def constraint_probe(runner, point, offset, reference):
    return arcs.flop_constraint_probe(
        point.arc.timing_type, point.data_rising, offset, point.constrained_slew, point.related_slew,
        point.load, runner.header.thresholds, runner.config.corner.vdd, reference=reference,
    )


def measure_references(runner, points):
    """Reference delay of every point, with the constrained edge a full window away."""
    probes = []
    for point in points:
        offset = arcs.reference_offset(point.arc.timing_type, point.data_rising, point.constrained_slew,
                                       point.related_slew, runner.header.thresholds)
        probes.append(constraint_probe(runner, point, offset, None))
    waves = runner.run(probes, "reference")
    for point, probe, wave in zip(points, probes, waves):
        outcome = judge(wave, "v(q)", probe.expected["Q"], runner.levels, probe.end)
        point.probes += 1
        delay = outcome.delays[0] if outcome.delays else None
        if not (outcome.pass_fail and outcome.pushout) or delay is None or delay <= 0:
            raise CharacterisationError(
                f"{runner.spec.name} {point.label}: reference probe fails its own criterion "
                f"({'; '.join(outcome.reasons) or 'delay not positive'})"
            )
        point.reference = delay


def solve_constraints(runner, points, log=print, criteria=CRITERIA):
    """Pushout and, unless left out of CRITERIA, pass-fail values of every point by batched bisection."""
    config = runner.config
    search = config.search
    measure_references(runner, points)
    log(f"  references: {len(points)} points measured")

    # a point with a guess starts from a narrow bracket around it, which the bracket check keeps safe
    brackets = []
    for point in points:
        if point.guess is None:
            low, high = search.window
        else:
            low, high = point.guess - search.warm_window, point.guess + search.warm_window
        brackets.append((point, Bracket(
            label=f"{runner.spec.name} {point.label} pushout", criterion="pushout",
            low=low, high=high, resolution=search.resolution,
            widen_count=search.widen_count, max_rounds=search.max_rounds,
        )))
    seen = {id(point): {} for point in points}
    round_number = 0
    while any(bracket.state == "open" for _, bracket in brackets):
        round_number += 1
        requests = [(point, bracket, offset) for point, bracket in brackets for offset in bracket.pending()]
        probes = [constraint_probe(runner, point, offset, point.reference) for point, _, offset in requests]
        waves = runner.run(probes, f"round{round_number:02d}")
        for (point, bracket, offset), probe, wave in zip(requests, probes, waves):
            outcome = judge(wave, "v(q)", probe.expected["Q"], runner.levels, probe.end)
            seen[id(point)][offset] = outcome
            bracket.record(offset, outcome.passes(bracket.criterion))
            point.probes += 1

        # close this round's brackets and open pass-fail searches behind solved pushout ones
        opened = []
        for point, bracket in brackets:
            bracket.advance()
            if bracket.state == "failed":
                raise SearchError(f"{bracket.label}: {bracket.why}")
            if bracket.state == "done" and bracket.criterion not in point.values:
                point.values[bracket.criterion] = bracket.value
                if bracket.criterion == "pushout" and "pass_fail" in criteria:
                    passing = seen[id(point)][bracket.value]
                    if not passing.pass_fail:
                        raise SearchError(f"{bracket.label}: the solved pushout value fails pass-fail")
                    opened.append((point, Bracket(
                        label=f"{runner.spec.name} {point.label} pass_fail", criterion="pass_fail",
                        low=bracket.value - search.warm_window, high=bracket.value,
                        resolution=search.resolution, widen_count=search.widen_count,
                        max_rounds=search.max_rounds, known={bracket.value: True},
                    )))
        brackets.extend(opened)
        solved = sum(len(point.values) for point in points)
        open_count = sum(bracket.state == "open" for _, bracket in brackets)
        log(f"  round {round_number}: {len(probes)} probes, {solved} of {len(criteria) * len(points)} searches solved, "
            f"{open_count} open")
    return points


def measure_delay_points(runner, arc, pairs):
    """CLK-to-output figures at (transition, load) pairs, one probe each, both edges of every output."""
    header = runner.header
    vdd = runner.config.corner.vdd
    levels = runner.levels
    glitch = levels.glitch_pct / 100 * levels.vdd
    probes = [arcs.flop_delay_probe(transition, load, header.thresholds, vdd) for transition, load in pairs]
    # output slews of a few tens of picoseconds need a finer largest step than the constraint searches
    waves = runner.run(probes, "delay", tmax=runner.config.options.delay_tmax)
    out = []
    for (transition, load), probe, wave in zip(pairs, probes, waves):
        time_axis = wave["time"]
        clock = wave["v(clk)"]
        figures = {output: {} for output in arc.outputs}
        where = f"at transition {transition * 1e9:g} ns, load {load * 1e15:g} fF"
        for edge, after in (("first", probe.marks["after_first"]), ("second", probe.marks["after_second"])):
            launched = first_crossing(time_axis, clock, levels.input_rise, True, after)
            if launched is None:
                raise MeasurementError(f"{runner.spec.name}: clock never crossed at the {edge} edge {where}")
            for output in arc.outputs:
                rising = (edge == "first") == (output == "Q")
                level = levels.output_rise if rising else levels.output_fall
                values = wave[f"v({output.lower()})"]

                # the output must sit at its old rail when the edge is launched
                start = extreme(time_axis, values, after - 0.1e-9, launched, high=not rising)
                if start is None or (start > glitch if rising else start < levels.vdd - glitch):
                    raise MeasurementError(
                        f"{runner.spec.name} {output} {where}: not settled at its old rail when the {edge} "
                        f"edge was launched"
                    )
                crossed = first_crossing(time_axis, values, level, rising, launched)
                slew = output_slew(time_axis, values, levels, rising, launched)
                if crossed is None or slew is None or crossed - launched <= 0:
                    raise MeasurementError(
                        f"{runner.spec.name} {output} {'rise' if rising else 'fall'} {where}: no complete output edge"
                    )
                figures[output]["cell_rise" if rising else "cell_fall"] = (crossed - launched) * 1e9
                figures[output]["rise_transition" if rising else "fall_transition"] = (
                    header.thresholds.written_transition(slew, rising) * 1e9
                )
        out.append(figures)
    return out


def measure_delays(runner, arc, transitions, loads):
    """CLK-to-output tables over the grid of TRANSITIONS by LOADS."""
    pairs = [(transition, load) for transition in transitions for load in loads]
    figures = measure_delay_points(runner, arc, pairs)
    tables = {}
    for output in arc.outputs:
        tables[output] = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            flat = [figure[output][name] for figure in figures]
            tables[output][name] = [flat[i * len(loads):(i + 1) * len(loads)] for i in range(len(transitions))]
    return tables


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1))
    os.replace(temporary, path)


def constraint_points(config, spec, arc):
    grid = config.grid(spec.name, arc.timing_class)
    points = []
    for data_rising in (True, False):
        for constrained in grid["constrained"]:
            for related in grid["related"]:
                points.append(ConstraintPoint(arc, data_rising, constrained * 1e-9, related * 1e-9,
                                              config.criteria.constraint_load))
    return points, grid


def _seed_indices(count):
    """Every other index and the last, so every other index lies between two seeds."""
    return sorted(set(range(0, count, 2)) | {count - 1})


def split_seeds(solved):
    seeds, others = [], []
    for _, grid, points in solved:
        rows = _seed_indices(len(grid["constrained"]))
        columns = _seed_indices(len(grid["related"]))
        for point in points:
            i, j = _grid_position(grid, point)
            (seeds if i in rows and j in columns else others).append(point)
    return seeds, others


def split_sample(solved):
    """The CI sample's points (the four corners of every table), in the order a sample run lists them."""
    sample, rest = [], []
    for _, grid, points in solved:
        corners = ({0, len(grid["constrained"]) - 1}, {0, len(grid["related"]) - 1})
        for point in points:
            i, j = _grid_position(grid, point)
            (sample if i in corners[0] and j in corners[1] else rest).append(point)
    return sample, rest


def guess_from_seeds(solved, criterion):
    """Guess each unsolved point from the seeds of its table, interpolated as the Liberty will be."""
    from . import interpolate

    for _, grid, points in solved:
        rows = _seed_indices(len(grid["constrained"]))
        columns = _seed_indices(len(grid["related"]))
        for data_rising in (True, False):
            table = {_grid_position(grid, point): point for point in points if point.data_rising == data_rising}
            values = [[table[(i, j)].values[criterion] for j in columns] for i in rows]
            for (i, j), point in table.items():
                if criterion in point.values:
                    continue
                point.guess = interpolate.lookup(
                    [grid["constrained"][k] for k in rows], [grid["related"][k] for k in columns], values,
                    grid["constrained"][i], grid["related"][j],
                )


def _grid_position(grid, point):
    return (grid["constrained"].index(round(point.constrained_slew * 1e9, 12)),
            grid["related"].index(round(point.related_slew * 1e9, 12)))


def constraint_entry(config, arc, grid, points):
    rows, columns = len(grid["constrained"]), len(grid["related"])
    per_criterion = {}
    for criterion in CRITERIA:
        per_criterion[criterion] = {}
        for data_rising, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            table = [[None] * columns for _ in range(rows)]
            for point in points:
                if point.data_rising != data_rising:
                    continue
                i, j = _grid_position(grid, point)
                table[i][j] = point.values[criterion] * 1e9
            per_criterion[criterion][name] = table
    return {
        "kind": "constraint", "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
        "when": arc.when, "sdf_cond": arc.sdf_cond,
        "variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition",
        "index_1": list(grid["constrained"]), "index_2": list(grid["related"]),
        "criterion": config.criteria.table,
        "tables": per_criterion[config.criteria.table],
        "criteria": per_criterion,
    }


def characterise(config, cell, workers=None, netlist_dir="build/netlists", work_dir="build/work", log=print,
                 measure_capacitance=True):
    """Solve every table of CELL at the configured corner and write its results file."""
    started = time.time()
    header = thresholds_module.read_header(config.corner.liberty_header)
    spec = arcs.cell_spec(cell)
    netlist = Path(netlist_dir) / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist} does not exist; run `bistable netlist` first")
    levels = Levels.from_thresholds(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                                    config.criteria.glitch_pct)
    fields = provenance.run_fields(config, netlist_dir)
    timing = []
    stats = {}
    with Pool(workers, Path(work_dir) / config.name / cell) as pool:
        runner = Runner(config, spec, netlist, pool, levels, header, log)
        log(f"{cell}: {pool.workers} workers, corner {config.corner.name}, "
            f"P {config.criteria.pushout_pct:g} %, G {config.criteria.glitch_pct:g} %")

        # delay tables
        for arc in spec.delay_arcs:
            grid = config.grid(cell, arc.timing_class)
            transitions = [value * 1e-9 for value in grid["transition"]]
            loads = [value * 1e-15 for value in grid["load_ff"]]
            log(f" {arc.related_pin} {arc.timing_type}: {len(transitions) * len(loads)} points")
            tables = measure_delays(runner, arc, transitions, loads)
            for output in arc.outputs:
                timing.append({
                    "kind": "delay", "pin": output, "related_pin": arc.related_pin,
                    "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                    "when": None, "sdf_cond": None,
                    "variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
                    "index_1": list(grid["transition"]), "index_2": [value / 1000 for value in grid["load_ff"]],
                    "tables": tables[output],
                })

        # constraint tables, every arc of the cell in the same rounds
        solved = []
        for arc in spec.constraint_arcs:
            points, grid = constraint_points(config, spec, arc)
            solved.append((arc, grid, points))
        everything = [point for _, _, points in solved for point in points]
        log(f" {len(spec.constraint_arcs)} constraint arcs: {len(everything)} points")
        cpu_before, wall_before = runner.cpu, time.time()

        # solve the CI sample first and alone, so that a sample run renders the same decks and prints the same values
        sample, rest = split_sample(solved)
        log(f"  {len(sample)} CI sample points from the full window")
        solve_constraints(runner, sample, log)
        seeds, others = split_seeds(solved)
        remaining = {id(point) for point in rest}
        seeds = [point for point in seeds if id(point) in remaining]
        if seeds:
            log(f"  {len(seeds)} seed points from the full window")
            solve_constraints(runner, seeds, log)
        if others:
            guess_from_seeds(solved, config.criteria.table)
            log(f"  {len(others)} points from brackets around their seeds' interpolation")
            solve_constraints(runner, others, log)
        for arc, grid, points in solved:
            timing.append(constraint_entry(config, arc, grid, points))
            stats[arc.timing_type] = {"points": len(points), "probes": sum(point.probes for point in points)}
        stats["all"] = {
            "points": len(everything),
            "probes": sum(point.probes for point in everything),
            "ngspice_cpu_seconds": round(runner.cpu - cpu_before, 1),
            "wall_seconds": round(time.time() - wall_before, 1),
        }

        # pin capacitance
        pins = [dict(pin) for pin in spec.pins]
        if measure_capacitance:
            from . import capacitance
            for pin in pins:
                if pin["direction"] != "input":
                    continue
                measured = capacitance.measure(
                    config, cell, pin["name"], spec.capacitance_states[pin["name"]], netlist,
                    Path(work_dir) / config.name / cell / "capacitance", config.criteria.capacitance_transition,
                )
                for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
                    pin[key] = measured[key]
        cpu = runner.cpu
        decks = runner.decks
        probes = runner.probes

    result = {
        "format": 1,
        "cell": cell,
        "corner": config.corner.name,
        "provenance": {"hash": provenance.digest(fields), "fields": fields},
        "area": netlist_module.lef_area(config.corner.kit_root, cell),
        "pg_pins": [["VGND", "primary_ground"], ["VNB", "pwell"], ["VPB", "nwell"], ["VPWR", "primary_power"]],
        "storage": spec.storage,
        "pins": pins,
        "timing": timing,
        "statistics": {
            "wall_seconds": round(time.time() - started, 1),
            "ngspice_cpu_seconds": round(cpu, 1),
            "decks": decks,
            "probes": probes,
            "constraints": stats,
        },
    }
    path = config.results_dir / f"{cell}.json"
    write_json(path, result)
    log(f"{cell}: {probes} probes in {decks} decks, {cpu:.0f} CPU-s of ngspice, "
        f"{time.time() - started:.0f} s; wrote {path}")
    return path
