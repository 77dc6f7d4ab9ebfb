"""Grid refinement"""

import dataclasses
from pathlib import Path

from . import montecarlo

RELATIVE = 0.03
ABSOLUTE = 1.2e-12
MAX_INDEX = 12
MAX_ROUNDS = 4
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def over_bound(simulated, interpolated):
    return abs(simulated - interpolated) / max(RELATIVE * abs(simulated), ABSOLUTE)


def misses(simulated, interpolated):
    return over_bound(simulated, interpolated) > 1


def point_key(arc, slew, load):
    return f"{arc.name}/s{slew:.6e}/l{load:.6e}"


def evaluation_points(arc_list, slews, loads):
    """Grid points, interval midpoints in each axis, and cell centres, in seconds and farads."""
    slew_mids, load_mids = midpoints(slews), midpoints(loads)
    wanted = []
    for arc in arc_list:
        for slew_set, load_set in ((slews, loads), (slew_mids, loads), (slews, load_mids), (slew_mids, load_mids)):
            for slew in slew_set:
                for load in load_set:
                    wanted.append((arc, point_key(arc, slew * 1e-9, load * 1e-12), slew * 1e-9, load * 1e-12))
    return wanted


def interval_errors(arc_list, slews, loads, values):
    """Worst relative miss of each slew and load interval, and whether it breaks the bound.

    values maps point keys to measured entries. A centre that misses marks
    both of its intervals. Each checked point is listed as (relative error,
    miss, arc, table, slew, load, error over its bound).
    """
    slew_marks = [0.0] * (len(slews) - 1)
    load_marks = [0.0] * (len(loads) - 1)
    slew_bad = [False] * (len(slews) - 1)
    load_bad = [False] * (len(loads) - 1)
    worst = []

    def at(arc, slew, load, table):
        key = point_key(arc, slew * 1e-9, load * 1e-12)
        if key not in values:
            raise montecarlo.CharacteriseError(f"refinement point {key} was not measured")
        entry = values[key]
        if table not in entry:
            raise montecarlo.CharacteriseError(f"refinement point of {arc.name} at {slew} ns, {load} pF has no {table}")
        return entry[table]

    def judge(simulated, interpolated):
        return (abs(simulated - interpolated) / max(abs(simulated), 1e-15), misses(simulated, interpolated),
                over_bound(simulated, interpolated))

    for arc in arc_list:
        for table in TABLES:
            for i in range(len(slews) - 1):
                slew = (slews[i] + slews[i + 1]) / 2
                for j, load in enumerate(loads):
                    error, bad, ratio = judge(at(arc, slew, load, table), (at(arc, slews[i], load, table) + at(arc, slews[i + 1], load, table)) / 2)
                    slew_marks[i] = max(slew_marks[i], error)
                    slew_bad[i] |= bad
                    worst.append((error, bad, arc.name, table, slew, load, ratio))
            for j in range(len(loads) - 1):
                load = (loads[j] + loads[j + 1]) / 2
                for i, slew in enumerate(slews):
                    error, bad, ratio = judge(at(arc, slew, load, table), (at(arc, slew, loads[j], table) + at(arc, slew, loads[j + 1], table)) / 2)
                    load_marks[j] = max(load_marks[j], error)
                    load_bad[j] |= bad
                    worst.append((error, bad, arc.name, table, slew, load, ratio))
            for i in range(len(slews) - 1):
                for j in range(len(loads) - 1):
                    slew, load = (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2
                    corners = [at(arc, s, l, table) for s in slews[i:i + 2] for l in loads[j:j + 2]]
                    error, bad, ratio = judge(at(arc, slew, load, table), sum(corners) / 4)
                    slew_marks[i] = max(slew_marks[i], error)
                    load_marks[j] = max(load_marks[j], error)
                    slew_bad[i] |= bad
                    load_bad[j] |= bad
                    worst.append((error, bad, arc.name, table, slew, load, ratio))
    return slew_marks, slew_bad, load_marks, load_bad, worst


def worst_point(items):
    """The checked point furthest past its bound, not the one with the largest relative error,
    which can sit at a delay of a few picoseconds well inside 1.2 ps."""
    return max(items, key=lambda item: item[-1])


def split(values, marks, bad, limit):
    """Add the midpoint of each interval that breaks the bound, worst first, up to limit points."""
    order = sorted((index for index, flag in enumerate(bad) if flag), key=lambda index: (-marks[index], index))
    room = max(limit - len(values), 0)
    chosen = sorted(order[:room])
    added = [(values[index] + values[index + 1]) / 2 for index in chosen]
    return sorted(values + added), len(order) - len(chosen)


def refine_group(cell_record, arc_list, netlists, limits, run_dir, jobs=None):
    """Refine one shared grid of arcs on every netlist given (label -> path)."""
    slews, loads = list(arc_list[0].slews), list(arc_list[0].loads)
    measured = {label: {} for label in netlists}
    rounds, core_seconds = [], 0.0
    for number in range(MAX_ROUNDS + 1):
        wanted = evaluation_points(arc_list, slews, loads)
        for label, path in netlists.items():
            missing = [point for point in wanted if point[1] not in measured[label]]
            if missing:
                points, non_switching, seconds = montecarlo.measure_points(
                    cell_record, path, Path(run_dir) / label / f"round{number}", missing, limits, jobs)
                if non_switching:
                    raise montecarlo.CharacteriseError(f"refinement of {cell_record['name']} on {label}: no switching at {non_switching[:4]}")
                measured[label].update(points)
                core_seconds += seconds
        slew_marks, slew_bad, load_marks, load_bad = [0.0] * (len(slews) - 1), [False] * (len(slews) - 1), [0.0] * (len(loads) - 1), [False] * (len(loads) - 1)
        worst = []
        for label in netlists:
            marks = interval_errors(arc_list, slews, loads, measured[label])
            slew_marks = [max(a, b) for a, b in zip(slew_marks, marks[0])]
            slew_bad = [a or b for a, b in zip(slew_bad, marks[1])]
            load_marks = [max(a, b) for a, b in zip(load_marks, marks[2])]
            load_bad = [a or b for a, b in zip(load_bad, marks[3])]
            worst += [(label,) + item for item in marks[4]]
        worst_item = worst_point(worst)
        rounds.append({"slews": slews, "loads": loads, "slew_interval_errors": slew_marks, "load_interval_errors": load_marks,
                       "misses": sum(1 for item in worst if item[2]), "worst": list(worst_item)})
        if not any(slew_bad) and not any(load_bad):
            break
        if number == MAX_ROUNDS:
            break
        new_slews, slew_left = split(slews, slew_marks, slew_bad, MAX_INDEX)
        new_loads, load_left = split(loads, load_marks, load_bad, MAX_INDEX)
        if new_slews == slews and new_loads == loads:
            break
        slews, loads = new_slews, new_loads
    return {"kit_slews": list(arc_list[0].slews), "kit_loads": list(arc_list[0].loads), "slews": slews, "loads": loads,
            "rounds": rounds, "core_seconds": core_seconds}


def refine_cell(cell_record, arc_list, netlists, limits, run_dir, jobs=None):
    """Refine every group of arcs that shares a kit grid."""
    groups = {}
    for arc in arc_list:
        groups.setdefault((arc.slews, arc.loads), []).append(arc)
    return [refine_group(cell_record, members, netlists, limits, Path(run_dir) / f"group{index}", jobs)
            for index, members in enumerate(groups.values())]


def apply(arc_list, groups):
    """The arcs with their refined grids."""
    refined = []
    for arc in arc_list:
        match = [group for group in groups if tuple(group["kit_slews"]) == arc.slews and tuple(group["kit_loads"]) == arc.loads]
        if len(match) != 1:
            raise montecarlo.CharacteriseError(f"{arc.cell} {arc.name}: no refined grid for its kit grid")
        refined.append(dataclasses.replace(arc, slews=tuple(match[0]["slews"]), loads=tuple(match[0]["loads"])))
    return refined
