"""Flip-flop tables and its cell record"""

import math

from ..tables import ReduceError


def _value(entry, table, key, scale):
    if entry is None or table not in entry:
        raise ReduceError(f"{table} missing at {key}")
    value = entry[table] * scale
    if isinstance(entry[table], bool) or not math.isfinite(value):
        raise ReduceError(f"{table} at {key} is {entry[table]!r}, not a finite number")
    return value


def arc_tables(arc, points):
    """Tables of one delay arc or constraint in the library's units (ns)."""
    tables = {}
    for name in arc.tables():
        if getattr(arc, "one_dimensional", False):
            row = [_value(points.get(f"{arc.name}/{i}/0"), name, f"{arc.name}/{i}/0", 1e9) for i in range(len(arc.slews))]
            tables[name] = {"index_1": list(arc.slews), "values": [row]}
            continue
        values = [[_value(points.get(f"{arc.name}/{i}/{j}"), name, f"{arc.name}/{i}/{j}", 1e9) for j in range(len(arc.loads))]
                  for i in range(len(arc.slews))]
        tables[name] = {"index_1": list(arc.slews), "index_2": list(arc.loads), "values": values}
    return tables


def cell_record(kit_cell, arc_list, result, capacitance):
    """A flip-flop as the Liberty writer takes it: the kit's interface and futlib's tables.

    capacitance maps each input pin to its rise and fall capacitance in pF.
    """
    if result["non_switching"]:
        raise ReduceError(f"{kit_cell['name']}: result has non-switching points {result['non_switching'][:4]}")
    points = result["points"]
    delay_arcs = [arc for arc in arc_list if not hasattr(arc, "table_cases")]
    pins = []
    for pin in kit_cell["pins"]:
        entry = {key: pin[key] for key in ("name", "direction", "function", "three_state", "clock", "nextstate_type",
                                            "related_power_pin", "related_ground_pin") if key in pin}
        if pin["direction"] == "input":
            if pin["name"] not in capacitance:
                raise ReduceError(f"{kit_cell['name']}: no capacitance measured for {pin['name']}")
            rise, fall = capacitance[pin["name"]]["rise"], capacitance[pin["name"]]["fall"]
            entry.update(capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall,
                         max_transition=max(max(arc.slews) for arc in arc_list))
        else:
            loads = [max(arc.loads) for arc in delay_arcs if arc.output == pin["name"]]
            if loads:
                entry["max_capacitance"] = max(loads)
        pins.append(entry)
    arcs = []
    for arc in arc_list:
        record = {"pin": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                  "tables": arc_tables(arc, points)}
        if arc in delay_arcs:
            record["timing_sense"] = arc.sense
        if getattr(arc, "related_output_pin", None):
            record["related_output_pin"] = arc.related_output_pin
        arcs.append(record)
    return {"name": kit_cell["name"], "area": kit_cell["lef_area"], "cell_footprint": kit_cell.get("cell_footprint"),
            "pg_pins": kit_cell["pg_pins"], "ff": kit_cell["ff"], "test_cell": kit_cell.get("test_cell"),
            "pins": pins, "arcs": arcs}


def pin_capacitances(points, vdd):
    """Rise and fall capacitance of each input pin in pF, charge over swing from its charge item."""
    found = {}
    for key, entry in points.items():
        if not key.endswith("_charge/0/0"):
            continue
        pin = key[:-len("_charge/0/0")]
        rise, fall = entry["charge"]["rise"] / vdd * 1e12, entry["charge"]["fall"] / vdd * 1e12
        if not (rise > 0 and fall > 0):
            raise ReduceError(f"{pin}: charge has the wrong sign ({rise}, {fall} pF)")
        found[pin] = {"rise": rise, "fall": fall}
    return found
