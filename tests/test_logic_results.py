"""Tests of the sequencer bench's results"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
from logic_results import ResultError, bench_failures, reset_unknowns  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RECORDS = (CASES / "logic_records.jsonl").read_text()
RESULTS = (CASES / "logic_results.xml").read_text()
RESET_LOG = (CASES / "logic_reset.log").read_text()


def test_bench_failures_known_answer():
    assert bench_failures(RECORDS, RESULTS) == 72 + 17


def test_bench_failures_in_either_order():
    lines = RECORDS.splitlines()
    assert bench_failures("\n".join(reversed(lines)), RESULTS) == 89


def test_clean_bench_counts_zero():
    records = RECORDS.replace('"failures": 72', '"failures": 0').replace('"failures": 17', '"failures": 0')
    results = RESULTS.replace('<failure message="72 failures" type="AssertionError">AssertionError: 72 failures'
                              '</failure>', "")
    results = results.replace('<failure message="17 failures" type="AssertionError">AssertionError: 17 failures'
                              '</failure>', "")
    assert bench_failures(records, results) == 0


def test_crashed_test_fails():
    # a test that failed but counted no failure stopped on an exception
    records = RECORDS.replace('"failures": 72', '"failures": 0')
    with pytest.raises(ResultError, match="crashed"):
        bench_failures(records, RESULTS)


def test_missing_record_fails():
    records = "\n".join(line for line in RECORDS.splitlines() if "range_restarts" not in line)
    with pytest.raises(ResultError, match="range_restarts"):
        bench_failures(records, RESULTS)


def test_missing_test_fails():
    results = RESULTS.replace('name="reset_while_running"', 'name="another_test"')
    with pytest.raises(ResultError, match="did not run"):
        bench_failures(RECORDS, results)


def test_garbled_inputs_fail():
    with pytest.raises(ResultError):
        bench_failures(RECORDS.replace('"checks": 110', '"checks": "110"'), RESULTS)
    with pytest.raises(ResultError):
        bench_failures(RECORDS[:40], RESULTS)
    with pytest.raises(ResultError):
        bench_failures(RECORDS, RESULTS[:200])
    with pytest.raises(ResultError):
        bench_failures("", RESULTS)


def test_reset_known_answer():
    assert reset_unknowns(RESET_LOG) == 3


def test_reset_log_without_count_or_edges_fails():
    with pytest.raises(ResultError):
        reset_unknowns(RESET_LOG.replace("unknown_outputs = 3", "unknown_outputs = x"))
    with pytest.raises(ResultError):
        reset_unknowns(RESET_LOG.replace("192 edges", "0 edges"))
    with pytest.raises(ResultError):
        reset_unknowns(RESET_LOG + "unknown_outputs = 0\n")
    with pytest.raises(ResultError):
        reset_unknowns("")
