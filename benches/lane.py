#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py : PRBS7 both ways through the channel, one corner
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import compare, measure, prbs, spice, timing, waveform  # noqa: E402

UI = 62.5e-12
WORD = 8 * UI
PAD_SEEDS = {"far": 0x7F, "near": 0x55, "a_near": 0x1B, "a_far": 0x63, "b_near": 0x2D, "b_far": 0x4E}
BENCH_CELLS = ["DFFHQNx1_ASAP7_75t_L"]
CAPTURE_LOAD = "0.6f"  # one kit flip-flop's D pin on each rxd bit
EDGE = 25e-12          # 0-100% ramp of the bench sources, 15 ps 20-80
ROTATOR_STEP = 250e-12 / 128

# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------
# Every driver idles at mid level until DATA_START. Counting starts after
# SETTLE and covers WINDOW unit intervals both ways at once.

DATA_START = 1.0e-9
SETTLE = 2.0e-9
WINDOW = 160
TAIL = 1.5e-9
PRE_STOP = 3.5e-9
MAX_STEP = "1p"       # 2 ps stopped the ff_cold lane with a time step too small at power-up


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def pwl(name, node, times, levels):
    points = " ".join(f"{t:.7e} {v:.4g}" for t, v in zip(times, levels))
    return f"v{name} {node} 0 pwl({points})\n"


def nrz(bits, start, stop, vdd, idle=None):
    """Break points of an NRZ waveform with linear edges, idle before start."""
    idle = vdd / 2 if idle is None else idle
    times, levels = [0.0], [idle]
    level = idle
    for index, bit in enumerate(bits):
        edge = start + index * UI
        if edge + EDGE >= stop:
            break
        target = vdd * bit
        if target != level:
            times += [edge, edge + EDGE]
            levels += [level, target]
            level = target
    times.append(stop)
    levels.append(level)
    return times, levels


def square(period, first_rise, stop, vdd, invert=False):
    times, levels = [0.0], [vdd if invert else 0.0]
    edge, high = first_rise, not invert
    while edge < 2 * EDGE:
        edge += period
    level = levels[0]
    while edge + EDGE < stop:
        target = vdd if high else 0.0
        times += [edge, edge + EDGE]
        levels += [level, target]
        level, high, edge = target, not high, edge + period / 2
    times.append(stop)
    levels.append(level)
    return times, levels


def code_sources(codes, vdd):
    lines = []
    for name, (value, width) in codes.items():
        for bit in range(width):
            level = vdd if (value >> bit) & 1 else 0.0
            node = f"{name}{bit}" if width > 1 else name
            lines.append(f"vc_{node} {node} 0 {level}\n")
    return "".join(lines)


def trim_names(letter):
    return " ".join(f"trim{letter}{bit}" for bit in range(5, -1, -1))


