"""Liberty header threshold tests"""

from pathlib import Path

import pytest

from bistable import arcs, batch
from bistable.thresholds import HeaderError, read_header

KIT_HEADER = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
DERATE_HEADER = Path(__file__).parent / "cases" / "header_derate05.lib"


def test_kit_header():
    thresholds = read_header(KIT_HEADER).thresholds
    for rising in (True, False):
        assert thresholds.slew_levels(rising) == pytest.approx((0.2, 0.8))
        for output in (True, False):
            assert thresholds.delay_level(rising, output) == pytest.approx(0.5)
    assert thresholds.derate == 1.0
    assert thresholds.ramp(0.6e-9, True) == pytest.approx(1.0e-9, rel=1e-12)
    assert thresholds.ramp(0.6e-9, False) == pytest.approx(1.0e-9, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_derate_direction(rising):
    # a derate applied the wrong way would be off by a factor of 4 in the ramp
    thresholds = read_header(DERATE_HEADER).thresholds
    assert thresholds.derate == 0.5
    assert thresholds.slew_levels(rising) == pytest.approx((0.3, 0.7))
    assert thresholds.ramp(0.2e-9, rising) == pytest.approx(0.2e-9 * 0.5 / 0.4, rel=1e-12)
    assert thresholds.written_transition(40e-12, rising) == pytest.approx(40e-12 / 0.5, rel=1e-12)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("    slew_derate_from_library : 0.5;\n", "", "header lacks slew_derate_from_library"),
        ("    input_threshold_pct_fall : 50.0;\n", "", "header lacks input_threshold_pct_fall"),
        ('delay_model : "table_lookup";', "delay_model : : ;{", "liberty-parser could not read"),
        ("slew_derate_from_library : 0.5;", 'slew_derate_from_library : "half";', "slew_derate_from_library is not a number"),
        ("slew_upper_threshold_pct_rise : 70.0;", "slew_upper_threshold_pct_rise : 20.0;", "slew thresholds for rise"),
    ],
    ids=["no_derate", "no_input_fall", "garbled", "word_for_number", "upper_below_lower"],
)
def test_bad_header(old, new, message, tmp_path):
    text = DERATE_HEADER.read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(HeaderError, match=message):
        read_header(path)


def test_truncated_header(tmp_path):
    text = DERATE_HEADER.read_text()
    path = tmp_path / "header.lib"
    path.write_text(text[: text.index("nom_process")])
    with pytest.raises(HeaderError, match="could not read"):
        read_header(path)


def test_missing_header(tmp_path):
    with pytest.raises(HeaderError, match="cannot read Liberty header"):
        read_header(tmp_path / "absent.lib")


# Edge placement of the latch and clock gate probes against a hand calculation

NS = 1e-9
LEAD = 1.2 * NS
HALF = 0.9


def crossings_of(points, level=HALF):
    """Programmed crossings of a PWL source as the deck states it, with their senses."""
    return batch.programmed_crossings(batch.exact_points(points), level)


def derate_thresholds():
    thresholds = read_header(DERATE_HEADER).thresholds
    assert thresholds.derate == 0.5 and thresholds.slew_levels(True) == pytest.approx((0.3, 0.7))
    return thresholds


