"""Liberty writer"""

import json
import os
import tempfile
from pathlib import Path

from . import store
from .store import CONSTRAINT_TABLES, DELAY_TABLES, KIND_TABLES, is_number as _is_number


class LibertyError(Exception):
    pass


TRANSITION_VARIABLES = ("input_net_transition", "constrained_pin_transition", "related_pin_transition")
WAVEFORM_TEMPLATE = "bistable_driver_waveform"
WAVEFORM_NAME = "ramp"
WAVEFORM_VOLTAGES = (0.0, 0.5, 1.0)


def _number(value):
    return "%.7g" % value


def _exact(value):
    return repr(float(value))


def _quote(text):
    text = str(text)
    if '"' in text or "\n" in text or "\\" in text:
        raise LibertyError(f"cannot write {text!r} as a Liberty string")
    return f'"{text}"'


def _bare(value):
    return str(getattr(value, "value", value))


# Results store

def _check_supplies(data, voltage_names):
    for name, _ in data["pg_pins"]:
        if name not in voltage_names:
            raise LibertyError(f"{data['cell']}: pg_pin {name} has no voltage_map in the header")


def _stored(read, header):
    """The cells that READ takes from the results store, each checked against the header's supplies."""
    try:
        cells = read()
    except store.StoreError as error:
        raise LibertyError(str(error)) from error
    voltage_names = {name for name, _ in header.voltage_map}
    for data in cells:
        _check_supplies(data, voltage_names)
    return cells


def read_store(results_paths, header, cells=None):
    return _stored(lambda: store.read_many(results_paths, cells), header)


# Library header

def _check_units(header):
    carried = dict(header.carried)
    time_unit = _bare(carried.get("time_unit", ""))
    if time_unit != "1ns":
        raise LibertyError(f"{header.path}: time_unit is {time_unit or 'missing'}, results are in ns")
    load_unit = carried.get("capacitive_load_unit")
    if (
        not isinstance(load_unit, list)
        or len(load_unit) != 2
        or float(load_unit[0]) != 1.0
        or _bare(load_unit[1]).lower() != "pf"
    ):
        raise LibertyError(f"{header.path}: capacitive_load_unit is {load_unit!r}, results are in pF")


def _carried_line(name, value):
    if isinstance(value, list):
        parts = [_exact(v) if _is_number(v) else _quote(_bare(v)) for v in value]
        return f"{name} ({', '.join(parts)});"
    if _is_number(value):
        return f"{name} : {_exact(value)};"
    return f"{name} : {_quote(_bare(value))};"


def _header_lines(header, library_name):
    thresholds = header.thresholds
    lines = [f"library ({_quote(library_name)}) {{"]
    body = [_carried_line(name, value) for name, value in header.carried]

    # copy the thresholds unchanged
    body += [
        f"input_threshold_pct_rise : {_exact(thresholds.input_rise)};",
        f"input_threshold_pct_fall : {_exact(thresholds.input_fall)};",
        f"output_threshold_pct_rise : {_exact(thresholds.output_rise)};",
        f"output_threshold_pct_fall : {_exact(thresholds.output_fall)};",
        f"slew_lower_threshold_pct_rise : {_exact(thresholds.lower_rise)};",
        f"slew_lower_threshold_pct_fall : {_exact(thresholds.lower_fall)};",
        f"slew_upper_threshold_pct_rise : {_exact(thresholds.upper_rise)};",
        f"slew_upper_threshold_pct_fall : {_exact(thresholds.upper_fall)};",
        f"slew_derate_from_library : {_exact(thresholds.derate)};",
    ]

    # add the operating point and supplies
    body += [
        f"default_operating_conditions : {_quote(header.operating_conditions)};",
        f"operating_conditions ({_quote(header.operating_conditions)}) {{",
        f"    process : {_exact(header.process)};",
        f"    temperature : {_exact(header.temperature)};",
        f"    voltage : {_exact(header.voltage)};",
        "}",
    ]
    body += [f"voltage_map ({_quote(name)}, {_exact(value)});" for name, value in header.voltage_map]
    return lines, body


# Templates and tables

def _template_key(arc):
    variables = (arc["variable_1"], arc.get("variable_2"))
    sizes = (len(arc["index_1"]), len(arc["index_2"]) if arc.get("variable_2") is not None else None)
    return arc["kind"], variables, sizes


