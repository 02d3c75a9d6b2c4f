"""Constraint and delay tables of a cell"""

import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, batch, interpolate, netlist as netlist_module, provenance, store, thresholds as thresholds_module
from .crossings import Levels, MeasurementError, decide, extreme, first_crossing, observe, output_slew
from .pool import Pool
from .search import Bracket, SearchError

CRITERIA = store.CRITERIA


class CharacterisationError(Exception):
    pass


@dataclass
class ConstraintPoint:
    arc: arcs.ConstraintArc
    data_rising: bool
    constrained_slew: float
    related_slew: float
    load: float
    side: str = None
    reference: float = None
    values: dict = field(default_factory=dict)
    probes: int = 0
    guesses: dict = field(default_factory=dict)
    half_width: float = None

    def key(self):
        """What makes two probes the same probe: outcomes are shared only between searches of one key."""
        return (self.arc.pin, self.arc.related_pin, self.arc.timing_type, self.arc.when, self.side_label,
                self.data_rising, self.constrained_slew, self.related_slew, self.load)

    @property
    def side_label(self):
        return None if self.side is None else self.side.label

    @property
    def label(self):
        edge = "rise" if self.data_rising else "fall"
        side = f" with {self.side_label}" if self.side else ""
        return (f"{self.arc.pin} {self.arc.timing_type} {edge}_constraint{side} at {self.arc.pin} "
                f"{self.constrained_slew * 1e9:g} ns, {self.arc.related_pin} {self.related_slew * 1e9:g} ns")


class Runner:
    """Splits probes of one cell into chunks and runs each chunk as one ngspice run on the pool.

    With a CACHE, each probe's observation is looked up under the key of the deck that would run it alone, and
    only the probes it lacks are simulated, in chunks of their own.
    """

    def __init__(self, config, spec, netlist, pool, levels, header, log=print, cache=None):
        self.config = config
        self.spec = spec
        self.netlist = netlist
        self.pool = pool
        self.levels = levels
        self.header = header
        self.log = log
        self.cache = cache
        self.decks = 0
        self.probes = 0
        self.hits = 0
        self.cpu = 0.0

    def run(self, probes, tag, tmax=None):
        """Simulate PROBES in batches and return each probe's waveforms, in order."""
        if not probes:
            return []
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

    def measure(self, probes, tag, observe, settings, derive, tmax=None):
        """DERIVE(probe, observation) of every probe, in order.

        OBSERVE(probe, waves) gives the small record that the cache keeps, and SETTINGS(probe) every setting
        applied in Python that the record depends on, which joins the key.
        """
        if self.cache is None:
            return [derive(probe, observe(probe, wave)) for probe, wave in zip(probes, self.run(probes, tag, tmax))]
        keys = [self.cache.probe_key(self.config, self.spec, probe, self.netlist, tmax, settings(probe))
                for probe in probes]
        found = [self.cache.get(key) for key in keys]
        misses = [index for index, value in enumerate(found) if value is None]
        self.hits += len(probes) - len(misses)
        cpu_before = self.cpu
        waves = self.run([probes[index] for index in misses], tag, tmax)
        share = (self.cpu - cpu_before) / len(misses) if misses else 0.0
        out = [None if value is None else derive(probe, value) for probe, value in zip(probes, found)]

        # a probe whose figures cannot be derived fails the run and is not kept
        for index, wave in zip(misses, waves):
            observed = observe(probes[index], wave)
            out[index] = derive(probes[index], observed)
            self.cache.put(keys[index], observed, share)
        return out

    def outcomes(self, probes, tag):
        """Both criteria of every constraint probe, judged on the output that its expected waveform names."""
        levels = self.levels

        def settings(probe):
            (output, expected), = probe.expected.items()
            return {"kind": "constraint", "levels": list(levels.key()), "output": output,
                    "expected": repr(expected), "end": probe.end}

        def observed(probe, wave):
            (output, expected), = probe.expected.items()
            return observe(wave, f"v({output.lower()})", expected, levels, probe.end)

        def derived(probe, observation):
            (output, expected), = probe.expected.items()
            return decide(observation, f"v({output.lower()})", expected, levels, probe.end)

        return self.measure(probes, tag, observed, settings, derived)


