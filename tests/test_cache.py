"""Probe cache"""

import dataclasses
import json
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bistable import arcs, cache as cache_module, capacitance, config, ngspice, tables
from bistable.cache import Cache, CacheError
from bistable.crossings import Levels

ROOT = Path(__file__).resolve().parent.parent
KEY_PATCH = Path(__file__).parent / "faults" / "key_without_include_contents.patch"
CELL = "sky130_fd_sc_hd__dfxbp_1"

# an observation of a setup probe (hold, transition, hold) whose Q rises cleanly
CLEAN_RISE = {"segments": [[0.001, 0.001], [1.5e-9, 1.8e-9, 4.0e-11, 1.9e-9], [1.79, 1.79]], "final": 1.8}


@pytest.fixture(scope="module")
def setting(flop_setting):
    return flop_setting


def levels_of(run, header):
    return Levels.from_thresholds(header.thresholds, run.corner.vdd, run.criteria.pushout_pct,
                                  run.criteria.glitch_pct)


def setup_probe(header, offset=60e-12):
    return arcs.flop_constraint_probe("setup_rising", True, offset, 0.1e-9, 0.2e-9, 2e-15, header.thresholds, 1.8)


class Recording(Cache):
    """A cache that answers every lookup with one observation and notes the keys it was asked for."""

    def __init__(self, folder, answer):
        super().__init__(folder)
        self.answer = answer
        self.asked = []

    def get(self, key):
        self.asked.append(key)
        return self.answer


def constraint_keys(run, header, netlist, probes, folder, levels=None):
    """The keys that a runner asks for when it judges PROBES, with no ngspice run."""
    recording = Recording(folder, CLEAN_RISE)
    runner = tables.Runner(run, arcs.cell_spec(CELL), netlist, None, levels or levels_of(run, header), header,
                           cache=recording)
    runner.outcomes(probes, "keys")
    assert runner.probes == 0, "a probe was simulated"
    return recording.asked


def one_key(run, header, netlist, folder, probe=None, levels=None):
    key, = constraint_keys(run, header, netlist, [probe or setup_probe(header)], folder, levels)
    return key


# What moves the key

def model_corner(run, folder):
    """A corner whose section includes a copy of one kit model file, which includes a second file in turn."""
    kit = Path(run.corner.model_lib).parent
    (folder / "models").mkdir(parents=True)
    shutil.copy(kit / "continuous" / "parameters_fet_tt.spice", folder / "models" / "parameters.spice")
    (folder / "models" / "outer.spice").write_text("* outer model file\n.include inner.spice\n")
    shutil.copy(kit / "continuous" / "parameters_res_nom.spice", folder / "models" / "inner.spice")
    (folder / "kit.lib.spice").write_text(
        "* test model library\n.lib tt\n.param mc_mm_switch=0\n.include models/parameters.spice\n"
        ".include models/outer.spice\n.endl tt\n")
    return dataclasses.replace(run, corner=dataclasses.replace(run.corner, model_lib=folder / "kit.lib.spice",
                                                               section="tt"))


def change_first_parameter(path):
    """Raise the value of the first .param line of PATH by one part in a thousand."""
    text = path.read_text()
    found = re.search(r"^(\.param\s+\w+\s*=\s*\{?)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", text, re.MULTILINE | re.IGNORECASE)
    assert found, f"{path} has no numeric parameter to change"
    value = f"{float(found.group(2)) * 1.001:.9g}"
    path.write_text(text[:found.start(2)] + value + text[found.end(2):])
    print(f"{path.name}: {found.group(0)} -> {found.group(1)}{value}")


@pytest.mark.parametrize("changed", ["parameters.spice", "inner.spice"], ids=["in_the_section", "included_in_turn"])
def test_changed_model_file_changes_the_key(setting, tmp_path, changed):
    run, header, netlist = setting
    corner = model_corner(run, tmp_path / "kit")
    before = one_key(corner, header, netlist, tmp_path / "cache")

    # the same path, one device parameter changed
    change_first_parameter(tmp_path / "kit" / "models" / changed)
    after = one_key(corner, header, netlist, tmp_path / "cache")
    print(f"{changed} changed at the same path: {before[:12]} -> {after[:12]}")
    assert after != before, f"the key did not change with the model file's contents ({changed})"


