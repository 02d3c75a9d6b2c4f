"""Cross-check of written setup and hold values"""

import copy
import json
from pathlib import Path

import pytest

from bistable import config, crosscheck, liberty, netlist, thresholds
from bistable.crosscheck import CrosscheckError

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxbp_1"


def store(tmp_path, name, cell, setup_ns, hold_ns, index_1, index_2, transpose=False, grids=None):
    """A results store with flat constraint tables, written for the test; GRIDS may give each arc its own axes."""
    data = json.loads((CASES / "liberty" / "ff.json").read_text())
    data["cell"] = cell
    for arc in data["timing"]:
        if arc["kind"] != "constraint":
            continue
        value = setup_ns if arc["timing_type"] == "setup_rising" else hold_ns
        arc["variable_1"], arc["variable_2"] = "constrained_pin_transition", "related_pin_transition"
        if grids:
            index_1, index_2 = grids[arc["timing_type"]]
        arc["index_1"], arc["index_2"] = list(index_1), list(index_2)
        tables = {}
        for name_index, table in enumerate(("rise_constraint", "fall_constraint")):
            rows = [[value + 0.001 * name_index + 0.01 * i + 0.1 * j for j in range(len(index_2))]
                    for i in range(len(index_1))]
            tables[table] = rows
        if transpose:
            arc["variable_1"], arc["variable_2"] = arc["variable_2"], arc["variable_1"]
            arc["index_1"], arc["index_2"] = arc["index_2"], arc["index_1"]
            tables = {key: [list(column) for column in zip(*rows)] for key, rows in tables.items()}
        arc["tables"] = tables
        arc.pop("criteria", None)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


def written(tmp_path, **kwargs):
    header = thresholds.read_header(CASES / "header_derate05.lib")
    path = store(tmp_path, "store", **kwargs)
    out = tmp_path / "lib.lib"
    liberty.write_library([path], header, "test", out)
    return out


def test_value_is_read_by_axis_name_in_either_order(tmp_path):
    for transpose in (False, True):
        folder = tmp_path / str(transpose)
        folder.mkdir()
        lib = written(folder, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                      index_1=[0.01, 0.5, 1.5], index_2=[0.02, 0.3], transpose=transpose)
        # constrained 0.5 is row 1, related 0.3 is column 1
        assert crosscheck.value_at(lib, "bistable_test_ff", "D", "setup_rising", "fall_constraint", 0.5, 0.3) \
            == pytest.approx(0.2 + 0.001 + 0.01 + 0.1)
        assert crosscheck.value_at(lib, "bistable_test_ff", "D", "hold_rising", "rise_constraint", 1.5, 0.02) \
            == pytest.approx(-0.1 + 0.02)


def test_missing_table_and_file_fail(tmp_path):
    lib = written(tmp_path, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                  index_1=[0.01, 0.5], index_2=[0.02, 0.3])
    with pytest.raises(CrosscheckError):
        crosscheck.value_at(lib, "bistable_test_ff", "D", "recovery_rising", "rise_constraint", 0.5, 0.3)
    with pytest.raises(CrosscheckError):
        crosscheck.value_at(tmp_path / "none.lib", "bistable_test_ff", "D", "setup_rising", "rise_constraint", 0.5, 0.3)


def test_stimulus_places_the_data_crossing_by_hand():
    header = thresholds.read_header(CASES / "header_derate05.lib")
    t = header.thresholds
    clock, data = crosscheck.stimulus("setup_rising", True, 100e-12, 0.4e-9, 0.2e-9, t, 1.8)

    # ramp = transition * 0.5 / 0.4, crossing at half the ramp for 50 % thresholds
    data_ramp = 0.4e-9 * 0.5 / 0.4
    start, end = data[1][0], data[2][0]
    assert end - start == pytest.approx(data_ramp)
    assert start + 0.5 * data_ramp == pytest.approx(crosscheck.MEASURED - 100e-12)
    clock_ramp = 0.2e-9 * 0.5 / 0.4
    assert clock[-1][0] - clock[-2][0] == pytest.approx(clock_ramp)
    assert clock[-2][0] + 0.5 * clock_ramp == pytest.approx(crosscheck.MEASURED)

    # hold moves D after the clock, and an offset that does not fit raises
    _, hold = crosscheck.stimulus("hold_rising", False, 50e-12, 0.4e-9, 0.2e-9, t, 1.8)
    assert hold[3][0] + 0.5 * data_ramp == pytest.approx(crosscheck.MEASURED + 50e-12)
    with pytest.raises(CrosscheckError):
        crosscheck.stimulus("setup_rising", True, 7e-9, 0.4e-9, 0.2e-9, t, 1.8)


