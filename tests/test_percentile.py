"""Percentile instance by groups"""

import json
import math
from pathlib import Path

import numpy as np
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


def small_fresh(arc_list):
    """Unequal fresh values under 40 ps, so every bound is 2 ps."""
    points = {}
    for number, (arc, key, _, _) in enumerate(montecarlo.ranking_points(arc_list)):
        points[key] = {"cell_rise": (10 + number) * PS, "rise_transition": (12 + number) * PS,
                       "cell_fall": (8 + number) * PS, "fall_transition": (11 + number) * PS}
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
    assert [group["name"] for group in found] == ["X A rise", "X A fall", "X B rise", "X B fall",
                                                  "Y A rise", "Y A fall", "Y B rise", "Y B fall"]
    assert {entry[2] for entry in found[0]["entries"]} == set(RISE)
    assert {entry[0] for entry in found[0]["entries"]} == {"X_A_B1"}
    assert len(found[0]["entries"]) == 5 * 2


def test_groups_gather_every_side_state_of_an_arc_edge():
    arcs = nand_arcs()
    arcs.insert(1, Arc("case_nand", "Y", SideState("A", "negative_unate", (("B", False),)), "combinational",
                       SLEWS, LOADS, KIT_SLEWS, KIT_LOADS))
    found = tables.groups(arcs)
    assert [group["name"] for group in found] == ["Y A rise", "Y A fall", "Y B rise", "Y B fall"]
    assert sorted({entry[0] for entry in found[1]["entries"]}) == ["Y_A_B0", "Y_A_B1"]
    assert len(found[1]["entries"]) == 2 * 5 * 2


def test_groups_per_output_edge_for_the_rule_study():
    found = tables.groups(nand_arcs(("X", "Y")), by="output")
    assert [group["name"] for group in found] == ["X rise", "X fall", "Y rise", "Y fall"]
    assert len(found[0]["entries"]) == 2 * 5 * 2
    with pytest.raises(ReduceError, match="unknown grouping"):
        tables.groups(nand_arcs(), by="pin")


def test_constraint_groups_per_kind_and_edge():
    """Setup and hold of D and setup of SCD: one rise and one fall group each, counted in 10 ps bounds."""
    arcs = [Arc("case_dff", pin, SideState("CLK", "non_unate", ()), kind, (0.01, 0.5, 1.5), (0.01, 0.5, 1.5))
            for pin, kind in (("D", "setup_rising"), ("D", "hold_rising"), ("SCD", "setup_rising"))]
    found = tables.groups(arcs)
    assert [group["name"] for group in found] == [
        "D setup_rising rise", "D setup_rising fall", "D hold_rising rise", "D hold_rising fall",
        "SCD setup_rising rise", "SCD setup_rising fall"]
    assert {entry[2:] for entry in found[0]["entries"]} == {("rise_constraint", "constraint")}
    assert {entry[2:] for entry in found[3]["entries"]} == {("fall_constraint", "constraint")}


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
    rise, fall = indices.index(RISE_SAMPLE), indices.index(FALL_SAMPLE)
    assert picks == {"Y A rise": rise, "Y A fall": fall, "Y B rise": rise, "Y B fall": fall}
    assert attribution == {"P1": "Y A rise", "P2": "Y A rise", "P3": "Y A fall", "P4": "Y A fall", "P5": None}
    assert choice["shifts"] == pytest.approx(INSTANCE)
    assert [group["rank"] for group in choice["groups"]] == [9, 9, 9, 9]
    assert choice["repair"]["moves"] == []
    assert choice["repair"]["worst_after"] == pytest.approx(0.0, abs=1e-6)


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
def test_slope_and_correlation_disagree(strong_first):
    """The clkinv_8 case: P1 correlates fully with the group it alone drives, but moves the other group more."""
    arcs = nand_arcs()
    fresh = fresh_points(arcs)
    p1 = [0.03 + 0.004 * ((3 * k) % 10) for k in range(COUNT)]
    p2 = [0.02 + 0.01 * ((7 * k) % 10) for k in range(COUNT)]
    alone, mixed = [0.1 * value for value in p1], [value + 20 * other for value, other in zip(p1, p2)]
    samples = []
    for k in range(COUNT):
        rise, fall = (mixed[k], alone[k]) if strong_first else (alone[k], mixed[k])
        samples.append(sample_from(fresh, rise, fall, 5000.0, 5000.0))
    record = shift_record({"P1": p1, "P2": p2})
    by_slope = reduce(arcs, fresh, samples, record)
    by_correlation = tables.percentile_groups(tables.groups(arcs), fresh, samples, record, 0.9, "correlation", False)
    slopes = [round(value, 1) for value in by_slope["devices"][0]["slopes"]]
    correlations = [round(value, 3) for value in by_correlation["devices"][0]["correlations"]]
    progress(f"mixed group {'rise' if strong_first else 'fall'}: P1 slopes {slopes}, correlations {correlations}")
    mixed_group, alone_group = ("Y A rise", "Y A fall") if strong_first else ("Y A fall", "Y A rise")
    assert by_slope["devices"][0]["group"] == mixed_group
    assert by_correlation["devices"][0]["group"] == alone_group


