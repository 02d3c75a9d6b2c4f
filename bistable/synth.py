"""Register mapping with Yosys"""

import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent

# Yosys's own storage cells, coarse ($dff) and fine-grained ($_DFF_P_)
FINE_STORAGE = re.compile(
    r"^\$_(FF|DFF|DFFE|ALDFF|ALDFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|DLATCH|DLATCHSR|SR)_([NP01]+_)?$"
)
COARSE_STORAGE = re.compile(
    r"^\$(ff|dff|dffe|adff|adffe|aldff|aldffe|sdff|sdffe|sdffce|dffsr|dffsre|dlatch|adlatch|dlatchsr|sr|mem|mem_v2)$"
)

# SystemVerilog goes through the slang frontend, which reads always_latch
READERS = {".sv": "read_slang"}

# a Yosys run still going after this many seconds is ended, and the check fails
YOSYS_TIMEOUT = 300

ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"
SCAN_FLOP = "sky130_fd_sc_hd__sdfxtp_1"

# registers of synth/regs.v that must sit on one cell of the library, by the wire that they drive
REGS_PLACED = {"held_q": ENABLE_FLOP}

# cells that no register of a design without scan may be mapped onto
BARRED = {SCAN_FLOP: "a scan flop"}


class SynthError(Exception):
    pass


def is_internal_storage(cell_type):
    return bool(FINE_STORAGE.match(cell_type) or COARSE_STORAGE.match(cell_type))


def _read_library(lib_path):
    lib_path = Path(lib_path)
    try:
        return parse_liberty(lib_path.read_text())
    except OSError as error:
        raise SynthError(f"cannot read library {lib_path}: {error.strerror}") from error
    except Exception as error:
        raise SynthError(f"{lib_path}: liberty-parser could not read it ({error})") from error


def _name(value):
    return str(value).strip('"')


def library_registers(lib_path, library=None):
    """Names of the cells of a Liberty file that hold an ff or a latch group."""
    library = _read_library(lib_path) if library is None else library
    registers = {
        _name(cell.args[0]) for cell in library.get_groups("cell")
        if cell.get_groups("ff") or cell.get_groups("latch")
    }
    if not registers:
        raise SynthError(f"{lib_path} has no flip-flop or latch cell")
    return registers


def library_outputs(lib_path, library=None):
    """{cell: output pin names} of every cell of a Liberty file."""
    library = _read_library(lib_path) if library is None else library
    return {
        _name(cell.args[0]): {_name(pin.args[0]) for pin in cell.get_groups("pin")
                              if _name(pin.get("direction")) == "output"}
        for cell in library.get_groups("cell")
    }


def parse_stat(text, label):
    """Cell counts by type from the output of `stat -json`."""
    try:
        data = json.loads(text)
        counts = data["design"]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise SynthError(f"could not parse the {label} stat output ({error})") from error
    if not isinstance(counts, dict) or not all(
        isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in counts.values()
    ):
        raise SynthError(f"the {label} stat output has a cell count that is not a whole number")
    return counts


def count_registers(before):
    return sum(count for kind, count in before.items() if FINE_STORAGE.match(kind))


def assess(before, after, library):
    """Register count before mapping, mapped cells after, and the reasons for a failure."""
    reasons = []

    # count the registers bit by bit before mapping
    coarse = sorted(kind for kind in before if COARSE_STORAGE.match(kind))
    if coarse:
        reasons.append(f"coarse storage cells left after synth, so bits cannot be counted: {', '.join(coarse)}")
    registers = count_registers(before)
    if registers == 0 and not coarse:
        reasons.append("the design holds no register")

    # count library registers and leftovers after mapping
    mapped = {kind: count for kind, count in after.items() if kind in library and count}
    left = {kind: count for kind, count in after.items() if is_internal_storage(kind) and count}
    for kind, count in sorted(left.items()):
        reasons.append(f"{count} {kind} left unmapped")
    total = sum(mapped.values())
    if not left and not coarse and total != registers:
        reasons.append(f"{registers} registers before mapping but {total} library registers after")
    return registers, mapped, left, reasons


