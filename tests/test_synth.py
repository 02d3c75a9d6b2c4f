"""Yosys mapping tests"""

import os
from pathlib import Path

import pytest

from bistable import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "synth"
ONE_FLOP = CASES / "one_flop.lib"
FLOP_LATCH_GATE = CASES / "flop_latch_gate.lib"
FLOP_LATCH_GATE_RESET = CASES / "flop_latch_gate_reset.lib"
FLOP_RESET = CASES / "flop_reset.lib"
FLOP = "sky130_fd_sc_hd__dfxbp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_4"

# regs.v holds shift_q[7:0] and count_q[3:0] in plain flip-flops, upper_q[3:0] in flip-flops cleared by
# rst_n, and snapshot_q[3:0] in latches
REGS_FLOPS = 8 + 4
REGS_RESET_FLOPS = 4
REGS_LATCHES = 4
REGS_ALL = REGS_FLOPS + REGS_RESET_FLOPS + REGS_LATCHES
NO_ASYNC_RESET = "dffs with async set or reset are not supported"


def test_regs_maps_every_register(tmp_path):
    print("map synth/regs.v onto flop_latch_gate_reset.lib")
    outcome = synth.run(FLOP_LATCH_GATE_RESET, tmp_path / "synth.txt")
    assert outcome["passed"], outcome["reasons"]
    assert outcome["registers"] == REGS_ALL
    assert outcome["mapped_by_cell"] == {FLOP: REGS_FLOPS, RESET_FLOP: REGS_RESET_FLOPS, LATCH: REGS_LATCHES}
    text = (tmp_path / "synth.txt").read_text()
    assert f"Registers before mapping: {REGS_ALL}" in text
    assert f"  $_DFF_PN0_: {REGS_RESET_FLOPS}" in text
    assert f"  $_DLATCH_P_: {REGS_LATCHES}" in text
    assert f"Library registers after mapping: {REGS_ALL}" in text
    assert f"  {RESET_FLOP}: {REGS_RESET_FLOPS}" in text


