#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ctle_cases.py : long-run droop and local-bit gain of the CTLE
# ----------------------------------------------------------------------------
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import spice, stimuli  # noqa: E402

DECKS = ("ctle_longrun", "ctle_local")
FIGURES = {"run_droop_pct": "ctle_longrun", "local_gain_change_pct": "ctle_local"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "ctle_cases")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    found = {}
    for name in DECKS:
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        if header:
            shutil.copyfile(header, run / "header.spice")
        else:
            (run / "header.spice").write_text(spice.header_text(corner))
        if netlist:
            shutil.copyfile(netlist, run / "cells.spice")
        else:
            (run / "cells.spice").write_text(spice.cell_files(["rx_ctle"]))
        deck = (spice.ROOT / "benches" / "blocks" / f"{name}.cir").read_text()
        try:
            found[name] = spice.run(stimuli.expand(deck), run)
        except (spice.SimulationError, stimuli.StimulusError) as error:
            print(f"ctle cases failed: {error}", file=sys.stderr)
            return 1
    for figure, name in FIGURES.items():
        if figure not in found[name]:
            print(f"ctle cases failed: {name} printed no {figure}", file=sys.stderr)
            return 1
        # the rows bound the size of the change, whichever its sign
        print(f"{figure} = {abs(found[name][figure]):.6g}")
    for figure in ("run_start_mv", "run_end_mv", "far_swing_local0_mv", "far_swing_local1_mv"):
        source = "ctle_longrun" if figure.startswith("run") else "ctle_local"
        print(f"{figure} = {found[source][figure]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
