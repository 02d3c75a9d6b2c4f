"""Drift against a stored baseline"""

import copy
import dataclasses
import json
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from bistable import cli, config, drift, provenance, store

ROOT = Path(__file__).resolve().parent.parent
CI_CONFIG = "configs/ci.toml"
RELEASE_CONFIG = "configs/sky130hd_tt.toml"
CI_RESULTS = ROOT / "build" / "results" / "ci"
NETLISTS = ROOT / "build" / "netlists"
FAULT_PATCH = Path(__file__).parent / "faults" / "double_master_inverter.patch"

FLOP = "sky130_fd_sc_hd__dfxbp_1"
CORNER = "tt_025C_1v80"
OTHER_CORNER = "ss_100C_1v60"
MODEL = "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
IDENTITY = ("kind", "pin", "table", "related_pin", "timing_type", "when", "side", "criterion")

# a step just past or just inside a limit, in the unit of the entry
STEP = 1e-6

# the baseline value at which the ps figure and the percentage give the same tolerance
CROSSOVER = drift.TOLERANCE_PS / (drift.TOLERANCE_PCT / 100)


@pytest.fixture(scope="module", autouse=True)
def checkout():
    """Run every test from the checkout, where the configurations name their paths, and never simulate."""
    patcher = pytest.MonkeyPatch()
    patcher.chdir(ROOT)

    def refuse(config, cell, *args, **kwargs):
        raise AssertionError(f"drift tried to simulate {cell}: the results store in {CI_RESULTS} does not hold "
                             f"this run; run `make ci-library`")

    patcher.setattr(drift, "solve", refuse)
    yield
    patcher.undo()


def delay_entry(table="cell_rise", point=(0.01, 0.0005), pin="Q"):
    return drift.Entry(FLOP, "delay", pin, table, point, "CLK", "rising_edge")


def constraint_entry(table="rise_constraint", point=(0.01, 0.01), timing_type="setup_rising"):
    return drift.Entry(FLOP, "constraint", "D", table, point, "CLK", timing_type, criterion="pushout")


def capacitance_entry(key="capacitance", pin="D"):
    return drift.Entry(FLOP, "capacitance", pin, key)


def judged(entry, baseline, now):
    """Whether compare() finds ENTRY drifted from BASELINE to NOW."""
    drifted, _ = drift.compare({entry: baseline}, {entry: now})
    print(f"  {entry.kind} at {baseline:g} {entry.unit} moved by {now - baseline:+.6f}: "
          f"{'drifted' if drifted else 'within'}")
    return bool(drifted)


# Tolerance

def test_tolerance_as_stated():
    assert drift.TOLERANCE_PS == 0.2
    assert drift.TOLERANCE_PCT == 0.1
    print(f"tolerance {drift.TOLERANCE_PS} ps or {drift.TOLERANCE_PCT} %")


@pytest.mark.parametrize("entry", [delay_entry(), constraint_entry()], ids=["delay", "constraint"])
def test_absolute_end_of_the_tolerance(entry):
    baseline = CROSSOVER / 5
    assert drift.TOLERANCE_PCT / 100 * baseline < drift.TOLERANCE_PS
    assert drift.tolerance(entry, baseline) == drift.TOLERANCE_PS
    for sign in (1, -1):
        assert judged(entry, baseline, baseline + sign * (drift.TOLERANCE_PS + STEP))
        assert not judged(entry, baseline, baseline + sign * (drift.TOLERANCE_PS - STEP))


@pytest.mark.parametrize("baseline", [CROSSOVER * 4, -CROSSOVER * 4], ids=["positive", "negative"])
@pytest.mark.parametrize("entry", [delay_entry(), constraint_entry()], ids=["delay", "constraint"])
def test_relative_end_of_the_tolerance(entry, baseline):
    limit = drift.TOLERANCE_PCT / 100 * abs(baseline)
    assert limit > drift.TOLERANCE_PS
    assert drift.tolerance(entry, baseline) == limit
    for sign in (1, -1):
        assert judged(entry, baseline, baseline + sign * (limit + STEP))
        assert not judged(entry, baseline, baseline + sign * (limit - STEP))


def test_capacitance_judged_by_percentage_alone():
    entry = capacitance_entry()
    baseline = CROSSOVER / 50
    limit = drift.TOLERANCE_PCT / 100 * baseline
    assert entry.unit == "fF"
    assert drift.tolerance(entry, baseline) == limit
    assert judged(entry, baseline, baseline + limit + STEP)
    assert not judged(entry, baseline, baseline + limit - STEP)

    # check that the ps floor does not apply
    assert limit < drift.TOLERANCE_PS / 2
    assert judged(entry, baseline, baseline + drift.TOLERANCE_PS / 2)


