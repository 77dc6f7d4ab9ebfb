"""Side-state coverage check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from futlib import arcs, kit, liberty, whencheck
from futlib.whencheck import Expression, WhenCheckError, check_library, parse_when, required_states, three_state_senses

CASES = Path(__file__).parent / "cases" / "whencheck"
A2BB2O = "sky130_fd_sc_hd__a2bb2o_1"
MUX2I = "sky130_fd_sc_hd__mux2i_2"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
EBUFN = "sky130_fd_sc_hd__ebufn_4"
EINVP = "sky130_fd_sc_hd__einvp_1"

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


# Three-state senses

def test_three_state_senses():
    assert three_state_senses("(TE_B)", ["A", "TE_B"]) == {"TE_B": "negative_unate"}
    assert three_state_senses("(TE')", ["A", "TE"]) == {"TE": "positive_unate"}
    assert three_state_senses("(TE_B | !EN)", ["A", "EN", "TE_B"]) == {"EN": "positive_unate", "TE_B": "negative_unate"}
    assert three_state_senses("(!EN | TE_B)", ["TE_B", "EN", "A"]) == {"EN": "positive_unate", "TE_B": "negative_unate"}
    report("a pin that disables when high is enabled on its fall (negative_unate), in either order of pins")


@pytest.mark.parametrize("text, message", [
    ("(TE^A)", "not unate in A"),
    ("(TE_B | !TE_B)", "never switches the output in TE_B"),
    ("(OE)", "reads OE, which are not inputs"),
    ("(TE_B&", "ends early"),
])
def test_unusable_three_state_fails(text, message):
    with pytest.raises(WhenCheckError, match=message):
        three_state_senses(text, ["A", "TE_B", "TE"])
    report(f"three_state {text!r} is refused ({message})")


# Hand-written libraries

def test_complete_library_passes():
    inspection = whencheck.inspect_library(whencheck.read_library(CASES / "complete.lib"), "complete.lib")
    assert inspection.problems == []
    assert (inspection.cells, inspection.arcs, inspection.three_state_arcs, inspection.sequential_pins) == (4, 8, 2, 1)
    report("complete.lib: 4 cells, 8 combinational and 2 three-state arcs, no problem, the flip-flop output left out")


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
    assert problems == [f"{EBUFN} Z from TE_B: missing three_state_enable (negative_unate)",
                        f"{EBUFN} Z from TE_B: missing three_state_disable (positive_unate)",
                        f"{EBUFN} Z from A when 'TE_B': not sensitising, the output is disabled there"]


def test_complete_three_state_library_passes():
    inspection = whencheck.inspect_library(whencheck.read_library(CASES / "three_state_complete.lib"), "three_state_complete.lib")
    assert inspection.problems == []
    assert (inspection.cells, inspection.arcs, inspection.three_state_arcs) == (2, 2, 4)
    report(f"three_state_complete.lib: {EBUFN} and {EINVP} with all four tables on every arc, disable arcs included")


@pytest.mark.parametrize("name, expected", [
    ("three_state_no_enable.lib", [f"{EBUFN} Z from TE_B: missing three_state_enable (negative_unate)"]),
    ("three_state_no_disable.lib", [f"{EBUFN} Z from TE_B: missing three_state_disable (positive_unate)"]),
    ("three_state_twice.lib", [f"{EBUFN} Z from TE_B: three_state_disable written 2 times"]),
    ("three_state_flipped.lib", [
        f"{EBUFN} Z from TE_B: three_state_enable timing_sense positive_unate, three_state '(TE_B)' gives negative_unate",
        f"{EINVP} Z from TE: three_state_enable timing_sense negative_unate, three_state \"(TE')\" gives positive_unate"]),
    ("three_state_stranger.lib", [f"{EBUFN} Z from A: a three_state_enable group, but three_state '(TE_B)' does not read A"]),
    ("three_state_when.lib", [f"{EBUFN} Z from TE_B: three_state_enable has when 'A', a three-state group takes none"]),
    ("three_state_tables.lib", [f"{EBUFN} Z from TE_B: three_state_enable lacks fall_transition",
                                f"{EBUFN} Z from TE_B: three_state_disable lacks fall_transition",
                                f"{EINVP} Z from TE: three_state_disable lacks rise_transition, fall_transition"]),
    ("three_state_unowned.lib", [f"{EBUFN} Z from TE_B: a three_state_enable group, but Z has no three_state function",
                                 f"{EBUFN} Z from TE_B: a three_state_disable group, but Z has no three_state function",
                                 f"{EBUFN} Z from A: missing state when 'TE_B' (positive_unate)"]),
    ("three_state_unreadable.lib", [f"{EBUFN} Z: unreadable three_state (unclosed parenthesis in '(TE_B')",
                                    f"{EINVP} Z: three_state '(TE^A)' is not unate in A",
                                    f"{EINVP} Z from A when 'TE': not sensitising, the output is disabled there"]),
])
def test_three_state_arc_problem_fails(name, expected):
    assert problems_of(name) == expected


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
    cells = [MUX2I, CLKINV, EBUFN, "sky130_fd_sc_hd__dfxtp_1"]
    functions, three_states = whencheck.read_kit_functions(cells), whencheck.read_kit_three_states(cells)
    assert three_states == {MUX2I: {}, CLKINV: {}, EBUFN: {"Z": "(TE_B)"}, "sky130_fd_sc_hd__dfxtp_1": {}}
    assert problems_of("complete.lib", kit_functions=functions, kit_three_states=three_states) == []
    cells = [EBUFN, EINVP]
    assert problems_of("three_state_complete.lib", kit_functions=whencheck.read_kit_functions(cells),
                       kit_three_states=whencheck.read_kit_three_states(cells)) == []


def test_three_state_unlike_the_kit_fails():
    three_states = whencheck.read_kit_three_states([MUX2I, CLKINV, EBUFN, "sky130_fd_sc_hd__dfxtp_1"])
    three_states[EBUFN] = {"Z": "(!TE_B)"}
    problems = problems_of("complete.lib", kit_three_states=three_states)
    assert problems[0] == f"{EBUFN} Z: three_state '(TE_B)' differs from the kit's '(!TE_B)'"
    assert f"{EBUFN} Z from TE_B: three_state_enable timing_sense negative_unate, three_state '(!TE_B)' gives positive_unate" in problems
    assert f"{EBUFN} Z from TE_B: three_state_disable timing_sense positive_unate, three_state '(!TE_B)' gives negative_unate" in problems
    assert f"{EBUFN} Z from A: missing state when 'TE_B' (positive_unate)" in problems


def test_three_state_missing_from_the_kit_fails():
    problems = problems_of("three_state_complete.lib", kit_three_states={EBUFN: {}, EINVP: {"Z": "(TE')"}})
    assert problems[0] == f"{EBUFN} Z: three_state '(TE_B)', the kit gives none"
    assert f"{EBUFN} Z from TE_B: a three_state_disable group, but Z has no three_state function" in problems


def test_three_state_dropped_from_the_library_fails():
    problems = problems_of("three_state_unowned.lib", kit_three_states={EBUFN: {"Z": "(TE_B)"}})
    assert problems == [f"{EBUFN} Z: no three_state, the kit gives '(TE_B)'"]


def test_cell_missing_from_kit_three_states_fails():
    problems = problems_of("three_state_complete.lib", kit_three_states={EBUFN: {"Z": "(TE_B)"}})
    assert problems == [f"{EINVP}: no kit three_state functions to check against"]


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

DUMMY_TABLE = {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.13], "values": [[0.1, 0.6], [0.2, 0.7]]}


def written_library(tmp_path, cells, keep=lambda arc: True, tables=lambda arc: ()):
    """A library from futlib's own arcs and writer.

    By default it holds no tables, since only the timing groups are read.
    tables names the tables to write for an arc, each with made-up values.
    """
    facts = kit.read_cells(kit.liberty_path(), cells)
    records = []
    for name in cells:
        cell = facts[name]
        pins = [{key: pin[key] for key in ("name", "direction", "function", "three_state") if key in pin} for pin in cell["pins"]]
        arc_list = [{"pin": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                     "timing_sense": arc.sense, "when": arc.when, "tables": {table: DUMMY_TABLE for table in tables(arc)}}
                    for arc in arcs.cell_arcs(cell) if keep(arc)]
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


def test_futlib_ebufn_states(tmp_path):
    path = written_library(tmp_path, [EBUFN])
    problems = check_library(path)
    for problem in problems:
        report(f"  {problem}")
    assert problems == []
    report(f"futlib's arcs of {EBUFN}: A to Z with TE_B low alone, every state written")


def test_futlib_three_state_tables(tmp_path):
    path = written_library(tmp_path, [EBUFN, EINVP], tables=lambda arc: arc.tables())
    inspection = whencheck.inspect_library(whencheck.read_library(path), str(path))
    assert inspection.problems == []
    assert (inspection.arcs, inspection.three_state_arcs) == (2, 4)
    report(f"futlib's arcs of {EBUFN} and {EINVP} with the four tables each arc names: every arc and table written")


def test_futlib_ebufn_without_disable_fails(tmp_path):
    path = written_library(tmp_path, [EBUFN], keep=lambda arc: arc.timing_type != "three_state_disable")
    assert problems_of(path) == [f"{EBUFN} Z from TE_B: missing three_state_disable (positive_unate)"]


def test_futlib_enable_without_a_transition_fails(tmp_path):
    def tables(arc):
        return [name for name in arc.tables() if not (arc.timing_type == "three_state_enable" and name == "rise_transition")]

    path = written_library(tmp_path, [EBUFN], tables=tables)
    assert problems_of(path) == [f"{EBUFN} Z from TE_B: three_state_enable lacks rise_transition"]


@pytest.mark.parametrize("dropped", [("fall_transition",), ("rise_transition",), ("rise_transition", "fall_transition"),
                                     ("cell_fall",), ("cell_rise", "rise_transition", "cell_fall", "fall_transition")])
def test_futlib_disable_without_a_table_fails(tmp_path, dropped):
    def tables(arc):
        return [name for name in arc.tables() if not (arc.timing_type == "three_state_disable" and name in dropped)]

    path = written_library(tmp_path, [EBUFN], tables=tables)
    assert problems_of(path) == [f"{EBUFN} Z from TE_B: three_state_disable lacks {', '.join(dropped)}"]


def test_three_state_tables_checked_only_where_the_library_holds_tables(tmp_path):
    def tables(arc):
        return ["cell_rise", "cell_fall"] if arc.timing_type == "three_state_disable" else []

    assert problems_of(written_library(tmp_path, [EBUFN])) == []
    path = written_library(tmp_path, [EBUFN], tables=tables)
    assert problems_of(path) == [f"{EBUFN} Z from TE_B: three_state_enable lacks cell_rise, rise_transition, cell_fall, fall_transition",
                                 f"{EBUFN} Z from TE_B: three_state_disable lacks rise_transition, fall_transition"]
    report(f"{EBUFN}: no table anywhere passes, delays on the disable arc alone make both three-state arcs fail")


# Command line

def test_command_passes_complete_library():
    proc = run_command(CASES / "complete.lib")
    assert proc.returncode == 0
    assert "4 cells, 10 arcs, every sensitising state written" in proc.stdout


def test_command_fails_on_missing_three_state_arc():
    proc = run_command(CASES / "three_state_complete.lib", CASES / "three_state_no_disable.lib")
    assert proc.returncode == 1
    assert "three_state_complete.lib: 2 cells, 6 arcs, every sensitising state written" in proc.stdout
    assert f"{EBUFN} Z from TE_B: missing three_state_disable" in proc.stdout
    assert "three_state_no_disable.lib: 1 problem in 1 cells, 2 arcs" in proc.stdout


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
