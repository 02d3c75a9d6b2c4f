"""Written constraint values against a separate simulation"""

import re
from contextlib import ExitStack
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import arcs, deck, ngspice
from .netlist import SUPPLIES, extracted, instance_line, subckt_ports
from .pool import FolderLock
from .thresholds import read_header

# margin either side of the written value
MARGIN_PCT = 5.0
MARGIN_PS = 2.0

# written pin capacitance against a resistor-driven charge
CAPACITANCE_PCT = 5.0
CHARGE_RESISTOR = 20e3
CHARGE_RISE = 1.0e-9
CHARGE_FALL = 5.0e-9

# stimulus timeline in seconds, kept apart from the characterisation timelines on purpose
PRESET_RISE = 0.1e-9
PRESET_FALL = 0.5e-9
OLD_EDGE = 0.8e-9
REOPEN = 1.2e-9
MEASURED = 6.0e-9
WINDOW = 4.0e-9
SETTLE = 1.5e-9
CLOCK_HIGH = 1.5e-9
FAR_SETUP = 2.5e-9
FAST = 0.01e-9
TIME_GRID = 1e-15

# RESET_B of a reset flop falls at the old-value edge and must stay low this long before it rises again, so
# that Q has fallen to its rail and the storage has settled before the measured edges
RESET_HELD = 1.0e-9

# RESET_B falls over as much as 2.5 ns, so the measured edges of recovery and removal come this much later,
# which leaves room for a reference released FAR_SETUP before CLK
RESET_LATER = 2.5e-9

# timing types whose constrained edge precedes the related one, and those of an asynchronous reset
LEADING = ("setup", "recovery")
RESET_TYPES = ("recovery", "removal")

# rail nets of the deck
RAILS = {"ground": "0", "power": "vdd"}


class CrosscheckError(Exception):
    pass


def parsed(lib_path):
    """The written Liberty, parsed; an unreadable file or text fails."""
    try:
        text = Path(lib_path).read_text()
    except OSError as error:
        raise CrosscheckError(f"cannot read {lib_path}: {error.strerror}") from error
    try:
        return parse_liberty(text)
    except Exception as error:
        raise CrosscheckError(f"{lib_path}: Liberty that cannot be read ({type(error).__name__})") from error


def read_constraint(lib_path, cell, pin, timing_type, table):
    """Index and values of one constraint table of the written Liberty, axes by name."""
    library = parsed(lib_path)
    templates = {}
    for group in library.get_groups("lu_table_template"):
        attributes = {a.name: str(a.value).strip('"') for a in group.attributes}
        templates[str(group.args[0]).strip('"')] = attributes
    for cell_group in library.get_groups("cell"):
        if str(cell_group.args[0]).strip('"') != cell:
            continue
        for pin_group in cell_group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                if str(timing["timing_type"]).strip('"') != timing_type:
                    continue
                found = timing.get_groups(table)
                if len(found) != 1:
                    raise CrosscheckError(f"{cell} {pin} {timing_type} has {len(found)} {table} tables")
                group = found[0]
                template = templates.get(str(group.args[0]).strip('"'))
                if template is None:
                    raise CrosscheckError(f"{table} names an unknown template {group.args[0]}")
                index_1 = [float(v) for v in group.get_array("index_1")[0]]
                index_2 = [float(v) for v in group.get_array("index_2")[0]]
                values = [[float(v) for v in row] for row in group.get_array("values")]
                by_name = {template["variable_1"]: index_1, template["variable_2"]: index_2}
                if set(by_name) != {"constrained_pin_transition", "related_pin_transition"}:
                    raise CrosscheckError(f"{table} template has variables {sorted(by_name)}")
                return template["variable_1"], index_1, index_2, values
    raise CrosscheckError(f"{lib_path}: no {timing_type} {table} on {cell} pin {pin}")


def value_at(lib_path, cell, pin, timing_type, table, constrained, related):
    """The written value at a grid point given by constrained and related transition (ns)."""
    first, index_1, index_2, values = read_constraint(lib_path, cell, pin, timing_type, table)
    if first == "constrained_pin_transition":
        i, j = index_1.index(constrained), index_2.index(related)
    else:
        i, j = index_1.index(related), index_2.index(constrained)
    return values[i][j]


