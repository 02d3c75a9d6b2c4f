"""Written constraint values against a separate simulation"""

import json
import os
import re
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import arcs, deck, ngspice, provenance, store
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

# The enable flop's DE instances clock Q twice with DE high, to D's level and then to the opposite one, so
# that Q has made a real transition even where the measured clock edge must leave it alone. D and DE take
# their levels for the measured edges after the second pulse.
ENABLE_SECOND_RISE = 1.2e-9
ENABLE_SECOND_FALL = 1.6e-9
ENABLE_RESTORE = 2.0e-9

# kinds judged on a clocked Q, and the data and select inputs of the flops with a multiplexer in front
FLOPS = ("flop_both_outputs", "flop_reset", "flop_scan", "flop_enable")
SELECTED = {"flop_scan": ("D", "SCD", "SCE"), "flop_enable": ("D", "DE")}

# rail nets of the deck
RAILS = {"ground": "0", "power": "vdd"}

# fail an ngspice run that has not ended after an hour
DECK_TIMEOUT = 3600

# constraint instances a deck, so that the decks of one cell can run side by side
CHUNK_INSTANCES = 12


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


def _text(value):
    return None if value is None else str(value).strip('"')


def read_constraint(lib_path, cell, pin, timing_type, table, when=None, sdf_cond=None):
    """Index and values of one constraint table of the written Liberty, axes by name.

    The timing group must carry exactly the WHEN and SDF_COND given, because the value is checked with the
    other inputs in that state.
    """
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
                condition = (_text(timing["when"]), _text(timing["sdf_cond"]))
                if condition != (when, sdf_cond):
                    raise CrosscheckError(f"{cell} {pin} {timing_type} is written with when {condition[0]!r} and "
                                          f"sdf_cond {condition[1]!r}, not {when!r} and {sdf_cond!r}")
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


def value_at(lib_path, cell, pin, timing_type, table, constrained, related, when=None, sdf_cond=None):
    """The written value at a grid point given by constrained and related transition (ns)."""
    first, index_1, index_2, values = read_constraint(lib_path, cell, pin, timing_type, table, when, sdf_cond)
    if first == "constrained_pin_transition":
        i, j = index_1.index(constrained), index_2.index(related)
    else:
        i, j = index_1.index(related), index_2.index(constrained)
    return values[i][j]


def middle_point(lib_path, cell, pin, timing_type, table, when=None, sdf_cond=None):
    """Constrained and related transition (ns) at the middle index of each axis of a written table, and its value."""
    first, index_1, index_2, values = read_constraint(lib_path, cell, pin, timing_type, table, when, sdf_cond)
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


def checked_levels(kind, pin, levels):
    """LEVELS as 0 or 1 for every other data or select input of a multiplexed flop, and none for other kinds."""
    levels = dict(levels or {})
    wanted = set(SELECTED.get(kind, ())) - {pin}
    if kind in SELECTED and pin not in SELECTED[kind]:
        raise CrosscheckError(f"{pin} is not a data or select input of kind {kind}")
    if set(levels) != wanted or any(level not in (0, 1) for level in levels.values()):
        raise CrosscheckError(f"{kind} {pin}: side state {levels} must hold each of {sorted(wanted)} at 0 or 1")
    return levels


def captured(kind, levels):
    """The value that a clock edge stores with the inputs at LEVELS, for a flop whose Q follows its inputs."""
    if kind == "flop_scan":
        return bool(levels["SCD"] if levels["SCE"] else levels["D"])
    if kind == "flop_enable":
        if not levels["DE"]:
            raise CrosscheckError("with DE low the enable flop keeps Q, so the edge captures nothing")
        return bool(levels["D"])
    return bool(levels["D"])


