#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac.py : margin DAC range and steps over mismatch seeds
# ----------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import codes, spice  # noqa: E402
from gemtwin import mismatch as device_mismatch  # noqa: E402
from gemtwin.model.blocks import COMPARATOR_INPUTS  # noqa: E402
from gemtwin.model.decks import WIRE, subckt_pins  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

# A positive code raises v(outp) - v(outn), as in the model's DAC table, and
# every level is taken against code 0.
CODES = tuple(range(-128, 128))
SWEEPS = {"pos": tuple(range(0, 128)) + (127,), "neg": tuple(range(0, -129, -1))}
CELLS = ("rx_ctle", "rx_margin_dac")
SEEDS = tuple(range(1, 9))
SIGMA_ONE_FIN = device_mismatch.SIGMA_ONE_FIN

# Each sweep starts from the operating point at code 0 and only climbs in
# magnitude, because carries downwards and sign flips settle over 400 ps and
# more. Large time steps then reach the settled level within the hold.
HOLD = 350e-12
FIRST_HOLDS = (350e-12, 1000e-12, 600e-12)   # the source mirror starts from no current
MAX_STEP = "200p"
SAMPLE = 1e-12       # before the end of the hold
LONG_DWELL = 3       # hold factor of the settling check
SHUNT = "1e9"        # ohm on every node; the ss_cold operating point needs it

