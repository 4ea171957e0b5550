"""Run a bench deck at one corner outside signoff.

The deck holds a title line and the bench; the corner's header, the estimate
parameters and the leaf cells of lane/ go in after the title, as signoff does.
"""

import argparse
import re
import sys
from pathlib import Path

from arcplate import spice

LEAF_CELLS = ["serializer", "tx_driver", "rx_frontend", "rx_bias", "deskew_line",
              "sampler", "deserializer", "clock_buffer"]


def assemble(deck_text, corner, cells=None):
    title, _, body = deck_text.partition("\n")
    present = [name for name in (cells or LEAF_CELLS) if (spice.LANE / f"{name}.sp").exists()]
    # a signoff deck sets its own estimates
    params = "" if re.search(r"^\.param\s.*\bwire=", body, re.MULTILINE) else spice.ESTIMATE_PARAMS
    return f"{title}\n{spice.header_for(corner)}{params}{spice.cells_netlist(present)}\n{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/run/DECK/CORNER)")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.out) if args.out else spice.ROOT / "build" / "run" / deck.stem / args.corner
    text = spice.run(assemble(deck.read_text(), args.corner), folder, deck.stem)
    for line in text.splitlines():
        if "=" in line and not line.lstrip().startswith(("*", "Warning", "Note")):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