def lane_instance():
    return ("xlane pad ckp ckn d7 d6 d5 d4 d3 d2 d1 d0 ck2\n"
            "+ rxd7 rxd6 rxd5 rxd4 rxd3 rxd2 rxd1 rxd0 rck2 duty\n"
            "+ mid cal load rot6 rot5 rot4 rot3 rot2 rot1 rot0 launch2 launch1 launch0\n"
            "+ dcc3 dcc2 dcc1 dcc0 step4 step3 step2 step1 step0 tail3 tail2 tail1 tail0\n"
            "+ peak1 peak0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0\n"
            f"+ {trim_names('a')} {trim_names('b')}\n"
            f"+ {trim_names('c')} {trim_names('d')}\n"
            "+ vdd_lane 0 gemtwin_lane\n")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(setup, codes, stop, near_words, word_change, outputs):
    vdd = setup["vdd"]
    far_bits = prbs.generate(int(stop / UI) + 8, seed=PAD_SEEDS["far"])
    lines = ["* gemtwin lane testbench\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {setup['bench_cells']}\n",
             f".include {spice.ROOT / 'spice' / 'channel.sp'}\n",
             f".include {spice.ROOT / 'spice' / 'lane.sp'}\n",
             "vlane vdd_lane 0 pwl(0 0 100p {vdd})\n",
             "vbench vdd_bench 0 pwl(0 0 100p {vdd})\n",
             lane_instance()]

    # far end and neighbours, 50 ohm sources with pad capacitance
    lines.append("xchannel pad far an af bn bf channel\n")
    lines.append("xclocks ckp ckpf ckn cknf clock_pair\n")
    lines.append(pwl("far", "far_src", *nrz(far_bits, DATA_START, stop, vdd)))
    lines.append("rfar far_src far 50\ncfar far 0 {150f*cap_scale}\n")
    for name, node in (("a_near", "an"), ("a_far", "af"), ("b_near", "bn"), ("b_far", "bf")):
        bits = prbs.generate(int(stop / UI) + 8, seed=PAD_SEEDS[name])
        lines.append(pwl(name, f"{node}_src", *nrz(bits, DATA_START + 0.3 * UI, stop, vdd)))
        lines.append(f"r{node} {node}_src {node} 50\nc{node} {node} 0 {{150f*cap_scale}}\n")

    # bench's own drive, taken off the far pad by the far slicer
    lines.append("rown far_src own 50\nrownload own 0 50\ncown own 0 {150f*cap_scale}\n")

    # forwarded clock, edge aligned with the far data
    lines.append(pwl("ckp", "ckp_src", *square(2 * UI, DATA_START % (2 * UI), stop, vdd)))
    lines.append(pwl("ckn", "ckn_src", *square(2 * UI, DATA_START % (2 * UI), stop, vdd, invert=True)))
    lines.append("rckp ckp_src ckpf 50\nrckn ckn_src cknf 50\n")
    lines.append("cckp ckpf 0 {150f*cap_scale}\ncckn cknf 0 {150f*cap_scale}\n")

    # 32:8 stand-in, kit flip-flops on the lane's ck2 (QN, so D is inverted)
    for lane in range(8):
        times, levels = [0.0], [vdd]
        level = vdd
        for index, word in enumerate(near_words):
            edge = word_change + index * WORD
            if edge + EDGE >= stop:
                break
            target = 0.0 if word[lane] else vdd
            if target != level:
                times += [edge, edge + EDGE]
                levels += [level, target]
                level = target
        times.append(stop)
        levels.append(level)
        lines.append(pwl(f"dsrc{lane}", f"dn{lane}", times, levels))
        lines.append(f"xlaunch{lane} 0 vdd_bench ck2 dn{lane} d{lane} DFFHQNx1_ASAP7_75t_L\n")

    # 8:32 stage, its flip-flop loads only: the bench samples rxd at the
    # falling edges of rck2, where that stage would capture
    for lane in range(8):
        lines.append(f"ccapture{lane} rxd{lane} 0 {CAPTURE_LOAD}\n")

    # mid-level start, then data
    lines.append(pwl("mid", "mid", [0, DATA_START, DATA_START + EDGE, stop], [vdd, vdd, 0, 0]))
    lines.append(code_sources(codes, vdd))

    vectors = " ".join(outputs)
    # The lane powers up from rest, since its dividers give the DC solver no
    # unique answer. Gear integration, because the trapezoidal rule stopped
    # on the clock pads at tt and ff_cold.
    lines += [".options method=gear\n",
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP} uic\n",
              ".control\n",
              "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n",
              "run\n",
              f"wrdata waves.txt {vectors}\n",
              "echo lane_deck_done = 1\n",
              ".endc\n.end\n"]
    return "".join(lines)


def default_codes(rot, launch):
    return {"rot": (rot, 7), "launch": (launch, 3), "load": (1, 1), "cal": (0, 1),
            "dcc": (8, 4), "step": (16, 5), "tail": (8, 4), "peak": (2, 2), "dac": (0, 8),
            "trima": (32, 6), "trimb": (32, 6), "trimc": (32, 6), "trimd": (32, 6)}


OUTPUTS = ["v(pad)", "v(far)", "v(own)", "v(ck2)", "v(rck2)", "v(xlane.ref)",
           "v(xlane.outp)", "v(xlane.outn)", "v(xlane.rck_0)", "v(xlane.rck_90)",
           "v(xlane.rck_180)", "v(xlane.rck_270)", "i(vlane)"] + \
          [f"v(rxd{lane})" for lane in range(8)]


def run_deck(setup, deck, folder):
    folder = Path(setup["dir"]) / folder
    try:
        found = spice.run(deck, folder, timeout=3600)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    if found.get("lane_deck_done") != 1:
        raise BenchError(f"the deck in {folder} did not finish")
    return waveform.read_table(folder / "waves.txt", OUTPUTS)


