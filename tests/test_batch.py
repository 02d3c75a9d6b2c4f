"""Probe runs on one cell instance"""

import subprocess
import sys
import shutil
from pathlib import Path

import numpy as np
import pytest

from bistable import arcs, batch, config, thresholds
from bistable.crossings import crossings

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SHIFT_PATCH = Path(__file__).parent / "faults" / "shift_raw_names.patch"
CELL = "sky130_fd_sc_hd__dfxbp_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_2"
STEP = 2e-12


@pytest.fixture(scope="module")
def setting(flop_setting):
    return flop_setting


def eight_probes(header):
    """Setup and hold probes of both edges at unequal offsets, transitions and loads."""
    probes = []
    for index in range(8):
        timing_type = "setup_rising" if index % 2 else "hold_rising"
        probes.append(arcs.flop_constraint_probe(
            timing_type, index % 3 == 0, (20 + 9 * index) * 1e-12, (0.01 + 0.07 * index) * 1e-9,
            (0.4 - 0.045 * index) * 1e-9, (1 + index) * 1e-15, header.thresholds, 1.8,
        ))
    return probes


def ramp_probe(end, d_edge):
    return arcs.Probe(sources={"CLK": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.8)],
                               "D": [(0.0, 0.0), (1e-9, 0.0), (1e-9 + d_edge, 1.8)]},
                      load=1e-15, expected={}, end=end)


def test_programmed_crossings_of_both_senses():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, 1.8), (2e-9, 1.8), (2.1e-9, 0.0)]
    found = batch.programmed_crossings(points, 0.9)
    assert found == [(pytest.approx(1.1e-9, abs=1e-21), True), (pytest.approx(2.05e-9, abs=1e-21), False)]


def test_own_probe_check_tells_probes_apart():
    spec = arcs.cell_spec(CELL)
    own = ramp_probe(3e-9, 0.1e-9)
    other = ramp_probe(3e-9, 0.1e-9 + 2e-15)
    time = np.unique(np.concatenate([np.linspace(0, 3e-9, 301), [1e-9, 1.1e-9, 1.1e-9 + 2e-15]]))

    def waves_of(probe, stop=3e-9):
        axis = time[time <= stop]
        waves = {"time": axis}
        for pin, points in probe.sources.items():
            xs, ys = zip(*batch.exact_points(points))
            waves[f"v({pin.lower()})"] = np.interp(axis, xs, ys)
        return waves

    # its own waveforms pass, a probe's whose D edge is 1 fs later does not
    batch.check_own(spec, own, waves_of(own), 3e-9, 1.8, "own")
    with pytest.raises(batch.ProbeError, match="D crosses at rise 1050.0010 ps, programmed rise 1050.0000 ps"):
        batch.check_own(spec, own, waves_of(other), 3e-9, 1.8, "other")

    # a raw file that ends before or after the probe's stop time is not its own
    with pytest.raises(batch.ProbeError, match="short of its stop time"):
        batch.check_own(spec, own, waves_of(own, 2.5e-9), 3e-9, 1.8, "short")
    with pytest.raises(batch.ProbeError, match="past its stop time"):
        batch.check_own(spec, own, waves_of(own), 2.5e-9, 1.8, "long")

    # an input that never moves where it should fails, and so does one that moves where it should not
    flat = dict(waves_of(own), **{"v(clk)": np.zeros_like(time)})
    with pytest.raises(batch.ProbeError, match="CLK crosses at none"):
        batch.check_own(spec, own, flat, 3e-9, 1.8, "flat")


def test_chunk_renders_one_instance_and_a_transient_per_probe(setting):
    run, header, path = setting
    spec = arcs.cell_spec(CELL)
    probes = eight_probes(header)
    text, files, stops, _ = batch.render(run, spec, probes, "chunk", path)
    lines = text.splitlines()
    assert lines[0].startswith("* bistable probe chunk chunk")
    assert sum(line.startswith("x") for line in lines) == 1
    assert sum(line.startswith("tran ") for line in lines) == 8
    assert [line.split()[1] for line in lines if line.startswith("write ")] == files
    assert len(set(stops)) > 1


