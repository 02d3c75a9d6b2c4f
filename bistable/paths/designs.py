"""Path designs"""

from .enable_flop import EnableFlop
from .flop_to_flop import FlopToFlop
from .flop_to_latch import FlopToLatch
from .gated_clock import GatedClock
from .reset_release import ResetRelease
from .scan_shift import ScanShift

DESIGNS = (FlopToFlop(), FlopToLatch(), GatedClock(), ResetRelease(), ScanShift())
DESIGN = {design.name: design for design in DESIGNS}

# designs whose SDF is written and read back, the timed ones and the enable flop
SDF_DESIGNS = DESIGNS + (EnableFlop(),)
