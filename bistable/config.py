"""Run configuration"""

import dataclasses
import hashlib
import json
import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class ConfigError(Exception):
    pass


PDK_ROOT_DEFAULT = "/opt/pdk"
LIBRARY_PREFIX = "sky130_fd_sc_hd"

SCHEMA = {
    "run": {"name": str, "library": str, "lib_dir": str, "results_dir": str, "cells": list},
    "corner": {
        "name": str,
        "kit": str,
        "model_lib": str,
        "section": str,
        "vdd": float,
        "temperature": float,
        "liberty_header": str,
    },
    "ngspice": {
        "method": str,
        "reltol": float,
        "abstol": float,
        "tstep_ps": float,
        "tmax_ps": float,
        "delay_tmax_ps": float,
    },
    "search": {
        "resolution_ps": float,
        "window_ps": list,
        "widen_count": int,
        "max_rounds": int,
        "warm_window_ps": float,
        "batch_size": int,
    },
    "criteria": {
        "pushout_pct": float,
        "glitch_pct": float,
        "table": str,
        "constraint_load_ff": float,
        "capacitance_transition_ns": float,
    },
    "grids": dict,
}

# axes of the grid of each kind of table
GRID_AXES = {"constraint": ("constrained", "related"), "delay": ("transition", "load_ff")}
GRID_KEYS = {key for axes in GRID_AXES.values() for key in axes}

# ngspice 45 takes these for .option method and prints a warning for any other, then runs its default
METHODS = ("gear", "trap", "trapezoidal")


@dataclass(frozen=True)
class Range:
    low: float
    high: float
    low_included: bool = True
    high_included: bool = True

    def holds(self, value):
        above = value >= self.low if self.low_included else value > self.low
        below = value <= self.high if self.high_included else value < self.high
        return above and below

    def __str__(self):
        return f"{'[' if self.low_included else '('}{self.low:g}, {self.high:g}{']' if self.high_included else ')'}"


# the span of the kit's hd corners bounds the supply and temperature; P is a share of the reference delay,
# and G must stay below half the supply, where a hold level and a switching output would overlap
RANGES = {
    ("corner", "vdd"): Range(0.0, 1.95, low_included=False),
    ("corner", "temperature"): Range(-40.0, 100.0),
    ("ngspice", "reltol"): Range(0.0, 0.01, low_included=False),
    ("ngspice", "abstol"): Range(0.0, 1e-9, low_included=False),
    ("ngspice", "tstep_ps"): Range(0.0, 100.0, low_included=False),
    ("ngspice", "tmax_ps"): Range(0.0, 100.0, low_included=False),
    ("ngspice", "delay_tmax_ps"): Range(0.0, 100.0, low_included=False),
    ("search", "resolution_ps"): Range(0.0, 10.0, low_included=False),
    ("search", "widen_count"): Range(0, 16),
    ("search", "max_rounds"): Range(1, 64),
    ("search", "warm_window_ps"): Range(0.0, 1000.0, low_included=False),
    ("search", "batch_size"): Range(1, 1024),
    ("criteria", "pushout_pct"): Range(0.0, 100.0, low_included=False),
    ("criteria", "glitch_pct"): Range(0.0, 50.0, low_included=False, high_included=False),
    ("criteria", "constraint_load_ff"): Range(0.0, 1000.0, low_included=False),
    ("criteria", "capacitance_transition_ns"): Range(0.0, 10.0, low_included=False),
}
WINDOW_RANGE = Range(-10000.0, 10000.0)

# a sample configuration names its own run and takes every other setting from its release configuration
SAMPLE_RUN = {"name": str, "library": str, "lib_dir": str, "results_dir": str, "sample_of": str}


@dataclass(frozen=True)
class Corner:
    name: str
    kit: str
    kit_root: Path
    model_lib: Path
    section: str
    vdd: float
    temperature: float
    liberty_header: Path


@dataclass(frozen=True)
class Options:
    method: str
    reltol: float
    abstol: float
    tstep: float
    tmax: float
    delay_tmax: float


@dataclass(frozen=True)
class Search:
    resolution: float
    window: tuple
    widen_count: int
    max_rounds: int
    warm_window: float
    batch_size: int


@dataclass(frozen=True)
class Criteria:
    pushout_pct: float
    glitch_pct: float
    table: str
    constraint_load: float
    capacitance_transition: float