def test_probe_deck_instance_line_is_unchanged(setting):
    run, header, path = setting
    text, _, _, _ = batch.render(run, arcs.cell_spec(CELL), eight_probes(header), "chunk", path)
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert instances == [f"x0 clk d 0 0 vdd vdd q q_n {CELL}"]


@pytest.mark.ngspice
def test_probe_alone_and_fifth_of_eight_cross_at_the_same_times(setting, tmp_path):
    run, header, path = setting
    spec = arcs.cell_spec(CELL)
    probes = eight_probes(header)
    print("simulating a chunk of eight probes and the fifth alone")
    chunk = batch.simulate(run, spec, probes, tmp_path, "eight", path)
    alone = batch.simulate(run, spec, [probes[4]], tmp_path, "alone", path)
    for output in ("v(q)", "v(q_n)"):
        in_chunk = crossings(chunk[4]["time"], chunk[4][output], 0.9)
        by_itself = crossings(alone[0]["time"], alone[0][output], 0.9)
        print(f"{output}: {in_chunk * 1e12} ps in the chunk, {by_itself * 1e12} ps alone")
        assert in_chunk.size >= 1
        np.testing.assert_allclose(in_chunk, by_itself, rtol=0, atol=1e-16)
    assert not list(tmp_path.glob("*.raw")), "raw files left behind"


@pytest.mark.ngspice
def test_chunk_of_hold_probes_reads_its_own_files(setting, tmp_path):
    run, header, path = setting
    spec = arcs.cell_spec(CELL)

    # hold probes at one pair of transitions share their stop time, so only their D edges tell them apart
    probes = [arcs.flop_constraint_probe("hold_rising", True, offset * 1e-12, 0.05e-9, 0.05e-9, 2e-15,
                                         header.thresholds, 1.8) for offset in (20, 30, 40)]
    assert len({batch.stop_time(run, probe) for probe in probes}) == 1
    waves = batch.simulate(run, spec, probes, tmp_path, "hold", path)
    for probe, wave in zip(probes, waves):
        data = crossings(wave["time"], wave["v(d)"], 0.9, True)
        assert data[-1] == pytest.approx(probe.marks["data_cross"], abs=1e-15)
    print(f"D crossings {[probe.marks['data_cross'] * 1e12 for probe in probes]} ps read back from their own files")


@pytest.mark.ngspice
def test_aborted_middle_probe_is_named_and_nothing_is_kept(setting, tmp_path):
    run, header, path = setting
    spec = arcs.cell_spec(CELL)

    # the third of five probes has a 1 ps D edge, which aborts its transient
    probes = [ramp_probe(3e-9, 1e-9)] * 2 + [ramp_probe(3e-9, 1e-12)] + [ramp_probe(3e-9, 1.01e-9)] * 2
    with pytest.raises(batch.ProbeError, match=r"probe 2 of 5: transient stopped at 1e-09 s") as caught:
        batch.simulate(run, spec, probes, tmp_path, "abort", CASES / "abort_cell.spice")
    print(caught.value)
    assert "timestep too small" in (tmp_path / "abort.log").read_text().lower()
    assert not list(tmp_path.glob("*.raw")), "raw files of a failed chunk left behind"


