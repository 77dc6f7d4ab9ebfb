"""Supply resistance study"""

import argparse
import datetime
import math
import os
import platform
import resource
import statistics
import subprocess
import sys
import time
from pathlib import Path

from . import arcs as arcs_module
from . import capacitance, extract, files, flow, kit, liberty, montecarlo, spice, tables, workers

CELLS = ("clkinv_8", "a2bb2o_1", "mux2i_2", "fa_1", "ebufn_4")
VARIANTS = ("lumped", "resisted")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class StudyError(RuntimeError):
    """A study whose netlists, results or records can't be compared."""


def library_name(variant):
    return f"{flow.KIT_LIBRARY}_supplies_{variant}"


# Arcs

def enabled_arcs(kit_cell, arc_list):
    """The arcs whose side state enables a three-state output, and those left out, by name.

    An output with a three_state function is disabled where the function is
    true, so an arc whose side state makes it true never drives the pin.
    """
    disable = {pin["name"]: arcs_module.Function(pin["three_state"]) for pin in kit_cell["pins"] if pin.get("three_state")}
    kept, left = [], []
    for arc in arc_list:
        function = disable.get(arc.output)
        if function is None:
            kept.append(arc)
            continue
        levels = dict(arc.state.side)
        unknown = [name for name in function.variables if name not in levels]
        if unknown:
            raise StudyError(f"{arc.cell} {arc.name}: three_state {function.text!r} reads {', '.join(unknown)}, "
                             "which the arc's side state does not set")
        (left if function(**levels) else kept).append(arc)
    if not kept:
        raise StudyError(f"{kit_cell['name']}: no arc drives an enabled output")
    return kept, [arc.name for arc in left]


def unbuilt_arcs(kit_cell):
    """The kit's timing groups of other types than combinational, which the study builds none of."""
    return [f"{arc['related_pin']} to {arc['pin']} {arc['timing_type']}" for arc in kit_cell["arcs"]
            if arc["timing_type"] != "combinational"]


# Netlists

def supply_terminals(text, name="netlist"):
    """Device terminals on each supply pin of a C-only netlist.

    A supply pin that Magic kept as a port, with device terminals of its own,
    is a separate net of the layout. One with none would be a label on
    another net, which the study refuses.
    """
    try:
        found, _ = extract.subcircuits(text)
    except extract.ExtractError as error:
        raise StudyError(f"{name}: {error}") from error
    if len(found) != 1:
        raise StudyError(f"{name}: {len(found)} subcircuits, expected one")
    circuit = found[0]
    counts = {pin: 0 for pin in extract.SUPPLY_PINS if pin in circuit.ports}
    missing = [pin for pin in extract.SUPPLY_PINS if pin not in circuit.ports]
    if missing:
        raise StudyError(f"{name}: supply pins {', '.join(missing)} are not ports of the extraction")
    for line in circuit.lines:
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        for node in [word for word in words[1:] if "=" not in word][:-1]:
            if node in counts:
                counts[node] += 1
    shared = [pin for pin, count in counts.items() if count == 0]
    if shared:
        raise StudyError(f"{name}: supply pins {', '.join(shared)} have no device terminal, so they are no nets of their own")
    return counts


# Change of each table entry

def changes(arc_list, lumped_points, resisted_points):
    """One row a table entry: the resisted value against the lumped one, in seconds and percent."""
    rows = []
    for arc in arc_list:
        for i, slew in enumerate(arc.slews):
            for j, load in enumerate(arc.loads):
                key = f"{arc.name}/{i}/{j}"
                for table in TABLE_KINDS:
                    values = []
                    for label, points in (("lumped", lumped_points), ("resisted", resisted_points)):
                        value = points.get(key, {}).get(table)
                        if value is None:
                            raise StudyError(f"{arc.cell} {arc.name}: {table} missing at {key} of the {label} netlist")
                        if not (math.isfinite(value) and value > 0):
                            raise StudyError(f"{arc.cell} {arc.name}: {table} of the {label} netlist is {value} at {key}")
                        values.append(value)
                    lumped, resisted = values
                    rows.append({"arc": arc.name, "table": table, "slew_ns": slew, "load_pf": load,
                                 "lumped_s": lumped, "resisted_s": resisted,
                                 "change_pct": (resisted - lumped) / lumped * 100})
    return rows


