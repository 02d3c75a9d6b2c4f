"""Scan shift path"""

import re
from pathlib import Path

from .common import (CAPTURE_PRECONDITION, CLOCK_TRANSITION, EDGES, HAND_TOLERANCE, LAUNCH_PRECONDITION, SCAN_FLOP,
                     SHIELDING_TOLERANCE, WIRE_CAP, WIRE_TOLERANCE, PathError, ReportError)
from .design import table_lookups
from .flop_to_flop import FlopToFlop
from .sta import NUMBER, report_sections
from .testbench import launch_data, place, pulses
from .wires import scan_wire, spef_text, wire_delay, wire_lines, wire_nodes


class ScanShift(FlopToFlop):
    """Two sdfxtp_1 in shift mode, the launch Q driving the capture SCD through an RC wire that a SPEF carries."""

    name = "scan"
    title = f"{SCAN_FLOP} Q to the SCD pin of a second {SCAN_FLOP} through an RC wire, SCE high"
    cells = (SCAN_FLOP, SCAN_FLOP)
    endpoint = ("capture", "SCD")
    wire_nets = ()
    strict = True
    saved = ("q1",)

    def sta_inputs(self, folder, wire_cap=WIRE_CAP):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "scan.spef"
        path.write_text(spef_text(scan_wire(wire_cap)))
        return {"BISTABLE_SPEF": str(path.resolve())}

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        """Clock-to-output at the whole wire and pin capacitance, plus the wire's Elmore delay to the SCD pin."""
        from .. import liberty

        lookups = table_lookups(lib_path, SCAN_FLOP, "Q", "CLK", "rising_edge", "arrival", SCAN_FLOP, "SCD",
                                wire_cap, clock_transition)
        try:
            _, figures = liberty.read_written(lib_path)
        except liberty.LibertyError as error:
            raise PathError(str(error)) from error
        wire = scan_wire(wire_cap)
        for edge in EDGES:
            elmore = wire.elmore(figures[(SCAN_FLOP, "SCD", f"{edge}_capacitance")] * 1e-12)
            lookups[f"arrival {edge}"] += elmore
            lookups[f"wire {edge}"] = elmore
        return lookups

    def hand_window(self, name):
        if name.startswith("arrival"):
            return SHIELDING_TOLERANCE, HAND_TOLERANCE
        return WIRE_TOLERANCE, HAND_TOLERANCE

    def pieces(self, text):
        """The wire's delay to the capture pin of each data edge, from the setup and hold reports."""
        sections = report_sections(text, self.sections(), self.strict)
        instance, pin = self.endpoint
        pattern = re.compile(rf"^\s*(?:{NUMBER}\s+)*({NUMBER})\s+{NUMBER}\s+([\^v]) {instance}/{pin} \(")
        pieces = {}
        for edge in EDGES:
            found = []
            for check in self.checks:
                found += [(float(match.group(1)), match.group(2))
                          for match in map(pattern.match, sections[f"{check} {edge}"]) if match]
            mark = "^" if edge == "rise" else "v"
            if len(found) != len(self.checks) or any(sign != mark for _, sign in found):
                raise ReportError(f"{edge}: {instance}/{pin} lines are {found}, one {mark} line a check expected")
            delays = [delay for delay, _ in found]
            if max(delays) - min(delays) > 1e-4:
                raise ReportError(f"{edge}: the wire delays {delays} of the checks differ")
            pieces[f"wire {edge}"] = delays[0] * 1e-9
        return pieces

    def copy_lines(self, index, copy, rising, bench, launch):
        i = index

        # D sits at SCD's old level, the side state of the SCD tables
        old = "vgnd" if rising else "vpwr"
        wire = scan_wire(bench.wire_cap)
        nodes = wire_nodes(wire, f"q1_{i}", f"d2_{i}", lambda k: f"w{k}_{i}")
        return "\n".join(
            [
                f"* copy {i}, FF2 at the {copy.prior} value, offset {copy.offset * 1e12:.3f} ps",
                f"vclk1_{i} clk1_{i} 0 {pulses(LAUNCH_PRECONDITION, launch, bench)}",
                f"vclk2_{i} clk2_{i} 0 {pulses(CAPTURE_PRECONDITION, launch + copy.offset, bench)}",
                f"vd_{i} d1_{i} 0 {launch_data(rising, copy.prior, bench)}",
                place(f"xlaunch_{i}", SCAN_FLOP, bench,
                      {"CLK": f"clk1_{i}", "D": old, "SCD": f"d1_{i}", "SCE": "vpwr", "Q": f"q1_{i}"}),
            ]
            + wire_lines(wire, nodes, i)
            + [
                place(f"xcapture_{i}", SCAN_FLOP, bench,
                      {"CLK": f"clk2_{i}", "D": old, "SCD": f"d2_{i}", "SCE": "vpwr", "Q": f"q2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    def measure(self, waves, index, rising, bench, tstop, launch):
        measured = super().measure(waves, index, rising, bench, tstop, launch)
        measured["wire"] = wire_delay(waves, index["setup"], rising, bench, launch)
        return measured

    def figures(self, edge, offsets, measured, rounds):
        figures = super().figures(edge, offsets, measured, rounds)
        figures[f"wire {edge}"] = measured["wire"]
        return figures

    details = FlopToFlop.details + (("wire, launch Q to capture SCD", "wire {}"),)
