#!/usr/bin/env python3
"""Bathtub of the 4 mm lane at ss from the link model.

    python3 tools/plot_bathtub.py doc/bathtub_ss.png [--params build/run/link_model/ss/parameters.json]

Without the link_model bench's parameter file the blocks are characterised at
ss first (about 3 CPU minutes, two ngspice runs at once).
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from arcplate import model, spice  # noqa: E402
from link_model import BER, RJ_PS_RMS  # noqa: E402

CORNER = "ss"


def parameters(path):
    if path.exists():
        return json.loads(path.read_text()), f"parameters from {path}"
    from arcplate import characterise
    folder = spice.ROOT / "build" / "model" / CORNER
    print(f"{path} is missing, so the blocks are characterised at {CORNER}", flush=True)
    found = characterise.characterise(CORNER, folder)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1, default=float))
    return found, "parameters characterised for this plot"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("png")
    parser.add_argument("--params", default=str(spice.ROOT / "build" / "run" / "link_model" / CORNER /
                                                "parameters.json"))
    args = parser.parse_args(argv)
    params, source = parameters(Path(args.params))
    link = model.Link(params)
    code = model.centre_code(link)
    noise = params["noise_mv_rms"] * 1e-3
    rj = RJ_PS_RMS * 1e-12
    phases = np.linspace(-0.5, 0.5, 401)
    rates = model.bathtub(link, code, noise, rj, phases)
    margin = model.margin_at_ber(link, code, BER, noise, rj)
    plain = model.simulate(link, code)["margin_ui"]

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    floor = 1e-30
    axis.semilogy(phases, np.maximum(rates, floor), color="tab:blue", linewidth=1.2)
    axis.axhline(BER, color="tab:red", linewidth=0.8, linestyle="--")
    axis.text(-0.48, BER * 3, f"{BER:g}", color="tab:red", fontsize=8)
    axis.set_ylim(floor, 1)
    axis.set_xlim(-0.5, 0.5)
    axis.set_xlabel("clock moved from the trained position (UI)")
    axis.set_ylabel("estimated error rate")
    axis.set_title(f"Link model, 4 mm, {CORNER}, code {code}: margin {plain:.3f} UI, "
                   f"{margin:.3f} UI at {BER:g}\nnode noise {params['noise_mv_rms']:.2f} mV rms, "
                   f"random jitter {RJ_PS_RMS:.2f} ps rms (model estimate)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    size = Path(args.png).stat().st_size
    print(f"wrote {args.png} ({size // 1024} kB): bathtub of the link model at {CORNER}, code {code}, "
          f"{source}; margin {plain:.4f} UI, {margin:.4f} UI at {BER:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
