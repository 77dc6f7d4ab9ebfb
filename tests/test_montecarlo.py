"""Characterisation run tests"""

import dataclasses
import json
import os
import pickle
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from futlib import arcs, extract, kit, montecarlo, netlist, spice
from futlib.arcs import Arc, ChargePoint, SideState
from futlib.montecarlo import CharacteriseError

CASES = Path(__file__).parent / "cases" / "montecarlo"
ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "tests" / "cases" / "workers" / "driver.py"
CLKINV = "sky130_fd_sc_hd__clkinv_8"
VDD = 1.8
LIMITS = {"lower": 0.2, "upper": 0.8, "input": 0.5, "output": 0.5, "derate": 1.0}
KIT_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}


def progress(message):
    print(f"[montecarlo] {message}")


# Made-up ngspice output

BUFFER = Arc("case_buf", "X", SideState("A", "positive_unate", ()), "combinational", (0.01, 0.5), (0.001, 0.01))
INVERTER = Arc("case_buf", "Y", SideState("A", "negative_unate", ()), "combinational", (0.01, 0.5), (0.001, 0.01))
ORDER = [(BUFFER, {}), (BUFFER, {}), (INVERTER, {})]
KEYS = ["X_A/0/0", "X_A/0/1", "Y_A/0/0"]
DECK = Path("case_buf/run/deck.sp")


def output_text():
    return (CASES / "three_points.out").read_text()


def failed(text, index, edge, settled):
    """The output with one edge's delay and slew failed and its settled level replaced."""
    for kind in ("d", "s"):
        name = f"{kind}{edge}_{index}"
        failure = (f"Error: measure  {name}  targ(TARG) : out of interval\n"
                   f" meas tran {name} trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1 failed!")
        text, count = re.subn(rf"^{name}\s+=.*$", failure, text, flags=re.M)
        assert count == 1
    text, count = re.subn(rf"^v{edge}_{index}\s+=.*$", f"v{edge}_{index}                =  {settled:e}", text, flags=re.M)
    assert count == 1
    return text


def without(text, name):
    text, count = re.subn(rf"^{name}\s+=.*\n", "", text, flags=re.M)
    assert count == 1
    return text


def parse(text, limits=LIMITS):
    return montecarlo.parse_points(spice.Run(DECK, text), ORDER, KEYS, {1}, limits, VDD)


def test_parse_points_values():
    points, non_switching = parse(output_text())
    progress(f"parsed {len(points)} points, {len(non_switching)} non-switching")
    assert non_switching == []
    assert points["X_A/0/0"] == {"cell_rise": 4.521041e-11, "rise_transition": 2.469420e-11,
                                 "cell_fall": 5.084329e-11, "fall_transition": 2.140178e-11}
    assert points["Y_A/0/0"] == {"cell_fall": 2.521041e-11, "fall_transition": 1.469420e-11,
                                 "cell_rise": -3.584329e-12, "rise_transition": 1.540178e-11}
    assert points["X_A/0/1"]["charge"] == {"rise": 4.33173e-14, "fall": 4.35615e-14}
    assert "charge" not in points["X_A/0/0"] and "charge" not in points["Y_A/0/0"]


def test_parse_points_derate():
    points, _ = parse(output_text(), dict(LIMITS, derate=0.5))
    assert points["X_A/0/0"]["rise_transition"] == pytest.approx(2 * 2.469420e-11, rel=1e-12)
    assert points["X_A/0/0"]["cell_rise"] == 4.521041e-11


# Index, edge, output edge, settled level, whether it crossed the 0.9 V threshold
SETTLED_CASES = [
    (0, 1, "rise", 0.8999, False), (0, 1, "rise", 0.3, False), (0, 1, "rise", 0.9001, True),
    (0, 2, "fall", 0.9001, False), (0, 2, "fall", 1.79, False), (0, 2, "fall", 0.8999, True),
    (2, 1, "fall", 0.9001, False), (2, 1, "fall", 0.8999, True),
    (2, 2, "rise", 0.8999, False), (2, 2, "rise", 0.9001, True),
]


@pytest.mark.parametrize("index, edge, output_edge, settled, crossed", SETTLED_CASES)
def test_failed_measurement(index, edge, output_edge, settled, crossed):
    text = failed(output_text(), index, edge, settled)
    if crossed:
        with pytest.raises(CharacteriseError, match=re.escape(str(DECK))):
            parse(text)
        progress(f"point {index} edge {edge} settled at {settled} V crossed: raises")
        return
    points, non_switching = parse(text)
    progress(f"point {index} edge {edge} settled at {settled} V: non-switching {non_switching}")
    assert non_switching == [f"{KEYS[index]}/{output_edge}"]
    table = "cell_rise" if output_edge == "rise" else "cell_fall"
    assert table not in points[KEYS[index]]
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}[table]
    assert other in points[KEYS[index]]


def stuck(text, index, level):
    """The output of one point held at one level: both edges failed, every level measured there."""
    for edge in (1, 2):
        text = failed(text, index, edge, level)
    text, count = re.subn(rf"^v0_{index}\s+=.*$", f"v0_{index}                =  {level:e}", text, flags=re.M)
    assert count == 1
    return text


# Point, level the output never leaves, and its output edges in order
STUCK_CASES = [(0, 1.8, ["rise", "fall"]), (0, 0.0, ["rise", "fall"]), (2, 1.8, ["fall", "rise"]), (2, 0.0, ["fall", "rise"])]


@pytest.mark.parametrize("index, level, edges", STUCK_CASES)
def test_output_on_its_rail_did_not_switch(index, level, edges):
    points, non_switching = parse(stuck(output_text(), index, level))
    progress(f"point {index} held at {level} V: non-switching {non_switching}")
    assert non_switching == [f"{KEYS[index]}/{edge}" for edge in edges]
    assert not {"cell_rise", "cell_fall"} & set(points[KEYS[index]])


def test_second_edge_back_to_start_raises():
    """The second edge began on its start side and settled on its end side, so it crossed."""
    text = failed(output_text(), 0, 2, 0.0)
    with pytest.raises(CharacteriseError, match="crossed but was not measured"):
        parse(text)


def test_not_switching_names_run_arc_point_and_edge():
    result = {"label": "sample 12", "cell": CLKINV, "non_switching": [f"Y_A/{i}/3/rise" for i in range(6)]}
    message = montecarlo.not_switching(result)
    progress(message)
    assert message.startswith(f"sample 12 of {CLKINV} did not switch at Y_A/0/3/rise")
    assert "and 2 more" in message


@pytest.mark.parametrize("name", ["d1_0", "s2_1", "d2_2", "q1_1", "q2_1"])
def test_missing_value_raises(name):
    with pytest.raises(spice.SpiceError, match=re.escape(str(DECK))):
        parse(without(output_text(), name))


def test_failed_measurement_without_settled_level_raises():
    text = without(failed(output_text(), 0, 1, 0.3), "v1_0")
    with pytest.raises(spice.SpiceError, match=re.escape(str(DECK))):
        parse(text)


def test_garbled_value_raises():
    text = output_text().replace("s1_2                =  1.469420e-11", "s1_2                =  1.4x9420e-11")
    with pytest.raises(spice.SpiceError, match="s1_2"):
        parse(text)


# Time plans

SLEWS = (0.01e-9, 0.1e-9, 0.65e-9, 1.5e-9)
LOADS = (0.0005e-12, 0.0263e-12, 1.38e-12)


