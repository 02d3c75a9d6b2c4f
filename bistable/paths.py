"""Timed path gate"""

import math
import os
import re
import resource
import shutil
import subprocess
import threading
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import __version__, deck, netlist, ngspice
from .crossings import Hold, Levels, MeasurementError, Transition, first_crossing, judge
from .pool import FolderLock
from .search import Bracket
from .thresholds import read_header

FLOP = "sky130_fd_sc_hd__dfxbp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_4"
SCAN_FLOP = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"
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

# scan-shift wire, the path's wire capacitance spread along this resistance in equal pi segments
SCAN_RESISTANCE = 2000.0
SCAN_SEGMENTS = 2

# Resistive shielding hides part of an RC wire from its driver, so OpenSTA's clock-to-output into the scan
# wire may lie this far below the lumped table lookup, and never above it. A fast driver edge also reaches the
# far end of the wire a little before the Elmore delay, by up to WIRE_TOLERANCE.
SHIELDING_TOLERANCE = 5e-12
WIRE_TOLERANCE = 1e-12

# ngspice processes at once, and the time after which a tool run counts as failed
PROCESSES = 3
STA_TIMEOUT = 120
NGSPICE_TIMEOUT = 600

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

# the latch opens long before the launch and closes at the capture offset
GATE_OPEN = 1.0e-9

# the measured pulse of the gated clock, threshold to threshold, as in the clock gate's own probes
CLOCK_HIGH = 1.0e-9

# capture offsets far from the data edge, for the capturing cell's own delays
REFERENCE_OFFSET = 1.5e-9
HOLD_REFERENCE_OFFSET = -0.4e-9

# OpenSTA closes the latch 1 ps after the launch edge. Every arrival then lies past the latch's borrow
# limit, so the reported slack is taken at the closing edge and carries the setup margin.
LATCH_CLOSE_NS = 0.001
LATCH_OPEN_NS = 1.0

# rail nets of the path decks
RAILS = {"ground": "vgnd", "power": "vpwr"}

EDGES = ("rise", "fall")
CHECKS = ("setup", "hold")

# checks whose data must arrive before the capture edge, reported as max paths
LATE_CHECKS = ("setup", "recovery")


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
    """One check of an OpenSTA report; times in seconds, the arrival from the launch clock edge."""

    arrival: float
    requirement: float
    slack: float
    edge: str
    offset: float


