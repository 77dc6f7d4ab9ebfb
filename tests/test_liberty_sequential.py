"""Liberty writer tests of a scan flip-flop"""

import copy
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from futlib import kit
from futlib import liberty as futlib_liberty
from futlib.liberty import LibertyError

SDFRTP = "sky130_fd_sc_hd__sdfrtp_1"
LIBRARY = "case_sequential"
# Placeholder values: each table starts at its own base and steps by 0.01 ns along its rows,
# so a swapped or transposed table reads back as another number
BASES = {"cell_rise": 0.1, "rise_transition": 0.2, "cell_fall": 0.3, "fall_transition": 0.4,
         "rise_constraint": 0.5, "fall_constraint": 0.6}
CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


def report(message):
    print(f"[liberty sequential] {message}")


def placeholder(name, grid, one_row):
    """A table on the kit's grid with made-up values base + 0.01 i."""
    rows = 1 if one_row else len(grid["index_1"])
    columns = len(grid["index_1"]) if one_row else len(grid["index_2"])
    table = {"index_1": list(grid["index_1"]),
             "values": [[round(BASES[name] + 0.01 * (row * columns + column), 6) for column in range(columns)]
                        for row in range(rows)]}
    if not one_row:
        table["index_2"] = list(grid["index_2"])
    return table


def sample_cell(facts):
    """The kit's sdfrtp_1 interface with placeholder tables, as the writer takes a cell."""
    cell = {key: copy.deepcopy(facts[key]) for key in ("name", "area", "cell_footprint", "pg_pins", "pins", "ff",
                                                       "test_cell")}
    cell["arcs"] = []
    for arc in facts["arcs"]:
        entry = {key: value for key, value in arc.items() if key != "tables"}
        one_row = arc["timing_type"] == "min_pulse_width"
        entry["tables"] = {name: placeholder(name, grid, one_row) for name, grid in arc["tables"].items()}
        cell["arcs"].append(entry)
    return cell


@pytest.fixture(scope="module")
def facts():
    return kit.read_cell(kit.liberty_path(), SDFRTP)


@pytest.fixture(scope="module")
def kit_header():
    return kit.read_header(kit.liberty_path())


@pytest.fixture
def cell(facts):
    return sample_cell(facts)


@pytest.fixture
def text(kit_header, cell):
    return futlib_liberty.write(LIBRARY, kit_header, [cell], ["Placeholder tables of the scan flip-flop test"])


