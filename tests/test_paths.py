"""Timed-path gate"""

import dataclasses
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
        paths.measure_edge("rise", None, load(CONFIG).search, tmp_path)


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


# offset searches


PS = 1e-12


class FakePath:
    """Outcomes of a made-up path in place of ngspice: each check passes on its own side of a boundary offset."""

    def __init__(self, monkeypatch, boundaries, backwards=()):
        self.boundaries = boundaries
        self.backwards = backwards
        self.runs = []
        monkeypatch.setattr(paths, "simulate", self.simulate)
        monkeypatch.setattr(paths, "reference_delay", lambda waves, index, start_high, bench, tstop: 300 * PS)
        monkeypatch.setattr(paths, "arrival", lambda waves, index, rising, bench, launch: 350 * PS)
        monkeypatch.setattr(paths, "judge_copy", self.judge)

    def simulate(self, copies, rising, bench, folder, name):
        self.runs.append(list(copies))
        return copies, paths.LAUNCH, 10e-9

    def judge(self, waves, index, kind, rising, bench, tstop, references):
        offset = waves[index].offset
        passes_high = (kind == "setup") != (kind in self.backwards)
        return offset >= self.boundaries[kind] if passes_high else offset <= self.boundaries[kind]


def search_config(**changes):
    return dataclasses.replace(load(CONFIG).search, **changes)


BOUNDARIES = {"setup": 435.03 * PS, "hold": 409.47 * PS, "hold from new": 400.21 * PS}


def test_offsets_are_the_passing_ends(monkeypatch, tmp_path):
    fake = FakePath(monkeypatch, BOUNDARIES)
    config = search_config()
    result = paths.measure_edge("rise", None, config, tmp_path)
    print({name: value / PS for name, value in result.items() if "offset" in name})

    # setup passes high and hold passes low, and each value is a passing offset within the resolution
    setup = result["setup offset rise"]
    assert BOUNDARIES["setup"] <= setup < BOUNDARIES["setup"] + config.resolution
    for kind, key in (("hold", "hold offset rise, FF2 at old"), ("hold from new", "hold offset rise, FF2 at new")):
        assert BOUNDARIES[kind] - config.resolution < result[key] <= BOUNDARIES[kind]
        assert fake.judge([paths.Copy("old", result[key])], 0, kind, True, None, None, None)

    # one run per round, the first with both ends of every search and the two references
    assert result["rounds rise"] == len(fake.runs) <= config.max_rounds
    assert len(fake.runs[0]) == 6
    assert all(len(copies) <= 3 for copies in fake.runs[1:])


@pytest.mark.parametrize("old, new", [(409.47 * PS, 400.21 * PS), (400.21 * PS, 409.47 * PS)])
def test_hold_offset_is_the_least_over_both_prior_values(monkeypatch, tmp_path, old, new):
    FakePath(monkeypatch, dict(BOUNDARIES, **{"hold": old, "hold from new": new}))
    result = paths.measure_edge("fall", None, search_config(), tmp_path)
    lesser = "old" if old < new else "new"
    assert result["hold offset fall"] == result[f"hold offset fall, FF2 at {lesser}"]
    assert result["hold offset fall"] == pytest.approx(min(old, new), abs=0.1 * PS)


# two widenings reach 4 ns on the setup side and -3 ns on the hold side, whose step starts at its 0 ps end
@pytest.mark.parametrize("kind, reached, missed, negated", [
    ("setup", 3.9e-9, 4.1e-9, ""),
    ("hold from new", -2.9e-9, -3.1e-9, " (searched on the negated offset)"),
])
def test_search_without_bracket_fails(monkeypatch, tmp_path, kind, reached, missed, negated):
    FakePath(monkeypatch, dict(BOUNDARIES, **{kind: reached}))
    result = paths.measure_edge("rise", None, search_config(widen_count=2), tmp_path)
    assert result[f"{kind.replace(' from new', '')} offset rise"] == pytest.approx(reached, abs=0.1 * PS)

    FakePath(monkeypatch, dict(BOUNDARIES, **{kind: missed}))
    with pytest.raises(paths.BracketError) as error:
        paths.measure_edge("rise", None, search_config(widen_count=2), tmp_path)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{kind} side, rise data: no bracket formed after widening 2 times")
    assert negated in message
    assert message.count("outcomes") == 1
    assert "; outcomes by offset " in message and " pass" not in message.split("; outcomes by offset ")[1]


def test_search_running_backwards_fails(monkeypatch, tmp_path):
    FakePath(monkeypatch, BOUNDARIES, backwards=("hold",))
    with pytest.raises(paths.BracketError, match=r"hold side, rise data: passes at the low end .* "
                                                 r"\(searched on the negated offset\); outcomes by offset "
                                                 r"0\.0 ps fail, 1000\.0 ps pass"):
        paths.measure_edge("rise", None, search_config(), tmp_path)


def test_round_limit_just_either_side(monkeypatch, tmp_path):
    # the ends take one round and 1000 ps halves below 0.1 ps in fourteen more
    FakePath(monkeypatch, BOUNDARIES)
    result = paths.measure_edge("rise", None, search_config(max_rounds=15), tmp_path)
    assert result["rounds rise"] == 15
    FakePath(monkeypatch, BOUNDARIES)
    with pytest.raises(paths.BracketError, match=r"side, rise data: still 0\.122 ps wide after 14 rounds"):
        paths.measure_edge("rise", None, search_config(max_rounds=14), tmp_path)


def test_report_states_the_resolution(tmp_path):
    result = {"liberty": "hand.lib", "wire_cap": 5e-15, "resolution": 0.1 * PS, "bound": paths.BOUND,
              "figures": {"arrival rise": {"sta": 350 * PS, "ngspice": 349 * PS, "error": 0.003}},
              "ngspice": {"rounds rise": 15, "rounds fall": 16}, "worst": "arrival rise", "worst_error": 0.003,
              "status": "pass", "cpu_seconds": 1.0}
    paths.write_report(tmp_path / "paths.txt", result)
    text = (tmp_path / "paths.txt").read_text()
    assert "offsets at the passing end, resolution 0.1 ps" in text
    assert "ngspice rounds                            15        16" in text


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

    # both flops on the path's rails, in the cell's port order
    lines = paths.copy_lines(3, paths.Copy("old", 0.0), True, setting, paths.LAUNCH).splitlines()
    assert lines[0] == "* copy 3, FF2 at the old value, offset 0.000 ps"
    assert f"xlaunch_3 clk1_3 d1_3 vgnd vgnd vpwr vpwr d2_3 qn1_3 {paths.CELL}" in lines
    assert f"xcapture_3 clk2_3 d2_3 vgnd vgnd vpwr vpwr q2_3 qn2_3 {paths.CELL}" in lines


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
