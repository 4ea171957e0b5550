#!/usr/bin/env python3
"""Bathtub of the 4 mm lane at ss from the link model, at the code that the
training logic found in the link_model bench's run.

    python3 tools/plot_bathtub.py doc/bathtub_ss.png --run build/signoff/arcplate.sim.link_model/spec/link_model/ss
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
from arcplate import bus, jitter, model, spice  # noqa: E402
from lane import LANE_POSITION  # noqa: E402
from link_model import BER  # noqa: E402

CORNER = "ss"


def run_record(folder):
    """The parameters at the trained trim code and the trained deskew code of
    the transistor benches' lane from a link_model run."""
    folder = Path(folder)
    for name in ("parameters.json", "training/codes.json", "training/trims.json"):
        if not (folder / name).exists():
            raise SystemExit(f"{folder / name} is missing: run the link_model bench at {CORNER} first")
    params = json.loads((folder / "parameters.json").read_text())
    if params.get("corner") != CORNER:
        raise SystemExit(f"{folder} holds parameters for {params.get('corner')!r}, not {CORNER}")
    trim = json.loads((folder / "training/trims.json").read_text())[LANE_POSITION]
    # the clock receiver at the code that its calibration gives, which link_model checks against the logic
    return model.trimmed(params, trim, bus.clock_calibration_code(params)), json.loads((folder / "training/codes.json").read_text())[LANE_POSITION]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("png")
    parser.add_argument("--run", default=str(spice.ROOT / "build" / "signoff" / "arcplate.sim.link_model" / "spec" /
                                             "link_model" / CORNER))
    args = parser.parse_args(argv)
    params, code = run_record(args.run)
    link = model.Link(params)
    noise = params["noise_mv_rms"] * 1e-3
    rj_ps = jitter.random_jitter_ps(jitter.stage_counts())
    supply_ps = jitter.supply_jitter_ps(CORNER)
    rj, supply = rj_ps * 1e-12, supply_ps * 1e-12
    phases = np.linspace(-0.5, 0.5, 401)
    rates = model.random_bathtub(link, code, noise, rj, phases, supply_jitter_s=supply)
    margin = model.random_margin_at_ber(link, code, BER, noise, rj, supply_jitter_s=supply)
    plain = min(model.simulate(link, code, *model.random_patterns(record))["margin_ui"]
                for record in range(model.RANDOM_RECORDS))
    source = (f"{model.RANDOM_RECORDS} records of {model.RANDOM_BITS} random bits on the victim and its four "
              f"neighbours, trained code from {args.run}")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    floor = 1e-30
    axis.semilogy(phases, np.maximum(rates, floor), color="tab:blue", linewidth=1.2)
    axis.axhline(BER, color="tab:red", linewidth=0.8, linestyle="--")
    axis.text(-0.48, BER * 3, f"{BER:g}", color="tab:red", fontsize=8)
    axis.set_ylim(floor, 1)
    axis.set_xlim(-0.5, 0.5)
    axis.set_xlabel("clock moved from the trained position (UI)")
    axis.set_ylabel("estimated error rate")
    axis.set_title(f"Link model, 4 mm, {CORNER}, trained code {code}, random data: margin {plain:.3f} UI, "
                   f"{margin:.3f} UI at {BER:g}\nnode noise {params['noise_mv_rms']:.2f} mV rms, "
                   f"random jitter {rj_ps:.2f} ps rms, supply jitter {supply_ps:.2f} ps (model estimate)",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    size = Path(args.png).stat().st_size
    print(f"wrote {args.png} ({size // 1024} kB): bathtub of the link model at {CORNER}, code {code}, "
          f"{source}; margin {plain:.4f} UI, {margin:.4f} UI at {BER:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
