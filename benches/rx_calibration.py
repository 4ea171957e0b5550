#!/usr/bin/env python3
"""Offset calibration of the data receiver and its exit into data, at mismatch seeds 3 and 61.

The receiver and its bias carry the data receiver's draws of each seed
(arcplate.receiver.draws) and drive their next stage. The pad is driven through
50 ohm and 120 fF with the 4 mm far pad's own 20-80% edge times at the corner,
and sits at 0 while cal is high, as the quiet transmit die sends. The trim steps
through codes 0 to 31, the output is read at the end of each code's hold, and
the code that the receive logic takes from a single sampler (the number of codes
that read 1, at most 31) is written before cal falls. The line then sends zeros
and a run of PRBS7, and the output is compared with it bit by bit.

    python3 benches/rx_calibration.py [--corner tt]
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from arcplate import edges, prbs, receiver, spice  # noqa: E402
from rx_mismatch import ramp_for  # noqa: E402

SEEDS = (3, 61)
RECEIVER = "data"
UI = 125e-12
SOURCE_OHMS = 50
PAD_FARADS = 120e-15
LOGIC_OHMS = 1000
LOGIC_RAMP = 20e-12

# the logic waits 8 word clocks at each code before it reads, twice this hold
HOLD = receiver.CODE_HOLD
SWEEP_END = len(receiver.CODES) * HOLD
# the chosen code is held with cal high before cal falls, and the line's bits
# start once the release pulse is over
WRITE_HOLD = 4e-9
CAL_FALL = SWEEP_END + WRITE_HOLD
BITS_START = CAL_FALL + 1.5e-9
ZERO_BITS = 8
DATA_BITS = 48
TSTOP = BITS_START + (ZERO_BITS + DATA_BITS + 1) * UI
MAX_STEP = 10e-12


class BenchError(RuntimeError):
    pass


def line_bits():
    return [0] * ZERO_BITS + [int(bit) for bit in prbs.prbs7(DATA_BITS)]


def line_source(bits, high, rise_ramp, fall_ramp, start=BITS_START, ui=UI):
    """PWL of the line: 0 until start, then one bit every ui with the far pad's ramps."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = high if bit else 0.0
        if target != level:
            at = start + index * ui
            points += [(at, level), (at + (rise_ramp if bit else fall_ramp), target)]
            level = target
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


def code_sources(supply):
    """Trim bits through the logic's source resistance: the sweep, then an offset source
    that the bench alters once it has chosen the code."""
    lines = []
    for line in receiver.code_waves(supply, HOLD):
        name, node, rest = line.split(" ", 2)
        bit = name[2:]
        lines += [f"{name} sweep{bit} 0 {rest}", f"vw{bit} written{bit} sweep{bit} dc 0",
                  f"rt{bit} written{bit} t{bit} {LOGIC_OHMS}"]
    return lines


def write_alters(code, supply):
    """Offsets that take the trim bits from code 31, where the sweep ends, to code."""
    last = receiver.code_levels(receiver.CODES[-1], supply)
    return [f"alter vw{bit} dc = {level - last[bit]:.4f}"
            for bit, level in enumerate(receiver.code_levels(code, supply))]


def exit_deck(corner, seed, bits, rise_ramp, fall_ramp, text=None):
    text = text if text is not None else receiver.netlist()
    supply = spice.corner_supplies(corner)["vdd"]
    line_high = spice.corner_supplies(corner)["vddtx"]
    cal = (f"pwl(0 {supply:.4f} {CAL_FALL:.6e} {supply:.4f} "
           f"{CAL_FALL + LOGIC_RAMP:.6e} 0)")
    lines = ["receiver calibration and exit", spice.header_for(corner), spice.ESTIMATE_PARAMS,
             text, receiver.LOAD,
             "vdd vdd 0 {vdd}",
             f"vline src 0 {line_source(bits, line_high, rise_ramp, fall_ramp)}",
             f"rline src pad {SOURCE_OHMS}", f"cpad pad 0 {PAD_FARADS:.4g}",
             f"vcal calsource 0 {cal}", f"rcal calsource cal {LOGIC_OHMS}",
             *code_sources(supply),
             "xbias vh vl t0 t1 t2 t3 t4 vdd 0 rx_bias",
             "xfront pad out vh vl cal vdd 0 rx_frontend",
             "xload out vdd 0 receiver_load",
             ".end", ""]
    drawn = receiver.draws(seed, text)[RECEIVER]
    return "\n".join(lines), receiver.alter_lines(drawn, "")


