"""Build report inputs"""

import json
import math

import pytest

from futlib import flow, report


def progress(message):
    print(f"[report] {message}")


@pytest.mark.parametrize("line", ["ci: wall time 1834 s, 5321 core-seconds (88.7 core-minutes)",
                                  "ci: 2 cores, wall time 1834 s, 5321 core-seconds (88.7 core-minutes)"],
                         ids=["without-cores", "with-cores"])
def test_ci_figures_read(tmp_path, line):
    print(f"CI cost line is read: {line}")
    log = tmp_path / "ci.log"
    log.write_text(f"make: done\n{line}\n")
    assert report.ci_figures(log) == (1834, 5321)


@pytest.mark.parametrize("text", ["", "ci: wall time s, core-seconds\n", "ci: wall time 12 s\n",
                                  "ci: 2 cores wall time 1834 s, 5321 core-seconds\n",
                                  "ci: two cores, wall time 1834 s, 5321 core-seconds\n"])
def test_ci_figures_garbled_fail(tmp_path, text):
    print("a log without a readable cost line fails")
    log = tmp_path / "ci.log"
    log.write_text(text)
    with pytest.raises(report.ReportError):
        report.ci_figures(log)


def test_ci_figures_missing_log_fails(tmp_path):
    print("a missing log fails")
    with pytest.raises(report.ReportError):
        report.ci_figures(tmp_path / "absent.log")


def test_verdict_missing_fails(tmp_path):
    print("a missing sign-off transcript fails")
    with pytest.raises(report.ReportError):
        report.verdict(tmp_path, "aged")


def test_release_steps_read(tmp_path):
    print("timed release steps are read, in order")
    log = tmp_path / "release.log"
    log.write_text("release: fresh: 352.08 s wall, 812.75 s user, 32.25 s system\n"
                   "release: start age 16 cells clkinv_8 at 03:20:00\n"
                   "Command terminated by signal 15\n"
                   "release: time age 16 cells clkinv_8 a2bb2o_1: 1200.5 s wall, 8000.25 s user, 100.75 s system\n"
                   "release: time age 0.5 cells clkinv_8: 300 s wall, 2000 s user, 10 s system\n"
                   "Command exited with non-zero status 2\n"
                   "release: time age 4 cells clkinv_8: 30 s wall, 200 s user, 1 s system\n")
    steps = report.release_steps(log)
    assert steps == [(None, [], 352.08, 845.0, "finished"), (16.0, ["clkinv_8", "a2bb2o_1"], 1200.5, 8101.0, "stopped"), (0.5, ["clkinv_8"], 300.0, 2010.0, "finished"),
                     (4.0, ["clkinv_8"], 30.0, 201.0, "failed")]


@pytest.mark.parametrize("text", ["", "release: start age 4 cells clkinv_8\n",
                                  "release: time age 4 cells clkinv_8: 12 s wall\n",
                                  "release: fresh: 12 s wall\n"])
def test_release_steps_garbled_fail(tmp_path, text):
    print("a release log without a readable timed step fails")
    log = tmp_path / "release.log"
    log.write_text(text)
    with pytest.raises(report.ReportError):
        report.release_steps(log)


def test_release_stopped_step_kept_without_core_seconds(tmp_path):
    print("a step stopped with its time(1) keeps its wall time from the stamps")
    log = tmp_path / "release.log"
    log.write_text("release: start age 16 cells clkinv_8 a2bb2o_1 at 03:29:08\n"
                   "release: stopped age 16 cells clkinv_8 a2bb2o_1 at 04:35:05, with its time(1)\n"
                   "release: start age 8 cells clkinv_8 at 23:59:00\n"
                   "release: time age 8 cells clkinv_8: 90 s wall, 600 s user, 5 s system\n")
    steps = report.release_steps(log)
    assert steps == [(16.0, ["clkinv_8", "a2bb2o_1"], 3957.0, None, "stopped"), (8.0, ["clkinv_8"], 90.0, 605.0, "finished")]


def test_release_steps_missing_log_fails(tmp_path):
    print("a missing release log fails")
    with pytest.raises(report.ReportError):
        report.release_steps(tmp_path / "absent.log")


def test_transcript_verdict_read(tmp_path):
    print("the last line of a sign-off transcript is its verdict")
    path = tmp_path / "release.txt"
    path.write_text("PASS  lock  2 of 2 items passed\nSIGNOFF OPEN release: 5 passed\n\n")
    assert report.transcript_verdict(path) == "SIGNOFF OPEN release: 5 passed"


@pytest.mark.parametrize("text", ["", "PASS  lock  2 of 2 items passed\n", "Traceback (most recent call last)\n"])
def test_transcript_without_verdict_fails(tmp_path, text):
    print("a transcript that ends without a verdict fails")
    path = tmp_path / "release.txt"
    path.write_text(text)
    with pytest.raises(report.ReportError):
        report.transcript_verdict(path)
    with pytest.raises(report.ReportError):
        report.transcript_verdict(tmp_path / "absent.txt")


# Per-cell figures read from sign-off's and playback's tables

REFERENCE_ROWS = [("a", "110", "100"), ("a", "95", "100"), ("a", "130", "100"), ("b", "50", "100"), ("b", "100", "100")]


