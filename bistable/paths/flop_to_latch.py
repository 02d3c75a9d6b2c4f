"""Flop to latch path"""

from .. import deck
from ..crossings import Hold, Transition, judge
from .common import FLOP, GATE_OPEN, LATCH, REFERENCE_OFFSET, SETTLED, PathError
from .design import Design
from .testbench import Copy, SearchPlan, arrival, delays, edge_points, place


class FlopToLatch(Design):
    """A dfxbp_1 launching into the D pin of a dlxtp_1 latch, captured when GATE falls."""

    name = "ff2latch"
    title = f"{FLOP} to {LATCH} D, latch closing on GATE falling"
    cells = (FLOP, LATCH)
    clock_ports = ("clk", "gate")
    searches = (SearchPlan("setup", False), SearchPlan("hold", True))

    def references(self, rising):
        return {"setup": Copy("old", REFERENCE_OFFSET)}

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index
        gate = edge_points([(GATE_OPEN, True), (launch + copy.offset, False)], bench.vdd, bench.thresholds,
                           bench.clock_transition)
        return "\n".join(
            [f"* copy {i}, latch closing at offset {copy.offset * 1e12:.3f} ps"]
            + self.launch_side(i, copy, rising, bench, launch)
            + [
                f"vclk2_{i} clk2_{i} 0 {deck.pwl(gate)}",
                place(f"xcapture_{i}", LATCH, bench, {"D": f"d2_{i}", "GATE": f"clk2_{i}", "Q": f"q2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    @staticmethod
    def follow(index, rising, reference=None):
        """Q follows D through the open latch and keeps the new value once GATE has fallen."""
        return [
            Hold(high=not rising, start=SETTLED),
            Transition(rising=rising, launch=f"v(d2_{index})", launch_rising=rising, after=SETTLED,
                       reference=reference),
            Hold(high=rising),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether Q took the new value for good (setup side) or kept the old one (hold side)."""
        if kind == "setup":
            expected = self.follow(index, rising, measured["setup"])
        elif kind == "hold":
            expected = [Hold(high=not rising, start=SETTLED)]
        else:
            raise PathError(f"unknown check {kind!r}")
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """The latch's D-to-Q delay with GATE open and the arrival, from the reference copy."""
        setup = index["setup"]
        return {
            "setup": delays(waves, setup, self.follow(setup, rising), bench, tstop, "open latch")[0],
            "arrival": arrival(waves, setup, rising, bench, launch),
        }

    details = (("latch D-to-Q, GATE open", "reference {}"),)
