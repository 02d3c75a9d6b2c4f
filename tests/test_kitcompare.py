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