def constraint_probe(runner, point, offset, reference):
    try:
        return arcs.constraint_probe(
            runner.spec, point.arc.timing_type, point.data_rising, offset, point.constrained_slew,
            point.related_slew, point.load, runner.header.thresholds, runner.config.corner.vdd, reference=reference,
            pin=point.arc.pin, side=point.side,
        )
    except arcs.SideStateError as error:
        raise CharacterisationError(f"{runner.spec.name} {point.label}: {error}") from error


def measure_references(runner, points):
    """Reference delay of every point, with the constrained edge a full window away."""
    probes = []
    for point in points:
        offset = arcs.reference_offset(point.arc.timing_type, point.data_rising, point.constrained_slew,
                                       point.related_slew, runner.header.thresholds)
        probes.append(constraint_probe(runner, point, offset, None))
    outcomes = runner.outcomes(probes, "reference")
    for point, outcome in zip(points, outcomes):
        point.probes += 1
        delays = outcome.delays
        if not (outcome.pass_fail and outcome.pushout) or not delays or any(
                delay is None or delay <= 0 for delay in delays):
            raise CharacterisationError(
                f"{runner.spec.name} {point.label}: reference probe fails its own criterion "
                f"({'; '.join(outcome.reasons) or 'delay not positive'})"
            )
        point.reference = tuple(delays)


def open_search(runner, point, criterion):
    """A cold bracket over the configured window, or a warm one around the point's prediction."""
    search = runner.config.search
    label = f"{runner.spec.name} {point.label} {criterion}"
    guess = point.guesses.get(criterion)
    if guess is None:
        low, high = search.window
        return Bracket(label=label, criterion=criterion, low=low, high=high, resolution=search.resolution,
                       widen_count=search.widen_count, max_rounds=search.max_rounds)
    half_width = point.half_width or search.warm_window
    return Bracket.around(label, criterion, guess, half_width, search.resolution, search.widen_count,
                          search.max_rounds)


def solve_constraints(runner, points, log=print, criteria=CRITERIA):
    """Values of every point for each of CRITERIA, by batched bisection with outcomes shared between criteria."""
    measure_references(runner, points)
    log(f"  references: {len(points)} points measured")
    searches = [(point, open_search(runner, point, criterion)) for point in points for criterion in criteria]

    # every outcome seen at a point and side state, which both of its searches may use
    seen = {point.key(): {} for point in points}

    def share():
        for point, bracket in searches:
            for offset, outcome in seen[point.key()].items():
                bracket.learn(offset, outcome.passes(bracket.criterion))

    round_number = 0
    while any(bracket.state == "open" for _, bracket in searches):
        round_number += 1
        share()

        # one probe per point and offset, however many searches asked for it
        requests = {}
        for point, bracket in searches:
            for offset in bracket.pending():
                requests.setdefault((point.key(), offset), (point, offset, []))[2].append(bracket)
        asked = list(requests.values())
        probes = [constraint_probe(runner, point, offset, point.reference) for point, offset, _ in asked]
        outcomes = runner.outcomes(probes, f"round{round_number:02d}") if probes else []
        for (point, offset, brackets), outcome in zip(asked, outcomes):
            seen[point.key()][offset] = outcome
            point.probes += 1
            for bracket in brackets:
                bracket.record(offset, outcome.passes(bracket.criterion))

        # close this round's brackets
        share()
        for point, bracket in searches:
            bracket.advance()
            if bracket.state == "failed":
                raise SearchError(f"{bracket.label}: {bracket.why}")
            if bracket.state == "done" and bracket.criterion not in point.values:
                point.values[bracket.criterion] = bracket.value
        solved = sum(len(point.values) for point in points)
        open_count = sum(bracket.state == "open" for _, bracket in searches)
        log(f"  round {round_number}: {len(probes)} probes, {solved} of {len(searches)} searches solved, "
            f"{open_count} open")

    # the pass-fail boundary never lies above the pushout boundary
    for point in points:
        if "pushout" in point.values and "pass_fail" in criteria:
            if not seen[point.key()][point.values["pushout"]].pass_fail:
                raise SearchError(f"{runner.spec.name} {point.label}: the solved pushout value fails pass-fail")
    return points


