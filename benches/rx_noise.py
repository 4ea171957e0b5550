#!/usr/bin/env python3
"""Held states of the receiver on the receive die's supply network, with 15 neighbour receive slices drawing current.

The two receivers of rx_supply, with the worst rx_mismatch offset narrowing
the held one on one and the held zero on the other, see the same runs of
eight ones and eight zeros after a 1010 preamble, and both neighbour traces
switch against the held level as in rx_supply. Their supply is the die node
of the receive die's network, from which the current of 15 neighbour receive
slices on PRBS7 of the bus's lane offsets is drawn. The slices' current
shapes come from a short run of the lane's receive slice at the same corner.

    python3 benches/rx_noise.py [--corner tt]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import receiver, spice, supply_network  # noqa: E402
from channel import generate  # noqa: E402
import rx_supply  # noqa: E402
from rx_supply import PAD_FARADS, RUNS, SOURCE_OHMS, UI, run_start  # noqa: E402

# a shorter record of the receive slice than the lane bench's, on a 5 ps step
# ceiling, which keeps the bench inside its time; the fit starts after reset
SHAPE_BITS = 36
SHAPE_STEP = 5e-12
SHAPE_SETTLE = 1.2e-9


class BenchError(RuntimeError):
    pass


def noise_deck(corner, shapes, tstop, text=None):
    text = text if text is not None else receiver.netlist()
    supplies = spice.corner_supplies(corner)
    high = supplies["vddtx"]
    bits = rx_supply.victim_bits()
    count = int(np.ceil(tstop / UI)) + 1
    grid, current = supply_network.neighbour_current(shapes, rx_supply.T0, count, tstop)
    lines = ["rx_noise held states on the receive die's supply network", spice.header_for(corner),
             spice.ESTIMATE_PARAMS, text, receiver.LOAD, generate.spice_text("trace_4mm"),
             supply_network.NETWORK,
             "vboard board 0 {vdd}",
             "xnetwork board vdd 0 supply_network",
             supply_network.current_source("neighbours", "vdd", grid, current),
             f"vvictim victim_src 0 {rx_supply.victim_source(bits, high)}",
             f"vneighbour neighbour_src 0 {rx_supply.neighbour_source(bits, high)}"]
    lines += [".subckt noise_receiver pad out vdd vss",
              "xbias vh vl vss vss vss vss vdd vdd vss rx_bias",
              "xfront pad out vh vl vss vdd vss rx_frontend",
              "xload out vdd vss receiver_load",
              ".ends noise_receiver"]
    alters = []
    for name, shifts in rx_supply.offset_draws(receiver.WORST_OFFSET, text).items():
        lines += [f"rv_{name} victim_src near0_{name} {SOURCE_OHMS}",
                  f"rn1_{name} neighbour_src near1_{name} {SOURCE_OHMS}",
                  f"rn2_{name} neighbour_src near2_{name} {SOURCE_OHMS}"]
        for line in range(3):
            lines += [f"cnear{line}_{name} near{line}_{name} 0 {PAD_FARADS:.4g}",
                      f"cfar{line}_{name} far{line}_{name} 0 {PAD_FARADS:.4g}"]
        lines += [f"ccn1_{name} far1_{name} 0 5f", f"ccn2_{name} far2_{name} 0 5f",
                  f"xtrace_{name} near0_{name} near1_{name} near2_{name} "
                  f"far0_{name} far1_{name} far2_{name} trace_4mm",
                  f"x{name} far0_{name} out_{name} vdd 0 noise_receiver"]
        alters += receiver.alter_lines(shifts, f"x{name}")
    vectors = " ".join(f"v(out_{name}) v(x{name}.xfront.node) v(x{name}.vh) v(x{name}.vl)"
                       for name in receiver.RECEIVERS)
    vectors += " v(vdd)"
    control = spice.tran_control(f".tran 1p {tstop:.5e} 0 2p", "noise.dat", vectors)
    control = control.replace(".control\n", ".control\n" + "\n".join(alters) + "\n", 1)
    lines.append(control)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    supply = spice.corners()[corner]["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "rx_noise" / corner)
    folder.mkdir(parents=True, exist_ok=True)

    shapes = supply_network.receive_shapes(corner, folder / "shapes", count=SHAPE_BITS,
                                           max_step=SHAPE_STEP, settle=SHAPE_SETTLE)
    print(f"neighbour_mean_ma = {shapes['mean'] * 1e3:.3f}")
    print(f"neighbour_fit_rms_ma = {shapes['rms_error'] * 1e3:.3f}")

    tstop = run_start(RUNS) + 2 * UI
    spice.run(noise_deck(corner, shapes, tstop), folder, "noise", tstop=tstop, timeout=900)
    data = rx_supply.read_supply(folder / "noise.dat", 4 * len(receiver.RECEIVERS) + 1)
    t, vdd = data[:, 0], data[:, -1]
    start, stop = run_start(0), run_start(RUNS)

    flips = {}
    excursions = []
    for index, (name, side) in enumerate(zip(receiver.RECEIVERS, rx_supply.SIDES)):
        out, node, vh, vl = (data[:, 1 + 4 * index + column] for column in range(4))
        flips[side] = rx_supply.count_flips(t, out, supply)
        excursions.append(supply_network.held_excursion(t, node, vh, vl, start, stop))
    dip, spread = supply_network.droop(t, vdd, supply, start, stop)
    if not spread > 1e-4:
        raise BenchError(f"the die node moved by only {spread * 1e3:.3f} mV: no neighbour current reached it")
    print(f"droop_mv = {dip * 1e3:.2f}")
    print(f"supply_pp_mv = {spread * 1e3:.2f}")
    print(f"held_excursion_mv = {max(excursions) * 1e3:.2f}")
    print(f"flips_held_one = {flips['one']}")
    print(f"flips_held_zero = {flips['zero']}")
    print(f"cases = {2 * RUNS}")
    print(f"flips = {flips['one'] + flips['zero']}")
    print("\n".join(spice.total_lines()))
    if flips["one"] + flips["zero"]:
        raise BenchError(f"{flips['one'] + flips['zero']} held states flipped")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, receiver.ReceiverError, spice.SpiceError, supply_network.NoiseError,
            rx_supply.BenchError, OSError, ValueError) as err:
        print(f"rx_noise failed: {err}", file=sys.stderr)
        sys.exit(1)
