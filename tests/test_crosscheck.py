"""Cross-check of written setup and hold values"""

import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from bistable import arcs, config, crosscheck, liberty, netlist, ngspice, thresholds
from bistable.crosscheck import CrosscheckError, Edge, Level

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxbp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
GATE = "sky130_fd_sc_hd__dlclkp_2"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_4"
SCAN = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
CI_LIBRARY = ROOT / "build" / "lib" / "ci" / "bistable_ci.lib"
RESET_MEASURED = crosscheck.MEASURED + crosscheck.RESET_LATER


def store(tmp_path, name, cell, setup_ns, hold_ns, index_1, index_2, transpose=False, grids=None):
    """A results store with flat constraint tables, written for the test; GRIDS may give each arc its own axes."""
    data = json.loads((CASES / "liberty" / "ff.json").read_text())
    data["cell"] = cell
    for arc in data["timing"]:
        if arc["kind"] != "constraint":
            continue
        value = setup_ns if arc["timing_type"] == "setup_rising" else hold_ns
        arc["variable_1"], arc["variable_2"] = "constrained_pin_transition", "related_pin_transition"
        if grids:
            index_1, index_2 = grids[arc["timing_type"]]
        arc["index_1"], arc["index_2"] = list(index_1), list(index_2)
        tables = {}
        for name_index, table in enumerate(("rise_constraint", "fall_constraint")):
            rows = [[value + 0.001 * name_index + 0.01 * i + 0.1 * j for j in range(len(index_2))]
                    for i in range(len(index_1))]
            tables[table] = rows
        if transpose:
            arc["variable_1"], arc["variable_2"] = arc["variable_2"], arc["variable_1"]
            arc["index_1"], arc["index_2"] = arc["index_2"], arc["index_1"]
            tables = {key: [list(column) for column in zip(*rows)] for key, rows in tables.items()}
        arc["tables"] = tables
        arc.pop("criteria", None)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return path


def written(tmp_path, **kwargs):
    header = thresholds.read_header(CASES / "header_derate05.lib")
    path = store(tmp_path, "store", **kwargs)
    out = tmp_path / "lib.lib"
    liberty.write_library([path], header, "test", out)
    return out


def reset_library(tmp_path, drop=None):
    """A written library of the reset flop store, each table's middle point its round value; DROP leaves out
    one constraint arc by timing type."""
    data = json.loads((CASES / "crosscheck" / "reset_flop.json").read_text())
    data["timing"] = [arc for arc in data["timing"] if arc["timing_type"] != drop]
    path = tmp_path / "reset_flop.json"
    path.write_text(json.dumps(data))
    out = tmp_path / "reset_flop.lib"
    liberty.write_library([path], thresholds.read_header(CASES / "header_derate05.lib"), "test", out)
    return out


def test_value_is_read_by_axis_name_in_either_order(tmp_path):
    for transpose in (False, True):
        folder = tmp_path / str(transpose)
        folder.mkdir()
        lib = written(folder, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                      index_1=[0.01, 0.5, 1.5], index_2=[0.02, 0.3], transpose=transpose)
        # constrained 0.5 is row 1, related 0.3 is column 1
        assert crosscheck.value_at(lib, "bistable_test_ff", "D", "setup_rising", "fall_constraint", 0.5, 0.3) \
            == pytest.approx(0.2 + 0.001 + 0.01 + 0.1)
        assert crosscheck.value_at(lib, "bistable_test_ff", "D", "hold_rising", "rise_constraint", 1.5, 0.02) \
            == pytest.approx(-0.1 + 0.02)


def test_missing_table_and_file_fail(tmp_path):
    lib = written(tmp_path, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                  index_1=[0.01, 0.5], index_2=[0.02, 0.3])
    with pytest.raises(CrosscheckError):
        crosscheck.value_at(lib, "bistable_test_ff", "D", "recovery_rising", "rise_constraint", 0.5, 0.3)
    with pytest.raises(CrosscheckError):
        crosscheck.value_at(tmp_path / "none.lib", "bistable_test_ff", "D", "setup_rising", "rise_constraint", 0.5, 0.3)


def test_middle_point_takes_the_middle_index_of_each_axis(tmp_path):
    for transpose in (False, True):
        folder = tmp_path / str(transpose)
        folder.mkdir()
        lib = written(folder, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                      index_1=[0.01, 0.5, 1.5], index_2=[0.02, 1.0], transpose=transpose)
        print(f"middle point, axes transposed {transpose}")
        assert crosscheck.middle_point(lib, "bistable_test_ff", "D", "setup_rising", "rise_constraint") \
            == pytest.approx((0.5, 1.0, 0.2 + 0.01 + 0.1))

    # a table of the four corners falls back to its last point
    lib = written(tmp_path, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                  index_1=[0.01, 1.5], index_2=[0.02, 1.0])
    assert crosscheck.middle_point(lib, "bistable_test_ff", "D", "hold_rising", "fall_constraint") \
        == pytest.approx((1.5, 1.0, -0.1 + 0.001 + 0.01 + 0.1))


def header():
    return thresholds.read_header(CASES / "header_derate05.lib").thresholds


# ramp = transition * 0.5 / 0.4, crossing at half the ramp for 50 % thresholds
def ramp_of(transition):
    return transition * 0.5 / 0.4


