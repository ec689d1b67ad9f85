#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py : trained lane, PRBS7 both ways through the channel
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import codes as registers  # noqa: E402
from gemtwin import compare, measure, prbs, spice, timing, waveform  # noqa: E402
from gemtwin.model import decks as model_decks  # noqa: E402

UI = 62.5e-12
WORD = 8 * UI
CLOCK = 2 * UI
PAD_SEEDS = {"far": 0x7F, "near": 0x55, "a_near": 0x1B, "a_far": 0x63, "b_near": 0x2D, "b_far": 0x4E}
LANE_NETLIST = spice.ROOT / "spice" / "lane.sp"
BENCH_CELLS = ["DFFHQNx1_ASAP7_75t_L"]
LAUNCH_CELL = "DFFHQNx1_ASAP7_75t_L_bare"
CAPTURE_LOAD = "0.6f"  # one kit flip-flop's D pin on each rxd bit
CLOCK_GATE_LOAD = "2f"  # blocks behind d8, ck4 and ck2, front run only
EDGE = 25e-12           # 0-100% ramp of the bench sources, 15 ps 20-80

# ----------------------------------------------------------------------------
# Timeline and solver
# ----------------------------------------------------------------------------
# Both supplies rise along a soft S-shaped ramp, and the forwarded clock
# starts one 8 GHz period after the supply is up. The clock receiver then
# needs about 0.4 ns to start toggling, and at ss_hot the receive clocks
# start about 1.35 ns after the first clock edge and are even to a few ps by
# SETTLE. Every driver idles at mid level until DATA_START. Counting starts
# after SETTLE and covers WINDOW unit intervals both ways at once, which
# checks 136 bits each way. The last word of the window is captured about
# 1.1 ns after its last bit, so TAIL holds that latency with 0.1 ns to spare.
#
# KLU and a 2 ps maximum step take about half the CPU time of the default
# solver at 1 ps, and a 1.5 ps step costs about half as much again. The 2 ps
# step collapses in the clock receiver on some code sets (ff_cold at 3.1 ns
# and tt at 10.9 ns with codes trained on an earlier model), so a deck that
# stops on a time step too small runs again at each of RETRY_STEPS in turn.
# A rerun at 1.5 ps puts the rck edges about 1.3 ps earlier than the model's
# 2 ps block runs. Newton may take 30 iterations a time point, because the
# default 10 let the step collapse in the clock receiver's squaring stage at
# tt.
#
# The trapezoidal rule at 2 ps stops in the clock path at both cold corners
# too, and it puts the sampling instants 1.5 ps early against Gear at 2 ps.

SUPPLY_RAMP = model_decks.SUPPLY_RAMP
CLOCK_START = 625e-12
DATA_START = 1.25e-9
SETTLE = 2.25e-9
WINDOW = 144
TAIL = 1.3e-9
FRONT_STOP = 2.95e-9     # ck2 needs about 1 ns to start at ss_cold, then 2 edges or more
MAX_STEP = "2p"
RETRY_STEPS = ("1.5p", "1p")
SOLVER = "method=gear klu itl4=30"
WORD_MARGIN = 25e-12
NEIGHBOUR_OFFSET = 0.3

# Lane pins the bench drives or reads itself, all others are code pins
SUPPLY_NETS = {"vdd": "vdd_lane", "vss": "0"}
BENCH_NETS = {"pad", "ckp", "ckn", "ck2", "rck2", "duty", "mid"} | \
             {f"d{bit}" for bit in range(8)} | {f"rxd{bit}" for bit in range(8)}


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
    return model_decks.nrz(bits, start, stop, vdd, first=vdd / 2 if idle is None else idle)


def square(period, first_rise, stop, vdd, invert=False, begin=2 * EDGE):
    """Square wave whose first edge falls on the grid of first_rise after begin."""
    times, levels = [0.0], [vdd if invert else 0.0]
    edge, high = first_rise, not invert
    while edge < begin - period * 1e-6:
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


def supply(name, node):
    return f"v{name} {node} 0 {model_decks.supply_pwl()}\n"


def forwarded_clock(stop, vdd):
    """Clock pair behind 50 ohm and the channel, edges aligned with the far data."""
    first = DATA_START % CLOCK
    return [pwl("ckp", "ckp_src", *square(CLOCK, first, stop, vdd, begin=CLOCK_START)),
            pwl("ckn", "ckn_src", *square(CLOCK, first, stop, vdd, invert=True, begin=CLOCK_START)),
            "xclocks ckp ckpf ckn cknf clock_pair\n",
            "rckp ckp_src ckpf 50\nrckn ckn_src cknf 50\n",
            "cckp ckpf 0 {150f*cap_scale}\ncckn cknf 0 {150f*cap_scale}\n"]


