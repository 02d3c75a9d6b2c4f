"""Delay probes and the edges they do not measure"""

import copy
from pathlib import Path

import numpy as np
import pytest

from bistable import arcs, batch, liberty, netlist as netlist_module, tables
from bistable.crossings import first_crossing
from bistable.pool import Pool

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists"
RELEASE_LIB = ROOT / "doc" / "samples" / "bistable_tt.lib"
NS = 1e-9
ENABLE = "sky130_fd_sc_hd__edfxtp_1"

# one arc of each delay probe kind
KINDS = [
    ("sky130_fd_sc_hd__dfxbp_1", "CLK"),
    ("sky130_fd_sc_hd__dlxtp_1", "GATE"),
    ("sky130_fd_sc_hd__dlxtp_1", "D"),
    ("sky130_fd_sc_hd__dlclkp_2", "CLK"),
    ("sky130_fd_sc_hd__dfrtp_4", "CLK"),
    ("sky130_fd_sc_hd__dfrtp_4", "RESET_B"),
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK"),
    (ENABLE, "CLK"),
]

# largest move of a delay or transition
STILL = 0.05e-12


@pytest.fixture(scope="module")
def setting(tt_setting):
    return tt_setting


def arc_of(spec, related_pin):
    return next(arc for arc in spec.delay_arcs if arc.related_pin == related_pin)


def ramps(points):
    """(start, end) of every ramp of a PWL source."""
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def measured_crossings(probe, thresholds_):
    """Delay-threshold crossing of each measured edge, from its pin's programmed ramp."""
    out = []
    for after, pin, rising, _ in probe.marks["edges"]:
        start, end = next((t0, t1) for t0, t1 in ramps(probe.sources[pin]) if t0 >= after - 1e-18)
        out.append(start + arcs.crossing_fraction(thresholds_, rising) * (end - start))
    return out


def unmeasured_pins(probe):
    measured = {pin for _, pin, _, _ in probe.marks["edges"]}
    return [pin for pin in probe.sources if pin not in measured]


def moved_to(probe, lead, thresholds_):
    """PROBE with the edges of every unmeasured pin moved later, so that each group of them ends exactly
    LEAD ahead of the measured crossing that follows it. The measured pin's edges stay where they are.
    """
    probe = copy.deepcopy(probe)
    marks = measured_crossings(probe, thresholds_)
    for pin in unmeasured_pins(probe):
        points = probe.sources[pin]
        groups = {}
        for index in range(1, len(points) - 1):
            if points[index][1] == points[index + 1][1]:
                continue
            ahead = [cross for cross in marks if cross > points[index + 1][0]]
            if ahead:
                groups.setdefault(min(ahead), []).append(index)
        for cross, members in groups.items():
            shift = cross - lead - points[members[-1] + 1][0]
            assert shift >= -1e-18, f"{pin} ends {-shift * 1e12:.3f} ps inside the lead"
            for index in members:
                for at in (index, index + 1):
                    points[at] = (points[at][0] + shift, points[at][1])
        assert all(a[0] < b[0] for a, b in zip(points, points[1:])), f"{pin} runs backwards: {points}"
    return probe


def delayed(probe, lead):
    """PROBE with every measured edge LEAD later, for a probe whose other pins hold one level from the start."""
    probe = copy.deepcopy(probe)
    measured = {pin for _, pin, _, _ in probe.marks["edges"]}
    for pin, points in probe.sources.items():
        if pin in measured:
            probe.sources[pin] = [points[0]] + [(time + lead, volts) for time, volts in points[1:]]
        else:
            assert len({volts for _, volts in points}) == 1, f"{pin} is not steady"
            probe.sources[pin] = [points[0], (points[-1][0] + lead, points[-1][1])]
    probe.marks["edges"] = [(after + lead, pin, rising, moves) for after, pin, rising, moves in probe.marks["edges"]]
    probe.end += lead
    return probe


def simulated_figures(run, header, levels, spec, arc, probes, folder):
    """Delay and transition figures of each probe on its own, through the characterisation's own measurement."""
    netlist = netlist_module.extracted(NETLISTS, spec.name)
    queue = iter([[(None, probe)] for probe in probes])
    with pytest.MonkeyPatch.context() as patch, Pool(2, folder) as pool:
        patch.setattr(arcs, "delay_probes", lambda *arguments: next(queue))
        runner = tables.Runner(run, spec, netlist, pool, levels, header, log=lambda *_: None)
        return tables.measure_delay_points(runner, arc, [(0.0, 0.0)] * len(probes))