def assert_plan_holds_edges(plan):
    assert plan["tmax"] > 0
    assert plan["t_second"] > plan["t0"] + plan["ramp"]
    assert plan["tstop"] > plan["t_second"] + plan["ramp"]
    spice.point_block(0, plan, BUFFER, ["A"], VDD, LIMITS)


def test_full_ramp():
    # Check that 0.1 ns from 20% to 80% is a rail-to-rail ramp of 0.1 / 0.6 ns
    assert montecarlo.full_ramp(0.1e-9, LIMITS) == pytest.approx(0.1e-9 / 0.6, rel=1e-12)
    assert montecarlo.full_ramp(0.1e-9, dict(LIMITS, derate=0.5)) == pytest.approx(0.05e-9 / 0.6, rel=1e-12)


@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("load", LOADS)
def test_probe_plan_holds_edges(slew, load):
    assert_plan_holds_edges(montecarlo.probe_plan(slew, load, LIMITS))


# Fresh delays and transitions (s): fast and light, a negative delay at a slow ramp, slow and heavy
FRESH_EDGES = [((12e-12, 15e-12), (6e-12, 8e-12)), ((-40e-12, 60e-12), (90e-12, 70e-12)),
               ((900e-12, 1100e-12), (2.4e-9, 2.1e-9))]


@pytest.mark.parametrize("slew", SLEWS)
@pytest.mark.parametrize("delays, transitions", FRESH_EDGES)
@pytest.mark.parametrize("long_tail", [False, True])
@pytest.mark.parametrize("separate", [False, True])
def test_measured_plan_holds_edges(slew, delays, transitions, long_tail, separate):
    plan = montecarlo.measured_plan(slew, 0.01e-12, LIMITS, delays, transitions, long_tail, separate=separate)
    assert_plan_holds_edges(plan)

    # Check that an edge 50% slower than the fresh one settles inside its window, because the level
    # at the window's end decides whether a failed measurement crossed
    tail = 4 if long_tail else 1
    first_settled = plan["t0"] + plan["ramp"] / 2 + 1.5 * (max(delays[0], 0) + (1 if separate else 4) * transitions[0])
    second_settled = plan["t_second"] + plan["ramp"] / 2 + 1.5 * (max(delays[1], 0) + tail * transitions[1])
    assert first_settled < plan["t_second"]
    assert second_settled < plan["tstop"]
    assert plan["tmax"] <= montecarlo.STEP_FRACTION * min(transitions) * (1 + 1e-12)
    assert plan["tmax"] <= plan["ramp"] / montecarlo.RAMP_STEPS * (1 + 1e-12)


@pytest.mark.parametrize("separate, tail", [(False, montecarlo.SETTLE_TRANSITIONS), (True, 1.0)])
def test_separate_edges_shorten_the_first_tail(separate, tail):
    # A 0.1 ns slew is a full ramp of 166.7 ps, and every window here is longer than 1.2 ramps
    slew, delays, transitions = 0.1e-9, (30e-12, 50e-12), (60e-12, 40e-12)
    plan = montecarlo.measured_plan(slew, 0.01e-12, LIMITS, delays, transitions, separate=separate)
    first = 1.5 * (slew / 1.2 + delays[0] + tail * transitions[0])
    second = 1.5 * (slew / 1.2 + delays[1] + transitions[1])
    progress(f"separate={separate}: first window {(plan['t_second'] - plan['t0']) * 1e12:.2f} ps, "
             f"by hand with a tail of {tail:g} times the transition {first * 1e12:.2f} ps")
    assert plan["t_second"] - plan["t0"] == pytest.approx(first, rel=1e-12)
    assert plan["tstop"] - plan["t_second"] == pytest.approx(second, rel=1e-12)
    assert montecarlo.window_problem(plan, delays, transitions) is None


def test_step_takes_the_smaller_limit():
    # Check a ramp-limited and a transition-limited point, each transition order
    fast = montecarlo.measured_plan(0.01e-9, 0.1e-12, LIMITS, (50e-12, 60e-12), (200e-12, 300e-12))
    assert fast["tmax"] == pytest.approx(0.01e-9 / 0.6 / 6, rel=1e-12)
    for transitions in ((30e-12, 20e-12), (20e-12, 30e-12)):
        slow = montecarlo.measured_plan(1.5e-9, 0.001e-12, LIMITS, (10e-12, 12e-12), transitions)
        assert slow["tmax"] == pytest.approx(0.05 * 20e-12, rel=1e-12)


# Window limit: a ramp of 100 ps, spans of 160 ps and 180 ps
SPAN_EDGES = ((20e-12, 30e-12), (40e-12, 50e-12))


def span_plan(first, second):
    return {"t0": 20e-12, "ramp": 100e-12, "t_second": 20e-12 + first, "tstop": 20e-12 + first + second, "tmax": 1e-12}


@pytest.mark.parametrize("window", ["first", "second"])
@pytest.mark.parametrize("factor, refused", [(1 - 1e-9, False), (1 + 1e-9, True)])
def test_window_limit_edges(window, factor, refused):
    limit = montecarlo.PLAN_SPAN_LIMIT
    plan = span_plan(factor * limit * 160e-12, 120e-12) if window == "first" else span_plan(200e-12, factor * limit * 180e-12)
    problem = montecarlo.window_problem(plan, *SPAN_EDGES)
    progress(f"{window} window at {factor:.9f} of {limit:g} spans: {problem}")
    if refused:
        assert problem.startswith(f"{window} window of ")
        assert f"longer than {limit:g} times the ramp and fresh edges it holds ({160 if window == 'first' else 180} ps)" in problem
    else:
        assert problem is None


@pytest.mark.parametrize("plan, edges", [
    (span_plan(200e-12, 4.4e10), SPAN_EDGES),                                    # the stop time of the hung run
    (span_plan(200e-12, float("nan")), SPAN_EDGES),
    (span_plan(200e-12, 200e-12), ((20e-12, 30e-12), (40e-12, float("nan")))),
])
def test_runaway_or_garbled_plan_refused(plan, edges):
    problem = montecarlo.window_problem(plan, *edges)
    progress(f"refused: {problem}")
    assert problem.startswith("second window of ")


def test_window_limit_clears_the_plan_arithmetic():
    print("transitions far longer than the ramp bring a long-tail window close to 6 spans, which passes")
    delays, transitions = (0.0, 0.0), (1e-9, 1e-9)
    plan = montecarlo.measured_plan(0.01e-9, 1e-12, LIMITS, delays, transitions, long_tail=True)
    spans = [plan["ramp"] + transition for transition in transitions]
    ratios = ((plan["t_second"] - plan["t0"]) / spans[0], (plan["tstop"] - plan["t_second"]) / spans[1])
    progress(f"windows at {ratios[0]:.3f} and {ratios[1]:.3f} spans")
    assert 5.9 < min(ratios) and max(ratios) < 6 < montecarlo.PLAN_SPAN_LIMIT


def test_stretched_plan_refused_with_the_point_named(monkeypatch):
    print("a window margin that stretches a plan past the limit stops the plans at once, naming the point")
    probe = {"cell": "case_buf", "label": "probe", "non_switching": [],
             "points": {"X_A/0/0": {"cell_rise": 10e-12, "rise_transition": 1e-9, "cell_fall": 12e-12, "fall_transition": 1e-9}}}
    plans = montecarlo.plans_from_probe([(BUFFER, "X_A/0/0", 1e-11, 1e-15)], probe, LIMITS)
    assert list(plans) == ["X_A/0/0"]
    monkeypatch.setattr(montecarlo, "WINDOW_MARGIN", 3.0)
    with pytest.raises(CharacteriseError, match=r"^case_buf point X_A/0/0 at slew 0\.01 ns, load 0\.001 pF: first window of "):
        montecarlo.plans_from_probe([(BUFFER, "X_A/0/0", 1e-11, 1e-15)], probe, LIMITS)


