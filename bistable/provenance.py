"""Provenance of a run"""

import ast
import hashlib
import json
import re
import sys
from pathlib import Path

from . import deck, ngspice

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+[\"']?([^\"'\s]+)", re.IGNORECASE)

# modules that solve a point; every package module they import enters the method digest too
METHOD_SOURCES = (
    "arcs.py", "batch.py", "capacitance.py", "crossings.py", "deck.py", "ngspice.py", "rawfile.py", "search.py",
    "tables.py",
)
PACKAGE = Path(__file__).parent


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


def _module_path(package, name):
    """The file of package module NAME ("tables", "paths.sdf"), or None where the package has no such module."""
    base = package.joinpath(*name.split("."))
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.is_file():
            return path
    return None


def _code_tree(path, name):
    """PATH's syntax tree without docstrings, so that comments, docstrings and layout never enter the digest."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (OSError, UnicodeDecodeError) as error:
        raise ProvenanceError(f"method module {name} ({path}) cannot be read: {error}") from error
    except SyntaxError as error:
        raise ProvenanceError(
            f"method module {name} ({path}) does not parse: {error.msg}, line {error.lineno}") from error
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            body = node.body
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant) \
                    and isinstance(body[0].value.value, str):
                node.body = body[1:] or [ast.Pass()]
    return tree


def _imported(tree, name, package_name):
    """Package modules that TREE imports anywhere in its code, as dotted names inside the package."""
    parent = name.split(".")[:-1]
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = parent[:len(parent) - (node.level - 1)] if node.level > 1 else parent
                target = base + (node.module.split(".") if node.module else [])
            elif node.module and node.module.split(".")[0] == package_name:
                target = node.module.split(".")[1:]
            else:
                continue
            if target:
                out.add(".".join(target))
            for alias in node.names:
                out.add(".".join(target + [alias.name]))
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == package_name and len(parts) > 1:
                    out.add(".".join(parts[1:]))
    return out


def method_modules(package=None, roots=METHOD_SOURCES):
    """Syntax trees of the ROOTS modules and of every package module they import, followed transitively."""
    package = Path(package or PACKAGE)
    queue = [Path(root).stem for root in roots]
    for root in queue:
        if _module_path(package, root) is None:
            raise ProvenanceError(f"method module {root} does not exist in {package}")
    trees = {}
    while queue:
        name = queue.pop()
        if name in trees:
            continue
        path = _module_path(package, name)
        tree = _code_tree(path, name)
        trees[name] = tree

        # a name imported from a module is not a module of its own
        queue += [found for found in _imported(tree, name, package.name) if _module_path(package, found)]
    return dict(sorted(trees.items()))


def method_digest(package=None, roots=METHOD_SOURCES):
    digest = hashlib.sha256()
    for name, tree in method_modules(package, roots).items():
        digest.update(name.encode() + b"\0")
        digest.update(ast.dump(tree, include_attributes=False).encode() + b"\0")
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
        "spinit": ngspice.spinit_digest(),
        "python": f"{sys.version_info.major}.{sys.version_info.minor}",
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