def pin_sources(pins, vdd):
    return "".join(f"vc_{pin} {pin} 0 {vdd if level else 0.0}\n" for pin, level in pins.items())


# ----------------------------------------------------------------------------
# Lane netlist
# ----------------------------------------------------------------------------

def _joined(path):
    return re.sub(r"\n\+", " ", Path(path).read_text()).splitlines()


def lane_ports(path=None):
    path = LANE_NETLIST if path is None else path
    for line in _joined(path):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == "gemtwin_lane":
            return [field.lower() for field in fields[2:]]
    raise BenchError(f"{path} defines no gemtwin_lane")


def lane_lines(names, path=None):
    """Instance lines of gemtwin_lane by instance name, continuation lines joined."""
    path = LANE_NETLIST if path is None else path
    wanted = {name.lower() for name in names}
    found = {}
    for line in _joined(path):
        fields = line.split()
        if fields and fields[0].lower() in wanted:
            found[fields[0].lower()] = line
    missing = sorted(wanted - set(found))
    if missing:
        raise BenchError(f"{path} has no instance {', '.join(missing)}")
    return found


def lane_instance(ports, pins):
    """The xlane line: bench nets by name, supplies renamed, codes from pins."""
    pins = {pin.lower() for pin in pins}
    undriven = [port for port in ports
                if port not in SUPPLY_NETS and port not in BENCH_NETS and port not in pins]
    if undriven:
        raise BenchError(f"no source for gemtwin_lane pins {', '.join(undriven)}")
    unused = sorted(pins - set(ports))
    if unused:
        raise BenchError(f"code pins {', '.join(unused)} are not ports of gemtwin_lane")
    nets = [SUPPLY_NETS.get(port, port) for port in ports] + ["gemtwin_lane"]
    lines = ["xlane"]
    for start in range(0, len(nets), 12):
        lines.append("+ " + " ".join(nets[start:start + 12]))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Forwarded clock front
# ----------------------------------------------------------------------------