def write_csv(path, header, rows):
    path.write_text("\n".join([",".join(header)] + [",".join(row) for row in rows]) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_kit_medians_by_hand(tmp_path, order):
    print("kit medians: a at 10%, 5% and 30% has median 10%; b at 50% and 0% has 25%")
    path = write_csv(tmp_path / "reference.csv", ["cell", "table", "own_ps", "kit_ps"],
                     [(cell, "cell_rise", own, kit) for cell, own, kit in REFERENCE_ROWS[::order]])
    medians = report.kit_medians(path)
    assert medians["a"] == (pytest.approx(10.0), 3)
    assert medians["b"] == (pytest.approx(25.0), 2)
    assert medians["*"] == (pytest.approx(10.0), 5)


@pytest.mark.parametrize("rows, message", [
    ([("a", "1x0", "100")], "not a number"),
    ([("a", "110", "0")], "is zero"),
    ([], "no rows"),
])
def test_kit_medians_garbled_fail(tmp_path, rows, message):
    path = write_csv(tmp_path / "reference.csv", ["cell", "own_ps", "kit_ps"], rows)
    with pytest.raises(report.ReportError, match=message):
        report.kit_medians(path)


def test_kit_medians_missing_column_or_file_fails(tmp_path):
    path = write_csv(tmp_path / "reference.csv", ["cell", "own_ps"], [("a", "1")])
    with pytest.raises(report.ReportError, match="no column kit_ps"):
        report.kit_medians(path)
    with pytest.raises(report.ReportError, match="missing"):
        report.kit_medians(tmp_path / "absent.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_playback_worst_in_both_orders(tmp_path, order):
    header = ["cell", "arc", "table", "slew_ns", "load_pf", "error_pct", "ratio"]
    rows = [("a", "Y_A", "cell_rise", "0.1", "0.01", "-2.0", "0.4"), ("a", "Y_A", "cell_fall", "0.2", "0.02", "4.0", "0.8"),
            ("b", "Y_B", "cell_rise", "0.1", "0.01", "1.0", "0.2")]
    worst = report.playback_worst(write_csv(tmp_path / "playback.csv", header, rows[::order]))
    assert worst["a"]["table"] == "cell_fall" and worst["a"]["ratio"] == 0.8
    assert worst["b"]["ratio"] == 0.2


def test_playback_worst_garbled_fails(tmp_path):
    header = ["cell", "arc", "table", "slew_ns", "load_pf", "error_pct", "ratio"]
    path = write_csv(tmp_path / "playback.csv", header, [("a", "Y_A", "cell_rise", "0.1", "0.01", "-2.0", "high")])
    with pytest.raises(report.ReportError, match="not a number"):
        report.playback_worst(path)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_table_summary_keeps_ranks_and_the_worst_distance(order):
    rows = [{"arc": "Y_A", "table": "cell_fall", "point": "Y_A/0/0", "rank": 97, "distance_bounds": -0.4},
            {"arc": "Y_A", "table": "cell_fall", "point": "Y_A/6/6", "rank": 3, "distance_bounds": 0.9},
            {"arc": "Y_A", "table": "cell_rise", "point": "Y_A/0/0", "rank": 99, "distance_bounds": 0.1}]
    if order == "reverse":
        rows = rows[::-1]
    found = report.table_summary(rows)
    assert sorted(found[("Y_A", "cell_fall")]["ranks"]) == [3, 97]
    assert found[("Y_A", "cell_fall")]["worst"]["point"] == "Y_A/6/6"
    assert found[("Y_A", "cell_rise")]["worst"]["point"] == "Y_A/0/0"


@pytest.mark.parametrize("distance, listed", [(1.01, 1.01), (0.99, 0), (-1.01, -1.01), (-0.99, 0), (1.0, 0)])
def test_far_from_quantile_past_one_bound(distance, listed):
    row = {"group": "Y A fall", "instance_rank_on_grid": 8, "target_rank": 99, "instance_distance_bounds": distance}
    assert report.far_from_quantile(row, 100) == listed


@pytest.mark.parametrize("rank, distance", [(101, 0.0), (-1, 0.0), (50, math.nan), (50, None)])
def test_far_from_quantile_of_garbled_rows_fails(rank, distance):
    row = {"group": "Y A rise", "instance_rank_on_grid": rank, "target_rank": 99}
    if distance is not None:
        row["instance_distance_bounds"] = distance
    with pytest.raises((report.ReportError, KeyError)):
        report.far_from_quantile(row, 100)


def repair_record(moves):
    return {"moves": moves, "worst_before": 1.161, "worst_after": 0.466 if moves else 1.161, "fitted_samples": 100,
            "entries": 20, "residuals": {"Y_A cell_rise": 0.031, "Y_A cell_fall": 0.076}, "fit_seconds": 0.01,
            "move_seconds": 0.02}


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_repair_sentence_gives_moves_residual_and_model_error(order):
    rows = [{"distance_bounds": -0.40, "predicted_bounds": -0.45}, {"distance_bounds": 0.30, "predicted_bounds": 0.10}]
    if order == "reverse":
        rows = rows[::-1]
    text = report.repair_sentence(repair_record([{"device": "X16", "from_sample": 11, "sample": 46}]), rows)
    progress(text)
    assert "moved X16 from sample 11 to sample 46" in text
    assert "from 1.16 to 0.47 bounds" in text
    assert "largest residual is 0.076 bounds (Y_A cell_fall)" in text
    assert "by at most 0.200 bounds" in text
    assert "moved no device" in report.repair_sentence(repair_record([]), rows)
    assert "cap" not in text
    capped = {**repair_record([{"device": "X16", "from_sample": 11, "sample": 46}]), "at_cap": True}
    assert "stopped at its cap of 1 moves" in report.repair_sentence(capped, rows)


def rule_row(table, distance, rank):
    return {"table": table, "distance_bounds": distance, "rank": rank, "point": "Y_A/0/0"}


def write_rule_study(build, cell, percentile=99):
    rules = []
    for number, (label, repaired) in enumerate((("correlation, groups per output edge", False),
                                                ("slope, groups per arc edge, repaired", True))):
        worst = {table: rule_row(table, (-1) ** number * (0.2 + 0.3 * index + number), 40 + index)
                 for index, table in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"))}
        rules.append({"rule": label, "worst": worst, "repair": repair_record([{"device": "X1", "from_sample": 3, "sample": 7}]) if repaired else None,
                      "model_error_bounds": 0.12 if repaired else None, "transients": 10, "core_seconds": 2.5})
    path = build / flow.KIT / "reports" / f"rule_study_{cell}_16y.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "age_years": 16, "percentile": percentile, "samples": 100, "rules": rules}))


def test_rule_study_rows(tmp_path):
    cell = "sky130_fd_sc_hd__clkinv_8"
    write_rule_study(tmp_path, cell)
    out = tmp_path / "rules.md"
    report.rule_study(tmp_path, [cell], 16, "a test run", out)
    text = out.read_text()
    progress(text)
    assert "| clkinv_8 | correlation, groups per output edge | +0.20 (rank 40) | +0.50 (rank 41) | +0.80 (rank 42) | +1.10 (rank 43) | no repair |" in text
    assert "| clkinv_8 | slope, groups per arc edge, repaired | -1.20 (rank 40) | -1.50 (rank 41) | -1.80 (rank 42) | -2.10 (rank 43) | 1 |" in text
    assert "missed the simulated instance by at most 0.120 bounds" in text
    assert "| clkinv_8 | 20 | 5 |" in text


def test_rule_study_missing_or_mixed_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.rule_study(tmp_path, ["sky130_fd_sc_hd__clkinv_8"], 16, "a test run", tmp_path / "rules.md")
    write_rule_study(tmp_path, "sky130_fd_sc_hd__clkinv_8")
    write_rule_study(tmp_path, "sky130_fd_sc_hd__a2bb2o_1", percentile=50)
    with pytest.raises(report.ReportError, match="not one"):
        report.rule_study(tmp_path, ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a2bb2o_1"], 16, "a test run",
                          tmp_path / "rules.md")


def test_fresh_transients_missing_result_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.fresh_transients(tmp_path, "sky130_fd_sc_hd__clkinv_8")


# Release report on a made-up build

CLKINV = "sky130_fd_sc_hd__clkinv_8"
A2BB2O = "sky130_fd_sc_hd__a2bb2o_1"
MUX2I = "sky130_fd_sc_hd__mux2i_2"
CI_CORE_SECONDS = 4800


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def instance_entry(cost, distances=(0.31, -0.42), moves=1):
    """A cell's reduce entry: its cost, its distances at two ranking points and a repair of the given moves."""
    rows = [{"arc": "Y_A", "table": table, "point": f"Y_A/{index}/0", "rank": 60 + index, "samples": 100,
             "distance_bounds": distance} for index, (table, distance) in enumerate(zip(("cell_rise", "cell_fall"), distances))]
    return {"cost": {"transients_per_sample": 144, "core_seconds": cost * 60, "transients": 14400, "peak_rss_mb": 70.0},
            "distances": rows, "repair": {"moves": [{"device": "X1"}] * moves, "at_cap": moves >= 50}}


def release_build(tmp_path, minutes, ages=report.AGES, ci_wall=1800):
    """A build whose cells cost the given Monte Carlo core-minutes at every age in ages.

    The cells are among those with committed grids, which the report reads.
    """
    build = tmp_path / "build"
    for cell, cost in minutes.items():
        write_json(build / flow.KIT / "runs" / cell / "fresh" / "result.json",
                   {"points": {"Y_A/0/0": {}}, "core_seconds": 30.0, "transients": 144})
    for age in ages:
        cells = {cell: instance_entry(cost) for cell, cost in minutes.items() if cost is not None}
        write_json(build / flow.KIT / "reports" / f"reduce_{flow.aged_library_name(age, 99)}.json", {"cells": cells})
    (tmp_path / "release.log").write_text("release: time age 16 cells clkinv_8: 100 s wall, 600 s user, 0 s system\n")
    (tmp_path / "ci.log").write_text(f"ci: 2 cores, wall time {ci_wall} s, {CI_CORE_SECONDS} core-seconds\n")
    (tmp_path / "signoff.txt").write_text("SIGNOFF OPEN release: 5 passed\n")
    return build


def run_release(tmp_path, build, cells, ci_cells):
    out = tmp_path / "release.md"
    argv = ["release", "--build", str(build), "--cells", *cells, "--run", "a made-up run",
            "--log", str(tmp_path / "release.log"), "--ci-log", str(tmp_path / "ci.log"), "--ci-run", "a made-up CI run",
            "--ci-cells", *ci_cells, "--signoff", f"every cell={tmp_path / 'signoff.txt'}", "--out", str(out)]
    assert report.main(argv) == 0
    return out.read_text()


def row_of(text, cell, section):
    body = text.split(f"## {section}\n", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in body.splitlines() if line.startswith(f"| {cell} |")]
    assert len(rows) == 1, rows
    return rows[0]


def ci_closing(text):
    body = text.split("## CI sample\n", 1)[1].split("\n## ", 1)[0]
    closing = [line for line in body.splitlines() if line.startswith("CI ages ")]
    assert len(closing) == 1, body
    return closing[0]


def test_release_names_missing_ages(tmp_path):
    print("ages without a reduce record, or without a cell's entry, are named")
    build = release_build(tmp_path, {CLKINV: 70.0}, ages=(2.0, 4.0, 8.0, 16.0))
    write_json(build / flow.KIT / "runs" / A2BB2O / "fresh" / "result.json",
               {"points": {"X_A1_N/0/0": {}}, "core_seconds": 30.0, "transients": 144})
    sixteen = build / flow.KIT / "reports" / f"reduce_{flow.aged_library_name(16, 99)}.json"
    record = json.loads(sixteen.read_text())
    record["cells"][A2BB2O] = record["cells"][CLKINV]
    sixteen.write_text(json.dumps(record))
    text = run_release(tmp_path, build, ["clkinv_8", "a2bb2o_1"], ["clkinv_8"])
    lines = text.splitlines()
    assert "Not built: 0.5 and 1 years, which have no reduce record." in lines
    assert row_of(text, CLKINV, "Cells").endswith("| not built at 0.5 and 1 years |")
    assert row_of(text, A2BB2O, "Cells").endswith("| not built at 0.5, 1, 2, 4 and 8 years |")


def test_release_with_every_age_names_none(tmp_path):
    build = release_build(tmp_path, {CLKINV: 70.0})
    text = run_release(tmp_path, build, ["clkinv_8"], ["clkinv_8"])
    cells = text.split("## Cells\n", 1)[1].split("\n## ", 1)[0]
    assert "not built" not in cells.lower()
    assert row_of(text, CLKINV, "Cells").endswith("| every age built |")
    print("a release with every age names none missing")


def test_release_without_ci_cells_fails(tmp_path, capsys):
    build = release_build(tmp_path, {CLKINV: 70.0})
    with pytest.raises(SystemExit):
        report.main(["release", "--build", str(build), "--cells", "clkinv_8", "--run", "r", "--log",
                     str(tmp_path / "release.log"), "--ci-log", str(tmp_path / "ci.log"), "--ci-run", "c",
                     "--signoff", f"all={tmp_path / 'signoff.txt'}", "--out", str(tmp_path / "release.md")])
    assert "--ci-cells" in capsys.readouterr().err
    print("a release report without --ci-cells is refused")


@pytest.mark.parametrize("cheap", [A2BB2O, MUX2I])
@pytest.mark.parametrize("order", [1, -1])
def test_release_ci_conclusion_follows_figures(tmp_path, cheap, order):
    dear = MUX2I if cheap == A2BB2O else A2BB2O
    build = release_build(tmp_path, {CLKINV: 70.0, cheap: 5.0, dear: 15.0})
    cells = ["clkinv_8", "a2bb2o_1", "mux2i_2"][::order]
    text = run_release(tmp_path, build, cells, ["clkinv_8"])
    closing = ci_closing(text)
    print(f"{cheap} at 5 core-minutes, {dear} at 15, cells {cells}: {closing}")
    assert closing == (f"CI ages clkinv_8. At its measured cost, {cheap.replace(flow.PREFIX, '')} (85.0 core-minutes "
                       "with it) fits within CI's budget. At its measured cost, "
                       f"{dear.replace(flow.PREFIX, '')} (95.0 core-minutes with it) does not fit, "
                       "so it is built and played back only in the release.")
    assert row_of(text, cheap, "CI sample") == f"| {cheap} | 5.0 | yes (85.0 core-minutes with it) |"
    assert row_of(text, dear, "CI sample") == f"| {dear} | 15.0 | no (95.0 core-minutes with it) |"
    assert row_of(text, CLKINV, "CI sample") == f"| {CLKINV} | 70.0 | aged in CI |"
    assert "only aged cell" not in text


def test_release_ci_conclusion_of_two_ci_cells(tmp_path):
    build = release_build(tmp_path, {CLKINV: 70.0, A2BB2O: 15.0, MUX2I: None})
    text = run_release(tmp_path, build, ["clkinv_8", "a2bb2o_1", "mux2i_2"], ["clkinv_8", "a2bb2o_1"])
    closing = ci_closing(text)
    print(closing)
    assert closing == ("CI ages clkinv_8 and a2bb2o_1. mux2i_2 has no Monte Carlo at 16 years in this release, "
                       "so whether it fits is unknown.")
    assert row_of(text, A2BB2O, "CI sample") == f"| {A2BB2O} | 15.0 | aged in CI |"
    assert row_of(text, MUX2I, "CI sample") == f"| {MUX2I} | not run | unknown |"
    assert "took 30.0 minutes and 80.0 core-minutes and aged clkinv_8 and a2bb2o_1." in text


def test_release_ci_budget_sentence(tmp_path):
    build = release_build(tmp_path, {CLKINV: 70.0})
    text = run_release(tmp_path, build, ["clkinv_8"], ["clkinv_8"])
    body = text.split("## CI sample\n", 1)[1]
    print(body.strip().splitlines()[0])
    assert body.strip().startswith("CI must stay within the specification's 90 core-minutes, which is 45 minutes "
                                   "with both cores of a 2-core machine busy. Its last run (a made-up CI run) took "
                                   "30.0 minutes and 80.0 core-minutes and aged clkinv_8.")
    assert "a cell fits when CI's core-minutes with it stay within 90." in body


# CI at 80 core-minutes, with 10 and 45 minutes of wall time, which the budget does not judge
@pytest.mark.parametrize("ci_wall, minutes, fits", [(600, 10.0, True), (600, 10.1, False),
                                                    (2700, 10.0, True), (2700, 10.1, False)])
def test_release_ci_budget_edge(tmp_path, ci_wall, minutes, fits):
    build = release_build(tmp_path, {CLKINV: 70.0, A2BB2O: minutes}, ci_wall=ci_wall)
    text = run_release(tmp_path, build, ["clkinv_8", "a2bb2o_1"], ["clkinv_8"])
    closing = ci_closing(text)
    print(f"CI at {ci_wall} s, a2bb2o_1 at {minutes} core-minutes: {closing}")
    assert ("fits within" in closing) == fits
    assert ("does not fit" in closing) == (not fits)
    total = f"{80.0 + minutes:.1f} core-minutes with it"
    assert row_of(text, A2BB2O, "CI sample") == f"| {A2BB2O} | {minutes:.1f} | {'yes' if fits else 'no'} ({total}) |"


@pytest.mark.parametrize("order", [1, -1])
def test_percentile_text_takes_the_largest_magnitude(order):
    entry = instance_entry(10.0, distances=(0.31, -0.42)[::order], moves=3)
    entry["distances"] = entry["distances"][::order]
    text = report.percentile_text(entry)
    print(f"distances {[row['distance_bounds'] for row in entry['distances']]}: {text}")
    assert text.startswith("-0.42 | ")
    assert text.endswith(" | 3")
    assert "of 100" in text


def test_percentile_text_names_the_cap():
    assert report.percentile_text(instance_entry(10.0, moves=50)).endswith(" | 50, at its cap")


@pytest.mark.parametrize("damage", ["distances", "repair"])
def test_percentile_text_of_an_incomplete_entry_fails(damage):
    entry = instance_entry(10.0)
    if damage == "distances":
        entry["distances"] = []
    else:
        del entry["repair"]
    with pytest.raises(report.ReportError):
        report.percentile_text(entry)


def test_release_percentile_rows(tmp_path):
    build = release_build(tmp_path, {CLKINV: 70.0, A2BB2O: 15.0}, ages=(4.0, 16.0))
    text = run_release(tmp_path, build, ["clkinv_8", "a2bb2o_1"], ["clkinv_8"])
    body = text.split("## Percentile instance\n", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in body.splitlines() if line.startswith("| ") and not line.startswith("| Age")]
    print("\n".join(rows))
    assert [row.split(" | ")[:2] for row in rows] == [["| 4", "clkinv_8"], ["| 4", "a2bb2o_1"],
                                                      ["| 16", "clkinv_8"], ["| 16", "a2bb2o_1"]]
    assert all("-0.42 | cell_fall at Y_A/1/0 | 61 of 100 | 1 |" in row for row in rows)


@pytest.mark.parametrize("misses, opening", [(0, "no midpoint misses 3% or 1.2 ps, and the worst sits at 0.82"),
                                             (31, "31 midpoints still miss 3% or 1.2 ps, the worst at 1.42")])
def test_grid_line_gives_the_worst_midpoint(misses, opening):
    print("the grid line names the worst midpoint's figure over the bound, missed or not")
    ratio = 1.4196 if misses else 0.8227
    last = {"misses": misses, "worst": ["strong", 0.0426, ratio > 1, "Y_A", "cell_fall", 1.5, 0.875173, ratio]}
    line = report.grid_misses(last)
    assert line.startswith(opening)
    assert line.endswith("(4.3%, strong netlist, Y_A cell_fall, slew 1.5 ns, load 0.8752 pF)")


def test_grid_line_without_worst_fails():
    print("a round record without its worst point fails")
    with pytest.raises(KeyError):
        report.grid_misses({"misses": 0})


KIT_LOADS = [0.0005, 0.00187, 0.00702, 0.02628, 0.09845, 0.3688, 1.38154]


@pytest.mark.parametrize("extra, split", [([0.875], True), ([0.2336], False), ([0.3688 + 1e-6], True), ([], False)])
def test_grid_figures_last_load_interval(extra, split):
    print("a grid record tells whether the kit's heaviest load interval gained a point")
    loads = sorted(KIT_LOADS + extra)
    last = {"misses": 3, "worst": ["strong", 0.04, True, "Y_A", "cell_fall", 1.5, 0.875, 1.42]}
    record = {"cell": "c", "limits": {"max_index": 16},
              "groups": [{"kit_slews": [0.01, 1.5], "kit_loads": KIT_LOADS, "slews": [0.01, 0.7, 1.5], "loads": loads,
                          "rounds": [last], "core_seconds": 178.1}]}
    figures = report.grid_figures(record)
    assert figures["last_load_split"] is split
    assert figures["grid"] == f"3 x {len(loads)}" and figures["kit"] == "2 x 7"
    assert figures["worst"] == 1.42 and figures["misses"] == 3 and figures["cap"] == 16


def test_grid_figures_two_groups_fail():
    print("a grid record with two groups is refused by the grid study")
    with pytest.raises(report.ReportError):
        report.grid_figures({"cell": "c", "groups": [{}, {}]})


def grid_record(cell, loads, cap, worst):
    last = {"misses": 0, "worst": ["strong", 0.02, False, "Y_A", "cell_fall", 1.5, 0.6, worst]}
    return {"cell": cell, "limits": {"max_index": cap},
            "groups": [{"kit_slews": [0.01, 1.5], "kit_loads": KIT_LOADS, "slews": [0.01, 1.5], "loads": loads,
                        "rounds": [last], "core_seconds": 10.0}]}


def study_build(path, cell, ratio, transients):
    (path / flow.KIT / "reports").mkdir(parents=True)
    write_csv(path / flow.KIT / "reports" / "playback_lib.csv",
              ["cell", "arc", "table", "slew_ns", "load_pf", "error_pct", "ratio"],
              [[cell, "Y_A", "cell_fall", "1.436", "0.622", "-4.6", str(ratio)], [cell, "Y_A", "cell_rise", "0.1", "0.01", "1", "0.1"]])
    (path / flow.KIT / "reports" / "playback_lib.json").write_text(json.dumps({"transients": {cell: transients}, "core_seconds": {cell: 42.0}}))


def test_grid_study_rows(tmp_path):
    print("the grid study gives each cell's grids, misses and playback before and after")
    cell, other = "sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__a2bb2o_1"
    for folder, loads, cap, worst in (("before", KIT_LOADS, 12, 1.42), ("after", sorted(KIT_LOADS + [0.875]), 16, 0.82)):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / f"{cell}.json").write_text(json.dumps(grid_record(cell, loads, cap, worst)))
        (tmp_path / folder / f"{other}.json").write_text(json.dumps(grid_record(other, KIT_LOADS, cap, 0.5)))
    study_build(tmp_path / "old", cell, 0.959, 484)
    study_build(tmp_path / "new", cell, 0.466, 720)
    out = tmp_path / "grids.md"
    report.grid_study([cell, other], tmp_path / "before", tmp_path / "after", tmp_path / "old", tmp_path / "new",
                      "run a", "run b", [(cell, "lib")], out)
    text = out.read_text()
    assert f"| {cell} | 2 x 7 | 2 x 7 | 2 x 8 | 12, 16 | 0, 0 | 1.42, 0.82 | no, yes | 10, 10 |" in text
    assert f"The grid of {other} did not change" in text and f"The grid of {cell} did not change" not in text
    assert f"| {cell} | lib | 0.959 | 0.466 | Y_A cell_fall at 1.436 ns, 0.622 pF | 484, 720 | 42, 42 |" in text
    with pytest.raises(report.ReportError):
        report.grid_study([cell], tmp_path / "before", tmp_path / "after", tmp_path / "old", tmp_path / "absent",
                          "run a", "run b", [(cell, "lib")], out)


@pytest.mark.parametrize("item", ["aged", "=build/x.txt", "aged=", ""])
def test_pairs_refuse_other_forms(item):
    print(f"{item!r} is refused as a NAME=VALUE item")
    with pytest.raises(report.ReportError):
        report.pairs(["fresh=a.txt", item], "LABEL=FILE")


def test_pairs_keep_order_and_later_equals():
    print("NAME=VALUE items keep their order, and a value may hold '='")
    assert report.pairs(["b=1", "a=x=y"], "LABEL=FILE") == [("b", "1"), ("a", "x=y")]


# Extraction report on a made-up build

def capacitance_record(cell, rows):
    nets = [{"net": net, "rc_f": rc * 1e-15, "c_f": c * 1e-15, "difference_f": (rc - c) * 1e-15,
             "bound_f": max(0.005 * c, 0.01) * 1e-15, "passed": abs(rc - c) <= max(0.005 * c, 0.01), "problem": None}
            for net, rc, c in rows]
    worst = max(nets, key=lambda row: abs(row["difference_f"]) / row["bound_f"])
    return {"cell": cell, "nets": nets, "worst": worst}


def extraction_build(tmp_path, monkeypatch):
    """Every file the extraction report reads, for clkinv_8 aged at 16 years and a2bb2o_1 fresh only."""
    build = tmp_path / "build"
    fresh, aged = flow.fresh_library_name(), flow.aged_library_name(16, 99)

    # capacitance checks and resisted pins
    write_json(build / flow.KIT / "reports" / f"capacitance_{CLKINV}.json",
               capacitance_record(CLKINV, [("A", 2.01, 2.0), ("Y", 3.0, 3.0), ("VGND", 5.0, 5.0)]))
    write_json(build / flow.KIT / "reports" / f"capacitance_{A2BB2O}.json",
               capacitance_record(A2BB2O, [("A1_N", 1.0, 1.0), ("X", 2.5, 2.5)]))
    write_json(build / flow.KIT / "tt" / f"{CLKINV}.json", {"resisted": ["A", "Y"]})
    write_json(build / flow.KIT / "tt" / f"{A2BB2O}.json", {"resisted": ["A1_N", "X"]})

    # sign-off of the fresh library
    write_json(build / "signoff" / "fresh" / "report.json", {"figures": {"kit_median_error_tt_extracted_pct": 7.5}})
    (build / "signoff" / "fresh" / "models").mkdir()
    write_csv(build / "signoff" / "fresh" / "models" / "reference.tt.csv", ["cell", "own_ps", "kit_ps"],
              [(CLKINV, "104", "100"), (CLKINV, "98", "100"), (CLKINV, "110", "100"),
               (A2BB2O, "120", "100"), (A2BB2O, "90", "100")])
    (build / "signoff_fresh.txt").write_text("PASS  lock\nSIGNOFF PASS fresh: 12 passed\n")

    # playback of both libraries
    header = ["cell", "arc", "table", "slew_ns", "load_pf", "error_pct", "ratio", "verdict"]
    write_csv(build / flow.KIT / "reports" / f"playback_{fresh}.csv", header,
              [(CLKINV, "Y_A", "cell_fall", "1.436", "0.4954", "-2.33", "0.466", "pass"),
               (CLKINV, "Y_A", "cell_rise", "0.1", "0.01", "1.0", "0.2", "pass"),
               (A2BB2O, "X_B1", "fall_transition", "0.3744", "0.0007819", "5.5", "1.1", "miss")])
    write_json(build / flow.KIT / "reports" / f"playback_{fresh}.json",
               {"misses": [{"cell": A2BB2O}], "core_seconds": {CLKINV: 68.0, A2BB2O: 223.0}})
    write_csv(build / flow.KIT / "reports" / f"playback_{aged}.csv", header,
              [(CLKINV, "Y_A", "cell_rise", "0.5", "0.1", "3.0", "0.6", "pass")])
    write_json(build / flow.KIT / "reports" / f"playback_{aged}.json", {"misses": [], "core_seconds": {CLKINV: 72.0}})

    # costs
    write_json(build / flow.KIT / "reports" / f"reduce_{aged}.json",
               {"cells": {CLKINV: {"samples": 100, "cost": {"transients_per_sample": 5, "instance_transients": 208,
                                                             "core_seconds": 175.4}}}})
    for cell, transients, seconds in ((CLKINV, 208, 16.3), (A2BB2O, 864, 75.2)):
        write_json(build / flow.KIT / "runs" / cell / "fresh" / "result.json", {"transients": transients, "core_seconds": seconds})
        write_json(tmp_path / "grids" / f"{cell}.json", {"groups": [{"core_seconds": 100.0}, {"core_seconds": 93.4}]})
    monkeypatch.setattr(report.gridstore, "path_of", lambda cell: tmp_path / "grids" / f"{cell}.json")
    return build


def run_extraction(tmp_path, build):
    out = tmp_path / "extraction.md"
    code = report.main(["extraction", "--build", str(build), "--cells", "clkinv_8", "a2bb2o_1",
                        "--library-cells", "clkinv_8", "a2bb2o_1", "--age", "16", "--run", "a made-up run",
                        "--out", str(out)])
    return code, out


def test_extraction_report_content(tmp_path, monkeypatch):
    print("the extraction report gives each cell's largest difference, kit median, playback and cost")
    build = extraction_build(tmp_path, monkeypatch)
    code, out = run_extraction(tmp_path, build)
    assert code == 0
    text = out.read_text()
    assert "from the build of a made-up run." in text
    assert row_of(text, CLKINV, "Net capacitance") == (
        f"| {CLKINV} | 3 | A Y | +0.01000 fF (1.000 of its bound) | A, 2.00000 fF C-only | pass |")
    assert row_of(text, A2BB2O, "Net capacitance") == (
        f"| {A2BB2O} | 2 | A1_N X | none | every net equal to the last digit Magic writes | pass |")
    assert "median error of 7.50% against the kit's tt tables" in text
    assert "ended in SIGNOFF PASS fresh." in text
    assert "whose 5 entries pooled give 10.00% by the same reading." in text
    assert row_of(text, CLKINV, "Kit median") == f"| {CLKINV} | 3 | 4.00% |"
    assert row_of(text, A2BB2O, "Kit median") == f"| {A2BB2O} | 2 | 15.00% |"
    playback = text.split("## Playback\n", 1)[1].split("\n## ", 1)[0].splitlines()
    assert f"| fresh | {CLKINV} | 2 | 0.466 (-2.33%) | Y_A cell_fall, 1.436 ns, 0.4954 pF | 0 |" in playback
    assert f"| fresh | {A2BB2O} | 1 | 1.100 (+5.50%) | X_B1 fall_transition, 0.3744 ns, 0.0007819 pF | 1 |" in playback
    assert f"| 16 years | {CLKINV} | 1 | 0.600 (+3.00%) | Y_A cell_rise, 0.5 ns, 0.1 pF | 0 |" in playback
    assert row_of(text, CLKINV, "Cost") == (
        f"| {CLKINV} | 193 | 208, 16.3, 0.078 | 100 samples of 5 transients and an instance of 208, "
        "175 core-seconds | 68 | 72 |")
    assert row_of(text, A2BB2O, "Cost") == f"| {A2BB2O} | 193 | 864, 75.2, 0.087 | not built | 223 | not built |"


@pytest.mark.parametrize("missing", ["signoff/fresh/report.json", "signoff_fresh.txt", "sky130/tt/sky130_fd_sc_hd__a2bb2o_1.json",
                                     "sky130/runs/sky130_fd_sc_hd__clkinv_8/fresh/result.json"])
def test_extraction_report_missing_input_fails(tmp_path, monkeypatch, capsys, missing):
    print(f"an extraction report without {missing} fails and writes nothing")
    build = extraction_build(tmp_path, monkeypatch)
    (build / missing).unlink()
    code, out = run_extraction(tmp_path, build)
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("futlib: report: missing ") and error.rstrip().endswith(str(build / missing))
    assert not out.exists()


def test_extraction_report_misses_disagree_fails(tmp_path, monkeypatch):
    print("a playback record whose misses disagree with its table fails")
    build = extraction_build(tmp_path, monkeypatch)
    write_json(build / flow.KIT / "reports" / f"playback_{flow.fresh_library_name()}.json",
               {"misses": [], "core_seconds": {CLKINV: 68.0, A2BB2O: 223.0}})
    with pytest.raises(report.ReportError, match="disagree on the misses"):
        report.extraction(build, [CLKINV], [CLKINV, A2BB2O], None, 99, "r", tmp_path / "extraction.md")


# Supply resistance report

SUPPLY_CELL = "sky130_fd_sc_hd__case_1"


def net_check(difference_f, failed=0):
    worst = {"net": "Y", "rc_f": 2e-15 + difference_f, "c_f": 2e-15, "difference_f": difference_f, "bound_f": 1e-17,
             "passed": not failed, "problem": None}
    return {"nets": 6, "failed": failed, "worst": worst, "problem": None, "report": "reports/x.json"}


def change(median, worst, lumped=100e-12):
    return {"entries": 49, "median_pct": median,
            "worst": {"arc": "Y_A", "table": "cell_rise", "slew_ns": 1.5, "load_pf": 0.0005, "lumped_s": lumped,
                      "resisted_s": lumped * (1 + worst / 100), "change_pct": worst}}


def supply_study(root, reference_rows):
    """A study folder with its record, and one sign-off output folder a variant."""
    libraries = {variant: f"{variant}/lib/tt/case_{variant}.lib" for variant in ("lumped", "resisted")}
    record = {
        "run": {"commit": "abc123", "command": "python3 -m futlib.supplies --out x", "date": "2026-12-20 18:36 UTC",
                "machine": "case, 8 cores"},
        "libraries": libraries,
        "cost": {"extraction_core_seconds": 3.5, "total_core_seconds": 52.0, "wall_seconds": 25.0, "jobs": 3},
        "cells": {SUPPLY_CELL: {
            "supply_terminals": {"VPWR": 1, "VGND": 1, "VPB": 1, "VNB": 1},
            "resisted": ["A", "Y", "VGND", "VNB", "VPB", "VPWR"],
            "capacitance": {"lumped": net_check(0.0), "resisted": net_check(2e-17, failed=1)},
            "arcs": ["Y_A"], "disabled_arcs": [], "unbuilt_arcs": ["B to Y three_state_enable"], "grids": ["7 x 7"],
            "changes": {"cell_rise": change(4.5, 12.8), "cell_fall": change(6.6, -61.3),
                        "rise_transition": change(7.3, 12.9), "fall_transition": change(8.1, 11.4)},
            "cost": {"lumped": {"transients": 49, "core_seconds": 6.2}, "resisted": {"transients": 49, "core_seconds": 6.5}},
        }},
    }
    (root / "study").mkdir()
    (root / "study" / "supplies.json").write_text(json.dumps(record))
    (root / "supplies.toml").write_text('name = "supplies-$variant"\n')
    folders = {}
    for variant, rows in reference_rows.items():
        folder = root / variant
        (folder / "models").mkdir(parents=True)
        write_csv(folder / "models" / "reference.tt.csv", ["cell", "arc", "own_ps", "kit_ps"],
                  [(SUPPLY_CELL, "A-Y", own, kit) for own, kit in rows])
        item = {"name": "tt/extracted", "status": "pass", "text": "case text"}
        (folder / "report.json").write_text(json.dumps({
            "name": f"supplies-{variant}", "checks": {"reference": {"status": "pass", "items": [item]}},
            "inputs": {libraries[variant]: "0", f"{variant}/tt/{SUPPLY_CELL}.sp": "0"}}))
        folders[variant] = folder
    return folders


def test_supplies_report_by_hand(tmp_path):
    print("supply resistance report: capacitance verdicts, changes and the kit medians of both netlists")
    folders = supply_study(tmp_path, {"lumped": [("110", "100"), ("94", "100"), ("108", "100")],
                                      "resisted": [("102", "100"), ("101", "100"), ("97", "100")]})
    out = tmp_path / "supplies.md"
    report.supplies(tmp_path / "study", folders, tmp_path / "supplies.toml", out)
    text = out.read_text()
    assert text.startswith("# Supply resistance\n")
    assert "| abc123 | `python3 -m futlib.supplies --out x` | 2026-12-20 18:36 UTC | case, 8 cores |" in text
    assert "| case_1 | 6 | none | pass | +0.02000 fF (2.000 of its bound) | Y, 2.00000 fF C-only | fail, 1 nets |" in text
    assert "| case_1 | cell_fall | 49 | +6.60% | -61.30% | Y_A, 1.5 ns, 0.0005 pF | 100.00 ps, 38.70 ps |" in text
    assert "| case_1 | 7 x 7 | 1: Y_A | B to Y three_state_enable (not built) |" in text
    assert "| case_1 | 3 | 8.00% | 2.00% | -6.00 points |" in text
    assert "between +4.5% and +6.6%" in text and "between +7.3% and +8.1%" in text
    assert 'name = "supplies-$variant"' in text


@pytest.mark.parametrize("damage, message", [
    (lambda root: (root / "study" / "supplies.json").unlink(), "missing"),
    (lambda root: (root / "resisted" / "models" / "reference.tt.csv").unlink(), "missing"),
    (lambda root: (root / "supplies.toml").unlink(), "missing"),
    (lambda root: (root / "lumped" / "report.json").write_text(json.dumps({"name": "supplies-resisted"})), "not supplies-lumped"),
    (lambda root: write_csv(root / "resisted" / "models" / "reference.tt.csv", ["cell", "own_ps", "kit_ps"],
                            [("other", "1", "1")]), "not in sign-off's reference table"),
    (lambda root: write_csv(root / "resisted" / "models" / "reference.tt.csv", ["cell", "own_ps", "kit_ps"],
                            [(SUPPLY_CELL, "1", "1")]), "3 reference entries of the lumped library against 1"),
])
def test_supplies_report_missing_or_garbled_input_fails(tmp_path, damage, message):
    folders = supply_study(tmp_path, {"lumped": [("110", "100")] * 3, "resisted": [("102", "100")] * 3})
    damage(tmp_path)
    with pytest.raises(report.ReportError, match=message):
        report.supplies(tmp_path / "study", folders, tmp_path / "supplies.toml", tmp_path / "supplies.md")
    assert not (tmp_path / "supplies.md").exists()


def test_supplies_report_command_fails_on_missing_study(tmp_path, capsys):
    folders = supply_study(tmp_path, {"lumped": [("110", "100")], "resisted": [("102", "100")]})
    code = report.main(["supplies", "--study", str(tmp_path / "absent"), "--config", str(tmp_path / "supplies.toml"),
                        "--signoff", f"lumped={folders['lumped']}", f"resisted={folders['resisted']}",
                        "--out", str(tmp_path / "supplies.md")])
    assert code == 1
    assert "missing" in capsys.readouterr().err
    assert report.main(["supplies", "--study", str(tmp_path / "study"), "--config", str(tmp_path / "supplies.toml"),
                        "--signoff", f"lumped={folders['lumped']}", f"resisted={folders['resisted']}",
                        "--out", str(tmp_path / "supplies.md")]) == 0
