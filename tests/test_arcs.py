"""Reference probes of every arc"""

from dataclasses import replace
from pathlib import Path

import pytest

from bistable import arcs, batch
from bistable.crossings import Hold, Transition, judge

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlists"
FLOP = "sky130_fd_sc_hd__dfxbp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_2"
RESET = "sky130_fd_sc_hd__dfrtp_4"
SCAN = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
CELLS = (FLOP, LATCH, GATE, RESET, SCAN, ENABLE)
TIMELINES = {"flop_both_outputs": arcs.FLOP, "latch_high": arcs.LATCH, "clock_gate": arcs.CLOCK_GATE,
             "flop_reset": arcs.FLOP, "flop_scan": arcs.FLOP, "flop_enable": arcs.FLOP}
SLEW_CORNERS = ((0.01e-9, 0.01e-9), (1.5e-9, 0.01e-9), (0.01e-9, 1.5e-9), (1.5e-9, 1.5e-9))
VDD = 1.8


@pytest.fixture(scope="module")
def setting(tt_setting):
    return tt_setting


def netlist_of(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist; run `bistable netlist` first"
    return path


def judged(probe, wave, levels):
    (output, expected), = probe.expected.items()
    return judge(wave, f"v({output.lower()})", expected, levels, probe.end)


def reference_probe(run, header, spec, timing_type, data_rising, constrained, related, reference=None, pin=None,
                    side=None):
    offset = arcs.reference_offset(timing_type, data_rising, constrained, related, header.thresholds)
    return arcs.constraint_probe(spec, timing_type, data_rising, offset, constrained, related,
                                 run.criteria.constraint_load, header.thresholds, run.corner.vdd,
                                 reference=reference, pin=pin, side=side)


def timeline_of(spec, timing_type, pin=None):
    """The timeline of a probe: recovery, removal and the clear arc use the reset flop's own, DE the enable's."""
    if timing_type.startswith(("recovery", "removal")) or timing_type == "clear":
        return arcs.RESET
    if spec.kind == "flop_enable" and pin == "DE":
        return arcs.ENABLE
    return TIMELINES[spec.kind]


def passes_pulse(timing_type, data_rising):
    """Whether the measured clock pulse of a clock gate probe reaches GCLK."""
    return data_rising if timing_type.startswith("setup") else not data_rising


# With ngspice

@pytest.mark.ngspice
@pytest.mark.parametrize("cell", CELLS)
def test_every_reference_probe_passes_its_own_criterion(setting, cell, tmp_path):
    run, header, levels = setting
    spec = arcs.cell_spec(cell)
    cases = []

    # collect the corners of the slew ranges, both edges of every constraint arc
    for arc in spec.constraint_arcs:
        for side in arc.sides:
            for data_rising in arc.edges:
                for constrained, related in SLEW_CORNERS:
                    probe = reference_probe(run, header, spec, arc.timing_type, data_rising, constrained, related,
                                            pin=arc.pin, side=side)
                    cases.append((arc, side, data_rising, constrained, related, probe))
    print(f"{cell}: simulating {len(cases)} reference probes")
    waves = batch.simulate(run, spec, [case[-1] for case in cases], tmp_path, "reference", netlist_of(cell))

    # judge each probe against its own expected output
    for (arc, side, data_rising, constrained, related, probe), wave in zip(cases, waves, strict=True):
        outcome = judged(probe, wave, levels)
        label = (f"{arc.timing_type} {'rise' if data_rising else 'fall'} {arc.pin}{f' with {side.label}' if side else ''} "
                 f"{constrained * 1e9:g} ns {spec.clock} {related * 1e9:g} ns")
        print(f"{label}: delays {[round(delay * 1e12, 2) for delay in outcome.delays if delay is not None]} ps")
        assert outcome.pass_fail and outcome.pushout, f"{label}: {outcome.reasons}"
        assert outcome.delays and all(delay is not None and delay > 0 for delay in outcome.delays), label
        if spec.kind == "clock_gate":
            assert len(outcome.delays) == 2, label


@pytest.mark.ngspice
def test_flop_probe_is_judged_against_its_reference(setting, tmp_path):
    run, header, levels = setting
    spec = arcs.cell_spec(FLOP)
    arc = spec.constraint_arcs[0]

    # move D far too late, which must fail both criteria
    reference = reference_probe(run, header, spec, arc.timing_type, True, 0.1e-9, 0.1e-9)
    late = arcs.flop_constraint_probe(arc.timing_type, True, -0.3e-9, 0.1e-9, 0.1e-9,
                                      run.criteria.constraint_load, header.thresholds, run.corner.vdd,
                                      reference=1e-9)
    waves = batch.simulate(run, spec, [reference, late], tmp_path, "late", netlist_of(FLOP))
    outcome = judge(waves[1], "v(q)", late.expected["Q"], levels, late.end)
    print(f"late setup: {outcome.reasons}")
    assert not outcome.pass_fail and not outcome.pushout


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", (LATCH, GATE, RESET, SCAN, ENABLE))
def test_late_setup_and_early_hold_fail_both_criteria(setting, cell, tmp_path):
    run, header, levels = setting
    spec = arcs.cell_spec(cell)
    netlist = netlist_of(cell)
    slew = 0.1e-9
    cases = [(arc, side, data_rising) for arc in spec.constraint_arcs for side in arc.sides
             for data_rising in arc.edges]

    # measure the reference delays of every case first
    references = [reference_probe(run, header, spec, arc.timing_type, data_rising, slew, slew, pin=arc.pin, side=side)
                  for arc, side, data_rising in cases]
    waves = batch.simulate(run, spec, references, tmp_path, "reference", netlist)
    delays = []
    for probe, wave in zip(references, waves, strict=True):
        outcome = judged(probe, wave, levels)
        assert outcome.pass_fail and outcome.pushout, outcome.reasons
        delays.append(tuple(outcome.delays))

    # put the constrained edge 0.5 ns on the wrong side, setup too late and hold too early
    probes = [arcs.constraint_probe(spec, arc.timing_type, data_rising, -0.5e-9, slew, slew,
                                    run.criteria.constraint_load, header.thresholds, run.corner.vdd,
                                    reference=reference, pin=arc.pin, side=side)
              for (arc, side, data_rising), reference in zip(cases, delays)]
    waves = batch.simulate(run, spec, probes, tmp_path, "wrong_side", netlist)
    for (arc, side, data_rising), probe, wave in zip(cases, probes, waves, strict=True):
        outcome = judged(probe, wave, levels)
        label = f"{arc.pin} {arc.timing_type} {'rise' if data_rising else 'fall'}{f' with {side.label}' if side else ''}"
        print(f"{cell} {label} at -0.5 ns: {outcome.reasons}")
        assert not outcome.pass_fail, label
        assert not outcome.pushout, label


@pytest.mark.ngspice
def test_recovery_between_its_boundaries_is_late_but_switches(setting, tmp_path):
    run, header, levels = setting
    spec = arcs.cell_spec(RESET)
    slew = 0.01e-9

    # at 0.01 ns on both pins Q rises within P of its reference down to a recovery of about -210 ps, and at
    # all down to about -288 ps, so -250 ps must fail pushout and pass pass-fail
    reference = reference_probe(run, header, spec, "recovery_rising", True, slew, slew)
    wave, = batch.simulate(run, spec, [reference], tmp_path, "reference", netlist_of(RESET))
    delays = tuple(judged(reference, wave, levels).delays)
    probes = [arcs.constraint_probe(spec, "recovery_rising", True, offset, slew, slew, run.criteria.constraint_load,
                                    header.thresholds, run.corner.vdd, reference=delays)
              for offset in (-0.15e-9, -0.25e-9, -0.35e-9)]
    waves = batch.simulate(run, spec, probes, tmp_path, "between", netlist_of(RESET))
    outcomes = [judged(probe, wave, levels) for probe, wave in zip(probes, waves, strict=True)]
    for offset, outcome in zip((-150, -250, -350), outcomes):
        print(f"recovery {offset} ps: delays {[None if d is None else round(d * 1e12, 2) for d in outcome.delays]} "
              f"ps against {delays[0] * 1e12:.2f} ps; {outcome.reasons}")
    assert [(outcome.pass_fail, outcome.pushout) for outcome in outcomes] == [(True, True), (True, False),
                                                                              (False, False)]


# Without ngspice

def edges_of(points):
    """(start, end, from, to) of every ramp of a PWL source."""
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def level_at(points, time):
    """The level a PWL source holds at TIME, which must not lie inside one of its ramps."""
    for t0, t1, v0, v1 in edges_of(points):
        assert not t0 < time < t1, f"{time} lies inside a ramp"
    level = points[0][1]
    for moment, value in points:
        if moment <= time:
            level = value
    return level


def preconditioning(timeline):
    times = {timeline.pre_rise, timeline.pre_fall, timeline.old_value_edge, timeline.open_at}
    if timeline is arcs.ENABLE:
        times |= {arcs.ENABLE_D_RESTORE, arcs.ENABLE_SECOND_RISE, arcs.ENABLE_SECOND_FALL}
    return {time for time in times if time is not None}


def constraint_cases():
    for cell in CELLS:
        spec = arcs.cell_spec(cell)
        for arc in spec.constraint_arcs:
            for side in arc.sides:
                for data_rising in arc.edges:
                    for offset in (-0.6e-9, -0.05e-9, 0.0, 0.05e-9, 0.6e-9):
                        for constrained, related in SLEW_CORNERS:
                            yield spec, arc, side, data_rising, offset, constrained, related


def early_edges(probe, timeline):
    """Edges that start before the first free time and are not preconditioning, on the deck's 1 fs grid."""
    early = []
    for pin, points in probe.sources.items():
        for start, _, _, _ in edges_of(batch.exact_points(points)):
            if start < timeline.first_free and start not in preconditioning(timeline):
                early.append((pin, start))
    return early


def test_constraint_edges_start_after_the_first_free_time(setting):
    _, header, _ = setting
    count = 0
    for spec, arc, side, data_rising, offset, constrained, related in constraint_cases():
        timeline = timeline_of(spec, arc.timing_type, arc.pin)
        probe = arcs.constraint_probe(spec, arc.timing_type, data_rising, offset, constrained, related, 2e-15,
                                      header.thresholds, VDD, reference=(50e-12, 60e-12), pin=arc.pin, side=side)
        assert early_edges(probe, timeline) == [], (spec.name, arc.pin, arc.timing_type, data_rising, offset)
        assert probe.marks["clock_cross"] >= timeline.first_free
        assert probe.marks["data_cross"] >= timeline.first_free
        count += 1
    print(f"{count} constraint probes start their measured edges at or after their kind's first free time")


@pytest.mark.parametrize("cell", CELLS)
def test_delay_edges_start_after_the_first_free_time(setting, cell):
    run, header, _ = setting
    lead = arcs.delay_lead(run.search.window)
    spec = arcs.cell_spec(cell)
    found = {}
    for arc in spec.delay_arcs:
        timeline = timeline_of(spec, arc.timing_type)
        for transition in (0.01e-9, 1.5e-9):
            for load in (0.5e-15, 300e-15):
                for side, probe in arcs.delay_probes(spec, arc, transition, load, header.thresholds, VDD, lead):
                    early = early_edges(probe, timeline)
                    early += [(pin, after) for after, pin, _, _ in probe.marks["edges"]
                              if after < timeline.first_free]
                    if early:
                        found[(arc.related_pin, arc.timing_type, side, transition, load)] = sorted(set(early))
                    print(f"{cell} {arc.related_pin} {arc.timing_type}{f' {side}' if side else ''} "
                          f"{transition * 1e9:g} ns {load * 1e15:g} fF: first edge at "
                          f"{probe.marks['edges'][0][0] * 1e9:.4f} ns, first free {timeline.first_free * 1e9:g} ns")
    assert found == {}


@pytest.mark.parametrize("data_rising", [True, False])
def test_latch_hold_preconditioning(setting, data_rising):
    _, header, _ = setting
    spec = arcs.cell_spec(LATCH)
    timeline = arcs.LATCH
    old, new = (0.0, VDD) if data_rising else (VDD, 0.0)
    probe = arcs.constraint_probe(spec, "hold_falling", data_rising, 0.05e-9, 0.2e-9, 0.3e-9, 2e-15,
                                  header.thresholds, VDD, reference=(80e-12,))
    gate = probe.sources["GATE"]
    data = probe.sources["D"]
    gate_edges = edges_of(gate)
    data_edges = edges_of(data)

    # check the GATE pulse with D at the new value, then D's return to the old value with GATE closed
    assert [edge[0] for edge in gate_edges[:2]] == [timeline.pre_rise, timeline.pre_fall]
    assert gate_edges[0][3] == VDD and gate_edges[1][3] == 0.0
    assert data[0][1] == new and level_at(data, timeline.pre_fall) == new
    assert data_edges[0][0] == timeline.old_value_edge and data_edges[0][3] == old
    assert gate_edges[1][1] <= timeline.old_value_edge

    # check GATE opens on the old value and closes at the measured edge, before D's new value
    assert gate_edges[2][0] == timeline.open_at and gate_edges[2][3] == VDD
    assert data_edges[0][1] <= timeline.open_at
    assert gate_edges[3][0] >= timeline.first_free and gate_edges[3][3] == 0.0
    assert data_edges[1][0] >= timeline.first_free and data_edges[1][3] == new
    assert len(gate_edges) == 4 and len(data_edges) == 2
    assert probe.marks["data_cross"] - probe.marks["clock_cross"] == pytest.approx(0.05e-9, abs=1e-18)

    # expect Q to move to the old value when GATE opens, and to hold it
    transition, hold = probe.expected["Q"]
    assert transition == Transition(rising=not data_rising, launch="v(gate)", launch_rising=True,
                                    after=timeline.old_value_edge, reference=80e-12)
    assert hold == Hold(high=not data_rising)
    print(f"latch hold {'rise' if data_rising else 'fall'}: GATE {gate}, D {data}")


@pytest.mark.parametrize("data_rising", [True, False])
def test_latch_setup_needs_no_pulse(setting, data_rising):
    _, header, _ = setting
    spec = arcs.cell_spec(LATCH)
    old = 0.0 if data_rising else VDD
    probe = arcs.constraint_probe(spec, "setup_falling", data_rising, 0.1e-9, 0.2e-9, 0.3e-9, 2e-15,
                                  header.thresholds, VDD, reference=(70e-12,))
    gate_edges = edges_of(probe.sources["GATE"])
    data_edges = edges_of(probe.sources["D"])

    # check D holds the old value while GATE opens and moves before GATE closes
    assert probe.sources["D"][0][1] == old
    assert [edge[0] for edge in gate_edges] == [arcs.LATCH.open_at, pytest.approx(gate_edges[1][0])]
    assert gate_edges[1][0] >= arcs.LATCH.first_free
    assert len(data_edges) == 1 and data_edges[0][0] >= arcs.LATCH.first_free
    hold, transition, held = probe.expected["Q"]
    assert hold == Hold(high=not data_rising, start=arcs.LATCH.first_free)
    assert transition.launch == "v(d)" and transition.rising is data_rising and transition.reference == 70e-12
    assert held == Hold(high=data_rising)
    print(f"latch setup {'rise' if data_rising else 'fall'}: GATE edges {gate_edges}, D edges {data_edges}")


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("data_rising", [True, False])
def test_clock_gate_preconditioning(setting, timing_type, data_rising):
    _, header, _ = setting
    spec = arcs.cell_spec(GATE)
    timeline = arcs.CLOCK_GATE
    passes = passes_pulse(timing_type, data_rising)
    old, new = (0.0, VDD) if data_rising else (VDD, 0.0)
    probe = arcs.constraint_probe(spec, timing_type, data_rising, 0.08e-9, 0.2e-9, 0.3e-9, 2e-15,
                                  header.thresholds, VDD, reference=(90e-12, 110e-12))
    clock = probe.sources["CLK"]
    gate = probe.sources["GATE"]
    clock_edges = edges_of(clock)
    gate_edges = edges_of(gate)

    # check the fast CLK pulse ends before GATE's old value is set
    assert [edge[0] for edge in clock_edges[:2]] == [timeline.pre_rise, timeline.pre_fall]
    assert clock_edges[1][1] <= timeline.old_value_edge

    # check GATE's level during that pulse and its old and new values
    pre_gate = new if timing_type.startswith("hold") else old
    assert gate[0][1] == pre_gate and level_at(gate, timeline.pre_fall) == pre_gate
    if timing_type.startswith("hold"):
        assert gate_edges[0][0] == timeline.old_value_edge and gate_edges[0][3] == old
    assert gate_edges[-1][0] >= timeline.first_free and gate_edges[-1][3] == new

    # check the measured pulse stays high CLOCK_HIGH between its ramps
    assert clock_edges[2][0] >= timeline.first_free
    assert clock_edges[3][0] - clock_edges[2][1] == pytest.approx(arcs.CLOCK_HIGH, abs=1e-18)

    # check the expected transitions; a blocked probe judges its preconditioning pulse, which GATE lets through
    expected = probe.expected["GCLK"]
    transitions = [segment for segment in expected if isinstance(segment, Transition)]
    assert [(t.rising, t.launch, t.launch_rising, t.reference) for t in transitions] == [
        (True, "v(clk)", True, 90e-12), (False, "v(clk)", False, 110e-12)]
    if passes:
        assert expected[0] == Hold(high=False, start=timeline.first_free)
        assert all(t.after == timeline.first_free for t in transitions)
    else:
        assert pre_gate == VDD
        assert all(t.after < timeline.pre_rise for t in transitions)
    assert expected[-1] == Hold(high=False)
    print(f"clock gate {timing_type} {'rise' if data_rising else 'fall'}: "
          f"{'passes' if passes else 'blocks'} the measured pulse; GATE {gate}")



# Side states of the scan and enable flops

@pytest.mark.parametrize("cell, pin, levels, expected", [
    (SCAN, "D", {"SCE": 0, "SCD": 1}, 1),
    (SCAN, "SCD", {"SCE": 1, "D": 0}, 1),
    (SCAN, "SCE", {"D": 0, "SCD": 1}, 1),
    (SCAN, "SCE", {"D": 1, "SCD": 0}, -1),
    (ENABLE, "D", {"DE": 1}, 1),
])
def test_captured_value_follows_the_constrained_pin(cell, pin, levels, expected):
    assert arcs.follows(arcs.cell_spec(cell), pin, levels) == expected


@pytest.mark.parametrize("cell, pin, levels, says", [
    (SCAN, "D", {"SCE": 1, "SCD": 0}, "D cannot reach Q with SCD=0 SCE=1"),
    (SCAN, "SCD", {"SCE": 0, "D": 1}, "SCD cannot reach Q"),
    (SCAN, "SCE", {"D": 1, "SCD": 1}, "SCE cannot reach Q"),
    (ENABLE, "D", {"DE": 0}, "D cannot reach Q with DE=0"),
    (ENABLE, "DE", {"D": 1}, "depends on IQ"),
])
def test_side_state_where_the_pin_cannot_set_q_is_refused(cell, pin, levels, says):
    with pytest.raises(arcs.SideStateError, match=says):
        arcs.follows(arcs.cell_spec(cell), pin, levels)


# next_state of every clocked kind against its truth table
def truth_row(cell, inputs, stored):
    """The captured value that the kit's function gives for one row, written out per cell."""
    if cell == SCAN:
        return inputs["SCD"] if inputs["SCE"] else inputs["D"]
    if cell == ENABLE:
        return inputs["D"] if inputs["DE"] else stored
    return inputs["D"]


@pytest.mark.parametrize("cell, pins", [
    (FLOP, ("D",)),
    (RESET, ("D",)),
    (SCAN, ("D", "SCD", "SCE")),
    (ENABLE, ("D", "DE")),
])
def test_next_state_matches_the_truth_table_with_iq_at_both_levels(cell, pins):
    spec = arcs.cell_spec(cell)
    rows = 0
    for code in range(2 ** len(pins)):
        inputs = {pin: (code >> index) & 1 for index, pin in enumerate(pins)}
        captured = {stored: truth_row(cell, inputs, stored) for stored in (0, 1)}
        expected = captured[0] if captured[0] == captured[1] else None
        assert arcs.next_state(spec, inputs) == expected, (inputs, captured)
        rows += 1
    print(f"{cell}: next_state {spec.storage['attributes']['next_state']!r} matches {rows} rows at IQ 0 and 1")


def test_kinds_without_next_state_are_latches_or_a_state_table():
    for cell in CELLS:
        spec = arcs.cell_spec(cell)
        if "next_state" not in spec.storage["attributes"]:
            assert spec.storage["group"] in ("latch", "statetable"), cell


@pytest.mark.parametrize("text, says", [
    ("(D&DE", "unbalanced parenthesis"),
    ("D+DE", "not one of"),
    ("D&", "its end"),
    ("D DE", "after a whole condition"),
    ("", "empty"),
    ("D&Q", "names Q, which hold no level"),
])
def test_garbled_next_state_fails(text, says):
    spec = arcs.cell_spec(ENABLE)
    storage = {**spec.storage, "attributes": {**spec.storage["attributes"], "next_state": text}}
    garbled = replace(spec, storage=storage)
    with pytest.raises(arcs.SideStateError, match=says):
        arcs.next_state(garbled, {"D": 1, "DE": 1})


def steady_level(points):
    """The one level of a source that never moves."""
    assert edges_of(points) == [], points
    return points[0][1]


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("data_rising", [True, False])
def test_scan_select_orders_expect_opposite_q_edges(setting, timing_type, data_rising):
    _, header, _ = setting
    spec = arcs.cell_spec(SCAN)
    arc = next(arc for arc in spec.constraint_arcs if arc.pin == "SCE" and arc.timing_type == timing_type)
    setup = timing_type.startswith("setup")
    edges = []
    for side in arc.sides:
        probe = arcs.constraint_probe(spec, timing_type, data_rising, 0.1e-9, 0.2e-9, 0.3e-9, 2e-15,
                                      header.thresholds, VDD, reference=(300e-12,), pin="SCE", side=side)
        levels = dict(side.levels)
        assert steady_level(probe.sources["D"]) == levels["D"] * VDD
        assert steady_level(probe.sources["SCD"]) == levels["SCD"] * VDD

        # the captured value is SCD's where SCE is high at the clock edge, D's where it is low
        select_at_clock = data_rising if setup else not data_rising
        captured = levels["SCD"] if select_at_clock else levels["D"]
        hold, transition, held = probe.expected["Q"]
        assert transition.rising is bool(captured) and held.high is bool(captured)
        assert hold.high is not bool(captured)
        assert transition.launch == "v(clk)"
        edges.append(transition.rising)
    assert edges[0] != edges[1]
    print(f"SCE {timing_type} {'rise' if data_rising else 'fall'}: Q rises in order {edges}")


@pytest.mark.parametrize("data_rising", [True, False])
def test_unselected_data_pin_sits_at_the_old_level(setting, data_rising):
    _, header, _ = setting
    spec = arcs.cell_spec(SCAN)
    old = 0.0 if data_rising else VDD
    for arc in spec.constraint_arcs[:2]:
        side, = arc.sides
        probe = arcs.constraint_probe(spec, arc.timing_type, data_rising, 0.1e-9, 0.2e-9, 0.3e-9, 2e-15,
                                      header.thresholds, VDD, reference=(300e-12,), pin=arc.pin, side=side)
        assert steady_level(probe.sources["SCD"]) == old
        assert steady_level(probe.sources["SCE"]) == 0.0
        assert len(edges_of(probe.sources[arc.pin])) in (1, 2)


@pytest.mark.parametrize("data_rising", [True, False])
def test_scan_data_tables_hold_d_at_either_level(setting, data_rising):
    _, header, _ = setting
    spec = arcs.cell_spec(SCAN)
    for arc in spec.constraint_arcs[2:4]:
        assert arc.pin == "SCD" and [side.label for side in arc.sides] == ["SCE=1 D=0", "SCE=1 D=1"]
        for level, side in enumerate(arc.sides):
            probe = arcs.constraint_probe(spec, arc.timing_type, data_rising, 0.1e-9, 0.2e-9, 0.3e-9, 2e-15,
                                          header.thresholds, VDD, reference=(300e-12,), pin="SCD", side=side)
            assert steady_level(probe.sources["D"]) == level * VDD
            assert steady_level(probe.sources["SCE"]) == VDD
            assert len(edges_of(probe.sources["SCD"])) in (1, 2)
        print(f"SCD {arc.timing_type} {'rise' if data_rising else 'fall'}: D held low in one probe, high in the other")


@pytest.mark.parametrize("timing_type", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("data_rising", [True, False])
@pytest.mark.parametrize("data_high", [True, False])
def test_enable_preconditioning_by_hand(setting, timing_type, data_rising, data_high):
    _, header, _ = setting
    spec = arcs.cell_spec(ENABLE)
    arc = next(arc for arc in spec.constraint_arcs if arc.pin == "DE" and arc.timing_type == timing_type)
    side = arc.sides[0 if data_high else 1]
    assert dict(side.levels) == {"D": int(data_high)}
    probe = arcs.constraint_probe(spec, timing_type, data_rising, 0.1e-9, 0.2e-9, 0.3e-9, 2e-15,
                                  header.thresholds, VDD, reference=(300e-12,), pin="DE", side=side)
    clock, data, enable = probe.sources["CLK"], probe.sources["D"], probe.sources["DE"]
    timeline = arcs.ENABLE
    data_level = VDD if data_high else 0.0

    # two clock pulses with DE high: Q to D's level, then to the opposite
    starts = [edge[0] for edge in edges_of(clock)]
    assert starts[:4] == [timeline.pre_rise, timeline.pre_fall, arcs.ENABLE_SECOND_RISE, arcs.ENABLE_SECOND_FALL]
    assert level_at(enable, timeline.pre_fall) == VDD and level_at(enable, arcs.ENABLE_SECOND_FALL) == VDD
    assert level_at(data, timeline.pre_fall) == data_level
    assert level_at(data, arcs.ENABLE_SECOND_FALL) == VDD - data_level

    # D back at its side level and DE at its old level 1.0 ns before the measured edges
    assert level_at(data, timeline.first_free) == data_level
    assert level_at(enable, timeline.first_free) == (0.0 if data_rising else VDD)
    assert edges_of(data)[-1][0] == timeline.old_value_edge
    assert starts[4] >= timeline.first_free and edges_of(enable)[-1][0] >= timeline.first_free

    # DE high at the clock edge: Q takes D; DE low: Q keeps the opposite level from the second pulse
    enabled = data_rising if timing_type.startswith("setup") else not data_rising
    if enabled:
        hold, transition, held = probe.expected["Q"]
        assert hold == Hold(high=not data_high, start=timeline.first_free)
        assert transition.rising is data_high and transition.after == timeline.first_free
    else:
        transition, held = probe.expected["Q"]
        assert transition.rising is not data_high
        assert timeline.pre_fall <= transition.after < arcs.ENABLE_SECOND_RISE
    assert held == Hold(high=data_high if enabled else not data_high)