def differences(first, second):
    return {(output, name): abs(second[output][name] - value) * 1e-9
            for output, values in first.items() for name, value in values.items()}


def test_delay_lead_takes_the_far_end_of_the_window():
    assert arcs.delay_lead((-800e-12, 1200e-12)) == 1200e-12
    assert arcs.delay_lead((-2000e-12, 500e-12)) == 2000e-12
    assert arcs.delay_lead((500e-12, -2000e-12)) == 2000e-12
    print("the lead is the far end of the window, whichever end that is")


@pytest.mark.parametrize("cell, related", KINDS)
def test_unmeasured_pins_settle_a_window_ahead(setting, cell, related):
    run, header, _ = setting
    lead = arcs.delay_lead(run.search.window)
    spec = arcs.cell_spec(cell)
    arc = arc_of(spec, related)
    checked = 0
    for transition in (0.01 * NS, 0.5 * NS, 1.5 * NS):
        for load in (0.5e-15, 171e-15):
            for side, probe in arcs.delay_probes(spec, arc, transition, load, header.thresholds, 1.8, lead):
                marks = measured_crossings(probe, header.thresholds)
                for pin in unmeasured_pins(probe):
                    for _, end in ramps(probe.sources[pin]):
                        ahead = [cross for cross in marks if cross > end]
                        gap = min(ahead) - end if ahead else None
                        assert gap is None or gap >= lead - 1e-18, (side, transition, load, pin, end, gap)
                        checked += 1
    print(f"{cell} {related}: {checked} unmeasured edges end at least {lead * 1e9:g} ns ahead of the next "
          f"measured crossing")


@pytest.mark.parametrize("transition, lead_rules", [(0.01 * NS, True), (1.5 * NS, False)], ids=["fast", "slow"])
def test_enable_flop_data_fall_leads_the_second_edge(setting, transition, lead_rules):
    run, header, _ = setting
    spec = arcs.cell_spec(ENABLE)
    (_, probe), = arcs.delay_probes(spec, arc_of(spec, "CLK"), transition, 0.5e-15, header.thresholds, 1.8,
                                    1.2 * NS)
    data_fall_end = ramps(probe.sources["D"])[-1][1]
    clock_start, _ = ramps(probe.sources["CLK"])[-1]
    second = measured_crossings(probe, header.thresholds)[1]

    # A 0.01 ns clock is a 16.67 ps ramp that crosses 8.33 ps in, so it starts 1.19167 ns after D's fall.
    # A 1.5 ns clock is a 2.5 ns ramp that crosses 1.25 ns in, past the lead, so it starts where D's fall ends.
    ramp = transition / 0.6
    print(f"{transition / NS:g} ns: D's fall ends at {data_fall_end / NS:.5f} ns, CLK starts at "
          f"{clock_start / NS:.5f} ns and crosses at {second / NS:.5f} ns")
    if lead_rules:
        assert second - data_fall_end == pytest.approx(1.2 * NS, abs=1e-18)
        assert clock_start - data_fall_end == pytest.approx(1.2 * NS - ramp / 2, abs=1e-18)
    else:
        assert clock_start == pytest.approx(data_fall_end, abs=1e-18)
        assert second - data_fall_end == pytest.approx(1.25 * NS, abs=1e-18)


@pytest.mark.parametrize("clock_high, first_ns", [(False, 1.7), (True, 0.7 + 1.2 + 0.01 / 1.2)],
                         ids=["clock_low", "clock_high"])
