"""Playback of a flip-flop"""

import math
import resource
from pathlib import Path

from liberty.parser import parse_liberty

from .. import lookup, playback
from ..montecarlo import BLOCK_POINTS, block_folder
from ..playback import PlaybackError
from ..sequential import characterise, decks

FRACTIONS = (0.25, 0.7)
CONSTRAINT_BOUND_NS = 0.010
# The search starts one bound either side of the library's value, moves by a bound while the bracket misses,
# and halves to a quarter bound, which is fine enough for the figure and cheap
STEP = 10e-12
MOVES = 8
RESOLUTION = 2.5e-12
# Values this close relative to the bound are on it, whatever the rounding of their difference
TIE = 1e-9
DELAY_TYPES = ("rising_edge", "clear")


# Points

def constraint_points(slews, others):
    """Midpoints of every interval along the grid's four outer lines, and 0.25 and 0.7 of the last interval crossed.

    A 1-D table (others empty) takes the midpoint of every interval and 0.25 and 0.7 of its last.
    """
    if len(slews) < 2:
        raise PlaybackError("a constraint grid needs two points in each axis for playback")
    middles = [(a + b) / 2 for a, b in zip(slews, slews[1:])]
    last = [slews[-2] + fraction * (slews[-1] - slews[-2]) for fraction in FRACTIONS]
    if not others:
        return [(slew, None) for slew in middles + last]
    if len(others) < 2:
        raise PlaybackError("a constraint grid needs two points in each axis for playback")
    other_middles = [(a + b) / 2 for a, b in zip(others, others[1:])]
    points = [(slew, other) for slew in (slews[0], slews[-1]) for other in other_middles]
    points += [(slew, other) for other in (others[0], others[-1]) for slew in middles]
    other_last = [others[-2] + fraction * (others[-1] - others[-2]) for fraction in FRACTIONS]
    points += [(slew, other) for slew in last for other in other_last]
    return points


def delay_points(slews, loads):
    return playback.unseen_points(slews, loads)


# The written library

def _array(group, name):
    return group.get_array(name).flatten().tolist()


