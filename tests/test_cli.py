"""Command line"""

import argparse

import pytest

from bistable import cli
from bistable.pool import default_workers


@pytest.mark.parametrize("text", ["-1", str(default_workers() + 1), "two", "1.5"])
def test_workers_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        cli.workers(text)


@pytest.mark.parametrize("text, count", [("0", 0), ("1", 1), (str(default_workers()), default_workers())])
def test_workers_taken(text, count):
    assert cli.workers(text) == count


def test_workers_on_the_command_line(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["characterise", "configs/ci.toml", "--workers", "-1"])
    assert caught.value.code == 2
    assert "--workers: -1 is outside 0 to" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["characterise", "unseen", "crosscheck", "refine", "bench", "drift"])
def test_every_simulating_command_reports_its_cache(tmp_path, capsys, command):
    missing = str(tmp_path / "nokit.toml")
    assert cli.main([command, missing, "--no-cache"]) == 2
    assert "cache: not used (--no-cache)" in capsys.readouterr().out
    assert cli.main([command, missing, "--cache", str(tmp_path / "kept")]) == 2
    assert f"cache {tmp_path / 'kept'}: 0 hits, 0 misses, 0.0 ngspice CPU-s saved" in capsys.readouterr().out


def test_commands_that_do_not_simulate_take_no_cache(tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["liberty", str(tmp_path / "nokit.toml"), "--no-cache"])
