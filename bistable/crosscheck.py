"""Written setup and hold values against a separate simulation"""

import re
from contextlib import ExitStack
from pathlib import Path

from liberty.parser import parse_liberty

from . import arcs, deck, ngspice
from .netlist import SUPPLIES, extracted, instance_line, subckt_ports
from .pool import FolderLock
from .thresholds import read_header

# margin either side of the written value
MARGIN_PCT = 5.0
MARGIN_PS = 2.0

# written pin capacitance against a resistor-driven charge
CAPACITANCE_PCT = 5.0
CHARGE_RESISTOR = 20e3
CHARGE_RISE = 1.0e-9
CHARGE_FALL = 5.0e-9

# stimulus timeline in seconds, kept apart from the characterisation timelines on purpose
PRESET_RISE = 0.1e-9
PRESET_FALL = 0.5e-9
OLD_EDGE = 0.8e-9
MEASURED = 6.0e-9
WINDOW = 4.0e-9
FAST = 0.01e-9

# rail nets of the deck
RAILS = {"ground": "0", "power": "vdd"}


# an instance that never switches leaves its measurement failed, which is judged as a failure here
MEASURE_FAILED = re.compile(r"^\s*(error: measure\s+out\d+\b|out\d+\s*=\s*failed)", re.IGNORECASE)


class CrosscheckError(Exception):
    pass


def read_constraint(lib_path, cell, pin, timing_type, table):
    """Index and values of one constraint table of the written Liberty, axes by name."""
    try:
        library = parse_liberty(Path(lib_path).read_text())
    except OSError as error:
        raise CrosscheckError(f"cannot read {lib_path}: {error.strerror}") from error
    templates = {}
    for group in library.get_groups("lu_table_template"):
        attributes = {a.name: str(a.value).strip('"') for a in group.attributes}
        templates[str(group.args[0]).strip('"')] = attributes
    for cell_group in library.get_groups("cell"):
        if str(cell_group.args[0]).strip('"') != cell:
            continue
        for pin_group in cell_group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                if str(timing["timing_type"]).strip('"') != timing_type:
                    continue
                found = timing.get_groups(table)
                if len(found) != 1:
                    raise CrosscheckError(f"{cell} {pin} {timing_type} has {len(found)} {table} tables")
                group = found[0]
                template = templates.get(str(group.args[0]).strip('"'))
                if template is None:
                    raise CrosscheckError(f"{table} names an unknown template {group.args[0]}")
                index_1 = [float(v) for v in group.get_array("index_1")[0]]
                index_2 = [float(v) for v in group.get_array("index_2")[0]]
                values = [[float(v) for v in row] for row in group.get_array("values")]
                by_name = {template["variable_1"]: index_1, template["variable_2"]: index_2}
                if set(by_name) != {"constrained_pin_transition", "related_pin_transition"}:
                    raise CrosscheckError(f"{table} template has variables {sorted(by_name)}")
                return template["variable_1"], index_1, index_2, values
    raise CrosscheckError(f"{lib_path}: no {timing_type} {table} on {cell} pin {pin}")


def value_at(lib_path, cell, pin, timing_type, table, constrained, related):
    """The written value at a grid point given by constrained and related transition (ns)."""
    first, index_1, index_2, values = read_constraint(lib_path, cell, pin, timing_type, table)
    if first == "constrained_pin_transition":
        i, j = index_1.index(constrained), index_2.index(related)
    else:
        i, j = index_1.index(related), index_2.index(constrained)
    return values[i][j]


def written_capacitance(lib_path, cell):
    """Input pin capacitance (pF) of a cell in the written Liberty."""
    library = parse_liberty(Path(lib_path).read_text())
    for cell_group in library.get_groups("cell"):
        if str(cell_group.args[0]).strip('"') != cell:
            continue
        out = {}
        for pin_group in cell_group.get_groups("pin"):
            if str(pin_group["direction"]).strip('"') != "input":
                continue
            value = pin_group["capacitance"]
            if value is None:
                raise CrosscheckError(f"{cell} pin {pin_group.args[0]} has no capacitance")
            out[str(pin_group.args[0]).strip('"')] = float(value)
        return out
    raise CrosscheckError(f"{lib_path}: no cell {cell}")


