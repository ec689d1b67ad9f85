#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quadrature.py : rotator phase steps and sampling clock quadrature
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import codes, spice, stimuli  # noqa: E402
from gemtwin import mismatch as device_mismatch  # noqa: E402
from gemtwin.timing import crossings  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

PERIOD = 250e-12                 # rck period
QUARTER = PERIOD / 4
STEP = PERIOD / codes.ROT_CODES  # ideal code step
PHASES = ("rck_0", "rck_90", "rck_180", "rck_270")
RAMPS = ("xrot.ramp_clk_a", "xrot.ramp_clk_b", "xrot.ramp_clkb_a", "xrot.ramp_clkb_b")
SUPPLIES = ("i(vsenrot)", "i(vsenrdiv)", "i(vsendcc)", "i(vsenrx)")
TX_PHASES = ("ck4_0", "ck4_90", "ck4_180", "ck4_270")
DECK = spice.ROOT / "benches" / "blocks" / "clk_rotator.cir"
CELLS = ["clk_receiver", "clk_dcc", "clk_divider", "clk_rotator"]

SETTLE = 2e-9        # AC coupling and self-bias settle before the first code
PIN_DRIVE = 1e3      # code pins through 1 kohm, as from the logic's latches
PIN_EDGE = 10e-12
SELECT_LAG = 60e-12  # select pins load after the thermometer
QUADRATURE_CODES = (3, 21, 40, 58, 73, 90, 110, 127)
QUADRATURE_CYCLES = 3
SWEEP_CYCLES = 1.5
SIGMA_ONE_FIN = device_mismatch.SIGMA_ONE_FIN

# A 2 ps maximum step moved code steps by up to 0.08 ps at ss_hot and saved
# only 7% of the run time, so the decks keep 1 ps.
MAX_STEP = 1e-12

# Integration method and maximum step of the quadrature bench. Against Gear
# at 0.5 ps the trapezoidal rule at 2 ps was 0.012 ps off at ss_hot and
# 0.014 ps at ss_cold, Gear at 1 ps 0.161 and 0.004 ps, at 70% of its CPU
# time. The trapezoidal rule stopped on a time step too small at ff_cold
# (5.09 ns, unloaded stack nets in the clock chain), so a stopped deck runs
# once more with Gear at 1 ps.
BENCH_METHOD = "trap"
BENCH_MAX_STEP = 2e-12
BENCH_RETRY = ("gear", 1e-12)


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Code sequence
# ----------------------------------------------------------------------------

def sweep_codes(count=codes.ROT_CODES):
    """Codes 0 to count - 1 in order and the wrap back to the first."""
    return [code % codes.ROT_CODES for code in range(count + 1)]


def sequence_text(code_list, cycles, vdd, max_step=MAX_STEP):
    """Code sources and transient for codes stepped every `cycles` rck periods.

    Each step is one ideal code step longer than the whole cycles, so in a
    sweep the code changes keep their phase against the rotated clock. With
    1.5 cycles the last edge of every phase in a window comes at least one
    half period after the code change.
    """
    step = cycles * PERIOD + STEP
    pins = [codes.rotator_pins(code) for code in code_list]
    names = ["sela", "selb"] + [f"therm{index}" for index in range(codes.ROT_SLICES)]
    lines = ["* code sequence " + " ".join(str(code) for code in code_list)]
    for name in names:
        lag = SELECT_LAG if name.startswith("sel") else 0.0
        changes = [(SETTLE + index * step + lag, pins[index][name])
                   for index in range(1, len(pins))]
        lines += pin_source(name, pins[0][name], changes, vdd)
    stop = SETTLE + len(pins) * step
    lines.append(transient(stop, max_step))
    return "\n".join(lines) + "\n", step