def stimulus(kind, timing_type, data_rising, offset, constrained_slew, related_slew, thresholds, vdd, pin=None,
             levels=None):
    """Sources and expected outputs of one instance; OFFSET (s) is the setup, hold, recovery or removal time,
    None for no constrained edge at all, and DATA_RISING picks rise_constraint.

    PIN is the constrained pin of a flop (D by default), and LEVELS holds every other data and select input of
    a scan or enable flop at 0 or 1 through the whole instance.
    """
    setup = timing_type.startswith(LEADING)
    reset = timing_type.startswith(RESET_TYPES)
    if reset and (kind != "flop_reset" or not data_rising):
        raise CrosscheckError(f"{timing_type} is checked on a reset flop with RESET_B rising only, "
                              f"not on kind {kind} with RESET_B {'rising' if data_rising else 'falling'}")
    pin = pin or "D"
    levels = checked_levels(kind, pin, levels)
    enable = kind == "flop_enable" and pin == "DE"
    fast = ramp(thresholds, FAST, True)
    measured = MEASURED + (RESET_LATER if reset else 0.0)
    old, new = (0.0, vdd) if data_rising else (vdd, 0.0)
    data_ramp = ramp(thresholds, constrained_slew, data_rising)
    data_share = crossing_share(thresholds, data_rising)
    data_cross = None if offset is None else (measured - offset if setup else measured + offset)
    data_start = None if offset is None else data_cross - data_share * data_ramp

    # build the constrained pin
    if enable:

        # DE stays high through the enable flop's preconditioning and then takes its old level
        data = Wave(vdd)
        if old != vdd:
            data.move(ENABLE_RESTORE, fast, old)
    else:

        # A hold instance starts on the new value and then parks on the old one. RESET_B is parked low the same
        # way, so that it pulls a clocked 1 on Q down before it is released, and it falls with the constrained
        # transition, because the removal time depends on how it fell.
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
    steady = {name: level * vdd for name, level in levels.items()}

    if kind in FLOPS:
        clock_ramp = ramp(thresholds, related_slew, True)
        clock = Wave(0.0).move(PRESET_RISE, fast, vdd).move(PRESET_FALL, fast, 0.0)
        if enable:
            clock.move(ENABLE_SECOND_RISE, fast, vdd).move(ENABLE_SECOND_FALL, fast, 0.0)
        clock.cross(measured, clock_ramp, vdd, crossing_share(thresholds, True))
        clock_start = clock.points[-2][0]
        start = clock_start if data_start is None else min(clock_start, data_start)

        # recovery clocks the 1 on D into Q, removal keeps Q cleared through the whole window
        if reset:
            sources = {"CLK": clock.points, "RESET_B": data.points}
            steady["D"] = vdd
            if setup:
                checks = (Edge("Q", True, measured),)
            else:
                checks = (Level("Q", False, start),)

        # expect D on Q where DE is high at the measured edge, and the opposite value kept where it is low
        elif enable:
            high = bool(steady.pop("D"))
            side, opposite = (vdd, 0.0) if high else (0.0, vdd)
            enabled = (new if setup else old) == vdd
            sources = {"CLK": clock.points, "DE": data.points,
                       "D": Wave(side).move(OLD_EDGE, fast, opposite).move(ENABLE_RESTORE, fast, side).points}
            checks = (Edge("Q", high, measured),) if enabled else (Level("Q", not high, start),)

        # store the opposite of the value that the measured edge captures with the preconditioning pulse
        else:
            before = captured(kind, {**levels, pin: int(data.points[0][1] == vdd)})
            after = captured(kind, {**levels, pin: int((new if setup else old) == vdd)})
            if before == after:
                raise CrosscheckError(f"{kind} {pin} with {levels}: the measured clock edge does not move Q")
            sources = {"CLK": clock.points, pin: data.points}
            checks = (Edge("Q", after, measured),)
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


def observe_checks(checks, time, outputs, end, limits):
    """What judging CHECKS takes from the waveforms, a list per check: a level's worst value, or an edge's
    crossing, the time it came within G of its rail (None where it never did before its stop) and the worst
    value from there.
    """
    out = []
    for check in checks:
        values = outputs[check.output]
        if isinstance(check, Level):
            out.append([worst_value(time, values, check.start, end, check.high)])
            continue
        level = limits.output_rise if check.rising else limits.output_fall
        crossed = first_crossing(time, values, level, check.rising, check.launch)
        if crossed is None:
            out.append([None, None, None])
            continue
        stop = end if check.until is None else check.until
        rail = limits.vdd - limits.glitch if check.rising else limits.glitch
        settled = first_crossing(time, values, rail, check.rising, crossed)
        if settled is None or settled >= stop:
            out.append([crossed, None, None])
            continue
        out.append([crossed, settled, worst_value(time, values, settled, stop, check.rising, with_start=False)])
    return out


