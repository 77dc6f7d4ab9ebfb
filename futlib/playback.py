"""Playback at unseen points"""

import csv
import io
import math
from pathlib import Path

from liberty.parser import parse_liberty

from . import files, lookup, montecarlo, netlist

# Refinement judges interval midpoints, so playback stays off them
FRACTIONS = (0.25, 0.7)
RELATIVE = 0.05
ABSOLUTE_NS = 0.002
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("cell", "arc", "pin", "related_pin", "when", "table", "slew_ns", "load_pf", "library_ns", "ngspice_ns",
           "error_ps", "error_pct", "bound_ps", "ratio", "verdict")


class PlaybackError(RuntimeError):
    """A playback that can't run or can't be judged."""


def aged_netlist(fresh_text, shifts):
    """The cell with a DC source in series with each PMOS gate, rebuilt from the parsed devices.

    shifts must hold every PMOS of the cell, a recorded zero included. None
    stands for the fresh cell, which gets no source.

    This edit is written apart from the one that characterisation uses, so a
    sign or device error in either shows up as a playback miss.
    """
    circuit = netlist.parse(fresh_text)
    if shifts is None:
        return "\n".join(circuit.lines) + "\n"
    pmos = {device.name: device for device in circuit.devices if device.model.startswith(netlist.PMOS_PREFIX)}
    unknown = sorted(set(shifts) - set(pmos))
    if unknown:
        raise PlaybackError(f"shifts name devices that are no PMOS of {circuit.name}: {unknown}")
    missing = sorted(set(pmos) - set(shifts))
    if missing:
        raise PlaybackError(f"no shift recorded for PMOS {', '.join(missing)} of {circuit.name}")
    lines = list(circuit.lines)
    sources = []
    for name, device in pmos.items():
        shift = shifts[name]
        if not math.isfinite(shift) or shift < 0:
            raise PlaybackError(f"shift of {name} is {shift}: an NBTI shift is a finite rise of |Vtp|")
        if shift == 0.0:
            continue

        # the gate sits shift volts above its driver, which raises |Vtp| by shift
        inner = f"pb_gate_{name}"
        parameters = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines[device.line_index] = f"{name} {device.drain} {inner} {device.source} {device.bulk} {device.model} {parameters}"
        sources.append(f"Vpb_{name} {inner} {device.gate} DC {shift:.9e}")
    lines[circuit.end_index:circuit.end_index] = sources
    return "\n".join(lines) + "\n"


def unseen_points(slews, loads):
    """Two points in every cell of the grid, off the midpoints in both axes, last intervals included."""
    if len(slews) < 2 or len(loads) < 2:
        raise PlaybackError("a grid needs two points in each axis for playback")
    points = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            for slew_fraction, load_fraction in (FRACTIONS, FRACTIONS[::-1]):
                slew = slews[i] + slew_fraction * (slews[i + 1] - slews[i])
                load = loads[j] + load_fraction * (loads[j + 1] - loads[j])
                points.append((slew, load))
    return points


def bound_ns(simulated):
    return max(RELATIVE * abs(simulated), ABSOLUTE_NS)


def library_arcs(lib_path, cell):
    """{(pin, related_pin, when, timing_type): (timing_sense, {table: (index_1, index_2, values)})} of one written cell."""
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
            when = timing.get("when")
            timing_type = str(timing.get("timing_type") or "combinational").strip('"')
            key = (pin_name, str(timing["related_pin"]).strip('"'), str(when).strip('"') if when is not None else None,
                   timing_type)
            if key in found:
                raise PlaybackError(f"{cell} {key}: written twice")
            tables = {}
            for name in TABLES:
                groups = timing.get_groups(name)
                if len(groups) != 1:
                    raise PlaybackError(f"{cell} {key}: {len(groups)} {name} tables")
                group = groups[0]
                tables[name] = (group.get_array("index_1").flatten().tolist(), group.get_array("index_2").flatten().tolist(),
                                group.get_array("values").tolist())
            found[key] = (str(timing.get("timing_sense")).strip('"'), tables)
    return found


def library_value(table, name, slew_ns, load_pf):
    index_1, index_2, values = table
    value = lookup.interpolate(index_1, index_2, values, slew_ns, load_pf)
    # OpenSTA clips a negative slew to zero after the lookup
    return max(value, 0.0) if name.endswith("_transition") else value


def judge(cell, arc, table, slew_ns, load_pf, library_ns, ngspice_ns):
    if not (math.isfinite(library_ns) and math.isfinite(ngspice_ns)):
        raise PlaybackError(f"{cell} {arc.name} {table}: non-finite value at {slew_ns} ns, {load_pf} pF")
    error = library_ns - ngspice_ns
    limit = bound_ns(ngspice_ns)
    return {"cell": cell, "arc": arc.name, "pin": arc.output, "related_pin": arc.related_pin, "when": arc.when or "",
            "table": table, "slew_ns": slew_ns, "load_pf": load_pf, "library_ns": library_ns, "ngspice_ns": ngspice_ns,
            "error_ps": error * 1e3, "error_pct": 100.0 * error / abs(ngspice_ns) if ngspice_ns else math.inf,
            "bound_ps": limit * 1e3, "ratio": abs(error) / limit, "verdict": "pass" if abs(error) <= limit else "miss"}


