"""Flip-flop decks: clock-to-Q, clear and constraint searches"""

import itertools
import math
import os
from pathlib import Path

from .. import spice
from ..arcs import input_pins
from ..montecarlo import full_ramp
from . import arcs as ff_arcs

# Edges that only prepare a state, and where each stimulus may start
FAST_RAMP = 20e-12
T0 = 20e-12
STORE_HIGH = 0.4e-9
STORE_SETTLE = 0.3e-9
# Criteria of a working flip-flop, stated in every library header
PUSH_OUT = 0.10
DISTURBANCE = 0.10
# Search: resolution, widening and step counts
RESOLUTION = 1e-12
WIDENINGS = 6
BISECTIONS = 24
CHAIN_HALF_WIDTH = 8e-12
MAX_STEP = 10e-12
RAMP_STEPS = 6
# Settling after the last edge of a search, and the lead of data over a clock edge that it must not push out
SETTLE = 0.5e-9
DATA_LEAD = 1.0e-9
SWITCH_LEAD = 0.6e-9
CHARGE_SETTLE = 1.0e-9
# A search near the edge leaves the latch close to metastable, where trapezoidal steps can collapse
# ("timestep too small"); Gear's method does not, and moved 56 searches by at most 1.04 ps
INTEGRATION = ".options method=gear"
# How far past the two half ramps an offset may reach
OFFSET_REACH = 0.6e-9


class DeckError(RuntimeError):
    """A flip-flop item that can't be written as asked."""


def t(seconds):
    return spice.format_time(seconds)


def pwl(points):
    """A PWL vector; a time is seconds or the name of a control vector."""
    words = []
    for time, level in points:
        words.append(f"$&{time}" if isinstance(time, str) else t(time))
        words.append(f"{level:g}")
    return "[ " + " ".join(words) + " ]"


def constant(level):
    return [(0.0, level), (1.0, level)]


class Stimulus:
    """Waveforms of every input of one transient, each a list of PWL corners."""

    def __init__(self, inputs, vdd):
        self.inputs = inputs
        self.vdd = vdd
        self.waves = {pin: None for pin in inputs}
        self.lets = []

    def hold(self, pin, level):
        self.waves[pin] = constant(self.vdd if level else 0.0)

    def set(self, pin, corners):
        self.waves[pin] = corners

    def lines(self):
        missing = [pin for pin, wave in self.waves.items() if wave is None]
        if missing:
            raise DeckError(f"no waveform for {', '.join(missing)}")
        return self.lets + [f"alter @v_{spice.node(pin)}[pwl] = {pwl(wave)}" for pin, wave in self.waves.items()]


def level_of(high, vdd):
    return vdd if high else 0.0


def _clock(corners, vdd):
    return [(time, vdd if level is None else level) for time, level in corners]


# Delay items

def clock_item(index, cell, arc, case, slew, load, limits, plan, vdd):
    """Clock-to-Q through one data path: a fast pulse stores 0, the second clock edge stores 1, the third 0."""
    inputs = input_pins(cell)
    reset, clearing = ff_arcs.clear_pin(cell)
    clock = arc.related_pin
    ramp = full_ramp(slew, limits)
    data = case.label
    stimulus = Stimulus(inputs, vdd)
    for pin, level in case.levels:
        stimulus.hold(pin, level)
    for pin in inputs:
        if stimulus.waves[pin] is None and pin not in (clock, data, reset):
            stimulus.hold(pin, False)
    if reset:
        stimulus.hold(reset, not clearing)

    # a fast pulse stores 0, then each clock edge at the point's slew stores the opposite value
    # the output must settle after the storing pulse, as after any edge
    phase = plan["phase"]
    first = T0
    ready = first + 2 * FAST_RAMP + STORE_HIGH + max(STORE_SETTLE, phase)
    second = ready + FAST_RAMP + DATA_LEAD
    high = ramp + phase
    data_fall = second + high + ramp + 0.05e-9
    third = data_fall + FAST_RAMP + DATA_LEAD
    tstop = third + ramp + phase
    stimulus.set(clock, [(0.0, 0.0), (first, 0.0), (first + FAST_RAMP, vdd), (first + FAST_RAMP + STORE_HIGH, vdd),
                         (first + 2 * FAST_RAMP + STORE_HIGH, 0.0), (second, 0.0), (second + ramp, vdd),
                         (second + high, vdd), (second + high + ramp, 0.0), (third, 0.0), (third + ramp, vdd)])
    stimulus.set(data, [(0.0, 0.0), (ready, 0.0), (ready + FAST_RAMP, vdd), (data_fall, vdd),
                        (data_fall + FAST_RAMP, 0.0)])
    low, high_level, vin, vout = limits["lower"] * vdd, limits["upper"] * vdd, limits["input"] * vdd, limits["output"] * vdd
    name = f"i{index}"
    lines = [f"* item {index}: {arc.name} {case.label} slew {slew * 1e9:.7g} ns load {load * 1e12:.7g} pF",
             *stimulus.lines(), f"alter c_{spice.node(arc.output)} = {spice.format_cap(load)}",
             f"tran {t(plan['tmax'])} {t(tstop)} 0 {t(plan['tmax'])}",
             f"meas tran d1_{name} trig v({spice.node(clock)}) val={vin:g} td={t(second)} rise=1 "
             f"targ v({spice.node(arc.output)}) val={vout:g} td={t(second)} rise=1",
             f"meas tran s1_{name} trig v({spice.node(arc.output)}) val={low:g} td={t(second)} rise=1 "
             f"targ v({spice.node(arc.output)}) val={high_level:g} td={t(second)} rise=1",
             f"meas tran d2_{name} trig v({spice.node(clock)}) val={vin:g} td={t(third)} rise=1 "
             f"targ v({spice.node(arc.output)}) val={vout:g} td={t(third)} fall=1",
             f"meas tran s2_{name} trig v({spice.node(arc.output)}) val={high_level:g} td={t(third)} fall=1 "
             f"targ v({spice.node(arc.output)}) val={low:g} td={t(third)} fall=1",
             f"meas tran v0_{name} find v({spice.node(arc.output)}) at={t(second)}",
             f"meas tran v1_{name} find v({spice.node(arc.output)}) at={t(third)}",
             f"meas tran v2_{name} find v({spice.node(arc.output)}) at={t(tstop - plan['tmax'])}",
             "destroy all"]
    return lines, {"tstop": tstop}