@pytest.mark.parametrize("cell, launch, enable, output", [
    ("sky130_fd_sc_hd__dlxtp_1", "D", "GATE", "Q"),
    ("sky130_fd_sc_hd__dlclkp_2", "CLK", "GATE", "GCLK"),
])
def test_through_probe_edges(cell, launch, enable, output):
    spec = arcs.cell_spec(cell)
    arc = next(arc for arc in spec.delay_arcs if arc.timing_type == "combinational")
    (_, probe), = arcs.delay_probes(spec, arc, 0.2 * NS, 2e-15, derate_thresholds(), 1.8, LEAD)

    # a 0.2 ns transition is a 0.25 ns ramp (0.2 x 0.5 / 0.4), so the 50 % crossing lies 0.125 ns in, and the
    # second edge follows the end of the first after 0.8 ns + 30 ps per fF
    first = probe.marks["edges"][0][0]
    assert first >= 1.5e-9
    second = first + 0.25 * NS + 0.8 * NS + 2 * 0.03 * NS
    found = crossings_of(probe.sources[launch])
    print(f"{cell} {launch} crosses at {[(round(t / NS, 6), rising) for t, rising in found]} ns")
    assert found == [(pytest.approx(first + 0.125 * NS, abs=1e-18), True),
                     (pytest.approx(second + 0.125 * NS, abs=1e-18), False)]

    # the 30 % to 70 % time is the transition times the derate, not divided by it
    lower = crossings_of(probe.sources[launch], 0.3 * 1.8)[0][0]
    upper = crossings_of(probe.sources[launch], 0.7 * 1.8)[0][0]
    assert upper - lower == pytest.approx(0.2 * NS * 0.5, abs=1e-18)

    # each mark opens its edge just before the launch crossing, and the enable stays high throughout
    assert probe.marks["edges"] == [(pytest.approx(first, abs=1e-18), launch, True, {output: True}),
                                    (pytest.approx(second, abs=1e-18), launch, False, {output: False})]
    assert crossings_of(probe.sources[enable]) == []
    assert all(volts == 1.8 for _, volts in probe.sources[enable])


@pytest.mark.parametrize("load_ff, first_ns", [(2.0, 2.0), (37.9, 2.0), (37.95, 2.001)],
                         ids=["light", "inside", "past"])
def test_latch_gate_edge_probe(load_ff, first_ns):
    spec = arcs.cell_spec("sky130_fd_sc_hd__dlxtp_1")
    arc = next(arc for arc in spec.delay_arcs if arc.timing_type == "rising_edge")
    (_, probe), = arcs.delay_probes(spec, arc, 0.2 * NS, load_ff * 1e-15, derate_thresholds(), 1.8, LEAD)

    # the first edge waits for the preconditioning pulse (0.05 ns + a 0.0125 ns ramp) to settle through the
    # load, 0.8 ns + 30 ps per fF, which passes 2.0 ns at 37.917 fF
    settle = 0.8 * NS + load_ff * 0.03 * NS
    first = first_ns * NS
    first_end = first + 0.25 * NS + settle
    data_fall = first_end + 0.0125 * NS + 0.1 * NS

    # GATE's second ramp starts once D's fall has ended and crosses 1.2 ns after it
    second = data_fall + 0.0125 * NS + LEAD - 0.125 * NS
    gate = crossings_of(probe.sources["GATE"])
    print(f"{load_ff} fF: GATE crosses at {[(round(t / NS, 6), rising) for t, rising in gate]} ns")
    wanted = [(0.05 * NS + 0.00625 * NS, True), (0.45 * NS + 0.00625 * NS, False), (first + 0.125 * NS, True),
              (first_end + 0.00625 * NS, False), (second + 0.125 * NS, True)]
    assert gate == [(pytest.approx(time, abs=1e-18), rising) for time, rising in wanted]
    assert crossings_of(probe.sources["D"]) == [(pytest.approx(0.6 * NS + 0.00625 * NS, abs=1e-18), True),
                                                (pytest.approx(data_fall + 0.00625 * NS, abs=1e-18), False)]
    assert [mark[:3] for mark in probe.marks["edges"]] == [(pytest.approx(first, abs=1e-18), "GATE", True),
                                                           (pytest.approx(second, abs=1e-18), "GATE", True)]
    assert [mark[3] for mark in probe.marks["edges"]] == [{"Q": True}, {"Q": False}]


@pytest.mark.parametrize("offset_ns, gate_ns, data_ns",
                         [(0.3, 2.55, 2.25), (-0.124, 2.126, 2.25), (-0.126, 2.125, 2.251)],
                         ids=["early", "data_bound", "gate_bound"])