@dataclass(frozen=True)
class RunConfig:
    path: Path
    name: str
    library: str
    lib_dir: Path
    results_dir: Path
    cells: tuple
    corner: Corner
    options: Options
    search: Search
    criteria: Criteria
    grids: dict = field(hash=False)
    text: str = field(repr=False, hash=False, default="")
    sample_of: Path = None

    def grid(self, cell, timing_class):
        try:
            return self.grids[cell][timing_class]
        except KeyError as error:
            raise ConfigError(f"{self.path}: no grid for {cell} {timing_class}") from error

    def digest(self):
        return hashlib.sha256(self.text.encode()).hexdigest()


def _typed(section, key, value, kind):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        return float(value)
    if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
        raise ConfigError(f"[{section}] {key} must be {kind.__name__}, not {value!r}")
    if kind is float and not math.isfinite(value):
        raise ConfigError(f"[{section}] {key} must be a finite number, not {value!r}")
    return value


def _check_ranges(typed, path):
    for (section, key), allowed in RANGES.items():
        value = typed[section][key]
        if not allowed.holds(value):
            raise ConfigError(f"{path}: [{section}] {key} = {value!r} is outside its range {allowed}")


def _check_window(search, path):
    window = search["window_ps"]
    if len(window) != 2 or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in window):
        raise ConfigError(f"{path}: [search] window_ps must be two numbers [low, high] in ps, not {window!r}")
    if not all(math.isfinite(v) and WINDOW_RANGE.holds(v) for v in window) or window[0] >= window[1]:
        raise ConfigError(f"{path}: [search] window_ps must be [low, high] with low < high, both in "
                          f"{WINDOW_RANGE} ps, not {window!r}")

    # a warm bracket narrower than the resolution would end before its first probe
    low, high = window
    if not search["resolution_ps"] <= search["warm_window_ps"] <= (high - low) / 2:
        raise ConfigError(f"{path}: [search] warm_window_ps = {search['warm_window_ps']!r} must lie between "
                          f"resolution_ps ({search['resolution_ps']!r}) and half the window ({(high - low) / 2:g})")


def _check_grids(grids, path):
    """Every cell has a grid for each timing class of its arcs, with the axes of that kind, and no other."""
    from .arcs import cell_spec

    for cell, classes in grids.items():
        spec = cell_spec(cell)
        kinds = {arc.timing_class: "constraint" for arc in spec.constraint_arcs}
        kinds.update({arc.timing_class: "delay" for arc in spec.delay_arcs})
        for timing_class in classes:
            if timing_class not in kinds:
                raise ConfigError(f"{path}: grid class {timing_class!r} of {cell} is not a class of its arcs "
                                  f"({', '.join(sorted(kinds))})")
        for timing_class, kind in sorted(kinds.items()):
            if timing_class not in classes:
                raise ConfigError(f"{path}: [grids] lacks {cell}.{timing_class}")
            axes = classes[timing_class]
            for key in GRID_AXES[kind]:
                if key not in axes:
                    raise ConfigError(f"{path}: grid {cell} {timing_class} lacks its {key!r} axis")
            for key in axes:
                if key not in GRID_AXES[kind]:
                    raise ConfigError(f"{path}: {key!r} is not an axis of the {kind} grid {cell} {timing_class} "
                                      f"(its axes are {', '.join(GRID_AXES[kind])})")


def _check_keys(raw, path):
    for section, value in raw.items():
        if section not in SCHEMA:
            raise ConfigError(f"{path}: unknown section [{section}]")
        if section == "grids":
            continue
        if not isinstance(value, dict):
            raise ConfigError(f"{path}: [{section}] must be a table")
        for key in value:
            if key not in SCHEMA[section]:
                raise ConfigError(f"{path}: unknown key {key!r} in [{section}]")
        for key in SCHEMA[section]:
            if key not in value:
                raise ConfigError(f"{path}: [{section}] lacks {key!r}")
    for section in SCHEMA:
        if section not in raw:
            raise ConfigError(f"{path}: missing section [{section}]")


def _check_axis(cell, timing_class, key, values, path):
    if not isinstance(values, list) or not values or not all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
        raise ConfigError(f"{path}: grid {cell} {timing_class} {key} must be a list of numbers")
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise ConfigError(f"{path}: grid {cell} {timing_class} {key} must be positive and rising")
    return tuple(float(v) for v in values)


