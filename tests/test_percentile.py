"""Percentile instance by groups"""

import json
import math
from pathlib import Path

import pytest

from futlib import flow, montecarlo, tables
from futlib.arcs import Arc, FunctionError, SideState
from futlib.tables import ReduceError

PS = 1e-12
GRIDS = Path(__file__).parent.parent / "futlib" / "grids"
SLEWS, LOADS = (0.01, 0.1, 0.5, 1.5), (0.001, 0.005, 0.01, 0.05)
KIT_SLEWS, KIT_LOADS = (0.01, 0.1, 1.5), (0.001, 0.01, 0.05)
RISE, FALL = ("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")

# Ten samples of five PMOS devices: P1 and P2 drive the rise tables, P3 and P4
# the fall tables, and no vector stresses P5
COUNT = 10
SHIFTS = {
    "P1": [0.030 + 0.004 * k for k in range(COUNT)],
    "P2": [0.050 - 0.002 * k + 0.003 * (k % 3) for k in range(COUNT)],
    "P3": [0.020 + 0.005 * ((7 * k) % 10) for k in range(COUNT)],
    "P4": [0.040 + 0.001 * ((3 * k) % 10) for k in range(COUNT)],
    "P5": [0.0] * COUNT,
}
# Worked by hand from the sums P1 + P2 and P3 + P4: at q = 0.9 the rise group's
# sample is the 9th of 10 by P1 + P2 (sample 9, 0.098 V) and the fall group's by
# P3 + P4 (sample 4, 0.102 V)
RISE_SAMPLE, FALL_SAMPLE = 9, 4
INSTANCE = {"P1": 0.066, "P2": 0.032, "P3": 0.060, "P4": 0.042, "P5": 0.0}


def progress(message):
    print(f"[percentile] {message}")


def nand_arcs(pins=("Y",)):
    arcs = []
    for pin in pins:
        for related, side in (("A", "B"), ("B", "A")):
            arcs.append(Arc("case_nand", pin, SideState(related, "negative_unate", ((side, True),)), "combinational",
                            SLEWS, LOADS, KIT_SLEWS, KIT_LOADS))
    return arcs


def fresh_points(arc_list):
    """Unequal fresh values at every ranking point, one of them zero."""
    points = {}
    for number, (arc, key, _, _) in enumerate(montecarlo.ranking_points(arc_list)):
        points[key] = {"cell_rise": (40 + 7 * number) * PS, "rise_transition": (30 + 5 * number) * PS,
                       "cell_fall": (25 + 3 * number) * PS, "fall_transition": (20 + 2 * number) * PS}
    points[montecarlo.ranking_points(arc_list)[0][1]]["cell_fall"] = 0.0
    return points


def sample_from(fresh, rise_volts, fall_volts, rise_ps_per_volt=1000.0, fall_ps_per_volt=1000.0):
    """Every rise entry moves by rise_volts and every fall entry by fall_volts, in ps a volt."""
    points = {}
    for key, entry in fresh.items():
        points[key] = {table: value + (rise_ps_per_volt * rise_volts if table in RISE else fall_ps_per_volt * fall_volts) * PS
                       for table, value in entry.items()}
    return {"points": points, "non_switching": []}


def shift_record(shifts, stressed=None):
    devices = list(shifts)
    stressed = stressed or {device: any(value != 0.0 for value in values) for device, values in shifts.items()}
    count = len(next(iter(shifts.values())))
    return {"samples": count, "devices": devices,
            "stress_time_years": [8.0 if stressed[device] else 0.0 for device in devices],
            "shifts": [{device: shifts[device][k] for device in devices} for k in range(count)]}


def hand_case(order="ascending"):
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    indices = list(range(COUNT)) if order == "ascending" else list(range(COUNT))[::-1]
    shifts = {device: [values[k] for k in indices] for device, values in SHIFTS.items()}
    samples = [sample_from(fresh, shifts["P1"][k] + shifts["P2"][k], shifts["P3"][k] + shifts["P4"][k]) for k in range(COUNT)]
    return arcs, fresh, samples, shift_record(shifts), indices