# A deck stopped by a time step too small runs again with the next edge.
# ngspice never recovered from a Newton failure inside a 50 ps or 100 ps
# edge, where the third time step reaches 20 ps, and 10 ps edges never
# stopped.
EDGES = (10e-12, 5e-12, 20e-12)
PIN_DRIVE = 1e3      # code pins through 1 kohm, as from the logic's latches
PAD_SOURCE = 25      # line and driver seen from the pad
REF_SOURCE = 200     # replica ladder seen from ref
TXD_SOURCE = 100     # predriver holding the local bit low


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def window_levels(time, difference, ends, sample=SAMPLE):
    """Level of v(outp) - v(outn) just before the end of each code window."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.size < 2 or time.shape != difference.shape:
        raise MeasureError("the waveform is empty or its columns differ in length")
    if not np.all(np.isfinite(difference)):
        raise MeasureError("the waveform holds non-finite levels")
    moments = np.asarray(ends, dtype=float) - sample
    if moments[-1] > time[-1] or moments[0] < time[0]:
        raise MeasureError(f"the waveform ends at {time[-1] * 1e9:.4f} ns, before the last "
                           f"code at {moments[-1] * 1e9:.4f} ns")
    return np.interp(moments, time, difference)


def transfer_figures(levels, code_list=CODES):
    """Range of each sign, steps and monotonicity of one DAC transfer.

    Steps are taken only between neighbouring codes whose pins differ, so
    -128, which decodes as -127, gives no step of zero.
    """
    levels = np.asarray(levels, dtype=float)
    code_list = list(code_list)
    if levels.shape != (len(code_list),) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"{levels.size} levels for {len(code_list)} codes")
    if 0 not in code_list:
        raise MeasureError("the codes leave out code 0")
    order = np.argsort(code_list)
    ordered = [code_list[index] for index in order]
    levels = levels[order]
    if any(later - earlier != 1 for earlier, later in zip(ordered, ordered[1:])):
        raise MeasureError("the codes are not consecutive")
    zero = levels[ordered.index(0)]
    distinct = [index for index in range(1, len(ordered))
                if codes.dac_pins(ordered[index]) != codes.dac_pins(ordered[index - 1])]
    if not distinct:
        raise MeasureError("no two codes differ in their pins")
    steps = np.array([levels[index] - levels[index - 1] for index in distinct])
    positive = (levels[-1] - zero) * 1e3
    negative = (zero - levels[0]) * 1e3
    return {"range_mv": min(positive, negative),
            "range_pos_mv": positive,
            "range_neg_mv": negative,
            "step_max_mv": np.max(np.abs(steps)) * 1e3,
            "step_min_mv": np.min(steps) * 1e3,
            "monotonic": int(np.all(steps > 0))}


def worst_over_seeds(per_seed):
    """The rows' figures as the worst over seeds: smallest range, largest
    step, and monotonic only when every seed is."""
    if not per_seed:
        raise MeasureError("no seed gave a transfer")
    return {"range_mv": min(figures["range_mv"] for figures in per_seed.values()),
            "step_max_mv": max(figures["step_max_mv"] for figures in per_seed.values()),
            "monotonic": min(figures["monotonic"] for figures in per_seed.values()),
            "seeds": len(per_seed)}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def seed_cells(text, seed):
    """The CTLE and DAC subcircuits with the mismatch of one seed, renamed
    after it."""
    drawn = device_mismatch.draw(text, seed, CELLS, SIGMA_ONE_FIN)
    for cell in CELLS:
        drawn = re.sub(rf"(?im)^(\.subckt|\.ends)(\s+){cell}\b", rf"\1\2{cell}_s{seed}", drawn)
    return drawn


def window_holds(hold=None, first=None):
    """Hold of each code window; the first codes off zero take longer,
    because the source mirror starts from no current."""
    hold = HOLD if hold is None else hold
    first = FIRST_HOLDS if first is None else first
    count = len(next(iter(SWEEPS.values())))
    return np.array([first[index] if index < len(first) else hold for index in range(count)])


def window_ends(holds):
    return np.cumsum(holds)


def pin_sources(sweep, code_list, holds, vdd, edge=EDGES[0]):
    """One PWL source per DAC pin of a sweep, a code for each hold."""
    levels = [codes.dac_pins(code) for code in code_list]
    starts = np.concatenate(([0.0], window_ends(holds)[:-1]))
    lines = []
    for name in sorted(levels[0]):
        level = levels[0][name] * vdd
        points = [(0.0, level)]
        for index in range(1, len(levels)):
            new = levels[index][name] * vdd
            if new != level:
                start = starts[index]
                points += [(start, level), (start + edge, new)]
                level = new
        text = " ".join(f"{time * 1e12:.4f}p {value:.4g}" for time, value in points)
        lines.append(f"v{sweep}_{name} {sweep}_{name} 0 pwl({text})")
    return lines


def instance_lines(seed, sweep, pins):
    """CTLE and DAC of one seed on one sweep, loaded by the comparator
    inputs and the wire."""
    tag = f"s{seed}{sweep}"
    nets = {"vdd": "vdd", "vss": "0"}
    lines = [f"* seed {seed}, {sweep} sweep",
             f"rpad_{tag} pad_src pad_{tag} {PAD_SOURCE}",
             f"cpad_{tag} pad_{tag} 0 {{150f*cap_scale}}",
             f"rref_{tag} ref_src ref_{tag} {REF_SOURCE}",
             f"rtxd_{tag} txd_src txd_{tag} {TXD_SOURCE}"]
    for name in ("cal", "mid", "peak1", "peak0"):
        lines.append(f"r{name}_{tag} {name}_src {name}_{tag} {PIN_DRIVE:g}")
    for name in pins["rx_margin_dac"]:
        if name.startswith("dac"):
            lines.append(f"r{name}_{tag} {sweep}_{name} {name}_{tag} {PIN_DRIVE:g}")
    ctle = [nets.get(pin, f"{pin}_{tag}") for pin in pins["rx_ctle"]]
    dac = [nets.get(pin, f"{pin}_{tag}") for pin in pins["rx_margin_dac"]]
    lines.append(f"xctle_{tag} {' '.join(ctle)} rx_ctle_s{seed}")
    lines.append(f"xdac_{tag} {' '.join(dac)} rx_margin_dac_s{seed}")
    for side in ("outp", "outn"):
        lines.append(f"cw{side}_{tag} {side}_{tag} 0 {WIRE}")
        lines.append(f"ccmp{side}_{tag} {side}_{tag} 0 {{{COMPARATOR_INPUTS}*cap_scale}}")
    return lines


def deck_text(header, cells, seeds, pins, vdd, holds=None, edge=EDGES[0]):
    holds = window_holds() if holds is None else holds
    stop = window_ends(holds)[-1]
    lines = ["* margin DAC codes over mismatch seeds",
             f".include {header}",
             f".include {cells}",
             "",
             "vsupply vdd 0 {vdd}",
             "vpad pad_src 0 {vdd/2}",
             "vref ref_src 0 {vdd/2}",
             "vtxd txd_src 0 0",
             "vcal cal_src 0 0",
             "vmid mid_src 0 {vdd}",
             "vpeak1 peak1_src 0 {vdd}",
             "vpeak0 peak0_src 0 0",
             ""]
    for sweep, code_list in SWEEPS.items():
        lines += pin_sources(sweep, code_list, holds, vdd, edge)
    for seed in seeds:
        for sweep in SWEEPS:
            lines += [""] + instance_lines(seed, sweep, pins)
    vectors = " ".join(f"v(outp_s{seed}{sweep}) v(outn_s{seed}{sweep})"
                       for seed in seeds for sweep in SWEEPS)
    lines += ["",
              f".options method=gear klu rshunt={SHUNT}",
              f".tran 0.5p {stop:.5e} 0 {MAX_STEP}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              f"wrdata levels.txt {vectors}",
              "rusage all",
              "echo dac_deck_done = 1",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def seed_levels(table, seed, holds):
    """Level at every code of one seed from both sweeps, with a check that
    the two sweeps start from the same operating point."""
    ends = window_ends(holds)
    found, starts = {}, []
    for sweep, code_list in SWEEPS.items():
        difference = table[f"v(outp_s{seed}{sweep})"] - table[f"v(outn_s{seed}{sweep})"]
        values = window_levels(table["time"], difference, ends)
        starts.append(values[0])
        found.update(zip(code_list, values))
    if abs(starts[0] - starts[1]) > 1e-6:
        raise MeasureError(f"seed {seed}: the sweeps disagree at code 0 by "
                           f"{(starts[0] - starts[1]) * 1e3:.4f} mV")
    missing = [code for code in CODES if code not in found]
    if missing:
        raise MeasureError(f"seed {seed}: no level for codes {missing[:4]}")
    return np.array([found[code] for code in CODES])


def read_levels(path, seed, holds):
    columns = [f"v({side}_s{seed}{sweep})" for sweep in SWEEPS for side in ("outp", "outn")]
    return seed_levels(read_table(path, columns), seed, holds)


def run_seed(folder, header, text, pins, vdd, seed, holds):
    """One deck of one seed, run again with other pin edges only while the
    time step collapses. Returns the levels and the number of reruns."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(seed_cells(text, seed))
    for attempt, edge in enumerate(EDGES):
        deck = deck_text(header, "cells.spice", [seed], pins, vdd, holds, edge)
        try:
            found = spice.run(deck, folder)
            break
        except spice.SimulationError as error:
            message = str(error).lower()
            if attempt == len(EDGES) - 1 or "timestep too small" not in message \
                    or "op failed" in message:
                raise
            (folder / "deck.log").replace(folder / f"deck_edge{edge * 1e12:g}p.log")
    if found.get("dac_deck_done") != 1:
        raise MeasureError(f"the deck in {folder} did not finish")
    return read_levels(folder / "levels.txt", seed, holds), attempt


