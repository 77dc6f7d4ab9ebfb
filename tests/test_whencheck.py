"""Side-state coverage check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from futlib import arcs, kit, liberty, whencheck
from futlib.whencheck import Expression, WhenCheckError, check_library, parse_when, required_states

CASES = Path(__file__).parent / "cases" / "whencheck"
A2BB2O = "sky130_fd_sc_hd__a2bb2o_1"
MUX2I = "sky130_fd_sc_hd__mux2i_2"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
EBUFN = "sky130_fd_sc_hd__ebufn_4"

# Sensitising states worked out by hand from each cell's logic
A2BB2O_STATES = [
    ("A1_N", "!A2_N&!B1&!B2", "negative_unate"),
    ("A1_N", "!A2_N&!B1&B2", "negative_unate"),
    ("A1_N", "!A2_N&B1&!B2", "negative_unate"),
    ("A2_N", "!A1_N&!B1&!B2", "negative_unate"),
    ("A2_N", "!A1_N&!B1&B2", "negative_unate"),
    ("A2_N", "!A1_N&B1&!B2", "negative_unate"),
    ("B1", "!A1_N&A2_N&B2", "positive_unate"),
    ("B1", "A1_N&!A2_N&B2", "positive_unate"),
    ("B1", "A1_N&A2_N&B2", "positive_unate"),
    ("B2", "!A1_N&A2_N&B1", "positive_unate"),
    ("B2", "A1_N&!A2_N&B1", "positive_unate"),
    ("B2", "A1_N&A2_N&B1", "positive_unate"),
]
MUX2I_STATES = [
    ("A0", "!A1&!S", "negative_unate"),
    ("A0", "A1&!S", "negative_unate"),
    ("A1", "!A0&S", "negative_unate"),
    ("A1", "A0&S", "negative_unate"),
    ("S", "!A0&A1", "negative_unate"),
    ("S", "A0&!A1", "positive_unate"),
]


def report(message):
    print(f"[whencheck] {message}")


def as_conditions(states):
    """(related pin, side levels, sense) of each state, so literal order plays no part."""
    return sorted((pin, tuple(sorted(parse_when(when).items())) if when else (), sense) for pin, when, sense in states)


def found(states):
    return as_conditions([(state.related_pin, state.when, state.sense) for state in states])


def problems_of(name, **options):
    problems = check_library(CASES / name, **options)
    report(f"{name}: {len(problems)} problems")
    for problem in problems:
        report(f"  {problem}")
    return problems


def run_command(*paths):
    proc = subprocess.run([sys.executable, "-m", "futlib.whencheck", *map(str, paths)],
                          capture_output=True, text=True, timeout=120)
    report(f"exit {proc.returncode}: {proc.stdout.strip()} {proc.stderr.strip()}")
    return proc


# Function strings

@pytest.mark.parametrize("text, levels, value", [
    ("A B", {"A": True, "B": False}, False),
    ("A*B + C", {"A": False, "B": True, "C": True}, True),
    ("A' B", {"A": False, "B": True}, True),
    ("(A|B)'", {"A": False, "B": True}, False),
    ("!A^B", {"A": True, "B": True}, True),
    ("A&B^C", {"A": False, "B": True, "C": False}, False),
    ("A^B&C", {"A": True, "B": True, "C": False}, False),
    ("A|1&0", {"A": False}, False),
])
def test_operators(text, levels, value):
    assert Expression(text).value(levels) is value
    report(f"{text} at {levels} is {int(value)}")


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A)|B", "A % B", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(WhenCheckError):
        Expression(text)
    report(f"{text!r} is refused")


def test_when_is_a_condition():
    assert parse_when("A2_N&!B1&B2") == parse_when("B2 & A2_N & !B1") == parse_when("B1' B2 * A2_N")
    assert parse_when("A2_N&!B1&B2") != parse_when("A2_N&B1&B2")
    for text in ("A|B", "A^B", "A&!A", "A&1", "!(A&B)"):
        with pytest.raises(WhenCheckError):
            parse_when(text)
    report("when strings compare as conditions, and a sum, XOR, constant or contradiction is refused")


# Required states

def test_a2bb2o_states():
    states = required_states("(B1&B2) | (!A1_N&!A2_N)", ["A1_N", "A2_N", "B1", "B2"])
    assert len(states) == 12
    assert found(states) == as_conditions(A2BB2O_STATES)
    report(f"{A2BB2O}: {len(states)} states, as worked by hand")


def test_a2bb2o_states_regrouped():
    states = required_states("((!A1_N&!A2_N)|(B1&B2))", ["A1_N", "A2_N", "B1", "B2"])
    assert found(states) == as_conditions(A2BB2O_STATES)


def test_mux2i_states():
    states = required_states("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"])
    assert len(states) == 6
    assert found(states) == as_conditions(MUX2I_STATES)
    report(f"{MUX2I}: {len(states)} states, as worked by hand")


def test_single_input_needs_no_when():
    states = required_states("(!A)", ["A"])
    assert [(state.related_pin, state.when, state.sense) for state in states] == [("A", None, "negative_unate")]


def test_disabled_output_never_sensitises():
    states = required_states("(A)", ["A", "TE_B"], three_state="(TE_B)")
    assert [(state.related_pin, state.when, state.sense) for state in states] == [("A", "!TE_B", "positive_unate")]
    report(f"{EBUFN}: only !TE_B sensitises A, and TE_B has no combinational state")


def test_function_reading_a_stranger_fails():
    with pytest.raises(WhenCheckError, match="IQ"):
        required_states("IQ", ["CLK", "D"])


# Hand-written libraries

def test_complete_library_passes():
    inspection = whencheck.inspect_library(whencheck.read_library(CASES / "complete.lib"), "complete.lib")
    assert inspection.problems == []
    assert (inspection.cells, inspection.arcs, inspection.sequential_pins) == (4, 8, 1)
    report("complete.lib: 4 cells, 8 arcs, no problem, the flip-flop output left out")


def test_literal_order_passes():
    assert problems_of("literal_order.lib") == []


def test_missing_state_is_named():
    problems = problems_of("missing_state.lib")
    assert len(problems) == 1
    assert "from S: missing state" in problems[0] and "'A0&!A1'" in problems[0] and "positive_unate" in problems[0]


def test_duplicate_state_fails():
    problems = problems_of("duplicate_state.lib")
    assert len(problems) == 1
    assert "from A0 when 'A1&!S'" in problems[0] and "written 2 times" in problems[0]


def test_wrong_sense_fails():
    problems = problems_of("wrong_sense.lib")
    assert len(problems) == 1
    assert "from S when 'A0&!A1'" in problems[0] and "the function gives positive_unate" in problems[0]


def test_missing_when_fails():
    problems = problems_of("no_when.lib")
    assert any("from A1: a group has no when" in problem for problem in problems)
    assert any("from A1: missing state when '!A0&S'" in problem for problem in problems)


def test_non_sensitising_when_fails():
    problems = problems_of("not_sensitising.lib")
    assert len(problems) == 1
    assert "from A0 when 'A1&S': not sensitising" in problems[0]


def test_partial_when_fails():
    problems = problems_of("partial_when.lib")
    assert any("when '!S' is not one side state (leaves A1 open)" in problem for problem in problems)
    assert sum("from A0: missing state" in problem for problem in problems) == 2


def test_disabled_state_fails():
    problems = problems_of("disabled_state.lib")
    assert len(problems) == 1
    assert "when 'TE_B': not sensitising, the output is disabled there" in problems[0]


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", "can't be parsed"),
    ("no_cell.lib", "holds no cell"),
    ("nofile.lib", "library missing"),
])
def test_unreadable_library_fails(name, message):
    with pytest.raises(WhenCheckError, match=message):
        check_library(CASES / name)
    report(f"{name}: refused ({message})")


# Kit functions

def test_kit_functions_agree():
    functions = whencheck.read_kit_functions([MUX2I, CLKINV, EBUFN, "sky130_fd_sc_hd__dfxtp_1"])
    assert problems_of("complete.lib", kit_functions=functions) == []


def test_function_unlike_the_kit_fails():
    functions = {MUX2I: {"Y": "(A0&!S) | (A1&S)"}}
    problems = problems_of("missing_state.lib", kit_functions=functions)
    assert any("differs from the kit's" in problem for problem in problems)
    assert sum("timing_sense negative_unate, the function gives positive_unate" in problem for problem in problems) == 5
    assert any("from S: missing state when 'A0&!A1' (negative_unate)" in problem for problem in problems)


def test_cell_missing_from_kit_functions_fails():
    problems = problems_of("literal_order.lib", kit_functions={MUX2I: {"Y": "(!A0&!S) | (!A1&S)"}})
    assert problems == [f"{A2BB2O}: no kit function to check against"]


# Written by futlib

def written_library(tmp_path, cells):
    """A library from futlib's own arcs and writer, with no tables, since only the timing groups are read."""
    facts = kit.read_cells(kit.liberty_path(), cells)
    records = []
    for name in cells:
        cell = facts[name]
        pins = [{key: pin[key] for key in ("name", "direction", "function", "three_state") if key in pin} for pin in cell["pins"]]
        arc_list = [{"pin": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                     "timing_sense": arc.sense, "when": arc.when, "tables": {}} for arc in arcs.combinational_arcs(cell)]
        records.append({"name": name, "area": cell["area"], "pg_pins": cell["pg_pins"], "pins": pins, "arcs": arc_list})
    path = tmp_path / "written.lib"
    path.write_text(liberty.write("case_when_written", kit.read_header(kit.liberty_path()), records, ["Timing groups only"]))
    return path


