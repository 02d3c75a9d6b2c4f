"""Cell extraction tests"""

from pathlib import Path

import pytest

from bistable import netlist
from bistable.netlist import NetlistError

KIT = Path("/opt/pdk/sky130A")
CELL = "sky130_fd_sc_hd__dfxbp_1"
KIT_FOLDERS = [KIT / "libs.ref" / "sky130_fd_sc_hd" / name for name in ("mag", "maglef", "spice", "lef")]
KIT_FOLDERS.append(KIT / "libs.tech" / "magic")


def snapshot():
    """Names and modification times of the kit folders Magic reads."""
    state = {}
    for folder in KIT_FOLDERS:
        state[str(folder)] = folder.stat().st_mtime_ns
        for entry in folder.iterdir():
            state[str(entry)] = entry.stat().st_mtime_ns
    return state


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    before = snapshot()
    path = netlist.extract(KIT, CELL, tmp_path_factory.mktemp("netlists"))
    return path, before, snapshot()


def test_extract_ports_and_devices(extracted):
    path, before, after = extracted
    text = path.read_text()
    assert netlist.subckt_ports(text, CELL) == "CLK D VGND VNB VPB VPWR Q Q_N".split()
    lines = text.splitlines()
    assert any(line[:1].upper() == "X" for line in lines)
    assert any(line[:1].upper() == "C" for line in lines)
    assert not path.with_suffix(".tmp").exists()
    assert after == before


def test_ports_with_continuation_lines():
    text = (
        "* hand-written cell\n"
        ".subckt other_cell A B\n"
        ".ends\n"
        ".SUBCKT test_cell CLK D\n"
        "+ VGND VNB VPB\n"
        "+ VPWR Q Q_N w=1\n"
        "X0 Q D VGND VNB model\n"
        "+ l=0.15\n"
        ".ends\n"
    )
    assert netlist.subckt_ports(text, "test_cell") == "CLK D VGND VNB VPB VPWR Q Q_N".split()
    with pytest.raises(NetlistError, match="no .subckt test"):
        netlist.subckt_ports(text, "test")


def test_port_order_mismatch(monkeypatch, tmp_path):
    monkeypatch.setattr(netlist, "kit_ports", lambda kit_root, cell: "D CLK VGND VNB VPB VPWR Q Q_N".split())
    with pytest.raises(NetlistError, match="extracted ports .* differ from the kit's"):
        netlist.extract(KIT, CELL, tmp_path)
    assert not (tmp_path / f"{CELL}.spice").exists()


def test_cell_without_layout(tmp_path):
    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__madeupflop_1.mag does not exist"):
        netlist.extract(KIT, "sky130_fd_sc_hd__madeupflop_1", tmp_path)


def test_lef_area():
    # read the SIZE of the macro independently of the module's pattern
    lines = (KIT / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef").read_text().splitlines()
    start = lines.index(f"MACRO {CELL}")
    size = next(line.split() for line in lines[start:] if line.strip().startswith("SIZE"))
    width, height = float(size[1]), float(size[3])
    assert (width, height) == (8.74, 2.72)
    assert netlist.lef_area(KIT, CELL) == pytest.approx(width * height, rel=1e-12)
    assert netlist.lef_area(KIT, CELL) == pytest.approx(23.7728, rel=1e-12)
    with pytest.raises(NetlistError, match="no MACRO"):
        netlist.lef_area(KIT, "sky130_fd_sc_hd__madeupflop_1")


def test_two_extractions_are_the_same_file(extracted, tmp_path):
    path, _, _ = extracted
    again = netlist.extract(KIT, CELL, tmp_path / "again")
    print(f"{path}: {len(path.read_text().splitlines())} lines")
    assert again.read_bytes() == path.read_bytes()


def test_capacitors_sorted_and_renumbered():
    head = ".subckt cell A B VGND\nX0 A B VGND VGND nfet w=1 l=0.15\n"
    tail = ".ends\n"
    one = head + "C0 B VGND 0.2f\nC1 A VGND 0.1f\nC2 A B 0\n" + tail
    two = head + "C0 A B 0\nC1 B VGND 0.2f\nC2 A VGND 0.1f\n" + tail
    assert netlist.canonical(one) == netlist.canonical(two)
    assert netlist.canonical(one) == head + "C0 A B 0\nC1 A VGND 0.1f\nC2 B VGND 0.2f\n" + tail
    assert netlist.canonical(head + tail) == head + tail


def test_capacitors_in_two_blocks_fail():
    split = "C0 A B 0\nX0 A B VGND VGND nfet w=1 l=0.15\nC1 B VGND 0.2f\n"
    with pytest.raises(NetlistError, match="not one block"):
        netlist.canonical(split)


def test_missing_extracted_netlist_names_the_command(tmp_path):
    with pytest.raises(netlist.NetlistError, match=r"sky130_fd_sc_hd__dfxbp_1.spice does not exist; run `bistable netlist`"):
        netlist.extracted(tmp_path, "sky130_fd_sc_hd__dfxbp_1")
    (tmp_path / "sky130_fd_sc_hd__dfxbp_1.spice").write_text("* stand-in\n")
    assert netlist.extracted(tmp_path, "sky130_fd_sc_hd__dfxbp_1") == tmp_path / "sky130_fd_sc_hd__dfxbp_1.spice"


# instance lines and supply pins


PORTS = "CLK D VGND VNB VPB VPWR Q Q_N".split()
SIGNALS = {"CLK": "clk", "D": "d", "Q": "q", "Q_N": "qn"}
RAILS = {"ground": "0", "power": "vdd"}


def test_instance_line_follows_the_port_order():
    assert netlist.instance_line("x1", CELL, PORTS, SIGNALS, RAILS) == f"x1 clk d 0 0 vdd vdd q qn {CELL}"
    reordered = "Q_N VPWR D VNB Q VGND CLK VPB".split()
    assert netlist.instance_line("x1", CELL, reordered, SIGNALS, RAILS) == f"x1 qn vdd d 0 q 0 clk vdd {CELL}"


@pytest.mark.parametrize(
    "ports, signals, rails, match",
    [
        (PORTS + ["SET_B"], SIGNALS, RAILS, f"x1: port SET_B of {CELL} is left unconnected"),
        (PORTS, {key: SIGNALS[key] for key in ("CLK", "D", "Q")}, RAILS, f"x1: port Q_N of {CELL} is left unconnected"),
        ([port for port in PORTS if port != "Q_N"], SIGNALS, RAILS, f"x1: {CELL} has no port Q_N"),
        (PORTS, dict(SIGNALS, RESET_B="rb"), RAILS, f"x1: {CELL} has no port RESET_B"),
        (PORTS, SIGNALS, {"ground": "0"}, f"x1: port VPB of {CELL} is left unconnected"),
        (PORTS, dict(SIGNALS, VPWR="vdd"), RAILS, f"x1: port VPWR of {CELL} is a supply"),
    ],
)
def test_instance_line_names_the_port_it_cannot_connect(ports, signals, rails, match):
    with pytest.raises(NetlistError, match=match):
        netlist.instance_line("x1", CELL, ports, signals, rails)


def test_pg_pins_in_port_order():
    assert netlist.pg_pins(PORTS) == [["VGND", "primary_ground"], ["VNB", "pwell"], ["VPB", "nwell"],
                                      ["VPWR", "primary_power"]]
    assert netlist.pg_pins(["VPWR", "A", "VGND"]) == [["VPWR", "primary_power"], ["VGND", "primary_ground"]]
