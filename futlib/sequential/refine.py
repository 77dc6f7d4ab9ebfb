"""Grid refinement of a flip-flop"""

import functools
from pathlib import Path

from .. import refine, workers
from ..montecarlo import CharacteriseError
from . import characterise

# A constraint interval gains its midpoint past this miss, six tenths of the class's 10 ps bound
CONSTRAINT_ABSOLUTE = 6e-12
# Points an axis of a constraint grid: each point costs about 105 transients over the 26 tables and cases
CONSTRAINT_MAX_INDEX = 9


def constraint_bound(simulated, interpolated):
    return abs(simulated - interpolated) / CONSTRAINT_ABSOLUTE


def _value(values, key, table):
    entry = values.get(key)
    if entry is None or table not in entry:
        raise CharacteriseError(f"refinement point {key} has no {table}")
    return entry[table]


def pulse_width_errors(arc_list, slews, values):
    """Miss over the bound of each slew interval of 1-D tables, and every checked midpoint."""
    ratios, checked = [0.0] * (len(slews) - 1), []
    for arc in arc_list:
        for table in arc.tables():
            for i in range(len(slews) - 1):
                middle = (slews[i] + slews[i + 1]) / 2
                ends = [_value(values, refine.point_key(arc, slew * 1e-9, 0.0), table) for slew in slews[i:i + 2]]
                simulated = _value(values, refine.point_key(arc, middle * 1e-9, 0.0), table)
                ratio = constraint_bound(simulated, sum(ends) / 2)
                ratios[i] = max(ratios[i], ratio)
                checked.append((abs(simulated - sum(ends) / 2) / max(abs(simulated), 1e-15), ratio > 1, arc.name, table,
                                middle, None, ratio))
    return ratios, checked


def refine_pulse_widths(cell, arc_list, netlists, limits, run_dir, max_index, measure):
    """Chain: refine the shared slew axis of 1-D tables by the midpoint rule."""
    slews = list(arc_list[0].slews)
    measured = {label: {} for label in netlists}
    rounds, core_seconds = [], 0.0
    for number in range(refine.MAX_ROUNDS + 1):
        wanted = [(arc, refine.point_key(arc, slew * 1e-9, 0.0), slew * 1e-9, None)
                  for arc in arc_list for slew in sorted(slews + refine.midpoints(slews))]
        per_label = {}
        for label, path in netlists.items():
            missing = [point for point in wanted if point[1] not in measured[label]]
            if missing:
                points, non_switching, seconds = yield from measure(cell, path, Path(run_dir) / label / f"round{number}",
                                                                    missing, limits)
                if non_switching:
                    raise CharacteriseError(f"refinement of {cell['name']} on {label}: no switching at {non_switching[:4]}")
                measured[label].update(points)
                core_seconds += seconds
            per_label[label] = pulse_width_errors(arc_list, slews, measured[label])
        ratios = [max(figures[0][i] for figures in per_label.values()) for i in range(len(slews) - 1)]
        checked = [(label,) + item for label, figures in per_label.items() for item in figures[1]]
        record = {"slews": slews, "loads": [], "slew_interval_over_bound": ratios,
                  "misses": sum(1 for item in checked if item[2]), "worst": list(refine.worst_point(checked))}
        rounds.append(record)
        if max(ratios, default=0.0) <= 1 or number == refine.MAX_ROUNDS:
            break
        new_slews, record["slew_intervals_left"] = refine.split(slews, ratios, max_index)
        if new_slews == slews:
            break
        slews = new_slews
    return {"kit_slews": list(arc_list[0].slews), "kit_loads": [], "slews": slews, "loads": [],
            "rounds": rounds, "core_seconds": core_seconds}


def refine_cell(cell, arc_list, netlists, limits, run_dir, max_index=refine.MAX_INDEX):
    """Chain: refine the delay grid at 3% or 1.2 ps and the constraint grids at 6 ps, on every netlist given."""
    measure = functools.partial(characterise.measure_chain, load=characterise.constraint_load(arc_list))
    groups = {}
    for arc in arc_list:
        groups.setdefault((arc.kit_slews, arc.kit_loads, hasattr(arc, "table_cases")), []).append(arc)

    def group_chain(index, kit_loads, constraint, members):
        folder = Path(run_dir) / f"group{index}"
        cap = min(max_index, CONSTRAINT_MAX_INDEX) if constraint else max_index
        if constraint and not kit_loads:
            group = yield from refine_pulse_widths(cell, members, netlists, limits, folder, cap, measure)
        elif constraint:
            group = yield from refine.refine_group(cell, members, netlists, limits, folder, cap, measure, constraint_bound)
        else:
            group = yield from refine.refine_group(cell, members, netlists, limits, folder, cap, measure)
        group["kind"] = "constraint" if constraint else "delay"
        group["max_index"] = cap
        return group

    # the groups are independent, so their rounds run side by side
    return (yield from workers.together(group_chain(index, kit_loads, constraint, members)
                                        for index, ((_, kit_loads, constraint), members) in enumerate(groups.items())))
