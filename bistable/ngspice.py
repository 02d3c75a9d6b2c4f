"""ngspice batch runs"""

import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .rawfile import RawFileError, read_raw


class SimulationError(Exception):
    pass


# log lines that void a run even when ngspice exits 0
FATAL_PATTERNS = [
    r"timestep too small",
    r"\berror\b",
    r"simulation\(s\) aborted",
    r"transient analysis aborted",
    r"\baborted\b",
    r"singular matrix",
    r"gmin stepping failed",
    r"source stepping failed",
    r"iteration limit reached",
    r"could not find",
    r"unknown subckt",
    r"no such vector",
    r"\binterrupted\b",
    r"\bignored\b",
    r"unsupported integration method",
    r"can't find the initialization file",
]
FATAL = re.compile("|".join(FATAL_PATTERNS), re.IGNORECASE)

# harmless lines that match the patterns above
BENIGN = re.compile(r"^\s*(note:|warning: .*isn't|.*errors? = 0)", re.IGNORECASE)


def version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SimulationError("ngspice --version printed no version line")


def spinit():
    """The start-up file that every run of the project reads: scripts/spinit under the share folder of the
    ngspice that PATH gives.
    """
    found = shutil.which("ngspice")
    if found is None:
        raise SimulationError("ngspice is not on PATH")
    path = Path(found).resolve().parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if not path.is_file():
        raise SimulationError(f"ngspice's installed start-up file {path} does not exist")
    return path


def spinit_digest():
    return hashlib.sha256(spinit().read_bytes()).hexdigest()


def check_log(text, deck, allowed=None):
    for line in text.splitlines():
        if allowed is not None and allowed.search(line):
            continue
        if FATAL.search(line) and not BENIGN.search(line):
            raise SimulationError(f"{deck}: ngspice reported: {line.strip()}")


def _invoke(deck_text, folder, name, arguments, timeout=None):
    """Write the deck, run ngspice on it in FOLDER and keep its log; returns the log text.

    TIMEOUT in seconds, where given, ends a run that hangs and fails it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)

    # Read no .spiceinit (-n), because ngspice 45 reads $HOME/.spiceinit even in batch mode, and point
    # SPICE_SCRIPTS at the installed spinit, which the provenance hashes. The decks set num_threads=1 too.
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_NO_DATASEEDS="1", SPICE_SCRIPTS=str(spinit().parent))
    try:
        result = subprocess.run(
            ["ngspice", "-n", "-b", *arguments, deck.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
            text=True,
            env=env,
            check=False,
            timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice timed out after {timeout} s") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}; see {log}")
    return result.stdout


def run_control(deck_text, folder, name):
    """Run a deck whose control block writes its own raw files; the caller reads and judges them."""
    return _invoke(deck_text, folder, name, [])


def run(deck_text, folder, name, vectors, tstop, keep_raw=False, allowed=None, timeout=None):
    """Run one deck in its run folder and return the named vectors as arrays.

    ALLOWED is a compiled pattern of log lines that the caller expects and judges itself,
    such as a measurement that may find no crossing.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    if raw.exists():
        raw.unlink()

    # judge the run before anything is measured, and drop the raw file of a failed run too
    try:
        text = _invoke(deck_text, folder, name, ["-r", raw.name], timeout)
        check_log(text, deck, allowed)
        if not raw.exists():
            raise SimulationError(f"{deck}: ngspice wrote no raw file; see {log}")
        data = read_raw(raw)
    except RawFileError as error:
        raise SimulationError(str(error)) from error
    finally:
        if not keep_raw and raw.exists():
            raw.unlink()
    missing = [vector for vector in vectors if vector.lower() not in data]
    if missing:
        raise SimulationError(f"{deck}: raw file lacks {', '.join(missing)}")
    last = float(data["time"][-1])
    if last < tstop * (1 - 1e-9):
        raise SimulationError(f"{deck}: transient stopped at {last:.4g} s, short of tstop {tstop:.4g} s")
    return {key: np.asarray(value) for key, value in data.items()}