def plain(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def only(group, kind):
    groups = group.get_groups(kind)
    assert len(groups) == 1, f"{len(groups)} {kind} groups"
    return groups[0]


def timing_of(cell_group, pin, timing_type):
    pins = {plain(group.args[0]): group for group in cell_group.get_groups("pin")}
    found = [group for group in pins[pin].get_groups("timing") if plain(group["timing_type"]) == timing_type]
    assert len(found) == 1, f"{len(found)} {timing_type} arcs on {pin}"
    return found[0]


def run_tool(command, script_text, work, name):
    """Output of OpenSTA or Yosys on one script, with the lines that report a problem."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not installed")
    script = Path(work) / name
    script.write_text(script_text)
    proc = subprocess.run([*command, str(script)], capture_output=True, text=True, timeout=120)
    output = proc.stdout + proc.stderr
    problems = [line for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
    if proc.returncode != 0:
        problems.append(f"exit code {proc.returncode}")
    return problems, output


# Interface and tables as written

def test_interface_is_written(text, facts):
    cell = only(parse_liberty(text), "cell")
    groups = [group.group_name for group in cell.groups]
    assert groups.index("ff") > max(i for i, name in enumerate(groups) if name == "pg_pin")
    assert groups.index("ff") < groups.index("pin")
    assert groups[-1] == "test_cell"

    # Check the ff group in the kit's order
    ff = only(cell, "ff")
    assert [plain(name) for name in ff.args] == ["IQ", "IQ_N"]
    assert [(attribute.name, plain(attribute.value)) for attribute in ff.attributes] == [
        ("clear", "!RESET_B"), ("clocked_on", "CLK"), ("next_state", "(D&!SCE) | (SCD&SCE)")]

    # Check the pins' clock and nextstate_type
    pins = {plain(group.args[0]): group for group in cell.get_groups("pin")}
    for pin in facts["pins"]:
        for key in ("clock", "nextstate_type"):
            written = pins[pin["name"]].get_attributes(key)
            assert [plain(value) for value in written] == ([pin[key]] if key in pin else []), (pin["name"], key)
    assert plain(pins["CLK"]["clock"]) == "true" and plain(pins["SCE"]["nextstate_type"]) == "scan_enable"

    # Check the scan view
    test_cell = only(cell, "test_cell")
    assert [plain(name) for name in only(test_cell, "ff").args] == ["IQ", "IQ_N"]
    assert plain(only(test_cell, "ff")["next_state"]) == "D"
    written = [{"name": plain(pin.args[0]), **{a.name: plain(a.value) for a in pin.attributes}}
               for pin in test_cell.get_groups("pin")]
    assert written == facts["test_cell"]["pins"]
    report(f"ff after {groups.count('pg_pin')} pg_pins, clock and nextstate_type on "
           f"{len(pins)} pins, test_cell of {len(written)} pins read back as the kit's")


def test_templates_are_declared_once(text):
    library = parse_liberty(text)
    templates = {plain(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert len(templates) == len(library.get_groups("lu_table_template"))
    assert [plain(templates["vio_3_3"][key]) for key in ("variable_1", "variable_2")] == [
        "related_pin_transition", "constrained_pin_transition"]
    assert plain(templates["constraint_3"]["variable_1"]) == "related_pin_transition"
    assert "variable_2" not in templates["constraint_3"] and "index_2" not in templates["constraint_3"]
    assert plain(templates["del_1_7_7"]["variable_2"]) == "total_output_net_capacitance"
    used = set(re.findall(r'(?:_constraint|cell_\w+|_transition) \("(\w+)"\)', text))
    assert used == {"vio_3_3", "constraint_3", "del_1_7_7"}
    report(f"templates {sorted(templates)}, each declared once")


def test_constraint_tables(text, cell):
    library_cell = only(parse_liberty(text), "cell")
    for arc in cell["arcs"]:
        timing = timing_of(library_cell, arc["pin"], arc["timing_type"])
        names = [group.group_name for group in timing.groups]
        if arc["timing_type"] in CONSTRAINTS:
            assert "timing_sense" not in timing, arc["timing_type"]
            assert names == [name for name in ("rise_constraint", "fall_constraint") if name in arc["tables"]]
        for name in names:
            table = only(timing, name)
            assert table.get_array("index_1").tolist() == [arc["tables"][name]["index_1"]]
            assert ("index_2" in table) == ("index_2" in arc["tables"][name])
            assert table.get_array("values").tolist() == arc["tables"][name]["values"], (arc["timing_type"], name)

    # Check the pulse widths, which are 1-D and name their output
    width = timing_of(library_cell, "CLK", "min_pulse_width")
    assert plain(width["related_output_pin"]) == "Q"
    assert only(width, "rise_constraint").get_array("values").tolist() == [[0.5, 0.51, 0.52]]
    assert plain(only(width, "fall_constraint").args[0]) == "constraint_3"

    # Check the clock-to-Q and clear arcs
    clock_to_q = timing_of(library_cell, "Q", "rising_edge")
    assert plain(clock_to_q["timing_sense"]) == "non_unate"
    assert [group.group_name for group in clock_to_q.groups] == ["cell_rise", "rise_transition", "cell_fall",
                                                                 "fall_transition"]
    clear = timing_of(library_cell, "Q", "clear")
    assert plain(clear["timing_sense"]) == "positive_unate"
    assert [group.group_name for group in clear.groups] == ["cell_fall", "fall_transition"]
    report(f"{len(cell['arcs'])} arcs read back with their tables, rise_constraint before fall_constraint")


def test_storage_attributes_in_order(kit_header, cell):
    cell["ff"] = {"names": ["IQ", "IQ_N"], "preset": "!SET_B", "next_state": "D", "clear_preset_var2": "H",
                  "clocked_on": "CLK", "clear_preset_var1": "L", "clear": "!RESET_B"}
    text = futlib_liberty.write(LIBRARY, kit_header, [cell], [])
    ff = only(only(parse_liberty(text), "cell"), "ff")
    order = [attribute.name for attribute in ff.attributes]
    assert order == ["clear", "clocked_on", "next_state", "clear_preset_var1", "clear_preset_var2", "preset"]
    report(f"ff attributes written as {', '.join(order)}")


def test_shapes_get_own_templates(kit_header, cell):
    wide = next(arc for arc in cell["arcs"] if arc["timing_type"] == "setup_rising")
    wide["tables"]["rise_constraint"] = placeholder("rise_constraint", {
        "index_1": [0.01, 0.1, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}, False)
    pulse = next(arc for arc in cell["arcs"] if arc["timing_type"] == "min_pulse_width")
    pulse["tables"]["fall_constraint"] = placeholder("fall_constraint", {"index_1": [0.01, 0.1, 0.5, 1.5]}, True)
    text = futlib_liberty.write(LIBRARY, kit_header, [cell], [])
    names = [plain(group.args[0]) for group in parse_liberty(text).get_groups("lu_table_template")]
    assert names == ["driver_waveform_template", "del_1_7_7", "vio_3_3", "vio_4_3", "constraint_3", "constraint_4"]
    assert 'rise_constraint ("vio_4_3")' in text and 'fall_constraint ("constraint_4")' in text
    report(f"templates {', '.join(names[1:])}")


# Faulty tables

def arc_of(cell, timing_type, pin=None):
    return next(arc for arc in cell["arcs"] if arc["timing_type"] == timing_type and pin in (None, arc["pin"]))


def pulse_with_index_2(cell):
    arc_of(cell, "min_pulse_width", "CLK")["tables"]["rise_constraint"]["index_2"] = [0.01, 0.5, 1.5]


def setup_without_index_2(cell):
    del arc_of(cell, "setup_rising")["tables"]["fall_constraint"]["index_2"]


def delay_without_index_2(cell):
    del arc_of(cell, "clear")["tables"]["cell_fall"]["index_2"]


def pulse_with_two_rows(cell):
    table = arc_of(cell, "min_pulse_width", "CLK")["tables"]["fall_constraint"]
    table["values"] = [table["values"][0], table["values"][0]]


def pulse_as_flat_list(cell):
    table = arc_of(cell, "min_pulse_width", "CLK")["tables"]["fall_constraint"]
    table["values"] = table["values"][0]


def ragged_hold(cell):
    table = arc_of(cell, "hold_rising")["tables"]["rise_constraint"]
    table["values"][2] = table["values"][2][:2]


def repeated_clock_slew(cell):
    arc_of(cell, "recovery_rising")["tables"]["rise_constraint"]["index_1"] = [0.01, 0.5, 0.5]


def falling_data_slew(cell):
    arc_of(cell, "removal_rising")["tables"]["rise_constraint"]["index_2"] = [0.01, 1.5, 0.5]


def falling_pulse_slew(cell):
    arc_of(cell, "min_pulse_width", "RESET_B")["tables"]["fall_constraint"]["index_1"] = [0.5, 0.01, 1.5]


def nan_hold(cell):
    arc_of(cell, "hold_rising")["tables"]["fall_constraint"]["values"][1][1] = math.nan


def infinite_pulse(cell):
    arc_of(cell, "min_pulse_width", "CLK")["tables"]["rise_constraint"]["values"][0][2] = -math.inf


def sense_on_setup(cell):
    arc_of(cell, "setup_rising")["timing_sense"] = "positive_unate"


def delay_table_in_setup(cell):
    arc = arc_of(cell, "setup_rising")
    arc["tables"]["cell_rise"] = arc["tables"]["rise_constraint"]


def constraint_table_in_clock_to_q(cell):
    arc = arc_of(cell, "rising_edge")
    arc["tables"]["rise_constraint"] = copy.deepcopy(arc_of(cell, "setup_rising")["tables"]["rise_constraint"])


def arc_without_tables(cell):
    arc_of(cell, "removal_rising")["tables"] = {}


FAULTS = [pulse_with_index_2, setup_without_index_2, delay_without_index_2, pulse_with_two_rows, pulse_as_flat_list,
          ragged_hold, repeated_clock_slew, falling_data_slew, falling_pulse_slew, nan_hold, infinite_pulse,
          sense_on_setup, delay_table_in_setup, constraint_table_in_clock_to_q, arc_without_tables]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault.__name__ for fault in FAULTS])
def test_faulty_constraint_raises(kit_header, cell, fault):
    fault(cell)
    with pytest.raises(LibertyError) as raised:
        futlib_liberty.write(LIBRARY, kit_header, [cell], [])
    report(f"{fault.__name__.replace('_', ' ')}: {raised.value}")


def test_close_constraint_indices_pass(kit_header, cell):
    arc_of(cell, "setup_rising")["tables"]["rise_constraint"]["index_2"] = [0.01, 0.010001, 1.5]
    arc_of(cell, "min_pulse_width", "CLK")["tables"]["rise_constraint"]["index_1"] = [0.01, 0.010001, 1.5]
    text = futlib_liberty.write(LIBRARY, kit_header, [cell], [])
    assert text.count('"0.01, 0.010001, 1.5"') == 2
    report("constraint indices rising by 1e-6 pass")


# OpenSTA and Yosys

def test_opensta_reads_sequential_library(text, tmp_path):
    path = tmp_path / f"{LIBRARY}.lib"
    path.write_text(text)
    problems, output = run_tool(["sta", "-no_init", "-exit"], f"read_liberty {path}\n"
                                f"report_lib_cell {LIBRARY}/{SDFRTP}\n", tmp_path, "read.tcl")
    assert problems == [], output
    report("OpenSTA reads the library with no warning or error")

    # Check the arcs that OpenSTA built
    arcs = re.findall(r"^ (\w+) -> (\w+)\n  ([^\n]+)$", output, re.MULTILINE)
    for expected in [("CLK", "CLK", "width"), ("CLK", "D", "setup"), ("CLK", "D", "hold"),
                     ("CLK", "SCD", "setup"), ("CLK", "SCE", "hold"), ("CLK", "Q", "Reg Clk to Q"),
                     ("RESET_B", "Q", "Reg Set/Clr"), ("CLK", "RESET_B", "recovery"),
                     ("CLK", "RESET_B", "removal"), ("RESET_B", "RESET_B", "width")]:
        assert expected in arcs, (expected, output)
    assert " Q output function=IQ" in output and " IQ internal" in output
    report(f"report_lib_cell lists {len(arcs)} arcs: {', '.join(sorted({kind for _, _, kind in arcs}))}")


def test_opensta_uses_constraint_tables(text, tmp_path):
    path = tmp_path / f"{LIBRARY}.lib"
    path.write_text(text)
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (clk, d, scd, sce, rst_n, q);\n"
                       "  input clk, d, scd, sce, rst_n;\n  output q;\n"
                       f"  {SDFRTP} flop (.CLK(clk), .D(d), .SCD(scd), .SCE(sce), .RESET_B(rst_n), .Q(q));\n"
                       "endmodule\n")
    # Put the clock slew on the first index point and the data slew on the last, so that a
    # transposed table reads 0.04 ns higher. The clock's short phase picks the pulse width reported.
    script = "\n".join([
        f"read_liberty {path}", f"read_verilog {netlist}", "link_design top",
        "create_clock -name clk -period 10 -waveform {0 2} [get_ports clk]",
        "set_clock_transition 0.01 [get_clocks clk]",
        "set_input_transition 1.5 [get_ports {d scd sce rst_n}]",
        "set_input_delay 0 -clock clk [get_ports {d scd sce rst_n}]",
        "report_checks -rise_to [get_pins flop/D] -path_delay max -digits 3",
        "report_checks -fall_to [get_pins flop/SCD] -path_delay min -digits 3",
        "report_checks -rise_to [get_pins flop/RESET_B] -path_delay max -digits 3",
        "report_check_types -min_pulse_width -verbose -digits 3",
        "create_clock -name clk -period 10 -waveform {0 8} [get_ports clk]",
        "set_clock_transition 0.01 [get_clocks clk]",
        "report_check_types -min_pulse_width -verbose -digits 3", ""])
    problems, output = run_tool(["sta", "-no_init", "-exit"], script, tmp_path, "paths.tcl")
    assert problems == [], output
    found = {name: float(value) for value, name in re.findall(
        r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+library (setup|hold|recovery) time$", output, re.MULTILINE)}
    assert found == {"setup": pytest.approx(-0.52), "hold": 0.62, "recovery": pytest.approx(-0.52)}, output
    widths = re.findall(r"^\s*(\d+\.\d+)\s+required pulse width \((high|low)\)$", output, re.MULTILINE)
    assert [(kind, float(value)) for value, kind in widths] == [("high", 0.5), ("low", 0.6)], output
    report(f"OpenSTA takes setup {found['setup']}, hold {found['hold']}, recovery {found['recovery']}, "
           f"high pulse {widths[0][0]} and low pulse {widths[1][0]} ns from the written tables")


def test_yosys_reads_sequential_library(text, tmp_path):
    path = tmp_path / f"{LIBRARY}.lib"
    path.write_text(text)
    problems, output = run_tool(["yosys", "-s"], f"read_liberty -lib {path}\nselect -list =*\n", tmp_path, "read.ys")
    assert problems == [], output
    assert "Imported 1 cell types from liberty file." in output, output
    ports = sorted(re.findall(rf"^{SDFRTP}/(\w+)$", output, re.MULTILINE))
    assert ports == ["CLK", "D", "Q", "RESET_B", "SCD", "SCE"], output
    report(f"Yosys reads the library with no warning or error and holds {SDFRTP} with ports {', '.join(ports)}")
