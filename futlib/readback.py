"""Read-back check of a percentile library"""

import json
import math
from pathlib import Path

from liberty.parser import parse_liberty

from . import netlist

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGE_TABLES = (("rise", ("cell_rise", "rise_transition")), ("fall", ("cell_fall", "fall_transition")))
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
# OpenSTA warns of a disable group without transitions, so every arc holds all four tables
WRITTEN_TABLES = {"combinational": set(TABLES), "three_state_enable": set(TABLES), "three_state_disable": set(TABLES)}
MATCH_NS = 5e-6
BOUND_FRACTION = 0.05
BOUND_FLOOR = 2e-12
TIE = 1e-9
REPAIR_STOP = 0.5
REPAIR_MOVES = 50
SHIFT_ABSOLUTE = 1e-9
SHIFT_RELATIVE = 1e-7


class ReadbackError(RuntimeError):
    """A library whose written instance is not the one its percentile asks for."""


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"missing {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ReadbackError(f"{path} can't be read: {error}") from error
    if not isinstance(record, dict):
        raise ReadbackError(f"{path} does not hold a JSON object")
    return record


def _made_by(record, expected, path):
    """Refuse a stored result whose deck hash is not the one the build's records give now."""
    if expected is None:
        return record
    if _field(record, "deck_hash", path) != expected:
        raise ReadbackError(f"{path} was made by another deck than the build's records give "
                            f"(hash {str(record['deck_hash'])[:12]}, expected {expected[:12]})")
    return record


def _field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise ReadbackError(f"{where} has no {key}")
    return record[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReadbackError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ReadbackError(f"{where} is not finite: {value}")
    return float(value)


def _read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"missing {what} {path}")
    return path.read_text()


# Arcs

def _timing_type(arc):
    timing_type = arc.get("timing_type", "combinational")
    if timing_type not in WRITTEN_TABLES:
        raise ReadbackError(f"{arc['name']}: read-back of {timing_type} arcs is not built")
    return timing_type


def _arc_tables(arc):
    """The tables of an arc's timing type, in TABLES order, after checking that its record lists exactly them."""
    names = arc.get("tables", TABLES)
    if isinstance(names, str) or not names or any(name not in TABLES for name in names) or len(set(names)) != len(names):
        raise ReadbackError(f"{arc['name']}: tables {names!r} are not a list of distinct NLDM tables")
    timing_type = _timing_type(arc)
    if set(names) != WRITTEN_TABLES[timing_type]:
        raise ReadbackError(f"{arc['name']}: its record lists {sorted(names)}, "
                            f"a {timing_type} arc holds {sorted(WRITTEN_TABLES[timing_type])}")
    return tuple(name for name in TABLES if name in names)


def _edge(table):
    return next(edge for edge, names in EDGE_TABLES if table in names)


# Library and instance tables

def library_tables(lib_path, cell):
    """{(pin, related_pin, when, timing_type): {table: rows in ns}} of one cell of a written library."""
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
            timing_type = str(timing.get("timing_type") or "combinational").strip('"')
            key = (pin_name, str(timing["related_pin"]).strip('"'), str(when).strip('"') if when is not None else None,
                   timing_type)
            if timing_type not in WRITTEN_TABLES:
                raise ReadbackError(f"{cell} {key}: read-back of {timing_type} arcs is not built")
            if key in found:
                raise ReadbackError(f"{cell} {key}: written twice")
            tables = {}
            for name in TABLES:
                groups_of = timing.get_groups(name)
                if len(groups_of) > 1:
                    raise ReadbackError(f"{cell} {key}: {len(groups_of)} {name} tables")
                if groups_of:
                    tables[name] = groups_of[0].get_array("values").tolist()
            if set(tables) != WRITTEN_TABLES[timing_type]:
                raise ReadbackError(f"{cell} {key}: the library holds {sorted(tables)}, "
                                    f"a {timing_type} arc holds {sorted(WRITTEN_TABLES[timing_type])}")
            found[key] = tables
    if not found:
        raise ReadbackError(f"{cell} has no timing arcs in {path}")
    return found


