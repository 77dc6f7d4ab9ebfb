"""Tables, ranking and the percentile instance"""

import math

import numpy as np

from .montecarlo import grid

DELAY_TABLES = ("cell_rise", "cell_fall")
TRANSITION_OF = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


class ReduceError(ValueError):
    """Results that can't be reduced to a library."""


def arc_tables(arc, points):
    """NLDM tables of one arc in the library's units (ns)."""
    tables = {}
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        values = []
        for i in range(len(arc.slews)):
            row = []
            for j in range(len(arc.loads)):
                entry = points.get(f"{arc.name}/{i}/{j}")
                if entry is None or name not in entry:
                    raise ReduceError(f"{arc.cell} {arc.name}: {name} missing at point {i},{j}")
                value = entry[name] * 1e9
                if not math.isfinite(value):
                    raise ReduceError(f"{arc.cell} {arc.name}: {name} is not finite at point {i},{j}")
                row.append(value)
            values.append(row)
        tables[name] = {"index_1": list(arc.slews), "index_2": list(arc.loads), "values": values}
    return tables


def pin_capacitances(arc_list, points, vdd):
    """Rise and fall capacitance of each input pin in pF, charge over swing."""
    found = {}
    for arc in arc_list:
        for key, entry in points.items():
            if key.startswith(arc.name + "/") and "charge" in entry and arc.related_pin not in found:
                charge = entry["charge"]
                rise, fall = charge["rise"] / vdd * 1e12, charge["fall"] / vdd * 1e12
                if not (rise > 0 and fall > 0):
                    raise ReduceError(f"{arc.cell} {arc.related_pin}: input charge has the wrong sign ({rise}, {fall} pF)")
                found[arc.related_pin] = {"rise": rise, "fall": fall}
    return found


def cell_record(kit_cell, arc_list, result, vdd):
    """A cell as the Liberty writer takes it, from one characterisation result."""
    if result["non_switching"]:
        raise ReduceError(f"{kit_cell['name']}: result has non-switching points {result['non_switching'][:4]}")
    points = result["points"]
    capacitance = pin_capacitances(arc_list, points, vdd)
    pins = []
    for pin in kit_cell["pins"]:
        entry = {key: pin[key] for key in ("name", "direction", "function", "three_state", "related_power_pin", "related_ground_pin") if key in pin}
        if pin["direction"] == "input":
            if pin["name"] not in capacitance:
                raise ReduceError(f"{kit_cell['name']}: no capacitance measured for {pin['name']}")
            rise, fall = capacitance[pin["name"]]["rise"], capacitance[pin["name"]]["fall"]
            entry.update(capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall,
                         max_transition=max(max(arc.slews) for arc in arc_list))
        else:
            loads = [max(arc.loads) for arc in arc_list if arc.output == pin["name"]]
            if loads:
                entry["max_capacitance"] = max(loads)
        pins.append(entry)
    arcs = []
    for arc in arc_list:
        arcs.append({"pin": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                     "timing_sense": arc.sense, "when": arc.when, "tables": arc_tables(arc, points)})
    return {"name": kit_cell["name"], "area": kit_cell["lef_area"], "cell_footprint": kit_cell.get("cell_footprint"),
            "pg_pins": kit_cell["pg_pins"], "pins": pins, "arcs": arcs}


def delay_entries(arc_list, points):
    """Each delay entry of every arc with the transition of the same output edge, in table order."""
    entries = []
    for arc in arc_list:
        for name in DELAY_TABLES:
            for i, j, _, _ in grid(arc):
                key = f"{arc.name}/{i}/{j}"
                if key not in points or name not in points[key] or TRANSITION_OF[name] not in points[key]:
                    raise ReduceError(f"{arc.cell} {arc.name}: {name} missing at point {i},{j}")
                entry = points[key]
                entries.append((arc.name, name, entry[name], entry[TRANSITION_OF[name]]))
    return entries


def slowdown(arc_list, fresh, sample, arc_name=None, table=None):
    """Mean delay push-out of a sample, each entry over the fresh output transition.

    The fresh transition is always positive, while a delay can be negative at a
    slow input and a light load, so a ratio of delays or its logarithm would
    misorder such samples. A non-switching sample is slowest (infinite).
    """
    if sample["non_switching"]:
        return math.inf
    fresh_entries = delay_entries(arc_list, fresh["points"])
    sample_entries = delay_entries(arc_list, sample["points"])
    terms = []
    for (name, table_name, fresh_delay, fresh_transition), (_, _, aged_delay, _) in zip(fresh_entries, sample_entries):
        if arc_name is not None and name != arc_name:
            continue
        if table is not None and table_name != table:
            continue
        if not (math.isfinite(fresh_delay) and math.isfinite(aged_delay) and math.isfinite(fresh_transition)):
            raise ReduceError(f"non-finite delay in {name} {table_name}")
        if fresh_transition <= 0:
            raise ReduceError(f"fresh transition of {name} {table_name} is not positive")
        terms.append((aged_delay - fresh_delay) / fresh_transition)
    if not terms:
        raise ReduceError(f"no delay entries for {arc_name or 'the cell'} {table or ''}".strip())
    return float(np.mean(terms))


def rank_order(scores):
    """Sample indices from fastest to slowest, ties broken by sample index."""
    return sorted(range(len(scores)), key=lambda index: (scores[index], index))


def percentile_rank(quantile, count):
    """Zero-based rank of the inverted empirical CDF at quantile."""
    if not 0.0 < quantile < 1.0:
        raise ReduceError(f"quantile {quantile} is outside (0, 1)")
    if count < 1:
        raise ReduceError("no samples to rank")
    return max(math.ceil(quantile * count - 1e-9) - 1, 0)


def percentile_instance(scores, quantile):
    order = rank_order(scores)
    return order[percentile_rank(quantile, len(scores))]


def rank_of(scores, index):
    """Rank (1 = fastest) of one sample within a distribution."""
    return rank_order(scores).index(index) + 1
