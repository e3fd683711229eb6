# ----------------------------------------------------------------------
# test_flow.py  slack, derate and violation reading of the flow bench
# ----------------------------------------------------------------------
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def slack_log(values):
    lines = ["Report metrics stage 6, finish..."]
    for (corner, check), value in values.items():
        lines.append(f"lane_test slack {corner} {check} {value:.4f}")
    lines.append("Elapsed time: 0:05.12")
    return "\n".join(lines) + "\n"


SLACKS = {("slow", "setup"): 1.0675, ("slow", "hold"): 0.2698,
          ("fast", "setup"): 1.0296, ("fast", "hold"): 0.1142}

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 20 violations.
[INFO DRT-0199]   Number of violations = 42.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net12 net13
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
"""


# ----------------------------------------------------------------------
# Corner slacks
# ----------------------------------------------------------------------
def test_corner_slacks_known_values():
    slacks = flow.corner_slacks(slack_log(SLACKS))
    assert slacks == SLACKS
    assert flow.worst(slacks, "setup") == pytest.approx(1.0296)
    assert flow.worst(slacks, "hold") == pytest.approx(0.1142)


@pytest.mark.parametrize("slow, fast", [(0.30, -0.12), (-0.12, 0.30)])
def test_worst_is_taken_in_both_orders(slow, fast):
    values = dict(SLACKS)
    values["slow", "hold"], values["fast", "hold"] = slow, fast
    assert flow.worst(flow.corner_slacks(slack_log(values)), "hold") == pytest.approx(-0.12)


def test_missing_corner_fails():
    values = {key: value for key, value in SLACKS.items() if key != ("fast", "hold")}
    with pytest.raises(FlowError, match="hold at fast"):
        flow.corner_slacks(slack_log(values))


def test_garbled_slack_fails():
    text = slack_log(SLACKS).replace("slow setup 1.0675", "slow setup INF")
    with pytest.raises(FlowError, match="not a number"):
        flow.corner_slacks(text)


def test_unknown_corner_fails():
    text = slack_log(SLACKS) + "lane_test slack typ setup 1.2\n"
    with pytest.raises(FlowError, match="unexpected"):
        flow.corner_slacks(text)


def test_repeated_slack_fails():
    text = slack_log(SLACKS) + "lane_test slack slow hold 0.3\n"
    with pytest.raises(FlowError, match="twice"):
        flow.corner_slacks(text)


# ----------------------------------------------------------------------
# Finish metrics
# ----------------------------------------------------------------------
def test_metrics_worst_slack():
    text = json.dumps({"finish__timing__setup__ws": 1.02963, "finish__timing__hold__ws": 0.114167})
    assert flow.report_worst(text) == {"setup": pytest.approx(1.02963), "hold": pytest.approx(0.114167)}


def test_metrics_without_hold_fail():
    with pytest.raises(FlowError, match="hold"):
        flow.report_worst(json.dumps({"finish__timing__setup__ws": 1.0}))


def test_metrics_not_json_fail():
    with pytest.raises(FlowError, match="not JSON"):
        flow.report_worst('{"finish__timing__setup__ws": 1.0')


# ----------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------
def test_last_iteration_counts():
    assert flow.route_violations(ROUTE_LOG, "") == 0


def test_violations_listed_in_report():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.route_violations(log, DRC_ENTRY * 2) == 2


def test_report_disagreeing_with_log_fails():
    with pytest.raises(FlowError, match="lists 1"):
        flow.route_violations(ROUTE_LOG, DRC_ENTRY)


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="completed"):
        flow.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "")


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------
SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def test_derates_present():
    flow.check_derates(SDC)


def test_missing_late_derate_fails():
    with pytest.raises(FlowError, match="-late"):
        flow.check_derates(SDC.splitlines()[0])


def test_wrong_derate_fails():
    with pytest.raises(FlowError, match="1.1"):
        flow.check_derates(SDC.replace("1.0500", "1.1000"))


def test_constraints_carry_the_derates():
    flow.check_derates((ROOT / "flow" / "lane_test.sdc").read_text())
