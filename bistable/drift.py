"""Drift of the CI sample against a stored baseline"""

import dataclasses
import hashlib
import json
import os
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, config as config_module, deck, provenance, store, tables, thresholds as thresholds_module
from . import netlist as netlist_module
from .crossings import Levels
from .pool import Pool

FORMAT = 1
BASELINES = Path("baselines")

# An entry drifts when it moves by more than the larger of these two figures. Reruns of the CI sample with other
# worker counts and chunk compositions reproduced every entry exactly, two bisections that end one step apart
# differ by up to 0.14 ps, and tmax 10 -> 20 ps, the option change of the tolerance fault, moves dfxbp_1 setup by
# 3.11 ps, twelve times the tolerance there (doc/results.rst, Drift)
TOLERANCE_PS = 0.2
TOLERANCE_PCT = 0.1

# keys that --set takes, each the configuration value behind one named provenance field
SETTABLE = {
    "corner.model_lib": "models",
    "corner.section": "corner",
    "corner.vdd": "corner",
    "corner.temperature": "corner",
    "corner.liberty_header": "corner",
    "ngspice.method": "method",
    "ngspice.reltol": "reltol",
    "ngspice.abstol": "abstol",
    "ngspice.tstep_ps": "tstep",
    "ngspice.tmax_ps": "tmax",
    "ngspice.delay_tmax_ps": "delay_tmax",
    "search.resolution_ps": "resolution",
    "search.window_ps": "window",
    "search.widen_count": "widen_count",
    "search.max_rounds": "max_rounds",
    "search.warm_window_ps": "warm_window",
    "search.batch_size": "batch_size",
    "criteria.table": "criterion",
    "criteria.pushout_pct": "pushout_pct",
    "criteria.glitch_pct": "glitch_pct",
    "criteria.constraint_load_ff": "constraint_load",
    "criteria.capacitance_transition_ns": "capacitance_transition",
}

# fields that a rerun can put back, with the configuration keys that hold each
PUT_BACK = {"corner": ("corner.section", "corner.vdd", "corner.temperature", "corner.liberty_header")}
PUT_BACK.update({name: (key,) for key, name in SETTABLE.items() if name not in ("corner", "models")})

# configuration keys behind the provenance fields, with the scale from the configuration's units to the field's
CONFIGURATION_FIELDS = {
    "corner.section": ("section", 1), "corner.vdd": ("vdd", 1), "corner.temperature": ("temperature", 1),
    "ngspice.method": ("method", 1), "ngspice.reltol": ("reltol", 1), "ngspice.abstol": ("abstol", 1),
    "ngspice.tstep_ps": ("tstep", 1e-12), "ngspice.tmax_ps": ("tmax", 1e-12),
    "ngspice.delay_tmax_ps": ("delay_tmax", 1e-12), "search.resolution_ps": ("resolution", 1e-12),
    "search.window_ps": ("window", 1e-12), "search.widen_count": ("widen_count", 1),
    "search.max_rounds": ("max_rounds", 1), "search.warm_window_ps": ("warm_window", 1e-12),
    "search.batch_size": ("batch_size", 1), "criteria.table": ("criterion", 1),
    "criteria.pushout_pct": ("pushout_pct", 1), "criteria.glitch_pct": ("glitch_pct", 1),
    "criteria.constraint_load_ff": ("constraint_load", 1e-15),
    "criteria.capacitance_transition_ns": ("capacitance_transition", 1e-9),
}

# provenance fields that a baseline must hold
REQUIRED_FIELDS = tuple(name for name, _ in CONFIGURATION_FIELDS.values()) + (
    "kit_corner", "section_text", "models", "netlists", "ngspice", "spinit", "python", "thresholds", "decks",
    "method_code")

# fields of the corner, named together as one change
CORNER_FIELDS = ("kit_corner", "section", "vdd", "temperature")

# fields that name which points are solved, not how, so they are never a cause
LAYOUT_FIELDS = ("cells", "grids")

LABELS = {"pushout_pct": "P", "glitch_pct": "G", "constraint_load": "constraint load", "method_code": "method code",
          "decks": "deck templates", "ngspice": "ngspice version", "spinit": "ngspice spinit",
          "python": "Python version", "capacitance_transition": "capacitance transition",
          "warm_window": "warm window", "widen_count": "widen count", "max_rounds": "max rounds",
          "batch_size": "batch size", "delay_tmax": "delay tmax", "criterion": "criterion"}


class DriftError(Exception):
    pass


# Entries

@dataclass(frozen=True)
class Entry:
    """One value of the sample: a constraint, delay or slew table entry, or a pin capacitance."""

    cell: str
    kind: str
    pin: str
    table: str
    point: tuple = ()
    related_pin: str = None
    timing_type: str = None
    when: str = None
    side: str = None
    criterion: str = None

    @property
    def arc(self):
        return arc_label(self.kind, self.pin, self.related_pin, self.timing_type, self.when)

    @property
    def table_label(self):
        parts = [self.table]
        if self.criterion:
            parts.append(self.criterion)
        if self.side:
            parts.append(f"[{self.side}]")
        return " ".join(parts)

    @property
    def point_label(self):
        if self.kind == "constraint":
            return f"{self.point[0]:g}/{self.point[1]:g} ns"
        if self.kind == "delay":
            return f"{self.point[0]:g} ns {self.point[1] * 1000:g} fF"
        return "-"

    @property
    def unit(self):
        return "fF" if self.kind == "capacitance" else "ps"

    def group(self):
        """Every field but the point: the table that the entry belongs to."""
        return dataclasses.replace(self, point=())


def arc_label(kind, pin, related_pin=None, timing_type=None, when=None):
    """An arc as reports and baselines name it: CLK->Q rising_edge, D setup_rising (CLK) when DE, D capacitance."""
    if kind == "capacitance":
        return f"{pin} capacitance"
    condition = f" when {when}" if when else ""
    if kind == "constraint":
        return f"{pin} {timing_type} ({related_pin}){condition}"
    return f"{related_pin}->{pin} {timing_type}{condition}"


