"""Constraint agreement with the kit"""

import csv
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import store
from .store import CONSTRAINT_TABLES

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CONSTRAINT_PREFIXES = ("setup_", "hold_", "recovery_", "removal_", "non_seq_")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GOAL_PCT = 10.0
BIN_PCT = 5.0
BIN_COUNT = 10
BAR_WIDTH = 40

# signoff names an arc RELATED-PIN, and RELATED-PIN@WHEN where the timing group has a when
ARC_NAME = re.compile(r"^[^\s@-]+-[^\s@-]+(@[^\s@]+)?$")
INDEX = re.compile(r"^\d+( \d+)?$")


class KitCompareError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    line: int
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own: float
    kit: float
    error_pct: float

    @property
    def constraint(self):
        return is_constraint(self.timing_type)

    @property
    def kind(self):
        if self.table in DELAY_TABLES:
            return self.table
        return f"{self.timing_type} {self.table}"

    def describe(self, full=True):
        where = f"{self.cell} {self.arc} {self.timing_type} {self.table}" if full else f"{self.cell} {self.arc}"
        return f"{where} [{self.index}] own {self.own:g} ps, kit {self.kit:g} ps"


def is_constraint(timing_type):
    return timing_type.startswith(CONSTRAINT_PREFIXES)


def arc_name(related, pin, when=None):
    """The arc column that signoff writes for a timing group of PIN, as its behaviour.Arc.name spells it.

    signoff drops the white space around every operator of the when and writes "*" as "&". A group without
    a when, or with when "1", is RELATED-PIN alone.
    """
    name = f"{related}-{pin}"
    if when is None or when == "1":
        return name
    return name + "@" + re.sub(r"\s*([^\w\s])\s*", r"\1", when).replace("*", "&")


def error_pct(own, kit, floor_ps):
    return abs(own - kit) / max(abs(kit), floor_ps) * 100.0


