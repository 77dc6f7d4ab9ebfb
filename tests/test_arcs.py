"""Liberty function and side state tests"""

import itertools

import pytest

from futlib import arcs, kit
from futlib.arcs import Function, FunctionError

CLKINV = "sky130_fd_sc_hd__clkinv_8"
A2BB2O = "sky130_fd_sc_hd__a2bb2o_1"
MUX2I = "sky130_fd_sc_hd__mux2i_2"
FA = "sky130_fd_sc_hd__fa_1"

# Each output as plain Python, written from the cell's logic
MODELS = {
    (CLKINV, "Y"): lambda v: not v["A"],
    (A2BB2O, "X"): lambda v: (v["B1"] and v["B2"]) or (not v["A1_N"] and not v["A2_N"]),
    (MUX2I, "Y"): lambda v: (not v["A0"] and not v["S"]) or (not v["A1"] and v["S"]),
    (FA, "SUM"): lambda v: (v["A"] + v["B"] + v["CIN"]) % 2 == 1,
    (FA, "COUT"): lambda v: v["A"] + v["B"] + v["CIN"] >= 2,
}


def report(message):
    print(f"[arcs] {message}")


def assignments(pins):
    for levels in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, levels))


def expected_states(model, related_pin, inputs):
    """(sense, side) of every side state where toggling related_pin toggles the output."""
    side_pins = [pin for pin in inputs if pin != related_pin]
    found = []
    for side in assignments(side_pins):
        low = bool(model({**side, related_pin: False}))
        high = bool(model({**side, related_pin: True}))
        if low != high:
            found.append(("positive_unate" if high else "negative_unate", tuple(side.items())))
    return found


def read_when(text):
    """Side levels named by a when string of the form A&!B&C."""
    levels = {}
    for term in text.split("&"):
        term = term.strip()
        levels[term.lstrip("!")] = not term.startswith("!")
    return levels


@pytest.fixture(scope="module")
def cells():
    report("reading four cells from the kit's tt Liberty")
    return kit.read_cells(kit.liberty_path(), [CLKINV, A2BB2O, MUX2I, FA])


def function_of(cell, output):
    return next(pin["function"] for pin in cell["pins"] if pin["name"] == output)


# Function strings

TRUTH = [
    ("!A", ["A"], lambda A: not A),
    ("A'", ["A"], lambda A: not A),
    ("(A')'", ["A"], lambda A: A),
    ("!!A", ["A"], lambda A: A),
    ("A&B", ["A", "B"], lambda A, B: A and B),
    ("A*B", ["A", "B"], lambda A, B: A and B),
    ("A B", ["A", "B"], lambda A, B: A and B),
    ("A|B", ["A", "B"], lambda A, B: A or B),
    ("A+B", ["A", "B"], lambda A, B: A or B),
    ("A^B", ["A", "B"], lambda A, B: A != B),
    ("B^A", ["B", "A"], lambda A, B: A != B),
    ("A&!B", ["A", "B"], lambda A, B: A and not B),
    ("!B&A", ["B", "A"], lambda A, B: A and not B),
    ("A'B", ["A", "B"], lambda A, B: not A and B),
    ("!A B", ["A", "B"], lambda A, B: not A and B),
    ("!(A&B)", ["A", "B"], lambda A, B: not (A and B)),
    ("(A&B)'", ["A", "B"], lambda A, B: not (A and B)),
    ("A|B&C", ["A", "B", "C"], lambda A, B, C: A or (B and C)),
    ("A&B|C", ["A", "B", "C"], lambda A, B, C: (A and B) or C),
    ("(A|B)&C", ["A", "B", "C"], lambda A, B, C: (A or B) and C),
    ("A B+C", ["A", "B", "C"], lambda A, B, C: (A and B) or C),
    ("A (B+C)", ["A", "B", "C"], lambda A, B, C: A and (B or C)),
    ("((A^B)^C)", ["A", "B", "C"], lambda A, B, C: (A != B) != C),
    ("A&B^C", ["A", "B", "C"], lambda A, B, C: A and (B != C)),
    ("A^B&C", ["A", "B", "C"], lambda A, B, C: (A != B) and C),
    ("A^B|C", ["A", "B", "C"], lambda A, B, C: (A != B) or C),
    ("!A^B", ["A", "B"], lambda A, B: (not A) != B),
    ("A&1", ["A"], lambda A: A),
    ("A&0", ["A"], lambda A: False),
    ("A|1", ["A"], lambda A: True),
    ("A+0", ["A"], lambda A: A),
    ("1", [], lambda: True),
    ("0", [], lambda: False),
    ("!0", [], lambda: True),
]


