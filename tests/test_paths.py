"""Timed-path gate"""

import os
from pathlib import Path

import pytest

from bistable import ngspice, paths
from bistable.config import load
from bistable.thresholds import read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
CONFIG = ROOT / "configs" / "sky130hd_tt.toml"
RELEASE_LIBERTY = ROOT / "doc" / "samples" / "bistable_tt.lib"


def report_text():
    return (CASES / "report.txt").read_text()


# report parsing


def test_report_gives_offsets():
    figures = paths.sta_figures(paths.parse_report(report_text()))
    print("parsed", {name: round(value * 1e12, 2) for name, value in figures.items()})
    assert figures["arrival rise"] == pytest.approx(374.8e-12)
    assert figures["setup offset rise"] == pytest.approx(496.6e-12)
    assert figures["hold offset rise"] == pytest.approx(424.8e-12)
    assert figures["setup offset fall"] == pytest.approx(596.6e-12)
    assert figures["hold offset fall"] == pytest.approx(474.8e-12)


@pytest.mark.parametrize("section", ["units", "setup rise", "setup fall", "hold rise", "hold fall", "end"])
def test_missing_section_fails(section):
    text = report_text().replace(f"== {section}\n", "")
    with pytest.raises(paths.ReportError):
        paths.parse_report(text)


@pytest.mark.parametrize(
    "old, new",
    [
        ("0.4248   slack (MET)", "0.42x8   slack (MET)"),
        ("9.5034   slack (MET)", "9.5034   slack (OK)"),
        ("-0.1218    9.8782   library setup time", "-0.1218    9.8782   library setup"),
        ("0.3748   data arrival time", "0.3748   data arival time"),
        (" time 1ns", " time 1ps"),
        ("^ capture/D", "v capture/D"),
        ("Path Type: min", "Path Type: max"),
    ],
)
def test_garbled_report_fails(old, new):
    text = report_text()
    assert old in text
    with pytest.raises(paths.ReportError):
        paths.parse_report(text.replace(old, new, 1))


def test_error_line_fails():
    text = report_text().replace("== end", "Error: path.tcl, 20 invalid command name\n== end")
    with pytest.raises(paths.ReportError):
        paths.parse_report(text)


def test_sta_on_test_liberty(tmp_path):
    text = paths.run_sta(CASES / "handmade.lib", tmp_path)
    figures = paths.sta_figures(paths.parse_report(text))

    # clock-to-output at 50 ps clock transition and 2 fF pin plus 5 fF wire
    assert figures["arrival rise"] == pytest.approx(374.8e-12, abs=0.1e-12)
    assert figures["hold offset fall"] == pytest.approx(474.8e-12, abs=0.1e-12)


def test_sta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.run_sta(CASES / "handmade.lib", tmp_path)


def test_liberty_missing_fails(tmp_path):
    with pytest.raises(paths.PathError, match="does not exist"):
        paths.run_sta(tmp_path / "nokit.lib", tmp_path)


def test_garbage_liberty_fails(tmp_path):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("library (nokit) {\n  cell (x) {\n")
    with pytest.raises(paths.PathError, match="sta exited"):
        paths.run_sta(garbage, tmp_path)


