"""SDF of the path designs"""

import re
from collections import Counter
from pathlib import Path

from .common import WIRE_CAP, WORK_DIR, PathError, ReportError
from .designs import SDF_DESIGNS
from .sta import report_sections, run_sta
from .wires import scan_wire, spef_text

SDF_CHECKS = {"setup": "SETUP", "hold": "HOLD", "recovery": "RECOVERY", "removal": "REMOVAL"}
SDF_CLOCK_EDGES = {"rising": "posedge", "falling": "negedge"}
SDF_DATA_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
SDF_TOKEN = re.compile(r'\s*(?:([()])|("[^"]*")|([^\s()"]+))')
SDF_SAMPLES = ("scan", "enable", "reset")
ANNOTATION_LINES = [
    re.compile(r"^\s+Not\s*$"),
    re.compile(r"^(?:Check|Delay) type\s+Total\s+Annotated\s+Annotated\s*$"),
    re.compile(r"^-+$"),
]


class SdfError(PathError):
    pass


def _plain(value):
    return getattr(value, "value", value)


def _condition(text):
    return None if text is None else "".join(str(text).split())


def sdf_tree(text):
    """The SDF as nested lists of words, with whole-line // comments dropped."""
    body = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("//"))
    stack = [[]]
    position = 0
    while body[position:].strip():
        match = SDF_TOKEN.match(body, position)
        if match is None:
            raise SdfError(f"unreadable SDF text {body[position:position + 40]!r}")
        position = match.end()
        bracket, quoted, word = match.groups()
        if bracket == "(":
            stack.append([])
        elif bracket == ")":
            if len(stack) == 1:
                raise SdfError("the SDF closes a group that it never opened")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append(quoted or word)
    if len(stack) != 1:
        raise SdfError("the SDF ends inside a group")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise SdfError("the SDF is not one DELAYFILE group")
    return stack[0][0]


def sdf_port(spec):
    """Edge, pin and condition of one port of a timing check, such as (COND SCE == 1'b0 (posedge D))."""
    condition = None
    if isinstance(spec, list) and spec[:1] == ["COND"]:
        words = spec[1:-1]
        if not words or any(isinstance(word, list) for word in words):
            raise SdfError(f"unreadable COND {spec}")
        condition = " ".join(words)
        spec = spec[-1]
    if (isinstance(spec, list) and len(spec) == 2 and spec[0] in ("posedge", "negedge")
            and isinstance(spec[1], str)):
        return spec[0], spec[1], condition
    raise SdfError(f"unreadable timing check port {spec}")


def sdf_checks(text):
    """Every timing check of the SDF with its min and max value.

    A check is keyed by instance, cell, check, data edge, pin, condition, clock edge and clock pin.
    """
    checks = []
    for cell in sdf_tree(text)[1:]:
        if not isinstance(cell, list) or cell[:1] != ["CELL"]:
            continue
        fields = {group[0]: group[1:] for group in cell[1:] if isinstance(group, list) and group}
        if "CELLTYPE" not in fields or "INSTANCE" not in fields:
            raise SdfError("an SDF cell lacks its CELLTYPE or INSTANCE")
        celltype = "".join(fields["CELLTYPE"]).strip('"')
        instance = "".join(fields["INSTANCE"])
        for group in cell[1:]:
            if not isinstance(group, list) or group[:1] != ["TIMINGCHECK"]:
                continue
            for entry in group[1:]:
                if not isinstance(entry, list) or len(entry) != 4 or entry[0] not in SDF_CHECKS.values():
                    raise SdfError(f"{instance}: unreadable timing check {entry}")
                keyword, data, clock, value = entry
                data_edge, pin, condition = sdf_port(data)
                clock_edge, clock_pin, clock_condition = sdf_port(clock)
                if clock_condition is not None and _condition(clock_condition) != _condition(condition):
                    raise SdfError(f"{instance}: {keyword} {pin} has COND {condition} on the data and "
                                   f"{clock_condition} on the clock")
                number = r"-?\d+(?:\.\d+)?"
                triple = value[0] if isinstance(value, list) and len(value) == 1 else None
                match = re.fullmatch(rf"({number})::({number})", triple) if isinstance(triple, str) else None
                if match is None:
                    raise SdfError(f"{instance}: {keyword} {pin} has the unreadable value {value}")
                checks.append(((instance, celltype, keyword, data_edge, pin, condition, clock_edge, clock_pin),
                               (float(match.group(1)), float(match.group(2)))))
    return checks


def liberty_checks(lib_path):
    """The SDF timing checks that an instance of each cell of a written library must get, by cell.

    Each check is (check, data edge, pin, condition, clock edge, clock pin), with the condition written without
    spaces.
    """
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise SdfError(f"cannot read {lib_path}: {error.strerror}") from error
    except Exception as error:
        raise SdfError(f"{lib_path}: Liberty that cannot be read ({type(error).__name__}: {error})") from error
    expected = {}
    for cell in library.get_groups("cell"):
        checks = expected.setdefault(_plain(cell.args[0]), Counter())
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind, _, direction = str(_plain(timing.get("timing_type"))).partition("_")
                if kind not in SDF_CHECKS:
                    continue
                if direction not in SDF_CLOCK_EDGES:
                    raise SdfError(f"{lib_path}: {_plain(cell.args[0])} pin {_plain(pin.args[0])} has the timing "
                                   f"type {_plain(timing.get('timing_type'))}, which no SDF check stands for")
                for table in timing.groups:
                    if table.group_name in SDF_DATA_EDGES:
                        checks[(SDF_CHECKS[kind], SDF_DATA_EDGES[table.group_name], _plain(pin.args[0]),
                                _condition(_plain(timing.get("sdf_cond"))), SDF_CLOCK_EDGES[direction],
                                _plain(timing.get("related_pin")))] += 1
    return expected


