"""Delay probes and the edges they do not measure"""

from pathlib import Path

import numpy as np
import pytest

from bistable import arcs, batch, config, liberty, netlist as netlist_module, thresholds
from bistable.crossings import Levels, first_crossing

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists"
RELEASE_LIB = ROOT / "doc" / "samples" / "bistable_tt.lib"
NS = 1e-9
ENABLE = "sky130_fd_sc_hd__edfxtp_1"


@pytest.fixture(scope="module")
def setting():
    run = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    header = thresholds.read_header(run.corner.liberty_header)
    levels = Levels.from_thresholds(header.thresholds, run.corner.vdd, run.criteria.pushout_pct,
                                    run.criteria.glitch_pct)
    return run, header, levels


def release_entry(key, transition_ns, load_pf):
    """The release library's entry at a grid point, in seconds."""
    written = liberty.read_written(RELEASE_LIB)[0][key]
    row = [float(value) for value in written["index_1"]].index(transition_ns)
    column = [float(value) for value in written["index_2"]].index(load_pf)
    return float(written["values"][row][column]) * NS


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="signoff/pending spec:delay:edfxtp_1_clk_q_fall: the release library's "
                                       "delay probe puts D 0.3 ns ahead of the clock, inside the setup region")
def test_enable_flop_clk_to_q_fall_against_a_data_edge_far_ahead(setting, tmp_path):
    run, header, levels = setting
    spec = arcs.cell_spec(ENABLE)
    vdd = run.corner.vdd
    thresholds_ = header.thresholds
    netlist = netlist_module.extracted(NETLISTS, ENABLE)

    # the tt header's 50 % delay and 20 % to 80 % slew thresholds with a derate of 1.0, as written below
    assert (thresholds_.input_rise, thresholds_.input_fall, thresholds_.output_rise, thresholds_.output_fall) == (
        50.0, 50.0, 50.0, 50.0)
    assert thresholds_.slew_levels(False) == pytest.approx((0.2, 0.8)) and thresholds_.derate == 1.0

    # Q clocked to 1 with D high, then D falls 2.5 ns ahead of the measured clock edge's 50 % point; a 0.01 ns
    # transition is a 16.67 ps ramp from 0 to 100 %
    ramp = 0.01 * NS / 0.6
    assert thresholds_.ramp(0.01 * NS, True) == pytest.approx(ramp, rel=1e-12)
    data_fall = 1.0 * NS
    clock_cross = data_fall + ramp + 2.5 * NS
    clock_start = clock_cross - ramp / 2
    end = clock_cross + 1.5 * NS
    probe = arcs.Probe(
        sources={
            "CLK": [(0.0, 0.0), (0.2 * NS, 0.0), (0.2 * NS + ramp, vdd), (0.7 * NS, vdd), (0.7 * NS + ramp, 0.0),
                    (clock_start, 0.0), (clock_start + ramp, vdd), (end, vdd)],
            "D": [(0.0, vdd), (data_fall, vdd), (data_fall + ramp, 0.0), (end, 0.0)],
            "DE": [(0.0, vdd), (end, vdd)],
        },
        load=0.5e-15, expected={}, end=end)
    waves, = batch.simulate(run, spec, [probe], tmp_path, "far_data", netlist, tmax=run.options.delay_tmax)
    time = waves["time"]

    # 50 % to 50 % delay, and the 80 % to 20 % time of Q's fall
    launched = first_crossing(time, waves["v(clk)"], 0.5 * vdd, True, clock_start - 0.1 * NS)
    assert launched == pytest.approx(clock_cross, abs=0.05e-12)
    assert np.interp(clock_start, time, waves["v(q)"]) > 0.99 * vdd, "Q is not high before the measured edge"
    crossed = first_crossing(time, waves["v(q)"], 0.5 * vdd, False, launched)
    upper = first_crossing(time, waves["v(q)"], 0.8 * vdd, False, launched)
    lower = first_crossing(time, waves["v(q)"], 0.2 * vdd, False, launched)
    direct = {"cell_fall": crossed - launched, "fall_transition": lower - upper}

    misses = {}
    for table, value in direct.items():
        written = release_entry((ENABLE, "Q", "CLK", "rising_edge", None, table), 0.01, 0.0005)
        bound = max(0.05 * abs(value), 2e-12)
        print(f"edfxtp_1 CLK to Q {table} at 0.01 ns, 0.5 fF: written {written * 1e12:.2f} ps, D 2.5 ns ahead "
              f"{value * 1e12:.2f} ps, error {(written - value) * 1e12:+.2f} ps, bound {bound * 1e12:.2f} ps")
        if abs(written - value) > bound:
            misses[table] = round((written - value) * 1e12, 2)
    assert misses == {}
