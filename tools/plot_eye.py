#!/usr/bin/env python3
"""Eye at the samplers' input from a lane run, folded on the ck rising edges.

    python3 tools/plot_eye.py build/run/lane_4mm/tt/lane.dat doc/eye_4mm_tt.png --title "..."
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from arcplate import edges  # noqa: E402
import lane  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--skip", type=float, default=4e-9, help="leading bits left out (s)")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    table = lane.read_columns(args.data)
    t = table["time"]
    difference = table["dout"] - table["doutb"]
    clocks = edges.crossings(t, table["ck"], args.vdd / 2, "rise")
    clocks = clocks[(clocks > args.skip) & (clocks < t[-1] - lane.UI)]
    if clocks.size < 4:
        raise SystemExit("too few clock edges to fold")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    span = np.linspace(-lane.UI, lane.UI, 400)
    for clock in clocks:
        axis.plot(span * 1e12, np.interp(clock + span, t, difference), color="tab:blue",
                  linewidth=0.6, alpha=0.5)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_xlim(-lane.UI * 1e12, lane.UI * 1e12)
    axis.set_xlabel("time from ck rising edge (ps); ckb rises at -125 and +125 ps")
    axis.set_ylabel("out - outb (V)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
