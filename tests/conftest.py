"""Shared fixtures"""

from pathlib import Path

import pytest

from bistable import config, thresholds

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def flop_setting(tmp_path_factory):
    """The release configuration, its header and dfxbp_1 extracted into a folder of the module's own."""
    from bistable import netlist

    run = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    folder = tmp_path_factory.mktemp("netlists")
    path = netlist.extract(run.corner.kit_root, "sky130_fd_sc_hd__dfxbp_1", folder)
    header = thresholds.read_header(run.corner.liberty_header)
    return run, header, path


@pytest.fixture(scope="module")
def tt_setting():
    """The release configuration, its header and the measurement levels of its corner."""
    from bistable.crossings import Levels

    run = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    header = thresholds.read_header(run.corner.liberty_header)
    levels = Levels.from_thresholds(header.thresholds, run.corner.vdd, run.criteria.pushout_pct,
                                    run.criteria.glitch_pct)
    return run, header, levels