def kit_root(kit):
    root = Path(os.environ.get("PDK_ROOT", PDK_ROOT_DEFAULT)) / kit
    if not (root / "libs.tech").is_dir():
        raise ConfigError(f"kit {kit!r} is not installed on this machine (looked for {root}/libs.tech)")
    return root


def kit_cells(root):
    folder = root / "libs.ref" / LIBRARY_PREFIX / "mag"
    return {p.stem for p in folder.glob(f"{LIBRARY_PREFIX}__*.mag")}


def _read(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ConfigError(f"cannot read run configuration {path}: {error.strerror}") from error
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error


def sample_grids(grids):
    """The CI sample of every table: constraint tables at the four corners of their grid, delay tables whole."""
    out = {}
    for cell, classes in grids.items():
        out[cell] = {}
        for timing_class, axes in classes.items():
            if "constrained" in axes:
                out[cell][timing_class] = {key: (values[0], values[-1]) if len(values) > 1 else values
                                           for key, values in axes.items()}
            else:
                out[cell][timing_class] = dict(axes)
    return out


def _load_sample(path, text, raw):
    for section in raw:
        if section != "run":
            raise ConfigError(f"{path}: a sample configuration takes [{section}] from its release configuration, "
                              f"so it holds [run] alone")
    run = raw.get("run")
    if not isinstance(run, dict):
        raise ConfigError(f"{path}: missing section [run]")
    for key in run:
        if key not in SAMPLE_RUN:
            raise ConfigError(f"{path}: unknown key {key!r} in [run] of a sample configuration")
    for key in SAMPLE_RUN:
        if key not in run:
            raise ConfigError(f"{path}: [run] lacks {key!r}")
    run = {key: _typed("run", key, run[key], kind) for key, kind in SAMPLE_RUN.items()}

    # the release configuration is named relative to the working folder, as every path of a run is
    release_path = Path(run["sample_of"])
    release = load(release_path)
    if release.sample_of is not None:
        raise ConfigError(f"{path}: {release_path} is itself a sample configuration")
    if Path(run["results_dir"]).resolve() == release.results_dir.resolve():
        raise ConfigError(f"{path}: results_dir {run['results_dir']} is the release run's own; "
                          f"a sample keeps its results apart")
    if Path(run["lib_dir"]).resolve() == release.lib_dir.resolve():
        raise ConfigError(f"{path}: lib_dir {run['lib_dir']} is the release run's own")
    return dataclasses.replace(
        release, path=path, name=run["name"], library=run["library"], lib_dir=Path(run["lib_dir"]),
        results_dir=Path(run["results_dir"]), grids=sample_grids(release.grids), text=text,
        sample_of=release_path,
    )


def load(path):
    from .arcs import CELL_KINDS

    path = Path(path)
    text, raw = _read(path)
    if isinstance(raw.get("run"), dict) and "sample_of" in raw["run"]:
        return _load_sample(path, text, raw)
    _check_keys(raw, path)
    typed = {
        section: {key: _typed(section, key, raw[section][key], kind) for key, kind in keys.items()}
        for section, keys in SCHEMA.items()
        if section != "grids"
    }
    run, corner, ngspice, search, criteria = (
        typed[s] for s in ("run", "corner", "ngspice", "search", "criteria")
    )

    # the kit and its files
    root = kit_root(corner["kit"])
    model_lib = root / corner["model_lib"]
    header = root / corner["liberty_header"]
    for label, file in (("model library", model_lib), ("Liberty header", header)):
        if not file.is_file():
            raise ConfigError(f"{path}: {label} {file} does not exist")
    sections = [
        line.split()[1]
        for line in model_lib.read_text().splitlines()
        if line.lower().startswith(".lib ") and len(line.split()) == 2
    ]
    if corner["section"] not in sections:
        raise ConfigError(f"{path}: section {corner['section']!r} is not in {model_lib}")

    # the corner must be the one the header describes, because the written library states it
    _check_ranges(typed, path)
    from .thresholds import HeaderError, read_header
    try:
        conditions = read_header(header)
    except HeaderError as error:
        raise ConfigError(f"{path}: {error}") from error
    if abs(conditions.voltage - corner["vdd"]) > 1e-9 or abs(conditions.temperature - corner["temperature"]) > 1e-9:
        raise ConfigError(f"{path}: [corner] vdd {corner['vdd']:g} V and temperature {corner['temperature']:g} C "
                          f"are not the header's operating conditions ({conditions.voltage:g} V, "
                          f"{conditions.temperature:g} C in {header.name})")
    if ngspice["method"].lower() not in METHODS:
        raise ConfigError(f"{path}: [ngspice] method {ngspice['method']!r} is not one that ngspice knows "
                          f"({', '.join(METHODS)})")

    # cells must exist in the kit and have a kind
    if not run["cells"] or not all(isinstance(cell, str) for cell in run["cells"]):
        raise ConfigError(f"{path}: [run] cells must name at least one cell")
    if len(set(run["cells"])) != len(run["cells"]):
        raise ConfigError(f"{path}: [run] cells names a cell twice")
    available = kit_cells(root)
    for cell in run["cells"]:
        if cell not in available:
            raise ConfigError(f"{path}: cell {cell!r} is not in the kit {corner['kit']}")
        if cell not in CELL_KINDS:
            raise ConfigError(f"{path}: cell {cell!r} has no kind in bistable.arcs, so it cannot be planned")

    # criteria and search limits
    if criteria["table"] not in ("pushout", "pass_fail"):
        raise ConfigError(f"{path}: [criteria] table must be 'pushout' or 'pass_fail'")
    _check_window(search, path)

    # grids, one table per cell and timing class
    grids = {}
    if not isinstance(raw["grids"], dict):
        raise ConfigError(f"{path}: [grids] must be a table")
    for cell in run["cells"]:
        cell_grids = raw["grids"].get(cell)
        if not isinstance(cell_grids, dict):
            raise ConfigError(f"{path}: [grids] has no entry for {cell}")
        grids[cell] = {}
        for timing_class, axes in cell_grids.items():
            if not isinstance(axes, dict):
                raise ConfigError(f"{path}: grid {cell} {timing_class} must be a table of axes")
            for key in axes:
                if key not in GRID_KEYS:
                    raise ConfigError(f"{path}: unknown grid key {key!r} in {cell} {timing_class}")
            grids[cell][timing_class] = {
                key: _check_axis(cell, timing_class, key, values, path) for key, values in axes.items()
            }
    for cell in raw["grids"]:
        if cell not in run["cells"]:
            raise ConfigError(f"{path}: [grids] names {cell}, which is not in [run] cells")
    _check_grids(grids, path)

    return RunConfig(
        path=path,
        name=run["name"],
        library=run["library"],
        lib_dir=Path(run["lib_dir"]),
        results_dir=Path(run["results_dir"]),
        cells=tuple(run["cells"]),
        corner=Corner(
            name=corner["name"],
            kit=corner["kit"],
            kit_root=root,
            model_lib=model_lib,
            section=corner["section"],
            vdd=corner["vdd"],
            temperature=corner["temperature"],
            liberty_header=header,
        ),
        options=Options(
            method=ngspice["method"],
            reltol=ngspice["reltol"],
            abstol=ngspice["abstol"],
            tstep=ngspice["tstep_ps"] * 1e-12,
            tmax=ngspice["tmax_ps"] * 1e-12,
            delay_tmax=ngspice["delay_tmax_ps"] * 1e-12,
        ),
        search=Search(
            resolution=search["resolution_ps"] * 1e-12,
            window=(search["window_ps"][0] * 1e-12, search["window_ps"][1] * 1e-12),
            widen_count=search["widen_count"],
            max_rounds=search["max_rounds"],
            warm_window=search["warm_window_ps"] * 1e-12,
            batch_size=search["batch_size"],
        ),
        criteria=Criteria(
            pushout_pct=criteria["pushout_pct"],
            glitch_pct=criteria["glitch_pct"],
            table=criteria["table"],
            constraint_load=criteria["constraint_load_ff"] * 1e-15,
            capacitance_transition=criteria["capacitance_transition_ns"] * 1e-9,
        ),
        grids=grids,
        text=text,
    )


def describe(config):
    return json.dumps(
        {
            "corner": config.corner.name,
            "section": config.corner.section,
            "vdd": config.corner.vdd,
            "temperature": config.corner.temperature,
            "P_pct": config.criteria.pushout_pct,
            "G_pct": config.criteria.glitch_pct,
        }
    )
