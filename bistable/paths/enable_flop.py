"""Enable flop for SDF samples"""

from .common import ENABLE_FLOP
from .design import Design


class EnableFlop(Design):
    """One edfxtp_1, written to SDF for its conditional checks and not timed."""

    name = "enable"
    title = f"{ENABLE_FLOP}, SDF only"
    cells = (ENABLE_FLOP,)
    wire_nets = ()
    clock_ports = ("clk",)
