"""Read-back check of a written library's percentile instance"""

import json
import math
from pathlib import Path

from liberty.parser import parse_liberty

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}
MATCH_NS = 5e-6


class ReadbackError(RuntimeError):
    """A library whose written instance is not the one its percentile asks for."""


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"missing {path}")
    return json.loads(path.read_text())


def library_tables(lib_path, cell):
    """{(pin, related_pin, when): {table: rows in ns}} of one cell of a written library."""
    path = Path(lib_path)
    if not path.is_file():
        raise ReadbackError(f"library missing: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReadbackError(f"{path} can't be parsed: {error}") from error
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise ReadbackError(f"{path} holds {len(groups)} cells named {cell}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            when = timing.get("when")
            key = (pin_name, str(timing["related_pin"]).strip('"'), str(when).strip('"') if when is not None else None)
            tables = {}
            for name in TABLES:
                groups_of = timing.get_groups(name)
                if len(groups_of) != 1:
                    raise ReadbackError(f"{cell} {key}: {len(groups_of)} {name} tables")
                tables[name] = groups_of[0].get_array("values").tolist()
            found[key] = tables
    if not found:
        raise ReadbackError(f"{cell} has no timing arcs in {path}")
    return found


def sample_tables(result, arcs):
    """The same tables rebuilt from one stored result, keyed as the library's."""
    tables = {}
    for arc in arcs:
        key = (arc["pin"], arc["related_pin"], arc["when"])
        tables[key] = {}
        for name in TABLES:
            rows = []
            for i in range(arc["rows"]):
                rows.append([result["points"][f"{arc['name']}/{i}/{j}"][name] * 1e9 for j in range(arc["columns"])])
            tables[key][name] = rows
    return tables


def same_tables(first, second):
    if set(first) != set(second):
        return False
    for key in first:
        for name in TABLES:
            shape_a = [len(row) for row in first[key][name]]
            shape_b = [len(row) for row in second[key][name]]
            if shape_a != shape_b:
                raise ReadbackError(f"{key} {name}: the library's table is {len(shape_a)} x {shape_a[:1]}, the stored grid {len(shape_b)} x {shape_b[:1]}")
            for row_a, row_b in zip(first[key][name], second[key][name]):
                for a, b in zip(row_a, row_b):
                    if abs(a - b) > MATCH_NS * max(1.0, abs(b)):
                        return False
    return True


def push_out(fresh, sample, arcs):
    """Mean over every delay entry of (aged - fresh) / fresh transition; inf for a non-switching sample."""
    if sample["non_switching"]:
        return math.inf
    total, count = 0.0, 0
    for arc in arcs:
        for name in ("cell_rise", "cell_fall"):
            for i in range(arc["rows"]):
                for j in range(arc["columns"]):
                    key = f"{arc['name']}/{i}/{j}"
                    aged, base = sample["points"][key][name], fresh["points"][key][name]
                    transition = fresh["points"][key][TRANSITION[name]]
                    if not all(math.isfinite(value) for value in (aged, base, transition)) or transition <= 0:
                        raise ReadbackError(f"unusable entry {key} {name}: {aged}, {base}, {transition}")
                    total += (aged - base) / transition
                    count += 1
    if count == 0:
        raise ReadbackError("no delay entries to rank")
    return total / count


def expected_instance(scores, percentile):
    """Sample at the inverted empirical CDF, fastest first, ties by index."""
    if not 0 < percentile < 100:
        raise ReadbackError(f"percentile {percentile} is outside (0, 100)")
    ordered = sorted(range(len(scores)), key=lambda k: (scores[k], k))
    position = math.ceil(percentile / 100.0 * len(scores) - 1e-9)
    return ordered[max(position, 1) - 1], ordered


def check(lib_path, cell, percentile, run_dir, fresh_dir, arcs):
    """Find which stored sample the library holds and compare it with the rank-q sample.

    arcs lists {name, pin, related_pin, when, rows, columns} of the cell. Returns
    (written, expected, rank of the written sample) and raises when they differ.
    """
    shifts = _load(Path(run_dir) / "shifts.json")
    samples = [_load(Path(run_dir) / f"s{k:03d}" / "result.json") for k in range(shifts["samples"])]
    fresh = _load(Path(fresh_dir) / "result.json")
    written_tables = library_tables(lib_path, cell)
    matches = [k for k, sample in enumerate(samples) if not sample["non_switching"] and same_tables(written_tables, sample_tables(sample, arcs))]
    if len(matches) != 1:
        raise ReadbackError(f"{cell}: the library's tables match {len(matches)} stored samples, not one")
    written = matches[0]
    scores = [push_out(fresh, sample, arcs) for sample in samples]
    expected, ordered = expected_instance(scores, percentile)
    rank = ordered.index(written) + 1
    if written != expected:
        raise ReadbackError(f"{cell}: the library holds sample {written}, at rank {rank} of {len(samples)}, "
                            f"but the {percentile:g}th percentile is sample {expected}, at rank {ordered.index(expected) + 1}")
    return written, expected, rank
