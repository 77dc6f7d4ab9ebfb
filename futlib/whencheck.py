"""Side-state coverage of written arcs"""

import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

COMBINATIONAL = ("combinational", "combinational_rise", "combinational_fall")
THREE_STATE = ("three_state_enable", "three_state_disable")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
LEXEME = re.compile(r"\s+|([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()])")


class WhenCheckError(RuntimeError):
    """A library or function string that the check can't read."""


# Function strings

def _lexemes(text):
    found, position = [], 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if match is None:
            raise WhenCheckError(f"can't read {text[position:]!r} in {text!r}")
        name, constant, operator = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", constant == "1"))
        elif operator:
            found.append((operator, operator))
        position = match.end()
    return found


class Expression:
    """A Liberty Boolean expression as a tree of ("name"|"const"|"not"|"and"|"or"|"xor", ...)."""

    # Inversion binds first, then XOR, then AND, then OR, as the Liberty
    # Reference Manual orders them, so A&B^C reads as A&(B^C).
    def __init__(self, text):
        self.text = text
        self.lexemes = _lexemes(text)
        self.position = 0
        if not self.lexemes:
            raise WhenCheckError("empty expression")
        self.tree = self._or()
        if self.position != len(self.lexemes):
            raise WhenCheckError(f"stray {self.lexemes[self.position][1]!r} in {text!r}")
        self.names = sorted(set(_names(self.tree)))

    def _next(self):
        return self.lexemes[self.position][0] if self.position < len(self.lexemes) else None

    def _advance(self):
        lexeme = self.lexemes[self.position]
        self.position += 1
        return lexeme

    def _or(self):
        tree = self._and()
        while self._next() in ("|", "+"):
            self._advance()
            tree = ("or", tree, self._and())
        return tree

    def _and(self):
        tree = self._xor()
        while True:
            following = self._next()
            if following in ("&", "*"):
                self._advance()
            elif following not in ("name", "const", "!", "("):
                return tree
            tree = ("and", tree, self._xor())

    def _xor(self):
        tree = self._unary()
        while self._next() == "^":
            self._advance()
            tree = ("xor", tree, self._unary())
        return tree

    def _unary(self):
        if self._next() == "!":
            self._advance()
            return ("not", self._unary())
        kind = self._next()
        if kind is None:
            raise WhenCheckError(f"{self.text!r} ends early")
        kind, value = self._advance()
        if kind == "name":
            tree = ("name", value)
        elif kind == "const":
            tree = ("const", value)
        elif kind == "(":
            tree = self._or()
            if self._next() != ")":
                raise WhenCheckError(f"unclosed parenthesis in {self.text!r}")
            self._advance()
        else:
            raise WhenCheckError(f"unexpected {value!r} in {self.text!r}")
        while self._next() == "'":
            self._advance()
            tree = ("not", tree)
        return tree

    def value(self, levels):
        return _value(self.tree, levels)


def _names(tree):
    if tree[0] == "name":
        yield tree[1]
    elif tree[0] != "const":
        for branch in tree[1:]:
            yield from _names(branch)