def ck2_phase(setup, pins):
    """Phase of ck2's rising edges modulo the 8 GHz period, from the clock front alone.

    The dividers start in any state, but ck2 always rises a fixed delay after a
    rising d8p edge, so its phase modulo one 8 GHz period holds in the lane.
    """
    vdd = setup["vdd"]
    blocks = lane_lines(["xreceiver", "xdcc", "xdivider"])
    lines = ["* forwarded clock front\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {spice.ROOT / 'spice' / 'channel.sp'}\n",
             supply("supply", "vdd"), "vground vss 0 0\n"]
    lines += forwarded_clock(FRONT_STOP, vdd)
    lines.append("cpadckp ckp 0 {150f*cap_scale}\ncpadckn ckn 0 {150f*cap_scale}\n")
    lines += [blocks[name] + "\n" for name in ("xreceiver", "xdcc", "xdivider")]
    used = set(" ".join(blocks.values()).lower().split())
    lines.append(pin_sources({pin: level for pin, level in pins.items() if pin.lower() in used}, vdd))
    for net in ("c8p", "c8n", "d8p", "d8n", "ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2"):
        lines.append(f"cw{net} {net} 0 {{3f*cap_scale*wire_scale}}\n")
    for net in ("d8p", "d8n", "ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2"):
        lines.append(f"cg{net} {net} 0 {{{CLOCK_GATE_LOAD}*cap_scale}}\n")
    lines.append("cwduty duty 0 {0.15f*cap_scale*wire_scale}\n")
    lines += [f".options {SOLVER}\n",
              f".tran 0.5p {FRONT_STOP:.4e} 0 {MAX_STEP} uic\n",
              ".control\n",
              "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n",
              "run\n",
              "wrdata waves.txt v(ck2)\n",
              "echo lane_deck_done = 1\n",
              ".endc\n.end\n"]
    folder = Path(setup["dir"]) / "front"
    found = spice.run("".join(lines), folder)
    if found.get("lane_deck_done") != 1:
        raise BenchError(f"the clock front run in {folder} did not finish")
    table = waveform.read_table(folder / "waves.txt", ["v(ck2)"])
    edges = timing.crossings(table["time"], table["v(ck2)"], vdd / 2, True, FRONT_STOP - 1.2e-9,
                             FRONT_STOP)
    if edges.size < 2:
        raise BenchError("the clock front gave no ck2")
    return timing.phase(edges, CLOCK)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_deck(setup, pins, stop, near_words, word_change, outputs, ports=None,
               step=MAX_STEP):
    vdd = setup["vdd"]
    ports = lane_ports() if ports is None else ports
    far_bits = prbs.generate(int(stop / UI) + 8, seed=PAD_SEEDS["far"])
    lines = ["* gemtwin lane testbench\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {setup['bench_cells']}\n",
             f".include {spice.ROOT / 'spice' / 'channel.sp'}\n",
             f".include {LANE_NETLIST}\n",
             supply("lane", "vdd_lane"),
             supply("bench", "vdd_bench"),
             lane_instance(ports, pins)]

    # far end and neighbours, 50 ohm sources with pad capacitance
    lines.append("xchannel pad far an af bn bf channel\n")
    lines.append(pwl("far", "far_src", *nrz(far_bits, DATA_START, stop, vdd)))
    lines.append("rfar far_src far 50\ncfar far 0 {150f*cap_scale}\n")
    for name, node in (("a_near", "an"), ("a_far", "af"), ("b_near", "bn"), ("b_far", "bf")):
        bits = prbs.generate(int(stop / UI) + 8, seed=PAD_SEEDS[name])
        lines.append(pwl(name, f"{node}_src", *nrz(bits, DATA_START + NEIGHBOUR_OFFSET * UI, stop, vdd)))
        lines.append(f"r{node} {node}_src {node} 50\nc{node} {node} 0 {{150f*cap_scale}}\n")

    # bench's own drive, taken off the far pad by the far slicer
    lines.append("rown far_src own 50\nrownload own 0 50\ncown own 0 {150f*cap_scale}\n")
    lines += forwarded_clock(stop, vdd)

    # 32:8 stand-in on the lane's ck2 (QN, so D is inverted)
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
        lines.append(f"xlaunch{lane} 0 vdd_bench ck2 dn{lane} d{lane} {LAUNCH_CELL}\n")

    # 8:32 stage, its flip-flop loads only: the bench samples rxd at the
    # falling edges of rck2, where that stage would capture
    for lane in range(8):
        lines.append(f"ccapture{lane} rxd{lane} 0 {CAPTURE_LOAD}\n")

    # mid-level start, then data
    lines.append(pwl("mid", "mid", [0, DATA_START, DATA_START + EDGE, stop], [vdd, vdd, 0, 0]))
    lines.append(pin_sources(pins, vdd))

    vectors = " ".join(outputs)
    # The lane powers up from rest, since its dividers give the DC solver no
    # unique answer. Only the written vectors are kept.
    lines += [f".save {vectors}\n",
              f".options {SOLVER}\n",
              f".tran 0.5p {stop:.4e} 0 {step} uic\n",
              ".control\n",
              "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n",
              "run\n",
              f"wrdata waves.txt {vectors}\n",
              "echo lane_deck_done = 1\n",
              ".endc\n.end\n"]
    return "".join(lines)


OUTPUTS = ["v(pad)", "v(far)", "v(own)", "v(ck2)", "v(rck2)", "v(xlane.ref)",
           "v(xlane.outp)", "v(xlane.outn)", "v(xlane.rck_0)", "v(xlane.rck_90)",
           "v(xlane.rck_180)", "v(xlane.rck_270)", "i(vlane)"] + \
          [f"v(rxd{lane})" for lane in range(8)]


def cpu_seconds():
    """User CPU time of the bench and of its finished child processes."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def run_deck(decks, folder, done="lane_deck_done", outputs=None):
    """Run the deck at its normal step, and again at each smaller retry step
    only while a run stops with a time step too small."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    steps = (MAX_STEP,) + RETRY_STEPS
    for attempt, step in enumerate(steps):
        try:
            found = spice.run(decks(step), folder)
            break
        except spice.SimulationError as error:
            if attempt == len(steps) - 1 or "timestep too small" not in str(error).lower():
                raise
            (Path(folder) / "deck.log").replace(Path(folder) / f"deck_{step}.log")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if found.get(done) != 1:
        raise BenchError(f"the deck in {folder} did not finish")
    try:
        table = waveform.read_table(Path(folder) / "waves.txt", outputs or OUTPUTS)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return table, seconds, attempt + 1


# ----------------------------------------------------------------------------
# Lane run
# ----------------------------------------------------------------------------