def reduce(arcs, fresh, samples, record, quantile=0.9):
    return tables.percentile_groups(tables.groups(arcs), fresh, samples, record, quantile)


# Ranking points

def test_ranking_points_of_a_3x3_template_on_a_refined_grid():
    arc = nand_arcs()[0]
    indices = arc.ranking_indices()
    progress(f"3 x 3 template on a 4 x 4 grid: {indices}")
    assert indices == [(0, 0), (0, 3), (3, 0), (3, 3), (1, 2)]


def test_ranking_points_of_the_committed_clkinv_8_grid():
    record = json.loads((GRIDS / "sky130_fd_sc_hd__clkinv_8.json").read_text())
    group = record["groups"][0]
    arc = Arc("clkinv_8", "Y", SideState("A", "negative_unate", ()), "combinational", tuple(group["slews"]),
              tuple(group["loads"]), tuple(group["kit_slews"]), tuple(group["kit_loads"]))
    indices = arc.ranking_indices()
    centre = (group["slews"].index(group["kit_slews"][3]), group["loads"].index(group["kit_loads"][3]))
    progress(f"clkinv_8 {len(group['slews'])} x {len(group['loads'])}: {indices}, kit centre at {centre}")
    assert indices == [(0, 0), (0, 15), (12, 0), (12, 15), (4, 7)]
    assert centre == (4, 7)


def test_ranking_points_without_a_template_use_the_grid():
    arc = Arc("case_inv", "Y", SideState("A", "negative_unate", ()), "combinational", (0.1, 0.2, 0.3), (1.0, 2.0))
    assert arc.ranking_indices() == [(0, 0), (0, 1), (2, 0), (2, 1), (1, 0)]


def test_scalar_table_takes_no_part():
    arc = Arc("case_inv", "Y", SideState("A", "negative_unate", ()), "combinational", (0.1,), (1.0,), (0.1,), (1.0,))
    assert arc.ranking_indices() == []
    with pytest.raises(ReduceError, match="no ranking points"):
        tables.groups([arc])


def test_kit_point_off_the_grid_raises():
    arc = Arc("case_inv", "Y", SideState("A", "negative_unate", ()), "combinational", (0.1, 0.3), (1.0, 2.0),
              (0.1, 0.2, 0.3), (1.0, 2.0))
    with pytest.raises(FunctionError, match="not on the arc's grid"):
        arc.ranking_indices()


# Groups and the statistic

def test_groups_follow_pin_order_rise_first():
    arcs = nand_arcs(("X", "Y"))
    found = tables.groups(arcs)
    progress(f"groups: {[group['name'] for group in found]}")
    assert [group["name"] for group in found] == ["X rise", "X fall", "Y rise", "Y fall"]
    assert {entry[2] for entry in found[0]["entries"]} == set(RISE)
    assert len(found[0]["entries"]) == 2 * 5 * 2


@pytest.mark.parametrize("fresh_ps, bound_ps", [(0.0, 2.0), (40.0, 2.0), (39.9, 2.0), (40.1, 2.005), (-100.0, 5.0), (300.0, 15.0)])
def test_bound_of_a_delay(fresh_ps, bound_ps):
    assert tables.bound(fresh_ps * PS) == pytest.approx(bound_ps * PS, rel=1e-12)


def test_bound_of_a_constraint_is_10_ps():
    assert tables.bound(250 * PS, "constraint") == pytest.approx(10 * PS)
    assert tables.bound(0.0, "constraint") == pytest.approx(10 * PS)


@pytest.mark.parametrize("value, kind", [(math.nan, "delay"), (math.inf, "delay"), (1e-11, "power")])
def test_bound_of_garbled_input_raises(value, kind):
    with pytest.raises(ReduceError):
        tables.bound(value, kind)


