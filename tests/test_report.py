"""Build report inputs"""

import pytest

from futlib import report


def test_ci_figures_read(tmp_path):
    print("CI cost line is read")
    log = tmp_path / "ci.log"
    log.write_text("make: done\nci: wall time 1834 s, 5321 core-seconds (88.7 core-minutes)\n")
    assert report.ci_figures(log) == (1834, 5321)


@pytest.mark.parametrize("text", ["", "ci: wall time s, core-seconds\n", "ci: wall time 12 s\n"])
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
    log.write_text("release: start age 16 cells clkinv_8 at 03:20:00\n"
                   "Command terminated by signal 15\n"
                   "release: time age 16 cells clkinv_8 a2bb2o_1: 1200.5 s wall, 8000.25 s user, 100.75 s system\n"
                   "release: time age 0.5 cells clkinv_8: 300 s wall, 2000 s user, 10 s system\n"
                   "Command exited with non-zero status 2\n"
                   "release: time age 4 cells clkinv_8: 30 s wall, 200 s user, 1 s system\n")
    steps = report.release_steps(log)
    assert steps == [(16.0, ["clkinv_8", "a2bb2o_1"], 1200.5, 8101.0, "stopped"), (0.5, ["clkinv_8"], 300.0, 2010.0, "finished"),
                     (4.0, ["clkinv_8"], 30.0, 201.0, "failed")]


@pytest.mark.parametrize("text", ["", "release: start age 4 cells clkinv_8\n",
                                  "release: time age 4 cells clkinv_8: 12 s wall\n"])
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


@pytest.mark.parametrize("instance, gap", [(99, 0), (96, -3), (97, 0), (100, 0), (101, None), (-1, None)])
def test_far_from_quantile_past_2_ranks(instance, gap):
    row = {"group": "Y rise", "instance_rank_on_grid": instance, "target_rank": 99}
    if gap is None:
        with pytest.raises(report.ReportError):
            report.far_from_quantile(row, 100)
    else:
        assert report.far_from_quantile(row, 100) == gap


def test_far_from_quantile_above():
    assert report.far_from_quantile({"group": "Y fall", "instance_rank_on_grid": 4, "target_rank": 1}, 100) == 3


def test_fresh_transients_missing_result_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.fresh_transients(tmp_path, "sky130_fd_sc_hd__clkinv_8")