def sample_tables(result, arcs, where="result"):
    """The same tables rebuilt from one whole-grid result, keyed as the library's."""
    points = _field(result, "points", where)
    tables = {}
    for arc in arcs:
        key = (arc["pin"], arc["related_pin"], arc["when"], _timing_type(arc))
        if key in tables:
            raise ReadbackError(f"{where}: two arcs are listed as {key}")
        tables[key] = {}
        for name in _arc_tables(arc):
            rows = []
            for i in range(arc["rows"]):
                row = []
                for j in range(arc["columns"]):
                    point = f"{arc['name']}/{i}/{j}"
                    entry = _field(points, point, where)
                    row.append(_number(_field(entry, name, f"{where} {point}"), f"{where} {point} {name}") * 1e9)
                rows.append(row)
            tables[key][name] = rows
    return tables


def same_tables(first, second):
    if set(first) != set(second):
        return False
    for key in first:
        if set(first[key]) != set(second[key]):
            raise ReadbackError(f"{key}: the library holds {sorted(first[key])}, the stored grid {sorted(second[key])}")
        for name in first[key]:
            shape_a = [len(row) for row in first[key][name]]
            shape_b = [len(row) for row in second[key][name]]
            if shape_a != shape_b:
                raise ReadbackError(f"{key} {name}: the library's table is {len(shape_a)} x {shape_a[:1]}, the stored grid {len(shape_b)} x {shape_b[:1]}")
            for row_a, row_b in zip(first[key][name], second[key][name]):
                for a, b in zip(row_a, row_b):
                    if abs(a - b) > MATCH_NS * max(1.0, abs(b)):
                        return False
    return True


# Stored shifts and samples

def _shift_record(run_dir, cell):
    path = Path(run_dir) / "shifts.json"
    record = _load(path)
    if _field(record, "cell", path) != cell:
        raise ReadbackError(f"{path} belongs to {record['cell']}, not {cell}")
    count = _field(record, "samples", path)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ReadbackError(f"{path}: samples is not a positive count: {count!r}")

    devices = _field(record, "devices", path)
    if not isinstance(devices, list) or not all(isinstance(name, str) and name for name in devices):
        raise ReadbackError(f"{path}: devices is not a list of names")
    if len(set(devices)) != len(devices):
        raise ReadbackError(f"{path}: devices names a PMOS twice")
    stress = _field(record, "stress_time_years", path)
    if not isinstance(stress, list) or len(stress) != len(devices):
        raise ReadbackError(f"{path}: stress_time_years does not hold one entry a device")
    stress = [_number(value, f"{path} stress_time_years of {name}") for name, value in zip(devices, stress)]
    if any(value < 0 for value in stress):
        raise ReadbackError(f"{path}: negative stress time")

    rows = _field(record, "shifts", path)
    if not isinstance(rows, list) or len(rows) != count:
        raise ReadbackError(f"{path}: shifts does not hold {count} samples")
    shifts = []
    for k, row in enumerate(rows):
        if not isinstance(row, dict) or set(row) != set(devices):
            raise ReadbackError(f"{path}: shifts of sample {k} do not name exactly the listed devices")
        shifts.append({name: _number(row[name], f"{path} sample {k} {name}") for name in devices})
    return devices, stress, shifts


def _sample_results(run_dir, count, expected=None):
    samples = []
    for k in range(count):
        path = Path(run_dir) / f"s{k:03d}" / "result.json"
        result = _made_by(_load(path), expected[k] if expected is not None else None, path)
        points = _field(result, "points", path)
        flags = _field(result, "non_switching", path)
        if not isinstance(points, dict) or not isinstance(flags, list):
            raise ReadbackError(f"{path}: points or non_switching has the wrong type")
        for key, entry in points.items():
            if not isinstance(entry, dict):
                raise ReadbackError(f"{path}: point {key} is not a record")
            for name in TABLES:
                if name in entry:
                    _number(entry[name], f"{path} {key} {name}")
        samples.append((path, result))
    return samples