def test_statistic_by_hand_on_a_zero_fresh_value():
    """A group of two entries: 0 ps fresh moving 1 ps, and 100 ps fresh moving 10 ps."""
    group = {"name": "Y fall", "entries": [("Y_A", "Y_A/0/0", "cell_fall", "delay"), ("Y_A", "Y_A/1/1", "cell_fall", "delay")]}
    fresh = {"Y_A/0/0": {"cell_fall": 0.0}, "Y_A/1/1": {"cell_fall": 100 * PS}}
    sample = {"points": {"Y_A/0/0": {"cell_fall": 1 * PS}, "Y_A/1/1": {"cell_fall": 110 * PS}}, "non_switching": []}
    value = tables.statistic(group, fresh, sample)
    progress(f"statistic {value:.4f}, by hand (1 / 2 + 10 / 5) / 2 = 1.25")
    assert value == pytest.approx(1.25)


def test_statistic_of_constraints_on_a_3x3_table():
    """A setup group at the five ranking points of a 3 x 3 table, each moving by its own amount over 10 ps."""
    keys = [f"setup/{i}/{j}" for i, j in [(0, 0), (0, 2), (2, 0), (2, 2), (1, 1)]]
    moves = [5.0, -2.0, 12.0, 0.0, 20.0]
    group = {"name": "D setup_rising", "entries": [("setup", key, "setup_rising", "constraint") for key in keys]}
    fresh = {key: {"setup_rising": (80 + 10 * n) * PS} for n, key in enumerate(keys)}
    sample = {"points": {key: {"setup_rising": (80 + 10 * n + move) * PS} for n, (key, move) in enumerate(zip(keys, moves))},
              "non_switching": []}
    assert tables.statistic(group, fresh, sample) == pytest.approx(sum(moves) / 10 / 5)


def test_non_switching_sample_is_infinite():
    group = tables.groups(nand_arcs())[0]
    fresh = fresh_points(nand_arcs())
    sample = sample_from(fresh, 0.01, 0.01)
    sample["non_switching"] = ["Y_A_B1/0/0/fall"]
    assert tables.statistic(group, fresh, sample) == math.inf


@pytest.mark.parametrize("how", ["missing point", "missing table", "nan", "fresh missing"])
def test_statistic_of_garbled_results_raises(how):
    arcs = nand_arcs()
    group = tables.groups(arcs)[0]
    fresh = fresh_points(arcs)
    sample = sample_from(fresh, 0.01, 0.01)
    key = group["entries"][0][1]
    if how == "missing point":
        del sample["points"][key]
    elif how == "missing table":
        del sample["points"][key]["cell_rise"]
    elif how == "nan":
        sample["points"][key]["cell_rise"] = math.nan
    else:
        fresh = {name: entry for name, entry in fresh.items() if name != key}
    with pytest.raises(ReduceError):
        tables.statistic(group, fresh, sample)


# Groups' samples and attribution

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_two_groups_of_disjoint_devices(order):
    arcs, fresh, samples, record, indices = hand_case(order)
    choice = reduce(arcs, fresh, samples, record)
    picks = {group["name"]: group["sample"] for group in choice["groups"]}
    attribution = {device["name"]: device["group"] for device in choice["devices"]}
    progress(f"{order}: samples {picks}, attribution {attribution}")
    assert picks == {"Y rise": indices.index(RISE_SAMPLE), "Y fall": indices.index(FALL_SAMPLE)}
    assert attribution == {"P1": "Y rise", "P2": "Y rise", "P3": "Y fall", "P4": "Y fall", "P5": None}
    assert choice["shifts"] == pytest.approx(INSTANCE)
    assert [group["rank"] for group in choice["groups"]] == [9, 9]


