"""Tables, ranking and the percentile instance"""

import math
import time

import numpy as np

from . import arcs as arcs_module
from . import montecarlo
from .montecarlo import grid

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CONSTRAINT_TABLES = {"rise": ("rise_constraint",), "fall": ("fall_constraint",)}
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-12
CONSTRAINT_BOUND = 10e-12
# Figures this close, relative and absolute, count as a tie
TIE = 1e-9
# The repair stops below half a bound, or after this many moves
REPAIR_STOP = 0.5
REPAIR_MOVES = 50


class ReduceError(ValueError):
    """Results that can't be reduced to a library."""


def arc_tables(arc, points):
    """NLDM tables of one arc in the library's units (ns)."""
    tables = {}
    for name in arc.tables():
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
    """Rise and fall capacitance of each input pin and three-state output in pF, charge over swing."""
    found = {}
    charges = [(arc.related_pin, arc.name) for arc in arc_list if not arc.three_state]
    charges += [(probe.pin, probe.name) for probe in arcs_module.charge_points(arc_list)]
    for pin, name in charges:
        for key, entry in points.items():
            if key.startswith(name + "/") and "charge" in entry and pin not in found:
                charge = entry["charge"]
                rise, fall = charge["rise"] / vdd * 1e12, charge["fall"] / vdd * 1e12
                if not (rise > 0 and fall > 0):
                    raise ReduceError(f"{arc_list[0].cell} {pin}: charge has the wrong sign ({rise}, {fall} pF)")
                found[pin] = {"rise": rise, "fall": fall}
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
            # A study of data arcs alone measures no three-state output
            if pin.get("three_state") and any(arc.three_state and arc.output == pin["name"] for arc in arc_list):
                if pin["name"] not in capacitance:
                    raise ReduceError(f"{kit_cell['name']}: no capacitance measured for the three-state output {pin['name']}")
                rise, fall = capacitance[pin["name"]]["rise"], capacitance[pin["name"]]["fall"]
                entry.update(capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall)
        pins.append(entry)
    arcs = []
    for arc in arc_list:
        arcs.append({"pin": arc.output, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                     "timing_sense": arc.sense, "when": arc.when, "tables": arc_tables(arc, points)})
    return {"name": kit_cell["name"], "area": kit_cell["lef_area"], "cell_footprint": kit_cell.get("cell_footprint"),
            "pg_pins": kit_cell["pg_pins"], "pins": pins, "arcs": arcs}


def bound(fresh_value, kind="delay"):
    """Accuracy bound of one entry in seconds: 5% or 2 ps for delays and transitions, 10 ps for constraints."""
    if not math.isfinite(fresh_value):
        raise ReduceError(f"fresh value {fresh_value} is not finite")
    if kind == "constraint":
        return CONSTRAINT_BOUND
    if kind != "delay":
        raise ReduceError(f"unknown entry kind {kind!r}")
    return max(RELATIVE_BOUND * abs(fresh_value), ABSOLUTE_BOUND)


def _group_key(arc):
    """Group of an arc: its output and related pin, and for a constraint or three-state arc also its kind."""
    if arc.timing_type in CONSTRAINT_TYPES:
        return (arc.output, arc.timing_type), f"{arc.output} {arc.timing_type}", "constraint"
    if arc.three_state:
        return (arc.output, arc.related_pin, arc.timing_type), f"{arc.output} {arc.related_pin} {arc.timing_type}", "delay"
    return (arc.output, arc.related_pin), f"{arc.output} {arc.related_pin}", "delay"


def groups(arc_list, points=None, by="arc"):
    """Rise and fall group of each output pin and related pin, or of each constraint kind.

    Groups follow the arc list, which follows the kit's pin order, and rise comes
    before fall. by="output" gives the former groups of one output pin over every
    related pin, kept for the rule study. Each entry is (arc name, point key,
    table, kind).
    """
    if by not in ("arc", "output"):
        raise ReduceError(f"unknown grouping {by!r}")
    points = points if points is not None else montecarlo.ranking_points(arc_list)
    found = {}
    for arc, key, _, _ in points:
        # Skip charge points, which hold no tables
        if arc.timing_type == "capacitance":
            continue
        group_key, label, kind = _group_key(arc)
        if by == "output":
            group_key, label = (arc.output,), arc.output
        for edge in ("rise", "fall"):
            names = CONSTRAINT_TABLES[edge] if kind == "constraint" else \
                tuple(name for name in EDGE_TABLES[edge] if name in arc.tables())
            group = found.setdefault(group_key + (edge,), {"name": f"{label} {edge}", "pin": arc.output, "edge": edge,
                                                            "tables": names, "entries": []})
            for table in names:
                group["entries"].append((arc.name, key, table, kind))
    if not found:
        raise ReduceError("no ranking points, so no groups")
    return list(found.values())