def crossings_of(points, level=0.9):
    """Times at which PWL points cross LEVEL, either way."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


def test_flop_stimulus_places_each_crossing_by_hand():
    t = header()
    made = crosscheck.stimulus("flop_both_outputs", "setup_rising", True, 100e-12, 0.4e-9, 0.2e-9, t, 1.8)
    data, clock = made.sources["D"], made.sources["CLK"]
    assert data[-1][0] - data[-2][0] == pytest.approx(ramp_of(0.4e-9))
    assert crossings_of(data) == pytest.approx([crosscheck.MEASURED - 100e-12])
    assert crossings_of(clock)[-1] == pytest.approx(crosscheck.MEASURED)
    assert clock[-1][0] - clock[-2][0] == pytest.approx(ramp_of(0.2e-9))
    assert made.checks == (Edge("Q", True, crosscheck.MEASURED),)

    # hold parks D on the old value before the clock and moves it after; no offset means no edge
    made = crosscheck.stimulus("flop_both_outputs", "hold_rising", False, 50e-12, 0.4e-9, 0.2e-9, t, 1.8)
    assert made.sources["D"][0][1] == 0.0
    assert crossings_of(made.sources["D"])[-1] == pytest.approx(crosscheck.MEASURED + 50e-12)
    assert made.checks == (Edge("Q", True, crosscheck.MEASURED),)
    made = crosscheck.stimulus("flop_both_outputs", "hold_rising", False, None, 0.4e-9, 0.2e-9, t, 1.8)
    assert len(crossings_of(made.sources["D"])) == 1
    with pytest.raises(CrosscheckError):
        crosscheck.stimulus("flop_both_outputs", "setup_rising", True, 7e-9, 0.4e-9, 0.2e-9, t, 1.8)


def test_latch_stimulus_places_each_crossing_by_hand():
    t = header()
    print("latch setup: D moves while GATE is open, and Q must follow D")
    made = crosscheck.stimulus("latch_high", "setup_falling", False, 120e-12, 0.4e-9, 0.2e-9, t, 1.8)
    gate, data = made.sources["GATE"], made.sources["D"]
    assert len(crossings_of(gate)) == 2 and crossings_of(gate)[-1] == pytest.approx(crosscheck.MEASURED)
    assert gate[-1] == (pytest.approx(crosscheck.MEASURED + 0.5 * ramp_of(0.2e-9)), 0.0)
    assert data[0][1] == 1.8 and crossings_of(data) == pytest.approx([crosscheck.MEASURED - 120e-12])
    assert made.checks == (Edge("Q", False, pytest.approx(crosscheck.MEASURED - 120e-12)),)

    print("latch hold: a GATE pulse stores the new value, GATE opens on the old one, D moves after it closes")
    made = crosscheck.stimulus("latch_high", "hold_falling", True, 30e-12, 0.4e-9, 0.2e-9, t, 1.8)
    gate, data = made.sources["GATE"], made.sources["D"]
    assert len(crossings_of(gate)) == 4 and crossings_of(gate)[-1] == pytest.approx(crosscheck.MEASURED)
    assert data[0][1] == 1.8 and crossings_of(data)[-1] == pytest.approx(crosscheck.MEASURED + 30e-12)

    # Q is watched from the first of the GATE fall and the D edge, here the slower D edge
    start = crosscheck.MEASURED + 30e-12 - 0.5 * ramp_of(0.4e-9)
    assert made.checks == (Level("Q", False, pytest.approx(start)),)


def test_reset_flop_stimulus_places_each_crossing_by_hand():
    t = header()
    # RESET_B falls with the constrained transition as well, 0.4 ns here
    fall = crosscheck.OLD_EDGE + 0.5 * ramp_of(0.4e-9)

    print("recovery: a clocked 1 on Q, RESET_B low, then RESET_B rises 60 ps before CLK")
    made = crosscheck.stimulus("flop_reset", "recovery_rising", True, 60e-12, 0.4e-9, 0.2e-9, t, 1.8)
    clock, reset = made.sources["CLK"], made.sources["RESET_B"]
    assert crossings_of(clock) == pytest.approx([crosscheck.PRESET_RISE + 0.5 * ramp_of(crosscheck.FAST),
                                                 crosscheck.PRESET_FALL + 0.5 * ramp_of(crosscheck.FAST),
                                                 RESET_MEASURED])
    assert clock[-1][0] - clock[-2][0] == pytest.approx(ramp_of(0.2e-9))
    assert reset[0] == (0.0, 1.8)
    assert crossings_of(reset) == pytest.approx([fall, RESET_MEASURED - 60e-12])
    assert reset[-1][0] - reset[-2][0] == pytest.approx(ramp_of(0.4e-9))
    assert made.sources["D"] == [(0.0, 1.8), (made.end, 1.8)]
    assert made.checks == (Edge("Q", True, RESET_MEASURED),)

    print("removal: RESET_B rises 300 ps after CLK, and Q must stay low from the first of the two ramps")
    made = crosscheck.stimulus("flop_reset", "removal_rising", True, 300e-12, 0.4e-9, 0.2e-9, t, 1.8)
    clock, reset = made.sources["CLK"], made.sources["RESET_B"]
    assert crossings_of(clock)[-1] == pytest.approx(RESET_MEASURED)
    assert crossings_of(reset) == pytest.approx([fall, RESET_MEASURED + 300e-12])
    clock_start = RESET_MEASURED - 0.5 * ramp_of(0.2e-9)
    assert made.checks == (Level("Q", False, pytest.approx(clock_start)),)
    assert made.end >= RESET_MEASURED + 300e-12 + 0.5 * ramp_of(0.4e-9) + crosscheck.SETTLE

    # a removal before CLK starts the watch at the RESET_B ramp
    made = crosscheck.stimulus("flop_reset", "removal_rising", True, -300e-12, 0.4e-9, 0.2e-9, t, 1.8)
    start = RESET_MEASURED - 300e-12 - 0.5 * ramp_of(0.4e-9)
    assert made.checks == (Level("Q", False, pytest.approx(start)),)


def test_reset_flop_d_instances_hold_reset_b_high():
    t = header()
    for timing_type in ("setup_rising", "hold_rising"):
        plain = crosscheck.stimulus("flop_both_outputs", timing_type, False, 80e-12, 0.4e-9, 0.2e-9, t, 1.8)
        made = crosscheck.stimulus("flop_reset", timing_type, False, 80e-12, 0.4e-9, 0.2e-9, t, 1.8)
        print(f"{timing_type}: {made.checks}")
        assert made.sources["CLK"] == plain.sources["CLK"] and made.sources["D"] == plain.sources["D"]
        assert made.sources["RESET_B"] == [(0.0, 1.8), (made.end, 1.8)]
        assert made.checks == plain.checks and made.end == plain.end


def test_reset_stimulus_is_refused_where_it_cannot_hold():
    t = header()
    with pytest.raises(CrosscheckError, match="RESET_B rising only"):
        crosscheck.stimulus("flop_reset", "recovery_rising", False, 60e-12, 0.4e-9, 0.2e-9, t, 1.8)
    with pytest.raises(CrosscheckError, match="RESET_B rising only"):
        crosscheck.stimulus("flop_both_outputs", "removal_rising", True, 60e-12, 0.4e-9, 0.2e-9, t, 1.8)

    # RESET_B must stay low RESET_HELD after its fall, whose ramp is the constrained one; the rising ramp of
    # 0.4 ns starts 0.25 ns before its crossing
    fall_end = crosscheck.OLD_EDGE + ramp_of(0.4e-9)
    limit = RESET_MEASURED - (fall_end + crosscheck.RESET_HELD + 0.5 * ramp_of(0.4e-9))
    print(f"largest recovery that leaves RESET_B low long enough: {limit * 1e12:.1f} ps")
    crosscheck.stimulus("flop_reset", "recovery_rising", True, limit - 1e-12, 0.4e-9, 0.2e-9, t, 1.8)
    with pytest.raises(CrosscheckError, match="less than the 1000 ps"):
        crosscheck.stimulus("flop_reset", "recovery_rising", True, limit + 1e-12, 0.4e-9, 0.2e-9, t, 1.8)


def test_recovery_instance_judged_by_hand():
    # Q low after the reset, rising 0.1 ns into its ramp; the reference 0.4 ns allows 0.44 ns
    checks = crosscheck.stimulus("flop_reset", "recovery_rising", True, -200e-12, 0.4e-9, 0.4e-9, header(),
                                 1.8).checks
    launch = RESET_MEASURED * 1e9
    for start, passes in ((launch + 0.3395, True), (launch + 0.3405, False)):
        points = [(0, 1.8), (1.0, 1.8), (1.2, 0), (start, 0), (start + 0.2, 1.8), (10, 1.8)]
        passed, delays, notes = judged(checks, points, [0.4e-9])
        print(f"Q starts rising {start - launch:.4f} ns after CLK: {notes}")
        assert passed is passes

    # a reset that never pulled Q low leaves no edge to time
    passed, delays, notes = judged(checks, [(0, 1.8), (10, 1.8)], [0.4e-9])
    assert not passed and delays == [None] and "made no rise" in notes[0]


def test_margin_just_either_side_of_40_ps():
    # 5 % of 40 ps is the 2 ps floor
    assert crosscheck.margin_of(39.9e-12) == pytest.approx(2e-12)
    assert crosscheck.margin_of(-39.9e-12) == pytest.approx(2e-12)
    assert crosscheck.margin_of(40.1e-12) == pytest.approx(2.005e-12)
    assert crosscheck.margin_of(-558.1e-12) == pytest.approx(27.905e-12)


def test_reset_flop_cases_take_the_tables_each_arc_has(tmp_path):
    t = header()
    lib = reset_library(tmp_path)
    cases = crosscheck.cases_of(arcs.cell_spec(RESET_FLOP), lib, t, 1.8)
    found = [(case["arc"].timing_type, case["table"], case["label"]) for case in cases]
    for case in cases:
        offset = "no edge" if case["offset"] is None else f"{case['offset'] * 1e12:.1f} ps"
        print(f"{case['arc'].timing_type} {case['table']} {case['label']} at {offset}")
    assert found == [
        ("setup_rising", "rise_constraint", "reference"), ("setup_rising", "rise_constraint", "inside"),
        ("setup_rising", "rise_constraint", "outside"), ("setup_rising", "fall_constraint", "reference"),
        ("setup_rising", "fall_constraint", "inside"), ("setup_rising", "fall_constraint", "outside"),
        ("hold_rising", "rise_constraint", "reference"), ("hold_rising", "rise_constraint", "inside"),
        ("hold_rising", "rise_constraint", "outside"), ("hold_rising", "fall_constraint", "reference"),
        ("hold_rising", "fall_constraint", "inside"), ("hold_rising", "fall_constraint", "outside"),
        ("recovery_rising", "rise_constraint", "reference"), ("recovery_rising", "rise_constraint", "inside"),
        ("recovery_rising", "rise_constraint", "outside"),
        ("removal_rising", "rise_constraint", "inside"), ("removal_rising", "rise_constraint", "outside"),
    ]

    # recovery is placed as setup is, with a far release for its reference; removal as hold is
    by_key = {key: case for key, case in zip(found, cases)}
    recovery = {label: by_key[("recovery_rising", "rise_constraint", label)]
                for label in ("reference", "inside", "outside")}
    assert recovery["reference"]["offset"] == crosscheck.FAR_SETUP
    assert recovery["inside"]["offset"] == pytest.approx(-211.7e-12 + 10.585e-12)
    assert recovery["outside"]["offset"] == pytest.approx(-211.7e-12 - 10.585e-12)
    assert (recovery["inside"]["constrained"], recovery["inside"]["related"]) == (0.5, 0.5)
    assert crossings_of(recovery["inside"]["stimulus"].sources["RESET_B"])[-1] == \
        pytest.approx(RESET_MEASURED + 201.115e-12)
    removal = by_key[("removal_rising", "rise_constraint", "outside")]
    assert removal["offset"] == pytest.approx(558.1e-12 - 27.905e-12)
    assert crossings_of(removal["stimulus"].sources["RESET_B"])[-1] == \
        pytest.approx(RESET_MEASURED + 530.195e-12)
    assert isinstance(removal["stimulus"].checks[0], Level)


def test_reset_flop_cases_fail_on_a_missing_or_garbled_table(tmp_path):
    t = header()
    spec = arcs.cell_spec(RESET_FLOP)
    for drop in ("recovery_rising", "removal_rising"):
        folder = tmp_path / drop
        folder.mkdir()
        with pytest.raises(CrosscheckError, match=f"no {drop} rise_constraint"):
            crosscheck.cases_of(spec, reset_library(folder, drop=drop), t, 1.8)

    # a recovery written as a fall table is not a recovery at all
    text = reset_library(tmp_path).read_text()
    start = text.index('timing_type : "recovery_rising"')
    moved = tmp_path / "moved.lib"
    moved.write_text(text[:start] + text[start:].replace("rise_constraint (", "fall_constraint (", 1))
    with pytest.raises(CrosscheckError, match="recovery_rising has 0 rise_constraint tables"):
        crosscheck.cases_of(spec, moved, t, 1.8)

    # a library cut short does not parse
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(CrosscheckError, match="cannot be read"):
        crosscheck.cases_of(spec, garbled, t, 1.8)


@pytest.mark.parametrize("timing_type, rising, passes", [
    ("setup_rising", True, True), ("setup_rising", False, False),
    ("hold_rising", True, False), ("hold_rising", False, True)])
def test_clock_gate_stimulus_passes_or_blocks_the_pulse(timing_type, rising, passes):
    t = header()
    made = crosscheck.stimulus("clock_gate", timing_type, rising, 40e-12, 0.4e-9, 0.2e-9, t, 1.8)
    clock, gate = made.sources["CLK"], made.sources["GATE"]
    rise, fall = crossings_of(clock)
    assert rise == pytest.approx(crosscheck.MEASURED)
    assert fall == pytest.approx(rise + ramp_of(0.2e-9) + crosscheck.CLOCK_HIGH)
    sign = -1 if timing_type.startswith("setup") else 1
    assert crossings_of(gate)[-1] == pytest.approx(crosscheck.MEASURED + sign * 40e-12)
    print(f"{timing_type} {'rise' if rising else 'fall'}: {made.checks}")
    if passes:
        assert made.checks == (Edge("GCLK", True, crosscheck.MEASURED, until=pytest.approx(fall)),
                               Edge("GCLK", False, pytest.approx(fall)))
    else:
        assert made.checks == (Level("GCLK", False, pytest.approx(clock[1][0])),)
    assert made.end >= fall + 0.5 * ramp_of(0.2e-9) + crosscheck.SETTLE


# a CLK fall a whole number of steps long, as in the delay probes that aborted


def deck_times(text):
    """PWL times of every source of a deck, by source name, and the tmax of its transient."""
    sources = {name: [float(word) for word in body.split()[0::2]]
               for name, body in re.findall(r"^(v\w+) \w+ 0 pwl\(([^)]*)\)", text, re.MULTILINE)}
    tran = re.search(r"^\.tran \S+ \S+ 0 (\S+)$", text, re.MULTILINE)
    assert tran, "the deck has no .tran line with a tmax"
    return sources, float(tran.group(1))


@pytest.mark.ngspice
def test_clock_gate_deck_with_a_whole_step_clk_fall_runs_through(tmp_path):
    run = config.load(ROOT / "configs" / "ci.toml")
    header = thresholds.read_header(run.corner.liberty_header)
    fall = crosscheck.ramp(header.thresholds, 1.5e-9, False)
    assert fall == pytest.approx(2.5e-9, rel=1e-12)

    # write the clock gate with 1.5 ns at the middle of the related axis
    data = json.loads((CASES / "liberty" / "clock_gate.json").read_text())
    data["cell"] = GATE
    for arc in data["timing"]:
        if arc["kind"] == "constraint":
            arc["index_2"] = [0.015, 1.5]
    path = tmp_path / "clock_gate.json"
    path.write_text(json.dumps(data))
    lib = liberty.write_library([path], header, "slow_clock", tmp_path / "slow_clock.lib")
    assert crosscheck.middle_point(lib, GATE, "GATE", "setup_rising", "rise_constraint")[1] == 1.5

    # build the decks with the cross-check's own code
    cell_netlist = netlist.extract(run.corner.kit_root, GATE, tmp_path / "netlists")
    prepared = crosscheck._prepare(run, GATE, tmp_path / "work", lib, cell_netlist.parent, header, print,
                                   None, None)
    assert prepared["decks"]

    for job in prepared["decks"]:
        sources, tmax = deck_times(job["text"])
        assert tmax == pytest.approx(run.options.tmax, rel=1e-12)
        assert "num_threads=1" in job["text"]
        breakpoints = sorted({time for times in sources.values() for time in times})

        # check every CLK fall from the deck's own times before anything runs
        clocks = {name: times for name, times in sources.items() if name.startswith("vclk")}
        assert len(clocks) == len(job["cases"])
        falls = set()
        for name, times in clocks.items():
            start, end = times[-2], times[-1]
            falls.add((start, end))
            assert end - start == pytest.approx(fall, abs=1e-18), f"{name}: CLK falls from {start} s to {end} s"
            previous = breakpoints[breakpoints.index(end) - 1]
            steps = (end - previous) / tmax
            assert previous == start, f"{name}: a breakpoint at {previous} s lies inside the CLK fall"
            assert steps >= 1 and abs(steps - round(steps)) < 1e-6, f"{name}: CLK fall of {steps} steps"
            print(f"{job['name']} {name}: CLK falls from {start * 1e9:g} ns to {end * 1e9:g} ns, "
                  f"{steps:.9f} steps of {tmax * 1e12:g} ps, no breakpoint between")

        # run the deck as the cross-check runs it
        waves = ngspice.run(job["text"], prepared["folder"], job["name"], job["saves"], job["stop"],
                            timeout=crosscheck.DECK_TIMEOUT)
        time = waves["time"]
        print(f"{job['name']}: ran to {time[-1] * 1e9:g} ns in {len(time)} points")
        for start, end in sorted(falls):
            landed = int(np.searchsorted(time, end - 0.5e-15))
            print(f"{job['name']}: the step into {end * 1e9:g} ns went from {time[landed - 1] * 1e9:.6f} ns "
                  f"to {time[landed] * 1e9:.6f} ns")
            assert time[-1] >= end


# judging waveforms by hand

LIMITS = crosscheck.Limits(vdd=1.8, output_rise=0.9, output_fall=0.9, pushout=1.1, glitch=0.18)
END = 10e-9


def judged(checks, points, references=None):
    """Judge a Q built from PWL points (ns, V), sampled every 1 ps."""
    time = np.arange(0, END + 0.5e-12, 1e-12)
    values = np.interp(time, [p[0] * 1e-9 for p in points], [p[1] for p in points])
    return crosscheck.judge(checks, time, {"Q": values}, END, LIMITS, references)


def test_edge_delay_just_either_side_of_p():
    # Q crosses 0.9 V 0.1 ns after its ramp starts; the reference 0.4 ns gives a limit of 0.44 ns
    check = (Edge("Q", True, 2e-9),)
    for start, passes in ((2.3395, True), (2.3405, False)):
        passed, delays, notes = judged(check, [(0, 0), (start, 0), (start + 0.2, 1.8), (10, 1.8)], [0.4e-9])
        print(f"Q starts at {start} ns: {notes}")
        assert passed is passes
        assert delays[0] == pytest.approx((start + 0.1 - 2) * 1e-9, abs=1e-15)
    passed, delays, _ = judged(check, [(0, 0), (10, 0)], [0.4e-9])
    assert not passed and delays == [None]


def test_edge_fall_delay_just_either_side_of_p():
    check = (Edge("Q", False, 2e-9),)
    assert judged(check, [(0, 1.8), (2.3395, 1.8), (2.5395, 0), (10, 0)], [0.4e-9])[0] is True
    assert judged(check, [(0, 1.8), (2.3405, 1.8), (2.5405, 0), (10, 0)], [0.4e-9])[0] is False


def test_edge_must_reach_and_keep_its_rail_within_g():
    check = (Edge("Q", True, 2e-9),)

    # the glitch limit lies at 1.62 V: Q stops just short of it, or comes back past it after settling
    for top, passes in ((1.621, True), (1.619, False)):
        assert judged(check, [(0, 0), (2.1, 0), (2.3, top), (10, top)])[0] is passes
    for dip, passes in ((1.621, True), (1.619, False)):
        points = [(0, 0), (2.1, 0), (2.3, 1.8), (5, 1.8), (5.1, dip), (5.2, 1.8), (10, 1.8)]
        passed, _, notes = judged(check, points)
        print(f"dip to {dip} V: {notes}")
        assert passed is passes


def test_clock_gate_pulse_must_settle_before_clk_falls():
    # the rise is held only until the CLK fall, which launches the fall edge
    checks = (Edge("Q", True, 2e-9, until=4e-9), Edge("Q", False, 4e-9))
    whole = [(0, 0), (2.1, 0), (2.3, 1.8), (4.1, 1.8), (4.3, 0), (10, 0)]
    passed, delays, _ = judged(checks, whole, [0.2e-9, 0.2e-9])
    assert passed and delays == [pytest.approx(0.2e-9), pytest.approx(0.2e-9)]

    # the rise comes within G only after CLK has fallen, so the pulse is clipped
    for late, passes in ((3.99, True), (4.01, False)):
        points = [(0, 0), (2.1, 0), (2.3, 1.5), (late, 1.61), (late + 0.02, 1.8), (4.1, 1.8), (4.3, 0), (10, 0)]
        passed, _, notes = judged(checks, points)
        print(f"GCLK within G at {late + 0.001} ns: {notes}")
        assert passed is passes

    # a late fall past P fails on its own
    late = [(0, 0), (2.1, 0), (2.3, 1.8), (4.135, 1.8), (4.335, 0), (10, 0)]
    passed, delays, notes = judged(checks, late, [0.2e-9, 0.21e-9])
    assert not passed and delays[1] == pytest.approx(0.235e-9, abs=1e-15) and "past P" in notes[1]


@pytest.mark.parametrize("high, worst, passes", [
    (False, 0.179, True), (False, 0.181, False), (True, 1.621, True), (True, 1.619, False)])
def test_level_just_either_side_of_g(high, worst, passes):
    rail = 1.8 if high else 0.0
    points = [(0, rail), (5, rail), (5.1, worst), (5.2, rail), (10, rail)]
    passed, delays, notes = judged((Level("Q", high, 3e-9),), points)
    print(f"held {'high' if high else 'low'} with a glitch to {worst} V: {notes}")
    assert passed is passes and delays == [None]

    # the same glitch before the start does not count
    assert judged((Level("Q", high, 5.3e-9),), points)[0] is True


def test_an_unexpected_outcome_fails_the_report():
    run = config.load("configs/ci.toml")
    rows = [{"cell": LATCH, "pin": "D", "related_pin": "GATE", "timing_type": "setup_falling",
             "table": "rise_constraint", "written_ps": 100.0, "constrained_ns": 1.5, "related_ns": 1.5,
             "offset_ps": 95.0, "label": "outside", "delays_ps": [400.0], "notes": ["Q rise 400.0 ps"],
             "passed": True, "as_expected": False}]
    good = copy.deepcopy(rows)
    good[0].update(passed=False, as_expected=True)
    lines = []
    assert crosscheck._report(rows, run, None, lines.append)["passed"] is False
    assert "UNEXPECTED" in lines[0] and lines[0].endswith("crosscheck: FAIL")
    assert crosscheck._report(good, run, None, lambda text: None)["passed"] is True
    with pytest.raises(CrosscheckError):
        crosscheck._report([], run, None, lambda text: None)


@pytest.mark.ngspice
@pytest.mark.slow
def test_setup_values_far_too_large_fail(tmp_path):
    run = config.load("configs/ci.toml")
    grids = {name: (run.grid(CELL, name)["constrained"], run.grid(CELL, name)["related"])
             for name in ("setup_rising", "hold_rising")}
    path = netlist.extract(run.corner.kit_root, CELL, tmp_path / "netlists")
    header = thresholds.read_header(run.corner.liberty_header)

    # every setup 0.45 ns and every hold 0.3 ns: both far above what the cell needs
    results = store(tmp_path, "store", cell=CELL, setup_ns=0.45, hold_ns=0.3,
                    index_1=None, index_2=None, grids=grids)
    lib = tmp_path / "wrong.lib"
    liberty.write_library([results], header, "wrong", lib)
    result = crosscheck.run(run, lib, netlist_dir=path.parent, work_dir=tmp_path / "work", cells=[CELL])
    assert result["passed"] is False
    assert any(row.get("label") == "outside" and row["passed"] for row in result["rows"])


EXCHANGES = {
    "setup_hold": ('timing_type : "setup_', 'timing_type : "hold_'),
    "recovery_removal": ('timing_type : "recovery_', 'timing_type : "removal_'),
    "edges": ("rise_constraint (", "fall_constraint ("),
}


def negated(match):
    number = match.group(0)
    return number[1:] if number.startswith("-") else "-" + number


def planted(piece, swap):
    """One timing group of a written cell, and what follows it up to the next group, with the swap planted."""
    if swap == "negate_reset":
        if not re.search(r'timing_type : "(recovery|removal)_', piece):
            return piece
        return re.sub(r"values \((.*?)\);",
                      lambda match: re.sub(r"-?\d+(\.\d*)?(e[-+]?\d+)?", negated, match.group(0)), piece,
                      flags=re.DOTALL)
    one, other = EXCHANGES[swap]

    # a group with a rise table only keeps it, so that the copy still has every table it had
    if swap == "edges" and not (one in piece and other in piece):
        return piece
    return piece.replace(one, "\0").replace(other, one).replace("\0", other)


def swapped(text, cells, swap):
    """A copy of a written library with one planted swap in CELLS: setup with hold, recovery with removal, the
    rise with the fall table of every group that has both, or the recovery and removal values negated."""
    starts = [match.start() for match in re.finditer(r'^\s*cell \("', text, re.MULTILINE)] + [len(text)]
    pieces = [text[:starts[0]]]
    for begin, end in zip(starts, starts[1:]):
        block = text[begin:end]
        if re.match(r'\s*cell \("([^"]+)"', block).group(1) in cells:
            groups = re.split(r"(?=^\s*timing \(\) \{)", block, flags=re.MULTILINE)
            block = "".join(planted(group, swap) for group in groups)
        pieces.append(block)
    return "".join(pieces)


def test_swap_copy_by_hand():
    text = ('cell ("a") {\n timing () {\n timing_type : "setup_rising";\n rise_constraint (t) {\n'
            ' fall_constraint (t) {\n}\n timing () {\n timing_type : "recovery_rising";\n rise_constraint (t) {\n'
            ' values ("-0.2117, 0.5, 1e-3", \\\n "0, -2.5e-02, 0.1");\n}\n}\n'
            'cell ("b") {\n timing () {\n timing_type : "hold_rising";\n}\n timing () {\n'
            ' timing_type : "removal_rising";\n}\n}\n')
    print("setup with hold, and recovery with removal, only in the cells named")
    assert swapped(text, {"a"}, "setup_hold") == text.replace("setup_rising", "hold_rising", 1)
    assert swapped(text, {"b"}, "setup_hold") == text.replace('"hold_rising', '"setup_rising')
    assert swapped(text, {"a"}, "recovery_removal") == text.replace("recovery_rising", "removal_rising", 1)
    assert swapped(text, {"b"}, "recovery_removal") == text.replace('"removal_rising', '"recovery_rising')

    print("rise with fall only in a group that has both, so the recovery group keeps its rise table")
    edges = swapped(text, {"a", "b"}, "edges")
    first, second = edges.split('timing_type : "recovery_rising"')
    assert first.index("fall_constraint") < first.index("rise_constraint")
    assert "rise_constraint" in second and "fall_constraint" not in second

    print("recovery and removal values negated, every other number kept")
    negated_text = swapped(text, {"a", "b"}, "negate_reset")
    assert 'values ("0.2117, -0.5, -1e-3", \\\n "-0, 2.5e-02, -0.1");' in negated_text
    assert negated_text.replace("0.2117, -0.5, -1e-3", "-0.2117, 0.5, 1e-3").replace(
        "-0, 2.5e-02, -0.1", "0, -2.5e-02, 0.1") == text
    assert swapped(text, {"b"}, "negate_reset") == text


def test_swaps_on_a_written_reset_flop_by_hand(tmp_path):
    lib = reset_library(tmp_path)
    text = lib.read_text()
    spec = arcs.cell_spec(RESET_FLOP)
    t = header()

    # recovery and removal trade their middle values
    copy_path = tmp_path / "recovery_removal.lib"
    copy_path.write_text(swapped(text, {RESET_FLOP}, "recovery_removal"))
    assert crosscheck.middle_point(copy_path, RESET_FLOP, "RESET_B", "recovery_rising", "rise_constraint")[2] \
        == pytest.approx(0.5581)
    assert crosscheck.middle_point(copy_path, RESET_FLOP, "RESET_B", "removal_rising", "rise_constraint")[2] \
        == pytest.approx(-0.2117)

    # negated values, with the D tables as written
    copy_path.write_text(swapped(text, {RESET_FLOP}, "negate_reset"))
    assert crosscheck.middle_point(copy_path, RESET_FLOP, "RESET_B", "recovery_rising", "rise_constraint")[2] \
        == pytest.approx(0.2117)
    assert crosscheck.middle_point(copy_path, RESET_FLOP, "RESET_B", "removal_rising", "rise_constraint")[2] \
        == pytest.approx(-0.5581)
    assert crosscheck.middle_point(copy_path, RESET_FLOP, "D", "hold_rising", "fall_constraint")[2] \
        == pytest.approx(-0.13)

    # the edges swap leaves the rise-only tables where they are, so the copy can still be checked
    copy_path.write_text(swapped(text, {RESET_FLOP}, "edges"))
    assert crosscheck.middle_point(copy_path, RESET_FLOP, "D", "setup_rising", "rise_constraint")[2] \
        == pytest.approx(0.222)
    print(f"edges swapped: {len(crosscheck.cases_of(spec, copy_path, t, 1.8))} cases")


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("swap", ["setup_hold", "edges", "recovery_removal", "negate_reset"])
def test_planted_swap_in_a_copy_fails(tmp_path, swap):
    run = config.load("configs/ci.toml")
    assert CI_LIBRARY.is_file(), f"{CI_LIBRARY} is missing; `make test` writes it first"
    text = CI_LIBRARY.read_text()

    # the reset swaps touch the reset flop alone
    reset_only = swap in ("recovery_removal", "negate_reset")
    cells = [RESET_FLOP] if reset_only else list(run.cells)
    copy_path = tmp_path / f"swapped_{swap}.lib"
    copy_path.write_text(swapped(text, set(cells), swap))
    changed = copy_path.read_text() != text
    assert changed, f"{swap}: nothing to swap in {', '.join(cells)} of {CI_LIBRARY}"

    # every cell must show an unexpected outcome, a reset flop in its recovery or removal rows
    print(f"cross-check a copy of {CI_LIBRARY} with {swap} swapped in {', '.join(cells)}")
    result = crosscheck.run(run, copy_path, netlist_dir=ROOT / "build" / "netlists", work_dir=tmp_path / "work",
                            cells=cells)
    assert result["passed"] is False
    for cell in cells:
        rows = [row for row in result["rows"] if row["cell"] == cell and "timing_type" in row]
        if reset_only:
            rows = [row for row in rows if row["timing_type"] in ("recovery_rising", "removal_rising")]
        assert any(not row["as_expected"] for row in rows), f"{cell}: the planted {swap} swap went unnoticed"


def test_capacitance_bound_just_either_side():
    assert crosscheck.capacitance_row(CELL, "D", 1.049e-3, 1.0e-3)["as_expected"] is True
    assert crosscheck.capacitance_row(CELL, "D", 1.051e-3, 1.0e-3)["as_expected"] is False
    assert crosscheck.capacitance_row(CELL, "D", 0.949e-3, 1.0e-3)["as_expected"] is False
    with pytest.raises(CrosscheckError):
        crosscheck.capacitance_row(CELL, "D", 1.0e-3, 0.0)


def test_capacitance_instance_drives_every_other_input():
    ports = list(arcs.cell_spec(RESET_FLOP).ports)
    inputs = ("CLK", "D", "RESET_B")
    lines, _ = crosscheck.capacitance_lines(0, RESET_FLOP, ports, "RESET_B", {"CLK": 1.0, "D": 0.0}, 1.8, inputs)
    assert lines[0] == f"xc0 vdd 0 cp0 0 0 vdd vdd cfloat0_q {RESET_FLOP}"

    # a side state that leaves RESET_B floating, or that names the charged pin, is refused
    with pytest.raises(CrosscheckError, match=r"leaves \['RESET_B'\] undriven"):
        crosscheck.capacitance_lines(0, RESET_FLOP, ports, "D", {"CLK": 1.0}, 1.8, inputs)
    with pytest.raises(CrosscheckError, match=r"names \['D'\]"):
        crosscheck.capacitance_lines(0, RESET_FLOP, ports, "D", {"CLK": 1.0, "RESET_B": 1.0, "D": 0.0}, 1.8, inputs)

    # every side state of every kind drives every other input
    for name in arcs.CELL_KINDS:
        spec = arcs.cell_spec(name)
        for pin, states in spec.capacitance_states.items():
            for state in states:
                crosscheck.capacitance_lines(0, name, list(spec.ports), pin, state, 1.8, spec.inputs)
        print(f"{name}: {sum(len(states) for states in spec.capacitance_states.values())} side states")


def test_largest_charge_in_either_order():
    cases = [("RESET_B", {"CLK": 0.0}), ("D", {"CLK": 0.0}), ("RESET_B", {"CLK": 1.0})]
    # 3.6 fC and 3.78 fC average over rise and fall at 1.8 V: 2.0 fF and 2.1 fF
    low, high = {"qrise": 3.6e-15, "qfall": -3.6e-15}, {"qrise": 3.7e-15, "qfall": -3.86e-15}
    for first, second in ((low, high), (high, low)):
        measured = {f"{name}0": value for name, value in first.items()}
        measured.update({f"{name}2": value for name, value in second.items()})
        measured.update(qrise1=9e-15, qfall1=-9e-15)
        assert crosscheck.largest_charge(RESET_FLOP, "RESET_B", cases, measured, 1.8) == pytest.approx(2.1e-3)
    del measured["qfall2"]
    with pytest.raises(CrosscheckError, match="missing from the log"):
        crosscheck.largest_charge(RESET_FLOP, "RESET_B", cases, measured, 1.8)
    with pytest.raises(CrosscheckError, match="no side state"):
        crosscheck.largest_charge(RESET_FLOP, "CLK", cases, measured, 1.8)


def test_written_capacitance_is_read_per_pin(tmp_path):
    lib = written(tmp_path, cell="bistable_test_ff", setup_ns=0.2, hold_ns=-0.1,
                  index_1=[0.01, 0.5], index_2=[0.02, 0.3])
    data = json.loads((CASES / "liberty" / "ff.json").read_text())
    expected = {pin["name"]: pin["capacitance"] for pin in data["pins"] if pin["direction"] == "input"}
    assert crosscheck.written_capacitance(lib, "bistable_test_ff") == pytest.approx(expected)
    with pytest.raises(CrosscheckError):
        crosscheck.written_capacitance(lib, "no_such_cell")


# instances of the cross-check deck


PORTS = "CLK D VGND VNB VPB VPWR Q Q_N".split()


def test_instance_takes_the_cell_port_order():
    points = [(0, 0), (1e-9, 1.8)]
    sources = {"CLK": points, "D": points}
    lines = crosscheck.instance_lines(4, CELL, PORTS, sources, ("Q", "Q_N"), 2e-15)
    assert lines[0] == f"x4 clk4 d4 0 0 vdd vdd q4 qn4 {CELL}"
    reordered = "D Q_N VPB CLK VGND Q VPWR VNB".split()
    lines = crosscheck.instance_lines(4, CELL, reordered, sources, ("Q", "Q_N"), 2e-15)
    assert lines[0] == f"x4 d4 qn4 vdd clk4 0 q4 vdd 0 {CELL}"
    assert lines[1] == "vclk4 clk4 0 pwl(0 0 1e-09 1.8)" and lines[2].startswith("vd4 d4 0 ")
    assert lines[3:] == ["cq4 q4 0 2e-15", "cqn4 qn4 0 2e-15"]

    # the clock gate's ports
    gate_ports = "CLK GATE VGND VNB VPB VPWR GCLK".split()
    lines = crosscheck.instance_lines(0, GATE, gate_ports, {"CLK": points, "GATE": points}, ("GCLK",), 2e-15)
    assert lines[0] == f"x0 clk0 gate0 0 0 vdd vdd gclk0 {GATE}"

    # the reset flop has Q alone, and every instance drives all three inputs
    spec = arcs.cell_spec(RESET_FLOP)
    for timing_type in ("setup_rising", "recovery_rising", "removal_rising"):
        made = crosscheck.stimulus("flop_reset", timing_type, True, 100e-12, 0.4e-9, 0.2e-9, header(), 1.8)
        lines = crosscheck.instance_lines(3, RESET_FLOP, list(spec.ports), made.sources, spec.outputs, 2e-15)
        print(f"{timing_type}: {lines[0]}")
        assert lines[0] == f"x3 clk3 d3 resetb3 0 0 vdd vdd q3 {RESET_FLOP}"
        assert sorted(line.split()[0] for line in lines[1:]) == ["cq3", "vclk3", "vd3", "vresetb3"]


def test_pwl_times_on_a_femtosecond_grid():
    assert crosscheck.pwl([(0, 0), (6.0000004e-9, 1.8), (12.3456789012e-9, 0)]) == \
        "pwl(0 0 6e-09 1.8 1.2345679e-08 0)"


def test_capacitance_instance_takes_the_cell_port_order():
    lines, _ = crosscheck.capacitance_lines(1, CELL, PORTS, "D", {"CLK": 1.0}, 1.8, ("CLK", "D"))
    assert lines[0] == f"xc1 vdd cp1 0 0 vdd vdd cfloat1_q cfloat1_q_n {CELL}"
    reordered = "Q VPWR CLK VNB Q_N D VGND VPB".split()
    lines, _ = crosscheck.capacitance_lines(1, CELL, reordered, "D", {"CLK": 0.0}, 1.8, ("CLK", "D"))
    assert lines[0] == f"xc1 cfloat1_q vdd 0 0 cfloat1_q_n cp1 0 vdd {CELL}"


def test_instance_on_a_cell_without_q_n_fails():
    ports = [port for port in PORTS if port != "Q_N"]
    sources = {"CLK": [(0, 0)], "D": [(0, 0)]}
    with pytest.raises(netlist.NetlistError, match=f"x0: {CELL} has no port Q_N"):
        crosscheck.instance_lines(0, CELL, ports, sources, ("Q", "Q_N"), 2e-15)
    with pytest.raises(netlist.NetlistError, match=f"x0: port SET_B of {CELL} is left unconnected"):
        crosscheck.instance_lines(0, CELL, PORTS + ["SET_B"], sources, ("Q", "Q_N"), 2e-15)


# scan and enable flops, each side state of SCE, SCD and DE at its own stored value

CASE_STORES = {SCAN: "scan_flop.json", ENABLE: "enable_flop.json"}
SELECT = {SCAN: "SCE", ENABLE: "DE"}


def order_library(tmp_path, cell, edit=None):
    """A written library of a case store and the store itself; EDIT may change the store's data first."""
    data = json.loads((CASES / "crosscheck" / CASE_STORES[cell]).read_text())
    if edit:
        edit(data)
    path = tmp_path / CASE_STORES[cell]
    path.write_text(json.dumps(data))
    out = tmp_path / f"{cell}.lib"
    liberty.write_library([path], thresholds.read_header(CASES / "header_derate05.lib"), "test", out)
    return out, data


