"""OpenSTA runs and reports"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .common import (CHECKS, CLOCK_TRANSITION, DATA_TRANSITION, EDGES, LATCH_CLOSE_NS, LATCH_OPEN_NS, LATE_CHECKS,
                     PERIOD, STA_DIR, STA_TIMEOUT, WIRE_CAP, PathError, ReportError)


@dataclass(frozen=True)
class Check:
    """One check of an OpenSTA report; times in seconds, the arrival from the launch clock edge."""

    arrival: float
    requirement: float
    slack: float
    edge: str
    offset: float


NUMBER = r"-?\d+\.\d+"
REPORT_LINES = [
    re.compile(r"^Startpoint: .+$"),
    re.compile(r"^Endpoint: .+$"),
    re.compile(r"^Path Group: \S+$"),
    re.compile(r"^Path Type: (max|min)$"),
    re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    re.compile(r"^-+$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+)+(?:[\^v]\s+)?[A-Za-z].*$"),
    re.compile(r"^Time Borrowing Information$"),
    re.compile(rf"^(?:\S+ nominal pulse width|library setup time|max time borrow|actual time borrow)\s+{NUMBER}$"),
]
LATENCY_LINES = [
    re.compile(r"^Clock \S+$"),
    re.compile(r"^(rise -> rise|fall -> fall)$"),
    re.compile(r"^\s+min\s+max$"),
    re.compile(r"^-+$"),
    re.compile(rf"^\s*(?:{NUMBER}\s+){{1,2}}(?:source latency|network latency \S+|latency|skew)$"),
]


def parse_units(lines):
    units = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+) (\S+)", line)
        if not match:
            raise ReportError(f"unparsed units line: {line!r}")
        units[match.group(1)] = match.group(2)
    for quantity, expected in (("time", "1ns"), ("capacitance", "1pF")):
        if units.get(quantity) != expected:
            raise ReportError(f"report {quantity} unit is {units.get(quantity)!r}, not {expected}")
    return units


def parse_check(check, edge, lines, endpoint="capture", pin="D"):
    """One setup, hold, recovery or removal check to ENDPOINT/PIN, with the capture offset of zero slack."""
    label = f"{check} {edge}"
    late = check in LATE_CHECKS
    for line in lines:
        if line.strip() and not any(pattern.match(line) for pattern in REPORT_LINES):
            raise ReportError(f"{label}: unparsed report line {line!r}")
    text = "\n".join(lines)
    if f"Endpoint: {endpoint} " not in text or "Startpoint: launch " not in text:
        raise ReportError(f"{label}: the path is not launch to {endpoint}")
    path_type = re.search(r"^Path Type: (max|min)$", text, re.MULTILINE)
    if not path_type or path_type.group(1) != ("max" if late else "min"):
        raise ReportError(f"{label}: wrong or missing path type")

    def one(pattern, what):
        found = re.findall(pattern, text, re.MULTILINE)
        if not found:
            raise ReportError(f"{label}: no {what} line")
        return found

    arrival = float(one(rf"^\s*({NUMBER})\s+data arrival time$", "data arrival time")[0])
    slacks = one(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$", "slack")
    if len(slacks) != 1:
        raise ReportError(f"{label}: {len(slacks)} slack lines")
    slack = float(slacks[0][0])
    marks = one(rf"^\s*(?:{NUMBER}\s+)+([\^v]) {endpoint}/{pin} \(", f"{endpoint}/{pin}")
    mark = "^" if edge == "rise" else "v"
    if marks != [mark]:
        raise ReportError(f"{label}: {endpoint}/{pin} edges are {marks}, {mark} expected")

    # the launch clock edge opens the data path and the capture clock edge the required path
    clocks = re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock \S+ \((rise|fall) edge\)$", text, re.MULTILINE)
    if len(clocks) != 2:
        raise ReportError(f"{label}: {len(clocks)} clock edge lines, 2 expected")
    (launch, launch_edge), (capture, _) = [(float(time), direction) for time, direction in clocks]
    if launch_edge != "rise":
        raise ReportError(f"{label}: the launch clock edge is a {launch_edge} edge")

    # a latch's setup is reported with the time it may borrow, and its requirement stands in that section
    borrowing = "Time Borrowing Information" in text
    if borrowing:
        if check != "setup":
            raise ReportError(f"{label}: a {check} check borrows time")
        width = float(one(rf"^\S+ nominal pulse width\s+({NUMBER})$", "nominal pulse width")[0])
        library = float(one(rf"^library setup time\s+({NUMBER})$", "library setup time")[0])
        limit = float(one(rf"^max time borrow\s+({NUMBER})$", "max time borrow")[0])
        borrowed = float(one(rf"^actual time borrow\s+({NUMBER})$", "actual time borrow")[0])
        if abs(limit - borrowed) > 1e-4:
            raise ReportError(f"{label}: the latch borrows {borrowed} ns of its {limit} ns limit, so the slack "
                              f"does not reach the closing edge")
        capture += width
    else:
        # OpenSTA shows a setup or recovery requirement negated in its delay column, a hold or removal one as is
        pattern = rf"^\s*({NUMBER})\s+{NUMBER}\s+library {check} time$"
        library = float(one(pattern, f"library {check} time")[0])
    requirement = -library if late else library

    # check the report's own arithmetic
    required = float(one(rf"^\s*({NUMBER})\s+data required time$", "data required time")[0])
    margin = required - arrival if late else arrival - required
    if abs(margin - slack) > 2e-4:
        raise ReportError(f"{label}: arrival {arrival}, required {required} and slack {slack} do not agree")

    # find the capture offset of zero slack from the closing capture edge
    offset = capture - launch - slack if late else capture - launch + slack
    return Check(arrival=(arrival - launch) * 1e-9, requirement=requirement * 1e-9, slack=slack * 1e-9, edge=edge,
                 offset=offset * 1e-9)


def parse_latency(lines, pin):
    """Network latency of the rising and the falling clock at PIN, from report_clock_latency."""
    for line in lines:
        if line.strip() and not any(pattern.match(line) for pattern in LATENCY_LINES):
            raise ReportError(f"clock latency: unparsed report line {line!r}")
    latency = {}
    current = None
    for line in lines:
        heading = re.fullmatch(r"(rise|fall) -> \1", line.strip())
        if heading:
            current = heading.group(1)
            if current in latency:
                raise ReportError(f"clock latency: {line.strip()} appears twice")
            latency[current] = []
            continue
        match = re.fullmatch(rf"\s*((?:{NUMBER}\s+){{1,2}})network latency (\S+)", line)
        if match and match.group(2) == pin:
            if current is None:
                raise ReportError(f"clock latency: {pin} before any edge heading")
            latency[current] += [float(value) for value in match.group(1).split()]
    figures = {}
    for edge in EDGES:
        values = latency.get(edge)
        if not values:
            raise ReportError(f"clock latency: no {edge} network latency at {pin}")
        if max(values) - min(values) > 1e-4:
            raise ReportError(f"clock latency: {pin} {edge} latencies {values} differ")
        figures[f"clock {edge}"] = values[0] * 1e-9
    return figures


def report_sections(text, names, strict=False):
    """Lines of each '== NAME' section of an OpenSTA script's output; every name must appear once.

    A STRICT script fails on any warning, wherever it stands.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        if strict and re.match(r"^\s*Warning", line):
            raise ReportError(f"OpenSTA warned: {line.strip()}")
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise ReportError(f"section {current!r} appears twice")
            sections[current] = []
            continue
        if re.match(r"^\s*(Error|\[ERROR)", line) or re.search(r"not found|black box", line, re.IGNORECASE):
            raise ReportError(f"OpenSTA reported: {line.strip()}")
        if current is None:
            if line.strip() and not line.startswith("Warning"):
                raise ReportError(f"unparsed line before the first section: {line!r}")
            continue
        sections[current].append(line)
    expected = ["units"] + list(names) + ["end"]
    missing = [name for name in expected if name not in sections]
    if missing:
        raise ReportError(f"report lacks section {', '.join(missing)}")
    extra = [name for name in sections if name not in expected]
    if extra:
        raise ReportError(f"report has unknown section {', '.join(extra)}")
    if any(line.strip() for line in sections["end"]):
        raise ReportError("report has lines after its end")
    parse_units([line for line in sections["units"] if line.strip()])
    return sections


