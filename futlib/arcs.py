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


def _checked(text, inputs):
    function = Function(text)
    unknown = [name for name in function.variables if name not in inputs]
    if unknown:
        raise FunctionError(f"function {text!r} reads {unknown}, which are not inputs")
    return function


def sensitising_states(function_text, related_pin, inputs, three_state=None):
    """Every side state in which the output follows related_pin.

    Side pins are the cell's other inputs, in the order given. Each state
    carries its own sense: positive_unate where the output follows the pin,
    negative_unate where it inverts it. Where the three_state function is
    true at either level of the pin, the output is disabled and the state is
    left out.
    """
    if related_pin not in inputs:
        raise FunctionError(f"{related_pin} is not an input")
    function = _checked(function_text, inputs)
    disable = _checked(three_state, inputs) if three_state else None
    side_pins = [pin for pin in inputs if pin != related_pin]
    states = []
    for levels in itertools.product((False, True), repeat=len(side_pins)):
        values = dict(zip(side_pins, levels))
        if disable is not None and (disable(**values, **{related_pin: False}) or disable(**values, **{related_pin: True})):
            continue
        low = function(**values, **{related_pin: False})
        high = function(**values, **{related_pin: True})
        if low == high:
            continue
        sense = "positive_unate" if high else "negative_unate"
        states.append(SideState(related_pin, sense, tuple(zip(side_pins, levels))))
    return states


THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")


@dataclass(frozen=True)
class Arc:
    """One timing arc as futlib measures and writes it.

    A three-state arc has no when. Its sides hold the side levels of each
    output edge, in the order that edges() gives them.
    """

    cell: str
    output: str
    state: SideState
    timing_type: str
    slews: tuple
    loads: tuple
    kit_slews: tuple = ()
    kit_loads: tuple = ()
    sides: tuple = ()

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
    def three_state(self):
        return self.timing_type in THREE_STATE_TYPES

    @property
    def name(self):
        if self.three_state:
            return f"{self.output}_{self.related_pin}_{self.timing_type.split('_')[-1]}"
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
        """(delay table, transition table, output edge) of each edge a point measures.

        A combinational point takes the input's rising edge, then its falling
        edge. A three-state point runs one transient for the output's rise and
        one for its fall, each on the same edge of the related pin; a disable
        arc's rise is 0 to Z and its fall 1 to Z.
        """
        if self.three_state or self.sense == "positive_unate":
            return (("cell_rise", "rise_transition", "rise"), ("cell_fall", "fall_transition", "fall"))
        return (("cell_fall", "fall_transition", "fall"), ("cell_rise", "rise_transition", "rise"))

    def tables(self):
        """The tables that the arc holds, in the order the library writes them."""
        found = [name for edge in self.edges() for name in edge[:2]]
        return tuple(sorted(found, key=("cell_rise", "rise_transition", "cell_fall", "fall_transition").index))

    def related_edge(self):
        """The related pin's edge of a three-state arc: the one that enables or disables the output."""
        return "fall" if self.sense == "negative_unate" else "rise"


@dataclass(frozen=True)
class ChargePoint:
    """A point that only integrates a pin's charge over a rising and a falling ramp.

    An input pin that relates to three-state arcs alone is ramped by its own
    source. A three-state output is ramped through its hold switch with the
    driver off, and its load is then zero.
    """

    cell: str
    pin: str
    direction: str
    output: str
    side: tuple
    slew: float
    load: float = 0.0
    timing_type: str = "capacitance"
    three_state: bool = False

    @property
    def name(self):
        return f"{self.pin}_{'off' if self.direction == 'output' else 'charge'}"

    @property
    def related_pin(self):
        return self.pin if self.direction == "input" else None

    @property
    def slews(self):
        return (self.slew,)

    @property
    def loads(self):
        return (self.load,)


def input_pins(cell):
    return [pin["name"] for pin in cell["pins"] if pin["direction"] == "input"]


def _kit_grid(cell, pin, kit_arc):
    grid = kit_arc["tables"].get("cell_rise") or kit_arc["tables"].get("cell_fall")
    if grid is None or "index_2" not in grid:
        raise FunctionError(f"{cell['name']} {pin}: {kit_arc['timing_type']} arc from {kit_arc['related_pin']} has no 2-D delay grid")
    return tuple(grid["index_1"]), tuple(grid["index_2"])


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
            slews, loads = _kit_grid(cell, pin["name"], kit_arc)
            states = sensitising_states(pin["function"], kit_arc["related_pin"], inputs, pin.get("three_state"))
            if not states:
                raise FunctionError(f"{cell['name']} {pin['name']}: no side state sensitises {kit_arc['related_pin']}")
            for state in states:
                arcs.append(Arc(cell["name"], pin["name"], state, "combinational", slews, loads, slews, loads))
    if not arcs:
        raise FunctionError(f"{cell['name']} has no combinational arc")
    return arcs


