#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py : block runs, receive model and statistical eye at one corner
# ----------------------------------------------------------------------------
import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import model, spice  # noqa: E402
from gemtwin.codes import REPLICA_FIELDS  # noqa: E402
from gemtwin.model import cache, scan, tuning  # noqa: E402

BER = 1e-12

# Eye scan after training, counted by the engine in Icarus. The contour is
# read at an error ratio that the dwell resolves: about 98 checker counts
# at the edge of the eye.
SCAN_RATIO = 1e-3
SCAN_DWELL = 1024                       # words, 32,768 bits a point
MAP_DWELL = 256                         # words, margin map only
MAP_CORNER = "ss_hot"                   # the map costs about a CPU minute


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


TRAINED = ("rot", "launch", "trim", "dac", "dcc", "peak", "cal") + \
          tuple(name for name, _ in REPLICA_FIELDS)


def trained_codes(trained):
    """The register fields that the logic left after training."""
    missing = [name for name in TRAINED if name not in trained]
    if missing:
        raise KeyError(f"training gave no {', '.join(missing)}")
    return {name: trained[name] for name in TRAINED}


def code_rows(codes, prefix=""):
    rows = {f"{prefix}rot": codes["rot"], f"{prefix}launch": codes["launch"],
            **{f"{prefix}{name}": codes[name] for name, _ in REPLICA_FIELDS}}
    rows.update({f"{prefix}trim{index}": value for index, value in enumerate(codes["trim"])})
    return rows


def figures(receiver, codes, best, vdd):
    """Eye at the trained codes, and at the model's own best codes beside it."""
    height, width = receiver.eye(codes, BER)
    best_height, best_width = receiver.eye(best, BER)
    notes = receiver.notes
    dac = receiver.tables["dac_offsets"]
    rows = {"eye_height_mv": height * 1e3, "eye_width_ui": width,
            "eye_height_best_mv": best_height * 1e3, "eye_width_best_ui": best_width,
            **code_rows(codes), "dac": codes["dac"], **code_rows(best, "best_")}
    rows.update({
        "far_cursor_mv": tuning.far_cursor(receiver, codes) * 1e3,
        "echo_spread_mv": tuning.echo_spread(receiver, codes) * 1e3,
        "echo_spread_best_mv": tuning.echo_spread(receiver, best) * 1e3,
        "echo_held_out_miss_mv": notes["echo_held_out_miss_mv"],
        "echo_held_out_peak_mv": notes["echo_held_out_peak_mv"],
        "echo_ref_deck_miss_mv": notes["echo_ref_deck_miss_mv"],
        "late_miss_ps": notes["late_miss_ps"],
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


def scan_sweeps(map_sweep):
    """DAC codes at the trained rot code, rot offsets at DAC code 0 (the
    mission code), and a coarse map of both for the plot."""
    from gemtwin.training import Sweep
    sweeps = [Sweep(rot=(0, 0, 1), dac=(-128, 126, 2), dwell=SCAN_DWELL),
              Sweep(rot=(-28, 28, 1), dac=(0, 0, 1), dwell=SCAN_DWELL)]
    if map_sweep:
        sweeps.append(Sweep(rot=(-24, 24, 3), dac=(-128, 120, 8), dwell=MAP_DWELL))
    return sweeps


def scan_figures(receiver, codes, counts, sweeps):
    if codes["dac"] != 0:
        raise ValueError(f"training left DAC code {codes['dac']}, not the mission code 0")
    rows = scan.compare(receiver, codes, counts[0], counts[1], SCAN_DWELL, SCAN_RATIO)
    rows.update({"scan_ratio": SCAN_RATIO, "scan_bits_per_point": scan.WORD_BITS * SCAN_DWELL,
                 "scan_points": sum(len(sweep.points()) for sweep in sweeps)})
    return rows


def cpu_seconds():
    """User CPU time of the bench and of its finished child processes."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gemtwin receive model at one corner.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        from gemtwin import training
        setup = setup_paths(args.corner)
        folder = Path(setup["dir"])
        receiver, made = cache.shared(
            setup, lambda setup: model.build(
                setup, log=lambda text: print(text, file=sys.stderr, flush=True)))
        receiver.save(folder / "receiver.npz")
        best = tuning.best_codes(receiver, BER)

        # the logic trains on this model as it does ahead of the lane deck,
        # then scans the near lane's eye
        started = cpu_seconds()
        sweeps = scan_sweeps(map_sweep=setup["corner"] == MAP_CORNER)
        trained = training.train(receiver, receiver, folder / "training", scan=sweeps)
        logic_cpu = cpu_seconds() - started
        codes = trained_codes(trained)
        rows = figures(receiver, codes, best, setup["vdd"])
        steps = trained.get("status", {})
        rows["training_steps_failed"] = sum(1 for state in steps.values() if state != "pass")
        rows["training_scan_cpu_s"] = logic_cpu
        rows["model_built_here"] = int(made)

        # A scan that can't be compared (an eye closed at the scan's ratio, or
        # open to a sweep's edge) prints no scan figure, so its rows fail,
        # while the eye figures above still stand.
        try:
            rows.update(scan_figures(receiver, codes, trained["scan"], sweeps))
        except model.ModelError as error:
            print(f"model bench: no scan figures: {error}", file=sys.stderr)

        # plots beside the run's own tables
        from gemtwin.model import plots
        title = f"{setup['corner']}, model estimate at 1e-12, trained codes"
        plots.statistical_eye(receiver, codes, folder / f"model_eye_{setup['corner']}.png", BER, title)
        plots.bathtub(receiver, codes, folder / f"model_bathtub_{setup['corner']}.png", BER, title)
        if len(sweeps) == 3 and "scan_height_mv" in rows:
            scan.plot(receiver, codes, trained["scan"][2], MAP_DWELL, SCAN_RATIO,
                      folder / f"margin_scan_{setup['corner']}.png",
                      f"{setup['corner']}, eye scan on the model, {scan.WORD_BITS * MAP_DWELL} "
                      f"bits a point,\nwhite: scan at {SCAN_RATIO:g}, red: statistical eye")
    except (model.ModelError, spice.SimulationError, RuntimeError, ValueError, KeyError,
            ImportError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    rows["bench_cpu_s"] = cpu_seconds()
    for key, value in rows.items():
        print(f"{key} = {value:.6g}")
    record = {key: value for key, value in trained.items() if key not in ("trace", "scan")}
    (folder / "model.json").write_text(
        json.dumps({"codes": codes, "best": best, "trained": record, "figures": rows,
                    "notes": receiver.notes}, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