def orthogonal_case(rise_weight, fall_weight):
    """P1 drives both groups by the given weights; P2 and P3, uncorrelated with P1, add to one each."""
    arcs = nand_arcs()
    fresh = small_fresh(arcs)
    p1 = [0.03 + 0.004 * k for k in range(COUNT)]
    p2 = [0.02 + 0.003 * abs(2 * k - 9) for k in range(COUNT)]
    p3 = [0.05 + 0.001 * (2 * k - 9) ** 2 for k in range(COUNT)]
    samples = [sample_from(fresh, rise_weight * p1[k] + p2[k], fall_weight * p1[k] + p3[k], 200.0, 200.0)
               for k in range(COUNT)]
    return arcs, fresh, samples, shift_record({"P1": p1, "P2": p2, "P3": p3})


@pytest.mark.parametrize("rise_weight, fall_weight, expected", [(1.0, 0.5, "Y A rise"), (0.5, 1.0, "Y A fall"),
                                                                 (1.0, -1.01, "Y A fall"), (-1.01, 1.0, "Y A rise")])
def test_unequal_slopes_in_both_orders(rise_weight, fall_weight, expected):
    arcs, fresh, samples, record = orthogonal_case(rise_weight, fall_weight)
    choice = reduce(arcs, fresh, samples, record)
    device = choice["devices"][0]
    progress(f"weights {rise_weight}/{fall_weight}: P1 slopes {[round(value, 3) for value in device['slopes']]} -> {device['group']}")
    assert device["slopes"][0] == pytest.approx(100.0 * rise_weight)
    assert device["slopes"][1] == pytest.approx(100.0 * fall_weight)
    assert device["group"] == expected


@pytest.mark.parametrize("rise_weight, fall_weight, expected", [(1.0, -1.0, "Y A rise"), (-1.0, 1.0, "Y A rise"),
                                                                 (0.0, 1.0, "Y A fall")])
def test_slope_tie_goes_to_the_first_group(rise_weight, fall_weight, expected):
    """Every bound is 2 ps, so the A and B groups of an edge tie, and equal magnitudes on rise and fall tie too."""
    arcs, fresh, samples, record = orthogonal_case(rise_weight, fall_weight)
    device = reduce(arcs, fresh, samples, record)["devices"][0]
    progress(f"weights {rise_weight}/{fall_weight}: P1 slopes {[round(value, 9) for value in device['slopes']]} -> {device['group']}")
    assert device["group"] == expected


@pytest.mark.parametrize("pins", [("Y",), ("X", "Y")])
def test_attribution_tie_across_output_pins(pins):
    arcs = nand_arcs(pins)
    fresh = small_fresh(arcs)
    p1 = [0.03 + 0.004 * ((3 * k) % 10) for k in range(COUNT)]
    samples = [sample_from(fresh, p1[k], -p1[k]) for k in range(COUNT)]
    choice = tables.percentile_groups(tables.groups(arcs), fresh, samples, shift_record({"P1": p1}), 0.9, with_repair=False)
    device = choice["devices"][0]
    progress(f"pins {pins}: slopes {[round(value, 9) for value in device['slopes']]} -> {device['group']}")
    assert device["group"] == f"{pins[0]} A rise"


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
    assert [group["sample"] for group in choice["groups"]] == [8, 7, 8, 7]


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


# Repair