def code_reads(time, out, supply, hold=HOLD):
    """1 or 0 for every code, from out against mid-rail at the end of its hold.

    A code whose offset is within a few tens of microvolts of zero leaves out
    near mid-rail, and the sampler may read it either way, as may this."""
    settled = np.asarray(receiver.settled_outputs(time, [out], hold)[0])
    return [int(value > supply / 2) for value in settled]


def chosen_code(reads):
    """The logic's code from one sampler: the number of codes that read 1, at most 31."""
    if len(reads) != len(receiver.CODES) or any(read not in (0, 1) for read in reads):
        raise BenchError(f"{len(reads)} reads, expected {len(receiver.CODES)} of 0 or 1")
    return min(receiver.CODES[-1], sum(reads))


def latency(time, out, bits, supply, start=BITS_START, ui=UI):
    """Median delay from the start of each line edge to out's mid-rail crossing in the same direction."""
    delays = []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        at = start + index * ui
        window = (time >= at) & (time <= at + ui)
        crossed = edges.crossings(time[window], out[window], supply / 2, "rise" if bits[index] else "fall")
        if crossed.size:
            delays.append(crossed[0] - at)
    if not delays:
        raise BenchError("no line edge reaches the output within a UI")
    return float(np.median(delays))


def bit_errors(time, out, bits, supply, delay, start=BITS_START, ui=UI):
    """Bits whose output, read half a UI after the bit's start and the receiver's delay, differs
    from the line.

    Returns the count from the first bit on and the count from the line's first falling edge on.
    """
    bits = list(bits)
    falls = [index for index in range(1, len(bits)) if bits[index - 1] == 1 and bits[index] == 0]
    if not falls:
        raise BenchError("the line has no falling edge")
    at = start + (np.arange(len(bits)) + 0.5) * ui + delay
    if at[-1] > time[-1]:
        raise BenchError(f"the run ends at {time[-1]:.4e} s, before the last bit's read")
    read = (np.interp(at, time, out) > supply / 2).astype(int)
    wrong = read != np.asarray(bits)
    return int(wrong.sum()), int(wrong[falls[0]:].sum())


def table_codes(code):
    """Trim codes whose offsets the bench needs: both ends, and the code found with the one below it."""
    return sorted({receiver.CODES[0], max(code - 1, 0), code, receiver.CODES[-1]})


def residual(table, code):
    """Offset at code (mV) and in steps of the mean step from code 0 to 31, from {code: mV}."""
    first, last = receiver.CODES[0], receiver.CODES[-1]
    for needed in (first, last, code):
        if needed not in table or not np.isfinite(table[needed]):
            raise BenchError(f"no finite offset at trim code {needed}")
    step = (table[last] - table[first]) / (last - first)
    if not step > 0:
        raise BenchError("the offset does not rise with the trim code")
    return float(table[code]), float(table[code] / step)