def supply(header):
    vdd = spice.header_vdd(header)
    if vdd is None:
        raise MeasureError(f"no vdd in {header}")
    return vdd


def setup(corner):
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "dac" / corner)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice.place_header(folder, os.environ.get("SIGNOFF_HEADER"), corner)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    text = Path(netlist).read_text() if netlist else spice.cell_files(list(CELLS))
    pins = subckt_pins(text)
    absent = [cell for cell in CELLS if cell not in pins]
    if absent:
        raise MeasureError(f"the netlist has no {', '.join(absent)}")
    return folder, folder / "header.spice", text, pins


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margin DAC transfer over mismatch seeds.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N of the fixed seeds")
    parser.add_argument("--long", action="store_true",
                        help=f"hold every code {LONG_DWELL} times longer, to check settling")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    holds = window_holds()
    if args.long:
        holds = holds * LONG_DWELL
    start = cpu_seconds()
    per_seed, retried = {}, 0
    try:
        folder, header, text, pins = setup(corner)
        vdd = supply(header)
        for seed in SEEDS[:args.seeds]:
            levels, again = run_seed(folder / f"seed{seed}", header, text, pins, vdd, seed, holds)
            relative = (levels - levels[CODES.index(0)]) * 1e3
            np.savetxt(folder / f"seed{seed}" / "codes.txt", np.column_stack((CODES, relative)),
                       fmt=("%d", "%.5f"), header="code level_mv")
            per_seed[seed] = transfer_figures(levels)
            retried += again
        figures = worst_over_seeds(per_seed)
    except (spice.SimulationError, WaveformError, MeasureError, device_mismatch.MismatchError,
            OSError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        return 1
    figures["range_pos_mv"] = min(found["range_pos_mv"] for found in per_seed.values())
    figures["range_neg_mv"] = min(found["range_neg_mv"] for found in per_seed.values())
    figures["step_min_mv"] = min(found["step_min_mv"] for found in per_seed.values())
    figures["reruns"] = retried
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for seed, found in per_seed.items():
        print(f"seed{seed}_range_mv = {found['range_mv']:.6g}")
        print(f"seed{seed}_step_max_mv = {found['step_max_mv']:.6g}")
    print(f"bench_cpu_s = {cpu_seconds() - start:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