def capacitance_lines(index, cell, ports, pin, state, vdd):
    """An instance whose PIN is charged through a resistor, the charge read by ngspice's own integral."""
    signals = {}
    for port in ports:
        if port in SUPPLIES:
            continue
        if port == pin:
            signals[port] = f"cp{index}"
        elif port in state:
            signals[port] = "vdd" if state[port] else "0"
        else:
            signals[port] = f"cfloat{index}_{port.lower()}"
    step = [(0, 0), (CHARGE_RISE, 0), (CHARGE_RISE + FAST, vdd), (CHARGE_FALL, vdd), (CHARGE_FALL + FAST, 0)]
    return [
        instance_line(f"xc{index}", cell, ports, signals, RAILS),
        f"vcs{index} cs{index} 0 {deck.pwl(step)}",
        f"rcs{index} cs{index} cp{index} {CHARGE_RESISTOR:g}",
    ], [
        f"meas tran qrise{index} integ i(vcs{index}) from={CHARGE_RISE - 0.1e-9:g} to={CHARGE_FALL - 0.1e-9:g}",
        f"meas tran qfall{index} integ i(vcs{index}) from={CHARGE_FALL - 0.1e-9:g} to={MEASURED + WINDOW:g}",
    ]


def capacitance_row(cell, pin, written, separate):
    """Judge a written capacitance against the separate charge, both in pF."""
    if not separate > 0:
        raise CrosscheckError(f"{cell} pin {pin}: the separate charge is {separate}")
    error = abs(written - separate) / separate * 100
    return {"cell": cell, "kind": "capacitance", "pin": pin, "written_pf": written, "separate_pf": separate,
            "error_pct": error, "as_expected": error <= CAPACITANCE_PCT}


def _instance(index, cell, ports, clock_points, data_points, load):
    signals = {"CLK": f"clk{index}", "D": f"d{index}", "Q": f"q{index}", "Q_N": f"qn{index}"}
    return [
        instance_line(f"x{index}", cell, ports, signals, RAILS),
        f"vclk{index} clk{index} 0 {deck.pwl(clock_points)}",
        f"vd{index} d{index} 0 {deck.pwl(data_points)}",
        f"cq{index} q{index} 0 {load:.6g}",
        f"cqn{index} qn{index} 0 {load:.6g}",
    ]


def stimulus(timing_type, data_rising, offset, data_slew, clock_slew, thresholds, vdd):
    """Clock and data PWL points of one instance; OFFSET in seconds, a setup or hold time."""
    low, high = (0.0, vdd)
    fast = FAST * thresholds.derate / ((thresholds.upper_rise - thresholds.lower_rise) / 100)
    clock_ramp = clock_slew * thresholds.derate / ((thresholds.upper_rise - thresholds.lower_rise) / 100)
    if data_rising:
        data_ramp = data_slew * thresholds.derate / ((thresholds.upper_rise - thresholds.lower_rise) / 100)
        data_share = thresholds.input_rise / 100
    else:
        data_ramp = data_slew * thresholds.derate / ((thresholds.upper_fall - thresholds.lower_fall) / 100)
        data_share = 1 - thresholds.input_fall / 100
    clock_start = MEASURED - thresholds.input_rise / 100 * clock_ramp
    clock = [(0, low), (PRESET_RISE, low), (PRESET_RISE + fast, high), (PRESET_FALL, high),
             (PRESET_FALL + fast, low), (clock_start, low), (clock_start + clock_ramp, high)]
    crossing = MEASURED - offset if timing_type == "setup_rising" else MEASURED + offset
    data_start = crossing - data_share * data_ramp
    new, old = (high, low) if data_rising else (low, high)
    if timing_type == "setup_rising":
        data = [(0, old), (data_start, old), (data_start + data_ramp, new)]
    else:
        # hold: preset Q to the new level, then park D at the old level before the clock
        data = [(0, new), (OLD_EDGE, new), (OLD_EDGE + fast, old), (data_start, old), (data_start + data_ramp, new)]
    if data_start <= (OLD_EDGE + fast if timing_type != "setup_rising" else 0.0):
        raise CrosscheckError(f"offset {offset * 1e12:.1f} ps does not fit the stimulus timeline")
    return clock, data


