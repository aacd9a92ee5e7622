# Results of the sequencer bench and reset test

import json
import re
import xml.etree.ElementTree as ElementTree

BENCH_TESTS = ("reset_and_rotations", "range_at_every_phase", "range_restarts", "reset_while_running",
               "slot_upset", "enable_mid_slot", "alarm_filter", "alarm_during_range_change")


class ResultError(Exception):
    pass


def read_records(text):
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, checks, failures = record["test"], record["checks"], record["failures"]
        except (ValueError, KeyError, TypeError) as error:
            raise ResultError(f"record line {number} is not a bench record: {error}")
        if not (isinstance(checks, int) and isinstance(failures, int)) or checks <= 0 or failures < 0:
            raise ResultError(f"record line {number} has a bad count: {line.strip()}")
        if name in records:
            raise ResultError(f"test {name} is recorded twice")
        records[name] = (checks, failures)
    return records


def read_outcomes(xml_text):
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise ResultError(f"cocotb results are not XML: {error}")
    outcomes = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcomes[case.get("name")] = "skipped" if skipped else "failed" if failed else "passed"
    return outcomes


def bench_failures(records_text, xml_text, tests=BENCH_TESTS):
    """Total failures of the bench; a test that crashed, was skipped or left no record is an error."""
    records = read_records(records_text)
    outcomes = read_outcomes(xml_text)
    total = 0
    for name in tests:
        if name not in outcomes:
            raise ResultError(f"test {name} did not run")
        if outcomes[name] == "skipped":
            raise ResultError(f"test {name} was skipped")
        if name not in records:
            raise ResultError(f"test {name} stopped before its count")
        checks, failures = records[name]
        if outcomes[name] == "failed" and failures == 0:
            raise ResultError(f"test {name} failed with no counted failure, so it crashed")
        if outcomes[name] == "passed" and failures != 0:
            raise ResultError(f"test {name} passed with {failures} failures")
        total += failures
    return total


def reset_unknowns(log_text):
    """Unknown outputs counted by the reset test; the log must show checked edges."""
    counts = re.findall(r"^unknown_outputs = (\d+)\s*$", log_text, re.MULTILINE)
    edges = re.findall(r"^reset test: (\d+) edges checked after release\s*$", log_text, re.MULTILINE)
    if len(counts) != 1 or len(edges) != 1:
        raise ResultError("reset test log lacks exactly one count and one edge total")
    if int(edges[0]) == 0:
        raise ResultError("reset test checked no edge")
    return int(counts[0])
