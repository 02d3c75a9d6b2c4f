"""Results store: one reader and writer, and the checks of a stored run against the checkout"""

import copy
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from bistable import arcs, cli, config, kitcompare, netlist, provenance, store

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FLOP = CASES / "liberty" / "ff.json"
LATCH = CASES / "liberty" / "latch.json"
OTHER_RUN = CASES / "liberty" / "ff_other_run.json"
CLOCK_GATE = CASES / "liberty" / "clock_gate.json"
RESET = CASES / "liberty" / "reset.json"
CELL = "sky130_fd_sc_hd__dfxbp_1"
GATE_CELL = "sky130_fd_sc_hd__dlclkp_2"
RESET_CELL = "sky130_fd_sc_hd__dfrtp_4"

# the CI sample's own results store, written by `make ci-library` before the tests run
CI_RESULTS = ROOT / "build" / "results" / "ci"


def stored(path, data):
    path.write_text(json.dumps(data))
    return path


def rehashed(data):
    """DATA with a provenance hash that matches its fields again, as a run with those fields would write it."""
    data["provenance"]["hash"] = provenance.digest(data["provenance"]["fields"])
    return data


# The file on its own

def test_read_a_stored_cell():
    data = store.read(FLOP)
    assert data["cell"] == "bistable_test_ff"
    assert provenance.digest(data["provenance"]["fields"]) == data["provenance"]["hash"]


def test_replaced_hash(tmp_path):
    data = json.loads(FLOP.read_text())
    data["provenance"]["hash"] = "0" * 64
    with pytest.raises(store.StoreError, match="is not the hash of its own fields"):
        store.read(stored(tmp_path / "ff.json", data))


def test_edited_field(tmp_path):
    data = json.loads(FLOP.read_text())
    data["provenance"]["fields"]["store"] = "edited"
    with pytest.raises(store.StoreError, match="the file was edited after its run"):
        store.read(stored(tmp_path / "ff.json", data))


def test_corner_unlike_its_run(tmp_path):
    data = json.loads(FLOP.read_text())
    data["corner"] = "ff"
    with pytest.raises(store.StoreError, match="corner 'ff', but its run was at corner 'tt'"):
        store.read(stored(tmp_path / "ff.json", data))


def test_arc_stored_twice(tmp_path):
    data = json.loads(FLOP.read_text())
    data["timing"].append(copy.deepcopy(data["timing"][-1]))
    with pytest.raises(store.StoreError, match="is stored twice"):
        store.read(stored(tmp_path / "ff.json", data))


def test_non_finite_entry(tmp_path):
    data = json.loads(FLOP.read_text())
    arc = next(arc for arc in data["timing"] if arc["kind"] == "constraint")
    arc["tables"]["rise_constraint"][0][0] = float("nan")
    with pytest.raises(store.StoreError, match="not a finite number"):
        store.read(stored(tmp_path / "ff.json", data))


@pytest.mark.parametrize("text, message", [("", "not valid JSON"), ("[1, 2]", "does not hold a JSON object"),
                                           ('{"format": 2}', "results format 2, expected 1")])