def _templates(cells):
    names = {}
    for data in cells:
        for arc in data["timing"]:
            key = _template_key(arc)
            if key in names:
                continue
            kind, _, sizes = key
            base = f"bistable_{kind}_" + "x".join(str(s) for s in sizes if s is not None)
            name = base
            suffix = 2
            while name in names.values():
                name = f"{base}_{suffix}"
                suffix += 1
            names[key] = name
    return names


def _template_lines(key, name):
    _, variables, _ = key
    lines = [f"lu_table_template ({_quote(name)}) {{"]
    for number, variable in enumerate(variables, start=1):
        if variable is not None:
            lines.append(f"    variable_{number} : {_quote(variable)};")
    lines.append("}")
    return lines


def _index(values):
    return _quote(", ".join(_number(v) for v in values))


def _values_lines(rows):
    if len(rows) == 1:
        return [f"    values ({rows[0]});"]
    lines = [f"    values ({rows[0]}, \\"]
    lines += [f"        {row}, \\" for row in rows[1:-1]]
    lines.append(f"        {rows[-1]});")
    return lines


def _table_lines(name, template, arc, table):
    lines = [f"{name} ({_quote(template)}) {{", f"    index_1 ({_index(arc['index_1'])});"]
    if arc.get("variable_2") is not None:
        lines.append(f"    index_2 ({_index(arc['index_2'])});")
        rows = [_index(row) for row in table]
    else:
        rows = [_index(table)]
    lines += _values_lines(rows)
    lines.append("}")
    return lines


def _waveform_lines(cells, thresholds):
    # Sample the ramp at the delay tables' input transitions. Constraint axes stand in only when no cell
    # has a delay arc, because every cell refers to the ramp.
    transitions = set()
    for wanted in (("input_net_transition",), TRANSITION_VARIABLES):
        for data in cells:
            for arc in data["timing"]:
                for axis, index in (("variable_1", "index_1"), ("variable_2", "index_2")):
                    if arc.get(axis) in wanted:
                        transitions.update(float(_number(v)) for v in arc[index])
        if transitions:
            break
    if not transitions:
        raise LibertyError("no transition axis in the results to build the driver waveform from")
    transitions = sorted(transitions)

    rows = [[voltage * thresholds.ramp(t, rising=True) for voltage in WAVEFORM_VOLTAGES] for t in transitions]
    lines = [
        f"lu_table_template ({_quote(WAVEFORM_TEMPLATE)}) {{",
        '    variable_1 : "input_net_transition";',
        '    variable_2 : "normalized_voltage";',
        "}",
        f"normalized_driver_waveform ({_quote(WAVEFORM_TEMPLATE)}) {{",
        f"    driver_waveform_name : {_quote(WAVEFORM_NAME)};",
        f"    index_1 ({_index(transitions)});",
        f"    index_2 ({_index(WAVEFORM_VOLTAGES)});",
    ]
    lines += _values_lines([_index(row) for row in rows])
    lines.append("}")
    return lines


# Cells

def _indent(lines, depth=1):
    return ["    " * depth + line for line in lines]


def _timing_lines(arc, template):
    lines = ["timing () {", f"    related_pin : {_quote(arc['related_pin'])};"]
    lines.append(f"    timing_type : {_quote(arc['timing_type'])};")
    if arc["kind"] == "delay":
        lines.append(f"    timing_sense : {_quote(arc['timing_sense'])};")
    for key in ("when", "sdf_cond"):
        if arc.get(key) is not None:
            lines.append(f"    {key} : {_quote(arc[key])};")
    for name in KIND_TABLES[arc["kind"]]:
        if name in arc["tables"]:
            lines += _indent(_table_lines(name, template, arc, arc["tables"][name]))
    lines.append("}")
    return lines


def _attribute_lines(attributes):
    """Simple attributes of a cell or pin: booleans bare, every other value quoted."""
    lines = []
    for name, value in attributes.items():
        text = ("true" if value else "false") if isinstance(value, bool) else _quote(value)
        lines.append(f"{name} : {text};")
    return lines