def read_pairs(csv_path, floor_ps):
    csv_path = Path(csv_path)
    try:
        text = csv_path.read_text()
    except OSError as error:
        raise KitCompareError(f"cannot read {csv_path}: {error.strerror}") from error
    rows = list(csv.reader(text.splitlines()))
    if not rows:
        raise KitCompareError(f"{csv_path} is empty")

    # check the header
    header = [name.strip() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise KitCompareError(f"{csv_path} lacks the column(s) {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise KitCompareError(f"{csv_path} repeats a column name")
    position = {name: header.index(name) for name in COLUMNS}

    # parse every row, refusing any that does not read cleanly or repeats an entry
    entries = []
    first_line = {}
    for line, row in enumerate(rows[1:], start=2):
        where = f"{csv_path}:{line}"
        if len(row) != len(header):
            raise KitCompareError(f"{where}: {len(row)} fields, the header has {len(header)}")
        field = {name: row[position[name]].strip() for name in COLUMNS}
        if not all(field.values()):
            raise KitCompareError(f"{where}: empty field")
        if not ARC_NAME.match(field["arc"]):
            raise KitCompareError(f"{where}: arc {field['arc']!r} is neither RELATED-PIN nor RELATED-PIN@WHEN")
        if not INDEX.match(field["index"]):
            raise KitCompareError(f"{where}: index {field['index']!r} is not one or two integers")
        constraint = is_constraint(field["timing_type"])
        allowed = CONSTRAINT_TABLES if constraint else CONSTRAINT_TABLES + DELAY_TABLES
        if field["table"] not in allowed:
            raise KitCompareError(f"{where}: table {field['table']!r} does not belong to {field['timing_type']}")
        try:
            own = float(field["own_ps"])
            kit = float(field["kit_ps"])
        except ValueError as error:
            raise KitCompareError(f"{where}: own_ps or kit_ps is not a number") from error
        if not (math.isfinite(own) and math.isfinite(kit)):
            raise KitCompareError(f"{where}: own_ps or kit_ps is not finite")
        entry_key = tuple(field[name] for name in ("cell", "arc", "timing_type", "table", "index"))
        if entry_key in first_line:
            raise KitCompareError(f"{where}: the entry of line {first_line[entry_key]} again")
        first_line[entry_key] = line
        entries.append(
            Entry(
                line=line,
                cell=field["cell"],
                arc=field["arc"],
                timing_type=field["timing_type"],
                table=field["table"],
                index=field["index"],
                own=own,
                kit=kit,
                error_pct=error_pct(own, kit, floor_ps),
            )
        )
    return entries


def _result_files(results_paths):
    if isinstance(results_paths, (str, Path)):
        results_paths = [results_paths]
    files = []
    for path in map(Path, results_paths):
        if path.is_dir():
            found = sorted(path.glob("*.json"))
            if not found:
                raise KitCompareError(f"results folder {path} holds no .json file")
            files.extend(found)
        elif path.is_file():
            files.append(path)
        else:
            raise KitCompareError(f"results file {path} does not exist")
    if not files:
        raise KitCompareError("no results file was given, so the arcs of the library are unknown")
    return files


def written_arcs(lib_path):
    """(cell, pin, related pin, timing_type, when, table) of every constraint table of a written library."""
    from .liberty import LibertyError, read_written

    try:
        tables, _ = read_written(lib_path)
    except LibertyError as error:
        raise KitCompareError(str(error)) from error
    return [key for key in tables if is_constraint(key[3])]


def stored_arcs(path):
    """(cell, pin, related pin, timing_type, when, table) of every constraint table of one results file."""
    try:
        data = store.read(path)
    except store.StoreError as error:
        raise KitCompareError(str(error)) from error
    return [(data["cell"], timing["pin"], timing["related_pin"], timing["timing_type"], timing.get("when"), table)
            for timing in data["timing"] if timing["kind"] == "constraint" for table in timing["tables"]]


def library_arcs(results_paths):
    """(cell, arc, timing_type, table) of every constraint table in the results store or written library.

    The arc is named as signoff's CSV names it, so a table with a when pairs only with rows that carry the
    same when. Two tables that signoff would write under one name cannot be told apart, and fail.
    """
    named = {}
    for path in _result_files(results_paths):
        found = written_arcs(path) if path.suffix == ".lib" else stored_arcs(path)
        for cell, pin, related, timing_type, when, table in found:
            key = (cell, arc_name(related, pin, when), timing_type, table)
            named.setdefault(key, []).append(when)
    if not named:
        raise KitCompareError("the library holds no constraint arc")
    for (cell, arc, timing_type, table), whens in sorted(named.items()):
        if len(whens) > 1:
            shown = ", ".join("no when" if when is None else f"when {when!r}" for when in whens)
            raise KitCompareError(f"{cell} {arc} {timing_type} {table} is written {len(whens)} times ({shown}), "
                                  f"which signoff's CSV cannot tell apart")
    return set(named)


def histogram(errors):
    counts = [0] * (BIN_COUNT + 1)
    for value in errors:
        counts[min(int(value // BIN_PCT), BIN_COUNT)] += 1
    return counts


def bin_labels():
    labels = [f"{i * BIN_PCT:g}-{(i + 1) * BIN_PCT:g} %" for i in range(BIN_COUNT)]
    return labels + [f">={BIN_COUNT * BIN_PCT:g} %"]


def summarise(entries):
    """Median and worst entry of every kind, constraint kinds first."""
    kinds = {}
    for entry in entries:
        kinds.setdefault(entry.kind, []).append(entry)

    def order(kind):
        members = kinds[kind]
        if members[0].constraint:
            return (0, kind)
        if kind in DELAY_TABLES:
            return (1, f"{DELAY_TABLES.index(kind)}")
        return (2, kind)

    summary = {}
    for kind in sorted(kinds, key=order):
        members = kinds[kind]
        worst = max(members, key=lambda entry: entry.error_pct)
        errors = [entry.error_pct for entry in members]
        summary[kind] = {
            "constraint": members[0].constraint,
            "count": len(members),
            "median_pct": statistics.median(errors),
            "worst_pct": worst.error_pct,
            "worst": worst.describe(),
            "worst_short": worst.describe(full=False),
            "histogram": histogram(errors),
        }
    return summary


def constraint_groups(entries, key):
    """Count, median and worst entry of the constraint entries, grouped by KEY and in the order of the keys."""
    groups = {}
    for entry in entries:
        if entry.constraint:
            groups.setdefault(key(entry), []).append(entry)
    out = {}
    for name in sorted(groups):
        members = groups[name]
        worst = max(members, key=lambda entry: entry.error_pct)
        out[name] = {
            "count": len(members),
            "median_pct": statistics.median(entry.error_pct for entry in members),
            "worst_pct": worst.error_pct,
            "worst_index": worst.index,
        }
    return out


def per_cell(entries):
    return constraint_groups(entries, lambda entry: entry.cell)


def per_table(entries):
    return constraint_groups(entries, lambda entry: (entry.cell, entry.arc, entry.timing_type, entry.table))


def _group_lines(title, groups, columns):
    rows = [[*((name,) if isinstance(name, str) else name), f"{item['count']:d}", f"{item['median_pct']:.2f}",
             f"{item['worst_pct']:.2f}", f"[{item['worst_index']}]"] for name, item in groups.items()]
    header = [*columns, "entries", "median %", "worst %", "worst at"]
    widths = [max(len(row[number]) for row in [header, *rows]) for number in range(len(header))]
    lines = ["", title]
    for row in [header, *rows]:
        cells = [text.ljust(width) if number < len(columns) else text.rjust(width)
                 for number, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def _text_histogram(counts):
    scale = max(1.0, max(counts) / BAR_WIDTH)
    lines = []
    for label, count in zip(bin_labels(), counts):
        bar = "#" * math.ceil(count / scale) if count else ""
        lines.append(f"  {label:>10}  {count:5d}  {bar}".rstrip())
    return lines


def write_plot(summary, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    kinds = list(summary)
    columns = 2 if len(kinds) > 1 else 1
    rows = math.ceil(len(kinds) / columns)
    height = 2.6 * rows
    figure = Figure(figsize=(6 * columns, height))
    FigureCanvasAgg(figure)
    labels = [label.replace(" %", "") for label in bin_labels()]
    for number, kind in enumerate(kinds, start=1):
        axes = figure.add_subplot(rows, columns, number)
        item = summary[kind]
        colour = "tab:blue" if item["constraint"] else "tab:gray"
        note = "" if item["constraint"] else ", information"
        axes.bar(range(len(labels)), item["histogram"], color=colour)
        axes.set_xticks(range(len(labels)), labels, fontsize=7)
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(f"{kind} (median {item['median_pct']:.1f} %{note})", fontsize=9)
        axes.set_xlabel("error against the kit (%)", fontsize=8)
        axes.set_ylabel("entries", fontsize=8)
    figure.subplots_adjust(
        left=0.08, right=0.98, bottom=0.6 / height, top=1 - 0.35 / height, hspace=0.9, wspace=0.25
    )
    figure.savefig(path, dpi=80)


def run(csv_path, results_paths, report_dir, bound_pct=25.0, floor_ps=10.0):
    report_dir = Path(report_dir)
    report_dir.mkdir(parents=True, exist_ok=True)
    text_path = report_dir / "kitcompare.txt"
    plot_path = report_dir / "kitcompare.png"
    plot_path.unlink(missing_ok=True)
    reasons = []

    # read both inputs
    entries = []
    arcs = set()
    if not floor_ps > 0:
        reasons.append(f"floor of {floor_ps} ps must be positive")
    else:
        try:
            entries = read_pairs(csv_path, floor_ps)
        except KitCompareError as error:
            reasons.append(str(error))
    try:
        arcs = library_arcs(results_paths)
    except KitCompareError as error:
        reasons.append(str(error))

    # pair every constraint table of the library, and every constraint row of the CSV, by cell, arc name
    # (with its when), timing type and table
    constraints = [entry for entry in entries if entry.constraint]
    if entries and not constraints:
        reasons.append(f"{csv_path} holds no constraint entry")
    paired = {(entry.cell, entry.arc, entry.timing_type, entry.table) for entry in constraints}
    missing = sorted(arcs - paired) if entries else []
    for cell, arc, timing_type, table in missing:
        reasons.append(f"{cell} {arc} {timing_type} {table} has no pair with the kit")
    strangers = sorted(paired - arcs) if arcs else []
    for cell, arc, timing_type, table in strangers:
        reasons.append(f"{cell} {arc} {timing_type} {table} is paired in {csv_path} but is no table of the library")

    # judge the median over all constraint entries
    median = statistics.median(entry.error_pct for entry in constraints) if constraints else None
    if median is not None and median > bound_pct:
        reasons.append(f"median constraint error {median:.2f} % exceeds {bound_pct:g} %")
    worst = max(constraints, key=lambda entry: entry.error_pct) if constraints else None
    summary = summarise(entries)
    cells = per_cell(entries)
    tables = per_table(entries)
    passed = not reasons

    # write the report
    lines = [f"Kit comparison of {csv_path}", ""]
    lines.append(f"Error of an entry is |own - kit| / max(|kit|, {floor_ps:g} ps).")
    if median is not None:
        lines.append(
            f"Constraint entries: {len(constraints)}, median error {median:.2f} % "
            f"(limit {bound_pct:g} %, goal {GOAL_PCT:g} %)"
        )
        lines.append(f"Worst constraint entry: {worst.error_pct:.2f} %, {worst.describe()}")
    if summary:
        width = max(len(kind) for kind in summary)
        lines += ["", f"{'kind':<{width}}  {'entries':>7}  {'median %':>8}  {'worst %':>8}  worst entry"]
        for kind, item in summary.items():
            note = "" if item["constraint"] else "  (information)"
            lines.append(
                f"{kind:<{width}}  {item['count']:7d}  {item['median_pct']:8.2f}  "
                f"{item['worst_pct']:8.2f}  {item['worst_short']}{note}"
            )
    if cells:
        lines += _group_lines("Constraint error per cell", cells, ["cell"])
        lines += _group_lines("Constraint error per table", tables, ["cell", "arc", "timing_type", "table"])
    if summary:
        for kind, item in summary.items():
            lines += ["", f"Histogram of {kind}"] + _text_histogram(item["histogram"])
    lines += ["", f"Result: {'PASS' if passed else 'FAIL'}"]
    lines += [f"  {reason}" for reason in reasons]
    report = "\n".join(lines) + "\n"
    print(report, end="")
    text_path.write_text(report)
    if summary:
        write_plot(summary, plot_path)

    return {
        "passed": passed,
        "median_pct": median,
        "bound_pct": bound_pct,
        "goal_pct": GOAL_PCT,
        "constraint_count": len(constraints),
        "worst": worst.describe() if worst else None,
        "worst_pct": worst.error_pct if worst else None,
        "kinds": summary,
        "cells": cells,
        "tables": tables,
        "missing": missing,
        "strangers": strangers,
        "reasons": reasons,
        "report": str(text_path),
    }
