"""Timed-path gate"""

import dataclasses
import math
import os
import re
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bistable import deck, ngspice, paths
from bistable.config import load
from bistable.crossings import Levels, MeasurementError
from bistable.thresholds import read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths"
CONFIG = ROOT / "configs" / "sky130hd_tt.toml"
SAMPLES = ROOT / "doc" / "samples"
RELEASE_LIBERTY = SAMPLES / "bistable_tt.lib"
HANDMADE = CASES / "handmade_scan.lib"
PS = 1e-12


def report_text(name="ff2ff"):
    return (CASES / f"report_{name}.txt").read_text()


def thresholds():
    return read_header(load(CONFIG).corner.liberty_header).thresholds


# report parsing

# figures of each design on the handmade library, worked out by hand in test_sta_on_test_liberty
HANDMADE_FIGURES = {
    "ff2ff": {"arrival rise": 374.8, "setup offset rise": 496.6, "hold offset rise": 424.8,
              "arrival fall": 374.8, "setup offset fall": 596.6, "hold offset fall": 474.8},
    "ff2latch": {"arrival rise": 371.5, "setup offset rise": 502.6, "hold offset rise": 411.5,
                 "arrival fall": 371.5, "setup offset fall": 542.6, "hold offset fall": 451.5},
    "gated": {"arrival rise": 372.6, "setup offset rise": 513.9, "hold offset rise": 432.6,
              "arrival fall": 372.6, "setup offset fall": 553.9, "hold offset fall": 462.6,
              "clock rise": 254.8, "clock fall": 274.8},
    "reset": {"arrival rise": 385.9, "recovery offset rise": 210.0, "removal offset rise": 61.9},
    "scan": {"arrival rise": 388.2, "setup offset rise": 516.3, "hold offset rise": 448.2,
             "arrival fall": 370.5, "setup offset fall": 538.7, "hold offset fall": 460.5},
}


def sta_text(lib, folder, design):
    """Output of DESIGN's OpenSTA script on LIB, with the design's own inputs such as its SPEF."""
    return paths.run_sta(lib, folder, design.script, inputs=design.sta_inputs(folder))


@pytest.mark.parametrize("name", list(HANDMADE_FIGURES))
def test_report_gives_offsets(name):
    figures = paths.DESIGN[name].parse_report(report_text(name))
    print(name, {key: round(value / PS, 2) for key, value in figures.items()})
    assert figures.keys() == HANDMADE_FIGURES[name].keys()
    for key, value in HANDMADE_FIGURES[name].items():
        assert figures[key] == pytest.approx(value * PS, abs=0.01 * PS), key


@pytest.mark.parametrize("name, section", [(design.name, section) for design in paths.DESIGNS
                                           for section in ["units"] + design.sections() + ["end"]])
def test_missing_section_fails(name, section):
    text = report_text(name)
    assert f"== {section}\n" in text
    with pytest.raises(paths.ReportError):
        paths.DESIGN[name].parse_report(text.replace(f"== {section}\n", ""))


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
        ("10.0000   clock clk (rise edge)", "10.0000   clock clk (rize edge)"),
    ],
)
def test_garbled_report_fails(old, new):
    text = report_text()
    assert old in text
    with pytest.raises(paths.ReportError):
        paths.DESIGN["ff2ff"].parse_report(text.replace(old, new, 1))


@pytest.mark.parametrize(
    "old, new",
    [
        ("gate nominal pulse width                1.0010", "gate nominal pulse width                1.00l0"),
        ("library setup time                     -0.1711", "library setup time                     -0.17 1"),
        ("max time borrow                         0.8299", "max time borow                          0.8299"),
        ("actual time borrow                      0.8299", "actual time borrow                      0.8299 ns"),
        ("Time Borrowing Information", "Time Borrowing Info"),
        ("0.0010    0.0010   clock gate (fall edge)", "0.0010    0.0010   clock gate (fell edge)"),
        ("^ capture/D", "v capture/D"),
    ],
)
def test_garbled_latch_report_fails(old, new):
    text = report_text("ff2latch")
    assert old in text
    with pytest.raises(paths.ReportError):
        paths.DESIGN["ff2latch"].parse_report(text.replace(old, new, 1))


def test_latch_borrowing_under_its_limit_fails():
    text = report_text("ff2latch").replace("actual time borrow                      0.8299",
                                          "actual time borrow                      0.4000", 1)
    with pytest.raises(paths.ReportError, match="slack does not reach the closing edge"):
        paths.DESIGN["ff2latch"].parse_report(text)


def test_latch_report_without_borrowing_fails():
    # a setup check of the latch that shows neither its borrowing nor a library setup time line
    text = report_text("ff2latch")
    head, _, tail = text.partition("Time Borrowing Information")
    tail = tail.split("\n\n\n", 1)[1]
    with pytest.raises(paths.ReportError, match="no library setup time line"):
        paths.DESIGN["ff2latch"].parse_report(head + "\n" + tail)


@pytest.mark.parametrize(
    "old, new",
    [
        ("         0.2548 network latency gated/CLK", "         0.25x8 network latency gated/CLK"),
        ("         0.2748 network latency gated/CLK", "         0.2748 network latncy gated/CLK"),
        ("rise -> rise", "rise -> fall"),
        ("fall -> fall", "rise -> rise"),
        ("         0.2548 network latency gated/CLK", "         0.2548 network latency launch/CLK"),
        ("         0.2548 network latency gated/CLK", " 0.2500  0.2548 network latency gated/CLK"),
        ("Clock clk", "Clock clk clk"),
    ],
)
def test_garbled_latency_fails(old, new):
    text = report_text("gated")
    assert old in text
    with pytest.raises(paths.ReportError):
        paths.DESIGN["gated"].parse_report(text.replace(old, new, 1))


@pytest.mark.parametrize("name", ["ff2ff", "ff2latch", "gated"])
def test_report_lacking_a_check_fails(name):
    # OpenSTA prints this in place of a check that the library does not hold
    text = report_text(name)
    head, _, tail = text.partition("== setup fall\n")
    tail = tail[tail.index("== hold rise\n"):]
    with pytest.raises(paths.ReportError, match="setup fall"):
        paths.DESIGN[name].parse_report(head + "== setup fall\nNo paths found.\n" + tail)


@pytest.mark.parametrize("check, following", [("recovery", "removal rise"), ("removal", "end")])
def test_reset_report_lacking_a_check_fails(check, following):
    text = report_text("reset")
    head, _, tail = text.partition(f"== {check} rise\n")
    tail = tail[tail.index(f"== {following}\n"):]
    with pytest.raises(paths.ReportError, match=f"{check} rise"):
        paths.DESIGN["reset"].parse_report(head + f"== {check} rise\nNo paths found.\n" + tail)


@pytest.mark.parametrize(
    "old, new",
    [
        ("9.7900   slack (MET)", "9.79O0   slack (MET)"),
        ("0.1760   10.1760   library recovery time", "0.1760   10.1760   library recovery"),
        ("0.3240    0.3240   library removal time", "0.3240    0.3240   library removal  time"),
        ("^ capture/RESET_B", "v capture/RESET_B"),
        ("^ capture/RESET_B", "^ capture/D"),
        ("Path Type: max", "Path Type: min"),
        ("Path Group: asynchronous", "Path Group: async group"),
        ("0.0000    0.0000   clock clk (rise edge)\n                       0.0000    0.0000   clock source",
         "0.0000    0.0000   clock clk (fall edge)\n                       0.0000    0.0000   clock source"),
        ("== removal rise", "== removal fall"),
    ],
)
def test_garbled_reset_report_fails(old, new):
    text = report_text("reset")
    assert old in text
    with pytest.raises(paths.ReportError):
        paths.DESIGN["reset"].parse_report(text.replace(old, new, 1))


def test_reset_report_with_a_falling_section_fails():
    # RESET_B has rise_constraint tables only, so a fall section is not the design's
    text = report_text("reset").replace("== end\n", "== recovery fall\n== end\n")
    with pytest.raises(paths.ReportError, match="unknown section recovery fall"):
        paths.DESIGN["reset"].parse_report(text)


def test_error_line_fails():
    text = report_text().replace("== end", "Error: ff2ff.tcl, 20 invalid command name\n== end")
    with pytest.raises(paths.ReportError):
        paths.DESIGN["ff2ff"].parse_report(text)