@pytest.mark.ngspice
def test_shifted_raw_file_names_are_caught(setting, tmp_path):
    run, header, path = setting
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"

    # apply the planted fault to a copy of the package
    copy = tmp_path / "patched"
    shutil.copytree(ROOT / "bistable", copy / "bistable")
    result = subprocess.run([patch, "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(SHIFT_PATCH)],
                            capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and "offset" not in result.stdout, "shift_raw_names.patch no longer applies"

    # run a chunk of three on the copy, then on the product
    script = f"""
import sys
from bistable import arcs, batch, config, thresholds
assert batch.__file__.startswith(sys.argv[1]), batch.__file__
run = config.load({str(ROOT / "configs" / "sky130hd_tt.toml")!r})
header = thresholds.read_header(run.corner.liberty_header)
spec = arcs.cell_spec({CELL!r})
probes = [arcs.flop_constraint_probe("setup_rising", True, (40 + 10 * i) * 1e-12, 0.05e-9, 0.05e-9, 2e-15,
                                     header.thresholds, 1.8) for i in range(3)]
try:
    batch.simulate(run, spec, probes, sys.argv[2], "shift", {str(path)!r})
except batch.ProbeError as error:
    print("caught:", error)
else:
    print("not caught")
"""
    outcomes = {}
    for label, package in (("patched", copy), ("product", ROOT)):
        done = subprocess.run([sys.executable, "-c", script, str(package), str(tmp_path / label)],
                              capture_output=True, text=True, check=False, cwd=tmp_path,
                              env={"PYTHONPATH": str(package), "PATH": "/usr/local/bin:/usr/bin:/bin"})
        print(f"{label}: {done.stdout}{done.stderr}")
        assert done.returncode == 0
        outcomes[label] = done.stdout
    assert "caught: " in outcomes["patched"] and "probe 0 of 3" in outcomes["patched"]
    assert "not caught" in outcomes["product"]


# Breakpoints a whole number of steps apart

def moved_times(sources, step=STEP):
    """(pin, stated time, time the deck states) of every point that stated_sources moved."""
    stated = batch.stated_sources(sources, step)
    return [(pin, before, after) for pin in sources
            for (before, _), (after, _) in zip(batch.exact_points(sources[pin]), stated[pin]) if before != after]


def test_gap_off_the_step_is_left_alone():
    sources = {"CLK": [(0.0, 0.0), (1.2345e-9, 0.0), (1.3e-9, 1.8)]}
    assert batch.stated_sources(sources, STEP) == {"CLK": batch.exact_points(sources["CLK"])}
    print("gaps of 617.25 and 32.75 steps left alone")


def test_single_source_without_a_whole_gap_moves_nothing():
    sources = {"D": [(0.0, 1.8), (0.5031e-9, 1.8), (0.5156e-9, 0.0), (1.7772e-9, 0.0), (1.9021e-9, 1.8)]}
    assert moved_times(sources) == []
    print("no whole gap in one source, nothing moved")


def test_breakpoint_a_whole_number_of_steps_on_moves_by_one_femtosecond():
    sources = {"CLK": [(0.0, 0.0), (1.2345e-9, 0.0), (1.2345e-9 + 2.5e-9, 1.8)]}
    moved = moved_times(sources)
    print(f"moved {moved}")
    assert moved == [("CLK", pytest.approx(3.7345e-9, abs=1e-24), pytest.approx(3.7345e-9 + 1e-15, abs=1e-24))]
    stated = batch.stated_sources(sources, STEP)["CLK"]
    count = (stated[2][0] - stated[1][0]) / STEP
    assert count - 1250 == pytest.approx(0.0005, rel=1e-6)


@pytest.mark.parametrize("off", [-1e-15, 1e-15], ids=["short", "long"])
def test_gap_just_off_a_whole_number_of_steps(off):
    sources = {"CLK": [(0.0, 0.0), (1.2345e-9, 0.0), (1.2345e-9 + 2.5e-9 + off, 1.8)]}
    assert moved_times(sources) == []
    assert moved_times(sources, step=10e-12) == []
    print(f"gap of 1250 steps {off * 1e15:+g} fs left alone")


def test_whole_gap_across_sources_moves_the_later_breakpoint():
    # start D's edge exactly 300 steps after CLK's ramp ends
    sources = {"CLK": [(0.0, 0.0), (1.2345e-9, 0.0), (1.3e-9, 1.8)],
               "D": [(0.0, 0.0), (1.3e-9 + 0.6e-9, 0.0), (1.95e-9, 1.8)]}
    moved = moved_times(sources)
    print(f"moved {moved}")
    assert moved == [("D", pytest.approx(1.9e-9, abs=1e-24), pytest.approx(1.9e-9 + 1e-15, abs=1e-24))]


def test_move_that_makes_the_next_gap_whole_moves_that_one_too():
    # make the second gap 1 fs over a whole number of steps, until the first move takes that femtosecond
    sources = {"CLK": [(0.0, 0.0), (1.2345e-9, 0.0), (1.7345e-9, 1.8), (1.7345e-9 + 0.2e-9 + 1e-15, 0.0)]}
    moved = moved_times(sources)
    print(f"moved {moved}")
    assert [pin for pin, _, _ in moved] == ["CLK", "CLK"]
    assert all(after - before == pytest.approx(1e-15, abs=1e-24) for _, before, after in moved)


def test_step_that_divides_the_time_grid_ends(tmp_path, monkeypatch):
    # load a delay_tmax of 0.001 ps, which the configuration accepts
    text = (ROOT / "configs" / "sky130hd_tt.toml").read_text().replace("delay_tmax_ps = 2.0", "delay_tmax_ps = 0.001")
    (tmp_path / "fine.toml").write_text(text)
    step = config.load(tmp_path / "fine.toml").options.delay_tmax
    calls = []
    whole_steps = batch._whole_steps

    # count the gap checks, so that a move that never ends stops the test
    def counted(gap, step):
        calls.append(gap)
        assert len(calls) < 10000, f"still moving a breakpoint after {len(calls)} checks at a step of {step:g} s"
        return whole_steps(gap, step)

    # a step that divides the 1 fs grid cannot be left by a move, so the deck is refused
    monkeypatch.setattr(batch, "_whole_steps", counted)
    with pytest.raises(batch.ProbeError, match="divides"):
        batch.stated_sources({"CLK": [(0.0, 0.0), (1.5e-9, 0.0), (1.6e-9, 1.8)]}, step)
    print(f"{len(calls)} gap checks at a step of {step:g} s")


def test_check_own_expects_the_moved_breakpoint(monkeypatch):
    spec = arcs.cell_spec(CELL)
    probe = arcs.Probe(sources={"CLK": [(0.0, 0.0), (1.2345e-9, 0.0), (3.7345e-9, 1.8)],
                                "D": [(0.0, 0.0), (1.0e-9 + 1e-15, 0.0), (1.1e-9, 1.8)]},
                       load=1e-15, expected={}, end=4e-9)
    stated = batch.stated_sources(probe.sources, STEP)
    assert stated != {pin: batch.exact_points(points) for pin, points in probe.sources.items()}

    # build waveforms that follow the deck's points exactly
    corners = sorted({time for points in stated.values() for time, _ in points} | {4e-9})
    time = np.unique(np.concatenate([np.linspace(0, 4e-9, 401), corners]))
    waves = {"time": time}
    for pin, points in stated.items():
        xs, ys = zip(*points)
        waves[f"v({pin.lower()})"] = np.interp(time, xs, ys)
    batch.check_own(spec, probe, waves, 4e-9, 1.8, "stated", stated)

    # tighten the tolerance below 0.5 fs, by which the unmoved point puts the CLK crossing early
    monkeypatch.setattr(batch, "OWN_PROBE_TOLERANCE", 0.2e-15)
    batch.check_own(spec, probe, waves, 4e-9, 1.8, "stated", stated)
    with pytest.raises(batch.ProbeError, match="CLK crosses at rise 2484.5005 ps, programmed rise 2484.5000 ps"):
        batch.check_own(spec, probe, waves, 4e-9, 1.8, "unmoved")


@pytest.mark.ngspice
def test_slow_clock_gate_delay_probe_runs_through(tmp_path, monkeypatch):
    run = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    header = thresholds.read_header(run.corner.liberty_header)
    spec = arcs.cell_spec(CLOCK_GATE)
    arc = spec.delay_arcs[0]
    netlist = ROOT / "build" / "netlists" / f"{CLOCK_GATE}.spice"
    assert netlist.is_file(), f"{netlist} does not exist; run `bistable netlist` first"
    step = run.options.delay_tmax
    (_, probe), = arcs.delay_probes(spec, arc, 1.5e-9, 0.5e-15, header.thresholds, run.corner.vdd,
                                  arcs.delay_lead(run.search.window))

    # check that this probe's CLK fall ramp ends a whole number of delay steps after it starts
    stated = batch.stated_sources({pin: probe.sources[pin] for pin in spec.inputs}, step)
    moved = [(pin, before, after) for pin in spec.inputs
             for (before, _), (after, _) in zip(batch.exact_points(probe.sources[pin]), stated[pin]) if before != after]
    print(f"moved breakpoints {moved}")
    assert moved

    # record what each probe is checked against
    checked = []
    check_own = batch.check_own

    def recording(spec, probe, waves, tstop, vdd, label, points=None):
        checked.append(points)
        return check_own(spec, probe, waves, tstop, vdd, label, points)

    monkeypatch.setattr(batch, "check_own", recording)
    waves, = batch.simulate(run, spec, [probe], tmp_path, "gclk", netlist, tmax=step)
    assert checked == [stated]
    assert waves["time"][-1] == pytest.approx(batch.stop_time(run, probe), rel=1e-9)

    # compare CLK's crossings with the hand calculation, and find GCLK following both edges
    ramp = 1.5e-9 / 0.6
    first = probe.marks["edges"][0][0]
    second = first + ramp + arcs.SETTLE_BASE + 0.5e-15 * arcs.SETTLE_PER_FARAD
    clock = crossings(waves["time"], waves["v(clk)"], 0.9)
    gated = crossings(waves["time"], waves["v(gclk)"], 0.9)
    print(f"CLK crosses at {clock * 1e9} ns, GCLK at {gated * 1e9} ns")
    np.testing.assert_allclose(clock, [first + ramp / 2, second + ramp / 2], rtol=0, atol=1e-15)
    assert len(gated) == 2 and all(gated > clock)


@pytest.mark.ngspice
def test_spiceinit_in_home_changes_no_probe(setting, tmp_path, monkeypatch):
    from bistable import ngspice

    run, header, path = setting
    spec = arcs.cell_spec(CELL)
    probe = eight_probes(header)[4]
    empty, poisoned = tmp_path / "empty", tmp_path / "poisoned"
    empty.mkdir()
    poisoned.mkdir()
    (poisoned / ".spiceinit").write_text("option rshunt=1e5\n")

    def q_crossings(home, label):
        monkeypatch.setenv("HOME", str(home))
        waves, = batch.simulate(run, spec, [probe], tmp_path / label, label, path)
        return crossings(waves["time"], waves["v(q)"], 0.9)

    print("simulating one probe with an empty HOME and with a .spiceinit that shunts every node")
    clean = q_crossings(empty, "clean")
    shunted = q_crossings(poisoned, "shunted")
    print(f"Q crosses at {clean * 1e12} ps and {shunted * 1e12} ps")
    assert clean.size >= 1
    np.testing.assert_array_equal(shunted, clean)

    # show that the file would change the probe if ngspice read it
    real = subprocess.run
    monkeypatch.setattr(ngspice.subprocess, "run", lambda arguments, **options: real(
        [word for word in arguments if word != "-n"], **options))
    read = q_crossings(poisoned, "read")
    print(f"with the file read, Q crosses at {read * 1e12} ps")
    assert read.size != clean.size or np.any(np.abs(read - clean) > 1e-12)