def test_moved_kit_and_checkout_keep_the_key(setting, tmp_path):
    run, header, netlist = setting
    corner = model_corner(run, tmp_path / "kit")
    before = one_key(corner, header, netlist, tmp_path / "cache")

    # the same files under other folders
    shutil.copytree(tmp_path / "kit", tmp_path / "moved" / "kit")
    moved = dataclasses.replace(corner, corner=dataclasses.replace(
        corner.corner, model_lib=tmp_path / "moved" / "kit" / "kit.lib.spice"))
    (tmp_path / "moved" / "netlists").mkdir()
    copy = shutil.copy(netlist, tmp_path / "moved" / "netlists" / netlist.name)
    after = one_key(moved, header, Path(copy), tmp_path / "other_cache")
    print(f"moved: {before[:12]} and {after[:12]}")
    assert after == before


def test_netlist_text_changes_the_key(setting, tmp_path):
    run, header, netlist = setting
    copy = Path(shutil.copy(netlist, tmp_path / netlist.name))
    before = one_key(run, header, copy, tmp_path / "cache")
    copy.write_text(copy.read_text().replace(" w=0.42", " w=0.43", 1))
    assert copy.read_text() != netlist.read_text(), "the netlist has no w=0.42 to change"
    after = one_key(run, header, copy, tmp_path / "cache")
    assert after != before


@pytest.mark.parametrize("change", ["pushout_pct", "glitch_pct"])
def test_pushout_and_glitch_limits_change_the_key(setting, tmp_path, change):
    run, header, netlist = setting
    before = one_key(run, header, netlist, tmp_path / "cache")
    changed = dataclasses.replace(run.criteria, **{change: getattr(run.criteria, change) * 2})
    other = dataclasses.replace(run, criteria=changed)
    after = one_key(other, header, netlist, tmp_path / "cache", levels=levels_of(other, header))
    print(f"{change} doubled: {before[:12]} -> {after[:12]}")
    assert after != before


def test_output_threshold_changes_the_key(setting, tmp_path):
    run, header, netlist = setting
    before = one_key(run, header, netlist, tmp_path / "cache")

    # an output threshold enters only the Python measurement, never the deck
    moved = dataclasses.replace(header, thresholds=dataclasses.replace(header.thresholds, output_rise=45.0))
    after = one_key(run, moved, netlist, tmp_path / "cache", probe=setup_probe(header),
                    levels=levels_of(run, moved))
    assert after != before


@pytest.mark.parametrize("option,value", [("reltol", 1e-4), ("tmax", 4e-12)])
def test_ngspice_options_change_the_key(setting, tmp_path, option, value):
    run, header, netlist = setting
    before = one_key(run, header, netlist, tmp_path / "cache")
    assert getattr(run.options, option) != value
    other = dataclasses.replace(run, options=dataclasses.replace(run.options, **{option: value}))
    after = one_key(other, header, netlist, tmp_path / "cache")
    assert after != before


def test_ngspice_version_line_and_spinit_change_the_key(setting, tmp_path, monkeypatch):
    run, header, netlist = setting
    before = one_key(run, header, netlist, tmp_path / "cache")
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-46 : Circuit level simulation program")
    version = one_key(run, header, netlist, tmp_path / "cache")
    monkeypatch.undo()
    monkeypatch.setattr(ngspice, "spinit_digest", lambda: "0" * 64)
    spinit = one_key(run, header, netlist, tmp_path / "cache")
    assert len({before, version, spinit}) == 3


def test_key_of_a_probe_is_the_same_alone_and_in_a_chunk_of_16(setting, tmp_path):
    run, header, netlist = setting
    probes = [setup_probe(header, (20 + 5 * index) * 1e-12) for index in range(16)]
    together = constraint_keys(run, header, netlist, probes, tmp_path / "cache")
    alone = [one_key(run, header, netlist, tmp_path / "cache", probe=probe) for probe in (probes[0], probes[15])]
    assert len(set(together)) == 16
    assert alone == [together[0], together[15]]


