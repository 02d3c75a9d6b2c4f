"""Pushout and pass-fail criteria tests"""

import numpy as np
import pytest

from bistable.crossings import Hold, Levels, MeasurementError, Transition, judge

NS = 1e-9
VDD = 1.8
LEVELS = Levels(vdd=VDD, output_rise=0.9, output_fall=0.9, input_rise=0.9, input_fall=0.9, lower_rise=0.36,
                upper_rise=1.44, lower_fall=0.36, upper_fall=1.44, pushout_pct=10.0, glitch_pct=10.0)
END = 6 * NS

# clock rises at 1.05 ns and falls at 3.05 ns on its 0.9 V threshold
CLOCK = [(0, 0), (1.0 * NS, 0), (1.1 * NS, VDD), (3.0 * NS, VDD), (3.1 * NS, 0), (END, 0)]
REFERENCE = 0.2 * NS


def waves(**signals):
    """Piecewise-linear signals on one time axis that holds every corner, so crossings are exact."""
    corners = sorted({t for points in signals.values() for t, _ in points})
    time = np.array(corners)
    out = {"time": time}
    for name, points in signals.items():
        out[f"v({name})"] = np.interp(time, *zip(*points))
    return out


def edge(at, rising, slew=0.1 * NS):
    """Output that crosses 0.9 V at AT, with a full-rail ramp of SLEW."""
    start, stop = (0.0, VDD) if rising else (VDD, 0.0)
    return [(0, start), (at - slew / 2, start), (at + slew / 2, stop), (END, stop)]


def rise_after_clock(reference=REFERENCE):
    return [Hold(high=False, start=0.0), Transition(True, "v(clk)", True, 0.0, reference), Hold(high=True)]