def clear_item(index, cell, arc, case, slew, load, limits, plan, vdd):
    """Clear with the clock held at the case's level: a fast pulse stores 1, then the clear pin asserts."""
    inputs = input_pins(cell)
    reset, clearing = ff_arcs.clear_pin(cell)
    if reset != arc.related_pin:
        raise DeckError(f"{arc.name}: the clear pin is {reset}, not {arc.related_pin}")
    clock = dict(case.levels)
    clock_pin = next(iter(clock))
    _, next_state, _ = ff_arcs._storage(cell)
    stimulus = Stimulus(inputs, vdd)
    storing = _storing_levels(next_state, True)
    for pin in inputs:
        if pin in storing:
            stimulus.hold(pin, storing[pin])
        elif pin not in (clock_pin, reset):
            stimulus.hold(pin, False)

    # store 1 with a fast pulse; a high clock rises again and stays
    ramp = full_ramp(slew, limits)
    first = T0
    ready = first + 2 * FAST_RAMP + STORE_HIGH + max(STORE_SETTLE, plan["phase"])
    corners = [(0.0, 0.0), (first, 0.0), (first + FAST_RAMP, vdd), (first + FAST_RAMP + STORE_HIGH, vdd),
               (first + 2 * FAST_RAMP + STORE_HIGH, 0.0)]
    if clock[clock_pin]:
        corners += [(ready - STORE_SETTLE, 0.0), (ready - STORE_SETTLE + FAST_RAMP, vdd)]
    stimulus.set(clock_pin, corners)
    assert_at = ready
    tstop = assert_at + ramp + plan["phase"]
    released, asserted = level_of(not clearing, vdd), level_of(clearing, vdd)
    stimulus.set(reset, [(0.0, released), (assert_at, released), (assert_at + ramp, asserted)])
    low, high_level, vin, vout = limits["lower"] * vdd, limits["upper"] * vdd, limits["input"] * vdd, limits["output"] * vdd
    name = f"i{index}"
    direction = "rise" if clearing else "fall"
    lines = [f"* item {index}: {arc.name} {case.label} slew {slew * 1e9:.7g} ns load {load * 1e12:.7g} pF",
             *stimulus.lines(), f"alter c_{spice.node(arc.output)} = {spice.format_cap(load)}",
             f"tran {t(plan['tmax'])} {t(tstop)} 0 {t(plan['tmax'])}",
             f"meas tran d1_{name} trig v({spice.node(reset)}) val={vin:g} {direction}=1 "
             f"targ v({spice.node(arc.output)}) val={vout:g} td={t(assert_at)} fall=1",
             f"meas tran s1_{name} trig v({spice.node(arc.output)}) val={high_level:g} td={t(assert_at)} fall=1 "
             f"targ v({spice.node(arc.output)}) val={low:g} td={t(assert_at)} fall=1",
             f"meas tran v0_{name} find v({spice.node(arc.output)}) at={t(assert_at)}",
             f"meas tran v1_{name} find v({spice.node(arc.output)}) at={t(tstop - plan['tmax'])}",
             "destroy all"]
    return lines, {"tstop": tstop}


