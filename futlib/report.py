"""Build report"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

from . import flow, gridstore

CI_LINE = re.compile(r"ci: (?:\d+ cores, )?wall time (\d+) s, (\d+) core-seconds")
STAMP_LINE = re.compile(r"^release: (start|stopped) age ([0-9.]+) cells ([\w ]+?) at (\d\d):(\d\d):(\d\d)")
RELEASE_LINE = re.compile(r"^release: time age ([0-9.]+) cells ([\w ]+): ([0-9.]+) s wall, ([0-9.]+) s user, ([0-9.]+) s system$")
FRESH_LINE = re.compile(r"^release: fresh: ([0-9.]+) s wall, ([0-9.]+) s user, ([0-9.]+) s system$")
AGES = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
CI_AGE = 16.0
CI_BUDGET_MINUTES = 90


class ReportError(RuntimeError):
    """A build whose figures can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return json.loads(path.read_text())


def ci_figures(log_path):
    text = Path(log_path).read_text() if log_path and Path(log_path).is_file() else ""
    match = CI_LINE.search(text)
    if not match:
        raise ReportError(f"no CI cost line in {log_path}")
    return int(match.group(1)), int(match.group(2))


def release_steps(log_path):
    """(age, cells, wall, core-seconds, status) of each timed step of a release log.

    The fresh step has the age None and no cells, because it builds every cell of the fresh library.
    """
    path = Path(log_path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    steps, status, started = [], "finished", {}
    for line in path.read_text().splitlines():
        stamp = STAMP_LINE.match(line)
        if stamp:
            kind, age, cells, hours, minutes, seconds = stamp.groups()
            moment = int(hours) * 3600 + int(minutes) * 60 + int(seconds)
            if kind == "start":
                started[(age, cells)] = moment
            elif (age, cells) in started:
                # a step stopped together with its time(1) leaves only its stamps, so no core-seconds
                steps.append((float(age), cells.split(), float((moment - started[(age, cells)]) % 86400), None, "stopped"))
            continue
        # time(1) writes a line of its own before the figures of a step that did not exit cleanly
        if line.startswith("Command terminated by signal"):
            status = "stopped"
        elif line.startswith("Command exited with non-zero status"):
            status = "failed"
        elif line.startswith("release: fresh:"):
            match = FRESH_LINE.match(line)
            if not match:
                raise ReportError(f"unreadable release line: {line!r}")
            wall, user, system = match.groups()
            steps.append((None, [], float(wall), float(user) + float(system), status))
            status = "finished"
        elif line.startswith("release: time"):
            match = RELEASE_LINE.match(line)
            if not match:
                raise ReportError(f"unreadable release line: {line!r}")
            age, cells, wall, user, system = match.groups()
            steps.append((float(age), cells.split(), float(wall), float(user) + float(system), status))
            status = "finished"
    if not steps:
        raise ReportError(f"no timed release step in {path}")
    return steps


def transcript_verdict(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing sign-off transcript {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise ReportError(f"{path} does not end in a sign-off verdict")
    return lines[-1]


def listing(words):
    """Words joined as in a sentence: a, b and c."""
    words = list(words)
    if len(words) < 2:
        return "".join(words)
    return f"{', '.join(words[:-1])} and {words[-1]}"


def years(ages):
    unit = "year" if list(ages) == [1.0] else "years"
    return f"{listing(f'{age:g}' for age in ages)} {unit}"


def short_name(cell):
    return cell.replace(flow.PREFIX, "")


def ci_conclusion(ci_cells, fitting, over, unknown):
    """Which cells CI ages, and which others would fit its budget at their measured cost.

    fitting and over hold (cell, CI's figures with it) pairs, unknown holds cells without a cost.
    """
    sentences = [f"CI ages {listing(short_name(cell) for cell in ci_cells)}."]
    if fitting:
        named = listing(f"{short_name(cell)} ({figures})" for cell, figures in fitting)
        if len(fitting) == 1:
            sentences.append(f"At its measured cost, {named} fits within CI's budget.")
        else:
            sentences.append(f"At their measured costs, {named} each fit within CI's budget when added alone.")
    if over:
        named = listing(f"{short_name(cell)} ({figures})" for cell, figures in over)
        if len(over) == 1:
            sentences.append(f"At its measured cost, {named} does not fit, so it is built and played back only in "
                             "the release.")
        else:
            sentences.append(f"At their measured costs, {named} do not fit, so they are built and played back only "
                             "in the release.")
    if unknown:
        named = listing(short_name(cell) for cell in unknown)
        if len(unknown) == 1:
            sentences.append(f"{named} has no Monte Carlo at {CI_AGE:g} years in this release, so whether it fits "
                             "is unknown.")
        else:
            sentences.append(f"{named} have no Monte Carlo at {CI_AGE:g} years in this release, so whether they "
                             "fit is unknown.")
    if not (fitting or over or unknown):
        sentences.append("Every cell of the release is aged in CI.")
    return " ".join(sentences)


def grid_misses(last_round, kind="delay"):
    """The midpoints of a refinement's last round that still miss, and the worst of them, in words."""
    label, relative, _, arc, table, slew, load, ratio = last_round["worst"]
    if kind == "constraint":
        bound = "6 ps"
        second = f", constrained slew {load:.4g} ns" if load is not None else ""
        where = f"{label} netlist, {arc} {table}, related slew {slew:.4g} ns{second}"
    else:
        bound = "3% or 1.2 ps"
        where = f"{relative * 100:.1f}%, {label} netlist, {arc} {table}, slew {slew:.4g} ns, load {load:.4g} pF"
    if not last_round["misses"]:
        return f"no midpoint misses {bound}, and the worst sits at {ratio:.2f} of that bound ({where})"
    return f"{last_round['misses']} midpoints still miss {bound}, the worst at {ratio:.2f} of that bound ({where})"


def grid_sentence(cell, group):
    """One sentence on a committed grid group: its kit and refined sizes and its last round."""
    kind = group.get("kind", "delay")
    size = lambda slews, loads: f"{len(slews)} x {len(loads)}" if loads else f"{len(slews)}-point"
    what = "constraint grid" if kind == "constraint" else "grid"
    return (f"{cell}: the kit's {size(group['kit_slews'], group['kit_loads'])} {what} was refined to "
            f"{size(group['slews'], group['loads'])} by `make grids`, which is not part of CI. "
            f"After its last round {grid_misses(group['rounds'][-1], kind)}.")


def constraint_playback_lines(path):
    """The worst constraint playback row of each timing type, from a playback table."""
    worst = {}
    for row in csv_rows(path, ("arc", "table", "error_ps", "bound_ps", "verdict")):
        if row["table"] not in ("rise_constraint", "fall_constraint"):
            continue
        kinds = [kind for kind in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
                 if row["arc"].endswith(kind)]
        if len(kinds) != 1:
            raise ReportError(f"{path}: constraint row of {row['arc']} names no constraint kind")
        kind = kinds[0]
        error = number(row["error_ps"], path)
        if kind not in worst or abs(error) > abs(worst[kind][1]):
            worst[kind] = (row, error)
    if not worst:
        return []
    lines = ["| Constraint kind | Worst playback error | Table | Related slew (ns) | Constrained slew (ns) | Verdict |",
             "|---|---|---|---|---|---|"]
    for kind, (row, error) in sorted(worst.items()):
        lines.append(f"| {kind} | {error:+.2f} ps | {row['arc']} {row['table']} | {row['slew_ns']} | {row['load_pf'] or '-'} "
                     f"| {row['verdict']} |")
    return lines


def publish(lines, out_path):
    """Write a report's lines and say where."""
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines))
    print(f"futlib: wrote {out_path}")


def verdict(build, name):
    return transcript_verdict(Path(build) / f"signoff_{name}.txt")


def fresh_transients(build, cell):
    """Transients of a cell's fresh characterisation: the probe and the measured run."""
    runs = [read(Path(build) / flow.KIT / "runs" / cell / stage / "result.json") for stage in ("probe", "fresh")]
    return sum(run["transients"] for run in runs), sum(run["core_seconds"] for run in runs)


def table_summary(rows):
    """Each table's ranks and its largest distance from the per-entry quantile over the ranking points."""
    found = {}
    for row in rows:
        key = (row["arc"], row["table"])
        entry = found.setdefault(key, {"ranks": [], "worst": row})
        entry["ranks"].append(row["rank"])
        if abs(row["distance_bounds"]) > abs(entry["worst"]["distance_bounds"]):
            entry["worst"] = row
    return found


def repair_sentence(repair, rows):
    """The repair's moves, its model's residual and its error against the simulated instance."""
    if repair["moves"]:
        moved = ", ".join(f"{move['device']} from sample {move['from_sample']} to sample {move['sample']}"
                          for move in repair["moves"])
        text = (f"The repair moved {moved}, and the model's worst distance fell from {repair['worst_before']:.2f} "
                f"to {repair['worst_after']:.2f} bounds.")
        if repair.get("at_cap"):
            text += f" It stopped at its cap of {len(repair['moves'])} moves, with the worst still above half a bound."
    else:
        text = f"The repair moved no device, at a predicted worst distance of {repair['worst_after']:.2f} bounds."
    residual_table = max(repair["residuals"], key=repair["residuals"].get)
    gap = max(abs(row["distance_bounds"] - row["predicted_bounds"]) for row in rows)
    return (f"{text} The linear model was fitted on {repair['fitted_samples']} samples over {repair['entries']} entries. "
            f"Its largest residual is {repair['residuals'][residual_table]:.3f} bounds ({residual_table}), and it "
            f"missed the simulated instance by at most {gap:.3f} bounds. Fit and moves took {repair['fit_seconds']:.3f} s "
            f"and {repair['move_seconds']:.3f} s.")


def percentile_text(record):
    """Worst distance, its table and point, its rank, and the repair's moves, of one cell's reduce entry."""
    if not record["distances"]:
        raise ReportError("a reduce entry has no distances")
    worst = max(record["distances"], key=lambda row: abs(row["distance_bounds"]))
    repair = record.get("repair")
    if repair is None:
        raise ReportError("a reduce entry has no repair record")
    moves = len(repair["moves"])
    moves_text = f"{moves}, at its cap" if repair.get("at_cap") else str(moves)
    return (f"{worst['distance_bounds']:+.2f} | {worst['table']} at {worst['point']} | "
            f"{worst['rank']} of {worst['samples']} | {moves_text}")


def instance_lines(cell, record):
    """The groups, attribution and distances of one cell's percentile instance."""
    lines = [f"### {cell}", "",
             "| Group | Sample | Rank | Statistic (bounds) | PMOS attributed |", "|---|---|---|---|---|"]
    for group in record["groups"]:
        members = [device["name"] for device in record["devices"] if device["group"] == group["name"]]
        lines.append(f"| {group['name']} | {group['sample']} | {group['rank']} of {record['samples']} | "
                     f"{group['statistic']:+.3f} | {len(members)}{' (' + ', '.join(members) + ')' if members else ''} |")
    idle = [device["name"] for device in record["devices"] if device["group"] is None]
    if idle:
        lines += ["", f"No vector stresses {', '.join(idle)}, so they have no shift and no group."]
    lines += ["", repair_sentence(record["repair"], record["distances"])]
    lines += ["", "| Arc | Table | Ranks at the ranking points | Largest distance from the quantile | Model's distance there | Where |",
              "|---|---|---|---|---|---|"]
    for (arc, table), entry in table_summary(record["distances"]).items():
        worst = entry["worst"]
        lines.append(f"| {arc} | {table} | {min(entry['ranks'])} to {max(entry['ranks'])} | "
                     f"{worst['distance_ps']:+.2f} ps ({worst['distance_bounds']:+.2f} bounds) | "
                     f"{worst['predicted_bounds']:+.2f} bounds | {worst['point']} |")
    far = record["far_tables"]
    if far:
        listed = [f"{table} ({row['distance_bounds']:+.2f} bounds at {row['point']}, rank {row['rank']})" for table, row in far.items()]
        lines += ["", f"Past its bound at a ranking point, and listed in `signoff/pending`: {', '.join(listed)}."]
    else:
        lines += ["", "No table is past its bound at any ranking point."]
    lines.append("")
    return lines


def write(build, cells, fresh_cells, age, percentile, run_name, ci_log, out_path):
    """The CI report: cost of each cell in transients and core-seconds, and each aged cell's percentile instance."""
    build = Path(build)
    name = flow.aged_library_name(age, percentile)
    reduce_record = read(build / flow.KIT / "reports" / f"reduce_{name}.json")["cells"]
    aged_playback = read(build / flow.KIT / "reports" / f"playback_{name}.json")
    fresh_playback = read(build / flow.KIT / "reports" / f"playback_{flow.fresh_library_name()}.json")
    vtp = read(build / flow.KIT / "vtp" / "tt.json")
    fresh_report = read(build / "signoff" / "fresh" / "report.json")
    wall, core = ci_figures(ci_log)
    lines = [
        f"# CI sample at {age:g} years, {percentile:g}th percentile",
        "",
        f"Generated by `python3 -m futlib.report` from the build of {run_name}. Edit the generator, not this file.",
        "",
        f"CI built the fresh library of {', '.join(cell.replace(flow.PREFIX, '') for cell in fresh_cells)} and aged "
        f"{', '.join(cell.replace(flow.PREFIX, '') for cell in cells)} to {age:g} years. It took {wall} s of wall time and "
        f"{core} core-seconds ({core / 60:.1f} core-minutes), tests and sign-off included. "
        f"Vtp_nom is {vtp['vtp_nom']:.4f} V by DC sweep, and ngspice's vth is {vtp['vth_ngspice']:.4f} V "
        f"({vtp['agreement'] * 100:.2f}% apart).",
        "",
        "## Transients",
        "",
        "One age of a cell is its samples at the ranking points, one deck a sample, and the percentile instance over the "
        "whole grid in blocks of 48 points, one deck a block. Every transient takes both output edges. The cost includes "
        "model loading.",
        "",
        "| Cell | Fresh | One age: samples | One age: instance | One age: core-seconds | Playback | Transients in CI |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in fresh_cells:
        fresh_count, fresh_seconds = fresh_transients(build, cell)
        fresh_played = fresh_playback["transients"][cell]
        total = fresh_count + fresh_played
        if cell in reduce_record:
            cost = reduce_record[cell]["cost"]
            samples = reduce_record[cell]["samples"]
            aged_played = aged_playback["transients"][cell]
            total += cost["transients"] + aged_played
            age_text = (f"{samples} x {cost['transients_per_sample']} | {cost['instance_transients']} | "
                        f"{cost['core_seconds']:.0f} ({cost['core_seconds'] / 60:.1f} core-minutes) | "
                        f"{fresh_played} + {aged_played}")
        else:
            age_text = f"not built | not built | not built | {fresh_played}"
        lines.append(f"| {cell} | {fresh_count} ({fresh_seconds:.0f} core-seconds) | {age_text} | {total} |")
    lines += ["", "## Grids", ""]
    for cell in fresh_cells:
        grid = read(gridstore.path_of(cell))
        for group in grid["groups"]:
            lines.append(grid_sentence(cell, group))
    played = constraint_playback_lines(build / flow.KIT / "reports" / f"playback_{flow.fresh_library_name()}.csv")
    if played:
        lines += ["", "## Constraint playback", "",
                  "Each constraint table of the fresh library was searched again by playback's own search at the midpoint of "
                  "every interval along its grid's outer lines and at 0.25 and 0.7 of its last interval, crossed. The error "
                  "is the library's bilinear value less the search's, and the bound is 10 ps.", "", *played]
    lines += ["", "## Percentile instance", "",
              "A group holds the rise or the fall tables of one output pin and related pin over every side state. "
              "Each group's sample sits at rank ceil(q N / 100) by its statistic, and each PMOS takes its shift from "
              "the sample of the group on which its least-squares slope is largest. The repair then moves single "
              "devices to other sampled shifts while its linear model puts the worst entry more than half a bound from "
              "its quantile. The rank of a table counts the samples at or below the instance at each ranking point. "
              "The distance is the simulated instance less the per-entry quantile, in ps and in bounds (5% of the "
              "fresh value or 2 ps), and the model's distance is the repair's prediction of it.", ""]
    for cell in cells:
        lines += instance_lines(cell, reduce_record[cell])
    lines += [
        "## Sign-off",
        "",
        "| Configuration | Verdict |",
        "|---|---|",
        f"| signoff/fresh.toml | {verdict(build, 'fresh')} |",
        f"| signoff/aged.toml | {verdict(build, 'aged')} |",
        "",
        f"The fresh library's median error against the kit's tt tables is "
        f"{fresh_report['figures']['kit_median_error_tt_extracted_pct']:.2f}%.",
        "",
    ]
    publish(lines, out_path)


def release(build, reports, cells, percentile, run_name, log_path, ci_log, ci_run, ci_cells, transcripts, out_path):
    """The release report: cost of each cell, and each age's build, playback and sign-off.

    ci_cells are the cells that CI ages, for the CI sample's conclusion.
    """
    if not ci_cells:
        raise ReportError("no CI cells given for the CI sample")
    build = Path(build)
    reports = Path(reports)
    steps = release_steps(log_path)
    wall = sum(step[2] for step in steps)
    core = sum(step[3] for step in steps if step[3] is not None)
    lines = [
        f"# Release at the {percentile:g}th percentile",
        "",
        f"Generated by `python3 -m futlib.report release` from the build of {run_name}. Edit the generator, not this file.",
        "",
        "## Run",
        "",
        f"The release ran as {len(steps)} timed steps of `make release`, each age's step as `make release AGE=...`. "
        f"The steps took {wall:.0f} s of wall time and {core:.0f} core-seconds "
        f"({core / 60:.0f} core-minutes), not counting the core-seconds of a step whose time(1) was stopped with it. "
        "The Monte Carlo work of every cell is also in the cell table, from the stored samples.",
        "",
        "A step that was stopped or failed still counts in these totals, and the cells it had finished were "
        "reused from their stored results by a later step.",
        "",
        "| Age (years) | Cells | Wall (s) | Core-seconds | Step |",
        "|---|---|---|---|---|",
    ]
    for age, step_cells, step_wall, step_core, status in steps:
        core_text = "not recorded" if step_core is None else f"{step_core:.0f}"
        if age is None:
            lines.append(f"| fresh | the fresh library, built and played back | {step_wall:.0f} | {core_text} | {status} |")
        else:
            lines.append(f"| {age:g} | {' '.join(step_cells)} | {step_wall:.0f} | {core_text} | {status} |")

    # cells
    lines += ["", "## Cells", "",
              "| Cell | Arcs | Grid (kit, refined) | Refinement (core-s) | Fresh cost a point (s) | Transients a sample | "
              "Monte Carlo cost a point (s) | Peak RSS (MB) | Ages |",
              "|---|---|---|---|---|---|---|---|---|"]
    reduce_records = {}
    for age in AGES:
        path = reports / f"reduce_{flow.aged_library_name(age, percentile)}.json"
        if path.is_file():
            reduce_records[age] = read(path)
    for cell in cells:
        grid = read(gridstore.path_of(cell))
        fresh = read(build / flow.KIT / "runs" / cell / "fresh" / "result.json")
        group = grid["groups"][0]
        refine_seconds = sum(item["core_seconds"] for item in grid["groups"])
        built_ages = [age for age, record in reduce_records.items() if cell in record["cells"]]
        built = [reduce_records[age]["cells"][cell] for age in built_ages]
        missing = [age for age in AGES if age not in built_ages]
        ages_text = f"not built at {years(missing)}" if missing else "every age built"
        arcs = len({key.split("/")[0] for key in fresh["points"]})
        if built:
            transients = built[0]["cost"]["transients_per_sample"]
            point_cost = sum(item["cost"]["core_seconds"] for item in built) / sum(item["cost"]["transients"] for item in built)
            rss = max(item["cost"]["peak_rss_mb"] for item in built)
            sample_text = f"{transients} | {point_cost:.3f} | {rss:.0f}"
        else:
            sample_text = f"{fresh['transients']} | not run | not run"
        lines.append(f"| {cell} | {arcs} | {len(group['kit_slews'])} x {len(group['kit_loads'])}, "
                     f"{len(group['slews'])} x {len(group['loads'])} | {refine_seconds:.0f} | "
                     f"{fresh['core_seconds'] / fresh['transients']:.3f} | {sample_text} | {ages_text} |")
    unbuilt = [age for age in AGES if age not in reduce_records]
    if unbuilt:
        lines += ["", f"Not built: {years(unbuilt)}, which have no reduce record."]

    # ages
    lines += ["", "## Ages", "",
              "Playback simulates the percentile instance of each cell at two unseen points in every grid cell "
              "(0.25 and 0.7 of each interval, crossed) and compares each delay and transition with the library's "
              "bilinear lookup. The bound is 5% or 2 ps, whichever is larger.", "",
              "| Library | Cells | Playback values | Worst error over its bound | Where | Misses |",
              "|---|---|---|---|---|---|"]
    for age in (None,) + AGES:
        name = flow.fresh_library_name() if age is None else flow.aged_library_name(age, percentile)
        path = reports / f"playback_{name}.json"
        if not path.is_file():
            lines.append(f"| {name} | not built | | | | |")
            continue
        record = read(path)
        worst = record["worst"]
        lines.append(f"| {name} | {', '.join(sorted(record['core_seconds']))} | {record['points']} | {worst['ratio']:.3f} "
                     f"({worst['error_pct']:+.2f}%, {worst['error_ps']:+.2f} ps) | {worst['cell']} {worst['arc']} "
                     f"{worst['table']}, {worst['slew_ns']:.4g} ns, {worst['load_pf']:.4g} pF | {len(record['misses'])} |")
    # percentile instance
    lines += ["", "## Percentile instance", "",
              "At every ranking point of every table, the distance of the instance from the per-entry "
              f"{percentile:g}th percentile of the samples, in bounds. A table past one bound would stand in "
              "`signoff/pending` by name.", "",
              "| Age (years) | Cell | Worst distance (bounds) | Where | Rank | Repair moves |",
              "|---|---|---|---|---|---|"]
    for age, record in sorted(reduce_records.items()):
        for cell in cells:
            if cell not in record["cells"]:
                continue
            lines.append(f"| {age:g} | {short_name(cell)} | {percentile_text(record['cells'][cell])} |")

    # CI sample
    ci_wall, ci_core = ci_figures(ci_log)
    ci_minutes = ci_core / 60
    lines += ["", "## CI sample", "",
              f"CI must stay within the specification's {CI_BUDGET_MINUTES} core-minutes, which is "
              f"{CI_BUDGET_MINUTES / 2:g} minutes with both cores of a 2-core machine busy. Its last run ({ci_run}) "
              f"took {ci_wall / 60:.1f} minutes and {ci_minutes:.1f} core-minutes and aged "
              f"{listing(short_name(cell) for cell in ci_cells)}. The Monte Carlo of each cell at {CI_AGE:g} years in "
              f"this release cost the core-minutes below, and a cell fits when CI's core-minutes with it stay within "
              f"{CI_BUDGET_MINUTES}.", "",
              f"| Cell | Monte Carlo at {CI_AGE:g} years (core-minutes) | Fits in CI |", "|---|---|---|"]
    at_ci_age = reduce_records.get(CI_AGE, {"cells": {}})["cells"]
    fitting, over, unknown = [], [], []
    for cell in cells:
        minutes = at_ci_age[cell]["cost"]["core_seconds"] / 60 if cell in at_ci_age else None
        minutes_text = "not run" if minutes is None else f"{minutes:.1f}"
        if cell in ci_cells:
            fits = "aged in CI"
        elif minutes is None:
            fits = "unknown"
            unknown.append(cell)
        else:
            # Compare core-seconds, because minutes summed in floating point can land just past the limit.
            total = ci_core + at_ci_age[cell]["cost"]["core_seconds"]
            text = f"{total / 60:.1f} core-minutes with it"
            if total <= CI_BUDGET_MINUTES * 60:
                fits = f"yes ({text})"
                fitting.append((cell, text))
            else:
                fits = f"no ({text})"
                over.append((cell, text))
        lines.append(f"| {cell} | {minutes_text} | {fits} |")
    lines += ["", ci_conclusion(ci_cells, fitting, over, unknown),
              "", "## Sign-off", "", "| Run of `signoff run signoff/release.toml` | Verdict |", "|---|---|"]
    for label, path in transcripts:
        lines.append(f"| {label} | {transcript_verdict(path)} |")
    lines.append("")
    publish(lines, out_path)


def csv_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ReportError(f"{path} has no rows")
    return rows


def number(text, path):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{path}: {text!r} is not a number") from None


def kit_medians(path):
    """Median of |own - kit| / |kit| in percent for each cell of sign-off's reference table, with its entry count."""
    errors = {}
    for row in csv_rows(path, ("cell", "own_ps", "kit_ps")):
        own, theirs = number(row["own_ps"], path), number(row["kit_ps"], path)
        if theirs == 0:
            raise ReportError(f"{path}: a kit entry of {row['cell']} is zero")
        errors.setdefault(row["cell"], []).append(abs(own - theirs) / abs(theirs) * 100)
    medians = {cell: (statistics.median(values), len(values)) for cell, values in errors.items()}
    pooled = [value for values in errors.values() for value in values]
    medians["*"] = (statistics.median(pooled), len(pooled))
    return medians


def playback_worst(path):
    """The playback row of each cell with the largest error over its bound."""
    worst = {}
    for row in csv_rows(path, ("cell", "arc", "table", "slew_ns", "load_pf", "error_pct", "ratio")):
        row = dict(row, ratio=number(row["ratio"], path), error_pct=number(row["error_pct"], path))
        if row["cell"] not in worst or row["ratio"] > worst[row["cell"]]["ratio"]:
            worst[row["cell"]] = row
    return worst


def extraction(build, cells, library_cells, age, percentile, run_name, out_path):
    """The extraction report: every net's capacitance, the kit median and playback of each built cell, and the cost."""
    build = Path(build)
    lines = [
        "# Extraction",
        "",
        f"Generated by `python3 -m futlib.report extraction` from the build of {run_name}. Edit the generator, not this file.",
        "",
        "Every cell is extracted twice from the kit's layout with Magic: with wire resistance on its signal pins "
        "(the netlist that futlib characterises) and with capacitance only. Every net's total capacitance, to ground "
        "and coupling, with resistor nodes summed back to their net, must agree within 0.5% of the C-only total or "
        "0.01 fF, whichever is larger.",
        "",
        "## Net capacitance",
        "",
        "| Cell | Nets | Resisted pins | Largest difference | Net | Verdict |",
        "|---|---|---|---|---|---|",
    ]
    for cell in cells:
        record = read(build / flow.KIT / "reports" / f"capacitance_{cell}.json")
        summary = read(build / flow.KIT / "tt" / f"{cell}.json")
        failed = sum(1 for row in record["nets"] if not row["passed"])
        difference, where, verdict_text = capacitance_text(record["worst"], failed,
                                                           "every net equal to the last digit Magic writes")
        lines.append(f"| {cell} | {len(record['nets'])} | {' '.join(summary['resisted'])} | {difference} | {where} | "
                     f"{verdict_text} |")

    # kit median
    fresh_report = read(build / "signoff" / "fresh" / "report.json")
    medians = kit_medians(build / "signoff" / "fresh" / "models" / "reference.tt.csv")
    figure = fresh_report["figures"]["kit_median_error_tt_extracted_pct"]
    lines += ["", "## Kit median", "",
              f"`signoff run signoff/fresh.toml` gives a median error of {figure:.2f}% against the kit's tt tables "
              f"over every delay and transition entry of the fresh library (bound 10%), and ended in "
              f"{verdict(build, 'fresh').split(':')[0]}. The medians of each cell below are read from its "
              f"`models/reference.tt.csv`, whose {medians['*'][1]} entries pooled give {medians['*'][0]:.2f}% by the same "
              "reading.", "",
              "| Cell | Entries | Median error |", "|---|---|---|"]
    for cell in library_cells:
        if cell not in medians:
            raise ReportError(f"{cell} is not in sign-off's reference table")
        median, count = medians[cell]
        lines.append(f"| {cell} | {count} | {median:.2f}% |")

    # playback
    lines += ["", "## Playback", "",
              "Each library is played back at two unseen points in every grid cell (0.25 and 0.7 of each interval, "
              "crossed). The bound is 5% or 2 ps, whichever is larger.", "",
              "| Library | Cell | Values | Worst error over its bound | Where | Misses |", "|---|---|---|---|---|---|"]
    names = [("fresh", flow.fresh_library_name())]
    if age is not None:
        names.append((f"{age:g} years", flow.aged_library_name(age, percentile)))
    for label, name in names:
        record = read(build / flow.KIT / "reports" / f"playback_{name}.json")
        worst = playback_worst(build / flow.KIT / "reports" / f"playback_{name}.csv")
        counts = {}
        for row in csv_rows(build / flow.KIT / "reports" / f"playback_{name}.csv", ("cell", "verdict")):
            total, missed = counts.get(row["cell"], (0, 0))
            counts[row["cell"]] = (total + 1, missed + (row["verdict"] != "pass"))
        for cell in sorted(worst):
            row = worst[cell]
            lines.append(f"| {label} | {cell} | {counts[cell][0]} | {row['ratio']:.3f} ({row['error_pct']:+.2f}%) | "
                         f"{row['arc']} {row['table']}, {float(row['slew_ns']):.4g} ns, {float(row['load_pf']):.4g} pF | "
                         f"{counts[cell][1]} |")
        if len(record["misses"]) != sum(missed for _, missed in counts.values()):
            raise ReportError(f"playback_{name}: the record and its table disagree on the misses")

    # cost
    lines += ["", "## Cost", "",
              "Core-seconds of each stage of the rebuild, from the records of the build. Grid refinement ran once, "
              "by `make grids`, and its grids are committed, so CI does not repeat it.", "",
              "| Cell | Refinement | Fresh (transients, core-seconds, a point) | Monte Carlo | Playback, fresh | Playback, aged |",
              "|---|---|---|---|---|---|"]
    aged = {}
    if age is not None:
        aged = read(build / flow.KIT / "reports" / f"reduce_{flow.aged_library_name(age, percentile)}.json")["cells"]
        aged_playback = read(build / flow.KIT / "reports" / f"playback_{flow.aged_library_name(age, percentile)}.json")["core_seconds"]
    fresh_playback = read(build / flow.KIT / "reports" / f"playback_{flow.fresh_library_name()}.json")["core_seconds"]
    for cell in library_cells:
        grid = read(gridstore.path_of(cell))
        fresh = read(build / flow.KIT / "runs" / cell / "fresh" / "result.json")
        refine_seconds = sum(group["core_seconds"] for group in grid["groups"])
        if cell in aged:
            record = aged[cell]
            cost = record["cost"]
            monte_carlo = (f"{record['samples']} samples of {cost['transients_per_sample']} transients and an instance "
                           f"of {cost['instance_transients']}, {cost['core_seconds']:.0f} core-seconds")
            played = f"{aged_playback[cell]:.0f}"
        else:
            monte_carlo, played = "not built", "not built"
        lines.append(f"| {cell} | {refine_seconds:.0f} | {fresh['transients']}, {fresh['core_seconds']:.1f}, "
                     f"{fresh['core_seconds'] / fresh['transients']:.3f} | {monte_carlo} | {fresh_playback[cell]:.0f} | {played} |")
    lines.append("")
    publish(lines, out_path)


def capacitance_text(top, failed, equal="every net"):
    """Largest difference of one capacitance check, where it lies and its verdict."""
    if top["difference_f"] is None:
        difference, where = "missing net", top["problem"]
    elif top["difference_f"] == 0:
        difference, where = "none", equal
    else:
        difference = f"{top['difference_f'] * 1e15:+.5f} fF ({abs(top['difference_f']) / top['bound_f']:.3f} of its bound)"
        where = f"{top['net']}, {top['c_f'] * 1e15:.5f} fF C-only"
    verdict_text = f"fail, {failed} nets" if failed else "pass"
    return difference, where, verdict_text


def signoff_reference(folder, variant, library):
    """Sign-off's verdict on the reference check of one study library, refused unless the run judged that library alone."""
    folder = Path(folder)
    record = read(folder / "report.json")
    if record.get("name") != f"supplies-{variant}":
        raise ReportError(f"{folder / 'report.json'} is the run {record.get('name')!r}, not supplies-{variant}")
    checks = record.get("checks", {})
    if list(checks) != ["reference"]:
        raise ReportError(f"{folder / 'report.json'} ran {', '.join(checks) or 'no check'}, not the reference check alone")
    libraries = [path for path in record.get("inputs", {}) if path.endswith(".lib")]
    if [Path(path).name for path in libraries] != [Path(library).name]:
        raise ReportError(f"{folder / 'report.json'} judged {', '.join(libraries) or 'no library'}, not {Path(library).name}")
    items = checks["reference"]["items"]
    if len(items) != 1:
        raise ReportError(f"{folder / 'report.json'}: {len(items)} reference items, expected one")
    return checks["reference"]["status"], items[0]["text"], kit_medians(folder / "models" / "reference.tt.csv")


def picoseconds(seconds):
    return f"{seconds * 1e12:.2f} ps"


def supplies(study, signoff_folders, config, out_path):
    """The supply resistance report: nets, the change of every table and the kit median of both netlists of each cell."""
    study = Path(study)
    record = read(study / "supplies.json")
    run, cells = record["run"], record["cells"]
    if set(signoff_folders) != {"lumped", "resisted"}:
        raise ReportError(f"sign-off folders given for {', '.join(sorted(signoff_folders))}, expected lumped and resisted")
    config_path = Path(config)
    if not config_path.is_file():
        raise ReportError(f"missing {config_path}")
    references = {variant: signoff_reference(folder, variant, record["libraries"][variant])
                  for variant, folder in signoff_folders.items()}
    short = {cell: short_name(cell) for cell in cells}

    lines = [
        "# Supply resistance",
        "",
        f"Generated by `python3 -m futlib.report supplies` from the study run of commit {run['commit']} "
        f"({run['date']}). Edit the generator, not this file.",
        "",
        "futlib characterises netlists with wire resistance on the signal pin nets only, while the supply nets "
        "(VPWR, VGND, VPB and VNB) and internal nets are lumped. This study extracts each cell a second time with its "
        "supply nets resisted too, checks every net's capacitance of both netlists against the C-only extraction, "
        "and characterises both on the kit's own index grids, so you can see what the lumped supplies leave out.",
        "",
        "## Run",
        "",
        "| Commit | Command | Date | Machine |",
        "|---|---|---|---|",
        f"| {run['commit']} | `{run['command']}` | {run['date']} | {run['machine']} |",
        "",
        f"The study took {record['cost']['total_core_seconds']:.0f} core-seconds ({record['cost']['wall_seconds']:.0f} s "
        f"wall with {record['cost']['jobs']} workers), of which Magic took {record['cost']['extraction_core_seconds']:.1f}.",
        "",
        "## Supply nets",
        "",
        "A supply pin is resisted only where the layout gives it a net of its own: a port of the extraction with "
        "device terminals on it. Every supply pin of every cell below is such a net, and the study stops on one that is not.",
        "",
        "| Cell | Resisted nets | Device terminals on VPWR, VGND, VPB, VNB |",
        "|---|---|---|",
    ]
    for cell, entry in cells.items():
        terminals = entry["supply_terminals"]
        lines.append(f"| {short[cell]} | {' '.join(entry['resisted'])} | "
                     f"{', '.join(str(terminals[pin]) for pin in ('VPWR', 'VGND', 'VPB', 'VNB'))} |")

    lines += ["", "## Net capacitance", "",
              "Every net's total capacitance, to ground and coupling, with resistor nodes summed back to their net, "
              "must agree with the C-only extraction within 0.5% of its total or 0.01 fF, whichever is larger.", "",
              "| Cell | Nets | Lumped supplies: largest difference | Verdict | Resisted supplies: largest difference | Where | Verdict |",
              "|---|---|---|---|---|---|---|"]
    for cell, entry in cells.items():
        lumped = capacitance_text(entry["capacitance"]["lumped"]["worst"], entry["capacitance"]["lumped"]["failed"])
        resisted = capacitance_text(entry["capacitance"]["resisted"]["worst"], entry["capacitance"]["resisted"]["failed"])
        lines.append(f"| {short[cell]} | {entry['capacitance']['resisted']['nets']} | {lumped[0]} | {lumped[2]} | "
                     f"{resisted[0]} | {resisted[1]} | {resisted[2]} |")

    lines += ["", "## Arcs", "",
              "Every arc that futlib.arcs builds is compared on the kit's grid of that arc. An arc whose side state "
              "disables a three-state output is left out, and so are the kit's three-state enable and disable groups, "
              "which futlib.arcs does not build.", "",
              "| Cell | Grid | Arcs compared | Left out |", "|---|---|---|---|"]
    for cell, entry in cells.items():
        left = [f"{name} (output disabled)" for name in entry["disabled_arcs"]] + [f"{name} (not built)" for name in entry["unbuilt_arcs"]]
        lines.append(f"| {short[cell]} | {', '.join(entry['grids'])} | {len(entry['arcs'])}: {' '.join(entry['arcs'])} | "
                     f"{', '.join(left) or 'none'} |")

    delays = [entry["changes"][table]["median_pct"] for entry in cells.values() for table in ("cell_rise", "cell_fall")]
    slews = [entry["changes"][table]["median_pct"] for entry in cells.values() for table in ("rise_transition", "fall_transition")]
    lines += ["", "## Delay and transition", "",
              "Each entry is (resisted - lumped) / lumped. The worst is the entry of largest magnitude. Over the "
              f"five cells, the median change of a delay table kind lies between {min(delays):+.1f}% and {max(delays):+.1f}%, "
              f"and that of a transition table kind between {min(slews):+.1f}% and {max(slews):+.1f}%.", "",
              "| Cell | Table | Entries | Median change | Worst change | Where (arc, slew, load) | Lumped, resisted |",
              "|---|---|---|---|---|---|---|"]
    for cell, entry in cells.items():
        for table, found in entry["changes"].items():
            worst = found["worst"]
            lines.append(f"| {short[cell]} | {table} | {found['entries']} | {found['median_pct']:+.2f}% | "
                         f"{worst['change_pct']:+.2f}% | {worst['arc']}, {worst['slew_ns']:.4g} ns, {worst['load_pf']:.4g} pF | "
                         f"{picoseconds(worst['lumped_s'])}, {picoseconds(worst['resisted_s'])} |")

    lines += ["", "## Kit median", "",
              f"Each library was judged by sign-off's reference check alone, run in the study folder {study} as "
              "`signoff run signoff/supplies.toml --only reference -D variant=VARIANT` for VARIANT lumped and resisted, "
              "with this configuration:", "", "```toml", *config_path.read_text().rstrip().splitlines(), "```", "",
              "The medians of each cell are read from the run's `models/reference.tt.csv`, which holds every delay and "
              "transition entry of the library against the kit's tt table of the same arc, the slowest kit side state "
              "that the entry's `when` allows. The bound is 10%.", "",
              "| Cell | Entries | Lumped supplies | Resisted supplies | Change |", "|---|---|---|---|---|"]
    for cell in cells:
        found = []
        for variant in ("lumped", "resisted"):
            medians = references[variant][2]
            if cell not in medians:
                raise ReportError(f"{cell} is not in sign-off's reference table of the {variant} library")
            found.append(medians[cell])
        if found[0][1] != found[1][1]:
            raise ReportError(f"{cell}: {found[0][1]} reference entries of the lumped library against {found[1][1]} of the resisted")
        lines.append(f"| {short[cell]} | {found[0][1]} | {found[0][0]:.2f}% | {found[1][0]:.2f}% | {found[1][0] - found[0][0]:+.2f} points |")
    for variant in ("lumped", "resisted"):
        status, text, medians = references[variant]
        lines.append("")
        lines.append(f"Sign-off on the {variant} library: {status}, {text}.")

    lines += ["", "## Cost", "",
              "Core-seconds of the characterisation on the kit's grids, for the measured run of each netlist (the probe "
              "run before it is counted in the study's total above).", "",
              "| Cell | Transients a netlist | Lumped | Resisted |", "|---|---|---|---|"]
    for cell, entry in cells.items():
        cost = entry["cost"]
        lines.append(f"| {short[cell]} | {cost['lumped']['transients']} | {cost['lumped']['core_seconds']:.1f} | "
                     f"{cost['resisted']['core_seconds']:.1f} |")
    lines.append("")
    publish(lines, out_path)


def far_from_quantile(row, samples):
    """The instance's whole-grid distance from the quantile in bounds, when it exceeds one bound, else 0."""
    if row["instance_rank_on_grid"] < 0 or row["instance_rank_on_grid"] > samples or row["target_rank"] < 1:
        raise ReportError(f"{row['group']}: ranks {row['instance_rank_on_grid']} and {row['target_rank']} of {samples} are impossible")
    distance = row["instance_distance_bounds"]
    if not math.isfinite(distance):
        raise ReportError(f"{row['group']}: the whole-grid distance {distance} is not finite")
    return distance if abs(distance) > 1.0 else 0


def ranking_study(build, cell, age, run_name, out_path):
    """The ranking study: ranking-point statistics against whole-grid ones, and where the instance falls."""
    build = Path(build)
    study = read(build / flow.KIT / "reports" / f"ranking_study_{cell}_{flow.age_tag(age)}.json")
    whole, points = study["cost"]["whole_grid"], study["cost"]["ranking_points"]
    samples = study["samples"]
    lines = [
        f"# Ranking points against the whole grid: {cell} at {age:g} years",
        "",
        f"Generated by `python3 -m futlib.report ranking-study` from the build of {run_name}. Edit the generator, not this file.",
        "",
        f"The {samples} samples of the {study['percentile']:g}th percentile library (run folder `{Path(study['run']).name}`) "
        "were simulated a second time on the whole refined grid by `futlib study-ranking`, the way every sample was "
        "simulated before the ranking points. Each group's statistic was worked from both sets of results. The rank "
        "correlation is Spearman's, over the samples. The instance's rank on the whole grid counts the samples whose "
        "whole-grid statistic is at or below the instance's own, which comes from its whole-grid deck. Its distance "
        "is its whole-grid statistic less the quantile sample's, in bounds.",
        "",
        "| Group | Rank correlation | Group's sample (ranking points) | Its rank on the whole grid | Whole grid's own sample | "
        "Instance's rank on the whole grid | Rank of the quantile | Instance's distance (bounds) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    listed = []
    for row in study["groups"]:
        lines.append(f"| {row['group']} | {row['rank_correlation']:.4f} | {row['sample']} | {row['sample_rank_on_grid']} | "
                     f"{row['grid_sample']} | {row['instance_rank_on_grid']} | {row['target_rank']} | "
                     f"{row['instance_distance_bounds']:+.3f} |")
        if far_from_quantile(row, samples):
            listed.append(row)
    lines += [""]
    if listed:
        lines.append("The instance lies more than one bound from the quantile on the whole grid in "
                     f"{', '.join(row['group'] for row in listed)}, which `signoff/pending` lists.")
    else:
        lines.append("The instance lies within one bound of the quantile on the whole grid in every group.")
    lines += ["", "## Cost", "",
              "| Samples simulated on | Transients | Core-seconds |", "|---|---|---|",
              f"| the whole grid | {whole['transients']} | {whole['core_seconds']:.0f} |",
              f"| the ranking points, with the instance deck | {points['transients']} | {points['core_seconds']:.0f} |", ""]
    publish(lines, out_path)


def rule_study(build, cells, age, run_name, out_path):
    """The rule study: each rule's instance simulated at the ranking points, by its worst distance per table kind."""
    build = Path(build)
    studies = [read(build / flow.KIT / "reports" / f"rule_study_{cell}_{flow.age_tag(age)}.json") for cell in cells]
    percentiles = {study["percentile"] for study in studies}
    if len(percentiles) != 1:
        raise ReportError(f"the studies hold percentiles {sorted(percentiles)}, not one")
    percentile = percentiles.pop()
    table_names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    lines = [
        f"# Percentile rules at {age:g} years",
        "",
        f"Generated by `python3 -m futlib.report rule-study` from the build of {run_name}. Edit the generator, not this file.",
        "",
        f"Each rule built a {percentile:g}th percentile instance from the same {studies[0]['samples']} stored samples of "
        "each cell, and `futlib study-rules` simulated every instance at the ranking points. A distance is the simulated "
        "instance less the per-entry quantile of the samples, in bounds (5% of the fresh value or 2 ps), and the figure "
        "given is the largest in magnitude over every arc and ranking point of that table kind, with the instance's rank "
        "there. The last rule is the one that the library is built with.",
        "",
        "| Cell | Rule | " + " | ".join(table_names) + " | Moves |",
        "|---|---|" + "---|" * len(table_names) + "---|",
    ]
    notes = []
    for study in studies:
        for rule in study["rules"]:
            cells_text = []
            for name in table_names:
                if name not in rule["worst"]:
                    raise ReportError(f"{study['cell']} {rule['rule']}: no {name} distance")
                row = rule["worst"][name]
                cells_text.append(f"{row['distance_bounds']:+.2f} (rank {row['rank']})")
            repair = rule["repair"]
            moves = str(len(repair["moves"])) if repair else "no repair"
            lines.append(f"| {study['cell'].replace(flow.PREFIX, '')} | {rule['rule']} | {' | '.join(cells_text)} | {moves} |")
            if repair:
                notes.append(f"{study['cell'].replace(flow.PREFIX, '')}: the model's worst distance went from "
                             f"{repair['worst_before']:.2f} to {repair['worst_after']:.2f} bounds, its largest residual "
                             f"is {max(repair['residuals'].values()):.3f} bounds, and it missed the simulated instance by "
                             f"at most {rule['model_error_bounds']:.3f} bounds. Fit {repair['fit_seconds']:.3f} s, moves "
                             f"{repair['move_seconds']:.3f} s.")
    lines += ["", "## Repair", "", *[f"- {note}" for note in notes], "",
              "## Cost", "", "| Cell | Transients | Core-seconds |", "|---|---|---|"]
    for study in studies:
        lines.append(f"| {study['cell'].replace(flow.PREFIX, '')} | {sum(rule['transients'] for rule in study['rules'])} | "
                     f"{sum(rule['core_seconds'] for rule in study['rules']):.0f} |")
    lines.append("")
    publish(lines, out_path)


def grid_figures(record):
    """Size, refinement cost and last round of a committed grid record with one group."""
    if len(record.get("groups", [])) != 1:
        raise ReportError(f"{record.get('cell')}: the grid study takes one group a cell")
    group = record["groups"][0]
    last = group["rounds"][-1]
    return {"kit": f"{len(group['kit_slews'])} x {len(group['kit_loads'])}",
            "grid": f"{len(group['slews'])} x {len(group['loads'])}", "axes": (group["slews"], group["loads"]),
            "cap": record["limits"]["max_index"], "misses": last["misses"], "worst": last["worst"][-1],
            "core_seconds": group["core_seconds"], "last_load_split": len(group["loads"]) > 1 and any(
                group["kit_loads"][-2] < load < group["kit_loads"][-1] for load in group["loads"])}


def grid_study(cells, before_grids, after_grids, before_build, after_build, before_run, after_run, libraries, out_path):
    """Grids and playback before and after a change of refinement, cell by cell."""
    lines = [
        "# Grid refinement before and after",
        "",
        f"Generated by `python3 -m futlib.report grid-study`. The earlier grids are those of {before_run}, and the new "
        f"ones those of {after_run}. Edit the generator, not this file.",
        "",
        "A midpoint or centre misses when bilinear interpolation is off the simulation by more than 3% or 1.2 ps, "
        "whichever is larger, on the fresh or the strongly aged netlist. The worst figure is that error over the bound "
        "in the last round. The last load interval is the kit's heaviest one. The fresh cell and the percentile "
        "instance each take one transient a grid point, in one deck.",
        "",
        "| Cell | Kit grid | Grid before | Grid after | Cap before, after | Misses before, after | Worst before, after | "
        "Last load interval split, before, after | Refinement core-seconds before, after |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    unchanged = []
    for cell in cells:
        old = grid_figures(read(Path(before_grids) / f"{cell}.json"))
        new = grid_figures(read(Path(after_grids) / f"{cell}.json"))
        split_text = ", ".join("yes" if figures["last_load_split"] else "no" for figures in (old, new))
        lines.append(f"| {cell} | {new['kit']} | {old['grid']} | {new['grid']} | {old['cap']}, {new['cap']} | "
                     f"{old['misses']}, {new['misses']} | {old['worst']:.2f}, {new['worst']:.2f} | {split_text} | "
                     f"{old['core_seconds']:.0f}, {new['core_seconds']:.0f} |")
        if old["axes"] == new["axes"]:
            unchanged.append(cell)
    for cell in unchanged:
        lines += ["", f"The grid of {cell} did not change, so its libraries and playback points are those of before."]
    lines += ["", "## Playback", "",
              "Each library was played back at two unseen points in every grid cell. The figure is the worst error over "
              "5% or 2 ps. Each unseen point takes two transients, a probe that sets its windows and the measured run, "
              "each with both output edges.", "",
              "| Cell | Library | Worst before | Worst after | Where after | Transients before, after | "
              "Core-seconds before, after |", "|---|---|---|---|---|---|---|"]
    for cell, library in libraries:
        worst, cost = [], []
        for build in (before_build, after_build):
            record = read(Path(build) / flow.KIT / "reports" / f"playback_{library}.json")
            rows = playback_worst(Path(build) / flow.KIT / "reports" / f"playback_{library}.csv")
            if cell not in rows or cell not in record["transients"]:
                raise ReportError(f"{build}: no playback of {cell} in {library}")
            worst.append(rows[cell])
            cost.append((record["transients"][cell], record["core_seconds"][cell]))
        old, new = worst
        lines.append(f"| {cell} | {library} | {old['ratio']:.3f} | {new['ratio']:.3f} | {new['arc']} {new['table']} at "
                     f"{float(new['slew_ns']):.4g} ns, {float(new['load_pf']):.4g} pF | {cost[0][0]}, {cost[1][0]} | "
                     f"{cost[0][1]:.0f}, {cost[1][1]:.0f} |")
    lines.append("")
    publish(lines, out_path)


def pairs(items, form):
    """NAME=VALUE items of a command line as (name, value), refusing any other form."""
    found = []
    for item in items:
        name, separator, value = item.partition("=")
        if not separator or not name or not value:
            raise ReportError(f"{item!r} is not {form}")
        found.append((name, value))
    return found


def parsers():
    """The command line of each report by its first word, the CI report's under ""."""
    found = {}
    build_help = "build folder whose records are read (default: build)"
    percentile_help = "percentile of the aged libraries, in percent (default: 99)"

    ranking = found["ranking-study"] = argparse.ArgumentParser(prog="python3 -m futlib.report ranking-study")
    ranking.add_argument("--build", default="build", help=build_help)
    ranking.add_argument("--cell", default="clkinv_8", help="cell of the study (default: clkinv_8)")
    ranking.add_argument("--age", type=float, default=16, help="age of the study in years (default: 16)")
    ranking.add_argument("--run", required=True, help="name of the run that made the build (required)")
    ranking.add_argument("--out", required=True, help="report file to write (required)")

    rules = found["rule-study"] = argparse.ArgumentParser(prog="python3 -m futlib.report rule-study")
    rules.add_argument("--build", default="build", help=build_help)
    rules.add_argument("--cells", nargs="+", required=True, help="cells studied, in the report's order (required)")
    rules.add_argument("--age", type=float, default=16, help="age of the study in years (default: 16)")
    rules.add_argument("--run", required=True, help="name of the run that made the build (required)")
    rules.add_argument("--out", required=True, help="report file to write (required)")

    study = found["supplies"] = argparse.ArgumentParser(prog="python3 -m futlib.report supplies")
    study.add_argument("--study", required=True,
                       help="folder of the study run, as python3 -m futlib.supplies --out gave it (required)")
    study.add_argument("--signoff", nargs="+", required=True, metavar="VARIANT=FOLDER",
                       help="sign-off's output folder of the lumped and of the resisted library (required)")
    study.add_argument("--config", required=True, help="sign-off configuration of the study (required)")
    study.add_argument("--out", required=True, help="report file to write (required)")

    grids = found["grid-study"] = argparse.ArgumentParser(prog="python3 -m futlib.report grid-study")
    grids.add_argument("--cells", nargs="+", required=True, help="cells whose grids are compared (required)")
    grids.add_argument("--before-grids", required=True, help="folder of the earlier grid records (required)")
    grids.add_argument("--after-grids", default=str(gridstore.GRID_DIR),
                       help="folder of the new grid records (default: the package's futlib/grids)")
    grids.add_argument("--before-build", required=True,
                       help="build whose playback tables used the earlier grids (required)")
    grids.add_argument("--after-build", required=True, help="build whose playback tables used the new grids (required)")
    grids.add_argument("--before-run", required=True, help="name of the run that made the earlier grids (required)")
    grids.add_argument("--after-run", required=True, help="name of the run that made the new grids (required)")
    grids.add_argument("--playback", nargs="+", required=True, metavar="CELL=LIBRARY",
                       help="each cell with the library name whose playback is compared (required)")
    grids.add_argument("--out", required=True, help="report file to write (required)")

    extraction_parser = found["extraction"] = argparse.ArgumentParser(prog="python3 -m futlib.report extraction")
    extraction_parser.add_argument("--build", default="build", help=build_help)
    extraction_parser.add_argument("--cells", nargs="+", required=True, help="every extracted cell (required)")
    extraction_parser.add_argument("--library-cells", nargs="+", required=True,
                                   help="the cells of the fresh library (required)")
    extraction_parser.add_argument("--age", type=float, default=None,
                                   help="age in years of the aged library that was played back (default: none, "
                                        "which reports the fresh library alone)")
    extraction_parser.add_argument("--percentile", type=float, default=99, help=percentile_help)
    extraction_parser.add_argument("--run", required=True, help="name of the run that made the build (required)")
    extraction_parser.add_argument("--out", required=True, help="report file to write (required)")

    releases = found["release"] = argparse.ArgumentParser(prog="python3 -m futlib.report release")
    releases.add_argument("--build", default="build", help=build_help)
    releases.add_argument("--cells", nargs="+", required=True, help="the cells of the release (required)")
    releases.add_argument("--percentile", type=float, default=99, help=percentile_help)
    releases.add_argument("--run", required=True, help="name of the release run (required)")
    releases.add_argument("--log", default=None,
                          help="the release log of make release with its timed steps (default: BUILD/release.log)")
    releases.add_argument("--ci-log", required=True, help="the log of a CI run, for the CI sample's budget (required)")
    releases.add_argument("--ci-run", required=True, help="name of that CI run (required)")
    releases.add_argument("--ci-cells", nargs="+", required=True, help="the cells that CI ages (required)")
    releases.add_argument("--reports", default=None,
                          help="the folder of reduce and playback records (default: BUILD/sky130/reports)")
    releases.add_argument("--signoff", nargs="+", required=True, metavar="LABEL=TRANSCRIPT",
                          help="sign-off transcripts of the release, each with the state of the build it judged "
                               "(required)")
    releases.add_argument("--out", required=True, help="report file to write (required)")

    ci = found[""] = argparse.ArgumentParser(prog="python3 -m futlib.report")
    ci.add_argument("--build", default="build", help=build_help)
    ci.add_argument("--cells", nargs="+", required=True, help="the aged cells of the CI sample (required)")
    ci.add_argument("--fresh-cells", nargs="+", required=True, help="the cells of the fresh library (required)")
    ci.add_argument("--age", type=float, default=16, help="age of the aged library in years (default: 16)")
    ci.add_argument("--percentile", type=float, default=99, help=percentile_help)
    ci.add_argument("--run", required=True,
                    help="name of the run, for example the CI run of a commit (required)")
    ci.add_argument("--ci-log", required=True, help="the log of that CI run, for its cost (required)")
    ci.add_argument("--out", required=True, help="report file to write (required)")
    return found


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    found = parsers()
    name = argv[0] if argv and argv[0] in found else ""
    arguments = found[name].parse_args(argv[1:] if name else argv)
    try:
        if name == "ranking-study":
            ranking_study(arguments.build, flow.full_name(arguments.cell), arguments.age, arguments.run, arguments.out)
        elif name == "rule-study":
            rule_study(arguments.build, [flow.full_name(cell) for cell in arguments.cells], arguments.age, arguments.run,
                       arguments.out)
        elif name == "grid-study":
            libraries = [(flow.full_name(cell), library) for cell, library in pairs(arguments.playback, "CELL=LIBRARY")]
            grid_study([flow.full_name(cell) for cell in arguments.cells], arguments.before_grids, arguments.after_grids,
                       arguments.before_build, arguments.after_build, arguments.before_run, arguments.after_run,
                       libraries, arguments.out)
        elif name == "extraction":
            extraction(arguments.build, [flow.full_name(cell) for cell in arguments.cells],
                       [flow.full_name(cell) for cell in arguments.library_cells], arguments.age, arguments.percentile,
                       arguments.run, arguments.out)
        elif name == "supplies":
            supplies(arguments.study, dict(pairs(arguments.signoff, "VARIANT=FOLDER")), arguments.config, arguments.out)
        elif name == "release":
            transcripts = pairs(arguments.signoff, "LABEL=FILE")
            release(arguments.build, arguments.reports or Path(arguments.build) / flow.KIT / "reports",
                    [flow.full_name(cell) for cell in arguments.cells], arguments.percentile, arguments.run,
                    arguments.log or Path(arguments.build) / "release.log",
                    arguments.ci_log, arguments.ci_run, [flow.full_name(cell) for cell in arguments.ci_cells],
                    transcripts, arguments.out)
        else:
            write(arguments.build, [flow.full_name(cell) for cell in arguments.cells],
                  [flow.full_name(cell) for cell in arguments.fresh_cells], arguments.age, arguments.percentile,
                  arguments.run, arguments.ci_log, arguments.out)
    except (ReportError, KeyError, ValueError) as error:
        print(f"futlib: report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
