#!/usr/bin/env python3
"""Held states of the receiver under a 30 mV, 50 ps step on its supply, with opposing neighbours.

Two receivers, each behind its own 4 mm channel with both neighbours, see the
same runs of eight ones and eight zeros after a 1010 preamble. Their input
inverters carry the worst rx_mismatch offset (arcplate.receiver.WORST_OFFSET),
one with the sign that narrows the held one and one with the sign that narrows
the held zero. In every run the supply steps up and back down, and at each
step both neighbours switch against the held level, with their far-end edges
arriving at the step. The first four runs have every neighbour edge on a bit
boundary of the victim, the last four have them in mid-bit.

    python3 benches/rx_supply.py [--corner tt]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import edges, receiver, spice  # noqa: E402
from channel import generate  # noqa: E402

UI = 125e-12
T0 = 200e-12
RAMP = 25e-12
SOURCE_OHMS = 40
PAD_FARADS = 120e-15
LEAD_IN_BITS = 16
RUN_BITS = 8
RUNS = 8
STEP = 30e-3
STEP_EDGE = 50e-12
# supply steps in every run, in bits from the run's first boundary
STEP_BITS = (2, 5)
# a neighbour edge reaches mid-swing at its far pad about 44 ps after its source,
# so the neighbour sources lead the supply step by this much (the bench prints
# the largest miss as neighbour_arrival_ps, about 5 ps)
FLIGHT = 44e-12
# out must reach the run's level within a bit of the victim's source edge
SETTLE = UI

SIDES = {"one": +1, "zero": -1}


class BenchError(RuntimeError):
    pass


def victim_bits():
    lead_in = [(index + 1) % 2 for index in range(LEAD_IN_BITS)]
    runs = []
    for run in range(RUNS):
        runs += [1 - run % 2] * RUN_BITS
    return lead_in + runs + [1]


def run_start(run):
    return T0 + (LEAD_IN_BITS + RUN_BITS * run) * UI


def mid_bit(run):
    return run >= RUNS // 2


def step_times(run):
    shift = UI / 2 if mid_bit(run) else 0.0
    return [run_start(run) + bit * UI + shift for bit in STEP_BITS]


def neighbour_edges(run):
    """(time, level) of neighbour source edges in one run: against the held level at each step."""
    held = 1 - run % 2
    points = []
    for at in step_times(run):
        points.append((at - FLIGHT, 1 - held))
        points.append((at - FLIGHT + UI, held))
    return points


def pwl(points, high):
    """Piecewise-linear source from (time of edge centre, new level) pairs, RAMP edges."""
    level = points[0][1]
    text = [f"0 {high * level:.4g}"]
    for at, new in points[1:]:
        if new == level:
            continue
        text.append(f"{at - RAMP / 2:.5e} {high * level:.4g} {at + RAMP / 2:.5e} {high * new:.4g}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def victim_source(bits, high):
    points = [(0.0, bits[0])] + [(T0 + index * UI, bit) for index, bit in enumerate(bits)]
    return pwl(points, high)


def neighbour_source(bits, high):
    # quiet during the leading bits, at the victim's level from each run's start
    points = [(0.0, bits[0])]
    for run in range(RUNS):
        held = 1 - run % 2
        points.append((run_start(run) - FLIGHT + (UI / 2 if mid_bit(run) else 0.0), held))
        points += neighbour_edges(run)
    return pwl(sorted(points), high)


def supply_source(nominal):
    points = [(0.0, nominal)]
    for run in range(RUNS):
        up, down = step_times(run)
        points += [(up - STEP_EDGE / 2, nominal), (up + STEP_EDGE / 2, nominal + STEP),
                   (down - STEP_EDGE / 2, nominal + STEP), (down + STEP_EDGE / 2, nominal)]
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


def offset_draws(offset, text=None):
    """Draws that shift only the input inverter's threshold by about offset (volts, up)."""
    drawn = receiver.zero_draws(text)
    pair = {}
    for name, (side, sign) in zip(receiver.RECEIVERS, SIDES.items()):
        shifts = dict(drawn[name])
        # a positive delvtrand speeds either device, so the nmos moves the trip down
        shifts["xfront.xinput.nn"] = -sign * offset
        shifts["xfront.xinput.np"] = sign * offset
        pair[name] = shifts
    return pair


