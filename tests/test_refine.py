"""Grid refinement tests"""

import json
import math
from pathlib import Path

import pytest

from futlib import refine, workers
from futlib.arcs import Arc, SideState
from futlib.montecarlo import CharacteriseError

CASES = Path(__file__).parent / "cases" / "refine"
PS = 1e-12
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def progress(message):
    print(f"[refine] {message}")


@pytest.fixture(scope="module")
def case():
    return json.loads((CASES / "bilinear_3x3.json").read_text())


def make_arc(case, pin="A"):
    return Arc("case_nand2", "Y", SideState(pin, "negative_unate", ()), "combinational",
               tuple(case["slews"]), tuple(case["loads"]))


def bilinear(coefficients, slew, load):
    a, b, c, d = coefficients
    return (a + b * slew + c * load + d * slew * load) * PS


def measured(case, arcs, small=False):
    """Every evaluation point of the arcs, valued exactly on each table's bilinear surface."""
    values = {}
    slews = case["slews"] + refine.midpoints(case["slews"])
    loads = case["loads"] + refine.midpoints(case["loads"])
    for arc in arcs:
        for slew in slews:
            for load in loads:
                values[refine.point_key(arc, slew * 1e-9, load * 1e-12)] = {
                    table: bilinear(case["small"] if small else case["tables"][table], slew, load) for table in TABLES}
    return values


def place(case, kind, first, second):
    """Slew and load (ns, pF) of a slew midpoint, a load midpoint or a centre."""
    slews, loads = case["slews"], case["loads"]
    slew_mids, load_mids = refine.midpoints(slews), refine.midpoints(loads)
    if kind == "slew":
        return slew_mids[first], loads[second]
    if kind == "load":
        return slews[first], load_mids[second]
    return slew_mids[first], load_mids[second]


def move(values, arc, slew, load, table, relative=None, absolute=None, sign=1):
    """Set one entry off its bilinear value, by a relative miss of the new value or by an absolute amount."""
    entry = values[refine.point_key(arc, slew * 1e-9, load * 1e-12)]
    exact = entry[table]
    if relative is not None:
        entry[table] = exact / (1 - relative) if sign > 0 else exact / (1 + relative)
    else:
        entry[table] = exact + sign * absolute
    return exact, entry[table]


def marked(result):
    _, slew_ratios, _, load_ratios, _ = result
    return [index for index, ratio in enumerate(slew_ratios) if ratio > 1], [index for index, ratio in enumerate(load_ratios) if ratio > 1]


# Midpoints and the bound

def test_midpoints():
    assert refine.midpoints([0.01, 0.03, 1.5]) == pytest.approx([0.02, 0.765], rel=1e-15)
    assert refine.midpoints([2.0]) == []
    assert refine.midpoints([]) == []


@pytest.mark.parametrize("simulated", [100 * PS, -100 * PS])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("offset, miss", [(3.003 * PS, True), (2.997 * PS, False)])
def test_misses_relative_bound(simulated, side, offset, miss):
    assert refine.misses(simulated, simulated + side * offset) is miss


@pytest.mark.parametrize("simulated", [10 * PS, -10 * PS, 39 * PS])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("offset, miss", [(1.2012 * PS, True), (1.1988 * PS, False)])
def test_misses_absolute_bound(simulated, side, offset, miss):
    assert refine.misses(simulated, simulated + side * offset) is miss


def test_evaluation_points(case):
    arc = make_arc(case)
    points = refine.evaluation_points([arc], case["slews"], case["loads"])
    keys = {key for _, key, _, _ in points}
    assert len(points) == len(keys) == 25
    assert keys == set(measured(case, [arc]))


# Interval errors

def test_corners_all_differ(case):
    for table, coefficients in list(case["tables"].items()) + [("small", case["small"])]:
        corners = [bilinear(coefficients, slew, load) for slew in case["slews"] for load in case["loads"]]
        assert len(set(corners)) == 9, table


def test_exact_bilinear_marks_nothing(case):
    arc = make_arc(case)
    result = refine.interval_errors([arc], case["slews"], case["loads"], measured(case, [arc]))
    assert marked(result) == ([], [])
    assert max(result[0] + result[2]) < 1e-12


