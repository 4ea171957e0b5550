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


def time_line(wall, user, system):
    return (f"Elapsed time: {wall}[h:]min:sec. CPU time: user {user} sys {system} (99%). "
            "Peak memory: 671508KB.\n")


def test_slacks_in_ns_from_their_own_corner(tmp_path):
    slacks = {"slow": slack_report(tmp_path, "slow", "slow", -35.0, 16.0),
              "fast": slack_report(tmp_path, "fast", "fast", 240.0, 2.0)}
    found = flow.figures(slacks, route_metrics(3))
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.035)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.016)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.240)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.002)
    assert found["route_violations"] == 3


def test_a_report_of_the_wrong_corner_fails(tmp_path):
    swapped = {"slow": slack_report(tmp_path, "slow", "fast", 10.0, 10.0),
               "fast": slack_report(tmp_path, "fast", "fast", 10.0, 10.0)}
    with pytest.raises(FlowError, match="slow"):
        flow.figures(swapped, route_metrics(0))
    with pytest.raises(FlowError, match="fast"):
        flow.figures({"slow": slack_report(tmp_path, "slow", "slow", 1, 1)}, route_metrics(0))


def test_sizes_take_power_per_corner(tmp_path):
    slacks = {"slow": slack_report(tmp_path, "slow", "slow", 1, 1, power=0.628),
              "fast": slack_report(tmp_path, "fast", "fast", 1, 1, power=0.974)}
    final = {"finish__design__instance__count__stdcell": 4223, "finish__design__instance__area__stdcell": 505.0}
    found = flow.sizes(final, slacks)
    assert found == {"cells": 4223, "area_um2": pytest.approx(505.0),
                     "power_mw_slow": pytest.approx(0.628), "power_mw_fast": pytest.approx(0.974)}
    with pytest.raises(FlowError, match="count__stdcell"):
        flow.sizes({"finish__design__instance__area__stdcell": 505.0}, slacks)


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
    slacks = {"slow": slack_report(tmp_path, "slow", "slow", 1, 1),
              "fast": slack_report(tmp_path, "fast", "fast", 1, 1)}
    with pytest.raises(FlowError, match="drc_errors"):
        flow.figures(slacks, {})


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


@pytest.mark.parametrize("wall, user, system, seconds, cpu", [
    ("0:02.12", "1.64", "0.22", 2.12, 1.86),
    ("3:15.23", "134.11", "2.96", 195.23, 137.07),
    ("1:02:03", "7000.5", "20.5", 3723.0, 7021.0),
])
def test_step_time_known_answers(tmp_path, wall, user, system, seconds, cpu):
    log = tmp_path / "4_1_cts.log"
    log.write_text("repair_timing\n" + time_line(wall, user, system))
    assert flow.step_time(log) == (pytest.approx(seconds), pytest.approx(cpu))


@pytest.mark.parametrize("text", [
    "no time here\n",
    time_line("0:02.12", "1.64", "0.22") * 2,
    "Elapsed time: 0:02.12[h:]min:sec. CPU time: user ? sys 0.22 (87%). Peak memory: 97688KB.\n",
    "Elapsed time: 2.12 seconds\n",
    "Command exited with non-zero status 1\nElapsed time: 0:02.12[h:]min:sec. CPU time: user 1.64\n",
])
def test_garbled_step_time_fails(tmp_path, text):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    with pytest.raises(FlowError):
        flow.step_time(log)


def write_stage_logs(folder, skip=()):
    times = {
        "1_1_yosys_canonicalize": ("0:02.00", "1.5", "0.5"),
        "1_2_yosys": ("0:07.00", "6.0", "1.0"),
        "2_1_floorplan": ("0:09.00", "8.0", "1.0"),
        "3_3_place_gp": ("0:30.00", "50.0", "2.0"),
        "4_1_cts": ("0:20.00", "22.0", "4.0"),
        "5_1_grt": ("1:15.00", "134.0", "3.0"),
        "5_2_route": ("6:00.00", "700.0", "20.0"),
        "5_3_fillcell": ("0:05.00", "4.0", "1.0"),
        "6_1_merge": ("0:10.00", "9.0", "1.0"),
        "6_report": ("0:40.00", "38.0", "2.0"),
        "6_slack_slow": ("0:08.00", "7.0", "0.5"),
        "6_slack_fast": ("0:09.00", "8.0", "0.5"),
    }
    for stem, line in times.items():
        if stem not in skip:
            (folder / f"{stem}.log").write_text("step\n" + time_line(*line))


def test_stage_times_sum_each_stage(tmp_path):
    write_stage_logs(tmp_path)
    (tmp_path / "5_2_route.json").write_text("{}")
    found = flow.stage_times(tmp_path)
    assert list(found) == list(flow.STAGES)
    assert found["synthesis"] == (pytest.approx(9.0), pytest.approx(9.0))
    assert found["global_route"] == (pytest.approx(75.0), pytest.approx(137.0))
    assert found["detailed_route"] == (pytest.approx(360.0), pytest.approx(720.0))
    assert found["finish"] == (pytest.approx(55.0), pytest.approx(55.0))
    assert found["slack_slow"] == (pytest.approx(8.0), pytest.approx(7.5))
    assert found["slack_fast"] == (pytest.approx(9.0), pytest.approx(8.5))


