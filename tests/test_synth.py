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
SIX_CELLS = CASES / "six_cells.lib"
FLOP = "sky130_fd_sc_hd__dfxbp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_4"
SCAN_FLOP = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"

# regs.v holds shift_q[7:0] and count_q[3:0] in plain flip-flops, upper_q[3:0] in flip-flops cleared by
# rst_n, held_q[3:0] in flip-flops with an enable, and snapshot_q[3:0] in latches
REGS_FLOPS = 8 + 4
REGS_RESET_FLOPS = 4
REGS_ENABLE_FLOPS = 4
REGS_LATCHES = 4
REGS_ALL = REGS_FLOPS + REGS_RESET_FLOPS + REGS_ENABLE_FLOPS + REGS_LATCHES
NO_ASYNC_RESET = "dffs with async set or reset are not supported"


def test_regs_maps_every_register(tmp_path):
    print("map synth/regs.v onto six_cells.lib")
    outcome = synth.run(SIX_CELLS, tmp_path / "synth.txt")
    assert outcome["passed"], outcome["reasons"]
    assert outcome["registers"] == REGS_ALL
    assert outcome["mapped_by_cell"] == {FLOP: REGS_FLOPS, RESET_FLOP: REGS_RESET_FLOPS,
                                         ENABLE_FLOP: REGS_ENABLE_FLOPS, LATCH: REGS_LATCHES}
    assert outcome["placed"] == {"held_q": {ENABLE_FLOP: [0, 1, 2, 3]}}
    assert outcome["barred"] == {SCAN_FLOP: 0}
    text = (tmp_path / "synth.txt").read_text()
    assert f"Registers before mapping: {REGS_ALL}" in text
    assert f"  $_DFF_PN0_: {REGS_RESET_FLOPS}" in text
    assert f"  $_DFFE_PP_: {REGS_ENABLE_FLOPS}" in text
    assert f"  $_DLATCH_P_: {REGS_LATCHES}" in text
    assert f"Library registers after mapping: {REGS_ALL}" in text
    assert f"  {RESET_FLOP}: {REGS_RESET_FLOPS}" in text
    assert f"Register held_q, to be on {ENABLE_FLOP}: 4 on {ENABLE_FLOP}" in text
    assert f"Registers on {SCAN_FLOP} (a scan flop, barred): 0" in text


def test_enable_register_on_plain_flops_fails(tmp_path):
    # without an enable flop, dfflibmap puts held_q on dfxbp_1 behind a multiplexer, and every bit still counts
    print("map synth/regs.v onto flop_latch_gate_reset.lib, which has no enable flop")
    outcome = synth.run(FLOP_LATCH_GATE_RESET, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert outcome["registers"] == outcome["mapped"] == REGS_ALL
    assert outcome["mapped_by_cell"][FLOP] == REGS_FLOPS + REGS_ENABLE_FLOPS
    assert outcome["reasons"] == [f"held_q[0], held_q[1], held_q[2], held_q[3] must be on {ENABLE_FLOP}, "
                                  f"not on {FLOP}"]
    assert "Result: FAIL" in (tmp_path / "synth.txt").read_text()


def test_plain_registers_on_the_scan_flop_fail(tmp_path):
    # dfflibmap passes over a cell with inputs that its ff group does not read, so the copy drops SCD and SCE
    print("map synth/regs.v onto a copy of six_cells.lib whose scan flop reads as the smallest plain flop")
    text = SIX_CELLS.read_text()
    scan = text.index(f"    cell ({SCAN_FLOP})")
    enable = text.index(f"    cell ({ENABLE_FLOP})")
    plain = SIX_CELLS.read_text()[text.index(f"    cell ({FLOP})"):text.index(f"    cell ({LATCH})")]
    plain = plain.replace(f"cell ({FLOP})", f"cell ({SCAN_FLOP})").replace("area : 20.0;", "area : 10.0;")
    lib = tmp_path / "scan_as_plain.lib"
    lib.write_text("/* Deliberate test bug: sdfxtp_1 is written as a plain flip-flop with the smallest area,\n"
                   "   so dfflibmap puts the plain registers on the scan flop. */\n"
                   + text[:scan] + plain + text[enable:])
    outcome = synth.run(lib, tmp_path / "synth.txt")
    assert not outcome["passed"]
    assert outcome["mapped_by_cell"][SCAN_FLOP] == REGS_FLOPS
    assert outcome["barred"] == {SCAN_FLOP: REGS_FLOPS}
    assert outcome["reasons"] == [f"{REGS_FLOPS} register(s) on {SCAN_FLOP}, a scan flop, which a design without "
                                  f"scan must not use"]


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
                        top="latch_enable", placed={})
    assert outcome["passed"], outcome["reasons"]
    assert outcome["mapped_by_cell"] == {LATCH: 2}


def test_reader_follows_the_file_suffix():
    print("read .sv through read_slang and .v through read_verilog")
    files = ("b.json", "a.json", "m.json")
    script = synth.yosys_script(CASES / "latch_enable.sv", "latch_enable", FLOP_LATCH_GATE, *files)
    assert script.splitlines()[0] == f"read_slang {CASES / 'latch_enable.sv'}"
    script = synth.yosys_script(CASES / "async_reset.v", "async_reset", FLOP_LATCH_GATE, *files)
    assert script.splitlines()[0] == f'read_verilog "{CASES / "async_reset.v"}"'
    assert script.splitlines()[-1] == 'write_json "m.json"'
    with pytest.raises(synth.SynthError, match="white space"):
        synth.yosys_script(Path("/tmp/a folder/latch.sv"), "latch", FLOP_LATCH_GATE, *files)