def measure_delay_points(runner, arc, pairs):
    """Delays and output slews at (transition, load) pairs, every edge of every output, the slowest side state's.

    Each table takes the largest value over the side states of its point, so a delay and its slew can come
    from different side states.
    """
    header = runner.header
    vdd = runner.config.corner.vdd
    lead = arcs.delay_lead(runner.config.search.window)
    sided = [arcs.delay_probes(runner.spec, arc, transition, load, header.thresholds, vdd, lead)
             for transition, load in pairs]
    probes = [probe for states in sided for _, probe in states]
    labels = {}
    for (transition, load), states in zip(pairs, sided):
        where = f"at transition {transition * 1e9:g} ns, load {load * 1e15:g} fF"
        for side, probe in states:
            labels[id(probe)] = f"{where}{f' with {side}' if side else ''}"

    def settings(probe):
        return {"kind": "delay", "levels": list(runner.levels.key()), "edges": repr(probe.marks["edges"]),
                "outputs": list(arc.outputs)}

    # output slews of a few tens of picoseconds need a finer largest step than the constraint searches
    figures = iter(runner.measure(
        probes, "delay",
        lambda probe, wave: _edge_observations(runner, arc, probe, wave, labels[id(probe)]),
        settings,
        lambda probe, observed: _edge_figures(runner, arc, probe, observed, labels[id(probe)]),
        tmax=runner.config.options.delay_tmax,
    ))
    out = []
    for (transition, load), states in zip(pairs, sided):
        where = f"at transition {transition * 1e9:g} ns, load {load * 1e15:g} fF"
        measured = [next(figures) for _ in states]
        out.append(slowest(measured, f"{runner.spec.name} {arc.related_pin} {arc.timing_type} {where}"))
    return out


def slowest(measured, where):
    """Each output's tables, every value the largest over the side states of MEASURED."""
    if not measured:
        raise MeasurementError(f"{where}: no side state was measured")
    names = {output: sorted(values) for output, values in measured[0].items()}
    out = {output: {} for output in names}
    for figures in measured:
        if {output: sorted(values) for output, values in figures.items()} != names:
            raise MeasurementError(f"{where}: side states measured different tables")
        for output, values in figures.items():
            for name, value in values.items():
                out[output][name] = max(value, out[output].get(name, value))
    return out


def _edge_name(number):
    return ("first", "second")[number] if number < 2 else f"edge {number + 1}"


def _edge_observations(runner, arc, probe, wave, where):
    """Per measured edge of one delay probe: its launch, and for each output the level it left from, its
    crossing and its slew.
    """
    levels = runner.levels
    time_axis = wave["time"]
    out = []
    for number, (after, pin, pin_rising, moves) in enumerate(probe.marks["edges"]):
        threshold = levels.input_rise if pin_rising else levels.input_fall
        launched = first_crossing(time_axis, wave[f"v({pin.lower()})"], threshold, pin_rising, after)
        if launched is None:
            raise MeasurementError(f"{runner.spec.name}: {pin} never crossed at the {_edge_name(number)} edge "
                                   f"{where}")
        outputs = []
        for output in arc.outputs:
            rising = moves[output]
            level = levels.output_rise if rising else levels.output_fall
            values = wave[f"v({output.lower()})"]
            start = extreme(time_axis, values, after - 0.1e-9, launched, high=not rising)
            crossed = first_crossing(time_axis, values, level, rising, launched)
            slew = output_slew(time_axis, values, levels, rising, launched)
            outputs.append([start, crossed, slew])
        out.append([launched, outputs])
    return out