def test_plan_from_probe_raises_on_non_switching_probe():
    probe = {"cell": "case_buf", "label": "probe", "non_switching": ["X_A/0/0/rise"], "points": {}}
    with pytest.raises(CharacteriseError, match="did not switch"):
        montecarlo.plans_from_probe([(BUFFER, "X_A/0/0", 1e-11, 1e-15)], probe, LIMITS)


# Thresholds

def test_thresholds_of_kit_values():
    limits = montecarlo.thresholds({"thresholds": dict(KIT_THRESHOLDS), "slew_derate_from_library": 1.0})
    assert limits == LIMITS


@pytest.mark.parametrize("name, value", [
    ("slew_lower_threshold_pct_fall", 20.5), ("slew_lower_threshold_pct_fall", 19.5),
    ("slew_upper_threshold_pct_fall", 80.5), ("slew_upper_threshold_pct_fall", 79.5),
    ("output_threshold_pct_fall", 49.0), ("input_threshold_pct_fall", 51.0), ("output_threshold_pct_rise", 50.5),
])
def test_thresholds_that_differ_raise(name, value):
    values = dict(KIT_THRESHOLDS, **{name: value})
    with pytest.raises(CharacteriseError, match="differ"):
        montecarlo.thresholds({"thresholds": values, "slew_derate_from_library": 1.0})


@pytest.mark.parametrize("name", [*KIT_THRESHOLDS, "slew_derate_from_library"])
def test_thresholds_missing_value_raises(name):
    header = {"thresholds": dict(KIT_THRESHOLDS), "slew_derate_from_library": 1.0}
    header["thresholds"].pop(name, None)
    header.pop(name, None)
    with pytest.raises(CharacteriseError, match=f"kit header has no {name}$"):
        montecarlo.thresholds(header)
    progress(f"header without {name} raises")


def test_thresholds_without_group_raises():
    with pytest.raises(CharacteriseError, match="kit header has no input_threshold_pct_rise, "):
        montecarlo.thresholds({"slew_derate_from_library": 1.0})


# Deck thresholds

KIT_BLOCK = """* point 3: X_A slew 0.1 ns load 0.01 pF
alter @v_a[pulse] = [ 0 1.8 20.0000p 166.6667p 166.6667p 2700.0000p 1 ]

alter c_x = 10.000000f
tran 14.3333p 5753.3333p 0 14.3333p
meas tran d1_3 trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
meas tran s1_3 trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
meas tran d2_3 trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
meas tran s2_3 trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
meas tran v0_3 find v(x) at=20.0000p
meas tran v1_3 find v(x) at=2886.6667p
meas tran v2_3 find v(x) at=5739.0000p

destroy all
"""


def test_point_block_of_kit_thresholds():
    # Check the block of the kit's own thresholds line by line, so a change to every deck's hash is seen
    plan = montecarlo.probe_plan(0.1e-9, 0.01e-12, LIMITS)
    text = spice.point_block(3, plan, BUFFER, ["A"], VDD, LIMITS)
    assert text.splitlines() == KIT_BLOCK.splitlines()
    progress("kit thresholds give the stored block")


def test_point_block_follows_given_thresholds():
    limits = {"lower": 0.1, "upper": 0.9, "input": 0.45, "output": 0.55, "derate": 0.5}
    plan = montecarlo.probe_plan(0.1e-9, 0.01e-12, limits)
    lines = spice.point_block(0, plan, INVERTER, ["A"], VDD, limits).splitlines()
    assert "meas tran d1_0 trig v(a) val=0.81 rise=1 targ v(y) val=0.99 fall=1" in lines
    assert "meas tran s1_0 trig v(y) val=1.62 fall=1 targ v(y) val=0.18 fall=1" in lines
    assert "meas tran d2_0 trig v(a) val=0.81 fall=1 targ v(y) val=0.99 rise=1" in lines
    assert "meas tran s2_0 trig v(y) val=0.18 rise=1 targ v(y) val=1.62 rise=1" in lines
    assert plan["ramp"] == pytest.approx(0.1e-9 * 0.5 / 0.8, rel=1e-12)
    progress("10/90 slew, 45/55 delay thresholds reach the measurements")


@pytest.mark.parametrize("limits", [None, {}, {"lower": 0.2, "upper": 0.8, "output": 0.5, "derate": 1.0}])
def test_point_block_without_thresholds_raises(limits):
    plan = montecarlo.probe_plan(0.1e-9, 0.01e-12, LIMITS)
    with pytest.raises(spice.SpiceError, match="threshold from the kit header"):
        spice.point_block(0, plan, BUFFER, ["A"], VDD, limits)
    progress(f"thresholds {limits} raise")


def test_characterisation_deck_needs_thresholds():
    with pytest.raises(TypeError, match="thresholds"):
        spice.characterisation_deck("case_buf", ["A", "X"], "case_buf.sp", [], ["A"], ["X"], "fresh")
    progress("a deck without thresholds is refused")


# Three-state points

EBUF_INPUTS = ["A", "TE_B"]
EBUF_SLEWS, EBUF_LOADS = (0.01, 0.1, 0.5), (0.001, 0.01, 0.1)
COMBINED = Arc("case_ebuf", "Z", SideState("A", "positive_unate", (("TE_B", False),)), "combinational", EBUF_SLEWS, EBUF_LOADS)
ENABLE = Arc("case_ebuf", "Z", SideState("TE_B", "negative_unate", ()), "three_state_enable", EBUF_SLEWS, EBUF_LOADS,
             sides=((("A", True),), (("A", False),)))
DISABLE = Arc("case_ebuf", "Z", SideState("TE_B", "positive_unate", ()), "three_state_disable", EBUF_SLEWS, EBUF_LOADS,
              sides=((("A", False),), (("A", True),)))
TE_B_CHARGE = ChargePoint("case_ebuf", "TE_B", "input", "Z", (("A", True),), 0.1, 0.01)
Z_OFF = ChargePoint("case_ebuf", "Z", "output", "Z", (("TE_B", True), ("A", False)), 0.1)


def three_state_plan():
    """A measured plan whose two windows differ: 290 ps and 260 ps."""
    return montecarlo.measured_plan(0.1e-9, 0.01e-12, LIMITS, (30e-12, 50e-12), (20e-12, 40e-12))


def transients(text):
    """The lines of each transient of a three-state block, up to its destroy."""
    found, lines = [], []
    for line in text.splitlines()[2:]:
        lines.append(line)
        if line == "destroy all":
            found.append(lines)
            lines = []
    assert lines == []
    return found


