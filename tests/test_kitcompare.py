"""Kit comparison tests"""

from pathlib import Path

import pytest

from bistable import kitcompare

CASES = Path(__file__).parent / "cases" / "kitcompare"
RESULTS = CASES / "results_tt.json"


def compare(name, tmp_path, results=RESULTS):
    print(f"compare {name}")
    return kitcompare.run(CASES / name, [results], tmp_path / "report")


def test_median_odd_count(tmp_path):
    # constraint errors 10, 20, 30, 10, 40 % give 20 %; the delay rows at 100 and 200 % do not count
    outcome = compare("median_odd.csv", tmp_path)
    assert outcome["median_pct"] == pytest.approx(20.0)
    assert outcome["constraint_count"] == 5
    assert outcome["passed"]
    assert outcome["kinds"]["cell_fall"]["worst_pct"] == pytest.approx(200.0)
    assert not outcome["kinds"]["cell_fall"]["constraint"]

    # check the report files
    text = (tmp_path / "report" / "kitcompare.txt").read_text()
    assert "median error 20.00 %" in text and "goal 10 %" in text
    assert "Histogram of setup_rising rise_constraint" in text and "Histogram of cell_rise" in text
    assert (tmp_path / "report" / "kitcompare.png").read_bytes()[:4] == b"\x89PNG"


def test_median_even_count(tmp_path):
    # errors 10, 20, 30, 10, 40, 5 %, so the median is (10 + 20) / 2
    outcome = compare("median_even.csv", tmp_path)
    assert outcome["median_pct"] == pytest.approx(15.0)
    assert outcome["passed"]


def test_median_at_limit_passes(tmp_path):
    outcome = compare("at_limit.csv", tmp_path)
    assert outcome["median_pct"] == 25.0
    assert outcome["passed"]


def test_median_past_limit_fails(tmp_path):
    # errors 20, 25, 25.1, 30, 40 %
    outcome = compare("past_limit.csv", tmp_path)
    assert outcome["median_pct"] == pytest.approx(25.1)
    assert not outcome["passed"]
    assert "FAIL" in (tmp_path / "report" / "kitcompare.txt").read_text()


def test_floor_applied(tmp_path):
    # kit 2 ps, own 7 ps: 5 / max(2, 10) = 50 %, and the other rows are built the same way
    outcome = compare("floor.csv", tmp_path)
    assert outcome["median_pct"] == pytest.approx(50.0)
    assert outcome["kinds"]["setup_rising rise_constraint"]["worst_pct"] == pytest.approx(50.0)
    assert not outcome["passed"]
    assert kitcompare.error_pct(7.0, 2.0, 10.0) == pytest.approx(50.0)


def test_histogram_bins():
    print("bin errors at the bin edges")
    counts = kitcompare.histogram([0.0, 4.99, 5.0, 49.99, 50.0, 300.0])
    assert counts == [2, 1, 0, 0, 0, 0, 0, 0, 0, 1, 2]


def test_missing_arc_fails(tmp_path):
    outcome = compare("missing_arc.csv", tmp_path)
    assert not outcome["passed"]
    assert outcome["missing"] == [("sky130_fd_sc_hd__dfxbp_1", "CLK-D", "hold_rising", "fall_constraint")]


@pytest.mark.parametrize("name", ["garbled_number.csv", "garbled_fields.csv", "missing_column.csv", "delays_only.csv"])
def test_bad_csv_fails(tmp_path, name):
    outcome = compare(name, tmp_path)
    assert not outcome["passed"]
    assert outcome["reasons"]


def test_missing_files_fail(tmp_path):
    outcome = compare("absent.csv", tmp_path)
    assert not outcome["passed"] and outcome["median_pct"] is None
    outcome = compare("median_odd.csv", tmp_path, results=CASES / "absent.json")
    assert not outcome["passed"]


@pytest.mark.parametrize("name", ["worst_first.csv", "worst_last.csv"])
def test_worst_entry_either_order(tmp_path, name):
    # setup_rising rise_constraint holds 12, 20 and 35 %, the worst at index 0 1
    outcome = compare(name, tmp_path)
    kind = outcome["kinds"]["setup_rising rise_constraint"]
    assert kind["worst_pct"] == pytest.approx(35.0)
    assert "[0 1]" in kind["worst"]
    assert outcome["worst_pct"] == pytest.approx(35.0)
    assert outcome["median_pct"] == pytest.approx(8.5)


# per cell and per table, three cells against a library of their constraint tables

THREE_CELLS = CASES / "three_cells.lib"
FLOP = "sky130_fd_sc_hd__dfxbp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_2"