def test_rank_of_the_quantile_on_100_samples():
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    values = {"P1": [0.001 * ((37 * k) % 100) + 0.01 for k in range(100)], "P2": [0.02 + 0.0001 * k for k in range(100)]}
    samples = [sample_from(fresh, values["P1"][k], values["P2"][k]) for k in range(100)]
    choice = reduce(arcs, fresh, samples, shift_record(values), 0.99)
    rise = max(range(100), key=lambda k: (values["P1"][k], -k))
    second = sorted(range(100), key=lambda k: values["P1"][k])[98]
    progress(f"q 0.99 of 100: rise sample {choice['groups'][0]['sample']}, slowest {rise}, 99th {second}")
    assert choice["groups"][0]["sample"] == second
    assert choice["groups"][1]["sample"] == 98


@pytest.mark.parametrize("strong_first", [True, False])
def test_device_moving_two_groups_in_different_units(strong_first):
    """P1 is the only driver of one group but moves it little; in the other it moves more but P2 dominates."""
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    p1 = [0.03 + 0.004 * ((3 * k) % 10) for k in range(COUNT)]
    p2 = [0.02 + 0.01 * ((7 * k) % 10) for k in range(COUNT)]
    alone, mixed = [0.1 * value for value in p1], [value + 20 * other for value, other in zip(p1, p2)]
    samples = []
    for k in range(COUNT):
        rise, fall = (mixed[k], alone[k]) if strong_first else (alone[k], mixed[k])
        samples.append(sample_from(fresh, rise, fall, 5000.0, 5000.0))
    choice = reduce(arcs, fresh, samples, shift_record({"P1": p1, "P2": p2}))
    attribution = {device["name"]: device["group"] for device in choice["devices"]}
    correlations = {device["name"]: [round(value, 3) for value in device["correlations"]] for device in choice["devices"]}
    progress(f"mixed group {'rise' if strong_first else 'fall'}: attribution {attribution}, correlations {correlations}")
    assert attribution == ({"P1": "Y fall", "P2": "Y rise"} if strong_first else {"P1": "Y rise", "P2": "Y fall"})


@pytest.mark.parametrize("rise_weight, fall_weight, expected", [(1.0, 0.5, "Y rise"), (0.5, 1.0, "Y fall")])
def test_unequal_correlations_in_both_orders(rise_weight, fall_weight, expected):
    """P1 shares each group with a device of its own; the larger weight gives the stronger correlation."""
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    p1 = [0.03 + 0.004 * ((3 * k) % 10) for k in range(COUNT)]
    p2 = [0.02 + 0.004 * ((7 * k) % 10) for k in range(COUNT)]
    p3 = [0.05 + 0.004 * ((9 * k + 4) % 10) for k in range(COUNT)]
    samples = [sample_from(fresh, rise_weight * p1[k] + p2[k], fall_weight * p1[k] + p3[k]) for k in range(COUNT)]
    choice = reduce(arcs, fresh, samples, shift_record({"P1": p1, "P2": p2, "P3": p3}))
    device = choice["devices"][0]
    progress(f"weights {rise_weight}/{fall_weight}: P1 correlations {device['correlations']} -> {device['group']}")
    assert device["group"] == expected


@pytest.mark.parametrize("pins", [("Y",), ("X", "Y")])
def test_attribution_tie_goes_to_the_first_group(pins):
    """A device that moves the rise group up and the fall group down by the same law correlates equally with both."""
    arcs = nand_arcs(pins)
    fresh = fresh_points(arcs)
    p1 = [0.03 + 0.004 * ((3 * k) % 10) for k in range(COUNT)]
    samples = [sample_from(fresh, p1[k], -p1[k]) for k in range(COUNT)]
    choice = reduce(arcs, fresh, samples, shift_record({"P1": p1}))
    device = choice["devices"][0]
    progress(f"pins {pins}: correlations {[round(value, 12) for value in device['correlations']]} -> {device['group']}")
    assert device["group"] == f"{pins[0]} rise"