def sta_figures(checks, latency=None, names=CHECKS, edges=EDGES):
    """Arrival and zero-slack capture offsets from the parsed checks, with the clock latency if given.

    NAMES are the late check (setup or recovery) and the early one (hold or removal).
    """
    late_name, early_name = names
    figures = {}
    for edge in edges:
        late = checks[(late_name, edge)]
        early = checks[(early_name, edge)]
        if abs(late.arrival - early.arrival) > 1e-13:
            raise ReportError(f"{edge}: {late_name} and {early_name} paths disagree on the arrival")
        figures[f"arrival {edge}"] = late.arrival
        figures[f"{late_name} offset {edge}"] = late.offset
        figures[f"{early_name} offset {edge}"] = early.offset

        # check the offsets against arrival and requirement, which agree while the capture clock has no cells
        if abs(late.offset - (late.arrival + late.requirement)) > 2e-13:
            raise ReportError(f"{late_name} {edge}: the slack does not match arrival plus {late_name}")
        if abs(early.offset - (early.arrival - early.requirement)) > 2e-13:
            raise ReportError(f"{early_name} {edge}: the slack does not match arrival minus {early_name}")
    if latency:
        figures.update(latency)
    return figures


def run_sta(lib_path, work_dir, script="ff2ff.tcl", clock_transition=CLOCK_TRANSITION,
            data_transition=DATA_TRANSITION, wire_cap=WIRE_CAP, period=PERIOD, timeout=None, inputs=None):
    """Run one of the sta/ scripts on LIB_PATH and return its output; INPUTS adds environment variables."""
    timeout = STA_TIMEOUT if timeout is None else timeout
    lib_path = Path(lib_path).resolve()
    if not lib_path.is_file():
        raise PathError(f"Liberty {lib_path} does not exist")
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    env = dict(
        os.environ,
        BISTABLE_LIBERTY=str(lib_path),
        BISTABLE_PERIOD_NS=f"{period * 1e9:.6g}",
        BISTABLE_CLOCK_TRANSITION_NS=f"{clock_transition * 1e9:.6g}",
        BISTABLE_DATA_TRANSITION_NS=f"{data_transition * 1e9:.6g}",
        BISTABLE_WIRE_PF=f"{wire_cap * 1e12:.6g}",
        BISTABLE_LATCH_OPEN_NS=f"{LATCH_OPEN_NS:.6g}",
        BISTABLE_LATCH_CLOSE_NS=f"{LATCH_CLOSE_NS:.6g}",
        **(inputs or {}),
    )
    log = work_dir / f"{Path(script).stem}.txt"
    try:
        result = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(STA_DIR / script)],
            cwd=work_dir,
            env=env,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            check=False,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise PathError(f"sta on {script} timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise PathError(f"sta exited {result.returncode}; see {log}")
    return text
