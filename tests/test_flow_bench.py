import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def slack_report(folder, name, corner, setup, hold, power=0.5):
    path = folder / name
    path.write_text(f"corner {corner}\nsetup_slack_ps {setup}\nhold_slack_ps {hold}\npower_mw {power}\n")
    return flow.read_slack(path)


def route_metrics(errors):
    return {"detailedroute__route__drc_errors": errors}


def test_slacks_in_ns_and_worst_of_both_tops_in_either_order(tmp_path):
    rx = ({"slow": slack_report(tmp_path, "rx_slow", "slow", 120.0, 8.0),
           "fast": slack_report(tmp_path, "rx_fast", "fast", 300.0, -4.0)}, route_metrics(0))
    tx = ({"slow": slack_report(tmp_path, "tx_slow", "slow", -35.0, 16.0),
           "fast": slack_report(tmp_path, "tx_fast", "fast", 240.0, 2.0)}, route_metrics(3))
    for order in ([("arcplate_rx", rx), ("arcplate_tx", tx)], [("arcplate_tx", tx), ("arcplate_rx", rx)]):
        found = flow.figures(dict(order))
        assert found["setup_slack_slow_ns"] == pytest.approx(-0.035)
        assert found["hold_slack_slow_ns"] == pytest.approx(0.008)
        assert found["setup_slack_fast_ns"] == pytest.approx(0.240)
        assert found["hold_slack_fast_ns"] == pytest.approx(-0.004)
        assert found["route_violations"] == 3


def test_a_report_of_the_wrong_corner_fails(tmp_path):
    swapped = ({"slow": slack_report(tmp_path, "slow", "fast", 10.0, 10.0),
                "fast": slack_report(tmp_path, "fast", "fast", 10.0, 10.0)}, route_metrics(0))
    with pytest.raises(FlowError, match="slow"):
        flow.figures({"arcplate_rx": swapped})


def test_sizes_take_power_per_corner(tmp_path):
    slacks = {"slow": slack_report(tmp_path, "slow", "slow", 1, 1, power=0.628),
              "fast": slack_report(tmp_path, "fast", "fast", 1, 1, power=0.974)}
    final = {"finish__design__instance__count__stdcell": 4223, "finish__design__instance__area__stdcell": 505.0}
    found = flow.sizes("arcplate_tx", final, slacks)
    assert found == {"cells": 4223, "area_um2": pytest.approx(505.0),
                     "power_mw_slow": pytest.approx(0.628), "power_mw_fast": pytest.approx(0.974)}
    with pytest.raises(FlowError, match="count__stdcell"):
        flow.sizes("arcplate_tx", {"finish__design__instance__area__stdcell": 505.0}, slacks)


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nsetup_slack_ps 12.0\n",
    "corner slow\nsetup_slack_ps 12.0\nhold_slack_ps N/A\npower_mw 0.5\n",
    "corner slow\nsetup_slack_ps 12.0\nhold_slack_ps nan\npower_mw 0.5\n",
    "corner slow\nsetup_slack_ps 12.0\nhold_slack_ps 3.0\npower_mw 0.5\nworst slack -3\n",
    "corner slow\nsetup_slack_ps 12.0\nsetup_slack_ps 9.0\nhold_slack_ps 3.0\npower_mw 0.5\n",
])
def test_garbled_slack_report_fails(tmp_path, text):
    path = tmp_path / "report.rpt"
    path.write_text(text)
    with pytest.raises(FlowError):
        flow.read_slack(path)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="no slack report"):
        flow.read_slack(tmp_path / "6_slack_slow.rpt")
    with pytest.raises(FlowError, match="no flow report"):
        flow.read_metrics(tmp_path / "5_2_route.json")
    with pytest.raises(FlowError, match="drc_errors"):
        slacks = {"slow": slack_report(tmp_path, "slow", "slow", 1, 1),
                  "fast": slack_report(tmp_path, "fast", "fast", 1, 1)}
        flow.figures({"arcplate_rx": (slacks, {})})
    with pytest.raises(FlowError):
        flow.figures({})


def test_metrics_files(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError, match="not JSON"):
        flow.read_metrics(garbled)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(FlowError):
        flow.read_metrics(listed)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(route_metrics(0)))
    assert flow.read_metrics(good) == route_metrics(0)
    with pytest.raises(FlowError):
        flow.number({"detailedroute__route__drc_errors": "none"}, "detailedroute__route__drc_errors", "rx")
