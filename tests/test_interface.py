"""Interface check and test_cell reader tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from futlib import kit
from futlib import liberty as futlib_liberty
from futlib.checks import interface
from futlib.kit import KitError
from test_liberty_sequential import sample_cell

CASES = Path(__file__).parent / "cases" / "interface"
SDFRTP = "sky130_fd_sc_hd__sdfrtp_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
ROOT = Path(__file__).resolve().parents[1]


def report(message):
    print(f"[interface] {message}")


@pytest.fixture(scope="module")
def kit_path():
    return kit.liberty_path()


@pytest.fixture(scope="module")
def kit_facts(kit_path):
    return kit.read_cells(kit_path, [SDFRTP, CLKINV])


@pytest.fixture(scope="module")
def kit_header(kit_path):
    return kit.read_header(kit_path)


@pytest.fixture(scope="module")
def written(kit_header, kit_facts):
    """The writer's text of the kit's sdfrtp_1 interface with placeholder tables."""
    return futlib_liberty.write("case_interface", kit_header, [sample_cell(kit_facts[SDFRTP])],
                                ["Placeholder tables of the interface check test"])


def combinational_cell(facts):
    """The kit's clkinv_8 interface with placeholder tables."""
    cell = {key: facts[key] for key in ("name", "area", "cell_footprint", "pg_pins", "pins")}
    cell["arcs"] = []
    for arc in facts["arcs"]:
        tables = {}
        for number, (name, grid) in enumerate(sorted(arc["tables"].items())):
            columns = len(grid["index_2"])
            tables[name] = {"index_1": grid["index_1"], "index_2": grid["index_2"],
                            "values": [[0.1 * (number + 1) + 0.01 * (row * columns + column) for column in range(columns)]
                                       for row in range(len(grid["index_1"]))]}
        cell["arcs"].append({"pin": arc["pin"], "related_pin": arc["related_pin"], "timing_type": arc["timing_type"],
                             "timing_sense": arc.get("timing_sense"), "when": arc["when"], "tables": tables})
    return cell


def run_check(capsys, kit_path, *paths):
    code = interface.main(["--kit", str(kit_path), *[str(path) for path in paths]])
    output = capsys.readouterr().out
    print(output)
    return code, output


def group_span(text, opening):
    """Start and end of the first group that opens with the text opening, braces counted."""
    start = text.index(opening)
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            line_start = text.rindex("\n", 0, start) + 1
            return line_start, position + 2
    raise AssertionError(f"{opening} does not close")


def without_group(text, opening):
    start, end = group_span(text, opening)
    return text[:start] + text[end:]