def test_sta_on_test_liberty(tmp_path):
    for design in paths.DESIGNS:
        figures = design.parse_report(sta_text(HANDMADE, tmp_path / design.name, design))
        for key, value in HANDMADE_FIGURES[design.name].items():
            assert figures[key] == pytest.approx(value * PS, abs=0.01 * PS), (design.name, key)

    # by hand, launch clock-to-Q at 50 ps clock transition: 0.3 + 0.04 / 0.49 * 0.1 ns, plus 0.1 ns times the
    # load's share from 1 to 10 fF: 2 fF pin and 5 fF wire for ff2ff, the latch's 1.7 fF D, the clock gate's
    # 1.8 fF GATE; the output slew is 0.05 ns plus the same share of 0.1 ns
    launch = 0.3 + 0.04 / 0.49 * 0.1
    assert launch + (0.0067 - 0.001) / 0.009 * 0.1 == pytest.approx(0.3715, abs=1e-4)
    assert launch + (0.0068 - 0.001) / 0.009 * 0.1 == pytest.approx(0.3726, abs=1e-4)

    # the latch's setup at 0.1133 ns on D: 0.11 rising, 0.15 falling, plus 0.1 ns times (0.1133 - 0.01) / 0.49;
    # hold is -0.04 and -0.08; offsets are arrival plus setup and arrival minus hold
    slew = 0.05 + (0.0067 - 0.001) / 0.009 * 0.1
    share = (slew - 0.01) / 0.49 * 0.1
    assert 0.3715 + 0.11 + share == pytest.approx(0.5026, abs=1e-4)
    assert 0.3715 + 0.15 + share == pytest.approx(0.5426, abs=1e-4)
    assert 0.3715 + 0.04 == pytest.approx(0.4115)

    # the clock gate: setup 0.12 and 0.16 plus the share at 0.1144 ns, hold -0.06 and -0.09; CLK to GCLK
    # into the 5 fF wire and the flop's 2 fF CLK is 0.18 (rise) and 0.2 (fall) plus the same terms as launch
    slew = 0.05 + (0.0068 - 0.001) / 0.009 * 0.1
    share = (slew - 0.01) / 0.49 * 0.1
    assert 0.3726 + 0.12 + share == pytest.approx(0.5139, abs=1e-4)
    assert 0.3726 + 0.09 == pytest.approx(0.4626)
    assert 0.18 + 0.04 / 0.49 * 0.1 + (0.007 - 0.001) / 0.009 * 0.1 == pytest.approx(0.2548, abs=1e-4)

    # the reset flop: the launch drives the wire and RESET_B's 3 fF rise capacitance; recovery -0.2 and
    # removal 0.3 plus the same share of 0.1 ns at the RESET_B slew; recovery is added and removal taken off
    arrival = launch + (0.008 - 0.001) / 0.009 * 0.1
    assert arrival == pytest.approx(0.3859, abs=1e-4)
    share = (0.05 + (0.008 - 0.001) / 0.009 * 0.1 - 0.01) / 0.49 * 0.1
    assert arrival - 0.2 + share == pytest.approx(0.2100, abs=1e-4)
    assert arrival - (0.3 + share) == pytest.approx(0.0619, abs=1e-4)

    # The scan flop's clock-to-output starts at 0.31 ns rising and 0.29 ns falling, with the wire's 5 fF and
    # SCD's 1.9 fF rise or 2.1 fF fall capacitance, and the 2 kOhm wire adds 2 kOhm times 2.5 fF and the pin.
    # OpenSTA sees less than the whole wire, so its arrival lies up to 5 ps below the sum.
    rise = 0.31 + 0.04 / 0.49 * 0.1 + (0.0069 - 0.001) / 0.009 * 0.1 + 2000 * (2.5e-15 + 1.9e-15) * 1e9
    fall = 0.29 + 0.04 / 0.49 * 0.1 + (0.0071 - 0.001) / 0.009 * 0.1 + 2000 * (2.5e-15 + 2.1e-15) * 1e9
    assert -0.005 < 0.3882 - rise < 0 and -0.005 < 0.3705 - fall < 0

    # SCD setup is 0.12 rising and 0.16 falling plus 0.1 ns times the 50 ps clock's share, hold -0.06 and -0.09
    assert 0.3882 + 0.12 + 0.04 / 0.49 * 0.1 == pytest.approx(0.5163, abs=1e-4)
    assert 0.3705 + 0.16 + 0.04 / 0.49 * 0.1 == pytest.approx(0.5387, abs=1e-4)
    assert 0.3882 + 0.06 == pytest.approx(0.4482) and 0.3705 + 0.09 == pytest.approx(0.4605)


def test_sta_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.run_sta(HANDMADE, tmp_path)


def test_liberty_missing_fails(tmp_path):
    with pytest.raises(paths.PathError, match="does not exist"):
        paths.run_sta(tmp_path / "nokit.lib", tmp_path)


def test_garbage_liberty_fails(tmp_path):
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("library (nokit) {\n  cell (x) {\n")
    with pytest.raises(paths.PathError, match="sta exited"):
        paths.run_sta(garbage, tmp_path)


@pytest.mark.parametrize("name, cell", [("ff2ff", paths.FLOP), ("ff2latch", paths.LATCH),
                                        ("gated", paths.CLOCK_GATE), ("reset", paths.RESET_FLOP),
                                        ("scan", paths.SCAN_FLOP)])
def test_cell_missing_from_liberty_fails(tmp_path, name, cell):
    other = tmp_path / "other.lib"
    other.write_text(HANDMADE.read_text().replace(f"cell ({cell})", "cell (other)"))
    design = paths.DESIGN[name]
    with pytest.raises(paths.ReportError, match="black box"):
        design.parse_report(sta_text(other, tmp_path, design))


def drop_timing(text, cell, timing_type, pin=None):
    """The library text without CELL's timing group of TIMING_TYPE, on PIN if given."""
    head, _, body = text.partition(f"cell ({cell})")
    # the cell's own pin, not the test_cell's
    start = body.index(f"\n        pin ({pin})") if pin else 0
    group = body.rindex("timing () {", 0, body.index(f"timing_type : {timing_type};", start))
    start = body.rindex("\n", 0, group) + 1

    # find the group's closing brace
    depth = 0
    for end in range(group, len(body)):
        depth += {"{": 1, "}": -1}.get(body[end], 0)
        if body[end] == "}" and depth == 0:
            break
    return head + f"cell ({cell})" + body[:start] + body[end + 2:]


@pytest.mark.parametrize("name, cell, timing_type, pin", [
    ("ff2latch", paths.LATCH, "setup_falling", None),
    ("ff2latch", paths.LATCH, "hold_falling", None),
    ("gated", paths.CLOCK_GATE, "setup_rising", None),
    ("gated", paths.CLOCK_GATE, "hold_rising", None),
    ("reset", paths.RESET_FLOP, "recovery_rising", None),
    ("reset", paths.RESET_FLOP, "removal_rising", None),
    ("scan", paths.SCAN_FLOP, "setup_rising", "SCD"),
    ("scan", paths.SCAN_FLOP, "hold_rising", "SCD"),
])
def test_liberty_without_a_check_fails(tmp_path, name, cell, timing_type, pin):
    lib = tmp_path / "lacking.lib"
    lib.write_text(drop_timing(HANDMADE.read_text(), cell, timing_type, pin))
    design = paths.DESIGN[name]
    text = sta_text(lib, tmp_path, design)
    with pytest.raises(paths.ReportError, match="No paths found|no library"):
        design.parse_report(text)


