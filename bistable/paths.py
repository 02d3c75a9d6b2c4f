"""Flop-to-flop timed path gate"""

import math
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import deck, netlist, ngspice
from .crossings import Hold, Levels, MeasurementError, Transition, first_crossing, judge
from .pool import FolderLock
from .search import Bracket
from .thresholds import read_header

CELL = "sky130_fd_sc_hd__dfxbp_1"
STA_DIR = Path(__file__).resolve().parent.parent / "sta"
NETLIST_DIR = Path("build/netlists")
REPORT_PATH = Path("build/reports/paths.txt")
WORK_DIR = Path("build/paths")

BOUND = 0.10
HAND_TOLERANCE = 0.5e-12
WIRE_CAP = 5e-15
CLOCK_TRANSITION = 0.05e-9
DATA_TRANSITION = 0.05e-9
PERIOD = 10e-9
BRACKET = (0.0, 1.0e-9)

# testbench timeline, in seconds
LAUNCH_PRECONDITION = (0.2e-9, 1.4e-9)
CAPTURE_PRECONDITION = (0.2e-9, 1.0e-9)
PULSE_WIDTH = 0.5e-9
OLD_DATA_EDGE = 0.9e-9
SETTLED = 2.4e-9
DATA_EDGE = 2.6e-9
LAUNCH = 3.6e-9
EARLIEST_CAPTURE = 3.2e-9
WINDOW = 1.5e-9

# capture offsets far from the data edge, for FF2's own clock-to-output delays
REFERENCE_OFFSET = 1.5e-9
HOLD_REFERENCE_OFFSET = -0.4e-9

# rail nets of path.sp
RAILS = {"ground": "vgnd", "power": "vpwr"}

EDGES = ("rise", "fall")
CHECKS = ("setup", "hold")
SECTIONS = [(check, edge) for check in CHECKS for edge in EDGES]


class PathError(Exception):
    pass


class ReportError(PathError):
    pass


class BracketError(PathError):
    pass


# bisection of the capture offsets


@dataclass
class Side:
    """One offset search of a data edge.

    A side that passes at low offsets is searched on the negated offset, because a Bracket fails low and
    passes high.
    """

    kind: str
    passes_low: bool
    bracket: Bracket

    def offset(self, position):
        # subtract from +0.0, so that a zero end gives +0.0 and the deck states 0.000 ps rather than -0.000 ps
        return 0.0 - position if self.passes_low else position

    @property
    def value(self):
        return self.offset(self.bracket.value)


def open_side(kind, edge, passes_low, search_config, ends=BRACKET):
    low, high = (-ends[1], -ends[0]) if passes_low else ends
    bracket = Bracket(label=f"{kind} side, {edge} data", criterion="pushout", low=low, high=high,
                      resolution=search_config.resolution, widen_count=search_config.widen_count,
                      max_rounds=search_config.max_rounds)
    return Side(kind, passes_low, bracket)


def failure(side):
    """Why a side's search failed, with every outcome it saw by offset."""
    outcomes = sorted((side.offset(position), passed) for position, passed in side.bracket.outcomes().items())
    seen = ", ".join(f"{offset * 1e12:.1f} ps {'pass' if passed else 'fail'}" for offset, passed in outcomes)
    negated = " (searched on the negated offset)" if side.passes_low else ""

    # drop the bracket's own list of outcomes, which is by searched position
    why = side.bracket.why.partition("; outcomes ")[0]
    return f"{side.bracket.label}: {why}{negated}; outcomes by offset {seen or 'none'}"


def search(sides, evaluate):
    """Run every side's search together, one batch of probes per round; returns each side's offset by label."""
    while any(side.bracket.state == "open" for side in sides):
        asked = [(side, position) for side in sides for position in side.bracket.pending()]
        if asked:
            passed = evaluate([(side, side.offset(position)) for side, position in asked])
            if len(passed) != len(asked):
                raise PathError(f"{len(passed)} outcomes returned for {len(asked)} probes")
            for (side, position), outcome in zip(asked, passed):
                side.bracket.record(position, outcome)
        for side in sides:
            side.bracket.advance()
            if side.bracket.state == "failed":
                raise BracketError(failure(side))
    return {side.bracket.label: side.value for side in sides}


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


# OpenSTA side


@dataclass(frozen=True)
class Check:
    arrival: float
    requirement: float
    slack: float
    edge: str