def read_netlist(text, top):
    """The top module of a `write_json` netlist."""
    try:
        module = json.loads(text)["modules"][top]
        cells, netnames = module["cells"], module["netnames"]
    except (ValueError, KeyError, TypeError) as error:
        raise SynthError(f"could not read module {top} of the mapped netlist ({type(error).__name__}: {error})") \
            from error
    if not isinstance(cells, dict) or not isinstance(netnames, dict):
        raise SynthError(f"module {top} of the mapped netlist has no cells or netnames table")
    for name, cell in cells.items():
        if not (isinstance(cell, dict) and isinstance(cell.get("type"), str)
                and isinstance(cell.get("connections"), dict)
                and all(isinstance(bits, list) for bits in cell["connections"].values())):
            raise SynthError(f"cell {name} of the mapped netlist has no type or no connections")
    for name, net in netnames.items():
        if not isinstance(net, dict) or not isinstance(net.get("bits"), list):
            raise SynthError(f"net {name} of the mapped netlist has no bits")
    return module


def drivers(module, outputs):
    """{bit: (cell type, cell name)} of every bit that an output pin of a cell drives.

    Yosys's own cells drive Y or Q, and a library cell drives the output pins of its Liberty.
    """
    out = {}
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind in outputs:
            driving = outputs[kind]
        elif kind.startswith("$"):
            driving = {"Y", "Q"}
        else:
            raise SynthError(f"cell {name} of the mapped netlist has type {kind}, neither Yosys's nor the library's")
        for port, bits in cell["connections"].items():
            if port in driving:
                for bit in bits:
                    out[bit] = (kind, name)
    return out


def placements(module, outputs, placed, barred=BARRED):
    """Where the registers of PLACED went, and how many cells of each BARRED type the netlist holds.

    A register is found by the wire that it drives, as {wire: {cell type: bit numbers}}, or None for a wire
    that is not in the netlist.
    """
    driven = drivers(module, outputs)
    found = {}
    for wire in placed:
        if wire not in module["netnames"]:
            found[wire] = None
            continue
        found[wire] = {}
        for number, bit in enumerate(module["netnames"][wire]["bits"]):
            kind = driven.get(bit, ("no cell",))[0]
            found[wire].setdefault(kind, []).append(number)
    used = {kind: sum(cell["type"] == kind for cell in module["cells"].values()) for kind in barred}
    return found, used


def placement_faults(found, used, placed, barred=BARRED):
    """Reasons why a register is not on the cell that PLACED names, or is on a BARRED cell."""
    reasons = []
    for wire, wanted in placed.items():
        if found[wire] is None:
            reasons.append(f"the mapped netlist has no wire {wire}, whose register must be on {wanted}")
            continue
        for kind, numbers in sorted(found[wire].items()):
            if kind != wanted:
                bits = ", ".join(f"{wire}[{number}]" for number in numbers)
                reasons.append(f"{bits} must be on {wanted}, not on {kind}")
    for kind, count in used.items():
        if count:
            reasons.append(f"{count} register(s) on {kind}, {barred[kind]}, which a design without scan must not use")
    return reasons


def _read_line(design):
    reader = READERS.get(Path(design).suffix)
    if reader is None:
        return f'read_verilog "{design}"'

    # Yosys 0.69 stops with "Bad command" on a quoted read_slang file name, so the name goes bare
    if re.search(r"\s", str(design)):
        raise SynthError(f"design path {design} holds white space, which {reader} cannot read")
    return f"{reader} {design}"


def yosys_script(design, top, lib_path, before_json, after_json, netlist_json):
    return "\n".join(
        [
            _read_line(design),
            f"synth -top {top} -flatten -noabc",
            f'tee -q -o "{before_json}" stat -json',
            f'dfflibmap -liberty "{lib_path}"',
            "opt_clean",
            f'tee -q -o "{after_json}" stat -json',
            f'write_json "{netlist_json}"',
            "",
        ]
    )