def pin_source(name, first, changes, vdd):
    """Code pin driven through PIN_DRIVE, from level `first` (0 or 1) and
    then (time, level) in time order."""
    level = first * vdd
    points = [(0.0, level)]
    for edge, value in changes:
        new = value * vdd
        if new != level:
            points += [(edge, level), (edge + PIN_EDGE, new)]
            level = new
    text = " ".join(f"{time * 1e12:.4f}p {value:.4g}" for time, value in points)
    return [f"vcode_{name} drive_{name} 0 pwl({text})",
            f"rcode_{name} drive_{name} {name} {PIN_DRIVE:g}"]


def transient(stop, max_step=None):
    step = MAX_STEP if max_step is None else max_step
    return f".tran 1p {stop * 1e9:.5f}n 0 {step * 1e12:g}p uic"


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def last_edges(edges, starts, step, missing=None):
    """The last edge inside each code window [start, start + step).

    A window without an edge raises, or holds `missing` when one is given.
    """
    edges = np.asarray(edges, dtype=float)
    found = []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + step)]
        if inside.size == 0:
            if missing is None:
                raise MeasureError(f"no edge in the code window at {start * 1e9:.4f} ns")
            found.append(missing)
        else:
            found.append(inside[-1])
    return np.array(found, dtype=float)


def delays(edge_times):
    """Edge phases against the forwarded clock, unwrapped over the rck period."""
    raw = np.asarray(edge_times, dtype=float) % PERIOD
    return np.unwrap(raw, period=PERIOD)


def step_figures(delay):
    """Largest and smallest step, INL against the end-point line, monotonic."""
    delay = np.asarray(delay, dtype=float)
    if delay.size < 3 or not np.all(np.isfinite(delay)):
        raise MeasureError("too few or non-finite delays for a step measurement")
    steps = np.diff(delay)
    slope = (delay[-1] - delay[0]) / (delay.size - 1)
    line = delay[0] + slope * np.arange(delay.size)
    return {"step_max_ps": steps.max() * 1e12,
            "step_min_ps": steps.min() * 1e12,
            "inl_ps": np.max(np.abs(delay - line)) * 1e12,
            "span_ps": (delay[-1] - delay[0]) * 1e12,
            "monotonic": int(steps.min() > 0)}


def quadrature_errors(edges):
    """Deviation of each phase from its quarter position behind rck_0.

    edges maps every name of PHASES to one edge time per code; the result
    holds, for rck_90, rck_180 and rck_270, the error in seconds per code,
    folded into one rck period.
    """
    missing = [name for name in PHASES if name not in edges]
    if missing:
        raise MeasureError(f"no edges for {', '.join(missing)}")
    reference = np.asarray(edges["rck_0"], dtype=float)
    errors = {}
    for quarter, name in enumerate(PHASES[1:], start=1):
        times = np.asarray(edges[name], dtype=float)
        if times.shape != reference.shape:
            raise MeasureError(f"{name} has {times.size} edges against {reference.size} of rck_0")
        offset = times - reference - quarter * QUARTER
        errors[name] = (offset + PERIOD / 2) % PERIOD - PERIOD / 2
    return errors


def worst_error(errors):
    """Largest absolute error over phases and codes, and where it is."""
    worst, where = -1.0, None
    for name, values in errors.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds no usable error")
        index = int(np.argmax(np.abs(values)))
        if abs(values[index]) > worst:
            worst, where = abs(values[index]), (name, index)
    return worst, where


def input_spacing(time, ramps, start, stop, level):
    """Quarter spacings of the four interpolator inputs at sela = selb = 0.

    ramps holds clk_a, clk_b, clkb_a, clkb_b, which carry 0, 90, 180 and 270
    degrees of the 8 GHz clock. Returns the four spacings 0-90, 90-180,
    180-270 and 270-360 in seconds, from rising mid-level crossings.
    """
    period = PERIOD / 2
    phases = []
    for values in ramps:
        found = crossings(time, values, level, rising=True, start=start, stop=stop)
        if found.size < 2:
            raise MeasureError("an interpolator input has too few edges")
        phases.append(float(np.angle(np.mean(np.exp(2j * np.pi * found / period)))) % (2 * np.pi))
    phases = np.array(phases) * period / (2 * np.pi)
    spacing = np.diff(np.append(phases, phases[0] + period)) % period
    return spacing


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def mismatch(text, seed):
    """clk_rotator devices with delvtrand drawn from a fixed seed."""
    return device_mismatch.draw(text, seed, ("clk_rotator",), SIGMA_ONE_FIN)


