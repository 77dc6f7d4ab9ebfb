"""Arcs and constraints of a flip-flop"""

import itertools
from dataclasses import dataclass

from ..arcs import Function, FunctionError, input_pins

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
DELAY_TYPES = ("rising_edge", "clear")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


@dataclass(frozen=True)
class Case:
    """One way to measure an edge: the levels of the other pins and the value stored before it.

    A hold case with keep false starts from the opposite of the value that the clock edge must
    capture, so Q switches at that edge.
    """

    label: str
    levels: tuple
    stored: bool
    keep: bool = True


@dataclass(frozen=True)
class DelayArc:
    """Clock-to-Q or clear arc. Each case is measured and the slower is written."""

    cell: str
    output: str
    related_pin: str
    timing_type: str
    sense: str
    slews: tuple
    loads: tuple
    kit_slews: tuple
    kit_loads: tuple
    cases: tuple

    when = None
    three_state = False
    sequential = True

    @property
    def name(self):
        return f"{self.output}_{self.related_pin}_{self.timing_type}"

    def tables(self):
        if self.timing_type == "clear":
            return ("cell_fall", "fall_transition")
        return ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

    def ranking_indices(self):
        """Grid indices of the corners and centre of the kit template."""
        rows = (0, (len(self.kit_slews) - 1) // 2, len(self.kit_slews) - 1)
        columns = (0, (len(self.kit_loads) - 1) // 2, len(self.kit_loads) - 1)
        chosen = [(rows[0], columns[0]), (rows[0], columns[2]), (rows[2], columns[0]), (rows[2], columns[2]), (rows[1], columns[1])]
        return [(self.slews.index(self.kit_slews[row]), self.loads.index(self.kit_loads[column]))
                for row, column in dict.fromkeys(chosen)]


@dataclass(frozen=True)
class Constraint:
    """A constraint of one pin against its related pin, one table an edge of the constrained pin.

    slews index the related pin's transition. loads index the constrained
    pin's transition, and a pulse width, whose only axis is its own pin's
    transition, has none. cases holds, for each table, the cases searched;
    the largest value is written.
    """

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table_names: tuple
    slews: tuple
    loads: tuple
    kit_slews: tuple
    kit_loads: tuple
    cases: tuple
    related_output_pin: str = None

    when = None
    three_state = False
    sequential = True
    second_scale = 1e-9

    @property
    def name(self):
        return f"{self.pin}_{self.timing_type}"

    @property
    def output(self):
        return self.pin

    @property
    def one_dimensional(self):
        return not self.kit_loads

    def tables(self):
        return self.table_names

    def table_cases(self, table):
        return self.cases[self.table_names.index(table)]

    def ranking_indices(self):
        """The centre of the kit template alone, which refinement keeps."""
        row = self.slews.index(self.kit_slews[(len(self.kit_slews) - 1) // 2])
        if self.one_dimensional:
            return [(row, 0)]
        return [(row, self.loads.index(self.kit_loads[(len(self.kit_loads) - 1) // 2]))]

    def grid(self):
        """(i, j, related slew, constrained slew) of every point, in ns; a pulse width's j is 0 and its second slew None."""
        if self.one_dimensional:
            return [(i, 0, slew, None) for i, slew in enumerate(self.slews)]
        return [(i, j, slew, other) for i, slew in enumerate(self.slews) for j, other in enumerate(self.loads)]


def _levels(names, values):
    return tuple((name, bool(values[name])) for name in names)


def _storage(cell):
    ff = cell.get("ff")
    if not ff:
        raise FunctionError(f"{cell['name']} has no ff group")
    for key in ("clocked_on", "next_state"):
        if not ff.get(key):
            raise FunctionError(f"{cell['name']}: its ff group has no {key}")
    inputs = input_pins(cell)
    clock = ff["clocked_on"]
    if clock not in inputs:
        raise FunctionError(f"{cell['name']}: clocked_on {clock!r} is not an input pin")
    next_state = Function(ff["next_state"])
    unknown = [name for name in next_state.variables if name not in inputs]
    if unknown:
        raise FunctionError(f"{cell['name']}: next_state reads {unknown}, which are not inputs")
    clear = Function(ff["clear"]) if ff.get("clear") else None
    if clear is not None and len(clear.variables) != 1:
        raise FunctionError(f"{cell['name']}: clear {ff['clear']!r} must read one pin")
    return clock, next_state, clear


def clear_pin(cell):
    """The clear pin and the level that clears."""
    _, _, clear = _storage(cell)
    if clear is None:
        return None, None
    pin = clear.variables[0]
    return pin, clear(**{pin: True})


def data_cases(cell, pin, rising):
    """Every level of the other next_state pins at which pin's edge changes the stored value.

    The label names the levels; stored is the value before the edge.
    """
    _, next_state, _ = _storage(cell)
    others = [name for name in next_state.variables if name != pin]
    cases = []
    for values in itertools.product((False, True), repeat=len(others)):
        levels = dict(zip(others, values))
        before = next_state(**levels, **{pin: not rising})
        after = next_state(**levels, **{pin: rising})
        if before != after:
            cases.append(Case("".join(f"{name}{int(level)}" for name, level in levels.items()), _levels(others, levels), before))
    return cases


def path_cases(cell):
    """One case a data path of next_state: the path's select level with the other data pin at 0.

    Each path toggles its own data pin, so clock-to-Q is measured through each.
    """
    _, next_state, _ = _storage(cell)
    cases = []
    for pin in next_state.variables:
        found = data_cases(cell, pin, True)
        # a data pin is one whose edge changes the state with every other data pin at 0
        chosen = [case for case in found if not any(level for name, level in case.levels
                                                     if name in _data_pins(cell, next_state) and name != pin)]
        if chosen and pin in _data_pins(cell, next_state):
            cases.append(Case(pin, chosen[0].levels, False))
    if not cases:
        raise FunctionError(f"{cell['name']}: no data path found in next_state")
    return cases


def _data_pins(cell, next_state):
    """Pins that carry data into next_state: those whose nextstate_type is data or scan_in, else every pin."""
    types = {pin["name"]: pin.get("nextstate_type") for pin in cell["pins"]}
    found = [name for name in next_state.variables if types.get(name) in ("data", "scan_in")]
    return found or list(next_state.variables)


def _kit_arc(cell, pin, related, timing_type):
    found = [arc for arc in cell["arcs"] if arc["pin"] == pin and arc["related_pin"] == related and arc["timing_type"] == timing_type]
    if len(found) != 1:
        raise FunctionError(f"{cell['name']}: {len(found)} kit arcs {timing_type} of {pin} from {related}")
    return found[0]


def _axes(cell, arc, tables):
    grids = [arc["tables"][name] for name in tables]
    first = grids[0]
    for grid in grids[1:]:
        if grid.get("index_1") != first.get("index_1") or grid.get("index_2") != first.get("index_2"):
            raise FunctionError(f"{cell['name']} {arc['pin']} {arc['timing_type']}: its tables have different grids")
    return tuple(first["index_1"]), tuple(first.get("index_2") or ())


def delay_arcs(cell):
    """Clock-to-Q through each data path, and clear with the clock low and high."""
    clock, _, _ = _storage(cell)
    arcs = []
    for kit_arc in cell["arcs"]:
        if kit_arc["timing_type"] not in DELAY_TYPES:
            continue
        tables = ("cell_rise", "rise_transition", "cell_fall", "fall_transition") if kit_arc["timing_type"] == "rising_edge" \
            else ("cell_fall", "fall_transition")
        missing = [name for name in tables if name not in kit_arc["tables"]]
        if missing:
            raise FunctionError(f"{cell['name']}: the kit's {kit_arc['timing_type']} arc has no {', '.join(missing)}")
        slews, loads = _axes(cell, kit_arc, tables)
        if kit_arc["timing_type"] == "rising_edge":
            if kit_arc["related_pin"] != clock:
                raise FunctionError(f"{cell['name']}: rising_edge arc from {kit_arc['related_pin']}, not from {clock}")
            cases = tuple(path_cases(cell))
        else:
            cases = (Case(f"{clock}0", ((clock, False),), True), Case(f"{clock}1", ((clock, True),), True))
        arcs.append(DelayArc(cell["name"], kit_arc["pin"], kit_arc["related_pin"], kit_arc["timing_type"],
                             kit_arc.get("timing_sense", "non_unate"), slews, loads, slews, loads, cases))
    return arcs


def constraints(cell):
    """Every constraint the kit lists, in the kit's pin order, with the cases searched for each table."""
    clock, next_state, _ = _storage(cell)
    reset, _ = clear_pin(cell)
    found = []
    for kit_arc in cell["arcs"]:
        timing_type = kit_arc["timing_type"]
        if timing_type not in CONSTRAINT_TYPES:
            continue
        pin, related = kit_arc["pin"], kit_arc["related_pin"]
        tables = tuple(name for name in CONSTRAINT_TABLES if name in kit_arc["tables"])
        if not tables:
            raise FunctionError(f"{cell['name']}: {timing_type} of {pin} has no constraint table")
        slews, others = _axes(cell, kit_arc, tables)
        if timing_type in ("setup_rising", "hold_rising"):
            if related != clock or pin not in next_state.variables:
                raise FunctionError(f"{cell['name']}: {timing_type} of {pin} from {related} is not a data constraint")
            cases = tuple(tuple(_search_cases(cell, pin, table, timing_type == "hold_rising")) for table in tables)
        elif timing_type in ("recovery_rising", "removal_rising"):
            if related != clock or pin != reset or tables != ("rise_constraint",):
                raise FunctionError(f"{cell['name']}: {timing_type} of {pin} is not a release of the clear pin")
            cases = ((Case("release", (), False),),)
        else:
            if related != pin or others:
                raise FunctionError(f"{cell['name']}: min_pulse_width of {pin} is not a 1-D table of its own pin")
            if pin == clock:
                cases = tuple(tuple(Case(f"Q{int(not stored)}", (), stored) for stored in (False, True)) for _ in tables)
            elif pin == reset:
                cases = tuple((Case(f"{clock}0", ((clock, False),), True), Case(f"{clock}1", ((clock, True),), True))
                              for _ in tables)
            else:
                raise FunctionError(f"{cell['name']}: min_pulse_width of {pin}, which is neither clock nor clear")
        found.append(Constraint(cell["name"], pin, related, timing_type, tables, slews, others, slews, others, cases,
                                kit_arc.get("related_output_pin")))
    return found


def _search_cases(cell, pin, table, hold=False):
    """The cases of a data pin's table: each state a select pin can switch, one state for a data pin."""
    rising = table == "rise_constraint"
    cases = data_cases(cell, pin, rising)
    if not cases:
        raise FunctionError(f"{cell['name']}: no state lets {pin} change the stored value")
    _, next_state, _ = _storage(cell)
    if pin in _data_pins(cell, next_state):
        # the other data pin is deselected, so its level is a side detail; hold it low
        data = [name for name in _data_pins(cell, next_state) if name != pin]
        quiet = [case for case in cases if not any(level for name, level in case.levels if name in data)]
        cases = quiet[:1] or cases[:1]
    if hold:
        # a hold must serve with Q at either level before the edge; the switching case comes first, since it
        # usually gives the larger value and so bounds the other
        cases = [found for case in cases
                 for found in (Case(f"{case.label}Q{int(not case.stored)}", case.levels, not case.stored, False), case)]
    return cases


def sequential_arcs(cell):
    """Delay arcs, then constraints."""
    return delay_arcs(cell) + constraints(cell)