def run(config, lib_path, netlist_dir="build/netlists", work_dir="build/work", report_path=None, log=print):
    # lock every cell's folder before anything runs
    folders = {cell: Path(work_dir) / config.name / cell / "crosscheck" for cell in config.cells}
    with ExitStack() as locks:
        for folder in folders.values():
            locks.enter_context(FolderLock(folder))
        return _run(config, lib_path, netlist_dir, folders, report_path, log)


def _run(config, lib_path, netlist_dir, folders, report_path, log):
    header = read_header(config.corner.liberty_header)
    thresholds = header.thresholds
    vdd = config.corner.vdd
    load = config.criteria.constraint_load
    pushout = 1 + config.criteria.pushout_pct / 100
    glitch = config.criteria.glitch_pct / 100 * vdd
    rows = []
    for cell in config.cells:
        netlist = extracted(netlist_dir, cell)
        cases = []
        for timing_type in ("setup_rising", "hold_rising"):
            # the middle point of each arc's own grid
            grid = config.grid(cell, timing_type)
            slews = (grid["constrained"][len(grid["constrained"]) // 2], grid["related"][len(grid["related"]) // 2])
            for data_rising, table in ((True, "rise_constraint"), (False, "fall_constraint")):
                written = value_at(lib_path, cell, "D", timing_type, table, *slews) * 1e-9
                margin = max(MARGIN_PCT / 100 * abs(written), MARGIN_PS * 1e-12)
                far = 2.5e-9
                for label, offset in (("reference", far), ("inside", written + margin),
                                      ("outside", written - margin)):
                    cases.append((timing_type, data_rising, table, written, label, offset, slews))

        # one deck, one instance per case and per pin and side state
        spec = arcs.cell_spec(cell)
        ports = subckt_ports(netlist.read_text(), cell)
        capacitance_cases = [(pin, state) for pin, states in spec.capacitance_states.items() for state in states]
        lines, measures = [], []
        for index, (pin, state) in enumerate(capacitance_cases):
            instance, charge = capacitance_lines(index, cell, ports, pin, state, vdd)
            lines += instance
            measures += charge
        for index, (timing_type, data_rising, _, _, _, offset, slews) in enumerate(cases):
            clock, data = stimulus(timing_type, data_rising, offset, slews[0] * 1e-9, slews[1] * 1e-9,
                                   thresholds, vdd)
            lines += _instance(index, cell, ports, clock, data, load)
            captured_high = data_rising if timing_type == "setup_rising" else not data_rising
            edge = "RISE" if captured_high else "FALL"
            level = (thresholds.output_rise if captured_high else thresholds.output_fall) / 100 * vdd
            measures += [
                f"meas tran clock{index} when v(clk{index})={thresholds.input_rise / 100 * vdd:g} rise=2",
                f"meas tran out{index} when v(q{index})={level:g} {edge.lower()}=1 from={MEASURED - 1e-9:g}",
                f"meas tran worst{index} {'min' if captured_high else 'max'} v(q{index}) "
                f"from={MEASURED + WINDOW - 1.5e-9:g} to={MEASURED + WINDOW:g}",
            ]
        text = deck.render(
            "crosscheck.sp", cell=cell, corner=config.corner.name, count=len(cases),
            models=deck.model_lines(config.corner), netlist=netlist.resolve(),
            temperature=f"{config.corner.temperature:g}", options=deck.options_line(config.options),
            vdd=f"{vdd:g}", instances="\n".join(lines), measures="\n".join(measures),
            tran=deck.tran_line(config.options, MEASURED + WINDOW), raw="crosscheck.raw",
            saves=" ".join(f"v(q{index})" for index in range(len(cases))),
        )
        folder = folders[cell]
        ngspice.run(text, folder, "crosscheck", ["v(q0)"], MEASURED + WINDOW, allowed=MEASURE_FAILED)
        log_text = (folder / "crosscheck.log").read_text()
        measured = {}
        for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE):
            measured[name.lower()] = float(value)

        # written capacitance against the largest charge over the side states
        written_pins = written_capacitance(lib_path, cell)
        for pin in spec.capacitance_states:
            charges = []
            for index, (other, state) in enumerate(capacitance_cases):
                if other != pin:
                    continue
                try:
                    rise, fall = measured[f"qrise{index}"], measured[f"qfall{index}"]
                except KeyError as error:
                    raise CrosscheckError(f"{cell} pin {pin}: charge measurement missing from the log") from error
                charges.append(0.5 * (abs(rise) + abs(fall)) / vdd * 1e12)
            rows.append(capacitance_row(cell, pin, written_pins[pin], max(charges)))

        # judge each case by its own delay and the level it keeps
        references = {}
        for index, (timing_type, data_rising, table, written, label, offset, slews) in enumerate(cases):
            try:
                delay = measured[f"out{index}"] - measured[f"clock{index}"]
                worst = measured[f"worst{index}"]
            except KeyError:
                delay, worst = None, None
            captured_high = data_rising if timing_type == "setup_rising" else not data_rising
            key = (timing_type, table)
            if label == "reference":
                if delay is None or delay <= 0:
                    raise CrosscheckError(f"{cell} {timing_type} {table}: reference instance did not switch")
                references[key] = delay
                continue
            settled = worst is not None and (worst >= vdd - glitch if captured_high else worst <= glitch)
            passed = delay is not None and delay > 0 and delay <= pushout * references[key] and settled
            expected = label == "inside"
            rows.append({
                "cell": cell, "timing_type": timing_type, "table": table, "written_ps": written * 1e12,
                "constrained_ns": slews[0], "related_ns": slews[1],
                "offset_ps": offset * 1e12, "label": label, "delay_ps": None if delay is None else delay * 1e12,
                "reference_ps": references[key] * 1e12, "passed": passed, "as_expected": passed == expected,
            })
    return _report(rows, config, report_path, log)


def _report(rows, config, report_path, log):
    if not rows:
        raise CrosscheckError("no case was judged")
    ok = all(row["as_expected"] for row in rows)
    lines = [
        f"Written setup and hold against a separate ngspice deck, at the middle point of each arc's grid, "
        f"P {config.criteria.pushout_pct:g} %, G {config.criteria.glitch_pct:g} %",
        f"Each value must work at +{MARGIN_PCT:g} % or {MARGIN_PS:g} ps and fail at the same margin below it,",
        f"and each pin capacitance must lie within {CAPACITANCE_PCT:g} % of a resistor-driven charge",
        "",
    ]
    for row in rows:
        if row.get("kind") == "capacitance":
            lines.append(
                f"{row['cell']:28} pin {row['pin']:8} capacitance written {row['written_pf'] * 1e3:.4f} fF, "
                f"resistor-driven charge {row['separate_pf'] * 1e3:.4f} fF, {row['error_pct']:.2f} % "
                f"(at most {CAPACITANCE_PCT:g} %){'' if row['as_expected'] else '  UNEXPECTED'}"
            )
            continue
        delay = "none" if row["delay_ps"] is None else f"{row['delay_ps']:.1f} ps"
        lines.append(
            f"{row['cell']:28} {row['timing_type']:12} {row['table']:16} D {row['constrained_ns']:g} ns, "
            f"CLK {row['related_ns']:g} ns, written {row['written_ps']:8.1f} ps "
            f"{row['label']:8} at {row['offset_ps']:8.1f} ps: delay {delay} against reference "
            f"{row['reference_ps']:.1f} ps, {'works' if row['passed'] else 'fails'}"
            f"{'' if row['as_expected'] else '  UNEXPECTED'}"
        )
    lines.append(f"crosscheck: {'PASS' if ok else 'FAIL'}")
    if report_path:
        Path(report_path).parent.mkdir(parents=True, exist_ok=True)
        Path(report_path).write_text("\n".join(lines) + "\n")
    log("\n".join(lines))
    return {"passed": ok, "rows": rows}
