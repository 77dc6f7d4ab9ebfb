"""Grid refinement"""

import dataclasses
import math
from pathlib import Path

from . import montecarlo

RELATIVE = 0.03
ABSOLUTE = 1.2e-12
MAX_INDEX = 16
MAX_ROUNDS = 4


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def over_bound(simulated, interpolated):
    return abs(simulated - interpolated) / max(RELATIVE * abs(simulated), ABSOLUTE)


def misses(simulated, interpolated):
    return over_bound(simulated, interpolated) > 1


def point_key(arc, slew, load):
    return f"{arc.name}/s{slew:.6e}/l{load:.6e}"


def second_scale(arc):
    """Seconds or farads per unit of the second axis: a load in pF, or a constraint's constrained slew in ns."""
    return getattr(arc, "second_scale", 1e-12)


def evaluation_points(arc_list, slews, loads):
    """Grid points, interval midpoints in each axis, and cell centres, in seconds and farads."""
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    wanted = []
    for arc in arc_list:
        for slew_set, load_set in ((slews, loads), (slew_mids, loads), (slews, load_mids), (slew_mids, load_mids)):
            for slew in slew_set:
                for load in load_set:
                    scale = second_scale(arc)
                    wanted.append((arc, point_key(arc, slew * 1e-9, load * scale), slew * 1e-9, load * scale))
    return wanted


def measured_value(values, arc, slew, load, table):
    """One measured entry at a grid or check point (ns, pF), which must be a finite number."""
    key = point_key(arc, slew * 1e-9, load * second_scale(arc))
    if key not in values:
        raise montecarlo.CharacteriseError(f"refinement point {key} was not measured")
    entry = values[key]
    if table not in entry:
        raise montecarlo.CharacteriseError(f"refinement point of {arc.name} at {slew} ns, {load} pF has no {table}")
    value = entry[table]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise montecarlo.CharacteriseError(f"refinement point of {arc.name} at {slew} ns, {load} pF has {table} {value!r}, not a number")
    return value


def interval_errors(arc_list, slews, loads, values, bound=over_bound):
    """Worst relative error and worst error over the bound of each slew and load interval.

    values maps point keys to measured entries. A centre that misses marks
    both of its intervals. Each checked point is listed as (relative error,
    miss, arc, table, slew, load, error over its bound).
    """
    slew_errors, slew_ratios = [0.0] * (len(slews) - 1), [0.0] * (len(slews) - 1)
    load_errors, load_ratios = [0.0] * (len(loads) - 1), [0.0] * (len(loads) - 1)
    checked = []

    def judge(arc, table, slew, load, interpolated, slew_interval=None, load_interval=None):
        simulated = measured_value(values, arc, slew, load, table)
        ratio = bound(simulated, interpolated)
        error = abs(simulated - interpolated) / max(abs(simulated), 1e-15)
        if slew_interval is not None:
            slew_errors[slew_interval] = max(slew_errors[slew_interval], error)
            slew_ratios[slew_interval] = max(slew_ratios[slew_interval], ratio)
        if load_interval is not None:
            load_errors[load_interval] = max(load_errors[load_interval], error)
            load_ratios[load_interval] = max(load_ratios[load_interval], ratio)
        checked.append((error, ratio > 1, arc.name, table, slew, load, ratio))

    for arc in arc_list:
        for table in arc.tables():
            def at(slew, load):
                return measured_value(values, arc, slew, load, table)

            # slew midpoints on every load line
            for i in range(len(slews) - 1):
                for load in loads:
                    judge(arc, table, (slews[i] + slews[i + 1]) / 2, load,
                          (at(slews[i], load) + at(slews[i + 1], load)) / 2, slew_interval=i)

            # load midpoints on every slew line
            for j in range(len(loads) - 1):
                for slew in slews:
                    judge(arc, table, slew, (loads[j] + loads[j + 1]) / 2,
                          (at(slew, loads[j]) + at(slew, loads[j + 1])) / 2, load_interval=j)

            # cell centres
            for i in range(len(slews) - 1):
                for j in range(len(loads) - 1):
                    corners = [at(s, l) for s in slews[i:i + 2] for l in loads[j:j + 2]]
                    judge(arc, table, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2,
                          sum(corners) / 4, slew_interval=i, load_interval=j)
    return slew_errors, slew_ratios, load_errors, load_ratios, checked


def worst_point(items):
    """The checked point furthest past its bound, not the one with the largest relative error,
    which can sit at a delay of a few picoseconds well inside 1.2 ps."""
    return max(items, key=lambda item: item[-1])