def _ranking_points(samples, arcs):
    """Ranking keys of each arc, taken from the stored samples."""
    first_path, first = samples[0]
    keys = set(first["points"])
    for path, result in samples[1:]:
        if set(result["points"]) != keys:
            missing = sorted(keys - set(result["points"]))
            extra = sorted(set(result["points"]) - keys)
            raise ReadbackError(f"{path} holds other ranking points than {first_path} (missing {missing[:4]}, extra {extra[:4]})")

    shapes = {arc["name"]: (arc["rows"], arc["columns"]) for arc in arcs}
    by_arc = {name: [] for name in shapes}
    for key in keys:
        parts = key.rsplit("/", 2)
        if len(parts) != 3 or parts[0] not in shapes or not (parts[1].isdigit() and parts[2].isdigit()):
            raise ReadbackError(f"{first_path}: point {key} is no point of a listed arc")
        rows, columns = shapes[parts[0]]
        if int(parts[1]) >= rows or int(parts[2]) >= columns:
            raise ReadbackError(f"{first_path}: point {key} lies outside its {rows} x {columns} grid")
        by_arc[parts[0]].append(key)

    # Accept an arc without ranking points only when its table is scalar
    for name, (rows, columns) in shapes.items():
        if not by_arc[name] and rows > 1 and columns > 1:
            raise ReadbackError(f"{first_path}: arc {name} has no ranking point")
        by_arc[name].sort(key=lambda key: tuple(int(part) for part in key.rsplit("/", 2)[1:]))
    return by_arc


def _fresh_result(path, by_arc, arcs, expected=None):
    fresh = _made_by(_load(path), expected, path)
    points = _field(fresh, "points", path)
    if _field(fresh, "non_switching", path):
        raise ReadbackError(f"{path}: the fresh cell did not switch at {fresh['non_switching'][:4]}")
    held = {arc["name"]: _arc_tables(arc) for arc in arcs}
    for arc, keys in by_arc.items():
        for key in keys:
            entry = _field(points, key, path)
            for name in held[arc]:
                _number(_field(entry, name, f"{path} {key}"), f"{path} {key} {name}")
    return fresh


# Groups, statistics and ranks

def _group_key(arc):
    """Group of an arc: its output and related pin, and for a three-state arc also its timing type."""
    timing_type = _timing_type(arc)
    if timing_type in THREE_STATE_TYPES:
        return (arc["pin"], arc["related_pin"], timing_type), f"{arc['pin']} {arc['related_pin']} {timing_type}"
    return (arc["pin"], arc["related_pin"]), f"{arc['pin']} {arc['related_pin']}"


def arc_groups(arcs):
    """Rise and fall group of each group key, in the order of its first arc, with the edge's tables of its timing type."""
    found = {}
    for arc in arcs:
        key, label = _group_key(arc)
        found.setdefault(key, (label, []))[1].append(arc)
    groups = []
    for label, members in found.values():
        # Members share a timing type, so they hold the same tables
        held = {_arc_tables(arc) for arc in members}.pop()
        for edge, names in EDGE_TABLES:
            groups.append({"name": f"{label} {edge}", "arcs": [arc["name"] for arc in members],
                           "tables": tuple(name for name in names if name in held)})
    return groups


def _bound(value):
    return max(BOUND_FRACTION * abs(value), BOUND_FLOOR)


def group_statistic(sample, fresh, group, by_arc, where):
    """Mean push-out over the group's ranking entries, each in its own accuracy bounds."""
    if sample["non_switching"]:
        return math.inf
    terms = []
    for arc in group["arcs"]:
        for key in by_arc[arc]:
            aged_entry = sample["points"][key]
            for name in group["tables"]:
                aged = _number(_field(aged_entry, name, f"{where} {key}"), f"{where} {key} {name}")
                base = fresh["points"][key][name]
                terms.append((aged - base) / _bound(base))
    if not terms:
        raise ReadbackError(f"group {group['name']} has no ranking entries")
    return math.fsum(terms) / len(terms)


def check_sample_count(percentile, count):
    if not 0 < percentile < 100:
        raise ReadbackError(f"percentile {percentile} is outside (0, 100)")
    need = max(100.0 / percentile, 100.0 / (100.0 - percentile))
    if count < need * (1 - 1e-9):
        raise ReadbackError(f"{count} samples are too few for the {percentile:g}th percentile, which needs {math.ceil(need - 1e-9)}")