def supply(header):
    """VDD of the corner, from the header's parameters or SIGNOFF_VDD."""
    vdd = spice.header_vdd(header)
    if vdd is None:
        raise MeasureError(f"no vdd in {header}")
    return vdd


def deck_text(method=None):
    """The rotator deck, with its integration method replaced when one is given."""
    text = stimuli.expand(DECK.read_text())
    if method is None:
        return text
    text, count = re.subn(r"(?im)^(\.options\b.*\bmethod=)\w+", rf"\g<1>{method}", text)
    if count != 1:
        raise MeasureError(f"{DECK.name} holds {count} method options, not one")
    return text


def prepare(folder, corner, header=None, netlist=None, seed=None):
    """Run folder with the corner's header and the cells; returns VDD.

    The caller writes sequence.spice and then calls run_chain."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.place_header(folder, header, corner)
    cells = Path(netlist).read_text() if netlist else spice.cell_files(CELLS)
    if seed is not None:
        cells = mismatch(cells, seed)
    (folder / "cells.spice").write_text(cells)
    return supply(folder / "header.spice")


def run_chain(folder, columns, method=None, retry=None):
    """Clock chain deck on the prepared folder, and the named columns.

    retry is a (method, maximum step) for one more run when the deck stops
    on a time step too small. Returns the table and the number of runs.
    """
    folder = Path(folder)
    try:
        spice.run(deck_text(method), folder)
        runs = 1
    except spice.SimulationError as error:
        if retry is None or "timestep too small" not in str(error).lower():
            raise
        (folder / "deck.log").replace(folder / "deck_stopped.log")
        sequence = folder / "sequence.spice"
        text, count = re.subn(r"(?m)^(\.tran\s+\S+\s+\S+\s+\S+\s+)\S+",
                              rf"\g<1>{retry[1] * 1e12:g}p", sequence.read_text())
        if count != 1:
            raise MeasureError(f"{sequence} holds {count} transients, not one") from None
        sequence.write_text(text)
        spice.run(deck_text(retry[0]), folder)
        runs = 2
    return read_table(folder / "rotator.txt", columns), runs


def simulate(folder, code_list, cycles, corner, header=None, netlist=None, seed=None,
             max_step=None, method=None, retry=None):
    folder = Path(folder)
    vdd = prepare(folder, corner, header, netlist, seed)
    text, step = sequence_text(code_list, cycles, vdd, max_step)
    (folder / "sequence.spice").write_text(text)
    voltages = PHASES + RAMPS + TX_PHASES + ("d8p",)
    columns = [f"v({name})" for name in voltages] + list(SUPPLIES)
    raw, runs = run_chain(folder, columns, method, retry)
    table = {"time": raw["time"]}
    for name in voltages:
        table[name] = raw[f"v({name})"]
    for name in SUPPLIES:
        table[name] = raw[name]
    table["runs"] = runs
    starts = SETTLE + np.arange(len(code_list)) * step
    return table, starts, step, vdd


def phase_edges(table, starts, step, vdd, missing=None):
    edges = {}
    for name in PHASES:
        found = crossings(table["time"], table[name], vdd / 2, rising=True)
        edges[name] = last_edges(found, starts, step, missing)
    return edges


def report(table, starts, step, vdd, sweep):
    edges = phase_edges(table, starts, step, vdd)
    errors = quadrature_errors(edges)
    worst, (name, index) = worst_error(errors)
    figures = {"error_max_ps": worst * 1e12}
    for phase in PHASES[1:]:
        values = errors[phase] * 1e12
        figures[f"{phase}_error_min_ps"] = values.min()
        figures[f"{phase}_error_max_ps"] = values.max()
    figures["codes"] = len(starts)
    spacing = input_spacing(table["time"], [table[ramp] for ramp in RAMPS],
                            SETTLE - 4 * PERIOD, SETTLE, vdd / 2)
    figures["input_quarter_max_ps"] = spacing.max() * 1e12
    figures["input_quarter_min_ps"] = spacing.min() * 1e12

    # d8p and the TX divider share the 8 GHz pair with the rotator taps
    early = (table["time"] >= SETTLE - 4 * PERIOD) & (table["time"] < SETTLE)
    figures["d8p_low_v"] = table["d8p"][early].min()
    figures["d8p_high_v"] = table["d8p"][early].max()
    transmit = {}
    for rotated, divided in zip(PHASES, TX_PHASES):
        found = crossings(table["time"], table[divided], vdd / 2, rising=True,
                          start=SETTLE - 4 * PERIOD, stop=SETTLE)
        if found.size < 2:
            raise MeasureError(f"{divided} has too few edges")
        transmit[rotated] = found[:2]
    tx_worst, _ = worst_error(quadrature_errors(transmit))
    figures["tx_error_max_ps"] = tx_worst * 1e12
    if sweep:
        for phase in PHASES:
            found = step_figures(delays(edges[phase]))
            for key, value in found.items():
                figures[f"{phase}_{key}" if phase != "rck_0" else key] = value
    window = (table["time"] >= starts[0]) & (table["time"] < starts[-1] + step)
    time = table["time"][window]
    for supply, label in zip(SUPPLIES, ("rotator", "rx_divider", "dcc", "receiver")):
        current = np.trapezoid(table[supply][window], time) / (time[-1] - time[0])
        figures[f"{label}_uw"] = current * vdd * 1e6
    return figures, (name, index)


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def cpu_seconds():
    """CPU time of the bench and of its finished ngspice runs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_setting(name):
    """Run folder, corner, header and netlist that signoff gives a command bench."""
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / name)).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    if not netlist or not header:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    return folder, corner, header, netlist