def tolerance(entry, baseline_value):
    relative = TOLERANCE_PCT / 100 * abs(baseline_value)
    if entry.unit != "ps":
        return relative
    return max(TOLERANCE_PS, relative)


def record_entries(data):
    """Every entry of one cell's results record, constraints and delays in ps and capacitances in fF."""
    cell = data["cell"]
    out = {}
    for arc in data["timing"]:
        if arc["kind"] == "delay":
            for name, table in arc["tables"].items():
                for i, transition in enumerate(arc["index_1"]):
                    for j, load in enumerate(arc["index_2"]):
                        entry = Entry(cell, "delay", arc["pin"], name, (transition, load), arc["related_pin"],
                                      arc["timing_type"])
                        out[entry] = table[i][j] * 1000
            continue
        sides = arc.get("sides") or [{"side": None, "criteria": arc["criteria"]}]
        for side in sides:
            for criterion, named in side["criteria"].items():
                for name, table in named.items():
                    for i, constrained in enumerate(arc["index_1"]):
                        for j, related in enumerate(arc["index_2"]):
                            entry = Entry(cell, "constraint", arc["pin"], name, (constrained, related),
                                          arc["related_pin"], arc["timing_type"], arc.get("when"), side["side"],
                                          criterion)
                            out[entry] = table[i][j] * 1000
    for pin in data["pins"]:
        if pin["direction"] != "input":
            continue
        for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
            out[Entry(cell, "capacitance", pin["name"], key)] = pin[key] * 1000
    return out


def library_arcs(spec):
    """Labels of every arc and input pin of a cell, as a baseline lists them."""
    labels = [arc_label("delay", output, arc.related_pin, arc.timing_type) for arc in spec.delay_arcs
              for output in arc.outputs]
    labels += [arc_label("constraint", arc.pin, arc.related_pin, arc.timing_type, arc.when)
               for arc in spec.constraint_arcs]
    labels += [arc_label("capacitance", pin["name"]) for pin in spec.pins if pin["direction"] == "input"]
    return labels


# Selection

@dataclass(frozen=True)
class Selection:
    """A part of the sample: some cells, timing classes, constrained edges, delay points and pins.

    None keeps all of a kind. DELAY_POINTS keeps the first points of each delay grid, transition-major.
    """

    cells: tuple = None
    classes: tuple = None
    edges: tuple = None
    delay_points: int = None
    pins: tuple = None

    def whole(self):
        return all(value is None for value in dataclasses.astuple(self))


@dataclass
class Plan:
    """What one cell's run solves."""

    constraints: list = field(default_factory=list)
    delays: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)

    def empty(self):
        return not (self.constraints or any(self.delays.values()) or self.pins)


def plan_cell(config, spec, selection):
    """The sample points of one cell that SELECTION keeps, in the order a sample run solves them."""
    plan = Plan()
    classes = selection.classes
    for arc in spec.delay_arcs:
        if classes is not None and arc.timing_class not in classes:
            continue
        grid = config.grid(spec.name, arc.timing_class)
        pairs = [(transition, load) for transition in grid["transition"] for load in grid["load_ff"]]
        plan.delays[arc] = pairs[:selection.delay_points] if selection.delay_points is not None else pairs
    for arc in spec.constraint_arcs:
        if classes is not None and arc.timing_class not in classes:
            continue
        grid = config.grid(spec.name, arc.timing_class)
        for side in arc.sides:
            for rising in arc.edges:
                if selection.edges is not None and arcs.constraint_table(rising) not in selection.edges:
                    continue
                for constrained in grid["constrained"]:
                    for related in grid["related"]:
                        plan.constraints.append((arc, side, rising, constrained, related))
    for pin in spec.pins:
        if pin["direction"] == "input" and (selection.pins is None or pin["name"] in selection.pins):
            plan.pins.append(pin["name"])
    return plan


def plan_entries(config, spec, entries):
    """The smallest plan that solves ENTRIES of one cell again, its points taken from the sample grid itself."""
    whole = plan_cell(config, spec, Selection())
    delays = {(entry.related_pin, entry.timing_type, entry.pin, entry.point) for entry in entries
              if entry.kind == "delay"}
    constraints = {(entry.pin, entry.related_pin, entry.timing_type, entry.when, entry.side,
                    entry.table == arcs.constraint_table(True), entry.point)
                   for entry in entries if entry.kind == "constraint"}
    pins = {entry.pin for entry in entries if entry.kind == "capacitance"}
    plan = Plan()
    for arc, pairs in whole.delays.items():
        kept = [(transition, load) for transition, load in pairs
                if any((arc.related_pin, arc.timing_type, output, (transition, load / 1000)) in delays
                       for output in arc.outputs)]
        if kept:
            plan.delays[arc] = kept
    plan.constraints = [(arc, side, rising, constrained, related)
                        for arc, side, rising, constrained, related in whole.constraints
                        if (arc.pin, arc.related_pin, arc.timing_type, arc.when, side.label if side else None,
                            rising, (constrained, related)) in constraints]
    plan.pins = [pin for pin in whole.pins if pin in pins]
    return plan


def _delay_entry(cell, arc, output, name, transition, load):
    """A delay or slew entry at TRANSITION ns and LOAD fF, its point in ns and pF as the results store has it."""
    return Entry(cell, "delay", output, name, (transition, load / 1000), arc.related_pin, arc.timing_type)


def _constraint_entry(cell, arc, side_label, rising, constrained, related, criterion):
    return Entry(cell, "constraint", arc.pin, arcs.constraint_table(rising), (constrained, related), arc.related_pin,
                 arc.timing_type, arc.when, side_label, criterion)