def rank_position(percentile, count):
    return math.ceil(percentile * count / 100 - 1e-9)


def ranked(statistics, percentile):
    """(1-based position, sample index) of the percentile sample, ties to the lower index."""
    order = sorted(range(len(statistics)), key=lambda k: (statistics[k], k))
    position = rank_position(percentile, len(statistics))
    return position, order[position - 1]


def least_squares_slope(shifts, values):
    """Slope of values against shifts by least squares."""
    mean_x = math.fsum(shifts) / len(shifts)
    mean_y = math.fsum(values) / len(values)
    spread = math.fsum((x - mean_x) ** 2 for x in shifts)
    if spread == 0:
        raise ReadbackError("a stressed device's shift does not vary over the samples")
    return math.fsum((x - mean_x) * (y - mean_y) for x, y in zip(shifts, values)) / spread


def attribute(device, shifts, statistics, group_names):
    """(group index, slope) of a stressed device over the finite samples; near ties go to the first group."""
    if max(shifts) == min(shifts):
        raise ReadbackError(f"{device} is stressed but its shift does not vary over the samples")
    values = [least_squares_slope(shifts, [row[g] for row in statistics]) for g in range(len(group_names))]
    largest = max(abs(value) for value in values)
    chosen = next(g for g, value in enumerate(values) if abs(value) >= largest * (1 - TIE) - TIE)
    return chosen, values[chosen]


# Linear model and repair

def _entry(result, key, table, where):
    """A stored entry, inf where the sample did not switch on that edge."""
    entry = _field(result["points"], key, where)
    if table in entry:
        return entry[table]
    if f"{key}/{_edge(table)}" not in result["non_switching"]:
        raise ReadbackError(f"{where} has no {table} at {key}")
    return math.inf


def solve(matrix, columns):
    """Solve matrix @ x = each column by Gauss-Jordan elimination with partial pivoting."""
    size = len(matrix)
    rows = [list(matrix[i]) + [column[i] for column in columns] for i in range(size)]
    scale = max(abs(value) for row in matrix for value in row)
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda i: abs(rows[i][pivot]))
        if abs(rows[best][pivot]) <= 1e-12 * scale:
            raise ReadbackError(f"the device shifts do not determine a linear model (pivot {pivot} of {size} vanishes)")
        rows[pivot], rows[best] = rows[best], rows[pivot]
        lead = rows[pivot][pivot]
        rows[pivot] = [value / lead for value in rows[pivot]]
        for i in range(size):
            if i != pivot and rows[i][pivot] != 0.0:
                factor = rows[i][pivot]
                rows[i] = [a - factor * b for a, b in zip(rows[i], rows[pivot])]
    return [[rows[i][size + c] for i in range(size)] for c in range(len(columns))]


def linear_model(shift_rows, values):
    """Least squares by the normal equations: per entry, its coefficients and largest residual.

    shift_rows holds each fitted sample's shifts, values each sample's entries
    in bounds. Coefficients are [value at the mean shifts, then one a device].
    """
    count, width = len(shift_rows), len(shift_rows[0])
    if count < width + 2:
        raise ReadbackError(f"{count} samples switch at every ranking point, and a linear model of {width} device "
                            f"shifts needs at least {width + 2}")
    means = [math.fsum(row[d] for row in shift_rows) / count for d in range(width)]
    design = [[1.0] + [row[d] - means[d] for d in range(width)] for row in shift_rows]
    normal = [[math.fsum(x[i] * x[j] for x in design) for j in range(width + 1)] for i in range(width + 1)]
    sides = [[math.fsum(x[i] * y[e] for x, y in zip(design, values)) for i in range(width + 1)]
             for e in range(len(values[0]))]
    coefficients = solve(normal, sides)
    residuals = [max(abs(y[e] - sum(c * v for c, v in zip(coefficients[e], x))) for x, y in zip(design, values))
                 for e in range(len(values[0]))]
    return means, coefficients, residuals


