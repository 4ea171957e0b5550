#!/usr/bin/env python3
"""The 4 mm lane with both dies' supply networks and 15 neighbour lanes drawing current, against ideal supplies.

    python3 tools/noise_study.py run [--case C ..] [--corner C ..] [--jobs 3]
    python3 tools/noise_study.py table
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
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from arcplate import spice, supply_network  # noqa: E402

PYTHON = ROOT / "build" / "venv" / "bin" / "python"
RUNS = ROOT / "build" / "noise_study"
DOC = ROOT / "doc" / "supply_noise.rst"
BENCH = "lane_4mm"
CORNERS = ("ss", "tt")

# ARCPLATE_NOISE of each case; the ideal case only adds the study's probes
CASES = {"ideal": "ideal", "network": "1"}
CASE_TITLES = {"ideal": "Ideal supplies", "network": "Supply networks"}

# row label, figures and decimals of each row
FIGURES = [
    ("Transmit die, worst dip below nominal (mV)", ("tx_droop_mv",), 2),
    ("Transmit die, peak to peak (mV)", ("tx_supply_pp_mv",), 2),
    ("Receive die, worst dip below nominal (mV)", ("rx_droop_mv",), 2),
    ("Receive die, peak to peak (mV)", ("rx_supply_pp_mv",), 2),
    ("Sampling margin (UI)", ("margin_ui",), 4),
    ("PRBS7 errors, bits compared", ("prbs_errors", "prbs_bits"), 0),
    ("Trained deskew code", ("deskew_code",), 0),
    ("VH excursion (mV)", ("vh_excursion_mv",), 2),
    ("VL excursion (mV)", ("vl_excursion_mv",), 2),
    ("Held node toward the threshold (mV)", ("held_excursion_mv",), 2),
]

LOG = "bench.log"
STATUS = "run.json"
FAILED = "failed"
NOT_RUN = "not run"
RUNNING = "not finished"


class StudyError(RuntimeError):
    pass


def run_folder(runs, case, corner):
    return Path(runs) / case / f"{BENCH}_{corner}"


def bench_environment(case):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("ARCPLATE_WIRE", "ARCPLATE_SUPPLY", supply_network.NOISE_ENV)}
    environment[supply_network.NOISE_ENV] = CASES[case]
    return environment


def run_job(case, corner, runs):
    """One lane run in its own folder; its exit, wall and CPU time go in run.json."""
    folder = run_folder(runs, case, corner)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(PYTHON), "-u", "benches/lane.py", BENCH, "--corner", corner, "--out", str(folder)]
    status = {"command": command, "noise": CASES[case], "exit": None}
    (folder / STATUS).write_text(json.dumps(status, indent=1) + "\n")
    started = time.time()
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env=bench_environment(case))
        _, code, usage = os.wait4(process.pid, 0)
    status.update(exit=os.waitstatus_to_exitcode(code), wall_s=round(time.time() - started, 1),
                  cpu_s=round(usage.ru_utime + usage.ru_stime, 1))
    (folder / STATUS).write_text(json.dumps(status, indent=1) + "\n")
    return status


def run_jobs(jobs, runs, budget):
    """Lane runs, at most budget at once; under ARCPLATE_NOISE a lane run
    keeps one ngspice process at a time."""
    results = {}
    slots = threading.Semaphore(budget)

    def work(case, corner):
        with slots:
            status = {"exit": None}
            try:
                status = run_job(case, corner, runs)
            finally:
                results[(case, corner)] = status
        print(f"{case}/{BENCH}_{corner}: exit {status['exit']}, wall {status.get('wall_s')} s, "
              f"cpu {status.get('cpu_s')} s", flush=True)

    threads = [threading.Thread(target=work, args=job) for job in jobs]
    for thread in threads:
        thread.start()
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
    if status.get("exit") is None and "wall_s" not in status:
        return {name: RUNNING for name in names}
    if status.get("exit") != 0:
        return {name: FAILED for name in names}
    figures = read_figures(text, names)
    return {name: FAILED if value is None else value for name, value in figures.items()}


def read_status(folder):
    try:
        return json.loads((Path(folder) / STATUS).read_text())
    except (OSError, ValueError):
        return {}


def cell(values, names, decimals):
    for name in names:
        if isinstance(values[name], str):
            return values[name]
    if len(names) == 2:
        return f"{values[names[0]]:.0f} of {values[names[1]]:.0f}"
    return f"{values[names[0]]:.{decimals}f}"


def change(values, ideal, names, decimals):
    for side in (values, ideal):
        for name in names:
            if isinstance(side[name], str):
                return side[name]
    return f"{values[names[0]] - ideal[names[0]]:+.{decimals}f}"


def corner_table(runs, corner):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [["Figure", CASE_TITLES["ideal"], CASE_TITLES["network"], "Change"]]
    for label, names, decimals in FIGURES:
        found = {case: read_run(run_folder(runs, case, corner), names) for case in CASES}
        rows.append([label, cell(found["ideal"], names, decimals), cell(found["network"], names, decimals),
                     change(found["network"], found["ideal"], names, decimals)])
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines


def run_times(runs):
    parts = []
    for corner in CORNERS:
        for case in CASES:
            status = read_status(run_folder(runs, case, corner))
            if status.get("exit") == 0 and "wall_s" in status:
                parts.append(f"{CASE_TITLES[case].lower()} at {corner} took {status['wall_s'] / 60:.1f} "
                             f"minutes ({status['cpu_s'] / 60:.1f} CPU minutes)")
    if not parts:
        return "No run has finished yet."
    return "On one core each, " + ", ".join(parts) + "."


def neighbour_text(runs):
    """Mean current of one slice and the fit's rms residual, from the network runs."""
    names = ["neighbour_tx_mean_ma", "neighbour_tx_fit_rms_ma", "neighbour_rx_mean_ma",
             "neighbour_rx_fit_rms_ma"]
    parts = []
    for corner in CORNERS:
        figures = read_run(run_folder(runs, "network", corner), names)
        if all(isinstance(value, float) for value in figures.values()):
            parts.append(f"at {corner}, a transmit slice draws {figures['neighbour_tx_mean_ma']:.2f} mA "
                         f"on average (fit residual {figures['neighbour_tx_fit_rms_ma']:.3f} mA rms) "
                         f"and a receive slice {figures['neighbour_rx_mean_ma']:.2f} mA "
                         f"({figures['neighbour_rx_fit_rms_ma']:.3f} mA rms)")
    if not parts:
        return ""
    text = "; ".join(parts)
    return text[0].upper() + text[1:] + ". "