def entry_of(data, pin, timing_type):
    return next(arc for arc in data["timing"] if arc.get("pin") == pin and arc["timing_type"] == timing_type)


def test_scan_flop_d_and_scd_instances_hold_the_other_inputs():
    t = header()
    print("D setup rise with SCE low and SCD at D's old level")
    made = crosscheck.stimulus("flop_scan", "setup_rising", True, 100e-12, 0.4e-9, 0.2e-9, t, 1.8, pin="D",
                               levels={"SCE": 0, "SCD": 0})
    assert crossings_of(made.sources["D"]) == pytest.approx([crosscheck.MEASURED - 100e-12])
    assert crossings_of(made.sources["CLK"])[-1] == pytest.approx(crosscheck.MEASURED)
    assert made.sources["SCE"] == [(0.0, 0.0), (made.end, 0.0)]
    assert made.sources["SCD"] == [(0.0, 0.0), (made.end, 0.0)]
    assert made.checks == (Edge("Q", True, crosscheck.MEASURED),)

    print("SCD hold fall with SCE high and D at SCD's old level: SCD parks high and falls 50 ps after CLK")
    made = crosscheck.stimulus("flop_scan", "hold_rising", False, 50e-12, 0.4e-9, 0.2e-9, t, 1.8, pin="SCD",
                               levels={"SCE": 1, "D": 1})
    assert made.sources["SCD"][0] == (0.0, 0.0)
    assert crossings_of(made.sources["SCD"]) == pytest.approx(
        [crosscheck.OLD_EDGE + 0.5 * ramp_of(crosscheck.FAST), crosscheck.MEASURED + 50e-12])
    assert made.sources["SCE"] == [(0.0, 1.8), (made.end, 1.8)] and made.sources["D"] == [(0.0, 1.8), (made.end, 1.8)]
    assert made.checks == (Edge("Q", True, crosscheck.MEASURED),)


