#!/usr/bin/env python3
"""Wall and CPU time of each bench and every bench run of one signoff run,
and of each stage that a bench prints, as Markdown tables for the README.

    python3 tools/run_times.py [build/signoff/arcplate]

Each bench prints `cpu_s` and `wall_s` for its whole run and `STAGE_cpu_s`,
`STAGE_wall_s` for its stages; signoff keeps what a run printed in
spec/BENCH/CORNER/command.log, and for a fault in
faults/FAULT/run/spec/BENCH/CORNER/command.log. A run whose log lacks either
total, or a stage with one time and not the other, stops the tool.
"""

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^([a-z0-9_]+)_s = ([-+0-9.eE]+)\s*$")
# benches whose stages the README tables
STAGED = ("flow_rx", "flow_tx", "lane_4mm", "lane_1mm")


class RunTimeError(ValueError):
    pass


def read_log(path):
    """Totals of one run and every time it printed: {'cpu': s, 'wall': s, 'values': {name: s}}."""
    path = Path(path)
    if not path.is_file():
        raise RunTimeError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as err:
            raise RunTimeError(f"{path}: garbled time line {line!r}") from err
        if value < 0:
            raise RunTimeError(f"{path}: negative time in {line!r}")
        found[match.group(1)] = value
    for total in ("cpu", "wall"):
        if total not in found:
            raise RunTimeError(f"{path} prints no {total}_s")
    return {"cpu": found["cpu"], "wall": found["wall"], "values": found, "path": str(path)}


def stages(run):
    """{stage: (cpu, wall)} of one run; a stage with one time and not the other fails."""
    found, result = run["values"], {}
    for name in found:
        for kind, other in (("_cpu", "_wall"), ("_wall", "_cpu")):
            if name.endswith(kind):
                stage = name[:-len(kind)]
                if stage + other not in found:
                    raise RunTimeError(f"{run['path']}: stage {stage} prints {kind[1:]}_s without "
                                       f"{other[1:]}_s")
                result[stage] = (found[stage + "_cpu"], found[stage + "_wall"])
    return result


def collect(folder):
    """Every run under a signoff build folder: (phase, bench, corner, fault) -> run."""
    folder = Path(folder)
    runs = {}
    for log in sorted(folder.glob("spec/*/*/command.log")):
        runs[("main", log.parent.parent.name, log.parent.name, "")] = read_log(log)
    for log in sorted(folder.glob("faults/*/run/spec/*/*/command.log")):
        fault = log.parents[4].name
        runs[("fault", log.parent.parent.name, log.parent.name, fault)] = read_log(log)
    if not any(phase == "main" for phase, *_ in runs):
        raise RunTimeError(f"{folder} holds no bench run (spec/BENCH/CORNER/command.log)")
    return runs


def main_first(item):
    """Sort key of a run: main runs before fault reruns, then corner and fault."""
    phase, _, corner, fault = item[0]
    return (phase != "main", corner, fault)


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def run_table(runs):
    lines = ["| Bench | Run | Wall (min) | CPU (min) |", "|---|---|---|---|"]
    for (phase, bench, corner, fault), run in sorted(runs.items(), key=lambda item: (item[0][1],
                                                                                      *main_first(item))):
        label = corner if phase == "main" else f"{corner}, fault {fault}"
        lines.append(f"| {bench} | {label} | {minutes(run['wall'])} | {minutes(run['cpu'])} |")
    total = sum(run["cpu"] for run in runs.values())
    lines.append(f"| all | {len(runs)} runs | | {minutes(total)} |")
    return "\n".join(lines)


def span(values):
    low, high = minutes(min(values)), minutes(max(values))
    return low if low == high else f"{low} to {high}"


def bench_table(runs):
    """A row a bench, the costliest first: its main runs and fault reruns, the
    range of wall and CPU time a run, and its CPU in all, in minutes."""
    benches = {}
    for (phase, bench, _, _), run in runs.items():
        benches.setdefault(bench, {"main": [], "fault": []})[phase].append(run)
    lines = ["| Bench | Main runs, fault reruns | Wall a run (min) | CPU a run (min) | CPU in all (min) |",
             "|---|---|---|---|---|"]
    total = {bench: sum(run["cpu"] for phase in found.values() for run in phase) for bench, found in benches.items()}
    for bench in sorted(benches, key=lambda name: (-total[name], name)):
        every = benches[bench]["main"] + benches[bench]["fault"]
        lines.append(f"| {bench} | {len(benches[bench]['main'])}, {len(benches[bench]['fault'])} | "
                     f"{span([run['wall'] for run in every])} | {span([run['cpu'] for run in every])} | "
                     f"{minutes(total[bench])} |")
    lines.append(f"| all | | | | {minutes(sum(total.values()))} |")
    return "\n".join(lines)


def stage_table(runs, benches=STAGED):
    """One table a bench: a row for each stage in the order its first run
    printed them, a column for each run, each cell 'wall / CPU' in minutes."""
    tables = []
    for bench in benches:
        chosen = [(key, run) for key, run in sorted(runs.items(), key=main_first) if key[1] == bench]
        if not chosen:
            raise RunTimeError(f"no run of {bench}")
        labels, columns, order = [], [], []
        for (phase, _, corner, fault), run in chosen:
            found = stages(run)
            if not found:
                raise RunTimeError(f"{bench} at {corner} prints no stage times")
            labels.append(corner if phase == "main" else f"{corner}, fault rerun")
            columns.append(found)
            order += [stage for stage in found if stage not in order]
        lines = [f"| {bench} stage | " + " | ".join(labels) + " |", "|---" * (len(labels) + 1) + "|"]
        for stage in order + ["whole run"]:
            cells = []
            for found, ((_, _, _, _), run) in zip(columns, chosen):
                if stage == "whole run":
                    cpu, wall = run["cpu"], run["wall"]
                elif stage in found:
                    cpu, wall = found[stage]
                else:
                    cells.append("")
                    continue
                cells.append(f"{minutes(wall)} / {minutes(cpu)}")
            lines.append(f"| {stage} | " + " | ".join(cells) + " |")
        tables.append("\n".join(lines))
    return "\n\n".join(tables)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/signoff/arcplate")
    args = parser.parse_args(argv)
    runs = collect(args.folder)
    print(bench_table(runs))
    print()
    print(run_table(runs))
    print()
    print(stage_table(runs))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunTimeError as err:
        print(f"run_times: {err}", file=sys.stderr)
        sys.exit(1)
