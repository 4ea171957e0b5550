"""tools/run_times.py: run and stage times read from a signoff build folder."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import run_times  # noqa: E402


def write(folder, relative, text):
    path = folder / relative / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def build(tmp_path):
    write(tmp_path, "spec/flow_tx/tt", "setup_slack_slow_ns = 0.44\nplace_wall_s = 60\nplace_cpu_s = 90\n"
          "detailed_route_wall_s = 120\ndetailed_route_cpu_s = 600\ncpu_s = 720\nwall_s = 240\n")
    write(tmp_path, "faults/budget/run/spec/flow_tx/tt", "place_wall_s = 30\nplace_cpu_s = 30\n"
          "cpu_s = 300\nwall_s = 180\n")
    write(tmp_path, "spec/deskew/ss", "range_ui = 3.1\ncpu_s = 60\nwall_s = 30\n")
    return tmp_path


def test_totals_and_stages_in_minutes(build):
    runs = run_times.collect(build)
    assert runs[("main", "flow_tx", "tt", "")]["cpu"] == 720
    assert runs[("fault", "flow_tx", "tt", "budget")]["wall"] == 180
    table = run_times.run_table(runs)
    assert "| flow_tx | tt | 4.0 | 12.0 |" in table
    assert "| flow_tx | tt, fault budget | 3.0 | 5.0 |" in table
    # 720 + 300 + 60 s of CPU
    assert "| all | 3 runs | | 18.0 |" in table
    stages = run_times.stage_table(runs, benches=("flow_tx",))
    # columns: the main run, then the fault rerun; cells wall / CPU
    assert "| flow_tx stage | tt | tt, fault rerun |" in stages
    assert "| place | 1.0 / 1.5 | 0.5 / 0.5 |" in stages
    assert "| detailed_route | 2.0 / 10.0 |  |" in stages
    assert "| whole run | 4.0 / 12.0 | 3.0 / 5.0 |" in stages


def test_wall_and_cpu_are_not_swapped(tmp_path):
    write(tmp_path, "spec/deskew/tt", "cpu_s = 30\nwall_s = 90\n")
    assert "| deskew | tt | 1.5 | 0.5 |" in run_times.run_table(run_times.collect(tmp_path))


def test_missing_total_fails(tmp_path):
    write(tmp_path, "spec/deskew/tt", "cpu_s = 30\n")
    with pytest.raises(run_times.RunTimeError, match="wall_s"):
        run_times.collect(tmp_path)


def test_garbled_time_fails(tmp_path):
    write(tmp_path, "spec/deskew/tt", "cpu_s = 3.0.1\nwall_s = 20\n")
    with pytest.raises(run_times.RunTimeError, match="garbled"):
        run_times.collect(tmp_path)


def test_stage_without_its_wall_time_fails(tmp_path):
    write(tmp_path, "spec/lane_4mm/tt", "training_cpu_s = 30\ncpu_s = 60\nwall_s = 90\n")
    runs = run_times.collect(tmp_path)
    with pytest.raises(run_times.RunTimeError, match="training"):
        run_times.stage_table(runs, benches=("lane_4mm",))


def test_bench_without_stages_or_runs_fails(build):
    runs = run_times.collect(build)
    with pytest.raises(run_times.RunTimeError, match="no stage times"):
        run_times.stage_table(runs, benches=("deskew",))
    with pytest.raises(run_times.RunTimeError, match="no run of lane_1mm"):
        run_times.stage_table(runs, benches=("lane_1mm",))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no bench run"):
        run_times.collect(tmp_path)


def test_bench_table_orders_by_cpu_and_gives_ranges(build):
    table = run_times.bench_table(run_times.collect(build))
    lines = table.splitlines()
    # flow_tx (720 + 300 s) before deskew (60 s), whatever the names' order
    assert lines[2] == "| flow_tx | 1, 1 | 3.0 to 4.0 | 5.0 to 12.0 | 17.0 |"
    assert lines[3] == "| deskew | 1, 0 | 0.5 | 1.0 | 1.0 |"
    assert lines[4] == "| all | | | | 18.0 |"


def test_bench_table_picks_the_costliest_in_either_order(tmp_path):
    write(tmp_path, "spec/alpha/tt", "cpu_s = 60\nwall_s = 60\n")
    write(tmp_path, "spec/beta/tt", "cpu_s = 120\nwall_s = 60\n")
    assert run_times.bench_table(run_times.collect(tmp_path)).splitlines()[2].startswith("| beta |")
    write(tmp_path, "spec/alpha/tt", "cpu_s = 180\nwall_s = 60\n")
    assert run_times.bench_table(run_times.collect(tmp_path)).splitlines()[2].startswith("| alpha |")
