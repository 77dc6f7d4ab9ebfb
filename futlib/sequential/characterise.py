"""Flip-flop runs: delay points and constraint searches in blocks"""

import json
import resource
import time
from pathlib import Path

from .. import files, spice, workers
from ..arcs import input_pins
from ..montecarlo import (BLOCK_POINTS, CharacteriseError, block_folder, deck_hash, load_result, merge, result_digest)
from . import decks

# Constraint searches run at the lightest load of the output's delay grid
CONSTRAINT_LOAD_INDEX = 0


class Item:
    """One measurement of a block: a delay point of one case, or a constraint search of one case."""

    def __init__(self, arc, key, table, case, slew, other, bracket=None, chain=None, pin=None):
        self.pin = pin
        self.arc = arc
        self.key = key
        self.table = table
        self.case = case
        self.slew = slew
        self.other = other
        self.bracket = bracket
        self.chain = chain

    @property
    def search(self):
        return self.table is not None

    @property
    def charge(self):
        return self.pin is not None


def charge_items(cell, arc_list):
    """One charge item an input pin, at the middle slew of the delay grid."""
    delay = [arc for arc in arc_list if not hasattr(arc, "table_cases")]
    if not delay:
        raise CharacteriseError(f"{cell['name']}: no delay arc to take a charge slew from")
    slew = delay[0].slews[len(delay[0].slews) // 2] * 1e-9
    return [Item(None, f"{pin}_charge/0/0", None, None, slew, None, pin=pin) for pin in input_pins(cell)]


def delay_items(arc_list, points=None):
    """Every (arc, key, slew, load) of the delay arcs as one item a case, in grid order.

    points, where given, lists (arc name, i, j) to keep, else the whole grid.
    """
    items = []
    for arc in arc_list:
        if not hasattr(arc, "cases") or arc.timing_type not in ("rising_edge", "clear"):
            continue
        for i, slew in enumerate(arc.slews):
            for j, load in enumerate(arc.loads):
                if points is not None and (arc.name, i, j) not in points:
                    continue
                for case in arc.cases:
                    items.append(Item(arc, f"{arc.name}/{i}/{j}", None, case, slew * 1e-9, load * 1e-12))
    return items


def by_key(items):
    """Items in rows of one point each, so every case of a point lands in one block."""
    rows = {}
    for item in items:
        rows.setdefault(item.key, []).append(item)
    return list(rows.values())


def constraint_rows(constraint, values=None, grid=None):
    """Searches of a constraint in rows: one a table, case and related slew, along the constrained slew.

    grid, where given, is (related slews, constrained slews) in ns to search in place of the
    constraint's own. values maps a point key to a first guess in seconds, which centres its
    bracket; without one, the first search of a row takes the generic bracket and each later one
    is centred on the line through the two before it.
    """
    slews = grid[0] if grid else constraint.slews
    others = grid[1] if grid else constraint.loads
    rows = []
    for table in constraint.tables():
        for case in constraint.table_cases(table):
            if constraint.one_dimensional:
                lines = [[(i, 0, slew, None) for i, slew in enumerate(slews)]]
            else:
                lines = [[(i, j, slew, other) for j, other in enumerate(others)] for i, slew in enumerate(slews)]
            for line in lines:
                row = []
                for i, j, slew, other in line:
                    key = f"{constraint.name}/{i}/{j}" if grid is None else f"{constraint.name}/s{slew:.6e}/o{other or 0:.6e}"
                    guess = (values or {}).get(key, {}).get(table) if values else None
                    row.append(Item(constraint, key, table, case, slew * 1e-9, None if other is None else other * 1e-9,
                                    bracket=guess))
                rows.append(row)
    return rows


def _line_of(row):
    """The table that a row of searches belongs to, or None for a row of delay or charge items."""
    item = row[0]
    return (item.arc.name, item.table) if item.search else None


def blocks_of_rows(rows, size=None):
    """Whole rows in blocks of up to size items, in order.

    The rows of one table stay in one block, since each row starts from the one above and each
    case from the cases before it, and such a group longer than size is a block alone.
    """
    size = size or BLOCK_POINTS
    units = []
    for row in rows:
        line = _line_of(row)
        if units and line is not None and units[-1][0] == line:
            units[-1][1].append(row)
        else:
            units.append((line, [row]))
    found, current, count = [], [], 0
    for _, unit in units:
        length = sum(len(row) for row in unit)
        if current and count + length > size:
            found.append(current)
            current, count = [], 0
        current += unit
        count += length
    if current:
        found.append(current)
    return found


def _bracket(item, search, previous, above, half_width):
    """The first bracket of a search, from the searches before it in its row and in the row above.

    previous lists (constrained slew, index) of this row so far, and above maps each constrained
    slew of the row above (the next lower clock slew) to its index. Where both know the point
    before, the bracket is centred on the row above shifted by this row's last step from it; else
    on the row above; else on the line through this row's last two; else it is the generic one.
    """
    other = item.other if item.other is not None else item.slew
    if item.bracket is not None:
        return (f"{item.bracket:.6e}", half_width)
    if previous and other in above and previous[-1][0] in above:
        last_other, last = previous[-1]
        return (f"c_{above[other]} + c_{last} - c_{above[last_other]}", half_width)
    if other in above:
        return (f"c_{above[other]}", 4 * half_width)
    if len(previous) >= 2:
        (x1, c1), (x2, c2) = previous[-2], previous[-1]
        return (f"c_{c2} + (c_{c2} - c_{c1}) * {(other - x2) / (x2 - x1):.6e}", 2 * half_width)
    if previous:
        return (f"c_{previous[-1][1]}", 4 * half_width)
    return decks.first_bracket(search.kind, search.lowest, search.highest)


def _control(cell, block, limits, load, plans, half_width, vdd):
    """Control lines of every item of a block, in order, with the searches of a row chained.

    The first case of a table is searched at every point. Each later case starts from the largest
    value found at that point so far and goes on only where it fails there.
    """
    lines, order, rows_above, largest = [], [], {}, {}
    for row in block:
        previous, reference = [], None
        for item in row:
            index = len(order)
            if item.charge:
                lines.append(decks.charge_item(index, cell, item.pin, item.slew, limits, vdd))
                order.append(item)
                continue
            if not item.search:
                plan = plans[item.key] if plans else decks.delay_plan(item.slew, limits, item.other)
                plan = plan[item.case.label] if plans else plan
                function = decks.clock_item if item.arc.timing_type == "rising_edge" else decks.clear_item
                text, _ = function(index, cell, item.arc, item.case, item.slew, item.other, limits, plan, vdd)
                lines.append(text)
                order.append(item)
                continue
            search = decks.Search(index, cell, item.arc, item.table, item.case, item.slew, item.other, load, limits, vdd)
            line = (item.arc.name, item.table, item.case.label)
            # a 1-D table is one row, so it has no row above
            above = rows_above.get(line, {}) if item.other is not None else {}
            bracket = _bracket(item, search, previous, above, half_width)
            # a row along the constrained slew shares its clock slew and so its reference
            shared = reference if item.other is not None else None
            point = (item.arc.name, item.table, item.key)
            lines.append(search.control(bracket, shared, largest.get(point)))
            if point in largest:
                lines.append([f"if c_{index} gt {largest[point]}", f"let {largest[point]} = c_{index}", "end"])
            else:
                largest[point] = f"mx_{index}"
                lines.append([f"let mx_{index} = c_{index}"])
            if search.needs_reference() and shared is None:
                reference = f"ref_{index}"
            previous.append((item.other if item.other is not None else item.slew, index))
            order.append(item)
        if row and row[0].search and row[0].other is not None:
            rows_above[(row[0].arc.name, row[0].table, row[0].case.label)] = dict(previous)
    return lines, order


def prepared(cell, netlist_path, run_dir, block, limits, load, plans=None, label="fresh", half_width=None,
             vdd=spice.VDD, netlist_text=None):
    """Deck text, hash and item order of one block."""
    text = Path(netlist_path).read_text() if netlist_text is None else netlist_text
    lines, order = _control(cell, block, limits, load, plans, half_width or decks.CHAIN_HALF_WIDTH, vdd)
    deck_text = decks.deck(cell, netlist_path, run_dir, lines, f"{cell['name']} {label}", vdd, text)
    return deck_text, deck_hash(deck_text, text), order


def parse(run, order, limits):
    """Entries of every item: a delay case's delays and transitions, a search's value and its trials."""
    entries, non_switching = {}, []
    for index, item in enumerate(order):
        entry = entries.setdefault(item.key, {})
        name = f"i{index}"
        if item.charge:
            entry["charge"] = {"rise": -run.value(f"q1_{name}"), "fall": run.value(f"q2_{name}")}
            continue
        if not item.search:
            measured = {}
            edges = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")) \
                if item.arc.timing_type == "rising_edge" else (("cell_fall", "fall_transition"),)
            for number, (delay, transition) in enumerate(edges, start=1):
                if f"d{number}_{name}" in run.failed or f"s{number}_{name}" in run.failed:
                    non_switching.append(f"{item.key}/{item.case.label}/{delay}")
                    continue
                measured[delay] = run.value(f"d{number}_{name}")
                measured[transition] = run.value(f"s{number}_{name}") / limits["derate"]
            entry.setdefault("paths", {})[item.case.label] = measured
            continue
        if run.value(f"stalled_{index}"):
            raise CharacteriseError(f"{run.deck}: {item.arc.name} {item.table} ({item.case.label}) at {item.key}: a transient "
                                    "stopped short twice")
        bad = run.value(f"bad_{index}")
        if bad != 0:
            where = {1: "top still fails at the search's limit", 2: "bottom still works at the search's limit"}.get(
                bad, f"bracket still missed after {decks.WIDENINGS} widenings")
            at = f"related slew {item.slew * 1e9:.6g} ns"
            if item.other is not None:
                at += f", constrained slew {item.other * 1e9:.6g} ns"
            raise CharacteriseError(f"{run.deck}: {item.arc.name} {item.table} ({item.case.label}) at {at} could not be "
                                    f"bracketed: its {where}")
        search = {"value": run.value(f"c_{index}"), "low": run.value(f"lo_{index}"),
                  "trials": int(run.value(f"trials_{index}")), "below": run.value(f"below_{index}") == 1}
        if f"ref_{index}" in run.values:
            search["reference"] = run.value(f"ref_{index}")
        entry.setdefault("searches", {}).setdefault(item.table, {})[item.case.label] = search
    return entries, non_switching


def worst_entries(entries):
    """Each point's written values: the slower case of every delay edge and the largest value of every constraint table.

    Ties go to the first label in name order, so the choice never depends on run order.
    """
    for entry in entries.values():
        chosen = {}
        for table, cases in entry.get("searches", {}).items():
            # a case that worked at an earlier case's value holds that value as a bound, not its own edge
            searched = [name for name in sorted(cases) if not cases[name].get("below")] or sorted(cases)
            label = max(searched, key=lambda name: cases[name]["value"])
            entry[table] = max(cases[name]["value"] for name in cases)
            chosen[table] = label
        paths = entry.get("paths", {})
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            found = [label for label in sorted(paths) if delay in paths[label]]
            if not found:
                continue
            label = max(found, key=lambda name: paths[name][delay])
            entry[delay] = paths[label][delay]
            entry[transition] = paths[label][transition]
            chosen[delay] = label
        entry["chosen"] = chosen
    return entries


def run_block(cell, netlist_path, run_dir, block, limits, load, plans=None, label="fresh", half_width=None):
    """Run one block's deck, or reuse its stored result when the deck is the same."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_text, key, order = prepared(cell, netlist_path, run_dir, block, limits, load, plans, label, half_width)
    result_path = run_dir / "result.json"
    with files.lock(run_dir / "run.lock"):
        if result_path.is_file():
            try:
                stored = load_result(result_path)
            except CharacteriseError as error:
                print(f"futlib: {error}, so {label} runs again", flush=True)
            else:
                if stored["deck_hash"] == key:
                    return stored
        deck = run_dir / "deck.sp"
        files.write_text(deck, deck_text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.time()
        run = spice.run(deck, allow_failed_measures=True, retries=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        entries, non_switching = parse(run, order, limits)
        transients = sum(1 for item in order if not item.search) + sum(
            search["trials"] + ("reference" in search)
            for item in order if item.search for search in [entries[item.key]["searches"][item.table][item.case.label]])
        result = {
            "cell": cell["name"], "label": label, "deck": str(deck), "deck_hash": key, "transients": transients,
            "status": "non_switching" if non_switching else "ok", "non_switching": non_switching,
            "points": worst_entries(entries),
            "core_seconds": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
            "wall_seconds": time.time() - started, "peak_rss_mb": after.ru_maxrss / 1024.0,
        }
        result["result_digest"] = result_digest(result)
        files.write_text(result_path, json.dumps(result))
    return result


def _block_task(arguments):
    return run_block(*arguments)


def run_rows(cell, netlist_path, run_dir, rows, limits, load, plans=None, label="fresh", half_width=None):
    """Chain: rows of items in blocks, one deck a block, merged into run_dir/result.json."""
    tasks = [(cell, str(netlist_path), str(block_folder(run_dir, number)), block, limits, load, plans,
              f"{label} block {number}", half_width)
             for number, block in enumerate(blocks_of_rows(rows))]
    results = yield workers.Batch(_block_task, tasks, "decks")
    return merge(cell["name"], run_dir, label, [result["deck_hash"] for result in results], combine_points)


def combine_points(parts):
    """Entries of several blocks joined point by point, since the cases of one point can lie in different blocks."""
    joined = {}
    for points in parts:
        for key, entry in points.items():
            target = joined.setdefault(key, {})
            for name in ("paths", "searches"):
                for label, found in entry.get(name, {}).items():
                    if isinstance(found, dict) and name == "searches":
                        target.setdefault(name, {}).setdefault(label, {}).update(found)
                    else:
                        target.setdefault(name, {})[label] = found
            if "charge" in entry:
                target["charge"] = entry["charge"]
    return worst_entries(joined)


def block_hashes(cell, netlist_path, run_dir, rows, limits, load, plans=None, label="fresh", half_width=None):
    return [prepared(cell, netlist_path, block_folder(run_dir, number), block, limits, load, plans,
                     f"{label} block {number}", half_width)[1]
            for number, block in enumerate(blocks_of_rows(rows))]


def delay_plans(items, probe, limits):
    """Each delay point's plan for each case, from the probe's measurements of that case."""
    plans = {}
    for item in items:
        measured = probe["points"][item.key].get("paths", {}).get(item.case.label)
        if not measured:
            raise CharacteriseError(f"probe of {item.key} has no {item.case.label} case")
        plans.setdefault(item.key, {})[item.case.label] = decks.delay_plan(item.slew, limits, item.other, measured)
    return plans


def constraint_load(arc_list):
    """The lightest load of the output's delay grid, in farads."""
    loads = [min(arc.loads) for arc in arc_list if getattr(arc, "timing_type", None) in ("rising_edge", "clear")]
    if not loads:
        raise CharacteriseError("a flip-flop without a clock-to-Q arc has no load for its constraints")
    return min(loads) * 1e-12


def fresh_chain(cell, netlist_path, build_dir, limits, arc_list):
    """Chain: the fresh flip-flop, delay points probed then measured, and every constraint searched."""
    base = Path(build_dir) / "runs" / cell["name"]
    load = constraint_load(arc_list)
    items = delay_items(arc_list)
    rows = by_key(items)
    charges = [[item] for item in charge_items(cell, arc_list)]
    probe = yield from run_rows(cell, netlist_path, base / "probe", rows, limits, load, label="probe")
    if probe["non_switching"]:
        raise CharacteriseError(f"probe of {cell['name']} did not switch at {probe['non_switching'][:4]}")
    plans = delay_plans(items, probe, limits)
    files.write_json(base / "plan.json", plans)
    rows += charges + [row for constraint in arc_list if hasattr(constraint, "table_cases")
                       for row in constraint_rows(constraint)]
    result = yield from run_rows(cell, netlist_path, base / "fresh", rows, limits, load, plans, label="fresh")
    if result["non_switching"]:
        raise CharacteriseError(f"fresh {cell['name']} did not switch at {result['non_switching'][:4]}")
    return plans, result


# Arbitrary points, for refinement and playback

def point_rows(points):
    """Rows of items at arbitrary (arc, key, slew, other) points.

    A delay point gives an item a case. A constraint's points are searched in rows of one
    table, case and related slew along the constrained slew, so each later search starts
    from the line through the two before it.
    """
    rows, lines = [], {}
    for arc, key, slew, other in points:
        if not hasattr(arc, "table_cases"):
            rows.append([Item(arc, key, None, case, slew, other) for case in arc.cases])
            continue
        for table in arc.tables():
            for case in arc.table_cases(table):
                line = (arc.name, table, case.label) if arc.one_dimensional else (arc.name, table, case.label, slew)
                lines.setdefault(line, []).append(Item(arc, key, table, case, slew, other))
    # the rows of one table and case follow each other in clock slew order, so each starts from the one above
    groups = {}
    for key, line in lines.items():
        groups.setdefault(key[:3], []).append((key[3] if len(key) > 3 else 0.0, line))
    for group in groups.values():
        for _, line in sorted(group, key=lambda pair: pair[0]):
            rows.append(sorted(line, key=lambda item: (item.other if item.other is not None else item.slew)))
    return rows


def _measured_task(arguments):
    cell, netlist_path, run_dir, block, limits, load = arguments
    delays = [row for row in block if not row[0].search]
    searches = [row for row in block if row[0].search]
    results, seconds = [], 0.0
    if delays:
        probe = run_block(cell, netlist_path, Path(run_dir) / "probe", delays, limits, load, label="probe")
        if probe["non_switching"]:
            raise CharacteriseError(f"probe in {run_dir} did not switch at {probe['non_switching'][:4]}")
        plans = delay_plans([item for row in delays for item in row], probe, limits)
        seconds += probe["core_seconds"]
        results.append(run_block(cell, netlist_path, Path(run_dir) / "measured", delays, limits, load, plans, "measured"))
    if searches:
        results.append(run_block(cell, netlist_path, Path(run_dir) / "searched", searches, limits, load, label="searched"))
    return results, seconds + sum(result["core_seconds"] for result in results)


def measure_chain(cell, netlist_path, run_dir, points, limits, load):
    """Chain: delays, transitions and constraints at arbitrary points, one task a block of rows."""
    tasks = [(cell, str(netlist_path), str(block_folder(run_dir, number)), block, limits, load)
             for number, block in enumerate(blocks_of_rows(point_rows(points)))]
    parts, non_switching, core_seconds = [], [], 0.0
    for results, seconds in (yield workers.Batch(_measured_task, tasks, "decks")):
        for result in results:
            parts.append(result["points"])
            non_switching += result["non_switching"]
        core_seconds += seconds
    return combine_points(parts), non_switching, core_seconds