def test_garbled_file(text, message, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(store.StoreError, match=message):
        store.read(path)


def test_missing_file(tmp_path):
    with pytest.raises(store.StoreError, match="cannot read results file"):
        store.read(tmp_path / "absent.json")


def test_write_and_read_back(tmp_path):
    data = store.read(FLOP)
    path = store.write(tmp_path / "results" / "ff.json", data)
    assert store.read(path) == data
    assert [p.name for p in path.parent.iterdir()] == ["ff.json"]


def test_write_refuses_what_read_refuses(tmp_path):
    data = json.loads(FLOP.read_text())
    data["provenance"]["fields"]["store"] = "edited"
    with pytest.raises(store.StoreError, match="not the hash of its own fields"):
        store.write(tmp_path / "results" / "ff.json", data)
    assert not (tmp_path / "results").exists()


@pytest.mark.parametrize("order", [(FLOP, OTHER_RUN), (OTHER_RUN, FLOP)], ids=["flop first", "other run first"])
def test_cells_of_different_runs(order):
    with pytest.raises(store.StoreError, match="results of different runs") as caught:
        store.read_many(order)
    assert "bistable_test_ff " in str(caught.value) and "bistable_test_ff_other " in str(caught.value)


def test_cells_of_one_run_in_the_order_asked():
    cells = store.read_many([FLOP, LATCH], cells=["bistable_test_latch", "bistable_test_ff"])
    assert [data["cell"] for data in cells] == ["bistable_test_latch", "bistable_test_ff"]


# A real store of the CI sample against the run that is asked for

def sample_run(tmp_path, release_edit=None):
    """A release configuration and its CI sample with their own folders under TMP_PATH; returns the sample's path."""
    release = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    missing = [cell for cell in release.cells if not (CI_RESULTS / f"{cell}.json").is_file()]
    if missing:
        pytest.fail(f"{CI_RESULTS} has no results for {', '.join(missing)}; run `make ci-library` before the tests")
    text = (ROOT / "configs" / "sky130hd_tt.toml").read_text()
    text = text.replace('lib_dir = "build/lib/tt"', f'lib_dir = "{tmp_path}/release/lib"')
    text = text.replace('results_dir = "build/results/tt"', f'results_dir = "{tmp_path}/release/results"')
    if release_edit:
        old, new = release_edit
        assert old in text, old
        text = text.replace(old, new, 1)
    (tmp_path / "release.toml").write_text(text)
    (tmp_path / "results").mkdir()
    for cell in release.cells:
        shutil.copy(CI_RESULTS / f"{cell}.json", tmp_path / "results" / f"{cell}.json")
    sample = tmp_path / "ci.toml"
    sample.write_text(f'[run]\nname = "ci"\nlibrary = "bistable_ci"\nlib_dir = "{tmp_path}/lib"\n'
                      f'results_dir = "{tmp_path}/results"\nsample_of = "{tmp_path}/release.toml"\n')
    return sample


def write_liberty(sample, capsys):
    """Run `bistable liberty` on SAMPLE; returns its exit status and what it printed on stderr."""
    status = cli.main(["liberty", str(sample), "--netlists", str(ROOT / "build" / "netlists")])
    err = capsys.readouterr().err
    print(err.strip())
    return status, err


def edit_store(tmp_path, edit, cells=(CELL,)):
    for cell in cells:
        path = tmp_path / "results" / f"{cell}.json"
        data = json.loads(path.read_text())
        edit(data)
        path.write_text(json.dumps(data))


def test_ci_store_writes_its_library(tmp_path, capsys):
    sample = sample_run(tmp_path)
    status, err = write_liberty(sample, capsys)
    assert status == 0, err
    assert (tmp_path / "lib" / "bistable_ci.lib").is_file()
    text = (tmp_path / "lib" / "bistable_ci.lib").read_text()
    written = re.findall(r'^    cell \("([^"]+)"\)', text, re.MULTILINE)
    assert written == list(config.load(ROOT / "configs" / "sky130hd_tt.toml").cells)
    print(f"wrote {', '.join(written)}")
    assert (tmp_path / "lib" / "bistable_ci.provenance.json").is_file()


def drop_hold(data):
    data["timing"] = [arc for arc in data["timing"] if arc["timing_type"] != "hold_rising"]


def drop_q_n(data):
    data["pins"] = [pin for pin in data["pins"] if pin["name"] != "Q_N"]
    data["timing"] = [arc for arc in data["timing"] if arc["pin"] != "Q_N"]


def corner_ff(data):
    data["corner"] = "ff"
    data["provenance"]["fields"]["corner"] = "ff"
    rehashed(data)


def replace_hash(data):
    data["provenance"]["hash"] = provenance.digest({"corner": "tt"})


def only_corner_ff(data):
    data["corner"] = "ff"


def older_code(data):
    data["provenance"]["fields"]["method_code"] = "0" * 64
    rehashed(data)


def rise_table_only(data):
    arc = next(arc for arc in data["timing"] if arc["timing_type"] == "setup_rising")
    del arc["tables"]["fall_constraint"]
    del arc["criteria"]["pushout"]["fall_constraint"]
    del arc["criteria"]["pass_fail"]["fall_constraint"]


def pass_fail_written(data):
    arc = next(arc for arc in data["timing"] if arc["timing_type"] == "setup_rising")
    arc["tables"] = arc["criteria"]["pass_fail"]


def drop_pwell(data):
    data["pg_pins"] = [pin for pin in data["pg_pins"] if pin[0] != "VNB"]


TAMPERED = {
    "pg_pin VNB removed": (drop_pwell, "pg_pins .* are not the cell's"),
    "hash replaced": (replace_hash, "is not the hash of its own fields"),
    "corner changed to ff": (only_corner_ff, "corner 'ff', but its run was at corner 'tt'"),
    "an ff run": (corner_ff, "results at corner 'ff', the configuration is at 'tt'"),
    "hold arcs removed": (drop_hold, "lacks constraint arc CLK->D hold_rising"),
    "pin Q_N and its arcs removed": (drop_q_n, "pins .* are not the cell's"),
    "older method code": (older_code, "method_code: stored \"0000"),
    "one table of an arc removed": (rise_table_only, "holds tables \\['rise_constraint'\\]"),
    "tables of the other criterion": (pass_fail_written, "writes tables that are not its pushout criterion's"),
}


# edits that make another run, applied to every cell's file so that the cells still share one run
RUN_WIDE = ("an ff run", "older method code")


@pytest.mark.parametrize("case", sorted(TAMPERED))
def test_tampered_ci_store(case, tmp_path, capsys):
    edit, message = TAMPERED[case]
    sample = sample_run(tmp_path)
    cells = config.load(ROOT / "configs" / "sky130hd_tt.toml").cells if case in RUN_WIDE else (CELL,)
    edit_store(tmp_path, edit, cells)
    status, err = write_liberty(sample, capsys)
    assert status == 2
    assert re.search(message, err), err
    assert not (tmp_path / "lib").exists(), "a failed run left its library folder behind"


GATE_TAMPERED = {
    "out pin attribute dropped": (
        lambda data: next(pin for pin in data["pins"] if pin["name"] == "GCLK")["attributes"].pop("clock_gate_out_pin"),
        "pin attributes .* are not the cell's"),
    "not a clock gate": (lambda data: data.pop("attributes"), "cell attributes \\{\\} are not the cell's"),
    "ff storage": (lambda data: data["storage"].update(group="ff"), "storage group .* is not the cell's"),
}


@pytest.mark.parametrize("case", sorted(GATE_TAMPERED))
def test_tampered_clock_gate_in_the_ci_store(case, tmp_path, capsys):
    edit, message = GATE_TAMPERED[case]
    sample = sample_run(tmp_path)
    edit_store(tmp_path, edit, (GATE_CELL,))
    status, err = write_liberty(sample, capsys)
    assert status == 2
    assert re.search(message, err), err
    assert GATE_CELL in err
    assert not (tmp_path / "lib").exists()


OLDER_CONFIGURATION = {
    "P 25 %": (("pushout_pct = 10.0", "pushout_pct = 25.0"), r"pushout_pct: stored 10\.0, now 25\.0"),
    "G 20 %": (("glitch_pct = 10.0", "glitch_pct = 20.0"), r"glitch_pct: stored 10\.0, now 20\.0"),
    "another grid": (("constrained = [0.01, 0.040625", "constrained = [0.02, 0.040625"),
                     r"grids.sky130_fd_sc_hd__dfxbp_1.setup_rising.constrained: stored \[0.01, 1.5\], now \[0.02, 1.5\]"),
    "pass-fail written": (('table = "pushout"', 'table = "pass_fail"'), r"criterion: stored \"pushout\""),
    "another tmax": (("tmax_ps = 10.0", "tmax_ps = 5.0"), r"tmax: stored 1e-11, now 5e-12"),
}


@pytest.mark.parametrize("case", sorted(OLDER_CONFIGURATION))
def test_ci_store_of_another_configuration(case, tmp_path, capsys):
    edit, message = OLDER_CONFIGURATION[case]
    sample = sample_run(tmp_path, edit)
    status, err = write_liberty(sample, capsys)
    assert status == 2
    assert re.search(message, err), err
    assert "results of another run than" in err
    assert not (tmp_path / "lib").exists()


def test_kitcompare_reads_through_the_store(tmp_path):
    data = json.loads(FLOP.read_text())
    data["provenance"]["hash"] = "0" * 64
    with pytest.raises(kitcompare.KitCompareError, match="is not the hash of its own fields"):
        kitcompare.library_arcs([stored(tmp_path / "ff.json", data)])
    assert ("bistable_test_ff", "CLK-D", "setup_rising", "rise_constraint") in kitcompare.library_arcs([FLOP])


@pytest.mark.parametrize("value", ["nan", "inf", "1e400"])
def test_ci_store_with_a_non_finite_derate(value, tmp_path, capsys):
    shipped = config.load(ROOT / "configs" / "sky130hd_tt.toml").corner.liberty_header
    header = tmp_path / "header.lib"
    header.write_text(re.sub(r"slew_derate_from_library : [0-9.]+;", f"slew_derate_from_library : {value};",
                             shipped.read_text()[:200000], count=1))
    sample = sample_run(tmp_path, ("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", str(header)))
    status, err = write_liberty(sample, capsys)
    assert status == 2
    assert re.search(r"slew_derate_from_library is (nan|inf), not a finite number", err), err
    assert not (tmp_path / "lib").exists()


# Clock gates, latches and what the store takes from them

def test_read_a_stored_clock_gate():
    data = store.read(CLOCK_GATE)
    assert data["storage"]["group"] == "statetable"
    internal = next(pin for pin in data["pins"] if pin["direction"] == "internal")
    assert internal["name"] == "M0" and "capacitance" not in internal
    print(f"read {data['cell']} with pins {[pin['name'] for pin in data['pins']]}")


def with_storage_group(data):
    data["storage"]["group"] = "flipflop"


def with_bidirectional_pin(data):
    data["pins"][1]["direction"] = "bidirectional"


def with_numeric_pin_attribute(data):
    data["pins"][0]["attributes"]["clock_gate_clock_pin"] = 1


def with_listed_pin_attribute(data):
    data["pins"][2]["attributes"]["state_function"] = ["CLK", "M0"]


def with_null_pin_attribute(data):
    data["pins"][3]["attributes"]["internal_node"] = None


def with_pin_attributes_as_list(data):
    data["pins"][3]["attributes"] = [["internal_node", "M0"]]


def with_boolean_cell_attribute(data):
    data["attributes"]["clock_gating_integrated_cell"] = True


def without_input_capacitance(data):
    del data["pins"][1]["capacitance"]


def without_inout_capacitance(data):
    data["pins"][3]["direction"] = "inout"


REFUSED = {
    "storage group flipflop": (with_storage_group, "storage group must be one of ff, latch, statetable"),
    "pin direction bidirectional": (with_bidirectional_pin, "has no direction"),
    "pin attribute 1": (with_numeric_pin_attribute, "pin CLK attributes must map names to text or true/false"),
    "pin attribute list": (with_listed_pin_attribute, "pin GCLK attributes must map names to text or true/false"),
    "pin attribute null": (with_null_pin_attribute, "pin M0 attributes must map names to text or true/false"),
    "pin attributes not a map": (with_pin_attributes_as_list, "pin M0 attributes must map"),
    "cell attribute true": (with_boolean_cell_attribute, "cell attributes must map names to text"),
    "input pin without capacitance": (without_input_capacitance, "input pin GATE lacks capacitance"),
    "inout pin without capacitance": (without_inout_capacitance, "input pin M0 lacks capacitance"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_clock_gate_store_refused(case, tmp_path):
    edit, message = REFUSED[case]
    data = json.loads(CLOCK_GATE.read_text())
    edit(data)
    with pytest.raises(store.StoreError, match=message) as caught:
        store.read(stored(tmp_path / "clock_gate.json", data))
    print(caught.value)


@pytest.mark.parametrize("group", ["ff", "latch", "statetable"])
def test_every_storage_group_is_taken(group, tmp_path):
    data = json.loads(CLOCK_GATE.read_text())
    data["storage"]["group"] = group
    assert store.read(stored(tmp_path / "clock_gate.json", data))["storage"]["group"] == group
    print(f"storage group {group} taken")


def test_output_and_internal_pins_need_no_capacitance(tmp_path):
    data = json.loads(LATCH.read_text())
    data["pins"].append({"name": "IQ", "direction": "internal"})
    assert [pin["direction"] for pin in store.read(stored(tmp_path / "latch.json", data))["pins"]] == [
        "input", "input", "output", "internal"]
    print("output Q and internal IQ taken without capacitance")


@pytest.fixture(scope="module")
def release_fields():
    run = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    return run, provenance.run_fields(run, ROOT / "build" / "netlists")


def clock_gate_record(run, fields):
    """A dlclkp_2 record on the release grids, as a run with FIELDS would store it, with made-up entries."""
    spec = arcs.cell_spec(GATE_CELL)
    data = json.loads(CLOCK_GATE.read_text())
    data["cell"] = GATE_CELL
    data["provenance"] = {"fields": json.loads(json.dumps(fields))}
    rehashed(data)
    data["pg_pins"] = netlist.pg_pins(spec.ports)
    for arc in data["timing"]:
        if arc["kind"] == "delay":
            grid = run.grid(GATE_CELL, arc["timing_type"])
            arc["index_1"], arc["index_2"] = list(grid["transition"]), [value / 1000 for value in grid["load_ff"]]
        else:
            grid = run.grid(GATE_CELL, arc["timing_type"])
            arc["index_1"], arc["index_2"] = list(grid["constrained"]), list(grid["related"])
        shape = [[0.05 + 0.01 * row + 0.001 * column for column in range(len(arc["index_2"]))]
                 for row in range(len(arc["index_1"]))]
        arc["tables"] = {name: copy.deepcopy(shape) for name in arc["tables"]}
        if arc["kind"] == "constraint":
            arc["criteria"] = {"pushout": copy.deepcopy(arc["tables"]),
                               "pass_fail": {name: [[v - 0.004 for v in row] for row in table]
                                             for name, table in arc["tables"].items()}}
    return data


def other_enable_pin(data):
    next(pin for pin in data["pins"] if pin["name"] == "GATE")["attributes"] = {}


def clock_gate_negedge(data):
    data["attributes"]["clock_gating_integrated_cell"] = "latch_negedge"


def no_cell_attributes(data):
    del data["attributes"]


def other_state_table(data):
    data["storage"]["attributes"]["table"] = "L L : - : L, L H : - : H"


def no_internal_pin(data):
    data["pins"] = [pin for pin in data["pins"] if pin["name"] != "M0"]


def other_state_function(data):
    next(pin for pin in data["pins"] if pin["name"] == "GCLK")["attributes"]["state_function"] = "(CLK|M0)"


NOT_THE_CELLS = {
    "enable pin attribute dropped": (other_enable_pin, "pin attributes .* are not the cell's"),
    "state function changed": (other_state_function, "pin attributes .* are not the cell's"),
    "negative edge clock gate": (clock_gate_negedge, "cell attributes .* are not the cell's"),
    "cell attributes dropped": (no_cell_attributes, "cell attributes \\{\\} are not the cell's"),
    "state table changed": (other_state_table, "storage group .* is not the cell's"),
    "internal pin dropped": (no_internal_pin, "pins .* are not the cell's"),
}


def test_clock_gate_record_of_the_run(release_fields, tmp_path):
    run, fields = release_fields
    data = clock_gate_record(run, fields)
    path = stored(tmp_path / f"{GATE_CELL}.json", data)
    store.check_run(store.read(path), run, fields, path)
    print(f"{GATE_CELL} record with {len(data['timing'])} arcs matches its kind")


@pytest.mark.parametrize("case", sorted(NOT_THE_CELLS))
def test_clock_gate_record_unlike_its_kind(case, release_fields, tmp_path):
    run, fields = release_fields
    edit, message = NOT_THE_CELLS[case]
    data = clock_gate_record(run, fields)
    edit(data)
    path = stored(tmp_path / f"{GATE_CELL}.json", data)
    with pytest.raises(store.StoreError, match=message) as caught:
        store.check_run(store.read(path), run, fields, path)
    print(caught.value)


# A reset flop's record against a run of its own

RESET_GRIDS = """
[grids.sky130_fd_sc_hd__dfrtp_4.setup_rising]
constrained = [0.01, 0.5, 1.5]
related = [0.01, 0.5, 1.5]

[grids.sky130_fd_sc_hd__dfrtp_4.hold_rising]
constrained = [0.01, 0.5, 1.5]
related = [0.01, 0.5, 1.5]

[grids.sky130_fd_sc_hd__dfrtp_4.recovery_rising]
constrained = [0.01, 0.5, 1.5]
related = [0.01, 0.5, 1.5]

[grids.sky130_fd_sc_hd__dfrtp_4.removal_rising]
constrained = [0.01, 0.5, 1.5]
related = [0.01, 0.5, 1.5]

[grids.sky130_fd_sc_hd__dfrtp_4.rising_edge]
transition = [0.01, 0.1, 1.5]
load_ff = [0.5, 5.0, 50.0]

[grids.sky130_fd_sc_hd__dfrtp_4.clear]
transition = [0.01, 0.1, 1.5]
load_ff = [0.5, 5.0, 50.0]
"""


def reset_run(tmp_path, edit=None):
    """A dfrtp_4 run on the grids of reset.json under TMP_PATH, and its stored record; returns the config path."""
    text = (ROOT / "configs" / "sky130hd_tt.toml").read_text()
    text = text[:text.index("\n[grids.")] + "\n" + RESET_GRIDS
    for old, new in (('name = "sky130hd_tt"', 'name = "reset_test"'),
                     ('library = "bistable_tt"', 'library = "bistable_reset_test"'),
                     ('lib_dir = "build/lib/tt"', f'lib_dir = "{tmp_path}/lib"'),
                     ('results_dir = "build/results/tt"', f'results_dir = "{tmp_path}/results"')):
        assert old in text, old
        text = text.replace(old, new, 1)
    text = re.sub(r"^cells = .*$", f'cells = ["{RESET_CELL}"]', text, count=1, flags=re.MULTILINE)
    path = tmp_path / "reset.toml"
    path.write_text(text)

    # store reset.json as the run's own record of dfrtp_4
    run = config.load(path)
    data = json.loads(RESET.read_text())
    data["cell"] = RESET_CELL
    data["provenance"] = {"fields": json.loads(json.dumps(provenance.run_fields(run, ROOT / "build" / "netlists")))}
    if edit:
        edit(data)
    rehashed(data)
    run.results_dir.mkdir(parents=True)
    stored(run.results_dir / f"{RESET_CELL}.json", data)
    return path


def reset_arc(data, timing_type):
    return next(arc for arc in data["timing"] if arc["timing_type"] == timing_type)


def test_read_a_stored_reset_flop():
    data = store.read(RESET)
    assert data["storage"]["attributes"]["clear"] == "!RESET_B"
    assert sorted(reset_arc(data, "recovery_rising")["tables"]) == ["rise_constraint"]
    assert sorted(reset_arc(data, "clear")["tables"]) == ["cell_fall", "fall_transition"]
    assert [cell["cell"] for cell in store.read_many([FLOP, RESET])] == ["bistable_test_ff", "bistable_test_reset_ff"]
    print(f"read {data['cell']} with {len(data['timing'])} arcs, in one run with {FLOP.name}")


def test_reset_record_of_the_run(tmp_path, capsys):
    path = reset_run(tmp_path)
    run = config.load(path)
    data, = store.read_run(run, ROOT / "build" / "netlists")
    assert data["cell"] == RESET_CELL
    print(f"{RESET_CELL} record with {len(data['timing'])} arcs matches its kind")

    # write its library as `bistable liberty` does
    status, err = write_liberty(path, capsys)
    assert status == 0, err
    text = (tmp_path / "lib" / "bistable_reset_test.lib").read_text()
    assert 'clear : "!RESET_B";' in text
    assert text.count('timing_type : "recovery_rising";') == 1 and text.count('timing_type : "clear";') == 1


def recovery_with_fall_table(data):
    arc = reset_arc(data, "recovery_rising")
    for tables in (arc["tables"], arc["criteria"]["pushout"], arc["criteria"]["pass_fail"]):
        tables["fall_constraint"] = copy.deepcopy(tables["rise_constraint"])


def removal_with_fall_table(data):
    arc = reset_arc(data, "removal_rising")
    for tables in (arc["tables"], arc["criteria"]["pushout"], arc["criteria"]["pass_fail"]):
        tables["fall_constraint"] = copy.deepcopy(tables["rise_constraint"])


def recovery_fall_table_only(data):
    arc = reset_arc(data, "recovery_rising")
    for tables in (arc["tables"], arc["criteria"]["pushout"], arc["criteria"]["pass_fail"]):
        tables["fall_constraint"] = tables.pop("rise_constraint")


def clear_with_rise_delay(data):
    arc = reset_arc(data, "clear")
    arc["tables"]["cell_rise"] = copy.deepcopy(arc["tables"]["cell_fall"])


def clear_without_transition(data):
    del reset_arc(data, "clear")["tables"]["fall_transition"]


def drop_clear(data):
    data["timing"] = [arc for arc in data["timing"] if arc["timing_type"] != "clear"]


def drop_recovery(data):
    data["timing"] = [arc for arc in data["timing"] if arc["timing_type"] != "recovery_rising"]


def storage_without_clear(data):
    del data["storage"]["attributes"]["clear"]


def drop_reset_pin(data):
    data["pins"] = [pin for pin in data["pins"] if pin["name"] != "RESET_B"]
    data["timing"] = [arc for arc in data["timing"] if "RESET_B" not in (arc["pin"], arc["related_pin"])]


def clear_on_another_grid(data):
    reset_arc(data, "clear")["index_2"] = [0.0005, 0.005, 0.06]


def clear_negative_unate(data):
    reset_arc(data, "clear")["timing_sense"] = "negative_unate"


def recovery_axes_swapped(data):
    arc = reset_arc(data, "recovery_rising")
    arc["variable_1"], arc["variable_2"] = arc["variable_2"], arc["variable_1"]


RESET_TAMPERED = {
    "recovery with a fall_constraint": (
        recovery_with_fall_table,
        r"constraint arc CLK->RESET_B recovery_rising holds tables \['fall_constraint', 'rise_constraint'\], "
        r"not \['rise_constraint'\]"),
    "removal with a fall_constraint": (
        removal_with_fall_table,
        r"constraint arc CLK->RESET_B removal_rising holds tables \['fall_constraint', 'rise_constraint'\]"),
    "recovery with its fall_constraint alone": (
        recovery_fall_table_only, r"recovery_rising holds tables \['fall_constraint'\], not \['rise_constraint'\]"),
    "clear arc with a cell_rise": (
        clear_with_rise_delay,
        r"delay arc RESET_B->Q clear holds tables \['cell_fall', 'cell_rise', 'fall_transition'\], "
        r"not \['cell_fall', 'fall_transition'\]"),
    "clear arc without fall_transition": (
        clear_without_transition, r"delay arc RESET_B->Q clear holds tables \['cell_fall'\]"),
    "clear arc removed": (drop_clear, r"lacks delay arc RESET_B->Q clear"),
    "recovery arc removed": (drop_recovery, r"lacks constraint arc CLK->RESET_B recovery_rising"),
    "ff group without clear": (storage_without_clear, r"storage group .* is not the cell's"),
    "RESET_B and its arcs removed": (drop_reset_pin, r"pins .* are not the cell's"),
    "clear arc off its grid": (clear_on_another_grid, r"delay arc RESET_B->Q clear is not on the configured grid"),
    "clear arc negative_unate": (
        clear_negative_unate,
        r"delay arc RESET_B->Q clear has timing_sense 'negative_unate', not 'positive_unate'"),
    "recovery axes swapped": (
        recovery_axes_swapped,
        r"recovery_rising has axes related_pin_transition, constrained_pin_transition"),
}


@pytest.mark.parametrize("case", sorted(RESET_TAMPERED))
def test_reset_record_unlike_its_kind(case, tmp_path, capsys):
    edit, message = RESET_TAMPERED[case]
    path = reset_run(tmp_path, edit)
    run = config.load(path)
    with pytest.raises(store.StoreError, match=message) as caught:
        store.read_run(run, ROOT / "build" / "netlists")
    print(caught.value)

    # `bistable liberty` refuses it too, and leaves no library folder
    status, err = write_liberty(path, capsys)
    assert status == 2
    assert re.search(message, err), err
    assert not (tmp_path / "lib").exists()



# Conditions of an arc and the side states it was solved in

CONDITIONS = {
    "!SCE": "SCE == 1'b0",
    "SCE": "SCE == 1'b1",
    "DE": "DE == 1'b1",
    " ( SCE ) ": "SCE == 1'b1",
    "!(SCE)": "SCE == 1'b0",
    "D&!SCE": "D == 1'b1 && SCE == 1'b0",
    "(D&!SCE) | (SCD&SCE)": "D == 1'b1 && SCE == 1'b0 || SCD == 1'b1 && SCE == 1'b1",
    "(D|SCD)&SCE": "(D == 1'b1 || SCD == 1'b1) && SCE == 1'b1",
    "!(D|SCD)": "!(D == 1'b1 || SCD == 1'b1)",
}


@pytest.mark.parametrize("when", sorted(CONDITIONS))
def test_condition_and_its_sdf_form(when):
    tree = store.parse_when(when)
    assert store.sdf_condition(tree) == CONDITIONS[when]
    print(f"{when!r} -> {CONDITIONS[when]!r}")


@pytest.mark.parametrize("levels, holds", [({"D": 1, "SCD": 0, "SCE": 0}, True), ({"D": 0, "SCD": 1, "SCE": 0}, False),
                                          ({"D": 0, "SCD": 1, "SCE": 1}, True), ({"D": 1, "SCD": 0, "SCE": 1}, False)])
def test_condition_evaluated(levels, holds):
    tree = store.parse_when("(D&!SCE) | (SCD&SCE)")
    assert store.condition_pins(tree) == {"D", "SCD", "SCE"}
    assert store.condition_holds(tree, levels) is holds


GARBLED_CONDITIONS = {
    "(!SCE": "unbalanced parenthesis",
    "!SCE)": "unbalanced parenthesis",
    "(SCE))": "unbalanced parenthesis",
    "SCE+D": "holds '\\+'",
    "SCE*D": "holds '\\*'",
    "SCE^D": "holds '\\^'",
    "SCE'": "holds \"'\"",
    "~SCE": "holds '~'",
    "SCE == 1'b0": "holds '='",
    "SCE D": "'D' after a whole condition",
    "SCE&&D": "'&' where a pin",
    "!": "its end where a pin",
    "": "is empty",
    "1": "holds '1'",
}


@pytest.mark.parametrize("when", sorted(GARBLED_CONDITIONS))
def test_garbled_condition_refused(when):
    with pytest.raises(store.StoreError, match=GARBLED_CONDITIONS[when]) as caught:
        store.parse_when(when)
    print(caught.value)


SCAN_CELL = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE_CELL = "sky130_fd_sc_hd__edfxtp_1"
CI_CONFIG = ROOT / "configs" / "ci.toml"


def ci_record(cell):
    path = CI_RESULTS / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} does not exist; run `make ci-library` before the tests")
    return json.loads(path.read_text())


def constraint_arc(data, pin, timing_type):
    return next(arc for arc in data["timing"] if arc["kind"] == "constraint" and arc["pin"] == pin
                and arc["timing_type"] == timing_type)


def holds(when, levels):
    """WHEN evaluated on its own, apart from the store's parser."""
    expression = when.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(expression, {"__builtins__": {}}, {pin: bool(level) for pin, level in levels.items()}))


def test_conditions_agree_with_side_states_in_the_ci_store():
    run = config.load(CI_CONFIG)
    conditional = sided = 0
    for cell in run.cells:
        path = CI_RESULTS / f"{cell}.json"
        data = store.read(path) if path.is_file() else ci_record(cell)

        # check it against its kind, with the run's own provenance so that only the cell is judged
        store.check_run(data, run, data["provenance"]["fields"], path)
        spec = arcs.cell_spec(cell)
        for wanted in spec.constraint_arcs:
            arc = constraint_arc(data, wanted.pin, wanted.timing_type)
            assert (arc["when"], arc["sdf_cond"]) == (wanted.when, wanted.sdf_cond)
            sides = arc.get("sides", [])
            assert [side["side"] for side in sides] == [side.label for side in wanted.sides if side is not None]
            sided += bool(sides)
            if arc["when"] is None:
                continue
            conditional += 1
            named = set(re.findall(r"\w+", arc["when"]))
            assert sides, f"{cell} {arc['pin']} {arc['timing_type']} has a when and no side state"
            for side in sides:
                levels = side["levels"]
                assert all(levels.get(pin) in (0, 1) for pin in named), (cell, arc["pin"], side["side"])
                assert holds(arc["when"], levels), (cell, arc["pin"], side["side"])
                print(f"{cell} {arc['pin']} {arc['timing_type']} when {arc['when']}: side {side['side']} "
                      f"holds {levels}")
    assert conditional == 6 and sided == 10, (conditional, sided)
    print(f"{conditional} conditional arcs and {sided} arcs with side states agree")


def written_entry(arc):
    return arc["criteria"]["pushout"]["rise_constraint"], arc["tables"]["rise_constraint"]


def set_sides_at_origin(arc, first, second):
    """Entry [0][0] of the pushout rise_constraint: FIRST and SECOND in the two side states, the written one unset."""
    arc["sides"][0]["criteria"]["pushout"]["rise_constraint"][0][0] = first
    arc["sides"][1]["criteria"]["pushout"]["rise_constraint"][0][0] = second


def larger_written(first, second, written):
    def edit(data):
        arc = constraint_arc(data, "SCE", "hold_rising")
        base = arc["tables"]["rise_constraint"][0][0]
        set_sides_at_origin(arc, base + first, base + second)
        for table in written_entry(arc):
            table[0][0] = base + written
    return edit


def one_step_below(data):
    arc = constraint_arc(data, "SCE", "hold_rising")
    base = arc["tables"]["rise_constraint"][0][0]
    set_sides_at_origin(arc, base - 0.005, base)
    for table in written_entry(arc):
        table[0][0] = math.nextafter(base, -math.inf)


def scan_d_when(when, sdf_cond=None):
    def edit(data):
        arc = constraint_arc(data, "D", "setup_rising")
        arc["when"] = when
        if sdf_cond is not None:
            arc["sdf_cond"] = sdf_cond
    return edit


def scan_d_level(pin, level):
    def edit(data):
        levels = constraint_arc(data, "D", "hold_rising")["sides"][0]["levels"]
        if level is None:
            del levels[pin]
        else:
            levels[pin] = level
    return edit


def scan_sce_level(pin, level):
    def edit(data):
        constraint_arc(data, "SCE", "setup_rising")["sides"][1]["levels"][pin] = level
    return edit


def enable_d_level(data):
    constraint_arc(data, "D", "setup_rising")["sides"][0]["levels"]["DE"] = 0


def side_without_pass_fail(data):
    del constraint_arc(data, "SCE", "setup_rising")["sides"][0]["criteria"]["pass_fail"]


def side_row_short(data):
    constraint_arc(data, "SCE", "setup_rising")["sides"][1]["criteria"]["pass_fail"]["fall_constraint"].pop()


def no_sides(data):
    constraint_arc(data, "SCE", "setup_rising")["sides"] = []


# edits that the file's own checks refuse, each on a copy of a CI record
SIDE_FILE_TAMPERED = {
    "when SCE on the D arc": (SCAN_CELL, scan_d_when("SCE", "SCE == 1'b1"),
                              r"setup_rising CLK->D\) side SCE=0: levels .* make when 'SCE' false"),
    "when SCE on the D arc with sdf_cond left": (SCAN_CELL, scan_d_when("SCE"),
                                                 r"sdf_cond \"SCE == 1'b0\" is not the SDF form \"SCE == 1'b1\""),
    "sdf_cond unlike its when": (SCAN_CELL, scan_d_when("!SCE", "SCE == 1'b1"), "is not the SDF form"),
    "sdf_cond without a when": (SCAN_CELL, scan_d_when(None), "sdf_cond .* is given without a when"),
    "when garbled": (SCAN_CELL, scan_d_when("(!SCE", "SCE == 1'b0"), "unbalanced parenthesis"),
    "when with an unknown operator": (SCAN_CELL, scan_d_when("!SCE+D", "SCE == 1'b0"), "holds '\\+'"),
    "when naming the constrained pin": (SCAN_CELL, scan_d_when("!D", "D == 1'b0"), "names D, a pin of the arc"),
    "side SCE=1 under when !SCE": (SCAN_CELL, scan_d_level("SCE", 1), "make when '!SCE' false"),
    "side without SCE under when !SCE": (SCAN_CELL, scan_d_level("SCE", None),
                                         "names SCE, which the side state does not hold at 0 or 1"),
    "side SCE old under when !SCE": (SCAN_CELL, scan_d_level("SCE", "old"), "names SCE, which the side state"),
    "level x": (SCAN_CELL, scan_sce_level("D", "x"), "level 'x' of D is not 0, 1 or \"old\""),
    "level true": (SCAN_CELL, scan_sce_level("D", True), "level True of D is not 0, 1"),
    "level 2": (SCAN_CELL, scan_sce_level("SCD", 2), "level 2 of SCD is not 0, 1"),
    "side holding the constrained pin": (SCAN_CELL, scan_sce_level("SCE", 0), "holds SCE, a pin of the arc itself"),
    "side holding the output": (SCAN_CELL, scan_sce_level("Q", 0), "holds Q, which is not an input pin"),
    "side holding an unknown pin": (SCAN_CELL, scan_sce_level("SCX", 0), "holds SCX, which is not an input pin"),
    "written entry below side 1": (SCAN_CELL, larger_written(0.005, 0.0, 0.0),
                                   r"entry \[0, 0\] is .*not the larger over the side states .*side D=0 SCD=1"),
    "written entry below side 2": (SCAN_CELL, larger_written(0.0, 0.005, 0.0),
                                   r"entry \[0, 0\] is .*not the larger over the side states .*side D=1 SCD=0"),
    "written entry above both sides": (SCAN_CELL, larger_written(0.0, -0.005, 0.005),
                                       "not the larger over the side states"),
    "written entry one step below side 2": (SCAN_CELL, one_step_below,
                                            r"not the larger over the side states .*side D=1 SCD=0"),
    "side without its pass_fail tables": (SCAN_CELL, side_without_pass_fail, r"criteria \['pushout'\] are not"),
    "side table a row short": (SCAN_CELL, side_row_short, r"fall_constraint has \d+ rows for \d+ entries"),
    "empty sides": (SCAN_CELL, no_sides, "sides must be a list of side states"),
    "side DE=0 under when DE": (ENABLE_CELL, enable_d_level, "make when 'DE' false"),
}


@pytest.mark.parametrize("case", sorted(SIDE_FILE_TAMPERED))
def test_side_states_refused(case, tmp_path):
    cell, edit, message = SIDE_FILE_TAMPERED[case]
    data = ci_record(cell)
    edit(data)
    with pytest.raises(store.StoreError, match=message) as caught:
        store.read(stored(tmp_path / f"{cell}.json", data))
    assert cell in str(caught.value)
    print(caught.value)


@pytest.mark.parametrize("first, second", [(0.005, 0.0), (0.0, 0.005)], ids=["side 1 larger", "side 2 larger"])
def test_larger_side_written(first, second, tmp_path):
    data = ci_record(SCAN_CELL)
    larger_written(first, second, max(first, second))(data)
    arc = constraint_arc(store.read(stored(tmp_path / f"{SCAN_CELL}.json", data)), "SCE", "hold_rising")
    print(f"written {arc['tables']['rise_constraint'][0][0]} over sides "
          f"{[side['criteria']['pushout']['rise_constraint'][0][0] for side in arc['sides']]}")


def rewritten(arc):
    """ARC's written tables as the larger over the side states it still holds, as a run would write them."""
    for criterion, named in arc["criteria"].items():
        for name in named:
            named[name] = [[max(side["criteria"][criterion][name][i][j] for side in arc["sides"])
                            for j in range(len(row))] for i, row in enumerate(named[name])]
    arc["tables"] = copy.deepcopy(arc["criteria"][arc["criterion"]])


def drop_side(pin, timing_type, number):
    def edit(data):
        arc = constraint_arc(data, pin, timing_type)
        del arc["sides"][number]
        rewritten(arc)
    return edit


def swap_sides(data):
    arc = constraint_arc(data, "SCE", "setup_rising")
    arc["sides"].reverse()


def drop_sides_key(data):
    del constraint_arc(data, "SCE", "hold_rising")["sides"]


def drop_d_sides_key(data):
    del constraint_arc(data, "D", "setup_rising")["sides"]


def other_levels(data):
    constraint_arc(data, "SCE", "setup_rising")["sides"][0]["levels"] = {"D": 0, "SCD": 0}


def relabelled(data):
    constraint_arc(data, "SCE", "hold_rising")["sides"][1]["side"] = "D=1 SCD=1"


def sides_on_a_reset_flop(data):
    arc = constraint_arc(data, "D", "setup_rising")
    arc["sides"] = [{"side": "RESET_B=1", "levels": {"RESET_B": 1}, "criteria": copy.deepcopy(arc["criteria"])}]


def no_test_cell(data):
    del data["test_cell"]


def other_test_cell(data):
    data["test_cell"]["pins"]["SCE"] = "test_scan_in"


def enable_flop_with_test_cell(data):
    data["test_cell"] = {"next_state": "D", "pins": {"DE": "test_scan_enable"}}


# edits that leave the file consistent on its own and that only the cell's kind refuses
SIDE_RUN_TAMPERED = {
    "SCE side D=1 SCD=0 missing": (SCAN_CELL, drop_side("SCE", "setup_rising", 1),
                                   r"holds side states \['D=0 SCD=1'\], not \['D=0 SCD=1', 'D=1 SCD=0'\]"),
    "SCE side D=0 SCD=1 missing": (SCAN_CELL, drop_side("SCE", "hold_rising", 0),
                                   r"holds side states \['D=1 SCD=0'\], not"),
    "SCE sides swapped": (SCAN_CELL, swap_sides,
                          r"holds side states \['D=1 SCD=0', 'D=0 SCD=1'\], not \['D=0 SCD=1', 'D=1 SCD=0'\] "
                          "in that order"),
    "SCE sides key missing": (SCAN_CELL, drop_sides_key,
                              r"constraint arc CLK->SCE hold_rising lacks its side states"),
    "D sides key missing": (SCAN_CELL, drop_d_sides_key,
                            r"constraint arc CLK->D setup_rising when !SCE lacks its side states \['SCE=0'\]"),
    "SCE side with other levels": (SCAN_CELL, other_levels, "side D=0 SCD=1 holds levels"),
    "SCE side relabelled": (SCAN_CELL, relabelled, r"holds side states \['D=0 SCD=1', 'D=1 SCD=1'\]"),
    "test_cell missing": (SCAN_CELL, no_test_cell, "test_cell null is not the cell's"),
    "test_cell with another signal_type": (SCAN_CELL, other_test_cell, "test_cell .* is not the cell's"),
    "test_cell on the enable flop": (ENABLE_CELL, enable_flop_with_test_cell, "test_cell .* is not the cell's null"),
    "DE side D=0 Q=1 missing": (ENABLE_CELL, drop_side("DE", "setup_rising", 1),
                                r"holds side states \['D=1 Q=0'\], not \['D=1 Q=0', 'D=0 Q=1'\]"),
    "side states on the reset flop": (RESET_CELL, sides_on_a_reset_flop,
                                      "setup_rising holds side states, and the cell's arc has none"),
}


@pytest.mark.parametrize("case", sorted(SIDE_RUN_TAMPERED))
def test_side_states_unlike_the_cells(case, tmp_path):
    cell, edit, message = SIDE_RUN_TAMPERED[case]
    data = ci_record(cell)
    edit(data)

    # check that the copy passes on its own, then judge it by its kind under the run's own provenance
    path = stored(tmp_path / f"{cell}.json", data)
    data = store.read(path)
    with pytest.raises(store.StoreError, match=message) as caught:
        store.check_run(data, config.load(CI_CONFIG), data["provenance"]["fields"], path)
    assert cell in str(caught.value)
    print(caught.value)


# Orders file beside the release library

def order_records():
    sides = [{"side": "D=0 SCD=1", "levels": {"D": 0, "SCD": 1}, "criteria": {"pushout": {"rise_constraint": [[0.1]]}}},
             {"side": "D=1 SCD=0", "levels": {"D": 1, "SCD": 0}, "criteria": {"pushout": {"rise_constraint": [[0.2]]}}}]
    scan = {"cell": "sky130_fd_sc_hd__sdfxtp_1", "corner": "tt", "provenance": {"hash": "a" * 64}, "timing": [
        {"kind": "constraint", "pin": "SCE", "related_pin": "CLK", "timing_type": "setup_rising", "when": None,
         "sdf_cond": None, "variable_1": "constrained_pin_transition", "variable_2": "related_pin_transition",
         "index_1": [0.01], "index_2": [0.01], "criterion": "pushout", "tables": {}, "sides": sides},
        {"kind": "constraint", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": "!SCE",
         "sides": sides[:1]},
        {"kind": "delay", "pin": "Q"},
    ]}
    flop = {"cell": "sky130_fd_sc_hd__dfxbp_1", "corner": "tt", "provenance": {"hash": "a" * 64}, "timing": []}
    return [scan, flop]


def test_orders_file_keeps_only_arcs_with_two_orders(tmp_path):
    extract = store.orders_extract(order_records())
    assert extract["provenance"] == "a" * 64
    assert list(extract["cells"]) == ["sky130_fd_sc_hd__sdfxtp_1"]
    entry, = extract["cells"]["sky130_fd_sc_hd__sdfxtp_1"]["timing"]
    assert entry["pin"] == "SCE" and "tables" not in entry and len(entry["sides"]) == 2
    path = tmp_path / "orders.json"
    store._replace(path, extract)
    record = store.read_orders(path, "sky130_fd_sc_hd__sdfxtp_1", "tt", "a" * 64)
    assert record["timing"] == [entry] and record["cell"] == "sky130_fd_sc_hd__sdfxtp_1"


def test_orders_file_of_another_run_or_garbled_fails(tmp_path):
    records = order_records()
    path = tmp_path / "orders.json"
    store._replace(path, store.orders_extract(records))
    with pytest.raises(store.StoreError, match="rebuild both"):
        store.read_orders(path, "sky130_fd_sc_hd__sdfxtp_1", "tt", "b" * 64)
    with pytest.raises(store.StoreError, match="no orders of"):
        store.read_orders(path, "sky130_fd_sc_hd__edfxtp_1", "tt", "a" * 64)
    with pytest.raises(store.StoreError, match="no orders of"):
        store.read_orders(path, "sky130_fd_sc_hd__sdfxtp_1", "ff", "a" * 64)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(store.StoreError, match="cannot read"):
        store.read_orders(path, "sky130_fd_sc_hd__sdfxtp_1", "tt", "a" * 64)
    with pytest.raises(store.StoreError, match="cannot read"):
        store.read_orders(tmp_path / "missing.json", "sky130_fd_sc_hd__sdfxtp_1", "tt", "a" * 64)
    records[1]["provenance"] = {"hash": "c" * 64}
    with pytest.raises(store.StoreError, match="2 runs"):
        store.orders_extract(records)