def library_tables(lib_path, cell):
    """{(pin, related_pin, timing_type): {table: (index_1, index_2 or None, values)}} of one written flip-flop."""
    path = Path(lib_path)
    if not path.is_file():
        raise PlaybackError(f"library missing: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise PlaybackError(f"{path} can't be parsed: {error}") from error
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise PlaybackError(f"{path} holds {len(cells)} cells named {cell}")
    found = {}
    for pin in cells[0].get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            key = (pin_name, str(timing["related_pin"]).strip('"'), str(timing.get("timing_type")).strip('"'))
            if key in found:
                raise PlaybackError(f"{cell} {key}: written twice")
            tables = {}
            for group in timing.groups:
                index_2 = _array(group, "index_2") if "index_2" in group else None
                values = group.get_array("values").tolist()
                tables[group.group_name] = (_array(group, "index_1"), index_2, values)
            found[key] = tables
    return found


def library_value(table, slew_ns, other):
    index_1, index_2, values = table
    if index_2 is None:
        row = values[0] if len(values) == 1 else [value[0] for value in values]
        return lookup.interpolate(index_1, [0.0], [[value] for value in row], slew_ns, 0.0)
    return lookup.interpolate(index_1, index_2, values, slew_ns, other)


# The search of its own

def search_lines(search, centre, reference=None, bound=None):
    """Control lines that find the edge around centre (seconds) by fixed moves and bisection, printing pc_N and pbad_N.

    The bracket starts STEP either side of centre and moves by STEP while its top fails or its
    bottom works, up to MOVES times, then halves to RESOLUTION. bound names the largest value that
    the cases before this one found at the same point: a case that works there cannot raise the
    table's value, so it stops with pbad_N at 3 and the bound as its value.
    """
    n = search.index
    lines = [f"* playback search {n}: {search.constraint.name} {search.table} {search.case.label} related slew "
             f"{search.related_slew * 1e9:.7g} ns constrained slew {search.constrained_slew * 1e9:.7g} ns",
             "setplot const", search.load_line(), f"let trials_{n} = 0", *search.counters(),
             *(search.reference_lines() if reference is None else [f"let ref_{n} = {reference}"] * search.needs_reference()),
             f"let plo_{n} = {max(centre - STEP, search.lowest):.6e}", f"let phi_{n} = {min(centre + STEP, search.highest):.6e}",
             f"let moves_{n} = 0", f"let pbad_{n} = 0"]
    if bound is not None:
        lines += [f"let off_{n} = {bound}", *search.trial(f"ref_{n}"),
                  f"if ok_{n} eq 1", f"let pbad_{n} = 3", f"let plo_{n} = {bound}", f"let phi_{n} = {bound}", "end"]
    lines += [f"if pbad_{n} eq 0",
             f"let off_{n} = phi_{n}", *search.trial(f"ref_{n}"),
             f"while (ok_{n} eq 0) and (moves_{n} lt {MOVES})",
             f"let plo_{n} = phi_{n}", f"let phi_{n} = phi_{n} + {STEP:.6e}", f"let moves_{n} = moves_{n} + 1",
             f"let off_{n} = phi_{n}", *search.trial(f"ref_{n}"), "end",
             f"if ok_{n} eq 0", f"let pbad_{n} = 1", f"let plo_{n} = phi_{n}", "end",
             f"if pbad_{n} eq 0",
             f"let off_{n} = plo_{n}", *search.trial(f"ref_{n}"),
             f"while (ok_{n} eq 1) and (moves_{n} lt {MOVES})",
             f"let phi_{n} = plo_{n}", f"let plo_{n} = plo_{n} - {STEP:.6e}", f"let moves_{n} = moves_{n} + 1",
             f"let off_{n} = plo_{n}", *search.trial(f"ref_{n}"), "end",
             f"if ok_{n} eq 1", f"let pbad_{n} = 2", f"let phi_{n} = plo_{n}", "end", "end", "end",
             f"while phi_{n} - plo_{n} gt {RESOLUTION:.6e}",
             f"let off_{n} = (plo_{n} + phi_{n}) / 2", *search.trial(f"ref_{n}"),
             f"if ok_{n} eq 1", f"let phi_{n} = off_{n}", "else", f"let plo_{n} = off_{n}", "end", "end",
             f"let pc_{n} = phi_{n}", f"print pc_{n} pbad_{n} trials_{n} stalled_{n}"]
    return lines


def _search_task(arguments):
    cell, netlist_path, run_dir, jobs, limits, load = arguments
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    items, searches, references, largest = [], [], {}, {}
    for index, (constraint, table, case, slew, other, centre) in enumerate(jobs):
        search = decks.Search(index, cell, constraint, table, case, slew, other, load, limits, characterise.spice.VDD)
        # searches at one clock slew share their reference clock-to-Q, except a pulse's, whose slew is its own
        shared = (constraint.name, table, case.label, slew)
        point = (constraint.name, table, slew, other)
        items.append(search_lines(search, centre, references.get(shared), largest.get(point)))
        if point in largest:
            items.append([f"if pc_{index} gt {largest[point]}", f"let {largest[point]} = pc_{index}", "end"])
        else:
            largest[point] = f"pmx_{index}"
            items.append([f"let pmx_{index} = pc_{index}"])
        own = search.needs_reference() and shared not in references
        if own:
            references[shared] = f"ref_{index}"
        searches.append((search, own))
    text = decks.deck(cell, netlist_path, run_dir, items, f"{cell['name']} constraint playback")
    deck = run_dir / "deck.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = characterise.spice.run(deck, retries=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    found = []
    for index, (search, own) in enumerate(searches):
        if run.value(f"stalled_{index}"):
            raise PlaybackError(f"{run.deck}: playback search {index} ({search.constraint.name} {search.table}) stopped short "
                                "twice in one transient")
        found.append((run.value(f"pc_{index}"), int(run.value(f"pbad_{index}")), int(run.value(f"trials_{index}")) + own))
    return found, seconds


def written_case(cases):
    """The value that a table holds from its cases' searches: the largest.

    A case that worked at the value of the cases before it carries that value (flag 3). A search
    whose bracket still missed ends with the furthest bound it tried (flag 1: the edge lies above
    it, flag 2: below it). A case below every bracket cannot be the largest while another case
    found its edge, so it drops out; if every case is below, or one is above, the bound it reached
    stands in and the row misses by at least that much.
    """
    found = [value for value, flag, _ in cases if flag in (0, 3)]
    above = [value for value, flag, _ in cases if flag == 1]
    if above:
        return max(above)
    if found:
        return max(found)
    return max(value for value, _, _ in cases)


def search_chain(cell, netlist_path, run_dir, jobs, limits, load):
    """Chain: every job (constraint, table, case, slew, other, centre) searched, one deck a block of jobs."""
    blocks = [jobs[start:start + BLOCK_POINTS] for start in range(0, len(jobs), BLOCK_POINTS)]
    tasks = [(cell, str(netlist_path), str(block_folder(run_dir, number)), block, limits, load)
             for number, block in enumerate(blocks)]
    results = yield characterise.workers.Batch(_search_task, tasks, "decks")
    return [value for found, _ in results for value in found], sum(seconds for _, seconds in results)


# Judging

def row(cell, arc, table, slew_ns, other, library_ns, ngspice_ns, bound):
    if not (math.isfinite(library_ns) and math.isfinite(ngspice_ns)):
        raise PlaybackError(f"{cell} {arc.name} {table}: non-finite value at {slew_ns} ns, {other}")
    error = library_ns - ngspice_ns
    return {"cell": cell, "arc": arc.name, "pin": arc.output, "related_pin": arc.related_pin, "when": "",
            "table": table, "slew_ns": slew_ns, "load_pf": other if other is not None else "", "library_ns": library_ns,
            "ngspice_ns": ngspice_ns, "error_ps": error * 1e3,
            "error_pct": 100.0 * error / abs(ngspice_ns) if ngspice_ns else math.inf,
            "bound_ps": bound * 1e3, "ratio": abs(error) / bound,
            "verdict": "pass" if abs(error) <= bound * (1 + TIE) else "miss"}


def play(cell, arc_list, lib_path, netlist_path, limits, run_dir):
    """Chain: a flip-flop's delay arcs at unseen points and every constraint table by the search above.

    Delay rows carry the load in load_pf; constraint rows carry the constrained slew in ns
    there, or nothing for a pulse width.
    """
    name = cell["name"]
    written = library_tables(lib_path, name)
    load = characterise.constraint_load(arc_list)
    delay_wanted, jobs, places = [], [], []
    for arc in arc_list:
        if arc.timing_type in DELAY_TYPES:
            key = (arc.output, arc.related_pin, arc.timing_type)
            if key not in written:
                raise PlaybackError(f"{name}: the library has no arc {key}")
            for slew_ns, load_pf in delay_points(list(arc.slews), list(arc.loads)):
                delay_wanted.append((arc, f"{arc.name}/s{slew_ns:.6e}/l{load_pf:.6e}", slew_ns * 1e-9, load_pf * 1e-12))
            continue
        key = (arc.pin, arc.related_pin, arc.timing_type)
        if key not in written:
            raise PlaybackError(f"{name}: the library has no {arc.timing_type} of {arc.pin}")
        for table in arc.tables():
            if table not in written[key]:
                raise PlaybackError(f"{name}: {arc.timing_type} of {arc.pin} has no {table}")
            for slew_ns, other in constraint_points(list(arc.slews), list(arc.loads)):
                centre = library_value(written[key][table], slew_ns, other) * 1e-9
                places.append((arc, table, slew_ns, other, len(jobs), len(arc.table_cases(table))))
                for case in arc.table_cases(table):
                    jobs.append((arc, table, case, slew_ns * 1e-9, None if other is None else other * 1e-9, centre))
    # plan each delay point from the library's own lookup there, as a probe would, so playback runs no probe
    plans = {}
    for arc, key, slew, load_value in delay_wanted:
        tables = written[(arc.output, arc.related_pin, arc.timing_type)]
        entry = {table: library_value(tables[table], slew * 1e9, load_value * 1e12) * 1e-9 for table in arc.tables()}
        if not all(entry[table] > 0 for table in arc.tables() if table.endswith("_transition")):
            raise PlaybackError(f"{name} {arc.name}: the library's transitions at {slew * 1e9:.6g} ns, "
                                f"{load_value * 1e12:.6g} pF plan no window")
        plans[key] = {case.label: decks.delay_plan(slew, limits, load_value, entry) for case in arc.cases}
    rows_in = characterise.point_rows(delay_wanted)
    result = yield from characterise.run_rows(cell, netlist_path, Path(run_dir) / "delay", rows_in, limits, load, plans,
                                              label="playback")
    if result["non_switching"]:
        raise PlaybackError(f"{name}: playback did not switch at {result['non_switching'][:4]}")
    measured, seconds = result["points"], result["core_seconds"]
    found, search_seconds = yield from search_chain(cell, netlist_path, Path(run_dir) / "constraints", jobs, limits, load)
    seconds += search_seconds
    rows = []
    for arc, key, slew, load_value in delay_wanted:
        tables = written[(arc.output, arc.related_pin, arc.timing_type)]
        entry = measured[key]
        for table in arc.tables():
            library_ns = library_value(tables[table], slew * 1e9, load_value * 1e12)
            if table.endswith("_transition"):
                library_ns = max(library_ns, 0.0)
            rows.append(row(name, arc, table, slew * 1e9, load_value * 1e12, library_ns, entry[table] * 1e9,
                            playback.bound_ns(entry[table] * 1e9)))
    for arc, table, slew_ns, other, first, count in places:
        value = written_case(found[first:first + count])
        rows.append(row(name, arc, table, slew_ns, other,
                        library_value(written[(arc.pin, arc.related_pin, arc.timing_type)][table], slew_ns, other),
                        value * 1e9, CONSTRAINT_BOUND_NS))
    transients = result["transients"] + sum(count for _, _, count in found)
    return rows, seconds, transients