def summary(rows):
    """Median and largest change of each table kind; the largest by magnitude, the first in row order on a tie."""
    found = {}
    for table in TABLE_KINDS:
        chosen = [row for row in rows if row["table"] == table]
        if not chosen:
            raise StudyError(f"no {table} entries to summarise")
        worst = chosen[0]
        for row in chosen[1:]:
            if abs(row["change_pct"]) > abs(worst["change_pct"]):
                worst = row
        found[table] = {"entries": len(chosen), "median_pct": statistics.median(row["change_pct"] for row in chosen),
                        "worst": worst}
    return found


# Libraries

def library_record(kit_cell, arc_list, result):
    """The cell as the Liberty writer takes it, with inputs that no studied arc measures written without a capacitance."""
    measured = {arc.related_pin for arc in arc_list}
    unmeasured = [pin for pin in kit_cell["pins"] if pin["direction"] == "input" and pin["name"] not in measured]
    trimmed = dict(kit_cell, pins=[pin for pin in kit_cell["pins"] if pin not in unmeasured])
    record = tables.cell_record(trimmed, arc_list, result, spice.VDD)
    written = {pin["name"]: pin for pin in record["pins"]}
    record["pins"] = [written.get(pin["name"]) or {key: pin[key] for key in ("name", "direction", "related_power_pin", "related_ground_pin")
                                                   if key in pin} for pin in kit_cell["pins"]]
    return record


def library_comment(variant, run):
    rule = ("wire resistance on every signal pin net and on VPWR, VGND, VPB and VNB, internal nets lumped" if variant == "resisted"
            else "wire resistance on every signal pin net, supply and internal nets lumped")
    return [
        f"{library_name(variant)}: supply resistance study of futlib, not a release library.",
        f"Netlists re-extracted with Magic from the kit's layouts, {rule}.",
        "Tables on the kit's own index grids, from futlib's own ngspice runs at the fresh corner.",
        f"Corner tt, {spice.TEMPERATURE:g} C, {spice.VDD:g} V. No NBTI shift is applied.",
        f"Run: commit {run['commit']}, {run['date']}, {run['machine']}.",
    ]


# The run

def run_facts(command):
    root = Path(__file__).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot name the commit of {root}: {error}") from error
    model = next((line.split(":", 1)[1].strip() for line in Path("/proc/cpuinfo").read_text().splitlines()
                  if line.startswith("model name")), platform.processor() or "unknown processor")
    return {"commit": commit, "command": command,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "machine": f"{platform.node()}, {os.cpu_count()} cores ({model})"}


def core_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _characterise_task(arguments):
    kit_cell, netlist, root, header, arc_list = arguments
    _, result = montecarlo.fresh(kit_cell, netlist, root, header, arc_list)
    return result


def extract_all(cells, out, jobs):
    """The lumped, resisted and C-only netlists of every cell, and the core-seconds Magic took."""
    started = core_seconds()
    work = out / "extract"
    extract.extract_cells(cells, out / "lumped" / "tt", work, jobs)
    extract.extract_cells(cells, out / "c", work, jobs, mode="c")
    extract.extract_cells(cells, out / "resisted" / "tt", work, jobs, supplies="resisted")
    return core_seconds() - started


def check_nets(cell, out):
    """Both RC netlists of a cell against its C-only extraction; a failed check is a result of the study."""
    entries = {}
    for variant in VARIANTS:
        report_path = out / "reports" / f"capacitance_{variant}_{cell}.json"
        try:
            record = capacitance.check_cell(cell, out / variant / "tt" / f"{cell}.sp", out / "c" / f"{cell}.sp", report_path)
            problem = None
        except capacitance.CapacitanceError as error:
            if not report_path.is_file():
                raise
            record, problem = flow.read_json(report_path), str(error)
        failed = [row for row in record["nets"] if not row["passed"]]
        entries[variant] = {"nets": len(record["nets"]), "failed": len(failed), "worst": record["worst"],
                            "problem": problem, "report": str(report_path.relative_to(out))}
        flow.log(f"{cell} {variant}: {len(record['nets'])} nets, " + (problem or "every net within its bound"))
    return entries