def _edge_figures(runner, arc, probe, observed, where):
    """Delay and written transition of every output at every measured edge of one delay probe."""
    header = runner.header
    levels = runner.levels
    glitch = levels.glitch_pct / 100 * levels.vdd
    edges = probe.marks["edges"]
    if len(observed) != len(edges):
        raise MeasurementError(f"{runner.spec.name} {where}: observation of {len(observed)} edges for "
                               f"{len(edges)} measured")
    figures = {output: {} for output in arc.outputs}
    for number, ((after, pin, pin_rising, moves), (launched, outputs)) in enumerate(zip(edges, observed)):
        edge = _edge_name(number)
        for output, (start, crossed, slew) in zip(arc.outputs, outputs, strict=True):
            rising = moves[output]

            # the output must sit at its old rail when the edge is launched
            if start is None or (start > glitch if rising else start < levels.vdd - glitch):
                raise MeasurementError(
                    f"{runner.spec.name} {output} {where}: not settled at its old rail when the {edge} "
                    f"edge was launched"
                )
            if crossed is None or slew is None or crossed - launched <= 0:
                raise MeasurementError(
                    f"{runner.spec.name} {output} {'rise' if rising else 'fall'} {where}: no complete output edge"
                )
            figures[output]["cell_rise" if rising else "cell_fall"] = (crossed - launched) * 1e9
            figures[output]["rise_transition" if rising else "fall_transition"] = (
                header.thresholds.written_transition(slew, rising) * 1e9
            )
    return figures


def measure_delays(runner, arc, transitions, loads):
    """CLK-to-output tables over the grid of TRANSITIONS by LOADS."""
    pairs = [(transition, load) for transition in transitions for load in loads]
    figures = measure_delay_points(runner, arc, pairs)
    tables = {}
    for output in arc.outputs:
        tables[output] = {}
        for name in arc.tables:
            flat = [figure[output][name] for figure in figures]
            tables[output][name] = [flat[i * len(loads):(i + 1) * len(loads)] for i in range(len(transitions))]
    return tables


def constraint_points(config, spec, arc):
    """Every point of ARC's grid, for each edge of the constrained pin and each side state of the arc."""
    grid = config.grid(spec.name, arc.timing_class)
    points = []
    for side in arc.sides:
        for data_rising in arc.edges:
            for constrained in grid["constrained"]:
                for related in grid["related"]:
                    points.append(ConstraintPoint(arc, data_rising, constrained * 1e-9, related * 1e-9,
                                                  config.criteria.constraint_load, side=side))
    return points, grid


def wave_strides(solved):
    """Strides of the waves after the corners, from the largest power of two below the longest axis to 1."""
    longest = max(len(grid[axis]) for _, grid, _ in solved for axis in ("constrained", "related"))
    strides = []
    stride = 1
    while stride < longest - 1:
        strides.insert(0, stride)
        stride *= 2
    return strides


def axis_level(count, stride):
    """Indices of one axis solved by the wave of STRIDE: every STRIDE-th index and the last, or both ends."""
    if stride is None:
        return {0, count - 1}
    return set(range(0, count, stride)) | {count - 1}


def plan_waves(solved):
    """Every point of every table in waves: the four corners first, then each stride's new points.

    Returns (points, stride) pairs, the stride None for the corners. The first wave is the CI sample.
    The last index of each axis belongs to it, so every later wave lies between solved points and its
    predictions are interpolations.
    """
    levels = [None] + wave_strides(solved)
    waves = [([], stride) for stride in levels]
    for _, grid, points in solved:
        rows, columns = len(grid["constrained"]), len(grid["related"])
        for point in points:
            i, j = _grid_position(grid, point)
            for number, stride in enumerate(levels):
                if i in axis_level(rows, stride) and j in axis_level(columns, stride):
                    waves[number][0].append(point)
                    break
    return [(wave, stride) for wave, stride in waves if wave]


def split_sample(solved):
    """The CI sample's points (the four corners of every table), in the order a sample run lists them."""
    waves = [wave for wave, _ in plan_waves(solved)]
    return waves[0], [point for wave in waves[1:] for point in wave]


def lagrange(nodes, values, x):
    """Quadratic through the three nodes nearest X, or the line through two."""
    if len(nodes) < 3:
        return interpolate.lookup(nodes, None, values, x)
    nearest = sorted(sorted(range(len(nodes)), key=lambda k: (abs(nodes[k] - x), k))[:3])
    total = 0.0
    for a in nearest:
        weight = 1.0
        for b in nearest:
            if a != b:
                weight *= (x - nodes[b]) / (nodes[a] - nodes[b])
        total += weight * values[a]
    return total