def test_latch_left_unmapped_fails(tmp_path):
    print("map synth/regs.v onto flop_reset.lib, which has no latch cell")
    outcome = synth.run(FLOP_RESET, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert outcome["registers"] == REGS_ALL and outcome["mapped"] is None
    assert "D latches are not supported" in outcome["reasons"][0]
    assert "Result: FAIL" in (tmp_path / "synth.txt").read_text()


def test_reset_flop_left_unmapped_fails(tmp_path):
    print("map synth/regs.v onto flop_latch_gate.lib, which has no reset flop")
    outcome = synth.run(FLOP_LATCH_GATE, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert outcome["registers"] == REGS_ALL and outcome["mapped"] is None
    assert "$_DFF_PN0_" in outcome["reasons"][0] and NO_ASYNC_RESET in outcome["reasons"][0]
    assert "Result: FAIL" in (tmp_path / "synth.txt").read_text()


def test_reset_flop_without_clear_fails(tmp_path):
    print("map synth/regs.v onto a library whose dfrtp_4 has lost its clear attribute")
    text = FLOP_LATCH_GATE_RESET.read_text()
    assert text.count('clear : "!RESET_B";') == 1
    lib = tmp_path / "no_clear.lib"
    lib.write_text(text.replace('clear : "!RESET_B";', ""))
    outcome = synth.run(lib, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert outcome["registers"] == REGS_ALL and outcome["mapped"] is None
    assert NO_ASYNC_RESET in outcome["reasons"][0]


def test_always_latch_maps_through_slang(tmp_path):
    print("map an always_latch with an enable, read by read_slang")
    outcome = synth.run(FLOP_LATCH_GATE, tmp_path / "synth.txt", design=CASES / "latch_enable.sv",
                        top="latch_enable")
    assert outcome["passed"], outcome["reasons"]
    assert outcome["mapped_by_cell"] == {LATCH: 2}


def test_reader_follows_the_file_suffix():
    print("read .sv through read_slang and .v through read_verilog")
    script = synth.yosys_script(CASES / "latch_enable.sv", "latch_enable", FLOP_LATCH_GATE, "b.json", "a.json")
    assert script.splitlines()[0] == f"read_slang {CASES / 'latch_enable.sv'}"
    script = synth.yosys_script(CASES / "async_reset.v", "async_reset", FLOP_LATCH_GATE, "b.json", "a.json")
    assert script.splitlines()[0] == f'read_verilog "{CASES / "async_reset.v"}"'
    with pytest.raises(synth.SynthError, match="white space"):
        synth.yosys_script(Path("/tmp/a folder/latch.sv"), "latch", FLOP_LATCH_GATE, "b.json", "a.json")


def test_clock_gate_is_not_a_register():
    print("read the register cells of flop_latch_gate.lib and flop_latch_gate_reset.lib")
    assert synth.library_registers(FLOP_LATCH_GATE) == {FLOP, LATCH}
    assert synth.library_registers(FLOP_LATCH_GATE_RESET) == {FLOP, LATCH, RESET_FLOP}


def test_async_reset_fails(tmp_path):
    print("map a flip-flop with an asynchronous reset onto one_flop.lib, which has no reset flop")
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt", design=CASES / "async_reset.v", top="async_reset")
    assert not outcome["passed"]
    assert outcome["registers"] == 1 and outcome["mapped"] is None
    assert NO_ASYNC_RESET in outcome["reasons"][0]
    assert "FAIL" in (tmp_path / "synth.txt").read_text()


def test_async_reset_maps_onto_the_reset_flop(tmp_path):
    print("map a flip-flop with an asynchronous reset onto flop_reset.lib")
    outcome = synth.run(FLOP_RESET, tmp_path / "synth.txt", design=CASES / "async_reset.v", top="async_reset")
    assert outcome["passed"], outcome["reasons"]
    assert outcome["registers"] == 1
    assert outcome["mapped_by_cell"] == {RESET_FLOP: 1}
    assert "$_DFF_PN0_: 1" in (tmp_path / "synth.txt").read_text()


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


def test_hung_yosys_fails(tmp_path, monkeypatch):
    print("map with a yosys that never ends, under a 1 s limit")
    stand_in = tmp_path / "bin" / "yosys"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\nexec sleep 30\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(synth, "YOSYS_TIMEOUT", 1)
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert "did not finish within 1 s" in outcome["reasons"][0]


def test_yosys_error_fails(tmp_path):
    print("map a top module that does not exist")
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt", top="nothere")
    assert not outcome["passed"]
    assert "ERROR" in outcome["reasons"][0]


def test_library_without_registers_fails(tmp_path):
    print("map onto a library with neither an ff nor a latch group")
    lib = tmp_path / "no_register.lib"
    lib.write_text(ONE_FLOP.read_text().replace("ff (IQ, IQ_N)", "statetable (\"CLK D\", \"IQ\")"))
    outcome = synth.run(lib, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert "no flip-flop or latch cell" in outcome["reasons"][0]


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

    # a latch left as Yosys's own cell
    registers, mapped, left, reasons = synth.assess(
        {"$_DFF_P_": 3, "$_DLATCH_P_": 1}, {"sky130_fd_sc_hd__dfxbp_1": 3, "$_DLATCH_P_": 1}, flops)
    assert (registers, left) == (4, {"$_DLATCH_P_": 1}) and reasons == ["1 $_DLATCH_P_ left unmapped"]

    # a reset register mapped, then one left as Yosys's own cell
    both = {"sky130_fd_sc_hd__dfxbp_1", "sky130_fd_sc_hd__dfrtp_4"}
    before = {"$_DFF_P_": 2, "$_DFF_PN0_": 1}
    registers, mapped, left, reasons = synth.assess(
        before, {"sky130_fd_sc_hd__dfxbp_1": 2, "sky130_fd_sc_hd__dfrtp_4": 1}, both)
    assert (registers, left, reasons) == (3, {}, [])
    registers, mapped, left, reasons = synth.assess(
        before, {"sky130_fd_sc_hd__dfxbp_1": 2, "$_DFF_PN0_": 1}, both)
    assert left == {"$_DFF_PN0_": 1} and reasons == ["1 $_DFF_PN0_ left unmapped"]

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