def test_three_state_enable_block():
    plan = three_state_plan()
    t = spice.format_time
    text = spice.three_state_block(4, plan, ENABLE, EBUF_INPUTS, VDD, LIMITS, ("Z",))
    assert text.splitlines()[:2] == ["* point 4: Z_TE_B_enable slew 0.1 ns load 0.01 pF, one transient an output edge",
                                     "alter c_z = 10.000000f"]
    windows = (plan["t_second"] - plan["t0"], plan["tstop"] - plan["t_second"])
    assert [t(window) for window in windows] == ["290.0000p", "260.0000p"]
    first, second = transients(text)
    for number, lines, edge, level, hold, window in ((1, first, "rise", 1.8, 0.0, windows[0]),
                                                     (2, second, "fall", 0.0, 1.8, windows[1])):
        assert lines == [
            f"alter @v_te_b[pulse] = [ 1.8 0 {t(plan['t0'])} {t(plan['ramp'])} {t(plan['ramp'])} 1 2 ]",
            f"alter @v_a[pulse] = {spice.constant_pulse(level)}",
            "alter @v_holdon_z[pulse] = [ 1 0 0 1p 1p 1 2 ]",
            f"alter @v_hold_z[pulse] = {spice.constant_pulse(hold)}",
            "alter v_pull_z dc = 0",
            f"alter r_pull_z = {spice.PULL_OFF:g}",
            f"tran {t(plan['tmax'])} {t(plan['t0'] + window)} 0 {t(plan['tmax'])}",
            f"meas tran b{number}_4 find v(z) at={t(plan['t0'])}",
            f"meas tran d{number}_4 trig v(te_b) val=0.9 fall=1 targ v(z) val=0.9 {edge}=1",
            f"meas tran s{number}_4 trig v(z) val={0.36 if edge == 'rise' else 1.44:g} {edge}=1 "
            f"targ v(z) val={1.44 if edge == 'rise' else 0.36:g} {edge}=1",
            f"meas tran v{number}_4 find v(z) at={t(plan['t0'] + window - plan['tmax'])}",
            "destroy all"]
        progress(f"enable {edge}: TE_B falls, A={int(bool(level))}, Z held at {hold:g} V until time zero, "
                 f"stop at {t(plan['t0'] + window)}")


def test_three_state_disable_block():
    plan = three_state_plan()
    t = spice.format_time
    text = spice.three_state_block(5, plan, DISABLE, EBUF_INPUTS, VDD, LIMITS, ("Z",))
    assert text.splitlines()[0] == "* point 5: Z_TE_B_disable slew 0.1 ns load 0.01 pF, one transient an output edge"
    assert spice.DISABLE_SHARE * VDD == pytest.approx(0.18, rel=1e-12)
    assert f"{spice.PULL_RESISTANCE:g}" == "20000"
    windows = (plan["t_second"] - plan["t0"], plan["tstop"] - plan["t_second"])
    first, second = transients(text)
    for number, lines, edge, level, pull, sign, window in ((1, first, "rise", 0.0, 1.8, "+", windows[0]),
                                                           (2, second, "fall", 1.8, 0.0, "-", windows[1])):
        assert lines[:7] == [
            f"alter @v_te_b[pulse] = [ 0 1.8 {t(plan['t0'])} {t(plan['ramp'])} {t(plan['ramp'])} 1 2 ]",
            f"alter @v_a[pulse] = {spice.constant_pulse(level)}",
            f"alter @v_holdon_z[pulse] = {spice.constant_pulse(0.0)}",
            f"alter @v_hold_z[pulse] = {spice.constant_pulse(level)}",
            f"alter v_pull_z dc = {pull:g}",
            f"alter r_pull_z = {spice.PULL_RESISTANCE:g}",
            f"tran {t(plan['tmax'])} {t(plan['t0'] + window)} 0 {t(plan['tmax'])}"]
        assert lines[7:] == [
            f"meas tran b{number}_5 find v(z) at={t(plan['t0'])}",
            f"let t{number}_5 = b{number}_5 {sign} {spice.DISABLE_SHARE * VDD:g}",
            f"meas tran d{number}_5 trig v(te_b) val=0.9 rise=1 targ v(z) val=$&t{number}_5 {edge}=1",
            f"meas tran s{number}_5 trig v(z) val={0.36 if edge == 'rise' else 1.44:g} {edge}=1 "
            f"targ v(z) val={1.44 if edge == 'rise' else 0.36:g} {edge}=1",
            f"meas tran v{number}_5 find v(z) at={t(plan['t0'] + window - plan['tmax'])}",
            "destroy all"]
        progress(f"disable {edge}: driven to {level:g} V, pulled to {pull:g} V through 20 kOhm, target b {sign} 0.18 V, "
                 f"slew from {0.36 if edge == 'rise' else 1.44:g} V to {1.44 if edge == 'rise' else 0.36:g} V")


def test_three_state_block_idles_other_outputs():
    plan = three_state_plan()
    for arc in (ENABLE, DISABLE):
        for lines in transients(spice.three_state_block(0, plan, arc, EBUF_INPUTS, VDD, LIMITS, ("Z", "Q"))):
            assert f"alter @v_holdon_q[pulse] = {spice.constant_pulse(0.0)}" in lines
            assert f"alter r_pull_q = {spice.PULL_OFF:g}" in lines
            assert sum(line.startswith(("alter @v_holdon_z", "alter r_pull_z")) for line in lines) == 2
    progress("a second three-state output Q is idle in every transient of Z's points")


@pytest.mark.parametrize("limits", [None, {"lower": 0.2, "upper": 0.8, "output": 0.5, "derate": 1.0}])
def test_three_state_block_without_thresholds_raises(limits):
    with pytest.raises(spice.SpiceError, match="point 0 of Z_TE_B_disable has no .*threshold from the kit header"):
        spice.three_state_block(0, three_state_plan(), DISABLE, EBUF_INPUTS, VDD, limits, ("Z",))
    progress(f"thresholds {limits} raise")


def test_three_state_block_impossible_plan_raises():
    plan = dict(three_state_plan())
    plan["tstop"] = plan["t_second"] + plan["ramp"]
    with pytest.raises(spice.SpiceError, match="impossible time plan"):
        spice.three_state_block(0, plan, ENABLE, EBUF_INPUTS, VDD, LIMITS, ("Z",))
    progress("a second window no longer than the ramp raises")


def test_combinational_point_idles_three_state_output():
    plan = montecarlo.probe_plan(0.1e-9, 0.01e-12, LIMITS)
    lines = spice.point_block(2, plan, COMBINED, EBUF_INPUTS, VDD, LIMITS, three_state_outputs=("Z",)).splitlines()
    assert lines[1:5] == [f"alter @v_a[pulse] = [ 0 1.8 {spice.format_time(plan['t0'])} {spice.format_time(plan['ramp'])} "
                          f"{spice.format_time(plan['ramp'])} {spice.format_time(plan['t_second'] - plan['t0'] - plan['ramp'])} 1 ]",
                          f"alter @v_te_b[pulse] = {spice.constant_pulse(0.0)}",
                          "alter @v_holdon_z[pulse] = [ 0 0 0 1p 1p 1 2 ]",
                          "alter r_pull_z = 1e+12"]
    assert "meas tran d1_2 trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1" in lines
    assert not any("v_hold_z" in line or "v_pull_z" in line for line in lines)
    progress("A to Z with TE_B low opens Z's hold switch and turns its pull off")