def statistic(group, fresh_points, sample):
    """Mean push-out of a group's entries in units of each entry's bound; inf for a non-switching sample."""
    if sample["non_switching"]:
        return math.inf
    terms = []
    for arc_name, key, table, kind in group["entries"]:
        fresh_entry, aged_entry = fresh_points.get(key), sample["points"].get(key)
        if fresh_entry is None or table not in fresh_entry:
            raise ReduceError(f"{arc_name}: fresh {table} missing at {key}")
        if aged_entry is None or table not in aged_entry:
            raise ReduceError(f"{arc_name}: {sample.get('label', 'sample')} has no {table} at {key}")
        fresh_value, aged_value = fresh_entry[table], aged_entry[table]
        if not (math.isfinite(fresh_value) and math.isfinite(aged_value)):
            raise ReduceError(f"{arc_name}: {table} at {key} is not finite")
        terms.append((aged_value - fresh_value) / bound(fresh_value, kind))
    if not terms:
        raise ReduceError(f"group {group['name']} has no entries")
    return sum(terms) / len(terms)


def correlation(first, second):
    """Pearson correlation; 0 where the second series does not vary."""
    x, y = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    dx, dy = x - x.mean(), y - y.mean()
    spread_x, spread_y = math.sqrt(float(dx @ dx)), math.sqrt(float(dy @ dy))
    if spread_x == 0.0:
        raise ReduceError("a stressed device's shift does not vary over the samples")
    if spread_y == 0.0:
        return 0.0
    return float(dx @ dy) / (spread_x * spread_y)


def rank_correlation(first, second):
    """Spearman's rank correlation of two series without ties."""
    if len(first) != len(second) or len(first) < 3:
        raise ReduceError(f"rank correlation needs two series of equal length, at least 3 ({len(first)}, {len(second)})")
    if len(set(first)) != len(first) or len(set(second)) != len(second):
        raise ReduceError("rank correlation of tied values is not defined here")
    if not all(math.isfinite(value) for value in list(first) + list(second)):
        raise ReduceError("rank correlation of a non-finite value")
    ranks = [np.argsort(np.argsort(series)).astype(float) for series in (first, second)]
    return correlation(ranks[0], ranks[1])


def slope(shifts, values):
    """Least-squares slope of values against shifts."""
    x, y = np.asarray(shifts, dtype=float), np.asarray(values, dtype=float)
    dx = x - x.mean()
    spread = float(dx @ dx)
    if spread == 0.0:
        raise ReduceError("a stressed device's shift does not vary over the samples")
    return float(dx @ (y - y.mean())) / spread


def strongest(values):
    """Index of the largest magnitude; values within TIE of it go to the first."""
    largest = max(abs(value) for value in values)
    return next(index for index, value in enumerate(values) if abs(value) >= largest * (1.0 - TIE) - TIE)


def check_sample_count(samples, percentile):
    """Refuse a sample count too small for the percentile's rank to mean anything."""
    if not 0.0 < percentile < 100.0:
        raise ReduceError(f"percentile {percentile:g} is outside (0, 100)")
    needed = max(100.0 / percentile, 100.0 / (100.0 - percentile))
    if samples < needed - 1e-9:
        raise ReduceError(f"{samples} samples are too few for the {percentile:g}th percentile, which needs {math.ceil(needed - 1e-9)}")


def model_entries(group_list):
    """Every (arc, point key, table, kind) that a group ranks on, each once, in group order."""
    return list(dict.fromkeys(entry for group in group_list for entry in group["entries"]))


def entry_bound(fresh_points, entry):
    arc_name, key, table, kind = entry
    fresh_entry = fresh_points.get(key)
    if fresh_entry is None or table not in fresh_entry:
        raise ReduceError(f"{arc_name}: fresh {table} missing at {key}")
    return bound(fresh_entry[table], kind)


def fit_model(entries, fresh_points, samples, shift_rows, devices, finite):
    """Least-squares model of every entry, in bounds, on the shifts of the stressed devices.

    Returns the intercept at the mean shifts, the mean shifts, the coefficients
    (devices by entries, in bounds per volt) and each entry's largest residual
    over the fitted samples.
    """
    needed = len(devices) + 2
    if len(finite) < needed:
        raise ReduceError(f"only {len(finite)} samples switch at every ranking point, and the linear model of "
                          f"{len(devices)} device shifts needs at least {needed}")
    bounds = np.array([entry_bound(fresh_points, entry) for entry in entries])
    values = np.array([[sample_value(samples[k], key, table) for _, key, table, _ in entries] for k in finite]) / bounds
    if not np.isfinite(values).all():
        raise ReduceError("a sample that switches everywhere holds a value that is not finite")
    shifts = np.array([[shift_rows[k][device] for device in devices] for k in finite], dtype=float)
    means = shifts.mean(axis=0)
    design = np.hstack([np.ones((len(finite), 1)), shifts - means])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise ReduceError(f"the shifts of {len(devices)} devices over {len(finite)} samples do not determine a linear "
                          f"model (rank {rank} of {design.shape[1]})")
    residuals = np.abs(values - design @ solution).max(axis=0)
    return {"intercept": solution[0], "means": means, "coefficients": solution[1:], "residuals": residuals}