def test_reset_flop_clear_probe_waits_for_the_clock_lead(setting, clock_high, first_ns):
    _, header, _ = setting
    spec = arcs.cell_spec("sky130_fd_sc_hd__dfrtp_4")
    probes = dict(arcs.delay_probes(spec, arc_of(spec, "RESET_B"), 0.01 * NS, 0.5e-15, header.thresholds, 1.8,
                                    1.2 * NS))

    # CLK rising again at 0.7 ns ends 16.67 ps later, and RESET_B's ramp of the same length crosses 1.2 ns after
    # that, past the first free time of 1.7 ns. With CLK low from 0.366667 ns the first free time sets the edge.
    probe = probes[f"CLK={int(clock_high)}"]
    (first, _, _, _), = probe.marks["edges"]
    print(f"CLK={int(clock_high)}: RESET_B falls from {first / NS:.6f} ns")
    assert first == pytest.approx(first_ns * NS, abs=0.5e-15)
    ramp = 0.01 * NS / 0.6
    assert ramps(probe.sources["RESET_B"]) == [(pytest.approx(first, abs=1e-18),
                                                pytest.approx(first + ramp, abs=1e-18))]


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, related", KINDS)
def test_data_and_side_edges_a_further_window_ahead_move_nothing(setting, tmp_path, cell, related):
    run, header, levels = setting
    lead = arcs.delay_lead(run.search.window)
    spec = arcs.cell_spec(cell)
    arc = arc_of(spec, related)
    sided = arcs.delay_probes(spec, arc, 0.01 * NS, 0.5e-15, header.thresholds, run.corner.vdd, lead)
    pairs = []
    for side, probe in sided:
        moving = any(ramps(probe.sources[pin]) for pin in unmeasured_pins(probe))
        if moving:
            # compare unmeasured edges two windows ahead with the same edges one window ahead
            far = dict(arcs.delay_probes(spec, arc, 0.01 * NS, 0.5e-15, header.thresholds, run.corner.vdd,
                                         2 * lead))[side]
            pairs.append((side, far, moved_to(far, lead, header.thresholds)))
        else:
            # delay the measured edges instead where every other pin holds one level from the start
            pairs.append((side, delayed(probe, lead), probe))
    figures = simulated_figures(run, header, levels, spec, arc, [p for _, *both in pairs for p in both], tmp_path)
    worst = 0.0
    for number, (side, _, _) in enumerate(pairs):
        moved = differences(figures[2 * number], figures[2 * number + 1])
        for (output, name), difference in moved.items():
            print(f"{cell} {related}{f' {side}' if side else ''} {output} {name}: "
                  f"{figures[2 * number][output][name] * 1e3:.3f} ps a further window ahead, moved "
                  f"{difference * 1e12:.4f} ps")
        worst = max([worst, *moved.values()])
        assert max(moved.values()) <= STILL, (side, moved)
    print(f"{cell} {related}: largest move {worst * 1e12:.4f} ps, limit {STILL * 1e12:g} ps")


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="signoff/pending spec:probe:delay_settle: the preconditioning pulse and "
                                       "the earlier measured edge, a further window ahead, move a delay by "
                                       "about 0.15 ps")
def test_every_unmeasured_edge_a_further_window_ahead_moves_nothing(setting, tmp_path):
    run, header, levels = setting
    lead = arcs.delay_lead(run.search.window)
    spec = arcs.cell_spec("sky130_fd_sc_hd__dfxbp_1")
    arc = spec.delay_arcs[0]

    # build the whole probe at one window and at two, which also moves the preconditioning pulse and the
    # first measured edge further from the edge after each
    probes = [dict(arcs.delay_probes(spec, arc, 0.01 * NS, 0.5e-15, header.thresholds, run.corner.vdd,
                                     factor * lead))[None] for factor in (1, 2)]
    near, far = simulated_figures(run, header, levels, spec, arc, probes, tmp_path)
    moved = differences(near, far)
    for (output, name), difference in moved.items():
        print(f"dfxbp_1 {output} {name}: {near[output][name] * 1e3:.3f} ps at one window, moved "
              f"{difference * 1e12:.4f} ps at two")
    assert max(moved.values()) <= STILL, moved


def release_entry(key, transition_ns, load_pf):
    """The release library's entry at a grid point, in seconds."""
    written = liberty.read_written(RELEASE_LIB)[0][key]
    row = [float(value) for value in written["index_1"]].index(transition_ns)
    column = [float(value) for value in written["index_2"]].index(load_pf)
    return float(written["values"][row][column]) * NS


@pytest.mark.ngspice
def test_enable_flop_clk_to_q_fall_against_a_data_edge_far_ahead(setting, tmp_path):
    run, header, _ = setting
    spec = arcs.cell_spec(ENABLE)
    vdd = run.corner.vdd
    thresholds_ = header.thresholds
    netlist = netlist_module.extracted(NETLISTS, ENABLE)

    # check the thresholds that the stimulus below is written for
    assert (thresholds_.input_rise, thresholds_.input_fall, thresholds_.output_rise, thresholds_.output_fall) == (
        50.0, 50.0, 50.0, 50.0)
    assert thresholds_.slew_levels(False) == pytest.approx((0.2, 0.8)) and thresholds_.derate == 1.0

    # clock a 1 into Q, then let D fall 2.5 ns ahead of the measured clock edge's 50 % point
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

    # measure the 50 % delay and the 80 % to 20 % fall time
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