def judge_observed(checks, observed, limits, references=None):
    """Passed or not, the delay of each Edge (None for a Level or a missing edge), and the reasons in words."""
    if len(observed) != len(checks):
        raise CrosscheckError(f"an observation of {len(observed)} checks for {len(checks)} checks")
    passed = True
    delays = []
    notes = []

    def near_rail(value, high):
        return value >= limits.vdd - limits.glitch if high else value <= limits.glitch

    for number, (check, figures) in enumerate(zip(checks, observed)):
        if isinstance(check, Level):
            worst, = figures
            delays.append(None)
            notes.append(f"{check.output} held {'high' if check.high else 'low'}, worst {worst:.3f} V")
            if not near_rail(worst, check.high):
                passed = False
                notes[-1] += " (past G)"
            continue

        # find the edge and compare its delay with the reference
        crossed, settled, worst = figures
        word = "rise" if check.rising else "fall"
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
        if settled is None:
            passed = False
            note += ", never within G of its rail"
        else:
            note += f", worst {worst:.3f} V"
            if not near_rail(worst, check.rising):
                passed = False
                note += " (past G)"
        notes.append(note)
    return passed, delays, notes


def judge(checks, time, outputs, end, limits, references=None):
    """Passed or not, the delay of each Edge (None for a Level or a missing edge), and the reasons in words."""
    return judge_observed(checks, observe_checks(checks, time, outputs, end, limits), limits, references)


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


def margin_of(value):
    """Distance (s) of the inside and outside instances from the value under check."""
    return max(MARGIN_PCT / 100 * abs(value), MARGIN_PS * 1e-12)


# each order of a select pin at its own stored value


def orders_of(config, cell, lib_path, orders_path):
    """A cell's per-order tables from the orders file committed beside the library, from the library's own run."""
    record_path = Path(lib_path).with_name(Path(lib_path).stem + ".provenance.json")
    try:
        release_hash = json.loads(record_path.read_text())["hash"]
        return store.read_orders(orders_path, cell, config.corner.name, release_hash)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrosscheckError(f"{cell}: cannot read the provenance record {record_path}: {error}") from error
    except store.StoreError as error:
        raise CrosscheckError(f"{cell}: {error}") from error


def results_of(config, cell, results_dir=None):
    """A cell's results store, read and checked by bistable.store; its per-order tables are checked here."""
    path = Path(results_dir or config.results_dir) / f"{cell}.json"
    try:
        data = store.read(path)
    except store.StoreError as error:
        raise CrosscheckError(f"{cell}: {error}") from error
    if data["cell"] != cell or data["corner"] != config.corner.name:
        raise CrosscheckError(f"{path} holds {data['cell']} at corner {data['corner']}, not {cell} at "
                              f"{config.corner.name}")
    return data


def _table_of(tables, name, rows, columns, where):
    table = tables.get(name) if isinstance(tables, dict) else None
    if not isinstance(table, list) or len(table) != rows or any(
            not isinstance(row, list) or len(row) != columns or not all(store.is_number(v) for v in row)
            for row in table):
        raise CrosscheckError(f"{where}: {name} is not a table of {rows} by {columns} finite numbers")
    return table