NUMBER = r"-?\d+\.\d+"
REPORT_LINES = [
    re.compile(r"^Startpoint: .+$"),
    re.compile(r"^Endpoint: .+$"),
    re.compile(r"^Path Group: \S+$"),
    re.compile(r"^Path Type: (max|min)$"),
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+)+(?:[\^v]\s+)?[A-Za-z].*$"),
    re.compile(r"^Time Borrowing Information$"),
    re.compile(rf"^(?:\S+ nominal pulse width|library setup time|max time borrow|actual time borrow)\s+{NUMBER}$"),
]
LATENCY_LINES = [
    re.compile(r"^Clock \S+$"),
    re.compile(r"^(rise -> rise|fall -> fall)$"),
    re.compile(r"^\s+min\s+max$"),
    re.compile(r"^-+$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+){{1,2}}(?:source latency|network latency \S+|latency|skew)$"),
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


def parse_check(check, edge, lines, endpoint="capture", pin="D"):
    """One setup, hold, recovery or removal check to ENDPOINT/PIN, with the capture offset of zero slack."""
    label = f"{check} {edge}"
    late = check in LATE_CHECKS
    for line in lines:
        if line.strip() and not any(pattern.match(line) for pattern in REPORT_LINES):
            raise ReportError(f"{label}: unparsed report line {line!r}")
    text = "\n".join(lines)
    if f"Endpoint: {endpoint} " not in text or "Startpoint: launch " not in text:
        raise ReportError(f"{label}: the path is not launch to {endpoint}")
    path_type = re.search(r"^Path Type: (max|min)$", text, re.MULTILINE)
    if not path_type or path_type.group(1) != ("max" if late else "min"):
        raise ReportError(f"{label}: wrong or missing path type")

    def one(pattern, what):
        found = re.findall(pattern, text, re.MULTILINE)
        if not found:
            raise ReportError(f"{label}: no {what} line")
        return found

    arrival = float(one(rf"^\s*({NUMBER})\s+data arrival time$", "data arrival time")[0])
    slacks = one(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$", "slack")
    if len(slacks) != 1:
        raise ReportError(f"{label}: {len(slacks)} slack lines")
    slack = float(slacks[0][0])
    marks = one(rf"^\s*(?:{NUMBER}\s+)+([\^v]) {endpoint}/{pin} \(", f"{endpoint}/{pin}")
    mark = "^" if edge == "rise" else "v"
    if marks != [mark]:
        raise ReportError(f"{label}: {endpoint}/{pin} edges are {marks}, {mark} expected")

    # the launch clock edge opens the data path and the capture clock edge the required path
    clocks = re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock \S+ \((rise|fall) edge\)$", text, re.MULTILINE)
    if len(clocks) != 2:
        raise ReportError(f"{label}: {len(clocks)} clock edge lines, 2 expected")
    (launch, launch_edge), (capture, _) = [(float(time), direction) for time, direction in clocks]
    if launch_edge != "rise":
        raise ReportError(f"{label}: the launch clock edge is a {launch_edge} edge")

    # a latch's setup is reported with the time it may borrow, and its requirement stands in that section
    borrowing = "Time Borrowing Information" in text
    if borrowing:
        if check != "setup":
            raise ReportError(f"{label}: a {check} check borrows time")
        width = float(one(rf"^\S+ nominal pulse width\s+({NUMBER})$", "nominal pulse width")[0])
        library = float(one(rf"^library setup time\s+({NUMBER})$", "library setup time")[0])
        limit = float(one(rf"^max time borrow\s+({NUMBER})$", "max time borrow")[0])
        borrowed = float(one(rf"^actual time borrow\s+({NUMBER})$", "actual time borrow")[0])
        if abs(limit - borrowed) > 1e-4:
            raise ReportError(f"{label}: the latch borrows {borrowed} ns of its {limit} ns limit, so the slack "
                              f"does not reach the closing edge")
        capture += width
    else:
        # OpenSTA shows a setup or recovery requirement negated in its delay column, a hold or removal one as is
        pattern = rf"^\s*({NUMBER})\s+{NUMBER}\s+library {check} time$"
        library = float(one(pattern, f"library {check} time")[0])
    requirement = -library if late else library

    # check the report's own arithmetic
    required = float(one(rf"^\s*({NUMBER})\s+data required time$", "data required time")[0])
    margin = required - arrival if late else arrival - required
    if abs(margin - slack) > 2e-4:
        raise ReportError(f"{label}: arrival {arrival}, required {required} and slack {slack} do not agree")

    # find the capture offset of zero slack from the closing capture edge
    offset = capture - launch - slack if late else capture - launch + slack
    return Check(arrival=(arrival - launch) * 1e-9, requirement=requirement * 1e-9, slack=slack * 1e-9, edge=edge,
                 offset=offset * 1e-9)


def parse_latency(lines, pin):
    """Network latency of the rising and the falling clock at PIN, from report_clock_latency."""
    for line in lines:
        if line.strip() and not any(pattern.match(line) for pattern in LATENCY_LINES):
            raise ReportError(f"clock latency: unparsed report line {line!r}")
    latency = {}
    current = None
    for line in lines:
        heading = re.fullmatch(r"(rise|fall) -> \1", line.strip())
        if heading:
            current = heading.group(1)
            if current in latency:
                raise ReportError(f"clock latency: {line.strip()} appears twice")
            latency[current] = []
            continue
        match = re.fullmatch(rf"\s*((?:{NUMBER}\s+){{1,2}})network latency (\S+)", line)
        if match and match.group(2) == pin:
            if current is None:
                raise ReportError(f"clock latency: {pin} before any edge heading")
            latency[current] += [float(value) for value in match.group(1).split()]
    figures = {}
    for edge in EDGES:
        values = latency.get(edge)
        if not values:
            raise ReportError(f"clock latency: no {edge} network latency at {pin}")
        if max(values) - min(values) > 1e-4:
            raise ReportError(f"clock latency: {pin} {edge} latencies {values} differ")
        figures[f"clock {edge}"] = values[0] * 1e-9
    return figures


def report_sections(text, names, strict=False):
    """Lines of each '== NAME' section of an OpenSTA script's output; every name must appear once.

    A STRICT script fails on any warning, wherever it stands.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        if strict and re.match(r"^\s*Warning", line):
            raise ReportError(f"OpenSTA warned: {line.strip()}")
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
    expected = ["units"] + list(names) + ["end"]
    missing = [name for name in expected if name not in sections]
    if missing:
        raise ReportError(f"report lacks section {', '.join(missing)}")
    extra = [name for name in sections if name not in expected]
    if extra:
        raise ReportError(f"report has unknown section {', '.join(extra)}")
    if any(line.strip() for line in sections["end"]):
        raise ReportError("report has lines after its end")
    parse_units([line for line in sections["units"] if line.strip()])
    return sections


def sta_figures(checks, latency=None, names=CHECKS, edges=EDGES):
    """Arrival and zero-slack capture offsets from the parsed checks, with the clock latency if given.

    NAMES are the late check (setup or recovery) and the early one (hold or removal).
    """
    late_name, early_name = names
    figures = {}
    for edge in edges:
        late = checks[(late_name, edge)]
        early = checks[(early_name, edge)]
        if abs(late.arrival - early.arrival) > 1e-13:
            raise ReportError(f"{edge}: {late_name} and {early_name} paths disagree on the arrival")
        figures[f"arrival {edge}"] = late.arrival
        figures[f"{late_name} offset {edge}"] = late.offset
        figures[f"{early_name} offset {edge}"] = early.offset

        # check the offsets against arrival and requirement, which agree while the capture clock has no cells
        if abs(late.offset - (late.arrival + late.requirement)) > 2e-13:
            raise ReportError(f"{late_name} {edge}: the slack does not match arrival plus {late_name}")
        if abs(early.offset - (early.arrival - early.requirement)) > 2e-13:
            raise ReportError(f"{early_name} {edge}: the slack does not match arrival minus {early_name}")
    if latency:
        figures.update(latency)
    return figures


def run_sta(lib_path, work_dir, script="ff2ff.tcl", clock_transition=CLOCK_TRANSITION,
            data_transition=DATA_TRANSITION, wire_cap=WIRE_CAP, period=PERIOD, timeout=None, inputs=None):
    """Run one of the sta/ scripts on LIB_PATH and return its output; INPUTS adds environment variables."""
    timeout = STA_TIMEOUT if timeout is None else timeout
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
        BISTABLE_LATCH_OPEN_NS=f"{LATCH_OPEN_NS:.6g}",
        BISTABLE_LATCH_CLOSE_NS=f"{LATCH_CLOSE_NS:.6g}",
        **(inputs or {}),
    )
    log = work_dir / f"{Path(script).stem}.txt"
    try:
        result = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(STA_DIR / script)],
            cwd=work_dir,
            env=env,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            check=False,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise PathError(f"sta on {script} timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise PathError(f"sta exited {result.returncode}; see {log}")
    return text


# ngspice side


@dataclass(frozen=True)
class Bench:
    models: str
    options: str
    netlists: dict
    ports: dict
    vdd: float
    temperature: float
    levels: Levels
    thresholds: object
    tran_options: object
    constraint_load: float
    wire_cap: float
    clock_transition: float
    data_transition: float


def bench(config, cells, netlist_dir=NETLIST_DIR, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION,
          data_transition=DATA_TRANSITION):
    netlists, ports = {}, {}
    for cell in cells:
        path = Path(netlist_dir) / f"{cell}.spice"
        if not path.is_file():
            netlist.extract(str(config.corner.kit_root), cell, str(netlist_dir))
        netlists[cell] = path.resolve()
        ports[cell] = tuple(netlist.subckt_ports(path.read_text(), cell))
    header = read_header(config.corner.liberty_header)
    return Bench(
        models=deck.model_lines(config.corner),
        options=deck.options_line(config.options),
        netlists=netlists,
        ports=ports,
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


def pulses(moments, last, bench):
    """Clock source of preconditioning pulses followed by one rising edge."""
    edges = []
    for moment in moments:
        edges += [(moment, True), (moment + PULSE_WIDTH, False)]
    return deck.pwl(edge_points(edges + [(last, True)], bench.vdd, bench.thresholds, bench.clock_transition))


def launch_data(rising, prior, bench):
    """Data source of the launch flop: the old value, or the new one first for a capture cell at the new value."""
    old = not rising
    edges = [(DATA_EDGE, rising)]
    first = old
    if prior == "new":
        edges.insert(0, (OLD_DATA_EDGE, old))
        first = not old
    elif prior != "old":
        raise PathError(f"unknown prior state {prior!r}")
    return deck.pwl(edge_points(edges, bench.vdd, bench.thresholds, bench.data_transition, start_high=first))


def place(name, cell, bench, signals):
    return netlist.instance_line(name, cell, bench.ports[cell], signals, RAILS)


@dataclass(frozen=True)
class Copy:
    """One copy of the path: the capture cell's value before its capture edge (old or new) and the offset."""

    prior: str
    offset: float


@dataclass(frozen=True)
class SearchPlan:
    """One offset search of each data edge and the prior value of the capture cell that it starts from."""

    kind: str
    passes_low: bool
    prior: str = "old"


def arrival(waves, index, rising, bench, launch):
    """Launch clock edge to the end of the wire, both at their input thresholds."""
    time_axis = waves["time"]
    levels = bench.levels
    clock = first_crossing(time_axis, waves[f"v(clk1_{index})"], levels.input_rise, True, SETTLED)
    if clock is None:
        raise MeasurementError("the launch clock never crossed its threshold")
    level = levels.input_rise if rising else levels.input_fall
    data = first_crossing(time_axis, waves[f"v(d2_{index})"], level, rising, clock)
    if data is None:
        raise MeasurementError("the launched data never crossed its threshold after the launch edge")
    if abs(clock - launch) > 1e-12:
        raise MeasurementError(f"launch clock crossed at {clock:.6g} s, not {launch:.6g} s")
    return data - clock


def delays(waves, index, expected, bench, tstop, what):
    """Delays of the expected transitions of a reference copy, which must pass its own criterion."""
    outcome = judge(waves, f"v(q2_{index})", expected, bench.levels, tstop)
    if not outcome.pushout or None in outcome.delays:
        raise MeasurementError(f"reference copy {index} ({what}) failed: {'; '.join(outcome.reasons)}")
    return outcome.delays


class Design:
    """A timed path: its Verilog and Tcl under sta/, its deck template, and how ngspice times it."""

    name = ""
    title = ""
    cells = ()
    endpoint = ("capture", "D")
    checks = CHECKS
    edges = EDGES
    searches = ()
    latency_pin = None

    # nets that carry the lumped wire, and the clock ports, for the SDF script
    wire_nets = ("path",)
    clock_ports = ("clk_launch", "clk_capture")

    # a strict design fails on any OpenSTA warning
    strict = False

    # node names saved from every copy besides the launch and capture clocks, the capture pin and Q
    saved = ()

    @property
    def script(self):
        return f"{self.name}.tcl"

    @property
    def template(self):
        return f"path_{self.name}.sp"

    def sections(self):
        names = [f"{check} {edge}" for check in self.checks for edge in self.edges]
        return names + (["clock latency"] if self.latency_pin else [])

    def parse_report(self, text):
        """Figures of the path from the output of its sta/ script."""
        sections = report_sections(text, self.sections(), self.strict)
        instance, pin = self.endpoint
        checks = {(check, edge): parse_check(check, edge, sections[f"{check} {edge}"], instance, pin)
                  for check in self.checks for edge in self.edges}
        latency = parse_latency(sections["clock latency"], self.latency_pin) if self.latency_pin else None
        return sta_figures(checks, latency, self.checks, self.edges)

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        """Launch clock-to-output at the path's slew and load, looked up in the written tables."""
        return table_lookups(lib_path, FLOP, "Q", "CLK", "rising_edge", "arrival", self.cells[1], self.endpoint[1],
                             wire_cap, clock_transition)

    def hand_window(self, name):
        """How far OpenSTA's figure NAME may lie below and above its hand lookup."""
        return HAND_TOLERANCE, HAND_TOLERANCE

    def pieces(self, text):
        """Figures of the OpenSTA report that only the hand lookup checks."""
        return {}

    def sta_inputs(self, folder, wire_cap=WIRE_CAP):
        """Environment of the design's OpenSTA scripts beyond the common settings."""
        return {}

    def references(self, rising):
        return {}

    def figures(self, edge, offsets, measured, rounds):
        """Arrival, both capture offsets and the reference delay of the late check's copy."""
        late, early = self.checks
        return {
            f"arrival {edge}": measured["arrival"],
            f"{late} offset {edge}": offsets[late],
            f"{early} offset {edge}": offsets[early],
            f"reference {edge}": measured[late],
            f"rounds {edge}": rounds,
        }

    def stop(self, launch, offsets):
        # round up to whole picoseconds, so the deck states the stop time exactly
        return math.ceil((launch + max(offsets) + WINDOW) * 1e12) * 1e-12

    def launch_side(self, index, copy, rising, bench, launch):
        """Launch flop with its clock and data sources and the wire to the capture cell."""
        i = index
        return [
            f"vclk1_{i} clk1_{i} 0 {pulses(LAUNCH_PRECONDITION, launch, bench)}",
            f"vd_{i} d1_{i} 0 {launch_data(rising, copy.prior, bench)}",
            place(f"xlaunch_{i}", FLOP, bench, {"CLK": f"clk1_{i}", "D": f"d1_{i}", "Q": f"d2_{i}", "Q_N": f"qn1_{i}"}),
            f"cwire_{i} d2_{i} 0 {bench.wire_cap:.6g}",
        ]


def simulate(design, copies, rising, bench, folder, name):
    """One transient of all copies; returns the waves, the launch edge and the stop time."""
    offsets = [copy.offset for copy in copies]
    launch = max(LAUNCH, EARLIEST_CAPTURE - min(offsets))
    tstop = design.stop(launch, offsets)
    text = "\n\n".join(design.copy_lines(i, copy, rising, bench, launch) for i, copy in enumerate(copies))
    vectors = []
    for i in range(len(copies)):
        vectors += [f"v({node}_{i})" for node in ("clk1", "clk2", "d2", "q2") + design.saved]
    saves = "\n".join(f".save {' '.join(vectors[i:i + 8])}" for i in range(0, len(vectors), 8))
    includes = "\n".join(f".include {bench.netlists[cell]}" for cell in dict.fromkeys(design.cells))
    deck_text = deck.render(
        design.template,
        count=len(copies),
        models=bench.models,
        includes=includes,
        options=bench.options,
        temperature=f"{bench.temperature:g}",
        vdd=f"{bench.vdd:g}",
        copies=text,
        saves=saves,
        tran=deck.tran_line(bench.tran_options, tstop),
    )
    waves = run_deck(deck_text, folder, name, vectors, tstop)
    return waves, launch, tstop


def run_deck(deck_text, folder, name, vectors, tstop, timeout=None):
    """One path deck in its folder, judged by the shared log and raw file checks, with a time limit."""
    timeout = NGSPICE_TIMEOUT if timeout is None else timeout
    return ngspice.run(deck_text, folder, name, vectors, tstop, timeout=timeout)


# flop to flop


class FlopToFlop(Design):
    """Two dfxbp_1 flops joined by the wire."""

    name = "ff2ff"
    title = f"{FLOP} to {FLOP}"
    cells = (FLOP, FLOP)

    # search the hold side from both prior values of FF2 and keep the lower offset, because a capture edge
    # that must move Q to the old value is upset earlier than one that only keeps it
    searches = (SearchPlan("setup", False), SearchPlan("hold", True), SearchPlan("hold from new", True, "new"))

    def references(self, rising):
        return {"setup": Copy("old", REFERENCE_OFFSET), "hold": Copy("new", HOLD_REFERENCE_OFFSET)}

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index
        return "\n".join(
            [
                f"* copy {i}, FF2 at the {copy.prior} value, offset {copy.offset * 1e12:.3f} ps",
                f"vclk1_{i} clk1_{i} 0 {pulses(LAUNCH_PRECONDITION, launch, bench)}",
                f"vclk2_{i} clk2_{i} 0 {pulses(CAPTURE_PRECONDITION, launch + copy.offset, bench)}",
                f"vd_{i} d1_{i} 0 {launch_data(rising, copy.prior, bench)}",
                place(f"xlaunch_{i}", FLOP, bench,
                      {"CLK": f"clk1_{i}", "D": f"d1_{i}", "Q": f"d2_{i}", "Q_N": f"qn1_{i}"}),
                f"cwire_{i} d2_{i} 0 {bench.wire_cap:.6g}",
                place(f"xcapture_{i}", FLOP, bench,
                      {"CLK": f"clk2_{i}", "D": f"d2_{i}", "Q": f"q2_{i}", "Q_N": f"qn2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    @staticmethod
    def capture(index, start_high, reference=None):
        """FF2 holds one value, moves to the other on its capture edge, and holds that."""
        return [
            Hold(high=start_high, start=SETTLED),
            Transition(rising=not start_high, launch=f"v(clk2_{index})", launch_rising=True, after=SETTLED,
                       reference=reference),
            Hold(high=not start_high),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether FF2 captured the new value (setup side) or kept the old one (hold side)."""
        old_high = not rising
        if kind == "setup":
            expected = self.capture(index, old_high, measured["setup"])
        elif kind == "hold":
            expected = [Hold(high=old_high, start=SETTLED)]
        elif kind == "hold from new":
            expected = self.capture(index, not old_high, measured["hold"])
        else:
            raise PathError(f"unknown check {kind!r}")
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """FF2's clock-to-output delays to each value and the arrival, from the reference copies."""
        setup, hold = index["setup"], index["hold"]
        return {
            "setup": delays(waves, setup, self.capture(setup, rising is False), bench, tstop, "new value")[0],
            "hold": delays(waves, hold, self.capture(hold, rising), bench, tstop, "old value")[0],
            "arrival": arrival(waves, setup, rising, bench, launch),
        }

    def figures(self, edge, offsets, measured, rounds):
        hold_old, hold_new = offsets["hold"], offsets["hold from new"]
        return {
            f"arrival {edge}": measured["arrival"],
            f"setup offset {edge}": offsets["setup"],
            f"hold offset {edge}": min(hold_old, hold_new),
            f"hold offset {edge}, FF2 at old": hold_old,
            f"hold offset {edge}, FF2 at new": hold_new,
            f"reference {edge}": measured["setup"],
            f"hold reference {edge}": measured["hold"],
            f"rounds {edge}": rounds,
        }

    details = (
        ("FF2 CLK-to-Q, new value", "reference {}"),
        ("FF2 CLK-to-Q, old value", "hold reference {}"),
        ("hold offset, FF2 at old value", "hold offset {}, FF2 at old"),
        ("hold offset, FF2 at new value", "hold offset {}, FF2 at new"),
    )


# flop to latch


class FlopToLatch(Design):
    """A dfxbp_1 launching into the D pin of a dlxtp_1 latch, captured when GATE falls."""

    name = "ff2latch"
    title = f"{FLOP} to {LATCH} D, latch closing on GATE falling"
    cells = (FLOP, LATCH)
    clock_ports = ("clk", "gate")
    searches = (SearchPlan("setup", False), SearchPlan("hold", True))

    def references(self, rising):
        return {"setup": Copy("old", REFERENCE_OFFSET)}

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index
        gate = edge_points([(GATE_OPEN, True), (launch + copy.offset, False)], bench.vdd, bench.thresholds,
                           bench.clock_transition)
        return "\n".join(
            [f"* copy {i}, latch closing at offset {copy.offset * 1e12:.3f} ps"]
            + self.launch_side(i, copy, rising, bench, launch)
            + [
                f"vclk2_{i} clk2_{i} 0 {deck.pwl(gate)}",
                place(f"xcapture_{i}", LATCH, bench, {"D": f"d2_{i}", "GATE": f"clk2_{i}", "Q": f"q2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    @staticmethod
    def follow(index, rising, reference=None):
        """Q follows D through the open latch and keeps the new value once GATE has fallen."""
        return [
            Hold(high=not rising, start=SETTLED),
            Transition(rising=rising, launch=f"v(d2_{index})", launch_rising=rising, after=SETTLED,
                       reference=reference),
            Hold(high=rising),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether Q took the new value for good (setup side) or kept the old one (hold side)."""
        if kind == "setup":
            expected = self.follow(index, rising, measured["setup"])
        elif kind == "hold":
            expected = [Hold(high=not rising, start=SETTLED)]
        else:
            raise PathError(f"unknown check {kind!r}")
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """The latch's D-to-Q delay with GATE open and the arrival, from the reference copy."""
        setup = index["setup"]
        return {
            "setup": delays(waves, setup, self.follow(setup, rising), bench, tstop, "open latch")[0],
            "arrival": arrival(waves, setup, rising, bench, launch),
        }

    details = (("latch D-to-Q, GATE open", "reference {}"),)


# gated clock


class GatedClock(Design):
    """A dfxbp_1 clocked through a dlclkp_2 whose GATE a dfxbp_1 on the ungated clock launches."""

    name = "gated"
    title = f"{FLOP} to {CLOCK_GATE} GATE, GCLK to the CLK of a {FLOP}"
    cells = (FLOP, CLOCK_GATE, FLOP)
    endpoint = ("clock_gate", "GATE")
    latency_pin = "gated/CLK"
    wire_nets = ("gate", "gclk")
    clock_ports = ("clk",)
    searches = (SearchPlan("setup", False), SearchPlan("hold", True))

    def references(self, rising):
        # the pulse passes whole at the new GATE value of a rising edge and at the old value of a falling one
        return {"pulse": Copy("old", REFERENCE_OFFSET if rising else HOLD_REFERENCE_OFFSET)}

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        lookups = table_lookups(lib_path, FLOP, "Q", "CLK", "rising_edge", "arrival", CLOCK_GATE, "GATE", wire_cap,
                                clock_transition)
        lookups.update(table_lookups(lib_path, CLOCK_GATE, "GCLK", "CLK", "combinational", "clock", FLOP, "CLK",
                                     wire_cap, clock_transition))
        return lookups

    def stop(self, launch, offsets):
        return math.ceil((launch + max(offsets) + CLOCK_HIGH + WINDOW) * 1e12) * 1e-12

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index
        edges = []
        for moment in CAPTURE_PRECONDITION:
            edges += [(moment, True), (moment + PULSE_WIDTH, False)]
        rise = launch + copy.offset
        edges += [(rise, True), (rise + CLOCK_HIGH, False)]
        clock = edge_points(edges, bench.vdd, bench.thresholds, bench.clock_transition)
        return "\n".join(
            [f"* copy {i}, clock gate CLK at offset {copy.offset * 1e12:.3f} ps"]
            + self.launch_side(i, copy, rising, bench, launch)
            + [
                f"vclk2_{i} clk2_{i} 0 {deck.pwl(clock)}",
                place(f"xclock_gate_{i}", CLOCK_GATE, bench,
                      {"CLK": f"clk2_{i}", "GATE": f"d2_{i}", "GCLK": f"q2_{i}"}),
                f"cgclk_{i} q2_{i} 0 {bench.wire_cap:.6g}",
                place(f"xgated_{i}", FLOP, bench, {"CLK": f"q2_{i}", "D": "vgnd", "Q": f"q3_{i}", "Q_N": f"qn3_{i}"}),
            ]
        )

    @staticmethod
    def pulse(index, references=(None, None)):
        """GCLK rises within P, stays within G of the supply until CLK falls, and falls within P."""
        rise, fall = references
        clock = f"v(clk2_{index})"
        return [
            Hold(high=False, start=SETTLED),
            Transition(rising=True, launch=clock, launch_rising=True, after=SETTLED, reference=rise),
            Hold(high=True),
            Transition(rising=False, launch=clock, launch_rising=False, after=SETTLED, reference=fall),
            Hold(high=False),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether the measured clock pulse passed whole or was blocked, as the side expects."""
        if kind not in ("setup", "hold"):
            raise PathError(f"unknown check {kind!r}")

        # the new GATE value decides the setup side and the old value the hold side
        passes = rising if kind == "setup" else not rising
        if passes:
            expected = self.pulse(index, (measured["rise"], measured["fall"]))
        else:
            expected = [Hold(high=False, start=SETTLED)]
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """CLK-to-GCLK delays of a whole pulse at the flop's clock pin and the arrival, from the reference copy."""
        pulse = index["pulse"]
        rise, fall = delays(waves, pulse, self.pulse(pulse), bench, tstop, "whole pulse")
        return {"rise": rise, "fall": fall, "arrival": arrival(waves, pulse, rising, bench, launch)}

    def figures(self, edge, offsets, measured, rounds):
        figures = {
            f"arrival {edge}": measured["arrival"],
            f"setup offset {edge}": offsets["setup"],
            f"hold offset {edge}": offsets["hold"],
            f"pulse rise {edge}": measured["rise"],
            f"pulse fall {edge}": measured["fall"],
            f"rounds {edge}": rounds,
        }

        # compare the gated clock on the rising data edge, whose GATE has settled high well before the pulse
        if edge == "rise":
            figures["clock rise"] = measured["rise"]
            figures["clock fall"] = measured["fall"]
        return figures

    details = (
        ("CLK-to-GCLK rise, whole pulse", "pulse rise {}"),
        ("CLK-to-GCLK fall, whole pulse", "pulse fall {}"),
    )


# reset release


class ResetRelease(Design):
    """A dfxbp_1 driving RESET_B of a dfrtp_4 whose D is tied high, both on one clock."""

    name = "reset"
    title = f"{FLOP} to {RESET_FLOP} RESET_B, D tied high"
    cells = (FLOP, RESET_FLOP)
    endpoint = ("capture", "RESET_B")
    checks = ("recovery", "removal")
    wire_nets = ("reset_b",)

    # recovery and removal are rise_constraint tables, so only the release of the reset is timed
    edges = ("rise",)

    # The launch flop holds RESET_B high while the capture flop clocks in its 1 and then clears it, so Q makes a
    # real transition at the measured edge. This is the launch data that a capture cell at the new value gets.
    searches = (SearchPlan("recovery", False, "new"), SearchPlan("removal", True, "new"))

    def references(self, rising):
        return {"recovery": Copy("new", REFERENCE_OFFSET)}

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        lookups = super().hand(lib_path, wire_cap, clock_transition)
        return {"arrival rise": lookups["arrival rise"]}

    def copy_lines(self, index, copy, rising, bench, launch):
        if not rising:
            raise PathError("the reset path is timed on RESET_B rising only")
        i = index
        return "\n".join(
            [f"* copy {i}, capture CLK at offset {copy.offset * 1e12:.3f} ps"]
            + self.launch_side(i, copy, rising, bench, launch)
            + [
                f"vclk2_{i} clk2_{i} 0 {pulses(CAPTURE_PRECONDITION, launch + copy.offset, bench)}",
                place(f"xcapture_{i}", RESET_FLOP, bench,
                      {"CLK": f"clk2_{i}", "D": "vpwr", "RESET_B": f"d2_{i}", "Q": f"q2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    @staticmethod
    def release(index, reference=None):
        """Q, cleared by the reset, rises on the capture edge and holds the 1."""
        return [
            Hold(high=False, start=SETTLED),
            Transition(rising=True, launch=f"v(clk2_{index})", launch_rising=True, after=SETTLED,
                       reference=reference),
            Hold(high=True),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether Q rose on CLK (recovery side) or stayed cleared (removal side)."""
        if kind == "recovery":
            expected = self.release(index, measured["recovery"])
        elif kind == "removal":
            expected = [Hold(high=False, start=SETTLED)]
        else:
            raise PathError(f"unknown check {kind!r}")
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """The capture flop's CLK-to-Q delay long after the release and the arrival, from the reference copy."""
        recovery = index["recovery"]
        return {
            "recovery": delays(waves, recovery, self.release(recovery), bench, tstop, "released")[0],
            "arrival": arrival(waves, recovery, rising, bench, launch),
        }

    details = (("capture CLK-to-Q, reset released", "reference {}"),)


# scan shift


@dataclass(frozen=True)
class Wire:
    """An RC ladder of equal pi segments from a driver pin to one load pin."""

    resistance: float
    capacitance: float
    segments: int

    def elements(self, nodes):
        """Resistors (node, node, ohms) and grounded capacitors (node, farads) on NODES, driver first."""
        if len(nodes) != self.segments + 1:
            raise PathError(f"a wire of {self.segments} segments needs {self.segments + 1} nodes, not {len(nodes)}")
        resistance = self.resistance / self.segments
        capacitance = self.capacitance / self.segments
        resistors = [(nodes[k], nodes[k + 1], resistance) for k in range(self.segments)]
        capacitors = [(node, capacitance / 2 if k in (0, self.segments) else capacitance)
                      for k, node in enumerate(nodes)]
        return resistors, capacitors

    def elmore(self, load):
        """Elmore delay from the driver pin to a load pin of capacitance LOAD."""
        resistance = self.resistance / self.segments
        capacitance = self.capacitance / self.segments
        delay = 0.0
        downstream = load + capacitance / 2
        for _ in range(self.segments):
            delay += resistance * downstream
            downstream += capacitance
        return delay


def scan_wire(wire_cap=WIRE_CAP):
    return Wire(SCAN_RESISTANCE, wire_cap, SCAN_SEGMENTS)


def wire_nodes(wire, driver, load, inner):
    """Node names of WIRE: DRIVER, the inner nodes from INNER(k), and LOAD."""
    return [driver] + [inner(k) for k in range(1, wire.segments)] + [load]


def spef_text(wire, design="scan", net="path", driver="launch:Q", load="capture:SCD"):
    """SPEF of the one net NET of DESIGN, in ohms and femtofarads, pin capacitances left to the Liberty."""
    resistors, capacitors = wire.elements(wire_nodes(wire, driver, load, lambda k: f"{net}:{k}"))
    lines = [
        f"// Generated by bistable.paths.spef_text (bistable/paths.py) from the {design} design's wire; do not edit.",
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "bistable-drift-bench"',
        '*PROGRAM "bistable.paths"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"*D_NET {net} {wire.capacitance * 1e15:.6g}",
        "*CONN",
        f"*I {driver} O",
        f"*I {load} I",
        "*CAP",
    ]
    lines += [f"{number} {node} {farads * 1e15:.6g}" for number, (node, farads) in enumerate(capacitors, 1)]
    lines.append("*RES")
    lines += [f"{number} {first} {second} {ohms:.6g}"
              for number, (first, second, ohms) in enumerate(resistors, 1)]
    lines += ["*END", ""]
    return "\n".join(lines)


def wire_lines(wire, nodes, index):
    """Deck lines of WIRE on NODES in copy INDEX."""
    resistors, capacitors = wire.elements(nodes)
    lines = [f"rwire{k}_{index} {first} {second} {ohms:.6g}" for k, (first, second, ohms) in enumerate(resistors, 1)]
    lines += [f"cwire{k}_{index} {node} 0 {farads:.6g}" for k, (node, farads) in enumerate(capacitors)]
    return lines


def wire_delay(waves, index, rising, bench, launch):
    """Launch Q at its output threshold to the capture pin at its input threshold, after the launch edge."""
    time_axis = waves["time"]
    levels = bench.levels
    driver = first_crossing(time_axis, waves[f"v(q1_{index})"], levels.output_rise if rising else levels.output_fall,
                            rising, launch)
    if driver is None:
        raise MeasurementError("the launch flop's Q never crossed its threshold after the launch edge")
    load = first_crossing(time_axis, waves[f"v(d2_{index})"], levels.input_rise if rising else levels.input_fall,
                          rising, launch)
    if load is None:
        raise MeasurementError("the capture pin never crossed its threshold after the launch edge")
    return load - driver


class ScanShift(FlopToFlop):
    """Two sdfxtp_1 in shift mode, the launch Q driving the capture SCD through an RC wire that a SPEF carries."""

    name = "scan"
    title = f"{SCAN_FLOP} Q to the SCD pin of a second {SCAN_FLOP} through an RC wire, SCE high"
    cells = (SCAN_FLOP, SCAN_FLOP)
    endpoint = ("capture", "SCD")
    wire_nets = ()
    strict = True
    saved = ("q1",)

    def sta_inputs(self, folder, wire_cap=WIRE_CAP):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "scan.spef"
        path.write_text(spef_text(scan_wire(wire_cap)))
        return {"BISTABLE_SPEF": str(path.resolve())}

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        """Clock-to-output at the whole wire and pin capacitance, plus the wire's Elmore delay to the SCD pin."""
        from . import liberty

        lookups = table_lookups(lib_path, SCAN_FLOP, "Q", "CLK", "rising_edge", "arrival", SCAN_FLOP, "SCD",
                                wire_cap, clock_transition)
        try:
            _, figures = liberty.read_written(lib_path)
        except liberty.LibertyError as error:
            raise PathError(str(error)) from error
        wire = scan_wire(wire_cap)
        for edge in EDGES:
            elmore = wire.elmore(figures[(SCAN_FLOP, "SCD", f"{edge}_capacitance")] * 1e-12)
            lookups[f"arrival {edge}"] += elmore
            lookups[f"wire {edge}"] = elmore
        return lookups

    def hand_window(self, name):
        if name.startswith("arrival"):
            return SHIELDING_TOLERANCE, HAND_TOLERANCE
        return WIRE_TOLERANCE, HAND_TOLERANCE

    def pieces(self, text):
        """The wire's delay to the capture pin of each data edge, from the setup and hold reports."""
        sections = report_sections(text, self.sections(), self.strict)
        instance, pin = self.endpoint
        pattern = re.compile(rf"^\s*(?:{NUMBER}\s+)*({NUMBER})\s+{NUMBER}\s+([\^v]) {instance}/{pin} \(")
        pieces = {}
        for edge in EDGES:
            found = []
            for check in self.checks:
                found += [(float(match.group(1)), match.group(2))
                          for match in map(pattern.match, sections[f"{check} {edge}"]) if match]
            mark = "^" if edge == "rise" else "v"
            if len(found) != len(self.checks) or any(sign != mark for _, sign in found):
                raise ReportError(f"{edge}: {instance}/{pin} lines are {found}, one {mark} line a check expected")
            delays = [delay for delay, _ in found]
            if max(delays) - min(delays) > 1e-4:
                raise ReportError(f"{edge}: the wire delays {delays} of the checks differ")
            pieces[f"wire {edge}"] = delays[0] * 1e-9
        return pieces

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index

        # D sits at SCD's old level, the side state of the SCD tables
        old = "vgnd" if rising else "vpwr"
        wire = scan_wire(bench.wire_cap)
        nodes = wire_nodes(wire, f"q1_{i}", f"d2_{i}", lambda k: f"w{k}_{i}")
        return "\n".join(
            [
                f"* copy {i}, FF2 at the {copy.prior} value, offset {copy.offset * 1e12:.3f} ps",
                f"vclk1_{i} clk1_{i} 0 {pulses(LAUNCH_PRECONDITION, launch, bench)}",
                f"vclk2_{i} clk2_{i} 0 {pulses(CAPTURE_PRECONDITION, launch + copy.offset, bench)}",
                f"vd_{i} d1_{i} 0 {launch_data(rising, copy.prior, bench)}",
                place(f"xlaunch_{i}", SCAN_FLOP, bench,
                      {"CLK": f"clk1_{i}", "D": old, "SCD": f"d1_{i}", "SCE": "vpwr", "Q": f"q1_{i}"}),
            ]
            + wire_lines(wire, nodes, i)
            + [
                place(f"xcapture_{i}", SCAN_FLOP, bench,
                      {"CLK": f"clk2_{i}", "D": old, "SCD": f"d2_{i}", "SCE": "vpwr", "Q": f"q2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    def measure(self, waves, index, rising, bench, tstop, launch):
        measured = super().measure(waves, index, rising, bench, tstop, launch)
        measured["wire"] = wire_delay(waves, index["setup"], rising, bench, launch)
        return measured

    def figures(self, edge, offsets, measured, rounds):
        figures = super().figures(edge, offsets, measured, rounds)
        figures[f"wire {edge}"] = measured["wire"]
        return figures

    details = FlopToFlop.details + (("wire, launch Q to capture SCD", "wire {}"),)


class EnableFlop(Design):
    """One edfxtp_1, written to SDF for its conditional checks and not timed."""

    name = "enable"
    title = f"{ENABLE_FLOP}, SDF only"
    cells = (ENABLE_FLOP,)
    wire_nets = ()
    clock_ports = ("clk",)


DESIGNS = (FlopToFlop(), FlopToLatch(), GatedClock(), ResetRelease(), ScanShift())
DESIGN = {design.name: design for design in DESIGNS}

# designs whose SDF is written and read back, the timed ones and the enable flop
SDF_DESIGNS = DESIGNS + (EnableFlop(),)


# hand lookups


def table_lookups(lib_path, cell, pin, related, timing_type, name, load_cell, load_pin, wire_cap, transition):
    """CELL's RELATED-to-PIN delay of each edge at TRANSITION into the wire and LOAD_CELL's LOAD_PIN."""
    from . import interpolate, liberty

    try:
        tables, figures = liberty.read_written(lib_path)
        out = {}
        for edge, table, capacitance in (("rise", "cell_rise", "rise_capacitance"),
                                         ("fall", "cell_fall", "fall_capacitance")):
            if (load_cell, load_pin, capacitance) not in figures:
                raise PathError(f"{lib_path}: {load_cell} pin {load_pin} has no {capacitance}")
            load = wire_cap * 1e12 + figures[(load_cell, load_pin, capacitance)]
            arc = liberty.written_arc(tables, (cell, pin, related, timing_type, None, table))
            out[f"{name} {edge}"] = interpolate.arc_value(
                arc, table, input_net_transition=transition * 1e9, total_output_net_capacitance=load) * 1e-9
    except liberty.LibertyError as error:
        raise PathError(str(error)) from error
    return out


def check_hand(design, sta, lib_path, wire_cap=WIRE_CAP, text=None):
    """OpenSTA's arrivals must be the table lookup done by hand, which catches a swapped edge or a wrong load.

    TEXT is the design's OpenSTA output, which holds the figures that only the lookup checks.
    """
    figures = dict(sta)
    if text is not None:
        figures.update(design.pieces(text))
    for name, expected in design.hand(lib_path, wire_cap).items():
        if name not in figures:
            raise PathError(f"{design.name}: OpenSTA gives no {name} to compare with the table lookup")
        below, above = design.hand_window(name)
        difference = figures[name] - expected
        if not -below <= difference <= above:
            raise PathError(f"{design.name}: OpenSTA's {name} {figures[name] * 1e12:.2f} ps differs from the table "
                            f"lookup {expected * 1e12:.2f} ps by {difference * 1e12:+.2f} ps, outside "
                            f"-{below * 1e12:g} to +{above * 1e12:g} ps")
        print(f"paths: {design.name} OpenSTA {name} {figures[name] * 1e12:.2f} ps, table lookup "
              f"{expected * 1e12:.2f} ps", flush=True)


# SDF

SDF_CHECKS = {"setup": "SETUP", "hold": "HOLD", "recovery": "RECOVERY", "removal": "REMOVAL"}
SDF_CLOCK_EDGES = {"rising": "posedge", "falling": "negedge"}
SDF_DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
SDF_TOKEN = re.compile(r'\s*(?:([()])|("[^"]*")|([^\s()"]+))')
SDF_SAMPLES = ("scan", "enable", "reset")
ANNOTATION_LINES = [
    re.compile(r"^\s+Not\s*$"),
    re.compile(r"^(?:Check|Delay) type\s+Total\s+Annotated\s+Annotated\s*$"),
    re.compile(r"^-+$"),
]


class SdfError(PathError):
    pass


def _plain(value):
    return getattr(value, "value", value)


def _condition(text):
    return None if text is None else "".join(str(text).split())


def sdf_tree(text):
    """The SDF as nested lists of words, with whole-line // comments dropped."""
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("//"))
    stack = [[]]
    position = 0
    while body[position:].strip():
        match = SDF_TOKEN.match(body, position)
        if match is None:
            raise SdfError(f"unreadable SDF text {body[position:position + 40]!r}")
        position = match.end()
        bracket, quoted, word = match.groups()
        if bracket == "(":
            stack.append([])
        elif bracket == ")":
            if len(stack) == 1:
                raise SdfError("the SDF closes a group that it never opened")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append(quoted or word)
    if len(stack) != 1:
        raise SdfError("the SDF ends inside a group")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise SdfError("the SDF is not one DELAYFILE group")
    return stack[0][0]


def sdf_port(spec):
    """Edge, pin and condition of one port of a timing check, such as (COND SCE == 1'b0 (posedge D))."""
    condition = None
    if isinstance(spec, list) and spec[:1] == ["COND"]:
        words = spec[1:-1]
        if not words or any(isinstance(word, list) for word in words):
            raise SdfError(f"unreadable COND {spec}")
        condition = " ".join(words)
        spec = spec[-1]
    if (isinstance(spec, list) and len(spec) == 2 and spec[0] in ("posedge", "negedge")
            and isinstance(spec[1], str)):
        return spec[0], spec[1], condition
    raise SdfError(f"unreadable timing check port {spec}")


def sdf_checks(text):
    """Every timing check of the SDF with its min and max value.

    A check is keyed by instance, cell, check, data edge, pin, condition, clock edge and clock pin.
    """
    checks = []
    for cell in sdf_tree(text)[1:]:
        if not isinstance(cell, list) or cell[:1] != ["CELL"]:
            continue
        fields = {group[0]: group[1:] for group in cell[1:] if isinstance(group, list) and group}
        if "CELLTYPE" not in fields or "INSTANCE" not in fields:
            raise SdfError("an SDF cell lacks its CELLTYPE or INSTANCE")
        celltype = "".join(fields["CELLTYPE"]).strip('"')
        instance = "".join(fields["INSTANCE"])
        for group in cell[1:]:
            if not isinstance(group, list) or group[:1] != ["TIMINGCHECK"]:
                continue
            for entry in group[1:]:
                if not isinstance(entry, list) or len(entry) != 4 or entry[0] not in SDF_CHECKS.values():
                    raise SdfError(f"{instance}: unreadable timing check {entry}")
                keyword, data, clock, value = entry
                data_edge, pin, condition = sdf_port(data)
                clock_edge, clock_pin, clock_condition = sdf_port(clock)
                if clock_condition is not None and _condition(clock_condition) != _condition(condition):
                    raise SdfError(f"{instance}: {keyword} {pin} has COND {condition} on the data and "
                                   f"{clock_condition} on the clock")
                number = r"-?\d+(?:\.\d+)?"
                triple = value[0] if isinstance(value, list) and len(value) == 1 else None
                match = re.fullmatch(rf"({number})::({number})", triple) if isinstance(triple, str) else None
                if match is None:
                    raise SdfError(f"{instance}: {keyword} {pin} has the unreadable value {value}")
                checks.append(((instance, celltype, keyword, data_edge, pin, condition, clock_edge, clock_pin),
                               (float(match.group(1)), float(match.group(2)))))
    return checks


def liberty_checks(lib_path):
    """The SDF timing checks that an instance of each cell of a written library must get, by cell.

    Each check is (check, data edge, pin, condition, clock edge, clock pin), with the condition written without
    spaces.
    """
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise SdfError(f"cannot read {lib_path}: {error.strerror}") from error
    except Exception as error:
        raise SdfError(f"{lib_path}: Liberty that cannot be read ({type(error).__name__}: {error})") from error
    expected = {}
    for cell in library.get_groups("cell"):
        checks = expected.setdefault(_plain(cell.args[0]), Counter())
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind, _, direction = str(_plain(timing.get("timing_type"))).partition("_")
                if kind not in SDF_CHECKS:
                    continue
                if direction not in SDF_CLOCK_EDGES:
                    raise SdfError(f"{lib_path}: {_plain(cell.args[0])} pin {_plain(pin.args[0])} has the timing "
                                   f"type {_plain(timing.get('timing_type'))}, which no SDF check stands for")
                for table in timing.groups:
                    if table.group_name in SDF_DATA_EDGES:
                        checks[(SDF_CHECKS[kind], SDF_DATA_EDGES[table.group_name], _plain(pin.args[0]),
                                _condition(_plain(timing.get("sdf_cond"))), SDF_CLOCK_EDGES[direction],
                                _plain(timing.get("related_pin")))] += 1
    return expected


def compare_sdf(checks, expected):
    """Each instance's checks must be exactly those of its cell in the library."""
    found = {}
    for (instance, celltype, *check), _ in checks:
        check[3] = _condition(check[3])
        found.setdefault((instance, celltype), Counter())[tuple(check)] += 1
    for (instance, celltype), counter in found.items():
        if celltype not in expected:
            raise SdfError(f"{instance}: {celltype} is not in the library")
        missing = expected[celltype] - counter
        extra = counter - expected[celltype]
        if missing or extra:
            shown = [f"{'missing' if group is missing else 'unexpected'} {' '.join(str(word) for word in key)}"
                     for group in (missing, extra) for key in group]
            raise SdfError(f"{instance} ({celltype}): {'; '.join(shown)}")


def parse_annotation(lines, what):
    """Rows of report_annotated_check or report_annotated_delay; every arc must be annotated."""
    rows = {}
    total = None
    for line in lines:
        if not line.strip() or any(pattern.match(line) for pattern in ANNOTATION_LINES):
            continue
        row = re.fullmatch(r"(\S.*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        summed = re.fullmatch(r"\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        if row:
            rows[row.group(1)] = tuple(int(value) for value in row.groups()[1:])
        elif summed and total is None:
            total = tuple(int(value) for value in summed.groups())
        else:
            raise ReportError(f"{what}: unparsed line {line!r}")
    if not rows or total is None:
        raise ReportError(f"{what}: no annotation table")
    for name, (count, annotated, missing) in rows.items():
        if annotated + missing != count:
            raise ReportError(f"{what}: the counts of {name} do not add up")
        if missing:
            raise ReportError(f"{what}: {missing} of {count} {name} are not annotated")
    if tuple(map(sum, zip(*rows.values()))) != total:
        raise ReportError(f"{what}: the rows do not add up to the total")
    return rows


def sdf_inputs(design, folder, wire_cap=WIRE_CAP):
    inputs = {"BISTABLE_DESIGN": design.name, "BISTABLE_SPEF": "", "BISTABLE_WIRE_NETS": " ".join(design.wire_nets),
              "BISTABLE_CLOCK_PORTS": " ".join(design.clock_ports)}
    inputs.update(design.sta_inputs(folder, wire_cap))
    return inputs


def write_sdf(design, lib_path, sdf_path, work_dir, wire_cap=WIRE_CAP):
    """Write DESIGN's SDF on LIB_PATH with OpenSTA, under a first line that names its generator."""
    work_dir = Path(work_dir)
    written = (work_dir / f"{design.name}.sta.sdf").resolve()
    inputs = dict(sdf_inputs(design, work_dir, wire_cap), BISTABLE_SDF=str(written))
    text = run_sta(lib_path, work_dir, "sdf_write.tcl", wire_cap=wire_cap, inputs=inputs)
    report_sections(text, [], strict=True)
    try:
        body = written.read_text()
    except OSError as error:
        raise SdfError(f"OpenSTA wrote no SDF for {design.name}: {error.strerror}") from error
    written.unlink()
    sdf_path = Path(sdf_path)
    sdf_path.parent.mkdir(parents=True, exist_ok=True)
    sdf_path.write_text(f"// Generated by bistable.paths.write_sdf (bistable/paths.py, sta/sdf_write.tcl) with "
                        f"OpenSTA write_sdf from {Path(lib_path).name}; do not edit.\n" + body)
    return sdf_path


def read_sdf_back(design, lib_path, sdf_path, work_dir):
    """Annotation of DESIGN read with its SDF in a fresh OpenSTA; any warning fails."""
    inputs = dict(sdf_inputs(design, work_dir), BISTABLE_SDF=str(Path(sdf_path).resolve()))
    text = run_sta(lib_path, work_dir, "sdf_read.tcl", inputs=inputs)
    sections = report_sections(text, ["checks", "delays"], strict=True)
    return {"checks": parse_annotation(sections["checks"], f"{design.name} SDF checks"),
            "delays": parse_annotation(sections["delays"], f"{design.name} SDF delays")}


def check_sdf(design, lib_path, work_dir, wire_cap=WIRE_CAP, sdf_path=None, expected=None):
    """Write DESIGN's SDF, check its timing checks against the library, and read it back."""
    work_dir = Path(work_dir) / design.name
    sdf_path = write_sdf(design, lib_path, sdf_path or work_dir / f"{design.name}.sdf", work_dir, wire_cap)
    checks = sdf_checks(sdf_path.read_text())
    if not checks:
        raise SdfError(f"{sdf_path}: no timing checks")
    compare_sdf(checks, liberty_checks(lib_path) if expected is None else expected)
    annotation = read_sdf_back(design, lib_path, sdf_path, work_dir)
    conditional = sum(1 for (key, _) in checks if key[5] is not None)
    print(f"paths: {design.name} SDF {sdf_path}, {len(checks)} checks, {conditional} with COND, read back whole",
          flush=True)
    return {"path": str(sdf_path), "checks": len(checks), "conditional": conditional, "annotation": annotation}


def write_samples(lib_path, out_dir, wire_cap=WIRE_CAP, work_dir=WORK_DIR / "samples"):
    """The committed samples: the scan design's SPEF and the SDF of the designs that SDF_SAMPLES names."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "paths_scan.spef").write_text(spef_text(scan_wire(wire_cap)))
    expected = liberty_checks(lib_path)
    designs = {design.name: design for design in SDF_DESIGNS}
    return [check_sdf(designs[name], lib_path, work_dir, wire_cap, out_dir / f"paths_{name}.sdf", expected)["path"]
            for name in SDF_SAMPLES]


# ngspice runs


def measure_edge(design, edge, bench, search_config, work_dir, stopping=None):
    """ngspice figures of one design and data edge, one deck of every open search's copies a round."""
    rising = edge == "rise"
    folder = Path(work_dir) / design.name / edge
    sides = [open_side(entry.kind, edge, entry.passes_low, search_config) for entry in design.searches]
    prior = {entry.kind: entry.prior for entry in design.searches}
    references = design.references(rising)
    state = {"round": 0, "measured": None}

    # probes of different searches that need the same stimulus share one copy
    def evaluate(batch):
        if stopping is not None and stopping.is_set():
            raise PathError(f"{design.name} {edge} data stopped, because another search failed")
        first = state["measured"] is None
        wanted = {Copy(prior[side.kind], x) for side, x in batch}
        if first:
            wanted |= set(references.values())
        copies = sorted(wanted, key=lambda copy: (copy.prior, copy.offset))
        name = f"round{state['round']:02d}"
        print(f"paths: {design.name}, {edge} data, {name}, {len(copies)} copies", flush=True)
        waves, launch, tstop = simulate(design, copies, rising, bench, folder, name)
        state["round"] += 1
        index = {copy: i for i, copy in enumerate(copies)}
        if first:
            places = {key: index[copy] for key, copy in references.items()}
            state["measured"] = design.measure(waves, places, rising, bench, tstop, launch)
        return [
            design.judge(waves, index[Copy(prior[side.kind], x)], side.kind, rising, bench, tstop, state["measured"])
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
