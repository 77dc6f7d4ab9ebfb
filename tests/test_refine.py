"""Grid refinement tests"""

import json
from pathlib import Path

import pytest

from futlib import refine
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
    slew_marks, slew_bad, load_marks, load_bad, _ = result
    return [index for index, flag in enumerate(slew_bad) if flag], [index for index, flag in enumerate(load_bad) if flag]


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
    marks = result[0] + result[2]
    assert max(marks) == pytest.approx(0.0301, rel=1e-9)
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


@pytest.mark.parametrize("marks, chosen", [([0.05, 0.2, 0.09, 0.07], [2.5, 3.5]), ([0.09, 0.2, 0.05, 0.07], [0.5, 3.5])])
def test_split_worst_first(marks, chosen):
    bad = [True, False, True, True]
    values, left = refine.split(GRID, marks, bad, 7)
    progress(f"marks {marks}: adds {sorted(set(values) - set(GRID))}, {left} left")
    assert values == sorted(GRID + chosen)
    assert left == 1


def test_split_ties_by_interval_index():
    values, left = refine.split(GRID, [0.05, 0.05, 0.05, 0.05], [True] * 4, 6)
    assert values == sorted(GRID + [0.5])
    assert left == 3


def test_split_all_with_room():
    values, left = refine.split(GRID, [0.05, 0.0, 0.09, 0.07], [True, False, True, True], 12)
    assert values == [0.0, 0.5, 1.0, 2.0, 2.5, 3.0, 3.5, 4.0]
    assert left == 0


@pytest.mark.parametrize("limit", [5, 4])
def test_split_at_cap_adds_nothing(limit):
    values, left = refine.split(GRID, [0.05, 0.2, 0.09, 0.07], [True, True, True, True], limit)
    assert values == GRID
    assert left == 4


def test_split_nothing_bad():
    values, left = refine.split(GRID, [0.02, 0.01, 0.0, 0.029], [False] * 4, 12)
    assert (values, left) == (GRID, 0)
