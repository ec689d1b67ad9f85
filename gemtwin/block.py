# ----------------------------------------------------------------------------
# block.py : run a block testbench at one corner
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from gemtwin import spice, stimuli


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block testbench at one corner.")
    parser.add_argument("deck", help="testbench that includes header.spice and cells.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", default="", help="comma-separated blocks from spice/")
    parser.add_argument("--kit", default="", help="comma-separated kit cells")
    parser.add_argument("--extra", default="", help="comma-separated other files from spice/")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    out = Path(args.out or spice.ROOT / "build" / "blocks" / deck.stem / args.corner)
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(spice.header_text(args.corner))
    names = [name for name in args.cells.split(",") if name]
    kit = [name for name in args.kit.split(",") if name]
    extra = [name for name in args.extra.split(",") if name]
    text = spice.cell_files(names + extra)
    if kit:
        text += spice.kit_cells(kit)
    (out / "cells.spice").write_text(text)
    try:
        found = spice.run(stimuli.expand(deck.read_text()), out)
    except (spice.SimulationError, stimuli.StimulusError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
