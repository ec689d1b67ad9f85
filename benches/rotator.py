#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rotator.py : rotator steps over one 8 GHz turn under mismatch
# ----------------------------------------------------------------------------
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import quadrature  # noqa: E402
from gemtwin import codes, spice  # noqa: E402
from gemtwin.bench import cpu_seconds  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

PHASES = quadrature.PHASES
PERIOD = quadrature.PERIOD
TURN = PERIOD / 2                # one 8 GHz period
TURN_CODES = codes.ROT_TURN
MeasureError = quadrature.MeasureError

SEEDS = (1, 2, 3, 4)

# Against gear at 0.5 ps over one turn at ss_hot (nominal, 256 code steps),
# the trapezoidal rule at 2 ps moved no step by more than 0.089 ps (0.030 ps
# rms), at 2.5 ps 0.145 ps and at 3 ps 0.30 ps. Gear at 2 ps was 0.28 ps off,
# so the deck's method is replaced. Gear at 1 ps came within 0.049 ps for
# 1.6 times the CPU of the trapezoidal rule at 2 ps, which five sweeps in 15
# CPU minutes can't hold.
MAX_STEP = 2e-12
METHOD   = "trap"

# The deck's pulse pair sets four breakpoints a period, and the step is cut
# at each of them. The sine pair in its place has none, which took a tenth
# off a sweep. Its amplitude keeps the pulse pair's 0.16 V peak-to-peak at
# the pin, and its delay puts its crossings on those of the pulse pair's
# fundamental.
CLOCK_AMPLITUDE = 0.48
CLOCK_DELAY     = 7.5e-12

# With ideal supplies the TX divider reaches the rotator only through its
# load on d8p and d8n, which takes the charge of 0.35 fF a rise on each at
# ss_hot. A capacitor of that size stands in for the divider and its output
# loads. That took a fifth off a sweep and moved no code step by more than
# 0.023 ps.
TX_DIVIDER      = "xtxdiv"
TX_LOADS        = ("ctx0", "ctx90", "ctx180", "ctx270", "ctx2")
TX_DIVIDER_LOAD = "0.35f"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def turn_codes(turns=1):
    """Codes of `turns` 8 GHz turns in order and the window after them.

    After one turn that window holds code 64, whose pins are those of code
    0, so it measures the half turn and the wrap alike.
    """
    return [code % codes.ROT_CODES for code in range(turns * TURN_CODES + 1)]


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


def output_steps(times, good):
    """One output's steps over all 128 codes, from its own turn and wrap.

    times holds the output's edge in each window of turn_codes(). Code
    c + 64 falls exactly one 8 GHz period after code c on the same output,
    so the second half of the sequence repeats the turn's steps, and both
    seams (63 to 64 and 127 to 0) take the step measured into the wrap
    window. Windows outside `good` are stepped across. Returns the steps (s)
    and the code that each one enters.
    """
    windows = np.flatnonzero(good)
    delay = quadrature.delays(np.asarray(times, dtype=float)[windows])
    steps = np.diff(delay)
    entered = windows[1:]
    return np.concatenate([steps, steps]), np.concatenate([entered, (entered + TURN_CODES) % codes.ROT_CODES])


def turn_figures(edges):
    """Steps, order and quarter error over all 128 codes, worst over the
    outputs, from the windows of one turn and the wrap.

    Each output is built from its own edges alone. Taking another output's
    edges for the second turn would add their quadrature error to both seams.
    """
    good = ordered_codes(edges)
    if good.size != TURN_CODES + 1:
        raise MeasureError(f"{good.size} code windows against {TURN_CODES + 1} for one turn and the wrap")
    if np.count_nonzero(good) < 3:
        raise MeasureError(f"only {np.count_nonzero(good)} code windows hold four ordered edges")

    figures = {"step_max_ps": -np.inf, "step_min_ps": np.inf}
    for quarter, name in enumerate(PHASES):
        steps, entered = output_steps(edges[name], good)
        index = int(np.argmax(steps))
        if steps[index] * 1e12 > figures["step_max_ps"]:
            figures["step_max_ps"] = steps[index] * 1e12
            figures["worst_phase"] = quarter * 90
            figures["worst_code"] = int(entered[index])
        figures["step_min_ps"] = min(figures["step_min_ps"], steps.min() * 1e12)
    # code 0 is entered through the wrap window, and code 64 lies in it
    figures["codes"] = 2 * (int(np.count_nonzero(good[1:TURN_CODES])) + int(good[0] and good[-1]))
    figures["monotonic"] = int(figures["step_min_ps"] > 0 and figures["codes"] == codes.ROT_CODES)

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
# Edge tables
# ----------------------------------------------------------------------------

