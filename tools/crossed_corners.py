#!/usr/bin/env python3
"""Block benches at the crossed corners, and their table beside the locked corners.

    python3 tools/crossed_corners.py run [--corner NAME ..] [--bench NAME ..]
    python3 tools/crossed_corners.py doc
"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from arcplate import spice  # noqa: E402

PYTHON = ROOT / "build" / "venv" / "bin" / "python"
RUNS = ROOT / "build" / "crossed_corners"
DOC = ROOT / "doc" / "crossed_corners.rst"
VALUES = ROOT / "build" / "signoff" / "arcplate" / "spec" / "values.csv"
README = ROOT / "README.md"
LOCKED = ("tt", "ss", "ff")

TITLES = {
    "x1_ss_cold": "slow and cold",
    "x2_ff_hot_low": "fast and hot at low supply",
    "x3_ss_fast_rc": "slow transistors, fast passives",
    "x4_ff_slow_rc": "fast transistors, slow passives",
}


@dataclass(frozen=True)
class Bench:
    script: str
    # ngspice processes that the bench runs at once
    processes: int
    arguments: tuple = ()


# shortest bench of each block, every one taking its folder from SIGNOFF_DIR
BENCHES = {
    "rx_supply": Bench("benches/rx_supply.py", 1),
    "rx_mismatch": Bench("benches/rx_mismatch.py", 2),
    "deskew": Bench("benches/deskew.py", 3),
    "link_model": Bench("benches/link_model.py", 2),
    # the whole lane, run only where the shorter benches point to a risk
    "lane_4mm": Bench("benches/lane.py", 1, ("lane_4mm",)),
}
# benches run at every crossing unless named
DEFAULT_BENCHES = ("rx_supply", "rx_mismatch", "deskew", "link_model")

# a limit that the figure only indicates, because the row's own figure comes from another bench
INDICATION = "indication"


@dataclass(frozen=True)
class Row:
    bench: str
    label: str
    figure: str
    decimals: int
    # a spec row of the limits file, or None for the bench's own figures
    spec: str = None
    # bound of a figure that no spec row holds, as (kind, value, reason)
    own: tuple = None
    # the README results row that holds the locked value, and which of its parts
    readme: str = None
    part: int = 0


ROWS = [
    Row("rx_supply", "Held-state flips under a 30 mV supply step", "flips", 0, spec="supply_step",
        readme="Held-state flips"),
    Row("rx_supply", "Closest approach of the held one (mV)", "closest_one_mv", 2),
    Row("rx_supply", "Closest approach of the held zero (mV)", "closest_zero_mv", 2),
    Row("rx_mismatch", "80 mV step delay, worst of the seeds (ps)", "delay_ps", 1, spec="rx_delay_mismatch",
        readme="80 mV step delay"),
    Row("rx_mismatch", "Mismatch seeds", "samples", 0, spec="rx_mismatch_samples"),
    Row("deskew", "Deskew range (UI)", "range_ui", 2, spec="deskew_range", readme="Deskew range"),
    Row("deskew", "Deskew largest step, mean of rise and fall (ps)", "max_step_ps", 2,
        spec="deskew_step", readme="Deskew largest step"),
    Row("deskew", "Deskew backward steps, mean of rise and fall", "backward_steps", 0,
        spec="deskew_monotonic", readme="Deskew largest step", part=1),
    Row("deskew", "Deskew PRBS7 pattern jitter (ps)", "jitter_ps", 2,
        own=("max", 3.0, "the deskew bench's own jitter budget"), readme="Deskew PRBS7 pattern jitter"),
    Row("deskew", "Deskew delay at code 64 (ps)", "delay_ps_mid", 1),
    Row("link_model", "Model margin at the centre code (UI)", "model_margin_ui", 4,
        own=("min", 0.30, INDICATION),
        readme="Model margin at the same code"),
    Row("link_model", "Model centre code", "model_code", 0),
    Row("link_model", "Model bits decided at that code", "model_bits", 0),
    Row("link_model", "Model errors at that code", "model_errors", 0,
        own=("max", 0, "the link_model bench's own check")),
    Row("link_model", "Margin at an estimated 1e-15 (UI)", "margin_1e15_ui", 4, spec="margin_1e15_stretch",
        readme="Margin at an estimated 1e-15"),
    Row("link_model", "Training of 17 lanes (word clocks)", "training_word_clocks", 0, spec="training",
        readme="Training of 17 lanes"),
    Row("link_model", "Clock path delay to ck (ps)", "clock_path_ck_ps", 1),
    Row("link_model", "Clock duty-cycle distortion (ps)", "clock_dcd_ps", 1),
    Row("link_model", "Receiver hysteresis h (mV)", "h_mv", 1),
    Row("link_model", "Sampler setup (ps)", "sampler_setup_ps", 1),
    Row("link_model", "Sampler hold (ps)", "sampler_hold_ps", 1),
    Row("lane_4mm", "PRBS7 errors, 4 mm", "prbs_errors", 0, spec="prbs_4mm"),
    Row("lane_4mm", "PRBS7 bits compared, 4 mm", "prbs_bits", 0, spec="prbs_4mm_bits"),
    Row("lane_4mm", "Sampling margin, 4 mm (UI)", "margin_ui", 4, spec="sampling_margin",
        readme="Sampling margin, 4 mm"),
    Row("lane_4mm", "Deskew code from the training logic", "deskew_code", 0),
    Row("lane_4mm", "Model against transistors (%)", "agreement_pct", 1, spec="model_agreement",
        readme="Model against transistors"),
]

# why no further crossing was run, from the sensitivities that these runs measured
OTHER_CROSSINGS = (
    "No further crossing was run, because these results bound the others. "
    "At ss and 0.665 V the deskew line is faster cold than hot (277 against 301 ps at code 0), so "
    "the locked ff corner stays the fastest line with the smallest range and the locked ss corner the "
    "slowest with the largest step. "
    "At ss, cold took 1.7 ps off the worst 80 mV step delay and low passives added 2.4 ps, so ss cold "
    "with low passives is expected near 42 ps, under the 43.8 ps of x3_ss_fast_rc. "
    "In the same way the model margin of that corner is expected near 0.34 UI, above x3_ss_fast_rc's.")

# causes of misses and failures, by crossed corner (or "*" for all) and bench; a cause is
# printed only while its bench misses or fails there
CAUSES = {
    ("*", "deskew"): (
        "The deskew bench times its slots from a table of the line's expected delay at code 0 and "
        "its step, which has an entry for each crossing. A corner without one is refused."),
    ("x3_ss_fast_rc", "link_model"): (
        "At this crossing the coupling and node capacitors are 15% smaller while the input "
        "inverter's gate is not, so alpha falls from 0.197 to 0.179 and the feedback rails settle "
        "faster, which pulls the node back sooner. The receiver is then slowest at small overdrive, "
        "which narrows the model's eye and gives the longest 80 mV step delay of all corners. "
        "The model's margin is an indication only: the sampling margin row holds the transistor "
        "lane's figure, which the lane_4mm row gives at this crossing."),
}

LOG = "bench.log"
STATUS = "run.json"
FAILED = "failed"
NOT_RUN = "not run"


class CrossedError(RuntimeError):
    pass


def run_folder(runs, bench, corner):
    return Path(runs) / bench / corner


def bench_environment(folder):
    # corner supplies and wire loads as estimated, and no signoff variable but the run folder
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("ARCPLATE_WIRE", "ARCPLATE_SUPPLY") and not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return environment


def run_one(bench_name, corner, runs, cpus):
    """One bench run in its own folder, on at most len(cpus) cores; exit, wall and CPU go in run.json."""
    bench = BENCHES[bench_name]
    folder = run_folder(runs, bench_name, corner)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(PYTHON), "-u", bench.script, *bench.arguments, "--corner", corner]
    status = {"command": command, "exit": None}
    (folder / STATUS).write_text(json.dumps(status, indent=1) + "\n")

    # a bench with more ngspice runs than cores is held on the cores it may use
    pinned = sorted(cpus)[:bench.processes] if bench.processes > len(cpus) else None
    status["cpus"] = pinned

    def limit():
        if pinned:
            os.sched_setaffinity(0, pinned)

    started = time.time()
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env=bench_environment(folder), preexec_fn=limit)
        _, code, usage = os.wait4(process.pid, 0)
    status.update(exit=os.waitstatus_to_exitcode(code), wall_s=round(time.time() - started, 1),
                  cpu_s=round(usage.ru_utime + usage.ru_stime, 1))
    (folder / STATUS).write_text(json.dumps(status, indent=1) + "\n")
    return status


def read_figures(text, names):
    """Last 'name = value' line of each figure; a missing or garbled value is None."""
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
    """Figures, status and the bench's failure line of one run folder."""
    folder = Path(folder)
    try:
        status = json.loads((folder / STATUS).read_text())
    except FileNotFoundError:
        return {name: NOT_RUN for name in names}, None, ""
    except (OSError, ValueError):
        return {name: FAILED for name in names}, None, "run.json is unreadable"
    try:
        text = (folder / LOG).read_text()
    except OSError:
        text = ""
    figures = read_figures(text, names)
    found = {name: FAILED if value is None else value for name, value in figures.items()}
    failure = ""
    if status.get("exit") != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        stated = [line for line in lines if "failed" in line.lower()]
        failure = re.sub(r"^[\w ]*failed:\s*", "", (stated or lines or [f"exit {status.get('exit')}"])[-1])
    return found, status, failure