def middle_point(lib_path, cell, pin, timing_type, table):
    """Constrained and related transition (ns) at the middle index of each axis of a written table, and its value."""
    first, index_1, index_2, values = read_constraint(lib_path, cell, pin, timing_type, table)
    i, j = len(index_1) // 2, len(index_2) // 2
    if first == "constrained_pin_transition":
        return index_1[i], index_2[j], values[i][j]
    return index_2[j], index_1[i], values[i][j]


def written_capacitance(lib_path, cell):
    """Input pin capacitance (pF) of a cell in the written Liberty."""
    library = parsed(lib_path)
    for cell_group in library.get_groups("cell"):
        if str(cell_group.args[0]).strip('"') != cell:
            continue
        out = {}
        for pin_group in cell_group.get_groups("pin"):
            if str(pin_group["direction"]).strip('"') != "input":
                continue
            value = pin_group["capacitance"]
            if value is None:
                raise CrosscheckError(f"{cell} pin {pin_group.args[0]} has no capacitance")
            out[str(pin_group.args[0]).strip('"')] = float(value)
        return out
    raise CrosscheckError(f"{lib_path}: no cell {cell}")


def capacitance_lines(index, cell, ports, pin, state, vdd, inputs):
    """An instance whose PIN is charged through a resistor, the charge read by ngspice's own integral.

    Every other input must be held by STATE, because a floating input leaves the cell's state unknown.
    """
    undriven = [other for other in inputs if other != pin and other not in state]
    unknown = [other for other in state if other not in inputs or other == pin]
    if undriven or unknown:
        raise CrosscheckError(f"{cell} pin {pin}: side state {state} leaves {undriven} undriven and names "
                              f"{unknown}, which are not other inputs")
    signals = {}
    for port in ports:
        if port in SUPPLIES:
            continue
        if port == pin:
            signals[port] = f"cp{index}"
        elif port in state:
            signals[port] = "vdd" if state[port] else "0"
        else:
            signals[port] = f"cfloat{index}_{port.lower()}"
    step = [(0, 0), (CHARGE_RISE, 0), (CHARGE_RISE + FAST, vdd), (CHARGE_FALL, vdd), (CHARGE_FALL + FAST, 0)]
    return [
        instance_line(f"xc{index}", cell, ports, signals, RAILS),
        f"vcs{index} cs{index} 0 {deck.pwl(step)}",
        f"rcs{index} cs{index} cp{index} {CHARGE_RESISTOR:g}",
    ], [
        f"meas tran qrise{index} integ i(vcs{index}) from={CHARGE_RISE - 0.1e-9:g} to={CHARGE_FALL - 0.1e-9:g}",
        f"meas tran qfall{index} integ i(vcs{index}) from={CHARGE_FALL - 0.1e-9:g} to={MEASURED + WINDOW:g}",
    ]


def largest_charge(cell, pin, capacitance_cases, measured, vdd):
    """Capacitance (pF) of PIN at the side state that draws the most charge, from the measured integrals."""
    charges = []
    for index, (other, _) in enumerate(capacitance_cases):
        if other != pin:
            continue
        try:
            rise, fall = measured[f"qrise{index}"], measured[f"qfall{index}"]
        except KeyError as error:
            raise CrosscheckError(f"{cell} pin {pin}: charge measurement missing from the log") from error
        charges.append(0.5 * (abs(rise) + abs(fall)) / vdd * 1e12)
    if not charges:
        raise CrosscheckError(f"{cell} pin {pin}: no side state was measured")
    return max(charges)


def capacitance_row(cell, pin, written, separate):
    """Judge a written capacitance against the separate charge, both in pF."""
    if not separate > 0:
        raise CrosscheckError(f"{cell} pin {pin}: the separate charge is {separate}")
    error = abs(written - separate) / separate * 100
    return {"cell": cell, "kind": "capacitance", "pin": pin, "written_pf": written, "separate_pf": separate,
            "error_pct": error, "as_expected": error <= CAPACITANCE_PCT}



# stimulus and expected outputs of one instance


@dataclass(frozen=True)
class Edge:
    """OUTPUT crosses its threshold after the input crossing at LAUNCH, then stays near its new rail until UNTIL."""

    output: str
    rising: bool
    launch: float
    until: float = None


@dataclass(frozen=True)
class Level:
    """OUTPUT stays within the glitch limit of one rail from START to the end of the run."""

    output: str
    high: bool
    start: float


@dataclass(frozen=True)
class Stimulus:
    sources: dict
    checks: tuple
    end: float


