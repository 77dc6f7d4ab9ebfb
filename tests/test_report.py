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
