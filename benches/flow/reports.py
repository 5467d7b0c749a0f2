"""Readers for the flow's reports and the corner timing sessions."""

import json
import math
import re


class ReportError(Exception):
    pass


TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def route_violations(metrics_text):
    """Violations left by detailed routing, from the route stage's metrics JSON."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON ({error})") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"route metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"route metrics give {key} = {value!r}")
    return value


def time_scale(session_text):
    """Nanoseconds in one of the session's time units, from report_units."""
    found = re.findall(r"^\s*time\s+1(fs|ps|ns|us)\s*$", session_text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one time unit in the session, found {len(found)}")
    return TIME_UNITS[found[0]]


def worst_slack_ns(session_text, side):
    """Worst slack in ns, side max (setup) or min (hold), from report_worst_slack."""
    if side not in ("max", "min"):
        raise ValueError(side)
    found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", session_text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one worst {side} slack, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"worst {side} slack is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"worst {side} slack is {found[0]}")
    return value * time_scale(session_text)


def derate_pct(session_text):
    """Smallest derate in percent, early or late, on cells or nets.

    Each line gives the summed delays of a set of paths with the session's
    derate and again under unit derates. Their ratio is the factor applied.
    """
    pattern = r"^derate (early|late) (cell|net) (\S+) (\S+)\s*$"
    ratios = {}
    for sense, kind, derated, plain in re.findall(pattern, session_text, re.MULTILINE):
        try:
            derated, plain = float(derated), float(plain)
        except ValueError:
            raise ReportError(f"derate line for {sense} {kind} is not numeric") from None
        if not (math.isfinite(derated) and math.isfinite(plain)) or plain <= 0:
            raise ReportError(f"{sense} {kind} path delay {plain} can't show a derate")
        if (sense, kind) in ratios:
            raise ReportError(f"two derate lines for {sense} {kind}")
        ratios[sense, kind] = derated / plain
    missing = [f"{sense} {kind}" for sense in ("early", "late") for kind in ("cell", "net")
               if (sense, kind) not in ratios]
    if missing:
        raise ReportError(f"no derate read back for {', '.join(missing)}")

    # Late must lengthen and early shorten, or the derate is counted as none
    # The timer keeps delays in single precision, so the figure is rounded to 0.01%.
    applied = []
    for (sense, kind), ratio in ratios.items():
        applied.append(max(0.0, (ratio - 1.0) if sense == "late" else (1.0 - ratio)) * 100.0)
    return round(min(applied), 2)