@pytest.mark.parametrize("timing_type, rising, levels, q_rises", [
    ("setup_rising", True, {"D": 0, "SCD": 1}, True), ("setup_rising", True, {"D": 1, "SCD": 0}, False),
    ("setup_rising", False, {"D": 0, "SCD": 1}, False), ("setup_rising", False, {"D": 1, "SCD": 0}, True),
    ("hold_rising", True, {"D": 0, "SCD": 1}, False), ("hold_rising", True, {"D": 1, "SCD": 0}, True),
    ("hold_rising", False, {"D": 0, "SCD": 1}, True), ("hold_rising", False, {"D": 1, "SCD": 0}, False)])
def test_scan_flop_sce_orders_by_hand(timing_type, rising, levels, q_rises):
    # with D=0 SCD=1 Q follows SCE, with D=1 SCD=0 it follows SCE inverted
    t = header()
    setup = timing_type.startswith("setup")
    offset = 200e-12 if setup else -150e-12
    made = crosscheck.stimulus("flop_scan", timing_type, rising, offset, 0.4e-9, 0.2e-9, t, 1.8, pin="SCE",
                               levels=levels)
    sce = made.sources["SCE"]
    print(f"{timing_type} SCE {'rise' if rising else 'fall'} with {levels}: {made.checks}")
    expected = [crosscheck.MEASURED - offset if setup else crosscheck.MEASURED + offset]
    if not setup:
        expected.insert(0, crosscheck.OLD_EDGE + 0.5 * ramp_of(crosscheck.FAST))
    assert crossings_of(sce) == pytest.approx(expected)
    assert sce[-1][1] == (1.8 if rising else 0.0)
    for pin, level in levels.items():
        assert made.sources[pin] == [(0.0, 1.8 * level), (made.end, 1.8 * level)]
    assert made.checks == (Edge("Q", q_rises, crosscheck.MEASURED),)


