"""Scan shift path"""

import re
from pathlib import Path

from .common import (CAPTURE_PRECONDITION, CLOCK_TRANSITION, EDGES, HAND_TOLERANCE, HOLD_REFERENCE_OFFSET,
                     LAUNCH_PRECONDITION, SCAN_FLOP, SHIELDING_TOLERANCE, WIRE_CAP, WIRE_TOLERANCE, PathError,
                     ReportError)
from .design import table_lookups
from .flop_to_flop import FlopToFlop
from .sta import NUMBER, report_sections
from .testbench import Copy, SearchPlan, delays, launch_data, place, pulses
from .wires import scan_wire, spef_text, wire_delay, wire_lines, wire_nodes

# the hold searches of FF2 with D at the new level, each named after the search at D's old level
AT_NEW_D = ", D at new"


class ScanShift(FlopToFlop):
    """Two sdfxtp_1 in shift mode, the launch Q driving the capture SCD through an RC wire that a SPEF carries."""

    name = "scan"
    title = f"{SCAN_FLOP} Q to the SCD pin of a second {SCAN_FLOP} through an RC wire, SCE high"
    cells = (SCAN_FLOP, SCAN_FLOP)
    endpoint = ("capture", "SCD")
    wire_nets = ()
    strict = True
    saved = ("q1",)

    # search the hold side with D at both levels too, because when "SCE" names no level of D and the SCD hold
    # tables hold the larger over both
    searches = FlopToFlop.searches + (SearchPlan("hold" + AT_NEW_D, True, "old", "new"),
                                      SearchPlan("hold from new" + AT_NEW_D, True, "new", "new"))

    def references(self, rising):
        return {**super().references(rising), "hold" + AT_NEW_D: Copy("new", HOLD_REFERENCE_OFFSET, "new")}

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

        # D of both flops, as the shared port d of scan.v, at SCD's old or new level
        if copy.data not in ("old", "new"):
            raise PathError(f"unknown level of D {copy.data!r}")
        data_high = rising if copy.data == "new" else not rising
        data = "vpwr" if data_high else "vgnd"
        wire = scan_wire(bench.wire_cap)
        nodes = wire_nodes(wire, f"q1_{i}", f"d2_{i}", lambda k: f"w{k}_{i}")
        return "\n".join(
            [
                f"* copy {i}, FF2 at the {copy.prior} value, D at the {copy.data} level, "
                f"offset {copy.offset * 1e12:.3f} ps",
                f"vclk1_{i} clk1_{i} 0 {pulses(LAUNCH_PRECONDITION, launch, bench)}",
                f"vclk2_{i} clk2_{i} 0 {pulses(CAPTURE_PRECONDITION, launch + copy.offset, bench)}",
                f"vd_{i} d1_{i} 0 {launch_data(rising, copy.prior, bench)}",
                place(f"xlaunch_{i}", SCAN_FLOP, bench,
                      {"CLK": f"clk1_{i}", "D": data, "SCD": f"d1_{i}", "SCE": "vpwr", "Q": f"q1_{i}"}),
            ]
            + wire_lines(wire, nodes, i)
            + [
                place(f"xcapture_{i}", SCAN_FLOP, bench,
                      {"CLK": f"clk2_{i}", "D": data, "SCD": f"d2_{i}", "SCE": "vpwr", "Q": f"q2_{i}"}),
                f"cload_{i} q2_{i} 0 {bench.constraint_load:.6g}",
            ]
        )

    def judge(self, waves, index, kind, rising, bench, tstop, measured):
        # judge a search at D's new level as its namesake, against the reference taken at that level
        if kind.endswith(AT_NEW_D):
            kind = kind.removesuffix(AT_NEW_D)
            measured = {**measured, "hold": measured["hold" + AT_NEW_D]}
        return super().judge(waves, index, kind, rising, bench, tstop, measured)

    def measure(self, waves, index, rising, bench, tstop, launch):
        measured = super().measure(waves, index, rising, bench, tstop, launch)
        at_new = index["hold" + AT_NEW_D]
        measured["hold" + AT_NEW_D] = delays(waves, at_new, self.capture(at_new, rising), bench, tstop,
                                             "old value, D at new")[0]
        measured["wire"] = wire_delay(waves, index["setup"], rising, bench, launch)
        return measured

    def figures(self, edge, offsets, measured, rounds):
        figures = super().figures(edge, offsets, measured, rounds)
        old_at_new, new_at_new = offsets["hold" + AT_NEW_D], offsets["hold from new" + AT_NEW_D]
        figures[f"hold offset {edge}"] = min(figures[f"hold offset {edge}"], old_at_new, new_at_new)
        figures[f"hold offset {edge}, FF2 at old{AT_NEW_D}"] = old_at_new
        figures[f"hold offset {edge}, FF2 at new{AT_NEW_D}"] = new_at_new
        figures[f"hold reference {edge}{AT_NEW_D}"] = measured["hold" + AT_NEW_D]
        figures[f"wire {edge}"] = measured["wire"]
        return figures

    details = FlopToFlop.details + (
        ("FF2 CLK-to-Q, old value, D new", "hold reference {}" + AT_NEW_D),
        ("hold offset, FF2 old, D new", "hold offset {}, FF2 at old" + AT_NEW_D),
        ("hold offset, FF2 new, D new", "hold offset {}, FF2 at new" + AT_NEW_D),
        ("wire, launch Q to capture SCD", "wire {}"),
    )