# Worked by hand. Every bound is 2 ps. The rise statistic is 100 P1 and the fall
# statistic -50 P1 + 100 P2 (bounds), and P2 is uncorrelated with P1, so P1 goes
# to rise (slope 100 against -50) and P2 to fall (0 against 100). At q = 0.9 the
# rise sample is 8 (P1 = 0.10 V) and the fall sample 1 (statistic 7.5), so the
# instance's fall entries sit at -5 + 9 = 4.0, 3.5 bounds below their quantile.
# Moving P2 to sample 6 (0.125 V) puts them at 7.5, exactly on it; the best move
# of P1 (to 0.08 V) still leaves 2.5.
REPAIR_P1 = [0.02 + 0.01 * k for k in range(COUNT)]
REPAIR_P2 = [0.07, 0.09, 0.055, 0.03, 0.05, 0.025, 0.125, 0.02, 0.065, 0.08]


def repair_case(order):
    arcs = nand_arcs()
    fresh = small_fresh(arcs)
    indices = list(range(COUNT)) if order == "ascending" else list(range(COUNT))[::-1]
    p1, p2 = [REPAIR_P1[k] for k in indices], [REPAIR_P2[k] for k in indices]
    samples = [sample_from(fresh, p1[k], -0.5 * p1[k] + p2[k], 200.0, 200.0) for k in range(COUNT)]
    return arcs, fresh, samples, shift_record({"P1": p1, "P2": p2}), indices


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_repair_makes_the_one_move_worked_by_hand(order):
    arcs, fresh, samples, record, indices = repair_case(order)
    choice = reduce(arcs, fresh, samples, record)
    repair = choice["repair"]
    progress(f"{order}: moves {repair['moves']}, worst {repair['worst_before']:.3f} -> {repair['worst_after']:.3f} bounds")
    assert [device["group"] for device in choice["devices"]] == ["Y A rise", "Y A fall"]
    assert [group["sample"] for group in choice["groups"]][:2] == [indices.index(8), indices.index(1)]
    assert repair["worst_before"] == pytest.approx(3.5)
    assert len(repair["moves"]) == 1
    move = repair["moves"][0]
    assert (move["device"], move["from_sample"], move["sample"]) == ("P2", indices.index(1), indices.index(6))
    assert repair["worst_after"] == pytest.approx(0.0, abs=1e-6)
    assert choice["shifts"] == pytest.approx({"P1": 0.10, "P2": 0.125})
    assert choice["devices"][1]["sample"] == indices.index(6)
    assert choice["devices"][1]["group_sample"] == indices.index(1)
    assert max(repair["residuals"].values()) < 1e-6


def test_repair_prediction_matches_a_sample_built_from_the_repaired_shifts():
    arcs, fresh, samples, record, _ = repair_case("ascending")
    choice = reduce(arcs, fresh, samples, record)
    instance = sample_from(fresh, 0.10, -0.05 + 0.125, 200.0, 200.0)
    rows = tables.distances(arcs, fresh, samples, instance, 0.9, choice["repair"]["predicted"])
    worst = max(abs(row["distance_bounds"] - row["predicted_bounds"]) for row in rows)
    progress(f"largest gap between predicted and built distance {worst:.2e} bounds")
    assert worst < 1e-6
    assert max(abs(row["distance_bounds"]) for row in rows) < 1e-6


@pytest.mark.parametrize("switching, fails", [(4, True), (5, False)])
def test_too_few_switching_samples_for_the_fit_stop_the_build(switching, fails):
    """Three stressed devices need five samples that switch everywhere; the message gives the count."""
    arcs = nand_arcs()
    fresh = small_fresh(arcs)
    p1 = [0.03 + 0.004 * k for k in range(COUNT)]
    p2 = [0.02 + 0.003 * ((3 * k) % 10) for k in range(COUNT)]
    p3 = [0.05 + 0.002 * ((7 * k) % 10) for k in range(COUNT)]
    samples = [sample_from(fresh, p1[k] + p2[k], p3[k]) for k in range(COUNT)]
    for sample in samples[switching:]:
        sample["non_switching"] = ["Y_A_B1/0/0/fall"]
    record = shift_record({"P1": p1, "P2": p2, "P3": p3})
    if fails:
        with pytest.raises(ReduceError, match=f"only {switching} samples switch .* needs at least 5"):
            tables.percentile_groups(tables.groups(arcs), fresh, samples, record, 0.5)
    else:
        tables.percentile_groups(tables.groups(arcs), fresh, samples, record, 0.5)


def hand_model(coefficients, targets, rows, devices=("P1", "P2")):
    """A model whose prediction is coefficients times the shifts, with its targets."""
    model = {"intercept": np.zeros(len(targets)), "means": np.zeros(len(devices)),
             "coefficients": np.array(coefficients, dtype=float), "residuals": np.zeros(len(targets))}
    return model, np.array(targets, dtype=float), list(devices), rows