# Kind, first and second index of the moved point, and the intervals it must mark
MOVES = [
    ("slew", 0, 0, [0], []), ("slew", 1, 2, [1], []), ("slew", 1, 1, [1], []),
    ("load", 2, 0, [], [0]), ("load", 0, 1, [], [1]), ("load", 1, 1, [], [1]),
    ("centre", 0, 1, [0], [1]), ("centre", 1, 0, [1], [0]), ("centre", 1, 1, [1], [1]),
]


@pytest.mark.parametrize("kind, first, second, slews_marked, loads_marked", MOVES)
@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_miss_marks_its_intervals(case, kind, first, second, slews_marked, loads_marked, table, sign):
    arc = make_arc(case)
    slew, load = place(case, kind, first, second)
    values = measured(case, [arc])
    exact, moved = move(values, arc, slew, load, table, relative=0.0301, sign=sign)
    result = refine.interval_errors([arc], case["slews"], case["loads"], values)
    assert marked(result) == (slews_marked, loads_marked)
    assert max(result[0] + result[2]) == pytest.approx(0.0301, rel=1e-9)
    assert max(result[1] + result[3]) == pytest.approx(0.0301 / 0.03, rel=1e-9)
    worst = max(result[4], key=lambda item: item[0])
    assert worst[1:6] == (True, arc.name, table, slew, load)
    assert worst[6] == pytest.approx(0.0301 / 0.03, rel=1e-9)
    if sign > 0 and table == "cell_rise":
        progress(f"{kind} at {slew:g} ns, {load:g} pF: {exact / PS:.3f} ps moved to {moved / PS:.3f} ps, "
                 f"marks slew {slews_marked} load {loads_marked}")


@pytest.mark.parametrize("kind, first, second, slews_marked, loads_marked", MOVES)
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_miss_inside_bound_marks_nothing(case, kind, first, second, slews_marked, loads_marked, sign):
    arc = make_arc(case)
    slew, load = place(case, kind, first, second)
    values = measured(case, [arc])
    move(values, arc, slew, load, "fall_transition", relative=0.0299, sign=sign)
    result = refine.interval_errors([arc], case["slews"], case["loads"], values)
    assert marked(result) == ([], [])
    assert max(result[0] + result[2]) == pytest.approx(0.0299, rel=1e-9)


@pytest.mark.parametrize("kind, first, second, slews_marked, loads_marked", MOVES[::3] + MOVES[8:])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, miss", [(1.25 * PS, True), (1.15 * PS, False)])
def test_absolute_bound_on_small_values(case, kind, first, second, slews_marked, loads_marked, sign, offset, miss):
    arc = make_arc(case)
    slew, load = place(case, kind, first, second)
    values = measured(case, [arc], small=True)
    exact, moved = move(values, arc, slew, load, "cell_fall", absolute=offset, sign=sign)
    assert abs(moved - exact) > 0.03 * abs(moved)
    result = refine.interval_errors([arc], case["slews"], case["loads"], values)
    assert marked(result) == ((slews_marked, loads_marked) if miss else ([], []))


def test_second_arc_marks_the_shared_grid(case):
    arcs = [make_arc(case, "A"), make_arc(case, "B")]
    values = measured(case, arcs)
    slew, load = place(case, "centre", 1, 1)
    move(values, arcs[1], slew, load, "cell_rise", relative=0.05)
    move(values, arcs[0], *place(case, "slew", 0, 0), "cell_rise", relative=0.01)
    result = refine.interval_errors(arcs, case["slews"], case["loads"], values)
    assert marked(result) == ([1], [1])
    assert result[0][0] == pytest.approx(0.01, rel=1e-9)
    assert result[0][1] == pytest.approx(0.05, rel=1e-9)
    assert max(result[4], key=lambda item: item[0])[2] == "Y_B"


def test_missing_table_raises(case):
    arc = make_arc(case)
    values = measured(case, [arc])
    slew, load = place(case, "centre", 1, 0)
    del values[refine.point_key(arc, slew * 1e-9, load * 1e-12)]["rise_transition"]
    with pytest.raises(CharacteriseError, match="has no rise_transition"):
        refine.interval_errors([arc], case["slews"], case["loads"], values)


