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


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    from bistable import netlist

    run = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    folder = tmp_path_factory.mktemp("netlists")
    path = netlist.extract(run.corner.kit_root, CELL, folder)
    header = thresholds.read_header(run.corner.liberty_header)
    return run, header, path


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
    text, files, stops = batch.render(run, spec, probes, "chunk", path)
    lines = text.splitlines()
    assert lines[0].startswith("* bistable probe chunk chunk")
    assert sum(line.startswith("x") for line in lines) == 1
    assert sum(line.startswith("tran ") for line in lines) == 8
    assert [line.split()[1] for line in lines if line.startswith("write ")] == files
    assert len(set(stops)) > 1


def test_probe_deck_instance_line_is_unchanged(setting):
    run, header, path = setting
    text, _, _ = batch.render(run, arcs.cell_spec(CELL), eight_probes(header), "chunk", path)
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
