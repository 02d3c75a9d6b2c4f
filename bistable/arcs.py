"""Cell kinds, arcs and probe timelines"""

from dataclasses import dataclass, field

from .crossings import Hold, Transition

# preconditioning pulse and the first free time after it (seconds)
PRE_RISE = 0.05e-9
PRE_FALL = 0.35e-9
OLD_VALUE_EDGE = 0.5e-9

# Measured edges start 1.0 ns after D's old-value edge, so that the master storage node has reached its
# rail. With 0.4 ns it was still about 0.1 V short and hold_rising at the smallest transitions came out
# 3 to 4 ps less negative; the value stops moving once the old value has been held 0.8 ns.
FIRST_FREE = 1.5e-9
FAST_TRANSITION = 0.01e-9

# observation margins after the measured edges
OUTPUT_WINDOW = 1.5e-9
INPUT_SETTLE = 0.5e-9
REFERENCE_GAP = 1.0e-9
SETTLE_BASE = 0.8e-9
SETTLE_PER_FARAD = 3.0e4

CELL_KINDS = {
    "sky130_fd_sc_hd__dfxbp_1": "flop_both_outputs",
}


@dataclass(frozen=True)
class CellSpec:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    clock: str
    storage: dict
    pins: tuple
    constraint_arcs: tuple
    delay_arcs: tuple
    capacitance_states: dict


@dataclass(frozen=True)
class ConstraintArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_class: str
    when: str = None
    sdf_cond: str = None


@dataclass(frozen=True)
class DelayArc:
    related_pin: str
    outputs: tuple
    timing_type: str
    timing_sense: str
    timing_class: str


def cell_spec(name):
    kind = CELL_KINDS.get(name)
    if kind == "flop_both_outputs":
        return CellSpec(
            name=name,
            ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"),
            inputs=("CLK", "D"),
            outputs=("Q", "Q_N"),
            clock="CLK",
            storage={"group": "ff", "names": ["IQ", "IQ_N"], "attributes": {"clocked_on": "CLK", "next_state": "D"}},
            pins=(
                {"name": "CLK", "direction": "input", "clock": True},
                {"name": "D", "direction": "input", "clock": False},
                {"name": "Q", "direction": "output", "function": "IQ"},
                {"name": "Q_N", "direction": "output", "function": "IQ_N"},
            ),
            constraint_arcs=(
                ConstraintArc("D", "CLK", "setup_rising", "setup_rising"),
                ConstraintArc("D", "CLK", "hold_rising", "hold_rising"),
            ),
            delay_arcs=(DelayArc("CLK", ("Q", "Q_N"), "rising_edge", "non_unate", "rising_edge"),),
            capacitance_states={"CLK": [{"D": 0.0}, {"D": 1.0}], "D": [{"CLK": 0.0}, {"CLK": 1.0}]},
        )
    raise KeyError(f"{name} has no kind in bistable.arcs")


@dataclass
class Probe:
    """One transient of the cell instance, with its sources, output load and expected output."""

    sources: dict
    load: float
    expected: dict
    end: float
    marks: dict = field(default_factory=dict)
    currents: tuple = ()


def _ramp(start, duration, low, high):
    return [(start, low), (start + duration, high)]


def _source(initial, edges):
    """PWL points from an initial level and a list of (start, duration, target) edges."""
    points = [(0.0, initial)]
    level = initial
    for start, duration, target in edges:
        if start <= points[-1][0]:
            raise ValueError("source edges overlap or run backwards")
        points.append((start, level))
        points.append((start + duration, target))
        level = target
    return points


def crossing_fraction(thresholds, rising):
    """Share of the full ramp at which an input crosses its delay threshold."""
    pct = thresholds.input_rise if rising else thresholds.input_fall
    return pct / 100.0 if rising else 1.0 - pct / 100.0