@pytest.mark.parametrize("factor, pushout", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_pushout_limit(factor, pushout):
    delay = 1.1 * REFERENCE * factor
    outcome = judge(waves(clk=CLOCK, q=edge(1.05 * NS + delay, True)), "v(q)", rise_after_clock(), LEVELS, END)
    assert outcome.delays[0] == pytest.approx(delay, rel=1e-9)
    assert outcome.slews[0] == pytest.approx(0.06 * NS, rel=1e-9)
    assert outcome.pushout is pushout
    assert outcome.pass_fail is True


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("margin, pushout", [(1e-3, True), (-1e-3, False)])
def test_glitch_limit(high, margin, pushout):
    # the worst point sits MARGIN inside (positive) or outside the 10 % band of the held rail
    rail, limit = (VDD, VDD - 0.18 + margin) if high else (0.0, 0.18 - margin)
    dip = [(0, rail), (2.0 * NS, rail), (2.2 * NS, limit), (2.4 * NS, rail), (END, rail)]
    outcome = judge(waves(clk=CLOCK, q=dip), "v(q)", [Hold(high=high, start=0.0)], LEVELS, END)
    assert outcome.extremes == [pytest.approx(limit)]
    assert outcome.pushout is pushout
    assert outcome.pass_fail is True


def test_missing_transition_fails_both():
    outcome = judge(waves(clk=CLOCK, q=[(0, 0), (END, 0)]), "v(q)", rise_after_clock(), LEVELS, END)
    assert outcome.pass_fail is False
    assert outcome.pushout is False
    assert outcome.delays == [None]


def test_glitch_through_threshold_fails_both():
    dip = [(0, VDD), (2.0 * NS, VDD), (2.2 * NS, 0.8), (2.4 * NS, VDD), (END, VDD)]
    outcome = judge(waves(clk=CLOCK, q=dip), "v(q)", [Hold(high=True, start=0.0)], LEVELS, END)
    assert outcome.pass_fail is False
    assert outcome.pushout is False


GATE = [
    Hold(high=False, start=0.0),
    Transition(True, "v(clk)", True, 0.0),
    Hold(high=True),
    Transition(False, "v(clk)", False, 0.0),
    Hold(high=False),
]


@pytest.mark.parametrize(
    "pulse, passes",
    [
        ([(0, 0), (1.15 * NS, 0), (1.25 * NS, VDD), (3.15 * NS, VDD), (3.25 * NS, 0), (END, 0)], True),
        ([(0, 0), (1.15 * NS, 0), (1.25 * NS, VDD), (2.5 * NS, VDD), (2.6 * NS, 0), (END, 0)], False),
        ([(0, 0), (END, 0)], False),
    ],
    ids=["whole", "clipped", "absent"],
)
def test_clock_gate_pulse(pulse, passes):
    outcome = judge(waves(clk=CLOCK, gclk=pulse), "v(gclk)", GATE, LEVELS, END)
    assert outcome.pass_fail is passes
    assert outcome.pushout is passes
    if passes:
        assert outcome.delays == [pytest.approx(0.15 * NS), pytest.approx(0.15 * NS)]


def test_launch_never_crosses():
    data = waves(clk=[(0, 0), (END, 0.5)], q=edge(2 * NS, True))
    with pytest.raises(MeasurementError, match="launching pin v\\(clk\\) never crossed"):
        judge(data, "v(q)", rise_after_clock(), LEVELS, END)


# Clock gate pulses judged against their rise and fall references

RISE_REFERENCE = 0.2 * NS
FALL_REFERENCE = 0.15 * NS


def gate_expected():
    return [
        Hold(high=False, start=0.0),
        Transition(True, "v(clk)", True, 0.0, RISE_REFERENCE),
        Hold(high=True),
        Transition(False, "v(clk)", False, 0.0, FALL_REFERENCE),
        Hold(high=False),
    ]


def gate_pulse(rise_delay, fall_delay):
    """GCLK crossing 0.9 V RISE_DELAY after the clock rises and FALL_DELAY after it falls."""
    rise = edge(1.05 * NS + rise_delay, True)
    fall = edge(3.05 * NS + fall_delay, False)
    return rise[:3] + fall[1:]


@pytest.mark.parametrize(
    "rise_factor, fall_factor, pushout",
    [(1 + 1e-4, 1 - 1e-4, False), (1 - 1e-4, 1 + 1e-4, False), (1 - 1e-4, 1 - 1e-4, True)],
    ids=["late_rise", "late_fall", "both_inside"],
)
def test_clock_gate_pushout_limit(rise_factor, fall_factor, pushout):
    rise_delay = 1.1 * RISE_REFERENCE * rise_factor
    fall_delay = 1.1 * FALL_REFERENCE * fall_factor
    outcome = judge(waves(clk=CLOCK, gclk=gate_pulse(rise_delay, fall_delay)), "v(gclk)", gate_expected(), LEVELS,
                    END)
    print(f"rise {rise_delay / NS:.6f} ns, fall {fall_delay / NS:.6f} ns: {outcome.reasons}")
    assert outcome.delays == [pytest.approx(rise_delay, rel=1e-9), pytest.approx(fall_delay, rel=1e-9)]
    assert outcome.pushout is pushout
    assert outcome.pass_fail is True


def test_garbled_output_fails():
    data = waves(clk=CLOCK, gclk=gate_pulse(0.15 * NS, 0.15 * NS))
    data["v(gclk)"] = data["v(gclk)"][:-1]
    with pytest.raises(MeasurementError):
        judge(data, "v(gclk)", gate_expected(), LEVELS, END)
    print("a GCLK vector one point short is refused")


def test_output_with_a_hole_fails_both():
    data = waves(clk=CLOCK, gclk=gate_pulse(0.15 * NS, 0.15 * NS))
    data["v(gclk)"][3] = np.nan
    outcome = judge(data, "v(gclk)", gate_expected(), LEVELS, END)
    print(outcome.reasons)
    assert outcome.pass_fail is False and outcome.pushout is False


# A latch whose Q follows D while GATE is high and must keep it after GATE falls

D_RISE = [(0, 0), (1.0 * NS, 0), (1.1 * NS, VDD), (END, VDD)]
D_FALL = [(0, VDD), (1.0 * NS, VDD), (1.1 * NS, 0), (END, 0)]
GATE_FALL = [(0, VDD), (2.0 * NS, VDD), (2.1 * NS, 0), (END, 0)]


def latch_expected(rising):
    return [
        Hold(high=not rising, start=0.5 * NS),
        Transition(rising, "v(d)", rising, 0.5 * NS, REFERENCE),
        Hold(high=rising),
    ]


def latch_output(rising, disturbances):
    """Q following D with the reference delay, then each (time, level) of DISTURBANCES as a 0.2 ns spike."""
    start, new = (0.0, VDD) if rising else (VDD, 0.0)
    points = [(0, start), (1.05 * NS + REFERENCE - 0.05 * NS, start), (1.05 * NS + REFERENCE + 0.05 * NS, new)]
    for at, level in disturbances:
        points += [(at - 0.1 * NS, new), (at, level), (at + 0.1 * NS, new)]
    return points + [(END, new)]


def latch_waves(rising, disturbances):
    return waves(d=D_RISE if rising else D_FALL, gate=GATE_FALL, q=latch_output(rising, disturbances))


def past_glitch(rising, margin):
    """A level MARGIN inside (positive) or outside the glitch band of the new rail."""
    return VDD - 0.18 + margin if rising else 0.18 - margin


@pytest.mark.parametrize("rising", [True, False])
def test_latch_keeps_the_value_it_followed(rising):
    outcome = judge(latch_waves(rising, []), "v(q)", latch_expected(rising), LEVELS, END)
    assert outcome.pass_fail and outcome.pushout, outcome.reasons
    assert outcome.delays == [pytest.approx(REFERENCE)]
    print(f"Q {'rises' if rising else 'falls'} {outcome.delays[0] / NS:.3f} ns after D and keeps its value")


@pytest.mark.parametrize("rising", [True, False])
def test_latch_returning_to_the_old_value_fails_both(rising):
    old = 0.0 if rising else VDD
    q = latch_output(rising, [])[:3] + [(2.4 * NS, VDD - old), (2.5 * NS, old), (END, old)]
    outcome = judge(waves(d=D_RISE if rising else D_FALL, gate=GATE_FALL, q=q), "v(q)", latch_expected(rising),
                    LEVELS, END)
    print(outcome.reasons)
    assert outcome.pass_fail is False
    assert outcome.pushout is False


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("margin, pushout", [(1e-3, True), (-1e-3, False)], ids=["inside", "past"])
def test_latch_glitch_after_gate_falls(rising, margin, pushout):
    level = past_glitch(rising, margin)
    outcome = judge(latch_waves(rising, [(2.4 * NS, level)]), "v(q)", latch_expected(rising), LEVELS, END)
    print(f"spike to {level:.3f} V: {outcome.reasons}")

    # the hold starts where Q enters the band, so a spike inside the band is not the extreme
    band = past_glitch(rising, 0.0)
    assert outcome.extremes[-1] == pytest.approx(min(level, band) if rising else max(level, band))
    assert outcome.pushout is pushout
    assert outcome.pass_fail is True


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("order", [(1e-3, -1e-3), (-1e-3, 1e-3)], ids=["worse_second", "worse_first"])
def test_latch_worst_of_two_glitches(rising, order):
    levels = [past_glitch(rising, margin) for margin in order]
    spikes = list(zip((2.4 * NS, 3.4 * NS), levels))
    outcome = judge(latch_waves(rising, spikes), "v(q)", latch_expected(rising), LEVELS, END)
    worst = past_glitch(rising, -1e-3)
    assert outcome.extremes[-1] == pytest.approx(worst)
    assert outcome.pushout is False
    print(f"spikes to {[round(level, 3) for level in levels]} V: worst {outcome.extremes[-1]:.3f} V")
    assert outcome.pass_fail is True


def test_latch_data_that_never_moves():
    data = waves(d=[(0, 0), (END, 0.5)], gate=GATE_FALL, q=latch_output(True, []))
    with pytest.raises(MeasurementError, match="launching pin v\\(d\\) never crossed"):
        judge(data, "v(q)", latch_expected(True), LEVELS, END)
    print("a D that never crosses is refused")


# The reset flop's recovery and removal probes, judged on waveforms built at their programmed times

def reset_probe(timing_type, offset, reference):
    from bistable import arcs
    from bistable.thresholds import read_header
    from pathlib import Path

    header = read_header(Path(__file__).parent / "cases" / "header_derate05.lib")
    spec = arcs.cell_spec("sky130_fd_sc_hd__dfrtp_4")
    return arcs.constraint_probe(spec, timing_type, True, offset, 0.2 * NS, 0.1 * NS, 2e-15, header.thresholds, VDD,
                                 reference=(reference,))


def reset_waves(probe, q):
    signals = {pin.lower(): points + [(probe.end + NS, points[-1][1])] for pin, points in probe.sources.items()}
    return waves(q=q + [(probe.end + NS, q[-1][1])], **signals)


def reset_then(probe, after):
    """Q clocked high, pulled low 0.3 ns after RESET_B falls, then AFTER's points."""
    reset_fall = probe.sources["RESET_B"][1][0]
    return [(0, 0), (0.3 * NS, 0), (0.35 * NS, VDD), (reset_fall + 0.28 * NS, VDD), (reset_fall + 0.33 * NS, 0)] + after


@pytest.mark.parametrize("factor, pushout", [(1.1 - 1e-4, True), (1.1 + 1e-4, False), (2.0, False)],
                         ids=["inside", "past", "late"])
def test_recovery_late_rise_fails_pushout_only(factor, pushout):
    reference = 0.38 * NS
    probe = reset_probe("recovery_rising", -0.2 * NS, reference)
    clock = probe.marks["clock_cross"]
    rise = clock + factor * reference
    q = reset_then(probe, [(rise - 0.02 * NS, 0), (rise + 0.02 * NS, VDD)])
    outcome = judge(reset_waves(probe, q), "v(q)", probe.expected["Q"], LEVELS, probe.end)
    print(f"Q rises {factor:g} x the reference after CLK: {outcome.reasons}")
    assert outcome.delays == [pytest.approx(factor * reference, rel=1e-6)]
    assert outcome.pushout is pushout
    assert outcome.pass_fail is True


def test_recovery_without_a_rise_fails_both():
    probe = reset_probe("recovery_rising", -0.3 * NS, 0.38 * NS)
    q = reset_then(probe, [])
    outcome = judge(reset_waves(probe, q), "v(q)", probe.expected["Q"], LEVELS, probe.end)
    assert outcome.pass_fail is False and outcome.pushout is False


@pytest.mark.parametrize("level, pushout, pass_fail", [(0.18 - 1e-3, True, True), (0.18 + 1e-3, False, True),
                                                       (0.9 + 1e-3, False, False)],
                         ids=["inside", "past_g", "past_threshold"])
def test_removal_glitch_after_clock(level, pushout, pass_fail):
    reference = 0.28 * NS
    probe = reset_probe("removal_rising", 0.1 * NS, reference)
    clock = probe.marks["clock_cross"]
    at = clock + 0.4 * NS
    q = reset_then(probe, [(at - 0.1 * NS, 0), (at, level), (at + 0.1 * NS, 0)])
    outcome = judge(reset_waves(probe, q), "v(q)", probe.expected["Q"], LEVELS, probe.end)
    print(f"Q spikes to {level:.3f} V {0.4:g} ns after CLK: {outcome.reasons}")

    # Q crosses 0.9 V 0.305 ns after RESET_B starts to fall, whose 0.25 ns ramp crosses half way
    assert outcome.delays == [pytest.approx(0.305 * NS - 0.125 * NS, abs=1e-15)]

    # the hold opens where Q enters the glitch band, so the band edge is its least extreme
    assert outcome.extremes[-1] == pytest.approx(max(level, 0.18))
    assert outcome.pushout is pushout
    assert outcome.pass_fail is pass_fail


def test_removal_needs_the_reset_to_pull_q_down():
    probe = reset_probe("removal_rising", 0.1 * NS, 0.28 * NS)
    q = [(0, 0), (0.3 * NS, 0), (0.35 * NS, VDD)]
    outcome = judge(reset_waves(probe, q), "v(q)", probe.expected["Q"], LEVELS, probe.end)
    assert outcome.pass_fail is False and outcome.pushout is False
    assert "never made its fall" in " ".join(outcome.reasons)