def test_criteria_are_judged_afresh_from_a_kept_observation(setting, tmp_path):
    run, header, netlist = setting
    levels = levels_of(run, header)

    # the same observation passes at G 10 % and fails at G 0.01 %, the last hold's 1.79 V being 10 mV off
    strict = Levels(**{**dataclasses.asdict(levels), "glitch_pct": 0.01})
    recording = Recording(tmp_path / "cache", CLEAN_RISE)
    outcome, = tables.Runner(run, arcs.cell_spec(CELL), netlist, None, levels, header,
                             cache=recording).outcomes([setup_probe(header)], "loose")
    failing, = tables.Runner(run, arcs.cell_spec(CELL), netlist, None, strict, header,
                             cache=recording).outcomes([setup_probe(header)], "strict")
    assert outcome.pushout and not failing.pushout
    assert recording.asked[0] != recording.asked[1]


# A kept observation against a second simulation

@pytest.mark.ngspice
def test_cached_outcome_equals_a_second_simulation(setting, tmp_path):
    from bistable.pool import Pool

    run, header, netlist = setting
    spec = arcs.cell_spec(CELL)
    levels = levels_of(run, header)
    probe = setup_probe(header, 80e-12)
    kept = Cache(tmp_path / "cache")
    with Pool(1, tmp_path / "work") as pool:
        first = tables.Runner(run, spec, netlist, pool, levels, header, cache=kept)
        written, = first.outcomes([probe], "first")
        reread = Cache(tmp_path / "cache")
        again = tables.Runner(run, spec, netlist, pool, levels, header, cache=reread)
        read, = again.outcomes([probe], "again")
        fresh_runner = tables.Runner(run, spec, netlist, pool, levels, header)
        fresh, = fresh_runner.outcomes([probe], "fresh")
    print(f"delays: kept {read.delays}, second simulation {fresh.delays}")
    assert first.probes == 1 and again.probes == 0 and again.hits == 1 and fresh_runner.probes == 1

    # the hit saved what the first run's ngspice process cost
    print(f"ngspice CPU-s of the first run {first.cpu:.4f}, saved by the hit {reread.tally.saved:.4f}")
    assert 0 < first.cpu and reread.tally.saved == pytest.approx(first.cpu, abs=5e-4)
    assert dataclasses.asdict(read) == dataclasses.asdict(written) == dataclasses.asdict(fresh)
    assert read.pass_fail and read.pushout and 100e-12 < read.delays[0] < 1e-9


@pytest.mark.ngspice
def test_cached_capacitance_equals_a_second_simulation(setting, tmp_path):
    run, header, netlist = setting
    states = arcs.cell_spec(CELL).capacitance_states["D"]
    transition = run.criteria.capacitance_transition
    kept = Cache(tmp_path / "cache")
    first = capacitance.measure(run, CELL, "D", states, netlist, tmp_path / "work", transition, kept)
    read = capacitance.measure(run, CELL, "D", states, netlist, tmp_path / "work", transition, kept)
    fresh = capacitance.measure(run, CELL, "D", states, netlist, tmp_path / "work", transition)
    print(f"D capacitance: kept {read['capacitance']:.6g} pF, second simulation {fresh['capacitance']:.6g} pF")
    assert kept.tally.hits == len(states) and kept.tally.misses == len(states)
    assert read == first == fresh
    assert 0.0005 < fresh["capacitance"] < 0.01


# Entries that cannot be trusted

KEY = "ab" + "0" * 62


def test_entry_round_trip_counts_hits_and_saved_cpu(tmp_path):
    kept = Cache(tmp_path)
    assert kept.get(KEY) is None
    kept.put(KEY, CLEAN_RISE, 0.25)
    assert kept.get(KEY) == CLEAN_RISE
    assert (kept.tally.hits, kept.tally.misses, kept.tally.saved) == (1, 1, 0.25)
    assert "1 hits, 1 misses" in kept.summary()


