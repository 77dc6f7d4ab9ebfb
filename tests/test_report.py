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
