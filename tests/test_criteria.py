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