def stored_orders(cell, arc, results, criterion):
    """The stored tables of each order of ARC under CRITERION, by side label, and the axes of the entry.

    A store without the per-order list, or with one that does not hold exactly the arc's orders and levels
    on the entry's own axes, fails and names the arc.
    """
    where = f"{cell} {arc.pin} {arc.timing_type}"
    labels = [side.label for side in arc.sides]
    if results is None:
        raise CrosscheckError(f"{where}: no results store to read the values of its orders {labels} from")
    entries = [entry for entry in results.get("timing", ())
               if isinstance(entry, dict) and entry.get("kind") == "constraint" and entry.get("pin") == arc.pin
               and entry.get("related_pin") == arc.related_pin and entry.get("timing_type") == arc.timing_type
               and entry.get("when") == arc.when]
    if len(entries) != 1:
        raise CrosscheckError(f"{where}: the results store holds {len(entries)} entries of the arc")
    entry = entries[0]
    sides = entry.get("sides")
    if not isinstance(sides, list) or not sides:
        raise CrosscheckError(f"{where}: the results store has no per-order tables (\"sides\"), so its orders "
                              f"{', '.join(labels)} cannot be checked at their own values")
    axes = {entry.get("variable_1"): entry.get("index_1"), entry.get("variable_2"): entry.get("index_2")}
    if set(axes) != {"constrained_pin_transition", "related_pin_transition"} or not all(
            isinstance(axis, list) and axis for axis in axes.values()):
        raise CrosscheckError(f"{where}: the results entry has axes {sorted(map(str, axes))}")
    rows, columns = len(entry["index_1"]), len(entry["index_2"])

    # take every order once, with the levels that the cell's kind gives it
    wanted = {side.label: dict(side.levels) for side in arc.sides}
    found = {}
    for item in sides:
        label = item.get("side") if isinstance(item, dict) else None
        if label not in wanted or label in found:
            raise CrosscheckError(f"{where}: stored order {label!r} is not one of {labels} or comes twice")
        if item.get("levels") != wanted[label]:
            raise CrosscheckError(f"{where}: stored order {label} has levels {item.get('levels')}, "
                                  f"not {wanted[label]}")
        tables = item.get("criteria", {}).get(criterion) if isinstance(item.get("criteria"), dict) else None
        found[label] = {name: _table_of(tables, name, rows, columns, f"{where} order {label} {criterion}")
                        for name in arc.tables}
    missing = [label for label in labels if label not in found]
    if missing:
        raise CrosscheckError(f"{where}: the results store lacks order {', '.join(missing)}")
    return axes, entry["variable_1"], found


def _position(axis, value, where):
    """Index of VALUE on a stored axis, compared as the Liberty prints both."""
    printed = [f"{v:.7g}" for v in axis]
    if f"{value:.7g}" not in printed:
        raise CrosscheckError(f"{where}: the written point {value:g} ns is not on the stored axis {axis}")
    return printed.index(f"{value:.7g}")


def stored_value(orders, label, table, constrained, related, where):
    """One order's stored value (ns) at the written point."""
    axes, first, tables = orders
    i = _position(axes["constrained_pin_transition"], constrained, where)
    j = _position(axes["related_pin_transition"], related, where)
    if first != "constrained_pin_transition":
        i, j = j, i
    return tables[label][table][i][j]


def order_rows(cell, cases):
    """The written value of every table with orders against the larger of its orders' stored values."""
    groups = {}
    for case in cases:
        if case["orders"]:
            key = (case["arc"].pin, case["arc"].timing_type, case["table"])
            group = groups.setdefault(key, {"case": case, "stored": {}})
            group["stored"][case["side"]] = case["value_ns"]
    rows = []
    for (pin, timing_type, table), group in groups.items():
        case, stored = group["case"], group["stored"]
        larger = max(stored, key=stored.get)
        rows.append({
            "cell": cell, "kind": "orders", "pin": pin, "related_pin": case["arc"].related_pin,
            "timing_type": timing_type, "table": table, "written_ps": case["written_ns"] * 1e3,
            "stored_ps": {label: value * 1e3 for label, value in stored.items()}, "larger": larger,
            "as_expected": f"{stored[larger]:.7g}" == f"{case['written_ns']:.7g}",
        })
    return rows


def resolved(side, data_rising):
    """A side state's levels, with the constrained pin's old level in place of "old"."""
    if side is None:
        return {}
    old = 0 if data_rising else 1
    return {pin: old if level == "old" else level for pin, level in side.levels}


