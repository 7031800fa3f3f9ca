from pathlib import Path

import pytest

from ramvsum.flow import parse_lyrdb, parse_route_drc, parse_sta, read_report, worse
from ramvsum.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# OpenSTA figures

def test_known_corner():
    figures = parse_sta(case("flow_sta_slow.txt"), "slow")
    assert figures["setup_slack_ns"] == pytest.approx(1.3223)
    assert figures["hold_slack_ns"] == pytest.approx(0.7224)
    assert figures["antenna_nets"] == 0
    assert figures["registers"] == 190


def test_negative_slack_stays_negative():
    figures = parse_sta(case("flow_sta_fast_negative.txt"), "fast")
    assert figures["setup_slack_ns"] == pytest.approx(-2.2050)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0512)
    assert figures["antenna_nets"] == 2


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    timed = {"slow": parse_sta(case("flow_sta_slow.txt"), "slow"),
             "fast": parse_sta(case("flow_sta_fast_negative.txt"), "fast")}
    result = worse({corner: timed[corner] for corner in order})
    assert result["setup_slack_ns"] == (pytest.approx(-2.2050), "fast")
    assert result["hold_slack_ns"] == (pytest.approx(-0.0512), "fast")


def test_worse_corner_takes_each_slack_from_its_own_corner():
    slow = parse_sta(case("flow_sta_slow.txt"), "slow")
    fast = dict(slow, setup_slack_ns=4.4, hold_slack_ns=0.18)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = worse(corners)
        assert result["setup_slack_ns"] == (pytest.approx(1.3223), "slow")
        assert result["hold_slack_ns"] == (pytest.approx(0.18), "fast")


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        worse({})


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("sta slow hold_slack_ns 0.7224\n", ""),
    lambda text: text.replace("setup_slack_ns 1.3223", "setup_slack_ns nan"),
    lambda text: text.replace("setup_slack_ns 1.3223", "setup_slack_ns 1.3e+30"),
    lambda text: text.replace("setup_slack_ns 1.3223", "setup_slack_ns 1.3223 ns"),
    lambda text: text.replace("hold_slack_ns 0.7224", "hold_slack_ns"),
    lambda text: text + "sta slow setup_slack_ns 2.0\n",
    lambda text: text + "sta slow max_slew 3\n",
    lambda text: text + "sta error: FLOW_ODB is unset or unreadable\n",
    lambda text: text.replace("sta slow", "sta fast"),
    lambda text: text.replace("clocked_registers 190", "clocked_registers 0"),
    lambda text: text.replace(" 190\n", " 12\n"),
    lambda text: text.replace("unannotated_drivers 0", "unannotated_drivers 631"),
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: text.replace("Found 0 net violations", "Found 4 net violations"),
    lambda text: text[:len(text) // 2],
    lambda text: "",
])
def test_bad_sta_log_fails(edit):
    with pytest.raises(MeasurementError):
        parse_sta(edit(case("flow_sta_slow.txt")), "slow")


# router report and its log

def test_router_report_counts_violations():
    assert parse_route_drc(case("flow_route_drc.rpt"), case("flow_route_log.txt")) == 2


def test_clean_router_report_is_empty():
    log = case("flow_route_log.txt").replace("Number of violations = 2.", "Number of violations = 0.")
    assert parse_route_drc("", log) == 0


@pytest.mark.parametrize("report, log", [
    ("", "flow_route_log.txt"),
    ("flow_route_drc.rpt", ""),
    ("flow_route_drc.rpt", "no count here\n"),
    ("flow_route_drc.rpt garbled", "flow_route_log.txt"),
    ("flow_route_drc.rpt no box", "flow_route_log.txt"),
])
def test_bad_router_report_fails(report, log):
    report_text = case(report.split()[0]) if report else ""
    if report.endswith("garbled"):
        report_text += "Error: Fail to open DRC report file\n"
    elif report.endswith("no box"):
        report_text = "".join(line for line in report_text.splitlines(True) if "bbox" not in line)
    log_text = case(log) if log.endswith(".txt") else log
    with pytest.raises(MeasurementError):
        parse_route_drc(report_text, log_text)


# KLayout DRC database

def test_clean_drc_database():
    assert parse_lyrdb(case("flow_drc_clean.lyrdb")) == 0


def test_drc_database_item_counts():
    assert parse_lyrdb(case("flow_drc_one.lyrdb")) == 1


@pytest.mark.parametrize("edit", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("<items>", "").replace("</items>", ""),
    lambda text: text.replace("report-database", "report"),
    lambda text: "DRC not supported on this platform\n",
    lambda text: "",
])
def test_bad_drc_database_fails(edit):
    with pytest.raises(MeasurementError):
        parse_lyrdb(edit(case("flow_drc_clean.lyrdb")))


def test_drc_database_without_rules_fails():
    text = case("flow_drc_clean.lyrdb")
    start = text.index(" <categories>") + len(" <categories>")
    stop = text.index("\n </categories>")
    with pytest.raises(MeasurementError):
        parse_lyrdb(text[:start] + text[stop:])


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_report(tmp_path / "5_route_drc.rpt")