def _cell_lines(data, templates):
    pg_pins = data["pg_pins"]
    power = [name for name, kind in pg_pins if kind == "primary_power"]
    ground = [name for name, kind in pg_pins if kind == "primary_ground"]
    lines = [f"cell ({_quote(data['cell'])}) {{", f"    area : {_number(data['area'])};"]
    lines += [f"    {line}" for line in _attribute_lines(data.get("attributes", {}))]
    lines += [
        f"    driver_waveform_rise : {_quote(WAVEFORM_NAME)};",
        f"    driver_waveform_fall : {_quote(WAVEFORM_NAME)};",
    ]

    # write the supply pins
    for name, kind in pg_pins:
        lines += [
            f"    pg_pin ({_quote(name)}) {{",
            f"        pg_type : {_quote(kind)};",
            f"        voltage_name : {_quote(name)};",
            "    }",
        ]

    # write the storage group
    storage = data["storage"]
    names = ", ".join(_quote(name) for name in storage["names"])
    lines.append(f"    {storage['group']} ({names}) {{")
    lines += [f"        {key} : {_quote(value)};" for key, value in storage["attributes"].items()]
    lines.append("    }")
    if data.get("test_cell"):
        lines += _indent(_test_cell_lines(data))

    # write the signal pins with the arcs that end on them
    for pin in data["pins"]:
        lines.append(f"    pin ({_quote(pin['name'])}) {{")
        body = [f"direction : {_quote(pin['direction'])};"]
        if pin.get("clock"):
            body.append("clock : true;")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pin.get(key) is not None:
                body.append(f"{key} : {_number(pin[key])};")
        if power:
            body.append(f"related_power_pin : {_quote(power[0])};")
        if ground:
            body.append(f"related_ground_pin : {_quote(ground[0])};")
        if pin.get("function") is not None:
            body.append(f"function : {_quote(pin['function'])};")
        body += _attribute_lines(pin.get("attributes", {}))
        for arc in data["timing"]:
            if arc["pin"] == pin["name"]:
                body += _timing_lines(arc, templates[_template_key(arc)])
        lines += _indent(body, 2)
        lines.append("    }")
    lines.append("}")
    return lines


def _test_cell_lines(data):
    """The scan flop's non-scan view, as the kit's own scan cells carry it."""
    test_cell = data["test_cell"]
    storage = data["storage"]
    names = ", ".join(_quote(name) for name in storage["names"])
    attributes = {**storage["attributes"], "next_state": test_cell["next_state"]}
    lines = ["test_cell () {", f"    {storage['group']} ({names}) {{"]
    lines += [f"        {key} : {_quote(value)};" for key, value in attributes.items()]
    lines.append("    }")
    for pin in data["pins"]:
        if pin["direction"] == "internal":
            continue
        lines += [f"    pin ({_quote(pin['name'])}) {{", f"        direction : {_quote(pin['direction'])};"]
        if pin.get("function") is not None:
            lines.append(f"        function : {_quote(pin['function'])};")
        if pin["name"] in test_cell["pins"]:
            lines.append(f"        signal_type : {_quote(test_cell['pins'][pin['name']])};")
        lines.append("    }")
    lines.append("}")
    return lines


def library_text(cells, header, library_name):
    _check_units(header)
    templates = _templates(cells)
    opening, body = _header_lines(header, library_name)
    for key, name in templates.items():
        body += _template_lines(key, name)
    body += _waveform_lines(cells, header.thresholds)
    for data in cells:
        body += _cell_lines(data, templates)
    provenance = cells[0]["provenance"]["hash"] if cells else "none"
    banner = [
        "/* Generated by bistable liberty (bistable/liberty.py) from the results store; do not edit.",
        f"   Thresholds from {Path(str(header.path)).name}, run provenance {provenance}. */",
    ]
    return "\n".join(banner + opening + _indent(body) + ["}", ""])


def provenance_record(cells, library_name):
    first = cells[0]["provenance"]
    return json.dumps({"library": library_name, "hash": first["hash"], "fields": first.get("fields")},
                      indent=1, sort_keys=True) + "\n"


def write_library(results_paths, header, library_name, out_path, cells=None):
    """Write the Liberty of the stored results, and its run's provenance beside it, and return its path."""
    return write_cells(read_store(results_paths, header, cells), header, library_name, out_path)


def write_run(config, header, out_path, netlist_dir="build/netlists"):
    """Write the library of CONFIG from results that its run, as the checkout stands, would make."""
    cells = _stored(lambda: store.read_run(config, netlist_dir), header)
    return write_cells(cells, header, config.library, out_path)


def write_cells(cells, header, library_name, out_path):
    # compose both files before the folder is made, so a failure leaves nothing behind
    text = library_text(cells, header, library_name)
    record = provenance_record(cells, library_name)
    out_path = Path(out_path)
    made = [folder for folder in [out_path.parent, *out_path.parent.parents] if not folder.exists()]
    try:
        _write(out_path.with_name(out_path.stem + ".provenance.json"), record)
        return _write(out_path, text)
    except BaseException:
        for folder in made:
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
        raise


