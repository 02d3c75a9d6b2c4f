"""Results store"""

import json
import math
import os
import re
import tempfile
from pathlib import Path

from . import provenance

FORMAT = 1
KEYS = ("cell", "corner", "provenance", "area", "pg_pins", "storage", "pins", "timing")

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CRITERIA = ("pushout", "pass_fail")
STORAGE_GROUPS = ("ff", "latch", "statetable")
DIRECTIONS = ("input", "output", "inout", "internal")
SIDE_LEVELS = (0, 1, "old")

# axes each kind of arc may use, in either order
KIND_VARIABLES = {
    "delay": {"input_net_transition", "total_output_net_capacitance"},
    "constraint": {"constrained_pin_transition", "related_pin_transition"},
}
KIND_TABLES = {"delay": DELAY_TABLES, "constraint": CONSTRAINT_TABLES}

# axes of every arc that the project characterises, in the order that check_run asks for
ARC_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
}


class StoreError(Exception):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Conditions

CONDITION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


def parse_when(text):
    """A `when` condition as a tree of ("pin", name), ("not", x), ("and", a, b) and ("or", a, b).

    Only !, &, | and parentheses are taken. Liberty's other operators (+, *, ^, ', a space for and) are refused
    rather than read, so a condition never means something other than what the store's checks evaluate.
    """
    if not isinstance(text, str) or not text.strip():
        raise StoreError(f"when {text!r} is empty")
    tokens = []
    for name, symbol in CONDITION_TOKEN.findall(text.strip()):
        if symbol and symbol not in "!&|()":
            raise StoreError(f"when {text!r} holds {symbol!r}, which is not one of ! & | ( )")
        tokens.append(("pin", name) if name else (symbol, None))
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        tree = both()
        while peek() == "|":
            take()
            tree = ("or", tree, both())
        return tree

    def both():
        tree = single()
        while peek() == "&":
            take()
            tree = ("and", tree, single())
        return tree

    def single():
        kind = peek()
        if kind == "!":
            take()
            return ("not", single())
        if kind == "(":
            take()
            tree = either()
            if peek() != ")":
                raise StoreError(f"when {text!r} has an unbalanced parenthesis")
            take()
            return tree
        if kind == "pin":
            return ("pin", take()[1])
        found = "its end" if kind is None else repr(kind)
        raise StoreError(f"when {text!r} has {found} where a pin, ! or ( must stand")

    tree = either()
    if position < len(tokens):
        kind, name = tokens[position]
        found = "an unbalanced parenthesis" if kind == ")" else f"{name or kind!r} after a whole condition"
        raise StoreError(f"when {text!r} has {found}")
    return tree


def condition_pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(condition_pins(part) for part in tree[1:]))


def condition_holds(tree, levels):
    """Whether TREE is true with every pin at its level (0 or 1) in LEVELS."""
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]] == 1
    if kind == "not":
        return not condition_holds(tree[1], levels)
    if kind == "and":
        return condition_holds(tree[1], levels) and condition_holds(tree[2], levels)
    return condition_holds(tree[1], levels) or condition_holds(tree[2], levels)


def sdf_condition(tree):
    """The SDF form of a parsed condition: "SCE == 1'b0" for !SCE, && and || between terms."""
    kind = tree[0]
    if kind == "pin":
        return f"{tree[1]} == 1'b1"
    if kind == "not":
        inner = tree[1]
        if inner[0] == "pin":
            return f"{inner[1]} == 1'b0"
        return f"!({sdf_condition(inner)})"
    parts = []
    for part in tree[1:]:
        text = sdf_condition(part)
        parts.append(f"({text})" if kind == "and" and part[0] == "or" else text)
    return (" && " if kind == "and" else " || ").join(parts)


def cell_path(config, cell):
    return Path(config.results_dir) / f"{cell}.json"


def arc_key(arc):
    return arc.get("kind"), arc.get("pin"), arc.get("related_pin"), arc.get("timing_type"), arc.get("when")


def arc_label(key):
    kind, pin, related, timing_type, when = key
    condition = f" when {when}" if when else ""
    return f"{kind} arc {related}->{pin} {timing_type}{condition}"


# Reading

