"""Reduction and ranking tests"""

import math

import numpy as np
import pytest

from futlib import tables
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