def study(out, cells, jobs, command):
    """Extract, check and characterise every cell both ways, write both libraries and the study record."""
    out = Path(out)
    start, wall = core_seconds(), time.monotonic()
    run = run_facts(command)
    kit.write_kit(out / "kit", cells)
    header = flow.read_json(out / "kit" / "header.json")
    kit_cells = {cell: flow.read_json(out / "kit" / "cells" / f"{cell}.json") for cell in cells}

    flow.log(f"extracting {len(cells)} cells lumped, with resisted supplies and C-only")
    extraction_seconds = extract_all(cells, out, jobs)

    entries, tasks, arc_lists = {}, [], {}
    for cell in cells:
        terminals = supply_terminals((out / "c" / f"{cell}.sp").read_text(), f"{cell} C-only")
        resisted = flow.read_json(out / "resisted" / "tt" / f"{cell}.json")["resisted"]
        arc_lists[cell], left_out = enabled_arcs(kit_cells[cell], arcs_module.combinational_arcs(kit_cells[cell]))
        entries[cell] = {"supply_terminals": terminals, "resisted": resisted, "capacitance": check_nets(cell, out),
                         "arcs": [arc.name for arc in arc_lists[cell]], "disabled_arcs": left_out,
                         "unbuilt_arcs": unbuilt_arcs(kit_cells[cell]),
                         "grids": sorted({f"{len(arc.slews)} x {len(arc.loads)}" for arc in arc_lists[cell]})}
        for variant in VARIANTS:
            tasks.append((kit_cells[cell], str(out / variant / "tt" / f"{cell}.sp"), str(out / variant), header, arc_lists[cell]))

    flow.log(f"characterising {len(tasks)} netlists on the kit's grids")
    results = workers.run(_characterise_task, tasks, jobs, "characterisations", out)
    by_variant = {variant: {} for variant in VARIANTS}
    for (kit_cell, _, root, _, _), result in zip(tasks, results):
        by_variant[Path(root).name][kit_cell["name"]] = result

    for variant in VARIANTS:
        records = [library_record(kit_cells[cell], arc_lists[cell], by_variant[variant][cell]) for cell in cells]
        path = out / variant / "lib" / "tt" / f"{library_name(variant)}.lib"
        files.write_text(path, liberty.write(library_name(variant), header, records, library_comment(variant, run)))
        flow.log(f"wrote {path}")

    for cell in cells:
        rows = changes(arc_lists[cell], by_variant["lumped"][cell]["points"], by_variant["resisted"][cell]["points"])
        entries[cell]["changes"] = summary(rows)
        entries[cell]["cost"] = {variant: {"transients": by_variant[variant][cell]["transients"],
                                           "core_seconds": by_variant[variant][cell]["core_seconds"]} for variant in VARIANTS}
        files.write_json(out / "reports" / f"changes_{cell}.json", rows)

    record = {"run": run, "cells": entries, "libraries": {variant: str(Path(variant) / "lib" / "tt" / f"{library_name(variant)}.lib")
                                                          for variant in VARIANTS},
              "cost": {"extraction_core_seconds": extraction_seconds, "total_core_seconds": core_seconds() - start,
                       "wall_seconds": time.monotonic() - wall, "jobs": jobs}}
    files.write_json(out / "supplies.json", record)
    flow.log(f"wrote {out / 'supplies.json'}")
    return record


def argument_parser():
    parser = argparse.ArgumentParser(prog="python3 -m futlib.supplies",
                                     description="Extract cells with lumped and with resisted supplies and compare their tables on the kit's grids.")
    parser.add_argument("--out", required=True, type=Path,
                        help="folder of the study's netlists, runs, libraries and record (required)")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help=f"cells of the study (default: {' '.join(CELLS)})")
    parser.add_argument("--jobs", type=int, default=None,
                        help="worker processes, one ngspice or Magic run each (default: every core)")
    return parser


def main(argv=None):
    parser = argument_parser()
    arguments = parser.parse_args(argv)
    cells = [flow.full_name(cell) for cell in arguments.cells]
    if len(set(cells)) != len(cells):
        parser.error(f"a cell is given twice: {' '.join(arguments.cells)}")
    command = " ".join(["python3 -m futlib.supplies"] + (sys.argv[1:] if argv is None else list(argv)))
    try:
        workers.count(arguments.jobs)
        record = study(arguments.out, cells, arguments.jobs, command)
    except (StudyError, extract.ExtractError, montecarlo.CharacteriseError, tables.ReduceError, flow.FlowError,
            capacitance.CapacitanceError, kit.KitError, spice.SpiceError, ValueError) as error:
        print(f"futlib: supplies: {error}", file=sys.stderr)
        return 1
    print(f"futlib: supply resistance study of {len(cells)} cells in {record['cost']['total_core_seconds']:.0f} core-seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
