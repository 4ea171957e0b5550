#!/usr/bin/env python3
"""Training trace of the 17 lanes on the link model.

    python3 tools/plot_training.py doc/training_trace_tt.png [--trace build/run/link_model/tt/training/trace.json]

The trace is the one that the link_model bench's training run writes: the
codes of every lane at each change, against word clocks since the start.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output")
    parser.add_argument("--trace", default=str(ROOT / "build" / "run" / "link_model" / "tt" / "training" / "trace.json"))
    parser.add_argument("--title", default="training on the link model, tt")
    args = parser.parse_args(argv)
    data = json.loads(Path(args.trace).read_text())
    steps = data["trace"]
    if not steps:
        raise SystemExit(f"{args.trace} holds no code change")
    end = data["word_clocks"]
    lanes = len(steps[0][1])
    failed = data["failed_lane"]

    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    for lane in range(lanes):
        times = [words for words, _ in steps] + [end]
        codes = [values[lane] for _, values in steps]
        codes.append(codes[-1])
        style = dict(color="tab:red", linewidth=1.4, zorder=3) if lane == failed else \
            dict(color="tab:blue", linewidth=0.6, alpha=0.5)
        axes.step(times, codes, where="post", **style)
    # each good lane's window, side by side past the end of training
    for lane, (left, right) in enumerate(data["windows"]):
        if lane == failed:
            continue
        x = end * (1.02 + 0.006 * lane)
        axes.plot([x, x], [left, right], color="tab:green", linewidth=1.0)

    # step boundaries: the first coarse code, the first code that differs between lanes, the centres
    spread = [words for words, values in steps if len(set(values)) > 1]
    marks = [("coarse", steps[1][0] if len(steps) > 1 else None),
             ("fine", spread[0] if spread else None),
             ("align", spread[-1] if spread else None)]
    for height, (name, words) in zip((123, 115, 107), marks):
        if words is None:
            continue
        axes.axvline(words, color="grey", linestyle=":", linewidth=0.8)
        axes.text(words + end * 0.005, height, name, fontsize=7, color="grey")
    axes.plot([], [], color="tab:blue", linewidth=0.6, label="good lanes")
    axes.plot([], [], color="tab:red", linewidth=1.4, label=f"lane {failed}, stuck at 0, repaired")
    axes.plot([], [], color="tab:green", linewidth=0.8, label="trained windows")
    axes.set_xlabel("word clocks since start of training")
    axes.set_ylabel("deskew code")
    axes.set_xlim(0, end * 1.14)
    axes.set_ylim(-2, 130)
    axes.set_title(f"{args.title}: {end} word clocks")
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