def bench():
    try:
        folder, corner, header, netlist = bench_setting("quadrature")
        table, starts, step, vdd = simulate(folder, QUADRATURE_CODES, QUADRATURE_CYCLES,
                                            corner, header, netlist, max_step=BENCH_MAX_STEP,
                                            method=BENCH_METHOD, retry=BENCH_RETRY)
        figures, (name, index) = report(table, starts, step, vdd, sweep=False)
        figures["deck_runs"] = table["runs"]
        figures["bench_cpu_s"] = cpu_seconds()
    except (spice.SimulationError, WaveformError, MeasureError) as error:
        print(f"quadrature failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"worst_code = {QUADRATURE_CODES[index]}")
    print(f"worst_phase = {PHASES.index(name) * 90}")
    return 0


def sweep(argv):
    parser = argparse.ArgumentParser(description="Rotator sweep over every code and the wrap.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None, help="mismatch seed of delvtrand")
    parser.add_argument("--codes", type=int, default=codes.ROT_CODES)
    parser.add_argument("--cycles", type=float, default=SWEEP_CYCLES)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    name = args.corner if args.seed is None else f"{args.corner}_seed{args.seed}"
    folder = Path(args.out or spice.ROOT / "build" / "blocks" / "clk_rotator" / name)
    code_list = sweep_codes(args.codes)
    try:
        table, starts, step, vdd = simulate(folder, code_list, args.cycles, args.corner,
                                            seed=args.seed)
        figures, _ = report(table, starts, step, vdd, sweep=True)
    except (spice.SimulationError, WaveformError, MeasureError) as error:
        print(f"rotator sweep failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "sweep":
        sys.exit(sweep(sys.argv[2:]))
    sys.exit(bench())
