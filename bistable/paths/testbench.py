"""Path testbenches in ngspice"""

from dataclasses import dataclass
from pathlib import Path

from .. import deck, netlist, ngspice
from ..crossings import Levels, MeasurementError, first_crossing, judge
from ..thresholds import read_header
from .common import (CLOCK_TRANSITION, DATA_EDGE, DATA_TRANSITION, EARLIEST_CAPTURE, LAUNCH, NETLIST_DIR,
                     NGSPICE_TIMEOUT, OLD_DATA_EDGE, PULSE_WIDTH, RAILS, SETTLED, WIRE_CAP, PathError)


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
    """One copy of the path: the capture cell's value before its capture edge (old or new), the offset, and
    the level (old or new) of a side input that a design sets apart from the launched data.
    """

    prior: str
    offset: float
    data: str = "old"


@dataclass(frozen=True)
class SearchPlan:
    """One offset search of each data edge, the prior value of the capture cell that it starts from, and the
    level of the design's side input.
    """

    kind: str
    passes_low: bool
    prior: str = "old"
    data: str = "old"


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