def run_lane(setup, pins):
    """Whole transistor lane at fixed code pins; figures and its waveforms."""
    vdd = setup["vdd"]
    stop = SETTLE + WINDOW * UI + TAIL
    before = cpu_seconds()
    word_change = (ck2_phase(setup, pins) + CLOCK / 2) % CLOCK + CLOCK
    front_seconds = cpu_seconds() - before
    near_words = prbs.generate(8 * int(stop / WORD + 4), seed=PAD_SEEDS["near"]).reshape(-1, 8)
    table, seconds, attempts = run_deck(
        lambda step: build_deck(setup, pins, stop, near_words, word_change, OUTPUTS, step=step),
        Path(setup["dir"]) / "lane")
    time = table["time"]
    window_end = SETTLE + WINDOW * UI

    # every word must change well away from the ck2 edges that take it
    ck2_edges = timing.crossings(time, table["v(ck2)"], vdd / 2, True, DATA_START, stop)
    if ck2_edges.size < 4:
        raise BenchError("ck2 is not running in the lane")
    margin = min(timing.distance(edge % CLOCK, word_change % CLOCK, CLOCK) for edge in ck2_edges)
    if margin < WORD_MARGIN:
        raise BenchError(f"ck2 rises {margin * 1e12:.1f} ps from a word change")

    # inbound: captured words against the far PRBS
    captures = timing.crossings(time, table["v(rck2)"], vdd / 2, False, DATA_START, stop - 0.1e-9)
    if np.count_nonzero(captures >= SETTLE) < WINDOW // 8:
        raise BenchError(f"only {captures.size} rck2 edges: the receive clock is not running")
    words = np.array([[int(waveform.sample(time, table[f"v(rxd{lane})"], [edge])[0] > vdd / 2)
                       for lane in range(8)] for edge in captures], dtype=np.uint8)
    far_bits = prbs.generate(int(stop / UI) + 8, seed=PAD_SEEDS["far"])
    inbound = match_window(far_bits, words, captures, DATA_START, SETTLE, window_end,
                           0.2e-9, 4.0e-9, launch_to_serial=True)

    # outbound: far slicer against the words sent
    slots = int((window_end - SETTLE) / UI)
    slicer_start = SETTLE + 2.5 * UI
    bits, phase, opening = measure.far_slicer(time, table["v(far)"], table["v(own)"],
                                              slicer_start, UI, slots)
    launches = word_change + np.arange(near_words.shape[0]) * WORD
    outbound = match_window(bits, near_words, launches, slicer_start, slicer_start,
                            slicer_start + slots * UI, 0.3e-9, 3.0e-9, launch_to_serial=False)

    # latency of the last bit of a word, far source to capture
    latency = captures[0] - (DATA_START + max(inbound[2]) * UI)

    power = measure.power_mw(time, table["i(vlane)"], vdd, SETTLE, window_end)
    result = {"inbound_errors": inbound[0], "inbound_bits": inbound[1],
              "outbound_errors": outbound[0], "outbound_bits": outbound[1],
              "power_mw": power, "energy_pj_per_bit": measure.energy_pj_per_bit(power),
              "far_slicer_opening_mv": opening * 1e3, "window_ui": WINDOW,
              "word_margin_ps": margin * 1e12, "inbound_latency_ps": latency * 1e12,
              "front_cpu_s": front_seconds, "deck_cpu_s": seconds, "deck_attempts": attempts}

    # this end's stream from a few UI ahead of the window, as sent
    lead = 8
    local = serial_bits(near_words, outbound[2], -lead, slots)
    streams = {"far": far_bits, "local": local, "local_slot": slicer_start + phase - lead * UI}
    return result, table, streams


def serial_bits(words, offsets, first, last):
    """Serial positions first..last-1 of words whose bit j sits at 8k + offsets[j]."""
    bits = []
    for position in range(first, last):
        lane = [index for index, offset in enumerate(offsets) if (position - offset) % 8 == 0]
        if len(lane) != 1:
            raise BenchError(f"the lane offsets {offsets} do not cover serial position {position}")
        word = (position - offsets[lane[0]]) // 8
        if not 0 <= word < len(words):
            raise BenchError(f"serial position {position} lies outside the words sent")
        bits.append(words[word][lane[0]])
    return np.array(bits, dtype=np.uint8)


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
# Model agreement
# ----------------------------------------------------------------------------

def clock_launch():
    """Start of the first rising edge of the forwarded clock at its source."""
    first = DATA_START % CLOCK
    return first + CLOCK * np.ceil((CLOCK_START - first) / CLOCK - 1e-6)


