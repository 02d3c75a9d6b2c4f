"""Cell kinds, arcs and probe timelines"""

from dataclasses import dataclass, field, replace

from . import store
from .crossings import Hold, Transition


@dataclass(frozen=True)
class Timeline:
    """Preconditioning pulse, old-value edge and the first free time of a kind's probes (seconds)."""

    pre_rise: float
    pre_fall: float
    old_value_edge: float
    first_free: float
    open_at: float = None


# Measured edges of a flop start 1.0 ns after D's old-value edge, so that the master storage node has reached
# its rail. With 0.4 ns it was still about 0.1 V short and hold_rising at the smallest transitions came out
# 3 to 4 ps less negative; the value stops moving once the old value has been held 0.8 ns.
FLOP = Timeline(pre_rise=0.05e-9, pre_fall=0.35e-9, old_value_edge=0.5e-9, first_free=1.5e-9)

# A latch needs a longer preconditioning pulse than a flop, because GATE to Q takes about 0.3 ns. GATE then
# opens again at 0.9 ns, before any measured edge, and stays open for at least 1.1 ns.
LATCH = Timeline(pre_rise=0.05e-9, pre_fall=0.45e-9, old_value_edge=0.6e-9, first_free=2.0e-9, open_at=0.9e-9)

# The clock gate's preconditioning pulse must let GCLK rise to its rail and fall again before GATE's old
# value is set, and the latch inside it holds that value 1.1 ns before the measured edges.
CLOCK_GATE = Timeline(pre_rise=0.05e-9, pre_fall=0.65e-9, old_value_edge=0.9e-9, first_free=2.0e-9)

# The reset flop's recovery and removal probes clock a 1 into Q and then pull RESET_B low at the old-value
# edge, so that Q falls before the measured edges; these start 1.0 ns after RESET_B's fall has ended.
RESET = Timeline(pre_rise=0.05e-9, pre_fall=0.35e-9, old_value_edge=0.7e-9, first_free=1.7e-9)

PRE_RISE = FLOP.pre_rise
PRE_FALL = FLOP.pre_fall
OLD_VALUE_EDGE = FLOP.old_value_edge
FIRST_FREE = FLOP.first_free
FAST_TRANSITION = 0.01e-9

# The enable flop's DE probes clock Q to the opposite of its starting value and back, so that the second
# preconditioning pulse is a real transition of Q even where the measured clock edge leaves Q alone.
# Both pulses stay high 0.5 ns, because a 0.3 ns pulse left Q falling back to 1 after it was clocked
# low. D changes 0.5 ns before the second pulse, because its setup fall reaches about 310 ps at fast
# edges. D takes its side-state level and DE its old level 1.0 ns before the measured edges.
ENABLE = Timeline(pre_rise=0.05e-9, pre_fall=0.55e-9, old_value_edge=1.8e-9, first_free=2.8e-9)
ENABLE_D_RESTORE = 0.6e-9
ENABLE_SECOND_RISE = 1.1e-9
ENABLE_SECOND_FALL = 1.6e-9

# observation margins after the measured edges
OUTPUT_WINDOW = 1.5e-9
INPUT_SETTLE = 0.5e-9
REFERENCE_GAP = 1.0e-9
SETTLE_BASE = 0.8e-9
SETTLE_PER_FARAD = 3.0e4

# the measured clock pulse of a clock gate stays high this long between its two ramps
CLOCK_HIGH = 1.0e-9

CELL_KINDS = {
    "sky130_fd_sc_hd__dfxbp_1": "flop_both_outputs",
    "sky130_fd_sc_hd__dlxtp_1": "latch_high",
    "sky130_fd_sc_hd__dlclkp_2": "clock_gate",
    "sky130_fd_sc_hd__dfrtp_4": "flop_reset",
    "sky130_fd_sc_hd__sdfxtp_1": "flop_scan",
    "sky130_fd_sc_hd__edfxtp_1": "flop_enable",
}

BOTH_CONSTRAINTS = ("rise_constraint", "fall_constraint")
RISE_CONSTRAINT = ("rise_constraint",)


def constraint_table(rising):
    """The constraint table of a rising (True) or falling constrained edge."""
    return "rise_constraint" if rising else "fall_constraint"


ALL_DELAYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
FALL_DELAYS = ("cell_fall", "fall_transition")

@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    clock: str
    storage: dict
    pins: tuple
    constraint_arcs: tuple
    delay_arcs: tuple
    capacitance_states: dict
    attributes: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    test_cell: dict = None


@dataclass(frozen=True)
class Side:
    """Levels that the other inputs hold through a probe: 0, 1, or "old" for the constrained pin's old level."""

    label: str
    levels: tuple

    def resolved(self, old_level):
        return {pin: old_level if level == "old" else level for pin, level in self.levels}