def replace_once(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


# The kit's test_cell

def test_kit_test_cell(kit_facts):
    test_cell = kit_facts[SDFRTP]["test_cell"]
    assert test_cell["ff"] == {"names": ["IQ", "IQ_N"], "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    assert test_cell["latch"] is None
    assert test_cell["pins"] == [
        {"name": "CLK", "direction": "input"},
        {"name": "D", "direction": "input"},
        {"name": "Q", "direction": "output", "function": "IQ", "signal_type": "test_scan_out"},
        {"name": "RESET_B", "direction": "input"},
        {"name": "SCD", "direction": "input", "signal_type": "test_scan_in"},
        {"name": "SCE", "direction": "input", "signal_type": "test_scan_enable"},
    ]
    assert kit_facts[CLKINV]["test_cell"] is None
    report(f"{SDFRTP} test_cell: ff next_state {test_cell['ff']['next_state']!r}, {len(test_cell['pins'])} pins; "
           f"{CLKINV} has none")


def test_small_test_cell():
    facts = kit.read_cell(CASES / "scan_flop.lib", "scan_dff")
    assert facts["ff"]["next_state"] == "(D&!SE) | (SI&SE)"
    assert facts["test_cell"]["ff"]["next_state"] == "D"
    assert [pin["name"] for pin in facts["test_cell"]["pins"]] == ["CK", "D", "Q", "RN", "SE", "SI"]
    assert facts["test_cell"]["pins"][2] == {"name": "Q", "direction": "output", "function": "IQ",
                                             "signal_type": "test_scan_out"}
    report("hand-written scan flip-flop: test_cell read with its ff and 6 pins")


def twice(text):
    start, end = group_span(text, "test_cell () {")
    return text[:end] + text[start:end] + text[end:]


def pin_without_direction(text):
    start, end = group_span(text, "test_cell () {")
    return text[:start] + text[start:end].replace('direction : "input";', "", 1) + text[end:]


def pin_twice(text):
    start, end = group_span(text, "test_cell () {")
    body = text[start:end]
    pin_start, pin_end = group_span(body, 'pin ("SE")')
    return text[:start] + body[:pin_end] + body[pin_start:pin_end] + body[pin_end:] + text[end:]


def statetable_inside(text):
    return replace_once(text, "test_cell () {", 'test_cell () {\n statetable ("D", "IQ") { table : "L : - : L"; }')


def ff_without_next_state(text):
    return replace_once(text, 'next_state : "D";', "")


def ff_attribute_twice(text):
    return replace_once(text, 'next_state : "D";', 'next_state : "D";\n next_state : "SI";')


KIT_FAULTS = [(twice, "2 test_cell groups"), (pin_without_direction, "pin CK has no direction"),
              (pin_twice, "pin SE twice"), (statetable_inside, "statetable group"),
              (ff_without_next_state, "no next_state"), (ff_attribute_twice, "next_state twice")]


@pytest.mark.parametrize("fault, message", KIT_FAULTS, ids=[fault.__name__ for fault, _ in KIT_FAULTS])
def test_malformed_test_cell_raises(tmp_path, fault, message):
    case = tmp_path / "scan_flop.lib"
    case.write_text(fault((CASES / "scan_flop.lib").read_text()))
    with pytest.raises(KitError, match=message) as raised:
        kit.read_cell(case, "scan_dff")
    report(f"{fault.__name__.replace('_', ' ')}: {raised.value}")


# The interface check

def test_written_sdfrtp_passes(capsys, kit_path, written, tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(written)
    code, output = run_check(capsys, kit_path, path)
    assert code == 0, output
    assert f"{SDFRTP}: sequential, ff (IQ, IQ_N), test_cell of 6 pins, 6 pins as in the kit" in output
    assert "1 sequential, every interface as in the kit" in output
    report("the writer's sdfrtp_1 passes")


def test_combinational_library_says_so(capsys, kit_path, kit_header, kit_facts, tmp_path):
    path = tmp_path / "combinational.lib"
    path.write_text(futlib_liberty.write("case_combinational", kit_header, [combinational_cell(kit_facts[CLKINV])], []))
    code, output = run_check(capsys, kit_path, path)
    assert code == 0, output
    assert "no sequential cell, so no ff, latch or test_cell to judge" in output
    assert f"{CLKINV}: combinational, 2 pins as in the kit" in output
    report("a library of clkinv_8 alone passes and says that it held no sequential cell")


def ff_missing(text):
    start = text.index('ff ("IQ","IQ_N")')
    assert start < text.index("test_cell () {")
    return without_group(text, 'ff ("IQ","IQ_N")')


def next_state_changed(text):
    return replace_once(text, 'next_state : "(D&!SCE) | (SCD&SCE)";', 'next_state : "(D&!SCE)";')


def clear_missing(text):
    return replace_once(text, 'clear : "!RESET_B";\n', "")


def clocked_on_changed(text):
    return replace_once(text, 'clocked_on : "CLK";', 'clocked_on : "!CLK";')


def scan_view_missing(text):
    return without_group(text, "test_cell () {")


def signal_type_changed(text):
    return replace_once(text, 'signal_type : "test_scan_in";', 'signal_type : "test_scan_enable";')


def direction_changed(text):
    return replace_once(text, 'pin ("D") {\n            direction : input;', 'pin ("D") {\n            direction : output;')


def pin_missing(text):
    return without_group(text, 'pin ("SCD") {\n            direction : input;')


def function_changed(text):
    return replace_once(text, 'function : "IQ";', 'function : "IQ_N";')


def clock_changed(text):
    return replace_once(text, 'clock : "true";', 'clock : "false";')


def nextstate_type_missing(text):
    return replace_once(text, 'nextstate_type : "scan_in";\n', "")


def clock_on_output(text):
    return replace_once(text, 'function : "IQ";', 'function : "IQ";\n clock : "false";')


def scan_pin_extra(text):
    return replace_once(text, 'signal_type : "test_scan_out";\n            }',
                        'signal_type : "test_scan_out";\n            }\n pin ("QN") { direction : output; }')


def scan_next_state_changed(text):
    return replace_once(text, 'next_state : "D";', 'next_state : "SCD";')


def two_test_cells(text):
    start, end = group_span(text, "test_cell () {")
    return text[:end] + text[start:end] + text[end:]


CHECK_FAULTS = [
    (ff_missing, "ff (IQ, IQ_N) missing"),
    (next_state_changed, "ff next_state is '(D&!SCE)', kit '(D&!SCE) | (SCD&SCE)'"),
    (clear_missing, "ff clear missing (kit '!RESET_B')"),
    (clocked_on_changed, "ff clocked_on is '!CLK', kit 'CLK'"),
    (scan_view_missing, "test_cell missing (kit test_cell of 6 pins)"),
    (signal_type_changed, "test_cell pin SCD signal_type is 'test_scan_enable', kit 'test_scan_in'"),
    (direction_changed, "pin D direction is 'output', kit 'input'"),
    (pin_missing, "pin SCD missing"),
    (function_changed, "pin Q function is 'IQ_N', kit 'IQ'"),
    (clock_changed, "pin CLK clock is 'false', kit 'true'"),
    (nextstate_type_missing, "pin SCD nextstate_type missing (kit 'scan_in')"),
    (clock_on_output, "pin Q clock 'false' extra, the kit has none"),
    (scan_pin_extra, "test_cell pin QN extra, not in the kit"),
    (scan_next_state_changed, "test_cell ff next_state is 'SCD', kit 'D'"),
    (two_test_cells, "written cell has 2 test_cell groups"),
]


@pytest.mark.parametrize("fault, difference", CHECK_FAULTS, ids=[fault.__name__ for fault, _ in CHECK_FAULTS])
def test_changed_interface_fails(capsys, kit_path, written, tmp_path, fault, difference):
    path = tmp_path / "changed.lib"
    path.write_text(fault(written))
    code, output = run_check(capsys, kit_path, path)
    assert code == 1, output
    assert f"{SDFRTP}:   {difference}" in output, output
    assert "interface: FAIL" in output
    report(f"{fault.__name__.replace('_', ' ')}: fails with {difference!r}")


def test_only_the_change_is_listed(capsys, kit_path, written, tmp_path):
    path = tmp_path / "changed.lib"
    path.write_text(next_state_changed(written))
    code, output = run_check(capsys, kit_path, path)
    assert code == 1 and f"{SDFRTP}: 1 difference from the kit" in output, output
    report("one edit gives exactly one listed difference")


def test_combinational_function_changed_fails(capsys, kit_path, kit_header, kit_facts, tmp_path):
    text = futlib_liberty.write("case_combinational", kit_header, [combinational_cell(kit_facts[CLKINV])], [])
    path = tmp_path / "combinational.lib"
    path.write_text(replace_once(text, 'function : "(!A)";', 'function : "(A)";'))
    code, output = run_check(capsys, kit_path, path)
    assert code == 1 and f"{CLKINV}:   pin Y function is '(A)', kit '(!A)'" in output, output
    report("clkinv_8 with Y = A fails")


def test_sequential_group_on_combinational_cell_fails(capsys, kit_path, kit_header, kit_facts, tmp_path):
    text = futlib_liberty.write("case_combinational", kit_header, [combinational_cell(kit_facts[CLKINV])], [])
    path = tmp_path / "combinational.lib"
    path.write_text(replace_once(text, '    pin ("A") {', '    ff ("IQ","IQ_N") { clocked_on : "A"; next_state : "Y"; }\n'
                                                          '        pin ("A") {'))
    code, output = run_check(capsys, kit_path, path)
    assert code == 1 and f"{CLKINV}:   ff (IQ, IQ_N) extra, the kit's cell has none" in output, output
    report("clkinv_8 written with an ff group fails")


def test_cell_not_in_kit_fails(capsys, kit_path, written, tmp_path):
    path = tmp_path / "renamed.lib"
    path.write_text(written.replace(f'cell ("{SDFRTP}")', 'cell ("sky130_fd_sc_hd__sdfrtp_9")'))
    code, output = run_check(capsys, kit_path, path)
    assert code == 1 and "sky130_fd_sc_hd__sdfrtp_9:   can't be read from the kit" in output, output
    report("a cell the kit lacks fails")


def garbled(text):
    return replace_once(text, 'clocked_on : "CLK";', 'clocked_on @ "CLK"')


def truncated(text):
    return text[: len(text) // 2]


def last_brace_missing(text):
    return text.rstrip()[:-1]


def empty(text):
    return ""


def no_cell(text):
    return text[: text.index("    cell (")] + "}\n"


UNREADABLE = [garbled, truncated, last_brace_missing, empty]


@pytest.mark.parametrize("fault", UNREADABLE, ids=[fault.__name__ for fault in UNREADABLE])
def test_unreadable_library_fails(capsys, kit_path, written, tmp_path, fault):
    path = tmp_path / "garbled.lib"
    path.write_text(fault(written))
    code, output = run_check(capsys, kit_path, path)
    assert code == 1 and f"{path}: can't be read: liberty-parser can't read it" in output, output
    report(f"{fault.__name__.replace('_', ' ')} library fails")


def test_library_without_cells_fails(capsys, kit_path, written, tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text(no_cell(written))
    code, output = run_check(capsys, kit_path, path)
    assert code == 1 and "holds no cell, so there is nothing to check" in output, output
    report("a library without cells fails")


def test_missing_file_fails(capsys, kit_path, written, tmp_path):
    good = tmp_path / "written.lib"
    good.write_text(written)
    code, output = run_check(capsys, kit_path, good, tmp_path / "none.lib")
    assert code == 1, output
    assert f"{tmp_path / 'none.lib'}: can't be read: no such file" in output
    assert "interface: FAIL on 2 libraries" in output
    report("a missing library fails even beside a passing one")


def test_missing_kit_fails(capsys, written, tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(written)
    code, output = run_check(capsys, tmp_path / "no_kit.lib", path)
    assert code == 1 and "kit Liberty missing" in output, output
    report("a missing kit Liberty fails")


def test_command_line(kit_path, written, tmp_path):
    path = tmp_path / "written.lib"
    path.write_text(written)
    changed = tmp_path / "changed.lib"
    changed.write_text(function_changed(written))
    for paths, code in (([path], 0), ([path, changed], 1)):
        run = subprocess.run([sys.executable, "-m", "futlib.checks.interface", *map(str, paths)],
                             capture_output=True, text=True, cwd=ROOT, timeout=300)
        assert run.returncode == code, run.stdout + run.stderr
        report(f"python -m futlib.checks.interface on {len(paths)} {'library' if len(paths) == 1 else 'libraries'}, default kit: exit {run.returncode}, "
               f"last line {run.stdout.strip().splitlines()[-1]!r}")