NUMBER = r"-?\d+\.\d+"
REPORT_LINES = [
    re.compile(r"^Startpoint: .+$"),
    re.compile(r"^Endpoint: .+$"),
    re.compile(r"^Path Group: \S+$"),
    re.compile(r"^Path Type: (max|min)$"),
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+)+(?:[\^v]\s+)?[A-Za-z].*$"),
]


def parse_units(lines):
    units = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+) (\S+)", line)
        if not match:
            raise ReportError(f"unparsed units line: {line!r}")
        units[match.group(1)] = match.group(2)
    for quantity, expected in (("time", "1ns"), ("capacitance", "1pF")):
        if units.get(quantity) != expected:
            raise ReportError(f"report {quantity} unit is {units.get(quantity)!r}, not {expected}")
    return units


def parse_check(check, edge, lines):
    label = f"{check} {edge}"
    for line in lines:
        if line.strip() and not any(pattern.match(line) for pattern in REPORT_LINES):
            raise ReportError(f"{label}: unparsed report line {line!r}")
    text = "\n".join(lines)
    if "Endpoint: capture " not in text or "Startpoint: launch " not in text:
        raise ReportError(f"{label}: the path is not launch to capture")
    path_type = re.search(r"^Path Type: (max|min)$", text, re.MULTILINE)
    if not path_type or path_type.group(1) != ("max" if check == "setup" else "min"):
        raise ReportError(f"{label}: wrong or missing path type")

    def one(pattern, what):
        found = re.findall(pattern, text, re.MULTILINE)
        if not found:
            raise ReportError(f"{label}: no {what} line")
        return found

    arrival = float(one(rf"^\s*({NUMBER})\s+data arrival time$", "data arrival time")[0])
    # OpenSTA shows a setup requirement negated in its delay column, a hold requirement as is
    library = float(one(rf"^\s*({NUMBER})\s+{NUMBER}\s+library {check} time$", f"library {check} time")[0])
    requirement = -library if check == "setup" else library
    slacks = one(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$", "slack")
    if len(slacks) != 1:
        raise ReportError(f"{label}: {len(slacks)} slack lines")
    slack = float(slacks[0][0])
    marks = one(rf"^\s*(?:{NUMBER}\s+)+([\^v]) capture/D \(", "capture/D")
    mark = "^" if edge == "rise" else "v"
    if marks != [mark]:
        raise ReportError(f"{label}: capture/D edges are {marks}, {mark} expected")

    # check the report's own arithmetic
    required = float(one(rf"^\s*({NUMBER})\s+data required time$", "data required time")[0])
    margin = required - arrival if check == "setup" else arrival - required
    if abs(margin - slack) > 2e-4:
        raise ReportError(f"{label}: arrival {arrival}, required {required} and slack {slack} do not agree")
    return Check(arrival=arrival * 1e-9, requirement=requirement * 1e-9, slack=slack * 1e-9, edge=edge)


def parse_report(text):
    """Checks of the path from the output of sta/path.tcl, keyed by (check, edge)."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise ReportError(f"section {current!r} appears twice")
            sections[current] = []
            continue
        if re.match(r"^\s*(Error|\[ERROR)", line) or re.search(r"not found|black box", line, re.IGNORECASE):
            raise ReportError(f"OpenSTA reported: {line.strip()}")
        if current is None:
            if line.strip() and not line.startswith("Warning"):
                raise ReportError(f"unparsed line before the first section: {line!r}")
            continue
        sections[current].append(line)
    expected = ["units"] + [f"{check} {edge}" for check, edge in SECTIONS] + ["end"]
    missing = [name for name in expected if name not in sections]
    if missing:
        raise ReportError(f"report lacks section {', '.join(missing)}")
    extra = [name for name in sections if name not in expected]
    if extra:
        raise ReportError(f"report has unknown section {', '.join(extra)}")
    if any(line.strip() for line in sections["end"]):
        raise ReportError("report has lines after its end")
    parse_units([line for line in sections["units"] if line.strip()])
    return {(check, edge): parse_check(check, edge, sections[f"{check} {edge}"]) for check, edge in SECTIONS}


def sta_figures(checks, period=PERIOD):
    """Arrival and zero-slack capture offsets from the parsed checks."""
    figures = {}
    for edge in EDGES:
        setup = checks[("setup", edge)]
        hold = checks[("hold", edge)]
        if abs(setup.arrival - hold.arrival) > 1e-13:
            raise ReportError(f"{edge}: setup and hold paths disagree on the arrival")
        figures[f"arrival {edge}"] = setup.arrival
        figures[f"setup offset {edge}"] = period - setup.slack
        figures[f"hold offset {edge}"] = hold.slack

        # check the slacks against arrival and requirement, which agree while the clock tree has no cells
        if abs(figures[f"setup offset {edge}"] - (setup.arrival + setup.requirement)) > 2e-13:
            raise ReportError(f"setup {edge}: the slack does not match arrival plus setup")
        if abs(figures[f"hold offset {edge}"] - (hold.arrival - hold.requirement)) > 2e-13:
            raise ReportError(f"hold {edge}: the slack does not match arrival minus hold")
    return figures


def run_sta(lib_path, work_dir, clock_transition=CLOCK_TRANSITION, data_transition=DATA_TRANSITION,
            wire_cap=WIRE_CAP, period=PERIOD):
    """Run sta/path.tcl on LIB_PATH and return its output."""
    lib_path = Path(lib_path).resolve()
    if not lib_path.is_file():
        raise PathError(f"Liberty {lib_path} does not exist")
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    env = dict(
        os.environ,
        BISTABLE_LIBERTY=str(lib_path),
        BISTABLE_PERIOD_NS=f"{period * 1e9:.6g}",
        BISTABLE_CLOCK_TRANSITION_NS=f"{clock_transition * 1e9:.6g}",
        BISTABLE_DATA_TRANSITION_NS=f"{data_transition * 1e9:.6g}",
        BISTABLE_WIRE_PF=f"{wire_cap * 1e12:.6g}",
    )
    result = subprocess.run(
        ["sta", "-no_init", "-no_splash", "-exit", str(STA_DIR / "path.tcl")],
        cwd=work_dir,
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        check=False,
    )
    text = result.stdout + result.stderr
    (work_dir / "sta.txt").write_text(text)
    if result.returncode != 0:
        raise PathError(f"sta exited {result.returncode}; see {work_dir / 'sta.txt'}")
    return text


# ngspice side


@dataclass(frozen=True)
class Bench:
    models: str
    options: str
    netlist: Path
    ports: tuple
    vdd: float
    temperature: float
    levels: Levels
    thresholds: object
    tran_options: object
    constraint_load: float
    wire_cap: float
    clock_transition: float
    data_transition: float


def bench(config, netlist_dir=NETLIST_DIR, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION,
          data_transition=DATA_TRANSITION):
    path = Path(netlist_dir) / f"{CELL}.spice"
    if not path.is_file():
        netlist.extract(str(config.corner.kit_root), CELL, str(netlist_dir))
    header = read_header(config.corner.liberty_header)
    return Bench(
        models=deck.model_lines(config.corner),
        options=deck.options_line(config.options),
        netlist=path.resolve(),
        ports=tuple(netlist.subckt_ports(path.read_text(), CELL)),
        vdd=config.corner.vdd,
        temperature=config.corner.temperature,
        levels=Levels.from_thresholds(
            header.thresholds, config.corner.vdd, config.criteria.pushout_pct, config.criteria.glitch_pct
        ),
        thresholds=header.thresholds,
        tran_options=config.options,
        constraint_load=config.criteria.constraint_load,
        wire_cap=wire_cap,
        clock_transition=clock_transition,
        data_transition=data_transition,
    )


def edge_points(edges, vdd, thresholds, transition, start_high=False):
    """PWL points of a signal whose edges cross their input threshold at the given times."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for moment, rising in edges:
        ramp = thresholds.ramp(transition, rising)
        fraction = thresholds.input_rise / 100 if rising else 1 - thresholds.input_fall / 100
        begin = moment - fraction * ramp
        if begin <= points[-1][0]:
            raise PathError(f"edge at {moment:.4g} s overlaps the one before")
        target = vdd if rising else 0.0
        points += [(begin, level), (begin + ramp, target)]
        level = target
    return points


@dataclass(frozen=True)
class Copy:
    """One copy of the path: FF2's value before its capture edge (old or new) and the capture offset."""

    prior: str
    offset: float


# prior value of FF2 for each search
PRIOR = {"setup": "old", "hold": "old", "hold from new": "new"}


def copy_lines(index, copy, rising, bench, launch):
    """Sources and the two flops of one copy of the path."""
    old = not rising
    clock = dict(vdd=bench.vdd, thresholds=bench.thresholds, transition=bench.clock_transition)

    # precondition FF1 to the old value and FF2 to its prior value, then launch the new value
    def pulses(moments, last):
        edges = []
        for moment in moments:
            edges += [(moment, True), (moment + PULSE_WIDTH, False)]
        return deck.pwl(edge_points(edges + [(last, True)], **clock))

    clock_launch = pulses(LAUNCH_PRECONDITION, launch)
    clock_capture = pulses(CAPTURE_PRECONDITION, launch + copy.offset)
    data_edges = [(DATA_EDGE, rising)]
    first = old
    if copy.prior == "new":
        data_edges.insert(0, (OLD_DATA_EDGE, old))
        first = not old
    elif copy.prior != "old":
        raise PathError(f"unknown prior state {copy.prior!r}")
    data = deck.pwl(edge_points(data_edges, bench.vdd, bench.thresholds, bench.data_transition, start_high=first))

    def instance(name, clock, d, q, q_n):
        signals = {"CLK": clock, "D": d, "Q": q, "Q_N": q_n}
        return netlist.instance_line(f"x{name}_{index}", CELL, bench.ports, signals, RAILS)

    i = index
    return "\n".join(
        [
            f"* copy {i}, FF2 at the {copy.prior} value, offset {copy.offset * 1e12:.3f} ps",
            f"vclk1_{i} clk1_{i} 0 {clock_launch}",
            f"vclk2_{i} clk2_{i} 0 {clock_capture}",
            f"vd_{i} d1_{i} 0 {data}",
            instance("launch", f"clk1_{i}", f"d1_{i}", f"d2_{i}", f"qn1_{i}"),
            f"cwire_{i} d2_{i} 0 {bench.wire_cap:.6g}",
            instance("capture", f"clk2_{i}", f"d2_{i}", f"q2_{i}", f"qn2_{i}"),
            f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
        ]
    )


def simulate(copies, rising, bench, folder, name):
    """One transient of all copies; returns the waves, the launch edge and the stop time."""
    offsets = [copy.offset for copy in copies]
    launch = max(LAUNCH, EARLIEST_CAPTURE - min(offsets))

    # round the stop time up to whole picoseconds, so the deck states it exactly
    tstop = math.ceil((launch + max(offsets) + WINDOW) * 1e12) * 1e-12
    text = "\n\n".join(copy_lines(i, copy, rising, bench, launch) for i, copy in enumerate(copies))
    vectors = []
    for i in range(len(copies)):
        vectors += [f"v(clk1_{i})", f"v(clk2_{i})", f"v(d2_{i})", f"v(q2_{i})"]
    saves = "\n".join(f".save {' '.join(vectors[i:i + 8])}" for i in range(0, len(vectors), 8))
    deck_text = deck.render(
        "path.sp",
        count=len(copies),
        models=bench.models,
        netlist=bench.netlist,
        options=bench.options,
        temperature=f"{bench.temperature:g}",
        vdd=f"{bench.vdd:g}",
        copies=text,
        saves=saves,
        tran=deck.tran_line(bench.tran_options, tstop),
    )
    waves = ngspice.run(deck_text, folder, name, vectors, tstop)
    return waves, launch, tstop


def capture(index, start_high, reference=None):
    """FF2 holds one value, moves to the other on its capture edge, and holds that."""
    return [
        Hold(high=start_high, start=SETTLED),
        Transition(
            rising=not start_high, launch=f"v(clk2_{index})", launch_rising=True, after=SETTLED, reference=reference
        ),
        Hold(high=not start_high),
    ]


def judge_copy(waves, index, kind, rising, bench, tstop, references):
    """Whether FF2 captured the new value (setup side) or kept the old one (hold side)."""
    output = f"v(q2_{index})"
    old_high = not rising
    if kind == "setup":
        expected = capture(index, old_high, references["setup"])
    elif kind == "hold":
        expected = [Hold(high=old_high, start=SETTLED)]
    elif kind == "hold from new":
        expected = capture(index, not old_high, references["hold"])
    else:
        raise PathError(f"unknown check {kind!r}")
    return judge(waves, output, expected, bench.levels, tstop).passes("pushout")


def reference_delay(waves, index, start_high, bench, tstop):
    """FF2's clock-to-output delay in a copy whose data is long stable around the capture edge."""
    outcome = judge(waves, f"v(q2_{index})", capture(index, start_high), bench.levels, tstop)
    if not outcome.pushout or outcome.delays[0] is None:
        raise MeasurementError(f"reference copy {index} failed: {'; '.join(outcome.reasons)}")
    return outcome.delays[0]


def arrival(waves, index, rising, bench, launch):
    """Launch clock edge to FF2/D, both at their input thresholds."""
    time_axis = waves["time"]
    levels = bench.levels
    clock = first_crossing(time_axis, waves[f"v(clk1_{index})"], levels.input_rise, True, SETTLED)
    if clock is None:
        raise MeasurementError("the launch clock never crossed its threshold")
    level = levels.input_rise if rising else levels.input_fall
    data = first_crossing(time_axis, waves[f"v(d2_{index})"], level, rising, clock)
    if data is None:
        raise MeasurementError("FF2/D never crossed its threshold after the launch edge")
    if abs(clock - launch) > 1e-12:
        raise MeasurementError(f"launch clock crossed at {clock:.6g} s, not {launch:.6g} s")
    return data - clock


def measure_edge(edge, bench, search_config, work_dir):
    """Arrival and the capture offsets of one data edge, by batched ngspice runs."""
    rising = edge == "rise"
    folder = Path(work_dir) / edge

    # search the hold side from both prior values of FF2 and keep the lower offset, because a capture edge
    # that must move Q to the old value is upset earlier than one that only keeps it
    sides = [open_side(kind, edge, passes_low, search_config)
             for kind, passes_low in (("setup", False), ("hold", True), ("hold from new", True))]
    state = {"round": 0, "references": None, "arrival": None}
    setup_reference = Copy("old", REFERENCE_OFFSET)
    hold_reference = Copy("new", HOLD_REFERENCE_OFFSET)

    # probes of different searches that need the same stimulus share one copy
    def evaluate(batch):
        first = state["references"] is None
        wanted = {Copy(PRIOR[side.kind], x) for side, x in batch}
        if first:
            wanted |= {setup_reference, hold_reference}
        copies = sorted(wanted, key=lambda copy: (copy.prior, copy.offset))
        name = f"round{state['round']:02d}"
        print(f"paths: {edge} data, {name}, {len(copies)} copies", flush=True)
        waves, launch, tstop = simulate(copies, rising, bench, folder, name)
        state["round"] += 1
        index = {copy: i for i, copy in enumerate(copies)}
        if first:
            state["references"] = {
                "setup": reference_delay(waves, index[setup_reference], not rising, bench, tstop),
                "hold": reference_delay(waves, index[hold_reference], rising, bench, tstop),
            }
            state["arrival"] = arrival(waves, index[setup_reference], rising, bench, launch)
        return [
            judge_copy(waves, index[Copy(PRIOR[side.kind], x)], side.kind, rising, bench, tstop, state["references"])
            for side, x in batch
        ]

    offsets = search(sides, evaluate)
    hold_old = offsets[f"hold side, {edge} data"]
    hold_new = offsets[f"hold from new side, {edge} data"]
    return {
        f"arrival {edge}": state["arrival"],
        f"setup offset {edge}": offsets[f"setup side, {edge} data"],
        f"hold offset {edge}": min(hold_old, hold_new),
        f"hold offset {edge}, FF2 at old": hold_old,
        f"hold offset {edge}, FF2 at new": hold_new,
        f"reference {edge}": state["references"]["setup"],
        f"hold reference {edge}": state["references"]["hold"],
        f"rounds {edge}": state["round"],
    }


def measure(config, work_dir, netlist_dir=NETLIST_DIR, wire_cap=WIRE_CAP):
    """ngspice figures of the path for both data edges, two runs at a time."""
    setting = bench(config, netlist_dir, wire_cap)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(measure_edge, edge, setting, config.search, work_dir) for edge in EDGES]
        results = [future.result() for future in futures]
    merged = {}
    for result in results:
        merged.update(result)
    return merged