# Worst difference of an arc and of a table

@pytest.mark.parametrize("reverse", [False, True], ids=["smaller first", "larger first"])
def test_compare_keeps_the_largest_difference_of_an_arc(reverse):
    smaller, larger = delay_entry("cell_rise"), delay_entry("cell_fall")
    baseline = {smaller: 100.0, larger: 100.0}
    now = {smaller: 101.0, larger: 103.0}
    if reverse:
        now = dict(reversed(now.items()))
    _, largest = drift.compare(baseline, now)
    print(f"largest: {largest}")
    assert largest == {(FLOP, larger.arc): (larger, 3.0)}


@pytest.mark.parametrize("reverse", [False, True], ids=["positive first", "negative first"])
def test_compare_takes_the_magnitude_of_a_negative_difference(reverse):
    rising, falling = constraint_entry("rise_constraint"), constraint_entry("fall_constraint")
    baseline = {rising: 100.0, falling: 100.0}
    now = {rising: 102.0, falling: 96.0}
    if reverse:
        now = dict(reversed(now.items()))
    drifted, largest = drift.compare(baseline, now)
    print(f"largest: {largest}")
    assert largest == {(FLOP, falling.arc): (falling, -4.0)}
    assert sorted(item.difference for item in drifted) == [-4.0, 2.0]


@pytest.mark.parametrize("reverse", [False, True], ids=["smaller first", "larger first"])
def test_largest_per_table(reverse):
    first, second, third = (delay_entry(point=(0.01, load)) for load in (0.0005, 0.0013, 0.0034))
    items = [drift.Drifted(first, 100.0, 102.0, 0.5), drift.Drifted(second, 100.0, 103.0, 0.5),
             drift.Drifted(third, 100.0, 95.0, 0.5)]
    if reverse:
        items.reverse()
    largest = drift.largest_per_table(items)
    print(f"largest: {[(item.entry.point, item.difference) for item in largest.values()]}")
    assert list(largest) == [first.group()]
    assert largest[first.group()].entry == third


@pytest.mark.parametrize("reverse", [False, True], ids=["smaller first", "larger first"])
def test_largest_per_table_keeps_tables_apart(reverse):
    rising, falling = delay_entry("cell_rise"), delay_entry("cell_fall")
    items = [drift.Drifted(rising, 100.0, 101.0, 0.5), drift.Drifted(falling, 100.0, 104.0, 0.5)]
    if reverse:
        items.reverse()
    largest = drift.largest_per_table(items)
    print(f"largest: {[(group.table, item.difference) for group, item in largest.items()]}")
    assert {group.table: item.difference for group, item in largest.items()} == {"cell_rise": 1.0,
                                                                                  "cell_fall": 4.0}


# Reading a baseline

def small_baseline():
    """A baseline of one cell and two tables, cut from the committed baseline's provenance and netlist."""
    committed = json.loads((ROOT / "baselines" / f"{CORNER}.json").read_text())
    return {
        "format": drift.FORMAT,
        "written_by": f"bistable drift {CI_CONFIG} --record",
        "kit_corner": CORNER,
        "configuration": committed["configuration"],
        "provenance": committed["provenance"],
        "cells": {
            FLOP: {
                "netlist": committed["cells"][FLOP]["netlist"],
                "arcs": [constraint_entry().arc, capacitance_entry().arc],
                "tables": [
                    {"kind": "constraint", "pin": "D", "table": "rise_constraint", "related_pin": "CLK",
                     "timing_type": "setup_rising", "criterion": "pushout",
                     "points": [[0.01, 0.01], [0.01, 1.5], [1.5, 0.01]], "values": [120.0, 80.0, 260.0]},
                    {"kind": "capacitance", "pin": "D", "table": "capacitance", "points": [[]], "values": [1.83]},
                ],
            },
        },
    }