def predict(solved, wave, criteria, half_width):
    """Guess every point of WAVE from the solved points of its own table and criterion.

    The guess is a quadratic through the three nearest solved points of each axis, which follows the
    bend of a constraint surface at small transitions far better than the bilinear lookup does.
    """
    waiting = {id(point) for point in wave}
    for _, grid, points in solved:
        for data_rising, side in sorted({(point.data_rising, point.side_label or "") for point in points}):
            table = [point for point in points
                     if point.data_rising == data_rising and (point.side_label or "") == side]
            for criterion in criteria:
                known = {_grid_position(grid, point): point.values[criterion]
                         for point in table if criterion in point.values}
                if not known:
                    continue
                rows = sorted({i for i, _ in known})
                columns = sorted({j for _, j in known})
                xs = [grid["constrained"][i] for i in rows]
                ys = [grid["related"][j] for j in columns]
                values = [[known[(i, j)] for j in columns] for i in rows]
                for point in table:
                    if id(point) not in waiting:
                        continue
                    i, j = _grid_position(grid, point)
                    x, y = grid["constrained"][i], grid["related"][j]
                    along = [lagrange(ys, row, y) for row in values]
                    point.guesses[criterion] = lagrange(xs, along, x)
                    point.half_width = half_width


def _grid_position(grid, point):
    return (grid["constrained"].index(round(point.constrained_slew * 1e9, 12)),
            grid["related"].index(round(point.related_slew * 1e9, 12)))


def solve_in_waves(runner, solved, criteria=CRITERIA, log=print, later_cache=False):
    """Solve every point of the (arc, grid, points) tables in SOLVED, the corners cold and the rest warm.

    The waves after the corners use LATER_CACHE where it is given, and the runner's cache otherwise.
    """
    for number, (wave, stride) in enumerate(plan_waves(solved)):
        if stride is None:
            log(f"  wave {number}: {len(wave)} corner points from the full window")
        else:
            if later_cache is not False:
                runner.cache = later_cache
            # widen the bracket with the spacing its prediction spans
            half_width = runner.config.search.warm_window * stride
            predict(solved, wave, criteria, half_width)
            log(f"  wave {number}: {len(wave)} points of stride {stride}, brackets of "
                f"{half_width * 1e12:g} ps around their predictions")
        solve_constraints(runner, wave, log, criteria)


def side_tables(arc, grid, points):
    """Each criterion's tables of ARC from the points of one side state, in nanoseconds."""
    rows, columns = len(grid["constrained"]), len(grid["related"])
    per_criterion = {}
    for criterion in CRITERIA:
        per_criterion[criterion] = {}
        for data_rising in arc.edges:
            name = arcs.constraint_table(data_rising)
            table = [[None] * columns for _ in range(rows)]
            for point in points:
                if point.data_rising != data_rising:
                    continue
                i, j = _grid_position(grid, point)
                table[i][j] = point.values[criterion] * 1e9
            per_criterion[criterion][name] = table
    return per_criterion


def larger(tables, where):
    """Every entry the larger over the side states' TABLES, for setup and hold alike."""
    if not tables:
        raise CharacterisationError(f"{where}: no side state was solved")
    out = {}
    for criterion in tables[0]:
        out[criterion] = {}
        for name, first in tables[0][criterion].items():
            shapes = [[len(row) for row in side[criterion][name]] for side in tables]
            if any(shape != shapes[0] for shape in shapes):
                raise CharacterisationError(f"{where}: side states solved tables of different shapes")
            out[criterion][name] = [[max(side[criterion][name][i][j] for side in tables)
                                     for j in range(len(row))] for i, row in enumerate(first)]
    return out