# the gate


def compare(sta, spice, bound=BOUND):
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
        f"Timed path {CELL} to {CELL}",
        "",
        f"Liberty: {result['liberty']}",
        f"Wire {result['wire_cap'] * 1e15:g} fF, clock and data transitions "
        f"{CLOCK_TRANSITION * 1e12:g} ps and {DATA_TRANSITION * 1e12:g} ps, "
        f"offsets at the passing end, resolution {result['resolution'] * 1e12:g} ps",
        "",
        f"{'figure':<20}{'OpenSTA ps':>12}{'ngspice ps':>12}{'error %':>10}{'bound %':>10}",
    ]
    for name, figure in result["figures"].items():
        lines.append(
            f"{name:<20}{figure['sta'] * 1e12:>12.2f}{figure['ngspice'] * 1e12:>12.2f}"
            f"{figure['error'] * 100:>10.2f}{result['bound'] * 100:>10.1f}"
        )

    # list the ngspice figures behind the table
    measured = result["ngspice"]
    lines += ["", f"{'ngspice detail':<34}{'rise ps':>10}{'fall ps':>10}"]
    for label, key in (
        ("FF2 CLK-to-Q, new value", "reference"),
        ("FF2 CLK-to-Q, old value", "hold reference"),
        ("hold offset, FF2 at old value", "hold offset {}, FF2 at old"),
        ("hold offset, FF2 at new value", "hold offset {}, FF2 at new"),
    ):
        values = [measured.get(key.format(edge) if "{}" in key else f"{key} {edge}") for edge in EDGES]
        if None not in values:
            lines.append(f"{label:<34}{values[0] * 1e12:>10.2f}{values[1] * 1e12:>10.2f}")
    rounds = [measured.get(f"rounds {edge}") for edge in EDGES]
    if None not in rounds:
        lines.append(f"{'ngspice rounds':<34}{rounds[0]:>10}{rounds[1]:>10}")
    lines += [
        "",
        f"Worst: {result['worst']}, {result['worst_error'] * 100:.2f} %",
        f"Status: {result['status']}",
        f"CPU time: {result['cpu_seconds']:.1f} s",
        "",
    ]
    path.write_text("\n".join(lines))