def read(path):
    """One cell's results, checked on their own: format, provenance hash, corner and every table's shape."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StoreError(f"cannot read results file {path}: {error.strerror}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise StoreError(f"{path}: not valid JSON ({error})") from error
    check(data, path)
    return data


def read_many(paths, cells=None):
    """The results of several cells of one run, in the order of CELLS (or of PATHS)."""
    paths = [Path(p) for p in paths]
    if not paths:
        raise StoreError("no results files given")
    loaded = [(path, read(path)) for path in paths]

    # every file must come from the same run
    first_path, first = loaded[0]
    for path, data in loaded[1:]:
        if data["provenance"]["hash"] != first["provenance"]["hash"]:
            raise StoreError(
                f"results of different runs: {first['cell']} ({first_path}) has provenance "
                f"{first['provenance']['hash']}, {data['cell']} ({path}) has {data['provenance']['hash']}"
            )
    by_cell = {}
    for path, data in loaded:
        if data["cell"] in by_cell:
            raise StoreError(f"cell {data['cell']} appears in {by_cell[data['cell']][0]} and {path}")
        by_cell[data["cell"]] = (path, data)

    # pick the cells asked for
    chosen = list(by_cell) if cells is None else list(cells)
    missing = [cell for cell in chosen if cell not in by_cell]
    if missing:
        raise StoreError(f"no results for {', '.join(missing)}")
    return [by_cell[cell][1] for cell in chosen]


def read_run(config, netlist_dir="build/netlists", cells=None):
    """Every cell's results of CONFIG, each checked against the configuration and the checkout as they are now."""
    cells = list(config.cells if cells is None else cells)
    if not cells:
        raise StoreError(f"{config.path} names no cell")
    fields = provenance.run_fields(config, netlist_dir)
    paths = []
    for cell in cells:
        path = cell_path(config, cell)
        if not path.is_file():
            raise StoreError(f"no results for {cell}: {path} does not exist; run `bistable characterise` first")
        paths.append(path)
    loaded = read_many(paths, cells)
    for path, data in zip(paths, loaded):
        check_run(data, config, fields, path)
    return loaded


# Orders of the select pins, committed beside the release library

ORDER_FIELDS = ("kind", "pin", "related_pin", "timing_type", "when", "sdf_cond", "variable_1", "variable_2",
                "index_1", "index_2", "criterion", "sides")


def orders_extract(cells):
    """The per-order tables of every arc with two orders or more, from the checked records of one run."""
    if not cells:
        raise StoreError("no cell to take the orders of")
    hashes = {data["provenance"]["hash"] for data in cells}
    if len(hashes) != 1:
        raise StoreError(f"the records come from {len(hashes)} runs")
    out = {"format": 1, "provenance": hashes.pop(), "cells": {}}
    for data in cells:
        entries = [{name: arc[name] for name in ORDER_FIELDS} for arc in data["timing"]
                   if arc.get("kind") == "constraint" and len(arc.get("sides", ())) > 1]
        if entries:
            out["cells"][data["cell"]] = {"corner": data["corner"], "timing": entries}
    return out


def write_orders(config, out_path, netlist_dir="build/netlists"):
    """Write the orders of CONFIG's run, read as `bistable liberty` reads it, for `bistable crosscheck --orders`."""
    return _replace(out_path, orders_extract(read_run(config, netlist_dir)))


def read_orders(path, cell, corner, release_hash):
    """One cell's entry of an orders file, in the form of a results record, from the run of RELEASE_HASH."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StoreError(f"cannot read the orders file {path}: {error}") from error
    if not isinstance(data, dict) or data.get("format") != 1 or not isinstance(data.get("cells"), dict):
        raise StoreError(f"{path} is not an orders file of format 1")
    if data.get("provenance") != release_hash:
        raise StoreError(f"{path} comes from the run {data.get('provenance')}, the library from {release_hash}; "
                         f"rebuild both with `make library sample`")
    record = data["cells"].get(cell)
    if not isinstance(record, dict) or record.get("corner") != corner or not isinstance(record.get("timing"), list):
        raise StoreError(f"{path} holds no orders of {cell} at corner {corner}")
    return {"cell": cell, "corner": corner, "timing": record["timing"]}


# Writing

def write(path, data):
    """Store one cell's results under a temporary name and rename it over PATH."""
    check(data, path)
    return _replace(path, data)