def _value(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise WhenCheckError(f"no level for {tree[1]}")
        return bool(levels[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not _value(tree[1], levels)
    left, right = _value(tree[1], levels), _value(tree[2], levels)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def parse_when(text):
    """{pin: level} of a when string that is a product of literals, in any order."""
    tree = Expression(text).tree
    levels = {}
    pending = [tree]
    while pending:
        node = pending.pop()
        if node[0] == "and":
            pending += [node[1], node[2]]
            continue
        level = True
        while node[0] == "not":
            level, node = not level, node[1]
        if node[0] != "name":
            raise WhenCheckError(f"when {text!r} is not a product of pin literals")
        if levels.get(node[1], level) != level:
            raise WhenCheckError(f"when {text!r} sets {node[1]} both high and low")
        levels[node[1]] = level
    return levels


# Required states

@dataclass(frozen=True)
class State:
    related_pin: str
    side: tuple
    sense: str

    @property
    def when(self):
        if not self.side:
            return None
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)


def required_states(function, inputs, three_state=None):
    """Every side state of every input in which toggling that input toggles the output.

    A state in which three_state is true leaves the output disabled, so it never
    sensitises.
    """
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise WhenCheckError(f"inputs {inputs} repeat a pin")
    output = Expression(function)
    disable = Expression(three_state) if three_state else None
    for expression in filter(None, (output, disable)):
        strangers = [name for name in expression.names if name not in inputs]
        if strangers:
            raise WhenCheckError(f"{expression.text!r} reads {', '.join(strangers)}, which are not inputs")

    states = []
    for related_pin in inputs:
        side_pins = [pin for pin in inputs if pin != related_pin]
        for side_levels in itertools.product((False, True), repeat=len(side_pins)):
            side = tuple(zip(side_pins, side_levels))
            low = dict(side, **{related_pin: False})
            high = dict(side, **{related_pin: True})
            if disable is not None and (disable.value(low) or disable.value(high)):
                continue
            before, after = output.value(low), output.value(high)
            if before != after:
                states.append(State(related_pin, side, "positive_unate" if after else "negative_unate"))
    return states


def three_state_senses(three_state, inputs):
    """{pin: enable sense} of every pin that a three_state function reads.

    Where the function is true with the pin high, the output is enabled on
    the pin's fall, so the enable arc is negative_unate. The disable arc
    takes the opposite sense.
    """
    inputs = list(inputs)
    disable = Expression(three_state)
    strangers = [name for name in disable.names if name not in inputs]
    if strangers:
        raise WhenCheckError(f"three_state {three_state!r} reads {', '.join(strangers)}, which are not inputs")

    senses = {}
    for related_pin in disable.names:
        side_pins = [pin for pin in inputs if pin != related_pin]
        disabled_high = set()
        for side_levels in itertools.product((False, True), repeat=len(side_pins)):
            side = dict(zip(side_pins, side_levels))
            high = disable.value(dict(side, **{related_pin: True}))
            if high != disable.value(dict(side, **{related_pin: False})):
                disabled_high.add(high)
        if len(disabled_high) != 1:
            reason = "never switches the output" if not disabled_high else "is not unate"
            raise WhenCheckError(f"three_state {three_state!r} {reason} in {related_pin}")
        senses[related_pin] = "negative_unate" if disabled_high.pop() else "positive_unate"
    return senses


def opposite(sense):
    return "positive_unate" if sense == "negative_unate" else "negative_unate"


# Library reading

def _text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


def _one(group, key, where, problems):
    values = group.get_attributes(key)
    if len(values) > 1:
        problems.append(f"{where}: {len(values)} {key} attributes")
    return _text(values[0]) if values else None


def read_library(lib_path):
    path = Path(lib_path)
    if not path.is_file():
        raise WhenCheckError(f"library missing: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise WhenCheckError(f"{path} can't be parsed: {error}") from error
    if library.group_name != "library":
        raise WhenCheckError(f"{path} holds a {library.group_name} group, not a library")
    if not library.get_groups("cell"):
        raise WhenCheckError(f"{path} holds no cell")
    return library


def _read_kit_pins(cells, pdk, key):
    from . import kit

    facts = kit.read_cells(kit.liberty_path(pdk), cells)
    return {name: {pin["name"]: pin[key] for pin in cell["pins"] if key in pin and pin["direction"] != "input"}
            for name, cell in facts.items()}


def read_kit_functions(cells, pdk="sky130A"):
    """{cell: {output pin: function}} read from the kit's tt Liberty."""
    return _read_kit_pins(cells, pdk, "function")


def read_kit_three_states(cells, pdk="sky130A"):
    """{cell: {output pin: three_state}} of the pins that the kit's tt Liberty gives a three_state function."""
    return _read_kit_pins(cells, pdk, "three_state")


# Comparison

@dataclass
class Inspection:
    problems: list
    cells: int = 0
    arcs: int = 0
    three_state_arcs: int = 0
    sequential_pins: int = 0


def _same_function(first, second, inputs):
    for levels in itertools.product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, levels))
        if first.value(values) != second.value(values):
            return False
    return True


def _written_arcs(cell_name, pin_name, pin, inputs, inspection):
    """(timing_type, related_pin, side or None, sense, label) of every combinational group of a pin."""
    written = []
    for timing in pin.get_groups("timing"):
        timing_type = _one(timing, "timing_type", f"{cell_name} {pin_name}", inspection.problems) or "combinational"
        if timing_type not in COMBINATIONAL:
            continue
        related = _one(timing, "related_pin", f"{cell_name} {pin_name}", inspection.problems)
        if not related:
            inspection.problems.append(f"{cell_name} {pin_name}: a {timing_type} group has no related_pin")
            continue
        for related_pin in related.split():
            where = f"{cell_name} {pin_name} from {related_pin}"
            inspection.arcs += 1
            if related_pin not in inputs:
                inspection.problems.append(f"{where}: {related_pin} is not an input of the cell")
                continue
            when = _one(timing, "when", where, inspection.problems)
            sense = _one(timing, "timing_sense", where, inspection.problems)
            side_pins = [name for name in inputs if name != related_pin]
            if when is None:
                if side_pins:
                    inspection.problems.append(f"{where}: a group has no when, but {', '.join(side_pins)} are side inputs")
                    continue
                written.append((timing_type, related_pin, (), sense, where))
                continue
            try:
                levels = parse_when(when)
            except WhenCheckError as error:
                inspection.problems.append(f"{where}: {error}")
                continue
            foreign = [name for name in levels if name not in side_pins]
            unset = [name for name in side_pins if name not in levels]
            if foreign or unset:
                detail = [f"names {', '.join(foreign)}"] * bool(foreign) + [f"leaves {', '.join(unset)} open"] * bool(unset)
                inspection.problems.append(f"{where}: when {when!r} is not one side state ({' and '.join(detail)})")
                continue
            side = tuple((name, levels[name]) for name in side_pins)
            written.append((timing_type, related_pin, side, sense, f"{where} when {when!r}"))
    return written


def _kit_three_state(where, three_state, kit_three_state, inputs, inspection):
    """The kit's three_state function of a pin, after noting where the written one differs."""
    if three_state is None and kit_three_state is not None:
        inspection.problems.append(f"{where}: no three_state, the kit gives {kit_three_state!r}")
    elif three_state is not None and kit_three_state is None:
        inspection.problems.append(f"{where}: three_state {three_state!r}, the kit gives none")
    elif three_state is not None and not _same_function(Expression(three_state), Expression(kit_three_state), inputs):
        inspection.problems.append(f"{where}: three_state {three_state!r} differs from the kit's {kit_three_state!r}")
    return kit_three_state


def _holds_tables(library):
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if any(timing.get_groups(name) for name in TABLES):
                    return True
    return False


def _written_three_state(cell_name, pin_name, pin, inputs, inspection):
    """(timing_type, related_pin, sense, when, tables, label) of every three-state group of a pin.

    tables names the NLDM tables of the group that hold values.
    """
    written = []
    for timing in pin.get_groups("timing"):
        # Read the type quietly, since the combinational reading already reports a repeated one
        timing_type = _one(timing, "timing_type", f"{cell_name} {pin_name}", [])
        if timing_type not in THREE_STATE:
            continue
        related = _one(timing, "related_pin", f"{cell_name} {pin_name}", inspection.problems)
        if not related:
            inspection.problems.append(f"{cell_name} {pin_name}: a {timing_type} group has no related_pin")
            continue
        tables = {name for name in TABLES if any(table.get_attributes("values") for table in timing.get_groups(name))}
        for related_pin in related.split():
            where = f"{cell_name} {pin_name} from {related_pin}"
            inspection.three_state_arcs += 1
            if related_pin not in inputs:
                inspection.problems.append(f"{where}: {related_pin} is not an input of the cell")
                continue
            when = _one(timing, "when", where, inspection.problems)
            sense = _one(timing, "timing_sense", where, inspection.problems)
            written.append((timing_type, related_pin, sense, when, tables, where))
    return written


def _check_three_state(cell_name, pin_name, three_state, inputs, written, tabled, inspection):
    # Refuse three-state groups on a pin that is never disabled
    if not three_state:
        for timing_type, related_pin, _, _, _, where in written:
            inspection.problems.append(f"{where}: a {timing_type} group, but {pin_name} has no three_state function")
        return
    senses = three_state_senses(three_state, inputs)

    # Check each written group
    counts = {}
    for timing_type, related_pin, sense, when, tables, where in written:
        key = (timing_type, related_pin)
        counts[key] = counts.get(key, 0) + 1
        if counts[key] == 2:
            total = sum(1 for entry in written if entry[:2] == key)
            inspection.problems.append(f"{where}: {timing_type} written {total} times")
        if related_pin not in senses:
            inspection.problems.append(f"{where}: a {timing_type} group, but three_state {three_state!r} does not read {related_pin}")
            continue
        expected = senses[related_pin] if timing_type == "three_state_enable" else opposite(senses[related_pin])
        if sense != expected:
            inspection.problems.append(f"{where}: {timing_type} timing_sense {sense or 'missing'}, "
                                       f"three_state {three_state!r} gives {expected}")
        if when is not None:
            inspection.problems.append(f"{where}: {timing_type} has when {when!r}, a three-state group takes none")
        # Require transitions on a disable group too, since OpenSTA warns of one without them
        missing = [name for name in TABLES if name not in tables]
        if tabled and missing:
            inspection.problems.append(f"{where}: {timing_type} lacks {', '.join(missing)}")

    # Find missing enable and disable groups
    for related_pin, enable_sense in senses.items():
        for timing_type in THREE_STATE:
            if (timing_type, related_pin) not in counts:
                sense = enable_sense if timing_type == "three_state_enable" else opposite(enable_sense)
                inspection.problems.append(f"{cell_name} {pin_name} from {related_pin}: missing {timing_type} ({sense})")


def _check_pin(cell_name, pin_name, function_text, three_state, inputs, written, inspection):
    required = {(state.related_pin, state.side): state for state in required_states(function_text, inputs, three_state)}
    output = Expression(function_text)
    disable = Expression(three_state) if three_state else None

    # Check each written state
    counts = {}
    for timing_type, related_pin, side, sense, where in written:
        key = (timing_type, related_pin, side)
        counts[key] = counts.get(key, 0) + 1
        if counts[key] == 2:
            total = sum(1 for entry in written if entry[:3] == key)
            inspection.problems.append(f"{where}: state written {total} times")
        if counts[key] > 1:
            continue
        state = required.get((related_pin, side))
        if state is None:
            levels = dict(side)
            low, high = dict(levels, **{related_pin: False}), dict(levels, **{related_pin: True})
            if disable is not None and (disable.value(low) or disable.value(high)):
                reason = "the output is disabled there"
            else:
                reason = f"the output stays {int(output.value(low))}"
            inspection.problems.append(f"{where}: not sensitising, {reason}")
            continue
        if sense != state.sense:
            inspection.problems.append(f"{where}: timing_sense {sense or 'missing'}, the function gives {state.sense}")

    # Find required states that no group carries
    types = ["combinational"]
    if any(entry[0] != "combinational" for entry in written):
        types = ["combinational_rise", "combinational_fall"]
        if any(entry[0] == "combinational" for entry in written):
            inspection.problems.append(f"{cell_name} {pin_name}: mixes combinational groups with split rise and fall groups")
    for (related_pin, side), state in required.items():
        for timing_type in types:
            if (timing_type, related_pin, side) not in counts:
                label = f"when {state.when!r}" if state.when else "with no when"
                kind = "" if timing_type == "combinational" else f"{timing_type} "
                inspection.problems.append(f"{cell_name} {pin_name} from {related_pin}: missing {kind}state {label} ({state.sense})")


def inspect_library(library, label, kit_functions=None, kit_three_states=None):
    inspection = Inspection(problems=[])
    tabled = _holds_tables(library)
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0]) if cell.args else "?"
        inspection.cells += 1
        pins = [(_text(name), group) for group in cell.get_groups("pin") for name in group.args]
        inputs = [name for name, group in pins if _one(group, "direction", f"{cell_name} {name}", inspection.problems) == "input"]
        storage = {_text(name) for kind in ("ff", "latch") for group in cell.get_groups(kind) for name in group.args}
        kit_cell = None
        if kit_functions is not None:
            kit_cell = kit_functions.get(cell_name)
            if kit_cell is None:
                inspection.problems.append(f"{cell_name}: no kit function to check against")
        kit_disables = None
        if kit_three_states is not None:
            kit_disables = kit_three_states.get(cell_name)
            if kit_disables is None:
                inspection.problems.append(f"{cell_name}: no kit three_state functions to check against")

        for pin_name, pin in pins:
            where = f"{cell_name} {pin_name}"
            function_text = _one(pin, "function", where, inspection.problems)
            if pin_name in inputs:
                continue
            three_state = _one(pin, "three_state", where, inspection.problems)

            # Check the three-state arcs
            try:
                if three_state is not None:
                    Expression(three_state)
                if kit_disables is not None:
                    three_state = _kit_three_state(where, three_state, kit_disables.get(pin_name), inputs, inspection)
            except WhenCheckError as error:
                inspection.problems.append(f"{where}: unreadable three_state ({error})")
                continue
            try:
                written = _written_three_state(cell_name, pin_name, pin, inputs, inspection)
                _check_three_state(cell_name, pin_name, three_state, inputs, written, tabled, inspection)
            except WhenCheckError as error:
                inspection.problems.append(f"{where}: {error}")
            if function_text is None:
                continue

            # Check the combinational arcs
            try:
                function = Expression(function_text)
                if storage & set(function.names):
                    inspection.sequential_pins += 1
                    continue
                if kit_cell is not None:
                    if pin_name not in kit_cell:
                        inspection.problems.append(f"{where}: the kit gives this pin no function")
                    elif not _same_function(function, Expression(kit_cell[pin_name]), inputs):
                        inspection.problems.append(f"{where}: function {function_text!r} differs from the kit's {kit_cell[pin_name]!r}")
                        function_text = kit_cell[pin_name]
                written = _written_arcs(cell_name, pin_name, pin, inputs, inspection)
                _check_pin(cell_name, pin_name, function_text, three_state, inputs, written, inspection)
            except WhenCheckError as error:
                inspection.problems.append(f"{where}: {error}")

    if inspection.arcs == 0:
        inspection.problems.append(f"{label}: no combinational arc to check")
    return inspection