def cases_of(spec, lib_path, thresholds, vdd, results=None, criterion=None):
    """Reference, inside and outside instances of every constraint table that an arc has, at its middle point.

    An arc with one side state is checked at the written value. An arc with several (the orders of a select
    pin) is checked at each order's own stored value in RESULTS under CRITERION, because the written table is
    the larger of them and leaves the other far from tight.
    """
    cases = []
    for arc in spec.constraint_arcs:
        leading = arc.timing_type.startswith(LEADING)
        orders = len(arc.sides) > 1
        stored = stored_orders(spec.name, arc, results, criterion) if orders else None
        for data_rising in arc.edges:
            table = arcs.constraint_table(data_rising)
            constrained, related, written_ns = middle_point(lib_path, spec.name, arc.pin, arc.timing_type, table,
                                                            arc.when, arc.sdf_cond)
            where = f"{spec.name} {arc.pin} {arc.timing_type} {table}"
            if orders:
                values = [(side, stored_value(stored, side.label, table, constrained, related, where))
                          for side in arc.sides]
            else:
                values = [(arc.sides[0], written_ns)]
            for side, value_ns in values:
                value = value_ns * 1e-9
                margin = margin_of(value)
                levels = resolved(side, data_rising)
                offsets = [("inside", value + margin), ("outside", value - margin)]

                def made(offset):
                    return stimulus(spec.kind, arc.timing_type, data_rising, offset, constrained * 1e-9,
                                    related * 1e-9, thresholds, vdd, pin=arc.pin, levels=levels)

                # add a reference for a table whose outputs move, with the constrained edge far away or left out
                inside = made(offsets[0][1])
                if any(isinstance(check, Edge) for check in inside.checks):
                    offsets.insert(0, ("reference", FAR_SETUP if leading else None))
                for label, offset in offsets:
                    cases.append({
                        "arc": arc, "table": table, "side": None if side is None else side.label,
                        "levels": levels, "orders": orders, "written_ns": written_ns, "value_ns": value_ns,
                        "written": written_ns * 1e-9, "value": value, "label": label, "offset": offset,
                        "constrained": constrained, "related": related,
                        "stimulus": inside if label == "inside" else made(offset),
                    })
    return cases


def run(config, lib_path, netlist_dir="build/netlists", work_dir="build/work", report_path=None, log=print,
        cells=None, results_dir=None, orders_path=None, cache=None):
    """Cross-check CELLS of the written library LIB_PATH.

    The per-order values of arcs with orders come from ORDERS_PATH, the orders file of the library's own run,
    where it is given, and otherwise from the results store in RESULTS_DIR (the configuration's by default).
    """
    # lock every cell's folder before anything runs
    cells = list(cells or config.cells)
    folders = {cell: Path(work_dir) / config.name / cell / "crosscheck" for cell in cells}
    with ExitStack() as locks:
        for folder in folders.values():
            locks.enter_context(FolderLock(folder))
        return _run(config, lib_path, netlist_dir, folders, report_path, log, results_dir, orders_path, cache)


def _measures(log_text):
    """The .measure results that a deck's log prints, by lower-case name."""
    return {name.lower(): float(value)
            for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)}


def _observed(cell, deck_job, waves, log_text, limits):
    """What a deck gives its cases and its charge instances: the cache keeps this and never the waveforms."""
    spec = cell["spec"]
    instances = []
    for index in deck_job["cases"]:
        outputs = {pin: waves[f"v({net(pin, index)})"] for pin in spec.outputs}
        instances.append(observe_checks(cell["cases"][index]["stimulus"].checks, waves["time"], outputs,
                                        deck_job["stop"], limits))
    return {"instances": instances, "measured": _measures(log_text)}


