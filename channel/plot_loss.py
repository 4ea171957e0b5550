#!/usr/bin/env python3
"""Insertion loss of the channel model's traces from ngspice .ac runs, into doc/channel_loss.png."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from channel import generate  # noqa: E402

STEP = 0.05e9
POINTS = 400
MARK = 4e9
OUTPUT = generate.ROOT / "doc" / "channel_loss.png"


def main():
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name in generate.TRACES:
        folder = generate.ROOT / "build" / "work" / "channel" / f"{name}_loss"
        frequency, _, s21 = generate.ac_sweep(name, folder, STEP, STEP * POINTS, POINTS)
        gain = [20 * math.log10(abs(value)) for value in s21]
        marked = min(range(POINTS), key=lambda index: abs(frequency[index] - MARK))
        params = generate.load(name)
        line, = axes.plot([f / 1e9 for f in frequency], gain, label=f"{params['length_mm']:g} mm")
        axes.plot(frequency[marked] / 1e9, gain[marked], "o", color=line.get_color())
        axes.annotate(f"{gain[marked]:.2f} dB", (frequency[marked] / 1e9, gain[marked]),
                      textcoords="offset points", xytext=(8, 6))
        print(f"{name}: |S21| {gain[marked]:.3f} dB at {frequency[marked] / 1e9:g} GHz")

    axes.axvline(MARK / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Interposer traces, channel model (RLGC ladder, 50 Ω ports, ngspice .ac)",
                   fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(title="trace")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    print(f"{OUTPUT.relative_to(generate.ROOT)}: {OUTPUT.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