# (median, worst, index of the worst) of every table, from the errors written into the two CSV files
TABLES = {
    (FLOP, "CLK-D", "setup_rising", "rise_constraint"): (12.0, 30.0, "2 0"),
    (FLOP, "CLK-D", "setup_rising", "fall_constraint"): (4.0, 6.0, "0 1"),
    (FLOP, "CLK-D", "hold_rising", "rise_constraint"): (8.0, 8.0, "0 0"),
    (FLOP, "CLK-D", "hold_rising", "fall_constraint"): (30.0, 50.0, "3 1"),
    (LATCH, "GATE-D", "setup_falling", "rise_constraint"): (9.0, 27.0, "2 0"),
    (LATCH, "GATE-D", "setup_falling", "fall_constraint"): (14.0, 14.0, "0 1"),
    (LATCH, "GATE-D", "hold_falling", "rise_constraint"): (15.0, 25.0, "1 0"),
    (LATCH, "GATE-D", "hold_falling", "fall_constraint"): (7.0, 7.0, "0 1"),
    (GATE, "CLK-GATE", "setup_rising", "rise_constraint"): (11.0, 60.0, "0 0"),
    (GATE, "CLK-GATE", "setup_rising", "fall_constraint"): (2.0, 2.0, "0 1"),
    (GATE, "CLK-GATE", "hold_rising", "rise_constraint"): (17.0, 18.0, "1 0"),
    (GATE, "CLK-GATE", "hold_rising", "fall_constraint"): (35.0, 35.0, "0 1"),
}
CELLS = {FLOP: (10, 11.0, 50.0), LATCH: (7, 9.0, 27.0), GATE: (7, 16.0, 60.0)}


@pytest.mark.parametrize("name", ["per_table_forward.csv", "per_table_reversed.csv"])
def test_median_and_worst_per_cell_and_table(tmp_path, capsys, name):
    # the same rows, forward and reversed; the delay rows of the latch and the gate do not count
    outcome = compare(name, tmp_path, results=THREE_CELLS)
    assert outcome["passed"], outcome["reasons"]
    assert outcome["constraint_count"] == 24
    assert outcome["median_pct"] == pytest.approx(11.5)

    print("check every table")
    assert set(outcome["tables"]) == set(TABLES)
    for table, (median, worst, index) in TABLES.items():
        item = outcome["tables"][table]
        assert (item["median_pct"], item["worst_pct"], item["worst_index"]) == \
            (pytest.approx(median), pytest.approx(worst), index), table

    print("check every cell")
    for cell, (count, median, worst) in CELLS.items():
        item = outcome["cells"][cell]
        assert (item["count"], item["median_pct"], item["worst_pct"]) == \
            (count, pytest.approx(median), pytest.approx(worst)), cell

    # both groupings reach the text report and stdout
    text = (tmp_path / "report" / "kitcompare.txt").read_text()
    shown = capsys.readouterr().out
    for output in (text, shown):
        lines = output.splitlines()
        assert "Constraint error per cell" in lines and "Constraint error per table" in lines
        row = next(line for line in lines if line.startswith(f"{LATCH}  ") and "hold_falling" in line
                   and "rise_constraint" in line)
        assert row.split()[-5:] == ["2", "15.00", "25.00", "[1", "0]"]
        row = next(line for line in lines if line.split()[:1] == [GATE] and len(line.split()) == 6)
        assert row.split()[1:] == ["7", "16.00", "60.00", "[0", "0]"]


def test_per_table_median_is_not_the_gate(tmp_path):
    # dfxbp_1 hold_rising fall_constraint has a median of 30 %, over the limit, while the library's is 11.5 %
    outcome = compare("per_table_forward.csv", tmp_path, results=THREE_CELLS)
    assert outcome["tables"][(FLOP, "CLK-D", "hold_rising", "fall_constraint")]["median_pct"] > outcome["bound_pct"]
    assert outcome["passed"]


def test_garbled_line_among_three_cells_fails(tmp_path):
    # line 10 joins its cell and arc with a semicolon
    outcome = compare("per_table_garbled.csv", tmp_path, results=THREE_CELLS)
    assert not outcome["passed"]
    assert outcome["median_pct"] is None and outcome["tables"] == {} and outcome["cells"] == {}
    assert any("per_table_garbled.csv:10" in reason for reason in outcome["reasons"])
    assert "Result: FAIL" in (tmp_path / "report" / "kitcompare.txt").read_text()


# scan and enable flops, whose D and SCD arcs carry a when

SCAN_ENABLE = CASES / "scan_enable.lib"
SCAN = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"