def constraint_entry(config, arc, grid, points):
    """The results entry of one constraint arc, with each side state's tables where the arc has several."""
    sides = list(arc.sides)
    per_side = [side_tables(arc, grid, [point for point in points if point.side == side]) for side in sides]
    where = f"{arc.pin} {arc.timing_type}"
    per_criterion = per_side[0] if len(sides) == 1 else larger(per_side, where)
    entry = {
        "kind": "constraint", "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
        "when": arc.when, "sdf_cond": arc.sdf_cond,
        "variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition",
        "index_1": list(grid["constrained"]), "index_2": list(grid["related"]),
        "criterion": config.criteria.table,
        "tables": per_criterion[config.criteria.table],
        "criteria": per_criterion,
    }
    if sides != [None]:
        entry["sides"] = [{"side": side.label, "levels": dict(side.levels), "criteria": tables}
                          for side, tables in zip(sides, per_side)]
    return entry


def characterise(config, cell, workers=None, netlist_dir="build/netlists", work_dir="build/work", log=print,
                 measure_capacitance=True, cache=None, fresh_sample=False):
    """Solve every table of CELL at the configured corner and write its results file.

    With FRESH_SAMPLE the CI sample's points (every delay table, the corners of every constraint table and
    every pin capacitance) are simulated without reading CACHE, though what they give is written to it.
    """
    started = time.time()
    header = thresholds_module.read_header(config.corner.liberty_header)
    spec = arcs.cell_spec(cell)
    netlist = netlist_module.extracted(netlist_dir, cell)
    levels = Levels.from_thresholds(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                                    config.criteria.glitch_pct)
    fields = provenance.run_fields(config, netlist_dir)
    timing = []
    stats = {}
    with Pool(workers, Path(work_dir) / config.name / cell) as pool:
        sample_cache = cache.unread() if cache is not None and fresh_sample else cache
        runner = Runner(config, spec, netlist, pool, levels, header, log, cache=sample_cache)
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
        cpu_before, wall_before, probes_before = runner.cpu, time.time(), runner.probes

        # solve the CI sample first and alone, so that a sample run renders the same decks and prints the same
        # values, then each finer wave from brackets around its prediction
        solve_in_waves(runner, solved, CRITERIA, log, later_cache=cache)
        for arc, grid, points in solved:
            timing.append(constraint_entry(config, arc, grid, points))
            stats[f"{arc.pin} {arc.timing_type}"] = {"points": len(points),
                                                     "probes": sum(point.probes for point in points)}
        stats["all"] = {
            "points": len(everything),
            "probes": sum(point.probes for point in everything),
            "ngspice_cpu_seconds": round(runner.cpu - cpu_before, 1),
            "simulated": runner.probes - probes_before,
            "wall_seconds": round(time.time() - wall_before, 1),
        }
        stats["waves"] = [{"stride": stride, "points": len(wave), "probes": sum(point.probes for point in wave)}
                          for wave, stride in plan_waves(solved)]
        constraint_probes = stats["all"]["probes"]
        simulated = stats["all"]["simulated"]
        log(f"  constraints: {len(everything)} points, {constraint_probes} probes, "
            f"{constraint_probes / len(everything):.1f} probes per point, {simulated} simulated, "
            f"{stats['all']['ngspice_cpu_seconds'] / max(1, simulated):.3f} ngspice CPU-s per simulated probe")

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
                    sample_cache,
                )
                for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
                    pin[key] = measured[key]
        cpu = runner.cpu
        decks = runner.decks
        probes = runner.probes
        hits = runner.hits

    result = {
        "format": 1,
        "cell": cell,
        "corner": config.corner.name,
        "provenance": {"hash": provenance.digest(fields), "fields": fields},
        "area": netlist_module.lef_area(config.corner.kit_root, cell),
        "pg_pins": netlist_module.pg_pins(spec.ports),
        "storage": spec.storage,
        "attributes": spec.attributes,
        **({"test_cell": spec.test_cell} if spec.test_cell else {}),
        "pins": pins,
        "timing": timing,
        "statistics": {
            "wall_seconds": round(time.time() - started, 1),
            "ngspice_cpu_seconds": round(cpu, 1),
            "decks": decks,
            "probes": probes,
            "cache_hits": hits,
            "constraints": stats,
        },
    }
    path = store.write(store.cell_path(config, cell), result)
    log(f"{cell}: {probes} probes in {decks} ngspice runs and {hits} from the cache, {cpu:.0f} CPU-s of ngspice, "
        f"{time.time() - started:.0f} s; wrote {path}")
    return path