def flop_constraint_probe(timing_type, data_rising, offset, constrained_slew, related_slew, load,
                          thresholds, vdd, reference=None):
    """A setup or hold probe of a D flip-flop; OFFSET is the setup or hold time in seconds."""
    setup = timing_type.startswith("setup")
    fast = thresholds.ramp(FAST_TRANSITION, True)
    clock_ramp = thresholds.ramp(related_slew, True)
    data_ramp = thresholds.ramp(constrained_slew, data_rising)
    clock_at = crossing_fraction(thresholds, True) * clock_ramp
    data_at = crossing_fraction(thresholds, data_rising) * data_ramp

    # the measured clock crossing, late enough that every edge starts after the preconditioning
    lead = offset if setup else -offset
    clock_cross = FIRST_FREE + max(clock_at, data_at + lead)
    data_cross = clock_cross - offset if setup else clock_cross + offset
    clock_start = clock_cross - clock_at
    data_start = data_cross - data_at

    # the captured value and the opposite value preconditioned on Q
    captured_high = data_rising if setup else not data_rising
    old_data = 0.0 if data_rising else vdd
    new_data = vdd - old_data
    pre_data = new_data if (setup is False) else old_data
    data_edges = []
    if not setup:
        data_edges.append((OLD_VALUE_EDGE, fast, old_data))
    data_edges.append((data_start, data_ramp, new_data))
    clock_edges = [(PRE_RISE, fast, vdd), (PRE_FALL, fast, 0.0), (clock_start, clock_ramp, vdd)]

    end = max(clock_start + clock_ramp + OUTPUT_WINDOW, data_start + data_ramp + INPUT_SETTLE)
    expected = [
        Hold(high=not captured_high, start=FIRST_FREE),
        Transition(rising=captured_high, launch="v(clk)", launch_rising=True, after=FIRST_FREE, reference=reference),
        Hold(high=captured_high),
    ]
    return Probe(
        sources={"CLK": _source(0.0, clock_edges), "D": _source(pre_data, data_edges)},
        load=load,
        expected={"Q": expected},
        end=end,
        marks={"clock_cross": clock_cross, "data_cross": data_cross},
    )


def reference_offset(timing_type, data_rising, constrained_slew, related_slew, thresholds):
    """An offset a full window away from any interaction of the two edges."""
    clock_ramp = thresholds.ramp(related_slew, True)
    data_ramp = thresholds.ramp(constrained_slew, data_rising)
    clock_at = crossing_fraction(thresholds, True)
    data_at = crossing_fraction(thresholds, data_rising)
    if timing_type.startswith("setup"):
        return (1 - data_at) * data_ramp + clock_at * clock_ramp + REFERENCE_GAP
    return data_at * data_ramp + (1 - clock_at) * clock_ramp + REFERENCE_GAP


def flop_delay_probe(transition, load, thresholds, vdd):
    """Two measured clock edges: Q rises on the first and falls on the second."""
    fast = thresholds.ramp(FAST_TRANSITION, True)
    clock_ramp = thresholds.ramp(transition, True)
    settle = SETTLE_BASE + load * SETTLE_PER_FARAD

    # the preconditioning edge must settle through the load before the first measured edge
    first = max(FIRST_FREE, PRE_RISE + fast + settle)
    first_end = first + clock_ramp + settle
    data_fall = first_end + fast + 0.1e-9
    second = data_fall + fast + 0.3e-9
    end = second + clock_ramp + settle
    clock_edges = [
        (PRE_RISE, fast, vdd), (PRE_FALL, fast, 0.0),
        (first, clock_ramp, vdd), (first_end, fast, 0.0),
        (second, clock_ramp, vdd),
    ]
    data_edges = [(OLD_VALUE_EDGE, fast, vdd), (data_fall, fast, 0.0)]
    clock_at = crossing_fraction(thresholds, True) * clock_ramp
    return Probe(
        sources={"CLK": _source(0.0, clock_edges), "D": _source(0.0, data_edges)},
        load=load,
        expected={},
        end=end,
        marks={"first": first + clock_at, "second": second + clock_at, "after_first": first, "after_second": second},
    )