def _storing_levels(next_state, value):
    """Levels of next_state's pins that make it value: the fewest pins high, then binary order."""
    names = next_state.variables
    found = [dict(zip(names, levels)) for levels in itertools.product((False, True), repeat=len(names))
             if next_state(**dict(zip(names, levels))) == value]
    if not found:
        raise DeckError(f"next_state {next_state.text!r} can't be {int(value)}")
    return min(found, key=lambda levels: sum(levels.values()))


def delay_plan(slew, limits, load, entry=None):
    """Time step and settling phase of a delay point, from a probe's delays and transitions where given."""
    ramp = full_ramp(slew, limits)
    if entry is None:
        return {"tmax": min(ramp / RAMP_STEPS, MAX_STEP), "phase": 1.0e-9 + 20e-9 / 1e-12 * load}
    delays = [value for name, value in entry.items() if name.startswith("cell_")]
    transitions = [value for name, value in entry.items() if name.endswith("_transition")]
    if not delays or not transitions:
        raise DeckError(f"probe entry {entry} has no delay or transition")
    phase = 1.5 * (max(delays) + 4 * max(transitions))
    return {"tmax": min(ramp / RAMP_STEPS, 0.05 * min(transitions)), "phase": phase}


# Constraint searches

def offset_limits(kind, related_ramp, constrained_ramp):
    """Least and greatest offset a search may try, in seconds."""
    half = (related_ramp + constrained_ramp) / 2
    if kind == "min_pulse_width":
        return 2e-12, 1.5 * related_ramp + 0.6e-9
    return -half - OFFSET_REACH, half + OFFSET_REACH


def first_bracket(kind, lowest, highest):
    """A generic first bracket inside the limits: the middle third for edges, the lower third for pulses."""
    if kind == "min_pulse_width":
        return lowest, lowest + (highest - lowest) / 3
    width = highest - lowest
    return lowest + width / 3, highest - width / 3


