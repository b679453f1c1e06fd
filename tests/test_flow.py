# ---------------------------------------------------------------------------
# test_flow.py  Figures read from the OpenROAD flow
# ---------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# slack report
def report(setup="-38.6147", hold="0.0312"):
    return ("Startpoint: tdc[9]\n"
            f"setup_slack_ns = {setup}\n"
            f"hold_slack_ns = {hold}\n")


def test_slack_keeps_sign_and_kind():
    slack = flow.parse_slack(report(), "slow")
    assert slack == {"setup": -38.6147, "hold": 0.0312}
    slack = flow.parse_slack(report(setup="0.0312", hold="-38.6147"), "fast")
    assert slack == {"setup": 0.0312, "hold": -38.6147}


def test_slack_missing_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("setup_slack_ns = 1.0\n", "slow")


def test_slack_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(report() + "hold_slack_ns = 0.5\n", "slow")


def test_slack_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(report(setup="-3.1ns"), "slow")


def test_slack_of_no_path_fails():
    # OpenSTA gives a huge slack when no path is constrained
    with pytest.raises(flow.FlowError):
        flow.parse_slack(report(hold="1e+30"), "fast")


# route metrics
def write_route(folder, values):
    (folder / "5_2_route.json").write_text(json.dumps(values))


def test_metric_known_counts(tmp_path):
    write_route(tmp_path, {"detailedroute__route__drc_errors": 3,
                           "detailedroute__antenna__violating__nets": 0})
    assert flow.metric(tmp_path, "route_violations") == 3
    assert flow.metric(tmp_path, "antenna_violations") == 0


def test_metric_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path, "route_violations")


def test_metric_missing_key_fails(tmp_path):
    write_route(tmp_path, {"detailedroute__route__drc_errors": 0})
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path, "antenna_violations")


def test_metric_not_a_count_fails(tmp_path):
    for value in ("ERR", -1, None, True):
        write_route(tmp_path, {"detailedroute__route__drc_errors": value})
        with pytest.raises(flow.FlowError):
            flow.metric(tmp_path, "route_violations")


def test_metric_garbled_file_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text("{detailedroute")
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path, "route_violations")