def worst(values):
    """The entry of largest magnitude in {key: value}, as (key, value)."""
    if not values:
        raise BenchError("nothing to take the worst of")
    for key, value in values.items():
        if not np.isfinite(value):
            raise BenchError(f"{key}: {value} is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def run_seed(corner, folder, seed, bits, rise_ramp, fall_ramp):
    supply = spice.corner_supplies(corner)["vdd"]
    deck, alters = exit_deck(corner, seed, bits, rise_ramp, fall_ramp)
    probes = "v(pad) v(out) v(cal) v(xfront.node) v(vl)"
    tran = f"tran 1p {TSTOP:.6e} 0 {MAX_STEP:.1e}"
    with spice.Session(deck, folder, "exit", timeout=1800) as session:
        session.command("set wr_singlescale\nset wr_vecnames\noption numdgt=7\n" + "\n".join(alters))
        session.command(f"stop when time > {SWEEP_END:.6e}")
        session.command(tran, pause=True)
        session.command(f"wrdata sweep.dat {probes}")
        sweep = read_probes(folder / "sweep.dat")
        reads = code_reads(sweep["time"], sweep["v(out)"], supply)
        code = chosen_code(reads)
        session.command("\n".join(write_alters(code, supply)) + "\ndelete all")
        session.command("resume")
        reached = session.time()
        if reached < TSTOP * (1 - 1e-6):
            raise BenchError(f"seed {seed}: transient stopped at {reached:g} s before {TSTOP:g} s")
        session.command(f"wrdata exit.dat {probes}")
    run = read_probes(folder / "exit.dat")
    delay = latency(run["time"], run["v(out)"], bits, supply)
    errors, after_fall = bit_errors(run["time"], run["v(out)"], bits, supply, delay)
    released = float(np.interp(BITS_START, run["time"], run["v(xfront.node)"] - run["v(vl)"]))
    return {"reads": reads, "code": code, "delay": delay, "errors": errors, "after_fall": after_fall,
            "released": released}


def read_probes(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle)
        except ValueError as err:
            raise BenchError(f"{path}: {err}") from err
    if data.ndim != 2 or data.shape[1] != len(names) or len(names) < 2:
        raise BenchError(f"{path}: {data.shape} values under {len(names)} names")
    return dict(zip(["time", *names[1:]], data.T))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "rx_calibration" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    bits = line_bits()

    # far pad edges, then each seed's trim table beside its calibration run
    far = receiver.far_pad_edges(corner, folder / "far")
    tau = SOURCE_OHMS * PAD_FARADS
    rise_ramp, fall_ramp = ramp_for(far["rise"], tau), ramp_for(far["fall"], tau)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {seed: pool.submit(run_seed, corner, folder / f"exit_{seed}", seed, bits, rise_ramp, fall_ramp)
                for seed in SEEDS}
        runs = {seed: job.result() for seed, job in runs.items()}
        tables = {seed: (table_codes(runs[seed]["code"]),
                         pool.submit(receiver.trim_offsets, corner, folder / f"trim_{seed}", seed,
                                     None, table_codes(runs[seed]["code"])))
                  for seed in SEEDS}
        tables = {seed: dict(zip(codes, np.asarray(job.result()[RECEIVER]) * 1e3))
                  for seed, (codes, job) in tables.items()}

    residuals_mv, residuals_steps = {}, {}
    for seed in SEEDS:
        table, run = tables[seed], runs[seed]
        residuals_mv[seed], residuals_steps[seed] = residual(table, run["code"])
        print(f"seed{seed}_code = {run['code']}")
        print(f"seed{seed}_below_mv = {table[max(run['code'] - 1, 0)]:.3f}")
        print(f"seed{seed}_residual_mv = {residuals_mv[seed]:.3f}")
        print(f"seed{seed}_residual_steps = {residuals_steps[seed]:.3f}")
        print(f"seed{seed}_latency_ps = {run['delay'] * 1e12:.1f}")
        print(f"seed{seed}_mismatches = {run['errors']}")
        print(f"seed{seed}_node_above_vl_mv = {run['released'] * 1e3:.2f}")
    print(f"far_rise_ps = {far['rise'] * 1e12:.2f}")
    print(f"far_fall_ps = {far['fall'] * 1e12:.2f}")
    print(f"compared_bits = {len(bits) * len(SEEDS)}")
    print(f"mismatches = {sum(run['errors'] for run in runs.values())}")
    print(f"mismatches_after_fall = {sum(run['after_fall'] for run in runs.values())}")
    print(f"residual_mv = {abs(worst(residuals_mv)[1]):.3f}")
    print(f"residual_steps = {abs(worst(residuals_steps)[1]):.3f}")
    for name in ("far", *(f"trim_{seed}" for seed in SEEDS), *(f"exit_{seed}" for seed in SEEDS)):
        cpu, wall = spice.usage_under(folder / name)
        print(f"{name}_cpu_s = {cpu:.1f}")
    print("\n".join(spice.total_lines()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, receiver.ReceiverError, spice.SpiceError, OSError, ValueError) as err:
        print(f"rx_calibration failed: {err}", file=sys.stderr)
        sys.exit(1)
