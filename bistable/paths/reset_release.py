"""Reset release path"""

from ..crossings import Hold, Transition, judge
from .common import (CAPTURE_PRECONDITION, CLOCK_TRANSITION, FLOP, REFERENCE_OFFSET, RESET_FLOP, SETTLED, WIRE_CAP,
                     PathError)
from .design import Design
from .testbench import Copy, SearchPlan, arrival, delays, place, pulses


class ResetRelease(Design):
    """A dfxbp_1 driving RESET_B of a dfrtp_4 whose D is tied high, both on one clock."""

    name = "reset"
    title = f"{FLOP} to {RESET_FLOP} RESET_B, D tied high"
    cells = (FLOP, RESET_FLOP)
    endpoint = ("capture", "RESET_B")
    checks = ("recovery", "removal")
    wire_nets = ("reset_b",)

    # recovery and removal are rise_constraint tables, so only the release of the reset is timed
    edges = ("rise",)

    # The launch flop holds RESET_B high while the capture flop clocks in its 1 and then clears it, so Q makes a
    # real transition at the measured edge. This is the launch data that a capture cell at the new value gets.
    searches = (SearchPlan("recovery", False, "new"), SearchPlan("removal", True, "new"))

    def references(self, rising):
        return {"recovery": Copy("new", REFERENCE_OFFSET)}

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        lookups = super().hand(lib_path, wire_cap, clock_transition)
        return {"arrival rise": lookups["arrival rise"]}

    def copy_lines(self, index, copy, rising, bench, launch):
        if not rising:
            raise PathError("the reset path is timed on RESET_B rising only")
        i = index
        return "\n".join(
            [f"* copy {i}, capture CLK at offset {copy.offset * 1e12:.3f} ps"]
            + self.launch_side(i, copy, rising, bench, launch)
            + [
                f"vclk2_{i} clk2_{i} 0 {pulses(CAPTURE_PRECONDITION, launch + copy.offset, bench)}",
                place(f"xcapture_{i}", RESET_FLOP, bench,
                      {"CLK": f"clk2_{i}", "D": "vpwr", "RESET_B": f"d2_{i}", "Q": f"q2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    @staticmethod
    def release(index, reference=None):
        """Q, cleared by the reset, rises on the capture edge and holds the 1."""
        return [
            Hold(high=False, start=SETTLED),
            Transition(rising=True, launch=f"v(clk2_{index})", launch_rising=True, after=SETTLED,
                       reference=reference),
            Hold(high=True),
        ]

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        """Whether Q rose on CLK (recovery side) or stayed cleared (removal side)."""
        if kind == "recovery":
            expected = self.release(index, measured["recovery"])
        elif kind == "removal":
            expected = [Hold(high=False, start=SETTLED)]
        else:
            raise PathError(f"unknown check {kind!r}")
        return judge(waves, f"v(q2_{index})", expected, bench.levels, tstop).passes("pushout")

    def measure(self, waves, index, rising, bench, tstop, launch):
        """The capture flop's CLK-to-Q delay long after the release and the arrival, from the reference copy."""
        recovery = index["recovery"]
        return {
            "recovery": delays(waves, recovery, self.release(recovery), bench, tstop, "released")[0],
            "arrival": arrival(waves, recovery, rising, bench, launch),
        }

    details = (("capture CLK-to-Q, reset released", "reference {}"),)
