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


class SynthError(Exception):
    pass


def is_internal_storage(cell_type):
    return bool(FINE_STORAGE.match(cell_type) or COARSE_STORAGE.match(cell_type))


def library_registers(lib_path):
    """Names of the cells of a Liberty file that hold an ff or a latch group."""
    lib_path = Path(lib_path)
    try:
        library = parse_liberty(lib_path.read_text())
    except OSError as error:
        raise SynthError(f"cannot read library {lib_path}: {error.strerror}") from error
    except Exception as error:
        raise SynthError(f"{lib_path}: liberty-parser could not read it ({error})") from error
    registers = {
        str(cell.args[0]).strip('"') for cell in library.get_groups("cell")
        if cell.get_groups("ff") or cell.get_groups("latch")
    }
    if not registers:
        raise SynthError(f"{lib_path} has no flip-flop or latch cell")
    return registers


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


def _read_line(design):
    reader = READERS.get(Path(design).suffix)
    if reader is None:
        return f'read_verilog "{design}"'

    # Yosys 0.69 stops with "Bad command" on a quoted read_slang file name, so the name goes bare
    if re.search(r"\s", str(design)):
        raise SynthError(f"design path {design} holds white space, which {reader} cannot read")
    return f"{reader} {design}"


def yosys_script(design, top, lib_path, before_json, after_json):
    return "\n".join(
        [
            _read_line(design),
            f"synth -top {top} -flatten -noabc",
            f'tee -q -o "{before_json}" stat -json',
            f'dfflibmap -liberty "{lib_path}"',
            "opt_clean",
            f'tee -q -o "{after_json}" stat -json',
            "",
        ]
    )


def _run_yosys(design, top, lib_path, log_path):
    """Stat counts before and after mapping, and the Yosys error if there was one."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthError("yosys is not on PATH")
    environment = dict(os.environ, TMPDIR="/tmp")
    with tempfile.TemporaryDirectory(prefix="bistable-synth-", dir="/tmp") as folder:
        folder = Path(folder)
        script = folder / "map.ys"
        before_json = folder / "before.json"
        after_json = folder / "after.json"
        script.write_text(yosys_script(design, top, lib_path, before_json, after_json))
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
            return before, None, f"yosys failed: {detail}"
        for path in (before_json, after_json):
            if not path.is_file():
                raise SynthError(f"yosys wrote no {path.name}")
        return before, parse_stat(after_json.read_text(), "mapped"), None


def run(lib_path, report_path, design="synth/regs.v", top="regs"):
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
    reasons = []

    # check the inputs, then map
    try:
        if not design.is_file():
            raise SynthError(f"design {design} does not exist")
        if not lib_path.is_file():
            raise SynthError(f"library {lib_path} does not exist")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
            raise SynthError(f"top {top!r} is not a plain module name")
        library = library_registers(lib_path)
        print(f"mapping {design} (top {top}) onto {lib_path}")
        before, after, failure = _run_yosys(design, top, lib_path, log_path)
        if failure:
            registers = count_registers(before) if before is not None else None
            raise SynthError(failure)
        registers, mapped, left, reasons = assess(before, after, library)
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
        "reasons": reasons,
        "report": str(report_path),
    }