# ----------------------------------------------------------------------------
# Code search on a short run
# ----------------------------------------------------------------------------

def search_codes(setup):
    """Short run at rot 0 and launch 0 that places the sampling and echo phases.

    The far data eye at the CTLE output is mapped against sampling phase from
    the known far bits. Each comparator samples at its rck crossing plus the
    comparator's aperture delay. The rotator code is the one whose four
    sampling instants see the widest worst-case opening, first with the
    nominal step and then with the rotator block's own delays at that code.
    The launch code puts the echo edges (the ref transitions, delayed by the
    CTLE's own lag) furthest from all four sampling instants.
    """
    vdd = setup["vdd"]
    words = prbs.generate(8 * int(PRE_STOP / WORD + 4), seed=PAD_SEEDS["near"]).reshape(-1, 8)
    deck = build_deck(setup, default_codes(0, 0), PRE_STOP, words, 0.2e-9, OUTPUTS)
    table = run_deck(setup, deck, "search")
    time = table["time"]
    start, stop = DATA_START + 0.6e-9, PRE_STOP - 0.1e-9

    # far eye against phase
    far_bits = prbs.generate(int(PRE_STOP / UI) + 8, seed=PAD_SEEDS["far"])
    first = int(np.ceil((start - DATA_START) / UI))
    count = int((stop - 0.6e-9 - DATA_START) / UI) - first
    diff = table["v(xlane.outp)"] - table["v(xlane.outn)"]
    phases, openings = timing.eye_by_phase(time, diff, far_bits[first:first + count],
                                           DATA_START + first * UI, UI, 10 * UI)
    eye_phase = phases[timing.plateau_centre(openings)]

    # echo edges at the CTLE output
    inside = (time > start) & (time < stop)
    hybrid = table["v(pad)"] - table["v(xlane.ref)"]
    ctle_lag = timing.lag(time[inside], hybrid[inside], diff[inside], 2 * UI)
    ref_edges = np.concatenate([
        timing.crossings(time, table["v(xlane.ref)"], vdd / 2, True, start, stop),
        timing.crossings(time, table["v(xlane.ref)"], vdd / 2, False, start, stop)])
    echo_phase = timing.phase(ref_edges + ctle_lag, UI)

    # sampling instants at rot 0
    aperture = comparator_aperture(setup)
    clocks = ("v(xlane.rck_0)", "v(xlane.rck_90)", "v(xlane.rck_180)", "v(xlane.rck_270)")
    at_zero = np.array([timing.phase(timing.crossings(time, table[name], vdd / 2, True, start, stop), UI)
                        for name in clocks]) + aperture

    def worst(instants):
        return min(timing.opening_at(phases, openings, instant, UI) for instant in instants)

    # rotator: nominal step, then the block's own delays at that code
    guess = max(range(128), key=lambda code: (worst(at_zero + code * ROTATOR_STEP), -code))
    rotator = code_delays(setup, "rotator", [0, guess])
    moved = at_zero + np.array(rotator[guess]) - np.array(rotator[0])
    nearby = [code for code in range(guess - 8, guess + 9) if 0 <= code < 128]
    rot = max(nearby, key=lambda code: (worst(moved + (code - guess) * ROTATOR_STEP),
                                        -abs(code - guess)))
    instants = (moved + (rot - guess) * ROTATOR_STEP) % UI

    # launch: every code of the TX clock buffer, as the block delays them
    launch_delays = code_delays(setup, "launch", range(8))
    gaps = [min(timing.distance(echo_phase + launch_delays[code][0] - launch_delays[0][0], instant, UI)
                for instant in instants) for code in range(8)]
    launch = int(np.argmax(gaps))

    ck2_edges = timing.crossings(time, table["v(ck2)"], vdd / 2, True, start, stop)
    return {"rot": rot, "launch": launch, "eye_phase_ps": eye_phase * 1e12,
            "search_opening_mv": float(openings.max()) * 1e3,
            "sampling_opening_mv": worst(instants) * 1e3,
            "aperture_ps": aperture * 1e12, "ctle_lag_ps": ctle_lag * 1e12,
            "echo_phase_ps": echo_phase * 1e12, "rck_phase_ps": float(instants[0]) * 1e12,
            "sampling_spread_ps": timing.spread(instants, UI) * 1e12,
            "echo_gap_ui": gaps[launch] / UI, "ck2_phase": timing.phase(ck2_edges, WORD)}


