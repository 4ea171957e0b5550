#!/usr/bin/env python3
"""Margins of the pre-layout lane with the receiver's wire loads doubled, then all wire loads doubled.

    python3 tools/wire_study.py run [--config C ..] [--bench B ..] [--corner C ..] [--jobs 3]
    python3 tools/wire_study.py table
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
RUNS = ROOT / "build" / "wire_study"
DOC = ROOT / "doc" / "wire_study.rst"

CONFIGS = {
    "nominal": "",
    "rx_wires_doubled": "wire_rx=0.30f",
    "all_wires_doubled": "wire=0.30f,wire_rx=0.30f",
}
CONFIG_TITLES = {
    "nominal": "Nominal",
    "rx_wires_doubled": "Receiver wires doubled",
    "all_wires_doubled": "All wires doubled",
}


@dataclass(frozen=True)
class Bench:
    script: str
    arguments: tuple
    corners: tuple
    # ngspice processes that the bench runs at once
    cores: int
    # rx_mismatch and rx_supply take no --out, so their run folder goes in SIGNOFF_DIR
    folder_by_env: bool = False


BENCHES = {
    "lane_4mm": Bench("benches/lane.py", ("lane_4mm",), ("ss", "tt"), 2),
    "rx_mismatch": Bench("benches/rx_mismatch.py", (), ("tt", "ss", "ff"), 2, folder_by_env=True),
    "rx_supply": Bench("benches/rx_supply.py", (), ("tt", "ss", "ff"), 1, folder_by_env=True),
    "deskew": Bench("benches/deskew.py", (), ("tt", "ss", "ff"), 3),
}

# bench, row label, figures and decimals of each row
FIGURES = [
    ("lane_4mm", "sampling margin (UI)", ("margin_ui",), 4),
    ("lane_4mm", "PRBS7 errors, bits compared", ("prbs_errors", "prbs_bits"), 0),
    ("lane_4mm", "energy (pJ/bit)", ("energy_pj_per_bit",), 4),
    ("lane_4mm", "trained deskew code", ("deskew_code",), 0),
    ("rx_mismatch", "delay at the worst seed (ps)", ("delay_ps",), 2),
    ("rx_supply", "held-state flips", ("flips",), 0),
    ("rx_supply", "closest approach, held one (mV)", ("closest_one_mv",), 2),
    ("rx_supply", "closest approach, held zero (mV)", ("closest_zero_mv",), 2),
    ("deskew", "range (UI)", ("range_ui",), 4),
    ("deskew", "largest step (ps)", ("max_step_ps",), 3),
    ("deskew", "pattern jitter (ps)", ("jitter_ps",), 3),
]

LOG = "bench.log"
STATUS = "run.json"
FAILED = "failed"
NOT_RUN = "not run"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    config: str
    bench: str
    corner: str

    @property
    def name(self):
        return f"{self.config}/{self.bench}_{self.corner}"


def run_folder(runs, config, bench, corner):
    return Path(runs) / config / f"{bench}_{corner}"


def bench_environment(config, folder, bench):
    # corner supplies, and the configuration's own wire loads
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("ARCPLATE_WIRE", "ARCPLATE_SUPPLY")}
    if CONFIGS[config]:
        environment["ARCPLATE_WIRE"] = CONFIGS[config]
    if bench.folder_by_env:
        environment["SIGNOFF_DIR"] = str(folder)
    return environment


def bench_command(bench, corner, folder):
    command = [str(PYTHON), "-u", bench.script, *bench.arguments, "--corner", corner]
    if not bench.folder_by_env:
        command += ["--out", str(folder)]
    return command


def run_job(job, runs):
    """One bench run in its own folder; its exit, wall and CPU time go in run.json."""
    bench = BENCHES[job.bench]
    folder = run_folder(runs, job.config, job.bench, job.corner)
    folder.mkdir(parents=True, exist_ok=True)
    command = bench_command(bench, job.corner, folder)
    status = {"command": command, "wire": CONFIGS[job.config], "exit": None}
    (folder / STATUS).write_text(json.dumps(status, indent=1) + "\n")

    started = time.time()
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env=bench_environment(job.config, folder, bench))
        # wait4 gives this bench's own CPU, ngspice included, while other benches run
        _, code, usage = os.wait4(process.pid, 0)
    status.update(exit=os.waitstatus_to_exitcode(code), wall_s=round(time.time() - started, 1),
                  cpu_s=round(usage.ru_utime + usage.ru_stime, 1))
    (folder / STATUS).write_text(json.dumps(status, indent=1) + "\n")
    return status


def run_jobs(jobs, runs, budget):
    """Start jobs while their cores fit in the budget, largest first."""
    pending = sorted(jobs, key=lambda job: -BENCHES[job.bench].cores)
    results = {}
    condition = threading.Condition()
    free = budget

    def work(job, cores):
        nonlocal free
        status = {"exit": None}
        try:
            status = run_job(job, runs)
        finally:
            with condition:
                results[job] = status
                free += cores
                condition.notify_all()
        print(f"{job.name}: exit {status['exit']}, wall {status.get('wall_s')} s, "
              f"cpu {status.get('cpu_s')} s", flush=True)

    threads = []
    with condition:
        while pending:
            fitting = [job for job in pending if min(BENCHES[job.bench].cores, budget) <= free]
            if not fitting:
                condition.wait()
                continue
            job = fitting[0]
            pending.remove(job)
            cores = min(BENCHES[job.bench].cores, budget)
            free -= cores
            thread = threading.Thread(target=work, args=(job, cores))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    return results


def read_figures(text, names):
    """Last 'name = value' line of each figure; missing or garbled values are None."""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
        value = None
        if hits:
            try:
                value = float(hits[-1].strip())
            except ValueError:
                value = None
        values[name] = value if value is not None and math.isfinite(value) else None
    return values


def read_run(folder, names):
    """Figures of one run, or FAILED or NOT_RUN in place of each that it did not give."""
    folder = Path(folder)
    status_path = folder / STATUS
    if not status_path.exists():
        return {name: NOT_RUN for name in names}
    try:
        status = json.loads(status_path.read_text())
        text = (folder / LOG).read_text()
    except (OSError, ValueError):
        return {name: FAILED for name in names}
    if status.get("exit") != 0:
        return {name: FAILED for name in names}
    figures = read_figures(text, names)
    return {name: FAILED if value is None else value for name, value in figures.items()}


def cell(values, names, decimals):
    for name in names:
        if isinstance(values[name], str):
            return values[name]
    if len(names) == 2:
        return f"{values[names[0]]:.0f} of {values[names[1]]:.0f}"
    return f"{values[names[0]]:.{decimals}f}"


def change(values, nominal, names, decimals):
    for side in (values, nominal):
        for name in names:
            if isinstance(side[name], str):
                return side[name]
    difference = values[names[0]] - nominal[names[0]]
    return f"{difference:+.{decimals}f}"


def table_rows(runs):
    rows = []
    for bench, label, names, decimals in FIGURES:
        for corner in BENCHES[bench].corners:
            found = {config: read_run(run_folder(runs, config, bench, corner), names)
                     for config in CONFIGS}
            row = [f"{bench} {label}", corner, cell(found["nominal"], names, decimals)]
            for config in list(CONFIGS)[1:]:
                row += [cell(found[config], names, decimals),
                        change(found[config], found["nominal"], names, decimals)]
            rows.append(row)
    return rows


def table_text(runs):
    shown = os.path.relpath(Path(runs).resolve(), ROOT)
    configs = ", ".join(f"{CONFIG_TITLES[name].lower()} (``{CONFIGS[name] or 'none'}``)"
                        for name in CONFIGS)
    lines = [f".. generated by tools/wire_study.py from the run folder {shown}",
             ".. edits are lost when the table is made again",
             "",
             "Every net of the transistor lane carries an estimated wire load (``wire``) "
             "and the receiver's own nets carry ``wire_rx``, both 0.15 fF. "
             "The margin benches were run with the estimates, with the receiver's wire loads "
             "doubled, and with every wire load doubled, set through ARCPLATE_WIRE "
             f"as follows: {configs}. "
             "A change is the doubled run's figure less the nominal one. "
             "A run that failed or printed no figure shows as failed, and a run that was "
             "not made shows as not run.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    header = ["Figure", "Corner", CONFIG_TITLES["nominal"]]
    for config in list(CONFIGS)[1:]:
        header += [CONFIG_TITLES[config], "Change"]
    for row in [header] + table_rows(runs):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def chosen_jobs(configs, benches, corners):
    jobs = []
    for config in configs:
        for bench in benches:
            for corner in BENCHES[bench].corners:
                if corners is None or corner in corners:
                    jobs.append(Job(config, bench, corner))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(RUNS), help="study folder (default build/wire_study)")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the benches")
    run.add_argument("--config", nargs="+", choices=list(CONFIGS), default=list(CONFIGS))
    run.add_argument("--bench", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    run.add_argument("--corner", nargs="+", choices=["tt", "ss", "ff"])
    run.add_argument("--jobs", type=int, default=3,
                     help="ngspice processes at once; a bench holds as many as it runs in parallel")
    table = commands.add_parser("table", help="write the table from the run logs")
    table.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)

    signoff = sorted(key for key in os.environ if key.startswith("SIGNOFF_"))
    if signoff:
        raise StudyError(f"the wire study does not run under signoff ({', '.join(signoff)} set)")

    if args.command == "table":
        Path(args.doc).write_text(table_text(args.runs))
        return 0

    if args.jobs < 1:
        raise StudyError("--jobs must be at least 1")
    jobs = chosen_jobs(args.config, args.bench, args.corner)
    if not jobs:
        raise StudyError("no bench runs at the chosen corners")
    results = run_jobs(jobs, args.runs, args.jobs)
    failed = [job.name for job, status in results.items() if status.get("exit") != 0]
    if failed:
        print(f"failed: {' '.join(sorted(failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as err:
        print(f"wire study failed: {err}", file=sys.stderr)
        sys.exit(1)
