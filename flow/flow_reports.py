# Figures from the OpenROAD flow's reports

import json
import math
import re

CORNERS = ("slow", "slow_cold", "fast")
DERATE = 0.05

SETUP_METRIC = "finish__timing__setup__ws"
HOLD_METRIC = "finish__timing__hold__ws"
ROUTE_METRIC = "detailedroute__route__drc_errors"

# Slack beyond this means the flow found no constrained path.
LARGEST_SLACK_NS = 1.0e6


class ReportError(Exception):
    pass


def read_metrics(text, name):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"{name} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{name} holds no metrics")
    return metrics


def number(metrics, key, name):
    if key not in metrics:
        raise ReportError(f"{name} lacks {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{name} gives {key} as {value!r}")
    if not math.isfinite(value):
        raise ReportError(f"{name} gives {key} as {value}")
    return value


def slacks(report_text, name="6_report.json"):
    """Worst setup and hold slack in ns over the flow's corners."""
    metrics = read_metrics(report_text, name)
    setup = number(metrics, SETUP_METRIC, name)
    hold = number(metrics, HOLD_METRIC, name)
    for value in (setup, hold):
        if abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{name} gives a slack of {value}, so no path was timed")
    return setup, hold


def route_violations(route_text, drc_text, name="5_2_route.json"):
    """Violations left by the detailed router; its metric and its marker report must agree."""
    metrics = read_metrics(route_text, name)
    count = number(metrics, ROUTE_METRIC, name)
    if count != int(count) or count < 0:
        raise ReportError(f"{name} gives {ROUTE_METRIC} as {count}")
    markers = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    if markers != count:
        raise ReportError(f"the router counts {int(count)} violations and its report lists {markers}")
    return int(count)


def check_timing_setup(report_log, final_sdc):
    """The final timing read every corner's Liberty and kept a derate of at least 5 % each way."""
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib\s*$", report_log, re.MULTILINE):
            raise ReportError(f"the final report read no Liberty at the {corner} corner")
    derates = {}
    for sense, value in re.findall(r"^set_timing_derate -(early|late) ([0-9.]+)\s*$", final_sdc, re.MULTILINE):
        derates[sense] = float(value)
    if derates.get("early", 1.0) > 1.0 - DERATE + 1e-9 or derates.get("late", 1.0) < 1.0 + DERATE - 1e-9:
        raise ReportError(f"the final SDC derates by {derates}, less than {DERATE:.0%} each way")