def test_rank_tie_is_broken_by_index():
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    p1 = [0.01 * k for k in range(COUNT)]
    p1[3] = p1[7] = 0.095
    samples = [sample_from(fresh, p1[k], 0.5 * p1[k]) for k in range(COUNT)]
    choice = reduce(arcs, fresh, samples, shift_record({"P1": p1}))
    progress(f"tie of samples 3 and 7 on ranks 9 and 10: picks {choice['groups'][0]['sample']}")
    assert choice["groups"][0]["sample"] == 3
    p1[3] = p1[7] = 0.085
    samples = [sample_from(fresh, p1[k], 0.5 * p1[k]) for k in range(COUNT)]
    choice = reduce(arcs, fresh, samples, shift_record({"P1": p1}))
    progress(f"tie of samples 3 and 7 on ranks 8 and 9: picks {choice['groups'][0]['sample']}")
    assert choice["groups"][0]["sample"] == 7


def test_unstressed_device_has_no_group_and_no_shift():
    arcs, fresh, samples, record, _ = hand_case()
    device = reduce(arcs, fresh, samples, record)["devices"][4]
    assert (device["name"], device["group"], device["shift"]) == ("P5", None, 0.0)


def test_non_switching_sample_ranks_slowest_in_every_group():
    arcs, fresh, samples, record, _ = hand_case()
    samples[2]["non_switching"] = ["Y_A_B1/0/0/rise"]
    del samples[2]["points"]["Y_A_B1/0/0"]["cell_rise"]
    choice = reduce(arcs, fresh, samples, record)
    for group in choice["groups"]:
        order = sorted(range(COUNT), key=lambda k: (group["statistics"][k], k))
        progress(f"{group['name']}: order {order}")
        assert order[-1] == 2
    assert [group["sample"] for group in choice["groups"]] == [8, 7]


@pytest.mark.parametrize("how", ["count", "constant shift", "few switching"])
def test_unusable_samples_raise(how):
    arcs, fresh, samples, record, _ = hand_case()
    if how == "count":
        samples = samples[:-1]
    elif how == "constant shift":
        for row in record["shifts"]:
            row["P1"] = 0.05
    else:
        for sample in samples[:8]:
            sample["non_switching"] = ["Y_A_B1/0/0/rise"]
    with pytest.raises(ReduceError):
        reduce(arcs, fresh, samples, record)


# Sample count

@pytest.mark.parametrize("samples, percentile, allowed", [
    (100, 99, True), (99, 99, False), (100, 1, True), (99, 1, False), (200, 99.5, True), (199, 99.5, False),
    (2, 50, True), (1, 50, False), (10, 90, True), (9, 90, False),
])
def test_sample_count_for_the_percentile(samples, percentile, allowed):
    if allowed:
        tables.check_sample_count(samples, percentile)
    else:
        with pytest.raises(ReduceError, match="too few"):
            tables.check_sample_count(samples, percentile)


@pytest.mark.parametrize("percentile", [0, 100, -1, 101])
def test_percentile_outside_open_interval_is_refused(percentile):
    with pytest.raises(ReduceError, match="outside"):
        tables.check_sample_count(1000, percentile)


def test_too_few_samples_are_refused_before_any_simulation(tmp_path):
    build = flow.Build(tmp_path / "build")
    with pytest.raises(flow.FlowError, match="too few"):
        flow.build_aged(build, ["sky130_fd_sc_hd__clkinv_8"], 16.0, 99.0, 10.0, 2.0, 1, 99, {}, "futlib lib")
    assert not (tmp_path / "build").exists()


# Distances from the per-entry quantile

def test_distance_of_one_table_by_hand():
    """cell_rise at the first ranking point: samples 41 to 50 ps, q = 0.9, so the quantile is 49 ps."""
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    key = montecarlo.ranking_points(arcs)[0][1]
    samples = [sample_from(fresh, 0.0, 0.0) for _ in range(COUNT)]
    for k, sample in enumerate(samples):
        sample["points"][key]["cell_rise"] = (50 - k) * PS
    instance = {"points": {name: dict(entry) for name, entry in fresh.items()}, "non_switching": []}
    instance["points"][key]["cell_rise"] = 52.5 * PS
    rows = tables.distances(arcs, fresh, samples, instance, 0.9)
    row = next(row for row in rows if row["point"] == key and row["table"] == "cell_rise")
    progress(f"rank {row['rank']} of {row['samples']}, {row['distance_ps']:+.3f} ps, {row['distance_bounds']:+.3f} bounds")
    assert row["rank"] == 10
    assert row["quantile_ps"] == pytest.approx(49.0)
    assert row["distance_ps"] == pytest.approx(3.5)
    assert row["distance_bounds"] == pytest.approx(3.5 / 2.0)
    assert tables.far_tables(rows)["cell_rise"]["point"] == key
    assert len(rows) == 2 * 5 * 4