def comparator_aperture(setup, iterations=8):
    """Delay from a comparator's clock crossing to its effective sampling instant.

    The input steps from -10 mV to +10 mV at a time swept by bisection around
    the rising clock edge: a step before the aperture gives q = 1, after it 0.
    """
    vdd = setup["vdd"]
    clock_edge, early, late = 0.4e-9, -30e-12, 40e-12
    for _ in range(iterations):
        offset = (early + late) / 2
        step_time = clock_edge + offset
        lines = ["* comparator aperture\n",
                 f".include {setup['header']}\n",
                 f".include {setup['netlist']}\n",
                 "vsupply vdd 0 pwl(0 0 100p {vdd})\n",
                 f"vclk clk_src 0 pwl(0 0 {clock_edge - EDGE / 2:.4e} 0 "
                 f"{clock_edge + EDGE / 2:.4e} {{vdd}} 0.6n {{vdd}})\n",
                 "rclk clk_src clk 100\n",
                 f"vinp inp 0 pwl(0 0.49 {step_time - 2.5e-12:.4e} 0.49 {step_time + 2.5e-12:.4e} 0.51 1n 0.51)\n",
                 f"vinn inn 0 pwl(0 0.51 {step_time - 2.5e-12:.4e} 0.51 {step_time + 2.5e-12:.4e} 0.49 1n 0.49)\n",
                 code_sources({"trim": (32, 6)}, vdd),
                 "xcmp inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 q qb vdd 0 rx_comparator\n",
                 "cq q 0 {1f*cap_scale}\ncqb qb 0 {1f*cap_scale}\n",
                 ".options method=gear\n.tran 0.5p 0.6n 0 1p uic\n", ".control\nrun\n",
                 "meas tran decision find v(q) at=0.58n\n",
                 "echo lane_deck_done = 1\n.endc\n.end\n"]
        try:
            found = spice.run("".join(lines), Path(setup["dir"]) / "aperture", timeout=600)
        except spice.SimulationError as error:
            raise BenchError(str(error)) from None
        if "decision" not in found:
            raise BenchError("the aperture run printed no decision")
        if found["decision"] > vdd / 2:
            early = offset
        else:
            late = offset
    return (early + late) / 2


