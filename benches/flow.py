"""OpenROAD flow of both logic tops, with the slack, route and size figures from the flow's own reports."""

import argparse
import json
import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("arcplate_rx", "arcplate_tx")
# threads of each top's flow; the receive top carries 19 times the cells
CORES = {"arcplate_rx": 6, "arcplate_tx": 4}
# the tops' own folders outlive a signoff run, so that a top whose inputs did
# not change is not built again (flow/run.sh decides)
WORK = ROOT / "build" / "flow"

# worst over both tops, from the slack reports of each library corner (ps)
SLACKS = {
    "setup_slack_slow_ns": ("slow", "setup_slack_ps"),
    "hold_slack_slow_ns": ("slow", "hold_slack_ps"),
    "setup_slack_fast_ns": ("fast", "setup_slack_ps"),
    "hold_slack_fast_ns": ("fast", "hold_slack_ps"),
}
CORNERS = ("slow", "fast")
ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"

# per top
SIZES = {
    "cells": "finish__design__instance__count__stdcell",
    "area_um2": "finish__design__instance__area__stdcell",
}


class FlowError(RuntimeError):
    pass


def start_top(top, work, log_path):
    log = open(log_path, "w")
    environment = dict(os.environ, FLOW_CORES=str(CORES[top]))
    process = subprocess.Popen(["sh", str(ROOT / "flow" / "run.sh"), top, str(work)], stdout=log,
                               stderr=subprocess.STDOUT, cwd=ROOT, env=environment, start_new_session=True)
    return process, log


def run_tops(folder):
    """Both tops at once; when one flow stops with an error the other is stopped too."""
    running = {top: start_top(top, WORK / top, folder / f"{top}.log") for top in TOPS}
    try:
        while running:
            for top, (process, log) in list(running.items()):
                if process.poll() is None:
                    continue
                log.close()
                del running[top]
                if process.returncode:
                    tail = (folder / f"{top}.log").read_text(errors="replace").splitlines()[-15:]
                    raise FlowError(f"the flow of {top} stopped with exit code {process.returncode}:\n"
                                    + "\n".join(tail))
            time.sleep(2)
    finally:
        for process, log in running.values():
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            log.close()


def read_metrics(path):
    """The flow's metrics of one stage, as a flat dict."""
    if not Path(path).is_file():
        raise FlowError(f"no flow report {path}")
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as err:
        raise FlowError(f"flow report {path} is not JSON: {err}") from err
    if not isinstance(metrics, dict):
        raise FlowError(f"flow report {path} holds no metrics")
    return metrics


def number(metrics, key, where):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where} has no figure {key} (found {value!r})")
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{where} gives {key} as {value}")
    return value


REPORT_KEYS = ("corner", "setup_slack_ps", "hold_slack_ps", "power_mw")


def read_slack(path):
    """One corner's report from flow/corner_slack.tcl: 'corner NAME', then setup
    and hold slack in ps and power in mW, a 'key value' line each."""
    if not Path(path).is_file():
        raise FlowError(f"no slack report {path}")
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in REPORT_KEYS or words[0] in found:
            raise FlowError(f"slack report {path} has a line that is not understood: {line!r}")
        found[words[0]] = words[1]
    if set(found) != set(REPORT_KEYS):
        raise FlowError(f"slack report {path} lacks {sorted(set(REPORT_KEYS) - set(found))}")
    try:
        slacks = {key: float(found[key]) for key in REPORT_KEYS[1:]}
    except ValueError as err:
        raise FlowError(f"slack report {path} holds a slack that is not a number") from err
    if any(value != value or abs(value) == float("inf") for value in slacks.values()):
        raise FlowError(f"slack report {path} holds no finite slack")
    slacks["corner"] = found["corner"]
    return slacks


def figures(reports):
    """Slacks in ns and route violations over every top. reports maps a top to
    (slack reports by corner, route metrics)."""
    if not reports:
        raise FlowError("no top was reported")
    result = {}
    for name, (corner, key) in SLACKS.items():
        values = []
        for top, (slacks, _) in reports.items():
            if corner not in slacks or slacks[corner].get("corner") != corner:
                raise FlowError(f"{top} has no slack report of the {corner} corner")
            values.append(slacks[corner][key])
        result[name] = min(values) / 1000
    result["route_violations"] = sum(int(number(route, ROUTE_VIOLATIONS, top))
                                     for top, (_, route) in reports.items())
    return result


def sizes(top, final, slacks):
    """Cells and area from the flow's metrics, power at each corner from its slack report."""
    found = {name: number(final, key, top) for name, key in SIZES.items()}
    for corner in CORNERS:
        found[f"power_mw_{corner}"] = slacks[corner]["power_mw"]
    return found


def report_paths(work, top):
    logs = work / "logs" / "asap7" / top / "base"
    reports = work / "reports" / "asap7" / top / "base"
    return (logs / "6_report.json", logs / "5_2_route.json",
            {corner: reports / f"6_slack_{corner}.rpt" for corner in CORNERS})


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder outside signoff (default build/run/flow)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "run" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    run_tops(folder)

    reports = {}
    for top in TOPS:
        final, route, paths = report_paths(WORK / top, top)
        slacks = {corner: read_slack(path) for corner, path in paths.items()}
        for name, value in sizes(top, read_metrics(final), slacks).items():
            print(f"{top.removeprefix('arcplate_')}_{name} = {value:.4g}")
        reports[top] = (slacks, read_metrics(route))
    for name, value in figures(reports).items():
        print(f"{name} = {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as err:  # a missing report, a crash or an unread figure fails the bench
        print(f"flow bench failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
