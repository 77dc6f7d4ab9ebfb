"""Liberty function and side state tests"""

import itertools

import pytest

from futlib import arcs, kit
from futlib.arcs import Function, FunctionError

CLKINV = "sky130_fd_sc_hd__clkinv_8"
A2BB2O = "sky130_fd_sc_hd__a2bb2o_1"
MUX2I = "sky130_fd_sc_hd__mux2i_2"
FA = "sky130_fd_sc_hd__fa_1"
EBUFN = "sky130_fd_sc_hd__ebufn_4"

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
    report("reading five cells from the kit's tt Liberty")
    return kit.read_cells(kit.liberty_path(), [CLKINV, A2BB2O, MUX2I, FA, EBUFN])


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


def test_fa_1_cell_arcs(cells):
    found = arcs.cell_arcs(cells[FA])
    sums = [arc for arc in found if arc.output == "SUM"]
    carries = [arc for arc in found if arc.output == "COUT"]
    assert (len(found), len(sums), len(carries)) == (18, 12, 6)
    for arc in found:
        side = dict(arc.state.side)
        assert (arc.timing_type, arc.three_state, arc.sides) == ("combinational", False, ())
        assert sorted(side) == sorted(pin for pin in ("A", "B", "CIN") if pin != arc.related_pin)
        assert read_when(arc.when) == side, arc.name
        first, second = side.values()
        if arc.output == "SUM":
            assert arc.sense == ("positive_unate" if first == second else "negative_unate"), arc.name
        else:
            assert first != second and arc.sense == "positive_unate", arc.name
    whens = {arc.name: (arc.sense, arc.when) for arc in found}
    assert whens["SUM_A_B0CIN0"] == ("positive_unate", "!B&!CIN")
    assert whens["SUM_A_B0CIN1"] == ("negative_unate", "!B&CIN")
    assert whens["SUM_CIN_A1B1"] == ("positive_unate", "A&B")
    assert whens["COUT_B_A1CIN0"] == ("positive_unate", "A&!CIN")
    report("fa_1: 12 SUM arcs, positive where the side inputs are equal, 6 COUT arcs all positive, each when its side state")


# Three-state arcs

def test_sensitising_states_drop_disabled_states(cells):
    cell = cells[EBUFN]
    pin = next(pin for pin in cell["pins"] if pin["name"] == "Z")
    inputs = arcs.input_pins(cell)
    assert inputs == ["A", "TE_B"]
    assert [state.when for state in arcs.sensitising_states(pin["function"], "A", inputs)] == ["!TE_B", "TE_B"]
    kept = arcs.sensitising_states(pin["function"], "A", inputs, pin["three_state"])
    assert [(state.sense, state.when) for state in kept] == [("positive_unate", "!TE_B")]
    assert arcs.sensitising_states(pin["function"], "TE_B", inputs, pin["three_state"]) == []

    # Drop only the side states that disable the output
    kept = arcs.sensitising_states("A^B", "A", ["A", "B", "C"], "B&C")
    assert [state.when for state in kept] == ["!B&!C", "!B&C", "B&!C"]
    assert [state.sense for state in kept] == ["positive_unate", "positive_unate", "negative_unate"]
    report("ebufn_4 A: TE_B high is dropped, !TE_B kept; A^B with three_state B&C loses B&C alone")


@pytest.mark.parametrize("three_state", ["B&", "B&D"])
def test_sensitising_states_garbled_three_state_raises(three_state):
    with pytest.raises(FunctionError):
        arcs.sensitising_states("A^B", "A", ["A", "B", "C"], three_state)
    report(f"three_state {three_state!r} raises")


def test_ebufn_4_arcs(cells):
    found = arcs.cell_arcs(cells[EBUFN])
    assert [arc.name for arc in found] == ["Z_A_TE_B0", "Z_TE_B_enable", "Z_TE_B_disable"]
    combinational, enable, disable = found
    kit_grid = next(arc["tables"]["cell_rise"] for arc in cells[EBUFN]["arcs"] if arc["timing_type"] == "three_state_disable")

    assert (combinational.timing_type, combinational.related_pin, combinational.sense) == ("combinational", "A", "positive_unate")
    assert combinational.when == "!TE_B" and not combinational.three_state and combinational.sides == ()

    assert (enable.timing_type, enable.related_pin, enable.sense, enable.when) == ("three_state_enable", "TE_B", "negative_unate", None)
    assert enable.three_state and enable.related_edge() == "fall"
    assert list(zip(enable.edges(), enable.sides)) == [(("cell_rise", "rise_transition", "rise"), (("A", True),)),
                                                       (("cell_fall", "fall_transition", "fall"), (("A", False),))]
    assert enable.tables() == ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

    assert (disable.timing_type, disable.related_pin, disable.sense, disable.when) == ("three_state_disable", "TE_B", "positive_unate", None)
    assert disable.three_state and disable.related_edge() == "rise"
    assert list(zip(disable.edges(), disable.sides)) == [(("cell_rise", "rise_transition", "rise"), (("A", False),)),
                                                         (("cell_fall", "fall_transition", "fall"), (("A", True),))]
    assert disable.tables() == ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    assert (disable.slews, disable.loads) == (tuple(kit_grid["index_1"]), tuple(kit_grid["index_2"]))
    report("ebufn_4: A with !TE_B, enable negative with A=1 then A=0, disable positive with A=0 then A=1, both with four tables")


