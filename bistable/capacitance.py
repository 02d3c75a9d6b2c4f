"""Input pin capacitance"""

import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import batch, thresholds
from .arcs import Probe
from .netlist import SUPPLIES, NetlistError, subckt_ports

# clock pins get a preconditioning pulse so that the cell starts in a known state
CLOCK_PINS = ("CLK", "CLK_N", "GATE", "GATE_N")

# timeline, seconds
LEAD = 0.2e-9
PRECONDITION_HOLD = 1.0e-9

# The GATE pin of dlclkp_2 with CLK low still drew 7.8 nA 1 ns after its falling edge and 1.5 nA 3 ns after,
# through coupling to an internal stack node that settles slowly, so every edge is given 4 ns to settle.
# The current left at the end is still judged as if it flowed on for 1 ns.
SETTLE = 4.0e-9
LEFT_HORIZON = 1.0e-9
GAP = 0.5e-9
TAIL = 0.1e-9

# the current left at the end of a window may carry at most this share of the charge
SETTLED_SHARE = 1e-3


class CapacitanceError(Exception):
    pass


def timeline(rise_ramp, fall_ramp):
    """Edge starts and charge windows of the pin waveform, in seconds."""
    pulse_rise = LEAD
    pulse_fall = pulse_rise + rise_ramp + PRECONDITION_HOLD
    rise = pulse_fall + fall_ramp + PRECONDITION_HOLD
    rise_end = rise + rise_ramp + SETTLE
    fall = rise_end + GAP
    fall_end = fall + fall_ramp + SETTLE
    return {
        "pulse": (pulse_rise, pulse_fall),
        "rise": (rise, rise_end),
        "fall": (fall, fall_end),
        "tstop": fall_end + TAIL,
    }


def pin_source(vdd, rise_ramp, fall_ramp, times, precondition):
    """PWL points of the pin waveform."""
    points = [(0.0, 0.0)]
    if precondition:
        start, stop = times["pulse"]
        points += [(start, 0.0), (start + rise_ramp, vdd), (stop, vdd), (stop + fall_ramp, 0.0)]
    rise = times["rise"][0]
    fall = times["fall"][0]
    points += [(rise, 0.0), (rise + rise_ramp, vdd), (fall, vdd), (fall + fall_ramp, 0.0)]
    return points


def gate_inputs(text, cell):
    """Ports that reach only transistor gates, so they float unless a source holds them."""
    gates = set()
    others = set()
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm" or len(words) < 6:
            continue
        model = words[5].lower()
        if keyword[0] == "x" and "fet" not in model:
            others.update(words[1:-1])
            continue
        drain, gate, source, body = words[1:5]
        gates.add(gate)
        others.update((drain, source, body))
    return gates - others


def check_states(ports, inputs, pin, side_states):
    if pin not in ports:
        raise CapacitanceError(f"pin {pin} is not a port ({' '.join(ports)})")
    if pin in SUPPLIES:
        raise CapacitanceError(f"pin {pin} is a supply")
    if not side_states:
        raise CapacitanceError(f"no side state given for pin {pin}")
    for state in side_states:
        for name, level in state.items():
            if name == pin or name in SUPPLIES or name not in ports:
                raise CapacitanceError(f"side state names {name}, which is not another input")
            if level not in (0, 1):
                raise CapacitanceError(f"side state {name}={level!r} must be 0 or 1")
        floating = sorted(inputs - set(state) - {pin})
        if floating:
            raise CapacitanceError(f"side state {state} leaves {', '.join(floating)} undriven")


def charge(time, current, start, end):
    """Integral of CURRENT over [START, END], trapezoidal, with interpolated ends."""
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]])
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def edge_charge(time, current, window, label):
    """The charge over WINDOW and the current at its end, which is all that an edge's capacitance takes."""
    start, end = window
    if time[0] > start or time[-1] < end:
        raise CapacitanceError(f"{label}: waveform does not cover {start:.4g} to {end:.4g} s")
    return [charge(time, current, start, end), float(np.interp(end, time, current))]


def capacitance_of(observed, end, vdd, rising, label):
    """Capacitance in farads from an edge's charge and end current, as `edge_charge` gives them."""
    total, end_current = observed

    # ngspice counts source current into the positive terminal, so a rising pin draws a negative charge
    if total == 0 or (total < 0) != rising:
        raise CapacitanceError(f"{label}: pin source delivered {total:.4g} C, of the wrong sign")
    left = abs(end_current) * LEFT_HORIZON
    if left > SETTLED_SHARE * abs(total):
        raise CapacitanceError(f"{label}: pin current has not settled by {end:.4g} s")
    return abs(total) / vdd