def supply_deck(corner, tstop, text=None):
    text = text if text is not None else receiver.netlist()
    params = spice.corners()[corner]
    supply, high = params["vdd"], params["params"]["vddtx"]
    bits = victim_bits()
    lines = ["rx_supply held states under a supply step", spice.header_for(corner),
             spice.ESTIMATE_PARAMS, text, receiver.LOAD, generate.spice_text("trace_4mm"),
             f"vdd vdd 0 {supply_source(supply)}",
             f"vvictim victim_src 0 {victim_source(bits, high)}",
             f"vneighbour neighbour_src 0 {neighbour_source(bits, high)}"]
    lines += [".subckt supply_receiver pad out vdd vss",
              "xbias vh vl vss vss vss vss vdd vdd vss rx_bias",
              "xfront pad out vh vl vss vdd vss rx_frontend",
              "xload out vdd vss receiver_load",
              ".ends supply_receiver"]
    alters = []
    for name, shifts in offset_draws(receiver.WORST_OFFSET, text).items():
        lines += [f"rv_{name} victim_src near0_{name} {SOURCE_OHMS}",
                  f"rn1_{name} neighbour_src near1_{name} {SOURCE_OHMS}",
                  f"rn2_{name} neighbour_src near2_{name} {SOURCE_OHMS}"]
        for line in range(3):
            lines += [f"cnear{line}_{name} near{line}_{name} 0 {PAD_FARADS:.4g}",
                      f"cfar{line}_{name} far{line}_{name} 0 {PAD_FARADS:.4g}"]
        # the neighbours' own receivers load their far pads through Cc
        lines += [f"ccn1_{name} far1_{name} 0 5f", f"ccn2_{name} far2_{name} 0 5f",
                  f"xtrace_{name} near0_{name} near1_{name} near2_{name} "
                  f"far0_{name} far1_{name} far2_{name} trace_4mm",
                  f"x{name} far0_{name} out_{name} vdd 0 supply_receiver"]
        alters += receiver.alter_lines(shifts, f"x{name}")
    vectors = " ".join(f"v(far0_{name}) v(out_{name})" for name in receiver.RECEIVERS)
    vectors += " v(far1_data) v(xdata.vh) v(xdata.vl) v(xdata.xfront.node) v(xclock.xfront.node) v(vdd)"
    control = spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", "supply.dat", vectors)
    control = control.replace(".control\n", ".control\n" + "\n".join(alters) + "\n", 1)
    lines.append(control)
    return "\n".join(lines)


def count_flips(t, out, supply, runs=RUNS, start=run_start, settle=SETTLE):
    """Held-state flips in every run, after the receiver's own transition into the run.

    Out must cross mid-rail exactly once, in the run's direction, within
    settle of the run's first boundary plus one bit; a run whose transition
    is missing fails the bench. Any later crossing before the next run's
    first boundary counts one flip for the run.
    """
    t, out = np.asarray(t, float), np.asarray(out, float)
    flips = 0
    for run in range(runs):
        held = 1 - run % 2
        begin, end = start(run), start(run + 1)
        into = (t >= begin) & (t <= begin + settle)
        crossings = edges.crossings(t[into], out[into], supply / 2, "both")
        direction = edges.crossings(t[into], out[into], supply / 2, "rise" if held else "fall")
        if crossings.size != 1 or direction.size != 1:
            raise BenchError(f"run {run}: out crosses mid-rail {crossings.size} times on its "
                             f"way into the held {'one' if held else 'zero'}")
        window = (t > begin + settle) & (t <= end)
        if window.sum() < 2:
            raise BenchError(f"run {run}: no samples in the held window")
        if edges.crossings(t[window], out[window], supply / 2, "both").size:
            flips += 1
    return flips


