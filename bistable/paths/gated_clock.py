"""Gated clock path"""

import math

from .. import deck
from ..crossings import Hold, Transition, judge
from .common import (CAPTURE_PRECONDITION, CLOCK_GATE, CLOCK_HIGH, CLOCK_TRANSITION, FLOP, HOLD_REFERENCE_OFFSET,
                     PULSE_WIDTH, REFERENCE_OFFSET, SETTLED, WINDOW, WIRE_CAP, PathError)
from .design import Design, table_lookups
from .testbench import Copy, SearchPlan, arrival, delays, edge_points, place


class GatedClock(Design):
    """A dfxbp_1 clocked through a dlclkp_2 whose GATE a dfxbp_1 on the ungated clock launches."""

    name = "gated"
    title = f"{FLOP} to {CLOCK_GATE} GATE, GCLK to the CLK of a {FLOP}"
    cells = (FLOP, CLOCK_GATE, FLOP)
    endpoint = ("clock_gate", "GATE")
    latency_pin = "gated/CLK"
    wire_nets = ("gate", "gclk")
    clock_ports = ("clk",)
    searches = (SearchPlan("setup", False), SearchPlan("hold", True))

    def references(self, rising):
        # the pulse passes whole at the new GATE value of a rising edge and at the old value of a falling one
        return {"pulse": Copy("old", REFERENCE_OFFSET if rising else HOLD_REFERENCE_OFFSET)}

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        lookups = table_lookups(lib_path, FLOP, "Q", "CLK", "rising_edge", "arrival", CLOCK_GATE, "GATE", wire_cap,
                                clock_transition)
        lookups.update(table_lookups(lib_path, CLOCK_GATE, "GCLK", "CLK", "combinational", "clock", FLOP, "CLK",
                                     wire_cap, clock_transition))
        return lookups

    def stop(self, launch, offsets):
        return math.ceil((launch + max(offsets) + CLOCK_HIGH + WINDOW) * 1e12) * 1e-12

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index
        edges = []
        for moment in CAPTURE_PRECONDITION:
            edges += [(moment, True), (moment + PULSE_WIDTH, False)]
        rise = launch + copy.offset
        edges += [(rise, True), (rise + CLOCK_HIGH, False)]
        clock = edge_points(edges, bench.vdd, bench.thresholds, bench.clock_transition)
        return "\n".join(
            [f"* copy {i}, clock gate CLK at offset {copy.offset * 1e12:.3f} ps"]
            + self.launch_side(i, copy, rising, bench, launch)
            + [
                f"vclk2_{i} clk2_{i} 0 {deck.pwl(clock)}",
                place(f"xclock_gate_{i}", CLOCK_GATE, bench,
                      {"CLK": f"clk2_{i}", "GATE": f"d2_{i}", "GCLK": f"q2_{i}"}),
                f"cgclk_{i} q2_{i} 0 {bench.wire_cap:.6g}",
                place(f"xgated_{i}", FLOP, bench, {"CLK": f"q2_{i}", "D": "vgnd", "Q": f"q3_{i}", "Q_N": f"qn3_{i}"}),
            ]
        )

    @staticmethod
    def pulse(index, references=(None, None)):
        """GCLK rises within P, stays within G of the supply until CLK falls, and falls within P."""
        rise, fall = references
        clock = f"v(clk2_{index})"
        return [
            Hold(high=False, start=SETTLED),
            Transition(rising=True, launch=clock, launch_rising=True, after=SETTLED, reference=rise),
            Hold(high=True),
            Transition(rising=False, launch=clock, launch_rising=False, after=SETTLED, reference=fall),
            Hold(high=False),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether the measured clock pulse passed whole or was blocked, as the side expects."""
        if kind not in ("setup", "hold"):
            raise PathError(f"unknown check {kind!r}")

        # the new GATE value decides the setup side and the old value the hold side
        passes = rising if kind == "setup" else not rising
        if passes:
            expected = self.pulse(index, (measured["rise"], measured["fall"]))
        else:
            expected = [Hold(high=False, start=SETTLED)]
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """CLK-to-GCLK delays of a whole pulse at the flop's clock pin and the arrival, from the reference copy."""
        pulse = index["pulse"]
        rise, fall = delays(waves, pulse, self.pulse(pulse), bench, tstop, "whole pulse")
        return {"rise": rise, "fall": fall, "arrival": arrival(waves, pulse, rising, bench, launch)}

    def figures(self, edge, offsets, measured, rounds):
        figures = {
            f"arrival {edge}": measured["arrival"],
            f"setup offset {edge}": offsets["setup"],
            f"hold offset {edge}": offsets["hold"],
            f"pulse rise {edge}": measured["rise"],
            f"pulse fall {edge}": measured["fall"],
            f"rounds {edge}": rounds,
        }

        # compare the gated clock on the rising data edge, whose GATE has settled high well before the pulse
        if edge == "rise":
            figures["clock rise"] = measured["rise"]
            figures["clock fall"] = measured["fall"]
        return figures

    details = (
        ("CLK-to-GCLK rise, whole pulse", "pulse rise {}"),
        ("CLK-to-GCLK fall, whole pulse", "pulse fall {}"),
    )
