"""Path design base and hand lookups"""

import math

from .common import (CHECKS, CLOCK_TRANSITION, EDGES, FLOP, HAND_TOLERANCE, LAUNCH_PRECONDITION, WINDOW, WIRE_CAP,
                     PathError)
from .sta import parse_check, parse_latency, report_sections, sta_figures
from .testbench import launch_data, place, pulses


class Design:
    """A timed path: its Verilog and Tcl under sta/, its deck template, and how ngspice times it."""

    name = ""
    title = ""
    cells = ()
    endpoint = ("capture", "D")
    checks = CHECKS
    edges = EDGES
    searches = ()
    latency_pin = None

    # nets that carry the lumped wire, and the clock ports, for the SDF script
    wire_nets = ("path",)
    clock_ports = ("clk_launch", "clk_capture")

    # a strict design fails on any OpenSTA warning
    strict = False

    # node names saved from every copy besides the launch and capture clocks, the capture pin and Q
    saved = ()

    @property
    def script(self):
        return f"{self.name}.tcl"

    @property
    def template(self):
        return f"path_{self.name}.sp"

    def sections(self):
        names = [f"{check} {edge}" for check in self.checks for edge in self.edges]
        return names + (["clock latency"] if self.latency_pin else [])

    def parse_report(self, text):
        """Figures of the path from the output of its sta/ script."""
        sections = report_sections(text, self.sections(), self.strict)
        instance, pin = self.endpoint
        checks = {(check, edge): parse_check(check, edge, sections[f"{check} {edge}"], instance, pin)
                  for check in self.checks for edge in self.edges}
        latency = parse_latency(sections["clock latency"], self.latency_pin) if self.latency_pin else None
        return sta_figures(checks, latency, self.checks, self.edges)

    def hand(self, lib_path, wire_cap=WIRE_CAP, clock_transition=CLOCK_TRANSITION):
        """Launch clock-to-output at the path's slew and load, looked up in the written tables."""
        return table_lookups(lib_path, FLOP, "Q", "CLK", "rising_edge", "arrival", self.cells[1], self.endpoint[1],
                             wire_cap, clock_transition)

    def hand_window(self, name):
        """How far OpenSTA's figure NAME may lie below and above its hand lookup."""
        return HAND_TOLERANCE, HAND_TOLERANCE

    def pieces(self, text):
        """Figures of the OpenSTA report that only the hand lookup checks."""
        return {}

    def sta_inputs(self, folder, wire_cap=WIRE_CAP):
        """Environment of the design's OpenSTA scripts beyond the common settings."""
        return {}

    def references(self, rising):
        return {}

    def figures(self, edge, offsets, measured, rounds):
        """Arrival, both capture offsets and the reference delay of the late check's copy."""
        late, early = self.checks
        return {
            f"arrival {edge}": measured["arrival"],
            f"{late} offset {edge}": offsets[late],
            f"{early} offset {edge}": offsets[early],
            f"reference {edge}": measured[late],
            f"rounds {edge}": rounds,
        }

    def stop(self, launch, offsets):
        # round up to whole picoseconds, so the deck states the stop time exactly
        return math.ceil((launch + max(offsets) + WINDOW) * 1e12) * 1e-12

    def launch_side(self, index, copy, rising, bench, launch):
        """Launch flop with its clock and data sources and the wire to the capture cell."""
        i = index
        return [
            f"vclk1_{i} clk1_{i} 0 {pulses(LAUNCH_PRECONDITION, launch, bench)}",
            f"vd_{i} d1_{i} 0 {launch_data(rising, copy.prior, bench)}",
            place(f"xlaunch_{i}", FLOP, bench, {"CLK": f"clk1_{i}", "D": f"d1_{i}", "Q": f"d2_{i}", "Q_N": f"qn1_{i}"}),
            f"cwire_{i} d2_{i} 0 {bench.wire_cap:.6g}",
        ]


# hand lookups


def table_lookups(lib_path, cell, pin, related, timing_type, name, load_cell, load_pin, wire_cap, transition):
    """CELL's RELATED-to-PIN delay of each edge at TRANSITION into the wire and LOAD_CELL's LOAD_PIN."""
    from .. import interpolate, liberty

    try:
        tables, figures = liberty.read_written(lib_path)
        out = {}
        for edge, table, capacitance in (("rise", "cell_rise", "rise_capacitance"),
                                         ("fall", "cell_fall", "fall_capacitance")):
            if (load_cell, load_pin, capacitance) not in figures:
                raise PathError(f"{lib_path}: {load_cell} pin {load_pin} has no {capacitance}")
            load = wire_cap * 1e12 + figures[(load_cell, load_pin, capacitance)]
            arc = liberty.written_arc(tables, (cell, pin, related, timing_type, None, table))
            out[f"{name} {edge}"] = interpolate.arc_value(
                arc, table, input_net_transition=transition * 1e9, total_output_net_capacitance=load) * 1e-9
    except liberty.LibertyError as error:
        raise PathError(str(error)) from error
    return out


def check_hand(design, sta, lib_path, wire_cap=WIRE_CAP, text=None):
    """OpenSTA's arrivals must be the table lookup done by hand, which catches a swapped edge or a wrong load.

    TEXT is the design's OpenSTA output, which holds the figures that only the lookup checks.
    """
    figures = dict(sta)
    if text is not None:
        figures.update(design.pieces(text))
    for name, expected in design.hand(lib_path, wire_cap).items():
        if name not in figures:
            raise PathError(f"{design.name}: OpenSTA gives no {name} to compare with the table lookup")
        below, above = design.hand_window(name)
        difference = figures[name] - expected
        if not -below <= difference <= above:
            raise PathError(f"{design.name}: OpenSTA's {name} {figures[name] * 1e12:.2f} ps differs from the table "
                            f"lookup {expected * 1e12:.2f} ps by {difference * 1e12:+.2f} ps, outside "
                            f"-{below * 1e12:g} to +{above * 1e12:g} ps")
        print(f"paths: {design.name} OpenSTA {name} {figures[name] * 1e12:.2f} ps, table lookup "
              f"{expected * 1e12:.2f} ps", flush=True)