def edge_capacitance(time, current, window, vdd, rising, label):
    return capacitance_of(edge_charge(time, current, window, label), window[1], vdd, rising, label)


def simulate(config, cell, pin, side_states, netlist_path, work_dir, transition, cache=None):
    """Rise and fall capacitance in farads for every side state, from one probe run.

    With a CACHE, each side state's charges are looked up under the key of the deck that would run its probe
    alone, and only the probes it lacks are simulated.
    """
    netlist_path = Path(netlist_path)
    try:
        cell_text = netlist_path.read_text()
        ports = subckt_ports(cell_text, cell)
    except OSError as error:
        raise CapacitanceError(f"cannot read netlist {netlist_path}: {error.strerror}") from error
    except NetlistError as error:
        raise CapacitanceError(f"{netlist_path}: {error}") from error
    check_states(ports, gate_inputs(cell_text, cell), pin, side_states)

    # take the ramps from the header's slew thresholds
    levels = thresholds.read_header(config.corner.liberty_header).thresholds
    rise_ramp = levels.ramp(transition, True)
    fall_ramp = levels.ramp(transition, False)
    times = timeline(rise_ramp, fall_ramp)
    vdd = config.corner.vdd
    source = pin_source(vdd, rise_ramp, fall_ramp, times, pin in CLOCK_PINS)

    # one probe per side state on one instance, the other inputs held by their own sources
    held = sorted({name for state in side_states for name in state})
    instance = SimpleNamespace(name=cell, ports=tuple(ports), inputs=(pin, *held), outputs=())
    probes = []
    for state in side_states:
        sources = {pin: source}
        for name in held:
            level = vdd if state[name] else 0.0
            sources[name] = [(0.0, level), (times["tstop"], level)]
        probes.append(Probe(sources=sources, load=0.0, expected={}, end=times["tstop"], currents=(pin,)))
    tmax = config.options.delay_tmax
    labels = [f"{cell} {pin} state {state}" for state in side_states]
    settings = {"kind": "capacitance", "pin": pin, "rise": list(times["rise"]), "fall": list(times["fall"])}
    keys = [cache.probe_key(config, instance, probe, netlist_path, tmax, settings) for probe in probes] \
        if cache is not None else [None] * len(probes)
    found = [cache.get(key) for key in keys] if cache is not None else [None] * len(probes)
    misses = [index for index, value in enumerate(found) if value is None]

    # integrate the charge over each edge and its settling
    if misses:
        before = os.times()
        runs = batch.simulate(config, instance, [probes[index] for index in misses],
                              Path(work_dir) / f"capacitance_{cell}_{pin}", "capacitance", netlist_path, tmax)
        after = os.times()
        share = ((after.children_user - before.children_user) + (after.children_system - before.children_system)) \
            / len(misses)
        vector = f"i({batch.source_name(pin)})"
        for index, waves in zip(misses, runs):
            time, current = waves["time"], waves[vector]
            found[index] = {"rise": edge_charge(time, current, times["rise"], f"{labels[index]} rise"),
                            "fall": edge_charge(time, current, times["fall"], f"{labels[index]} fall")}
    results = []
    for index, (state, observed, label) in enumerate(zip(side_states, found, labels)):
        rise = capacitance_of(observed["rise"], times["rise"][1], vdd, True, f"{label} rise")
        fall = capacitance_of(observed["fall"], times["fall"][1], vdd, False, f"{label} fall")
        if cache is not None and index in misses:
            cache.put(keys[index], observed, share)
        results.append({"state": dict(state), "rise": rise, "fall": fall})
    return results


def largest(results):
    """Largest rise, fall and mean over the side states, each with the state that gave it."""
    if not results:
        raise CapacitanceError("no side state was measured")
    picked = {}
    for key, state_key, value in (
        ("rise_capacitance", "rise_state", lambda r: r["rise"]),
        ("fall_capacitance", "fall_state", lambda r: r["fall"]),
        ("capacitance", "capacitance_state", lambda r: 0.5 * (r["rise"] + r["fall"])),
    ):
        best = max(results, key=value)
        picked[key] = value(best) * 1e12
        picked[state_key] = dict(best["state"])
    return picked


def measure(config, cell, pin, side_states, netlist_path, work_dir, transition, cache=None):
    """Capacitance of PIN in pF, the largest over SIDE_STATES; TRANSITION is the table transition in seconds."""
    if not 0 < transition < 1e-6:
        raise CapacitanceError(f"transition {transition!r} must be positive and given in seconds")
    return largest(simulate(config, cell, pin, side_states, netlist_path, work_dir, transition, cache))