# Entries P1, P2 and P1 + P2 at 100 bounds a volt; P1 and P2 both stand at 0.08 V
SUM_MODEL = [[100.0, 0.0, 100.0], [0.0, 100.0, 100.0]]
STEPS = [{"P1": 0.01 * k, "P2": 0.01 * k} for k in range(10)]


def run_repair(coefficients, targets, rows, devices=("P1", "P2")):
    model, targets, devices, rows = hand_model(coefficients, targets, rows, devices)
    current = {device: 0.08 for device in devices}
    sources = {device: 8 for device in devices}
    return tables.repair(model, targets, devices, rows, current, sources)


def test_repair_makes_no_move_when_none_helps():
    """The sum sits 0.7 bounds above its quantile, and the nearest step of either device costs 1 bound."""
    result = run_repair(SUM_MODEL, [8.0, 8.0, 15.3], STEPS)
    progress(f"worst {result['worst_before']:.2f} bounds, moves {result['moves']}")
    assert result["worst_before"] == pytest.approx(0.7)
    assert result["moves"] == []
    assert result["shifts"] == {"P1": 0.08, "P2": 0.08}


@pytest.mark.parametrize("worst_before, moves", [(0.5, 0), (0.51, 1)])
def test_repair_stops_at_half_a_bound(worst_before, moves):
    """Steps of 0.1 bound: just past half a bound, P1 drops three steps and leaves 0.3 bounds."""
    fine = [{"P1": 0.075 + 0.001 * k, "P2": 0.075 + 0.001 * k} for k in range(11)]
    result = run_repair(SUM_MODEL, [8.0, 8.0, 16.0 - worst_before], fine)
    progress(f"worst {worst_before}: moves {result['moves']}")
    assert len(result["moves"]) == moves
    if moves:
        assert (result["moves"][0]["device"], result["moves"][0]["sample"]) == ("P1", 2)
        assert result["worst_after"] == pytest.approx(0.3)


@pytest.mark.parametrize("devices", [("P1", "P2"), ("P2", "P1")])
def test_repair_tie_goes_to_device_order(devices):
    """Lowering either device by a step leaves the same distances, so the first device moves."""
    coefficients = SUM_MODEL if devices == ("P1", "P2") else SUM_MODEL[::-1]
    result = run_repair(coefficients, [8.0, 8.0, 14.6], STEPS, devices)
    progress(f"devices {devices}: moves {result['moves']}")
    assert [(move["device"], move["sample"]) for move in result["moves"]] == [(devices[0], 7)]
    assert result["worst_after"] == pytest.approx(1.0)


@pytest.mark.parametrize("devices", [("P1", "P2"), ("P2", "P1")])
def test_repair_tie_goes_to_the_smaller_sum_of_squares(devices):
    """P2 also moves a fourth entry, so its move leaves the same worst but a larger sum of squares."""
    coefficients = {"P1": [100.0, 0.0, 100.0, 0.0], "P2": [0.0, 100.0, 100.0, 30.0]}
    result = run_repair([coefficients[device] for device in devices], [8.0, 8.0, 14.6, 2.4], STEPS, devices)
    assert [move["device"] for move in result["moves"]] == ["P1"]


def test_repair_tie_goes_to_the_lower_sample_index():
    rows = [dict(row) for row in STEPS]
    rows[3] = {"P1": 0.07, "P2": 0.03}
    result = run_repair(SUM_MODEL, [8.0, 8.0, 14.6], rows)
    assert [(move["device"], move["sample"]) for move in result["moves"]] == [("P1", 3)]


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


def test_repair_reports_its_cap(monkeypatch):
    """The sum 1.4 bounds over its quantile takes two moves of 0.1-bound steps; a cap of one stops after the first."""
    fine = [{"P1": 0.075 + 0.001 * k, "P2": 0.075 + 0.001 * k} for k in range(11)]
    free = run_repair(SUM_MODEL, [8.0, 8.0, 14.6], fine)
    monkeypatch.setattr(tables, "REPAIR_MOVES", 1)
    capped = run_repair(SUM_MODEL, [8.0, 8.0, 14.6], fine)
    progress(f"free: {len(free['moves'])} moves to {free['worst_after']:.2f}; capped: {len(capped['moves'])} to {capped['worst_after']:.2f}")
    assert len(free["moves"]) == 2 and not free["at_cap"]
    assert len(capped["moves"]) == 1 and capped["at_cap"]
    assert capped["worst_after"] > tables.REPAIR_STOP