def write_edges(path, edges, code_list, title):
    lines = [f"# {line}" for line in title] + ["window,code," + ",".join(PHASES)]
    for window, code in enumerate(code_list):
        times = ",".join(f"{edges[name][window] * 1e12:.4f}" for name in PHASES)
        lines.append(f"{window},{code},{times}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path):
    """Codes and per-phase edges (s) of a table written by write_edges."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"edge table {path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split(",") != ["window", "code", *PHASES]:
        raise MeasureError(f"edge table {path} has no window,code,{','.join(PHASES)} header")
    try:
        data = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"edge table {path} has a garbled line: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 + len(PHASES) or data.shape[0] < 3:
        raise MeasureError(f"edge table {path} holds no complete rows")
    if not np.array_equal(data[:, 0], np.arange(data.shape[0])):
        raise MeasureError(f"edge table {path} skips or repeats a window")
    edges = {name: data[:, 2 + index] * 1e-12 for index, name in enumerate(PHASES)}
    return [int(code) for code in data[:, 1]], edges


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def clock_line(line, sign):
    """A forwarded clock source line with the sine pair in its place."""
    name, plus, minus = line.split()[:3]
    wave = f"sin(6.283185307179586*8e9*(time-{CLOCK_DELAY:g}))"
    return f"b{name[1:]} {plus} {minus} v=0.35{'+' if sign > 0 else '-'}{CLOCK_AMPLITUDE:g}*{wave}\n"


def deck_text():
    """The rotator deck with this bench's method, forwarded clock and TX
    divider load, writing the four rck waveforms alone."""
    lines = quadrature.deck_text(METHOD).splitlines(keepends=True)
    names = [line.split()[0].lower() if line.split() else "" for line in lines]
    wanted = ["vclkp", "vclkn", TX_DIVIDER, *TX_LOADS, "wrdata"]
    counts = {name: names.count(name) for name in wanted}
    if any(count != 1 for count in counts.values()):
        raise MeasureError(f"{quadrature.DECK.name} holds these lines other than once each: "
                           + ", ".join(name for name, count in counts.items() if count != 1))

    out = []
    for line, name in zip(lines, names):
        if name in ("vclkp", "vclkn"):
            out.append(clock_line(line, 1 if name == "vclkp" else -1))
        elif name == TX_DIVIDER:
            inputs = line.split()[1:3]
            out += [f"ctxin{side} {node} 0 {TX_DIVIDER_LOAD}\n" for side, node in zip("pn", inputs)]
        elif name == "wrdata":
            out.append("wrdata rotator.txt " + " ".join(f"v({phase})" for phase in PHASES) + "\n")
        elif name not in TX_LOADS:
            out.append(line)
    return "".join(out)


def simulate(folder, code_list, corner, header, netlist, seed):
    """One sweep of code_list behind a lead-in window of its first code;
    returns the four rck waveforms, window starts, window length and VDD."""
    folder = Path(folder)
    vdd = quadrature.prepare(folder, corner, header, netlist, seed)
    text, step = quadrature.sequence_text(code_list[:1] + code_list, quadrature.SWEEP_CYCLES, vdd,
                                          MAX_STEP)
    (folder / "sequence.spice").write_text(text)
    spice.run(deck_text(), folder)
    raw = read_table(folder / "rotator.txt", [f"v({name})" for name in PHASES])
    table = {"time": raw["time"], **{name: raw[f"v({name})"] for name in PHASES}}
    starts = quadrature.SETTLE + np.arange(1, len(code_list) + 1) * step
    return table, starts, step, vdd


def sweep(folder, corner, header, netlist, seed, turns=1):
    # One window of code 0 leads in and is not measured. Taken straight after
    # the start, the first step at ss_hot came out 0.4 ps larger than the same
    # step a turn later.
    code_list = turn_codes(turns)
    table, starts, step, vdd = simulate(folder, code_list, corner, header, netlist, seed)
    return code_list, quadrature.phase_edges(table, starts, step, vdd, missing=np.nan)


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def bench():
    # Only the corners that a row judges run the seeds.
    runs = {}
    try:
        folder, corner, header, netlist = quadrature.bench_setting("rotator")
        seeds = SEEDS if corner in judged_corners() else ()
        for seed in (None,) + seeds:
            name = run_name(seed)
            _, edges = sweep(folder / name, corner, header, netlist, seed)
            runs[name] = turn_figures(edges)
        figures = worst(runs)
    except (spice.SimulationError, WaveformError, MeasureError) as error:
        print(f"rotator failed: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for name, found in runs.items():
        for key, value in found.items():
            print(f"{name}_{key} = {value:.6g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


def sweep_table(argv):
    parser = argparse.ArgumentParser(description="Rotator sweep over whole turns into an edge table.")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--seed", type=int, default=None, help="mismatch seed of delvtrand")
    parser.add_argument("--turns", type=int, default=2)
    parser.add_argument("--out", required=True, help="edge table (csv)")
    args = parser.parse_args(argv)
    folder = spice.ROOT / "build" / "rotator" / f"{args.corner}_{run_name(args.seed)}_{args.turns}turn"
    try:
        code_list, edges = sweep(folder, args.corner, None, None, args.seed, args.turns)
    except (spice.SimulationError, WaveformError, MeasureError) as error:
        print(f"rotator sweep failed: {error}", file=sys.stderr)
        return 1
    title = ["rck rising edges (ps), the last in each code window, from",
             f"python3 benches/rotator.py sweep --corner {args.corner}"
             + (f" --seed {args.seed}" if args.seed is not None else "") + f" --turns {args.turns}",
             f"(schematic, {METHOD} at {MAX_STEP * 1e12:g} ps, {len(code_list)} windows after a lead-in)"]
    write_edges(args.out, edges, code_list, title)
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "sweep":
        sys.exit(sweep_table(sys.argv[2:]))
    sys.exit(bench())
