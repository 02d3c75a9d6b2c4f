"""Drift of each change kind on a part of the sample"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bistable import config as config_module, drift
from bistable.ngspice import SimulationError

pytestmark = [pytest.mark.ngspice, pytest.mark.slow]

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "configs/ci.toml"
BASELINE = ROOT / "baselines" / "tt_025C_1v80.json"
FLOP = "sky130_fd_sc_hd__dfxbp_1"

# one cell, the corners of one constraint table and one delay point
PART = drift.Selection(cells=(FLOP,), classes=("setup_rising", "rising_edge"), edges=("rise_constraint",),
                       delay_points=1, pins=())

HOT_HEADER = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib"


def run(tmp_path, settings, netlist_dir="build/netlists", baseline=None, log=print):
    report = tmp_path / "drift.txt"
    result = drift.check(CONFIG, settings, baseline, PART, netlist_dir=netlist_dir, work_dir=tmp_path / "work",
                         workers=0, report_path=report, log=log)
    return result, report.read_text()


def causes(result):
    return {item.causes for item in result["drifted"]}


def changed_model_library(folder):
    """A copy of the tt section whose FET parameters raise the nfet_01v8 threshold by 20 mV."""
    kit = config_module.kit_root("sky130A") / "libs.tech" / "combined"
    folder.mkdir(parents=True, exist_ok=True)
    parameters = (kit / "continuous" / "parameters_fet_tt.spice").read_text()
    changed, count = re.subn(r"(\.param sw_vth0_sky130_fd_pr__nfet_01v8 = \{)0\.0", r"\g<1>0.02", parameters)
    assert count == 1, "the nfet_01v8 threshold line of parameters_fet_tt.spice was not found"
    (folder / "parameters_fet_tt.spice").write_text(changed)

    # copy the section, every include but the changed one pointing at the kit
    lines = []
    inside = False
    for line in (kit / "sky130.lib.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", "tt"]:
            inside = True
        if not inside:
            continue
        if words and words[0].lower() == ".include":
            target = words[1].strip("\"'")
            path = folder / "parameters_fet_tt.spice" if target.endswith("parameters_fet_tt.spice") else kit / target
            line = f".include {path}"
        lines.append(line)
        if words[:2] == [".endl", "tt"]:
            break
    library = folder / "sky130.lib.spice"
    library.write_text("\n".join(lines) + "\n")
    return library


def doubled_netlists(folder):
    """Netlists with dfxbp_1's master-latch output inverter (gate a_466_413#, drain a_634_159#) at twice its length."""
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "build" / "netlists").glob("*.spice"):
        text = path.read_text()
        if path.stem == FLOP:
            lines = []
            for line in text.splitlines():
                words = line.split()
                if line.startswith("X") and words[2] == "a_466_413#" and "a_634_159#" in (words[1], words[3]):
                    line = line.replace(" l=0.15", " l=0.3")
                lines.append(line)
            text = "\n".join(lines) + "\n"
        (folder / path.name).write_text(text)
    return folder


@pytest.fixture(scope="module")
def side_by_side(tmp_path_factory):
    """The changes of the tests below, started together in threads of their own.

    Each check runs one ngspice at a time, because every round of four points fits in one chunk, so running
    them side by side keeps both cores of a CI machine busy. The CPU-s in their reports count the ngspice runs
    of every check that ended in the same interval, so they are not the cost of one change.
    """
    def quiet(*_):
        pass

    folder = tmp_path_factory.mktemp("changes")
    jobs = {
        "corner": dict(settings=[f"corner.liberty_header={HOT_HEADER}", "corner.temperature=100"],
                       baseline=BASELINE),
        "model": dict(settings=[f"corner.model_lib={changed_model_library(folder / 'models')}"]),
        "tstep": dict(settings=["ngspice.tstep_ps=20"]),
        "tmax5": dict(settings=["ngspice.tmax_ps=5"]),
        "two": dict(settings=["ngspice.reltol=1e-4"], netlist_dir=doubled_netlists(folder / "netlists")),
    }
    executor = ThreadPoolExecutor(max_workers=len(jobs))
    futures = {name: executor.submit(run, folder / name, log=quiet, **job) for name, job in jobs.items()}
    yield {"folder": folder, **futures}
    executor.shutdown(wait=True)