def test_enable_flop_d_instance_holds_de_high():
    t = header()
    plain = crosscheck.stimulus("flop_both_outputs", "setup_rising", False, 80e-12, 0.4e-9, 0.2e-9, t, 1.8)
    made = crosscheck.stimulus("flop_enable", "setup_rising", False, 80e-12, 0.4e-9, 0.2e-9, t, 1.8, pin="D",
                               levels={"DE": 1})
    assert made.sources["CLK"] == plain.sources["CLK"] and made.sources["D"] == plain.sources["D"]
    assert made.sources["DE"] == [(0.0, 1.8), (made.end, 1.8)]
    assert made.checks == plain.checks


@pytest.mark.parametrize("timing_type, rising, high", [
    ("setup_rising", True, True), ("setup_rising", True, False), ("setup_rising", False, True),
    ("setup_rising", False, False), ("hold_rising", True, True), ("hold_rising", True, False),
    ("hold_rising", False, True), ("hold_rising", False, False)])
def test_enable_flop_de_orders_by_hand(timing_type, rising, high):
    t = header()
    setup = timing_type.startswith("setup")
    offset = 300e-12 if setup else -200e-12
    made = crosscheck.stimulus("flop_enable", timing_type, rising, offset, 0.4e-9, 0.2e-9, t, 1.8, pin="DE",
                               levels={"D": int(high)})
    clock, data, enable = made.sources["CLK"], made.sources["D"], made.sources["DE"]
    half_fast = 0.5 * ramp_of(crosscheck.FAST)

    # expect two pulses with DE high, D at its level for the first and opposite for the second
    print(f"{timing_type} DE {'rise' if rising else 'fall'} with D={int(high)}")
    assert crossings_of(clock) == pytest.approx([
        crosscheck.PRESET_RISE + half_fast, crosscheck.PRESET_FALL + half_fast,
        crosscheck.ENABLE_SECOND_RISE + half_fast, crosscheck.ENABLE_SECOND_FALL + half_fast,
        crosscheck.MEASURED])
    assert data[0] == (0.0, 1.8 * high) and data[-1][1] == 1.8 * high
    assert crossings_of(data) == pytest.approx([crosscheck.OLD_EDGE + half_fast,
                                                crosscheck.ENABLE_RESTORE + half_fast])

    # check that DE starts high and takes its old level after the second pulse
    edge = crosscheck.MEASURED - offset if setup else crosscheck.MEASURED + offset
    assert enable[0] == (0.0, 1.8)
    if rising:
        assert crossings_of(enable) == pytest.approx([crosscheck.ENABLE_RESTORE + half_fast, edge])
    else:
        assert crossings_of(enable) == pytest.approx([edge])

    # expect D on Q with DE high at the clock, and the opposite value kept with DE low
    if rising == setup:
        assert made.checks == (Edge("Q", high, crosscheck.MEASURED),)
    else:
        clock_start = crosscheck.MEASURED - 0.5 * ramp_of(0.2e-9)
        start = min(clock_start, edge - 0.5 * ramp_of(0.4e-9))
        assert made.checks == (Level("Q", not high, pytest.approx(start)),)


