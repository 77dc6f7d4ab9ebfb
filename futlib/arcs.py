"""Liberty functions and sensitising side states"""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*|[01](?!\w))|(.))")


class FunctionError(ValueError):
    """A Liberty function string that can't be read."""


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif symbol and not symbol.isspace():
            if symbol not in "!'&*|+^()":
                raise FunctionError(f"unknown symbol {symbol!r} in {text!r}")
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    # Liberty's precedence: ' and ! bind tightest, then XOR, then AND (& * or juxtaposition), then OR
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        node = self.parse_or()
        if self.position != len(self.tokens):
            raise FunctionError(f"unexpected {self.peek()[1]!r} in {self.text!r}")
        return node

    def parse_or(self):
        node = self.parse_and()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
                node = ("and", node, self.parse_xor())
            elif kind == "name" or (kind, value) in (("op", "!"), ("op", "(")):
                node = ("and", node, self.parse_xor())
            else:
                return node

    def parse_xor(self):
        node = self.parse_unary()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.parse_unary())
        return node

    def parse_unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            node = ("not", self.parse_unary())
        elif (kind, value) == ("op", "("):
            node = self.parse_or()
            if self.take() != ("op", ")"):
                raise FunctionError(f"unbalanced parenthesis in {self.text!r}")
        elif kind == "name":
            if value in ("0", "1"):
                node = ("const", value == "1")
            else:
                node = ("var", value)
        else:
            raise FunctionError(f"unexpected {value!r} in {self.text!r}")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def _evaluate(node, values):
    kind = node[0]
    if kind == "var":
        if node[1] not in values:
            raise FunctionError(f"no value for {node[1]}")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def _variables(node, found):
    if node[0] == "var":
        found.append(node[1])
    elif node[0] in ("not",):
        _variables(node[1], found)
    elif node[0] in ("and", "or", "xor"):
        _variables(node[1], found)
        _variables(node[2], found)
    return found


class Function:
    """A parsed Liberty function string."""

    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.variables = list(dict.fromkeys(_variables(self.tree, [])))

    def __call__(self, **values):
        return _evaluate(self.tree, values)


@dataclass(frozen=True)
class SideState:
    related_pin: str
    sense: str
    side: tuple

    @property
    def when(self):
        """The Liberty when string of this side state, or None for no side pins."""
        if not self.side:
            return None
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def label(self):
        if not self.side:
            return self.related_pin
        return self.related_pin + "_" + "".join(f"{pin}{int(level)}" for pin, level in self.side)


def sensitising_states(function_text, related_pin, inputs):
    """Every side state in which the output follows related_pin.

    Side pins are the cell's other inputs, in the order given. Each state
    carries its own sense: positive_unate where the output follows the pin,
    negative_unate where it inverts it.
    """
    function = Function(function_text)
    if related_pin not in inputs:
        raise FunctionError(f"{related_pin} is not an input")
    unknown = [name for name in function.variables if name not in inputs]
    if unknown:
        raise FunctionError(f"function {function_text!r} reads {unknown}, which are not inputs")
    side_pins = [pin for pin in inputs if pin != related_pin]
    states = []
    for levels in itertools.product((False, True), repeat=len(side_pins)):
        values = dict(zip(side_pins, levels))
        low = function(**values, **{related_pin: False})
        high = function(**values, **{related_pin: True})
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        states.append(SideState(related_pin, sense, tuple(zip(side_pins, levels))))
    return states


@dataclass(frozen=True)
class Arc:
    """One timing arc as futlib measures and writes it."""

    cell: str
    output: str
    state: SideState
    timing_type: str
    slews: tuple
    loads: tuple
    kit_slews: tuple = ()
    kit_loads: tuple = ()

    @property
    def related_pin(self):
        return self.state.related_pin

    @property
    def sense(self):
        return self.state.sense

    @property
    def when(self):
        return self.state.when

    @property
    def name(self):
        return f"{self.output}_{self.state.label}"

    def ranking_indices(self):
        """Grid indices of the corners and centre of the arc's kit template.

        Refinement only adds points, so each of them is a point of the refined grid.
        """
        kit_slews = self.kit_slews or self.slews
        kit_loads = self.kit_loads or self.loads
        if len(kit_slews) < 2 or len(kit_loads) < 2:
            return []
        rows = (0, (len(kit_slews) - 1) // 2, len(kit_slews) - 1)
        columns = (0, (len(kit_loads) - 1) // 2, len(kit_loads) - 1)
        chosen = [(rows[0], columns[0]), (rows[0], columns[2]), (rows[2], columns[0]), (rows[2], columns[2]), (rows[1], columns[1])]
        indices = []
        for row, column in dict.fromkeys(chosen):
            slew, load = kit_slews[row], kit_loads[column]
            if slew not in self.slews or load not in self.loads:
                raise FunctionError(f"{self.cell} {self.name}: kit point ({slew}, {load}) is not on the arc's grid")
            indices.append((self.slews.index(slew), self.loads.index(load)))
        return indices

    def edges(self):
        """Table names measured on the input's rising edge, then its falling edge."""
        if self.sense == "positive_unate":
            return (("cell_rise", "rise_transition", "rise"), ("cell_fall", "fall_transition", "fall"))
        return (("cell_fall", "fall_transition", "fall"), ("cell_rise", "rise_transition", "rise"))


def input_pins(cell):
    return [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]


def combinational_arcs(cell):
    """The arcs of a cell's combinational outputs, one per sensitising side state."""
    inputs = input_pins(cell)
    arcs = []
    for pin in cell["pins"]:
        if pin["direction"] != "output" or "function" not in pin:
            continue
        kit_arcs = [arc for arc in cell["arcs"] if arc["pin"] == pin["name"] and arc["timing_type"] == "combinational"]
        # The kit splits a non-unate pin into one group a sense; its side states cover both
        kit_arcs = list({arc["related_pin"]: arc for arc in reversed(kit_arcs)}.values())[::-1]
        for kit_arc in kit_arcs:
            grid = kit_arc["tables"].get("cell_rise") or kit_arc["tables"].get("cell_fall")
            if grid is None or "index_2" not in grid:
                raise FunctionError(f"{cell['name']} {pin['name']}: arc from {kit_arc['related_pin']} has no 2-D delay grid")
            states = sensitising_states(pin["function"], kit_arc["related_pin"], inputs)
            if not states:
                raise FunctionError(f"{cell['name']} {pin['name']}: no side state sensitises {kit_arc['related_pin']}")
            for state in states:
                slews, loads = tuple(grid["index_1"]), tuple(grid["index_2"])
                arcs.append(Arc(cell["name"], pin["name"], state, "combinational", slews, loads, slews, loads))
    if not arcs:
        raise FunctionError(f"{cell['name']} has no combinational arc")
    return arcs