def plan_entries_of(plan, spec):
    """Every entry that PLAN yields, with the criteria and tables a run writes."""
    cell = spec.name
    out = []
    for arc, pairs in plan.delays.items():
        for transition, load in pairs:
            for output in arc.outputs:
                for name in arc.tables:
                    out.append(_delay_entry(cell, arc, output, name, transition, load))
    for arc, side, rising, constrained, related in plan.constraints:
        for criterion in store.CRITERIA:
            out.append(_constraint_entry(cell, arc, side.label if side else None, rising, constrained, related,
                                         criterion))
    for pin in plan.pins:
        for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
            out.append(Entry(cell, "capacitance", pin, key))
    return out


# Simulation

@dataclass
class Cost:
    """Probes, ngspice runs and ngspice CPU-s of each probe kind."""

    kinds: dict = field(default_factory=dict)

    def add(self, kind, probes, runs, cpu):
        entry = self.kinds.setdefault(kind, [0, 0, 0.0])
        entry[0] += probes
        entry[1] += runs
        entry[2] += cpu

    def merge(self, other):
        for kind, (probes, runs, cpu) in other.kinds.items():
            self.add(kind, probes, runs, cpu)

    def lines(self):
        out = []
        for kind in sorted(self.kinds):
            probes, runs, cpu = self.kinds[kind]
            share = f", {cpu / probes:.3f} CPU-s a probe" if probes else ""
            out.append(f"  {kind}: {probes} probes in {runs} ngspice runs, {cpu:.1f} CPU-s{share}")
        probes = sum(value[0] for value in self.kinds.values())
        runs = sum(value[1] for value in self.kinds.values())
        cpu = sum(value[2] for value in self.kinds.values())
        out.append(f"  all: {probes} probes in {runs} ngspice runs, {cpu:.1f} CPU-s ({cpu / 60:.1f} CPU-min)")
        return out


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def solve(config, cell, plan, netlist_dir, work_dir, workers, log=print, cache=None):
    """Values of every entry of PLAN for one cell, solved through the CI sample's own steps."""
    from . import capacitance

    header = thresholds_module.read_header(config.corner.liberty_header)
    spec = arcs.cell_spec(cell)
    netlist = netlist_module.extracted(netlist_dir, cell)
    levels = Levels.from_thresholds(header.thresholds, config.corner.vdd, config.criteria.pushout_pct,
                                    config.criteria.glitch_pct)
    values = {}
    cost = Cost()
    with Pool(workers, Path(work_dir) / cell) as pool:
        runner = tables.Runner(config, spec, netlist, pool, levels, header, log, cache=cache)

        # delay points, arc by arc as a sample run takes them
        for arc, pairs in plan.delays.items():
            if not pairs:
                continue
            before = (runner.probes, runner.decks, runner.cpu)
            figures = tables.measure_delay_points(runner, arc, [(t * 1e-9, load * 1e-15) for t, load in pairs])
            cost.add("delay", runner.probes - before[0], runner.decks - before[1], runner.cpu - before[2])
            for (transition, load), figure in zip(pairs, figures):
                for output in arc.outputs:
                    for name in arc.tables:
                        values[_delay_entry(cell, arc, output, name, transition, load)] = figure[output][name] * 1000

        # constraint points, every arc in the same rounds
        points = [tables.ConstraintPoint(arc, rising, constrained * 1e-9, related * 1e-9,
                                         config.criteria.constraint_load, side=side)
                  for arc, side, rising, constrained, related in plan.constraints]
        if points:
            before = (runner.probes, runner.decks, runner.cpu)
            log(f" {cell}: {len(points)} constraint points from the full window")
            tables.solve_constraints(runner, points, log)
            cost.add("constraint", runner.probes - before[0], runner.decks - before[1], runner.cpu - before[2])
            for (arc, side, rising, constrained, related), point in zip(plan.constraints, points):
                for criterion, value in point.values.items():
                    entry = _constraint_entry(cell, arc, point.side_label, rising, constrained, related, criterion)
                    values[entry] = value * 1e9 * 1000

        # pin capacitances
        for pin in plan.pins:
            before = _children_cpu()
            measured = capacitance.measure(config, cell, pin, spec.capacitance_states[pin], netlist,
                                           Path(work_dir) / cell / "capacitance",
                                           config.criteria.capacitance_transition, cache)
            cost.add("capacitance", len(spec.capacitance_states[pin]), 1, _children_cpu() - before)
            for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
                values[Entry(cell, "capacitance", pin, key)] = measured[key] * 1000
    return values, cost


# Provenance

def kit_corner(config):
    """The kit's name of the corner, taken from its Liberty header (tt_025C_1v80)."""
    stem = Path(config.corner.liberty_header).stem
    prefix = f"{config_module.LIBRARY_PREFIX}__"
    if not stem.startswith(prefix) or len(stem) == len(prefix):
        raise DriftError(f"{config.corner.liberty_header} is not named as a kit corner's header "
                         f"({prefix}CORNER.lib)")
    return stem[len(prefix):]


def section_digest(config):
    """Digest of the model section's own lines, each include taken by its file name alone.

    The included files' contents are the models field, so a changed file is named once, as a model file, and a
    kit moved to another folder keeps the digest.
    """
    digest = hashlib.sha256()
    for line in deck.resolve_section(config.corner.model_lib, config.corner.section):
        words = line.split(None, 1)
        if words[0].lower() == ".include":
            line = f".include {Path(words[1].strip()).name}"
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def drift_fields(config, fields):
    """The run's own provenance FIELDS with the kit corner and the section digest beside them."""
    return {**fields, "kit_corner": kit_corner(config), "section_text": section_digest(config)}


# provenance fields kept in SI units, shown in the configuration's own
SHOWN_UNITS = {"tstep": (1e12, "ps"), "tmax": (1e12, "ps"), "delay_tmax": (1e12, "ps"), "resolution": (1e12, "ps"),
               "window": (1e12, "ps"), "warm_window": (1e12, "ps"), "constraint_load": (1e15, "fF"),
               "capacitance_transition": (1e9, "ns"), "vdd": (1, "V"), "temperature": (1, "C")}