def compare(cell, arc_list, written, measured, points):
    """One row per arc, table and unseen point, each judged against the library's lookup."""
    rows = []
    for arc in arc_list:
        key = (arc.output, arc.related_pin, arc.when, arc.timing_type)
        if key not in written:
            raise PlaybackError(f"{cell}: the library has no arc {key}")
        sense, tables = written[key]
        if sense != arc.sense:
            raise PlaybackError(f"{cell} {arc.name}: written as {sense}, measured as {arc.sense}")
        for slew_ns, load_pf in points[arc.name]:
            point_key = f"{arc.name}/s{slew_ns:.6e}/l{load_pf:.6e}"
            if point_key not in measured:
                raise PlaybackError(f"{cell}: playback point {point_key} was not measured")
            entry = measured[point_key]
            for table in arc.tables():
                if table not in tables:
                    raise PlaybackError(f"{cell} {arc.name}: the library has no {table}")
                if table not in entry:
                    raise PlaybackError(f"{cell}: playback point {point_key} has no {table}")
                rows.append(judge(cell, arc, table, slew_ns, load_pf, library_value(tables[table], table, slew_ns, load_pf),
                                  entry[table] * 1e9))
    extra = sorted(set(written) - {(arc.output, arc.related_pin, arc.when, arc.timing_type) for arc in arc_list}, key=str)
    if extra:
        raise PlaybackError(f"{cell}: the library holds arcs that futlib did not measure: {extra[:3]}")
    return rows


def library_plans(cell, arc_list, written, chosen, limits):
    """Windows and steps of every unseen point, from the library's own lookup there.

    The windows hold half again the looked-up edges, as a probe's would, so a
    library far from the netlist shows up as an edge that did not switch.
    """
    plans = {}
    for arc in arc_list:
        key = (arc.output, arc.related_pin, arc.when, arc.timing_type)
        if key not in written:
            raise PlaybackError(f"{cell}: the library has no arc {key}")
        tables = written[key][1]
        for slew_ns, load_pf in chosen[arc.name]:
            entry = {}
            for table in arc.tables():
                if table not in tables:
                    raise PlaybackError(f"{cell} {arc.name}: the library has no {table}")
                entry[table] = lookup.interpolate(*tables[table], slew_ns, load_pf) * 1e-9
                if table.endswith("_transition") and not entry[table] > 0:
                    raise PlaybackError(f"{cell} {arc.name}: the library's {table} at {slew_ns} ns, {load_pf} pF is "
                                        f"{entry[table] * 1e9:.6g} ns, which plans no window")
            point_key = f"{arc.name}/s{slew_ns:.6e}/l{load_pf:.6e}"
            try:
                plans[point_key] = montecarlo.point_plan(arc, slew_ns * 1e-9, load_pf * 1e-12, limits, entry,
                                                         name=f"{cell} playback point {point_key}")
            except montecarlo.CharacteriseError as error:
                raise PlaybackError(str(error)) from error
    return plans


def play(cell_record, arc_list, lib_path, netlist_path, limits, run_dir):
    """Chain: simulate the cell at every unseen point of every arc and judge the library there."""
    cell = cell_record["name"]
    written = library_arcs(lib_path, cell)
    chosen, wanted = {}, []
    for arc in arc_list:
        chosen[arc.name] = unseen_points(list(arc.slews), list(arc.loads))
        for slew_ns, load_pf in chosen[arc.name]:
            wanted.append((arc, f"{arc.name}/s{slew_ns:.6e}/l{load_pf:.6e}", slew_ns * 1e-9, load_pf * 1e-12))
    plans = library_plans(cell, arc_list, written, chosen, limits)
    measured, non_switching, core_seconds = yield from montecarlo.planned_chain(cell_record, netlist_path, run_dir, wanted,
                                                                                limits, plans)
    if non_switching:
        raise PlaybackError(f"{cell}: playback did not switch at {non_switching[:4]}")
    return compare(cell, arc_list, written, measured, chosen), core_seconds


def write_report(rows, path):
    buffer = io.StringIO(newline="")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS)
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    files.write_text(path, buffer.getvalue())
    return Path(path)


def worst(rows):
    """The row with the largest error over its bound, the first one on a tie."""
    if not rows:
        raise PlaybackError("no playback rows to judge")
    best = rows[0]
    for row in rows[1:]:
        if row["ratio"] > best["ratio"]:
            best = row
    return best


def misses(rows):
    return [row for row in rows if row["verdict"] != "pass"]