def _run(config, lib_path, netlist_dir, folders, report_path, log, results_dir, orders_path, cache=None):
    header = read_header(config.corner.liberty_header)
    limits = Limits.of(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                       config.criteria.glitch_pct)
    prepared = [_prepare(config, cell, folder, lib_path, netlist_dir, header, log, results_dir, orders_path)
                for cell, folder in folders.items()]

    # look every deck up in the cache, whose key holds its cases' checks and the limits
    decks = [(cell, deck_job) for cell in prepared for deck_job in cell["decks"]]
    if cache is not None:
        code = provenance.method_digest(roots=("crosscheck.py",))
        for cell, deck_job in decks:
            settings = {"kind": "crosscheck", "limits": [limits.vdd, limits.output_rise, limits.output_fall,
                                                         limits.pushout, limits.glitch],
                        "stop": deck_job["stop"], "outputs": list(cell["spec"].outputs),
                        "checks": [repr(cell["cases"][index]["stimulus"].checks) for index in deck_job["cases"]]}
            deck_job["key"] = cache.key(deck_job["text"], settings, code)
            deck_job["observed"] = cache.get(deck_job["key"])
    missing = [(cell, deck_job) for cell, deck_job in decks if deck_job.get("observed") is None]

    # run every other deck of every cell, as many at once as the process has cores
    def simulate(job):
        cell, deck_job = job
        waves = ngspice.run(deck_job["text"], cell["folder"], deck_job["name"], deck_job["saves"], deck_job["stop"],
                            timeout=DECK_TIMEOUT)
        log_text = (cell["folder"] / f"{deck_job['name']}.log").read_text()
        return _observed(cell, deck_job, waves, log_text, limits)

    workers = max(1, min(len(missing), len(os.sched_getaffinity(0))))
    before = os.times()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(simulate, missing))
    after = os.times()
    share = ((after.children_user - before.children_user) + (after.children_system - before.children_system)) \
        / max(1, len(missing))
    for (cell, deck_job), observed in zip(missing, done):
        deck_job["observed"] = observed
        if cache is not None:
            charges = len(cell["capacitance_cases"]) if deck_job is cell["decks"][0] else 0
            cache.put(deck_job["key"], observed, share, probes=len(deck_job["cases"]) + charges)
    rows = [row for cell in prepared for row in _judged(cell, config, lib_path, limits)]
    return _report(rows, config, report_path, log)


def _prepare(config, cell, folder, lib_path, netlist_dir, header, log, results_dir, orders_path):
    """One cell's cases and the decks that simulate them, at most CHUNK_INSTANCES constraint instances a deck."""
    thresholds = header.thresholds
    vdd = config.corner.vdd
    load = config.criteria.constraint_load
    netlist = extracted(netlist_dir, cell)
    spec = arcs.cell_spec(cell)
    ports = subckt_ports(netlist.read_text(), cell)
    results = None
    if any(len(arc.sides) > 1 for arc in spec.constraint_arcs):
        if orders_path:
            results = orders_of(config, cell, lib_path, orders_path)
        else:
            results = results_of(config, cell, results_dir)
    cases = cases_of(spec, lib_path, thresholds, vdd, results, config.criteria.table)
    capacitance_cases = [(pin, state) for pin, states in spec.capacitance_states.items() for state in states]

    # the charge instances go with the first deck
    chunks = [list(range(start, min(start + CHUNK_INSTANCES, len(cases))))
              for start in range(0, len(cases), CHUNK_INSTANCES)]
    decks = []
    for number, chunk in enumerate(chunks):
        lines, measures = [], []
        if number == 0:
            for index, (pin, state) in enumerate(capacitance_cases):
                instance, charge = capacitance_lines(index, cell, ports, pin, state, vdd, spec.inputs)
                lines += instance
                measures += charge
        for index in chunk:
            lines += instance_lines(index, cell, ports, cases[index]["stimulus"].sources, spec.outputs, load)
        stop = max(cases[index]["stimulus"].end for index in chunk)
        saves = [f"v({net(pin, index)})" for index in chunk for pin in spec.outputs]
        name = f"crosscheck_{number}"
        text = deck.render(
            "crosscheck.sp", cell=cell, corner=config.corner.name, count=len(chunk),
            models=deck.model_lines(config.corner), netlist=netlist.resolve(),
            temperature=f"{config.corner.temperature:g}", options=deck.options_line(config.options),
            vdd=f"{vdd:g}", instances="\n".join(lines), measures="\n".join(measures),
            tran=deck.tran_line(config.options, stop), raw=f"{name}.raw", saves=" ".join(saves),
        )
        decks.append({"name": name, "text": text, "saves": saves, "stop": stop, "cases": chunk})
    log(f"{cell}: {len(cases)} constraint instances in {len(decks)} decks and {len(capacitance_cases)} charge "
        f"instances")
    return {"cell": cell, "folder": Path(folder), "spec": spec, "cases": cases,
            "capacitance_cases": capacitance_cases, "decks": decks}


