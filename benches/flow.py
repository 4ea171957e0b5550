"""OpenROAD flow of one logic top, built from nothing in the run's own folder, with the
slack, route, size and run-time figures from the flow's own reports and logs."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Threads up to global routing, then for detailed routing and the rest. The
# receive top runs beside the four lane runs, and its detailed routing, two
# thirds of its run, starts about when they end. The transmit top's fault rerun
# follows every main run and adds its whole time to CI's, with the machine
# otherwise idle after the other faults' two or three minutes, so it routes on 8.
CORES = {"arcplate_rx": (4, 8), "arcplate_tx": (4, 8)}

# slack reports of each library corner (ps)
SLACKS = {
    "setup_slack_slow_ns": ("slow", "setup_slack_ps"),
    "hold_slack_slow_ns": ("slow", "hold_slack_ps"),
    "setup_slack_fast_ns": ("fast", "setup_slack_ps"),
    "hold_slack_fast_ns": ("fast", "hold_slack_ps"),
}
CORNERS = ("slow", "fast")
ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"
SIZES = {
    "cells": "finish__design__instance__count__stdcell",
    "area_um2": "finish__design__instance__area__stdcell",
}

# flow stages in order, by the prefixes of their step logs; fill insertion counts to finish
STAGES = {
    "synthesis": ("1_",),
    "floorplan": ("2_",),
    "place": ("3_",),
    "cts": ("4_",),
    "global_route": ("5_1_",),
    "detailed_route": ("5_2_",),
    "finish": ("5_3_", "6_1_", "6_report"),
    "slack_slow": ("6_slack_slow",),
    "slack_fast": ("6_slack_fast",),
}

TIME_LINE = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                       r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) \(\d+%\)\. Peak memory: \d+KB\.")
PASS_LINE = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z ]*iteration\.")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def run_flow(top, work, log_path, cores):
    """flow/run.sh on the given threads (up to global routing, and after it); a
    failed stage fails the bench with the log's tail."""
    with open(log_path, "w") as log:
        process = subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), top, str(work), *map(str, cores)],
                                 stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=ROOT)
    if process.returncode:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow of {top} stopped with exit code {process.returncode}:\n" + "\n".join(tail))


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


def figures(slacks, route):
    """The rows' figures: slacks in ns from the reports by corner, and route violations."""
    result = {}
    for name, (corner, key) in SLACKS.items():
        if corner not in slacks or slacks[corner].get("corner") != corner:
            raise FlowError(f"no slack report of the {corner} corner")
        result[name] = slacks[corner][key] / 1000
    result["route_violations"] = int(number(route, ROUTE_VIOLATIONS, "the route report"))
    return result


def sizes(final, slacks):
    """Cells and area from the flow's metrics, power at each corner from its slack report."""
    found = {name: number(final, key, "the final report") for name, key in SIZES.items()}
    for corner in CORNERS:
        found[f"power_mw_{corner}"] = slacks[corner]["power_mw"]
    return found


def step_time(path):
    """Wall and CPU seconds of one flow step, from the one time line that its log ends with."""
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines()
             if line.startswith("Elapsed time:")]
    if len(lines) != 1:
        raise FlowError(f"{path} has {len(lines)} time lines, not one")
    match = TIME_LINE.fullmatch(lines[0])
    if not match:
        raise FlowError(f"{path} has a time line that is not understood: {lines[0]!r}")
    hours, minutes, seconds, user, system = match.groups()
    wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    return wall, float(user) + float(system)


def stage_of(stem):
    found = [name for name, prefixes in STAGES.items() if stem.startswith(prefixes)]
    if len(found) != 1:
        raise FlowError(f"log {stem} belongs to no flow stage")
    return found[0]


def stage_times(logs):
    """Wall and CPU seconds of each stage, summed over its step logs. Every stage
    must have a log, and every log a time line."""
    paths = sorted(Path(logs).glob("*.log"))
    times = {name: [0.0, 0.0] for name in STAGES}
    seen = set()
    for path in paths:
        name = stage_of(path.stem)
        wall, cpu = step_time(path)
        times[name][0] += wall
        times[name][1] += cpu
        seen.add(name)
    missing = [name for name in STAGES if name not in seen]
    if missing:
        raise FlowError(f"no step log of {', '.join(missing)} in {logs}")
    return {name: tuple(value) for name, value in times.items()}


def route_passes(path):
    """Detailed-route passes and the violations after each, from the route log."""
    if not Path(path).is_file():
        raise FlowError(f"no route log {path}")
    passes, violations = [], []
    for line in Path(path).read_text(errors="replace").splitlines():
        started = PASS_LINE.search(line)
        if started:
            if len(violations) != len(passes):
                raise FlowError(f"{path}: pass {started.group(1)} starts before the last one's count")
            passes.append(int(started.group(1)))
            continue
        if "Number of violations" in line:
            counted = VIOLATIONS_LINE.search(line)
            if not counted:
                raise FlowError(f"{path} has a violation count that is not understood: {line.strip()!r}")
            if len(violations) + 1 != len(passes):
                raise FlowError(f"{path} counts violations outside a pass")
            violations.append(int(counted.group(1)))
    # an antenna repair after routing starts the router again at pass 0
    numbered = all(number in (0, before + 1) for before, number in zip([-1] + passes, passes))
    if not passes or len(violations) != len(passes) or not numbered:
        raise FlowError(f"{path} holds no complete detailed-route pass")
    return violations


def report_paths(work, top):
    logs = work / "logs" / "asap7" / top / "base"
    reports = work / "reports" / "asap7" / top / "base"
    return (logs, logs / "6_report.json", logs / "5_2_route.json",
            {corner: reports / f"6_slack_{corner}.rpt" for corner in CORNERS})


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", choices=sorted(CORES))
    parser.add_argument("--out", help="run folder outside signoff (default build/run/flow_TOP)")
    parser.add_argument("--cores", type=int, help="threads of every stage outside signoff (default: CORES)")
    args = parser.parse_args(argv)
    if args.cores is not None and args.cores < 1:
        parser.error("--cores must be at least 1")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "run" / f"flow_{args.top}")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    started = time.time()

    run_flow(args.top, work, folder / "flow.log", (args.cores,) * 2 if args.cores else CORES[args.top])

    logs, final, route, paths = report_paths(work, args.top)
    slacks = {corner: read_slack(path) for corner, path in paths.items()}
    for name, value in figures(slacks, read_metrics(route)).items():
        print(f"{name} = {value}")
    found = sizes(read_metrics(final), slacks)
    print(f"cells = {int(found['cells'])}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    for corner in CORNERS:
        print(f"power_mw_{corner} = {found[f'power_mw_{corner}']:.4f}")
    violations = route_passes(logs / "5_2_route.log")
    print(f"route_passes = {len(violations)}")
    print(f"route_violations_first_pass = {violations[0]}")
    for name, (wall, cpu) in stage_times(logs).items():
        print(f"{name}_wall_s = {wall:.1f}")
        print(f"{name}_cpu_s = {cpu:.1f}")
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