@pytest.mark.parametrize("related, pin, when, name", [
    ("CLK", "D", None, "CLK-D"),
    ("CLK", "D", "1", "CLK-D"),
    ("CLK", "D", "!SCE", "CLK-D@!SCE"),
    ("CLK", "D", "! SCE", "CLK-D@!SCE"),
    ("CLK", "SCD", "SCE", "CLK-SCD@SCE"),
    ("CLK", "D", "DE * !SCE", "CLK-D@DE&!SCE"),
])
def test_arc_name_as_signoff_writes_it(related, pin, when, name):
    print(f"name {related}-{pin} with when {when!r}")
    assert kitcompare.arc_name(related, pin, when) == name


def test_library_arcs_carry_the_when():
    print("name the constraint tables of scan_enable.lib")
    arcs = kitcompare.library_arcs([SCAN_ENABLE])
    assert len(arcs) == 20
    names = {(cell, arc) for cell, arc, _, _ in arcs}
    assert names == {(SCAN, "CLK-D@!SCE"), (SCAN, "CLK-SCD@SCE"), (SCAN, "CLK-SCE"),
                     (ENABLE, "CLK-D@DE"), (ENABLE, "CLK-DE")}


def test_scan_and_enable_pairs(tmp_path, capsys):
    # errors 2 to 24 % on the twelve scan flop tables and 5 to 40 % on the eight enable flop tables
    outcome = compare("scan_enable_paired.csv", tmp_path, results=SCAN_ENABLE)
    assert outcome["passed"], outcome["reasons"]
    assert outcome["constraint_count"] == 20
    assert outcome["median_pct"] == pytest.approx(15.5)

    print("check the medians per cell and per table")
    assert outcome["cells"][SCAN]["median_pct"] == pytest.approx(13.0)
    assert outcome["cells"][ENABLE]["median_pct"] == pytest.approx(22.5)
    assert outcome["cells"][ENABLE]["worst_pct"] == pytest.approx(40.0)
    assert outcome["tables"][(SCAN, "CLK-D@!SCE", "hold_rising", "fall_constraint")]["median_pct"] == \
        pytest.approx(8.0)
    assert outcome["tables"][(ENABLE, "CLK-DE", "setup_rising", "rise_constraint")]["median_pct"] == \
        pytest.approx(25.0)
    shown = capsys.readouterr().out.splitlines()
    row = next(line for line in shown if line.split()[:2] == [SCAN, "CLK-SCD@SCE"] and "hold_rising" in line
               and "rise_constraint" in line)
    assert row.split()[4:7] == ["1", "14.00", "14.00"]
    row = next(line for line in shown if line.split()[:1] == [ENABLE] and len(line.split()) == 6)
    assert row.split()[1:4] == ["8", "22.50", "40.00"]


def test_rows_without_the_when_fail(tmp_path):
    # the same rows with CLK-D and CLK-SCD for the arcs that have a when
    outcome = compare("scan_enable_no_when.csv", tmp_path, results=SCAN_ENABLE)
    assert not outcome["passed"]
    assert len(outcome["missing"]) == 12 and len(outcome["strangers"]) == 12
    assert (SCAN, "CLK-D@!SCE", "setup_rising", "rise_constraint") in outcome["missing"]
    assert (ENABLE, "CLK-D", "hold_rising", "fall_constraint") in outcome["strangers"]
    assert any("CLK-SCD setup_rising rise_constraint is paired" in reason for reason in outcome["reasons"])


def test_rows_of_another_library_fail(tmp_path):
    print("pair the dfxbp_1 rows of median_odd.csv against scan_enable.lib")
    outcome = compare("median_odd.csv", tmp_path, results=SCAN_ENABLE)
    assert not outcome["passed"]
    assert len(outcome["missing"]) == 20
    assert ("sky130_fd_sc_hd__dfxbp_1", "CLK-D", "setup_rising", "rise_constraint") in outcome["strangers"]


def test_repeated_entry_fails(tmp_path):
    # the last line repeats the SCD setup_rising fall_constraint entry of line 8
    outcome = compare("scan_enable_repeated.csv", tmp_path, results=SCAN_ENABLE)
    assert not outcome["passed"] and outcome["median_pct"] is None
    assert any("scan_enable_repeated.csv:23: the entry of line 8 again" in reason for reason in outcome["reasons"])


def test_one_name_for_two_tables_fails(tmp_path):
    print("pair against a library whose D has setup_rising when !SCE and when ! SCE")
    with pytest.raises(kitcompare.KitCompareError, match="written 2 times"):
        kitcompare.library_arcs([CASES / "when_twice.lib"])
    outcome = compare("scan_enable_paired.csv", tmp_path, results=CASES / "when_twice.lib")
    assert not outcome["passed"]
    assert any("signoff's CSV cannot tell apart" in reason for reason in outcome["reasons"])
