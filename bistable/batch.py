"""Probe runs on one cell instance"""

import math
from pathlib import Path

import numpy as np

from . import deck, ngspice
from .crossings import crossings
from .netlist import SUPPLIES, instance_line
from .rawfile import RawFileError, read_raw

# rail nets of the deck
RAILS = {"ground": "0", "power": "vdd"}

# a probe's input crossings must land this close to their programmed times, which is far below the search
# resolution, so a raw file written for another probe of the chunk is told apart
OWN_PROBE_TOLERANCE = 1e-15


class ProbeError(ngspice.SimulationError):
    pass


def source_name(pin):
    return f"v{pin.lower()}"


def load_name(pin):
    return f"c{pin.lower()}"


# PWL times are put on a 1 fs grid, because ngspice 45 aborted delay probes with a collapsed time step at
# a clock edge stated to 11 or 12 digits that ran through when stated to 7 to 10
TIME_GRID = 1e-15


def exact_points(points):
    """PWL points as the deck states them, so that checks compare against what ngspice was given."""
    return [(float(f"{round(time / TIME_GRID) * TIME_GRID:.12g}"), float(f"{volts:.9g}")) for time, volts in points]


def _whole_steps(gap, step):
    count = gap / step
    return count >= 0.5 and abs(count - round(count)) < 1e-6


def stated_sources(sources, step):
    """PWL points of every source as the deck states them, with no two successive breakpoints of the probe a
    whole number of STEPs apart.

    ngspice 45 aborted delay probes with "Timestep too small" at the end of a 2.5 ns ramp when tmax was
    2 ps: after a quiet stretch of steps of exactly tmax the time lands a few 1e-24 s short of the
    breakpoint. About a third of such probes failed, and none once the breakpoint moved by 1 fs, so a
    breakpoint that ends a whole number of steps is moved 1 fs later.
    """
    stated = {pin: exact_points(points) for pin, points in sources.items()}
    moved = {}
    previous = None
    for time in sorted({time for points in stated.values() for time, _ in points}):
        new = time
        if previous is not None and _whole_steps(new - previous, step):
            new = float(f"{new + TIME_GRID:.12g}")
            if _whole_steps(new - previous, step):
                raise ProbeError(f"a step of {step:.3g} s divides the {TIME_GRID:g} s grid of PWL times, so no "
                                 f"breakpoint can be moved off a whole number of steps")
        moved[time] = new
        previous = new
    out = {pin: [(moved[time], volts) for time, volts in points] for pin, points in stated.items()}
    for pin, points in out.items():
        if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
            raise ProbeError(f"PWL times of {pin} no longer rise once moved off whole steps: {points}")
    return out


def vector_text(points):
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


def stop_time(config, probe):
    # put the stop time on the tstep grid, so the deck states it exactly; a stop time a hair past the last
    # step once made ngspice abort with a collapsed time step at tstop
    step = config.options.tstep
    return math.ceil(probe.end / step - 1e-6) * step


def probe_vectors(spec, probe):
    pins = list(spec.inputs) + list(spec.outputs)
    return [f"v({pin.lower()})" for pin in pins] + [f"i({source_name(pin)})" for pin in probe.currents]


def raw_name(name, index):
    return f"{name}_p{index:02d}.raw"


def render(config, spec, probes, name, netlist, tmax=None):
    """One deck whose control block runs every probe of the chunk in turn on one instance."""
    if not probes:
        raise ProbeError(f"{name}: a chunk needs at least one probe")
    for index, probe in enumerate(probes):
        missing = [pin for pin in spec.inputs if pin not in probe.sources]
        if missing:
            raise ProbeError(f"{name} probe {index}: no source for {', '.join(missing)}")
    step = tmax or config.options.tmax
    stated = [stated_sources({pin: probe.sources[pin] for pin in spec.inputs}, step) for probe in probes]
    first = probes[0]

    # the circuit, holding the first probe's values until the control block alters them
    signals = {port: port.lower() for port in spec.ports if port not in SUPPLIES}
    circuit = [instance_line("x0", spec.name, spec.ports, signals, RAILS)]
    for pin in spec.inputs:
        circuit.append(f"{source_name(pin)} {pin.lower()} 0 pwl({vector_text(stated[0][pin])})")
    for pin in spec.outputs:
        circuit.append(f"{load_name(pin)} {pin.lower()} 0 {first.load:.9g}")

    # one transient and one raw file per probe
    control = []
    stops = []
    files = []
    for index, probe in enumerate(probes):
        tstop = stop_time(config, probe)
        stops.append(tstop)
        files.append(raw_name(name, index))
        control.append(f"echo bistable probe {index} of {len(probes)}")
        for pin in spec.inputs:
            control.append(f"alter @{source_name(pin)}[pwl] = [ {vector_text(stated[index][pin])} ]")
        for pin in spec.outputs:
            control.append(f"alter {load_name(pin)} = {probe.load:.9g}")
        control.append(deck.tran_line(config.options, tstop, tmax).lstrip("."))
        control.append(f"write {files[-1]} {' '.join(probe_vectors(spec, probe))}")
        control.append("destroy all")
    text = deck.render(
        "probe.sp",
        name=name,
        cell=spec.name,
        corner=config.corner.name,
        count=len(probes),
        models=deck.model_lines(config.corner),
        netlist=Path(netlist).resolve(),
        temperature=f"{config.corner.temperature:g}",
        options=deck.options_line(config.options),
        vdd=f"{config.corner.vdd:g}",
        circuit="\n".join(circuit),
        probes="\n".join(control),
    )
    return text, files, stops, stated