def entry_quantiles(entries, fresh_points, samples, quantile):
    """Each entry's q-quantile over every sample, in bounds."""
    position = percentile_rank(quantile, len(samples))
    found = []
    for entry in entries:
        arc_name, key, table, _ = entry
        value = sorted(sample_value(sample, key, table) for sample in samples)[position]
        if not math.isfinite(value):
            raise ReduceError(f"{arc_name}: the samples at the {table} quantile of {key} do not switch, so no instance sits there")
        found.append(value / entry_bound(fresh_points, entry))
    return np.array(found)


def repair(model, targets, devices, shift_rows, current, sources):
    """Move single devices to other sampled shifts while the worst predicted distance exceeds half a bound.

    Each round takes the move that lowers the worst distance most; ties go to the
    smaller sum of squared distances, then to device order, then to sample index.
    """
    def predicted(shifts):
        return model["intercept"] + (np.array([shifts[device] for device in devices]) - model["means"]) @ model["coefficients"]

    current, sources = dict(current), dict(sources)
    distance = predicted(current) - targets
    worst_before = float(np.abs(distance).max())
    moves = []
    while float(np.abs(distance).max()) > REPAIR_STOP and len(moves) < REPAIR_MOVES:
        worst = float(np.abs(distance).max())
        best = None
        for index, device in enumerate(devices):
            column = np.array([row[device] for row in shift_rows]) - current[device]
            trial = distance[None, :] + column[:, None] * model["coefficients"][index][None, :]
            worsts, squares = np.abs(trial).max(axis=1), (trial * trial).sum(axis=1)
            for k in range(len(shift_rows)):
                if column[k] == 0.0:
                    continue
                score = (float(worsts[k]), float(squares[k]))
                if best is None or better(score, best["score"]):
                    best = {"score": score, "device": device, "sample": k, "trial": trial[k]}
        if best is None or not best["score"][0] < worst - TIE:
            break
        moves.append({"device": best["device"], "from_sample": sources[best["device"]], "sample": best["sample"],
                      "shift": shift_rows[best["sample"]][best["device"]], "worst_before": worst,
                      "worst_after": best["score"][0]})
        current[best["device"]] = shift_rows[best["sample"]][best["device"]]
        sources[best["device"]] = best["sample"]
        distance = best["trial"]
    return {"shifts": current, "sources": sources, "moves": moves, "distances": distance,
            "worst_before": worst_before, "worst_after": float(np.abs(distance).max()),
            "at_cap": len(moves) >= REPAIR_MOVES}


def better(score, best):
    """A worst distance lower by more than TIE wins, then a smaller sum of squares; a full tie keeps the first."""
    if score[0] < best[0] - TIE:
        return True
    if score[0] > best[0] + TIE:
        return False
    return score[1] < best[1] - TIE


