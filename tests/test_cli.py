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
