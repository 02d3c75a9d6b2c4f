"""Tie checks between the release library, the checkout and the CI library"""

import json
import sys
from pathlib import Path

import pytest

from bistable import config, liberty, provenance, tie
from bistable.thresholds import read_header
from bistable.tie import TieError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FLOP = CASES / "liberty" / "ff.json"
HEADER = CASES / "header_derate05.lib"
CELL = "sky130_fd_sc_hd__dfxbp_1"


# Provenance recomputed from the checkout

@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A release library whose banner and record carry the provenance of the committed configuration."""
    monkeypatch.chdir(ROOT)
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    release = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    for cell in release.cells:
        (netlists / f"{cell}.spice").write_text(f"* stand-in netlist\n.subckt {cell} a b\n.ends\n")
    fields = provenance.run_fields(release, netlists)
    lib = tmp_path / "bistable_tt.lib"
    lib.write_text(f"/* banner\n   Thresholds from x.lib, run provenance {provenance.digest(fields)}. */\nlibrary (x) {{\n}}\n")
    tie.record_path(lib).write_text(json.dumps({"hash": provenance.digest(fields), "fields": fields}))
    return release, lib, netlists


def test_unchanged_checkout_passes(checkout):
    release, lib, netlists = checkout
    result = tie.check_provenance(release, lib, netlists)
    print(result)
    assert result["passed"]


def test_changed_grid_fails_and_names_it(checkout, tmp_path):
    release, lib, netlists = checkout
    text = (ROOT / "configs" / "sky130hd_tt.toml").read_text()

    # move the last related value of the setup grid from 1.5 to 1.49 ns
    section = text.index(f"[grids.{CELL}.setup_rising]")
    start = text.index("related = [", section)
    end = text.index("]", start)
    assert text[start:end].endswith(", 1.5"), text[start:end]
    changed = text[:end - 3] + "1.49" + text[end:]
    copy = tmp_path / "changed.toml"
    copy.write_text(changed)
    result = tie.check_provenance(config.load(copy), lib, netlists)
    print(result)
    assert not result["passed"]
    assert [line for line in result["differences"] if line.startswith(f"grids.{CELL}.setup_rising.related")]
    assert len(result["differences"]) == 1


def test_changed_netlist_fails_and_names_it(checkout):
    release, lib, netlists = checkout
    (netlists / f"{CELL}.spice").write_text("* another netlist\n")
    result = tie.check_provenance(release, lib, netlists)
    print(result)
    assert not result["passed"]
    assert result["differences"][0].startswith(f"netlists.{CELL}.spice")


@pytest.mark.parametrize("damage, message", [
    (lambda lib: tie.record_path(lib).write_text("{not json"), "not valid JSON"),
    (lambda lib: tie.record_path(lib).unlink(), "cannot read provenance record"),
    (lambda lib: tie.record_path(lib).write_text(json.dumps({"hash": "0" * 64, "fields": {}})),
     "do not hash to its own hash"),
    (lambda lib: lib.write_text(lib.read_text().replace("run provenance", "provenance")), "carries 0 run provenance"),
    (lambda lib: lib.write_text(lib.read_text().replace("run provenance ", "run provenance 1")),
     "carries 0 run provenance"),
])
def test_damaged_record_cannot_be_checked(checkout, damage, message):
    release, lib, netlists = checkout
    damage(lib)
    with pytest.raises(TieError, match=message):
        tie.check_provenance(release, lib, netlists)


@pytest.fixture
def package_copy(tmp_path, monkeypatch):
    """A copy of the package whose modules the method digest reads."""
    import shutil

    copy = tmp_path / "bistable"
    shutil.copytree(Path(provenance.__file__).parent, copy, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(provenance, "PACKAGE", copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, (path.name, old)
    path.write_text(text.replace(old, new))


def test_interpolate_edit_makes_the_release_stale(checkout, package_copy):
    release, lib, netlists = checkout

    # take the inner interval at the last grid point, which moves a warm bracket's centre there
    edit(package_copy / "interpolate.py", "elif x >= axis[-1]:", "elif x > axis[-1]:")
    result = tie.check_provenance(release, lib, netlists)
    print(result)
    assert not result["passed"]
    assert [line.split(":")[0] for line in result["differences"]] == ["method_code"]


def test_comment_and_docstring_edits_keep_the_release_current(checkout, package_copy):
    release, lib, netlists = checkout
    edit(package_copy / "arcs.py", '"""Cell kinds, arcs and probe timelines"""', '"""Cell kinds, arcs and timelines"""')
    edit(package_copy / "interpolate.py", "    # use the first or last interval outside the axis, so the lookup extrapolates\n",
         "    # outside the axis, extrapolate from the first or last interval\n")
    result = tie.check_provenance(release, lib, netlists)
    print(result)
    assert result["passed"]


def test_changed_spinit_makes_the_release_stale(checkout, monkeypatch):
    from bistable import ngspice

    release, lib, netlists = checkout
    monkeypatch.setattr(ngspice, "spinit_digest", lambda: "0" * 64)
    result = tie.check_provenance(release, lib, netlists)
    print(result)
    assert not result["passed"]
    assert [line.split(":")[0] for line in result["differences"]] == ["spinit"]


def test_other_python_makes_the_release_stale(checkout):
    release, lib, netlists = checkout
    record = json.loads(tie.record_path(lib).read_text())
    record["fields"]["python"] = "3.13"
    record["hash"] = provenance.digest(record["fields"])
    tie.record_path(lib).write_text(json.dumps(record))
    lib.write_text(f"/* banner\n   run provenance {record['hash']}. */\nlibrary (x) {{\n}}\n")
    result = tie.check_provenance(release, lib, netlists)
    print(result)
    assert not result["passed"]
    assert result["differences"] == [f"python: committed \"3.13\", checkout \"{sys.version_info.major}."
                                     f"{sys.version_info.minor}\""]


def test_record_of_another_library(checkout):
    release, lib, netlists = checkout
    lib.write_text(lib.read_text().replace("run provenance ", "run provenance " + "a" * 64 + " run provenance "))
    with pytest.raises(TieError, match="carries 2 run provenance"):
        tie.check_provenance(release, lib, netlists)
    lib.write_text("/* run provenance " + "a" * 64 + " */\n")
    with pytest.raises(TieError, match="is not the library's"):
        tie.check_provenance(release, lib, netlists)


# Entries of the CI library against the release library

def sample_of(data):
    """The CI sample of a results file: constraint tables at their four corners."""
    data = json.loads(json.dumps(data))
    for arc in data["timing"]:
        if arc["kind"] != "constraint":
            continue
        arc["index_1"] = [arc["index_1"][0], arc["index_1"][-1]]
        arc["index_2"] = [arc["index_2"][0], arc["index_2"][-1]]
        for group in [arc["tables"]] + list(arc.get("criteria", {}).values()):
            for name, table in group.items():
                group[name] = [[row[0], row[-1]] for row in (table[0], table[-1])]
    return data


@pytest.fixture
def libraries(tmp_path):
    header = read_header(HEADER)
    data = json.loads(FLOP.read_text())
    (tmp_path / "sample.json").write_text(json.dumps(sample_of(data)))
    release = liberty.write_library([FLOP], header, "release", tmp_path / "release.lib")
    sample = liberty.write_library([tmp_path / "sample.json"], header, "sample", tmp_path / "sample.lib")
    return release, sample


def compared(release, sample):
    found = tie.compare_entries(tie.read_entries(release), tie.read_entries(sample))
    print("\n".join(found))
    return found


def edited(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= max(count, 1), old
    path.write_text(text.replace(old, new, count))


def test_equal_entries_pass(libraries):
    assert compared(*libraries) == []


def test_release_corners_are_the_sample(libraries):
    release, sample = libraries
    tables, _ = tie.read_entries(sample)
    key = ("bistable_test_ff", "D", "CLK", "setup_rising", None, "rise_constraint")
    index_1, index_2, values = tables[key]
    assert (index_1, index_2) == (("0.02", "1.2"), ("0.015", "0.9"))
    assert values == [("1.09", "1.090131"), ("1.09346", "1.093591")]


@pytest.mark.parametrize("which", ["sample", "release"])
def test_one_printed_digit_fails(libraries, which):
    release, sample = libraries
    edited(release if which == "release" else sample, '"1.09346, 1.093591"', '"1.09346, 1.093592"')
    found = compared(release, sample)
    assert len(found) == 1
    assert "setup_rising rise_constraint at (1.2, 0.9)" in found[0]


def test_delay_entry_digit_fails(libraries):
    release, sample = libraries
    edited(sample, '"1.01173, 1.011861, 1.011992, 1.012123"', '"1.01173, 1.011862, 1.011992, 1.012123"')
    found = compared(release, sample)
    assert found == ["bistable_test_ff CLK->Q rising_edge cell_rise at (0.07, 0.003): CI 1.011862, release 1.011861"]


@pytest.mark.parametrize("old, new, name", [
    ('index_1 ("0.02, 1.2");', 'index_1 ("0.02, 1.21");', "index_1"),
    ('index_2 ("0.015, 0.9");', 'index_2 ("0.0150, 0.9");', "index_2"),
])
def test_sample_index_that_differs_fails(libraries, old, new, name):
    release, sample = libraries
    edited(sample, old, new)
    found = compared(release, sample)
    assert len(found) == 1 and f"{name} of the CI library" in found[0]


def test_release_index_that_differs_fails(libraries):
    release, sample = libraries
    edited(release, 'index_1 ("0.01, 0.07, 0.6");', 'index_1 ("0.01, 0.08, 0.6");', count=-1)
    found = compared(release, sample)
    assert found and all("index_1 of the CI library (0.01, 0.07, 0.6)" in line for line in found)


def drop_table(path, name, timing_type):
    text = path.read_text()
    start = text.index(f'timing_type : "{timing_type}";')
    begin = text.index(f"{name} (", start)
    end = text.index("}", begin) + 1
    path.write_text(text[:begin] + text[end:])


@pytest.mark.parametrize("which, says", [("sample", "not in the CI library"), ("release", "not in the release library")])
def test_missing_table_fails(libraries, which, says):
    release, sample = libraries
    drop_table(release if which == "release" else sample, "fall_constraint", "hold_rising")
    found = compared(release, sample)
    assert found == [f"bistable_test_ff CLK->D hold_rising fall_constraint: in the "
                     f"{'release' if which == 'sample' else 'CI'} library, {says}"]


def test_capacitance_digit_fails(libraries):
    release, sample = libraries
    edited(sample, "rise_capacitance : 0.00162;", "rise_capacitance : 0.00163;")
    assert compared(*libraries) == ["bistable_test_ff pin D rise_capacitance: CI 0.00163, release 0.00162"]


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.write_text(path.read_text()[:-40]), "cannot be read"),
    (lambda path: path.write_text(""), "cannot be read|no timing table"),
    (lambda path: edited(path, '"1.09, 1.090131", \\', '"1.09", \\'), "do not match"),
    (lambda path: path.unlink(), "cannot read"),
])
def test_garbled_library_cannot_be_compared(libraries, damage, message):
    release, sample = libraries
    damage(sample)
    with pytest.raises(TieError, match=message):
        tie.read_entries(sample)