def test_clock_gate_is_not_a_register():
    print("read the register cells of flop_latch_gate.lib and flop_latch_gate_reset.lib")
    assert synth.library_registers(FLOP_LATCH_GATE) == {FLOP, LATCH}
    assert synth.library_registers(FLOP_LATCH_GATE_RESET) == {FLOP, LATCH, RESET_FLOP}
    assert synth.library_registers(SIX_CELLS) == {FLOP, LATCH, RESET_FLOP, SCAN_FLOP, ENABLE_FLOP}


def test_async_reset_fails(tmp_path):
    print("map a flip-flop with an asynchronous reset onto one_flop.lib, which has no reset flop")
    outcome = synth.run(ONE_FLOP, tmp_path / "synth.txt", design=CASES / "async_reset.v", top="async_reset",
                        placed={})
    assert not outcome["passed"]
    assert outcome["registers"] == 1 and outcome["mapped"] is None
    assert NO_ASYNC_RESET in outcome["reasons"][0]
    assert "FAIL" in (tmp_path / "synth.txt").read_text()


def test_async_reset_maps_onto_the_reset_flop(tmp_path):
    print("map a flip-flop with an asynchronous reset onto flop_reset.lib")
    outcome = synth.run(FLOP_RESET, tmp_path / "synth.txt", design=CASES / "async_reset.v", top="async_reset",
                        placed={})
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


# placement of the enable register and the barred scan flop, on netlists of the form that write_json gives

def placed_in(name, placed=synth.REGS_PLACED):
    module = synth.read_netlist((CASES / name).read_text(), "regs")
    found, used = synth.placements(module, synth.library_outputs(SIX_CELLS), placed)
    return found, used, synth.placement_faults(found, used, placed)


def test_netlist_with_every_register_in_place_passes():
    print("check mapped_ok.json")
    found, used, reasons = placed_in("mapped_ok.json")
    assert found == {"held_q": {ENABLE_FLOP: [0, 1, 2, 3]}} and used == {SCAN_FLOP: 0} and reasons == []


def test_netlist_with_the_enable_register_elsewhere_fails():
    # held_q[2] sits on dfxbp_1 behind a $_MUX_
    print("check mapped_enable_elsewhere.json")
    found, _, reasons = placed_in("mapped_enable_elsewhere.json")
    assert found == {"held_q": {ENABLE_FLOP: [0, 1, 3], FLOP: [2]}}
    assert reasons == [f"held_q[2] must be on {ENABLE_FLOP}, not on {FLOP}"]


def test_netlist_with_a_scan_flop_fails():
    # shift_q[1] sits on sdfxtp_1 with SCE tied low
    print("check mapped_scan.json")
    _, used, reasons = placed_in("mapped_scan.json")
    assert used == {SCAN_FLOP: 1}
    assert reasons == [f"1 register(s) on {SCAN_FLOP}, a scan flop, which a design without scan must not use"]


def test_netlist_without_the_wire_fails():
    print("check mapped_ok.json for a register that it does not hold")
    _, _, reasons = placed_in("mapped_ok.json", placed={"kept_q": ENABLE_FLOP})
    assert reasons == [f"the mapped netlist has no wire kept_q, whose register must be on {ENABLE_FLOP}"]


def test_register_driven_by_no_cell_fails():
    # held_q[1] tied to a constant, so no cell drives it
    print("check mapped_ok.json with held_q[1] tied low")
    module = synth.read_netlist((CASES / "mapped_ok.json").read_text(), "regs")
    module["netnames"]["held_q"]["bits"][1] = "0"
    found, used = synth.placements(module, synth.library_outputs(SIX_CELLS), synth.REGS_PLACED)
    assert synth.placement_faults(found, used, synth.REGS_PLACED) == [
        f"held_q[1] must be on {ENABLE_FLOP}, not on no cell"]


@pytest.mark.parametrize("text, message", [
    ("", "could not read module regs"),
    ('{"modules": {"other": {"cells": {}, "netnames": {}}}}', "could not read module regs"),
    ('{"modules": {"regs": {"cells": [], "netnames": {}}}}', "no cells or netnames table"),
    ('{"modules": {"regs": {"cells": {"a": {"type": "x"}}, "netnames": {}}}}', "cell a of the mapped netlist"),
    ('{"modules": {"regs": {"cells": {}, "netnames": {"n": {}}}}}', "net n of the mapped netlist has no bits"),
])
def test_garbled_netlist_fails(text, message):
    print(f"read the netlist {text!r}")
    with pytest.raises(synth.SynthError, match=message):
        synth.read_netlist(text, "regs")


def test_cell_of_unknown_type_fails():
    print("check mapped_ok.json with a cell that neither Yosys nor the library has")
    module = synth.read_netlist((CASES / "mapped_ok.json").read_text(), "regs")
    module["cells"]["held_0"]["type"] = "nokit_flop"
    with pytest.raises(synth.SynthError, match="type nokit_flop, neither Yosys's nor the library's"):
        synth.placements(module, synth.library_outputs(SIX_CELLS), synth.REGS_PLACED)
