import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from runner import ResultError, case_results, reset_unknowns  # noqa: E402

NAMES = ("alpha", "beta", "gamma")


def results_xml(cases):
    rows = []
    for name, outcome in cases:
        body = {"pass": "", "fail": "<failure message='x'/>", "error": "<error message='x'/>",
                "skip": "<skipped/>"}[outcome]
        rows.append("<testcase name='%s' classname='ctrl_cases'>%s</testcase>" % (name, body))
    return "<testsuites><testsuite name='all'>%s</testsuite></testsuites>" % "".join(rows)


def test_counts_failed_cases():
    text = results_xml([("alpha", "pass"), ("beta", "fail"), ("gamma", "error")])
    results = case_results(text, NAMES)
    assert results == {"alpha": True, "beta": False, "gamma": False}


def test_skipped_case_is_not_a_pass():
    results = case_results(results_xml([("alpha", "pass"), ("beta", "skip"), ("gamma", "pass")]), NAMES)
    assert results["beta"] is False


def test_missing_case_fails():
    with pytest.raises(ResultError):
        case_results(results_xml([("alpha", "pass"), ("beta", "pass")]), NAMES)


def test_repeated_case_fails():
    with pytest.raises(ResultError):
        case_results(results_xml([("alpha", "pass"), ("alpha", "pass"), ("beta", "pass"), ("gamma", "pass")]), NAMES)


def test_garbled_results_fail():
    text = results_xml([("alpha", "pass"), ("beta", "pass"), ("gamma", "pass")])
    with pytest.raises(ResultError):
        case_results(text[: len(text) // 2], NAMES)


def test_reset_count_read():
    assert reset_unknowns("checks = 405\nunknown output bit 3\nreset_unknowns = 2\n", 405) == 2
    assert reset_unknowns("checks = 405\nreset_unknowns = 0\n", 405) == 0


def test_reset_run_cut_short_fails():
    with pytest.raises(ResultError):
        reset_unknowns("checks = 12\nreset_unknowns = 0\n", 405)
    with pytest.raises(ResultError):
        reset_unknowns("checks = 405\n", 405)
    with pytest.raises(ResultError):
        reset_unknowns("checks = 405\nreset_unknowns = x\n", 405)