class Search:
    """One constraint search at one point: its stimulus as a function of the offset, and its pass test."""

    def __init__(self, index, cell, constraint, table, case, related_slew, constrained_slew, load, limits, vdd):
        self.index = index
        self.cell = cell
        self.constraint = constraint
        self.table = table
        self.case = case
        self.kind = constraint.timing_type
        self.vdd = vdd
        self.limits = limits
        self.load = load
        self.related_slew = related_slew
        self.constrained_slew = constrained_slew if constrained_slew is not None else related_slew
        self.related_ramp = full_ramp(related_slew, limits)
        self.constrained_ramp = full_ramp(self.constrained_slew, limits)
        self.lowest, self.highest = offset_limits(self.kind, self.related_ramp, self.constrained_ramp)
        self.tmax = min(self.related_ramp / RAMP_STEPS, self.constrained_ramp / RAMP_STEPS, MAX_STEP)
        self.inputs = input_pins(cell)
        self.reset, self.clearing = ff_arcs.clear_pin(cell)
        self.clock, self.next_state, _ = ff_arcs._storage(cell)
        self.output = spice.node(constraint.related_output_pin or _output(cell))
        self._plan()

    # Time plan
    def _plan(self):
        kind, pin = self.kind, self.constraint.pin
        self.rising = self.table == "rise_constraint"
        if kind == "min_pulse_width" and pin == self.reset:
            self.start = "store"
        elif kind in ("recovery_rising", "removal_rising"):
            self.start = "reset"
        else:
            self.start = "store"
        self.ready = T0 if self.start == "reset" else T0 + 2 * FAST_RAMP + STORE_HIGH + STORE_SETTLE
        self.switching = kind == "hold_rising" and not self.case.keep
        if self.switching:
            # the pin moves back to its old level after the storing pulse, more than a fast edge's setup ahead of the clock
            self.switch_time = T0 + 2 * FAST_RAMP + STORE_HIGH + 0.05e-9
            self.ready = self.switch_time + FAST_RAMP + SWITCH_LEAD
        # a pulse's data changes at ready, and a clock pulse waits a whole lead after it
        lead = DATA_LEAD if pin == self.clock else 0.1e-9
        self.clock_time = self.ready + lead + self.related_ramp / 2

    # Levels before and after the edge
    def _levels(self):
        """The stored value before the edge and the value the flip-flop must show after it."""
        kind, case = self.kind, self.case
        if kind == "setup_rising":
            return case.stored, not case.stored
        if kind == "hold_rising":
            return case.stored, (case.stored if case.keep else not case.stored)
        if kind == "recovery_rising":
            return False, True
        if kind == "removal_rising":
            return False, False
        if self.constraint.pin == self.reset:
            return True, False
        return case.stored, not case.stored

    def timing(self, offset):
        """Lines that place the clock edge (tclk_N) and the transient's end (tstop_N) for the offset.

        An edge search puts the clock as early as the offset lets the constrained edge start after
        the flip-flop is ready, so the transient is no longer than that offset needs.
        """
        n, kind = self.index, self.kind
        half_related, half_constrained = self.related_ramp / 2, self.constrained_ramp / 2
        ready = f"{self.ready:.6e}"
        if kind in ("setup_rising", "recovery_rising"):
            lines = [f"let tclk_{n} = {ready} + {half_constrained:.6e} + {offset}",
                     f"if tclk_{n} lt {self.ready + half_related:.6e}", f"let tclk_{n} = {self.ready + half_related:.6e}", "end",
                     f"let tend_{n} = tclk_{n} - {offset} + {half_constrained:.6e}"]
        elif kind in ("hold_rising", "removal_rising"):
            lines = [f"let tclk_{n} = {ready} + {half_constrained:.6e} - {offset}",
                     f"if tclk_{n} lt {self.ready + half_related:.6e}", f"let tclk_{n} = {self.ready + half_related:.6e}", "end",
                     f"let tend_{n} = tclk_{n} + {offset} + {half_constrained:.6e}"]
        else:
            lines = [f"let tclk_{n} = {self.clock_time:.6e}", f"let tend_{n} = tclk_{n} + {offset} + {half_related:.6e}"]
        lines += [f"if tend_{n} lt tclk_{n} + {half_related:.6e}", f"let tend_{n} = tclk_{n} + {half_related:.6e}", "end",
                  f"let tstop_{n} = tend_{n} + {SETTLE + half_related:.6e}", f"let tlast_{n} = tstop_{n} - {self.tmax:.6e}"]
        return lines

    def stimulus(self, offset):
        """Control lines that set every source for the offset held in the vector named offset."""
        vdd, kind, pin = self.vdd, self.kind, self.constraint.pin
        stimulus = Stimulus(self.inputs, vdd)
        n = self.index
        lets, pulse = self.timing(offset), []

        def at(name, expression):
            lets.append(f"let {name}_{n} = {expression}")
            return f"{name}_{n}"

        stored, _ = self._levels()
        store = _storing_levels(self.next_state, stored)
        fast = [(0.0, 0.0), (T0, 0.0), (T0 + FAST_RAMP, vdd), (T0 + FAST_RAMP + STORE_HIGH, vdd),
                (T0 + 2 * FAST_RAMP + STORE_HIGH, 0.0)]
        clock_start = at("cs", f"tclk_{n} - {self.related_ramp / 2:.6e}")
        clock_end = at("ce", f"{clock_start} + {self.related_ramp:.6e}")
        for name in self.inputs:
            if name not in (self.clock, self.reset):
                stimulus.hold(name, False)
        if self.reset:
            stimulus.hold(self.reset, not self.clearing)

        if kind in ("setup_rising", "hold_rising"):
            levels = dict(self.case.levels)
            for name, level in levels.items():
                stimulus.hold(name, level)
            old = not self.rising
            sign = "-" if kind == "setup_rising" else "+"
            begin = at("e", f"tclk_{n} {sign} {offset} - {self.constrained_ramp / 2:.6e}")
            finish = at("e_end", f"{begin} + {self.constrained_ramp:.6e}")
            # the first pulse stores the value that the old level of the pin gives, or in a switching hold the new level's
            if self.switching:
                stimulus.set(pin, [(0.0, level_of(not old, vdd)), (self.switch_time, level_of(not old, vdd)),
                                   (self.switch_time + FAST_RAMP, level_of(old, vdd)), (begin, level_of(old, vdd)),
                                   (finish, level_of(not old, vdd))])
            else:
                stimulus.set(pin, [(0.0, level_of(old, vdd)), (begin, level_of(old, vdd)), (finish, level_of(not old, vdd))])
            stimulus.set(self.clock, _clock(fast, vdd) + [(clock_start, 0.0), (clock_end, vdd)])
        elif kind in ("recovery_rising", "removal_rising"):
            for name, level in _storing_levels(self.next_state, True).items():
                stimulus.hold(name, level)
            sign = "-" if kind == "recovery_rising" else "+"
            begin = at("e", f"tclk_{n} {sign} {offset} - {self.constrained_ramp / 2:.6e}")
            finish = at("e_end", f"{begin} + {self.constrained_ramp:.6e}")
            asserted, released = level_of(self.clearing, vdd), level_of(not self.clearing, vdd)
            stimulus.set(self.reset, [(0.0, asserted), (begin, asserted), (finish, released)])
            stimulus.set(self.clock, [(0.0, 0.0), (clock_start, 0.0), (clock_end, vdd)])
        elif pin == self.clock:
            for name, level in store.items():
                stimulus.hold(name, level)
            new = _storing_levels(self.next_state, not stored)
            data_time = self.ready
            for name in new:
                old_level, new_level = level_of(store[name], vdd), level_of(new[name], vdd)
                stimulus.set(name, [(0.0, old_level), (data_time, old_level), (data_time + FAST_RAMP, new_level)])
            high_pulse = self.rising
            first = _clock(fast, vdd) if high_pulse else [(0.0, 0.0), (T0, 0.0), (T0 + FAST_RAMP, vdd)]
            base, peak = (0.0, vdd) if high_pulse else (vdd, 0.0)
            pulse = self._pulse(self.clock, first, offset, base, peak, self.related_ramp)
            stimulus.set(self.clock, constant(base))
        else:
            for name, level in store.items():
                stimulus.hold(name, level)
            asserted, released = level_of(self.clearing, vdd), level_of(not self.clearing, vdd)
            clock = _clock(fast, vdd)
            if dict(self.case.levels).get(self.clock):
                # the clock rises again after the storing pulse and stays high through the clear pulse
                clock += [(self.ready - STORE_SETTLE, 0.0), (self.ready - STORE_SETTLE + FAST_RAMP, vdd)]
            stimulus.set(self.clock, clock)
            pulse = self._pulse(self.reset, [], offset, released, asserted, self.constrained_ramp)
            stimulus.set(self.reset, constant(released))
        stimulus.lets = lets
        return stimulus.lines() + pulse

    def _pulse(self, pin, before, offset, base, peak, ramp):
        """Lines that set a pulse whose 50% points lie offset apart, cut to a triangle when it is narrower than its ramp.

        before holds the pin's corners ahead of the pulse.
        """
        n = self.index
        start = self.clock_time - ramp / 2
        head = pwl(before + [(start, base)])[:-2]
        source = f"alter @v_{spice.node(pin)}[pwl] = {head}"
        return [f"if {offset} lt {ramp:.6e}",
                f"let p_top_{n} = {start:.6e} + ({ramp:.6e} + {offset}) / 2",
                f"let p_level_{n} = {base:g} + ({peak:g} - {base:g}) * (0.5 + {offset} / {2 * ramp:.6e})",
                f"let p_end_{n} = {start:.6e} + {offset} + {ramp:.6e}",
                f"{source} $&p_top_{n} $&p_level_{n} $&p_end_{n} {base:g} ]",
                "else",
                f"let p_top_{n} = {start + ramp:.6e}",
                f"let p_drop_{n} = {start:.6e} + {offset}",
                f"let p_end_{n} = {start:.6e} + {offset} + {ramp:.6e}",
                f"{source} $&p_top_{n} {peak:g} $&p_drop_{n} {peak:g} $&p_end_{n} {base:g} ]",
                "end"]

    # Pass test
    def measures(self, reference):
        """Lines that leave ok_N at 1 where the flip-flop works, given the reference clock-to-Q vector."""
        n, vdd, out = self.index, self.vdd, self.output
        _, after = self._levels()
        last = f"$&tlast_{n}"
        lines = [f"meas tran qz_{n} find v({out}) at={last}"]
        settled = f"qz_{n} gt {0.9 * vdd:g}" if after else f"qz_{n} lt {0.1 * vdd:g}"
        if self.disturbance():
            stored, _ = self._levels()
            worst = "max" if not stored else "min"
            lines.append(f"meas tran qx_{n} {worst} v({out}) from=$&tclk_{n} to={last}")
            disturbed = (f"qx_{n} lt {DISTURBANCE * vdd:g}" if not stored else f"qx_{n} gt {(1 - DISTURBANCE) * vdd:g}")
            lines.append(f"let okv_{n} = ({disturbed}) and ({settled})")
        elif self.kind == "min_pulse_width" and self.constraint.pin == self.reset:
            lines.append(f"let okv_{n} = {settled}")
        else:
            check = f"tc_{n}"
            if self.kind == "min_pulse_width" and not self.rising:
                lines.append(f"let {check} = tclk_{n} + off_{n} + {1 + PUSH_OUT:g} * {reference}")
            else:
                lines.append(f"let {check} = tclk_{n} + {1 + PUSH_OUT:g} * {reference}")
            vout = self.limits["output"] * vdd
            crossed = f"qa_{n} gt {vout:g}" if after else f"qa_{n} lt {vout:g}"
            lines.append(f"meas tran qa_{n} find v({out}) at=$&{check}")
            lines.append(f"let okv_{n} = ({crossed}) and ({settled})")
        return lines

    def reference_lines(self):
        """A transient at the widest offset that measures the reference clock-to-Q into ref_N.

        The capturing edge is the first rising clock edge after the flip-flop is ready: the
        edge at the clock time, or the end of a low pulse.
        """
        n, vdd = self.index, self.vdd
        if not self.needs_reference():
            return []
        _, after = self._levels()
        vin, vout = self.limits["input"] * vdd, self.limits["output"] * vdd
        ready = t(self.ready)
        return [f"let off_{n} = {self.highest:.6e}", *self.stimulus(f"off_{n}"), self.transient(),
                f"meas tran ref_{n} trig v({spice.node(self.clock)}) val={vin:g} td={ready} rise=1 "
                f"targ v({self.output}) val={vout:g} td={ready} {'rise' if after else 'fall'}=1",
                f"set reference = \"$&ref_{n}\"", "setplot const", "destroy all", f"let ref_{n} = $reference"]

    def counters(self):
        """Counts of the transients that stopped short, which live in the const plot beside the search."""
        return [f"let retried_{self.index} = 0", f"let stalled_{self.index} = 0"]

    def load_line(self):
        return f"alter c_{self.output} = {spice.format_cap(self.load)}"

    def disturbance(self):
        """True where the flip-flop works by keeping its value: removal, and a hold that starts at the captured value."""
        return self.kind == "removal_rising" or (self.kind == "hold_rising" and not self.switching)

    def needs_reference(self):
        if self.disturbance():
            return False
        return not (self.kind == "min_pulse_width" and self.constraint.pin == self.reset)

    def transient(self):
        """A transient to tstop_N, run again at a quarter of the step where it stopped short.

        ngspice can abort a transient that leaves the latch close to metastable ("timestep too
        small"). The retry takes another sequence of steps. A transient that stops short twice
        sets stalled_N, which stops the build when the deck is read.
        """
        n = self.index
        return "\n".join([f"tran {t(self.tmax)} $&tstop_{n} 0 {t(self.tmax)}",
                          f"if time[length(time) - 1] lt tstop_{n} - {self.tmax:.6e}",
                          f"tran {t(self.tmax / 4)} $&tstop_{n} 0 {t(self.tmax / 4)}",
                          f"let retried_{n} = retried_{n} + 1",
                          f"if time[length(time) - 1] lt tstop_{n} - {self.tmax:.6e}", f"let stalled_{n} = 1", "end",
                          "end"])

    def trial(self, reference):
        """Lines that simulate at off_N and set ok_N in the const plot."""
        n = self.index
        return [*self.stimulus(f"off_{n}"), self.transient(), *self.measures(reference),
                f"set okflag = \"$&okv_{n}\"", "setplot const", "destroy all", f"let ok_{n} = $okflag",
                f"let trials_{n} = trials_{n} + 1"]

    def control(self, bracket, reference=None, bound=None):
        """The whole search: reference, then bisection to RESOLUTION, with the bracket widened by count where it misses.

        An end of the bracket that no bisection trial has judged is tried once the bisection has
        closed on it. Where it proves wrong, that end marches outward by the bracket's width,
        doubling, until it holds, and the new bracket is bisected. A search that reaches its limit
        (bad 1 or 2) or runs out of widenings (bad 3) stops the build.

        bracket is (low, high) in seconds, or (centre expression, half width) to centre it on
        earlier results. reference names the vector of an earlier search's reference clock-to-Q
        where the two share it.

        bound names the vector of the largest value that the other cases of the same point found
        before this one. The case is then tried at that value first, and where it works there it
        cannot raise the table's value, so the search ends with below_N at 1 and the bound as its
        value. Where it fails, the search goes on upward from the bound.
        """
        n = self.index
        lines = [f"* search {n}: {self.constraint.name} {self.table} {self.case.label} related slew "
                 f"{self.related_slew * 1e9:.7g} ns constrained slew {self.constrained_slew * 1e9:.7g} ns",
                 "setplot const", self.load_line(), f"let trials_{n} = 0", f"let bad_{n} = 0", *self.counters()]
        if reference is None:
            lines += self.reference_lines()
            reference = f"ref_{n}"
        elif self.needs_reference():
            lines.append(f"let ref_{n} = {reference}")
        if isinstance(bracket[0], str):
            centre, half = bracket
            lines += [f"let lo_{n} = {centre} - {half:.6e}", f"let hi_{n} = {centre} + {half:.6e}"]
        else:
            lines += [f"let lo_{n} = {bracket[0]:.6e}", f"let hi_{n} = {bracket[1]:.6e}"]
        lines += [f"if lo_{n} lt {self.lowest:.6e}", f"let lo_{n} = {self.lowest:.6e}", "end",
                  f"if hi_{n} gt {self.highest:.6e}", f"let hi_{n} = {self.highest:.6e}", "end",
                  f"let width_{n} = hi_{n} - lo_{n}", f"let wide_{n} = 0", f"let below_{n} = 0",
                  f"let done_{n} = 0", f"let hk_{n} = 0", f"let lk_{n} = 0"]
        if bound is not None:
            lines += [f"let off_{n} = {bound}", *self.trial(reference),
                      f"if ok_{n} eq 1", f"let below_{n} = 1", f"let done_{n} = 1", f"let hi_{n} = {bound}", f"let lo_{n} = {bound}",
                      "else", f"let lo_{n} = {bound}", f"let lk_{n} = 1", f"let hi_{n} = {bound} + width_{n}",
                      f"if hi_{n} gt {self.highest:.6e}", f"let hi_{n} = {self.highest:.6e}", "end", "end"]

        # bisect first, then try only an end that no trial has judged, and where it proves wrong march that end
        # outward, doubling, until it holds, then bisect the new bracket
        lines += [f"while done_{n} eq 0",
                  f"let steps_{n} = 0",
                  f"while (hi_{n} - lo_{n} gt {RESOLUTION:.6e}) and (steps_{n} lt {BISECTIONS})",
                  f"let off_{n} = (lo_{n} + hi_{n}) / 2", *self.trial(reference),
                  f"if ok_{n} eq 1", f"let hi_{n} = off_{n}", f"let hk_{n} = 1",
                  "else", f"let lo_{n} = off_{n}", f"let lk_{n} = 1", "end",
                  f"let steps_{n} = steps_{n} + 1", "end",
                  f"let done_{n} = 1",
                  f"if hk_{n} eq 0",
                  f"let off_{n} = hi_{n}", *self.trial(reference),
                  f"while (ok_{n} eq 0) and (hi_{n} lt {self.highest:.6e}) and (wide_{n} lt {WIDENINGS})",
                  f"let lo_{n} = hi_{n}", f"let lk_{n} = 1", f"let hi_{n} = hi_{n} + width_{n}", f"let width_{n} = 2 * width_{n}",
                  f"if hi_{n} gt {self.highest:.6e}", f"let hi_{n} = {self.highest:.6e}", "end",
                  f"let wide_{n} = wide_{n} + 1", f"let off_{n} = hi_{n}", *self.trial(reference), "end",
                  f"if ok_{n} eq 0", f"let bad_{n} = hi_{n} lt {self.highest:.6e}", f"let bad_{n} = 1 + 2 * bad_{n}",
                  "else", f"let hk_{n} = 1", f"let done_{n} = hi_{n} - lo_{n} le {RESOLUTION:.6e}", "end", "end",
                  f"if (bad_{n} eq 0) and (lk_{n} eq 0)",
                  f"let off_{n} = lo_{n}", *self.trial(reference),
                  f"while (ok_{n} eq 1) and (lo_{n} gt {self.lowest:.6e}) and (wide_{n} lt {WIDENINGS})",
                  f"let hi_{n} = lo_{n}", f"let hk_{n} = 1", f"let lo_{n} = lo_{n} - width_{n}", f"let width_{n} = 2 * width_{n}",
                  f"if lo_{n} lt {self.lowest:.6e}", f"let lo_{n} = {self.lowest:.6e}", "end",
                  f"let wide_{n} = wide_{n} + 1", f"let off_{n} = lo_{n}", *self.trial(reference), "end",
                  f"if ok_{n} eq 1", f"let bad_{n} = lo_{n} gt {self.lowest:.6e}", f"let bad_{n} = 2 + bad_{n}",
                  "else", f"let lk_{n} = 1", f"let done_{n} = hi_{n} - lo_{n} le {RESOLUTION:.6e}", "end", "end",
                  f"if bad_{n} ne 0", f"let done_{n} = 1", "end",
                  "end",
                  f"let c_{n} = hi_{n}", f"print c_{n} lo_{n} bad_{n} trials_{n} below_{n} retried_{n} stalled_{n}"]
        if self.needs_reference():
            lines.append(f"print ref_{n}")
        return lines

    def sweep(self, low, high, step):
        """A second simulation: every offset from low to high in steps, each judged by the same test.

        Each offset prints a line `sweep_N offset ok qa qz qx dq`: the pass test's figures, and the
        clock-to-Q delay where Q settled at its new value (0 elsewhere).
        """
        n, vdd = self.index, self.vdd
        count = int(math.floor((high - low) / step + 1e-9)) + 1
        _, after = self._levels()
        vin, vout = self.limits["input"] * vdd, self.limits["output"] * vdd
        settled = f"qz_{n} gt {0.9 * vdd:g}" if after else f"qz_{n} lt {0.1 * vdd:g}"
        lines = [f"* sweep {n}: {self.constraint.name} {self.table} {self.case.label}", "setplot const", self.load_line(),
                 f"let trials_{n} = 0", *self.counters(), *self.reference_lines()]
        reference = f"ref_{n}" if self.needs_reference() else "0"
        lines += [f"let k_{n} = 0", f"while k_{n} lt {count}", f"let off_{n} = {low:.6e} + k_{n} * {step:.6e}",
                  *self.stimulus(f"off_{n}"), self.transient(), *self.measures(reference),
                  f"let qa_{n} = 0" if not self.needs_reference() else "",
                  f"let qx_{n} = 0" if not self.disturbance() else "",
                  f"let dq_{n} = 0"]
        if self.needs_reference():
            lines += [f"if {settled}",
                      f"meas tran dq_{n} trig v({spice.node(self.clock)}) val={vin:g} td={t(self.ready)} rise=1 "
                      f"targ v({self.output}) val={vout:g} td={t(self.ready)} {'rise' if after else 'fall'}=1", "end"]
        lines += [
                  f"echo sweep_{n} $&off_{n} $&okv_{n} $&qa_{n} $&qz_{n} $&qx_{n} $&dq_{n}",
                  "setplot const", "destroy all", f"let k_{n} = k_{n} + 1", "end"]
        lines.append(f"print retried_{n} stalled_{n}")
        if self.needs_reference():
            lines.append(f"print ref_{n}")
        return [line for line in lines if line]