def test_cell_missing_from_liberty_fails(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text((CASES / "handmade.lib").read_text().replace("cell (sky130_fd_sc_hd__dfxbp_1)", "cell (other)"))
    with pytest.raises(paths.ReportError, match="black box"):
        paths.parse_report(paths.run_sta(other, tmp_path))


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise ngspice.SimulationError("path.sp: ngspice reported: timestep too small")

    monkeypatch.setattr(paths, "simulate", broken)
    with pytest.raises(ngspice.SimulationError):
        paths.measure_edge("rise", None, load(CONFIG).search, tmp_path, 6)


# error bound


def test_just_past_bound_fails():
    error = paths.relative_error(110.01, 100.0)
    assert paths.within_bound({"arrival rise": error})[2] is False


def test_just_under_bound_passes():
    error = paths.relative_error(109.99, 100.0)
    assert paths.within_bound({"arrival rise": 0.02, "hold offset fall": error})[2] is True


def test_under_bound_below_passes():
    assert paths.within_bound({"setup offset rise": paths.relative_error(90.01, 100.0)})[2] is True
    assert paths.within_bound({"setup offset rise": paths.relative_error(89.99, 100.0)})[2] is False


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_error_either_order(order):
    values = {"a": 0.05, "b": 0.12}
    errors = {name: values[name] for name in order}
    assert paths.worst_error(errors) == ("b", 0.12)
    assert paths.within_bound(errors)[:2] == ("b", 0.12)


def test_zero_ngspice_figure_fails():
    with pytest.raises(paths.PathError):
        paths.relative_error(1e-12, 0.0)


def test_missing_ngspice_figure_fails():
    with pytest.raises(paths.PathError, match="no ngspice figure"):
        paths.compare({"arrival rise": 1e-10}, {"arrival fall": 1e-10})


# bisection


def run_search(boundary, edge_at):
    def evaluate(batch):
        if boundary.passes_above:
            return [x >= edge_at for _, x in batch]
        return [x <= edge_at for _, x in batch]

    return paths.search([boundary], evaluate, max_rounds=20)[boundary.name]


@pytest.mark.parametrize("passes_above", [True, False])
@pytest.mark.parametrize("ends", [(0.0, 1e-9), (1e-9, 0.0)])
def test_search_finds_boundary(passes_above, ends):
    boundary = paths.Boundary("side", "setup", *ends, passes_above, 0.5e-12, 3, 6)
    found = run_search(boundary, 432.1e-12)
    print("boundary found at", found * 1e12, "ps")
    assert abs(found - 432.1e-12) <= 0.5e-12


@pytest.mark.parametrize("passes_above", [True, False])
def test_search_widens(passes_above):
    boundary = paths.Boundary("side", "hold", 0.0, 1e-9, passes_above, 0.5e-12, 3, 6)
    assert abs(run_search(boundary, -1.7e-9) + 1.7e-9) <= 0.5e-12
    boundary = paths.Boundary("side", "hold", 0.0, 1e-9, passes_above, 0.5e-12, 3, 6)
    assert abs(run_search(boundary, 2.3e-9) - 2.3e-9) <= 0.5e-12


def test_search_without_bracket_fails():
    boundary = paths.Boundary("setup side, rise data", "setup", 0.0, 1e-9, True, 0.5e-12, 2, 6)
    with pytest.raises(paths.BracketError, match=r"setup side, rise data: no bracket after 2 widenings, fail .* fail"):
        run_search(boundary, 10e-9)


def test_search_wrong_way_fails():
    boundary = paths.Boundary("hold side, fall data", "hold", 0.0, 1e-9, True, 0.5e-12, 3, 6)

    def evaluate(batch):
        return [x <= 0.5e-9 for _, x in batch]

    with pytest.raises(paths.BracketError, match="hold side, fall data: outcome runs the wrong way"):
        paths.search([boundary], evaluate, max_rounds=20)


def test_equal_ends_fail():
    with pytest.raises(paths.BracketError):
        paths.Boundary("side", "setup", 1e-9, 1e-9, True, 0.5e-12, 3, 6)


# deck stimulus


def test_edges_cross_at_stated_times():
    thresholds = read_header(load(CONFIG).corner.liberty_header).thresholds
    points = paths.edge_points([(1e-9, True), (2e-9, False)], 1.8, thresholds, 0.05e-9)
    times = [t for t, _ in points]
    volts = [v for _, v in points]
    assert times == sorted(times)
    for moment in (1e-9, 2e-9):
        crossing = [t for t in times if abs(t - moment) < 0.1e-9]
        assert len(crossing) == 2
        assert sum(crossing) / 2 == pytest.approx(moment)
    assert volts[0] == 0.0 and volts[-1] == 0.0


def test_copy_preconditions_capture_flop():
    thresholds = read_header(load(CONFIG).corner.liberty_header).thresholds
    setting = paths.Bench(
        models="", options="", netlist=Path("cell.spice"), ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"),
        vdd=1.8, temperature=25.0, levels=None, thresholds=thresholds, tran_options=None, constraint_load=2e-15,
        wire_cap=5e-15, clock_transition=0.05e-9, data_transition=0.05e-9,
    )

    # data source of a rising data edge, from each prior value of FF2
    def data_source(prior):
        lines = paths.copy_lines(0, paths.Copy(prior, 0.4e-9), True, setting, paths.LAUNCH).splitlines()
        return next(line for line in lines if line.startswith("vd_0")).split("pwl(")[1].split()

    from_old, from_new = data_source("old"), data_source("new")
    assert from_old[1] == "0" and len(from_old) == 6
    assert from_new[1] == "1.8" and len(from_new) == 10
    with pytest.raises(paths.PathError):
        data_source("neither")


# the gate on the characterised library


@pytest.mark.ngspice
@pytest.mark.slow
def test_exchanged_constraints_fail(tmp_path):
    liberty = Path(os.environ.get("BISTABLE_RELEASE_LIBERTY", RELEASE_LIBERTY))
    if not liberty.is_file():
        pytest.fail(f"{liberty} does not exist, so the gate cannot run")
    config = load(CONFIG)

    # exchange the two constraint types by text
    text = liberty.read_text()
    assert "setup_rising" in text and "hold_rising" in text
    exchanged = tmp_path / "exchanged.lib"
    exchanged.write_text(
        text.replace("setup_rising", "@exchange@").replace("hold_rising", "setup_rising").replace("@exchange@", "hold_rising")
    )

    print("gate on", liberty)
    real = paths.run(config, liberty, tmp_path / "paths.txt", tmp_path / "work")
    print((tmp_path / "paths.txt").read_text())
    print("gate on the exchanged copy")
    swapped = paths.run(config, exchanged, tmp_path / "exchanged.txt", tmp_path / "work", measured=real["ngspice"])
    print((tmp_path / "exchanged.txt").read_text())
    assert real["status"] == "pass"
    assert swapped["status"] == "fail" and swapped["worst_error"] > paths.BOUND


def written_flop(tmp_path):
    import json

    from bistable import liberty as liberty_module
    from bistable.thresholds import read_header

    # a library whose CLK-to-Q tables are the made-up ones of the Liberty test case
    data = json.loads((Path(__file__).parent / "cases" / "liberty" / "ff.json").read_text())
    data["cell"] = paths.CELL
    (tmp_path / f"{paths.CELL}.json").write_text(json.dumps(data))
    header = read_header(Path(__file__).parent / "cases" / "header_derate05.lib")
    return liberty_module.write_library([tmp_path / f"{paths.CELL}.json"], header, "hand", tmp_path / "hand.lib")


def test_hand_arrival_is_the_table_lookup(tmp_path):
    arrivals = paths.hand_arrivals(written_flop(tmp_path), wire_cap=5e-15, clock_transition=0.04e-9)

    # by hand: slew 0.04 ns is half way from 0.01 to 0.07; load 0.005 + 0.00162 pF is
    # (0.00662 - 0.003) / (0.02 - 0.003) of the way from 0.003 to 0.02
    share = (0.00662 - 0.003) / (0.017)
    low = 1.010131 + share * (1.010262 - 1.010131)
    high = 1.011861 + share * (1.011992 - 1.011861)
    assert arrivals["arrival rise"] == pytest.approx(0.5 * (low + high) * 1e-9, abs=1e-16)
    assert arrivals["arrival rise"] != pytest.approx(arrivals["arrival fall"], abs=1e-15)


def test_hand_arrival_needs_the_library(tmp_path):
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.hand_arrivals(tmp_path / "absent.lib")
    lib = written_flop(tmp_path)
    lib.write_text(lib.read_text().replace("rise_capacitance : 0.00162;", ""))
    with pytest.raises(paths.PathError, match="pin D has no rise_capacitance"):
        paths.hand_arrivals(lib)