def _run_yosys(design, top, lib_path, log_path):
    """Stat counts before and after mapping, the mapped netlist's top module, and the Yosys error if any."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthError("yosys is not on PATH")
    environment = dict(os.environ, TMPDIR="/tmp")
    with tempfile.TemporaryDirectory(prefix="bistable-synth-", dir="/tmp") as folder:
        folder = Path(folder)
        script = folder / "map.ys"
        before_json = folder / "before.json"
        after_json = folder / "after.json"
        netlist_json = folder / "mapped.json"
        script.write_text(yosys_script(design, top, lib_path, before_json, after_json, netlist_json))
        try:
            result = subprocess.run(
                [yosys, "-q", "-l", str(log_path), "-s", str(script)],
                capture_output=True,
                text=True,
                env=environment,
                check=False,
                timeout=YOSYS_TIMEOUT,
            )
        except subprocess.TimeoutExpired as error:
            raise SynthError(f"yosys did not finish within {YOSYS_TIMEOUT} s") from error

        # keep the pre-mapping count when dfflibmap is what failed
        before = parse_stat(before_json.read_text(), "pre-mapping") if before_json.is_file() else None
        if result.returncode != 0:
            output = result.stderr + result.stdout
            errors = [line.strip() for line in output.splitlines() if line.startswith("ERROR")]
            detail = errors[0] if errors else f"exit status {result.returncode}"
            return before, None, None, f"yosys failed: {detail}"
        for path in (before_json, after_json, netlist_json):
            if not path.is_file():
                raise SynthError(f"yosys wrote no {path.name}")
        return before, parse_stat(after_json.read_text(), "mapped"), read_netlist(netlist_json.read_text(), top), None


def run(lib_path, report_path, design="synth/regs.v", top="regs", placed=REGS_PLACED):
    lib_path = Path(lib_path)
    report_path = Path(report_path)
    design = Path(design)
    if not design.is_absolute() and not design.exists():
        design = ROOT / design
    report_path.parent.mkdir(parents=True, exist_ok=True)
    log_path = report_path.with_suffix(".yosys.log")
    registers = None
    before = None
    mapped = None
    left = {}
    found = {}
    used = {}
    reasons = []

    # check the inputs, then map
    try:
        if not design.is_file():
            raise SynthError(f"design {design} does not exist")
        if not lib_path.is_file():
            raise SynthError(f"library {lib_path} does not exist")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
            raise SynthError(f"top {top!r} is not a plain module name")
        parsed = _read_library(lib_path)
        library = library_registers(lib_path, parsed)
        outputs = library_outputs(lib_path, parsed)
        print(f"mapping {design} (top {top}) onto {lib_path}")
        before, after, module, failure = _run_yosys(design, top, lib_path, log_path)
        if failure:
            registers = count_registers(before) if before is not None else None
            raise SynthError(failure)
        registers, mapped, left, reasons = assess(before, after, library)

        # check where the named registers went
        print(f"checking {len(placed)} placed register(s) and {len(BARRED)} barred cell(s)")
        found, used = placements(module, outputs, placed)
        reasons += placement_faults(found, used, placed)
    except SynthError as error:
        reasons.append(str(error))
    passed = not reasons

    # write the report
    total = sum(mapped.values()) if mapped is not None else None
    lines = [
        f"Register mapping of {design} (top {top})",
        "",
        f"Library: {lib_path}",
        f"Registers before mapping: {'not counted' if registers is None else registers}",
    ]
    lines += [f"  {kind}: {count}" for kind, count in sorted((before or {}).items()) if FINE_STORAGE.match(kind)]
    lines.append(f"Library registers after mapping: {'not counted' if total is None else total}")
    lines += [f"  {kind}: {count}" for kind, count in sorted((mapped or {}).items())]
    if left:
        lines.append("Internal storage cells left: " + ", ".join(f"{k} {c}" for k, c in sorted(left.items())))
    for wire, wanted in placed.items():
        where = found.get(wire)
        shown = "not checked" if wire not in found else "not in the netlist" if where is None else ", ".join(
            f"{len(numbers)} on {kind}" for kind, numbers in sorted(where.items()))
        lines.append(f"Register {wire}, to be on {wanted}: {shown}")
    for kind, what in BARRED.items():
        lines.append(f"Registers on {kind} ({what}, barred): {used[kind] if kind in used else 'not checked'}")
    lines += ["", f"Result: {'PASS' if passed else 'FAIL'}"]
    lines += [f"  {reason}" for reason in reasons]
    report = "\n".join(lines) + "\n"
    print(report, end="")
    report_path.write_text(report)

    return {
        "passed": passed,
        "registers": registers,
        "mapped": total,
        "mapped_by_cell": mapped,
        "unmapped": left,
        "placed": found,
        "barred": used,
        "reasons": reasons,
        "report": str(report_path),
    }
