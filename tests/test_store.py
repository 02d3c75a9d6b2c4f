"""Results store: one reader and writer, and the checks of a stored run against the checkout"""

import copy
import json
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