def test_an_unexpected_outcome_fails_the_report():
    run = config.load("configs/ci.toml")
    rows = [{"cell": CELL, "timing_type": "setup_rising", "table": "rise_constraint", "written_ps": 100.0,
             "constrained_ns": 0.5, "related_ns": 0.5,
             "offset_ps": 95.0, "label": "outside", "delay_ps": 400.0, "reference_ps": 390.0, "passed": True,
             "as_expected": False}]
    good = copy.deepcopy(rows)
    good[0].update(passed=False, as_expected=True)
    assert crosscheck._report(rows, run, None, lambda text: None)["passed"] is False
    assert crosscheck._report(good, run, None, lambda text: None)["passed"] is True
    with pytest.raises(CrosscheckError):
        crosscheck._report([], run, None, lambda text: None)


@pytest.mark.ngspice
@pytest.mark.slow
def test_setup_values_far_too_large_fail(tmp_path):
    run = config.load("configs/ci.toml")
    grids = {name: (run.grid(CELL, name)["constrained"], run.grid(CELL, name)["related"])
             for name in ("setup_rising", "hold_rising")}
    path = netlist.extract(run.corner.kit_root, CELL, tmp_path / "netlists")
    header = thresholds.read_header(run.corner.liberty_header)

    # every setup 0.45 ns and every hold 0.3 ns: both far above what the cell needs
    results = store(tmp_path, "store", cell=CELL, setup_ns=0.45, hold_ns=0.3,
                    index_1=None, index_2=None, grids=grids)
    lib = tmp_path / "wrong.lib"
    liberty.write_library([results], header, "wrong", lib)
    result = crosscheck.run(run, lib, netlist_dir=path.parent, work_dir=tmp_path / "work")
    assert result["passed"] is False
    assert any(row.get("label") == "outside" and row["passed"] for row in result["rows"])


def test_capacitance_bound_just_either_side():
    assert crosscheck.capacitance_row(CELL, "D", 1.049e-3, 1.0e-3)["as_expected"] is True
    assert crosscheck.capacitance_row(CELL, "D", 1.051e-3, 1.0e-3)["as_expected"] is False
    assert crosscheck.capacitance_row(CELL, "D", 0.949e-3, 1.0e-3)["as_expected"] is False
    with pytest.raises(CrosscheckError):
        crosscheck.capacitance_row(CELL, "D", 1.0e-3, 0.0)


def test_written_capacitance_is_read_per_pin(tmp_path):
    lib = written(tmp_path, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                  index_1=[0.01, 0.5], index_2=[0.02, 0.3])
    data = json.loads((CASES / "liberty" / "ff.json").read_text())
    expected = {pin["name"]: pin["capacitance"] for pin in data["pins"] if pin["direction"] == "input"}
    assert crosscheck.written_capacitance(lib, "bistable_test_ff") == pytest.approx(expected)
    with pytest.raises(CrosscheckError):
        crosscheck.written_capacitance(lib, "no_such_cell")


# instances of the cross-check deck


PORTS = "CLK D VGND VNB VPB VPWR Q Q_N".split()


def test_instance_takes_the_cell_port_order():
    points = [(0, 0), (1e-9, 1.8)]
    assert crosscheck._instance(4, CELL, PORTS, points, points, 2e-15)[0] == \
        f"x4 clk4 d4 0 0 vdd vdd q4 qn4 {CELL}"
    reordered = "D Q_N VPB CLK VGND Q VPWR VNB".split()
    lines = crosscheck._instance(4, CELL, reordered, points, points, 2e-15)
    assert lines[0] == f"x4 d4 qn4 vdd clk4 0 q4 vdd 0 {CELL}"
    assert lines[1].startswith("vclk4 clk4 0 ") and lines[2].startswith("vd4 d4 0 ")


def test_capacitance_instance_takes_the_cell_port_order():
    lines, _ = crosscheck.capacitance_lines(1, CELL, PORTS, "D", {"CLK": 1.0}, 1.8)
    assert lines[0] == f"xc1 vdd cp1 0 0 vdd vdd cfloat1_q cfloat1_q_n {CELL}"
    reordered = "Q VPWR CLK VNB Q_N D VGND VPB".split()
    lines, _ = crosscheck.capacitance_lines(1, CELL, reordered, "D", {"CLK": 0.0}, 1.8)
    assert lines[0] == f"xc1 cfloat1_q vdd 0 0 cfloat1_q_n cp1 0 vdd {CELL}"


def test_instance_on_a_cell_without_q_n_fails():
    ports = [port for port in PORTS if port != "Q_N"]
    with pytest.raises(netlist.NetlistError, match=f"x0: {CELL} has no port Q_N"):
        crosscheck._instance(0, CELL, ports, [(0, 0)], [(0, 0)], 2e-15)
    with pytest.raises(netlist.NetlistError, match=f"x0: port SET_B of {CELL} is left unconnected"):
        crosscheck._instance(0, CELL, PORTS + ["SET_B"], [(0, 0)], [(0, 0)], 2e-15)