@pytest.mark.parametrize("text, variables, expected", TRUTH, ids=[entry[0] for entry in TRUTH])
def test_function_truth_table(text, variables, expected):
    function = Function(text)
    assert function.variables == variables
    rows = 0
    for values in assignments(variables):
        assert function(**values) == expected(**values), values
        rows += 1
    report(f"{text!r}: {rows} rows match")


@pytest.mark.parametrize("text", ["A&", "(A", "A)", "A$B", "", "   ", "!", "A||B", "()", "A&&B", "A^", "'A"])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError):
        Function(text)
    report(f"{text!r} raises")


def test_function_missing_value_raises():
    with pytest.raises(FunctionError, match="no value for B"):
        Function("A&B")(A=True)
    report("evaluation without a value for B raises")


@pytest.mark.parametrize("cell, output", list(MODELS))
def test_kit_functions_match_models(cells, cell, output):
    text = function_of(cells[cell], output)
    function = Function(text)
    inputs = arcs.input_pins(cells[cell])
    assert sorted(function.variables) == sorted(inputs)
    for values in assignments(inputs):
        assert function(**values) == bool(MODELS[cell, output](values)), values
    report(f"{cell} {output} = {text}: {2 ** len(inputs)} rows match")


# Side states

def states_of(cells, cell, output, related_pin):
    inputs = arcs.input_pins(cells[cell])
    found = arcs.sensitising_states(function_of(cells[cell], output), related_pin, inputs)
    expected = expected_states(MODELS[cell, output], related_pin, inputs)
    assert [(state.sense, state.side) for state in found] == expected
    assert all(state.related_pin == related_pin for state in found)
    return found


def test_clkinv_8_state(cells):
    found = states_of(cells, CLKINV, "Y", "A")
    assert len(found) == 1
    assert found[0].sense == "negative_unate" and found[0].side == ()
    assert found[0].when is None and found[0].label == "A"
    report("clkinv_8: one negative_unate state, no side pins")


def test_a2bb2o_1_states(cells):
    senses = {"A1_N": "negative_unate", "A2_N": "negative_unate", "B1": "positive_unate", "B2": "positive_unate"}
    total = 0
    for pin, sense in senses.items():
        found = states_of(cells, A2BB2O, "X", pin)
        assert len(found) == 3
        assert {state.sense for state in found} == {sense}
        total += len(found)
    assert total == 12
    report("a2bb2o_1: 12 states, 3 a pin, A1_N and A2_N negative, B1 and B2 positive")


def test_mux2i_2_states(cells):
    counts = {pin: len(states_of(cells, MUX2I, "Y", pin)) for pin in ("A0", "A1", "S")}
    assert counts == {"A0": 2, "A1": 2, "S": 2}
    senses = {state.sense: dict(state.side) for state in states_of(cells, MUX2I, "Y", "S")}
    assert senses == {"negative_unate": {"A0": False, "A1": True}, "positive_unate": {"A0": True, "A1": False}}
    report(f"mux2i_2: {sum(counts.values())} states, S negative with A0=0 A1=1 and positive with A0=1 A1=0")


