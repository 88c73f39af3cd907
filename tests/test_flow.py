from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return flow.read_report(CASES / name)


# Routing DRC

def test_drc_report_count():
    assert flow.count_drc_violations(case("drc_three.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow.count_drc_violations(case("drc_clean.rpt")) == 0


def test_cut_drc_report_raises():
    with pytest.raises(flow.FlowError):
        flow.count_drc_violations(case("drc_cut.rpt"))


def test_drc_report_of_other_text_raises():
    with pytest.raises(flow.FlowError):
        flow.count_drc_violations("Elapsed time: 0:18.20\n")


def test_route_log_gives_last_counts():
    log = case("route.log")
    assert flow.route_violations(log) == 3
    assert flow.antenna_violations(log) == 1


def test_route_log_without_counts_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("")


# Timing

def test_worst_slacks():
    assert flow.worst_slacks(case("timing_slow.log")) == {"max": 0.7392, "min": 0.2853}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_either_order(order):
    by_corner = {corner: flow.worst_slacks(case(f"timing_{corner}.log")) for corner in order}
    assert flow.worst_over_corners(by_corner, "max") == 0.7392
    assert flow.worst_over_corners(by_corner, "min") == 0.0915


def test_negative_slack_is_worst():
    by_corner = {"slow": {"max": -0.2, "min": 0.3}, "fast": {"max": 1.5, "min": -0.01}}
    assert flow.worst_over_corners(by_corner, "max") == -0.2
    assert flow.worst_over_corners(by_corner, "min") == -0.01


@pytest.mark.parametrize("name", ["timing_cut.log", "timing_unconstrained.log"])
def test_bad_timing_report_raises(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case(name))


def test_repeated_slack_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")


def test_missing_report_raises():
    with pytest.raises(flow.FlowError):
        flow.read_report(CASES / "absent.rpt")


def test_no_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({}, "max")
