"""Timed path gate"""

from .common import (BOUND, CLOCK_GATE, CLOCK_HIGH, DATA_EDGE, EARLIEST_CAPTURE, ENABLE_FLOP, FLOP, GATE_OPEN, LATCH,
                     LAUNCH, OLD_DATA_EDGE, RESET_FLOP, SCAN_FLOP, SCAN_RESISTANCE, WINDOW, WIRE_CAP, BracketError,
                     PathError, ReportError)
from .design import check_hand
from .designs import DESIGN, DESIGNS, SDF_DESIGNS
from .enable_flop import EnableFlop
from .flop_to_flop import FlopToFlop
from .flop_to_latch import FlopToLatch
from .gate import compare, measure, measure_edge, relative_error, run, within_bound, worst_error, write_report
from .gated_clock import GatedClock
from .reset_release import ResetRelease
from .scan_shift import ScanShift
from .sdf import (SdfError, check_sdf, compare_sdf, liberty_checks, parse_annotation, read_sdf_back, sdf_checks,
                  write_samples, write_sdf)
from .sta import report_sections, run_sta
from .testbench import Bench, Copy, edge_points, run_deck, simulate
from .wires import Wire, scan_wire, spef_text, wire_delay