def test_unread_view_writes_but_never_reads(tmp_path):
    kept = Cache(tmp_path)
    kept.put(KEY, CLEAN_RISE, 0.25)
    view = kept.unread()
    assert view.get(KEY) is None
    view.put(KEY, {"final": 1.0}, 0.5)
    assert kept.get(KEY) == {"final": 1.0}
    assert (kept.tally.unread, kept.tally.hits) == (1, 1)


@pytest.mark.parametrize("text,words", [
    ('{"key":"' + KEY + '","cpu":0.1,"value":{"final":1.7', "not whole JSON"),
    ('{"key":"' + KEY + '","cpu":0.1,"value":{"final":NaN}}', "not whole JSON"),
    ('{"key":"' + KEY + '","cpu":0.1,"value":{"final":1e999}}', "non-finite"),
    ('{"key":"' + "cd" + "0" * 62 + '","cpu":0.1,"value":{"final":1.7}}', "not its own name"),
    ('{"key":"' + KEY + '","value":{"final":1.7}}', "exactly a key"),
    ('{"key":"' + KEY + '","cpu":-1,"value":{"final":1.7}}', "CPU-s"),
    ('', "not whole JSON"),
])
def test_untrusted_entry_stops_the_run_and_names_the_file(tmp_path, text, words):
    kept = Cache(tmp_path)
    path = kept.path(KEY)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(CacheError, match=words) as caught:
        kept.get(KEY)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_truncated_entry_stops_the_run(tmp_path):
    kept = Cache(tmp_path)
    kept.put(KEY, CLEAN_RISE, 0.1)
    path = kept.path(KEY)
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(CacheError, match="not whole JSON") as caught:
        kept.get(KEY)
    assert str(path) in str(caught.value)


def test_unwritable_folder_fails_naming_the_entry(tmp_path):
    if os.geteuid() == 0:
        # root writes through permissions, so the folder is a file instead
        (tmp_path / "cache").write_text("not a folder\n")
    else:
        (tmp_path / "cache").mkdir(mode=0o500)
    kept = Cache(tmp_path / "cache")
    with pytest.raises(CacheError, match="cannot be written") as caught:
        kept.put(KEY, CLEAN_RISE, 0.1)
    print(caught.value)
    assert str(kept.path(KEY)) in str(caught.value)


def test_non_finite_observation_is_never_kept(tmp_path):
    kept = Cache(tmp_path)
    with pytest.raises(CacheError, match="non-finite"):
        kept.put(KEY, {"segments": [[float("nan"), 1.0]], "final": 1.0}, 0.1)
    assert not kept.path(KEY).exists()


def test_entry_of_512_bytes_is_kept_and_of_513_refused(tmp_path):
    kept = Cache(tmp_path)
    bare = len(json.dumps({"key": KEY, "cpu": 0.1, "value": {"text": ""}}, separators=(",", ":")))
    kept.put(KEY, {"text": "x" * (512 - bare)}, 0.1)
    assert kept.path(KEY).stat().st_size == 512
    with pytest.raises(CacheError, match="513 bytes, over 512"):
        kept.put(KEY, {"text": "x" * (513 - bare)}, 0.1)
    kept.put(KEY, {"text": "x" * (1024 - bare)}, 0.1, probes=2)


def test_longest_constraint_observation_fits(tmp_path):
    # five segments of an enable probe, every number in its longest printed form
    longest = -1.2345678901234567e-09
    observation = {"segments": [[longest] * 2, [longest] * 4, [longest] * 2, [longest] * 4, [longest] * 2],
                   "final": longest}
    Cache(tmp_path).put(KEY, observation, 12345.678)


def _write_many(folder, value, count):
    kept = Cache(folder)
    for _ in range(count):
        kept.put(KEY, value, 0.1)


