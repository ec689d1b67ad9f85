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
# SETTLE. Every driver idles at mid level until DATA_START, when this end
# starts its PRBS7.
#
# From SETTLE the far end and both neighbours still idle at mid for ECHO unit
# intervals, the echo state of training, and the residue is read at the
# lane's own sampling instants over that segment. The neighbours idle too, so
# that the segment holds this end's echo alone. At FAR_START the far end and
# the neighbours start, and the both-ways count covers WINDOW unit intervals
# from there, which checks 136 bits each way. The last word of the window is
# captured about 1.1 ns after its last bit, so TAIL holds that latency with
# 0.1 ns to spare. The model comparison's window starts MODEL_LEAD unit
# intervals later, once the far data has reached the comparators.
#
# KLU and a 2 ps maximum step take about half the CPU time of the default
# solver at 1 ps, and a 1.5 ps step costs about half as much again. The 2 ps
# step can collapse at ff_cold, where series nets inside transistor stacks
# that carry no wire load float outside the rails (the kit's devices have no
# junction capacitance). ngspice then names the first unconverged net in
# netlist order, which is usually in the clock receiver and not the cause.
# A deck that stops on a time step too small runs again at each of
# RETRY_STEPS in turn.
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
ECHO = 130
ECHO_BITS = 128
FAR_START = SETTLE + ECHO * UI
WINDOW = 144
TAIL = 1.3e-9
STOP = FAR_START + WINDOW * UI + TAIL
MODEL_LEAD = 8
MODEL_START = FAR_START + MODEL_LEAD * UI
FRONT_STOP = 2.95e-9     # ck2 needs about 1 ns to start at ss_cold, then 2 edges or more
MAX_STEP = "2p"
RETRY_STEPS = ("1.5p", "1p")
SOLVER = "method=gear klu itl4=30"
WORD_MARGIN = 25e-12
NEIGHBOUR_OFFSET = 0.3
PERIOD = 4 * UI          # every comparator decides once a 4 GHz period

# Lane pins the bench drives or reads itself, all others are code pins
SUPPLY_NETS = {"vdd": "vdd_lane", "vss": "0"}
BENCH_NETS = {"pad", "ckp", "ckn", "ck2", "rck2", "duty", "mid", "txwdet"} | \
             {f"d{bit}" for bit in range(8)} | {f"rxd{bit}" for bit in range(8)}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# Every bench waveform is a behavioural source of time, since a pwl voltage
# source sets two breakpoints at every edge and the step is cut at each of
# them. That took a fifth off the first 3.5 ns of the deck at tt, and the
# clock's share of that was about 5% over the first 7 ns. The rck edges moved
# by at most 0.34 ps and outp - outn at the sampling instants by at most
# 0.7 mV, against 2.7 ps and 6.4 mV between either 2 ps run and a 0.5 ps one.

def pwl(name, node, times, levels):
    points = ", ".join(f"{t:.7e}, {v:.4g}" for t, v in zip(times, levels))
    return f"b{name} {node} 0 v=pwl(time, {points})\n"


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
    far_bits = far_stream(stop)
    lines = ["* gemtwin lane testbench\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {setup['bench_cells']}\n",
             f".include {spice.ROOT / 'spice' / 'channel.sp'}\n",
             f".include {LANE_NETLIST}\n",
             supply("lane", "vdd_lane"),
             supply("bench", "vdd_bench"),
             lane_instance(ports, pins)]

    # far end and neighbours, 50 ohm sources with pad capacitance, at mid
    # through the echo segment
    lines.append("xchannel pad far an af bn bf channel\n")
    lines.append(pwl("far", "far_src", *nrz(far_bits, FAR_START, stop, vdd)))
    lines.append("rfar far_src far 50\ncfar far 0 {150f*cap_scale}\n")
    for name, node in (("a_near", "an"), ("a_far", "af"), ("b_near", "bn"), ("b_far", "bf")):
        bits = prbs.generate(int(stop / UI) + 8, seed=PAD_SEEDS[name])
        start = FAR_START + NEIGHBOUR_OFFSET * UI
        lines.append(pwl(name, f"{node}_src", *nrz(bits, start, stop, vdd)))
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

    # The lane powers up from rest, since its dividers give the DC solver no
    # unique answer. Only the written vectors are kept.
    lines.append(f".save {' '.join(outputs)}\n")
    lines += spice.transient_control(SOLVER, stop, step, "waves.txt", outputs, "lane_deck_done",
                                     uic=True)
    return "".join(lines)


