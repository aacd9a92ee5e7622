"""Tests of the figures read from the flow's reports"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
from flow_reports import ReportError, check_timing_setup, route_violations, slacks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "flow_report.json").read_text()
ROUTE = (CASES / "flow_route.json").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def edited(text, **changes):
    metrics = json.loads(text)
    for key, value in changes.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    return json.dumps(metrics)


def test_slacks_known_answer():
    assert slacks(REPORT) == (pytest.approx(1196.36), pytest.approx(0.0838425))


def test_slacks_are_not_swapped():
    setup, hold = slacks(edited(REPORT, finish__timing__setup__ws=0.5, finish__timing__hold__ws=-0.2))
    assert (setup, hold) == (0.5, -0.2)
    setup, hold = slacks(edited(REPORT, finish__timing__setup__ws=-0.2, finish__timing__hold__ws=0.5))
    assert (setup, hold) == (-0.2, 0.5)


def test_missing_or_garbled_slack_fails():
    for changes in ({"finish__timing__hold__ws": None}, {"finish__timing__setup__ws": None},
                    {"finish__timing__hold__ws": "0.08"}, {"finish__timing__setup__ws": 1e30}):
        with pytest.raises(ReportError):
            slacks(edited(REPORT, **changes))
    with pytest.raises(ReportError):
        slacks(REPORT[:60])
    with pytest.raises(ReportError):
        slacks("[]")


def test_route_violations_known_answer():
    assert route_violations(ROUTE, DRC) == 2


def test_clean_route_counts_zero():
    assert route_violations(edited(ROUTE, detailedroute__route__drc_errors=0), "") == 0


def test_route_metric_and_report_must_agree():
    with pytest.raises(ReportError):
        route_violations(edited(ROUTE, detailedroute__route__drc_errors=0), DRC)
    with pytest.raises(ReportError):
        route_violations(ROUTE, "")


def test_missing_or_garbled_route_fails():
    with pytest.raises(ReportError):
        route_violations(edited(ROUTE, detailedroute__route__drc_errors=None), DRC)
    with pytest.raises(ReportError):
        route_violations(edited(ROUTE, detailedroute__route__drc_errors=1.5), DRC)
    with pytest.raises(ReportError):
        route_violations("", DRC)


def test_timing_setup_of_the_final_report():
    log = (CASES / "flow_report.log").read_text()
    sdc = (CASES / "flow_final.sdc").read_text()
    check_timing_setup(log, sdc)
    with pytest.raises(ReportError, match="fast"):
        check_timing_setup(log.replace("-corner fast", "-corner typical"), sdc)
    with pytest.raises(ReportError, match="slow"):
        check_timing_setup("\n".join(line for line in log.splitlines() if "slow" not in line), sdc)
    with pytest.raises(ReportError, match="slow_cold"):
        check_timing_setup("\n".join(line for line in log.splitlines() if "slow_cold" not in line), sdc)
    with pytest.raises(ReportError):
        check_timing_setup(log, sdc.replace("-late 1.0500", "-late 1.0250"))
    with pytest.raises(ReportError):
        check_timing_setup(log, sdc.replace("-early 0.9500", "-early 1.0000"))
    with pytest.raises(ReportError):
        check_timing_setup(log, "")