def limits(path=spice.LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {row["name"]: row for row in table["spec"]}


def bound(row, specs):
    """(kind, value, stretch, words) of a row's limit, or None."""
    if row.spec:
        spec = specs.get(row.spec)
        if spec is None:
            raise CrossedError(f"no spec row {row.spec} in the limits file")
        figure = f"{row.bench}.{row.figure}"
        if figure != spec["figure"]:
            raise CrossedError(f"spec row {row.spec} holds {spec['figure']}, not {figure}")
        kind = "max" if "max" in spec else "min"
        return kind, float(spec[kind]), bool(spec.get("stretch")), f"spec row {row.spec}"
    if row.own:
        kind, value, words = row.own
        return kind, value, False, words
    return None


def judge(value, limit):
    """'' when a figure meets its limit or has none, else the kind of miss."""
    if limit is None or isinstance(value, str):
        return ""
    kind, bound_value, stretch, words = limit
    if value <= bound_value if kind == "max" else value >= bound_value:
        return ""
    if words == INDICATION:
        return "short of the row"
    return "stretch missed" if stretch else "miss"


def limit_text(limit):
    if limit is None:
        return ""
    kind, value, stretch, words = limit
    text = f"{'at most' if kind == 'max' else 'at least'} {value:g}"
    if stretch:
        text += " (stretch)"
    if words == INDICATION:
        text += " as an indication"
    return text


def locked_from_values(path):
    """Worst value of each spec row at each locked corner, from signoff's values.csv."""
    found = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            corner = re.split(r"[^A-Za-z0-9_]", entry["where"].strip(), maxsplit=1)[0]
            try:
                value = float(entry["value"])
            except ValueError:
                continue
            found.setdefault((entry["row"], corner), []).append(value)
    return found


def locked_from_readme(path):
    """Cells of the README results table by row label and corner, as printed."""
    cells = {}
    for line in Path(path).read_text().splitlines():
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(parts) != 5 or not line.startswith("|"):
            continue
        cells[parts[0]] = dict(zip(LOCKED, parts[1:4]))
    return cells


def locked_values(values_path=VALUES, readme_path=README, specs=None):
    """Locked-corner text of every row, and where it was read."""
    specs = specs if specs is not None else limits()
    table = {}
    if Path(values_path).exists():
        found = locked_from_values(values_path)
        for row in ROWS:
            limit = bound(row, specs)
            for corner in LOCKED:
                numbers = found.get((row.spec, corner)) if row.spec else None
                if numbers:
                    worst = max(numbers) if limit[0] == "max" else min(numbers)
                    table[(row.figure, corner)] = f"{worst:.{row.decimals}f}"
        source = "signoff's values table of its last run"
    else:
        source = "the README's results table"
    cells = locked_from_readme(readme_path)
    for row in ROWS:
        if not row.readme:
            continue
        label = next((text for text in cells if text.startswith(row.readme)), None)
        if label is None:
            raise CrossedError(f"no row {row.readme!r} in the README's results table")
        for corner in LOCKED:
            if (row.figure, corner) in table:
                continue
            # parts of a cell are parted by a comma and a space, thousands by a bare comma
            parts = [part.strip() for part in cells[label][corner].split(", ")]
            if row.part < len(parts) and parts[row.part]:
                number = re.match(r"[-+−]?[0-9][0-9,.]*", parts[row.part])
                text = number.group(0).replace("−", "-").replace(",", "") if number else parts[row.part]
                table[(row.figure, corner)] = text
    return table, source


def collect(runs, corners):
    """Figures, status and failure of every bench at every crossed corner."""
    results = {}
    for bench in BENCHES:
        names = [row.figure for row in ROWS if row.bench == bench]
        for corner in corners:
            results[(bench, corner)] = read_run(run_folder(runs, bench, corner), names)
    return results


def cell(value, decimals):
    if isinstance(value, str):
        return value
    return f"{value:.{decimals}f}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" if entry != "" else "     -" for entry in row[1:]]
    return lines


