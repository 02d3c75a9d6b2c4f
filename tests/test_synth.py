"""Yosys mapping tests"""

from pathlib import Path

import pytest

from bistable import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "synth"
ONE_FLOP = CASES / "one_flop.lib"

# regs.v holds shift_q[7:0] and count_q[3:0]
REGS_REGISTERS = 8 + 4


def test_regs_maps_every_register(tmp_path):
    print("map synth/regs.v onto one_flop.lib")
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt")
    assert outcome["passed"], outcome["reasons"]
    assert outcome["registers"] == REGS_REGISTERS
    assert outcome["mapped_by_cell"] == {"sky130_fd_sc_hd__dfxbp_1": REGS_REGISTERS}
    text = (tmp_path / "synth.txt").read_text()
    assert f"Registers before mapping: {REGS_REGISTERS}" in text
    assert f"Library flip-flops after mapping: {REGS_REGISTERS}" in text


def test_async_reset_fails(tmp_path):
    print("map a flip-flop with an asynchronous reset")
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt", design=CASES / "async_reset.v", top="async_reset")
    assert not outcome["passed"]
    assert outcome["registers"] == 1 and outcome["mapped"] is None
    assert "FAIL" in (tmp_path / "synth.txt").read_text()


def test_missing_library_fails(tmp_path):
    print("map onto a library that does not exist")
    outcome = synth.run(tmp_path / "absent.lib", tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert "absent.lib" in outcome["reasons"][0]


def test_missing_yosys_fails(tmp_path, monkeypatch):
    print("map with no yosys on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert "yosys" in outcome["reasons"][0]


def test_yosys_error_fails(tmp_path):
    print("map a top module that does not exist")
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt", top="nothere")
    assert not outcome["passed"]
    assert "ERROR" in outcome["reasons"][0]


def test_library_without_flops_fails(tmp_path):
    print("map onto a library with no ff group")
    lib = tmp_path / "no_flop.lib"
    lib.write_text(ONE_FLOP.read_text().replace("ff (IQ, IQ_N)", "latch (IQ, IQ_N)"))
    outcome = synth.run(lib, tmp_path / "synth.txt")
    assert not outcome["passed"]


def test_assess_leftover_and_count():
    print("assess stat counts by hand")
    flops = {"sky130_fd_sc_hd__dfxbp_1"}
    before = {"$_DFF_P_": 3, "$_XOR_": 2}

    registers, mapped, left, reasons = synth.assess(before, {"sky130_fd_sc_hd__dfxbp_1": 3, "$_XOR_": 2}, flops)
    assert (registers, mapped, left, reasons) == (3, {"sky130_fd_sc_hd__dfxbp_1": 3}, {}, [])

    # one flop left as Yosys's own cell
    registers, mapped, left, reasons = synth.assess(before, {"sky130_fd_sc_hd__dfxbp_1": 2, "$_DFF_P_": 1}, flops)
    assert left == {"$_DFF_P_": 1} and reasons

    # fewer library flops than registers
    assert synth.assess(before, {"sky130_fd_sc_hd__dfxbp_1": 2}, flops)[3]

    # coarse cells and designs without registers
    assert synth.assess({"$dff": 1}, {"sky130_fd_sc_hd__dfxbp_1": 1}, flops)[3]
    assert synth.assess({"$_XOR_": 1}, {"$_XOR_": 1}, flops)[3]


@pytest.mark.parametrize(
    "cell_type, internal",
    [("$_DFF_P_", True), ("$_DFF_PN0_", True), ("$_SDFFE_PP0P_", True), ("$_DLATCH_P_", True),
     ("$_FF_", True), ("$adff", True), ("$dffe", True), ("$sdff", True), ("$_XOR_", False),
     ("$_MUX_", False), ("sky130_fd_sc_hd__dfxbp_1", False)],
)
def test_internal_storage_names(cell_type, internal):
    assert synth.is_internal_storage(cell_type) is internal


@pytest.mark.parametrize("text", ["", "{", '{"design": {}}', '{"design": {"num_cells_by_type": {"$_DFF_P_": "x"}}}'])
def test_unparsed_stat_fails(text):
    print(f"parse the stat output {text!r}")
    with pytest.raises(synth.SynthError):
        synth.parse_stat(text, "test")
