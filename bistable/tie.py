"""Ties between the committed release library and the checkout"""

import json
import re
from pathlib import Path

from . import liberty, provenance

REBUILD = "rebuild the release library with `make library sample`"
PROVENANCE_LINE = re.compile(r"run provenance ([0-9a-f]{64})\b")
CONSTRAINT_TABLES = liberty.CONSTRAINT_TABLES
SHOWN = 20


class TieError(Exception):
    pass


def record_path(lib_path):
    lib_path = Path(lib_path)
    return lib_path.with_name(lib_path.stem + ".provenance.json")


def library_hash(lib_path):
    """The provenance hash that the library's banner carries."""
    try:
        text = Path(lib_path).read_text()
    except OSError as error:
        raise TieError(f"cannot read {lib_path}: {error.strerror}") from error
    found = PROVENANCE_LINE.findall(text[:2000])
    if len(found) != 1:
        raise TieError(f"{lib_path}: the banner carries {len(found)} run provenance hashes, not one")
    return found[0]


def read_record(lib_path):
    """The committed provenance fields of a library, which must hash to its banner's hash."""
    path = record_path(lib_path)
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise TieError(f"cannot read provenance record {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise TieError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(record, dict) or not isinstance(record.get("fields"), dict) or "hash" not in record:
        raise TieError(f"{path}: a provenance record holds 'hash' and 'fields'")
    if provenance.digest(record["fields"]) != record["hash"]:
        raise TieError(f"{path}: its fields do not hash to its own hash {record['hash']}")
    banner = library_hash(lib_path)
    if banner != record["hash"]:
        raise TieError(f"{path}: hash {record['hash']} is not the library's {banner}")
    return record


def differences(committed, current, where=""):
    """Paths of the fields that differ between two provenance dicts."""
    out = []
    if isinstance(committed, dict) and isinstance(current, dict):
        for key in sorted(set(committed) | set(current)):
            label = f"{where}.{key}" if where else str(key)
            if key not in committed:
                out.append(f"{label} (not in the committed record)")
            elif key not in current:
                out.append(f"{label} (not in the checkout)")
            else:
                out += differences(committed[key], current[key], label)
    elif committed != current:
        out.append(f"{where}: committed {_short(committed)}, checkout {_short(current)}")
    return out


def _short(value):
    text = json.dumps(value)
    return text if len(text) <= 80 else text[:77] + "..."


def check_provenance(config, lib_path, netlist_dir="build/netlists"):
    """The release library's provenance against the one recomputed from the checkout."""
    record = read_record(lib_path)
    current = provenance.run_fields(config, netlist_dir)
    digest = provenance.digest(current)
    if digest == record["hash"]:
        return {"passed": True, "hash": digest, "differences": []}
    found = differences(record["fields"], current)
    if not found:
        raise TieError(f"{lib_path}: hashes differ ({record['hash']} against {digest}) with no field changed")
    return {"passed": False, "hash": digest, "committed": record["hash"], "differences": found}


# Liberty entries as printed

def read_entries(lib_path):
    """Every table and pin figure of a library, keyed by cell, pin, arc and table, with values as printed."""
    try:
        tables, figures = liberty.read_written(lib_path)
    except liberty.LibertyError as error:
        raise TieError(str(error)) from error
    return {key: (t["index_1"], t["index_2"], t["values"]) for key, t in tables.items()}, figures


describe = liberty.table_label


def compare_entries(release, sample):
    """Every entry and index value of the sample library against the release library's, as printed."""
    release_tables, release_figures = release
    sample_tables, sample_figures = sample
    found = []
    for key in sorted(set(release_tables) - set(sample_tables), key=str):
        found.append(f"{describe(key)}: in the release library, not in the CI library")
    for key in sorted(set(sample_tables) - set(release_tables), key=str):
        found.append(f"{describe(key)}: in the CI library, not in the release library")
    for key in sorted(set(sample_tables) & set(release_tables), key=str):
        found += _compare_table(key, release_tables[key], sample_tables[key])
    for key in sorted(set(release_figures) | set(sample_figures)):
        label = f"{key[0]} pin {key[1]} {key[2]}"
        if key not in sample_figures or key not in release_figures:
            found.append(f"{label}: written in one library only")
        elif sample_figures[key] != release_figures[key]:
            found.append(f"{label}: CI {sample_figures[key]:.7g}, release {release_figures[key]:.7g}")
    return found


def _compare_table(key, release, sample):
    label = describe(key)
    release_1, release_2, release_values = release
    sample_1, sample_2, sample_values = sample

    # a constraint table of the sample holds the four corners of the release grid, a delay table all of it
    expected = [release_1, release_2]
    if key[-1] in CONSTRAINT_TABLES:
        expected = [(axis[0], axis[-1]) if axis is not None and len(axis) > 1 else axis for axis in expected]
    out = []
    for name, want, have in (("index_1", expected[0], sample_1), ("index_2", expected[1], sample_2)):
        if want != have:
            out.append(f"{label}: {name} of the CI library {_axis(have)}, release library gives {_axis(want)}")
    if out:
        return out
    rows = [release_1.index(value) for value in sample_1]
    columns = [release_2.index(value) for value in sample_2] if sample_2 is not None else [0]
    for a, (i, row) in enumerate(zip(rows, sample_values)):
        for b, (j, value) in enumerate(zip(columns, row)):
            if release_values[i][j] != value:
                at = sample_1[a] + (f", {sample_2[b]}" if sample_2 is not None else "")
                out.append(f"{label} at ({at}): CI {value}, release {release_values[i][j]}")
    return out


def _axis(values):
    return "none" if values is None else "(" + ", ".join(values) + ")"


def run(config, release_lib, sample_lib, netlist_dir="build/netlists", report_path=None, log=print):
    """Both ties; a check that cannot run raises, a tie that does not hold fails."""
    lines = [f"Release library {release_lib} against the checkout and the CI library {sample_lib}", ""]

    # recompute the provenance from the checkout
    tie = check_provenance(config, release_lib, netlist_dir)
    if tie["passed"]:
        lines.append(f"provenance: PASS, the checkout hashes to the release library's {tie['hash']}")
    else:
        lines.append(f"provenance: FAIL, the checkout hashes to {tie['hash']}, the release library carries "
                     f"{tie['committed']}; {REBUILD}. Fields that differ:")
        lines += [f"  {line}" for line in tie["differences"]]

    # compare the entries of the fresh CI library
    found = compare_entries(read_entries(release_lib), read_entries(sample_lib))
    if not found:
        lines.append("entries: PASS, every entry and index value of the CI library equals the release library's")
    else:
        lines.append(f"entries: FAIL, {len(found)} differences; {REBUILD}")
        lines += [f"  {line}" for line in found[:SHOWN]]
        if len(found) > SHOWN:
            lines.append(f"  ... and {len(found) - SHOWN} more")
    passed = tie["passed"] and not found
    lines += ["", f"tie checks: {'PASS' if passed else 'FAIL'}"]
    text = "\n".join(lines) + "\n"
    if report_path:
        report_path = Path(report_path)
        report_path.parent.mkdir(parents=True, exist_ok=True)
        report_path.write_text(text)
    log(text.rstrip())
    return {"passed": passed, "provenance": tie, "entries": found}
