#!/usr/bin/env python3
"""Block characterisation and the link model at one corner: python3 benches/link_model.py [--corner tt]"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from arcplate import bus, characterise, jitter, model, spice  # noqa: E402
import logic  # noqa: E402
from lane import LANE_POSITION  # noqa: E402

BER = 1e-15

# left out of the printed parameters; the noise is printed beside the margin it sets
SKIPPED = {"corner", "trace", "step_dt_ps", "xtalk_lead_ps", "characterise_wall_s", "noise_mv_rms"}


def figures(params):
    """Scalar parameters, and a few figures of the waveform tables."""
    lines = []
    for name, value in params.items():
        if name in SKIPPED or isinstance(value, (list, tuple, str)):
            continue
        lines.append((name, value))
    for kind in ("rise", "fall"):
        lines.append((f"pad_{kind}_swing_mv", params[f"pad_{kind}_v"][-1] * 1e3))
    for name in ("n1", "n2"):
        for level in ("", "_high"):
            lines.append((f"xtalk_{name}{level}_peak_mv", max(params[f"xtalk_{name}{level}_v"], key=abs) * 1e3))
            lines.append((f"xtalk_{name}_fall{level}_peak_mv",
                          max(params[f"xtalk_{name}_fall{level}_v"], key=abs) * 1e3))
    for kind in ("rise", "fall"):
        vod, delay = params[f"td_{kind}_vod_mv"], params[f"td_{kind}_ps"]
        lines += [(f"td_{kind}_points", len(vod)),
                  (f"td_{kind}_least_vod_mv", vod[0]), (f"td_{kind}_at_least_vod_ps", delay[0]),
                  (f"td_{kind}_most_vod_mv", vod[-1]), (f"td_{kind}_at_most_vod_ps", delay[-1])]
    for bit, weight in enumerate(params["deskew_weight_ps"]):
        lines.append((f"deskew_weight{bit}_ps", weight))
    # how far the bits since the last edge move the line's delay of one direction
    for index, code in enumerate(params["deskew_gap_codes"]):
        spread = max(np.ptp(params[f"deskew_gap_{kind}_ps"][index]) for kind in ("rise", "fall"))
        lines.append((f"deskew_gap_spread_code{code}_ps", spread))
    return lines


def number(value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    return f"{float(value):.4g}"


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "link_model" / corner)
    folder.mkdir(parents=True, exist_ok=True)

    stages = spice.Stages()
    params = characterise.characterise(corner, folder / "blocks", jobs=args.jobs)
    stages.mark("characterisation")
    for name, value in figures(params):
        print(f"{name} = {number(value)}")
    (folder / "parameters.json").write_text(json.dumps(params, indent=1, default=float))

    # the logic trains all 17 lanes on this corner's model, one lane stuck and
    # the lane that the transistor benches run on its own offsets with no skew
    record, codes, trims = logic.train(params, folder / "training", own_lane=LANE_POSITION)
    stages.mark("training")
    if "status" not in record:
        raise logic.LogicError(f"the training case recorded no status: {record}")
    print(f"training_failed_lane = {bus.TRAINING_FAILED_LANE}")
    print(f"training_status = {int(record['status'], 16)}")
    print(f"training_repair = {record['repair']}")
    print(f"training_refclks = {record['refclks']}")
    # the row's figure stands only when all 16 logical lanes pass
    if record["passed"]:
        print(f"training_word_clocks = {record['word_clocks']}")
    else:
        print(f"training did not pass, so training_word_clocks is not printed: {record}", file=sys.stderr)

    # margins at the codes that the logic calibrated and trained for that lane
    if codes is None or trims is None:
        print("training gave no codes, so the model's margins are not printed", file=sys.stderr)
    else:
        trim = trims[LANE_POSITION]
        clock = record.get("clock_trim")
        predicted = bus.clock_calibration_code(params)
        if clock != predicted:
            raise logic.LogicError(f"the logic calibrated clock trim code {clock}, the rule gives {predicted}")
        link = model.Link(model.trimmed(params, trim, clock))
        print(f"trim_code = {trim}")
        print(f"clock_trim_code = {clock}")
        print(f"trimmed_offset_data_mv = {link.offset['data'] * 1e3:.2f}")
        print(f"trimmed_offset_clock_mv = {link.offset['clock'] * 1e3:.2f}")
        code = codes[LANE_POSITION]
        found = model.simulate(link, code)
        if found["errors"]:
            raise model.ModelError(f"{found['errors']} errors at the trained code {code}")
        noise = params["noise_mv_rms"] * 1e-3
        counts = jitter.stage_counts()
        rj = jitter.random_jitter_ps(counts)
        supply = jitter.supply_jitter_ps(corner)
        at_ber = model.random_margin_at_ber(link, code, BER, noise, rj * 1e-12, supply_jitter_s=supply * 1e-12)
        # the supply jitter comes off every slack in full, so the same margin without it is exact
        quiet = at_ber + supply * 1e-12 / model.UI
        print(f"model_code = {code}")
        print(f"model_centre_code = {model.centre_code(link)}")
        print(f"model_bits = {found['decisions']}")
        print(f"model_errors = {found['errors']}")
        print(f"model_setup_ps = {found['setup_ps']:.2f}")
        print(f"model_hold_ps = {found['hold_ps']:.2f}")
        print(f"model_centre_error_ps = {found['centre_error_ps']:.2f}")
        print(f"model_margin_ui = {found['margin_ui']:.4f}")
        print(f"noise_mv_rms = {params['noise_mv_rms']:.3f}")
        for name, count in counts.items():
            print(f"rj_stages_{name} = {count}")
        print(f"rj_ps_per_stage = {jitter.STAGE_JITTER_PS:.3f}")
        print(f"rj_ps_rms = {rj:.3f}")
        print(f"supply_jitter_ps = {supply:.2f}")
        print(f"random_records = {model.RANDOM_RECORDS}")
        print(f"random_bits_per_record = {model.RANDOM_BITS}")
        print(f"margin_1e15_ideal_supply_ui = {quiet:.4f}")
        print(f"margin_1e15_ui = {at_ber:.4f}")
        eye = model.random_eye(link, code)
        print(f"random_margin_ui = {eye['margin_ui']:.4f}")
        print(f"random_setup_ps = {eye['setup_ps']:.2f}")
        print(f"random_hold_ps = {eye['hold_ps']:.2f}")
        print(f"random_centre_error_ps = {eye['centre_error_ps']:.2f}")
    stages.mark("model")
    print("\n".join(stages.lines()))
    (folder / "usage.json").write_text(json.dumps(spice.USAGE, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as err:  # every failure, simulation or model, fails the bench
        print(f"link_model bench failed: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