def misses(results, corners, specs):
    """(corner, bench, text) of every failed run and every figure past its limit."""
    found = []
    for corner in corners:
        for bench in BENCHES:
            values, status, failure = results[(bench, corner)]
            if status is None:
                continue
            if status.get("exit") is None:
                found.append((corner, bench, "the run did not finish"))
            elif status["exit"] != 0:
                found.append((corner, bench, f"the bench failed ({failure})"))
            for row in ROWS:
                if row.bench != bench:
                    continue
                limit = bound(row, specs)
                verdict = judge(values[row.figure], limit)
                if verdict:
                    found.append((corner, bench, f"{row.label[0].lower()}{row.label[1:]} is "
                                                 f"{cell(values[row.figure], row.decimals)} "
                                                 f"({verdict}, {limit_text(limit)})"))
    return found


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def worst_corner(numbers, limit):
    """Corner of the figure nearest its limit, or '' without a limit or a spread."""
    known = {corner: value for corner, value in numbers.items() if value is not None}
    if limit is None or not known or len(set(known.values())) == 1:
        return ""
    pick = max if limit[0] == "max" else min
    return pick(known, key=known.get)


def cause_of(corner, bench):
    return CAUSES.get((corner, bench)) or CAUSES.get(("*", bench)) or "The cause has not been analysed."