def _write(out_path, text):
    """Write beside the target, then rename over it."""
    out_path = Path(out_path)
    try:
        out_path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise LibertyError(f"cannot write {out_path}: {error}") from error
    handle, temporary = tempfile.mkstemp(prefix=f".{out_path.name}.", suffix=".tmp", dir=out_path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            os.fchmod(stream.fileno(), 0o644)
            stream.write(text)
        os.replace(temporary, out_path)
    except BaseException as error:
        Path(temporary).unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise LibertyError(f"cannot write {out_path}: {error}") from error
        raise
    return out_path


# Written libraries

READ_TABLES = DELAY_TABLES + CONSTRAINT_TABLES
PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")


def _printed(attribute, where):
    values = attribute if isinstance(attribute, list) else [attribute]
    out = []
    for value in values:
        text = getattr(value, "value", value)
        if not isinstance(text, str):
            raise LibertyError(f"{where}: {text!r} is not a quoted list")
        out.append(tuple(token.strip() for token in text.split(",")))
    return out


def _plain(value):
    return getattr(value, "value", value)


def table_label(key):
    cell, pin, related, timing_type, when, table = key
    condition = f" when {when}" if when else ""
    return f"{cell} {related}->{pin} {timing_type}{condition} {table}"


def read_written(lib_path):
    """Every timing table and input pin figure of a written library, with numbers as printed.

    Tables are keyed by (cell, pin, related pin, timing type, when, table) and hold the template's
    variables, index_1, index_2 (None for one axis) and the rows of values.
    """
    from liberty.parser import parse_liberty

    try:
        text = Path(lib_path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {lib_path}: {error.strerror}") from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{lib_path}: Liberty that cannot be read ({type(error).__name__}: {error})") from error
    templates = {}
    for group in library.get_groups("lu_table_template"):
        templates[_plain(group.args[0])] = (_plain(group.get("variable_1")), _plain(group.get("variable_2")))
    tables, figures = {}, {}
    for cell in library.get_groups("cell"):
        cell_name = _plain(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = _plain(pin.args[0])
            for name in PIN_FIGURES:
                if pin.get(name) is not None:
                    figures[(cell_name, pin_name, name)] = float(pin[name])
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    if table.group_name not in READ_TABLES:
                        continue
                    key = (cell_name, pin_name, _plain(timing.get("related_pin")), _plain(timing.get("timing_type")),
                           _plain(timing.get("when")), table.group_name)
                    where = f"{lib_path}: {table_label(key)}"
                    if key in tables:
                        raise LibertyError(f"{where} is written twice")
                    template = templates.get(_plain(table.args[0])) if table.args else None
                    if template is None:
                        raise LibertyError(f"{where} names no known template")
                    if table.get("index_1") is None or table.get("values") is None:
                        raise LibertyError(f"{where} lacks index_1 or values")
                    index_1 = _printed(table["index_1"], where)[0]
                    index_2 = _printed(table["index_2"], where)[0] if table.get("index_2") is not None else None
                    values = _printed(table["values"], where)

                    # a one-dimensional table prints its values as one row
                    if index_2 is None and len(values) == 1:
                        values = [(value,) for value in values[0]]
                    if len(values) != len(index_1) or any(len(row) != len(index_2 or (0,)) for row in values):
                        raise LibertyError(f"{where}: values do not match index_1 by index_2")
                    tables[key] = {"variables": template, "index_1": index_1, "index_2": index_2, "values": values}
    if not tables:
        raise LibertyError(f"{lib_path}: no timing table found")
    return tables, figures


def written_arc(tables, key):
    """One written table as an arc of the results store's form, numbers as floats, for interpolate.arc_value."""
    if key not in tables:
        raise LibertyError(f"the library has no {table_label(key)}")
    table = tables[key]
    try:
        return {
            "variable_1": table["variables"][0], "variable_2": table["variables"][1],
            "index_1": [float(v) for v in table["index_1"]],
            "index_2": None if table["index_2"] is None else [float(v) for v in table["index_2"]],
            "tables": {key[-1]: [[float(v) for v in row] for row in table["values"]]},
        }
    except ValueError as error:
        raise LibertyError(f"{table_label(key)}: {error}") from error
