"""Run configuration tests"""

import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from bistable import config
from bistable.config import ConfigError

CONFIGS = Path(__file__).resolve().parents[1] / "configs"
FULL = CONFIGS / "sky130hd_tt.toml"
CI = CONFIGS / "ci.toml"
CELL = "sky130_fd_sc_hd__dfxbp_1"
CELLS = ("sky130_fd_sc_hd__dfxbp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__dfrtp_4",
         "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1")
CELLS_LINE = "cells = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]"


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError(f"a subprocess was started while loading a configuration: {args[:1]}")

    monkeypatch.setattr(subprocess, "Popen", refuse)


def replaced(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


def without_section(text, name):
    found = re.search(rf"^\[{re.escape(name)}\]\n.*?(?=^\[)", text, re.MULTILINE | re.DOTALL)
    assert found, name
    return text[: found.start()] + text[found.end():]


def test_full_library_loads():
    loaded = config.load(FULL)
    assert loaded.cells == CELLS
    assert loaded.corner.kit_root == Path("/opt/pdk/sky130A")
    assert loaded.corner.liberty_header.is_file()
    assert loaded.corner.vdd == 1.8
    assert loaded.search.resolution == pytest.approx(0.1e-12)
    assert loaded.search.window == pytest.approx((-800e-12, 1200e-12))
    assert loaded.options.tstep == pytest.approx(10e-12)
    assert loaded.criteria.table == "pushout"
    related = loaded.grid(CELL, "setup_rising")["related"]
    assert related[0] == 0.01 and related[-1] == 1.5 and list(related) == sorted(related)
    with pytest.raises(ConfigError, match="no grid for"):
        loaded.grid(CELL, "recovery_rising")


BROKEN = {
    "unknown_key": (lambda t: replaced(t, "[ngspice]\n", "[ngspice]\nspeed = 2\n"), r"unknown key 'speed' in \[ngspice\]"),
    "unknown_section": (lambda t: t + "\n[extras]\nspeed = 2\n", r"unknown section \[extras\]"),
    "missing_section": (lambda t: without_section(t, "criteria"), r"missing section \[criteria\]"),
    "missing_key": (lambda t: replaced(t, "widen_count = 8\n", ""), r"\[search\] lacks 'widen_count'"),
    "missing_header": (
        lambda t: replaced(t, "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__absent.lib"),
        r"Liberty header .*sky130_fd_sc_hd__absent\.lib does not exist",
    ),
    "cell_not_in_kit": (
        lambda t: replaced(t, CELLS_LINE, f'cells = ["{CELL}", "sky130_fd_sc_hd__madeupflop_1"]'),
        r"cell 'sky130_fd_sc_hd__madeupflop_1' is not in the kit sky130A",
    ),
    "kit_not_installed": (
        lambda t: replaced(t, 'kit = "sky130A"', 'kit = "nokit"'),
        r"kit 'nokit' is not installed on this machine",
    ),
    "falling_axis": (
        lambda t: replaced(t, "constrained = [0.01, ", "constrained = [0.01, 1.5, "),
        r"grid sky130_fd_sc_hd__dfxbp_1 setup_rising constrained must be positive and rising",
    ),
    "repeated_axis_value": (
        lambda t: replaced(t, "related = [0.01, ", "related = [0.01, 0.01, "),
        r"grid sky130_fd_sc_hd__dfxbp_1 setup_rising related must be positive and rising",
    ),
    "bad_criterion": (
        lambda t: replaced(t, 'table = "pushout"', 'table = "push_out"'),
        r"\[criteria\] table must be 'pushout' or 'pass_fail'",
    ),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_configuration(case, tmp_path):
    edit, message = BROKEN[case]
    path = tmp_path / f"{case}.toml"
    path.write_text(edit(FULL.read_text()))
    with pytest.raises(ConfigError, match=message):
        config.load(path)


def test_missing_configuration(tmp_path):
    with pytest.raises(ConfigError, match="cannot read run configuration"):
        config.load(tmp_path / "absent.toml")


def test_ci_sample_takes_the_release_settings(monkeypatch):
    monkeypatch.chdir(CONFIGS.parent)
    release = config.load(FULL)
    sample = config.load(CI)
    assert sample.sample_of == Path("configs/sky130hd_tt.toml")
    assert sample.cells == release.cells
    assert (sample.corner, sample.options, sample.search, sample.criteria) == (
        release.corner, release.options, release.search, release.criteria)
    assert sample.results_dir != release.results_dir and sample.lib_dir != release.lib_dir

    # constraint tables at their four corners, delay tables whole
    for cell in release.cells:
        for timing_class, axes in release.grids[cell].items():
            if "constrained" in axes:
                expected = {key: (values[0], values[-1]) for key, values in axes.items()}
            else:
                expected = axes
            assert sample.grids[cell][timing_class] == expected, timing_class


SAMPLE = """[run]
name = "ci"
library = "bistable_ci"
lib_dir = "build/lib/ci"
results_dir = "build/results/ci"
sample_of = "configs/sky130hd_tt.toml"
"""

BROKEN_SAMPLES = {
    "other_section": (SAMPLE + "[search]\nbatch_size = 8\n", r"takes \[search\] from its release configuration"),
    "unknown_key": (replaced(SAMPLE, "[run]\n", "[run]\ncells = []\n"), r"unknown key 'cells' in \[run\]"),
    "missing_key": (replaced(SAMPLE, 'library = "bistable_ci"\n', ""), r"\[run\] lacks 'library'"),
    "shared_results": (replaced(SAMPLE, "build/results/ci", "build/results/tt"), r"results_dir .* is the release run's own"),
    "shared_lib_dir": (replaced(SAMPLE, "build/lib/ci", "build/lib/tt"), r"lib_dir .* is the release run's own"),
    "no_release": (replaced(SAMPLE, "configs/sky130hd_tt.toml", "configs/absent.toml"), "cannot read run configuration"),
    "sample_of_sample": (replaced(SAMPLE, "configs/sky130hd_tt.toml", "configs/ci.toml"), "is itself a sample"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_SAMPLES))
def test_broken_sample(case, tmp_path, monkeypatch):
    text, message = BROKEN_SAMPLES[case]
    monkeypatch.chdir(CONFIGS.parent)
    path = tmp_path / f"{case}.toml"
    path.write_text(text)
    with pytest.raises(ConfigError, match=message):
        config.load(path)


def set_value(text, section, key, value):
    """TEXT with KEY of [SECTION] set to the TOML text VALUE."""
    found = re.search(rf"^\[{section}\]\n(?:.*\n)*?{key} = .*$", text, re.MULTILINE)
    assert found, (section, key)
    line_start = text.rfind("\n", 0, found.end()) + 1
    return text[:line_start] + f"{key} = {value}" + text[found.end():]


def toml_number(value, kind):
    return str(int(value)) if kind is int else repr(float(value))


def past_ends(section, key):
    """Values just past each end of a setting's range, as TOML text."""
    allowed = config.RANGES[(section, key)]
    kind = config.SCHEMA[section][key]
    if kind is int:
        below = allowed.low - 1 if allowed.low_included else allowed.low
        above = allowed.high + 1 if allowed.high_included else allowed.high
    else:
        below = math.nextafter(allowed.low, -math.inf) if allowed.low_included else allowed.low
        above = math.nextafter(allowed.high, math.inf) if allowed.high_included else allowed.high
    return [("below", toml_number(below, kind)), ("above", toml_number(above, kind))]


RANGE_CASES = [(section, key, end, value) for section, key in sorted(config.RANGES)
               for end, value in past_ends(section, key)]


@pytest.mark.parametrize("section, key, end, value", RANGE_CASES,
                         ids=[f"{key}-{end}" for _, key, end, _ in RANGE_CASES])
def test_setting_just_past_its_range(section, key, end, value, tmp_path):
    path = tmp_path / f"{key}_{end}.toml"
    path.write_text(set_value(FULL.read_text(), section, key, value))
    with pytest.raises(ConfigError, match=rf"\[{section}\] {key} = .* is outside its range"):
        config.load(path)
    print(f"[{section}] {key} = {value} refused")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_setting(value, tmp_path):
    path = tmp_path / "non_finite.toml"
    path.write_text(set_value(FULL.read_text(), "criteria", "glitch_pct", value))
    with pytest.raises(ConfigError, match=r"\[criteria\] glitch_pct must be a finite number"):
        config.load(path)


NAMED = {
    "no_cells": (lambda t: replaced(t, CELLS_LINE, "cells = []"), r"cells must name at least one cell"),
    "cell_twice": (lambda t: replaced(t, CELLS_LINE, f'cells = ["{CELL}", "{CELL}"]'),
                   r"names a cell twice"),
    "unknown_method": (lambda t: replaced(t, 'method = "gear"', 'method = "gaer"'),
                       r"method 'gaer' is not one that ngspice knows"),
    "vdd_not_the_header": (lambda t: replaced(t, "vdd = 1.8", "vdd = 1.7"),
                           r"vdd 1.7 V and temperature 25 C are not the header's operating conditions"),
    "temperature_not_the_header": (lambda t: replaced(t, "temperature = 25.0", "temperature = 100.0"),
                                   r"are not the header's operating conditions \(1.8 V, 25 C"),
    "window_as_text": (lambda t: replaced(t, "window_ps = [-800.0, 1200.0]", 'window_ps = "-800 1200"'),
                       r"\[search\] window_ps must be list, not '-800 1200'"),
    "window_of_text": (lambda t: replaced(t, "window_ps = [-800.0, 1200.0]", 'window_ps = ["-800", "1200"]'),
                       r"window_ps must be two numbers \[low, high\] in ps"),
    "window_reversed": (lambda t: replaced(t, "window_ps = [-800.0, 1200.0]", "window_ps = [1200.0, -800.0]"),
                        r"window_ps must be \[low, high\] with low < high"),
    "window_past_range": (lambda t: replaced(t, "window_ps = [-800.0, 1200.0]", "window_ps = [-800.0, 10000.5]"),
                          r"window_ps must be \[low, high\] with low < high, both in \[-10000, 10000\] ps"),
    "warm_below_resolution": (lambda t: replaced(t, "warm_window_ps = 1.5", "warm_window_ps = 0.09"),
                              r"warm_window_ps = 0.09 must lie between resolution_ps"),
    "warm_past_half_window": (
        lambda t: replaced(replaced(t, "warm_window_ps = 1.5", "warm_window_ps = 100.5"),
                           "window_ps = [-800.0, 1200.0]", "window_ps = [-80.0, 120.0]"),
        r"warm_window_ps = 100.5 must lie between resolution_ps \(0.1\) and half the window \(100\)"),
    "misspelt_class": (lambda t: replaced(t, ".hold_rising]", ".hold_risng]"),
                       r"grid class 'hold_risng' of sky130_fd_sc_hd__dfxbp_1 is not a class of its arcs"),
    "missing_axis": (lambda t: re.sub(r"(\.hold_rising\]\n(?:.*\n)*?)related = .*\n", r"\1", t, count=1),
                     r"grid sky130_fd_sc_hd__dfxbp_1 hold_rising lacks its 'related' axis"),
    "axis_of_other_kind": (lambda t: replaced(t, ".rising_edge]\n", ".rising_edge]\nrelated = [0.01, 0.1]\n"),
                           r"'related' is not an axis of the delay grid sky130_fd_sc_hd__dfxbp_1 rising_edge"),
    "missing_class": (lambda t: re.sub(r"\[grids\.sky130_fd_sc_hd__dfxbp_1\.hold_rising\]\n(?:[a-z_]+ = .*\n)+", "", t),
                      r"\[grids\] lacks sky130_fd_sc_hd__dfxbp_1.hold_rising"),
    "axis_as_text": (lambda t: replaced(t, ".rising_edge]\ntransition = ", ".rising_edge]\ntransition = '0.01' #"),
                     r"grid sky130_fd_sc_hd__dfxbp_1 rising_edge transition must be a list of numbers"),
    "axis_with_nan": (lambda t: replaced(t, "constrained = [0.01, ", "constrained = [nan, 0.01, "),
                      r"grid sky130_fd_sc_hd__dfxbp_1 setup_rising constrained must be a list of numbers"),
}


@pytest.mark.parametrize("case", sorted(NAMED))
def test_named_at_load(case, tmp_path):
    edit, message = NAMED[case]
    path = tmp_path / f"{case}.toml"
    path.write_text(edit(FULL.read_text()))
    with pytest.raises(ConfigError, match=message) as caught:
        config.load(path)
    print(f"{case}: {caught.value}")


@pytest.mark.parametrize("value", ["nan", "inf", "1e400"])
def test_header_with_non_finite_derate(value, tmp_path):
    # the header is read when the configuration is loaded, so a broken one stops the run before any simulation
    shipped = config.load(FULL).corner.liberty_header
    broken = tmp_path / "header.lib"
    text = shipped.read_text()[:200000]
    broken.write_text(re.sub(r"slew_derate_from_library : [0-9.]+;", f"slew_derate_from_library : {value};", text,
                             count=1))
    path = tmp_path / "derate.toml"
    path.write_text(replaced(FULL.read_text(), "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                             str(broken)))
    with pytest.raises(ConfigError, match="slew_derate_from_library is (nan|inf), not a finite number"):
        config.load(path)


ISSUE_VALUES = [("criteria", "pushout_pct", "150.0"), ("criteria", "glitch_pct", "150.0"), ("corner", "vdd", "-1.8"),
                ("search", "widen_count", "-1"), ("search", "warm_window_ps", "-1.5")]


@pytest.mark.parametrize("section, key, value", ISSUE_VALUES, ids=[key for _, key, _ in ISSUE_VALUES])
def test_values_once_accepted(section, key, value, tmp_path):
    path = tmp_path / f"{key}.toml"
    path.write_text(set_value(FULL.read_text(), section, key, value))
    with pytest.raises(ConfigError, match=rf"\[{section}\] {key} = {re.escape(value)} is outside its range"):
        config.load(path)