def percentile_groups(group_list, fresh_points, samples, shift_record, quantile, attribution="slope", with_repair=True):
    """Each group's sample at the quantile, each stressed PMOS's group, and the repaired instance's shifts.

    attribution="correlation" and with_repair=False give the former rules, kept
    for the rule study.
    """
    if attribution not in ("slope", "correlation"):
        raise ReduceError(f"unknown attribution {attribution!r}")
    count = len(samples)
    if count != shift_record["samples"] or count != len(shift_record["shifts"]):
        raise ReduceError(f"{count} sample results for {shift_record['samples']} recorded shifts")
    statistics = [[statistic(group, fresh_points, sample) for sample in samples] for group in group_list]
    chosen = [percentile_instance(values, quantile) for values in statistics]

    # Attribute over the samples that switch everywhere
    finite = [k for k in range(count) if all(math.isfinite(values[k]) for values in statistics)]
    if len(finite) < 3:
        raise ReduceError(f"only {len(finite)} samples switch at every ranking point, too few to attribute devices")
    measure = slope if attribution == "slope" else correlation
    rows = shift_record["shifts"]
    devices, stressed, shifts, sources = [], [], {}, {}
    for index, device in enumerate(shift_record["devices"]):
        if shift_record["stress_time_years"][index] == 0.0:
            devices.append({"name": device, "group": None, "group_sample": None, "sample": None, "slopes": [],
                            "shift": 0.0})
            shifts[device] = 0.0
            continue
        series = [rows[k][device] for k in finite]
        figures = [measure(series, [values[k] for k in finite]) for values in statistics]
        group_index = strongest(figures)
        stressed.append(device)
        sources[device] = chosen[group_index]
        shifts[device] = rows[chosen[group_index]][device]
        devices.append({"name": device, "group": group_list[group_index]["name"], "group_sample": chosen[group_index],
                        "sample": chosen[group_index], "slopes" if attribution == "slope" else "correlations": figures,
                        "shift": shifts[device]})

    # Repair toward every entry's quantile
    repaired = None
    if with_repair and stressed:
        started = time.perf_counter()
        entries = model_entries(group_list)
        model = fit_model(entries, fresh_points, samples, rows, stressed, finite)
        targets = entry_quantiles(entries, fresh_points, samples, quantile)
        fitted = time.perf_counter()
        result = repair(model, targets, stressed, rows, shifts, sources)
        shifts.update(result["shifts"])
        for device in devices:
            if device["group"] is not None:
                device["sample"] = result["sources"][device["name"]]
                device["shift"] = shifts[device["name"]]
        repaired = {"moves": result["moves"], "worst_before": result["worst_before"],
                    "worst_after": result["worst_after"], "at_cap": result["at_cap"],
                    "fitted_samples": len(finite), "entries": len(entries),
                    "predicted": {f"{key} {table}": float(value)
                                  for (_, key, table, _), value in zip(entries, result["distances"])},
                    "residuals": table_residuals(entries, model["residuals"]),
                    "fit_seconds": fitted - started, "move_seconds": time.perf_counter() - fitted}

    group_rows = [{"name": group["name"], "tables": list(group["tables"]), "sample": chosen[g],
                   "rank": rank_of(statistics[g], chosen[g]), "statistic": statistics[g][chosen[g]],
                   "statistics": statistics[g]} for g, group in enumerate(group_list)]
    return {"groups": group_rows, "devices": devices, "shifts": shifts, "repair": repaired}


def table_residuals(entries, residuals):
    """Largest residual of each arc's table over its ranking points, in bounds."""
    worst = {}
    for (arc_name, _, table, _), value in zip(entries, residuals):
        name = f"{arc_name} {table}"
        worst[name] = max(worst.get(name, 0.0), float(value))
    return worst


def sample_value(sample, key, table):
    """One stored entry of a sample, inf where the sample did not switch."""
    entry = sample["points"].get(key)
    if entry is None:
        raise ReduceError(f"{sample.get('label', 'a sample')} has no point {key}")
    if table in entry:
        return entry[table]
    edge = "rise" if table in EDGE_TABLES["rise"] else "fall"
    if f"{key}/{edge}" not in sample["non_switching"]:
        raise ReduceError(f"{sample.get('label', 'a sample')} has no {table} at {key}")
    return math.inf


def distances(arc_list, fresh_points, samples, instance, quantile, predicted=None):
    """The instance against the per-entry quantile of the samples at every ranking point of every table.

    rank counts the samples at or below the instance, so an instance equal to
    the quantile sits at rank ceil(q N). A sample that does not switch at a point
    counts as infinitely slow there. predicted gives the repair's model distance
    of each "key table" in bounds, written beside the simulated one.
    """
    position = percentile_rank(quantile, len(samples))
    rows = []
    for arc, key, _, _ in montecarlo.ranking_points(arc_list):
        for table in arc.tables():
            fresh_value = fresh_points[key][table]
            if key not in instance["points"] or table not in instance["points"][key]:
                raise ReduceError(f"{arc.name}: the instance has no {table} at {key}")
            value = instance["points"][key][table]
            values = sorted(sample_value(sample, key, table) for sample in samples)
            quantile_value = values[position]
            distance = value - quantile_value
            rows.append({"arc": arc.name, "table": table, "point": key, "rank": sum(1 for other in values if other <= value),
                         "samples": len(samples), "instance_ps": value * 1e12, "quantile_ps": quantile_value * 1e12,
                         "distance_ps": distance * 1e12, "distance_bounds": distance / bound(fresh_value)})
            if predicted is not None:
                rows[-1]["predicted_bounds"] = predicted[f"{key} {table}"]
    return rows


def far_tables(rows):
    """Worst distance of each table past its bound, keyed by table name: {table: row}."""
    worst = {}
    for row in rows:
        if abs(row["distance_bounds"]) > 1.0:
            if row["table"] not in worst or abs(row["distance_bounds"]) > abs(worst[row["table"]]["distance_bounds"]):
                worst[row["table"]] = row
    return worst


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