def repair(devices, current, sources, shift_rows, model, targets):
    """Greedy single-device moves while the worst predicted distance exceeds half a bound."""
    means, coefficients, _ = model
    current, sources = dict(current), dict(sources)
    distance = [c[0] + math.fsum(c[1 + d] * (current[name] - means[d]) for d, name in enumerate(devices)) - target
                for c, target in zip(coefficients, targets)]
    moves = []
    while max(abs(value) for value in distance) > REPAIR_STOP and len(moves) < REPAIR_MOVES:
        worst = max(abs(value) for value in distance)
        best = None
        for d, name in enumerate(devices):
            for k, row in enumerate(shift_rows):
                step = row[name] - current[name]
                if step == 0.0:
                    continue
                trial = [value + c[1 + d] * step for value, c in zip(distance, coefficients)]
                score = (max(abs(value) for value in trial), sum(value * value for value in trial))
                if best is None or _lower(score, best[0]):
                    best = (score, name, k, trial)
        if best is None or not best[0][0] < worst - TIE:
            break
        _, name, k, trial = best
        moves.append({"device": name, "from_sample": sources[name], "sample": k})
        current[name], sources[name], distance = shift_rows[k][name], k, trial
    return current, sources, moves, max(abs(value) for value in distance)


def _lower(score, best):
    if score[0] < best[0] - TIE:
        return True
    if score[0] > best[0] + TIE:
        return False
    return score[1] < best[1] - TIE


# Written shifts

def written_shifts(text, devices, where):
    """Value of each device's gate-series source in an aged netlist."""
    try:
        circuit, sources = netlist.gate_sources(text)
    except netlist.NetlistError as error:
        raise ReadbackError(f"{where} can't be read: {error}") from error

    pmos = [device.name for device in circuit.pmos]
    if set(pmos) != set(devices):
        raise ReadbackError(f"{where} holds PMOS {sorted(set(pmos) - set(devices))[:4]} outside shifts.json "
                            f"and lacks {sorted(set(devices) - set(pmos))[:4]}")
    written = {}
    prefix = netlist.GATE_SOURCE.format(device="")
    for name, (plus, _, value) in sources.items():
        device = name[len(prefix):] if name.startswith(prefix) else None
        if device not in devices:
            raise ReadbackError(f"{where}: source {name} names no device in shifts.json")
        if plus != netlist.GATE_NODE.format(device=device):
            raise ReadbackError(f"{where}: source {name} does not drive {netlist.GATE_NODE.format(device=device)}")
        written[device] = value
    for device in devices:
        if device not in written:
            raise ReadbackError(f"{where}: {device} has no gate-series source")
    return written


# Check

