"""Batch decks of probes"""

import hashlib
import math
from pathlib import Path

from . import deck, ngspice

SUPPLY_NETS = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}


def instance_lines(spec, probe, index):
    nets = []
    for port in spec.ports:
        nets.append(SUPPLY_NETS.get(port) or f"{port.lower()}_{index}")
    lines = [f"x{index} {' '.join(nets)} {spec.name}"]
    for pin, points in probe.sources.items():
        lines.append(f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {deck.pwl(points)}")
    for output in spec.outputs:
        lines.append(f"c{output.lower()}_{index} {output.lower()}_{index} 0 {probe.load:.6g}")
    return lines


def vectors(spec, index, pins):
    return [f"v({pin.lower()}_{index})" for pin in pins]


def render(config, spec, probes, name, netlist, tmax=None):
    # put the stop time on the tstep grid, so the deck's text states it exactly; a stop time a hair
    # past the last step once made ngspice abort with a collapsed time step at tstop
    step = config.options.tstep
    tstop = math.ceil(max(probe.end for probe in probes) / step - 1e-6) * step
    instances = []
    saved = []
    for index, probe in enumerate(probes):
        instances.extend(instance_lines(spec, probe, index))
        saved.extend(vectors(spec, index, list(probe.sources) + list(spec.outputs)))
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
        instances="\n".join(instances),
        save=" ".join(saved),
        tran=deck.tran_line(config.options, tstop, tmax),
    )
    return text, saved, tstop


def waves_of(waves, spec, index, pins):
    """The vectors of one probe, renamed to plain pin names such as v(clk)."""
    out = {"time": waves["time"]}
    for pin in pins:
        out[f"v({pin.lower()})"] = waves[f"v({pin.lower()}_{index})"]
    return out


def simulate(config, spec, probes, folder, name, netlist, tmax=None):
    """Run one batch deck and return each probe's own waveforms."""
    text, saved, tstop = render(config, spec, probes, name, netlist, tmax)
    waves = ngspice.run(text, folder, name, saved, tstop)
    pins = list(spec.inputs) + list(spec.outputs)
    return [waves_of(waves, spec, index, pins) for index in range(len(probes))]


def deck_key(text):
    return hashlib.sha256(text.encode()).hexdigest()