def split(values, ratios, limit):
    """Add the midpoint of each interval past the bound, furthest past first, up to limit points.

    Intervals are ranked by error over the bound and not by relative error,
    because a light-load interval can miss 4% on a delay of a few picoseconds
    while a heavy-load interval misses its bound by far more.
    """
    order = sorted((index for index, ratio in enumerate(ratios) if ratio > 1), key=lambda index: (-ratios[index], index))
    room = max(limit - len(values), 0)
    chosen = sorted(order[:room])
    added = [(values[index] + values[index + 1]) / 2 for index in chosen]
    return sorted(values + added), len(order) - len(chosen)


def combine(per_label, slews, loads):
    """Interval figures of several netlists, each the worst over them, and every checked point labelled."""
    slew_errors, slew_ratios = [0.0] * (len(slews) - 1), [0.0] * (len(slews) - 1)
    load_errors, load_ratios = [0.0] * (len(loads) - 1), [0.0] * (len(loads) - 1)
    checked = []
    for label, figures in per_label.items():
        slew_errors = [max(a, b) for a, b in zip(slew_errors, figures[0])]
        slew_ratios = [max(a, b) for a, b in zip(slew_ratios, figures[1])]
        load_errors = [max(a, b) for a, b in zip(load_errors, figures[2])]
        load_ratios = [max(a, b) for a, b in zip(load_ratios, figures[3])]
        checked += [(label,) + item for item in figures[4]]
    return slew_errors, slew_ratios, load_errors, load_ratios, checked


def refine_group(cell_record, arc_list, netlists, limits, run_dir, max_index=MAX_INDEX, measure=None, bound=over_bound):
    """Chain: refine one shared grid of arcs on every netlist given (label -> path).

    measure is the chain that simulates points, montecarlo.measure_chain by default, and
    bound gives a miss over its bound from the simulated and interpolated values.
    """
    measure = measure or montecarlo.measure_chain
    slews, loads = list(arc_list[0].slews), list(arc_list[0].loads)
    if max_index < max(len(slews), len(loads)):
        raise montecarlo.CharacteriseError(f"{cell_record['name']}: a cap of {max_index} points an axis is below the kit's "
                                           f"{len(slews)} x {len(loads)} grid")
    measured = {label: {} for label in netlists}
    rounds, core_seconds = [], 0.0
    for number in range(MAX_ROUNDS + 1):
        wanted = evaluation_points(arc_list, slews, loads)
        for label, path in netlists.items():
            missing = [point for point in wanted if point[1] not in measured[label]]
            if missing:
                points, non_switching, seconds = yield from measure(
                    cell_record, path, Path(run_dir) / label / f"round{number}", missing, limits)
                if non_switching:
                    raise montecarlo.CharacteriseError(f"refinement of {cell_record['name']} on {label}: no switching at {non_switching[:4]}")
                measured[label].update(points)
                core_seconds += seconds
        slew_errors, slew_ratios, load_errors, load_ratios, checked = combine(
            {label: interval_errors(arc_list, slews, loads, measured[label], bound) for label in netlists}, slews, loads)
        record = {"slews": slews, "loads": loads,
                  "slew_interval_errors": slew_errors, "slew_interval_over_bound": slew_ratios,
                  "load_interval_errors": load_errors, "load_interval_over_bound": load_ratios,
                  "misses": sum(1 for item in checked if item[2]), "worst": list(worst_point(checked))}
        rounds.append(record)
        if max(slew_ratios + load_ratios, default=0.0) <= 1 or number == MAX_ROUNDS:
            break

        # split the intervals furthest past the bound while the cap leaves room
        new_slews, record["slew_intervals_left"] = split(slews, slew_ratios, max_index)
        new_loads, record["load_intervals_left"] = split(loads, load_ratios, max_index)
        if new_slews == slews and new_loads == loads:
            break
        slews, loads = new_slews, new_loads
    return {"kit_slews": list(arc_list[0].slews), "kit_loads": list(arc_list[0].loads), "slews": slews, "loads": loads,
            "rounds": rounds, "core_seconds": core_seconds}


def refine_cell(cell_record, arc_list, netlists, limits, run_dir, max_index=MAX_INDEX):
    """Chain: refine every group of arcs that shares a kit grid."""
    groups = {}
    for arc in arc_list:
        groups.setdefault((arc.slews, arc.loads), []).append(arc)
    refined = []
    for index, members in enumerate(groups.values()):
        refined.append((yield from refine_group(cell_record, members, netlists, limits, Path(run_dir) / f"group{index}",
                                                max_index)))
    return refined


def apply(arc_list, groups):
    """The arcs with their refined grids."""
    refined = []
    for arc in arc_list:
        match = [group for group in groups if tuple(group["kit_slews"]) == arc.slews and tuple(group["kit_loads"]) == arc.loads]
        if len(match) != 1:
            raise montecarlo.CharacteriseError(f"{arc.cell} {arc.name}: no refined grid for its kit grid")
        refined.append(dataclasses.replace(arc, slews=tuple(match[0]["slews"]), loads=tuple(match[0]["loads"])))
    return refined