def test_two_processes_writing_one_entry_leave_a_whole_file(tmp_path):
    first = {"segments": [[0.5] * 2] * 8, "final": 1.0}
    second = {"segments": [[1.5] * 2] * 8, "final": 2.0}
    context = multiprocessing.get_context("fork")
    writers = [context.Process(target=_write_many, args=(tmp_path, value, 300)) for value in (first, second)]
    for writer in writers:
        writer.start()

    # read while both write
    reader = Cache(tmp_path)
    seen = 0
    while any(writer.is_alive() for writer in writers):
        if reader.path(KEY).exists():
            assert reader.get(KEY) in (first, second)
            seen += 1
    for writer in writers:
        writer.join()
        assert writer.exitcode == 0
    assert reader.get(KEY) in (first, second)
    assert [path.name for path in reader.path(KEY).parent.iterdir()] == [f"{KEY}.json"]
    print(f"{seen} reads during the writes, each of a whole entry")


# Include trees

def test_include_cycle_and_missing_file_fail(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(CacheError, match="includes itself"):
        cache_module.tree_digest(tmp_path / "a.spice")
    (tmp_path / "c.spice").write_text(".include gone.spice\n")
    with pytest.raises(CacheError, match="gone.spice cannot be read"):
        cache_module.tree_digest(tmp_path / "c.spice")
    with pytest.raises(CacheError, match="relative path"):
        cache_module.keyed_text("* deck\n.include models/x.spice\n")


def test_lib_line_with_a_section_is_followed_and_a_section_opening_is_not(tmp_path):
    (tmp_path / "lib.spice").write_text(".lib tt\n.include x.spice\n.endl tt\n")
    (tmp_path / "x.spice").write_text("* one\n")
    text = f"* deck\n.lib {tmp_path / 'lib.spice'} tt\n"
    before = cache_module.keyed_text(text)
    assert str(tmp_path) not in before and before.endswith(" tt")
    (tmp_path / "x.spice").write_text("* two\n")
    assert cache_module.keyed_text(text) != before


# The planted fault

def test_key_without_include_contents_patch_is_caught(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    copy = tmp_path / "patched"
    shutil.copytree(ROOT / "bistable", copy / "bistable", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests", copy / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "configs", copy / "configs")
    shutil.copy(ROOT / "pyproject.toml", copy)
    result = subprocess.run([patch, "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(KEY_PATCH)],
                            capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and "offset" not in result.stdout, "the patch no longer applies to cache.py"

    # the model file test fails on the patched copy
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_cache.py",
                           "-k", "changed_model_file"], capture_output=True, text=True, cwd=copy,
                          env={**os.environ, "PYTHONPATH": str(copy)}, check=False)
    print(done.stdout[-2000:])
    assert done.returncode == 1
    assert "the key did not change with the model file's contents" in done.stdout


# The release run and the sample

class Refusing(Cache):
    """A cache whose reading view fails on its first lookup, and whose unread view notes its lookups."""

    class Read(Exception):
        pass

    def __init__(self, folder, read=True, noted=None):
        super().__init__(folder, read=read)
        self.noted = noted if noted is not None else []

    def unread(self):
        return Refusing(self.folder, read=False, noted=self.noted)

    def get(self, key):
        if self.read:
            raise Refusing.Read(key)
        self.noted.append(key)
        return None


class Simulated(Exception):
    pass


@pytest.mark.parametrize("fresh", [True, False])
def test_release_run_simulates_the_sample_without_reading_the_cache(tmp_path, monkeypatch, fresh):
    run = config.load(ROOT / "configs" / "sky130hd_tt.toml")
    netlists = ROOT / "build" / "netlists"
    assert (netlists / f"{CELL}.spice").is_file(), "run `bistable netlist` first"

    def simulate(self, probes, tag, tmax=None):
        raise Simulated(f"{len(probes)} probes of {tag}")

    monkeypatch.setattr(tables.Runner, "run", simulate)
    refusing = Refusing(tmp_path / "cache")
    with pytest.raises(Simulated if fresh else Refusing.Read) as caught:
        tables.characterise(run, CELL, workers=1, netlist_dir=netlists, work_dir=tmp_path / "work",
                            log=lambda text: None, cache=refusing, fresh_sample=fresh)
    print(f"fresh_sample={fresh}: {type(caught.value).__name__} {caught.value}")

    # the delay probes come first, and with a fresh sample every one is looked up unread
    if fresh:
        assert str(caught.value).endswith("probes of delay")
        assert len(refusing.noted) == int(str(caught.value).split()[0])