def test_sta_timeout_fails(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "sta"
    fake.write_text("#!/bin/sh\nexec /bin/sleep 30\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setattr(paths.sta, "STA_TIMEOUT", 1)
    with pytest.raises(paths.PathError, match="timed out after 1 s"):
        paths.run_sta(HANDMADE, tmp_path / "work", "gated.tcl")


def installed_spinit(root):
    """The share folder beside a fake ngspice in ROOT/bin, laid out as an installed one."""
    scripts = root / "share" / "ngspice" / "scripts"
    scripts.mkdir(parents=True)
    (scripts / "spinit").write_text("alias exit quit\n")


def test_ngspice_timeout_fails(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\nexec /bin/sleep 30\n")
    fake.chmod(0o755)
    installed_spinit(tmp_path)
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setattr(paths.testbench, "NGSPICE_TIMEOUT", 1)
    with pytest.raises(ngspice.SimulationError, match="timed out after 1 s"):
        paths.run_deck("* title\n.end\n", tmp_path / "run", "deck", ["v(q2_0)"], 1e-9)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        paths.run_deck("* title\n.end\n", tmp_path / "run", "deck", ["v(q2_0)"], 1e-9)


@pytest.mark.ngspice
def test_ngspice_error_fails(tmp_path):
    text = "* unknown subcircuit\nx1 a b nothing\nv1 a 0 1\n.tran 1p 10p\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        paths.run_deck(text, tmp_path / "run", "deck", ["v(a)"], 10e-12)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise ngspice.SimulationError("path_ff2ff.sp: ngspice reported: timestep too small")

    monkeypatch.setattr(paths.gate, "simulate", broken)
    for design in paths.DESIGNS:
        with pytest.raises(ngspice.SimulationError):
            paths.measure_edge(design, "rise", None, load(CONFIG).search, tmp_path)


# the command fails whenever a tool cannot run


def fake_netlists(folder):
    folder.mkdir()
    ports = {paths.FLOP: "CLK D VGND VNB VPB VPWR Q Q_N", paths.LATCH: "D GATE VGND VNB VPB VPWR Q",
             paths.CLOCK_GATE: "CLK GATE VGND VNB VPB VPWR GCLK", paths.RESET_FLOP: "CLK D RESET_B VGND VNB VPB VPWR Q",
             paths.SCAN_FLOP: "CLK D SCD SCE VGND VNB VPB VPWR Q"}
    for cell, line in ports.items():
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {line}\n.ends\n")
    return folder


def test_run_without_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        paths.run(load(CONFIG), HANDMADE, tmp_path / "paths.txt", tmp_path / "work")
    assert not (tmp_path / "paths.txt").exists()


@pytest.mark.parametrize("script", ["", "exec /bin/sleep 30\n"], ids=["missing", "timeout"])
def test_run_without_ngspice_fails(tmp_path, monkeypatch, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "sta").symlink_to(shutil.which("sta"))
    if script:
        (bin_dir / "ngspice").write_text("#!/bin/sh\n" + script)
        (bin_dir / "ngspice").chmod(0o755)
        installed_spinit(tmp_path)
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setattr(paths.testbench, "NGSPICE_TIMEOUT", 1)
    with pytest.raises(ngspice.SimulationError, match="not on PATH" if not script else "timed out"):
        paths.run(load(CONFIG), HANDMADE, tmp_path / "paths.txt", tmp_path / "work",
                  netlist_dir=fake_netlists(tmp_path / "netlists"))
    assert not (tmp_path / "paths.txt").exists()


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


def handmade_measured(errors):
    """ngspice figures that differ from OpenSTA's on the handmade library by the given error, by name."""
    measured = {}
    for name, figures in HANDMADE_FIGURES.items():
        measured[name] = {key: value * PS for key, value in figures.items()}
        for key, error in errors.get(name, {}).items():
            measured[name][key] = figures[key] * PS / (1 + error)
    return measured


@pytest.mark.parametrize("error, status", [(0.1001, "fail"), (0.0999, "pass")])
@pytest.mark.parametrize("name, figure", [("ff2latch", "hold offset fall"), ("gated", "clock fall"),
                                          ("reset", "removal offset rise"), ("scan", "arrival fall")])
def test_run_at_the_bound(tmp_path, error, status, name, figure):
    measured = handmade_measured({name: {figure: error}})
    result = paths.run(load(CONFIG), HANDMADE, tmp_path / "paths.txt", tmp_path / "work", measured=measured)
    text = (tmp_path / "paths.txt").read_text()
    print(text)
    assert result["status"] == status
    assert result["worst"] == f"{name} {figure}"
    assert result["designs"][name]["worst"] == figure
    assert f"Status: {status}" in text
    for design in paths.DESIGNS:
        assert f"{design.name}: {design.title}" in text

    # every design's SDF is written and read back, and the report lists it
    assert "SDF, written by OpenSTA and read back with every check and delay annotated" in text
    for name, checks, conditional in (("scan", 24, 16), ("enable", 8, 4), ("reset", 6, 0)):
        assert re.search(rf"^{name} +{checks} +{conditional}  \S+{name}\.sdf$", text, re.MULTILINE), name


@pytest.mark.parametrize("designs", [paths.DESIGNS, paths.DESIGNS[::-1]], ids=["in order", "reversed"])
@pytest.mark.parametrize("latch, gated", [(0.03, 0.05), (0.05, 0.03)])
def test_run_takes_the_worst_design(tmp_path, designs, latch, gated):
    measured = handmade_measured({"ff2latch": {"setup offset rise": latch}, "gated": {"hold offset rise": gated}})
    result = paths.run(load(CONFIG), HANDMADE, tmp_path / "paths.txt", tmp_path / "work", measured=measured,
                       designs=designs)
    expected = "ff2latch setup offset rise" if latch > gated else "gated hold offset rise"
    assert result["worst"] == expected
    assert result["worst_error"] == pytest.approx(max(latch, gated))
    assert f"Worst: {expected}, {max(latch, gated) * 100:.2f} %" in (tmp_path / "paths.txt").read_text()


def test_run_without_a_design_figure_fails(tmp_path):
    measured = handmade_measured({})
    del measured["gated"]["clock fall"]
    with pytest.raises(paths.PathError, match="no ngspice figure for clock fall"):
        paths.run(load(CONFIG), HANDMADE, tmp_path / "paths.txt", tmp_path / "work", measured=measured)
    del measured["gated"]
    with pytest.raises(paths.PathError, match="no ngspice figures for gated"):
        paths.run(load(CONFIG), HANDMADE, tmp_path / "paths.txt", tmp_path / "work", measured=measured)


# offset searches


class FakePath:
    """Outcomes of a made-up path in place of ngspice: each check passes on its own side of a boundary offset."""

    def __init__(self, monkeypatch, design, boundaries, backwards=()):
        self.boundaries = boundaries
        self.backwards = backwards
        self.runs = []
        monkeypatch.setattr(paths.gate, "simulate", self.simulate)
        monkeypatch.setattr(design, "measure", self.measure)
        monkeypatch.setattr(design, "judge", self.judge)

    def simulate(self, design, copies, rising, bench, folder, name):
        self.runs.append(list(copies))
        return copies, paths.LAUNCH, 10e-9

    @staticmethod
    def measure(waves, index, rising, bench, tstop, launch):
        return {"setup": 300 * PS, "hold": 310 * PS, "rise": 150 * PS, "fall": 160 * PS, "recovery": 320 * PS,
                "arrival": 350 * PS, "wire": 9 * PS, "hold, D at new": 312 * PS}

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        offset = waves[index].offset
        passes_high = (kind in ("setup", "recovery")) != (kind in self.backwards)
        return offset >= self.boundaries[kind] if passes_high else offset <= self.boundaries[kind]


def search_config(**changes):
    return dataclasses.replace(load(CONFIG).search, **changes)


BOUNDARIES = {"setup": 435.03 * PS, "hold": 409.47 * PS, "hold from new": 400.21 * PS,
              "hold, D at new": 404.12 * PS, "hold from new, D at new": 411.86 * PS,
              "recovery": 170.37 * PS, "removal": 91.62 * PS}


# the first round holds both ends of every search and the references; searches of one prior value share ends
@pytest.mark.parametrize("name, first", [("ff2ff", 6), ("ff2latch", 3), ("gated", 3), ("scan", 11)])
def test_offsets_are_the_passing_ends(monkeypatch, tmp_path, name, first):
    design = paths.DESIGN[name]
    fake = FakePath(monkeypatch, design, BOUNDARIES)
    config = search_config()
    result = paths.measure_edge(design, "rise", None, config, tmp_path)
    print({key: value / PS for key, value in result.items() if "offset" in key})

    # setup passes high and hold passes low, and each value is a passing offset within the resolution
    setup = result["setup offset rise"]
    assert BOUNDARIES["setup"] <= setup < BOUNDARIES["setup"] + config.resolution
    both = name in ("ff2ff", "scan")
    at_new_d = {"old": "", "new": ", D at new"}
    names = {entry.kind: f", FF2 at {entry.prior}{at_new_d[entry.data]}" if both else "" for entry in design.searches}
    holds = [(entry.kind, result[f"hold offset rise{names[entry.kind]}"])
             for entry in design.searches if entry.kind != "setup"]
    for kind, value in holds:
        assert BOUNDARIES[kind] - config.resolution < value <= BOUNDARIES[kind]
        assert fake.judge([paths.Copy("old", value)], 0, kind, True, None, None, None)

    # one run per round
    assert result["rounds rise"] == len(fake.runs) <= config.max_rounds
    assert len(fake.runs[0]) == first
    assert all(len(copies) <= len(design.searches) for copies in fake.runs[1:])


@pytest.mark.parametrize("name", ["ff2ff", "scan"])
@pytest.mark.parametrize("old, new", [(409.47 * PS, 400.21 * PS), (400.21 * PS, 409.47 * PS)])
def test_hold_offset_is_the_least_over_both_prior_values(monkeypatch, tmp_path, old, new, name):
    design = paths.DESIGN[name]
    FakePath(monkeypatch, design, dict(BOUNDARIES, **{"hold": old, "hold from new": new, "hold, D at new": 430 * PS,
                                                      "hold from new, D at new": 430 * PS}))
    result = paths.measure_edge(design, "fall", None, search_config(), tmp_path)
    lesser = "old" if old < new else "new"
    assert result["hold offset fall"] == result[f"hold offset fall, FF2 at {lesser}"]
    assert result["hold offset fall"] == pytest.approx(min(old, new), abs=0.1 * PS)


SCAN_HOLDS = {"hold": "FF2 at old", "hold from new": "FF2 at new", "hold, D at new": "FF2 at old, D at new",
              "hold from new, D at new": "FF2 at new, D at new"}


@pytest.mark.parametrize("least", list(SCAN_HOLDS))
@pytest.mark.parametrize("reverse", [False, True])
def test_scan_hold_offset_is_the_least_over_both_levels_of_d(monkeypatch, tmp_path, least, reverse):
    # each hold search in turn lies lowest, the others above it in one order and in the reverse
    others = [kind for kind in SCAN_HOLDS if kind != least]
    if reverse:
        others.reverse()
    boundaries = dict(BOUNDARIES, **{least: 395.55 * PS},
                      **{kind: (401.0 + 4.0 * rank) * PS for rank, kind in enumerate(others)})
    design = paths.DESIGN["scan"]
    fake = FakePath(monkeypatch, design, boundaries)
    result = paths.measure_edge(design, "fall", None, search_config(), tmp_path)
    print({key: round(value / PS, 2) for key, value in result.items() if "offset" in key})
    assert result["hold offset fall"] == result[f"hold offset fall, {SCAN_HOLDS[least]}"]
    assert result["hold offset fall"] == pytest.approx(395.55 * PS, abs=0.1 * PS)

    # the searches at D's new level run on copies with D at that level, the others with D at the old one
    levels = {(copy.prior, copy.data) for copies in fake.runs for copy in copies}
    assert levels == {("old", "old"), ("new", "old"), ("old", "new"), ("new", "new")}


def test_reset_offsets_are_the_passing_ends(monkeypatch, tmp_path):
    design = paths.DESIGN["reset"]
    fake = FakePath(monkeypatch, design, BOUNDARIES)
    config = search_config()
    result = paths.measure_edge(design, "rise", None, config, tmp_path)
    print({key: value / PS for key, value in result.items() if "offset" in key})

    # recovery passes late and removal early, each within the resolution of its boundary
    assert BOUNDARIES["recovery"] <= result["recovery offset rise"] < BOUNDARIES["recovery"] + config.resolution
    assert BOUNDARIES["removal"] - config.resolution < result["removal offset rise"] <= BOUNDARIES["removal"]
    assert result["arrival rise"] == 350 * PS

    # both searches share their ends, and every copy preconditions the capture flop through the launch data
    assert len(fake.runs[0]) == 3
    assert all(copy.prior == "new" for copies in fake.runs for copy in copies)
    assert result["rounds rise"] == len(fake.runs)


def test_reset_search_running_backwards_fails(monkeypatch, tmp_path):
    FakePath(monkeypatch, paths.DESIGN["reset"], BOUNDARIES, backwards=("removal",))
    with pytest.raises(paths.BracketError, match=r"removal side, rise data: passes at the low end .* "
                                                 r"\(searched on the negated offset\)"):
        paths.measure_edge(paths.DESIGN["reset"], "rise", None, search_config(), tmp_path)


def test_reset_is_timed_on_the_release_only(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(paths.gate, "measure_edge", lambda design, edge, *args: calls.append((design.name, edge)) or {})
    monkeypatch.setattr(paths.gate, "bench", lambda *args, **kwargs: None)
    paths.measure(load(CONFIG), [paths.DESIGN["reset"]], tmp_path)
    assert calls == [("reset", "rise")]
    with pytest.raises(paths.PathError, match="RESET_B rising only"):
        paths.DESIGN["reset"].copy_lines(0, paths.Copy("new", 0.0), False, make_bench(), paths.LAUNCH)


def test_gated_clock_figures_come_from_the_rising_data_edge(monkeypatch, tmp_path):
    design = paths.DESIGN["gated"]
    FakePath(monkeypatch, design, BOUNDARIES)
    rise = paths.measure_edge(design, "rise", None, search_config(), tmp_path)
    fall = paths.measure_edge(design, "fall", None, search_config(), tmp_path)
    assert rise["clock rise"] == 150 * PS and rise["clock fall"] == 160 * PS
    assert "clock rise" not in fall and fall["pulse rise fall"] == 150 * PS


# two widenings reach 4 ns on the setup side and -3 ns on the hold side, whose step starts at its 0 ps end
@pytest.mark.parametrize("kind, reached, missed, negated", [
    ("setup", 3.9e-9, 4.1e-9, ""),
    ("hold from new", -2.9e-9, -3.1e-9, " (searched on the negated offset)"),
])
def test_search_without_bracket_fails(monkeypatch, tmp_path, kind, reached, missed, negated):
    design = paths.DESIGN["ff2ff"]
    FakePath(monkeypatch, design, dict(BOUNDARIES, **{kind: reached}))
    result = paths.measure_edge(design, "rise", None, search_config(widen_count=2), tmp_path)
    assert result[f"{kind.replace(' from new', '')} offset rise"] == pytest.approx(reached, abs=0.1 * PS)

    FakePath(monkeypatch, design, dict(BOUNDARIES, **{kind: missed}))
    with pytest.raises(paths.BracketError) as error:
        paths.measure_edge(design, "rise", None, search_config(widen_count=2), tmp_path)
    message = str(error.value)
    print(message)
    assert message.startswith(f"{kind} side, rise data: no bracket formed after widening 2 times")
    assert negated in message
    assert message.count("outcomes") == 1
    assert "; outcomes by offset " in message and " pass" not in message.split("; outcomes by offset ")[1]


@pytest.mark.parametrize("name", ["ff2ff", "ff2latch", "gated"])
def test_search_running_backwards_fails(monkeypatch, tmp_path, name):
    design = paths.DESIGN[name]
    FakePath(monkeypatch, design, BOUNDARIES, backwards=("hold",))
    with pytest.raises(paths.BracketError, match=r"hold side, rise data: passes at the low end .* "
                                                 r"\(searched on the negated offset\); outcomes by offset "
                                                 r"0\.0 ps fail, 1000\.0 ps pass"):
        paths.measure_edge(design, "rise", None, search_config(), tmp_path)


def test_round_limit_just_either_side(monkeypatch, tmp_path):
    # the ends take one round and 1000 ps halves below 0.1 ps in fourteen more
    design = paths.DESIGN["ff2latch"]
    FakePath(monkeypatch, design, BOUNDARIES)
    result = paths.measure_edge(design, "rise", None, search_config(max_rounds=15), tmp_path)
    assert result["rounds rise"] == 15
    FakePath(monkeypatch, design, BOUNDARIES)
    with pytest.raises(paths.BracketError, match=r"side, rise data: still 0\.122 ps wide after 14 rounds"):
        paths.measure_edge(design, "rise", None, search_config(max_rounds=14), tmp_path)


def test_failed_search_stops_the_others(monkeypatch, tmp_path):
    # the first search fails at once, the queued ones never start and the running ones stop at their next round
    calls = []

    def simulate(design, copies, rising, bench, folder, name):
        calls.append((design.name, rising))
        if (design.name, rising) == ("ff2ff", True):
            raise ngspice.SimulationError("ff2ff: ngspice reported: timestep too small")
        time.sleep(0.05)
        return copies, paths.LAUNCH, 10e-9

    monkeypatch.setattr(paths.gate, "simulate", simulate)
    monkeypatch.setattr(paths.gate, "bench", lambda *args, **kwargs: None)
    for design in paths.DESIGNS:
        monkeypatch.setattr(design, "measure", FakePath.measure)
        monkeypatch.setattr(design, "judge", lambda waves, index, *args: waves[index].offset >= 0.5e-9)
    with pytest.raises(ngspice.SimulationError, match="timestep too small"):
        paths.measure(load(CONFIG), paths.DESIGNS, tmp_path)
    print(calls)
    assert len(calls) < 10
    assert ("gated", True) not in calls and ("gated", False) not in calls


def test_report_states_the_resolution(tmp_path):
    design = {"title": "hand to hand", "figures": {"arrival rise": {"sta": 350 * PS, "ngspice": 349 * PS,
                                                                    "error": 0.003}},
              "worst": "arrival rise", "worst_error": 0.003, "ngspice": {"rounds rise": 15, "rounds fall": 16}}
    result = {"liberty": "hand.lib", "wire_cap": 5e-15, "resolution": 0.1 * PS, "bound": paths.BOUND,
              "designs": {"ff2latch": design}, "worst": "ff2latch arrival rise", "worst_error": 0.003,
              "status": "pass", "cpu_seconds": 1.0}
    paths.write_report(tmp_path / "paths.txt", result)
    text = (tmp_path / "paths.txt").read_text()
    print(text)
    assert "offsets at the passing end, resolution 0.1 ps" in text
    assert "ff2latch: hand to hand" in text
    assert "ngspice rounds                            15        16" in text
    assert "Worst: ff2latch arrival rise, 0.30 %" in text


# deck stimulus


def test_edges_cross_at_stated_times():
    points = paths.edge_points([(1e-9, True), (2e-9, False)], 1.8, thresholds(), 0.05e-9)
    times = [t for t, _ in points]
    volts = [v for _, v in points]
    assert times == sorted(times)
    for moment in (1e-9, 2e-9):
        crossing = [t for t in times if abs(t - moment) < 0.1e-9]
        assert len(crossing) == 2
        assert sum(crossing) / 2 == pytest.approx(moment)
    assert volts[0] == 0.0 and volts[-1] == 0.0


def make_bench(**changes):
    ports = {paths.FLOP: ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"),
             paths.LATCH: ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"),
             paths.CLOCK_GATE: ("CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"),
             paths.RESET_FLOP: ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
             paths.SCAN_FLOP: ("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q")}
    values = dict(models="", options="", netlists={cell: Path(f"{cell}.spice") for cell in ports}, ports=ports,
                  vdd=1.8, temperature=25.0, levels=None, thresholds=thresholds(), tran_options=load(CONFIG).options,
                  constraint_load=2e-15, wire_cap=5e-15, clock_transition=0.05e-9, data_transition=0.05e-9)
    values.update(changes)
    return paths.Bench(**values)


def source(lines, name):
    """PWL points of the source NAME among a copy's lines."""
    line = next(line for line in lines if line.startswith(f"{name} "))
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(numbers[::2], numbers[1::2]))


def crossings(points, level=0.9):
    """Times at which a PWL source crosses LEVEL."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def test_copy_preconditions_capture_flop():
    setting = make_bench()
    design = paths.DESIGN["ff2ff"]

    # data source of a rising data edge, from each prior value of FF2
    def data_source(prior):
        lines = design.copy_lines(0, paths.Copy(prior, 0.4e-9), True, setting, paths.LAUNCH).splitlines()
        return next(line for line in lines if line.startswith("vd_0")).split("pwl(")[1].split()

    from_old, from_new = data_source("old"), data_source("new")
    assert from_old[1] == "0" and len(from_old) == 6
    assert from_new[1] == "1.8" and len(from_new) == 10
    with pytest.raises(paths.PathError):
        data_source("neither")

    # both flops on the path's rails, in the cell's port order
    lines = design.copy_lines(3, paths.Copy("old", 0.0), True, setting, paths.LAUNCH).splitlines()
    assert lines[0] == "* copy 3, FF2 at the old value, offset 0.000 ps"
    assert f"xlaunch_3 clk1_3 d1_3 vgnd vgnd vpwr vpwr d2_3 qn1_3 {paths.FLOP}" in lines
    assert f"xcapture_3 clk2_3 d2_3 vgnd vgnd vpwr vpwr q2_3 qn2_3 {paths.FLOP}" in lines


def test_latch_copy_opens_early_and_closes_at_the_offset():
    lines = paths.DESIGN["ff2latch"].copy_lines(2, paths.Copy("old", 0.4e-9), False, make_bench(),
                                                paths.LAUNCH).splitlines()
    print("\n".join(lines))
    assert lines[0] == "* copy 2, latch closing at offset 400.000 ps"
    assert f"xcapture_2 d2_2 clk2_2 vgnd vgnd vpwr vpwr q2_2 {paths.LATCH}" in lines
    assert "cload_2 q2_2 0 2e-15" in lines and "cwire_2 d2_2 0 5e-15" in lines
    assert crossings(source(lines, "vclk2_2")) == pytest.approx([paths.GATE_OPEN, paths.LAUNCH + 0.4e-9])
    assert crossings(source(lines, "vclk1_2"))[-1] == pytest.approx(paths.LAUNCH)
    assert source(lines, "vd_2")[0] == (0.0, 1.8)


def test_clock_gate_copy_pulses_at_the_offset():
    lines = paths.DESIGN["gated"].copy_lines(1, paths.Copy("old", -0.2e-9), True, make_bench(),
                                             paths.LAUNCH).splitlines()
    print("\n".join(lines))
    assert f"xclock_gate_1 clk2_1 d2_1 vgnd vgnd vpwr vpwr q2_1 {paths.CLOCK_GATE}" in lines
    assert f"xgated_1 q2_1 vgnd vgnd vgnd vpwr vpwr q3_1 qn3_1 {paths.FLOP}" in lines
    assert "cgclk_1 q2_1 0 5e-15" in lines
    rise = paths.LAUNCH - 0.2e-9
    assert crossings(source(lines, "vclk2_1"))[-2:] == pytest.approx([rise, rise + paths.CLOCK_HIGH])
    assert source(lines, "vd_1")[0] == (0.0, 0.0)


def test_reset_copy_sets_clears_and_releases():
    lines = paths.DESIGN["reset"].copy_lines(4, paths.Copy("new", 0.15e-9), True, make_bench(),
                                             paths.LAUNCH).splitlines()
    print("\n".join(lines))
    assert lines[0] == "* copy 4, capture CLK at offset 150.000 ps"
    assert f"xcapture_4 clk2_4 vpwr d2_4 vgnd vgnd vpwr vpwr q2_4 {paths.RESET_FLOP}" in lines
    assert "cload_4 q2_4 0 2e-15" in lines and "cwire_4 d2_4 0 5e-15" in lines

    # launch data high, low at the old-value edge, high again for the release at the launch edge
    data = source(lines, "vd_4")
    assert data[0] == (0.0, 1.8)
    assert crossings(data) == pytest.approx([paths.OLD_DATA_EDGE, paths.DATA_EDGE])
    assert crossings(source(lines, "vclk1_4")) == pytest.approx(
        [0.2e-9, 0.7e-9, 1.4e-9, 1.9e-9, paths.LAUNCH])

    # the capture flop clocks in its 1 at 1.0 ns, while RESET_B is high, well before the launch clears it
    assert crossings(source(lines, "vclk2_4")) == pytest.approx(
        [0.2e-9, 0.7e-9, 1.0e-9, 1.5e-9, paths.LAUNCH + 0.15e-9])


@pytest.mark.parametrize("offsets", [(-1.0e-9, 0.5e-9), (0.5e-9, -1.0e-9)])
@pytest.mark.parametrize("name, tail", [("ff2latch", paths.WINDOW), ("gated", paths.CLOCK_HIGH + paths.WINDOW),
                                        ("reset", paths.WINDOW), ("scan", paths.WINDOW)])
def test_deck_launch_and_stop_follow_the_extreme_offsets(monkeypatch, tmp_path, offsets, name, tail):
    decks = []
    monkeypatch.setattr(paths.testbench, "run_deck", lambda text, *args, **kwargs: decks.append(text) or {})
    copies = [paths.Copy("old", offset) for offset in offsets]
    _, launch, tstop = paths.simulate(paths.DESIGN[name], copies, True, make_bench(), tmp_path, "round00")

    # the earliest capture edge sets the launch, and the latest the stop time
    assert launch == pytest.approx(paths.EARLIEST_CAPTURE + 1.0e-9)
    assert tstop == pytest.approx(launch + 0.5e-9 + tail, abs=1e-12)
    text = decks[0]
    assert text.startswith(f"* bistable timed path {name}: 2 copies")
    for cell in paths.DESIGN[name].cells:
        assert text.count(f".include {cell}.spice") == 1


def test_every_deck_sets_one_thread(tmp_path, monkeypatch):
    options = deck.options_line(load(CONFIG).options)
    assert "num_threads=1" in options
    decks = []
    monkeypatch.setattr(paths.testbench, "run_deck", lambda text, *args, **kwargs: decks.append(text) or {})
    for design in paths.DESIGNS:
        template = deck.DECKS / design.template
        assert template.read_text().startswith(f"* bistable timed path {design.name}:")
        paths.simulate(design, [paths.Copy("old", 0.0)], True, make_bench(options=options), tmp_path, "x")
    assert all(options in text.splitlines() for text in decks)


# judging the capture cell


def levels():
    return Levels.from_thresholds(thresholds(), 1.8, 10.0, 10.0)


def waves_of(**signals):
    """Waves of copy 0 from PWL points in nanoseconds and volts, on a 1 ps grid to 6 ns."""
    time = np.arange(0, 6001) * 1e-12
    waves = {"time": time}
    for name, points in signals.items():
        times, volts = zip(*points)
        waves[f"v({name}_0)"] = np.interp(time, np.array(times) * 1e-9, volts)
    return waves


def step(at, rising, width=0.05):
    """Points of a ramp whose midpoint lies at AT ns, from 0 to 6 ns."""
    low, high = (0.0, 1.8) if rising else (1.8, 0.0)
    return [(0.0, low), (at - width / 2, low), (at + width / 2, high), (6.0, high)]


def pulse(rise, fall, top=1.8, width=0.05):
    return [(0.0, 0.0), (rise - width / 2, 0.0), (rise + width / 2, top), (fall - width / 2, top),
            (fall + width / 2, 0.0), (6.0, 0.0)]


GATED = {"rise": 150 * PS, "fall": 160 * PS}
CLOCK = pulse(4.0, 5.0)


@pytest.mark.parametrize("gclk, rising, setup, hold", [
    (pulse(4.15, 5.16), True, True, False),
    ([(0.0, 0.0), (6.0, 0.0)], True, False, True),
    (pulse(4.15, 5.16), False, False, True),
    ([(0.0, 0.0), (6.0, 0.0)], False, True, False),
    (pulse(4.17, 5.16), True, False, False),
    (pulse(4.15, 5.18), False, False, False),
    (pulse(4.15, 5.16, top=1.6), True, False, False),
    ([(0.0, 0.0), (4.1, 0.0), (4.2, 0.3), (4.3, 0.0), (6.0, 0.0)], True, False, False),
    ([(0.0, 0.0), (4.1, 0.0), (4.2, 0.15), (4.3, 0.0), (6.0, 0.0)], False, True, False),
], ids=["whole on rising", "blocked on rising", "whole on falling", "blocked on falling", "late rise",
        "late fall", "drooping", "glitch over G", "glitch under G"])
def test_gated_pulse_judged_whole_or_blocked(gclk, rising, setup, hold):
    design = paths.DESIGN["gated"]
    waves = waves_of(clk2=CLOCK, q2=gclk)
    setting = SimpleNamespace(levels=levels())
    assert design.judge(waves, 0, "setup", rising, setting, 6e-9, GATED) is setup
    assert design.judge(waves, 0, "hold", rising, setting, 6e-9, GATED) is hold


@pytest.mark.parametrize("q2, setup, hold", [
    (step(4.3, True), True, False),
    ([(0.0, 0.0), (6.0, 0.0)], False, True),
    (step(4.34, True), False, False),
    (pulse(4.3, 4.6), False, False),
    ([(0.0, 0.0), (4.2, 0.0), (4.3, 0.15), (4.4, 0.0), (6.0, 0.0)], False, True),
    ([(0.0, 0.0), (4.2, 0.0), (4.3, 0.3), (4.4, 0.0), (6.0, 0.0)], False, False),
], ids=["follows", "keeps", "late", "returns", "glitch under G", "glitch over G"])
def test_latch_judged_on_following_or_keeping(q2, setup, hold):
    design = paths.DESIGN["ff2latch"]
    waves = waves_of(d2=step(3.95, True), q2=q2)
    setting = SimpleNamespace(levels=levels())
    measured = {"setup": 350 * PS}
    assert design.judge(waves, 0, "setup", True, setting, 6e-9, measured) is setup
    assert design.judge(waves, 0, "hold", True, setting, 6e-9, measured) is hold


@pytest.mark.parametrize("q2, recovery, removal", [
    (step(4.4, True), True, False),
    ([(0.0, 0.0), (6.0, 0.0)], False, True),
    (step(4.439, True), True, False),
    (step(4.441, True), False, False),
    (pulse(4.4, 4.8), False, False),
    ([(0.0, 0.0), (4.2, 0.0), (4.3, 0.17), (4.4, 0.0), (6.0, 0.0)], False, True),
    ([(0.0, 0.0), (4.2, 0.0), (4.3, 0.19), (4.4, 0.0), (6.0, 0.0)], False, False),
    ([(0.0, 1.8), (2.3, 1.8), (2.5, 0.0), (6.0, 0.0)], False, False),
], ids=["rises", "stays cleared", "just within P", "just past P", "falls back", "glitch under G", "glitch over G",
        "cleared late"])
def test_reset_flop_judged_on_rising_or_staying_cleared(q2, recovery, removal):
    design = paths.DESIGN["reset"]
    waves = waves_of(clk2=step(4.0, True), q2=q2)
    setting = SimpleNamespace(levels=levels())
    measured = {"recovery": 400 * PS}
    assert design.judge(waves, 0, "recovery", True, setting, 6e-9, measured) is recovery
    assert design.judge(waves, 0, "removal", True, setting, 6e-9, measured) is removal
    with pytest.raises(paths.PathError, match="unknown check"):
        design.judge(waves, 0, "setup", True, setting, 6e-9, measured)


def test_reference_copy_must_pass():
    design = paths.DESIGN["gated"]
    setting = SimpleNamespace(levels=levels())
    blocked = waves_of(clk1=step(3.6, True), clk2=CLOCK, d2=step(3.95, True), q2=[(0.0, 0.0), (6.0, 0.0)])
    with pytest.raises(MeasurementError, match="whole pulse"):
        design.measure(blocked, {"pulse": 0}, True, setting, 6e-9, 3.6e-9)
    whole = waves_of(clk1=step(3.6, True), clk2=CLOCK, d2=step(3.95, True), q2=pulse(4.15, 5.16))
    measured = design.measure(whole, {"pulse": 0}, True, setting, 6e-9, 3.6e-9)
    assert measured["rise"] == pytest.approx(150 * PS, abs=1e-15)
    assert measured["fall"] == pytest.approx(160 * PS, abs=1e-15)
    assert measured["arrival"] == pytest.approx(350 * PS, abs=1e-15)


# hand lookups


@pytest.mark.parametrize("name, figure, factor", [
    ("ff2ff", "arrival rise", 2.0),
    ("ff2latch", "arrival fall", 0.5),
    ("gated", "clock rise", 2.0),
    ("gated", "clock fall", 0.5),
    ("reset", "arrival rise", 0.5),
    ("scan", "arrival fall", 2.0),
])
def test_hand_lookup_catches_a_factor_of_two(name, figure, factor):
    design = paths.DESIGN[name]
    text = report_text(name)
    sta = design.parse_report(text)
    paths.check_hand(design, sta, HANDMADE, text=text)
    with pytest.raises(paths.PathError, match=f"{name}: OpenSTA's {figure}"):
        paths.check_hand(design, dict(sta, **{figure: sta[figure] * factor}), HANDMADE, text=text)


def test_hand_reset_lookup_uses_the_rise_capacitance(tmp_path):
    lookups = paths.DESIGN["reset"].hand(HANDMADE)
    assert lookups.keys() == {"arrival rise"}

    # the 5 fF wire and RESET_B's 3 fF rise capacitance; its 4 fF fall capacitance is 11.1 ps slower
    launch = 0.3 + 0.04 / 0.49 * 0.1
    assert lookups["arrival rise"] == pytest.approx((launch + (0.008 - 0.001) / 0.009 * 0.1) * 1e-9, abs=1e-16)
    sta = paths.DESIGN["reset"].parse_report(report_text("reset"))
    late = dict(sta, **{"arrival rise": (launch + (0.009 - 0.001) / 0.009 * 0.1) * 1e-9})
    with pytest.raises(paths.PathError, match="reset: OpenSTA's arrival rise"):
        paths.check_hand(paths.DESIGN["reset"], late, HANDMADE)

    lib = tmp_path / "nocap.lib"
    lib.write_text(HANDMADE.read_text().replace("rise_capacitance : 0.003;", ""))
    with pytest.raises(paths.PathError, match="pin RESET_B has no rise_capacitance"):
        paths.DESIGN["reset"].hand(lib)


def test_hand_lookup_catches_a_swapped_clock_edge():
    design = paths.DESIGN["gated"]
    sta = design.parse_report(report_text("gated"))
    swapped = dict(sta, **{"clock rise": sta["clock fall"], "clock fall": sta["clock rise"]})
    with pytest.raises(paths.PathError, match="clock rise"):
        paths.check_hand(design, swapped, HANDMADE)


@pytest.mark.ngspice
@pytest.mark.slow
def test_exchanged_constraints_fail(tmp_path):
    liberty = Path(os.environ.get("BISTABLE_RELEASE_LIBERTY", RELEASE_LIBERTY))
    if not liberty.is_file():
        pytest.fail(f"{liberty} does not exist, so the gate cannot run")
    config = load(CONFIG)

    # exchange setup and hold of both clock edges by text
    text = liberty.read_text()
    missing = [cell for cell in (paths.FLOP, paths.LATCH, paths.CLOCK_GATE, paths.RESET_FLOP, paths.SCAN_FLOP,
                                 paths.ENABLE_FLOP)
               if f"cell (\"{cell}\")" not in text]
    if missing:
        pytest.fail(f"{liberty} lacks {', '.join(missing)}, so the gate cannot run")
    for late, early in (("setup", "hold"), ("recovery", "removal")):
        for kind in ("rising", "falling") if late == "setup" else ("rising",):
            assert f"{late}_{kind}" in text and f"{early}_{kind}" in text
            text = text.replace(f"{late}_{kind}", "@exchange@").replace(f"{early}_{kind}", f"{late}_{kind}")
            text = text.replace("@exchange@", f"{early}_{kind}")
    exchanged = tmp_path / "exchanged.lib"
    exchanged.write_text(text)

    print("gate on", liberty)
    real = paths.run(config, liberty, tmp_path / "paths.txt", tmp_path / "work")
    print((tmp_path / "paths.txt").read_text())
    print("gate on the exchanged copy")
    swapped = paths.run(config, exchanged, tmp_path / "exchanged.txt", tmp_path / "work", measured=real["ngspice"])
    print((tmp_path / "exchanged.txt").read_text())
    assert real["status"] == "pass"
    assert swapped["status"] == "fail"
    for name, design in swapped["designs"].items():
        assert design["worst_error"] > paths.BOUND, name


def written_flop(tmp_path):
    import json

    from bistable import liberty as liberty_module

    # a library whose CLK-to-Q tables are the made-up ones of the Liberty test case
    data = json.loads((Path(__file__).parent / "cases" / "liberty" / "ff.json").read_text())
    data["cell"] = paths.FLOP
    (tmp_path / f"{paths.FLOP}.json").write_text(json.dumps(data))
    header = read_header(Path(__file__).parent / "cases" / "header_derate05.lib")
    return liberty_module.write_library([tmp_path / f"{paths.FLOP}.json"], header, "hand", tmp_path / "hand.lib")


def test_hand_arrival_is_the_table_lookup(tmp_path):
    arrivals = paths.DESIGN["ff2ff"].hand(written_flop(tmp_path), wire_cap=5e-15, clock_transition=0.04e-9)

    # by hand: slew 0.04 ns is half way from 0.01 to 0.07; load 0.005 + 0.00162 pF is
    # (0.00662 - 0.003) / (0.02 - 0.003) of the way from 0.003 to 0.02
    share = (0.00662 - 0.003) / (0.017)
    low = 1.010131 + share * (1.010262 - 1.010131)
    high = 1.011861 + share * (1.011992 - 1.011861)
    assert arrivals["arrival rise"] == pytest.approx(0.5 * (low + high) * 1e-9, abs=1e-16)
    assert arrivals["arrival rise"] != pytest.approx(arrivals["arrival fall"], abs=1e-15)


def test_hand_clock_gate_lookup(tmp_path):
    lookups = paths.DESIGN["gated"].hand(HANDMADE)
    assert lookups.keys() == {"arrival rise", "arrival fall", "clock rise", "clock fall"}

    # CLK to GCLK into 5 fF and the flop's 2 fF CLK, at 50 ps: see test_sta_on_test_liberty
    terms = 0.04 / 0.49 * 0.1 + (0.007 - 0.001) / 0.009 * 0.1
    assert lookups["clock rise"] == pytest.approx((0.18 + terms) * 1e-9, abs=1e-16)
    assert lookups["clock fall"] == pytest.approx((0.2 + terms) * 1e-9, abs=1e-16)


def test_hand_arrival_needs_the_library(tmp_path):
    with pytest.raises(paths.PathError, match="cannot read"):
        paths.DESIGN["ff2ff"].hand(tmp_path / "absent.lib")
    lib = written_flop(tmp_path)
    lib.write_text(lib.read_text().replace("rise_capacitance : 0.00162;", ""))
    with pytest.raises(paths.PathError, match="pin D has no rise_capacitance"):
        paths.DESIGN["ff2ff"].hand(lib)
    with pytest.raises(paths.PathError, match=f"the library has no {paths.CLOCK_GATE} CLK->GCLK"):
        paths.DESIGN["gated"].hand(drop_gate_lookup(tmp_path))


def drop_gate_lookup(tmp_path):
    lib = tmp_path / "nogclk.lib"
    lib.write_text(drop_timing(HANDMADE.read_text(), paths.CLOCK_GATE, "combinational"))
    return lib


# scan-shift wire and its SPEF


def test_wire_by_hand():
    wire = paths.Wire(2000.0, 5e-15, 2)
    resistors, capacitors = wire.elements(["a", "b", "c"])
    assert resistors == [("a", "b", 1000.0), ("b", "c", 1000.0)]
    assert capacitors == [("a", 1.25e-15), ("b", 2.5e-15), ("c", 1.25e-15)]

    # 1 kOhm into 2.5 fF and the far pin, then 1 kOhm into 1.25 fF and the pin: 2 kOhm times (2.5 fF + pin)
    assert wire.elmore(2e-15) == pytest.approx(1000 * 5.75e-15 + 1000 * 3.25e-15, abs=1e-18)
    assert wire.elmore(2e-15) == pytest.approx(9e-12, abs=1e-18)

    # three segments of 1 kOhm into 1, 2, 2 and 1 fF: 5, 3 and 1 ps
    assert paths.Wire(3000.0, 6e-15, 3).elmore(0.0) == pytest.approx(9e-12, abs=1e-18)
    with pytest.raises(paths.PathError, match="needs 3 nodes, not 2"):
        wire.elements(["a", "c"])


def spef_values(text):
    """Resistors and capacitors of the SPEF's one net, in ohms and farads, by node names."""
    section = None
    resistors, capacitors = {}, {}
    for line in text.splitlines():
        if line in ("*CAP", "*RES", "*END", "*CONN"):
            section = line
            continue
        words = line.split()
        if section == "*CAP":
            capacitors[words[1]] = float(words[2]) * 1e-15
        elif section == "*RES":
            resistors[(words[1], words[2])] = float(words[3])
    return resistors, capacitors


def deck_values(lines):
    resistors, capacitors = {}, {}
    for line in lines:
        words = line.split()
        if line.startswith("rwire"):
            resistors[(words[1], words[2])] = float(words[3])
        elif line.startswith("cwire"):
            assert words[2] == "0"
            capacitors[words[1]] = float(words[3])
    return resistors, capacitors


def test_spef_numbers_are_the_decks():
    spef = paths.spef_text(paths.scan_wire())
    lines = paths.DESIGN["scan"].copy_lines(0, paths.Copy("old", 0.2e-9), True, make_bench(),
                                            paths.LAUNCH).splitlines()
    print(spef)
    print("\n".join(lines))

    # one point by hand: the first half of the 2 kOhm wire and the 5 fF wire's middle quarter pair
    assert "1 launch:Q path:1 1000" in spef.splitlines()
    assert "rwire1_0 q1_0 w1_0 1000" in lines
    assert "2 path:1 2.5" in spef.splitlines()
    assert "cwire1_0 w1_0 0 2.5e-15" in lines

    # every element, with the SPEF's nodes named as the deck's
    nodes = {"launch:Q": "q1_0", "path:1": "w1_0", "capture:SCD": "d2_0"}
    resistors, capacitors = spef_values(spef)
    deck_resistors, deck_capacitors = deck_values(lines)
    assert {(nodes[a], nodes[b]): ohms for (a, b), ohms in resistors.items()} == deck_resistors
    assert {nodes[node]: farads for node, farads in capacitors.items()} == pytest.approx(deck_capacitors, abs=1e-21)
    assert sum(deck_resistors.values()) == paths.SCAN_RESISTANCE
    assert sum(deck_capacitors.values()) == pytest.approx(paths.WIRE_CAP, abs=1e-21)
    assert "*D_NET path 5" in spef.splitlines()


def test_spef_sample_is_the_generators():
    sample = (SAMPLES / "paths_scan.spef").read_text()
    assert sample.startswith("// Generated by bistable.paths.spef_text")
    assert sample == paths.spef_text(paths.scan_wire())


def test_scan_copy_shifts_through_the_wire():
    design = paths.DESIGN["scan"]
    for rising, old in ((True, "vgnd"), (False, "vpwr")):
        lines = design.copy_lines(2, paths.Copy("new", 0.3e-9), rising, make_bench(), paths.LAUNCH).splitlines()
        print("\n".join(lines))
        assert lines[0] == "* copy 2, FF2 at the new value, D at the old level, offset 300.000 ps"

        # both flops in shift mode, D at SCD's old level, the launch SCD from the data source
        assert f"xlaunch_2 clk1_2 {old} d1_2 vpwr vgnd vgnd vpwr vpwr q1_2 {paths.SCAN_FLOP}" in lines
        assert f"xcapture_2 clk2_2 {old} d2_2 vpwr vgnd vgnd vpwr vpwr q2_2 {paths.SCAN_FLOP}" in lines

        # and D at SCD's new level, everything else the same
        new = {"vgnd": "vpwr", "vpwr": "vgnd"}[old]
        at_new = design.copy_lines(2, paths.Copy("new", 0.3e-9, "new"), rising, make_bench(),
                                   paths.LAUNCH).splitlines()
        assert at_new[0] == "* copy 2, FF2 at the new value, D at the new level, offset 300.000 ps"
        assert [line.replace(f" {new} d", f" {old} d") for line in at_new[1:]] == lines[1:]
        assert f"xcapture_2 clk2_2 {new} d2_2 vpwr vgnd vgnd vpwr vpwr q2_2 {paths.SCAN_FLOP}" in at_new
        assert [line for line in lines if line.startswith(("rwire", "cwire"))] == [
            "rwire1_2 q1_2 w1_2 1000", "rwire2_2 w1_2 d2_2 1000",
            "cwire0_2 q1_2 0 1.25e-15", "cwire1_2 w1_2 0 2.5e-15", "cwire2_2 d2_2 0 1.25e-15"]
        assert "cload_2 q2_2 0 2e-15" in lines
        assert crossings(source(lines, "vclk2_2"))[-1] == pytest.approx(paths.LAUNCH + 0.3e-9)
    with pytest.raises(paths.PathError, match="unknown level of D 'high'"):
        design.copy_lines(0, paths.Copy("old", 0.0, "high"), True, make_bench(), paths.LAUNCH)


def test_scan_deck_saves_the_launch_output(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(paths.testbench, "run_deck",
                        lambda text, folder, name, vectors, tstop: decks.append(vectors) or {})
    paths.simulate(paths.DESIGN["scan"], [paths.Copy("old", 0.0)], True, make_bench(), tmp_path, "round00")
    assert decks == [["v(clk1_0)", "v(clk2_0)", "v(d2_0)", "v(q2_0)", "v(q1_0)"]]


def test_wire_delay_from_the_waves():
    setting = SimpleNamespace(levels=levels())
    waves = waves_of(q1=step(4.0, True), d2=step(4.009, True))
    assert paths.wire_delay(waves, 0, True, setting, 3.6e-9) == pytest.approx(9 * PS, abs=1e-15)
    flat = waves_of(q1=step(4.0, True), d2=[(0.0, 0.0), (6.0, 0.0)])
    with pytest.raises(MeasurementError, match="capture pin never crossed"):
        paths.wire_delay(flat, 0, True, setting, 3.6e-9)
    with pytest.raises(MeasurementError, match="launch flop's Q never crossed"):
        paths.wire_delay(waves, 0, False, setting, 3.6e-9)


def spef_case(tmp_path, old, new):
    text = paths.spef_text(paths.scan_wire())
    assert old in text
    path = tmp_path / "case.spef"
    path.write_text(text.replace(old, new))
    return path


def scan_with_spef(tmp_path, spef):
    design = paths.DESIGN["scan"]
    text = paths.run_sta(HANDMADE, tmp_path / "sta", design.script, inputs={"BISTABLE_SPEF": str(spef)})
    sta = design.parse_report(text)
    paths.check_hand(design, sta, HANDMADE, text=text)
    return sta


def test_scan_with_its_own_spef_passes(tmp_path):
    sta = scan_with_spef(tmp_path, spef_case(tmp_path, "*END", "*END"))
    assert sta["arrival rise"] == pytest.approx(388.2 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("old, new, error, message", [
    ("*RES\n", "*RESX\n", paths.PathError, "sta exited 1"),
    ("*END\n", "", paths.PathError, "sta exited 1"),
    ("3 capture:SCD 1.25", "3 capture:SCX 1.25", paths.ReportError, "OpenSTA warned: Warning .*capture:SCX not found"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 PF", paths.PathError, "scan: OpenSTA's arrival rise"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM", paths.PathError, "scan: OpenSTA's arrival rise"),
    ("path:1 capture:SCD 1000", "path:1 capture:SCD 2000", paths.PathError, "scan: OpenSTA's wire rise"),
], ids=["syntax", "truncated", "unknown pin", "pF", "kOhm", "doubled resistor"])
def test_garbled_spef_fails(tmp_path, old, new, error, message):
    with pytest.raises(error, match=message):
        scan_with_spef(tmp_path, spef_case(tmp_path, old, new))


def test_missing_spef_fails(tmp_path):
    with pytest.raises(paths.PathError, match="sta exited 1"):
        scan_with_spef(tmp_path, tmp_path / "nokit.spef")
    assert "cannot read file" in (tmp_path / "sta" / "scan.txt").read_text()
    design = paths.DESIGN["scan"]
    with pytest.raises(paths.PathError, match="sta exited 1"):
        paths.run_sta(HANDMADE, tmp_path / "unset", design.script)


@pytest.mark.parametrize("where", ["== units", "== hold fall"])
def test_warning_fails_the_scan_report(where):
    text = report_text("scan").replace(where, f"Warning 1647: scan.spef line 20, pin capture:SCX not found.\n{where}")
    with pytest.raises(paths.ReportError, match="OpenSTA warned: Warning 1647"):
        paths.DESIGN["scan"].parse_report(text)


@pytest.mark.parametrize("old, new, message", [
    ("^ capture/SCD", "v capture/SCD", "capture/SCD"),
    ("0.1170    0.0087    0.3882 ^ capture/SCD", "0.1170    0.0O87    0.3882 ^ capture/SCD", "unparsed"),
    ("-0.1282    9.8718   library setup time", "-0.1282    9.8718   library setup", "library setup time"),
])
def test_garbled_scan_report_fails(old, new, message):
    text = report_text("scan")
    assert old in text
    with pytest.raises(paths.ReportError, match=message):
        paths.DESIGN["scan"].parse_report(text.replace(old, new, 1))


def test_scan_wire_delays_of_the_checks_must_agree():
    design = paths.DESIGN["scan"]
    text = report_text("scan")
    assert design.pieces(text) == pytest.approx({"wire rise": 8.7 * PS, "wire fall": 9.1 * PS}, abs=1e-16)

    # the hold report of the rising edge with a wire 0.2 ps longer, and the arrival to match
    head, _, tail = text.partition("== hold rise\n")
    tail = tail.replace("0.0087    0.3882 ^ capture/SCD", "0.0089    0.3884 ^ capture/SCD", 1)
    with pytest.raises(paths.ReportError, match="rise: the wire delays"):
        design.pieces(head + "== hold rise\n" + tail)


def scan_hand():
    design = paths.DESIGN["scan"]
    return design, design.hand(HANDMADE)


@pytest.mark.parametrize("name, shift, passes", [
    ("arrival rise", -4.99, True), ("arrival rise", -5.01, False),
    ("arrival fall", 0.49, True), ("arrival fall", 0.51, False),
    ("wire rise", -0.99, True), ("wire rise", -1.01, False),
    ("wire fall", 0.49, True), ("wire fall", 0.51, False),
])
def test_scan_hand_window_just_either_side(name, shift, passes):
    design, hand = scan_hand()
    assert hand == pytest.approx({"arrival rise": 392.52 * PS, "arrival fall": 375.14 * PS,
                                  "wire rise": 8.8 * PS, "wire fall": 9.2 * PS}, abs=0.01 * PS)
    sta = dict(hand, **{name: hand[name] + shift * PS})
    if passes:
        paths.check_hand(design, sta, HANDMADE)
    else:
        with pytest.raises(paths.PathError, match=f"scan: OpenSTA's {name} .* outside"):
            paths.check_hand(design, sta, HANDMADE)


def test_scan_hand_lookup_needs_the_wire_delay():
    design = paths.DESIGN["scan"]
    sta = design.parse_report(report_text("scan"))
    with pytest.raises(paths.PathError, match="OpenSTA gives no wire rise"):
        paths.check_hand(design, sta, HANDMADE)


def test_scan_hand_lookup_uses_each_edges_pin_capacitance(tmp_path):
    # SCD's rise capacitance is 1.9 fF and its fall capacitance 2.1 fF
    design, hand = scan_hand()
    assert hand["wire rise"] == pytest.approx(2000 * (2.5e-15 + 1.9e-15), abs=1e-18)
    assert hand["wire fall"] == pytest.approx(2000 * (2.5e-15 + 2.1e-15), abs=1e-18)
    lib = tmp_path / "nocap.lib"
    lib.write_text(HANDMADE.read_text().replace("rise_capacitance : 0.0019;", ""))
    with pytest.raises(paths.PathError, match="pin SCD has no rise_capacitance"):
        design.hand(lib)


# SDF


def test_sdf_of_every_design_reads_back(tmp_path):
    expected = {"ff2ff": (8, 0), "ff2latch": (8, 0), "gated": (12, 0), "reset": (6, 0), "scan": (24, 16),
                "enable": (8, 4)}
    assert [design.name for design in paths.SDF_DESIGNS] == list(expected)
    for design in paths.SDF_DESIGNS:
        result = paths.check_sdf(design, HANDMADE, tmp_path)
        print(design.name, result)
        assert (result["checks"], result["conditional"]) == expected[design.name]
        text = Path(result["path"]).read_text()
        assert text.startswith("// Generated by bistable.paths.write_sdf (bistable/paths/sdf.py, sta/sdf_write.tcl) "
                               "with OpenSTA write_sdf from handmade_scan.lib; do not edit.\n(DELAYFILE\n")
        assert "(DATE" not in text
        assert all(missing == 0 for table in result["annotation"].values() for _, _, missing in table.values())

    # the scan wire's Elmore delay stands in the SDF as the interconnect of the path net
    scan = (tmp_path / "scan" / "scan.sdf").read_text()
    assert "(INTERCONNECT launch/Q capture/SCD (0.0087::0.0087) (0.0091::0.0091))" in scan


def test_sdf_checks_by_hand():
    checks = paths.sdf_checks((CASES / "sdf_scan.sdf").read_text())
    assert len(checks) == 24
    key = ("capture", paths.SCAN_FLOP, "SETUP", "posedge", "D", "SCE == 1'b0", "posedge", "CLK")
    assert dict(checks)[key] == (0.1082, 0.1082)
    key = ("launch", paths.SCAN_FLOP, "HOLD", "negedge", "SCE", None, "posedge", "CLK")
    assert dict(checks)[key] == (-0.07, -0.07)


def test_liberty_checks_by_hand():
    expected = paths.liberty_checks(HANDMADE)
    assert sum(expected[paths.SCAN_FLOP].values()) == 12
    assert expected[paths.SCAN_FLOP][("SETUP", "negedge", "SCD", "SCE==1'b1", "posedge", "CLK")] == 1
    assert expected[paths.ENABLE_FLOP][("HOLD", "posedge", "D", "DE==1'b1", "posedge", "CLK")] == 1
    assert expected[paths.LATCH][("SETUP", "negedge", "D", None, "negedge", "GATE")] == 1

    # recovery and removal are rise_constraint tables only, so RESET_B has no negedge check
    assert sorted(key for key in expected[paths.RESET_FLOP]) == [
        ("RECOVERY", "posedge", "RESET_B", None, "posedge", "CLK"),
        ("REMOVAL", "posedge", "RESET_B", None, "posedge", "CLK")]


def test_liberty_checks_need_the_library(tmp_path):
    with pytest.raises(paths.SdfError, match="cannot read"):
        paths.liberty_checks(tmp_path / "nokit.lib")
    garbage = tmp_path / "garbage.lib"
    garbage.write_text("library (nokit) {\n  cell (x) {\n")
    with pytest.raises(paths.SdfError, match="cannot be read"):
        paths.liberty_checks(garbage)
    odd = tmp_path / "odd.lib"
    odd.write_text(HANDMADE.read_text().replace("timing_type : recovery_rising;", "timing_type : recovery_sideways;"))
    with pytest.raises(paths.SdfError, match="recovery_sideways, which no SDF check stands for"):
        paths.liberty_checks(odd)


CAPTURE_SETUP = "    (SETUP (COND SCE == 1'b0 (posedge D)) (COND SCE == 1'b0 (posedge CLK)) (0.1082::0.1082))\n"


@pytest.mark.parametrize("old, new, message", [
    ("(0.1082::0.1082))\n", "(0.1082::0.1082)\n", "ends inside a group"),
    ("(TIMESCALE 1ns)\n", "(TIMESCALE 1ns))\n", "closes a group that it never opened"),
    ("(0.1082::0.1082)", "(0.1O82::0.1082)", "unreadable value"),
    ("(0.1082::0.1082)", "(0.1082)", "unreadable value"),
(CAPTURE_SETUP, CAPTURE_SETUP.replace("1'b0", "1'b1"),
     r"missing SETUP posedge D SCE==1'b0 .*; unexpected SETUP posedge D SCE==1'b1"),
    (CAPTURE_SETUP, "    (SETUP (posedge D) (posedge CLK) (0.1082::0.1082))\n",
     r"missing SETUP posedge D SCE==1'b0 posedge CLK; unexpected SETUP posedge D None posedge CLK"),
    ("(COND SCE == 1'b0 (posedge CLK)) (0.1082", "(COND SCE == 1'b1 (posedge CLK)) (0.1082",
     "COND SCE == 1'b0 on the data and SCE == 1'b1 on the clock"),
    (CAPTURE_SETUP, "", r"capture \(sky130_fd_sc_hd__sdfxtp_1\): missing SETUP posedge D"),
    (CAPTURE_SETUP, CAPTURE_SETUP * 2, "unexpected SETUP posedge D"),
    ("(negedge SCD)", "(negedge SCX)", "unexpected HOLD negedge SCX"),
    ("(SETUP (posedge SCE)", "(SETUPHOLD (posedge SCE)", "unreadable timing check"),
    ('(CELLTYPE "sky130_fd_sc_hd__sdfxtp_1")', '(CELLTYPE "nokit")', "nokit is not in the library"),
    ('  (CELLTYPE "sky130_fd_sc_hd__sdfxtp_1")\n', "", "lacks its CELLTYPE"),
    ("(DELAYFILE", "(DELAYFYLE", "not one DELAYFILE group"),
], ids=["unclosed", "unopened", "value", "one value", "cond swapped", "cond dropped", "cond split", "dropped",
        "doubled", "unknown pin", "setuphold", "cell", "no celltype", "delayfile"])
def test_garbled_sdf_fails(old, new, message):
    text = (CASES / "sdf_scan.sdf").read_text()
    assert old in text
    with pytest.raises(paths.SdfError, match=message):
        paths.compare_sdf(paths.sdf_checks(text.replace(old, new, 1)), paths.liberty_checks(HANDMADE))


def test_sdf_case_matches_the_library():
    paths.compare_sdf(paths.sdf_checks((CASES / "sdf_scan.sdf").read_text()), paths.liberty_checks(HANDMADE))


@pytest.mark.parametrize("old, new, error, message", [
    (CAPTURE_SETUP, CAPTURE_SETUP.replace("1'b0", "1'b1"), paths.ReportError,
     "OpenSTA warned: Warning .* setup check not found"),
    (CAPTURE_SETUP, "", paths.ReportError, "1 of 6 cell setup arcs are not annotated"),
    ("(negedge SCD)", "(negedge SCX)", paths.ReportError, "OpenSTA warned: Warning .*port SCX not found"),
    ("(0.1082::0.1082))\n", "(0.1082::0.1082)\n", paths.PathError, "sta exited 1"),
], ids=["cond swapped", "dropped", "unknown pin", "unclosed"])
def test_sdf_read_back_fails(tmp_path, old, new, error, message):
    text = (CASES / "sdf_scan.sdf").read_text()
    assert old in text
    sdf = tmp_path / "case.sdf"
    sdf.write_text(text.replace(old, new, 1))
    with pytest.raises(error, match=message):
        paths.read_sdf_back(paths.DESIGN["scan"], HANDMADE, sdf, tmp_path)


def test_sdf_case_reads_back(tmp_path):
    result = paths.read_sdf_back(paths.DESIGN["scan"], HANDMADE, CASES / "sdf_scan.sdf", tmp_path)
    assert result["checks"] == {"cell setup arcs": (6, 6, 0), "cell hold arcs": (6, 6, 0)}


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(paths.PathError, match="sta exited 1"):
        paths.read_sdf_back(paths.DESIGN["scan"], HANDMADE, tmp_path / "nokit.sdf", tmp_path)
    assert "cannot read file" in (tmp_path / "sdf_read.txt").read_text()


def test_sdf_not_written_fails(tmp_path, monkeypatch):
    # an OpenSTA run that ends cleanly without writing the file
    monkeypatch.setattr(paths.sdf, "run_sta", lambda *args, **kwargs: "== units\n time 1ns\n capacitance 1pF\n== end\n")
    with pytest.raises(paths.SdfError, match="OpenSTA wrote no SDF for scan"):
        paths.write_sdf(paths.DESIGN["scan"], HANDMADE, tmp_path / "scan.sdf", tmp_path)


def test_sdf_of_a_cell_missing_from_the_library_fails(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text(HANDMADE.read_text().replace(f"cell ({paths.ENABLE_FLOP})", "cell (other)"))
    with pytest.raises(paths.ReportError, match="OpenSTA warned: .*black box"):
        paths.check_sdf(paths.SDF_DESIGNS[-1], other, tmp_path)


def test_sdf_warning_fails():
    text = (CASES / "sdf_read_scan.txt").read_text()
    paths.report_sections(text, ["checks", "delays"], strict=True)
    warned = "Warning 192: scan.sdf line 47, cell sky130_fd_sc_hd__sdfxtp_1 D -> CLK setup check not found.\n" + text
    with pytest.raises(paths.ReportError, match="OpenSTA warned: Warning 192"):
        paths.report_sections(warned, ["checks", "delays"], strict=True)


@pytest.mark.parametrize("old, new, message", [
    ("cell setup arcs                       6           6           0",
     "cell setup arcs                       6           5           1", "1 of 6 cell setup arcs are not annotated"),
    ("cell setup arcs                       6           6           0",
     "cell setup arcs                       6           6           1", "counts of cell setup arcs do not add up"),
    ("cell setup arcs                       6           6           0",
     "cell setup arcs                       6           6           O", "unparsed line"),
    ("                                     12          12           0",
     "                                     13          13           0", "rows do not add up"),
    ("Check type                        Total    Annotated   Annotated",
     "Check kind                        Total    Annotated   Annotated", "unparsed line"),
])
def test_garbled_annotation_fails(old, new, message):
    text = (CASES / "sdf_read_scan.txt").read_text()
    assert old in text
    sections = paths.report_sections(text.replace(old, new, 1), ["checks", "delays"], strict=True)
    with pytest.raises(paths.ReportError, match=message):
        paths.parse_annotation(sections["checks"], "scan SDF checks")


def test_empty_annotation_fails():
    with pytest.raises(paths.ReportError, match="no annotation table"):
        paths.parse_annotation(["", "----"], "scan SDF checks")


def test_run_with_an_sdf_that_fails_writes_no_report(tmp_path):
    # no timed design holds the enable flop, so only its SDF finds it missing
    lib = tmp_path / "lacking.lib"
    lib.write_text(HANDMADE.read_text().replace(f"cell ({paths.ENABLE_FLOP})", "cell (other)"))
    with pytest.raises(paths.ReportError, match="black box"):
        paths.run(load(CONFIG), lib, tmp_path / "paths.txt", tmp_path / "work", measured=handmade_measured({}))
    assert not (tmp_path / "paths.txt").exists()


def sdf_entries(name):
    """Timing checks of a committed SDF sample, keyed without instance and value."""
    text = (SAMPLES / f"paths_{name}.sdf").read_text()
    assert text.startswith("// Generated by bistable.paths.write_sdf (bistable/paths/sdf.py, sta/sdf_write.tcl) with "
                           "OpenSTA write_sdf from ")
    checks = paths.sdf_checks(text)
    assert all(math.isfinite(value) for _, values in checks for value in values)
    return {key[1:] for key, _ in checks}


@pytest.mark.parametrize("name, cell, entries", [
    ("scan", paths.SCAN_FLOP, [(check, edge, pin, condition)
                               for check in ("SETUP", "HOLD") for edge in ("posedge", "negedge")
                               for pin, condition in (("D", "SCE == 1'b0"), ("SCD", "SCE == 1'b1"), ("SCE", None))]),
    ("enable", paths.ENABLE_FLOP, [(check, edge, pin, condition)
                                   for check in ("SETUP", "HOLD") for edge in ("posedge", "negedge")
                                   for pin, condition in (("D", "DE == 1'b1"), ("DE", None))]),
    ("reset", paths.RESET_FLOP, [("RECOVERY", "posedge", "RESET_B", None), ("REMOVAL", "posedge", "RESET_B", None)]),
])
def test_sdf_sample_holds_the_checks(name, cell, entries):
    found = sdf_entries(name)
    print("\n".join(" ".join(str(word) for word in key) for key in sorted(found, key=str)))
    for check, edge, pin, condition in entries:
        assert (cell, check, edge, pin, condition, "posedge", "CLK") in found, (check, edge, pin, condition)

    # the listed pins have no other check, so RESET_B is released rising only
    pins = {pin for _, _, pin, _ in entries}
    assert {key[1:5] for key in found if key[0] == cell and key[3] in pins} == set(entries)


def test_sdf_samples_are_current(tmp_path):
    liberty = Path(os.environ.get("BISTABLE_RELEASE_LIBERTY", RELEASE_LIBERTY))
    text = liberty.read_text()
    missing = [cell for cell in (paths.SCAN_FLOP, paths.ENABLE_FLOP, paths.RESET_FLOP)
               if f'cell ("{cell}")' not in text]
    if missing:
        pytest.fail(f"{liberty} lacks {', '.join(missing)}, so the samples cannot be made from it")
    written = paths.write_samples(liberty, tmp_path / "samples", work_dir=tmp_path / "work")
    for path in written + [str(tmp_path / "samples" / "paths_scan.spef")]:
        name = Path(path).name
        assert Path(path).read_text() == (SAMPLES / name).read_text(), f"{name} is stale; write_samples makes it"