def test_fa_1_states(cells):
    sums = {pin: states_of(cells, FA, "SUM", pin) for pin in ("A", "B", "CIN")}
    carries = {pin: states_of(cells, FA, "COUT", pin) for pin in ("A", "B", "CIN")}
    assert [len(found) for found in sums.values()] == [4, 4, 4]
    assert [len(found) for found in carries.values()] == [2, 2, 2]
    for found in sums.values():
        assert sorted(state.sense for state in found) == ["negative_unate"] * 2 + ["positive_unate"] * 2
    assert {state.sense for found in carries.values() for state in found} == {"positive_unate"}
    total = sum(len(found) for found in sums.values()) + sum(len(found) for found in carries.values())
    assert total == 18
    report("fa_1: SUM 12 states, COUT 6, 18 in all")


def test_when_and_label(cells):
    found = states_of(cells, A2BB2O, "X", "A1_N")
    assert [state.when for state in found] == ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]
    assert [state.label for state in found] == ["A1_N_A2_N0B10B20", "A1_N_A2_N0B10B21", "A1_N_A2_N0B11B20"]
    for pin in ("A1_N", "A2_N", "B1", "B2"):
        for state in states_of(cells, A2BB2O, "X", pin):
            assert read_when(state.when) == dict(state.side)
            assert pin not in read_when(state.when)
    report("a2bb2o_1 A1_N: when !A2_N&!B1&!B2 labelled A1_N_A2_N0B10B20, and every when names its side state")


def test_unknown_pin_raises(cells):
    inputs = arcs.input_pins(cells[A2BB2O])
    with pytest.raises(FunctionError, match="not an input"):
        arcs.sensitising_states(function_of(cells[A2BB2O], "X"), "C1", inputs)
    with pytest.raises(FunctionError, match="not inputs"):
        arcs.sensitising_states("A&B", "A", ["A"])
    with pytest.raises(FunctionError):
        arcs.sensitising_states("A&", "A", ["A"])
    report("unknown related pin, function of a pin not listed, garbled function: raise")


# Arcs of whole cells

@pytest.mark.parametrize("cell, count", [(CLKINV, 1), (A2BB2O, 12), (MUX2I, 6), (FA, 18)])
def test_combinational_arcs(cells, cell, count):
    found = arcs.combinational_arcs(cells[cell])
    names = [arc.name for arc in found]
    assert len(set(names)) == len(names), f"repeated arcs: {sorted(name for name in set(names) if names.count(name) > 1)}"
    assert len(found) == count
    inputs = arcs.input_pins(cells[cell])
    expected = {(output, sense, related_pin, side)
                for (name, output), model in MODELS.items() if name == cell
                for related_pin in inputs
                for sense, side in expected_states(model, related_pin, inputs)}
    assert {(arc.output, arc.sense, arc.related_pin, arc.state.side) for arc in found} == expected
    report(f"{cell}: {len(found)} arcs, names distinct")


def test_arc_edges(cells):
    inverter = arcs.combinational_arcs(cells[CLKINV])[0]
    assert [edge[0] for edge in inverter.edges()] == ["cell_fall", "cell_rise"]
    positive = next(arc for arc in arcs.combinational_arcs(cells[A2BB2O]) if arc.related_pin == "B1")
    assert [edge[0] for edge in positive.edges()] == ["cell_rise", "cell_fall"]
    report("input rising edge gives cell_fall first on a negative arc, cell_rise on a positive one")


def test_pin_that_never_sensitises_raises():
    grid = {"index_1": [0.01, 0.5], "index_2": [0.001, 0.01], "values": [[0.1, 0.2], [0.3, 0.4]]}
    cell = {
        "name": "case_buffer",
        "pins": [{"name": "A", "direction": "input"}, {"name": "B", "direction": "input"},
                 {"name": "Y", "direction": "output", "function": "A"}],
        "arcs": [{"pin": "Y", "related_pin": pin, "timing_type": "combinational", "tables": {"cell_rise": grid}}
                 for pin in ("A", "B")],
    }
    assert len(arcs.sensitising_states("A", "A", ["A", "B"])) == 2
    assert arcs.sensitising_states("A", "B", ["A", "B"]) == []
    with pytest.raises(FunctionError, match="no side state sensitises B"):
        arcs.combinational_arcs(cell)
    report("a kit arc from a pin the function ignores raises")