def test_input_charge_block():
    plan = montecarlo.probe_plan(0.1e-9, 0.01e-12, LIMITS)
    t = spice.format_time
    text = spice.point_block(7, plan, TE_B_CHARGE, EBUF_INPUTS, VDD, LIMITS, True, ("Z",))
    assert text == spice.charge_block(7, plan, TE_B_CHARGE, EBUF_INPUTS, VDD, ("Z",))
    assert text.splitlines() == [
        "* point 7: TE_B_charge, charge of te_b over a rising and a falling ramp of 0.1 ns, load 0.01 pF",
        f"alter @v_a[pulse] = {spice.constant_pulse(1.8)}",
        f"alter @v_holdon_z[pulse] = {spice.constant_pulse(0.0)}",
        f"alter r_pull_z = {spice.PULL_OFF:g}",
        f"alter @v_te_b[pulse] = [ 0 1.8 {t(plan['t0'])} {t(plan['ramp'])} {t(plan['ramp'])} "
        f"{t(plan['t_second'] - plan['t0'] - plan['ramp'])} 1 ]",
        "alter c_z = 10.000000f",
        f"tran {t(plan['tmax'])} {t(plan['tstop'])} 0 {t(plan['tmax'])}",
        f"meas tran q1_7 integ i(v_te_b) from={t(plan['t0'])} to={t(plan['t_second'])}",
        f"meas tran q2_7 integ i(v_te_b) from={t(plan['t_second'])} to={t(plan['tstop'])}",
        "destroy all"]
    progress("TE_B ramps up and down with A high and Z idle, its source's charge integrated over each ramp")


def test_output_charge_block():
    plan = montecarlo.probe_plan(0.1e-9, 0.0, LIMITS)
    t = spice.format_time
    text = spice.point_block(8, plan, Z_OFF, EBUF_INPUTS, VDD, LIMITS, True, ("Z",))
    assert text == spice.charge_block(8, plan, Z_OFF, EBUF_INPUTS, VDD, ("Z",))
    assert text.splitlines() == [
        "* point 8: Z_off, charge of z with its driver off over a rising and a falling ramp of 0.1 ns",
        f"alter @v_a[pulse] = {spice.constant_pulse(0.0)}",
        f"alter @v_te_b[pulse] = {spice.constant_pulse(1.8)}",
        "alter c_z = 0",
        f"alter r_pull_z = {spice.PULL_OFF:g}",
        "alter @v_holdon_z[pulse] = [ 1 1 0 1p 1p 1 2 ]",
        f"alter @v_hold_z[pulse] = [ 0 1.8 {t(plan['t0'])} {t(plan['ramp'])} {t(plan['ramp'])} "
        f"{t(plan['t_second'] - plan['t0'] - plan['ramp'])} 1 ]",
        f"tran {t(plan['tmax'])} {t(plan['tstop'])} 0 {t(plan['tmax'])}",
        f"meas tran q1_8 integ i(v_hold_z) from={t(plan['t0'])} to={t(plan['t_second'])}",
        f"meas tran q2_8 integ i(v_hold_z) from={t(plan['t_second'])} to={t(plan['tstop'])}",
        "destroy all"]
    progress("Z ramps through its closed hold switch with TE_B high, no load and the pull off")


@pytest.mark.parametrize("probe, missing", [
    (dataclasses.replace(TE_B_CHARGE, side=()), "A"),
    (dataclasses.replace(Z_OFF, side=(("A", False),)), "TE_B"),
    (dataclasses.replace(Z_OFF, side=()), "A, TE_B"),
])
def test_charge_point_without_side_level_raises(probe, missing):
    plan = montecarlo.probe_plan(0.1e-9, 0.01e-12, LIMITS)
    with pytest.raises(spice.SpiceError, match=f"point 3 of {probe.name} sets no level for {missing}$"):
        spice.charge_block(3, plan, probe, EBUF_INPUTS, VDD, ("Z",))
    progress(f"{probe.name} without a level for {missing}: raises")


def test_characterisation_deck_places_hold_and_pull():
    plan = three_state_plan()
    order = [(COMBINED, plan), (ENABLE, plan), (DISABLE, plan)]
    ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    deck = spice.characterisation_deck("case_ebuf", ports, "case_ebuf.sp", order, EBUF_INPUTS, ["Z"], "probe",
                                       thresholds=LIMITS, three_state_outputs=["Z"])
    lines = deck.splitlines()
    for line in [spice.HOLD_MODEL] + spice.three_state_elements("Z"):
        assert lines.count(line) == 1, line
    assert "S_hold_z z hold_z holdon_z 0 futlib_hold" in lines and "R_pull_z z pull_z 1e+12" in lines
    assert next(line for line in lines if line.startswith("save ")).endswith(" v_hold_z#branch")
    plain = spice.characterisation_deck("case_ebuf", ports, "case_ebuf.sp", order[:1], EBUF_INPUTS, ["Z"], "probe",
                                        thresholds=LIMITS)
    assert "futlib_hold" not in plain and "pull_z" not in plain
    progress("a deck with three-state output Z holds its switch model, hold switch and pull resistor once")


def test_grid_points_add_charge_points():
    for arc_list in ([COMBINED, ENABLE, DISABLE], [ENABLE, DISABLE, COMBINED]):
        assert montecarlo.capacitance_points(arc_list) == {"A": ("Z_A_TE_B0", 1, 1)}
        points, charge = montecarlo.grid_points(arc_list)
        assert len(points) == 3 * 9 + 2
        assert charge == {"Z_A_TE_B0/1/1", "TE_B_charge/0/0", "Z_off/0/0"}
        extra = {key: (probe, slew, load) for probe, key, slew, load in points[-2:]}
        assert extra == {"TE_B_charge/0/0": (TE_B_CHARGE, 0.1 * 1e-9, 0.01 * 1e-12),
                         "Z_off/0/0": (Z_OFF, 0.1 * 1e-9, 0.0)}
    assert montecarlo.grid_points([COMBINED])[1] == {"Z_A_TE_B0/1/1"}
    progress("three-state arcs add TE_B_charge and Z_off after every arc point, in either arc order")


# Made-up ngspice output of three-state points
THREE_STATE_ORDER = [(ENABLE, {}), (DISABLE, {}), (TE_B_CHARGE, {}), (Z_OFF, {})]
THREE_STATE_KEYS = ["Z_TE_B_enable/0/0", "Z_TE_B_disable/0/0", "TE_B_charge/0/0", "Z_off/0/0"]
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def three_state_text():
    return (CASES / "three_state.out").read_text()


def parse_three_state(text):
    return montecarlo.parse_points(spice.Run(DECK, text), THREE_STATE_ORDER, THREE_STATE_KEYS, {2, 3}, LIMITS, VDD)


def set_level(text, name, level):
    text, count = re.subn(rf"^{name}\s+=.*$", f"{name}                =  {level:e}", text, flags=re.M)
    assert count == 1
    return text


def failed_edge(text, index, edge, before, settled):
    """The output with one three-state edge's measurements failed and its levels at t0 and at the end replaced."""
    for kind in ("d", "s"):
        name = f"{kind}{edge}_{index}"
        failure = (f"Error: measure  {name}  targ(TARG) : out of interval\n"
                   f" meas tran {name} trig v(te_b) val=0.9 rise=1 targ v(z) val=0.9 rise=1 failed!")
        text, count = re.subn(rf"^{name}\s+=.*$", failure, text, flags=re.M)
        assert count == 1
    return set_level(set_level(text, f"b{edge}_{index}", before), f"v{edge}_{index}", settled)


