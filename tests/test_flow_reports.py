import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "flow"))

import reports  # noqa: E402

CASES = ROOT / "tests" / "cases"
SESSION = (CASES / "flow_timing_slow.log").read_text()


def without(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


def test_route_violations_known_answer():
    assert reports.route_violations((CASES / "flow_route_metrics.json").read_text()) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__wirelength\": 10}",
    "{\"detailedroute__route__drc_errors\": \"none\"}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 0.5}",
    "[0]",
])
def test_route_violations_garbled(text):
    with pytest.raises(reports.ReportError):
        reports.route_violations(text)


def test_worst_slack_known_answer():
    assert reports.worst_slack_ns(SESSION, "max") == pytest.approx(0.03725)
    assert reports.worst_slack_ns(SESSION, "min") == pytest.approx(-0.0125)


def test_worst_slack_in_ns_session():
    text = SESSION.replace(" time 1ps", " time 1ns").replace("37.2500", "0.0372")
    assert reports.worst_slack_ns(text, "max") == pytest.approx(0.0372)


@pytest.mark.parametrize("text", [
    without(SESSION, "worst slack max"),
    without(SESSION, " time"),
    SESSION.replace("37.2500", "INF"),
    SESSION.replace("37.2500", "thirty"),
    SESSION + "worst slack max 1.0\n",
])
def test_worst_slack_garbled(text):
    with pytest.raises(reports.ReportError):
        reports.worst_slack_ns(text, "max")


def test_derate_known_answer():
    assert reports.derate_pct(SESSION) == pytest.approx(5.0)


def test_derate_on_cells_only():
    text = SESSION.replace("derate late net 31.5 30", "derate late net 30 30")
    assert reports.derate_pct(text) == pytest.approx(0.0)


def test_derate_the_wrong_way():
    text = SESSION.replace("derate early cell 190 200", "derate early cell 210 200")
    assert reports.derate_pct(text) == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    without(SESSION, "derate early net"),
    SESSION.replace("derate late net 31.5 30", "derate late net 0 0"),
    SESSION.replace("derate late cell 420 400", "derate late cell 420 nan"),
    SESSION + "derate late cell 420 400\n",
    "",
])
def test_derate_garbled(text):
    with pytest.raises(reports.ReportError):
        reports.derate_pct(text)


PLACED = (CASES / "place_timing_slow.log").read_text()


def test_placed_session_known_answer():
    assert reports.worst_slack_ns(PLACED, "max") == pytest.approx(0.1009675)
    assert reports.worst_slack_ns(PLACED, "min") == pytest.approx(-0.0030412)
    assert reports.derate_pct(PLACED) == pytest.approx(5.0)


def test_placed_session_nets_without_derate():
    text = PLACED.replace("derate late net 272.906291 259.90996", "derate late net 259.90996 259.90996")
    text = text.replace("derate early net 157.098132 165.366558", "derate early net 165.366558 165.366558")
    assert reports.derate_pct(text) == pytest.approx(0.0)


@pytest.mark.parametrize("text", [
    without(PLACED, "derate late net"),
    PLACED.replace("derate early net 157.098132 165.366558", "derate early net 157.098132"),
    PLACED.split("derate late cell")[0],
])
def test_placed_session_garbled(text):
    with pytest.raises(reports.ReportError):
        reports.derate_pct(text)
