"""Liberty writer tests"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from bistable import config, liberty
from bistable.liberty import LibertyError, write_library
from bistable.thresholds import THRESHOLD_KEYS, read_header

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STORE = CASES / "liberty"
HEADER = CASES / "header_derate05.lib"
FLOP = STORE / "ff.json"
LATCH = STORE / "latch.json"
CLOCK_GATE = STORE / "clock_gate.json"
RESET = STORE / "reset.json"
OTHER_RUN = STORE / "ff_other_run.json"
GARBLED = STORE / "garbled.json"
LIBRARY = "bistable_test"


def text_of(value):
    return value.value if hasattr(value, "value") else str(value)


def numbers(value):
    return [float(x) for x in text_of(value).split(",")]


def written_tables(path):
    """Every table of a written Liberty, keyed by arc and by named coordinates."""
    library = parse_liberty(Path(path).read_text())
    templates = {}
    for group in library.get_groups("lu_table_template"):
        variables = [text_of(group[key]) for key in ("variable_1", "variable_2") if group[key] is not None]
        templates[text_of(group.args[0])] = variables
    tables = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                arc = (text_of(cell.args[0]), text_of(pin.args[0]), text_of(timing["related_pin"]),
                       text_of(timing["timing_type"]))
                for table in timing.groups:
                    variables = templates[text_of(table.args[0])]
                    axes = [numbers(table[f"index_{n + 1}"][0]) for n in range(len(variables))]
                    rows = [numbers(row) for row in table["values"]]
                    key = arc + (table.group_name,)
                    assert key not in tables, f"{key} written twice"
                    tables[key] = named(variables, axes, rows)
    return tables


def named(variables, axes, rows):
    if len(variables) == 1:
        values = rows[0] if len(rows) == 1 else [row[0] for row in rows]
        return {frozenset({(variables[0], x)}): v for x, v in zip(axes[0], values)}
    return {
        frozenset({(variables[0], x), (variables[1], y)}): rows[i][j]
        for i, x in enumerate(axes[0])
        for j, y in enumerate(axes[1])
    }


def store_tables(*paths):
    tables = {}
    for path in paths:
        data = json.loads(Path(path).read_text())
        for arc in data["timing"]:
            variables = [arc["variable_1"]] + ([arc["variable_2"]] if arc.get("variable_2") else [])
            axes = [arc["index_1"]] + ([arc["index_2"]] if arc.get("variable_2") else [])
            for name, table in arc["tables"].items():
                rows = table if len(variables) == 2 else [table]
                key = (data["cell"], arc["pin"], arc["related_pin"], arc["timing_type"], name)
                tables[key] = named(variables, axes, rows)
    return tables


def point(**coordinates):
    return frozenset(coordinates.items())


@pytest.fixture(scope="module")
def header():
    return read_header(HEADER)


@pytest.fixture
def written(tmp_path, header):
    path = write_library([FLOP, LATCH], header, LIBRARY, tmp_path / "lib" / "test.lib")
    print(f"wrote {path}")
    return path


def test_tables_read_back(written):
    got = written_tables(written)
    want = store_tables(FLOP, LATCH)
    assert set(got) == set(want)
    for key in want:
        assert got[key] == want[key], key
    print(f"compared {len(want)} tables")

    # two entries of each constraint, named by axis
    setup = got[("bistable_test_ff", "D", "CLK", "setup_rising", "rise_constraint")]
    flop = json.loads(FLOP.read_text())
    stored = next(a for a in flop["timing"] if a["timing_type"] == "setup_rising")["tables"]["rise_constraint"]
    assert setup[point(constrained_pin_transition=1.2, related_pin_transition=0.015)] == stored[2][0]
    assert setup[point(constrained_pin_transition=0.02, related_pin_transition=0.9)] == stored[0][1]

    # the latch stores this arc with its axes the other way round
    setup = got[("bistable_test_latch", "D", "GATE", "setup_falling", "fall_constraint")]
    latch = json.loads(LATCH.read_text())
    arc = next(a for a in latch["timing"] if a["timing_type"] == "setup_falling")
    assert arc["variable_1"] == "related_pin_transition"
    stored = arc["tables"]["fall_constraint"]
    assert setup[point(constrained_pin_transition=1.2, related_pin_transition=0.015)] == stored[0][2]
    assert setup[point(constrained_pin_transition=0.02, related_pin_transition=0.9)] == stored[1][0]


def test_cells_and_pins(written):
    library = parse_liberty(written.read_text())
    flop = json.loads(FLOP.read_text())
    cells = {text_of(c.args[0]): c for c in library.get_groups("cell")}
    assert list(cells) == ["bistable_test_ff", "bistable_test_latch"]
    cell = cells["bistable_test_ff"]
    assert float(cell["area"]) == flop["area"]
    assert text_of(cell["driver_waveform_rise"]) == "ramp"
    assert text_of(cell["driver_waveform_fall"]) == "ramp"

    # supply pins
    pg_pins = [[text_of(g.args[0]), text_of(g["pg_type"])] for g in cell.get_groups("pg_pin")]
    assert pg_pins == flop["pg_pins"]

    # storage group
    storage = cell.get_groups("ff")[0]
    assert [text_of(a) for a in storage.args] == ["IQ", "IQ_N"]
    assert text_of(storage["clocked_on"]) == "CLK"
    assert text_of(storage["next_state"]) == "D"
    latch = cells["bistable_test_latch"].get_groups("latch")[0]
    assert text_of(latch["enable"]) == "GATE"
    assert text_of(latch["data_in"]) == "D"

    # signal pins
    pins = {text_of(p.args[0]): p for p in cell.get_groups("pin")}
    for stored in flop["pins"]:
        pin = pins[stored["name"]]
        assert text_of(pin["direction"]) == stored["direction"]
        assert text_of(pin["related_power_pin"]) == "VPWR"
        assert text_of(pin["related_ground_pin"]) == "VGND"
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in stored:
                assert float(pin[key]) == stored[key]
        if stored.get("clock"):
            assert text_of(pin["clock"]) == "true"
        else:
            assert pin["clock"] is None
        if "function" in stored:
            assert text_of(pin["function"]) == stored["function"]

    # conditions only where the store has them
    timings = {
        text_of(t["timing_type"]): t
        for p in cells["bistable_test_latch"].get_groups("pin")
        for t in p.get_groups("timing")
    }
    assert text_of(timings["setup_falling"]["when"]) == "!Q"
    assert text_of(timings["setup_falling"]["sdf_cond"]) == "Q == 1'b0"
    assert timings["hold_falling"]["when"] is None
    assert text_of(timings["combinational"]["timing_sense"]) == "positive_unate"


def test_header_thresholds(written):
    source = {a.name: a.value for a in parse_liberty(HEADER.read_text()).attributes}
    library = parse_liberty(written.read_text())
    attributes = {a.name: a.value for a in library.attributes}
    for key in THRESHOLD_KEYS:
        assert float(attributes[key]) == float(source[key]), key
    assert float(attributes["slew_derate_from_library"]) == 0.5
    assert float(attributes["slew_lower_threshold_pct_rise"]) == 30.0
    assert float(attributes["slew_upper_threshold_pct_rise"]) == 70.0
    for key in ("time_unit", "capacitive_load_unit", "nom_voltage", "default_operating_conditions"):
        assert str(attributes[key]) == str(source[key]), key
    assert [a.value for a in library.attributes if a.name == "voltage_map"] == [
        a.value for a in parse_liberty(HEADER.read_text()).attributes if a.name == "voltage_map"
    ]
    conditions = library.get_groups("operating_conditions")
    assert len(conditions) == 1 and text_of(conditions[0].args[0]) == "test_025C_1v80"
    assert float(conditions[0]["voltage"]) == 1.8
    assert not library.get_groups("wire_load")

    # ramp of the delay tables' transitions
    waveform = library.get_groups("normalized_driver_waveform")[0]
    assert text_of(waveform["driver_waveform_name"]) == "ramp"
    transitions = numbers(waveform["index_1"][0])
    assert transitions == [0.01, 0.012, 0.07, 0.08, 0.45, 0.6]
    assert numbers(waveform["index_2"][0]) == [0.0, 0.5, 1.0]
    rows = [numbers(row) for row in waveform["values"]]
    for transition, row in zip(transitions, rows, strict=True):
        assert row[0] == 0.0
        assert row[2] == pytest.approx(transition * 0.5 / 0.4, rel=1e-6)
        assert row[1] == pytest.approx(transition * 0.5 / 0.4 / 2, rel=1e-6)


def test_templates_named_by_shape(written):
    library = parse_liberty(written.read_text())
    templates = {
        text_of(g.args[0]): [text_of(g[k]) for k in ("variable_1", "variable_2") if g[k] is not None]
        for g in library.get_groups("lu_table_template")
    }
    assert templates["bistable_constraint_3x2"] == ["constrained_pin_transition", "related_pin_transition"]
    assert templates["bistable_constraint_2x3"] == ["related_pin_transition", "constrained_pin_transition"]
    assert templates["bistable_constraint_3"] == ["related_pin_transition"]
    assert templates["bistable_delay_3x4"] == ["input_net_transition", "total_output_net_capacitance"]
    assert templates["bistable_delay_4x3"] == ["total_output_net_capacitance", "input_net_transition"]
    assert len(templates) == 6


@pytest.mark.parametrize("order", [(FLOP, OTHER_RUN), (OTHER_RUN, FLOP)], ids=["first", "second"])
def test_mixed_provenance_refused(tmp_path, header, order):
    hashes = [json.loads(p.read_text())["provenance"]["hash"] for p in order]
    assert hashes[0] != hashes[1]
    with pytest.raises(LibertyError) as error:
        write_library(list(order), header, LIBRARY, tmp_path / "test.lib")
    message = str(error.value)
    print(message)
    for name in ("bistable_test_ff", "bistable_test_ff_other", hashes[0], hashes[1]):
        assert name in message
    assert not list(tmp_path.iterdir())


def test_missing_file_refused(tmp_path, header):
    with pytest.raises(LibertyError, match="cannot read"):
        write_library([FLOP, STORE / "absent.json"], header, LIBRARY, tmp_path / "test.lib")
    assert not list(tmp_path.iterdir())


def test_garbled_file_refused(tmp_path, header):
    with pytest.raises(LibertyError, match="not valid JSON"):
        write_library([FLOP, GARBLED], header, LIBRARY, tmp_path / "test.lib")
    assert not list(tmp_path.iterdir())


def extra_row(arc):
    arc["tables"]["rise_constraint"].append(list(arc["tables"]["rise_constraint"][-1]))


def missing_row(arc):
    arc["tables"]["fall_constraint"].pop()


def short_row(arc):
    arc["tables"]["rise_constraint"][1].pop()


def null_entry(arc):
    arc["tables"]["fall_constraint"][0][1] = None


def falling_index(arc):
    arc["index_2"] = list(reversed(arc["index_2"]))


@pytest.mark.parametrize("damage", [extra_row, missing_row, short_row, null_entry, falling_index])
def test_bad_table_refused(tmp_path, header, damage):
    data = json.loads(FLOP.read_text())
    damage(next(a for a in data["timing"] if a["timing_type"] == "hold_rising"))
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(data))
    out = tmp_path / "out"
    with pytest.raises(LibertyError) as error:
        write_library([broken], header, LIBRARY, out / "test.lib")
    print(error.value)
    assert "hold_rising" in str(error.value)
    assert not out.exists()


def test_duplicate_and_unknown_cells_refused(tmp_path, header):
    with pytest.raises(LibertyError, match="appears in"):
        write_library([FLOP, LATCH, FLOP], header, LIBRARY, tmp_path / "test.lib")
    with pytest.raises(LibertyError, match="no results for bistable_test_dff"):
        write_library([FLOP], header, LIBRARY, tmp_path / "test.lib", cells=["bistable_test_dff"])
    assert not list(tmp_path.iterdir())


def test_cells_chosen(tmp_path, header):
    path = write_library([FLOP, LATCH], header, LIBRARY, tmp_path / "test.lib", cells=["bistable_test_latch"])
    library = parse_liberty(path.read_text())
    assert [text_of(c.args[0]) for c in library.get_groups("cell")] == ["bistable_test_latch"]


@pytest.mark.parametrize(
    "old, new",
    [('time_unit : "1ns"', 'time_unit : "1ps"'), ('capacitive_load_unit (1.0, "pf")', 'capacitive_load_unit (1.0, "ff")')],
    ids=["time", "load"],
)
def test_foreign_units_refused(tmp_path, old, new):
    text = HEADER.read_text()
    assert old in text
    other = tmp_path / "header.lib"
    other.write_text(text.replace(old, new))
    with pytest.raises(LibertyError, match="results are in"):
        write_library([FLOP], read_header(other), LIBRARY, tmp_path / "test.lib")
    assert not (tmp_path / "test.lib").exists()


def test_file_appears_only_by_rename(tmp_path, header, monkeypatch):
    out = tmp_path / "test.lib"
    out.write_text("previous library\n")
    renames = []
    real_replace = os.replace

    # record the rename, then let it happen
    def recording(source, target):
        renames.append((Path(source), Path(target)))
        assert Path(source).parent == Path(target).parent
        if Path(target) == out:
            assert parse_liberty(Path(source).read_text()).get_groups("cell")
        else:
            assert json.loads(Path(source).read_text())["hash"]
        assert out.read_text() == "previous library\n"
        real_replace(source, target)

    monkeypatch.setattr(liberty.os, "replace", recording)
    write_library([FLOP], header, LIBRARY, out)
    assert [target for _, target in renames] == [tmp_path / "test.provenance.json", out]
    assert sorted(p.name for p in tmp_path.iterdir()) == ["test.lib", "test.provenance.json"]

    # a failed rename leaves the previous file and no temporary one
    def failing(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(liberty.os, "replace", failing)
    out.write_text("previous library\n")
    with pytest.raises(LibertyError, match="cannot write"):
        write_library([FLOP], header, LIBRARY, out)
    assert out.read_text() == "previous library\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["test.lib", "test.provenance.json"]


def test_opensta_reads_library(written, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {written}\n"
        f"puts \"cells [llength [get_lib_cells {LIBRARY}/*]]\"\n"
    )
    result = subprocess.run(
        [sta, "-no_init", "-no_splash", "-exit", str(script)],
        capture_output=True, text=True, check=False,
    )
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    assert "warning" not in output.lower()
    assert "error" not in output.lower()
    assert "cells 2" in result.stdout.splitlines()


# A clock gate and a latch beside the flop

@pytest.fixture
def written_gate(tmp_path, header):
    path = write_library([FLOP, LATCH, CLOCK_GATE], header, LIBRARY, tmp_path / "lib" / "gate.lib")
    print(f"wrote {path}")
    return path


def cells_of(path):
    return {text_of(cell.args[0]): cell for cell in parse_liberty(Path(path).read_text()).get_groups("cell")}


def test_clock_gate_cell(written_gate):
    stored = json.loads(CLOCK_GATE.read_text())
    cell = cells_of(written_gate)["bistable_test_clock_gate"]
    assert text_of(cell["clock_gating_integrated_cell"]) == "latch_posedge"
    assert not cell.get_groups("ff") and not cell.get_groups("latch")

    # storage as a state table
    statetable, = cell.get_groups("statetable")
    assert [text_of(name) for name in statetable.args] == ["CLK GATE", "M0"]
    assert text_of(statetable["table"]) == stored["storage"]["attributes"]["table"]
    assert text_of(statetable["table"]) == "L L : - : L, L H : - : H, H - : - : N"

    # clock gating roles of the pins and the internal state pin
    pins = {text_of(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert list(pins) == ["CLK", "GATE", "GCLK", "M0"]
    assert text_of(pins["CLK"]["clock_gate_clock_pin"]) == "true"
    assert text_of(pins["CLK"]["clock"]) == "true"
    assert text_of(pins["GATE"]["clock_gate_enable_pin"]) == "true"
    assert text_of(pins["GCLK"]["clock_gate_out_pin"]) == "true"
    assert text_of(pins["GCLK"]["state_function"]) == "(CLK&M0)"
    assert pins["GCLK"]["function"] is None
    assert text_of(pins["M0"]["direction"]) == "internal"
    assert text_of(pins["M0"]["internal_node"]) == "M0"
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "clock"):
        assert pins["M0"][key] is None, key
    for name in ("CLK", "GATE", "GCLK"):
        assert pins[name]["internal_node"] is None, name

    # the other cells carry none of it
    for name in ("bistable_test_ff", "bistable_test_latch"):
        other = cells_of(written_gate)[name]
        assert other["clock_gating_integrated_cell"] is None
        assert not other.get_groups("statetable")
        assert all(pin["clock_gate_clock_pin"] is None for pin in other.get_groups("pin"))
    print(f"clock gate pins {list(pins)}")


def test_clock_gate_tables_read_back(written_gate):
    got = written_tables(written_gate)
    want = store_tables(FLOP, LATCH, CLOCK_GATE)
    assert set(got) == set(want)
    for key in want:
        assert got[key] == want[key], key

    # the project's reader sees the same tables and only the input pins' figures
    tables, figures = liberty.read_written(written_gate)
    gate_tables = sorted(key for key in tables if key[0] == "bistable_test_clock_gate")
    assert gate_tables == sorted(("bistable_test_clock_gate",) + key[1:4] + (None, key[4])
                                 for key in want if key[0] == "bistable_test_clock_gate")
    stored = json.loads(CLOCK_GATE.read_text())
    wanted = {("bistable_test_clock_gate", pin["name"], key): pin[key] for pin in stored["pins"]
              for key in liberty.PIN_FIGURES if key in pin}
    assert {key: value for key, value in figures.items() if key[0] == "bistable_test_clock_gate"} == wanted
    assert {key[1] for key in wanted} == {"CLK", "GATE"}
    print(f"read back {len(gate_tables)} clock gate tables and {len(wanted)} pin figures")


def test_latch_storage_group(tmp_path, header):
    path = write_library([LATCH], header, LIBRARY, tmp_path / "latch.lib")
    cell = cells_of(path)["bistable_test_latch"]
    latch, = cell.get_groups("latch")
    assert [text_of(name) for name in latch.args] == ["IQ", "IQ_N"]
    assert text_of(latch["data_in"]) == "D"
    assert text_of(latch["enable"]) == "GATE"
    assert not cell.get_groups("ff") and not cell.get_groups("statetable")
    assert cell["clock_gating_integrated_cell"] is None
    pins = {text_of(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert text_of(pins["Q"]["function"]) == "IQ"
    assert text_of(pins["GATE"]["clock"]) == "true"
    print(f"latch group {[text_of(name) for name in latch.args]} with data_in D and enable GATE")


def test_unwritable_attribute_refused(tmp_path, header):
    data = json.loads(CLOCK_GATE.read_text())
    gclk = next(pin for pin in data["pins"] if pin["name"] == "GCLK")
    gclk["attributes"]["state_function"] = '(CLK&"M0")'
    broken = tmp_path / "clock_gate.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="cannot write"):
        write_library([broken], header, LIBRARY, tmp_path / "out" / "gate.lib")
    assert not (tmp_path / "out").exists()
    print("a state function holding a quote is refused")


def run_opensta(path, tmp_path, cells, extra=()):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read_gate.tcl"
    lines = [f"read_liberty {path}", f'puts "cells [llength [get_lib_cells {LIBRARY}/*]]"']
    for cell in cells:
        lines.append(f"foreach pin [get_lib_pins {LIBRARY}/{cell}/*] "
                     f'{{ puts "pin {cell}/[get_full_name $pin] [get_property $pin direction]" }}')
    lines += extra
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, check=False)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    assert "warning" not in output.lower()
    assert "error" not in output.lower()
    return result.stdout.splitlines()


def test_opensta_reads_clock_gate_and_latch(written_gate, tmp_path):
    lines = run_opensta(written_gate, tmp_path, ["bistable_test_clock_gate", "bistable_test_latch"])
    assert "cells 3" in lines
    for pin, direction in (("CLK", "input"), ("GATE", "input"), ("GCLK", "output"), ("M0", "internal")):
        assert f"pin bistable_test_clock_gate/{pin} {direction}" in lines, pin
    for pin, direction in (("D", "input"), ("GATE", "input"), ("Q", "output")):
        assert f"pin bistable_test_latch/{pin} {direction}" in lines, pin


# A flop with an asynchronous clear beside the plain flop

RESET_FF = "bistable_test_reset_ff"


@pytest.fixture
def written_reset(tmp_path, header):
    path = write_library([FLOP, RESET], header, LIBRARY, tmp_path / "lib" / "reset.lib")
    print(f"wrote {path}")
    return path


def timing_groups(cell, pin_name):
    pin, = [pin for pin in cell.get_groups("pin") if text_of(pin.args[0]) == pin_name]
    return {text_of(timing["timing_type"]): timing for timing in pin.get_groups("timing")}


def test_reset_flop_storage_and_pins(written_reset):
    cell = cells_of(written_reset)[RESET_FF]
    storage, = cell.get_groups("ff")
    assert [text_of(name) for name in storage.args] == ["IQ", "IQ_N"]
    assert text_of(storage["clear"]) == "!RESET_B"
    assert text_of(storage["clocked_on"]) == "CLK"
    assert text_of(storage["next_state"]) == "D"
    assert storage["preset"] is None
    assert 'clear : "!RESET_B";' in written_reset.read_text()

    # RESET_B is a data pin, not a clock
    pins = {text_of(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert list(pins) == ["CLK", "D", "RESET_B", "Q"]
    assert pins["RESET_B"]["clock"] is None and text_of(pins["CLK"]["clock"]) == "true"
    assert text_of(pins["RESET_B"]["direction"]) == "input"
    assert text_of(pins["Q"]["function"]) == "IQ"

    # the plain flop has no clear
    assert cells_of(written_reset)["bistable_test_ff"].get_groups("ff")[0]["clear"] is None
    print("ff group clears on !RESET_B")


def test_recovery_and_removal_rise_only(written_reset):
    timings = timing_groups(cells_of(written_reset)[RESET_FF], "RESET_B")
    assert sorted(timings) == ["recovery_rising", "removal_rising"]
    for timing_type, timing in timings.items():
        assert text_of(timing["related_pin"]) == "CLK", timing_type
        assert timing["timing_sense"] is None, timing_type
        assert [table.group_name for table in timing.groups] == ["rise_constraint"], timing_type

    # setup and hold of D keep both tables
    timings = timing_groups(cells_of(written_reset)[RESET_FF], "D")
    for timing_type in ("setup_rising", "hold_rising"):
        assert [table.group_name for table in timings[timing_type].groups] == ["rise_constraint", "fall_constraint"]
    print("recovery_rising and removal_rising hold rise_constraint alone")


def test_clear_arc(written_reset):
    timings = timing_groups(cells_of(written_reset)[RESET_FF], "Q")
    assert sorted(timings) == ["clear", "rising_edge"]
    clear = timings["clear"]
    assert text_of(clear["related_pin"]) == "RESET_B"
    assert text_of(clear["timing_sense"]) == "positive_unate"
    assert [table.group_name for table in clear.groups] == ["cell_fall", "fall_transition"]
    assert text_of(timings["rising_edge"]["timing_sense"]) == "non_unate"
    assert [table.group_name for table in timings["rising_edge"].groups] == [
        "cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    print("clear arc RESET_B->Q positive_unate with cell_fall and fall_transition")


def test_reset_tables_read_back(written_reset):
    got = written_tables(written_reset)
    want = store_tables(FLOP, RESET)
    assert set(got) == set(want)
    for key in want:
        assert got[key] == want[key], key

    # the project's reader sees the same tables, negative recovery entries included
    tables, figures = liberty.read_written(written_reset)
    reset_tables = sorted(key for key in tables if key[0] == RESET_FF)
    assert reset_tables == sorted((RESET_FF,) + key[1:4] + (None, key[4]) for key in want if key[0] == RESET_FF)
    recovery = liberty.written_arc(tables, (RESET_FF, "RESET_B", "CLK", "recovery_rising", None, "rise_constraint"))
    stored = json.loads(RESET.read_text())
    arc = next(arc for arc in stored["timing"] if arc["timing_type"] == "recovery_rising")
    assert recovery["tables"]["rise_constraint"] == arc["tables"]["rise_constraint"]
    assert recovery["tables"]["rise_constraint"][0][0] < 0
    for absent in ((RESET_FF, "RESET_B", "CLK", "recovery_rising", None, "fall_constraint"),
                   (RESET_FF, "Q", "RESET_B", "clear", None, "cell_rise")):
        with pytest.raises(LibertyError, match="the library has no"):
            liberty.written_arc(tables, absent)
    wanted = {(RESET_FF, pin["name"], key): pin[key] for pin in stored["pins"]
              for key in liberty.PIN_FIGURES if key in pin}
    assert {key: value for key, value in figures.items() if key[0] == RESET_FF} == wanted
    print(f"read back {len(reset_tables)} reset flop tables and {len(wanted)} pin figures")


def test_garbled_reset_store_refused(tmp_path, header):
    data = json.loads(RESET.read_text())
    next(arc for arc in data["timing"] if arc["timing_type"] == "clear")["tables"]["cell_fall"].pop()
    broken = tmp_path / "reset.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="clear RESET_B->Q.*cell_fall has 2 rows for 3 entries"):
        write_library([FLOP, broken], header, LIBRARY, tmp_path / "out" / "reset.lib")
    broken.write_text(RESET.read_text()[:-200])
    with pytest.raises(LibertyError, match="not valid JSON"):
        write_library([FLOP, broken], header, LIBRARY, tmp_path / "out" / "reset.lib")
    assert not (tmp_path / "out").exists()
    print("a clear arc one row short and a cut-off store are refused")


def test_opensta_reads_reset_flop(written_reset, tmp_path):
    lines = run_opensta(written_reset, tmp_path, [RESET_FF], [f"report_lib_cell {LIBRARY}/{RESET_FF}"])
    assert "cells 2" in lines
    for pin, direction in (("CLK", "input"), ("D", "input"), ("RESET_B", "input"), ("Q", "output")):
        assert f"pin {RESET_FF}/{pin} {direction}" in lines, pin

    # read OpenSTA's arcs as pins, role and edges
    report = [line.strip() for line in lines[lines.index("Timing arcs") + 1:] if line.strip()]
    arcs = {}
    edge = re.compile(r"[\^v] -> [\^v]")
    for number, line in enumerate(report):
        if re.fullmatch(r"\w+ -> \w+", line) and not edge.fullmatch(line):
            edges = []
            for following in report[number + 2:]:
                if not edge.fullmatch(following):
                    break
                edges.append(following)
            arcs[(line, report[number + 1])] = edges
    assert arcs[("CLK -> RESET_B", "recovery")] == ["^ -> ^"]
    assert arcs[("CLK -> RESET_B", "removal")] == ["^ -> ^"]
    assert arcs[("RESET_B -> Q", "Reg Set/Clr")] == ["v -> v"]
    assert arcs[("CLK -> Q", "Reg Clk to Q")] == ["^ -> ^", "^ -> v"]
    print(f"OpenSTA arcs of {RESET_FF}: {sorted(arcs)}")


# Scan and enable flops from the CI sample's own results

# the CI sample's own results store, written by `make ci-library` before the tests run
CI_RESULTS = ROOT / "build" / "results" / "ci"
CI_CONFIG = ROOT / "configs" / "ci.toml"
SCAN_FF = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE_FF = "sky130_fd_sc_hd__edfxtp_1"
TOOL_TIMEOUT = 120


def ci_paths(cells):
    paths = [CI_RESULTS / f"{cell}.json" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"no results in {', '.join(missing)}; run `make ci-library` before the tests")
    return paths


@pytest.fixture
def written_flops(tmp_path):
    run = config.load(CI_CONFIG)
    path = write_library(ci_paths([SCAN_FF, ENABLE_FF]), read_header(run.corner.liberty_header), run.library,
                         tmp_path / "lib" / "flops.lib")
    print(f"wrote {path}")
    return path


def complaints(output):
    return [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]


def run_tool(command, name):
    executable = shutil.which(command[0])
    assert executable, f"{name} ({command[0]}) is not on PATH"
    try:
        result = subprocess.run([executable, *command[1:]], capture_output=True, text=True, timeout=TOOL_TIMEOUT,
                                check=False)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name} ran longer than {TOOL_TIMEOUT} s")
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def opensta_reads(path, tmp_path, commands=()):
    script = tmp_path / "read_flops.tcl"
    script.write_text("\n".join([f"read_liberty {path}", *commands]) + "\n")
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], "OpenSTA")


def yosys_reads(path):
    return run_tool(["yosys", "-p", f'read_liberty -lib "{path}"'], "Yosys")


def opensta_arcs(lines):
    """OpenSTA's constraint arcs of one report_lib_cell, as (pins, role) to the arc's when or None."""
    report = [line.strip() for line in lines[lines.index("Timing arcs") + 1:] if line.strip()]
    found = {}
    for number, line in enumerate(report):
        if re.fullmatch(r"\w+ -> \w+", line) and report[number + 1] in ("setup", "hold"):
            following = report[number + 2]
            found[(line, report[number + 1])] = following[len("when "):] if following.startswith("when ") else None
    return found


def test_opensta_reads_scan_and_enable_flops(written_flops, tmp_path):
    library = config.load(CI_CONFIG).library
    commands = [f'puts "cells [llength [get_lib_cells {library}/*]]"']
    commands += [f"report_lib_cell {library}/{cell}" for cell in (SCAN_FF, ENABLE_FF)]
    status, output = opensta_reads(written_flops, tmp_path, commands)
    assert status == 0
    assert not complaints(output), complaints(output)
    lines = output.splitlines()
    assert "cells 2" in lines

    # read the conditions as OpenSTA took them, one report per cell
    enable_report = next(number for number, line in enumerate(lines) if line == f"Cell {ENABLE_FF}")
    scan = opensta_arcs(lines[:enable_report])
    enable = opensta_arcs(lines[enable_report:])
    for role in ("setup", "hold"):
        assert scan[("CLK -> D", role)] == "!SCE"
        assert scan[("CLK -> SCD", role)] == "SCE"
        assert scan[("CLK -> SCE", role)] is None
        assert enable[("CLK -> D", role)] == "DE"
        assert enable[("CLK -> DE", role)] is None
    print(f"OpenSTA read {len(scan)} scan flop and {len(enable)} enable flop constraint arcs without a warning")


def test_yosys_reads_scan_and_enable_flops(written_flops):
    status, output = yosys_reads(written_flops)
    assert status == 0
    assert not complaints(output), complaints(output)
    assert "Imported 2 cell types from liberty file." in output.splitlines()
    print("Yosys read both cells without a warning")


def test_tool_complaints_caught(written_flops, tmp_path):
    text = written_flops.read_text()
    opening = 'test_cell () {\n            ff ("IQ", "IQ_N") {'
    assert text.count('when : "!SCE";') == 2 and text.count(opening) == 1

    # Deliberate test bug: a condition on a pin that the cell lacks, which OpenSTA must warn about.
    unknown_pin = tmp_path / "unknown_pin.lib"
    unknown_pin.write_text(text.replace('when : "!SCE";', 'when : "!SCX";', 1))
    status, output = opensta_reads(unknown_pin, tmp_path)
    assert any("SCX" in line for line in complaints(output)), output

    # Deliberate test bug: a test_cell storage group cut short, which Yosys must refuse.
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(opening, opening.replace('"IQ_N")', '"IQ_N"')))
    status, output = yosys_reads(garbled)
    assert status != 0 and complaints(output), output
    print("a condition on an unknown pin and a garbled test_cell are both reported")


def test_conditions_written_as_stored(written_flops):
    stored = {}
    for path in ci_paths([SCAN_FF, ENABLE_FF]):
        data = json.loads(path.read_text())
        for arc in data["timing"]:
            stored[(data["cell"], arc["pin"], arc["related_pin"], arc["timing_type"])] = (arc["when"], arc["sdf_cond"])

    # collect every timing group's condition in the same form
    written = {}
    for name, cell in cells_of(written_flops).items():
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key = (name, text_of(pin.args[0]), text_of(timing["related_pin"]), text_of(timing["timing_type"]))
                assert key not in written, key
                written[key] = tuple(None if timing[attribute] is None else text_of(timing[attribute])
                                     for attribute in ("when", "sdf_cond"))
    assert written == stored
    conditional = sorted(key for key, (when, _) in stored.items() if when is not None)
    assert len(conditional) == 6, conditional
    for key in conditional:
        print(f"{' '.join(key)}: when {written[key][0]!r}, sdf_cond {written[key][1]!r}")


def test_scan_flop_test_cell(written_flops):
    scan_data, enable_data = (json.loads(path.read_text()) for path in ci_paths([SCAN_FF, ENABLE_FF]))
    cells = cells_of(written_flops)
    scan = cells[SCAN_FF]
    test_cell, = scan.get_groups("test_cell")
    assert not cells[ENABLE_FF].get_groups("test_cell")

    # check the non-scan view of the storage
    storage, = test_cell.get_groups("ff")
    assert [text_of(name) for name in storage.args] == ["IQ", "IQ_N"]
    assert text_of(storage["clocked_on"]) == "CLK"
    assert text_of(storage["next_state"]) == scan_data["test_cell"]["next_state"] == "D"
    assert text_of(scan.get_groups("ff")[0]["next_state"]) == "(D&!SCE) | (SCD&SCE)"

    # check every signal pin with its direction and scan role
    pins = {text_of(pin.args[0]): pin for pin in test_cell.get_groups("pin")}
    assert list(pins) == [pin["name"] for pin in scan_data["pins"]]
    for stored in scan_data["pins"]:
        pin = pins[stored["name"]]
        assert text_of(pin["direction"]) == stored["direction"]
        signal_type = scan_data["test_cell"]["pins"].get(stored["name"])
        assert (None if pin["signal_type"] is None else text_of(pin["signal_type"])) == signal_type
    assert text_of(pins["Q"]["function"]) == "IQ"
    assert {name: text_of(pin["signal_type"]) for name, pin in pins.items() if pin["signal_type"] is not None} == {
        "SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out"}

    # check the stored attributes on the cells' own pins
    for data in (scan_data, enable_data):
        written = {text_of(pin.args[0]): pin for pin in cells[data["cell"]].get_groups("pin")}
        for stored in data["pins"]:
            for attribute, value in stored.get("attributes", {}).items():
                assert text_of(written[stored["name"]][attribute]) == value, (data["cell"], stored["name"])
            assert written[stored["name"]]["signal_type"] is None
    assert {pin["name"]: pin["attributes"]["nextstate_type"] for pin in scan_data["pins"] if "attributes" in pin} == {
        "D": "data", "SCD": "scan_in", "SCE": "scan_enable"}
    print(f"test_cell of {SCAN_FF} with pins {list(pins)}")


def test_garbled_test_cell_refused(tmp_path, header):
    data = json.loads(FLOP.read_text())
    data["test_cell"] = {"next_state": "D", "pins": {"SCD": "test_scan_in"}}
    broken = tmp_path / "ff.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="test_cell pin SCD is not a pin of the cell"):
        write_library([broken], header, LIBRARY, tmp_path / "out" / "ff.lib")
    data["test_cell"] = {"pins": {"Q": "test_scan_out"}}
    broken.write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="test_cell must hold next_state and pins"):
        write_library([broken], header, LIBRARY, tmp_path / "out" / "ff.lib")
    assert not (tmp_path / "out").exists()
    print("a test_cell naming a pin that the cell lacks, and one without next_state, are refused")