def test_parse_three_state_values():
    points, non_switching = parse_three_state(three_state_text())
    progress(f"parsed {len(points)} three-state and charge points, {len(non_switching)} non-switching")
    assert non_switching == []
    assert points["Z_TE_B_enable/0/0"] == {"cell_rise": 6.104262e-11, "rise_transition": 3.215903e-11,
                                           "cell_fall": 5.408831e-11, "fall_transition": 2.817422e-11}
    assert points["Z_TE_B_disable/0/0"] == {"cell_rise": 9.803115e-11, "rise_transition": 3.884172e-10,
                                            "cell_fall": 8.712408e-11, "fall_transition": 3.702915e-10}
    assert points["TE_B_charge/0/0"] == {"charge": {"rise": 1.31074e-14, "fall": 1.22305e-14}}
    assert points["Z_off/0/0"] == {"charge": {"rise": 9.41552e-15, "fall": 9.10318e-15}}


# Index, edge, output edge, level at t0, settled level and whether it crossed. A disable edge's target is 0.18 V
# from its level at t0, and an enable edge's is 0.9 V.
THREE_STATE_SETTLED = [
    (1, 1, "rise", 0.0, 0.1799, False), (1, 1, "rise", 0.0, 0.1801, True),
    (1, 1, "rise", 0.05, 0.2299, False), (1, 1, "rise", 0.05, 0.2301, True), (1, 1, "rise", 0.0, -0.3, False),
    (1, 2, "fall", 1.8, 1.6201, False), (1, 2, "fall", 1.8, 1.6199, True),
    (1, 2, "fall", 1.75, 1.5701, False), (1, 2, "fall", 1.75, 1.5699, True),
    (0, 1, "rise", 0.0, 0.8999, False), (0, 1, "rise", 0.0, 0.9001, True),
    (0, 1, "rise", 0.8999, 1.8, True), (0, 1, "rise", 0.9001, 1.8, False),
    (0, 2, "fall", 1.8, 0.9001, False), (0, 2, "fall", 1.8, 0.8999, True),
    (0, 2, "fall", 0.9001, 0.0, True), (0, 2, "fall", 0.8999, 0.0, False),
]


@pytest.mark.parametrize("index, edge, output_edge, before, settled, crossed", THREE_STATE_SETTLED)
def test_failed_three_state_measurement(index, edge, output_edge, before, settled, crossed):
    text = failed_edge(three_state_text(), index, edge, before, settled)
    key = THREE_STATE_KEYS[index]
    if crossed:
        with pytest.raises(CharacteriseError, match=re.escape(f"{DECK}: {key.split('/')[0]} point {key} crossed but was not measured")):
            parse_three_state(text)
        progress(f"{key} {output_edge} from {before} V settled at {settled} V: crossed, raises")
        return
    points, non_switching = parse_three_state(text)
    progress(f"{key} {output_edge} from {before} V settled at {settled} V: non-switching {non_switching}")
    assert non_switching == [f"{key}/{output_edge}"]
    assert set(points[key]) == set(EDGE_TABLES["fall" if output_edge == "rise" else "rise"])


def failed_slew(text, index, edge, settled):
    """The output with one three-state edge's slew failed, its delay kept and its settled level replaced."""
    name = f"s{edge}_{index}"
    failure = (f"Error: measure  {name}  targ(TARG) : out of interval\n"
               f" meas tran {name} trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1 failed!")
    text, count = re.subn(rf"^{name}\s+=.*$", failure, text, flags=re.M)
    assert count == 1
    return set_level(text, f"v{edge}_{index}", settled)


# Index, edge, output edge, settled level and whether it crossed. The disable edges start at 3.5 mV and 1.7962 V,
# so their targets are 0.1835 V and 1.6162 V; an enable edge's is 0.9 V.
FAILED_SLEWS = [
    (1, 1, "rise", 0.1836, True), (1, 1, "rise", 0.1834, False), (1, 1, "rise", 1.2, True),
    (1, 2, "fall", 1.6161, True), (1, 2, "fall", 1.6163, False), (1, 2, "fall", 0.6, True),
    (0, 1, "rise", 0.9001, True), (0, 1, "rise", 0.8999, False),
]


@pytest.mark.parametrize("index, edge, output_edge, settled, crossed", FAILED_SLEWS)
def test_failed_three_state_slew(index, edge, output_edge, settled, crossed):
    text = failed_slew(three_state_text(), index, edge, settled)
    key = THREE_STATE_KEYS[index]
    if crossed:
        with pytest.raises(CharacteriseError, match=re.escape(f"{DECK}: {key.split('/')[0]} point {key} crossed but was not measured")):
            parse_three_state(text)
        progress(f"{key} {output_edge} slew failed, settled at {settled} V: crossed, raises")
        return
    points, non_switching = parse_three_state(text)
    progress(f"{key} {output_edge} slew failed, settled at {settled} V: non-switching {non_switching}")
    assert non_switching == [f"{key}/{output_edge}"]
    assert set(points[key]) == set(EDGE_TABLES["fall" if output_edge == "rise" else "rise"])


@pytest.mark.parametrize("index, edge, name", [(1, 1, "b1_1"), (1, 2, "v2_1"), (0, 2, "b2_0"), (0, 1, "v1_0")])
def test_failed_three_state_measurement_without_level_raises(index, edge, name):
    text = without(failed_edge(three_state_text(), index, edge, 0.0, 0.0), name)
    with pytest.raises(spice.SpiceError, match=f"measurement {name} missing in {re.escape(str(DECK))}"):
        parse_three_state(text)
    progress(f"a failed edge without {name}: raises")


@pytest.mark.parametrize("name", ["d1_1", "d2_1", "s1_1", "s2_1", "s1_0", "q2_3", "q1_2"])
def test_three_state_missing_value_raises(name):
    with pytest.raises(spice.SpiceError, match=name):
        parse_three_state(without(three_state_text(), name))


# Fresh disable edges (s) as the pull resistor gives them, each of the four apart so a swapped table shows;
# the 0.1 ns slew is a full ramp of 166.7 ps
DISABLE_ENTRY = {"cell_rise": 98e-12, "rise_transition": 390e-12, "cell_fall": 87e-12, "fall_transition": 370e-12}


@pytest.mark.parametrize("swapped", [False, True])
def test_disable_plan_uses_measured_transitions(swapped):
    slew, load, key = 0.1e-9, 0.01e-12, "Z_TE_B_disable/1/1"
    entry = dict(DISABLE_ENTRY)
    if swapped:
        entry = {"cell_rise": entry["cell_fall"], "rise_transition": entry["fall_transition"],
                 "cell_fall": entry["cell_rise"], "fall_transition": entry["rise_transition"]}
    probe = {"cell": "case_ebuf", "label": "probe", "non_switching": [], "points": {key: entry}}
    plan = montecarlo.plans_from_probe([(DISABLE, key, slew, load)], probe, LIMITS)[key]

    # Work the windows by hand: half the ramp, the delay and one transition each, stretched by 1.5
    half_ramp = slew / 0.6 / 2
    first = 1.5 * (half_ramp + entry["cell_rise"] + entry["rise_transition"])
    second = 1.5 * (half_ramp + entry["cell_fall"] + entry["fall_transition"])
    progress(f"disable {'swapped ' if swapped else ''}edges: windows {(plan['t_second'] - plan['t0']) * 1e12:.2f} and "
             f"{(plan['tstop'] - plan['t_second']) * 1e12:.2f} ps, by hand {first * 1e12:.2f} and {second * 1e12:.2f} ps")
    assert plan["t_second"] - plan["t0"] == pytest.approx(first, rel=1e-12)
    assert plan["tstop"] - plan["t_second"] == pytest.approx(second, rel=1e-12)
    # The step follows the first tenth of the swing, DISABLE_STEP_SHARE of the smaller slew
    assert plan["tmax"] == pytest.approx(montecarlo.STEP_FRACTION * montecarlo.DISABLE_STEP_SHARE * 370e-12, rel=1e-12)
    spice.three_state_block(0, plan, DISABLE, EBUF_INPUTS, VDD, LIMITS, ("Z",))


