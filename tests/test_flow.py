import pathlib
import re

import pytest

from bench import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_slack_of_a_real_timing_log():
    values = flow.timing(text("flow_timing_slow.log"))
    assert values["setup_ns"] == pytest.approx(0.17201)
    assert values["hold_ns"] == pytest.approx(0.05314)
    assert values["clocks_ns"] == pytest.approx({"ref_clk": 2.5, "fb_clk": 1.111})
    assert values["cells"] == 3918
    assert values["die_um"] == pytest.approx((33.876, 33.876))


def test_negative_slack_of_a_real_timing_log():
    values = flow.timing(text("flow_timing_hold_miss.log"))
    assert values["hold_ns"] == pytest.approx(-0.0853)
    assert values["setup_ns"] == pytest.approx(0.17319)


def test_slack_in_ns_units():
    log = text("flow_timing_slow.log").replace(" time 1ps", " time 1ns")
    assert flow.timing(log)["setup_ns"] == pytest.approx(172.01)


def test_timing_log_without_its_end_fails():
    log = text("flow_timing_slow.log").replace(flow.END_OF_TIMING, "")
    with pytest.raises(flow.FlowError, match="before its end"):
        flow.timing(log)


def test_timing_log_without_slack_fails():
    log = re.sub(r"^worst slack min .*$", "", text("flow_timing_slow.log"), flags=re.MULTILINE)
    with pytest.raises(flow.FlowError, match="no worst min slack"):
        flow.timing(log)


def test_infinite_slack_fails():
    log = re.sub(r"^worst slack max .*$", "worst slack max INF", text("flow_timing_slow.log"), flags=re.MULTILINE)
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.timing(log)


def test_timing_log_without_unit_fails():
    log = text("flow_timing_slow.log").replace(" time 1ps", "")
    with pytest.raises(flow.FlowError, match="no time unit"):
        flow.timing(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="was not written"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_violations_of_a_real_route_log():
    assert flow.route_violations(text("flow_route.log"), "") == 0
    assert flow.antenna_violations(text("flow_route.log")) == (0, 0)


def test_last_violation_count_is_taken():
    log = text("flow_route.log")
    last = log.rindex("Number of violations = 0.")
    log = log[:last] + "Number of violations = 3." + log[last + len("Number of violations = 0."):]
    assert flow.route_violations(log, "violation type: Short\n") == 3


def test_route_log_with_no_violation_count_fails():
    log = re.sub(r"^\[INFO DRT-0199\].*$", "", text("flow_route.log"), flags=re.MULTILINE)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, "")


def test_route_log_cut_short_fails():
    log = text("flow_route.log")
    log = log[:log.index("[INFO DRT-0195] Start 4th guides tiles iteration.")]
    with pytest.raises(flow.FlowError, match="routing completed"):
        flow.route_violations(log, "")


def test_report_that_disagrees_with_the_count_fails():
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.route_violations(text("flow_route.log"), "violation type: Short\n")


def test_route_log_with_no_antenna_check_fails():
    log = re.sub(r"^\[INFO ANT-000[12]\].*$", "", text("flow_route.log"), flags=re.MULTILINE)
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_violations(log)