def sweep_rows(output, index):
    """The rows that a sweep printed, as (offset, ok, qa, qz, qx, dq) in seconds and volts."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == f"sweep_{index}":
            if len(words) != 7:
                raise DeckError(f"sweep line has {len(words)} fields: {line!r}")
            try:
                offset, ok, qa, qz, qx, dq = (float(word) for word in words[1:])
            except ValueError as error:
                raise DeckError(f"sweep line is not numbers: {line!r}") from error
            rows.append((offset, ok == 1, qa, qz, qx, dq))
    if not rows:
        raise DeckError(f"no sweep_{index} lines in the output")
    return rows


def first_working(rows):
    """The smallest offset of a sweep from which every later offset works, or None when the last one fails."""
    found = None
    for offset, ok, *_ in reversed(rows):
        if not ok:
            break
        found = offset
    return found


def _output(cell):
    outputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "output"]
    if len(outputs) != 1:
        raise DeckError(f"{cell['name']} has {len(outputs)} outputs; a constraint names its related_output_pin")
    return outputs[0]


# Decks

def deck(cell, netlist_path, run_dir, items, label, vdd=spice.VDD, netlist_text=None):
    """One deck of flip-flop items: each item's control lines in order, on PWL sources and one output load."""
    inputs = input_pins(cell)
    outputs = [pin["name"] for pin in cell["pins"] if pin["direction"] == "output"]
    text = Path(netlist_path).read_text() if netlist_text is None else netlist_text
    relative = os.path.relpath(Path(netlist_path).resolve(), Path(run_dir).resolve())
    sources = [f"V_{spice.node(pin)} {spice.node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
    loads = [f"C_{spice.node(pin)} {spice.node(pin)} 0 1f" for pin in outputs]
    saved = [f"v({spice.node(pin)})" for pin in inputs + outputs] + [f"v_{spice.node(pin)}#branch" for pin in inputs]
    return spice.template("characterise.sp").substitute(
        cell=cell["name"], label=label, models="\n".join(spice.model_includes("tt", spice.needs_special_nfet(text))),
        netlist=relative, temperature=f"{spice.TEMPERATURE:g}", options="\n".join([spice.SOLVER_OPTIONS, INTEGRATION]),
        vdd=f"{vdd:g}",
        sources="\n".join(sources), ports=spice.port_nodes(cell["ports"]), loads="\n".join(loads),
        save="save " + " ".join(saved), points="\n".join(line for item in items for line in item))


# Pin charge

def charge_item(index, cell, pin, slew, limits, vdd):
    """A pin ramped up and down with the clear released, the clock low and the data low; charge over each edge."""
    inputs = input_pins(cell)
    reset, clearing = ff_arcs.clear_pin(cell)
    stimulus = Stimulus(inputs, vdd)
    for name in inputs:
        stimulus.hold(name, (not clearing) if name == reset else False)
    ramp = full_ramp(slew, limits)
    rise, fall = T0, T0 + ramp + CHARGE_SETTLE
    tstop = fall + ramp + CHARGE_SETTLE
    stimulus.set(pin, [(0.0, 0.0), (rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)])
    tmax = min(ramp / RAMP_STEPS, MAX_STEP)
    source = f"v_{spice.node(pin)}"
    return [f"* item {index}: {pin} charge slew {slew * 1e9:.7g} ns", *stimulus.lines(),
            f"tran {t(tmax)} {t(tstop)} 0 {t(tmax)}",
            f"meas tran q1_i{index} integ i({source}) from={t(rise)} to={t(fall)}",
            f"meas tran q2_i{index} integ i({source}) from={t(fall)} to={t(tstop)}",
            "destroy all"]


SWEEP_AGREEMENT = 2e-12


def sweep_agrees(bisection, sweep):
    """True when a sweep's first working offset lies within SWEEP_AGREEMENT of the bisection's value."""
    return abs(bisection - sweep) <= SWEEP_AGREEMENT * (1 + 1e-9)
