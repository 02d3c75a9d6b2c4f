"""Planted faults"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from bistable import liberty
from bistable.thresholds import read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FLOP = CASES / "liberty" / "ff.json"
HEADER = CASES / "header_derate05.lib"
SWAP_PATCH = Path(__file__).parent / "faults" / "swap_setup_hold.patch"


def constraint_tables(path, cell, pin):
    library = parse_liberty(Path(path).read_text())
    found = {}
    for group in library.get_groups("cell"):
        if group.args[0].value != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if pin_group.args[0].value != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                timing_type = timing["timing_type"].value
                assert timing_type not in found, f"{timing_type} written twice"
                found[timing_type] = {
                    table.group_name: [[float(x) for x in row.value.split(",")] for row in table["values"]]
                    for table in timing.groups
                }
    return found


def stored_tables(path):
    data = json.loads(Path(path).read_text())
    return {arc["timing_type"]: arc["tables"] for arc in data["timing"] if arc["kind"] == "constraint"}


def patched_library(folder, out):
    """Write OUT from the stored flop with a patched copy of the package, in a process of its own."""
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    shutil.copytree(ROOT / "bistable", folder / "bistable", ignore=shutil.ignore_patterns("__pycache__"))
    copy = folder / "bistable" / "liberty.py"
    result = subprocess.run(
        [patch, "-p1", "--batch", "--forward", "-d", str(folder), "-i", str(SWAP_PATCH)],
        capture_output=True, text=True, check=False,
    )
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and "offset" not in result.stdout, \
        "swap_setup_hold.patch no longer applies to bistable/liberty.py as written"
    assert copy.read_text() != (ROOT / "bistable" / "liberty.py").read_text()
    script = ("import sys; from bistable import liberty; from bistable.thresholds import read_header; "
              "liberty.write_library([sys.argv[1]], read_header(sys.argv[2]), 'bistable_test', sys.argv[3])")
    done = subprocess.run([sys.executable, "-c", script, str(FLOP), str(HEADER), str(out)],
                          capture_output=True, text=True, cwd=folder, env={"PYTHONPATH": str(folder)}, check=False)
    assert done.returncode == 0, done.stderr
    return out


def test_swap_setup_hold_patch(tmp_path):
    header = read_header(HEADER)
    stored = stored_tables(FLOP)
    assert stored["setup_rising"] != stored["hold_rising"]

    # write with the writer as it is
    clean = liberty.write_library([FLOP], header, "bistable_test", tmp_path / "clean.lib")
    tables = constraint_tables(clean, "bistable_test_ff", "D")
    assert tables["setup_rising"] == stored["setup_rising"]
    assert tables["hold_rising"] == stored["hold_rising"]
    print("clean writer keeps setup_rising and hold_rising apart")

    # write with the patched copy
    faulty = patched_library(tmp_path / "patched", tmp_path / "faulty.lib")
    tables = constraint_tables(faulty, "bistable_test_ff", "D")
    assert tables["setup_rising"] == stored["hold_rising"]
    assert tables["hold_rising"] == stored["setup_rising"]
    print("patched writer emits setup_rising with the hold_rising tables")