def _short(value):
    if isinstance(value, float):
        return f"{value:g}"
    text = json.dumps(value)
    return text if len(text) <= 40 else text[:37] + "..."


def _shown_change(key, old, new):
    """OLD -> NEW of one field in the configuration's units: tstep 10 -> 20 ps."""
    scale, unit = SHOWN_UNITS.get(key, (None, ""))
    if scale is None:
        return f"{_short(old)} -> {_short(new)}"

    def shown(value):
        if isinstance(value, list):
            return "[" + ", ".join(shown(item) for item in value) + "]"
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            return f"{value * scale:.6g}"
        return _short(value)

    return f"{shown(old)} -> {shown(new)} {unit}"


def _pair_models(base, now):
    """Model files paired by file name where the name is unique on both sides, else by path."""
    def by_name(models):
        names = {}
        for path in models:
            names.setdefault(Path(path).name, []).append(path)
        return {name: paths[0] for name, paths in names.items() if len(paths) == 1}

    base_names, now_names = by_name(base), by_name(now)
    pairs = []
    taken_base, taken_now = set(), set()
    for name in sorted(set(base_names) & set(now_names)):
        pairs.append((base_names[name], now_names[name]))
        taken_base.add(base_names[name])
        taken_now.add(now_names[name])
    for path in sorted((set(base) - taken_base) | (set(now) - taken_now)):
        pairs.append((path if path in base and path not in taken_base else None,
                      path if path in now and path not in taken_now else None))
    return pairs


@dataclass(frozen=True)
class Change:
    name: str
    text: str
    can_put_back: bool


def changes(base, now):
    """Every named field in which two drift provenance records differ, corner fields as one change."""
    out = []
    moved = [key for key in CORNER_FIELDS if base.get(key) != now.get(key)]
    thresholds_moved = base.get("thresholds") != now.get("thresholds")
    if moved:
        parts = [f"{key} {_shown_change(key, base.get(key), now.get(key))}" for key in moved if key != "kit_corner"]
        if thresholds_moved:
            parts.append("thresholds")
        detail = f" ({', '.join(parts)})" if parts else ""
        out.append(Change("corner", f"corner {base.get('kit_corner')} -> {now.get('kit_corner')}{detail}", True))
    elif thresholds_moved:
        out.append(Change("thresholds", "thresholds of the header", False))

    # model files, each by path and hash
    base_models, now_models = base.get("models") or {}, now.get("models") or {}
    for old, new in _pair_models(base_models, now_models):
        old_hash, new_hash = base_models.get(old), now_models.get(new)
        if old_hash == new_hash:
            continue
        name = Path(new or old).name
        out.append(Change(f"model file {name}", f"model file {new or old} ({(old_hash or 'none')[:12]} -> "
                                                f"{(new_hash or 'none')[:12]})", False))
    if base.get("section_text") != now.get("section_text") and not moved:
        out.append(Change("model section", f"model section text of {now.get('section')}", False))

    # netlists, each cell on its own
    base_netlists, now_netlists = base.get("netlists") or {}, now.get("netlists") or {}
    for name in sorted(set(base_netlists) | set(now_netlists)):
        if base_netlists.get(name) != now_netlists.get(name):
            cell = Path(name).stem
            out.append(Change(f"netlist {cell}", f"netlist {cell} ({(base_netlists.get(name) or 'none')[:12]} -> "
                                                 f"{(now_netlists.get(name) or 'none')[:12]})", True))

    # options, criteria, search settings and the code
    handled = set(CORNER_FIELDS) | set(LAYOUT_FIELDS) | {"thresholds", "models", "section_text", "netlists",
                                                         "corner"}
    for key in sorted(set(base) | set(now)):
        if key in handled or base.get(key) == now.get(key):
            continue
        label = LABELS.get(key, key)
        if key in ("ngspice", "spinit", "python", "decks", "method_code"):
            out.append(Change(label, label, False))
        elif key in PUT_BACK:
            out.append(Change(key, f"{label} {_shown_change(key, base.get(key), now.get(key))}", True))
        else:
            out.append(Change(label, f"{label} {_shown_change(key, base.get(key), now.get(key))}", False))
    return out


# Configuration and overrides

def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise DriftError(f"cannot write {value!r} into a run configuration")


def _toml(raw):
    lines = []
    for section, values in raw.items():
        if section == "grids":
            continue
        lines.append(f"[{section}]")
        lines += [f"{key} = {_toml_value(value)}" for key, value in values.items()]
        lines.append("")
    for cell, classes in raw.get("grids", {}).items():
        for timing_class, axes in classes.items():
            lines.append(f"[grids.{json.dumps(cell)}.{json.dumps(timing_class)}]")
            lines += [f"{axis} = {_toml_value(values)}" for axis, values in axes.items()]
            lines.append("")
    return "\n".join(lines)


def parse_settings(texts):
    """Every --set of a run, each key once."""
    settings = {}
    for text in texts:
        key, value = parse_setting(text)
        if key in settings:
            raise DriftError(f"--set {key} is given twice")
        settings[key] = value
    return settings


def parse_setting(text):
    """SECTION.KEY=VALUE of --set, the value read as TOML where it can be and as text otherwise."""
    if "=" not in text:
        raise DriftError(f"--set {text!r} is not SECTION.KEY=VALUE")
    key, value = (part.strip() for part in text.split("=", 1))
    if key not in SETTABLE:
        raise DriftError(f"--set {key} is not a named provenance field; the keys are {', '.join(sorted(SETTABLE))}")
    try:
        parsed = tomllib.loads(f"value = {value}")["value"]
    except tomllib.TOMLDecodeError:
        parsed = value
    return key, parsed