@pytest.mark.parametrize("missing", ["rise_transition", "fall_transition"])
def test_disable_probe_without_transition_raises(missing):
    entry = {name: value for name, value in DISABLE_ENTRY.items() if name != missing}
    probe = {"cell": "case_ebuf", "label": "probe", "non_switching": [], "points": {"Z_TE_B_disable/1/1": entry}}
    with pytest.raises(KeyError, match=missing):
        montecarlo.plans_from_probe([(DISABLE, "Z_TE_B_disable/1/1", 0.1e-9, 0.01e-12)], probe, LIMITS)
    progress(f"a disable probe entry without {missing}: raises")


def test_plans_of_enable_and_charge_points():
    slew, load = 0.1e-9, 0.01e-12
    enable_entry = {"cell_rise": 60e-12, "rise_transition": 30e-12, "cell_fall": 50e-12, "fall_transition": 25e-12}
    probe = {"cell": "case_ebuf", "label": "probe", "non_switching": [], "points": {"Z_TE_B_enable/1/1": enable_entry}}
    points = [(ENABLE, "Z_TE_B_enable/1/1", slew, load), (TE_B_CHARGE, "TE_B_charge/0/0", slew, load),
              (Z_OFF, "Z_off/0/0", slew, 0.0)]
    plans = montecarlo.plans_from_probe(points, probe, LIMITS, {"TE_B_charge/0/0", "Z_off/0/0"})
    plan = plans["Z_TE_B_enable/1/1"]
    assert plan == montecarlo.measured_plan(slew, load, LIMITS, (60e-12, 50e-12), (30e-12, 25e-12), separate=True)
    assert (plan["t_second"] - plan["t0"], plan["tstop"] - plan["t_second"]) == \
        (pytest.approx(1.5 * (slew / 1.2 + 90e-12), rel=1e-12), pytest.approx(1.5 * (slew / 1.2 + 75e-12), rel=1e-12))
    assert plans["TE_B_charge/0/0"] == montecarlo.probe_plan(slew, load, LIMITS)
    assert plans["Z_off/0/0"] == montecarlo.probe_plan(slew, 0.0, LIMITS)
    progress("an enable point plans on its measured transitions with one transition of tail on each edge, "
             "a charge point takes the probe's windows")


# Runs on the real clkinv_8 extraction

@pytest.fixture(scope="module")
def clkinv(tmp_path_factory):
    root = tmp_path_factory.mktemp("montecarlo")
    progress(f"extracting {CLKINV} and reading kit facts")
    netlist = extract.extract_cell(CLKINV, root / "tt", root / "extract")
    kit.write_kit(root / "kit", [CLKINV])
    cell = json.loads((root / "kit" / "cells" / f"{CLKINV}.json").read_text())
    header = json.loads((root / "kit" / "header.json").read_text())
    full = arcs.combinational_arcs(cell)[0]
    arc = dataclasses.replace(full, slews=full.slews[1:2], loads=full.loads[1:3])
    points, charge = montecarlo.grid_points([arc])
    return {"root": root, "netlist": netlist, "cell": cell, "limits": montecarlo.thresholds(header),
            "points": points, "charge": charge}


def characterise(clkinv, netlist, run_dir):
    return montecarlo.characterise(clkinv["cell"], netlist, run_dir, clkinv["points"], clkinv["limits"],
                                   charge=clkinv["charge"], label="probe")


@pytest.fixture(scope="module")
def first_run(clkinv):
    netlist = clkinv["root"] / "resume" / f"{CLKINV}.sp"
    netlist.parent.mkdir()
    netlist.write_text(clkinv["netlist"].read_text())
    run_dir = clkinv["root"] / "resume" / "run"
    result = characterise(clkinv, netlist, run_dir)
    progress(f"1 x 2 grid: {result['transients']} transients in {result['wall_seconds']:.2f} s")
    return {"netlist": netlist, "run": run_dir, "result": result}


def test_characterise_result(first_run):
    result = first_run["result"]
    assert result["status"] == "ok" and result["non_switching"] == []
    assert sorted(result["points"]) == ["Y_A/0/0", "Y_A/0/1"]
    for key, entry in result["points"].items():
        progress(f"{key}: rise {entry['cell_rise'] * 1e12:.2f} ps, fall {entry['cell_fall'] * 1e12:.2f} ps")
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert 1e-12 < entry[table] < 1e-9, f"{key} {table} = {entry[table]}"
    # A heavier load is slower on both edges
    light, heavy = result["points"]["Y_A/0/0"], result["points"]["Y_A/0/1"]
    assert heavy["cell_rise"] > light["cell_rise"] and heavy["cell_fall"] > light["cell_fall"]
    assert heavy["charge"]["rise"] > 0 and heavy["charge"]["fall"] > 0
    assert json.loads((first_run["run"] / "result.json").read_text()) == result


def test_settled_levels_measured_at_every_point(first_run):
    output = (first_run["run"] / "deck.out").read_text()
    run = spice.Run(first_run["run"] / "deck.sp", output)
    levels = [f"v{edge}_{index}" for index in range(2) for edge in (0, 1, 2)]
    lost = sorted(name for name in levels if name in run.failed or name not in run.values)
    progress(f"settled levels not measured: {lost}")
    assert lost == [], "a non-switching edge at these points could not be told from a crossed one"


def test_characterise_resumes(first_run, clkinv, monkeypatch):
    result_path = first_run["run"] / "result.json"
    before = result_path.stat().st_mtime_ns

    def no_run(*arguments, **options):
        raise AssertionError("a stored result was simulated again")

    monkeypatch.setattr(spice, "run", no_run)
    again = characterise(clkinv, first_run["netlist"], first_run["run"])
    progress("second call reused the stored result")
    assert again == first_run["result"]
    assert result_path.stat().st_mtime_ns == before


def counted_runs(monkeypatch):
    calls = []
    real_run = spice.run

    def counted(*arguments, **options):
        calls.append(arguments[0])
        return real_run(*arguments, **options)

    monkeypatch.setattr(spice, "run", counted)
    return calls


def test_changed_netlist_reruns(first_run, clkinv, monkeypatch):
    netlist = first_run["netlist"]
    netlist.write_text(netlist.read_text() + "* comment added to change the netlist text\n")
    calls = counted_runs(monkeypatch)
    rerun = characterise(clkinv, netlist, first_run["run"])
    progress(f"changed netlist: {len(calls)} deck run")
    assert len(calls) == 1
    assert rerun["deck_hash"] != first_run["result"]["deck_hash"]
    assert json.loads((first_run["run"] / "result.json").read_text())["deck_hash"] == rerun["deck_hash"]
    for key, entry in rerun["points"].items():
        assert entry["cell_rise"] == pytest.approx(first_run["result"]["points"][key]["cell_rise"], rel=1e-6)


def stored_copy(first_run, clkinv, name):
    run_dir = clkinv["root"] / name
    run_dir.mkdir()
    characterise(clkinv, first_run["netlist"], run_dir)
    return run_dir