def check_library(lib_path, kit_functions=None, kit_three_states=None):
    """Problems with the side states of every combinational output and the three-state arcs of a library."""
    return inspect_library(read_library(lib_path), str(lib_path), kit_functions, kit_three_states).problems


# Command line

def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m futlib.whencheck",
                                     description="Check that a written library has one arc per sensitising side state "
                                                 "and one enable and one disable arc per three-state control pin.")
    parser.add_argument("libraries", nargs="+", metavar="LIB", help="Liberty files to check (required)")
    parser.add_argument("--kit", action="store_true",
                        help="derive the states from the kit's function and three_state attributes, not the written ones (default: off)")
    return parser


def main(argv=None):
    arguments = argument_parser().parse_args(argv)

    failed = False
    for path in arguments.libraries:
        try:
            library = read_library(path)
            kit_functions = kit_three_states = None
            if arguments.kit:
                names = [_text(cell.args[0]) for cell in library.get_groups("cell") if cell.args]
                kit_functions = read_kit_functions(names)
                kit_three_states = read_kit_three_states(names)
            inspection = inspect_library(library, path, kit_functions, kit_three_states)
        except Exception as error:
            print(f"{path}: {error}")
            failed = True
            continue
        for problem in inspection.problems:
            print(f"{path}: {problem}")
        arcs = inspection.arcs + inspection.three_state_arcs
        if inspection.problems:
            failed = True
            print(f"{path}: {_count(len(inspection.problems), 'problem')} in {inspection.cells} cells, {arcs} arcs")
        else:
            skipped = ""
            if inspection.sequential_pins:
                skipped = f" ({_count(inspection.sequential_pins, 'sequential output')} not checked)"
            print(f"{path}: {inspection.cells} cells, {arcs} arcs, every sensitising state written{skipped}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