def _judged(prepared, config, lib_path, limits):
    """Every row of one cell: its stored orders, pin capacitances and constraint instances, judged."""
    cell, spec, cases = prepared["cell"], prepared["spec"], prepared["cases"]
    vdd = config.corner.vdd
    rows = order_rows(cell, cases)
    written_pins = written_capacitance(lib_path, cell)
    measured = prepared["decks"][0]["observed"]["measured"]

    # compare written capacitance with the largest charge over the side states
    capacitance_cases = prepared["capacitance_cases"]
    for pin in spec.capacitance_states:
        if pin not in written_pins:
            raise CrosscheckError(f"{lib_path}: {cell} pin {pin} is not written as an input")
        rows.append(capacitance_row(cell, pin, written_pins[pin],
                                    largest_charge(cell, pin, capacitance_cases, measured, vdd)))

    # judge each instance, the references first
    references = {}
    deck_of = {index: deck_job for deck_job in prepared["decks"] for index in deck_job["cases"]}
    for index, case in enumerate(cases):
        arc, table, label = case["arc"], case["table"], case["label"]
        deck_job = deck_of[index]
        observed = deck_job["observed"]["instances"][deck_job["cases"].index(index)]
        key = (arc.pin, arc.timing_type, table, case["side"])
        passed, delays, notes = judge_observed(case["stimulus"].checks, observed, limits, references.get(key))
        if label == "reference":
            if not passed:
                side = f" with {case['side']}" if case["side"] else ""
                raise CrosscheckError(f"{cell} {arc.pin} {arc.timing_type} {table}{side}: reference instance "
                                      f"failed: {'; '.join(notes)}")
            references[key] = delays
        rows.append({
            "cell": cell, "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
            "table": table, "side": case["side"], "orders": case["orders"],
            "written_ps": case["written"] * 1e12, "value_ps": case["value"] * 1e12,
            "constrained_ns": case["constrained"],
            "related_ns": case["related"], "label": label,
            "offset_ps": None if case["offset"] is None else case["offset"] * 1e12,
            "delays_ps": [None if delay is None else delay * 1e12 for delay in delays], "notes": notes,
            "passed": passed, "as_expected": passed == (label != "outside"),
        })
    return rows


def _report(rows, config, report_path, log):
    if not rows:
        raise CrosscheckError("no case was judged")
    ok = all(row["as_expected"] for row in rows)
    lines = [
        f"Written constraints against a separate ngspice deck, at the middle index of each axis of every "
        f"written constraint table, P {config.criteria.pushout_pct:g} %, G {config.criteria.glitch_pct:g} %",
        f"Each value must work at +{MARGIN_PCT:g} % or {MARGIN_PS:g} ps and fail at the same margin below it,",
        "each order of a select pin at its own stored value, whose larger must be the written one,",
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
        if row.get("kind") == "orders":
            stored = ", ".join(f"{label} {value:.1f} ps" for label, value in row["stored_ps"].items())
            lines.append(
                f"{row['cell']:28} {row['pin']} {row['timing_type']:13} {row['table']:15} "
                f"written {row['written_ps']:.1f} ps, stored orders {stored}, larger {row['larger']}{mark}"
            )
            continue
        offset = "no edge" if row["offset_ps"] is None else f"{row['offset_ps']:.1f} ps"
        side = f" with {row['side']}" if row.get("side") else ""
        value = (f"stored {row['value_ps']:.1f} ps" if row.get("orders") else f"written {row['written_ps']:.1f} ps")
        lines.append(
            f"{row['cell']:28} {row['pin']} {row['timing_type']:13} {row['table']:15}{side} "
            f"{row['pin']} {row['constrained_ns']:g} ns, {row['related_pin']} {row['related_ns']:g} ns, "
            f"{value}, {row['label']} at {offset}: {'; '.join(row['notes'])}, "
            f"{'works' if row['passed'] else 'fails'}{mark}"
        )
    lines.append(f"crosscheck: {'PASS' if ok else 'FAIL'}")
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text("\n".join(lines) + "\n")
    log("\n".join(lines))
    return {"passed": ok, "rows": rows}