def three_state_arcs(cell):
    """The enable and disable arcs of every three-state output, as the kit lists them.

    The sense follows the three_state function: where it is true with the
    related pin high, the output is enabled on the pin's fall. Each output
    edge takes the one side state that gives the output its level: the level
    after the edge for enable, the driven level before it for disable.
    """
    inputs = input_pins(cell)
    arcs = []
    for pin in cell["pins"]:
        if not pin.get("three_state"):
            continue
        function = _checked(pin["function"], inputs)
        disable = _checked(pin["three_state"], inputs)
        kit_arcs = [arc for arc in cell["arcs"] if arc["pin"] == pin["name"] and arc["timing_type"] in THREE_STATE_TYPES]
        for kit_arc in dict(((arc["related_pin"], arc["timing_type"]), arc) for arc in kit_arcs).values():
            related, timing_type = kit_arc["related_pin"], kit_arc["timing_type"]
            if related not in inputs:
                raise FunctionError(f"{cell['name']} {pin['name']}: {timing_type} arc from {related}, which is not an input")
            side_pins = [name for name in inputs if name != related]
            controlled = [dict(zip(side_pins, levels)) for levels in itertools.product((False, True), repeat=len(side_pins))]
            controlled = [values for values in controlled
                          if disable(**values, **{related: True}) != disable(**values, **{related: False})]
            disabled_high = {disable(**values, **{related: True}) for values in controlled}
            if len(disabled_high) != 1:
                raise FunctionError(f"{cell['name']} {pin['name']}: three_state {pin['three_state']!r} is not unate in {related}")
            enable_sense = "negative_unate" if disabled_high.pop() else "positive_unate"
            sense = enable_sense if timing_type == "three_state_enable" else \
                ("positive_unate" if enable_sense == "negative_unate" else "negative_unate")
            if kit_arc.get("timing_sense") and kit_arc["timing_sense"] != sense:
                raise FunctionError(f"{cell['name']} {pin['name']}: the kit gives {timing_type} from {related} as "
                                    f"{kit_arc['timing_sense']}, the three_state function gives {sense}")
            enabled_level = enable_sense == "positive_unate"
            # an enable edge ends at the level, a disable edge starts from it (rise is 0 to Z)
            sides = []
            for level in ((True, False) if timing_type == "three_state_enable" else (False, True)):
                found = [values for values in controlled if function(**values, **{related: enabled_level}) == level]
                if len(found) != 1:
                    raise FunctionError(f"{cell['name']} {pin['name']}: {len(found)} side states give {int(level)} at the "
                                        f"{timing_type} arc from {related}; one is built")
                sides.append(tuple((name, found[0][name]) for name in side_pins))
            slews, loads = _kit_grid(cell, pin["name"], kit_arc)
            arcs.append(Arc(cell["name"], pin["name"], SideState(related, sense, ()), timing_type, slews, loads, slews, loads,
                            tuple(sides)))
    return arcs


def cell_arcs(cell):
    """Every arc that futlib builds for a cell: its combinational arcs, then its three-state arcs."""
    return combinational_arcs(cell) + three_state_arcs(cell)


def charge_points(arc_list):
    """The charge points that three-state arcs need, in arc order.

    A related pin with no combinational arc is ramped at the middle of its
    first arc's grid, and each three-state output once with its driver off
    at the middle slew of its disable arc.
    """
    combinational = {arc.related_pin for arc in arc_list if not arc.three_state}
    inputs, outputs = {}, {}
    for arc in arc_list:
        if not arc.three_state:
            continue
        if arc.related_pin not in combinational and arc.related_pin not in inputs:
            inputs[arc.related_pin] = ChargePoint(arc.cell, arc.related_pin, "input", arc.output, arc.sides[0],
                                                  arc.slews[len(arc.slews) // 2], arc.loads[len(arc.loads) // 2])
        if arc.timing_type == "three_state_disable" and arc.output not in outputs:
            # the related pin sits at its disabling level, the rest as for the output's first edge
            side = ((arc.related_pin, arc.related_edge() == "rise"),) + arc.sides[0]
            outputs[arc.output] = ChargePoint(arc.cell, arc.output, "output", arc.output, side, arc.slews[len(arc.slews) // 2])
    return list(inputs.values()) + list(outputs.values())