def ramp(thresholds, transition, rising):
    """Full ramp of an input edge whose lower-to-upper time is TRANSITION times the derate."""
    if rising:
        share = (thresholds.upper_rise - thresholds.lower_rise) / 100
    else:
        share = (thresholds.upper_fall - thresholds.lower_fall) / 100
    return transition * thresholds.derate / share


def crossing_share(thresholds, rising):
    """Part of the ramp that lies before the input delay threshold."""
    return thresholds.input_rise / 100 if rising else 1 - thresholds.input_fall / 100


class Wave:
    """PWL points of one source, built edge by edge."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start, duration, target):
        if start <= self.points[-1][0]:
            raise CrosscheckError(f"an edge at {start * 1e12:.1f} ps does not fit the stimulus timeline")
        self.points += [(start, self.points[-1][1]), (start + duration, target)]
        return self

    def cross(self, crossing, duration, target, share):
        """An edge whose delay threshold crossing lies at CROSSING."""
        return self.move(crossing - share * duration, duration, target)


def stimulus(kind, timing_type, data_rising, offset, constrained_slew, related_slew, thresholds, vdd):
    """Sources and expected outputs of one instance; OFFSET (s) is the setup, hold, recovery or removal time,
    None for no constrained edge at all, and DATA_RISING picks rise_constraint."""
    setup = timing_type.startswith(LEADING)
    reset = timing_type.startswith(RESET_TYPES)
    if reset and (kind != "flop_reset" or not data_rising):
        raise CrosscheckError(f"{timing_type} is checked on a reset flop with RESET_B rising only, "
                              f"not on kind {kind} with RESET_B {'rising' if data_rising else 'falling'}")
    fast = ramp(thresholds, FAST, True)
    measured = MEASURED + (RESET_LATER if reset else 0.0)
    old, new = (0.0, vdd) if data_rising else (vdd, 0.0)
    data_ramp = ramp(thresholds, constrained_slew, data_rising)
    data_share = crossing_share(thresholds, data_rising)
    data_cross = None if offset is None else (measured - offset if setup else measured + offset)
    data_start = None if offset is None else data_cross - data_share * data_ramp

    # build the constrained pin, which a hold instance starts on the new value and then parks on the old one;
    # RESET_B is parked low the same way, so that it pulls a clocked 1 on Q down before it is released
    # RESET_B falls with the constrained transition, because the removal time depends on how it fell
    parked = reset or not setup
    park_ramp = ramp(thresholds, constrained_slew, not data_rising) if reset else fast
    data = Wave(new if parked else old)
    if parked:
        data.move(OLD_EDGE, park_ramp, old)
    if data_cross is not None:
        if reset and data_start < OLD_EDGE + park_ramp + RESET_HELD:
            raise CrosscheckError(f"RESET_B rises {(data_start - OLD_EDGE - park_ramp) * 1e12:.1f} ps after its "
                                  f"fall, less than the {RESET_HELD * 1e12:.0f} ps that Q needs to settle low")
        data.cross(data_cross, data_ramp, new, data_share)
    steady = {}

    if kind in ("flop_both_outputs", "flop_reset"):
        clock_ramp = ramp(thresholds, related_slew, True)
        clock = Wave(0.0).move(PRESET_RISE, fast, vdd).move(PRESET_FALL, fast, 0.0)
        clock.cross(measured, clock_ramp, vdd, crossing_share(thresholds, True))
        clock_start = clock.points[-2][0]

        # recovery clocks the 1 on D into Q, removal keeps Q cleared through the whole window
        if reset:
            sources = {"CLK": clock.points, "RESET_B": data.points}
            steady["D"] = vdd
            if setup:
                checks = (Edge("Q", True, measured),)
            else:
                start = clock_start if data_start is None else min(clock_start, data_start)
                checks = (Level("Q", False, start),)
        else:
            captured_high = data_rising if setup else not data_rising
            sources = {"CLK": clock.points, "D": data.points}
            checks = (Edge("Q", captured_high, MEASURED),)
            if kind == "flop_reset":
                steady["RESET_B"] = vdd

    elif kind == "latch_high":
        gate_ramp = ramp(thresholds, related_slew, False)
        gate = Wave(0.0).move(PRESET_RISE, fast, vdd)

        # store the new value of a hold instance, then open again so that Q moves back to the old one
        if not setup:
            gate.move(PRESET_FALL, fast, 0.0).move(REOPEN, fast, vdd)
        gate.cross(MEASURED, gate_ramp, 0.0, crossing_share(thresholds, False))
        gate_start = gate.points[-2][0]
        sources = {"D": data.points, "GATE": gate.points}
        if setup:
            checks = (Edge("Q", data_rising, data_cross),)
        else:
            start = gate_start if data_start is None else min(gate_start, data_start)
            checks = (Level("Q", not data_rising, start),)

    elif kind == "clock_gate":
        rise_ramp = ramp(thresholds, related_slew, True)
        fall_ramp = ramp(thresholds, related_slew, False)

        # pulse CLK once, and expect GCLK to pass it whole or to stay low
        clock = Wave(0.0).cross(MEASURED, rise_ramp, vdd, crossing_share(thresholds, True))
        clock_start = clock.points[-2][0]
        clock.move(clock.points[-1][0] + CLOCK_HIGH, fall_ramp, 0.0)
        clock_fall = clock.points[-2][0] + crossing_share(thresholds, False) * fall_ramp
        sources = {"CLK": clock.points, "GATE": data.points}
        if data_rising == setup:
            checks = (Edge("GCLK", True, MEASURED, until=clock_fall), Edge("GCLK", False, clock_fall))
        else:
            checks = (Level("GCLK", False, clock_start),)

    else:
        raise CrosscheckError(f"no cross-check stimulus for cell kind {kind}")

    # hold the remaining inputs steady to the end
    last = max(points[-1][0] for points in sources.values())
    end = max(measured + WINDOW, last + SETTLE)
    for pin, level in steady.items():
        sources[pin] = [(0.0, level), (end, level)]
    return Stimulus(sources=sources, checks=checks, end=end)


# judging the waveforms


def first_crossing(time, values, level, rising, after):
    """First time after AFTER at which VALUES crosses LEVEL in the given direction, interpolated."""
    above = values >= level
    moves = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    for i in np.nonzero(moves)[0]:
        at = time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i])
        if at > after:
            return float(at)
    return None


def worst_value(time, values, start, stop, high, with_start=True):
    """Lowest value over [START, STOP] when the output should be high, else the highest.

    An edge's hold starts where the output crosses the glitch limit, so there the start itself is left out.
    """
    inside = (time > start) & (time < stop)
    ends = [start, stop] if with_start else [stop]
    samples = np.concatenate([values[inside], np.interp(ends, time, values)])
    return float(samples.min() if high else samples.max())


@dataclass(frozen=True)
class Limits:
    vdd: float
    output_rise: float
    output_fall: float
    pushout: float
    glitch: float

    @classmethod
    def of(cls, thresholds, vdd, pushout_pct, glitch_pct):
        return cls(vdd, thresholds.output_rise / 100 * vdd, thresholds.output_fall / 100 * vdd,
                   1 + pushout_pct / 100, glitch_pct / 100 * vdd)


def judge(checks, time, outputs, end, limits, references=None):
    """Passed or not, the delay of each Edge (None for a Level or a missing edge), and the reasons in words."""
    passed = True
    delays = []
    notes = []

    def near_rail(value, high):
        return value >= limits.vdd - limits.glitch if high else value <= limits.glitch

    for number, check in enumerate(checks):
        values = outputs[check.output]
        if isinstance(check, Level):
            worst = worst_value(time, values, check.start, end, check.high)
            delays.append(None)
            notes.append(f"{check.output} held {'high' if check.high else 'low'}, worst {worst:.3f} V")
            if not near_rail(worst, check.high):
                passed = False
                notes[-1] += " (past G)"
            continue

        # find the edge and compare its delay with the reference
        word = "rise" if check.rising else "fall"
        level = limits.output_rise if check.rising else limits.output_fall
        crossed = first_crossing(time, values, level, check.rising, check.launch)
        if crossed is None:
            passed = False
            delays.append(None)
            notes.append(f"{check.output} made no {word}")
            continue
        delay = crossed - check.launch
        delays.append(delay)
        note = f"{check.output} {word} {delay * 1e12:.1f} ps"
        reference = references[number] if references else None
        if reference is not None:
            note += f" (limit {limits.pushout * reference * 1e12:.1f} ps)"
            if delay > limits.pushout * reference:
                passed = False
                note += " past P"
        if delay <= 0:
            passed = False
            note += " before its launch"

        # judge the new level from the time it comes within G of its rail
        stop = end if check.until is None else check.until
        rail = limits.vdd - limits.glitch if check.rising else limits.glitch
        settled = first_crossing(time, values, rail, check.rising, crossed)
        if settled is None or settled >= stop:
            passed = False
            note += ", never within G of its rail"
        else:
            worst = worst_value(time, values, settled, stop, check.rising, with_start=False)
            note += f", worst {worst:.3f} V"
            if not near_rail(worst, check.rising):
                passed = False
                note += " (past G)"
        notes.append(note)
    return passed, delays, notes


# the deck


def net(pin, index):
    return f"{pin.lower().replace('_', '')}{index}"


def pwl(points):
    """PWL text with every time on a 1 fs grid."""
    return "pwl(" + " ".join(f"{round(t / TIME_GRID) * TIME_GRID:.15g} {v:.6g}" for t, v in points) + ")"


def instance_lines(index, cell, ports, sources, outputs, load):
    """An instance of CELL with a PWL source on each input in SOURCES and LOAD on each output."""
    signals = {pin: net(pin, index) for pin in [*sources, *outputs]}
    lines = [instance_line(f"x{index}", cell, ports, signals, RAILS)]
    lines += [f"v{net(pin, index)} {net(pin, index)} 0 {pwl(points)}" for pin, points in sources.items()]
    lines += [f"c{net(pin, index)} {net(pin, index)} 0 {load:.6g}" for pin in outputs]
    return lines


def margin_of(written):
    """Distance (s) of the inside and outside instances from a written value."""
    return max(MARGIN_PCT / 100 * abs(written), MARGIN_PS * 1e-12)


def cases_of(spec, lib_path, thresholds, vdd):
    """Reference, inside and outside instances of every constraint table that an arc has, at its middle point."""
    cases = []
    for arc in spec.constraint_arcs:
        leading = arc.timing_type.startswith(LEADING)
        for data_rising in arc.edges:
            table = "rise_constraint" if data_rising else "fall_constraint"
            constrained, related, value = middle_point(lib_path, spec.name, arc.pin, arc.timing_type, table)
            written = value * 1e-9
            margin = margin_of(written)
            offsets = [("inside", written + margin), ("outside", written - margin)]
            made = {label: stimulus(spec.kind, arc.timing_type, data_rising, offset, constrained * 1e-9,
                                    related * 1e-9, thresholds, vdd) for label, offset in offsets}

            # add a reference for a table whose outputs move, with the constrained edge far away or left out
            if any(isinstance(check, Edge) for check in made["inside"].checks):
                far = FAR_SETUP if leading else None
                made = {"reference": stimulus(spec.kind, arc.timing_type, data_rising, far, constrained * 1e-9,
                                              related * 1e-9, thresholds, vdd), **made}
                offsets = [("reference", far), *offsets]
            for label, offset in offsets:
                cases.append({"arc": arc, "table": table, "written": written, "label": label, "offset": offset,
                              "constrained": constrained, "related": related, "stimulus": made[label]})
    return cases


def run(config, lib_path, netlist_dir="build/netlists", work_dir="build/work", report_path=None, log=print,
        cells=None):
    # lock every cell's folder before anything runs
    cells = list(cells or config.cells)
    folders = {cell: Path(work_dir) / config.name / cell / "crosscheck" for cell in cells}
    with ExitStack() as locks:
        for folder in folders.values():
            locks.enter_context(FolderLock(folder))
        return _run(config, lib_path, netlist_dir, folders, report_path, log)


def _run(config, lib_path, netlist_dir, folders, report_path, log):
    header = read_header(config.corner.liberty_header)
    thresholds = header.thresholds
    vdd = config.corner.vdd
    load = config.criteria.constraint_load
    limits = Limits.of(thresholds, vdd, config.criteria.pushout_pct, config.criteria.glitch_pct)
    rows = []
    for cell, folder in folders.items():
        netlist = extracted(netlist_dir, cell)
        spec = arcs.cell_spec(cell)
        ports = subckt_ports(netlist.read_text(), cell)
        cases = cases_of(spec, lib_path, thresholds, vdd)
        written_pins = written_capacitance(lib_path, cell)

        # render one deck, one instance per case and per pin and side state
        capacitance_cases = [(pin, state) for pin, states in spec.capacitance_states.items() for state in states]
        lines, measures = [], []
        for index, (pin, state) in enumerate(capacitance_cases):
            instance, charge = capacitance_lines(index, cell, ports, pin, state, vdd, spec.inputs)
            lines += instance
            measures += charge
        for index, case in enumerate(cases):
            lines += instance_lines(index, cell, ports, case["stimulus"].sources, spec.outputs, load)
        stop = max(case["stimulus"].end for case in cases)
        saves = [f"v({net(pin, index)})" for index in range(len(cases)) for pin in spec.outputs]
        text = deck.render(
            "crosscheck.sp", cell=cell, corner=config.corner.name, count=len(cases),
            models=deck.model_lines(config.corner), netlist=netlist.resolve(),
            temperature=f"{config.corner.temperature:g}", options=deck.options_line(config.options),
            vdd=f"{vdd:g}", instances="\n".join(lines), measures="\n".join(measures),
            tran=deck.tran_line(config.options, stop), raw="crosscheck.raw", saves=" ".join(saves),
        )
        log(f"{cell}: {len(cases)} constraint instances and {len(capacitance_cases)} charge instances, "
            f"{stop * 1e9:g} ns")
        waves = ngspice.run(text, folder, "crosscheck", saves, stop)
        measured = {}
        for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", (folder / "crosscheck.log").read_text(),
                                      re.MULTILINE):
            measured[name.lower()] = float(value)

        # compare written capacitance with the largest charge over the side states
        for pin in spec.capacitance_states:
            if pin not in written_pins:
                raise CrosscheckError(f"{lib_path}: {cell} pin {pin} is not written as an input")
            rows.append(capacitance_row(cell, pin, written_pins[pin],
                                        largest_charge(cell, pin, capacitance_cases, measured, vdd)))

        # judge each instance, the references first
        references = {}
        time = waves["time"]
        for index, case in enumerate(cases):
            arc, table, label = case["arc"], case["table"], case["label"]
            outputs = {pin: waves[f"v({net(pin, index)})"] for pin in spec.outputs}
            key = (arc.timing_type, table)
            passed, delays, notes = judge(case["stimulus"].checks, time, outputs, stop, limits,
                                          references.get(key))
            if label == "reference":
                if not passed:
                    raise CrosscheckError(f"{cell} {arc.timing_type} {table}: reference instance failed: "
                                          f"{'; '.join(notes)}")
                references[key] = delays
            rows.append({
                "cell": cell, "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                "table": table, "written_ps": case["written"] * 1e12, "constrained_ns": case["constrained"],
                "related_ns": case["related"], "label": label,
                "offset_ps": None if case["offset"] is None else case["offset"] * 1e12,
                "delays_ps": [None if delay is None else delay * 1e12 for delay in delays], "notes": notes,
                "passed": passed, "as_expected": passed == (label != "outside"),
            })
    return _report(rows, config, report_path, log)


def _report(rows, config, report_path, log):
    if not rows:
        raise CrosscheckError("no case was judged")
    ok = all(row["as_expected"] for row in rows)
    lines = [
        f"Written constraints against a separate ngspice deck, at the middle index of each axis of every "
        f"written constraint table, P {config.criteria.pushout_pct:g} %, G {config.criteria.glitch_pct:g} %",
        f"Each value must work at +{MARGIN_PCT:g} % or {MARGIN_PS:g} ps and fail at the same margin below it,",
        f"and each pin capacitance must lie within {CAPACITANCE_PCT:g} % of a resistor-driven charge",
        "",
    ]
    for row in rows:
        mark = "" if row["as_expected"] else "  UNEXPECTED"
        if row.get("kind") == "capacitance":
            lines.append(
                f"{row['cell']:28} pin {row['pin']:8} capacitance written {row['written_pf'] * 1e3:.4f} fF, "
                f"resistor-driven charge {row['separate_pf'] * 1e3:.4f} fF, {row['error_pct']:.2f} % "
                f"(at most {CAPACITANCE_PCT:g} %){mark}"
            )
            continue
        offset = "no edge" if row["offset_ps"] is None else f"{row['offset_ps']:.1f} ps"
        lines.append(
            f"{row['cell']:28} {row['pin']} {row['timing_type']:13} {row['table']:15} "
            f"{row['pin']} {row['constrained_ns']:g} ns, {row['related_pin']} {row['related_ns']:g} ns, "
            f"written {row['written_ps']:.1f} ps, {row['label']} at {offset}: {'; '.join(row['notes'])}, "
            f"{'works' if row['passed'] else 'fails'}{mark}"
        )
    lines.append(f"crosscheck: {'PASS' if ok else 'FAIL'}")
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text("\n".join(lines) + "\n")
    log("\n".join(lines))
    return {"passed": ok, "rows": rows}