def test_missing_point_raises(case):
    arc = make_arc(case)
    values = measured(case, [arc])
    slew, load = place(case, "load", 2, 1)
    del values[refine.point_key(arc, slew * 1e-9, load * 1e-12)]
    with pytest.raises((KeyError, CharacteriseError)):
        refine.interval_errors([arc], case["slews"], case["loads"], values)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_furthest_past_its_bound(order):
    small = ("strong", 0.70, False, "Y_A", "cell_fall", 1.39, 0.0008, 0.58)    # 0.7 ps of 1 ps, inside 1.2 ps
    large = ("fresh", 0.045, True, "Y_A", "rise_transition", 0.04, 0.0008, 1.5)
    assert refine.worst_point([small, large][::order]) == large


# Splitting intervals

GRID = [0.0, 1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("ratios, chosen", [([1.1, 0.2, 1.4, 1.3], [2.5, 3.5]), ([1.4, 0.2, 1.1, 1.3], [0.5, 3.5])])
def test_split_furthest_past_bound_first(ratios, chosen):
    values, left = refine.split(GRID, ratios, 7)
    progress(f"over bound {ratios}: adds {sorted(set(values) - set(GRID))}, {left} left")
    assert values == sorted(GRID + chosen)
    assert left == 1


@pytest.mark.parametrize("ratios, chosen", [([1.001, 0.999, 0.5, 0.0], [0.5]), ([0.999, 1.001, 0.5, 0.0], [1.5])])
def test_split_just_past_and_just_inside(ratios, chosen):
    values, left = refine.split(GRID, ratios, 12)
    assert values == sorted(GRID + chosen)
    assert left == 0


def test_split_ties_by_interval_index():
    values, left = refine.split(GRID, [1.5, 1.5, 1.5, 1.5], 6)
    assert values == sorted(GRID + [0.5])
    assert left == 3


def test_split_all_with_room():
    values, left = refine.split(GRID, [1.6, 0.0, 3.0, 2.3], 12)
    assert values == [0.0, 0.5, 1.0, 2.0, 2.5, 3.0, 3.5, 4.0]
    assert left == 0


@pytest.mark.parametrize("limit", [5, 4])
def test_split_at_cap_adds_nothing(limit):
    values, left = refine.split(GRID, [1.6, 6.0, 3.0, 2.3], limit)
    assert values == GRID
    assert left == 4


def test_split_nothing_bad():
    values, left = refine.split(GRID, [0.6, 0.3, 0.0, 1.0], 12)
    assert (values, left) == (GRID, 0)


def two_misses(case, small_interval):
    """A small arc that misses 6.5% relative but only 1.08 of 1.2 ps, and a large arc that misses 3.45%,
    1.15 of its bound, on load midpoints of the two load intervals."""
    small_arc, large_arc = make_arc(case, "A"), make_arc(case, "B")
    values = measured(case, [small_arc], small=True)
    values.update(measured(case, [large_arc]))
    small_at = place(case, "load", 0, small_interval)
    large_at = place(case, "load", 2, 1 - small_interval)
    exact, moved = move(values, small_arc, *small_at, "cell_fall", absolute=1.3 * PS)
    assert abs(moved - exact) / moved > 0.06
    move(values, large_arc, *large_at, "cell_rise", relative=0.0345)
    return [small_arc, large_arc], values


@pytest.mark.parametrize("small_interval", [0, 1])
def test_room_for_one_goes_to_the_interval_furthest_past_its_bound(case, small_interval):
    arcs, values = two_misses(case, small_interval)
    load_errors, load_ratios = refine.interval_errors(arcs, case["slews"], case["loads"], values)[2:4]
    large_interval = 1 - small_interval
    assert load_errors[small_interval] > load_errors[large_interval]
    assert load_ratios[large_interval] > load_ratios[small_interval] > 1
    loads, left = refine.split(case["loads"], load_ratios, len(case["loads"]) + 1)
    progress(f"relative errors {[round(e, 4) for e in load_errors]}, over bound {[round(r, 3) for r in load_ratios]}: "
             f"loads become {loads}")
    assert loads == sorted(case["loads"] + [refine.midpoints(case["loads"])[large_interval]])
    assert left == 1


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "12.3e-12", True])
def test_garbled_measurement_raises(case, garbled):
    arc = make_arc(case)
    values = measured(case, [arc])
    slew, load = place(case, "slew", 1, 2)
    values[refine.point_key(arc, slew * 1e-9, load * 1e-12)]["cell_fall"] = garbled
    with pytest.raises(CharacteriseError, match="not a number"):
        refine.interval_errors([arc], case["slews"], case["loads"], values)