def test_latch_setup_edges(offset_ns, gate_ns, data_ns):
    spec = arcs.cell_spec("sky130_fd_sc_hd__dlxtp_1")
    probe = arcs.constraint_probe(spec, "setup_falling", True, offset_ns * NS, 0.4 * NS, 0.2 * NS, 2e-15,
                                  derate_thresholds(), 1.8)

    # D's 0.5 ns ramp crosses 0.25 ns in and GATE's 0.25 ns ramp 0.125 ns in; the later of the two
    # lead times puts the edges, past 2.0 ns, and the switch lies at an offset of -0.125 ns
    gate = crossings_of(probe.sources["GATE"])
    data = crossings_of(probe.sources["D"])
    print(f"setup {offset_ns} ns: GATE {gate}, D {data}")
    assert gate[-1] == (pytest.approx(gate_ns * NS, abs=1e-18), False)
    assert data == [(pytest.approx(data_ns * NS, abs=1e-18), True)]
    assert gate[-1][0] - data[0][0] == pytest.approx(offset_ns * NS, abs=1e-18)
    assert min(gate_ns - 0.125, data_ns - 0.25) == pytest.approx(2.0)
    assert probe.marks == {"clock_cross": pytest.approx(gate_ns * NS, abs=1e-18),
                           "data_cross": pytest.approx(data_ns * NS, abs=1e-18)}


@pytest.mark.parametrize("data_rising", [True, False])
def test_clock_gate_hold_edges(data_rising):
    spec = arcs.cell_spec("sky130_fd_sc_hd__dlclkp_2")
    probe = arcs.constraint_probe(spec, "hold_rising", data_rising, 0.1 * NS, 0.4 * NS, 0.2 * NS, 2e-15,
                                  derate_thresholds(), 1.8, reference=(0.1 * NS, 0.12 * NS))

    # CLK rises at 2.0 + max(0.125, 0.25 - 0.1) ns, GATE follows 0.1 ns later, CLK falls after 1 ns high
    clock_rise = 2.15 * NS
    clock_fall = clock_rise - 0.125 * NS + 0.25 * NS + 1.0 * NS + 0.125 * NS
    clock = crossings_of(probe.sources["CLK"])
    gate = crossings_of(probe.sources["GATE"])
    print(f"hold {'rise' if data_rising else 'fall'}: CLK {clock}, GATE {gate}")
    assert clock[2:] == [(pytest.approx(clock_rise, abs=1e-18), True), (pytest.approx(clock_fall, abs=1e-18), False)]
    assert gate[-1] == (pytest.approx(2.25 * NS, abs=1e-18), data_rising)
    assert gate[0] == (pytest.approx(0.9 * NS + 0.00625 * NS, abs=1e-18), not data_rising)