def closest_approach(t, node, vdd, trip, sign, runs=RUNS, start=run_start, settle=SETTLE):
    """Least distance of the held node from its threshold in the runs of one level.

    The threshold is taken to follow half of the supply's move, as an inverter's
    does, so this is an estimate beside the flip count, which is the measure.
    """
    held = 1 if sign > 0 else 0
    distances = []
    for run in range(runs):
        if 1 - run % 2 != held:
            continue
        # stop a quarter bit early, where the next run's edges begin to arrive
        window = (t > start(run) + settle) & (t <= start(run + 1) - settle / 4)
        moving = trip + (vdd[window] - vdd[0]) / 2
        distances.append(np.min(sign * (node[window] - moving)))
    if not distances:
        raise BenchError("no run holds that level")
    return min(distances)


def read_supply(path, count):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise BenchError(f"{path}: {data.shape}, expected {count + 1} columns")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    supply = spice.corners()[corner]["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "rx_supply" / corner)
    folder.mkdir(parents=True, exist_ok=True)

    tstop = run_start(RUNS) + 2 * UI
    spice.run(supply_deck(corner, tstop), folder, "supply", tstop=tstop, timeout=900)
    data = read_supply(folder / "supply.dat", 2 * len(receiver.RECEIVERS) + 6)
    t = data[:, 0]
    flips = {}
    for index, (name, side) in enumerate(zip(receiver.RECEIVERS, SIDES)):
        flips[side] = count_flips(t, data[:, 2 + 2 * index], supply)
    step = np.ptp(data[:, -1])
    if abs(step - STEP) > 1e-3:
        raise BenchError(f"supply stepped by {step * 1e3:.1f} mV, not {STEP * 1e3:.0f} mV")

    # neighbour far-pad edge against the supply step, and vh and vl under traffic
    high = spice.corners()[corner]["params"]["vddtx"]
    arrivals = edges.crossings(t, data[:, 5], high / 2, "both")
    steps = np.array([at for run in range(RUNS) for at in step_times(run)])
    nearest = np.array([arrivals[np.argmin(np.abs(arrivals - at))] for at in steps])
    arrival = np.max(np.abs(nearest - steps))
    print(f"neighbour_arrival_ps = {arrival * 1e12:.1f}")
    if arrival > UI / 4:
        raise BenchError(f"neighbour edges reach the far pad {arrival * 1e12:.0f} ps from the supply step")
    # the first preamble edge can push the held state further and pump far more charge
    # than a data edge, so the shift is read after eight bits of 1010
    traffic = (t > T0 + 8 * UI) & (t < run_start(0))
    print(f"vh_traffic_shift_mv = {np.max(np.abs(data[traffic, 6] - data[0, 6])) * 1e3:.2f}")
    print(f"vl_traffic_shift_mv = {np.max(np.abs(data[traffic, 7] - data[0, 7])) * 1e3:.2f}")

    levels = receiver.case_levels(corner, folder / "offsets",
                                  {"worst": offset_draws(receiver.WORST_OFFSET)})["worst"]
    for index, (name, side) in enumerate(zip(receiver.RECEIVERS, SIDES)):
        trip, vh, vl = levels[name]
        print(f"offset_{side}_mv = {(trip - (vh + vl) / 2) * 1e3:.2f}")
        margin = vh - trip if side == "one" else trip - vl
        print(f"static_margin_{side}_mv = {margin * 1e3:.2f}")
        closest = closest_approach(t, data[:, 8 + index], data[:, -1], trip, SIDES[side])
        print(f"closest_{side}_mv = {closest * 1e3:.2f}")
    print(f"flips_held_one = {flips['one']}")
    print(f"flips_held_zero = {flips['zero']}")
    print(f"cases = {2 * RUNS * len(STEP_BITS)}")
    print(f"flips = {flips['one'] + flips['zero']}")
    print("\n".join(spice.total_lines()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, receiver.ReceiverError, spice.SpiceError, OSError, ValueError) as err:
        print(f"rx_supply failed: {err}", file=sys.stderr)
        sys.exit(1)