def _replace(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            os.fchmod(stream.fileno(), 0o644)
            json.dump(data, stream, indent=1)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


# The file on its own

def check(data, path):
    if not isinstance(data, dict):
        raise StoreError(f"{path}: results file does not hold a JSON object")
    if data.get("format") != FORMAT:
        raise StoreError(f"{path}: results format {data.get('format')!r}, expected {FORMAT}")
    for key in KEYS:
        if key not in data:
            raise StoreError(f"{path}: results file lacks {key!r}")
    for key in ("cell", "corner"):
        if not isinstance(data[key], str) or not data[key]:
            raise StoreError(f"{path}: {key} name is missing")
    where = f"{path} ({data['cell']})"

    # recompute the provenance hash from the stored fields
    record = data["provenance"]
    if not isinstance(record, dict) or not isinstance(record.get("hash"), str) or not record["hash"]:
        raise StoreError(f"{where}: provenance has no hash")
    fields = record.get("fields")
    if not isinstance(fields, dict) or not fields:
        raise StoreError(f"{where}: provenance has no fields")
    recomputed = provenance.digest(fields)
    if recomputed != record["hash"]:
        raise StoreError(f"{where}: provenance hash {record['hash']} is not the hash of its own fields "
                         f"({recomputed}); the file was edited after its run")
    if fields.get("corner") != data["corner"]:
        raise StoreError(f"{where}: corner {data['corner']!r}, but its run was at corner {fields.get('corner')!r}")
    if "cells" in fields and data["cell"] not in fields["cells"]:
        raise StoreError(f"{where}: cell {data['cell']} is not among the cells of its run")
    _check_cell(data, where)


def _check_cell(data, where):
    if not is_number(data["area"]) or data["area"] <= 0:
        raise StoreError(f"{where}: area must be a positive number")
    if not isinstance(data["pg_pins"], list) or not data["pg_pins"]:
        raise StoreError(f"{where}: pg_pins must be a list of [name, type]")
    for entry in data["pg_pins"]:
        if not isinstance(entry, list) or len(entry) != 2 or not all(isinstance(word, str) for word in entry):
            raise StoreError(f"{where}: pg_pins entry {entry!r} is not [name, type]")

    # check the storage group
    storage = data["storage"]
    if not isinstance(storage, dict) or storage.get("group") not in STORAGE_GROUPS:
        raise StoreError(f"{where}: storage group must be one of {', '.join(STORAGE_GROUPS)}")
    if not isinstance(storage.get("names"), list) or not storage["names"]:
        raise StoreError(f"{where}: storage group has no state names")
    if not isinstance(storage.get("attributes"), dict):
        raise StoreError(f"{where}: storage group has no attributes")
    cell_attributes = data.get("attributes", {})
    if not isinstance(cell_attributes, dict) or not all(isinstance(value, str) for value in cell_attributes.values()):
        raise StoreError(f"{where}: cell attributes must map names to text")

    # check the signal pins
    if not isinstance(data["pins"], list):
        raise StoreError(f"{where}: pins must be a list")
    names, inputs = set(), set()
    for pin in data["pins"]:
        if not isinstance(pin, dict) or pin.get("direction") not in DIRECTIONS:
            raise StoreError(f"{where}: pin {pin!r} has no direction")
        if pin.get("name") in names:
            raise StoreError(f"{where}: pin {pin.get('name')} is listed twice")
        names.add(pin.get("name"))
        if pin["direction"] in ("input", "inout"):
            inputs.add(pin["name"])
        attributes = pin.get("attributes", {})
        if not isinstance(attributes, dict) or not all(
                isinstance(value, (str, bool)) for value in attributes.values()):
            raise StoreError(f"{where}: pin {pin['name']} attributes must map names to text or true/false")
        if pin["direction"] in ("input", "inout"):
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not is_number(pin.get(key)):
                    raise StoreError(f"{where}: input pin {pin['name']} lacks {key}")

    # check the timing arcs
    if not isinstance(data["timing"], list):
        raise StoreError(f"{where}: timing must be a list of arcs")
    seen = set()
    for number, arc in enumerate(data["timing"]):
        label = f"{where} arc {number}"
        if not isinstance(arc, dict):
            raise StoreError(f"{label} is not an object")
        label += f" ({arc.get('timing_type')} {arc.get('related_pin')}->{arc.get('pin')})"
        check_arc(arc, label)
        for key in ("pin", "related_pin"):
            if arc[key] not in names:
                raise StoreError(f"{label}: {key} {arc[key]} is not a pin of the cell")
        for side in arc.get("sides", []):
            for pin in side["levels"]:
                if pin not in inputs:
                    raise StoreError(f"{label} side {side['side']}: holds {pin}, "
                                     f"which is not an input pin of the cell")
        if arc_key(arc) in seen:
            raise StoreError(f"{where}: {arc_label(arc_key(arc))} is stored twice")
        seen.add(arc_key(arc))

    # check the test cell of a scan flop
    if "test_cell" in data:
        test_cell = data["test_cell"]
        if not isinstance(test_cell, dict) or sorted(test_cell) != ["next_state", "pins"]:
            raise StoreError(f"{where}: test_cell must hold next_state and pins")
        if not isinstance(test_cell["next_state"], str) or not test_cell["next_state"]:
            raise StoreError(f"{where}: test_cell next_state must be text")
        if not isinstance(test_cell["pins"], dict) or not test_cell["pins"]:
            raise StoreError(f"{where}: test_cell pins must map pins to their signal_type")
        for pin, signal_type in test_cell["pins"].items():
            if pin not in names:
                raise StoreError(f"{where}: test_cell pin {pin} is not a pin of the cell")
            if not isinstance(signal_type, str) or not signal_type:
                raise StoreError(f"{where}: test_cell pin {pin} has no signal_type")


def _check_axis(values, where):
    if not isinstance(values, list) or not values or not all(is_number(v) for v in values):
        raise StoreError(f"{where} must be a list of finite numbers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise StoreError(f"{where} must be rising")


def check_arc(arc, where):
    kind = arc.get("kind")
    if kind not in KIND_VARIABLES:
        raise StoreError(f"{where}: unknown arc kind {kind!r}")
    for key in ("pin", "related_pin", "timing_type", "variable_1", "index_1", "tables"):
        if key not in arc:
            raise StoreError(f"{where}: arc lacks {key!r}")
    if kind == "delay" and "timing_sense" not in arc:
        raise StoreError(f"{where}: delay arc lacks 'timing_sense'")
    for key in ("when", "sdf_cond"):
        if arc.get(key) is not None and not isinstance(arc[key], str):
            raise StoreError(f"{where}: {key} must be a string or null")
    condition = _check_condition(arc, where)

    # check the axes by name
    two_dimensional = arc.get("variable_2") is not None
    variables = [arc["variable_1"]] + ([arc["variable_2"]] if two_dimensional else [])
    for variable in variables:
        if variable not in KIND_VARIABLES[kind]:
            raise StoreError(f"{where}: {variable!r} is not an axis of a {kind} table")
    if len(set(variables)) != len(variables):
        raise StoreError(f"{where}: both axes are {variables[0]!r}")
    _check_axis(arc["index_1"], f"{where}: index_1")
    if two_dimensional:
        _check_axis(arc.get("index_2"), f"{where}: index_2")
    elif arc.get("index_2") is not None:
        raise StoreError(f"{where}: index_2 is given without variable_2")

    # check each table against its indexes, and the tables of every criterion of a constraint arc
    rows = len(arc["index_1"])
    columns = len(arc["index_2"]) if two_dimensional else None
    _check_tables(arc["tables"], kind, rows, columns, where)
    if kind == "constraint" and "criteria" in arc:
        criteria = arc["criteria"]
        if not isinstance(criteria, dict) or not criteria:
            raise StoreError(f"{where}: criteria must map each criterion to its tables")
        for criterion, tables in criteria.items():
            if criterion not in CRITERIA:
                raise StoreError(f"{where}: unknown criterion {criterion!r}")
            _check_tables(tables, kind, rows, columns, f"{where} {criterion}")
    if "sides" in arc:
        if kind != "constraint":
            raise StoreError(f"{where}: a {kind} arc holds side states")
        _check_sides(arc, condition, rows, columns, where)


def _check_condition(arc, where):
    """The parsed `when` of ARC, None without one; its sdf_cond must be the SDF form of the same condition."""
    when, sdf_cond = arc.get("when"), arc.get("sdf_cond")
    if when is None:
        if sdf_cond is not None:
            raise StoreError(f"{where}: sdf_cond {sdf_cond!r} is given without a when")
        return None
    try:
        condition = parse_when(when)
    except StoreError as error:
        raise StoreError(f"{where}: {error}") from None
    for pin in (arc.get("pin"), arc.get("related_pin")):
        if pin in condition_pins(condition):
            raise StoreError(f"{where}: when {when!r} names {pin}, a pin of the arc itself")
    wanted = sdf_condition(condition)
    if sdf_cond != wanted:
        raise StoreError(f"{where}: sdf_cond {sdf_cond!r} is not the SDF form {wanted!r} of when {when!r}")
    return condition


def _check_sides(arc, condition, rows, columns, where):
    """Each side state's tables, and the written tables as the larger over the side states at every entry."""
    sides = arc["sides"]
    if not isinstance(sides, list) or not sides:
        raise StoreError(f"{where}: sides must be a list of side states")
    criteria = arc.get("criteria")
    if not isinstance(criteria, dict) or not criteria:
        raise StoreError(f"{where}: an arc with side states lacks the tables of its criteria")
    labels = []
    for number, side in enumerate(sides):
        if not isinstance(side, dict) or not isinstance(side.get("side"), str) or not side["side"]:
            raise StoreError(f"{where}: side state {number} has no label")
        label = f"{where} side {side['side']}"
        if side["side"] in labels:
            raise StoreError(f"{label} is stored twice")
        labels.append(side["side"])

        # check the levels, which hold no pin of the arc itself
        levels = side.get("levels")
        if not isinstance(levels, dict) or not levels:
            raise StoreError(f"{label}: levels must map pins to 0, 1 or \"old\"")
        for pin, level in levels.items():
            if isinstance(level, bool) or level not in SIDE_LEVELS:
                raise StoreError(f"{label}: level {level!r} of {pin} is not 0, 1 or \"old\"")
            if pin in (arc["pin"], arc["related_pin"]):
                raise StoreError(f"{label}: holds {pin}, a pin of the arc itself")

        # check that the levels meet the arc's condition
        if condition is not None:
            unset = sorted(pin for pin in condition_pins(condition) if levels.get(pin) not in (0, 1))
            if unset:
                raise StoreError(f"{label}: when {arc['when']!r} names {', '.join(unset)}, "
                                 f"which the side state does not hold at 0 or 1")
            if not condition_holds(condition, levels):
                raise StoreError(f"{label}: levels {_shown(levels)} make when {arc['when']!r} false")

        # check both criteria on the arc's own grid
        tables = side.get("criteria")
        if not isinstance(tables, dict) or sorted(tables) != sorted(criteria):
            raise StoreError(f"{label}: criteria {sorted(tables) if isinstance(tables, dict) else tables!r} "
                             f"are not the arc's {sorted(criteria)}")
        for criterion, named in tables.items():
            _check_tables(named, "constraint", rows, columns, f"{label} {criterion}")
            if sorted(named) != sorted(criteria[criterion]):
                raise StoreError(f"{label} {criterion}: tables {sorted(named)} are not the arc's "
                                 f"{sorted(criteria[criterion])}")

    # compare every written entry with the larger over the side states, setup and hold alike
    for criterion, named in criteria.items():
        for name, table in named.items():
            _check_larger(table, [side["criteria"][criterion][name] for side in sides], labels,
                          f"{where} {criterion} {name}")
    written = arc.get("criterion")
    if written not in criteria:
        raise StoreError(f"{where}: the written criterion {written!r} is not among the arc's criteria")
    for name, table in arc["tables"].items():
        if name not in criteria[written]:
            raise StoreError(f"{where}: written table {name} has no {written} tables of its side states")
        _check_larger(table, [side["criteria"][written][name] for side in sides], labels, f"{where} {name}")


def _check_larger(table, side_tables, labels, where, at=()):
    if isinstance(table, list):
        for number, entry in enumerate(table):
            _check_larger(entry, [side[number] for side in side_tables], labels, where, at + (number,))
        return
    larger = max(side_tables)
    if table != larger:
        side = labels[side_tables.index(larger)]
        raise StoreError(f"{where} entry {list(at)} is {table!r}, not the larger over the side states "
                         f"({larger!r}, side {side})")


def _check_tables(tables, kind, rows, columns, where):
    if not isinstance(tables, dict) or not tables:
        raise StoreError(f"{where}: arc has no tables")
    for name, table in tables.items():
        if name not in KIND_TABLES[kind]:
            raise StoreError(f"{where}: {name!r} is not a {kind} table")
        label = f"{where}: {name}"
        if not isinstance(table, list) or len(table) != rows:
            count = len(table) if isinstance(table, list) else "no"
            raise StoreError(f"{label} has {count} rows for {rows} entries of index_1")
        if columns is not None:
            for number, row in enumerate(table):
                if not isinstance(row, list) or len(row) != columns:
                    raise StoreError(f"{label} row {number} does not have {columns} entries of index_2")
                if not all(is_number(v) for v in row):
                    raise StoreError(f"{label} row {number} holds a value that is not a finite number")
        elif not all(is_number(v) for v in table):
            raise StoreError(f"{label} holds a value that is not a finite number")


# The file against the run that is asked for

def _shown(value):
    text = json.dumps(value, sort_keys=True)
    return text if len(text) <= 60 else text[:57] + "..."


def differences(stored, wanted, name=""):
    """Every leaf at which two provenance records differ, as 'name: stored X, now Y'."""
    if isinstance(stored, dict) and isinstance(wanted, dict):
        out = []
        for key in sorted(set(stored) | set(wanted)):
            out += differences(stored.get(key), wanted.get(key), f"{name}.{key}" if name else key)
        return out
    if stored == wanted:
        return []
    return [f"{name}: stored {_shown(stored)}, now {_shown(wanted)}"]


def check_run(data, config, fields, path):
    """DATA must come from a run of CONFIG as the checkout stands (FIELDS), and hold every arc of its cell."""
    from . import arcs, netlist

    where = f"{path} ({data['cell']})"
    if data["corner"] != config.corner.name:
        raise StoreError(f"{where}: results at corner {data['corner']!r}, the configuration is at "
                         f"{config.corner.name!r}")

    # every provenance field of the run as it would be made now
    changed = differences(data["provenance"]["fields"], json.loads(json.dumps(fields)))
    if changed:
        details = "; ".join(changed[:4]) + (f"; and {len(changed) - 4} more" if len(changed) > 4 else "")
        raise StoreError(f"{where}: results of another run than {config.path} as the checkout stands "
                         f"({details}); run `bistable characterise` again")

    # the cell's pins and storage as its kind defines them
    spec = arcs.cell_spec(data["cell"])
    stored_pins = {pin["name"]: pin["direction"] for pin in data["pins"]}
    wanted_pins = {pin["name"]: pin["direction"] for pin in spec.pins}
    if stored_pins != wanted_pins:
        raise StoreError(f"{where}: pins {stored_pins} are not the cell's {wanted_pins}")
    if data["pg_pins"] != netlist.pg_pins(spec.ports):
        raise StoreError(f"{where}: pg_pins {data['pg_pins']} are not the cell's {netlist.pg_pins(spec.ports)}")
    if data["storage"] != spec.storage:
        raise StoreError(f"{where}: storage group {_shown(data['storage'])} is not the cell's")
    if data.get("attributes", {}) != spec.attributes:
        raise StoreError(f"{where}: cell attributes {_shown(data.get('attributes', {}))} are not the cell's")
    stored_attributes = {pin["name"]: pin.get("attributes", {}) for pin in data["pins"]}
    wanted_attributes = {pin["name"]: pin.get("attributes", {}) for pin in spec.pins}
    if stored_attributes != wanted_attributes:
        raise StoreError(f"{where}: pin attributes {_shown(stored_attributes)} are not the cell's")
    if data.get("test_cell") != spec.test_cell:
        stored_test_cell, wanted_test_cell = (json.dumps(value, sort_keys=True)
                                              for value in (data.get("test_cell"), spec.test_cell))
        raise StoreError(f"{where}: test_cell {stored_test_cell} is not the cell's {wanted_test_cell}")

    # every arc of the cell on its configured grid, and no other
    expected = expected_arcs(config, spec)
    senses = {("delay", output, arc.related_pin, arc.timing_type, None): arc.timing_sense
              for arc in spec.delay_arcs for output in arc.outputs}
    found = {arc_key(arc): arc for arc in data["timing"]}
    missing = [arc_label(key) for key in expected if key not in found]
    if missing:
        raise StoreError(f"{where}: lacks {', '.join(missing)}")
    extra = [arc_label(key) for key in found if key not in expected]
    if extra:
        raise StoreError(f"{where}: holds {', '.join(extra)}, which the cell's kind does not have")
    for key, (index_1, index_2, tables, wanted) in expected.items():
        arc = found[key]
        if (arc["variable_1"], arc.get("variable_2")) != ARC_VARIABLES[key[0]]:
            raise StoreError(f"{where}: {arc_label(key)} has axes {arc['variable_1']}, {arc.get('variable_2')}, "
                             f"not {', '.join(ARC_VARIABLES[key[0]])}")
        if arc["index_1"] != index_1 or arc.get("index_2") != index_2:
            raise StoreError(f"{where}: {arc_label(key)} is not on the configured grid")
        if key in senses and arc.get("timing_sense") != senses[key]:
            raise StoreError(f"{where}: {arc_label(key)} has timing_sense {arc.get('timing_sense')!r}, "
                             f"not {senses[key]!r}")
        if sorted(arc["tables"]) != sorted(tables):
            raise StoreError(f"{where}: {arc_label(key)} holds tables {sorted(arc['tables'])}, "
                             f"not {sorted(tables)}")
        if key[0] == "constraint":
            if arc.get("criterion") != config.criteria.table:
                raise StoreError(f"{where}: {arc_label(key)} holds the {arc.get('criterion')} criterion, "
                                 f"the configuration asks for {config.criteria.table}")
            criteria = arc.get("criteria")
            if not isinstance(criteria, dict) or sorted(criteria) != sorted(CRITERIA):
                raise StoreError(f"{where}: {arc_label(key)} lacks the tables of both criteria")
            if arc["tables"] != criteria[config.criteria.table]:
                raise StoreError(f"{where}: {arc_label(key)} writes tables that are not its "
                                 f"{config.criteria.table} criterion's")
            _check_run_sides(arc, wanted, f"{where}: {arc_label(key)}")


def _check_run_sides(arc, wanted, where):
    """The arc's sdf_cond and side states as its cell's kind defines them, labels in order."""
    if arc.get("sdf_cond") != wanted.sdf_cond:
        raise StoreError(f"{where} has sdf_cond {arc.get('sdf_cond')!r}, not {wanted.sdf_cond!r}")
    sides = [side for side in wanted.sides if side is not None]
    if not sides:
        if "sides" in arc:
            raise StoreError(f"{where} holds side states, and the cell's arc has none")
        return
    if "sides" not in arc:
        raise StoreError(f"{where} lacks its side states {[side.label for side in sides]}")
    stored = [side["side"] for side in arc["sides"]]
    if stored != [side.label for side in sides]:
        raise StoreError(f"{where} holds side states {stored}, not {[side.label for side in sides]} in that order")
    for stored_side, side in zip(arc["sides"], sides):
        if stored_side["levels"] != dict(side.levels):
            raise StoreError(f"{where} side {side.label} holds levels {_shown(stored_side['levels'])}, "
                             f"not {_shown(dict(side.levels))}")


def expected_arcs(config, spec):
    """(index_1, index_2, table names, arc of SPEC) of every arc of SPEC, keyed as arc_key keys them."""
    expected = {}
    for arc in spec.delay_arcs:
        grid = config.grid(spec.name, arc.timing_class)
        for output in arc.outputs:
            expected[("delay", output, arc.related_pin, arc.timing_type, None)] = (
                list(grid["transition"]), [value / 1000 for value in grid["load_ff"]], arc.tables, arc)
    for arc in spec.constraint_arcs:
        grid = config.grid(spec.name, arc.timing_class)
        expected[("constraint", arc.pin, arc.related_pin, arc.timing_type, arc.when)] = (
            list(grid["constrained"]), list(grid["related"]), arc.tables, arc)
    return expected