def code_delays(setup, kind, codes):
    """Delay of a clock block's first output behind ck4_0 for each code.

    Each code is a short run of the block alone, driven by 4 GHz quadrature
    (and ck2 for the TX buffer) through 100 ohm with 15 ps edges and loaded
    as in the lane. Delays are returned modulo the 250 ps period.
    """
    vdd = setup["vdd"]
    period = 4 * UI
    stop = 2.0e-9
    results = {}
    for code in codes:
        lines = ["* clock block delay\n",
                 f".include {setup['header']}\n",
                 f".include {setup['netlist']}\n",
                 f".include {setup['bench_cells']}\n",
                 "vsupply vdd 0 pwl(0 0 100p {vdd})\n"]
        for index, name in enumerate(("ck4_0", "ck4_90", "ck4_180", "ck4_270")):
            times, levels = square(period, 0.3e-9 + index * UI, stop, vdd)
            lines.append(pwl(f"src{index}", f"{name}_src", times, levels))
            lines.append(f"rsrc{index} {name}_src {name} 100\n")
        if kind == "rotator":
            codes_text = code_sources({"rot": (code, 7), "load": (1, 1)}, vdd)
            lines.append("xblock ck4_0 ck4_90 ck4_180 ck4_270 rot6 rot5 rot4 rot3 rot2 rot1 rot0 load\n"
                         "+ out out90 out180 out270 vdd 0 clk_rotator\n")
            loads = ("out", "out90", "out180", "out270")
            load = "{9f*cap_scale}"
        else:
            times, levels = square(2 * period, 0.3e-9, stop, vdd)
            lines.append(pwl("srcck2", "ck2_src", times, levels))
            lines.append("rsrcck2 ck2_src ck2 100\n")
            codes_text = code_sources({"launch": (code, 3)}, vdd)
            lines.append("xblock ck4_0 ck4_90 ck4_180 ck4_270 ck2 launch2 launch1 launch0\n"
                         "+ out out90 out180 out270 out2 vdd 0 tx_clock_buffer\n")
            loads = ("out", "out90", "out180", "out270", "out2")
            load = "{4f*cap_scale}"
        lines.append(codes_text)
        lines += [f"cload{index} {node} 0 {load}\n" for index, node in enumerate(loads)]
        lines += [".options method=gear\n", f".tran 0.5p {stop:.4e} 0 1p uic\n", ".control\n",
                  "set wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n",
                  "wrdata waves.txt v(ck4_0) v(out) v(out90) v(out180) v(out270)\n",
                  "echo lane_deck_done = 1\n",
                  ".endc\n.end\n"]
        folder = Path(setup["dir"]) / f"{kind}_{code}"
        try:
            spice.run("".join(lines), folder, timeout=1800)
        except spice.SimulationError as error:
            raise BenchError(str(error)) from None
        names = ["v(out)", "v(out90)", "v(out180)", "v(out270)"]
        table = waveform.read_table(folder / "waves.txt", ["v(ck4_0)"] + names)
        inputs = timing.crossings(table["time"], table["v(ck4_0)"], vdd / 2, True, 1.2e-9, stop)
        delays = []
        for index, name in enumerate(names):
            outputs = timing.crossings(table["time"], table[name], vdd / 2, True, 1.2e-9, stop)
            if inputs.size < 2 or outputs.size < 2:
                raise BenchError(f"the {kind} block gave no clock on {name} at code {code}")
            delays.append((timing.phase(outputs, period) - timing.phase(inputs, period)
                           - index * UI) % period)
        results[code] = delays
    return results


# ----------------------------------------------------------------------------
# Lane run and comparison
# ----------------------------------------------------------------------------

def run_lane(setup, found):
    vdd = setup["vdd"]
    stop = SETTLE + WINDOW * UI + TAIL
    word_change = (found["ck2_phase"] + WORD / 2) % WORD
    near_words = prbs.generate(8 * int(stop / WORD + 4), seed=PAD_SEEDS["near"]).reshape(-1, 8)
    deck = build_deck(setup, default_codes(found["rot"], found["launch"]), stop,
                      near_words, word_change, OUTPUTS)
    table = run_deck(setup, deck, "lane")
    time = table["time"]
    window_end = SETTLE + WINDOW * UI

    # the words must have changed half a ck2 period away from its edges
    ck2_edges = timing.crossings(time, table["v(ck2)"], vdd / 2, True, DATA_START, stop)
    if timing.distance(timing.phase(ck2_edges, WORD), found["ck2_phase"], WORD) > 0.2 * WORD:
        raise BenchError("ck2 moved between the search run and the lane run")

    # inbound: captured words against the far PRBS
    captures = timing.crossings(time, table["v(rck2)"], vdd / 2, False, DATA_START, stop - 0.1e-9)
    if captures.size < WINDOW // 8 + 4:
        raise BenchError(f"only {captures.size} rck2 edges: the receive clock is not running")
    words = np.array([[int(waveform.sample(time, table[f"v(rxd{lane})"], [edge])[0] > vdd / 2)
                       for lane in range(8)] for edge in captures], dtype=np.uint8)
    moments = captures
    far_bits = prbs.generate(int(stop / UI) + 8, seed=PAD_SEEDS["far"])
    inbound = match_window(far_bits, words, moments, DATA_START, SETTLE, window_end,
                           0.2e-9, 4.0e-9, launch_to_serial=True)

    # outbound: far slicer against the words sent
    slots = int((window_end - SETTLE) / UI)
    slicer_start = SETTLE + 2.5 * UI
    bits, phase, opening = measure.far_slicer(time, table["v(far)"], table["v(own)"],
                                              slicer_start, UI, slots)
    launches = word_change + np.arange(near_words.shape[0]) * WORD
    outbound = match_window(bits, near_words, launches, slicer_start, slicer_start,
                            slicer_start + slots * UI, 0.3e-9, 3.0e-9, launch_to_serial=False)

    power = measure.power_mw(time, table["i(vlane)"], vdd, SETTLE, window_end)
    return {"inbound_errors": inbound[0], "inbound_bits": inbound[1],
            "outbound_errors": outbound[0], "outbound_bits": outbound[1],
            "power_mw": power, "energy_pj_per_bit": measure.energy_pj_per_bit(power),
            "far_slicer_opening_mv": opening * 1e3, "window_ui": WINDOW}, table