KIT_GRID = {"index_1": [0.01, 0.1, 0.5], "index_2": [0.001, 0.01, 0.1], "values": [[0.1] * 3] * 3}


def three_state_cell(function="A", three_state="TE_B", inputs=("A", "TE_B"), senses=("negative_unate", "positive_unate"),
                     related_pin="TE_B"):
    """A hand-made cell with one three-state output and its kit enable and disable arcs."""
    pins = [{"name": pin, "direction": "input"} for pin in inputs]
    pins.append({"name": "Z", "direction": "output", "function": function, "three_state": three_state})
    kit_arcs = [{"pin": "Z", "related_pin": related_pin, "timing_type": timing_type, "timing_sense": sense,
                 "tables": {"cell_rise": KIT_GRID}} for timing_type, sense in zip(arcs.THREE_STATE_TYPES, senses)]
    return {"name": "case_ebuf", "pins": pins, "arcs": kit_arcs}


@pytest.mark.parametrize("three_state, senses, disabling", [
    ("TE_B", ("negative_unate", "positive_unate"), True),
    ("!TE_B", ("positive_unate", "negative_unate"), False),
])
def test_hand_made_three_state_arcs(three_state, senses, disabling):
    enable, disable = arcs.three_state_arcs(three_state_cell(three_state=three_state, senses=senses))
    assert (enable.sense, disable.sense) == senses
    assert enable.sides == ((("A", True),), (("A", False),))
    assert disable.sides == ((("A", False),), (("A", True),))
    assert (enable.slews, enable.loads) == (tuple(KIT_GRID["index_1"]), tuple(KIT_GRID["index_2"]))
    assert Function(three_state)(TE_B=disable.related_edge() == "rise") is True
    assert Function(three_state)(TE_B=enable.related_edge() == "rise") is False
    report(f"three_state {three_state}: enable {senses[0]}, disable {senses[1]}, TE_B={int(disabling)} disables")


@pytest.mark.parametrize("senses, message", [
    (("positive_unate", "positive_unate"), "gives three_state_enable from TE_B as positive_unate, the three_state function gives negative_unate"),
    (("negative_unate", "negative_unate"), "gives three_state_disable from TE_B as negative_unate, the three_state function gives positive_unate"),
])
def test_kit_sense_against_three_state_raises(senses, message):
    with pytest.raises(FunctionError, match=message):
        arcs.three_state_arcs(three_state_cell(senses=senses))
    report(f"kit senses {senses} against three_state TE_B: raise")


def test_three_state_not_unate_raises():
    cell = three_state_cell(three_state="TE_B^S", inputs=("A", "S", "TE_B"))
    with pytest.raises(FunctionError, match=r"three_state 'TE_B\^S' is not unate in TE_B"):
        arcs.three_state_arcs(cell)
    report("three_state TE_B^S: not unate in TE_B, raises")


@pytest.mark.parametrize("function, message", [
    ("A^B", "2 side states give 1 at the three_state_enable arc from TE_B"),
    ("A&B", "3 side states give 0 at the three_state_enable arc from TE_B"),
])
def test_three_state_side_states_not_single_raise(function, message):
    cell = three_state_cell(function=function, inputs=("A", "B", "TE_B"))
    with pytest.raises(FunctionError, match=message):
        arcs.three_state_arcs(cell)
    report(f"function {function}: {message}, raises")


def test_three_state_arc_from_unknown_pin_raises():
    with pytest.raises(FunctionError, match="arc from EN, which is not an input"):
        arcs.three_state_arcs(three_state_cell(related_pin="EN"))
    report("a three-state arc from a pin that is not an input raises")


def test_ebufn_4_charge_points(cells):
    arc_list = arcs.cell_arcs(cells[EBUFN])
    combinational, enable, disable = arc_list
    assert arcs.charge_points([combinational]) == []
    charge_input, charge_output = arcs.charge_points(arc_list)

    assert (charge_input.name, charge_input.pin, charge_input.direction, charge_input.related_pin) == ("TE_B_charge", "TE_B", "input", "TE_B")
    assert (charge_input.output, charge_input.side, charge_input.timing_type) == ("Z", (("A", True),), "capacitance")
    assert (charge_input.slew, charge_input.load) == (enable.slews[3], enable.loads[3]) == (0.122474, 0.0156857)

    assert (charge_output.name, charge_output.pin, charge_output.direction, charge_output.related_pin) == ("Z_off", "Z", "output", None)
    assert dict(charge_output.side) == {"TE_B": True, "A": False}
    assert (charge_output.slew, charge_output.load, charge_output.loads) == (disable.slews[3], 0.0, (0.0,))
    assert not charge_input.three_state and not charge_output.three_state
    assert Function("(TE_B)")(**dict(charge_output.side)) is True
    report("ebufn_4: TE_B_charge with A=1 at 0.122474 ns and 0.0156857 pF, Z_off with TE_B=1 A=0 and no load")


def test_charge_points_of_active_high_enable():
    arc_list = arcs.three_state_arcs(three_state_cell(three_state="!TE_B", senses=("positive_unate", "negative_unate")))
    charge_input, charge_output = arcs.charge_points(arc_list)
    assert (charge_input.name, charge_input.side) == ("TE_B_charge", (("A", True),))
    assert (charge_output.name, dict(charge_output.side)) == ("Z_off", {"TE_B": False, "A": False})
    assert (charge_input.slew, charge_input.load, charge_output.slew) == (0.1, 0.01, 0.1)
    report("three_state !TE_B: Z_off holds TE_B low")