def test_corner_change_needs_its_baseline(tmp_path, side_by_side):
    settings = [f"corner.liberty_header={HOT_HEADER}", "corner.temperature=100"]
    print("tt_100C_1v80 without --baseline")
    with pytest.raises(drift.DriftError, match=r"no baseline for corner tt_100C_1v80.*--baseline"):
        run(tmp_path, settings)

    print("tt_100C_1v80 against the tt_025C_1v80 baseline")
    result, text = side_by_side["corner"].result()
    print(text)
    assert result["drifted"], "100 C moved no entry past the tolerance"
    assert causes(result) == {"corner"}
    assert "corner tt_025C_1v80 -> tt_100C_1v80 (temperature 25 -> 100 C)" in text


def test_model_file_change(side_by_side):
    result, text = side_by_side["model"].result()
    print(text)
    assert result["drifted"], "a 20 mV nfet threshold moved no entry past the tolerance"
    assert causes(result) == {"model file parameters_fet_tt.spice"}
    assert f"model file {side_by_side['folder'] / 'models' / 'parameters_fet_tt.spice'}" in text


def test_coarser_tmax_flagged_with_its_cause(tmp_path):
    # the option change with the largest measured drift, which the planted tolerance fault must not hide
    result, text = run(tmp_path, ["ngspice.tmax_ps=20"])
    assert result["drifted"], "tmax 10 -> 20 ps moved no entry past the drift tolerance"
    assert causes(result) == {"tmax"}, f"tmax 10 -> 20 ps was blamed on {causes(result)}"
    worst = max(result["drifted"], key=lambda item: abs(item.difference) / item.tolerance)
    print(f"largest drift {worst.difference:+.3f} ps against a tolerance of {worst.tolerance:.3f} ps")
    assert abs(worst.difference) >= 3 * worst.tolerance


@pytest.mark.xfail(raises=SimulationError, strict=True,
                   reason="ngspice 45 aborts a setup probe with 'Timestep too small' when tmax is 5 ps and tstep "
                          "10 ps; listed in signoff/pending as spec:drift:tmax_abort")
def test_tmax_dividing_tstep(side_by_side):
    result, text = side_by_side["tmax5"].result()
    print(text)
    assert causes(result) <= {"tmax"}


def test_tstep_alone_moves_nothing(side_by_side):
    # ngspice takes its largest step from tmax, which every deck gives, and tstep only sizes the first step
    result, text = side_by_side["tstep"].result()
    print(text)
    assert not result["drifted"], "tstep 10 -> 20 ps moved an entry although tmax is in every deck"
    assert "tstep 10 -> 20 ps" in text
    assert "NO DRIFT" in text


def test_two_changes_each_named_for_its_share(side_by_side):
    result, text = side_by_side["two"].result()
    print(text)
    assert result["drifted"]
    assert result["put_back_cost"].kinds, "no entry was rerun with a change put back"
    print(f"causes: {sorted(causes(result))}")

    # every table's largest drift has a share for each change, and the inverter's covers it
    for named, shares, item in result["shares"].values():
        print(f"{item.entry.table_label} at {item.entry.point_label}: {item.difference:+.3f} ps, shares {shares}")
        assert set(shares) == {f"netlist {FLOP}", "reltol"}
        assert f"netlist {FLOP}" in named
        assert abs(shares[f"netlist {FLOP}"] + shares["reltol"] - item.difference) <= 2 * item.tolerance
    assert "shares of the changes at the largest drifted entry of each table" in text
    assert any("reltol" in named for named, _, _ in result["shares"].values()), "reltol was named for no table"
