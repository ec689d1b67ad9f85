#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rotator.py : rotator steps over every code under mismatch
# ----------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import quadrature  # noqa: E402
from gemtwin import codes, spice  # noqa: E402
from gemtwin.waveform import WaveformError  # noqa: E402

PHASES = quadrature.PHASES
PERIOD = quadrature.PERIOD
MeasureError = quadrature.MeasureError

SEEDS = (1, 2, 3, 4)

# Trapezoidal steps of 2 ps kept 20 code steps within 0.09 ps of gear at
# 0.5 ps (ss_hot) and at 1 ps (ss_cold), for two thirds of the CPU of gear at
# 1 ps. Gear at 2 ps was 0.28 ps off, so the deck's method is replaced.
MAX_STEP = 2e-12
METHOD = "trap"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def ordered_codes(edges):
    """Per code window, True when every phase has an edge and the four
    follow rck_0 in the order rck_90, rck_180, rck_270 within one period."""
    missing = [name for name in PHASES if name not in edges]
    if missing:
        raise MeasureError(f"no edges for {', '.join(missing)}")
    counts = {np.asarray(edges[name]).size for name in PHASES}
    if len(counts) != 1 or 0 in counts:
        raise MeasureError("the phases hold no edges or unequal numbers of them")
    times = np.array([np.asarray(edges[name], dtype=float) for name in PHASES])
    found = np.all(np.isfinite(times), axis=0)
    with np.errstate(invalid="ignore"):
        offsets = (times[1:] - times[0]) % PERIOD
        rising = np.all(np.diff(offsets, axis=0) > 0, axis=0) & (offsets[0] > 0)
    return found & rising


def run_figures(edges, code_list):
    """Steps, order and quarter error of one sweep, worst over the phases.

    Steps are taken between neighbouring good code windows, so a lost code
    shows as one step across the gap, and such a run is never monotonic.
    """
    good = ordered_codes(edges)
    if good.size != len(code_list):
        raise MeasureError(f"{good.size} code windows against {len(code_list)} codes")
    bad = {code for code, ok in zip(code_list, good) if not ok}
    counted = len(set(code_list) - bad)
    if np.count_nonzero(good) < 3:
        raise MeasureError(f"only {np.count_nonzero(good)} code windows hold four ordered edges")
    windows = np.flatnonzero(good)

    figures = {"step_max_ps": -np.inf, "step_min_ps": np.inf, "monotonic": 1}
    for quarter, name in enumerate(PHASES):
        delay = quadrature.delays(np.asarray(edges[name], dtype=float)[good])
        found = quadrature.step_figures(delay)
        if found["step_max_ps"] > figures["step_max_ps"]:
            figures["step_max_ps"] = found["step_max_ps"]
            figures["worst_phase"] = quarter * 90
            figures["worst_code"] = code_list[windows[1 + int(np.argmax(np.diff(delay)))]]
        figures["step_min_ps"] = min(figures["step_min_ps"], found["step_min_ps"])
        figures["monotonic"] = min(figures["monotonic"], found["monotonic"])
    if counted < len(set(code_list)):
        figures["monotonic"] = 0
    figures["codes"] = counted

    errors = quadrature.quadrature_errors({name: np.asarray(edges[name], dtype=float)[good]
                                           for name in PHASES})
    figures["quarter_max_ps"] = quadrature.worst_error(errors)[0] * 1e12
    return figures


def worst(runs, seeds=SEEDS):
    """Worst of the runs' figures; runs maps a run name to its figures."""
    if not runs:
        raise MeasureError("no run to take a worst from")
    names = list(runs)
    largest = max(names, key=lambda name: runs[name]["step_max_ps"])
    return {"step_max_ps": runs[largest]["step_max_ps"],
            "monotonic": min(runs[name]["monotonic"] for name in names),
            "codes": min(runs[name]["codes"] for name in names),
            "seeds": sum(1 for seed in seeds if run_name(seed) in runs),
            "quarter_max_ps": max(runs[name]["quarter_max_ps"] for name in names),
            "worst_seed": seed_number(largest),
            "worst_phase": runs[largest]["worst_phase"],
            "worst_code": runs[largest]["worst_code"]}


def judged_corners(limits=spice.LIMITS):
    """Corners at which a row of the limits file takes a rotator figure."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    every = [entry["name"] for entry in table.get("corner", [])]
    found = set()
    for row in table.get("spec", []):
        if row.get("figure", "").startswith("rotator."):
            found.update(row.get("corners", every))
    if not found:
        raise MeasureError(f"no rotator row in {limits}")
    return found


def run_name(seed):
    return "nominal" if seed is None else f"seed{seed}"


def seed_number(name):
    # 0 stands for the nominal run
    return 0 if name == "nominal" else int(name.removeprefix("seed"))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def sweep(folder, corner, header, netlist, seed):
    # One window of code 0 leads in and is not measured. Taken straight after
    # the start, the first step at ss_hot came out 0.4 ps larger than the same
    # step a turn later.
    code_list = quadrature.sweep_codes(codes.ROT_CODES)
    table, starts, step, vdd = quadrature.simulate(
        folder, code_list[:1] + code_list, quadrature.SWEEP_CYCLES, corner, header, netlist,
        seed, max_step=MAX_STEP, method=METHOD)
    edges = quadrature.phase_edges(table, starts[1:], step, vdd, missing=np.nan)
    return run_figures(edges, code_list)


def bench():
    # Each sweep costs 8 to 12 CPU minutes, so the seeds run only where a
    # row judges them and the other corners keep the nominal sweep.
    runs = {}
    try:
        folder, corner, header, netlist = quadrature.bench_setting("rotator")
        seeds = SEEDS if corner in judged_corners() else ()
        for seed in (None,) + seeds:
            name = run_name(seed)
            runs[name] = sweep(folder / name, corner, header, netlist, seed)
        figures = worst(runs)
    except (spice.SimulationError, WaveformError, MeasureError) as error:
        print(f"rotator failed: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for name, found in runs.items():
        for key, value in found.items():
            print(f"{name}_{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(bench())
