#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py : block runs, receive model and statistical eye at one corner
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import model, spice  # noqa: E402
from gemtwin.model import tuning  # noqa: E402

BER = 1e-12


def setup_paths(corner_name):
    corner = os.environ.get("SIGNOFF_CORNER", corner_name)
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "model" / corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "header.spice"
        header.write_text(spice.header_text(corner))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        names = [path.stem for path in sorted((spice.ROOT / "spice").glob("*.sp"))
                 if path.stem not in ("lane", "channel")]
        netlist.write_text(spice.cell_files(names))
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.corner(corner)["vdd"]))
    return {"corner": corner, "dir": folder, "header": Path(header), "netlist": Path(netlist),
            "bench_cells": folder / "bench_cells.spice", "vdd": vdd}


def figures(receiver, codes, vdd):
    height, width = receiver.eye(codes, BER)
    heights, widths = receiver.eye(codes, BER, detail=True)
    notes = receiver.notes
    dac = receiver.tables["dac_offsets"]
    rows = {"eye_height_mv": height * 1e3, "eye_width_ui": width,
            "eye_height_best_mv": max(heights) * 1e3, "eye_width_best_ui": max(widths),
            "rot": codes["rot"], "launch": codes["launch"], "step": codes["step"],
            "tail": codes["tail"]}
    rows.update({f"trim{index}": value for index, value in enumerate(codes["trim"])})
    rows.update({
        "far_cursor_mv": tuning.far_cursor(receiver, codes) * 1e3,
        "echo_spread_mv": tuning.echo_spread(receiver, codes) * 1e3,
        "echo_held_out_miss_mv": notes["echo_held_out_miss_mv"],
        "noise_ctle_mv": receiver.tables["noise_ctle"] * 1e3,
        "noise_total_mv": receiver.noise * 1e3,
        "jitter_rms_ps": receiver.tables["jitter_rms"] * 1e12,
        "duty_residue_ps": receiver.tables["duty_residue"] * 1e12,
        "aperture_ps": notes["aperture_ps"],
        "rotator_step_max_ps": tuning.rotator_steps(receiver) * 1e12,
        "dac_range_mv": min(abs(dac[0]), abs(dac[-1])) * 1e3,
        "dac_step_max_mv": float(np.max(np.abs(np.diff(dac)))) * 1e3,
        "trim_held_out_miss_mv": notes["trim_held_out_miss_mv"],
        "supply_offset_mv_per_5pct": receiver.tables["supply_offset_per_volt"] * 0.05 * vdd * 1e3,
        "dc_offset_mv": receiver.tables["dc_offset"] * 1e3})
    cpu = notes["cpu_seconds"]
    groups = {}
    for name, seconds in cpu.items():
        group = name.rsplit("_", 1)[0] if name.rsplit("_", 1)[-1].isdigit() else name
        groups[group] = groups.get(group, 0.0) + seconds
    rows.update({f"cpu_{name}_s": seconds for name, seconds in groups.items()})
    rows["cpu_block_runs_s"] = sum(cpu.values())
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gemtwin receive model at one corner.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        setup = setup_paths(args.corner)
        receiver = model.build(setup, log=lambda text: print(text, file=sys.stderr, flush=True))
        receiver.save(Path(setup["dir"]) / "receiver.npz")
        codes = tuning.best_codes(receiver, BER)
        rows = figures(receiver, codes, setup["vdd"])

        # plots beside the run's own tables
        from gemtwin.model import plots
        folder = Path(setup["dir"])
        title = f"{setup['corner']}, model estimate at 1e-12"
        plots.statistical_eye(receiver, codes, folder / f"model_eye_{setup['corner']}.png", BER, title)
        plots.bathtub(receiver, codes, folder / f"model_bathtub_{setup['corner']}.png", BER, title)
    except (model.ModelError, spice.SimulationError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for key, value in rows.items():
        print(f"{key} = {value:.6g}")
    (Path(setup["dir"]) / "model.json").write_text(
        json.dumps({"codes": codes, "figures": rows, "notes": receiver.notes}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