def local_launch(time, pad, bits, latest, vdd, longest=1e-9, step=0.25e-12):
    """Pad time of the first of `bits`, this end's own serial stream, at the
    middle of its edge.

    The stream is correlated against the pad, where the far data adds only
    uncorrelated signal. latest is a time by which bit 0 has surely left
    the pad (its slot at the far slicer).
    """
    early = latest - longest
    span = bits.size * UI
    if early < time[0] or early + span + longest > time[-1]:
        raise BenchError("the pad waveform does not cover this end's stream")
    times, levels = nrz(bits, early, early + span, vdd)
    grid = np.arange(early, early + span, step)
    ideal = np.interp(grid, times, levels)
    wide = np.interp(np.arange(early, early + span + longest, step), time, pad)
    scores = signal.correlate(wide - wide.mean(), ideal - ideal.mean(), "valid", "fft")
    return early + step * int(np.argmax(scores[:int(longest / step)])) + EDGE / 2


def model_agreement(receiver, trained, table, streams, vdd):
    from gemtwin.model import compare as model_compare
    time = table["time"]
    window = (SETTLE, SETTLE + WINDOW * UI)
    local = streams["local"]
    launch = local_launch(time, table["v(pad)"], local, streams["local_slot"], vdd)
    neighbours = [(prbs.generate(int(time[-1] / UI) + 8, seed=PAD_SEEDS[name]),
                   DATA_START + NEIGHBOUR_OFFSET * UI)
                  for name in ("a_near", "a_far", "b_near", "b_far")]
    run = {"time": time, "signal": table["v(xlane.outp)"] - table["v(xlane.outn)"],
           "clocks": [table[f"v(xlane.rck_{angle})"] for angle in (0, 90, 180, 270)],
           "vdd": vdd, "start": window[0], "stop": window[1], "reference": clock_launch(),
           "far": (streams["far"], DATA_START), "local": (local, launch),
           "neighbours": neighbours}
    found = model_compare.compare_lane(receiver, trained, run)
    # the row bounds the size of the disagreement, either sign
    return {"model_error_pct": abs(found["model_error_pct"]),
            "model_error_signed_pct": found["model_error_pct"],
            "phase_error_ps": found["phase_error_ps"],
            "transistor_height_mv": found["transistor_height_mv"],
            "model_height_mv": found["model_height_mv"],
            "local_launch_ps": ((launch - clock_launch()) % (4 * UI)) * 1e12}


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
    used = set(re.findall(r"\b(\w+_ASAP7_75t_L)\b", netlist_text, re.IGNORECASE))
    missing = sorted(cell for cell in used if cell.lower() not in defined)
    bench_cells = folder / "bench_cells.spice"
    text = spice.kit_cells(missing) if missing else ""
    bench_cells.write_text(text + "".join(spice.bare_cell(cell) for cell in BENCH_CELLS))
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
        from gemtwin import model, training
        setup = setup_paths(args)
        start = cpu_seconds()
        receiver = model.build(setup)
        built = cpu_seconds()
        trained = training.train(receiver, receiver, Path(setup["dir"]) / "training")
        trained_at = cpu_seconds()
        pins = registers.lane_pins(trained)
        result, table, streams = run_lane(setup, pins)
        result.update({"model_cpu_s": built - start, "training_cpu_s": trained_at - built})
    except (RuntimeError, ValueError, KeyError, ImportError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1

    # the lane's own figures stand even when the model comparison fails
    failed = None
    try:
        result.update(model_agreement(receiver, trained, table, streams, setup["vdd"]))
    except (RuntimeError, ValueError, KeyError) as error:
        failed = error
    usage = cpu_seconds()
    for key in ("rot", "launch", "step", "tail", "dcc", "peak", "dac"):
        print(f"{key} = {trained[key]}")
    steps = trained.get("status", {})
    print(f"training_steps_failed = {sum(1 for state in steps.values() if state != 'pass')}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print(f"bench_cpu_s = {usage:.6g}")
    record = {key: value for key, value in trained.items() if key != "trace"}
    (Path(setup["dir"]) / "lane.json").write_text(json.dumps({"codes": record, **result},
                                                             indent=1, default=str))
    if failed is not None:
        print(f"lane bench failed: model comparison: {failed}", file=sys.stderr)
        return 1
    if args.eye:
        from gemtwin import plots
        found = {"aperture_ps": receiver.notes["aperture_ps"]}
        plots.eye(table, found, setup["vdd"], args.eye, SETTLE, SETTLE + WINDOW * UI)
    return 0


if __name__ == "__main__":
    sys.exit(main())