@pytest.mark.parametrize("distance_ps, listed", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_table_just_past_its_bound_is_listed(distance_ps, listed):
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    key = montecarlo.ranking_points(arcs)[0][1]
    samples = [sample_from(fresh, 0.0, 0.0) for _ in range(COUNT)]
    instance = {"points": {name: dict(entry) for name, entry in fresh.items()}, "non_switching": []}
    instance["points"][key]["cell_rise"] += distance_ps * PS
    worst = tables.far_tables(tables.distances(arcs, fresh, samples, instance, 0.9))
    assert ("cell_rise" in worst) == listed


def test_far_tables_keep_the_worst_point_in_both_orders():
    first = {"table": "cell_fall", "point": "a", "distance_bounds": -1.5}
    second = {"table": "cell_fall", "point": "b", "distance_bounds": 1.2}
    assert tables.far_tables([first, second])["cell_fall"]["point"] == "a"
    assert tables.far_tables([second, first])["cell_fall"]["point"] == "a"


def test_non_switching_sample_is_slowest_at_its_point():
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    key = montecarlo.ranking_points(arcs)[0][1]
    samples = [sample_from(fresh, 0.001 * k, 0.0) for k in range(COUNT)]
    del samples[0]["points"][key]["cell_rise"]
    samples[0]["non_switching"] = [f"{key}/rise"]
    instance = sample_from(fresh, 0.0085, 0.0)
    row = next(row for row in tables.distances(arcs, fresh, samples, instance, 0.9) if row["point"] == key and row["table"] == "cell_rise")
    progress(f"quantile {row['quantile_ps']:.3f} ps, instance rank {row['rank']}")
    assert row["quantile_ps"] == pytest.approx(fresh[key]["cell_rise"] / PS + 9.0)
    assert row["rank"] == 8


@pytest.mark.parametrize("how", ["instance point", "sample point", "sample table"])
def test_distances_of_garbled_results_raise(how):
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    key = montecarlo.ranking_points(arcs)[0][1]
    samples = [sample_from(fresh, 0.0, 0.0) for _ in range(COUNT)]
    instance = sample_from(fresh, 0.0, 0.0)
    if how == "instance point":
        del instance["points"][key]
    elif how == "sample point":
        del samples[3]["points"][key]
    else:
        del samples[3]["points"][key]["cell_fall"]
    with pytest.raises(ReduceError):
        tables.distances(arcs, fresh, samples, instance, 0.9)


# Rank correlation of the ranking study

def test_rank_correlation_by_hand():
    """Ranks 0 1 2 3 against 0 1 3 2: 1 - 6 x 2 / (4 x 15) = 0.8."""
    first, second = [1.0, 2.0, 3.0, 4.0], [10.0, 20.0, 40.0, 30.0]
    assert tables.rank_correlation(first, second) == pytest.approx(0.8)
    assert tables.rank_correlation(second, first) == pytest.approx(0.8)
    assert tables.rank_correlation(first, first[::-1]) == pytest.approx(-1.0)


@pytest.mark.parametrize("first, second", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]), ([1.0, 1.0, 3.0], [1.0, 2.0, 3.0]), ([1.0, 2.0, math.inf], [1.0, 2.0, 3.0]),
    ([1.0, 2.0], [1.0, 2.0]),
])
def test_rank_correlation_of_unusable_series_raises(first, second):
    with pytest.raises(ReduceError):
        tables.rank_correlation(first, second)
