"""Run configuration"""

import dataclasses
import hashlib
import json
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

GRID_KEYS = {"constrained": list, "related": list, "transition": list, "load_ff": list}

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
    return value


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
    if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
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

    # cells must exist in the kit and have a kind
    available = kit_cells(root)
    for cell in run["cells"]:
        if cell not in available:
            raise ConfigError(f"{path}: cell {cell!r} is not in the kit {corner['kit']}")
        if cell not in CELL_KINDS:
            raise ConfigError(f"{path}: cell {cell!r} has no kind in bistable.arcs, so it cannot be planned")

    # criteria and search limits
    if criteria["table"] not in ("pushout", "pass_fail"):
        raise ConfigError(f"{path}: [criteria] table must be 'pushout' or 'pass_fail'")
    for key in ("pushout_pct", "glitch_pct", "constraint_load_ff", "capacitance_transition_ns"):
        if criteria[key] <= 0:
            raise ConfigError(f"{path}: [criteria] {key} must be positive")
    if len(search["window_ps"]) != 2 or search["window_ps"][0] >= search["window_ps"][1]:
        raise ConfigError(f"{path}: [search] window_ps must be [low, high]")
    if search["resolution_ps"] <= 0 or search["max_rounds"] < 1 or search["batch_size"] < 1:
        raise ConfigError(f"{path}: [search] resolution, max_rounds and batch_size must be positive")
    if min(ngspice["tstep_ps"], ngspice["tmax_ps"], ngspice["delay_tmax_ps"]) <= 0:
        raise ConfigError(f"{path}: [ngspice] tstep_ps, tmax_ps and delay_tmax_ps must be positive")

    # grids, one table per cell and timing class
    grids = {}
    for cell in run["cells"]:
        cell_grids = raw["grids"].get(cell)
        if not isinstance(cell_grids, dict):
            raise ConfigError(f"{path}: [grids] has no entry for {cell}")
        grids[cell] = {}
        for timing_class, axes in cell_grids.items():
            for key in axes:
                if key not in GRID_KEYS:
                    raise ConfigError(f"{path}: unknown grid key {key!r} in {cell} {timing_class}")
            grids[cell][timing_class] = {
                key: _check_axis(cell, timing_class, key, values, path) for key, values in axes.items()
            }
    for cell in raw["grids"]:
        if cell not in run["cells"]:
            raise ConfigError(f"{path}: [grids] names {cell}, which is not in [run] cells")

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
