"""Input pin capacitance"""

from pathlib import Path

import numpy as np
import pytest

from bistable import capacitance, config, netlist
from bistable.capacitance import CapacitanceError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxbp_1"
NETLISTS = ROOT / "build" / "netlists"
TRANSITION = 0.1e-9


@pytest.fixture(scope="module")
def run_config():
    return config.load(ROOT / "configs" / "sky130hd_tt.toml")


@pytest.fixture(scope="module")
def flop_netlist(run_config):
    path = NETLISTS / f"{CELL}.spice"
    if not path.is_file():
        print(f"extracting {CELL}")
        netlist.extract(run_config.corner.kit_root, CELL, NETLISTS)
    return path


@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["pin_cap_ground", "pin_cap_split"])
def test_known_capacitor(run_config, tmp_path, case):
    result = capacitance.measure(run_config, case, "A", [{}], CASES / f"{case}.spice", tmp_path, TRANSITION)
    print(f"{case}: rise {result['rise_capacitance'] * 1e3:.4f} fF, fall {result['fall_capacitance'] * 1e3:.4f} fF")

    # expect Q = 2 fF x VDD from the pin source for both loads
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert result[key] == pytest.approx(2e-15 * 1e12, rel=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "pin, side_states",
    [("CLK", [{"D": 0}, {"D": 1}]), ("D", [{"CLK": 0}, {"CLK": 1}])],
)
def test_flop_pins(run_config, flop_netlist, tmp_path, pin, side_states):
    result = capacitance.measure(run_config, CELL, pin, side_states, flop_netlist, tmp_path, TRANSITION)
    print(
        f"{pin}: rise {result['rise_capacitance'] * 1e3:.4f} fF with {result['rise_state']}, "
        f"fall {result['fall_capacitance'] * 1e3:.4f} fF with {result['fall_state']}, "
        f"mean {result['capacitance'] * 1e3:.4f} fF with {result['capacitance_state']}"
    )
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert 0.5e-3 < result[key] < 10e-3
    for key in ("rise_state", "fall_state", "capacitance_state"):
        assert result[key] in side_states


# per-state results in farads, with each value largest in a different state
STUB_RESULTS = [
    {"state": {"D": 0}, "rise": 2.1e-15, "fall": 1.9e-15},
    {"state": {"D": 1}, "rise": 2.0e-15, "fall": 2.05e-15},
]


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_largest_state_kept(run_config, tmp_path, monkeypatch, order):
    results = STUB_RESULTS if order == "as listed" else STUB_RESULTS[::-1]
    monkeypatch.setattr(capacitance, "simulate", lambda *args: [dict(r) for r in results])
    states = [r["state"] for r in results]
    result = capacitance.measure(run_config, CELL, "CLK", states, CASES / "pin_cap_ground.spice", tmp_path, TRANSITION)
    print(f"{order}: {result}")
    assert result["rise_capacitance"] == pytest.approx(2.1e-3)
    assert result["rise_state"] == {"D": 0}
    assert result["fall_capacitance"] == pytest.approx(2.05e-3)
    assert result["fall_state"] == {"D": 1}
    assert result["capacitance"] == pytest.approx(2.025e-3)
    assert result["capacitance_state"] == {"D": 1}


def test_missing_netlist(run_config, tmp_path):
    with pytest.raises(CapacitanceError, match="cannot read netlist"):
        capacitance.measure(run_config, CELL, "CLK", [{"D": 0}], tmp_path / "absent.spice", tmp_path, TRANSITION)


def test_cell_not_in_netlist(run_config, tmp_path):
    with pytest.raises(CapacitanceError, match="no .subckt"):
        capacitance.measure(run_config, CELL, "A", [{}], CASES / "pin_cap_ground.spice", tmp_path, TRANSITION)


def test_gate_inputs(flop_netlist):
    assert capacitance.gate_inputs(flop_netlist.read_text(), CELL) == {"CLK", "D"}


@pytest.mark.parametrize(
    "pin, side_states, match",
    [
        ("CLK", [{}], "leaves D undriven"),
        ("CLK", [], "no side state"),
        ("CLK", [{"D": 0, "CLK": 1}], "not another input"),
        ("CLK", [{"D": 2}], "must be 0 or 1"),
        ("VPWR", [{"D": 0}], "is a supply"),
        ("E", [{"D": 0}], "not a port"),
    ],
)
def test_bad_side_states(run_config, flop_netlist, tmp_path, pin, side_states, match):
    with pytest.raises(CapacitanceError, match=match):
        capacitance.measure(run_config, CELL, pin, side_states, flop_netlist, tmp_path, TRANSITION)


@pytest.mark.parametrize("transition", [0.0, -1e-12, 1e-6, 0.1])
def test_transition_out_of_range(run_config, tmp_path, transition):
    with pytest.raises(CapacitanceError, match="in seconds"):
        capacitance.measure(run_config, "pin_cap_ground", "A", [{}], CASES / "pin_cap_ground.spice", tmp_path, transition)


@pytest.mark.parametrize("share, settled", [(0.99e-3, True), (1.01e-3, False)])
def test_settling_limit(share, settled):
    # build a square current pulse, then a small residue held to the window end
    time = np.array([0.0, 1e-12, 100e-12, 101e-12, 1e-9 - 1e-15, 1e-9])
    pulse = -1e-5
    charge = pulse * 100e-12
    residue = share * abs(charge) / capacitance.LEFT_HORIZON
    current = np.array([0.0, pulse, pulse, 0.0, 0.0, residue])
    if settled:
        value = capacitance.edge_capacitance(time, current, (0.0, 1e-9), 1.0, True, "pulse")
        assert value == pytest.approx(abs(charge), rel=1e-3)
    else:
        with pytest.raises(CapacitanceError, match="not settled"):
            capacitance.edge_capacitance(time, current, (0.0, 1e-9), 1.0, True, "pulse")


@pytest.mark.parametrize("rising", [True, False])
def test_wrong_charge_sign(rising):
    time = np.array([0.0, 1e-12, 100e-12, 101e-12, 1e-9])
    pulse = 1e-5 if rising else -1e-5
    current = np.array([0.0, pulse, pulse, 0.0, 0.0])
    with pytest.raises(CapacitanceError, match="wrong sign"):
        capacitance.edge_capacitance(time, current, (0.0, 1e-9), 1.0, rising, "pulse")