def doc_text(runs, values_path=VALUES, readme_path=README):
    crossed = spice.crossed_corners()
    corners = list(crossed)
    specs = limits()
    results = collect(runs, corners)
    locked, source = locked_values(values_path, readme_path, specs)
    shown = os.path.relpath(Path(runs).resolve(), ROOT)

    lines = [f".. generated by tools/crossed_corners.py from the run folder {shown}",
             ".. edits are lost when the page is made again",
             "",
             "Crossed corners",
             "---------------",
             "",
             "The locked corners move process, supply, temperature and passives together, "
             "slow with low supply, heat and high passives, fast with the opposite. "
             "The specification's ranges (supply 0.70 V ±5%, 0 to 105 °C, passives ±15%, "
             "process tt, ss or ff) also allow corners where these pull against each other. "
             "The shortest bench of each block was run once at each crossing below, outside CI, "
             "on the schematic with estimated wire loads and junction areas. "
             "No layout exists for the lane. "
             "The crossings are kept in benches/crossed_corners.toml, and vddtx follows vdd. "
             "Benches accept these names in design runs and refuse them under signoff.",
             ""]
    header = ["Name", "Crossing", "Process", "vdd (V)", "Temperature (°C)", "Passives"]
    rows = []
    for name, corner in crossed.items():
        params = corner["params"]
        passives = (f"{params['cscale']:g}" if params["cscale"] == params["rscale"]
                    else f"C {params['cscale']:g}, R {params['rscale']:g}")
        rows.append([name, TITLES.get(name, ""), corner["process"], f"{corner['vdd']:g}",
                     f"{corner['temp']:g}", passives])
    lines += list_table(header, rows) + [""]

    lines += ["Runs", "~~~~", "",
              "Each bench ran once at each crossing, given the crossing's name and keeping the checks "
              "it makes under signoff. "
              "The runs were started by tools/crossed_corners.py, which ``make crossed-corners`` calls. "
              "The link_model bench characterises the serializer, tx_driver, rx_frontend, deskew_line, "
              "sampler, deserializer and clock_buffer at the corner, finds the model's centre code "
              "and trains the logic of all 17 lanes on that model. "
              "lane_4mm, the whole transistor lane with training on the model, was run at "
              "x3_ss_fast_rc alone, where the model's margin is least. "
              "Benches ran one at a time with at most two ngspice processes at once, and the "
              "deskew bench, which starts three, was held on two cores.",
              "",
              "The model's margin at its centre code is set beside the sampling margin row's "
              "0.30 UI as an indication only.",
              ""]
    header = ["Bench"] + corners
    rows = []
    for bench in BENCHES:
        entries = [bench]
        for corner in corners:
            _, status, _ = results[(bench, corner)]
            if status is None:
                entries.append(NOT_RUN)
            elif status.get("exit") is None:
                entries.append("did not finish")
            else:
                outcome = "passed" if status["exit"] == 0 else "failed"
                entries.append(f"{outcome}, {status['wall_s'] / 60:.1f} min wall, "
                               f"{status['cpu_s'] / 60:.1f} min CPU")
        rows.append(entries)
    lines += list_table(header, rows) + [""]

    lines += ["Results", "~~~~~~~", "",
              f"The locked corners' values are taken from {source}. "
              "A figure past its limit is marked, and a bench that failed shows its figures as failed. "
              "The pattern jitter budget is held by the deskew bench itself, because no "
              "specification row holds it. "
              "The deskew step and backward-step figures are of the mean of the rising and falling "
              "delay of each code, as the deskew bench judges them; each edge alone was not timed at "
              "the crossings. "
              "The locked model margins are those at the code that lane_4mm applied.",
              ""]
    header = ["Figure", "Bench", "Limit"] + list(LOCKED) + corners + ["Worst"]
    rows = []
    for row in ROWS:
        limit = bound(row, specs)
        entries = [row.label, row.bench, limit_text(limit)]
        entries += [locked.get((row.figure, corner), "") for corner in LOCKED]
        numbers = {corner: number(locked.get((row.figure, corner))) for corner in LOCKED}
        for corner in corners:
            value = results[(row.bench, corner)][0][row.figure]
            verdict = judge(value, limit)
            entries.append(cell(value, row.decimals) + (f" ({verdict})" if verdict else ""))
            numbers[corner] = value if not isinstance(value, str) else None
        entries.append(worst_corner(numbers, limit))
        rows.append(entries)
    lines += list_table(header, rows) + [""]
    shifted = [(entries[0], entries[-1]) for entries in rows if entries[-1] in corners]
    if shifted:
        lines += ["A crossing is the worst corner of these figures:", ""]
        lines += [f"* {label}, at {corner}" for label, corner in shifted]
        lines.append("")

    lines += [OTHER_CROSSINGS, ""]

    lines += ["Misses and failures", "~~~~~~~~~~~~~~~~~~~", ""]
    found = misses(results, corners, specs)
    if not found:
        lines += ["No figure missed its limit and no bench failed at a crossing.", ""]
    for bench in BENCHES:
        here = [(corner, text) for corner, where, text in found if where == bench]
        if not here:
            continue
        lines += [f"{bench}", "^" * len(bench), ""]
        for corner in dict.fromkeys(corner for corner, _ in here):
            texts = [text for where, text in here if where == corner]
            lines.append(f"* At {corner}, {'; '.join(texts)}.")
        lines.append("")
        causes = list(dict.fromkeys(cause_of(corner, bench) for corner, _ in here))
        lines += [" ".join(causes), ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(RUNS), help="run folder (default build/crossed_corners)")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the benches, one at a time")
    run.add_argument("--corner", nargs="+")
    run.add_argument("--bench", nargs="+", choices=list(BENCHES), default=list(DEFAULT_BENCHES))
    run.add_argument("--cpus", type=int, nargs="+",
                     help="cores to hold a bench on (default two of this process's)")
    doc = commands.add_parser("doc", help="write the page from the run logs")
    doc.add_argument("--doc", default=str(DOC))
    args = parser.parse_args(argv)

    signoff = sorted(key for key in os.environ if key.startswith("SIGNOFF_"))
    if signoff:
        raise CrossedError(f"crossed corners are not run under signoff ({', '.join(signoff)} set)")
    crossed = spice.crossed_corners()
    if not crossed:
        raise CrossedError(f"no crossed corner in {spice.CROSSED}")

    if args.command == "doc":
        Path(args.doc).write_text(doc_text(args.runs))
        return 0

    corners = args.corner or list(crossed)
    unknown = [name for name in corners if name not in crossed]
    if unknown:
        raise CrossedError(f"not a crossed corner: {' '.join(unknown)}")
    cpus = args.cpus or sorted(os.sched_getaffinity(0))[:2]
    if len(cpus) > 2:
        raise CrossedError("a crossed run uses at most two cores")
    failed = []
    for corner in corners:
        for bench in args.bench:
            status = run_one(bench, corner, args.runs, cpus)
            print(f"{bench} {corner}: exit {status['exit']}, wall {status['wall_s']} s, "
                  f"cpu {status['cpu_s']} s", flush=True)
            if status["exit"] != 0:
                failed.append(f"{bench}_{corner}")
    if failed:
        print(f"failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossedError as err:
        print(f"crossed corners failed: {err}", file=sys.stderr)
        sys.exit(1)
