"""Flop to flop path"""

from ..crossings import Hold, Transition, judge
from .common import (CAPTURE_PRECONDITION, FLOP, HOLD_REFERENCE_OFFSET, LAUNCH_PRECONDITION, REFERENCE_OFFSET,
                     SETTLED, PathError)
from .design import Design
from .testbench import Copy, SearchPlan, arrival, delays, launch_data, place, pulses


class FlopToFlop(Design):
    """Two dfxbp_1 flops joined by the wire."""

    name = "ff2ff"
    title = f"{FLOP} to {FLOP}"
    cells = (FLOP, FLOP)

    # search the hold side from both prior values of FF2 and keep the lower offset, because a capture edge
    # that must move Q to the old value is upset earlier than one that only keeps it
    searches = (SearchPlan("setup", False), SearchPlan("hold", True), SearchPlan("hold from new", True, "new"))

    def references(self, rising):
        return {"setup": Copy("old", REFERENCE_OFFSET), "hold": Copy("new", HOLD_REFERENCE_OFFSET)}

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index
        return "\n".join(
            [
                f"* copy {i}, FF2 at the {copy.prior} value, offset {copy.offset * 1e12:.3f} ps",
                f"vclk1_{i} clk1_{i} 0 {pulses(LAUNCH_PRECONDITION, launch, bench)}",
                f"vclk2_{i} clk2_{i} 0 {pulses(CAPTURE_PRECONDITION, launch + copy.offset, bench)}",
                f"vd_{i} d1_{i} 0 {launch_data(rising, copy.prior, bench)}",
                place(f"xlaunch_{i}", FLOP, bench,
                      {"CLK": f"clk1_{i}", "D": f"d1_{i}", "Q": f"d2_{i}", "Q_N": f"qn1_{i}"}),
                f"cwire_{i} d2_{i} 0 {bench.wire_cap:.6g}",
                place(f"xcapture_{i}", FLOP, bench,
                      {"CLK": f"clk2_{i}", "D": f"d2_{i}", "Q": f"q2_{i}", "Q_N": f"qn2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    @staticmethod
    def capture(index, start_high, reference=None):
        """FF2 holds one value, moves to the other on its capture edge, and holds that."""
        return [
            Hold(high=start_high, start=SETTLED),
            Transition(rising=not start_high, launch=f"v(clk2_{index})", launch_rising=True, after=SETTLED,
                       reference=reference),
            Hold(high=not start_high),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether FF2 captured the new value (setup side) or kept the old one (hold side)."""
        old_high = not rising
        if kind == "setup":
            expected = self.capture(index, old_high, measured["setup"])
        elif kind == "hold":
            expected = [Hold(high=old_high, start=SETTLED)]
        elif kind == "hold from new":
            expected = self.capture(index, not old_high, measured["hold"])
        else:
            raise PathError(f"unknown check {kind!r}")
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """FF2's clock-to-output delays to each value and the arrival, from the reference copies."""
        setup, hold = index["setup"], index["hold"]
        return {
            "setup": delays(waves, setup, self.capture(setup, rising is False), bench, tstop, "new value")[0],
            "hold": delays(waves, hold, self.capture(hold, rising), bench, tstop, "old value")[0],
            "arrival": arrival(waves, setup, rising, bench, launch),
        }

    def figures(self, edge, offsets, measured, rounds):
        hold_old, hold_new = offsets["hold"], offsets["hold from new"]
        return {
            f"arrival {edge}": measured["arrival"],
            f"setup offset {edge}": offsets["setup"],
            f"hold offset {edge}": min(hold_old, hold_new),
            f"hold offset {edge}, FF2 at old": hold_old,
            f"hold offset {edge}, FF2 at new": hold_new,
            f"reference {edge}": measured["setup"],
            f"hold reference {edge}": measured["hold"],
            f"rounds {edge}": rounds,
        }

    details = (
        ("FF2 CLK-to-Q, new value", "reference {}"),
        ("FF2 CLK-to-Q, old value", "hold reference {}"),
        ("hold offset, FF2 at old value", "hold offset {}, FF2 at old"),
        ("hold offset, FF2 at new value", "hold offset {}, FF2 at new"),
    )