def hand_arrivals(lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
    """FF1's CLK-to-Q read from the written tables at the path's slew and load, as OpenSTA should find it."""
    from . import interpolate, liberty

    try:
        tables, figures = liberty.read_written(lib_path)
        out = {}
        for edge, table, capacitance in (("rise", "cell_rise", "rise_capacitance"),
                                         ("fall", "cell_fall", "fall_capacitance")):
            if (CELL, "D", capacitance) not in figures:
                raise PathError(f"{lib_path}: {CELL} pin D has no {capacitance}")
            load = wire_cap * 1e12 + figures[(CELL, "D", capacitance)]
            arc = liberty.written_arc(tables, (CELL, "Q", "CLK", "rising_edge", None, table))
            out[f"arrival {edge}"] = interpolate.arc_value(
                arc, table, input_net_transition=clock_transition * 1e9, total_output_net_capacitance=load) * 1e-9
    except liberty.LibertyError as error:
        raise PathError(str(error)) from error
    return out


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(config, lib_path, report_path=REPORT_PATH, work_dir=WORK_DIR, measured=None, wire_cap=WIRE_CAP):
    """Time the path with OpenSTA on LIB_PATH and compare it with ngspice; MEASURED reuses ngspice figures."""
    with FolderLock(work_dir):
        return _run(config, lib_path, report_path, Path(work_dir), measured, wire_cap)


def _run(config, lib_path, report_path, work_dir, measured, wire_cap):
    start = _cpu()

    # run OpenSTA first, because it is quick and fails early
    print(f"paths: OpenSTA on {lib_path}", flush=True)
    checks = parse_report(run_sta(lib_path, work_dir / "sta", wire_cap=wire_cap))
    sta = sta_figures(checks)

    # OpenSTA's arrivals must be the table lookup done by hand, which catches a swapped edge or a wrong load
    for name, expected in hand_arrivals(lib_path, wire_cap).items():
        if abs(sta[name] - expected) > HAND_TOLERANCE:
            raise PathError(f"OpenSTA's {name} {sta[name] * 1e12:.2f} ps differs from the table lookup "
                            f"{expected * 1e12:.2f} ps by more than {HAND_TOLERANCE * 1e12:g} ps")
        print(f"paths: OpenSTA {name} {sta[name] * 1e12:.2f} ps, table lookup {expected * 1e12:.2f} ps", flush=True)

    # simulate unless the ngspice figures are given
    if measured is None:
        measured = measure(config, work_dir / "ngspice", wire_cap=wire_cap)
    figures, worst, error, passed = compare(sta, measured)

    result = {
        "status": "pass" if passed else "fail",
        "passed": passed,
        "liberty": str(lib_path),
        "bound": BOUND,
        "wire_cap": wire_cap,
        "resolution": config.search.resolution,
        "figures": figures,
        "worst": worst,
        "worst_error": error,
        "ngspice": measured,
        "cpu_seconds": _cpu() - start,
    }
    write_report(report_path, result)
    print(f"paths: worst {worst} {error * 100:.2f} %, {result['status']}", flush=True)
    return result

