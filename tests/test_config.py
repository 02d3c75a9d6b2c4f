"""Run configuration tests"""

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
    assert loaded.cells == (CELL,)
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
    "missing_key": (lambda t: replaced(t, "widen_count = 6\n", ""), r"\[search\] lacks 'widen_count'"),
    "missing_header": (
        lambda t: replaced(t, "sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__absent.lib"),
        r"Liberty header .*sky130_fd_sc_hd__absent\.lib does not exist",
    ),
    "cell_not_in_kit": (
        lambda t: replaced(t, f'cells = ["{CELL}"]', f'cells = ["{CELL}", "sky130_fd_sc_hd__madeupflop_1"]'),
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
