#!/usr/bin/env python3
"""80 mV coupled step through the data and clock receivers of 64 fixed mismatch seeds.

Every device of rx_frontend and rx_bias in both receivers takes delvtrand drawn
with sigma 15 mV over the root of its fin count (arcplate.receiver.draws), for
seeds 1 to 64 in increasing order. The pad is driven through 50 ohm with the
4 mm far pad's own 20-80% edge times at the corner, and its step is 80 mV over
alpha, alpha being measured at 20 GHz around the held one at the same corner,
so that 80 mV reaches the node before the feedback acts.

    python3 benches/rx_mismatch.py [--corner tt]
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import edges, receiver, spice  # noqa: E402

STEP = 80e-3
SOURCE_OHMS = 50
PAD_FARADS = 120e-15
# a preamble of twice the step sets a held one from any operating point, then a
# falling and a rising test step, each after about ten feedback time constants
LEAD_IN_AT = 100e-12
FALL_AT = 700e-12
RISE_AT = 1400e-12
TSTOP = 2100e-12
HELD_WINDOW = (500e-12, 690e-12)


class BenchError(RuntimeError):
    pass


def ramp_for(rise_2080, tau):
    """0-100% time of a linear ramp that gives rise_2080 behind a first-order lag tau."""
    if not rise_2080 > 0 or tau < 0:
        raise BenchError(f"edge {rise_2080} s or lag {tau} s out of range")

    def measured(ramp):
        t = np.linspace(0, ramp + 12 * tau, 20001)
        if tau == 0:
            v = np.clip(t / ramp, 0, 1)
        else:
            inside = (t - tau * (1 - np.exp(-t / tau))) / ramp
            after = 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-t / tau)
            v = np.where(t <= ramp, inside, after)
        return np.interp(0.8, v, t) - np.interp(0.2, v, t)

    if measured(1e-15) >= rise_2080:
        raise BenchError(f"a lag of {tau} s alone is slower than {rise_2080} s")
    low, high = 1e-15, rise_2080 / 0.6
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if measured(middle) < rise_2080 else (low, middle)
    return (low + high) / 2


def pad_source(amplitude, rise_ramp, fall_ramp):
    points = [(0, 0), (LEAD_IN_AT, 0), (LEAD_IN_AT + rise_ramp, 2 * amplitude),
              (FALL_AT, 2 * amplitude), (FALL_AT + fall_ramp, amplitude),
              (RISE_AT, amplitude), (RISE_AT + rise_ramp, 2 * amplitude)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.5e}" for t, v in points) + ")"


def step_deck(corner, seeds, amplitude, rise_ramp, fall_ramp, text=None):
    """Both receivers on one driven pad each, one transient a seed in a single session."""
    text = text if text is not None else receiver.netlist()
    lines = ["rx_mismatch coupled steps", spice.header_for(corner), spice.ESTIMATE_PARAMS, text,
             receiver.LOAD,
             ".subckt step_receiver pad out vdd vss vload",
             "xbias vh vl vss vss vss vss vdd vdd vss rx_bias",
             "xfront pad out vh vl vss vdd vss rx_frontend",
             "xload out vload vss receiver_load",
             ".ends step_receiver",
             "vdd vdd 0 {vdd}",
             "vload vload 0 {vdd}",
             f"vstep src 0 {pad_source(amplitude, rise_ramp, fall_ramp)}"]
    vectors = []
    for name in receiver.RECEIVERS:
        lines += [f"r{name} src pad_{name} {SOURCE_OHMS}",
                  f"c{name} pad_{name} 0 {PAD_FARADS:.4g}",
                  f"x{name} pad_{name} out_{name} vdd 0 vload step_receiver"]
        vectors += [f"v(pad_{name})", f"v(out_{name})"]
    vectors.append("i(vdd)")
    control = [".control", "set wr_singlescale", "option numdgt=7"]
    for seed in seeds:
        drawn = receiver.draws(seed, text) if seed is not None else receiver.zero_draws(text)
        for name in receiver.RECEIVERS:
            control += receiver.alter_lines(drawn[name], f"x{name}")
        tag = receiver.run_name(seed)
        control += [f"tran 1p {TSTOP:.4e} 0 1p",
                    f"wrdata step_{tag}.dat {' '.join(vectors)}",
                    f"let end_{tag} = time[length(time)-1]", f"print end_{tag}", "destroy all"]
    lines += control + ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def step_delays(t, pad, out, supply, fall_at=FALL_AT, rise_at=RISE_AT):
    """Pad mid-point to out mid-rail for the falling and the rising test step, in seconds.

    The pad must sit at its upper level before the falling step, and out must
    hold a one before it, a zero before the rising step and a one at the end.
    """
    t, pad = np.asarray(t, float), np.asarray(pad, float)
    out = np.asarray(out, float)
    upper = np.interp(fall_at, t, pad)
    lower = np.interp(rise_at, t, pad)
    if not upper - lower > 0:
        raise BenchError(f"pad does not step down between {fall_at} and {rise_at} s")
    middle = (upper + lower) / 2
    for at, level, label in ((fall_at, 1, "one"), (rise_at, 0, "zero"), (t[-1], 1, "one")):
        held = np.interp(at, t, out)
        if abs(held - level * supply) > 0.1 * supply:
            raise BenchError(f"out is {held:.3f} V at {at:.4g} s, not a held {label}")
    result = {}
    for name, start, stop in (("fall", fall_at, rise_at), ("rise", rise_at, t[-1])):
        window = (t >= start) & (t <= stop)
        pad_mid = edges.crossings(t[window], pad[window], middle, name)
        out_mid = edges.crossings(t[window], out[window], supply / 2, name)
        if pad_mid.size != 1:
            raise BenchError(f"pad crosses its mid-point {pad_mid.size} times on the {name}")
        if out_mid.size != 1:
            raise BenchError(f"out crosses mid-rail {out_mid.size} times on the {name}")
        result[name] = out_mid[0] - pad_mid[0]
    return result


def read_step(path):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path)
    columns = 2 * len(receiver.RECEIVERS) + 2
    if data.ndim != 2 or data.shape[1] != columns:
        raise BenchError(f"{path}: {data.shape}, expected {columns} columns")
    return data


def run_ends(log_text, seeds):
    """Every seed's transient must reach TSTOP."""
    for seed in seeds:
        tag = receiver.run_name(seed)
        found = re.findall(rf"^\s*end_{tag}\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
        if not found or float(found[-1]) < TSTOP * (1 - 1e-6):
            raise BenchError(f"transient of seed {tag} stopped early or was not run")


def worst_delay(delays):
    """(seed, receiver, direction, seconds) of the longest delay in {seed: {receiver: {dir: s}}}."""
    worst = None
    for seed, pair in delays.items():
        for name, directions in pair.items():
            for direction, value in directions.items():
                if not np.isfinite(value):
                    raise BenchError(f"delay of seed {seed} {name} {direction} is not finite")
                if worst is None or value > worst[3]:
                    worst = (seed, name, direction, value)
    if worst is None:
        raise BenchError("no delay measured")
    return worst


def offset_sigma(offsets):
    values = np.array([[pair[name] for name in receiver.RECEIVERS] for pair in offsets.values()])
    if values.size < 3 or not np.isfinite(values).all():
        raise BenchError(f"{values.size} offsets, not enough or not finite")
    return float(values.std(ddof=1)), float(values.mean()), float(np.abs(values).max())


def held_power(t, current, supply, window=HELD_WINDOW):
    """Mean power from the supply over the window, for the receivers in the run."""
    inside = (t >= window[0]) & (t <= window[1])
    if inside.sum() < 2:
        raise BenchError("no samples in the held window")
    return -np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]) * supply


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    supply = spice.corners()[corner]["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "rx_mismatch" / corner)
    folder.mkdir(parents=True, exist_ok=True)

    # edge rate and coupling ratio at this corner
    with ThreadPoolExecutor(max_workers=2) as pool:
        edges_job = pool.submit(receiver.far_pad_edges, corner, folder / "far")
        alpha_job = pool.submit(receiver.coupling_ratio, corner, folder / "alpha")
        far, alpha = edges_job.result(), alpha_job.result()
    amplitude = STEP / alpha
    tau = SOURCE_OHMS * PAD_FARADS
    rise_ramp, fall_ramp = ramp_for(far["rise"], tau), ramp_for(far["fall"], tau)
    print(f"far_rise_ps = {far['rise'] * 1e12:.2f}")
    print(f"far_fall_ps = {far['fall'] * 1e12:.2f}")
    print(f"alpha = {alpha:.4f}")
    print(f"pad_step_mv = {amplitude * 1e3:.1f}")

    # steps and offsets, one ngspice session each
    seeds = [None, *receiver.SEEDS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        deck = step_deck(corner, seeds, amplitude, rise_ramp, fall_ramp)
        step_job = pool.submit(spice.run, deck, folder / "step", "step", None, 1800)
        levels_job = pool.submit(receiver.seed_levels, corner, folder / "offsets", seeds)
        log, levels = step_job.result(), levels_job.result()
    run_ends(log, seeds)

    delays = {}
    for seed in seeds:
        data = read_step(folder / "step" / f"step_{receiver.run_name(seed)}.dat")
        pair = {}
        for index, name in enumerate(receiver.RECEIVERS):
            pair[name] = step_delays(data[:, 0], data[:, 1 + 2 * index], data[:, 2 + 2 * index], supply)
        delays[seed] = pair
        if seed is None:
            power = held_power(data[:, 0], data[:, -1], supply) / len(receiver.RECEIVERS)
    nominal = delays.pop(None)

    offsets = {seed: {name: trip - (vh + vl) / 2 for name, (trip, vh, vl) in pair.items()}
               for seed, pair in levels.items() if seed is not None}
    sigma, mean, largest = offset_sigma(offsets)
    trip, vh, vl = levels[None]["data"]
    seed, name, direction, value = worst_delay(delays)
    lane_seed = receiver.first_lane_seed(offsets, sigma)

    print(f"h_high_mv = {(vh - trip) * 1e3:.2f}")
    print(f"h_low_mv = {(trip - vl) * 1e3:.2f}")
    print(f"static_power_uw = {power * 1e6:.2f}")
    print(f"delay_nominal_ps = {max(max(pair.values()) for pair in nominal.values()) * 1e12:.2f}")
    print(f"delay_ps = {value * 1e12:.2f}")
    print(f"worst_seed = {seed}")
    print(f"worst_is_clock = {int(name == 'clock')}")
    print(f"worst_is_rise = {int(direction == 'rise')}")
    print(f"samples = {len(delays)}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"offset_mean_mv = {mean * 1e3:.3f}")
    print(f"offset_max_mv = {largest * 1e3:.2f}")
    print(f"worst_seed_offset_mv = {offsets[seed][name] * 1e3:.2f}")
    print(f"lane_seed = {receiver.LANE_SEED}")
    print(f"lane_seed_data_offset_mv = {offsets[receiver.LANE_SEED]['data'] * 1e3:.2f}")
    print(f"lane_seed_clock_offset_mv = {offsets[receiver.LANE_SEED]['clock'] * 1e3:.2f}")
    print(f"first_seed_at_one_sigma = {lane_seed}")
    print("\n".join(spice.total_lines()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, receiver.ReceiverError, spice.SpiceError, OSError, ValueError) as err:
        print(f"rx_mismatch failed: {err}", file=sys.stderr)
        sys.exit(1)