def test_stage_times_fail_on_a_missing_stage_or_a_stray_log(tmp_path):
    write_stage_logs(tmp_path, skip=("4_1_cts",))
    with pytest.raises(FlowError, match="cts"):
        flow.stage_times(tmp_path)
    (tmp_path / "4_1_cts.log").write_text("cts without a time line\n")
    with pytest.raises(FlowError, match="4_1_cts"):
        flow.stage_times(tmp_path)
    (tmp_path / "4_1_cts.log").write_text(time_line("0:20.00", "22.0", "4.0"))
    for stray in ("7_extra", "6_extra"):
        (tmp_path / f"{stray}.log").write_text(time_line("0:20.00", "22.0", "4.0"))
        with pytest.raises(FlowError, match=stray):
            flow.stage_times(tmp_path)
        (tmp_path / f"{stray}.log").unlink()


ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 10% with 0 violations.
    elapsed time = 00:00:10, memory = 911.13 (MB).
[INFO DRT-0199]   Number of violations = 1063.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 4th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_passes_known_answer(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG)
    assert flow.route_passes(log) == [1063, 412, 1, 1, 0]


@pytest.mark.parametrize("text", [
    "",
    ROUTE_LOG.replace("Number of violations = 412.", "Number of violations = many."),
    ROUTE_LOG.replace("[INFO DRT-0199]   Number of violations = 0.\n", ""),
    ROUTE_LOG.replace("Start 4th stubborn tiles iteration.", "Start 4th stubborn tiles."),
    ROUTE_LOG.replace("Start 1st", "Start 3rd"),
])
def test_garbled_route_log_fails(tmp_path, text):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    with pytest.raises(FlowError):
        flow.route_passes(log)
    with pytest.raises(FlowError, match="no route log"):
        flow.route_passes(tmp_path / "missing.log")


def test_route_passes_count_a_second_router_run(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text(ROUTE_LOG + ROUTE_LOG.replace("1063", "7"))
    assert flow.route_passes(log) == [1063, 412, 1, 1, 0, 7, 412, 1, 1, 0]


def fake_flow(root, exit_code=0):
    """A flow/run.sh that leaves reports and logs of a routed top in its work folder."""
    script = root / "flow" / "run.sh"
    script.parent.mkdir(parents=True)
    script.write_text(f"""set -e
base=$2
logs=$base/logs/asap7/$1/base
reports=$base/reports/asap7/$1/base
mkdir -p $logs $reports
cp {root}/logs/* $logs/
cp {root}/reports/* $reports/
echo "threads $3 then $4"
exit {exit_code}
""")
    logs = root / "logs"
    logs.mkdir()
    write_stage_logs(logs)
    (logs / "5_2_route.log").write_text(ROUTE_LOG + time_line("6:00.00", "700.0", "20.0"))
    (logs / "5_2_route.json").write_text(json.dumps(route_metrics(0)))
    (logs / "6_report.json").write_text(json.dumps({"finish__design__instance__count__stdcell": 15351,
                                                    "finish__design__instance__area__stdcell": 502.0}))
    reports = root / "reports"
    reports.mkdir()
    (reports / "6_slack_slow.rpt").write_text("corner slow\nsetup_slack_ps 63.8\nhold_slack_ps 27.3\npower_mw 0.62\n")
    (reports / "6_slack_fast.rpt").write_text("corner fast\nsetup_slack_ps 125.6\nhold_slack_ps 3.6\npower_mw 0.97\n")


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_bench_prints_the_figures_of_its_own_run(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["arcplate_tx", "--out", str(tmp_path / "run")]) == 0
    found = printed(capsys.readouterr().out)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.0638)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0273)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.1256)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0036)
    assert found["route_violations"] == 0
    assert found["cells"] == 15351
    assert found["area_um2"] == pytest.approx(502.0)
    assert found["power_mw_fast"] == pytest.approx(0.97)
    assert found["route_passes"] == 5
    assert found["route_violations_first_pass"] == 1063
    assert found["detailed_route_wall_s"] == pytest.approx(360.0)
    assert found["global_route_cpu_s"] == pytest.approx(137.0)
    assert {"cpu_s", "wall_s", "slack_fast_wall_s", "finish_cpu_s"} <= set(found)
    assert "threads 4 then 8" in (tmp_path / "run" / "flow.log").read_text()


def test_bench_builds_from_nothing(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    run = tmp_path / "run"
    assert flow.main(["arcplate_rx", "--out", str(run)]) == 0
    assert "threads 4 then 8" in (run / "flow.log").read_text()
    (tmp_path / "reports" / "6_slack_slow.rpt").unlink()
    with pytest.raises(FlowError, match="no slack report"):
        flow.main(["arcplate_rx", "--out", str(run)])


def test_a_failed_flow_stage_fails_the_bench(tmp_path, monkeypatch):
    fake_flow(tmp_path, exit_code=3)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError, match="exit code 3"):
        flow.main(["arcplate_tx", "--out", str(tmp_path / "run")])