def _read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DriftError(f"cannot read run configuration {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DriftError(f"{path}: {error}") from error


def release_sections(config):
    """The [corner], [ngspice], [search] and [criteria] values of CONFIG's release configuration."""
    raw = _read_toml(config.sample_of or config.path)
    return {section: dict(raw[section]) for section in ("corner", "ngspice", "search", "criteria")}


def with_settings(config, settings, folder):
    """CONFIG with SETTINGS ({"section.key": value}) applied, loaded through the configuration's own checks.

    The configuration is always taken as a sample of its release configuration, because drift solves the
    CI sample's points.
    """
    if not settings and config.sample_of is not None:
        return config
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    release_path = Path(config.sample_of or config.path)
    raw = _read_toml(release_path)
    for key, value in settings.items():
        section, name = key.split(".")
        raw.setdefault(section, {})[name] = value
    release = folder / "release.toml"
    release.write_text(f"# {release_path} with {', '.join(f'{k}={v}' for k, v in settings.items()) or 'no change'}"
                       f"\n{_toml(raw)}")
    run = {"name": config.name, "library": config.library, "lib_dir": str(config.lib_dir),
           "results_dir": str(config.results_dir), "sample_of": str(release)}
    if config.sample_of is None:
        run.update(name=f"{config.name}_sample", lib_dir=str(folder / "lib"), results_dir=str(folder / "results"))
    sample = folder / "sample.toml"
    sample.write_text(_toml({"run": run}))
    try:
        return config_module.load(sample)
    except config_module.ConfigError as error:
        raise DriftError(f"{config.path} with {', '.join(settings)}: {error}") from error


# Baselines

def default_path(corner):
    return BASELINES / f"{corner}.json"


def read_baseline(path):
    """A baseline file, checked whole: format, provenance hash, and every table."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise DriftError(f"no baseline {path}") from error
    except OSError as error:
        raise DriftError(f"cannot read baseline {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise DriftError(f"{path}: not UTF-8 text, so it is garbled ({error})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DriftError(f"{path}: not valid JSON, so it is garbled or cut short ({error})") from error
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise DriftError(f"{path}: not a baseline of format {FORMAT}")
    for key in ("written_by", "kit_corner", "configuration", "provenance", "cells"):
        if key not in data:
            raise DriftError(f"{path}: baseline lacks {key!r}")
    record = data["provenance"]
    if not isinstance(record, dict) or not isinstance(record.get("fields"), dict) or "hash" not in record:
        raise DriftError(f"{path}: baseline provenance holds no hash and fields")
    if provenance.digest(record["fields"]) != record["hash"]:
        raise DriftError(f"{path}: provenance hash {record['hash']} is not the hash of its own fields "
                         f"({provenance.digest(record['fields'])}); the baseline was edited after it was recorded")
    missing = [key for key in REQUIRED_FIELDS if key not in record["fields"]]
    if missing:
        raise DriftError(f"{path}: baseline provenance lacks {', '.join(missing)}")
    if record["fields"].get("kit_corner") != data["kit_corner"]:
        raise DriftError(f"{path}: kit corner {data['kit_corner']!r} is not its provenance's "
                         f"{record['fields'].get('kit_corner')!r}")
    if not isinstance(data["cells"], dict) or not data["cells"]:
        raise DriftError(f"{path}: baseline holds no cell")
    _check_configuration(path, data["configuration"], record["fields"])
    for cell, content in data["cells"].items():
        _check_cell(path, cell, content)
        digest = hashlib.sha256(content["netlist"].encode()).hexdigest()
        if record["fields"]["netlists"].get(f"{cell}.spice") != digest:
            raise DriftError(f"{path} {cell}: the netlist text does not hash to its provenance's "
                             f"{record['fields']['netlists'].get(f'{cell}.spice')}; the baseline was edited")
    return data


def _check_configuration(path, configuration, fields):
    """The stored configuration must give the provenance's own values, because put-back reruns take it."""
    if not isinstance(configuration, dict) or not all(isinstance(configuration.get(section), dict)
                                                      for section in ("corner", "ngspice", "search", "criteria")):
        raise DriftError(f"{path}: configuration holds no [corner], [ngspice], [search] and [criteria]")
    for key, (field_name, scale) in CONFIGURATION_FIELDS.items():
        section, name = key.split(".")
        value = configuration[section].get(name)
        if isinstance(value, list):
            value = [item * scale for item in value]
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and scale != 1:
            value = value * scale
        if value != fields.get(field_name):
            raise DriftError(f"{path}: configuration {key} = {configuration[section].get(name)!r} does not give its "
                             f"provenance's {field_name} {fields.get(field_name)!r}; the baseline was edited")


def _check_cell(path, cell, content):
    where = f"{path} {cell}"
    if not isinstance(content, dict):
        raise DriftError(f"{where}: not an object")
    for key in ("netlist", "arcs", "tables"):
        if key not in content:
            raise DriftError(f"{where}: lacks {key!r}")
    if not isinstance(content["netlist"], str) or ".subckt" not in content["netlist"].lower():
        raise DriftError(f"{where}: netlist text holds no .subckt")
    if not isinstance(content["arcs"], list) or not all(isinstance(arc, str) for arc in content["arcs"]):
        raise DriftError(f"{where}: arcs must be a list of labels")
    if not isinstance(content["tables"], list) or not content["tables"]:
        raise DriftError(f"{where}: holds no table")
    seen = set()
    for number, table in enumerate(content["tables"]):
        if not isinstance(table, dict) or not isinstance(table.get("points"), list) or \
                not isinstance(table.get("values"), list):
            raise DriftError(f"{where}: table {number} holds no points and values")
        if len(table["points"]) != len(table["values"]) or not table["values"]:
            raise DriftError(f"{where}: table {number} has {len(table['points'])} points and "
                             f"{len(table['values'])} values")
        if not all(store.is_number(value) for value in table["values"]):
            raise DriftError(f"{where}: table {number} holds a value that is not a finite number")
        if table.get("kind") not in ("constraint", "delay", "capacitance") or not isinstance(table.get("pin"), str):
            raise DriftError(f"{where}: table {number} has no kind and pin")
        axes = 0 if table["kind"] == "capacitance" else 2
        for point in table["points"]:
            if not isinstance(point, list) or len(point) != axes or not all(store.is_number(x) for x in point):
                raise DriftError(f"{where}: table {number} has the point {point!r}, not {axes} numbers")
            identity = (tuple(sorted((key, json.dumps(value)) for key, value in table.items()
                                     if key not in ("points", "values"))), tuple(point))
            if identity in seen:
                raise DriftError(f"{where}: table {number} holds the point {point!r} twice")
            seen.add(identity)


def baseline_entries(data):
    out = {}
    for cell, content in data["cells"].items():
        for table in content["tables"]:
            identity = {key: table.get(key) for key in ("kind", "pin", "table", "related_pin", "timing_type", "when",
                                                          "side", "criterion")}
            for point, value in zip(table["points"], table["values"]):
                out[Entry(cell=cell, point=tuple(point), **identity)] = value
    return out


def _tables_of(entries):
    grouped = {}
    for entry, value in entries.items():
        grouped.setdefault(entry.group(), []).append((entry.point, value))
    out = []
    for group, rows in grouped.items():
        table = {key: getattr(group, key) for key in ("kind", "pin", "table", "related_pin", "timing_type", "when",
                                                        "side", "criterion")}
        table = {key: value for key, value in table.items() if value is not None}
        table["points"] = [list(point) for point, _ in rows]
        table["values"] = [value for _, value in rows]
        out.append(table)
    return out


# Values of a run

def store_values(config, cell, fields):
    """The cell's entries from the results store, or None when the store holds no run of this provenance."""
    path = store.cell_path(config, cell)
    if not path.is_file():
        return None
    data = store.read(path)
    if data["provenance"]["hash"] != provenance.digest(fields):
        return None
    store.check_run(data, config, fields, path)
    return record_entries(data)


def run_values(config, fields, selection, netlist_dir, work_dir, workers, use_store=True, log=print,
               store_only=False, cache=None):
    """Entries of the selected sample points under CONFIG, whose run provenance is FIELDS, read from the store
    where it holds this run."""
    values = {}
    cost = Cost()
    sources = {}
    for cell in config.cells:
        if selection.cells is not None and cell not in selection.cells:
            continue
        spec = arcs.cell_spec(cell)
        plan = plan_cell(config, spec, selection)
        if plan.empty():
            continue
        wanted = plan_entries_of(plan, spec)
        stored = store_values(config, cell, fields) if use_store else None
        if stored is not None:
            missing = [entry for entry in wanted if entry not in stored]
            if missing:
                raise DriftError(f"{store.cell_path(config, cell)} lacks {len(missing)} sample entries, "
                                 f"such as {_describe(missing[0])}")
            values.update({entry: stored[entry] for entry in wanted})
            sources[cell] = "results store"
            continue
        if store_only:
            raise DriftError(f"{store.cell_path(config, cell)} does not hold the sample of {config.path} as the "
                             f"checkout stands, and --store-only forbids simulating it")
        solved, spent = solve(config, cell, plan, netlist_dir, Path(work_dir), workers, log, cache)
        missing = [entry for entry in wanted if entry not in solved]
        if missing:
            raise DriftError(f"{cell}: the run solved no value for {_describe(missing[0])}")
        values.update(solved)
        cost.merge(spent)
        sources[cell] = "simulated"
    return values, cost, sources


def _describe(entry):
    return f"{entry.cell} {entry.arc} {entry.table_label} at {entry.point_label}"


# Record

def record(config_path, baseline_path=None, netlist_dir="build/netlists", work_dir="build/work", workers=0,
           use_store=True, log=print, cache=None):
    """Write the baseline of CONFIG's kit corner from its CI sample, read from the store or solved afresh."""
    config = with_settings(config_module.load(config_path), {}, Path(work_dir) / "drift" / "config")
    corner = kit_corner(config)
    path = Path(baseline_path) if baseline_path else default_path(corner)
    run = provenance.run_fields(config, netlist_dir)
    values, cost, sources = run_values(config, run, Selection(), netlist_dir, Path(work_dir) / "drift" / "record",
                                       workers, use_store, log, cache=cache)
    fields = drift_fields(config, run)
    cells = {}
    for cell in config.cells:
        spec = arcs.cell_spec(cell)
        entries = {entry: value for entry, value in values.items() if entry.cell == cell}
        cells[cell] = {"netlist": netlist_module.extracted(netlist_dir, cell).read_text(),
                       "arcs": library_arcs(spec), "tables": _tables_of(entries)}
    data = {
        "format": FORMAT,
        "written_by": f"bistable drift {config_path} --record",
        "kit_corner": corner,
        "configuration": release_sections(config),
        "provenance": {"hash": provenance.digest(fields), "fields": fields},
        "cells": cells,
    }
    store._replace(path, data)
    log(f"recorded {path}: {len(values)} entries of {len(cells)} cells at {corner}, values from "
        f"{', '.join(sorted(set(sources.values())))}")
    for line in cost.lines():
        log(line)
    return path


# Check

@dataclass
class Drifted:
    entry: Entry
    baseline: float
    now: float
    tolerance: float
    causes: str = ""

    @property
    def difference(self):
        return self.now - self.baseline


def compare(baseline, now):
    """Entries of NOW that moved past the tolerance from BASELINE, and the largest move of every arc."""
    drifted = []
    largest = {}
    for entry, value in now.items():
        if entry not in baseline:
            raise DriftError(f"the baseline holds no value for {_describe(entry)}")
        base = baseline[entry]
        difference = value - base
        arc = (entry.cell, entry.arc)
        if arc not in largest or abs(difference) > abs(largest[arc][1]):
            largest[arc] = (entry, difference)
        limit = tolerance(entry, base)
        if abs(difference) > limit:
            drifted.append(Drifted(entry, base, value, limit))
    return drifted, largest


def check_library(config, baseline, path):
    """Every cell and arc of CONFIG's library must be in the baseline."""
    for cell in config.cells:
        content = baseline["cells"].get(cell)
        if content is None:
            raise DriftError(f"{path} lacks the library cell {cell}; record it again with --record")
        missing = [arc for arc in library_arcs(arcs.cell_spec(cell)) if arc not in content["arcs"]]
        if missing:
            raise DriftError(f"{path} lacks {', '.join(missing)} of {cell}; record it again with --record")


def largest_per_table(drifted):
    out = {}
    for item in drifted:
        group = item.entry.group()
        if group not in out or abs(item.difference) > abs(out[group].difference):
            out[group] = item
    return out


def _netlist_folder(netlist_dir, folder, cells_text):
    """A netlist folder with the current netlists and the baseline's text of the cells in CELLS_TEXT."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for path in Path(netlist_dir).glob("*.spice"):
        shutil.copy(path, folder / path.name)
    for cell, text in cells_text.items():
        (folder / f"{cell}.spice").write_text(text)
    return folder


def put_back(config, baseline, found, drifted, netlist_dir, work_dir, workers, log, cache=None):
    """Causes of each table's largest drift, found by rerunning it with each change put back in turn.

    Returns {table group: (causes text, {change name: share}, largest drifted item)} and the reruns' cost.
    """
    movable = [change for change in found if change.can_put_back]
    fixed = [change for change in found if not change.can_put_back]
    largest = largest_per_table(drifted)
    entries = [item.entry for item in largest.values()]
    cost = Cost()

    # one rerun of every largest entry per change put back, and one with all of them put back
    variants = [(change.name, [change]) for change in movable]
    if fixed and movable:
        variants.append(("all", movable))
    reruns = {}
    for number, (name, back) in enumerate(variants):
        settings, cells_text = {}, {}
        for change in back:
            if change.name.startswith("netlist "):
                cell = change.name.split(" ", 1)[1]
                cells_text[cell] = baseline["cells"][cell]["netlist"]
            else:
                for key in PUT_BACK[change.name]:
                    section, item = key.split(".")
                    settings[key] = baseline["configuration"][section][item]
        folder = Path(work_dir) / "drift" / f"putback{number}"
        variant = with_settings(config, settings, folder / "config")
        netlists = _netlist_folder(netlist_dir, folder / "netlists", cells_text) if cells_text else netlist_dir
        log(f"put back: {name}, {len(entries)} entries")
        values = {}
        for cell in sorted({entry.cell for entry in entries}):
            spec = arcs.cell_spec(cell)
            plan = plan_entries(variant, spec, [entry for entry in entries if entry.cell == cell])
            solved, spent = solve(variant, cell, plan, netlists, folder / "work", workers, log, cache)
            values.update(solved)
            cost.merge(spent)
        reruns[name] = values

    # a change's share is what putting it back takes away; what none can put back keeps the rest
    out = {}
    for group, item in largest.items():
        shares = {change.name: item.now - reruns[change.name][item.entry] for change in movable}
        if fixed:
            rest = reruns["all"][item.entry] if movable else item.now
            shares[" + ".join(change.name for change in fixed)] = rest - item.baseline
        named = [name for name, share in shares.items() if abs(share) > item.tolerance]
        if not named:
            named = [" + ".join(change.name for change in found) + " together"]
        out[group] = (", ".join(named), shares, item)
    return out, cost


def changes_for(found, cell):
    """The changes that can move an entry of CELL: every change but the netlists of other cells."""
    return [change for change in found if not change.name.startswith("netlist ") or change.name == f"netlist {cell}"]


def causes_of(found):
    """The cause text of a drift when no rerun is needed: one change, or changes that none can put back."""
    if len(found) == 1:
        return found[0].name
    return " + ".join(change.name for change in found) + " together"


def check_selection(config, selection):
    """Every cell, timing class and pin that SELECTION names must be in the library, and it must keep a point."""
    cells = config.cells if selection.cells is None else selection.cells
    unknown = [cell for cell in cells if cell not in config.cells]
    if unknown:
        raise DriftError(f"{', '.join(unknown)} not in {config.path}")
    specs = [arcs.cell_spec(cell) for cell in cells]
    if selection.classes is not None:
        known = {arc.timing_class for spec in specs for arc in spec.delay_arcs + spec.constraint_arcs}
        unknown = [name for name in selection.classes if name not in known]
        if unknown:
            raise DriftError(f"timing class {', '.join(unknown)} is not a class of {', '.join(cells)}")
    if selection.pins is not None:
        known = {pin["name"] for spec in specs for pin in spec.pins if pin["direction"] == "input"}
        unknown = [name for name in selection.pins if name not in known]
        if unknown:
            raise DriftError(f"pin {', '.join(unknown)} is not an input of {', '.join(cells)}")
    if selection.delay_points is not None and selection.delay_points < 1:
        raise DriftError(f"--delay-points {selection.delay_points} keeps no point; give 1 or more")
    if all(plan_cell(config, spec, selection).empty() for spec in specs):
        raise DriftError("the selection keeps no point of the sample")


def check(config_path, settings=(), baseline_path=None, selection=Selection(), netlist_dir="build/netlists",
          work_dir="build/work", workers=0, use_store=True, report_path=None, log=print, store_only=False,
          cache=None):
    """Check the CI sample of CONFIG against its kit corner's baseline; returns the report's summary."""
    settings = parse_settings(settings)
    config = with_settings(config_module.load(config_path), settings, Path(work_dir) / "drift" / "config")
    corner = kit_corner(config)
    if baseline_path is None:
        path = default_path(corner)
        if not path.is_file():
            raise DriftError(f"no baseline for corner {corner}: record {path} with `bistable drift {config_path} "
                             f"--record`, or name another corner's baseline with --baseline")
    else:
        path = Path(baseline_path)
    baseline = read_baseline(path)
    if baseline_path is None and baseline["kit_corner"] != corner:
        raise DriftError(f"{path} is the baseline of corner {baseline['kit_corner']}, and this run is at {corner}; "
                         f"name it with --baseline to check a corner change")
    check_library(config, baseline, path)
    check_selection(config, selection)

    run = provenance.run_fields(config, netlist_dir)
    found = changes(baseline["provenance"]["fields"], drift_fields(config, run))
    now, cost, sources = run_values(config, run, selection, netlist_dir, Path(work_dir) / "drift" / "check", workers,
                                    use_store, log, store_only, cache)
    stored = baseline_entries(baseline)
    drifted, largest = compare(stored, now)

    # name the cause of every drift, cell by cell, because another cell's netlist moves nothing here
    put_back_cost = Cost()
    shares = {}
    irreproducible = []
    for cell in sorted({item.entry.cell for item in drifted}):
        items = [item for item in drifted if item.entry.cell == cell]
        relevant = changes_for(found, cell)
        if not relevant:
            irreproducible += items
            for item in items:
                item.causes = "irreproducible: no provenance field of this cell changed"
            continue
        if len(relevant) == 1 or not any(change.can_put_back for change in relevant):
            for item in items:
                item.causes = causes_of(relevant)
        else:
            named, spent = put_back(config, baseline, relevant, items, netlist_dir, work_dir, workers, log, cache)
            put_back_cost.merge(spent)
            shares.update(named)
            for item in items:
                item.causes = named[item.entry.group()][0]
        if any(change.name == "method code" for change in relevant):
            for item in items:
                item.causes += "; the project's method changed, record the baseline again with --record"

    lines = report_lines(config_path, settings, path, baseline, found, now, stored, drifted, largest, sources, cost,
                         put_back_cost, selection, shares)
    text = "\n".join(lines) + "\n"
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text(text)
    for line in lines:
        log(line)
    if irreproducible:
        raise DriftError(f"{len(irreproducible)} entries drifted with no provenance field of their cell changed: "
                         f"irreproducible")
    return {"drifted": drifted, "changes": found, "largest": largest, "entries": len(now), "cost": cost,
            "put_back_cost": put_back_cost, "sources": sources, "shares": shares}


def report_lines(config_path, settings, path, baseline, found, now, stored, drifted, largest, sources, cost,
                 put_back_cost, selection, shares):
    settings_text = " ".join(f"--set {key}={_short(value)}" for key, value in settings.items())
    fields = baseline["provenance"]["fields"]
    lines = [
        f"drift of {config_path}{' ' + settings_text if settings_text else ''} against {path} "
        f"(written by `{baseline['written_by']}`, corner {baseline['kit_corner']})",
        f"tolerance: {TOLERANCE_PS:g} ps or {TOLERANCE_PCT:g} % of the baseline value, whichever is larger "
        f"(capacitance: {TOLERANCE_PCT:g} %)",
        f"P {fields.get('pushout_pct'):g} %, G {fields.get('glitch_pct'):g} % in the baseline",
        f"entries checked: {len(now)} of {len(stored)} in the baseline"
        + ("" if selection.whole() else " (a part of the sample)"),
        "values: " + ", ".join(f"{cell} {source}" for cell, source in sources.items()),
        "changed provenance fields: " + ("; ".join(change.text for change in found) if found else "none"),
    ]
    if cost.kinds:
        lines.append("cost of the check:")
        lines += cost.lines()
    if put_back_cost.kinds:
        lines.append("cost of the put-back reruns:")
        lines += put_back_cost.lines()
    lines.append("")
    header = ("cell", "arc", "table", "point", "baseline", "now", "difference", "tolerance", "cause")
    rows = [(item.entry.cell, item.entry.arc, item.entry.table_label, item.entry.point_label,
             f"{item.baseline:.3f}", f"{item.now:.3f}", f"{item.difference:+.3f} {item.entry.unit}",
             f"{item.tolerance:.3f}", item.causes)
            for item in sorted(drifted, key=lambda item: (item.entry.cell, item.entry.arc, item.entry.table_label,
                                                          item.entry.point))]
    if rows:
        lines += _columns([header] + rows)
    else:
        lines.append("no entry drifted")
    lines.append("")
    if shares:
        lines.append("shares of the changes at the largest drifted entry of each table, each change put back in turn:")
        rows = [("cell", "arc", "table", "point", "difference", "change", "share", "named")]
        for _, named_shares, item in sorted(shares.values(), key=lambda value: (value[2].entry.cell,
                                                                               value[2].entry.arc,
                                                                               value[2].entry.table_label)):
            for name, share in named_shares.items():
                rows.append((item.entry.cell, item.entry.arc, item.entry.table_label, item.entry.point_label,
                             f"{item.difference:+.3f} {item.entry.unit}", name, f"{share:+.3f} {item.entry.unit}",
                             "cause" if abs(share) > item.tolerance else "within the tolerance"))
        lines += _columns(rows)
        lines.append("")
    lines.append("largest difference of each arc:")
    summary = [("cell", "arc", "largest", "at", "drifted")]
    counts = {}
    for item in drifted:
        key = (item.entry.cell, item.entry.arc)
        counts[key] = counts.get(key, 0) + 1
    for (cell, arc), (entry, difference) in sorted(largest.items()):
        summary.append((cell, arc, f"{difference:+.3f} {entry.unit}", f"{entry.table_label} {entry.point_label}",
                        str(counts.get((cell, arc), 0))))
    lines += _columns(summary)
    lines.append("")
    arcs_drifted = len(counts)
    lines.append(f"DRIFT: {len(drifted)} entries of {arcs_drifted} arcs" if drifted
                 else f"NO DRIFT: {len(now)} entries within the tolerance")
    return lines


def _columns(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]) - 1)]
    return ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)) + "  " + str(row[-1])
            for row in rows]