def test_futlib_writes_every_state(tmp_path):
    path = written_library(tmp_path, [CLKINV, A2BB2O, MUX2I])
    inspection = whencheck.inspect_library(whencheck.read_library(path), str(path))
    assert inspection.problems == []
    assert inspection.arcs == 1 + 12 + 6
    report(f"futlib's arcs of {CLKINV}, {A2BB2O} and {MUX2I}: {inspection.arcs} groups, every state written")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: futlib.arcs gives ebufn_4 an arc of A with TE_B high, where Z is disabled")
def test_futlib_ebufn_states(tmp_path):
    path = written_library(tmp_path, [EBUFN])
    problems = check_library(path)
    for problem in problems:
        report(f"  {problem}")
    assert problems == []


# Command line

def test_command_passes_complete_library():
    proc = run_command(CASES / "complete.lib")
    assert proc.returncode == 0
    assert "4 cells, 8 arcs, every sensitising state written" in proc.stdout


def test_command_fails_on_any_problem():
    proc = run_command(CASES / "complete.lib", CASES / "missing_state.lib")
    assert proc.returncode == 1
    assert "missing state when 'A0&!A1'" in proc.stdout
    assert "every sensitising state written" in proc.stdout


@pytest.mark.parametrize("name", ["garbled.lib", "nofile.lib"])
def test_command_fails_on_unreadable_library(name):
    proc = run_command(CASES / name)
    assert proc.returncode == 1
    assert name in proc.stdout