@pytest.mark.parametrize("timing_type, offset_ns, clock_ns, reset_ns", [
    ("recovery_rising", 0.3, 2.75, 2.45),
    ("recovery_rising", -0.2, 2.325, 2.525),
    ("removal_rising", 0.3, 2.325, 2.625),
    ("removal_rising", -0.2, 2.65, 2.45),
])
def test_reset_flop_recovery_and_removal_edges(timing_type, offset_ns, clock_ns, reset_ns):
    spec = arcs.cell_spec("sky130_fd_sc_hd__dfrtp_4")
    probe = arcs.constraint_probe(spec, timing_type, True, offset_ns * NS, 0.4 * NS, 0.2 * NS, 2e-15,
                                  derate_thresholds(), 1.8, reference=(0.3 * NS,))

    # RESET_B falls over a 0.5 ns ramp from 0.7 ns, so the measured edges may start 1.0 ns after 1.2 ns.
    # RESET_B's rising ramp crosses 0.25 ns in and CLK's 0.25 ns ramp 0.125 ns in; the later of the two lead
    # times puts the edges past 2.2 ns, recovery with RESET_B first and removal with CLK first
    clock = crossings_of(probe.sources["CLK"])
    reset = crossings_of(probe.sources["RESET_B"])
    print(f"{timing_type} {offset_ns} ns: CLK {clock}, RESET_B {reset}")
    fast = 0.00625 * NS
    assert clock == [(pytest.approx(0.05 * NS + fast, abs=1e-18), True),
                     (pytest.approx(0.35 * NS + fast, abs=1e-18), False),
                     (pytest.approx(clock_ns * NS, abs=1e-18), True)]
    assert reset == [(pytest.approx(0.95 * NS, abs=1e-18), False),
                     (pytest.approx(reset_ns * NS, abs=1e-18), True)]
    lead = clock_ns - reset_ns if timing_type.startswith("recovery") else reset_ns - clock_ns
    assert lead == pytest.approx(offset_ns)
    assert min(clock_ns - 0.125, reset_ns - 0.25) == pytest.approx(2.2)

    # the 30 % to 70 % time of RESET_B's measured edge is its transition times the derate
    lower = crossings_of(probe.sources["RESET_B"], 0.3 * 1.8)[-1][0]
    upper = crossings_of(probe.sources["RESET_B"], 0.7 * 1.8)[-1][0]
    assert upper - lower == pytest.approx(0.4 * NS * 0.5, abs=1e-18)

    # D stays high, and Q must rise at CLK (recovery) or stay low once the reset has pulled it down (removal)
    assert crossings_of(probe.sources["D"]) == [] and probe.sources["D"][0][1] == 1.8
    if timing_type.startswith("recovery"):
        assert [type(segment).__name__ for segment in probe.expected["Q"]] == ["Hold", "Transition", "Hold"]
        assert probe.expected["Q"][1].launch == "v(clk)" and probe.expected["Q"][1].rising
    else:
        transition, hold = probe.expected["Q"]
        assert transition.launch == "v(reset_b)" and not transition.rising and not transition.launch_rising
        assert transition.after < 0.7 * NS and hold.high is False


def test_reset_flop_refuses_a_falling_reset_constraint():
    spec = arcs.cell_spec("sky130_fd_sc_hd__dfrtp_4")
    with pytest.raises(ValueError, match="RESET_B rising only"):
        arcs.constraint_probe(spec, "recovery_rising", False, 0.1 * NS, 0.4 * NS, 0.2 * NS, 2e-15,
                              derate_thresholds(), 1.8)


@pytest.mark.parametrize("clock_high", [False, True])
def test_reset_flop_clear_probe_edges(clock_high):
    spec = arcs.cell_spec("sky130_fd_sc_hd__dfrtp_4")
    arc = next(arc for arc in spec.delay_arcs if arc.timing_type == "clear")
    probes = dict(arcs.delay_probes(spec, arc, 0.4 * NS, 2e-15, derate_thresholds(), 1.8, LEAD))
    assert sorted(probes) == ["CLK=0", "CLK=1"]
    probe = probes[f"CLK={int(clock_high)}"]

    # a clocked 1, then RESET_B falls over a 0.5 ns ramp from 1.7 ns, crossing 0.25 ns in; CLK is high again
    # from 0.7 ns for the other side state
    fast = 0.00625 * NS
    wanted = [(0.05 * NS + fast, True), (0.35 * NS + fast, False)] + ([(0.7 * NS + fast, True)] if clock_high else [])
    assert crossings_of(probe.sources["CLK"]) == [(pytest.approx(time, abs=1e-18), rising) for time, rising in wanted]
    assert crossings_of(probe.sources["RESET_B"]) == [(pytest.approx(1.95 * NS, abs=1e-18), False)]
    assert crossings_of(probe.sources["D"]) == [] and probe.sources["D"][0][1] == 1.8
    assert probe.marks["edges"] == [(pytest.approx(1.7 * NS, abs=1e-18), "RESET_B", False, {"Q": False})]