def write_baseline(path, data, rehash=False):
    if rehash:
        data["provenance"]["hash"] = provenance.digest(data["provenance"]["fields"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def refused(path, words):
    with pytest.raises(drift.DriftError) as caught:
        drift.read_baseline(path)
    print(f"refused: {caught.value}")
    for word in words:
        assert word in str(caught.value)


def test_small_baseline_is_read(tmp_path):
    data = drift.read_baseline(write_baseline(tmp_path / "base.json", small_baseline()))
    entries = drift.baseline_entries(data)
    print(f"{len(entries)} entries read")
    assert len(entries) == 4


def test_missing_baseline(tmp_path):
    refused(tmp_path / "absent.json", ["no baseline", "absent.json"])


@pytest.mark.parametrize("content", ["not a baseline {", "", b"\xff\xfe\x00\x93 baseline"],
                         ids=["text", "empty", "bytes"])
def test_garbled_baseline(content, tmp_path):
    path = tmp_path / "base.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    refused(path, ["garbled"])


def test_truncated_baseline(tmp_path):
    text = write_baseline(tmp_path / "whole.json", small_baseline()).read_text()
    path = tmp_path / "base.json"
    path.write_text(text[:len(text) // 2])
    refused(path, ["cut short"])


def test_baseline_edited_after_recording(tmp_path):
    data = small_baseline()
    data["provenance"]["fields"]["reltol"] = 1e-4
    refused(write_baseline(tmp_path / "base.json", data), ["not the hash of its own fields", "edited"])


def test_baseline_corner_unlike_its_provenance(tmp_path):
    data = small_baseline()
    data["kit_corner"] = OTHER_CORNER
    refused(write_baseline(tmp_path / "base.json", data), ["kit corner", OTHER_CORNER, CORNER])


def test_baseline_with_a_non_finite_value(tmp_path):
    data = small_baseline()
    data["cells"][FLOP]["tables"][0]["values"][1] = float("nan")
    path = write_baseline(tmp_path / "base.json", data)
    assert "NaN" in path.read_text()
    refused(path, [FLOP, "table 0", "not a finite number"])


@pytest.mark.parametrize("side", ["points", "values"])
def test_baseline_with_unequal_points_and_values(side, tmp_path):
    data = small_baseline()
    data["cells"][FLOP]["tables"][0][side].pop()
    refused(write_baseline(tmp_path / "base.json", data), [FLOP, "table 0", "points", "values"])


@pytest.mark.parametrize("point", [[0.01], 0.01, [0.01, "slow"]], ids=["one axis", "bare number", "text axis"])
def test_baseline_with_a_point_that_is_not_a_pair(point, tmp_path):
    data = small_baseline()
    data["cells"][FLOP]["tables"][0]["points"][0] = point
    refused(write_baseline(tmp_path / "base.json", data), [FLOP, "table 0", "point"])


def test_baseline_with_a_point_stored_twice(tmp_path):
    data = small_baseline()
    table = data["cells"][FLOP]["tables"][0]
    table["points"][1] = list(table["points"][0])
    refused(write_baseline(tmp_path / "base.json", data), [FLOP, "table 0", "twice"])


def test_baseline_with_an_edited_netlist(tmp_path):
    data = small_baseline()
    data["cells"][FLOP]["netlist"] = data["cells"][FLOP]["netlist"].replace("l=0.15", "l=0.3", 1)
    refused(write_baseline(tmp_path / "base.json", data), [FLOP, "netlist text", "edited"])


@pytest.mark.parametrize("key, value", [("reltol", 1e-4), ("tmax_ps", 5.0)])
def test_baseline_with_an_edited_configuration(key, value, tmp_path):
    data = small_baseline()
    data["configuration"]["ngspice"][key] = value
    refused(write_baseline(tmp_path / "base.json", data), [f"ngspice.{key}", "edited"])


def test_baseline_without_a_field(tmp_path):
    data = small_baseline()
    del data["provenance"]["fields"]["glitch_pct"]
    refused(write_baseline(tmp_path / "base.json", data, rehash=True), ["lacks glitch_pct"])


# Settings of --set

@pytest.mark.parametrize("text, key", [("run.name=x", "run.name"), ("corner.kit=nokit", "corner.kit"),
                                       ("ngspice.nothing=1", "ngspice.nothing")])
def test_unknown_setting_refused(text, key):
    with pytest.raises(drift.DriftError) as caught:
        drift.parse_setting(text)
    print(f"refused: {caught.value}")
    assert f"--set {key} is not a named provenance field" in str(caught.value)


def test_setting_read_as_a_number():
    key, value = drift.parse_setting("ngspice.reltol=1e-4")
    print(f"{key} = {value!r}")
    assert key == "ngspice.reltol"
    assert isinstance(value, float) and value == 0.0001


def test_setting_read_as_text():
    key, value = drift.parse_setting("ngspice.method=trap")
    print(f"{key} = {value!r}")
    assert (key, value) == ("ngspice.method", "trap")


def test_setting_given_twice_refused():
    with pytest.raises(drift.DriftError, match="given twice") as caught:
        drift.parse_settings(["ngspice.reltol=1e-4", "ngspice.reltol=1e-5"])
    print(f"refused: {caught.value}")


def test_setting_without_a_value_refused():
    with pytest.raises(drift.DriftError, match="is not SECTION.KEY=VALUE") as caught:
        drift.parse_setting("ngspice.reltol")
    print(f"refused: {caught.value}")


# Changed provenance fields

def fields_by_hand():
    folder = "/opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice"
    return {
        "corner": "tt", "section": "tt", "vdd": 1.8, "temperature": 25.0, "kit_corner": CORNER,
        "section_text": "d" * 64,
        "models": {f"{folder}/{MODEL}": "a" * 64, f"{folder}/sky130_fd_pr__pfet_01v8__tt.pm3.spice": "e" * 64},
        "netlists": {f"{FLOP}.spice": "b" * 64},
        "ngspice": "ngspice-45 : Circuit level simulation program", "spinit": "9" * 64, "python": "3.11",
        "method": "gear", "reltol": 1e-3, "abstol": 1e-12,
        "thresholds": {"input_rise": 50.0, "output_rise": 50.0},
        "criterion": "pushout", "pushout_pct": 10.0, "glitch_pct": 10.0,
        "decks": "f" * 64, "method_code": "c" * 64,
        "cells": [FLOP],
        "grids": {FLOP: {"setup_rising": {"constrained": [0.01, 1.5], "related": [0.01, 1.5]}}},
    }


def changed(edit):
    base, now = fields_by_hand(), fields_by_hand()
    edit(now)
    found = drift.changes(base, now)
    print(f"changes: {[(change.name, change.text, change.can_put_back) for change in found]}")
    return found


def test_reltol_change():
    found = changed(lambda fields: fields.update(reltol=1e-4))
    assert [change.name for change in found] == ["reltol"]
    assert found[0].can_put_back


def move_models(fields, folder, new_hash=None):
    fields["models"] = {f"{folder}/{Path(path).name}": new_hash if Path(path).name == MODEL and new_hash else value
                        for path, value in fields["models"].items()}


def test_model_file_changed_in_another_folder():
    found = changed(lambda fields: move_models(fields, "/usr/local/pdk/sky130A/libs.ref/sky130_fd_pr/spice",
                                               "9" * 64))
    assert [change.name for change in found] == [f"model file {MODEL}"]
    assert not found[0].can_put_back


def test_model_files_moved_with_the_same_hash():
    assert changed(lambda fields: move_models(fields, "/usr/local/pdk/sky130A/libs.ref/sky130_fd_pr/spice")) == []


def test_netlist_change():
    found = changed(lambda fields: fields["netlists"].update({f"{FLOP}.spice": "0" * 64}))
    assert [change.name for change in found] == [f"netlist {FLOP}"]


def test_corner_change_is_one_change():
    found = changed(lambda fields: fields.update(kit_corner=OTHER_CORNER, temperature=100.0))
    assert [change.name for change in found] == ["corner"]
    assert CORNER in found[0].text and OTHER_CORNER in found[0].text


def test_method_code_change():
    found = changed(lambda fields: fields.update(method_code="0" * 64))
    assert [change.name for change in found] == ["method code"]
    assert not found[0].can_put_back


def test_layout_fields_are_no_cause():
    def edit(fields):
        fields["cells"] = [FLOP, "sky130_fd_sc_hd__dlxtp_1"]
        fields["grids"][FLOP]["setup_rising"]["related"] = [0.01, 0.5, 1.5]

    assert changed(edit) == []


def test_cause_of_one_change():
    found = changed(lambda fields: fields.update(reltol=1e-4))
    assert drift.causes_of(found) == "reltol"


def test_causes_of_two_fixed_changes():
    def edit(fields):
        move_models(fields, "/opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice", "9" * 64)
        fields["ngspice"] = "ngspice-44 : Circuit level simulation program"

    found = changed(edit)
    assert not any(change.can_put_back for change in found)
    text = drift.causes_of(found)
    print(f"causes: {text}")
    assert text == f"model file {MODEL} + ngspice version together"


# Configuration with settings

def test_setting_applied_to_the_sample(tmp_path):
    sample = config.load(CI_CONFIG)
    variant = drift.with_settings(sample, {"ngspice.reltol": 1e-4}, tmp_path / "config")
    print(f"reltol {variant.options.reltol:g}, sample of {variant.sample_of}")
    assert variant.options.reltol == 1e-4
    assert variant.grids == sample.grids
    assert variant.cells == sample.cells
    assert Path(variant.sample_of).parent == tmp_path / "config"


def test_setting_out_of_range_refused(tmp_path):
    with pytest.raises(drift.DriftError, match="reltol") as caught:
        drift.with_settings(config.load(CI_CONFIG), {"ngspice.reltol": 0.5}, tmp_path / "config")
    print(f"refused: {caught.value}")
    assert "outside its range" in str(caught.value)


def test_release_configuration_taken_as_its_sample(tmp_path):
    release = config.load(RELEASE_CONFIG)
    variant = drift.with_settings(release, {}, tmp_path / "config")
    print(f"{variant.name}: results in {variant.results_dir}")
    assert variant.sample_of is not None
    assert variant.grids == config.sample_grids(release.grids)
    assert Path(variant.results_dir).is_relative_to(tmp_path)
    for cell, classes in variant.grids.items():
        for timing_class, axes in classes.items():
            if "constrained" in axes:
                assert len(axes["constrained"]) == 2 and len(axes["related"]) == 2, (cell, timing_class)


# The check on the CI sample's own results store

@pytest.fixture(scope="module")
def recorded(tmp_path_factory):
    """A baseline recorded from the results store, once for the module."""
    cells = config.load(CI_CONFIG).cells
    missing = [cell for cell in cells if not (CI_RESULTS / f"{cell}.json").is_file()]
    if missing:
        pytest.fail(f"{CI_RESULTS} has no results for {', '.join(missing)}; run `make ci-library` before the tests")

    # take the ngspice version from the store, so that no test starts ngspice, even for --version
    version = store.read(CI_RESULTS / f"{FLOP}.json")["provenance"]["fields"]["ngspice"]
    patcher = pytest.MonkeyPatch()
    patcher.setattr(provenance.ngspice, "version", lambda: version)

    folder = tmp_path_factory.mktemp("drift")
    lines = []

    def log(line):
        print(line)
        lines.append(line)

    path = drift.record(CI_CONFIG, folder / "base.json", netlist_dir=NETLISTS, work_dir=folder / "work", log=log)
    assert lines[0].endswith("values from results store"), lines[0]
    assert lines[-1].startswith("  all: 0 probes in 0 ngspice runs"), lines[-1]
    yield SimpleNamespace(path=path, data=json.loads(path.read_text()), cells=cells)
    patcher.undo()


def run_check(baseline_path, folder):
    """Check the CI sample against BASELINE_PATH, its report in FOLDER; check() prints the report as it goes."""
    report = folder / "r.txt"
    result = drift.check(CI_CONFIG, baseline_path=baseline_path, netlist_dir=NETLISTS, work_dir=folder / "work",
                         report_path=report)
    return result, report


def move_entry(data, kind, shift):
    """Move the first KIND entry of the flop that SHIFT ps carries well past the tolerance; returns the entry."""
    for table in data["cells"][FLOP]["tables"]:
        if table["kind"] != kind:
            continue
        identity = {key: table.get(key) for key in IDENTITY}
        for number, point in enumerate(table["points"]):
            entry = drift.Entry(cell=FLOP, point=tuple(point), **identity)
            baseline = table["values"][number] + shift
            if drift.tolerance(entry, baseline) < abs(shift) / 2:
                table["values"][number] = baseline
                print(f"moved {entry.arc} {entry.table_label} at {entry.point_label} by {shift:+g} ps in the baseline")
                return entry
    raise AssertionError(f"{FLOP} has no {kind} entry that {shift} ps would carry past the tolerance")


def report_line(report, entry, cause):
    lines = [line for line in report.read_text().splitlines()
             if line.startswith(f"{entry.cell} ") and f" {entry.arc} " in line and line.endswith(cause)]
    assert len(lines) == 1, f"no single drift line of {entry.arc} {entry.table_label} in {report}"
    return lines[0]


def test_no_drift_against_its_own_record(recorded, tmp_path):
    result, report = run_check(recorded.path, tmp_path)
    assert result["drifted"] == []
    assert result["changes"] == []
    assert result["sources"] == {cell: "results store" for cell in recorded.cells}
    assert not result["cost"].kinds
    assert "NO DRIFT" in report.read_text()


def test_drift_without_a_changed_field_is_irreproducible(recorded, tmp_path):
    data = copy.deepcopy(recorded.data)
    entry = move_entry(data, "constraint", 3.0)
    path = write_baseline(tmp_path / "base.json", data)
    with pytest.raises(drift.DriftError, match="irreproducible") as caught:
        run_check(path, tmp_path)
    print(f"refused: {caught.value}")
    line = report_line(tmp_path / "r.txt", entry, "irreproducible: no provenance field of this cell changed")
    for text in (entry.table_label, entry.point_label, "-3.000 ps"):
        assert text in line


def test_other_cells_netlist_never_blamed(recorded, tmp_path):
    data = copy.deepcopy(recorded.data)
    other = next(cell for cell in recorded.cells if cell != FLOP)
    data["provenance"]["fields"]["netlists"][f"{other}.spice"] = "0" * 64
    data["cells"][other]["netlist"] = "0"
    entry = move_entry(data, "constraint", 3.0)
    path = write_baseline(tmp_path / "base.json", data, rehash=True)

    # the other cell's netlist text no longer hashes to its field, so the record is refused as edited
    with pytest.raises(drift.DriftError, match="netlist text"):
        run_check(path, tmp_path)

    # with the text and field both of another netlist, a flop drift stays irreproducible
    data["cells"][other]["netlist"] = recorded.data["cells"][FLOP]["netlist"]
    data["provenance"]["fields"]["netlists"][f"{other}.spice"] = \
        recorded.data["provenance"]["fields"]["netlists"][f"{FLOP}.spice"]
    path = write_baseline(tmp_path / "base.json", data, rehash=True)
    with pytest.raises(drift.DriftError, match="irreproducible") as caught:
        run_check(path, tmp_path)
    print(f"refused: {caught.value}")
    report = (tmp_path / "r.txt").read_text()
    assert f"netlist {other}" in report
    report_line(tmp_path / "r.txt", entry, "irreproducible: no provenance field of this cell changed")


def test_drift_named_by_its_one_changed_field(recorded, tmp_path):
    data = copy.deepcopy(recorded.data)
    data["provenance"]["fields"]["reltol"] = 1e-4
    data["configuration"]["ngspice"]["reltol"] = 1e-4
    entry = move_entry(data, "delay", 5.0)
    path = write_baseline(tmp_path / "base.json", data, rehash=True)
    result, report = run_check(path, tmp_path)

    # check the one drifted entry and its cause
    assert [change.name for change in result["changes"]] == ["reltol"]
    assert [item.entry for item in result["drifted"]] == [entry]
    item = result["drifted"][0]
    assert item.causes == "reltol"
    assert item.difference == pytest.approx(-5.0, abs=1e-9)
    assert not result["put_back_cost"].kinds

    # check every column of its report line
    line = report_line(report, entry, "reltol")
    for text in (entry.cell, entry.arc, entry.table_label, entry.point_label, f"{item.baseline:.3f}",
                 f"{item.now:.3f}", "-5.000 ps", f"{item.tolerance:.3f}"):
        assert text in line, text
    assert "DRIFT: 1 entries of 1 arcs" in report.read_text()


# each provenance field as the baseline would hold it had the run used another value, with the cause it must name
FIELD_CHANGES = [
    ("ngspice.method", "trap", "method"), ("ngspice.abstol", 1e-13, "abstol"), ("ngspice.tstep_ps", 20.0, "tstep"),
    ("ngspice.tmax_ps", 20.0, "tmax"), ("ngspice.delay_tmax_ps", 1.0, "delay_tmax"),
    ("criteria.table", "pass_fail", "criterion"), ("criteria.pushout_pct", 20.0, "pushout_pct"),
    ("criteria.glitch_pct", 20.0, "glitch_pct"), ("criteria.constraint_load_ff", 5.0, "constraint_load"),
    ("criteria.capacitance_transition_ns", 0.2, "capacitance_transition"),
    ("search.window_ps", [-900.0, 1200.0], "window"), ("search.resolution_ps", 0.2, "resolution"),
    ("search.widen_count", 6, "widen_count"), ("search.max_rounds", 30, "max_rounds"),
    ("search.warm_window_ps", 3.0, "warm_window"), ("search.batch_size", 8, "batch_size"),
    ("corner.temperature", 100.0, "corner"),
]


@pytest.mark.parametrize("key, value, cause", FIELD_CHANGES, ids=[key for key, _, _ in FIELD_CHANGES])
def test_each_changed_field_named(recorded, tmp_path, key, value, cause):
    data = copy.deepcopy(recorded.data)
    section, name = key.split(".")
    data["configuration"][section][name] = value
    field_name, scale = drift.CONFIGURATION_FIELDS[key]
    data["provenance"]["fields"][field_name] = [item * scale for item in value] if isinstance(value, list) \
        else value * scale if scale != 1 else value
    if cause == "corner":
        data["kit_corner"] = data["provenance"]["fields"]["kit_corner"] = "tt_100C_1v80"
    entry = move_entry(data, "constraint", 4.0)
    path = write_baseline(tmp_path / "base.json", data, rehash=True)
    result, report = run_check(path, tmp_path)
    print(f"{key} = {value!r}: changes {[change.text for change in result['changes']]}")
    assert [change.name for change in result["changes"]] == [cause]
    assert [(item.entry, item.causes) for item in result["drifted"]] == [(entry, cause)]


@pytest.mark.parametrize("field, cause", [("ngspice", "ngspice version"), ("spinit", "ngspice spinit"),
                                          ("python", "Python version"), ("decks", "deck templates"),
                                          ("thresholds", "thresholds")])
def test_each_fixed_field_named(recorded, tmp_path, field, cause):
    data = copy.deepcopy(recorded.data)
    fields = data["provenance"]["fields"]
    if field == "thresholds":
        fields["thresholds"] = dict(fields["thresholds"], input_rise=40.0)
    else:
        fields[field] = "0" * 64
    entry = move_entry(data, "delay", 4.0)
    path = write_baseline(tmp_path / "base.json", data, rehash=True)
    result, report = run_check(path, tmp_path)
    assert [(item.entry, item.causes) for item in result["drifted"]] == [(entry, cause)]
    assert not result["changes"][0].can_put_back


def test_baseline_without_a_library_cell(recorded, tmp_path):
    data = copy.deepcopy(recorded.data)
    cell = recorded.cells[-1]
    del data["cells"][cell]
    with pytest.raises(drift.DriftError, match="lacks the library cell") as caught:
        run_check(write_baseline(tmp_path / "base.json", data), tmp_path)
    print(f"refused: {caught.value}")
    assert cell in str(caught.value)


def test_baseline_without_an_arc(recorded, tmp_path):
    data = copy.deepcopy(recorded.data)
    label = data["cells"][FLOP]["arcs"].pop(0)
    with pytest.raises(drift.DriftError) as caught:
        run_check(write_baseline(tmp_path / "base.json", data), tmp_path)
    print(f"refused: {caught.value}")
    assert f"lacks {label} of {FLOP}" in str(caught.value)


def test_default_baseline_of_another_corner(recorded, tmp_path, monkeypatch):
    data = copy.deepcopy(recorded.data)
    data["kit_corner"] = OTHER_CORNER
    data["provenance"]["fields"]["kit_corner"] = OTHER_CORNER
    write_baseline(tmp_path / "baselines" / f"{CORNER}.json", data, rehash=True)
    monkeypatch.setattr(drift, "BASELINES", tmp_path / "baselines")
    with pytest.raises(drift.DriftError) as caught:
        run_check(None, tmp_path)
    print(f"refused: {caught.value}")
    assert f"is the baseline of corner {OTHER_CORNER}" in str(caught.value)
    assert "--baseline" in str(caught.value)


def test_no_baseline_at_the_default_path(recorded, tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "BASELINES", tmp_path / "baselines")
    with pytest.raises(drift.DriftError) as caught:
        run_check(None, tmp_path)
    print(f"refused: {caught.value}")
    assert str(tmp_path / "baselines" / f"{CORNER}.json") in str(caught.value)
    assert "--record" in str(caught.value)


def test_changed_method_asks_for_a_new_record(recorded, tmp_path):
    data = copy.deepcopy(recorded.data)
    data["provenance"]["fields"]["method_code"] = "0" * 64
    entry = move_entry(data, "constraint", 3.0)
    result, report = run_check(write_baseline(tmp_path / "base.json", data, rehash=True), tmp_path)
    assert [change.name for change in result["changes"]] == ["method code"]
    assert [item.entry for item in result["drifted"]] == [entry]
    assert "--record" in result["drifted"][0].causes
    assert "--record" in report_line(report, entry, "--record")


def test_command_line_refuses_a_field_it_does_not_name(recorded, tmp_path, capsys):
    status = cli.main(["drift", CI_CONFIG, "--set", "run.name=x", "--work", str(tmp_path / "work"),
                       "--report", str(tmp_path / "r.txt")])
    err = capsys.readouterr().err
    print(f"status {status}: {err.strip()}")
    assert status == 2
    assert "run.name" in err
    assert not (tmp_path / "r.txt").exists()


def test_command_line_record_takes_no_setting(recorded, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(drift, "BASELINES", tmp_path / "baselines")
    status = cli.main(["drift", CI_CONFIG, "--record", "--set", "ngspice.reltol=1e-4", "--work",
                       str(tmp_path / "work")])
    err = capsys.readouterr().err
    print(f"status {status}: {err.strip()}")
    assert status == 2
    assert "--record" in err and "--set" in err
    assert not (tmp_path / "baselines").exists()


# Entries of a results record

def test_entries_of_a_stored_flop():
    path = CI_RESULTS / f"{FLOP}.json"
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run `make ci-library` before the tests")
    data = store.read(path)
    entries = drift.record_entries(data)
    constraints = {entry: value for entry, value in entries.items() if entry.kind == "constraint"}
    print(f"{len(entries)} entries, {len(constraints)} constraint entries")

    # compare every constraint entry with its stored value in ns
    arcs = {arc["timing_type"]: arc for arc in data["timing"] if arc["kind"] == "constraint"}
    expected = sum(len(arc["index_1"]) * len(arc["index_2"]) * len(tables) for arc in arcs.values()
                   for tables in arc["criteria"].values())
    assert len(constraints) == expected
    for entry, value in constraints.items():
        arc = arcs[entry.timing_type]
        row, column = arc["index_1"].index(entry.point[0]), arc["index_2"].index(entry.point[1])
        assert value == arc["criteria"][entry.criterion][entry.table][row][column] * 1000
        assert entry.unit == "ps"

    # check that both criteria are present at every point
    by_criterion = {}
    for entry in constraints:
        by_criterion.setdefault(entry.criterion, set()).add(dataclasses.replace(entry, criterion=None))
    assert sorted(by_criterion) == sorted(store.CRITERIA)
    assert by_criterion["pushout"] == by_criterion["pass_fail"]

    # check the pin capacitances in fF
    inputs = [pin for pin in data["pins"] if pin["direction"] == "input"]
    assert inputs
    for pin in inputs:
        for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
            entry = drift.Entry(FLOP, "capacitance", pin["name"], key)
            assert entry.unit == "fF"
            assert entries[entry] == pin[key] * 1000
            assert 0.1 < entries[entry] < 100.0, (pin["name"], key, entries[entry])


# Planted netlist fault

def test_double_master_inverter_patch(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    netlist_path = NETLISTS / f"{FLOP}.spice"
    if not netlist_path.is_file():
        pytest.fail(f"{netlist_path} does not exist; run `make ci-library` before the tests")

    # patch a copy of the package
    shutil.copytree(ROOT / "bistable", tmp_path / "bistable", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run([patch, "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(FAULT_PATCH)],
                            capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "double_master_inverter.patch no longer applies to bistable/netlist.py"
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, \
        "double_master_inverter.patch applies only with an offset or fuzz"

    # run the patched line edit over the netlist in a process of its own
    script = ("import json, sys; from bistable import netlist; "
              "lines = open(sys.argv[1]).read().splitlines(); "
              "print(json.dumps([netlist.__file__, [netlist._double_master_inverter(line) for line in lines]]))")
    done = subprocess.run([sys.executable, "-c", script, str(netlist_path)], capture_output=True, text=True,
                          cwd=tmp_path, env={"PYTHONPATH": str(tmp_path)}, check=False)
    assert done.returncode == 0, done.stderr
    module, edited = json.loads(done.stdout)
    assert Path(module).is_relative_to(tmp_path), module
    original = netlist_path.read_text().splitlines()
    assert len(edited) == len(original)

    # check the two devices of the master inverter and nothing else
    moved = [(before, after) for before, after in zip(original, edited) if before != after]
    for before, after in moved:
        print(f"  {before}\n  -> {after}")
    assert sorted(before.split()[0] for before, _ in moved) == ["X11", "X8"]
    for before, after in moved:
        words, new_words = before.split(), after.split()
        assert words[1] == "a_634_159#" and words[2] == "a_466_413#"
        assert len(words) == len(new_words)
        differing = [(old, new) for old, new in zip(words, new_words) if old != new]
        assert differing == [("l=0.15", "l=0.3")]
        assert after == before.replace(" l=0.15", " l=0.3")


# Planted tolerance fault

def test_widen_drift_tolerance_patch(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    shutil.copytree(ROOT / "bistable", tmp_path / "bistable", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run([patch, "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i",
                             str(Path(__file__).parent / "faults" / "widen_drift_tolerance.patch")],
                            capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "widen_drift_tolerance.patch no longer applies to bistable/drift.py"
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, \
        "widen_drift_tolerance.patch applies only with an offset or fuzz"

    # read the patched figures in a process of its own
    script = "from bistable import drift; print(drift.TOLERANCE_PS, drift.TOLERANCE_PCT)"
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=tmp_path,
                          env={"PYTHONPATH": str(tmp_path)}, check=False)
    assert done.returncode == 0, done.stderr
    print(f"patched tolerance: {done.stdout.strip()}")
    assert [float(word) for word in done.stdout.split()] == [5.0, 2.0]
