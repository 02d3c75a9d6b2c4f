"""Settings of the timed paths"""

from pathlib import Path

FLOP = "sky130_fd_sc_hd__dfxbp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_4"
SCAN_FLOP = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"
STA_DIR = Path(__file__).resolve().parents[2] / "sta"
NETLIST_DIR = Path("build/netlists")
REPORT_PATH = Path("build/reports/paths.txt")
WORK_DIR = Path("build/paths")

BOUND = 0.10
HAND_TOLERANCE = 0.5e-12
WIRE_CAP = 5e-15
CLOCK_TRANSITION = 0.05e-9
DATA_TRANSITION = 0.05e-9
PERIOD = 10e-9
BRACKET = (0.0, 1.0e-9)

# scan-shift wire, the path's wire capacitance spread along this resistance in equal pi segments
SCAN_RESISTANCE = 2000.0
SCAN_SEGMENTS = 2

# Resistive shielding hides part of an RC wire from its driver, so OpenSTA's clock-to-output into the scan
# wire may lie this far below the lumped table lookup, and never above it. A fast driver edge also reaches the
# far end of the wire a little before the Elmore delay, by up to WIRE_TOLERANCE.
SHIELDING_TOLERANCE = 5e-12
WIRE_TOLERANCE = 1e-12

# ngspice processes at once, and the time after which a tool run counts as failed
PROCESSES = 3
STA_TIMEOUT = 120
NGSPICE_TIMEOUT = 600

# testbench timeline, in seconds
LAUNCH_PRECONDITION = (0.2e-9, 1.4e-9)
CAPTURE_PRECONDITION = (0.2e-9, 1.0e-9)
PULSE_WIDTH = 0.5e-9
OLD_DATA_EDGE = 0.9e-9
SETTLED = 2.4e-9
DATA_EDGE = 2.6e-9
LAUNCH = 3.6e-9
EARLIEST_CAPTURE = 3.2e-9
WINDOW = 1.5e-9

# the latch opens long before the launch and closes at the capture offset
GATE_OPEN = 1.0e-9

# the measured pulse of the gated clock, threshold to threshold, as in the clock gate's own probes
CLOCK_HIGH = 1.0e-9

# capture offsets far from the data edge, for the capturing cell's own delays
REFERENCE_OFFSET = 1.5e-9
HOLD_REFERENCE_OFFSET = -0.4e-9

# OpenSTA closes the latch 1 ps after the launch edge. Every arrival then lies past the latch's borrow
# limit, so the reported slack is taken at the closing edge and carries the setup margin.
LATCH_CLOSE_NS = 0.001
LATCH_OPEN_NS = 1.0

# rail nets of the path decks
RAILS = {"ground": "vgnd", "power": "vpwr"}

EDGES = ("rise", "fall")
CHECKS = ("setup", "hold")

# checks whose data must arrive before the capture edge, reported as max paths
LATE_CHECKS = ("setup", "recovery")


class PathError(Exception):
    pass


class ReportError(PathError):
    pass


class BracketError(PathError):
    pass