def programmed_crossings(points, level):
    """Times and senses at which a PWL source crosses LEVEL, from its points."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level) != (v1 < level):
            out.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), v1 > v0))
    return out


def measured_crossings(time, values, level):
    rising = [(float(t), True) for t in crossings(time, values, level, True)]
    falling = [(float(t), False) for t in crossings(time, values, level, False)]
    return sorted(rising + falling)


def check_own(spec, probe, waves, tstop, vdd, label, stated=None):
    """Fail unless WAVES are this probe's own: its stop time reached and its inputs crossing where programmed.

    STATED holds the PWL points of each input as the deck states them, by default the probe's own on the
    1 fs grid.
    """
    time = waves["time"]
    if time[-1] < tstop * (1 - 1e-9):
        raise ProbeError(f"{label}: transient stopped at {time[-1]:.6g} s, short of its stop time {tstop:.6g} s")
    if time[-1] > tstop * (1 + 1e-9):
        raise ProbeError(f"{label}: raw file runs to {time[-1]:.6g} s, past its stop time {tstop:.6g} s, "
                         f"so the raw file is not this probe's")
    level = 0.5 * vdd
    for pin in spec.inputs:
        points = stated[pin] if stated is not None else exact_points(probe.sources[pin])
        wanted = programmed_crossings(points, level)
        seen = measured_crossings(time, waves[f"v({pin.lower()})"], level)
        same = len(wanted) == len(seen) and all(
            sense_w == sense_s and abs(time_w - time_s) <= OWN_PROBE_TOLERANCE
            for (time_w, sense_w), (time_s, sense_s) in zip(wanted, seen)
        )
        if not same:
            def show(edges):
                return ", ".join(f"{'rise' if sense else 'fall'} {t * 1e12:.4f} ps" for t, sense in edges) or "none"
            raise ProbeError(f"{label}: {pin} crosses at {show(seen)}, programmed {show(wanted)}, "
                             f"so the raw file is not this probe's")


def simulate(config, spec, probes, folder, name, netlist, tmax=None):
    """Run one chunk of probes and return each probe's own waveforms, in order."""
    text, files, stops, stated = render(config, spec, probes, name, netlist, tmax)
    folder = Path(folder)
    paths = [folder / file for file in files]
    for path in paths:
        if path.exists():
            path.unlink()
    try:
        log = ngspice.run_control(text, folder, name)

        # every raw file is checked against its own probe before any of them is measured
        out = []
        for index, (probe, path, tstop, points) in enumerate(zip(probes, paths, stops, stated)):
            label = f"{folder / name}.sp probe {index} of {len(probes)}"
            if not path.exists():
                raise ProbeError(f"{label}: ngspice wrote no raw file {path.name}; see {folder / name}.log")
            try:
                data = read_raw(path)
            except RawFileError as error:
                raise ProbeError(f"{label}: {error}") from error
            missing = [vector for vector in probe_vectors(spec, probe) if vector not in data]
            if missing:
                raise ProbeError(f"{label}: raw file lacks {', '.join(missing)}")
            waves = {key: np.asarray(value) for key, value in data.items()}
            check_own(spec, probe, waves, tstop, config.corner.vdd, label, points)
            out.append(waves)
        ngspice.check_log(log, f"{folder / name}.sp")
        return out
    finally:
        for path in paths:
            if path.exists():
                path.unlink()