def far_stream(stop):
    """Far PRBS7, bit 0 launched at FAR_START."""
    return prbs.generate(max(int((stop - FAR_START) / UI), 0) + 8, seed=PAD_SEEDS["far"])


OUTPUTS = ["v(pad)", "v(far)", "v(own)", "v(ck2)", "v(rck2)", "v(xlane.ref)",
           "v(xlane.outp)", "v(xlane.outn)", "v(xlane.rck_0)", "v(xlane.rck_90)",
           "v(xlane.rck_180)", "v(xlane.rck_270)", "i(vlane)"] + \
          [f"v(rxd{lane})" for lane in range(8)]


def cpu_seconds():
    """User CPU time of the bench and of its finished child processes."""
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run_deck(decks, folder, done="lane_deck_done", outputs=None):
    """Run the deck at its normal step, and again at each smaller retry step
    only while a run stops with a time step too small."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    steps = (MAX_STEP,) + RETRY_STEPS
    for attempt, step in enumerate(steps):
        progress(f"deck {Path(folder).name} started at a {step} s maximum step")
        try:
            found = spice.run(decks(step), folder)
            break
        except spice.SimulationError as error:
            if attempt == len(steps) - 1 or "timestep too small" not in str(error).lower():
                raise
            (Path(folder) / "deck.log").replace(Path(folder) / f"deck_{step}.log")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    progress(f"deck {Path(folder).name} done, {seconds:.0f} CPU s")
    if found.get(done) != 1:
        raise BenchError(f"the deck in {folder} did not finish")
    try:
        table = waveform.read_table(Path(folder) / "waves.txt", outputs or OUTPUTS)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return table, seconds, attempt + 1


# rusage line, figure
DECK_COUNTS = (("Transient timepoints", "deck_timepoints"),
               ("Transient iterations", "deck_iterations"),
               ("Transient analysis time", "deck_analysis_s"),
               ("Transient load time", "deck_load_s"))


def deck_counts(log):
    """Time points, Newton iterations and device load time of the last run,
    from the rusage lines of its log."""
    found = {}
    for line in log.splitlines():
        for label, name in DECK_COUNTS:
            match = re.match(rf"^\s*{label}\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                found[name] = float(match.group(1))
    missing = [label for label, name in DECK_COUNTS if name not in found]
    if missing:
        raise BenchError(f"the deck log holds no {', '.join(missing)}")
    if not found["deck_analysis_s"] > 0:
        raise BenchError("the deck log gives no analysis time")
    found["deck_load_share"] = found["deck_load_s"] / found["deck_analysis_s"]
    return found


# ----------------------------------------------------------------------------
# Lane run
# ----------------------------------------------------------------------------

def run_lane(setup, pins):
    """Whole transistor lane at fixed code pins; figures and its waveforms."""
    vdd = setup["vdd"]
    stop = STOP
    before = cpu_seconds()
    word_change = (ck2_phase(setup, pins) + CLOCK / 2) % CLOCK + CLOCK
    front_seconds = cpu_seconds() - before
    near_words = prbs.generate(8 * int(stop / WORD + 4), seed=PAD_SEEDS["near"]).reshape(-1, 8)
    folder = Path(setup["dir"]) / "lane"
    table, seconds, attempts = run_deck(
        lambda step: build_deck(setup, pins, stop, near_words, word_change, OUTPUTS, step=step),
        folder)
    counts = deck_counts((folder / "deck.log").read_text(errors="replace"))
    time = table["time"]
    window_end = FAR_START + WINDOW * UI

    # every word must change well away from the ck2 edges that take it
    ck2_edges = timing.crossings(time, table["v(ck2)"], vdd / 2, True, DATA_START, stop)
    if ck2_edges.size < 4:
        raise BenchError("ck2 is not running in the lane")
    margin = min(timing.distance(edge % CLOCK, word_change % CLOCK, CLOCK) for edge in ck2_edges)
    if margin < WORD_MARGIN:
        raise BenchError(f"ck2 rises {margin * 1e12:.1f} ps from a word change")

    # inbound: captured words against the far PRBS
    captures = timing.crossings(time, table["v(rck2)"], vdd / 2, False, DATA_START, stop - 0.1e-9)
    if np.count_nonzero(captures >= FAR_START) < WINDOW // 8:
        raise BenchError(f"only {captures.size} rck2 edges: the receive clock is not running")
    words = np.array([[int(waveform.sample(time, table[f"v(rxd{lane})"], [edge])[0] > vdd / 2)
                       for lane in range(8)] for edge in captures], dtype=np.uint8)
    far_bits = far_stream(stop)
    inbound = match_window(far_bits, words, captures, FAR_START, FAR_START, window_end,
                           0.2e-9, 4.0e-9, launch_to_serial=True)

    # outbound: far slicer against the words sent
    slots = WINDOW
    slicer_start = FAR_START + 2.5 * UI
    bits, phase, opening = measure.far_slicer(time, table["v(far)"], table["v(own)"],
                                              slicer_start, UI, slots)
    launches = word_change + np.arange(near_words.shape[0]) * WORD
    outbound = match_window(bits, near_words, launches, slicer_start, slicer_start,
                            slicer_start + slots * UI, 0.3e-9, 3.0e-9, launch_to_serial=False)

    # latency of the last bit of a word, far source to capture
    latency = captures[0] - (FAR_START + max(inbound[2]) * UI)

    power = measure.power_mw(time, table["i(vlane)"], vdd, FAR_START, window_end)
    result = {"inbound_errors": inbound[0], "inbound_bits": inbound[1],
              "outbound_errors": outbound[0], "outbound_bits": outbound[1],
              "power_mw": power, "energy_pj_per_bit": measure.energy_pj_per_bit(power),
              "far_slicer_opening_mv": opening * 1e3, "window_ui": WINDOW, "echo_ui": ECHO,
              "word_margin_ps": margin * 1e12, "inbound_latency_ps": latency * 1e12,
              "front_cpu_s": front_seconds, "deck_cpu_s": seconds, "deck_attempts": attempts,
              "deck_step_ps": float(((MAX_STEP,) + RETRY_STEPS)[attempts - 1].rstrip("p")),
              "deck_ns": stop * 1e9, **counts}

    # this end's words and where the far slicer finds them
    streams = {"far": far_bits, "words": near_words, "offsets": outbound[2],
               "slot": slicer_start + phase,
               "last": int(np.ceil((window_end - slicer_start) / UI)) + 8}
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


def local_stream(time, pad, streams, vdd):
    """This end's bits from the first one that the pad shows after the mid
    release, the pad time of that bit's edge, and the count of bits taken
    from the pad instead of the words sent.

    The TX clocks may still be starting at the mid release, so the first
    bits on the pad need not be the serializer's words. Up to the far end's
    start the pad carries this end's bits alone, so they are read there at
    the middle of each slot, and from SETTLE on they must match the words.
    """
    offsets = streams["offsets"]
    first = max(offsets) - 7
    sent = serial_bits(streams["words"], offsets, first, streams["last"])
    launch = local_launch(time, pad, sent, streams["slot"] + first * UI, vdd)

    # slots from the mid release on, bit 0 of the words at index `lead`
    lead = int(np.floor((launch - DATA_START + UI / 2) / UI))
    if lead < 0:
        sent = sent[-lead:]
        launch -= lead * UI
        lead = 0
    bits = np.concatenate([np.zeros(lead, dtype=np.uint8), sent])
    start = launch - lead * UI
    known = np.arange(bits.size) >= lead
    centres = start + (np.arange(bits.size) + 0.5) * UI
    alone = centres < FAR_START
    if np.count_nonzero(alone) == 0:
        raise BenchError("this end's stream starts after the far end")
    shown = (pick(time, pad, centres[alone]) > vdd / 2).astype(np.uint8)

    # At ss_hot two pad bits 1.1 ns after the mid release still differed
    # from the words sent, so the match is required from one word after
    # SETTLE. The segment's bits are read from the pad in either case.
    settled = centres[alone] >= SETTLE + WORD
    if np.count_nonzero(settled & known[alone]) < ECHO_BITS // 2 or \
            np.any(~known[alone][settled]) or \
            np.any(shown[settled] != bits[alone][settled]):
        raise BenchError("the pad does not carry this end's words through the echo segment")
    replaced = int(np.count_nonzero((shown != bits[alone]) | ~known[alone]))
    bits[alone] = shown
    return (bits, start), replaced


def model_agreement(receiver, trained, table, local, far, vdd):
    from gemtwin.model import compare as model_compare
    time = table["time"]
    neighbours = [(prbs.generate(int(time[-1] / UI) + 8, seed=PAD_SEEDS[name]),
                   FAR_START + NEIGHBOUR_OFFSET * UI)
                  for name in ("a_near", "a_far", "b_near", "b_far")]
    run = {"time": time, "signal": table["v(xlane.outp)"] - table["v(xlane.outn)"],
           "clocks": [table[f"v(xlane.rck_{angle})"] for angle in (0, 90, 180, 270)],
           "vdd": vdd, "start": MODEL_START, "stop": MODEL_START + WINDOW * UI,
           "reference": clock_launch(), "far": (far, FAR_START), "local": local,
           "neighbours": neighbours}
    found = model_compare.compare_lane(receiver, trained, run)
    # the row bounds the size of the disagreement, either sign
    return {"model_error_pct": abs(found["model_error_pct"]),
            "model_error_signed_pct": found["model_error_pct"],
            "phase_error_ps": found["phase_error_ps"],
            "transistor_height_mv": found["transistor_height_mv"],
            "model_height_mv": found["model_height_mv"],
            "local_launch_ps": ((local[1] - clock_launch()) % PERIOD) * 1e12}


# ----------------------------------------------------------------------------
# Echo residue
# ----------------------------------------------------------------------------
# The far end idles at mid, so outp - outn at the sampling instants is the
# echo that the replica leaves, with the receive path's own offset.

def pick(time, values, instants):
    """values at each instant, linear between time points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise BenchError("the signal does not match its time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError("the signal holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise BenchError("the time axis runs backwards")
    try:
        return waveform.sample(time, values, instants)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


def sampling_instants(time, clocks, vdd, aperture, start, stop):
    """Each comparator's instants inside start..stop: the rising vdd/2
    crossings of its rck plus the aperture. Every rck must run at the 4 GHz
    period through the segment."""
    if len(clocks) != 4:
        raise BenchError(f"four rck waveforms are needed, not {len(clocks)}")
    expected = (stop - start) / PERIOD
    found = []
    for index, values in enumerate(clocks):
        edges = timing.crossings(time, values, vdd / 2, True, start - aperture, stop - aperture)
        gaps = np.diff(edges)
        if edges.size < expected - 1 or gaps.size == 0 or \
                np.max(np.abs(gaps - PERIOD)) > 0.1 * PERIOD:
            raise BenchError(f"rck_{90 * index} does not run at the 4 GHz period "
                             f"in {start * 1e9:.3f}..{stop * 1e9:.3f} ns")
        found.append(edges + aperture)
    return found


def worst(samples):
    """Largest absolute sample of the four comparators, as (value with its
    sign, comparator, index of the sample)."""
    if len(samples) != 4:
        raise BenchError(f"samples of four comparators are needed, not {len(samples)}")
    best = None
    for comparator, values in enumerate(samples):
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            raise BenchError(f"comparator {comparator} has no sample in the echo segment")
        if not np.all(np.isfinite(values)):
            raise BenchError(f"comparator {comparator} has samples that are not finite")
        index = int(np.argmax(np.abs(values)))
        if best is None or abs(values[index]) > abs(best[0]):
            best = (float(values[index]), comparator, index)
    return best


def edge_clearance(edges, instants, period=UI):
    """Smallest distance (UI) of any sampling instant from the phase of the
    local pad edges, both taken modulo one UI."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4:
        raise BenchError("too few local pad edges for their phase")
    centre = timing.phase(edges, period)
    return min(timing.distance(moment % period, centre, period)
               for moment in np.concatenate(instants)) / period


def lane_residue(time, signal, instants):
    """Residue of the lane at its own instants."""
    samples = [pick(time, signal, moments) for moments in instants]
    value, comparator, _ = worst(samples)
    every = np.concatenate(samples)
    if every.size < ECHO_BITS:
        raise BenchError(f"only {every.size} local bits in the echo segment, "
                         f"fewer than {ECHO_BITS}")
    return {"residue_mv": abs(value) * 1e3, "residue_signed_mv": value * 1e3,
            "residue_comparator": comparator, "residue_mean_mv": float(np.mean(every)) * 1e3,
            "residue_bits": int(every.size)}


def model_residue(receiver, codes, local, instants, lane_value):
    """The model's residue on this end's bits at the lane's instants and at
    its own, and its error against the lane's residue (V, with sign). This
    end idles at mid before the first of its bits."""
    found = receiver.residue(codes, local, instants, clock_launch(), idle_before=True)
    try:
        at_lane = float(found["residue_v"])
        own = float(found["model_residue_v"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"the model's residue gives no figures: {found!r}") from None
    if not (np.isfinite(at_lane) and np.isfinite(own)) or at_lane < 0 or own < 0:
        raise BenchError(f"the model's residue is garbled: {at_lane!r}, {own!r}")
    return {"model_residue_mv": at_lane * 1e3, "model_residue_own_mv": own * 1e3,
            "residue_model_error_mv": abs(at_lane - abs(lane_value)) * 1e3}


def echo_figures(table, aperture, vdd):
    """Residue figures of the echo segment and the lane's instants in it."""
    time = table["time"]
    signal = table["v(xlane.outp)"] - table["v(xlane.outn)"]
    clocks = [table[f"v(xlane.rck_{angle})"] for angle in (0, 90, 180, 270)]
    instants = sampling_instants(time, clocks, vdd, aperture, SETTLE, FAR_START)

    # this end must be sending through the segment
    edges = np.concatenate([timing.crossings(time, table["v(pad)"], vdd / 2, rising,
                                             SETTLE, FAR_START) for rising in (True, False)])
    if edges.size < ECHO // 4:
        raise BenchError(f"only {edges.size} local pad edges in the echo segment: "
                         "this end is not sending")
    found = lane_residue(time, signal, instants)
    found["echo_edge_clearance_ui"] = edge_clearance(edges, instants)
    return found, instants


# ----------------------------------------------------------------------------
# Set-up and main
# ----------------------------------------------------------------------------

# A bare flip-flop's inner nets hold no capacitance but the devices' own, and
# at 2 ps Newton failed just after ck2 rose: singular matrices at device
# internal nodes, then a time step too small, at the same 2 GHz phase in
# four tt runs (6.9 to 17.9 ns). With NET_LOAD on every inner net the deck
# that stopped at 17.9 ns ran through.
NET_LOAD = "{0.15f*cap_scale}"


def loaded_cell(text):
    """A bare cell with NET_LOAD from each of its inner nets to its VSS pin."""
    lines = text.splitlines()
    head = lines[0].split()
    if head[0].lower() != ".subckt" or not lines[-1].lower().startswith(".ends"):
        raise BenchError("a bench cell must be one subcircuit")
    ports = head[2:]
    ground = [port for port in ports if port.lower() == "vss"]
    if len(ground) != 1:
        raise BenchError(f"bench cell {head[1]} has no VSS pin")
    inner = []
    for line in lines[1:-1]:
        for net in line.split()[1:5]:
            if net not in ports and net not in inner:
                inner.append(net)
    if not inner:
        raise BenchError(f"bench cell {head[1]} has no inner net")
    loads = [f"cw{net} {net} {ground[0]} {NET_LOAD}" for net in inner]
    return "\n".join(lines[:-1] + loads + lines[-1:]) + "\n"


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
    bare = "".join(loaded_cell(spice.bare_cell(cell)) for cell in BENCH_CELLS)
    bench_cells.write_text(text + bare)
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
        from gemtwin.model import cache
        setup = setup_paths(args)
        start = cpu_seconds()
        receiver, made = cache.shared(setup, lambda setup: model.build(setup, log=progress))
        built = cpu_seconds()
        progress(f"model {'built' if made else 'read from another bench'}, "
                 f"{built - start:.0f} CPU s")
        receiver.save(Path(setup["dir"]) / "receiver.npz")
        trained = training.train(receiver, receiver, Path(setup["dir"]) / "training")
        trained_at = cpu_seconds()
        progress(f"trained on the model, {trained_at - built:.0f} CPU s")
        pins = registers.lane_pins(trained)
        result, table, streams = run_lane(setup, pins)
        result.update({"model_cpu_s": built - start, "model_built_here": int(made),
                       "training_cpu_s": trained_at - built})
    except (RuntimeError, ValueError, KeyError, ImportError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1

    # the PRBS figures stand even when a later measurement fails
    failures = []
    vdd = setup["vdd"]
    local = instants = None
    try:
        aperture = receiver.notes["aperture_ps"] * 1e-12
        found, instants = echo_figures(table, aperture, vdd)
        result.update(found)
    except (RuntimeError, ValueError, KeyError) as error:
        failures.append(f"echo residue: {error}")
    try:
        local, replaced = local_stream(table["time"], table["v(pad)"], streams, vdd)
        result["local_bits_from_pad"] = replaced
    except (RuntimeError, ValueError, KeyError) as error:
        failures.append(f"local stream: {error}")
    if local is not None and instants is not None:
        try:
            result.update(model_residue(receiver, trained, local, instants,
                                        result["residue_signed_mv"] * 1e-3))
        except (RuntimeError, ValueError, KeyError, AttributeError, TypeError) as error:
            failures.append(f"model residue: {error}")
    if local is not None:
        try:
            result.update(model_agreement(receiver, trained, table, local, streams["far"], vdd))
        except (RuntimeError, ValueError, KeyError) as error:
            failures.append(f"model comparison: {error}")

    usage = cpu_seconds()
    for key in ["rot", "launch", "dac"] + [name for name, _ in registers.BINARY_FIELDS]:
        print(f"{key} = {trained[key]}")
    steps = trained.get("status", {})
    print(f"training_steps_failed = {sum(1 for state in steps.values() if state != 'pass')}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print(f"bench_cpu_s = {usage:.6g}")
    record = {key: value for key, value in trained.items() if key != "trace"}
    (Path(setup["dir"]) / "lane.json").write_text(json.dumps({"codes": record, **result},
                                                             indent=1, default=str))
    for failure in failures:
        print(f"lane bench failed: {failure}", file=sys.stderr)
    if failures:
        return 1
    if args.eye:
        from gemtwin import plots
        found = {"aperture_ps": receiver.notes["aperture_ps"]}
        plots.eye(table, found, vdd, args.eye, MODEL_START, MODEL_START + WINDOW * UI)
    return 0


if __name__ == "__main__":
    sys.exit(main())