def compare_sdf(checks, expected):
    """Each instance's checks must be exactly those of its cell in the library."""
    found = {}
    for (instance, celltype, *check), _ in checks:
        check[3] = _condition(check[3])
        found.setdefault((instance, celltype), Counter())[tuple(check)] += 1
    for (instance, celltype), counter in found.items():
        if celltype not in expected:
            raise SdfError(f"{instance}: {celltype} is not in the library")
        missing = expected[celltype] - counter
        extra = counter - expected[celltype]
        if missing or extra:
            shown = [f"{'missing' if group is missing else 'unexpected'} {' '.join(str(word) for word in key)}"
                     for group in (missing, extra) for key in group]
            raise SdfError(f"{instance} ({celltype}): {'; '.join(shown)}")


def parse_annotation(lines, what):
    """Rows of report_annotated_check or report_annotated_delay; every arc must be annotated."""
    rows = {}
    total = None
    for line in lines:
        if not line.strip() or any(pattern.match(line) for pattern in ANNOTATION_LINES):
            continue
        row = re.fullmatch(r"(\S.*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        summed = re.fullmatch(r"\s+(\d+)\s+(\d+)\s+(\d+)\s*", line)
        if row:
            rows[row.group(1)] = tuple(int(value) for value in row.groups()[1:])
        elif summed and total is None:
            total = tuple(int(value) for value in summed.groups())
        else:
            raise ReportError(f"{what}: unparsed line {line!r}")
    if not rows or total is None:
        raise ReportError(f"{what}: no annotation table")
    for name, (count, annotated, missing) in rows.items():
        if annotated + missing != count:
            raise ReportError(f"{what}: the counts of {name} do not add up")
        if missing:
            raise ReportError(f"{what}: {missing} of {count} {name} are not annotated")
    if tuple(map(sum, zip(*rows.values()))) != total:
        raise ReportError(f"{what}: the rows do not add up to the total")
    return rows


def sdf_inputs(design, folder, wire_cap=WIRE_CAP):
    inputs = {"BISTABLE_DESIGN": design.name, "BISTABLE_SPEF": "", "BISTABLE_WIRE_NETS": " ".join(design.wire_nets),
              "BISTABLE_CLOCK_PORTS": " ".join(design.clock_ports)}
    inputs.update(design.sta_inputs(folder, wire_cap))
    return inputs


def write_sdf(design, lib_path, sdf_path, work_dir, wire_cap=WIRE_CAP):
    """Write DESIGN's SDF on LIB_PATH with OpenSTA, under a first line that names its generator."""
    work_dir = Path(work_dir)
    written = (work_dir / f"{design.name}.sta.sdf").resolve()
    inputs = dict(sdf_inputs(design, work_dir, wire_cap), BISTABLE_SDF=str(written))
    text = run_sta(lib_path, work_dir, "sdf_write.tcl", wire_cap=wire_cap, inputs=inputs)
    report_sections(text, [], strict=True)
    try:
        body = written.read_text()
    except OSError as error:
        raise SdfError(f"OpenSTA wrote no SDF for {design.name}: {error.strerror}") from error
    written.unlink()
    sdf_path = Path(sdf_path)
    sdf_path.parent.mkdir(parents=True, exist_ok=True)
    sdf_path.write_text(f"// Generated by bistable.paths.write_sdf (bistable/paths/sdf.py, sta/sdf_write.tcl) with "
                        f"OpenSTA write_sdf from {Path(lib_path).name}; do not edit.\n" + body)
    return sdf_path


def read_sdf_back(design, lib_path, sdf_path, work_dir):
    """Annotation of DESIGN read with its SDF in a fresh OpenSTA; any warning fails."""
    inputs = dict(sdf_inputs(design, work_dir), BISTABLE_SDF=str(Path(sdf_path).resolve()))
    text = run_sta(lib_path, work_dir, "sdf_read.tcl", inputs=inputs)
    sections = report_sections(text, ["checks", "delays"], strict=True)
    return {"checks": parse_annotation(sections["checks"], f"{design.name} SDF checks"),
            "delays": parse_annotation(sections["delays"], f"{design.name} SDF delays")}


def check_sdf(design, lib_path, work_dir, wire_cap=WIRE_CAP, sdf_path=None, expected=None):
    """Write DESIGN's SDF, check its timing checks against the library, and read it back."""
    work_dir = Path(work_dir) / design.name
    sdf_path = write_sdf(design, lib_path, sdf_path or work_dir / f"{design.name}.sdf", work_dir, wire_cap)
    checks = sdf_checks(sdf_path.read_text())
    if not checks:
        raise SdfError(f"{sdf_path}: no timing checks")
    compare_sdf(checks, liberty_checks(lib_path) if expected is None else expected)
    annotation = read_sdf_back(design, lib_path, sdf_path, work_dir)
    conditional = sum(1 for (key, _) in checks if key[5] is not None)
    print(f"paths: {design.name} SDF {sdf_path}, {len(checks)} checks, {conditional} with COND, read back whole",
          flush=True)
    return {"path": str(sdf_path), "checks": len(checks), "conditional": conditional, "annotation": annotation}


def write_samples(lib_path, out_dir, wire_cap=WIRE_CAP, work_dir=WORK_DIR / "samples"):
    """The committed samples: the scan design's SPEF and the SDF of the designs that SDF_SAMPLES names."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "paths_scan.spef").write_text(spef_text(scan_wire(wire_cap)))
    expected = liberty_checks(lib_path)
    designs = {design.name: design for design in SDF_DESIGNS}
    return [check_sdf(designs[name], lib_path, work_dir, wire_cap, out_dir / f"paths_{name}.sdf", expected)["path"]
            for name in SDF_SAMPLES]
