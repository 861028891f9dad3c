import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

NAMES = ["setup_slack_ns", "hold_slack_ns"]

DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 81.12, 40.2 ) - ( 81.34, 40.5 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 12.0, 18.9 ) - ( 12.2, 19.1 ) on Layer Metal3
"""


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def test_route_violations_count_each_entry():
    assert flow.route_violations(DRC_REPORT, route_log(311, 2)) == 2
    assert flow.route_violations("", route_log(1130, 0)) == 0


def test_route_log_count_wins_over_an_unread_report():
    # a report whose entries no longer match must not pass as clean
    assert flow.route_violations("Short at (81.12, 40.2) Metal2\n", route_log(40, 3)) == 3


def test_route_violations_need_the_log_count():
    with pytest.raises(FlowError):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_figures_read_numbers_in_any_order():
    text = "report lines\nFIGURE hold_slack_ns 0.1136\nFIGURE setup_slack_ns -1.25\n"
    assert flow.figures(text, NAMES) == {"setup_slack_ns": -1.25, "hold_slack_ns": 0.1136}


@pytest.mark.parametrize("text", [
    "FIGURE setup_slack_ns 8.5\n",
    "FIGURE setup_slack_ns 8.5\nFIGURE hold_slack_ns INF\n",
    "FIGURE setup_slack_ns 8.5\nFIGURE hold_slack_ns nan\n",
    "FIGURE setup_slack_ns 8.5\nFIGURE hold_slack_ns 0.1ns\n",
    # OpenSTA's slack where nothing is timed
    "FIGURE setup_slack_ns 1.0000000433293989e+39\nFIGURE hold_slack_ns 0.2\n",
    "",
])
def test_figures_missing_garbled_or_untimed_fail(text):
    with pytest.raises(FlowError):
        flow.figures(text, NAMES)


@pytest.mark.parametrize("slow, fast, expected", [(-0.3, 0.2, -0.3), (0.4, -0.05, -0.05)])
def test_worst_takes_the_lower_corner_in_both_orders(slow, fast, expected):
    per_corner = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast}}
    assert flow.worst(per_corner, "hold_slack_ns") == expected


def test_spef_scaled_by_its_unit_line():
    text = "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*D_NET net1 0.0123\n"
    scaled = flow.scaled_spef(text, 1.12)
    assert "*C_UNIT 1.12 PF\n" in scaled and "*R_UNIT 1 OHM" in scaled and "0.0123" in scaled
    with pytest.raises(FlowError):
        flow.scaled_spef("*C_UNIT 1 FF\n*D_NET net1 12.3\n", 1.12)


def test_slow_corner_has_more_capacitance_than_fast():
    (slow_lib, slow_scale), (fast_lib, fast_scale) = flow.CORNERS["slow"], flow.CORNERS["fast"]
    assert "slow" in slow_lib and "fast" in fast_lib
    assert slow_scale == pytest.approx(1.12) and fast_scale == pytest.approx(0.88)
    assert flow.DERATE_LATE == pytest.approx(1.05) and flow.DERATE_EARLY == pytest.approx(0.95)


def test_design_size_from_final_metrics():
    text = json.dumps({"finish__design__instance__count": 23528, "finish__design__instance__count__stdcell": 3799,
                       "finish__design__core__area": 121688.2})
    assert flow.design_size(text) == (3799, 121688.2)


@pytest.mark.parametrize("text", [
    json.dumps({"finish__design__core__area": 121688.2}),
    json.dumps({"finish__design__instance__count__stdcell": 0, "finish__design__core__area": 121688.2}),
    json.dumps({"finish__design__instance__count__stdcell": "3799", "finish__design__core__area": 121688.2}),
    '{"finish__design__instance__count__stdcell": 3799, ',
])
def test_design_size_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.design_size(text)