def match_window(serial, words, moments, serial_start, first_time, last_time,
                 shortest, longest, launch_to_serial):
    """Errors and bits of the words whose bits sit inside first..last_time.

    serial[n] belongs to time serial_start + n*UI. Word k belongs to
    moments[k]: its capture (inbound, bits were sent up to `longest` before)
    or its launch (outbound, bits arrive up to `longest` after).
    """
    base = int(round((moments[0] - serial_start) / UI))
    if launch_to_serial:
        offsets = range(base - int(longest / UI) - 8, base - int(shortest / UI) + 1)
    else:
        offsets = range(base + int(shortest / UI), base + int(longest / UI) + 8)
    first_position = int(np.ceil((first_time - serial_start) / UI))
    last_position = int((last_time - serial_start) / UI)
    usable = list(offsets)
    low = max(0, -(-(0 - min(usable)) // 8))
    high = min(words.shape[0], (len(serial) - 1 - max(usable)) // 8 + 1)
    if high - low < 8:
        raise BenchError("too few words overlap the serial stream for the latency search")
    match = compare.match_lanes(serial, words, low, high, usable)
    first, last = compare.words_inside(match.offsets, first_position, last_position, words.shape[0])
    if last <= first:
        raise BenchError("no whole word inside the counting window")
    errors, bits = compare.count_errors(serial, words, first, last, match.offsets)
    if not match.consistent:
        errors = bits
    return errors, bits, match.offsets


# ----------------------------------------------------------------------------
# Set-up and main
# ----------------------------------------------------------------------------

def setup_paths(args):
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "lane" /
                                 (corner + ("_behavioural" if args.behavioural else "")))).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "header.spice"
        header.write_text(spice.header_text(corner))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if args.behavioural:
        netlist = spice.ROOT / "benches" / "behavioural" / "stand_ins.sp"
    elif not netlist:
        netlist = folder / "cells.spice"
        names = [path.stem for path in sorted((spice.ROOT / "spice").glob("*.sp"))
                 if path.stem not in ("lane", "channel")]
        netlist.write_text(spice.cell_files(names))
    netlist_text = Path(netlist).read_text()
    defined = {line.split()[1].lower() for line in netlist_text.lower().splitlines()
               if line.startswith(".subckt")}
    used = set(BENCH_CELLS) | set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", netlist_text, re.IGNORECASE))
    missing = sorted(cell for cell in used if cell.lower() not in defined)
    bench_cells = folder / "bench_cells.spice"
    bench_cells.write_text(spice.kit_cells(missing) if missing else "* none\n")
    vdd = float(os.environ.get("SIGNOFF_VDD", spice.corner(corner)["vdd"]))
    return {"corner": corner, "dir": folder, "header": Path(header), "netlist": Path(netlist),
            "bench_cells": bench_cells, "vdd": vdd}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gemtwin lane testbench.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", action="store_true",
                        help="use the behavioural stand-ins of benches/behavioural")
    parser.add_argument("--eye", default=None, help="write the inbound eye plot here")
    args = parser.parse_args(argv)
    try:
        setup = setup_paths(args)
        found = search_codes(setup)
        result, table = run_lane(setup, found)
    except (BenchError, spice.SimulationError, waveform.WaveformError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1
    for key in ("rot", "launch", "eye_phase_ps", "rck_phase_ps", "aperture_ps",
                "sampling_spread_ps", "sampling_opening_mv", "echo_phase_ps", "ctle_lag_ps",
                "echo_gap_ui", "search_opening_mv"):
        print(f"{key} = {found[key]:.6g}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    (Path(setup["dir"]) / "lane.json").write_text(json.dumps({**found, **result}, indent=1))
    if args.eye:
        from gemtwin import plots
        plots.eye(table, found, setup["vdd"], args.eye, SETTLE, SETTLE + WINDOW * UI)
    return 0


if __name__ == "__main__":
    sys.exit(main())