@dataclass(frozen=True)
class ConstraintArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_class: str
    when: str = None
    sdf_cond: str = None
    tables: tuple = BOTH_CONSTRAINTS
    sides: tuple = (None,)

    @property
    def edges(self):
        """The constrained pin's edges that the arc has a table for, True for rising."""
        return tuple(rising for rising in (True, False) if constraint_table(rising) in self.tables)


@dataclass(frozen=True)
class DelayArc:
    related_pin: str
    outputs: tuple
    timing_type: str
    timing_sense: str
    timing_class: str
    tables: tuple = ALL_DELAYS


def cell_spec(name):
    kind = CELL_KINDS.get(name)
    if kind == "flop_both_outputs":
        return CellSpec(
            name=name,
            kind=kind,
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
    if kind == "latch_high":
        return CellSpec(
            name=name,
            kind=kind,
            ports=("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"),
            inputs=("D", "GATE"),
            outputs=("Q",),
            clock="GATE",
            storage={"group": "latch", "names": ["IQ", "IQ_N"], "attributes": {"data_in": "D", "enable": "GATE"}},
            pins=(
                {"name": "D", "direction": "input", "clock": False},
                {"name": "GATE", "direction": "input", "clock": True},
                {"name": "Q", "direction": "output", "function": "IQ"},
            ),
            constraint_arcs=(
                ConstraintArc("D", "GATE", "setup_falling", "setup_falling"),
                ConstraintArc("D", "GATE", "hold_falling", "hold_falling"),
            ),
            delay_arcs=(
                DelayArc("GATE", ("Q",), "rising_edge", "non_unate", "rising_edge"),
                DelayArc("D", ("Q",), "combinational", "positive_unate", "combinational"),
            ),
            capacitance_states={"D": [{"GATE": 0.0}, {"GATE": 1.0}], "GATE": [{"D": 0.0}, {"D": 1.0}]},
        )
    if kind == "clock_gate":
        return CellSpec(
            name=name,
            kind=kind,
            ports=("CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"),
            inputs=("CLK", "GATE"),
            outputs=("GCLK",),
            clock="CLK",
            storage={"group": "statetable", "names": ["CLK GATE", "M0"],
                     "attributes": {"table": "L L : - : L, L H : - : H, H - : - : N"}},
            pins=(
                {"name": "CLK", "direction": "input", "clock": True, "attributes": {"clock_gate_clock_pin": True}},
                {"name": "GATE", "direction": "input", "clock": False, "attributes": {"clock_gate_enable_pin": True}},
                {"name": "GCLK", "direction": "output",
                 "attributes": {"clock_gate_out_pin": True, "state_function": "(CLK&M0)"}},
                {"name": "M0", "direction": "internal", "attributes": {"internal_node": "M0"}},
            ),
            constraint_arcs=(
                ConstraintArc("GATE", "CLK", "setup_rising", "setup_rising"),
                ConstraintArc("GATE", "CLK", "hold_rising", "hold_rising"),
            ),
            delay_arcs=(DelayArc("CLK", ("GCLK",), "combinational", "positive_unate", "combinational"),),
            capacitance_states={"CLK": [{"GATE": 0.0}, {"GATE": 1.0}], "GATE": [{"CLK": 0.0}, {"CLK": 1.0}]},
            attributes={"clock_gating_integrated_cell": "latch_posedge"},
        )
    if kind == "flop_reset":
        return CellSpec(
            name=name,
            kind=kind,
            ports=("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
            inputs=("CLK", "D", "RESET_B"),
            outputs=("Q",),
            clock="CLK",
            storage={"group": "ff", "names": ["IQ", "IQ_N"],
                     "attributes": {"clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}},
            pins=(
                {"name": "CLK", "direction": "input", "clock": True},
                {"name": "D", "direction": "input", "clock": False},
                {"name": "RESET_B", "direction": "input", "clock": False},
                {"name": "Q", "direction": "output", "function": "IQ"},
            ),
            constraint_arcs=(
                ConstraintArc("D", "CLK", "setup_rising", "setup_rising"),
                ConstraintArc("D", "CLK", "hold_rising", "hold_rising"),
                ConstraintArc("RESET_B", "CLK", "recovery_rising", "recovery_rising", tables=RISE_CONSTRAINT),
                ConstraintArc("RESET_B", "CLK", "removal_rising", "removal_rising", tables=RISE_CONSTRAINT),
            ),
            delay_arcs=(
                DelayArc("CLK", ("Q",), "rising_edge", "non_unate", "rising_edge"),
                DelayArc("RESET_B", ("Q",), "clear", "positive_unate", "clear", tables=FALL_DELAYS),
            ),
            capacitance_states={
                "CLK": [{"D": 0.0, "RESET_B": 1.0}, {"D": 1.0, "RESET_B": 1.0}],
                "D": [{"CLK": 0.0, "RESET_B": 1.0}, {"CLK": 1.0, "RESET_B": 1.0}],
                "RESET_B": [{"CLK": 0.0, "D": 0.0}, {"CLK": 0.0, "D": 1.0}, {"CLK": 1.0, "D": 0.0},
                            {"CLK": 1.0, "D": 1.0}],
            },
            held={"RESET_B": 1.0},
        )
    if kind == "flop_scan":
        # SCD sits at D's old level while D is selected. The SCD tables are solved at both levels of D and
        # take the larger, because when "SCE" names no level of D and D low pushes SCD hold fall out.
        not_scan = Side("SCE=0", (("SCE", 0), ("SCD", "old")))
        scan = tuple(Side(f"SCE=1 D={level}", (("SCE", 1), ("D", level))) for level in (0, 1))
        orders = (Side("D=0 SCD=1", (("D", 0), ("SCD", 1))), Side("D=1 SCD=0", (("D", 1), ("SCD", 0))))
        return CellSpec(
            name=name,
            kind=kind,
            ports=("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"),
            inputs=("CLK", "D", "SCD", "SCE"),
            outputs=("Q",),
            clock="CLK",
            storage={"group": "ff", "names": ["IQ", "IQ_N"],
                     "attributes": {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}},
            pins=(
                {"name": "CLK", "direction": "input", "clock": True},
                {"name": "D", "direction": "input", "clock": False, "attributes": {"nextstate_type": "data"}},
                {"name": "SCD", "direction": "input", "clock": False,
                 "attributes": {"nextstate_type": "scan_in"}},
                {"name": "SCE", "direction": "input", "clock": False,
                 "attributes": {"nextstate_type": "scan_enable"}},
                {"name": "Q", "direction": "output", "function": "IQ"},
            ),
            constraint_arcs=(
                ConstraintArc("D", "CLK", "setup_rising", "setup_rising", "!SCE", "SCE == 1'b0", sides=(not_scan,)),
                ConstraintArc("D", "CLK", "hold_rising", "hold_rising", "!SCE", "SCE == 1'b0", sides=(not_scan,)),
                ConstraintArc("SCD", "CLK", "setup_rising", "SCD_setup_rising", "SCE", "SCE == 1'b1", sides=scan),
                ConstraintArc("SCD", "CLK", "hold_rising", "SCD_hold_rising", "SCE", "SCE == 1'b1", sides=scan),
                ConstraintArc("SCE", "CLK", "setup_rising", "SCE_setup_rising", sides=orders),
                ConstraintArc("SCE", "CLK", "hold_rising", "SCE_hold_rising", sides=orders),
            ),
            delay_arcs=(DelayArc("CLK", ("Q",), "rising_edge", "non_unate", "rising_edge"),),
            capacitance_states={
                "CLK": [{"D": 0.0, "SCD": 0.0, "SCE": 0.0}, {"D": 1.0, "SCD": 1.0, "SCE": 1.0}],
                "D": [{"CLK": 0.0, "SCD": 0.0, "SCE": 0.0}, {"CLK": 1.0, "SCD": 0.0, "SCE": 0.0}],
                "SCD": [{"CLK": 0.0, "D": 0.0, "SCE": 1.0}, {"CLK": 1.0, "D": 0.0, "SCE": 1.0}],
                "SCE": [{"CLK": 0.0, "D": 0.0, "SCD": 1.0}, {"CLK": 0.0, "D": 1.0, "SCD": 0.0}],
            },
            test_cell={"next_state": "D", "pins": {"SCD": "test_scan_in", "SCE": "test_scan_enable",
                                                   "Q": "test_scan_out"}},
        )
    if kind == "flop_enable":
        enabled = Side("DE=1", (("DE", 1),))
        orders = (Side("D=1 Q=0", (("D", 1),)), Side("D=0 Q=1", (("D", 0),)))
        return CellSpec(
            name=name,
            kind=kind,
            ports=("CLK", "D", "DE", "VGND", "VNB", "VPB", "VPWR", "Q"),
            inputs=("CLK", "D", "DE"),
            outputs=("Q",),
            clock="CLK",
            storage={"group": "ff", "names": ["IQ", "IQ_N"],
                     "attributes": {"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"}},
            pins=(
                {"name": "CLK", "direction": "input", "clock": True},
                {"name": "D", "direction": "input", "clock": False},
                {"name": "DE", "direction": "input", "clock": False},
                {"name": "Q", "direction": "output", "function": "IQ"},
            ),
            constraint_arcs=(
                ConstraintArc("D", "CLK", "setup_rising", "setup_rising", "DE", "DE == 1'b1", sides=(enabled,)),
                ConstraintArc("D", "CLK", "hold_rising", "hold_rising", "DE", "DE == 1'b1", sides=(enabled,)),
                ConstraintArc("DE", "CLK", "setup_rising", "DE_setup_rising", sides=orders),
                ConstraintArc("DE", "CLK", "hold_rising", "DE_hold_rising", sides=orders),
            ),
            delay_arcs=(DelayArc("CLK", ("Q",), "rising_edge", "non_unate", "rising_edge"),),
            capacitance_states={
                "CLK": [{"D": 0.0, "DE": 0.0}, {"D": 1.0, "DE": 1.0}],
                "D": [{"CLK": 0.0, "DE": 1.0}, {"CLK": 1.0, "DE": 1.0}],
                "DE": [{"CLK": 0.0, "D": 0.0}, {"CLK": 0.0, "D": 1.0}],
            },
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


def _first(reference):
    """The reference delay of a probe's first transition, from a single delay or a tuple of them."""
    if reference is None or isinstance(reference, float):
        return reference
    return reference[0]


@dataclass(frozen=True)
class Placed:
    """Start, full ramp and delay-threshold crossing of the measured related and constrained edges."""

    related_start: float
    related_ramp: float
    related_cross: float
    constrained_start: float
    constrained_ramp: float
    constrained_cross: float


def _place(timeline, setup, offset, thresholds, related_slew, related_rising, constrained_slew, constrained_rising):
    """The measured edges OFFSET apart, the later one late enough that both start after the first free time."""
    related_ramp = thresholds.ramp(related_slew, related_rising)
    constrained_ramp = thresholds.ramp(constrained_slew, constrained_rising)
    related_at = crossing_fraction(thresholds, related_rising) * related_ramp
    constrained_at = crossing_fraction(thresholds, constrained_rising) * constrained_ramp
    lead = offset if setup else -offset
    related_cross = timeline.first_free + max(related_at, constrained_at + lead)
    constrained_cross = related_cross - offset if setup else related_cross + offset
    return Placed(related_cross - related_at, related_ramp, related_cross,
                  constrained_cross - constrained_at, constrained_ramp, constrained_cross)


def flop_constraint_probe(timing_type, data_rising, offset, constrained_slew, related_slew, load,
                          thresholds, vdd, reference=None, pin="D", inverted=False):
    """A setup or hold probe of a D flip-flop; OFFSET is the setup or hold time in seconds.

    PIN is the constrained pin, which Q follows, or follows inverted where INVERTED (a scan flop's SCE with D
    high and SCD low).
    """
    setup = timing_type.startswith("setup")
    fast = thresholds.ramp(FAST_TRANSITION, True)
    placed = _place(FLOP, setup, offset, thresholds, related_slew, True, constrained_slew, data_rising)
    clock_start, clock_ramp = placed.related_start, placed.related_ramp
    data_start, data_ramp = placed.constrained_start, placed.constrained_ramp

    # the captured value and the opposite value preconditioned on Q
    captured_high = (data_rising if setup else not data_rising) != inverted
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
        Transition(rising=captured_high, launch="v(clk)", launch_rising=True, after=FIRST_FREE,
                   reference=_first(reference)),
        Hold(high=captured_high),
    ]
    return Probe(
        sources={"CLK": _source(0.0, clock_edges), pin: _source(pre_data, data_edges)},
        load=load,
        expected={"Q": expected},
        end=end,
        marks={"clock_cross": placed.related_cross, "data_cross": placed.constrained_cross},
    )


def enable_constraint_probe(timing_type, data_rising, offset, constrained_slew, related_slew, load, thresholds, vdd,
                            reference=None, data_high=True):
    """A DE setup_rising or hold_rising probe of an enable flop, with D at DATA_HIGH and Q starting opposite.

    Where DE is high at the measured clock edge, Q must take D within P of the CLK-to-Q reference and keep it.
    Where DE is low there, Q must keep its value, and the probe's real transition is the second
    preconditioning pulse, which clocks Q from D's level to the opposite one.
    """
    setup = timing_type.startswith("setup")
    fast = thresholds.ramp(FAST_TRANSITION, True)
    placed = _place(ENABLE, setup, offset, thresholds, related_slew, True, constrained_slew, data_rising)

    start_high = not data_high
    data = vdd if data_high else 0.0
    old_enable = 0.0 if data_rising else vdd
    new_enable = vdd - old_enable
    enabled_at_clock = data_rising if setup else not data_rising

    # two preconditioning pulses with DE high: Q to D's level, then to the opposite
    clock_edges = [(ENABLE.pre_rise, fast, vdd), (ENABLE.pre_fall, fast, 0.0),
                   (ENABLE_SECOND_RISE, fast, vdd), (ENABLE_SECOND_FALL, fast, 0.0),
                   (placed.related_start, placed.related_ramp, vdd)]
    data_edges = [(ENABLE_D_RESTORE, fast, vdd - data), (ENABLE.old_value_edge, fast, data)]
    enable_edges = [] if old_enable == vdd else [(ENABLE.old_value_edge, fast, old_enable)]
    enable_edges.append((placed.constrained_start, placed.constrained_ramp, new_enable))

    end = max(placed.related_start + placed.related_ramp + OUTPUT_WINDOW,
              placed.constrained_start + placed.constrained_ramp + INPUT_SETTLE)
    if enabled_at_clock:
        expected = [
            Hold(high=start_high, start=ENABLE.first_free),
            Transition(rising=data_high, launch="v(clk)", launch_rising=True, after=ENABLE.first_free,
                       reference=_first(reference)),
            Hold(high=data_high),
        ]
    else:
        expected = [
            Transition(rising=start_high, launch="v(clk)", launch_rising=True, after=ENABLE.pre_fall,
                       reference=_first(reference)),
            Hold(high=start_high),
        ]
    return Probe(
        sources={"CLK": _source(0.0, clock_edges), "D": _source(data, data_edges),
                 "DE": _source(vdd, enable_edges)},
        load=load,
        expected={"Q": expected},
        end=end,
        marks={"clock_cross": placed.related_cross, "data_cross": placed.constrained_cross},
    )


def latch_constraint_probe(timing_type, data_rising, offset, constrained_slew, related_slew, load,
                           thresholds, vdd, reference=None):
    """A setup_falling or hold_falling probe of a latch that is transparent while GATE is high.

    Setup is judged on Q following D, launched by D, within P of the D-to-Q delay with GATE held open, and
    Q must keep the new value after GATE falls. Hold is judged on Q keeping the old value after GATE falls.
    """
    setup = timing_type.startswith("setup")
    fast = thresholds.ramp(FAST_TRANSITION, True)
    placed = _place(LATCH, setup, offset, thresholds, related_slew, False, constrained_slew, data_rising)
    gate_start, gate_ramp = placed.related_start, placed.related_ramp
    data_start, data_ramp = placed.constrained_start, placed.constrained_ramp

    old_data = 0.0 if data_rising else vdd
    new_data = vdd - old_data
    gate_edges = []
    data_edges = []

    # hold: a gate pulse stores the new value, D returns to the old one, and opening GATE is a real transition
    if setup:
        pre_data = old_data
    else:
        pre_data = new_data
        gate_edges += [(LATCH.pre_rise, fast, vdd), (LATCH.pre_fall, fast, 0.0)]
        data_edges.append((LATCH.old_value_edge, fast, old_data))
    gate_edges += [(LATCH.open_at, fast, vdd), (gate_start, gate_ramp, 0.0)]
    data_edges.append((data_start, data_ramp, new_data))

    end = max(gate_start + gate_ramp + OUTPUT_WINDOW, data_start + data_ramp + INPUT_SETTLE)
    if setup:
        expected = [
            Hold(high=not data_rising, start=LATCH.first_free),
            Transition(rising=data_rising, launch="v(d)", launch_rising=data_rising, after=LATCH.first_free,
                       reference=_first(reference)),
            Hold(high=data_rising),
        ]
    else:
        expected = [
            Transition(rising=not data_rising, launch="v(gate)", launch_rising=True, after=LATCH.old_value_edge,
                       reference=_first(reference)),
            Hold(high=not data_rising),
        ]
    return Probe(
        sources={"D": _source(pre_data, data_edges), "GATE": _source(0.0, gate_edges)},
        load=load,
        expected={"Q": expected},
        end=end,
        marks={"clock_cross": placed.related_cross, "data_cross": placed.constrained_cross},
    )


def clock_gate_constraint_probe(timing_type, data_rising, offset, constrained_slew, related_slew, load,
                                thresholds, vdd, reference=None):
    """A GATE setup_rising or hold_rising probe of an integrated clock gate.

    The measured CLK pulse either passes whole to GCLK, which must rise within P, stay within G of the supply
    until CLK falls and fall within P, or is blocked, and GCLK must stay within G of ground. A blocked probe's
    real transitions are the GCLK pulse of its preconditioning clock pulse.
    """
    setup = timing_type.startswith("setup")
    fast = thresholds.ramp(FAST_TRANSITION, True)
    placed = _place(CLOCK_GATE, setup, offset, thresholds, related_slew, True, constrained_slew, data_rising)
    clock_start, clock_ramp = placed.related_start, placed.related_ramp
    gate_start, gate_ramp = placed.constrained_start, placed.constrained_ramp
    clock_fall_ramp = thresholds.ramp(related_slew, False)
    clock_fall = clock_start + clock_ramp + CLOCK_HIGH

    passes = data_rising if setup else not data_rising
    old_gate = 0.0 if data_rising else vdd
    new_gate = vdd - old_gate
    pre_gate = old_gate if setup else new_gate
    gate_edges = []
    if not setup:
        gate_edges.append((CLOCK_GATE.old_value_edge, fast, old_gate))
    gate_edges.append((gate_start, gate_ramp, new_gate))
    clock_edges = [(CLOCK_GATE.pre_rise, fast, vdd), (CLOCK_GATE.pre_fall, fast, 0.0),
                   (clock_start, clock_ramp, vdd), (clock_fall, clock_fall_ramp, 0.0)]

    end = max(clock_fall + clock_fall_ramp + OUTPUT_WINDOW, gate_start + gate_ramp + INPUT_SETTLE)
    rise_reference, fall_reference = (None, None) if reference is None else reference
    after = CLOCK_GATE.first_free if passes else 0.0
    expected = [Hold(high=False, start=CLOCK_GATE.first_free)] if passes else []
    expected += [
        Transition(rising=True, launch="v(clk)", launch_rising=True, after=after, reference=rise_reference),
        Hold(high=True),
        Transition(rising=False, launch="v(clk)", launch_rising=False, after=after, reference=fall_reference),
        Hold(high=False),
    ]
    return Probe(
        sources={"CLK": _source(0.0, clock_edges), "GATE": _source(pre_gate, gate_edges)},
        load=load,
        expected={"GCLK": expected},
        end=end,
        marks={"clock_cross": placed.related_cross, "data_cross": placed.constrained_cross},
    )


def reset_constraint_probe(timing_type, data_rising, offset, constrained_slew, related_slew, load, thresholds, vdd,
                           reference=None):
    """A recovery_rising or removal_rising probe of RESET_B against CLK, with D high throughout.

    A clocked 1 sets Q high and RESET_B then pulls it low, falling with the constrained transition, so that
    the measured edges start from a real transition. Recovery is judged on Q rising at CLK within P of the
    CLK-to-Q reference. Removal is judged on Q staying low after the reset has pulled it down.
    """
    if not data_rising:
        raise ValueError("recovery and removal are measured with RESET_B rising only")
    recovery = timing_type.startswith("recovery")
    fast = thresholds.ramp(FAST_TRANSITION, True)

    # RESET_B falls with the table's transition too, because the removal time remembers how it fell: on the
    # reset-release path, whose flop pulls RESET_B down in about 110 ps, it came out 5 ps lower than after a
    # 10 ps fall, and 1 ns or 2 ns more of reset did not change that
    fall_ramp = thresholds.ramp(constrained_slew, False)
    timeline = replace(RESET, first_free=RESET.first_free + fall_ramp)
    placed = _place(timeline, recovery, offset, thresholds, related_slew, True, constrained_slew, True)
    clock_edges = [(RESET.pre_rise, fast, vdd), (RESET.pre_fall, fast, 0.0),
                   (placed.related_start, placed.related_ramp, vdd)]
    reset_edges = [(RESET.old_value_edge, fall_ramp, 0.0), (placed.constrained_start, placed.constrained_ramp, vdd)]

    end = max(placed.related_start + placed.related_ramp + OUTPUT_WINDOW,
              placed.constrained_start + placed.constrained_ramp + INPUT_SETTLE)
    if recovery:
        expected = [
            Hold(high=False, start=timeline.first_free),
            Transition(rising=True, launch="v(clk)", launch_rising=True, after=timeline.first_free,
                       reference=_first(reference)),
            Hold(high=True),
        ]
    else:
        expected = [
            Transition(rising=False, launch="v(reset_b)", launch_rising=False, after=RESET.pre_fall,
                       reference=_first(reference)),
            Hold(high=False),
        ]
    return Probe(
        sources={"CLK": _source(0.0, clock_edges), "D": [(0.0, vdd), (end, vdd)],
                 "RESET_B": _source(vdd, reset_edges)},
        load=load,
        expected={"Q": expected},
        end=end,
        marks={"clock_cross": placed.related_cross, "data_cross": placed.constrained_cross},
    )


CONSTRAINT_PROBES = {
    "flop_both_outputs": flop_constraint_probe,
    "latch_high": latch_constraint_probe,
    "clock_gate": clock_gate_constraint_probe,
    "flop_reset": flop_constraint_probe,
}

# timing types whose constrained edge comes before the related edge, as in a setup check
LEADING = ("setup", "recovery")


def _held(spec, probe, vdd):
    """PROBE with a steady source on every pin that SPEC holds and the probe leaves undriven."""
    for pin, level in spec.held.items():
        if pin not in probe.sources:
            probe.sources[pin] = [(0.0, level * vdd), (probe.end, level * vdd)]
    return probe


class SideStateError(ValueError):
    pass


def next_state(spec, levels):
    """The value that SPEC's storage takes at a clock edge with LEVELS on its inputs, or None where it keeps IQ."""
    text = spec.storage["attributes"]["next_state"]
    try:
        tree = store.parse_when(text)
    except store.StoreError as error:
        raise SideStateError(f"{spec.name} next_state: {error}") from error
    unknown = store.condition_pins(tree) - set(levels) - {"IQ"}
    if unknown:
        names = ", ".join(sorted(unknown))
        raise SideStateError(f"{spec.name} next_state {text!r} names {names}, which hold no level")
    captured = {store.condition_holds(tree, {**levels, "IQ": stored}) for stored in (0, 1)}
    return captured.pop() if len(captured) == 1 else None


def follows(spec, pin, levels):
    """1 where the captured value follows PIN with the other inputs at LEVELS, -1 where it is inverted.

    Raises SideStateError where PIN cannot reach Q, or where the captured value also depends on IQ.
    """
    captured = [next_state(spec, {**levels, pin: level}) for level in (0, 1)]
    if captured[0] == captured[1]:
        raise SideStateError(f"{pin} cannot reach Q with {_shown(levels)}")
    if None in captured:
        raise SideStateError(f"{pin} with {_shown(levels)}: the captured value depends on IQ as well")
    return 1 if captured[1] else -1


def _shown(levels):
    return " ".join(f"{pin}={int(level)}" for pin, level in sorted(levels.items()))


def constraint_probe(spec, timing_type, data_rising, offset, constrained_slew, related_slew, load, thresholds, vdd,
                     reference=None, pin=None, side=None):
    """A constraint probe of SPEC's kind; REFERENCE holds the reference delay of each expected transition.

    PIN is the constrained pin (the kind's data pin by default) and SIDE the side state that the other inputs
    hold through the probe.
    """
    arguments = (timing_type, data_rising, offset, constrained_slew, related_slew, load, thresholds, vdd)
    levels = {} if side is None else side.resolved(0 if data_rising else 1)
    if timing_type.startswith(("recovery", "removal")):
        probe = reset_constraint_probe(*arguments, reference=reference)
    elif spec.kind == "flop_enable" and pin == "DE":
        probe = enable_constraint_probe(*arguments, reference=reference, data_high=bool(levels.pop("D")))
    elif spec.kind in ("flop_scan", "flop_enable"):
        pin = pin or "D"
        inverted = follows(spec, pin, levels) < 0
        probe = flop_constraint_probe(*arguments, reference=reference, pin=pin, inverted=inverted)
    else:
        probe = CONSTRAINT_PROBES[spec.kind](*arguments, reference=reference)
    return _held(spec, _steady(probe, levels, vdd), vdd)


def _steady(probe, levels, vdd):
    """PROBE with every pin of LEVELS held at its level throughout."""
    for name, level in levels.items():
        if name in probe.sources:
            raise ValueError(f"{name} is driven by the probe and cannot also hold a side state")
        probe.sources[name] = [(0.0, level * vdd), (probe.end, level * vdd)]
    return probe


def reference_offset(timing_type, data_rising, constrained_slew, related_slew, thresholds):
    """An offset a full window away from any interaction of the two edges."""
    related_rising = timing_type.endswith("_rising")
    clock_ramp = thresholds.ramp(related_slew, related_rising)
    data_ramp = thresholds.ramp(constrained_slew, data_rising)
    clock_at = crossing_fraction(thresholds, related_rising)
    data_at = crossing_fraction(thresholds, data_rising)
    if timing_type.startswith(LEADING):
        return (1 - data_at) * data_ramp + clock_at * clock_ramp + REFERENCE_GAP
    return data_at * data_ramp + (1 - clock_at) * clock_ramp + REFERENCE_GAP


def _settle(load):
    return SETTLE_BASE + load * SETTLE_PER_FARAD


def delay_lead(window):
    """How far ahead of a measured edge's delay threshold every other pin of a delay probe has settled.

    A data edge inside the cell's setup region pushes the output out, so every other pin keeps its level for
    the whole search window (its far end) before the measured edge crosses.
    """
    return max(abs(value) for value in window)


def edge_delay_probe(timeline, clock, data, outputs, transition, load, thresholds, vdd, lead):
    """Two measured clock edges with D moved in between: OUTPUTS rise (or fall, for False) on the first.

    D's edges end at least LEAD ahead of the clock's delay-threshold crossing that they precede.
    """
    fast = thresholds.ramp(FAST_TRANSITION, True)
    clock_ramp = thresholds.ramp(transition, True)
    clock_at = crossing_fraction(thresholds, True) * clock_ramp
    settle = _settle(load)

    # let the preconditioning edge settle through the load, and D's old-value edge lead the first edge
    first = max(timeline.first_free, timeline.pre_rise + fast + settle,
                timeline.old_value_edge + fast + lead - clock_at)
    first_end = first + clock_ramp + settle
    data_fall = first_end + fast + 0.1e-9

    # start the second clock ramp once D's fall has ended, crossing at least LEAD after it
    second = data_fall + fast + max(0.0, lead - clock_at)
    end = second + clock_ramp + settle
    clock_edges = [
        (timeline.pre_rise, fast, vdd), (timeline.pre_fall, fast, 0.0),
        (first, clock_ramp, vdd), (first_end, fast, 0.0),
        (second, clock_ramp, vdd),
    ]
    data_edges = [(timeline.old_value_edge, fast, vdd), (data_fall, fast, 0.0)]
    return Probe(
        sources={clock: _source(0.0, clock_edges), data: _source(0.0, data_edges)},
        load=load,
        expected={},
        end=end,
        marks={"edges": [
            (first, clock, True, dict(outputs)),
            (second, clock, True, {output: not rising for output, rising in outputs.items()}),
        ]},
    )


def flop_delay_probe(transition, load, thresholds, vdd, lead):
    """Two measured clock edges: Q rises on the first and falls on the second."""
    return edge_delay_probe(FLOP, "CLK", "D", {"Q": True, "Q_N": False}, transition, load, thresholds, vdd, lead)


def through_delay_probe(timeline, launch, enable, outputs, transition, load, thresholds, vdd, lead):
    """LAUNCH rises and then falls with ENABLE held high from the start, at least LEAD ahead; OUTPUTS follow it."""
    rise_ramp = thresholds.ramp(transition, True)
    fall_ramp = thresholds.ramp(transition, False)
    settle = _settle(load)
    first = max(timeline.first_free, lead - crossing_fraction(thresholds, True) * rise_ramp)
    second = first + rise_ramp + settle
    end = second + fall_ramp + settle
    return Probe(
        sources={launch: _source(0.0, [(first, rise_ramp, vdd), (second, fall_ramp, 0.0)]),
                 enable: [(0.0, vdd), (end, vdd)]},
        load=load,
        expected={},
        end=end,
        marks={"edges": [(first, launch, True, {output: True for output in outputs}),
                         (second, launch, False, {output: False for output in outputs})]},
    )


def clear_delay_probe(timeline, transition, load, thresholds, vdd, lead, clock_high=False):
    """A clocked 1 on Q, then RESET_B falls with D high and CLK low (or high again): Q falls.

    CLK's last edge ends at least LEAD ahead of RESET_B's delay-threshold crossing.
    """
    fast = thresholds.ramp(FAST_TRANSITION, True)
    fall_ramp = thresholds.ramp(transition, False)
    settle = _settle(load)
    clock_edges = [(timeline.pre_rise, fast, vdd), (timeline.pre_fall, fast, 0.0)]
    if clock_high:
        clock_edges.append((timeline.old_value_edge, fast, vdd))
    clock_settled = clock_edges[-1][0] + fast
    first = max(timeline.first_free, timeline.pre_rise + fast + settle,
                clock_settled + lead - crossing_fraction(thresholds, False) * fall_ramp)
    end = first + fall_ramp + settle
    return Probe(
        sources={"CLK": _source(0.0, clock_edges), "D": [(0.0, vdd), (end, vdd)],
                 "RESET_B": _source(vdd, [(first, fall_ramp, 0.0)])},
        load=load,
        expected={},
        end=end,
        marks={"edges": [(first, "RESET_B", False, {"Q": False})]},
    )


def delay_probes(spec, arc, transition, load, thresholds, vdd, lead):
    """The probes of one point of ARC, one per side state, as (side state, probe) pairs.

    Each probe carries the measured edges of ARC's related pin in marks["edges"], with the way each output
    moves, and every other pin settles at least LEAD ahead of them. The written table is the slowest side
    state's, table by table.
    """
    if spec.kind == "flop_both_outputs":
        return [(None, flop_delay_probe(transition, load, thresholds, vdd, lead))]
    if spec.kind == "flop_reset" and arc.timing_type == "rising_edge":
        probe = edge_delay_probe(FLOP, "CLK", "D", {"Q": True}, transition, load, thresholds, vdd, lead)
        return [(None, _held(spec, probe, vdd))]
    if spec.kind == "flop_reset" and arc.timing_type == "clear":
        # with CLK high the output edge is faster at slow RESET_B ramps, with CLK low slower
        return [(f"CLK={int(high)}", clear_delay_probe(RESET, transition, load, thresholds, vdd, lead,
                                                      clock_high=high))
                for high in (False, True)]
    if spec.kind == "flop_scan":
        # D moves with SCE low and SCD moves with SCE high, the other data pin at either level
        states = [("D", {"SCE": 0, "SCD": level}) for level in (0, 1)]
        states += [("SCD", {"SCE": 1, "D": level}) for level in (0, 1)]
        return [(_shown(levels), _steady(edge_delay_probe(FLOP, "CLK", data, {"Q": True}, transition, load,
                                                          thresholds, vdd, lead), levels, vdd))
                for data, levels in states]
    if spec.kind == "flop_enable":
        # with DE low the clock edge leaves Q alone, so DE high is the only side state with an output edge
        probe = edge_delay_probe(FLOP, "CLK", "D", {"Q": True}, transition, load, thresholds, vdd, lead)
        return [("DE=1", _steady(probe, {"DE": 1}, vdd))]
    if spec.kind == "latch_high" and arc.timing_type == "rising_edge":
        return [(None, edge_delay_probe(LATCH, "GATE", "D", {"Q": True}, transition, load, thresholds, vdd,
                                        lead))]
    if spec.kind == "latch_high" and arc.timing_type == "combinational":
        return [(None, through_delay_probe(LATCH, "D", "GATE", arc.outputs, transition, load, thresholds, vdd,
                                           lead))]
    if spec.kind == "clock_gate" and arc.timing_type == "combinational":
        return [(None, through_delay_probe(CLOCK_GATE, "CLK", "GATE", arc.outputs, transition, load, thresholds,
                                           vdd, lead))]
    raise KeyError(f"{spec.name}: no delay probe for {arc.related_pin} {arc.timing_type}")
