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
from futlib.arcs import Arc, SideState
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
def test_measured_plan_holds_edges(slew, delays, transitions, long_tail):
    plan = montecarlo.measured_plan(slew, 0.01e-12, LIMITS, delays, transitions, long_tail)
    assert_plan_holds_edges(plan)

    # Check that an edge 50% slower than the fresh one settles inside its window, because the level
    # at the window's end decides whether a failed measurement crossed
    tail = 4 if long_tail else 1
    first_settled = plan["t0"] + plan["ramp"] / 2 + 1.5 * (max(delays[0], 0) + 4 * transitions[0])
    second_settled = plan["t_second"] + plan["ramp"] / 2 + 1.5 * (max(delays[1], 0) + tail * transitions[1])
    assert first_settled < plan["t_second"]
    assert second_settled < plan["tstop"]
    assert plan["tmax"] <= montecarlo.STEP_FRACTION * min(transitions) * (1 + 1e-12)
    assert plan["tmax"] <= plan["ramp"] / montecarlo.RAMP_STEPS * (1 + 1e-12)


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