def test_side_levels_are_refused_where_they_cannot_hold():
    t = header()
    refused = [
        ("flop_scan", "D", {"SCE": 0}, "must hold each of"),
        ("flop_scan", "SCE", {"D": 0, "SCD": 1, "CLK": 0}, "must hold each of"),
        ("flop_scan", "SCE", {"D": 0, "SCD": 2}, "must hold each of"),
        ("flop_scan", "CLK", {"D": 0, "SCD": 1, "SCE": 0}, "not a data or select input"),
        ("flop_scan", "SCE", {"D": 1, "SCD": 1}, "does not move Q"),
        ("flop_scan", "D", {"SCE": 1, "SCD": 0}, "does not move Q"),
        ("flop_enable", "D", {"DE": 0}, "keeps Q"),
        ("flop_enable", "DE", {}, "must hold each of"),
        ("flop_both_outputs", "D", {"SCE": 0}, "must hold each of"),
    ]
    for kind, pin, levels, message in refused:
        print(f"{kind} {pin} with {levels}")
        with pytest.raises(CrosscheckError, match=message):
            crosscheck.stimulus(kind, "setup_rising", True, 100e-12, 0.4e-9, 0.2e-9, t, 1.8, pin=pin, levels=levels)


def test_scan_flop_cases_check_each_order_at_its_own_value(tmp_path):
    t = header()
    lib, data = order_library(tmp_path, SCAN)
    cases = crosscheck.cases_of(arcs.cell_spec(SCAN), lib, t, 1.8, data, "pushout")
    by_key = {(case["arc"].pin, case["arc"].timing_type, case["table"], case["side"], case["label"]): case
              for case in cases}
    assert len(by_key) == len(cases) == 60

    # place D at the written value, SCD at D's old level
    case = by_key[("D", "setup_rising", "fall_constraint", "SCE=0", "outside")]
    assert case["levels"] == {"SCE": 0, "SCD": 1} and not case["orders"]
    assert case["offset"] == pytest.approx(299e-12 - 14.95e-12)

    # place SCD at the stored value of each level of D, with the margin of that value
    for (timing_type, table, level), stored in {
            ("setup_rising", "rise_constraint", 0): 203e-12, ("setup_rising", "rise_constraint", 1): 204e-12,
            ("setup_rising", "fall_constraint", 0): 347e-12, ("setup_rising", "fall_constraint", 1): 345e-12,
            ("hold_rising", "rise_constraint", 0): -178e-12, ("hold_rising", "rise_constraint", 1): -173e-12,
            ("hold_rising", "fall_constraint", 0): -248e-12, ("hold_rising", "fall_constraint", 1): -266e-12}.items():
        side = f"SCE=1 D={level}"
        inside = by_key[("SCD", timing_type, table, side, "inside")]
        outside = by_key[("SCD", timing_type, table, side, "outside")]
        print(f"SCD {timing_type} {table} {side}: {inside['offset'] * 1e12:.2f} and {outside['offset'] * 1e12:.2f} ps")
        margin = max(0.05 * abs(stored), 2e-12)
        assert inside["offset"] == pytest.approx(stored + margin)
        assert outside["offset"] == pytest.approx(stored - margin)
        assert inside["levels"] == outside["levels"] == {"SCE": 1, "D": level} and inside["orders"]

    # place each SCE order at its stored value with the margin of that value
    for (timing_type, table, side), stored in {
            ("setup_rising", "rise_constraint", "D=0 SCD=1"): 203e-12,
            ("setup_rising", "rise_constraint", "D=1 SCD=0"): 251e-12,
            ("setup_rising", "fall_constraint", "D=0 SCD=1"): 316e-12,
            ("setup_rising", "fall_constraint", "D=1 SCD=0"): 287e-12,
            ("hold_rising", "rise_constraint", "D=0 SCD=1"): -166e-12,
            ("hold_rising", "rise_constraint", "D=1 SCD=0"): -157e-12,
            ("hold_rising", "fall_constraint", "D=0 SCD=1"): -188e-12,
            ("hold_rising", "fall_constraint", "D=1 SCD=0"): -287e-12}.items():
        inside = by_key[("SCE", timing_type, table, side, "inside")]
        outside = by_key[("SCE", timing_type, table, side, "outside")]
        print(f"SCE {timing_type} {table} {side}: {inside['offset'] * 1e12:.2f} and {outside['offset'] * 1e12:.2f} ps")
        margin = 0.05 * abs(stored)
        assert inside["offset"] == pytest.approx(stored + margin)
        assert outside["offset"] == pytest.approx(stored - margin)
        assert inside["levels"] == outside["levels"] == {"D": int(side[2]), "SCD": int(side[-1])}
        reference = by_key[("SCE", timing_type, table, side, "reference")]
        assert reference["offset"] == (crosscheck.FAR_SETUP if timing_type == "setup_rising" else None)
    rows = crosscheck.order_rows(SCAN, cases)
    assert [(row["pin"], row["timing_type"], row["table"], row["larger"]) for row in rows] == [
        ("SCD", "setup_rising", "rise_constraint", "SCE=1 D=1"),
        ("SCD", "setup_rising", "fall_constraint", "SCE=1 D=0"),
        ("SCD", "hold_rising", "rise_constraint", "SCE=1 D=1"),
        ("SCD", "hold_rising", "fall_constraint", "SCE=1 D=0"),
        ("SCE", "setup_rising", "rise_constraint", "D=1 SCD=0"),
        ("SCE", "setup_rising", "fall_constraint", "D=0 SCD=1"),
        ("SCE", "hold_rising", "rise_constraint", "D=1 SCD=0"),
        ("SCE", "hold_rising", "fall_constraint", "D=0 SCD=1")]
    assert all(row["as_expected"] for row in rows)


