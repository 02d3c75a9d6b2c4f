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
    "missing_key": (lambda t: replaced(t, "widen_count = 3\n", ""), r"\[search\] lacks 'widen_count'"),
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
        lambda t: replaced(t, "constrained = [0.01, 0.07125,", "constrained = [0.01, 1.5, 0.07125,"),
        r"grid sky130_fd_sc_hd__dfxbp_1 setup_rising constrained must be positive and rising",
    ),
    "repeated_axis_value": (
        lambda t: replaced(t, "related = [0.01, 0.108,", "related = [0.01, 0.01, 0.108,"),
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


def test_ci_sample_matches_full_library():
    full = tomllib.loads(FULL.read_text())
    sample = tomllib.loads(CI.read_text())

    # compare every section but the run names and the grids
    assert set(sample) == set(full)
    for section in set(full) - {"run", "grids"}:
        assert sample[section] == full[section], section
    own = {"name", "library", "lib_dir", "cells"}
    assert set(sample["run"]) == set(full["run"])
    assert {k: v for k, v in sample["run"].items() if k not in own} == {
        k: v for k, v in full["run"].items() if k not in own
    }

    # check the cells and their grids
    assert sample["run"]["cells"] and set(sample["run"]["cells"]) <= set(full["run"]["cells"])
    assert sample["grids"] == {cell: full["grids"][cell] for cell in sample["run"]["cells"]}
    config.load(CI)
