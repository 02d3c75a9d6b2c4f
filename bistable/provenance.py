"""Provenance of a run"""

import hashlib
import json
import re
from pathlib import Path

from . import deck, ngspice

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+[\"']?([^\"'\s]+)", re.IGNORECASE)

# sources whose change moves measured values
METHOD_SOURCES = (
    "arcs.py", "batch.py", "capacitance.py", "crossings.py", "deck.py", "ngspice.py", "rawfile.py", "search.py",
    "tables.py",
)


class ProvenanceError(Exception):
    pass


def sha256_file(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def included_files(paths):
    """Every file reached from PATHS through .include and .lib lines, followed transitively."""
    seen = {}
    stack = [Path(p).resolve() for p in paths]
    while stack:
        path = stack.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise ProvenanceError(f"included file {path} does not exist")
        seen[path] = sha256_file(path)
        for line in path.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)

            # a .lib line with one word opens a section of this file and names no other file
            if match and (match.group(1).lower() != "lib" or len(line.split()) > 2):
                stack.append((path.parent / match.group(2)).resolve())
    return dict(sorted((str(path), digest) for path, digest in seen.items()))


def model_files(corner):
    includes = [line.split(None, 1)[1] for line in deck.resolve_section(corner.model_lib, corner.section)
                if line.lower().startswith(".include")]
    return included_files(includes)


def method_digest():
    digest = hashlib.sha256()
    package = Path(__file__).parent
    for name in METHOD_SOURCES:
        path = package / name
        if not path.is_file():
            raise ProvenanceError(f"method source {path} does not exist")
        digest.update(Path(name).name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def run_fields(config, netlist_dir="build/netlists"):
    """Provenance of a run of CONFIG from the checkout: its header, every cell's netlist, its grids."""
    from .thresholds import read_header

    netlists = [Path(netlist_dir) / f"{cell}.spice" for cell in config.cells]
    for netlist in netlists:
        if not netlist.is_file():
            raise ProvenanceError(f"{netlist} does not exist; run `bistable netlist` first")
    return fields(config, read_header(config.corner.liberty_header), netlists)


def fields(config, header, netlists):
    thresholds = header.thresholds
    return {
        "corner": config.corner.name,
        "section": config.corner.section,
        "vdd": config.corner.vdd,
        "temperature": config.corner.temperature,
        "models": model_files(config.corner),
        "netlists": {Path(p).name: sha256_file(p) for p in sorted(netlists)},
        "ngspice": ngspice.version(),
        "method": config.options.method,
        "reltol": config.options.reltol,
        "abstol": config.options.abstol,
        "tstep": config.options.tstep,
        "tmax": config.options.tmax,
        "delay_tmax": config.options.delay_tmax,
        "thresholds": {key: getattr(thresholds, key) for key in thresholds.__dataclass_fields__},
        "criterion": config.criteria.table,
        "pushout_pct": config.criteria.pushout_pct,
        "glitch_pct": config.criteria.glitch_pct,
        "constraint_load": config.criteria.constraint_load,
        "window": list(config.search.window),
        "resolution": config.search.resolution,
        "widen_count": config.search.widen_count,
        "max_rounds": config.search.max_rounds,
        "warm_window": config.search.warm_window,
        "batch_size": config.search.batch_size,
        "capacitance_transition": config.criteria.capacitance_transition,
        "decks": deck.templates_digest(),
        "method_code": method_digest(),
        "cells": list(config.cells),
        "grids": {cell: {timing_class: {axis: list(values) for axis, values in sorted(axes.items())}
                         for timing_class, axes in sorted(config.grids[cell].items())}
                  for cell in config.cells},
    }


def digest(values):
    return hashlib.sha256(json.dumps(values, sort_keys=True).encode()).hexdigest()