def margin_limit():
    with open(spice.LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    for row in table.get("spec", []):
        if row.get("figure") == f"{BENCH}.margin_ui" and "min" in row:
            return float(row["min"])
    raise StudyError(f"no limit on {BENCH}.margin_ui in {spice.LIMITS}")


def findings(runs):
    """One sentence a corner on droop and margin, from the runs that finished."""
    limit = margin_limit()
    names = ["tx_droop_mv", "rx_droop_mv", "margin_ui"]
    sentences = []
    for corner in CORNERS:
        network = read_run(run_folder(runs, "network", corner), names)
        ideal = read_run(run_folder(runs, "ideal", corner), ["margin_ui"])
        if not all(isinstance(value, float) for value in list(network.values()) + list(ideal.values())):
            sentences.append(f"The runs at {corner} have not both finished.")
            continue
        nominal = spice.corners()[corner]["params"]["vddtx"]
        side = "above" if network["margin_ui"] >= limit else "below"
        sentences.append(
            f"At {corner}, the transmit die dips {network['tx_droop_mv']:.0f} mV below its nominal "
            f"{nominal:g} V ({100 * network['tx_droop_mv'] / 1e3 / nominal:.0f}%) and the receive die "
            f"{network['rx_droop_mv']:.1f} mV, and the sampling margin falls from "
            f"{ideal['margin_ui']:.3f} to {network['margin_ui']:.3f} UI, {side} the specification's "
            f"{limit:.2f} UI.")
    return " ".join(sentences)


def table_text(runs):
    shown = os.path.relpath(Path(runs).resolve(), ROOT)
    lines = [f".. generated by tools/noise_study.py from the run folder {shown}",
             ".. edits are lost when the table is made again",
             "",
             "Supply noise of the 4 mm lane",
             "-----------------------------",
             "",
             "Each die of the lane bench can be given the supply network of one 17-lane slice. "
             "The board supply reaches the die through the package and interposer "
             "(30 mΩ and 150 pH), the slice's microbumps in parallel (2.1 mΩ and 1 pH) and the "
             "upper-metal grid (0.3 Ω) to a node that carries MOS decap, 120 pF on the transmit "
             "die and 40 pF on the receive die. "
             "The resistances follow ``rscale`` and the decap ``cscale``, and the inductances are "
             "the same at every corner. The ground return is ideal.",
             "",
             "The transmit die's node supplies the lane's transmitter, the clock lane's transmitter "
             "and 15 neighbour transmitters. The receive die's node supplies the lane's receive slice, "
             "the clock lane's receiver, clock buffer and spine, and 15 neighbour receive slices. "
             "The neighbours are the bus's other active lanes (the spare idles), and each sends "
             "PRBS7 advanced by the logic's lane offset against the transistor lane's. "
             "Their bits change on the same c4 edges as the transistor lane's.",
             "",
             "A neighbour is a current source, not a transistor slice. Before the lane run, a short "
             "transistor run of the lane's own transmitter (serializer and driver into the loaded "
             "4 mm trace) and one of its receive slice (receiver, deskew line at code 64, samplers "
             "and deserializer, on PRBS7 from a 40 Ω source at the trace's near end) are made at "
             "the same corner. Each slice's supply current is fitted by least squares as a part "
             "periodic in the word (transmit) or in the sampling clock (receive), plus one shape "
             "for a rising and one for a falling bit, on a 5 ps grid. The 15 neighbours' currents "
             "are built from these shapes and drawn from the die node by one source a die. "
             + neighbour_text(runs)
             + "The transmit fit leaves a residual that is small against the slice's current "
             "swing of several mA, while the receive fit leaves one of about the size of the "
             "receive slice's data-dependent current, so the receive die's figures are the less "
             "certain.",
             "",
             "The neighbours' current rises from zero over the first 100 ps and the lane's "
             "supply pins join the die nodes through 1 µΩ, because the lane's operating point "
             "does not converge with the current drawn at time zero or with 0 V ammeters at the "
             "pins. The network settles within a few ns, before the calibration bits. "
             "The lane's own energy is therefore not given with the networks.",
             "",
             "Both corners were run with ideal supplies and with the networks "
             f"(``make noise-study``, ARCPLATE_NOISE=ideal and ARCPLATE_NOISE=1), on the schematic. "
             "The ideal runs are the signoff lane runs with three more probes. "
             "Every figure is taken over the compared bits. The droop is read at the lane's supply "
             "pins, which are the die nodes. The held node is the receiver's input node, and its "
             "figure is the largest move from VH or VL toward their middle at least one UI after "
             "the node last crossed that middle and at least half a UI before it next does. "
             "It includes the neighbour traces' crosstalk and the channel's reflections, "
             "which is why it is not zero with ideal supplies. "
             "A run of this length shows that the lane works under this noise, with the bit "
             "counts in the tables, and says nothing about a low error rate. " + run_times(runs),
             "",
             "The rx_noise bench holds the receiver on the receive die's network, with its 15 "
             "neighbour slices drawing current, at every corner in signoff.",
             "",
             "A run that failed or printed no figure shows as failed, a run still going as "
             "not finished, and a run that was not made as not run.",
             ""]
    lines += ["Results", "~~~~~~~", "",
              findings(runs) + " The droop of the transmit die is far larger than that of the "
              "receive die, because a transmit slice draws its current in pulses of several mA "
              "as its driver charges the trace. With 40 pF on the transmit die as well, the ss "
              "run dipped 76 mV and kept 0.250 UI of margin, and 80 pF gave 45 mV and 0.311 UI, "
              "so the transmit die carries 120 pF (see Design failures).", ""]
    for corner in CORNERS:
        title = f"Corner {corner}"
        lines += [title, "~" * len(title), ""] + corner_table(runs, corner) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(RUNS), help="study folder (default build/noise_study)")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the lane benches")
    run.add_argument("--case", nargs="+", choices=list(CASES), default=list(CASES))
    run.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    run.add_argument("--jobs", type=int, default=3, help="lane runs at once, one ngspice process each")
    table = commands.add_parser("table", help="write doc/supply_noise.rst from the run logs")
    table.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)

    signoff = sorted(key for key in os.environ if key.startswith("SIGNOFF_"))
    if signoff:
        raise StudyError(f"the noise study does not run under signoff ({', '.join(signoff)} set)")

    if args.command == "table":
        Path(args.doc).write_text(table_text(args.runs))
        return 0

    if args.jobs < 1:
        raise StudyError("--jobs must be at least 1")
    # the network runs are the longer ones, so they start first
    jobs = [(case, corner) for case in sorted(args.case, key=lambda case: case != "network")
            for corner in args.corner]
    results = run_jobs(jobs, args.runs, args.jobs)
    failed = [f"{case}/{corner}" for (case, corner), status in results.items() if status.get("exit") != 0]
    if failed:
        print(f"failed: {' '.join(sorted(failed))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as err:
        print(f"noise study failed: {err}", file=sys.stderr)
        sys.exit(1)