def test_truncated_stored_result_named_and_rerun(first_run, clkinv, monkeypatch, capsys):
    run_dir = stored_copy(first_run, clkinv, "truncated_result")
    path = run_dir / "result.json"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    calls = counted_runs(monkeypatch)
    again = characterise(clkinv, first_run["netlist"], run_dir)
    message = capsys.readouterr().out
    progress(f"truncated result: {len(calls)} deck run, message {message.strip()!r}")
    assert str(path) in message and "runs again" in message
    assert len(calls) == 1
    assert again["points"] == json.loads(path.read_text())["points"]


def test_edited_stored_result_rerun(first_run, clkinv, monkeypatch, capsys):
    run_dir = stored_copy(first_run, clkinv, "edited_result")
    path = run_dir / "result.json"
    stored = json.loads(path.read_text())
    stored["points"]["Y_A/0/0"]["cell_rise"] = 9.99e-9
    path.write_text(json.dumps(stored))
    calls = counted_runs(monkeypatch)
    again = characterise(clkinv, first_run["netlist"], run_dir)
    message = capsys.readouterr().out
    progress(f"edited result: {len(calls)} deck run, cell_rise {again['points']['Y_A/0/0']['cell_rise']:.4g} s")
    assert "does not match its own digest" in message and str(path) in message
    assert len(calls) == 1
    assert again["points"]["Y_A/0/0"]["cell_rise"] < 1e-9


@pytest.mark.parametrize("text", ['{"deck_hash": "', "[]", '{"points": {}}', ""])
def test_load_result_refuses_garbled(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=re.escape(str(path))):
        montecarlo.load_result(path)


def test_load_result_refuses_missing(tmp_path):
    with pytest.raises(CharacteriseError, match="result.json"):
        montecarlo.load_result(tmp_path / "result.json")


def garble(text, how):
    if how == "no ends":
        return text.replace(".ends", "")
    if how == "unknown model":
        return text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ", 1)
    if how == "not a netlist":
        return "this is not a netlist\n"
    raise ValueError(how)


@pytest.mark.parametrize("how", ["no ends", "unknown model", "not a netlist"])
def test_garbled_netlist_names_deck(clkinv, how):
    folder = clkinv["root"] / "garbled" / how.replace(" ", "_")
    folder.mkdir(parents=True)
    netlist = folder / f"{CLKINV}.sp"
    netlist.write_text(garble(clkinv["netlist"].read_text(), how))
    with pytest.raises(spice.SpiceError) as caught:
        characterise(clkinv, netlist, folder / "run")
    progress(f"{how}: {str(caught.value)[:100]}")
    assert str(folder / "run" / "deck.sp") in str(caught.value)
    assert not (folder / "run" / "result.json").exists()


def test_missing_netlist_raises(clkinv):
    with pytest.raises(FileNotFoundError):
        characterise(clkinv, clkinv["root"] / "none" / f"{CLKINV}.sp", clkinv["root"] / "none_run")


# Interrupted samples

POLL_SECONDS = 0.1


def poll(condition, polls):
    for _ in range(polls):
        if condition():
            return True
        time.sleep(POLL_SECONDS)
    return condition()


def made_up_shifts(netlist_path, rows):
    names = [device.name for device in netlist.parse(Path(netlist_path).read_text()).pmos]
    return [{name: 0.01 * (row + 1) + 0.002 * index for index, name in enumerate(names)} for row in range(rows)]


def start_samples(settings, folder):
    """The driver running run_samples through futlib's command line, in its own session."""
    folder.mkdir(parents=True, exist_ok=True)
    arguments = folder / "samples.pickle"
    arguments.write_bytes(pickle.dumps(settings))
    with open(folder / "driver.out", "w") as stdout, open(folder / "driver.err", "w") as stderr:
        return subprocess.Popen([sys.executable, str(DRIVER), "samples", str(folder / "build"), str(arguments)],
                                env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                                stdout=stdout, stderr=stderr, start_new_session=True)


def stored(run_dir):
    return sorted(path.parent.name for path in Path(run_dir).glob("s*/result.json"))


def test_interrupted_samples_resume(clkinv, tmp_path):
    shifts = made_up_shifts(clkinv["netlist"], 4)
    settings = {"cell_record": clkinv["cell"], "fresh_netlist": str(clkinv["netlist"]), "points": clkinv["points"],
                "limits": clkinv["limits"], "plans": None, "sample_shifts": shifts, "jobs": 1}
    run_dir = tmp_path / "interrupted"
    first = tmp_path / "first"
    driver = start_samples(dict(settings, run_dir=str(run_dir)), first)
    try:
        # Interrupt once the first sample is stored
        started = poll(lambda: (run_dir / "s000" / "result.json").is_file() or driver.poll() is not None, 1200)
        progress(f"first sample stored: {stored(run_dir)}")
        assert started and driver.poll() is None, "the first sample was not stored while the driver ran"
        os.killpg(driver.pid, signal.SIGINT)
        ended = poll(lambda: driver.poll() is not None, 100)
    finally:
        if driver.poll() is None:
            os.killpg(driver.pid, signal.SIGKILL)
        driver.wait()
    stderr = (first / "driver.err").read_text()
    progress(f"interrupted run: exit {driver.returncode}, {stored(run_dir)} stored, stderr {stderr!r}")
    assert ended and driver.returncode == 130
    assert "Traceback" not in stderr and len(stderr.splitlines()) == 1
    assert stderr.startswith("futlib: interrupted: ") and "of 4 samples" in stderr and "rerun" in stderr
    assert "s000" in stored(run_dir) and len(stored(run_dir)) < 4
    kept = (run_dir / "s000" / "result.json").stat().st_mtime_ns

    # Rerun to the end
    second = tmp_path / "second"
    driver = start_samples(dict(settings, run_dir=str(run_dir)), second)
    try:
        ended = poll(lambda: driver.poll() is not None, 3000)
    finally:
        if driver.poll() is None:
            os.killpg(driver.pid, signal.SIGKILL)
        driver.wait()
    progress(f"rerun: exit {driver.returncode}, {stored(run_dir)} stored")
    assert ended and driver.returncode == 0, (second / "driver.err").read_text()
    assert (run_dir / "s000" / "result.json").stat().st_mtime_ns == kept

    # Compare with a run that was never interrupted
    whole = montecarlo.run_samples(**dict(settings, run_dir=tmp_path / "whole"))
    for index, result in enumerate(whole):
        resumed = json.loads((run_dir / f"s{index:03d}" / "result.json").read_text())
        assert resumed["points"] == result["points"], f"sample {index} differs after the resume"
    progress(f"{len(whole)} resumed samples match the uninterrupted run")


@pytest.mark.parametrize("count, tail", [(4, ""), (5, " and 1 more")])
def test_not_switching_counts_only_entries_past_the_shown_four(count, tail):
    entries = [f"Y_A/{i}/3/rise" for i in range(count)]
    message = montecarlo.not_switching({"label": "sample 12", "cell": CLKINV, "non_switching": entries})
    progress(message)
    assert f"at {', '.join(entries[:4])}{tail} (arc/row/column/output edge)" in message
    assert ("more" in message) == (count > 4)
    assert all(entry not in message for entry in entries[4:])


def test_point_transients():
    # A three-state point runs a transient for each output edge, a combinational point one for both
    assert [montecarlo.point_transients(arc) for arc in (BUFFER, INVERTER, ENABLE, DISABLE)] == [1, 1, 2, 2]
    progress("transients a point: 1 for a buffer and an inverter, 2 for enable and disable")