def check(lib_path, cell, percentile, run_dir, fresh_dir, instance_dir, netlist_path, arcs, expected=None):
    """Redo the groups, ranks, slopes and repair of a percentile library and compare every written PMOS shift.

    arcs lists {name, pin, related_pin, when, rows, columns, timing_type, tables}
    of the cell. timing_type defaults to combinational. tables defaults to the
    four NLDM tables, and a record whose tables differ from those of its timing type
    is refused.
    expected, when given, holds the deck hash that each stored result must
    carry ({"samples": [...], "instance": ..., "fresh": ...}). Returns
    {"groups": [...], "moves": [...], "predicted_worst": bounds, "devices": [...]},
    with None for the statistic of a non-switching group sample and for the
    group, sample and slope of an unstressed device. Raises ReadbackError at the
    first disagreement.
    """
    # compare library with instance result
    expected = expected or {}
    instance_path = Path(instance_dir) / "result.json"
    instance = _made_by(_load(instance_path), expected.get("instance"), instance_path)
    if _field(instance, "non_switching", instance_path):
        raise ReadbackError(f"{instance_path}: the instance did not switch at {instance['non_switching'][:4]}")
    if not same_tables(library_tables(lib_path, cell), sample_tables(instance, arcs, str(instance_path))):
        raise ReadbackError(f"{cell}: {lib_path} does not hold the instance's tables of {instance_path}")

    # compare instance netlists
    instance_netlist = Path(instance_dir) / f"{cell}.sp"
    text = _read_text(netlist_path, "instance netlist")
    if _read_text(instance_netlist, "simulated instance netlist") != text:
        raise ReadbackError(f"{cell}: {netlist_path} differs from the netlist the instance was simulated on, {instance_netlist}")

    # load samples
    devices, stress, shifts = _shift_record(run_dir, cell)
    count = len(shifts)
    check_sample_count(percentile, count)
    hashes = expected.get("samples")
    if hashes is not None and len(hashes) != count:
        raise ReadbackError(f"{cell}: {len(hashes)} expected sample hashes for {count} samples")
    samples = _sample_results(run_dir, count, hashes)
    by_arc = _ranking_points(samples, arcs)
    fresh = _fresh_result(Path(fresh_dir) / "result.json", by_arc, arcs, expected.get("fresh"))

    # rank each group
    groups = arc_groups(arcs)
    statistics = [[group_statistic(result, fresh, group, by_arc, path) for group in groups] for path, result in samples]
    chosen = []
    for g, group in enumerate(groups):
        position, sample = ranked([row[g] for row in statistics], percentile)
        value = statistics[sample][g]
        chosen.append({"name": group["name"],
                       "tables": [f"{arc} {table}" for arc in group["arcs"] for table in group["tables"]],
                       "sample": sample, "rank": position, "statistic": value if math.isfinite(value) else None})

    # attribute stressed devices
    finite = [k for k in range(count) if all(math.isfinite(value) for value in statistics[k])]
    if len(finite) < 3:
        raise ReadbackError(f"{cell}: {len(finite)} samples have finite statistics, too few to attribute devices")
    finite_statistics = [statistics[k] for k in finite]
    names = [group["name"] for group in groups]
    expected, stressed, current, sources = [], [], {}, {}
    for d, device in enumerate(devices):
        if stress[d] == 0.0:
            expected.append({"name": device, "group": None, "sample": None, "expected": 0.0, "slope": None})
            continue
        g, value = attribute(device, [shifts[k][device] for k in finite], finite_statistics, names)
        stressed.append(device)
        sources[device] = chosen[g]["sample"]
        current[device] = shifts[sources[device]][device]
        expected.append({"name": device, "group": names[g], "sample": sources[device], "slope": value})

    # repair toward each entry's quantile
    moves, worst = [], None
    if stressed:
        entries = [(key, table) for group in groups for arc in group["arcs"] for key in by_arc[arc] for table in group["tables"]]
        bounds = [_bound(fresh["points"][key][table]) for key, table in entries]
        values = [[samples[k][1]["points"][key][table] / size for (key, table), size in zip(entries, bounds)] for k in finite]
        model = linear_model([[shifts[k][device] for device in stressed] for k in finite], values)
        position = rank_position(percentile, count)
        targets = []
        for (key, table), size in zip(entries, bounds):
            column = sorted(_entry(result, key, table, path) for path, result in samples)
            if not math.isfinite(column[position - 1]):
                raise ReadbackError(f"{cell}: the {percentile:g}th percentile of {table} at {key} is a sample that does not switch")
            targets.append(column[position - 1] / size)
        current, sources, moves, worst = repair(stressed, current, sources, shifts, model, targets)
    for entry in expected:
        if entry["group"] is not None:
            entry["sample"] = sources[entry["name"]]
            entry["expected"] = current[entry["name"]]

    # compare written shifts
    written = written_shifts(text, devices, netlist_path)
    for entry in expected:
        entry["written"] = written[entry["name"]]
        if abs(entry["written"] - entry["expected"]) > SHIFT_ABSOLUTE + SHIFT_RELATIVE * abs(entry["expected"]):
            group = entry["group"] or "none"
            sample = "none" if entry["sample"] is None else entry["sample"]
            raise ReadbackError(f"{cell}: {entry['name']} is written with {entry['written']:.6g} V, but the {percentile:g}th "
                                f"percentile gives {entry['expected']:.6g} V (group {group}, sample {sample})")
    return {"groups": chosen, "moves": moves, "predicted_worst": worst,
            "devices": [{key: entry[key] for key in ("name", "group", "sample", "expected", "written", "slope")}
                        for entry in expected]}