def test_enable_flop_cases_judge_de_low_on_the_glitch_limit(tmp_path):
    t = header()
    lib, data = order_library(tmp_path, ENABLE)
    cases = crosscheck.cases_of(arcs.cell_spec(ENABLE), lib, t, 1.8, data, "pushout")
    found = {}
    for case in cases:
        if case["arc"].pin == "DE":
            key = (case["arc"].timing_type, case["table"], case["side"])
            found.setdefault(key, []).append(case["label"])
    print(found)

    # expect no reference where DE is low at the clock edge, because Q stays where it was
    for side in ("D=1 Q=0", "D=0 Q=1"):
        assert found[("setup_rising", "rise_constraint", side)] == ["reference", "inside", "outside"]
        assert found[("setup_rising", "fall_constraint", side)] == ["inside", "outside"]
        assert found[("hold_rising", "rise_constraint", side)] == ["inside", "outside"]
        assert found[("hold_rising", "fall_constraint", side)] == ["reference", "inside", "outside"]
    case = next(case for case in cases if case["arc"].pin == "DE" and case["table"] == "fall_constraint"
                and case["side"] == "D=0 Q=1" and case["label"] == "outside"
                and case["arc"].timing_type == "setup_rising")
    assert case["offset"] == pytest.approx(350e-12 - 17.5e-12) and case["levels"] == {"D": 0}
    assert isinstance(case["stimulus"].checks[0], Level) and case["stimulus"].checks[0].high is True
    assert [row["larger"] for row in crosscheck.order_rows(ENABLE, cases)] == [
        "D=1 Q=0", "D=0 Q=1", "D=0 Q=1", "D=1 Q=0"]


def order_cases(first, second, written):
    arc = arcs.cell_spec(SCAN).constraint_arcs[4]
    return [{"orders": True, "arc": arc, "table": "rise_constraint", "side": side, "value_ns": value,
             "written_ns": written} for side, value in (("D=0 SCD=1", first), ("D=1 SCD=0", second))]


def test_order_rows_take_the_larger_stored_value_in_either_order():
    assert crosscheck.order_rows(SCAN, order_cases(0.2, 0.25, 0.25))[0]["larger"] == "D=1 SCD=0"
    assert crosscheck.order_rows(SCAN, order_cases(0.25, 0.2, 0.25))[0]["larger"] == "D=0 SCD=1"
    assert crosscheck.order_rows(SCAN, order_cases(-0.3, -0.2, -0.2))[0]["as_expected"] is True
    for first, second in ((0.2, 0.25), (0.25, 0.2)):
        assert crosscheck.order_rows(SCAN, order_cases(first, second, 0.2))[0]["as_expected"] is False

    # compare to the seven digits that the Liberty prints, where one step in the last is a different value
    assert crosscheck.order_rows(SCAN, order_cases(0.1, 0.25054809584, 0.2505481))[0]["as_expected"] is True
    assert crosscheck.order_rows(SCAN, order_cases(0.1, 0.25054809584, 0.2505482))[0]["as_expected"] is False

    # leave out an arc without orders
    cases = order_cases(0.2, 0.25, 0.25)
    for case in cases:
        case["orders"] = False
    assert crosscheck.order_rows(SCAN, cases) == []


def garbles(cell):
    """Edits of a case store's per-order list of the select pin's setup arc, each of which must fail."""
    pin = SELECT[cell]

    def edit(change):
        return lambda data: change(entry_of(data, pin, "setup_rising"))

    def side(number, change):
        return edit(lambda entry: change(entry["sides"][number]))

    return {
        "missing": (edit(lambda entry: entry.pop("sides")), "no per-order tables"),
        "empty": (edit(lambda entry: entry.update(sides=[])), "no per-order tables"),
        "not a list": (edit(lambda entry: entry.update(sides={"a": 1})), "no per-order tables"),
        "one order": (edit(lambda entry: entry["sides"].pop()), "lacks order"),
        "twice": (edit(lambda entry: entry["sides"].append(entry["sides"][0])), "comes twice"),
        "label": (side(0, lambda item: item.update(side="D=0")), "'D=0' is not one of"),
        "not an object": (edit(lambda entry: entry["sides"].__setitem__(0, "D=0")), "None is not one of"),
        "levels": (side(1, lambda item: item["levels"].update({next(iter(item["levels"])): 1 - next(iter(
            item["levels"].values()))})), "has levels"),
        "criterion": (side(0, lambda item: item["criteria"].pop("pushout")), "pushout: rise_constraint is not"),
        "table": (side(1, lambda item: item["criteria"]["pushout"].pop("fall_constraint")), "fall_constraint is not"),
        "row": (side(0, lambda item: item["criteria"]["pushout"]["rise_constraint"][1].pop()), "3 by 3"),
        "text": (side(1, lambda item: item["criteria"]["pushout"]["rise_constraint"][1].__setitem__(1, "0.2")),
                 "3 by 3 finite"),
        "null": (side(0, lambda item: item["criteria"]["pushout"]["fall_constraint"][2].__setitem__(0, None)),
                 "3 by 3 finite"),
        "axis": (edit(lambda entry: entry.update(index_1=[0.01, 0.6, 1.5])), "not on the stored axis"),
    }


@pytest.mark.parametrize("cell", [SCAN, ENABLE])
def test_missing_or_garbled_sides_fail_naming_the_arc(tmp_path, cell):
    t = header()
    spec = arcs.cell_spec(cell)
    lib, data = order_library(tmp_path, cell)
    crosscheck.cases_of(spec, lib, t, 1.8, data, "pushout")
    for name, (edit, message) in garbles(cell).items():
        garbled = copy.deepcopy(data)
        edit(garbled)
        print(f"{cell} {name}: {message}")
        with pytest.raises(CrosscheckError, match=f"{cell} {SELECT[cell]} setup_rising") as error:
            crosscheck.cases_of(spec, lib, t, 1.8, garbled, "pushout")
        assert message in str(error.value)

    # fail without a store, at the first arc with several side states, and with a store that lacks the criterion
    first = next(arc.pin for arc in spec.constraint_arcs if len(arc.sides) > 1)
    assert first == {SCAN: "SCD", ENABLE: "DE"}[cell]
    with pytest.raises(CrosscheckError, match=f"{cell} {first} setup_rising: no results store"):
        crosscheck.cases_of(spec, lib, t, 1.8, None, "pushout")
    with pytest.raises(CrosscheckError, match="pass_fail"):
        edited = copy.deepcopy(data)
        for entry in edited["timing"]:
            for item in entry.get("sides", ()):
                item["criteria"].pop("pass_fail")
        crosscheck.cases_of(spec, lib, t, 1.8, edited, "pass_fail")


