"""ngspice runner"""

import math
import subprocess
from pathlib import Path

import pytest

from bistable import ngspice
from bistable.crossings import first_crossing

CASES = Path(__file__).parent / "cases"
RESISTANCE = 10e3
CAPACITANCE = 100e-15


def run_case(name, folder, vectors=("v(out)",), tstop=10e-9):
    deck = (CASES / f"{name}.sp").read_text()
    return ngspice.run(deck, folder, name, list(vectors), tstop)


def assert_fails(name, folder, match, **options):
    with pytest.raises(ngspice.SimulationError, match=match) as caught:
        run_case(name, folder, **options)
    print(f"{name}: {caught.value}")
    assert not (folder / f"{name}.raw").exists(), "raw file left behind after a failed run"
    return (folder / f"{name}.log").read_text()


@pytest.mark.ngspice
def test_rc_step_delay(tmp_path):
    waves = run_case("rc_step", tmp_path, vectors=("v(in)", "v(out)"))
    time = waves["time"]

    # measure the delay between the 50 % points of step and output
    launched = first_crossing(time, waves["v(in)"], 0.5, True)
    arrived = first_crossing(time, waves["v(out)"], 0.5, True)
    delay = arrived - launched
    expected = RESISTANCE * CAPACITANCE * math.log(2)
    error = delay / expected - 1
    print(f"RC step delay {delay * 1e12:.3f} ps, R*C*ln 2 {expected * 1e12:.3f} ps, error {error * 100:+.4f} %")
    assert abs(error) < 0.005
    assert not (tmp_path / "rc_step.raw").exists()


@pytest.mark.ngspice
def test_abort_with_status_zero(tmp_path):
    log = assert_fails("abort_switch", tmp_path, "(?i)timestep too small", vectors=("v(a)",))
    assert "simulation(s) aborted" in log


@pytest.mark.ngspice
def test_abort_in_batch_mode(tmp_path):
    assert_fails("abort_switch_batch", tmp_path, "exited 1", vectors=("v(a)",))


@pytest.mark.ngspice
def test_stop_condition_before_tstop(tmp_path):
    assert_fails("stop_early", tmp_path, "interrupted")


@pytest.mark.ngspice
def test_transient_short_of_tstop(tmp_path):
    assert_fails("rc_step", tmp_path, "short of tstop", tstop=20e-9)


@pytest.mark.ngspice
def test_missing_vector(tmp_path):
    assert_fails("missing_vector", tmp_path, "lacks v\\(nowhere\\)", vectors=("v(out)", "v(nowhere)"))


@pytest.mark.ngspice
def test_ignored_instance_line(tmp_path):
    assert_fails("bad_instance", tmp_path, "ignored")


@pytest.mark.ngspice
def test_unknown_subckt(tmp_path):
    assert_fails("unknown_subckt", tmp_path, "exited 1")


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        run_case("rc_step", tmp_path)


# log lines taken from ngspice-45 runs of the decks in tests/cases
FATAL_LINES = [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-24: trouble with sw-instance s1",
    "run simulation(s) aborted",
    "run simulation interrupted",
    "Warning: 'c1 out 0' is not a valid capacitor instance line, ignored!",
    "Error: unknown subckt: xload out 0 nosuchcell",
    "Warning: singular matrix:  check node float1",
    "Warning: Dynamic gmin stepping failed",
]
BENIGN_LINES = [
    "Note: No compatibility mode selected!",
    "Note: Starting true gmin stepping",
    "Note: Transient op finished successfully",
    "No. of Data Rows : 1018",
]


@pytest.mark.parametrize("line", FATAL_LINES)
def test_check_log_fatal(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(f"Circuit: * deck\n{line}\n", "deck.sp")


@pytest.mark.parametrize("line", BENIGN_LINES)
def test_check_log_benign(line):
    ngspice.check_log(f"Circuit: * deck\n{line}\n", "deck.sp")


@pytest.mark.ngspice
def test_unknown_method(tmp_path):
    log = assert_fails("unknown_method", tmp_path, "unsupported integration method")
    assert "ci_curOpt" in log


# start-up files

def fake_install(root, spinit_text=None):
    """An ngspice that records its arguments and environment, with its share folder laid out as installed."""
    (root / "bin").mkdir(parents=True)
    fake = root / "bin" / "ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '%s\\n' \"$@\" > {root}/arguments\n"
                    f"printf '%s\\n' \"$SPICE_SCRIPTS\" > {root}/scripts\n")
    fake.chmod(0o755)
    if spinit_text is not None:
        scripts = root / "share" / "ngspice" / "scripts"
        scripts.mkdir(parents=True)
        (scripts / "spinit").write_text(spinit_text)
    return fake


def test_every_run_skips_spiceinit_and_reads_the_installed_spinit(tmp_path, monkeypatch):
    fake_install(tmp_path / "install", "alias exit quit\n")
    monkeypatch.setenv("PATH", str(tmp_path / "install" / "bin"))
    monkeypatch.setenv("SPICE_SCRIPTS", str(tmp_path / "elsewhere"))
    ngspice.run_control("* deck\n.end\n", tmp_path / "run", "deck")
    arguments = (tmp_path / "install" / "arguments").read_text().split()
    print(f"ngspice called with {arguments}")
    assert arguments[:2] == ["-n", "-b"]
    assert (tmp_path / "install" / "scripts").read_text().strip() == str(tmp_path / "install" / "share" / "ngspice"
                                                                           / "scripts")


def test_missing_installed_spinit_fails(tmp_path, monkeypatch):
    fake_install(tmp_path / "install")
    monkeypatch.setenv("PATH", str(tmp_path / "install" / "bin"))
    with pytest.raises(ngspice.SimulationError, match="start-up file .*spinit does not exist"):
        ngspice.run_control("* deck\n.end\n", tmp_path / "run", "deck")
    assert not (tmp_path / "install" / "arguments").exists()


def test_spinit_digest_follows_the_file(tmp_path, monkeypatch):
    fake_install(tmp_path / "install", "alias exit quit\n")
    monkeypatch.setenv("PATH", str(tmp_path / "install" / "bin"))
    before = ngspice.spinit_digest()
    (tmp_path / "install" / "share" / "ngspice" / "scripts" / "spinit").write_text("alias exit quit\nset x\n")
    assert ngspice.spinit_digest() != before


def test_missing_spinit_line_is_fatal():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("Warning: can't find the initialization file spinit.\n", "deck.sp")


@pytest.mark.ngspice
def test_spiceinit_in_home_changes_no_run(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("option temp=150\n")
    monkeypatch.setenv("HOME", str(home))
    deck = "* diode\n.option num_threads=1\nv1 a 0 pwl(0 0 1n 0.7)\nd1 a 0 dmod\n.model dmod d(is=1e-14)\n" \
           ".tran 10p 1n\n.end\n"

    # check that ngspice itself reads the file when it is started without -n
    (tmp_path / "plain.sp").write_text(deck)
    plain = subprocess.run(["ngspice", "-b", "-r", "plain.raw", "plain.sp"], capture_output=True, text=True,
                           cwd=tmp_path)
    assert "TEMP = 150" in plain.stdout, plain.stdout[-2000:]

    waves = ngspice.run(deck, tmp_path / "run", "diode", ["i(v1)"], 1e-9)
    log_text = (tmp_path / "run" / "diode.log").read_text()
    print(f"current at 0.7 V {waves['i(v1)'][-1]:.4g} A")
    assert "TEMP = 27" in log_text
    assert waves["i(v1)"][-1] == pytest.approx(-5.67e-3, rel=0.01)
