"""Reference probes of every arc"""

import pytest

from bistable import arcs, batch, config, thresholds
from bistable.crossings import Levels, judge

CELL = "sky130_fd_sc_hd__dfxbp_1"
NETLIST = "build/netlists/sky130_fd_sc_hd__dfxbp_1.spice"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    from bistable import netlist

    run = config.load("configs/sky130hd_tt.toml")
    folder = tmp_path_factory.mktemp("netlists")
    path = netlist.extract(run.corner.kit_root, CELL, folder)
    header = thresholds.read_header(run.corner.liberty_header)
    levels = Levels.from_thresholds(header.thresholds, run.corner.vdd, run.criteria.pushout_pct,
                                    run.criteria.glitch_pct)
    return run, header, levels, path


@pytest.mark.ngspice
def test_every_reference_probe_passes_its_own_criterion(setting, tmp_path):
    run, header, levels, path = setting
    spec = arcs.cell_spec(CELL)
    cases = []

    # the corners of the slew ranges, both edges of both constraint arcs
    for arc in spec.constraint_arcs:
        for data_rising in (True, False):
            for constrained, related in ((0.01e-9, 0.01e-9), (1.5e-9, 0.01e-9), (0.01e-9, 1.5e-9), (1.5e-9, 1.5e-9)):
                offset = arcs.reference_offset(arc.timing_type, data_rising, constrained, related, header.thresholds)
                probe = arcs.flop_constraint_probe(arc.timing_type, data_rising, offset, constrained, related,
                                                   run.criteria.constraint_load, header.thresholds, run.corner.vdd)
                cases.append((arc.timing_type, data_rising, constrained, related, probe))
    print(f"simulating {len(cases)} reference probes")
    waves = batch.simulate(run, spec, [case[-1] for case in cases], tmp_path, "reference", path)

    for (timing_type, data_rising, constrained, related, probe), wave in zip(cases, waves):
        outcome = judge(wave, "v(q)", probe.expected["Q"], levels, probe.end)
        label = f"{timing_type} {'rise' if data_rising else 'fall'} D {constrained} CLK {related}"
        assert outcome.pass_fail and outcome.pushout, f"{label}: {outcome.reasons}"
        assert outcome.delays and outcome.delays[0] > 0, label


@pytest.mark.ngspice
def test_probe_is_judged_against_its_reference(setting, tmp_path):
    run, header, levels, path = setting
    spec = arcs.cell_spec(CELL)
    arc = spec.constraint_arcs[0]

    # with D far too late the setup probe must fail both criteria
    offset = arcs.reference_offset(arc.timing_type, True, 0.1e-9, 0.1e-9, header.thresholds)
    reference = arcs.flop_constraint_probe(arc.timing_type, True, offset, 0.1e-9, 0.1e-9,
                                           run.criteria.constraint_load, header.thresholds, run.corner.vdd)
    late = arcs.flop_constraint_probe(arc.timing_type, True, -0.3e-9, 0.1e-9, 0.1e-9,
                                      run.criteria.constraint_load, header.thresholds, run.corner.vdd,
                                      reference=1e-9)
    waves = batch.simulate(run, spec, [reference, late], tmp_path, "late", path)
    outcome = judge(waves[1], "v(q)", late.expected["Q"], levels, late.end)
    assert not outcome.pass_fail and not outcome.pushout