def test_results_of_a_cell_must_be_there_and_read(tmp_path):
    run = config.load("configs/ci.toml")
    with pytest.raises(CrosscheckError, match="cannot read results file"):
        crosscheck.results_of(run, SCAN, tmp_path)
    (tmp_path / f"{SCAN}.json").write_text((CASES / "crosscheck" / "scan_flop.json").read_text()[:2000])
    with pytest.raises(CrosscheckError, match="not valid JSON"):
        crosscheck.results_of(run, SCAN, tmp_path)
    (tmp_path / f"{SCAN}.json").write_text((CASES / "crosscheck" / "scan_flop.json").read_text())
    assert crosscheck.results_of(run, SCAN, tmp_path)["cell"] == SCAN
    (tmp_path / f"{ENABLE}.json").write_text((CASES / "crosscheck" / "scan_flop.json").read_text())
    with pytest.raises(CrosscheckError, match=f"holds {SCAN} at corner tt, not {ENABLE}"):
        crosscheck.results_of(run, ENABLE, tmp_path)


def test_written_condition_must_be_the_arcs(tmp_path):
    t = header()
    lib, data = order_library(tmp_path, SCAN)
    text = lib.read_text()
    assert crosscheck.middle_point(lib, SCAN, "D", "setup_rising", "rise_constraint", "!SCE", "SCE == 1'b0") \
        == pytest.approx((0.5, 0.5, 0.182))
    cut = tmp_path / "cut.lib"
    cut.write_text(text.replace('when : "!SCE";', "", 1))
    with pytest.raises(CrosscheckError, match="D setup_rising is written with when None"):
        crosscheck.cases_of(arcs.cell_spec(SCAN), cut, t, 1.8, data, "pushout")
    cut.write_text(text.replace("sdf_cond : \"SCE == 1'b1\";", "", 1))
    with pytest.raises(CrosscheckError, match="SCD setup_rising is written with when 'SCE' and sdf_cond None"):
        crosscheck.cases_of(arcs.cell_spec(SCAN), cut, t, 1.8, data, "pushout")


def test_scan_and_enable_instances_drive_every_input():
    for cell, kind, pin, levels in ((SCAN, "flop_scan", "SCE", {"D": 0, "SCD": 1}),
                                    (SCAN, "flop_scan", "D", {"SCE": 0, "SCD": 1}),
                                    (ENABLE, "flop_enable", "DE", {"D": 1}),
                                    (ENABLE, "flop_enable", "D", {"DE": 1})):
        spec = arcs.cell_spec(cell)
        made = crosscheck.stimulus(kind, "hold_rising", True, 50e-12, 0.4e-9, 0.2e-9, header(), 1.8, pin=pin,
                                   levels=levels)
        lines = crosscheck.instance_lines(2, cell, list(spec.ports), made.sources, spec.outputs, 2e-15)
        print(lines[0])
        assert sorted(line.split()[0] for line in lines[1:]) == sorted(
            [f"v{name.lower()}2" for name in spec.inputs] + ["cq2"])
    lines, _ = crosscheck.capacitance_lines(0, SCAN, list(arcs.cell_spec(SCAN).ports), "SCE",
                                            {"CLK": 0, "D": 1, "SCD": 0}, 1.8, arcs.cell_spec(SCAN).inputs)
    assert lines[0] == f"xc0 0 vdd 0 cp0 0 0 vdd vdd cfloat0_q {SCAN}"


def swapped_orders(data, pin):
    """Deliberate test bug: the two orders of PIN trade their stored tables in a copy of a results store, so that
    each order is checked at the other's value."""
    data = copy.deepcopy(data)
    for entry in data["timing"]:
        if entry.get("pin") == pin and entry["kind"] == "constraint":
            first, second = entry["sides"]
            first["criteria"], second["criteria"] = second["criteria"], first["criteria"]
    return data


def test_order_swap_by_hand(tmp_path):
    lib, data = order_library(tmp_path, SCAN)
    planted = swapped_orders(data, "SCE")
    for timing_type in ("setup_rising", "hold_rising"):
        before, after = entry_of(data, "SCE", timing_type), entry_of(planted, "SCE", timing_type)
        assert [item["side"] for item in after["sides"]] == ["D=0 SCD=1", "D=1 SCD=0"]
        assert after["sides"][0]["criteria"] == before["sides"][1]["criteria"]
        assert after["sides"][1]["criteria"] == before["sides"][0]["criteria"]
        assert after["tables"] == before["tables"]
    assert entry_of(planted, "D", "setup_rising") == entry_of(data, "D", "setup_rising")

    # keep the written larger value, so that only the simulation can see the swap
    cases = crosscheck.cases_of(arcs.cell_spec(SCAN), lib, header(), 1.8, planted, "pushout")
    assert all(row["as_expected"] for row in crosscheck.order_rows(SCAN, cases))


@pytest.mark.ngspice
@pytest.mark.slow
@pytest.mark.parametrize("cell", [SCAN, ENABLE])
def test_planted_order_swap_in_a_copy_of_the_results_fails(tmp_path, cell):
    run = config.load("configs/ci.toml")
    source = Path(run.results_dir) / f"{cell}.json"
    assert CI_LIBRARY.is_file() and source.is_file(), f"{CI_LIBRARY} or {source} is missing; `make test` writes both"
    pin = SELECT[cell]
    data = json.loads(source.read_text())
    results = tmp_path / "results"
    results.mkdir()
    (results / source.name).write_text(json.dumps(swapped_orders(data, pin)))

    # expect unexpected rows in the swapped orders alone, in setup and in hold
    print(f"cross-check {cell} of {CI_LIBRARY} with the orders of {pin} swapped in a copy of {source}")
    result = crosscheck.run(run, CI_LIBRARY, netlist_dir=ROOT / "build" / "netlists", work_dir=tmp_path / "work",
                            cells=[cell], results_dir=results)
    assert result["passed"] is False
    unexpected = [row for row in result["rows"] if not row["as_expected"]]
    assert all(row["pin"] == pin and row.get("orders") for row in unexpected), unexpected
    assert {row["timing_type"] for row in unexpected} == {"setup_rising", "hold_rising"}


@pytest.mark.parametrize("stored, margin", [(0.0399, 2e-12), (0.0401, 2.005e-12), (-0.0399, 2e-12)])
def test_order_margin_is_taken_from_its_own_value(tmp_path, stored, margin):
    def edit(data):
        entry = entry_of(data, "SCE", "setup_rising")
        entry["sides"][0]["criteria"]["pushout"]["rise_constraint"][1][1] = stored

    lib, data = order_library(tmp_path, SCAN, edit)
    cases = crosscheck.cases_of(arcs.cell_spec(SCAN), lib, header(), 1.8, data, "pushout")
    offsets = {case["label"]: case["offset"] for case in cases if case["arc"].pin == "SCE"
               and case["arc"].timing_type == "setup_rising" and case["table"] == "rise_constraint"
               and case["side"] == "D=0 SCD=1"}
    print(f"order at {stored * 1e3:.1f} ps, written 251 ps: {offsets}")
    assert offsets["inside"] == pytest.approx(stored * 1e-9 + margin)
    assert offsets["outside"] == pytest.approx(stored * 1e-9 - margin)


def test_orders_file_must_come_from_the_library_run(tmp_path):
    from types import SimpleNamespace

    from bistable import store

    records = [{"cell": "sky130_fd_sc_hd__sdfxtp_1", "corner": "tt", "provenance": {"hash": "a" * 64},
                "timing": [{"kind": "constraint", "pin": "SCE", "related_pin": "CLK", "timing_type": "setup_rising",
                            "when": None, "sdf_cond": None, "variable_1": "constrained_pin_transition",
                            "variable_2": "related_pin_transition", "index_1": [0.01], "index_2": [0.01],
                            "criterion": "pushout", "sides": [{}, {}]}]}]
    orders = tmp_path / "lib.orders.json"
    store._replace(orders, store.orders_extract(records))
    lib = tmp_path / "lib.lib"
    config = SimpleNamespace(corner=SimpleNamespace(name="tt"))

    # the library's own record must carry the orders file's hash
    (tmp_path / "lib.provenance.json").write_text('{"hash": "' + "a" * 64 + '"}')
    assert crosscheck.orders_of(config, "sky130_fd_sc_hd__sdfxtp_1", lib, orders)["timing"][0]["pin"] == "SCE"
    (tmp_path / "lib.provenance.json").write_text('{"hash": "' + "b" * 64 + '"}')
    with pytest.raises(crosscheck.CrosscheckError, match="rebuild both"):
        crosscheck.orders_of(config, "sky130_fd_sc_hd__sdfxtp_1", lib, orders)
    (tmp_path / "lib.provenance.json").unlink()
    with pytest.raises(crosscheck.CrosscheckError, match="cannot read the provenance record"):
        crosscheck.orders_of(config, "sky130_fd_sc_hd__sdfxtp_1", lib, orders)
