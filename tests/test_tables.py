"""Reduction and ranking tests"""

import math

import numpy as np
import pytest

from futlib import montecarlo, tables
from futlib.arcs import Arc, SideState
from futlib.tables import ReduceError

PS = 1e-12
VDD = 1.8
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def progress(message):
    print(f"[tables] {message}")


def inverter_arc(slews=(0.01, 0.5), loads=(0.001, 0.01)):
    return Arc("case_inv", "Y", SideState("A", "negative_unate", ()), "combinational", slews, loads)


def result_from(grids, name="Y_A", scale=PS):
    """A stored result from {table: rows} in ps."""
    points = {}
    for table, rows in grids.items():
        for i, row in enumerate(rows):
            for j, value in enumerate(row):
                points.setdefault(f"{name}/{i}/{j}", {})[table] = value * scale
    return {"points": points, "non_switching": []}


def kit_cell():
    return {"name": "case_inv", "lef_area": 3.75, "cell_footprint": "inv",
            "pg_pins": [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
                        {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"}],
            "pins": [{"name": "A", "direction": "input"},
                     {"name": "Y", "direction": "output", "function": "!A"}]}


@pytest.fixture
def measured():
    """A 2 x 2 result with the input charge at one point, as characterise stores it."""
    result = result_from({"cell_rise": [[20, 30], [40, 50]], "rise_transition": [[10, 20], [40, 50]],
                          "cell_fall": [[15, 25], [35, 45]], "fall_transition": [[8, 16], [32, 40]]})
    result["points"]["Y_A/1/1"]["charge"] = {"rise": 4.5e-15, "fall": 3.6e-15}
    return result


# Percentile rank

@pytest.mark.parametrize("quantile, count, rank", [
    (0.99, 100, 98), (0.01, 100, 0), (0.5, 100, 49), (0.5, 3, 1), (0.99, 10, 9), (0.01, 1, 0),
    (0.95, 20, 18), (1e-9, 100, 0), (1 - 1e-9, 100, 99),
])
def test_percentile_rank(quantile, count, rank):
    assert tables.percentile_rank(quantile, count) == rank


@pytest.mark.parametrize("quantile", [0.0, 1.0, -0.01, 1.01])
def test_percentile_outside_open_interval_raises(quantile):
    with pytest.raises(ReduceError, match="outside"):
        tables.percentile_rank(quantile, 100)
    with pytest.raises(ReduceError):
        tables.percentile_instance([0.1, 0.2], quantile)


def test_empty_scores_raise():
    with pytest.raises(ReduceError, match="no samples"):
        tables.percentile_instance([], 0.5)
    with pytest.raises(ReduceError, match="no samples"):
        tables.percentile_rank(0.5, 0)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_percentile_instance_of_100(order):
    values = np.linspace(-0.05, 0.4, 100)
    if order == "descending":
        values = values[::-1]
    elif order == "shuffled":
        values = np.random.default_rng(5).permutation(values)
    scores = values.tolist()
    by_score = sorted(range(100), key=lambda index: scores[index])
    slow, fast = tables.percentile_instance(scores, 0.99), tables.percentile_instance(scores, 0.01)
    progress(f"{order}: q 0.99 picks sample {slow}, q 0.01 picks sample {fast}")
    assert slow == by_score[98]
    assert fast == by_score[0]
    assert tables.rank_of(scores, slow) == 99
    assert tables.rank_of(scores, fast) == 1
    if order == "ascending":
        assert (slow, fast) == (98, 0)
    if order == "descending":
        assert (slow, fast) == (1, 99)


@pytest.mark.parametrize("low, high", [(30, 70), (0, 99)])
def test_tie_on_ranks_98_and_99_picks_lower_index(low, high):
    scores = [float(index) for index in range(100)]
    scores[low] = scores[high] = 1000.0
    picked = tables.percentile_instance(scores, 0.99)
    progress(f"tie of samples {low} and {high} on ranks 98 and 99: picks {picked}")
    assert picked == low


@pytest.mark.parametrize("low, high", [(30, 70), (0, 99)])
def test_tie_on_ranks_97_and_98_picks_higher_index(low, high):
    scores = [float(index) for index in range(100)]
    slowest = next(index for index in range(100) if index not in (low, high))
    scores[slowest] = 2000.0
    scores[low] = scores[high] = 1000.0
    picked = tables.percentile_instance(scores, 0.99)
    progress(f"tie of samples {low} and {high} on ranks 97 and 98: picks {picked}")
    assert picked == high


def test_rank_of_tie():
    scores = [2.0, 1.0, 2.0, 3.0]
    assert tables.rank_order(scores) == [1, 0, 2, 3]
    assert [tables.rank_of(scores, index) for index in range(4)] == [2, 1, 3, 4]


# Cell record

def test_cell_record(measured):
    record = tables.cell_record(kit_cell(), [inverter_arc()], measured, VDD)
    pin_a = next(pin for pin in record["pins"] if pin["name"] == "A")
    pin_y = next(pin for pin in record["pins"] if pin["name"] == "Y")
    progress(f"A capacitance {pin_a['capacitance']:.6f} pF")
    assert pin_a["rise_capacitance"] == pytest.approx(4.5e-15 / VDD * 1e12, rel=1e-12)
    assert pin_a["fall_capacitance"] == pytest.approx(3.6e-15 / VDD * 1e12, rel=1e-12)
    assert pin_a["capacitance"] == pytest.approx(4.05e-15 / VDD * 1e12, rel=1e-12)
    assert pin_a["max_transition"] == 0.5
    assert pin_y["max_capacitance"] == 0.01
    (arc,) = record["arcs"]
    assert (arc["related_pin"], arc["timing_sense"], arc["when"]) == ("A", "negative_unate", None)
    assert np.allclose(arc["tables"]["cell_rise"]["values"], [[0.020, 0.030], [0.040, 0.050]], rtol=1e-12, atol=0)
    assert np.allclose(arc["tables"]["fall_transition"]["values"], [[0.008, 0.016], [0.032, 0.040]], rtol=1e-12, atol=0)
    assert arc["tables"]["cell_rise"]["index_1"] == [0.01, 0.5]
    assert arc["tables"]["cell_rise"]["index_2"] == [0.001, 0.01]


def test_cell_record_non_switching_raises(measured):
    measured["non_switching"] = ["Y_A/0/0/fall"]
    with pytest.raises(ReduceError, match="non-switching"):
        tables.cell_record(kit_cell(), [inverter_arc()], measured, VDD)


def test_cell_record_missing_point_raises(measured):
    del measured["points"]["Y_A/0/1"]
    with pytest.raises(ReduceError, match="missing at point 0,1"):
        tables.cell_record(kit_cell(), [inverter_arc()], measured, VDD)


@pytest.mark.parametrize("table", TABLES)
def test_cell_record_missing_table_raises(measured, table):
    del measured["points"]["Y_A/1/0"][table]
    with pytest.raises(ReduceError, match=f"{table} missing at point 1,0"):
        tables.cell_record(kit_cell(), [inverter_arc()], measured, VDD)


def test_cell_record_non_finite_entry_raises(measured):
    measured["points"]["Y_A/1/0"]["cell_fall"] = math.inf
    with pytest.raises(ReduceError, match="not finite"):
        tables.cell_record(kit_cell(), [inverter_arc()], measured, VDD)


def test_cell_record_without_charge_raises(measured):
    del measured["points"]["Y_A/1/1"]["charge"]
    with pytest.raises(ReduceError, match="no capacitance measured for A"):
        tables.cell_record(kit_cell(), [inverter_arc()], measured, VDD)


@pytest.mark.parametrize("rise, fall", [(-4.5e-15, 3.6e-15), (4.5e-15, -3.6e-15), (0.0, 3.6e-15), (4.5e-15, 0.0)])
def test_pin_capacitance_wrong_sign_raises(measured, rise, fall):
    measured["points"]["Y_A/1/1"]["charge"] = {"rise": rise, "fall": fall}
    with pytest.raises(ReduceError, match="wrong sign"):
        tables.pin_capacitances([inverter_arc()], measured["points"], VDD)


def test_pin_capacitance_small_positive_charge(measured):
    measured["points"]["Y_A/1/1"]["charge"] = {"rise": 1e-20, "fall": 1e-20}
    found = tables.pin_capacitances([inverter_arc()], measured["points"], VDD)
    assert found["A"]["rise"] == pytest.approx(1e-20 / VDD * 1e12, rel=1e-12)


# Three-state cell

EBUF_ENABLE = Arc("case_ebuf", "Z", SideState("TE_B", "negative_unate", ()), "three_state_enable", (0.01, 0.5), (0.001, 0.01),
                  sides=((("A", True),), (("A", False),)))
EBUF_DISABLE = Arc("case_ebuf", "Z", SideState("TE_B", "positive_unate", ()), "three_state_disable", (0.01, 0.5), (0.001, 0.01),
                   sides=((("A", False),), (("A", True),)))
EBUF_ARCS = [Arc("case_ebuf", "Z", SideState("A", "positive_unate", (("TE_B", False),)), "combinational", (0.01, 0.5), (0.001, 0.01)),
             EBUF_ENABLE, EBUF_DISABLE]


def ebuf_cell():
    return dict(kit_cell(), name="case_ebuf", cell_footprint="ebufn",
                pins=[{"name": "A", "direction": "input"}, {"name": "TE_B", "direction": "input"},
                      {"name": "Z", "direction": "output", "function": "A", "three_state": "TE_B"}])


@pytest.fixture
def ebuf_measured():
    """A 2 x 2 result of every arc of the three-state buffer, with its three charge points."""
    combinational = result_from({"cell_rise": [[20, 30], [40, 50]], "rise_transition": [[10, 20], [40, 50]],
                                 "cell_fall": [[15, 25], [35, 45]], "fall_transition": [[8, 16], [32, 40]]}, "Z_A_TE_B0")
    enable = result_from({"cell_rise": [[60, 70], [80, 90]], "rise_transition": [[30, 40], [50, 60]],
                          "cell_fall": [[55, 65], [75, 85]], "fall_transition": [[25, 35], [45, 55]]}, "Z_TE_B_enable")
    disable = result_from({"cell_rise": [[98, 120], [140, 160]], "rise_transition": [[190, 415], [192, 417]],
                           "cell_fall": [[87, 110], [130, 150]], "fall_transition": [[186, 410], [188, 413]]}, "Z_TE_B_disable")
    points = {**combinational["points"], **enable["points"], **disable["points"]}
    points["Z_A_TE_B0/1/1"]["charge"] = {"rise": 4.5e-15, "fall": 3.6e-15}
    points["TE_B_charge/0/0"] = {"charge": {"rise": 9.0e-15, "fall": 8.1e-15}}
    points["Z_off/0/0"] = {"charge": {"rise": 5.4e-15, "fall": 7.2e-15}}
    return {"points": points, "non_switching": []}


def test_three_state_cell_record(ebuf_measured):
    record = tables.cell_record(ebuf_cell(), EBUF_ARCS, ebuf_measured, VDD)
    pins = {pin["name"]: pin for pin in record["pins"]}
    progress(f"Z capacitance {pins['Z']['capacitance']:.6f} pF, TE_B {pins['TE_B']['capacitance']:.6f} pF")
    assert (pins["Z"]["function"], pins["Z"]["three_state"], pins["Z"]["max_capacitance"]) == ("A", "TE_B", 0.01)
    assert pins["Z"]["rise_capacitance"] == pytest.approx(5.4e-15 / VDD * 1e12, rel=1e-12)
    assert pins["Z"]["fall_capacitance"] == pytest.approx(7.2e-15 / VDD * 1e12, rel=1e-12)
    assert pins["Z"]["capacitance"] == pytest.approx(6.3e-15 / VDD * 1e12, rel=1e-12)
    assert pins["TE_B"]["rise_capacitance"] == pytest.approx(9.0e-15 / VDD * 1e12, rel=1e-12)
    assert pins["TE_B"]["fall_capacitance"] == pytest.approx(8.1e-15 / VDD * 1e12, rel=1e-12)
    assert pins["A"]["capacitance"] == pytest.approx(4.05e-15 / VDD * 1e12, rel=1e-12)
    assert [(arc["related_pin"], arc["timing_type"], arc["timing_sense"], arc["when"]) for arc in record["arcs"]] == [
        ("A", "combinational", "positive_unate", "!TE_B"), ("TE_B", "three_state_enable", "negative_unate", None),
        ("TE_B", "three_state_disable", "positive_unate", None)]
    assert [list(arc["tables"]) for arc in record["arcs"]] == [list(TABLES)] * 3
    assert np.allclose(record["arcs"][2]["tables"]["cell_rise"]["values"], [[0.098, 0.120], [0.140, 0.160]], rtol=1e-12, atol=0)
    assert np.allclose(record["arcs"][2]["tables"]["rise_transition"]["values"], [[0.190, 0.415], [0.192, 0.417]], rtol=1e-12, atol=0)
    assert np.allclose(record["arcs"][2]["tables"]["cell_fall"]["values"], [[0.087, 0.110], [0.130, 0.150]], rtol=1e-12, atol=0)
    assert np.allclose(record["arcs"][2]["tables"]["fall_transition"]["values"], [[0.186, 0.410], [0.188, 0.413]], rtol=1e-12, atol=0)


@pytest.mark.parametrize("removed", ["charge", "point"])
def test_three_state_output_without_charge_raises(ebuf_measured, removed):
    if removed == "charge":
        del ebuf_measured["points"]["Z_off/0/0"]["charge"]
    else:
        del ebuf_measured["points"]["Z_off/0/0"]
    with pytest.raises(ReduceError, match="no capacitance measured for the three-state output Z"):
        tables.cell_record(ebuf_cell(), EBUF_ARCS, ebuf_measured, VDD)
    progress(f"Z_off without its {removed}: raises")


def test_three_state_enable_pin_without_charge_raises(ebuf_measured):
    del ebuf_measured["points"]["TE_B_charge/0/0"]
    with pytest.raises(ReduceError, match="no capacitance measured for TE_B"):
        tables.cell_record(ebuf_cell(), EBUF_ARCS, ebuf_measured, VDD)


@pytest.mark.parametrize("rise, fall", [(-5.4e-15, 7.2e-15), (5.4e-15, -7.2e-15), (0.0, 7.2e-15), (5.4e-15, 0.0)])
def test_three_state_output_charge_wrong_sign_raises(ebuf_measured, rise, fall):
    ebuf_measured["points"]["Z_off/0/0"]["charge"] = {"rise": rise, "fall": fall}
    with pytest.raises(ReduceError, match="case_ebuf Z: charge has the wrong sign"):
        tables.cell_record(ebuf_cell(), EBUF_ARCS, ebuf_measured, VDD)
    progress(f"Z_off charge {rise:g}, {fall:g} C: raises")


def test_disable_tables_hold_transitions(ebuf_measured):
    found = tables.arc_tables(EBUF_DISABLE, ebuf_measured["points"])
    assert list(found) == list(TABLES)
    progress("disable arc: all four tables")


@pytest.mark.parametrize("table", TABLES)
def test_disable_table_missing_raises(ebuf_measured, table):
    del ebuf_measured["points"]["Z_TE_B_disable/0/1"][table]
    with pytest.raises(ReduceError, match=f"Z_TE_B_disable: {table} missing at point 0,1"):
        tables.arc_tables(EBUF_DISABLE, ebuf_measured["points"])
    progress(f"disable arc without {table} at 0,1: raises")


@pytest.mark.parametrize("order", [(0, 1, 2), (0, 2, 1)])
def test_three_state_groups(order):
    arc_list = [EBUF_ARCS[index] for index in order]
    found = {group["name"]: group for group in tables.groups(arc_list)}
    kinds = [arc_list[1].timing_type, arc_list[2].timing_type]
    assert list(found) == ["Z A rise", "Z A fall"] + [f"Z TE_B {kind} {edge}" for kind in kinds for edge in ("rise", "fall")]
    assert found["Z TE_B three_state_disable rise"]["tables"] == ("cell_rise", "rise_transition")
    assert found["Z TE_B three_state_disable fall"]["tables"] == ("cell_fall", "fall_transition")
    assert found["Z TE_B three_state_enable rise"]["tables"] == ("cell_rise", "rise_transition")
    rise_entries = found["Z TE_B three_state_disable rise"]["entries"]
    assert {(arc, table, kind) for arc, _, table, kind in rise_entries} == \
        {("Z_TE_B_disable", "cell_rise", "delay"), ("Z_TE_B_disable", "rise_transition", "delay")}
    enable_arcs = {arc for arc, _, _, _ in found["Z TE_B three_state_enable fall"]["entries"]}
    assert enable_arcs == {"Z_TE_B_enable"}
    progress(f"arc order {order}: {len(found)} groups, enable and disable apart, disable rise holds cell_rise and rise_transition")


def test_three_state_groups_over_grid_points():
    points, _ = montecarlo.grid_points(EBUF_ARCS)
    on_grid = tables.groups(EBUF_ARCS, points)
    at_points = tables.groups(EBUF_ARCS)
    assert [(group["name"], group["tables"]) for group in on_grid] == [(group["name"], group["tables"]) for group in at_points]
    assert all(arc in {"Z_A_TE_B0", "Z_TE_B_enable", "Z_TE_B_disable"} for group in on_grid for arc, _, _, _ in group["entries"])