@pytest.mark.parametrize("garbled", [float("nan"), "x"])
def test_garbled_grid_point_raises(case, garbled):
    arc = make_arc(case)
    values = measured(case, [arc])
    values[refine.point_key(arc, case["slews"][2] * 1e-9, case["loads"][2] * 1e-12)]["rise_transition"] = garbled
    with pytest.raises(CharacteriseError, match="not a number"):
        refine.interval_errors([arc], case["slews"], case["loads"], values)


# Rounds on a stub simulator

def stub_simulator(case, bumps, calls):
    """measure_chain on the bilinear tables, with a relative bump on cell_rise wherever (ns, pF) is in bumps."""
    def measure_chain(cell_record, netlist_path, run_dir, points, limits):
        yield from ()
        calls.append((Path(run_dir).parent.name, Path(run_dir).name, len(points)))
        found = {}
        for arc, key, slew, load in points:
            entry = {table: bilinear(case["tables"][table], slew * 1e9, load * 1e12) for table in TABLES}
            bump = bumps.get((round(slew * 1e9, 9), round(load * 1e12, 9)))
            if bump:
                entry["cell_rise"] *= 1 + bump
            found[key] = entry
        return found, [], 1.5
    return measure_chain


@pytest.mark.parametrize("order", [1, -1])
def test_rounds_keep_both_figures_and_split_by_bound(case, monkeypatch, order):
    slews, loads = case["slews"], case["loads"]
    load_mids = refine.midpoints(loads)
    # the first load interval misses 3.3% (1.10 of its bound), the second 3.8% (1.25)
    bumps = {(round(slews[0], 9), round(load_mids[0], 9)): 0.034, (round(slews[2], 9), round(load_mids[1], 9)): 0.039}
    netlists = {"fresh": "fresh.sp", "strong": "strong.sp"}
    if order < 0:
        netlists = dict(reversed(list(netlists.items())))
    calls = []
    monkeypatch.setattr(refine.montecarlo, "measure_chain", stub_simulator(case, bumps, calls))
    arc = make_arc(case)
    record = workers.inline(refine.refine_group({"name": "case_nand2"}, [arc], netlists, {}, "run", max_index=4))
    progress(f"rounds {[(len(r['slews']), len(r['loads']), r['misses']) for r in record['rounds']]}, calls {calls}")
    first = record["rounds"][0]
    assert first["load_interval_errors"] == pytest.approx([0.034 / 1.034, 0.039 / 1.039], rel=1e-9)
    assert first["load_interval_over_bound"] == pytest.approx([0.034 / 1.034 / 0.03, 0.039 / 1.039 / 0.03], rel=1e-9)
    assert first["slew_interval_over_bound"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert first["misses"] == 4 and first["load_intervals_left"] == 1 and first["slew_intervals_left"] == 0
    assert record["loads"] == sorted(loads + [load_mids[1]])
    assert record["slews"] == slews
    # a second round on the cap, which stops with the first interval still past its bound
    assert len(record["rounds"]) == 2
    assert record["rounds"][1]["load_interval_over_bound"][0] == pytest.approx(0.034 / 1.034 / 0.03, rel=1e-9)
    assert record["core_seconds"] == pytest.approx(1.5 * len(calls))
    assert len(calls) == 4


def test_cap_below_kit_grid_refused(case):
    with pytest.raises(CharacteriseError, match="below the kit's 3 x 3 grid"):
        workers.inline(refine.refine_group({"name": "case_nand2"}, [make_arc(case)], {"fresh": "fresh.sp"}, {}, "run",
                                           max_index=2))


# Each pair lands exactly on its bound in floating point (relative at 91 ps, absolute at 1 and 2 ps)
@pytest.mark.parametrize("simulated, interpolated", [(91e-12, 93.73e-12), (91e-12, 88.27e-12),
                                                     (1e-12, 2.2e-12), (2e-12, 0.8e-12)])
def test_misses_only_past_the_bound(simulated, interpolated):
    past = math.nextafter(interpolated, math.copysign(math.inf, interpolated - simulated))
    progress(f"simulated {simulated:.4e}: at bound {refine.over_bound(simulated, interpolated)!r}, "
             f"one step past {refine.over_bound(simulated, past)!r}")
    assert refine.over_bound(simulated, interpolated) == 1.0
    assert not refine.misses(simulated, interpolated)
    assert refine.misses(simulated, past)
