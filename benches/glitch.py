#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# glitch.py : clock faults while rot and launch codes step
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import quadrature  # noqa: E402
from gemtwin import bench as bench_files  # noqa: E402
from gemtwin import codes, spice, timing  # noqa: E402
from gemtwin.model import blocks, decks  # noqa: E402
from gemtwin.model.pulses import UI, ModelError  # noqa: E402
from gemtwin.timing import crossings  # noqa: E402
from gemtwin.waveform import WaveformError  # noqa: E402

SHORT_SHARE = 0.4        # a pulse below this share of its period is a fault
MERGE_SHARE = 0.1        # crossings closer than this share form one edge
SKEW = 100e-12           # spread of the pin changes of one code change

# Between two code changes a clock must hold the rising edges that its
# measured period places after the last edge before them, each free to move
# MOVE_STEPS code steps for this change and for the one before.
MOVE_STEPS = 1.5

ROT_CLOCKS = quadrature.PHASES
TX_CLOCKS = ("tck_0", "tck_90", "tck_180", "tck_270", "tck2")
SERIALIZER = "tx_serializer"

# Rotator: every quadrant boundary of one 8 GHz turn. Codes c and c + 64
# drive the same pins, so the 63 to 64 boundary is also the 127 to 0 wrap.
ROT_BOUNDARIES = (15, 31, 47, 63)
ROT_SLOT = quadrature.PERIOD
ROT_SETTLE = quadrature.SETTLE   # rck_180 still moved 3 ps a period at 1.5 ns at ss_cold
ROT_STEP = quadrature.STEP

# Launch: the code register takes launch[2:0] on tck2 rising.
TCK2_PERIOD = 8 * UI
TX_FIRST_RISE = blocks.FIRST_RISE
TX_SOURCE = 100          # ohm behind each bench clock source
TX_LEAD = 5              # tck2 cycles before the first take, the last three for the period
TX_LAG = blocks.LAUNCH_LAG
TX_CLEARANCE = blocks.LAUNCH_CLEARANCE
EDGE_WINDOW = 20e-12     # a pin timed on the tck2 edge must land this close to it

# Integration method and maximum step of the rotator and launch decks. At
# ss_hot the trapezoidal rule at 2 ps came closer to Gear at 0.5 ps than Gear
# at 1 ps (rotator) and 2 ps (launch) in every figure, within 0.05 ps and
# 0.0003 of a period, at a third of the reference's CPU time. The rotator
# deck runs once more as the quadrature bench's does when it stops on a time
# step too small, and a launch deck once more at 1 ps.
ROT_METHOD = "trap"
ROT_MAX_STEP = 2e-12
ROT_RETRY = quadrature.BENCH_RETRY
TX_METHOD = "trap"
TX_MAX_STEP = "2p"


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Edges and pulses
# ----------------------------------------------------------------------------

def net_edges(time, values, level, period):
    """Edges of one clock with doubled crossings merged.

    Crossings less than MERGE_SHARE of the period apart form one edge. A
    group with an odd count is one net edge at its last crossing, and every
    rising crossing in a group beyond its net rise is an extra edge.
    Returns (edge times, senses +1 or -1, times of extra rising crossings).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 3 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("clock waveform is empty, short or not finite")
    rising = crossings(time, values, level, rising=True)
    falling = crossings(time, values, level, rising=False)
    moments = np.concatenate([rising, falling])
    senses = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(moments, kind="stable")
    moments, senses = moments[order], senses[order]

    gap = MERGE_SHARE * period
    edges, kinds, extras = [], [], []
    start = 0
    while start < moments.size:
        stop = start + 1
        while stop < moments.size and moments[stop] - moments[stop - 1] < gap:
            stop += 1
        group = senses[start:stop]
        rises = int(np.count_nonzero(group > 0))
        if group.size % 2:
            edges.append(moments[stop - 1])
            kinds.append(group[0])
            rises -= int(group[0] > 0)
        extras += [moments[start]] * rises
        start = stop
    return np.array(edges), np.array(kinds), np.array(extras)


def measured_period(edges, kinds, start, stop):
    """Mean spacing of the rising edges in [start, stop)."""
    rises = edges[(kinds > 0) & (edges >= start) & (edges < stop)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges from {start * 1e9:.3f} to "
                           f"{stop * 1e9:.3f} ns, too few for a period")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def pulse_widths(edges, kinds, start, stop):
    """(start time, width) of every high and low pulse that begins in [start, stop)."""
    if edges.size and np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("net edges do not alternate")
    widths = np.diff(edges)
    begins = edges[:-1]
    keep = (begins >= start) & (begins < stop)
    return begins[keep], widths[keep]


def is_short(width, period, allowance=0.0):
    """A pulse below SHORT_SHARE of the period, less `allowance` seconds."""
    # the tolerance keeps a pulse of exactly 40% from rounding into a fault
    return width < (SHORT_SHARE * period - allowance) * (1 - 1e-9)


def expected_range(rises, window_start, window_stop, period, move):
    """Least and most rising edges that [window_start, window_stop) may hold.

    Each edge is expected a whole number of measured periods after the last
    rising edge before the window, give or take `move`, so an edge that
    close to either end of the window may fall on either side of it.
    """
    before = rises[rises < window_start]
    if before.size == 0:
        raise MeasureError(f"no rising edge before {window_start * 1e9:.4f} ns to give a phase")
    predicted = before[-1] + period * np.arange(1, int((window_stop - before[-1] + move) / period) + 2)
    least = int(np.count_nonzero((predicted >= window_start + move) & (predicted < window_stop - move)))
    most = int(np.count_nonzero((predicted >= window_start - move) & (predicted < window_stop + move)))
    return least, most


def judge_clock(time, values, level, changes, moves, stop, nominal, judged=None, allowances=None):
    """Faults of one clock across code changes.

    changes holds the time of every code change in order and moves the
    edge move that each may cause. A window between changes may hold the
    moves of its own change and of the one before, because an edge shows a
    change some time after the pins. Windows with judged False are left
    out. A pulse that starts in a window is short below SHORT_SHARE of the
    period less that window's allowance (none by default). The edges of the
    three nominal periods before the first change give the period. Returns
    the period, the narrowest pulse of the windows without an allowance as
    a share of it, and (window index, kind, time, share) for every fault.
    """
    changes = np.asarray(changes, dtype=float)
    moves = np.asarray(moves, dtype=float)
    judged = np.ones(changes.size, dtype=bool) if judged is None else np.asarray(judged, dtype=bool)
    allowances = np.zeros(changes.size) if allowances is None else np.asarray(allowances, dtype=float)
    if changes.size == 0 or changes.shape != moves.shape or changes.shape != judged.shape \
            or changes.shape != allowances.shape or np.any(np.diff(changes) <= 0):
        raise MeasureError("code changes are missing or out of order")
    if np.any(allowances < 0) or np.any(allowances >= SHORT_SHARE * nominal):
        raise MeasureError("a short-pulse allowance is negative or swallows the whole limit")
    if stop <= changes[-1]:
        raise MeasureError("the waveform ends before the last code window")
    edges, kinds, extras = net_edges(time, values, level, nominal)
    period = measured_period(edges, kinds, changes[0] - 3 * nominal, changes[0])
    if abs(period / nominal - 1) > 0.05:
        raise MeasureError(f"clock period {period * 1e12:.1f} ps before the first change, "
                           f"not {nominal * 1e12:.1f} ps")

    # pulses and doubled edges, by the window they start in
    faults = []
    begin = changes[0] - 1.5 * period
    starts, widths = pulse_widths(edges, kinds, begin, stop)
    windows = np.searchsorted(changes, starts, side="right") - 1
    kept = (windows < 0) | judged[np.maximum(windows, 0)]
    full = kept & ((windows < 0) | (allowances[np.maximum(windows, 0)] == 0))
    if not np.any(full):
        raise MeasureError("no whole pulse in the judged windows")
    narrowest = float(widths[full].min() / period)
    for window, moment, width in zip(windows[kept], starts[kept], widths[kept]):
        if is_short(width, period, allowances[window] if window >= 0 else 0.0):
            faults.append((int(window), "short", moment, width / period))
    extras = extras[(extras >= begin) & (extras < stop)]
    for window, moment in zip(np.searchsorted(changes, extras, side="right") - 1, extras):
        if window < 0 or judged[window]:
            faults.append((int(window), "extra", moment, 0.0))

    # rising edges against the count each window should hold
    rises = edges[kinds > 0]
    bounds = np.append(changes, stop)
    for index in np.nonzero(judged)[0]:
        low, high = bounds[index], bounds[index + 1]
        move = moves[index] + (moves[index - 1] if index else 0.0)
        least, most = expected_range(rises, low, high, period, move)
        found = int(np.count_nonzero((rises >= low) & (rises < high)))
        faults += [(int(index), "missing", low, 0.0)] * max(0, least - found)
        faults += [(int(index), "extra", low, 0.0)] * max(0, found - most)
    return period, narrowest, faults


def tally(faults):
    counts = {"short": 0, "missing": 0, "extra": 0}
    for _, kind, _, _ in faults:
        counts[kind] += 1
    return counts


# ----------------------------------------------------------------------------
# Rotator sequence
# ----------------------------------------------------------------------------

def rot_pin_changes(start, target, moment, order):
    """(pin, time, level) for one rot code change.

    order "select" moves the select pins first, "therm" the thermometer
    first, the other group following SKEW later; "jump" moves every pin
    at once.
    """
    before, after = codes.rotator_pins(start), codes.rotator_pins(target)
    changes = []
    for name in after:
        if after[name] == before[name]:
            continue
        late = order != "jump" and name.startswith("sel") != (order == "select")
        changes.append((name, moment + (SKEW if late else 0.0), after[name]))
    return changes


def rot_events():
    """(label, from code, to code, order) in time order, one ROT_SLOT each.

    At each quadrant boundary the code steps up with the select first and
    down with the thermometer first, which both move a select while its
    phase still carries one slice, and then up in the logic's own order on
    the way to the next boundary. A jump along the quadrant, which is not
    judged, joins the boundaries.
    """
    events = []
    for boundary in ROT_BOUNDARIES:
        if events:
            events.append((f"rot {events[-1][2]}>{boundary} jump", events[-1][2], boundary, "jump"))
        low, high = boundary, boundary + 1
        events += [(f"rot {low}>{high} select first", low, high, "select"),
                   (f"rot {high}>{low} therm first", high, low, "therm")]
        if boundary != ROT_BOUNDARIES[-1]:
            events.append((f"rot {low}>{high} therm first", low, high, "therm"))
    return events


def rot_sequence(vdd):
    """sequence.spice text, change times, edge moves, judged flags, labels
    and stop time."""
    events = rot_events()
    first = events[0][1]
    timeline = {name: [] for name in codes.rotator_pins(first)}
    changes, moves, judged = [], [], []
    for index, (label, start, target, order) in enumerate(events):
        moment = ROT_SETTLE + index * ROT_SLOT
        for name, when, level in rot_pin_changes(start, target, moment, order):
            timeline[name].append((when, level))
        changes.append(moment)
        moves.append(MOVE_STEPS * ROT_STEP * abs(target - start))
        judged.append(order != "jump")
    stop = ROT_SETTLE + (len(events) + 1) * ROT_SLOT
    labels = [event[0] for event in events]
    lines = [f"* rot events: {', '.join(labels)}"]
    first_pins = codes.rotator_pins(first)
    for name in first_pins:
        lines += quadrature.pin_source(name, first_pins[name], sorted(timeline[name]), vdd)
    lines.append(quadrature.transient(stop, ROT_MAX_STEP))
    return "\n".join(lines) + "\n", changes, moves, judged, labels, stop


# ----------------------------------------------------------------------------
# Launch sequence
# ----------------------------------------------------------------------------

def launch_pin_changes(start, target):
    """(pin, level) for every launch pin that differs between two codes."""
    before, after = codes.launch_pins(start), codes.launch_pins(target)
    return [(name, after[name]) for name in sorted(after) if after[name] != before[name]]


def launch_events():
    """(label, from code, to code, timing) in time order.

    The pins carry the Gray code, so every change moves one pin. The run
    starts at code 7 and walks down one code at a time, each pin changing
    on the tck2 edge that takes it ("edge"), inside the register's
    aperture, so the register may hold either end of the step for a cycle.
    It walks up again with each pin half a cycle ahead of that edge
    ("ahead"), and ends with the 7 to 0 jump that reset makes.
    """
    events = [(f"launch {code}>{code - 1} on the edge", code, code - 1, "edge")
              for code in range(7, 0, -1)]
    events += [(f"launch {code}>{code + 1}", code, code + 1, "ahead") for code in range(7)]
    events.append(("launch 7>0 reset jump", 7, 0, "ahead"))
    return events


def short_allowances(events, delays):
    """Seconds below the short limit that each launch window may hold.

    A jump moves the TX edges by its whole span at once, so the pulse it
    lands in is shorter by that span. Its window is judged against the
    short limit less the measured span, and one-code steps keep the full
    limit.
    """
    return [abs(delays[target] - delays[start]) if abs(target - start) > 1 else 0.0
            for _, start, target, _ in events]


def tx_deck(net, setup, schedule, stop, vdd):
    """TX clock buffer from bench quadrature through TX_SOURCE, loaded with
    the serializer's clock gates and the spine, launch pins per schedule.

    schedule maps each launch pin to its first level and its (time, level)
    changes.
    """
    lines = [decks.header(setup, "glitch: TX clock buffer launch codes"),
             f"vsupply vdd 0 {decks.supply_pwl()}\n"]

    # The sources run a cycle past the stop, because a source pulse cut
    # short at the end showed as a missing tck edge at ff_cold.
    source_stop = stop + TCK2_PERIOD
    for index, name in enumerate(("ck4_0", "ck4_90", "ck4_180", "ck4_270")):
        lines.append(decks.pwl(f"src{index}", f"{name}_src",
                               *decks.square(4 * UI, TX_FIRST_RISE + index * UI, source_stop, vdd)))
        lines.append(f"rsrc{index} {name}_src {name} {TX_SOURCE}\ncw{name} {name} 0 {decks.SPINE}\n")
    lines.append(decks.pwl("srcck2", "ck2_src", *decks.square(TCK2_PERIOD, TX_FIRST_RISE, source_stop, vdd)))
    lines.append(f"rsrcck2 ck2_src ck2 {TX_SOURCE}\ncwck2 ck2 0 {decks.SPINE}\n")
    lines.append(net.instance("txclock", "tx_clock_buffer"))
    lines.append(trim_sources(net, vdd))
    for node in TX_CLOCKS:
        lines.append(f"cw{node} {node} 0 {decks.SPINE}\n")
        lines.append(clock_gates(net, SERIALIZER, node))
    for name, (first, changes) in sorted(schedule.items()):
        lines += [line + "\n" for line in quadrature.pin_source(name, first, changes, vdd)]
    outputs = [f"v({node})" for node in TX_CLOCKS + ("ck2",)]
    return "".join(lines) + tx_transient(stop, outputs), outputs


def tx_transient(stop, outputs):
    """Transient of a launch deck from rest, at TX_METHOD and TX_MAX_STEP."""
    text = blocks.transient(stop, outputs, method=TX_METHOD, step=TX_MAX_STEP)
    return text.replace(f" 0 {TX_MAX_STEP}\n", f" 0 {TX_MAX_STEP} uic\n", 1)


def trim_sources(net, vdd):
    """Sources that hold the TX clock buffer's trim pins at their reset codes."""
    fixed = {"ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2", "vdd", "vss"} | \
        set(codes.launch_pins(0)) | set(TX_CLOCKS)
    trims = [pin for pin in net.pins["tx_clock_buffer"] if pin not in fixed]
    if not trims:
        return ""
    resets = codes.width_pins({})
    unknown = [pin for pin in trims if pin not in resets]
    if unknown:
        raise MeasureError(f"tx_clock_buffer pins {', '.join(unknown)} have no reset code")
    return "".join(f"vtrim_{pin} {pin} 0 {vdd if resets[pin] else 0.0}\n" for pin in trims)


def clock_gates(net, block, node):
    """The gates that `block` hangs on `node`, lumped into one device of
    each type with the summed fins, drain, source and body on its rail."""
    fins = {}
    for model, count in net.gate_loads(block, node):
        fins[model] = fins.get(model, 0) + count
    if not fins:
        raise MeasureError(f"{block} has no gate on {node}")
    lines = []
    for model, count in sorted(fins.items()):
        rail = "vdd" if model.startswith("p") else "0"
        lines.append(f"ngate_{node}_{model[0]} {rail} {node} {rail} {rail} {model} l=20n nfin={count}\n")
    return "".join(lines)


def launch_schedule(events, delays):
    """Pin levels, window starts, edge-timed changes (label, time) and
    stop time for the launch events.

    delays[c] is the tck2 delay behind its ck2 source edge with code c in
    force. A step timed "ahead" changes its pin half a cycle before the
    edge that takes it; one timed "edge" changes it on that edge and has
    the next edge as well.
    """
    schedule = {name: (level, []) for name, level in codes.launch_pins(events[0][1]).items()}
    changes, on_edge, edge = [], [], TX_LEAD
    for label, start, target, timing in events:
        moved = launch_pin_changes(start, target)
        if len(moved) != 1 or timing not in ("ahead", "edge"):
            raise MeasureError(f"{label}: {len(moved)} pins timed {timing!r}, not one pin")
        (pin, level), = moved
        take = TX_FIRST_RISE + edge * TCK2_PERIOD + delays[start]
        if timing == "edge":
            moment = take
            on_edge.append((label, moment))
            edge += 2
        else:
            moment = take - TCK2_PERIOD / 2
            edge += 1
        schedule[pin][1].append((moment, level))
        changes.append(moment)
    stop = TX_FIRST_RISE + (edge + 1) * TCK2_PERIOD
    return schedule, changes, on_edge, stop


def probe_schedule():
    """Code 0, then code 7 TX_LAG after the third ck2 source edge. tck2
    comes from the tck phases, which start later than ck2 at ss_cold, so
    nothing is measured in the first two cycles."""
    moment = TX_FIRST_RISE + 2 * TCK2_PERIOD + TX_LAG
    schedule = {name: (level, []) for name, level in codes.launch_pins(0).items()}
    for pin, level in launch_pin_changes(0, 7):
        schedule[pin][1].append((moment, level))
    stop = TX_FIRST_RISE + 4 * TCK2_PERIOD + blocks.LAUNCH_LATE
    return schedule, moment, stop


def probe_delays(time, tck2, vdd, moment):
    """tck2 delay behind its ck2 source edge for every code.

    Codes 0 and 7 are measured, on source edges 2 and 4, and the codes
    between are taken on the line between them. The tapered slices make
    steps of 5.6 to 11 ps, so the line is a few ps off at most, well inside
    EDGE_WINDOW, and an edge-timed change that misses its edge is caught
    after the run by edge_check.
    """
    sources = TX_FIRST_RISE + TCK2_PERIOD * np.arange(5)
    rises = crossings(time, tck2, vdd / 2, rising=True, start=TX_FIRST_RISE)
    if rises.size and np.min(np.abs(rises - moment)) < TX_CLEARANCE:
        raise MeasureError(f"the probe code changes within {TX_CLEARANCE * 1e12:.0f} ps of tck2")
    ends = []
    for source in sources[[2, 4]]:
        after = rises[(rises > source) & (rises < source + TCK2_PERIOD)]
        if after.size != 1:
            raise MeasureError(f"tck2 has {after.size} edges in a probe cycle")
        ends.append(float(after[0] - source))
    return {code: ends[0] + (ends[1] - ends[0]) * code / 7 for code in range(8)}


def take_time(time, tck2, vdd, moment):
    """The first tck2 rise after a probe code change."""
    rises = crossings(time, tck2, vdd / 2, rising=True, start=moment)
    if rises.size == 0 or rises[0] > moment + TCK2_PERIOD:
        raise MeasureError("no tck2 edge takes the probe code")
    return float(rises[0])


def launch_span(time, clocks, vdd, first, second):
    """Move of each TX phase from code 0 to code 7, and the wrap gap.

    first and second are the (start, stop) windows in which codes 0 and 7
    hold. Each phase's move is the change of the circular mean of its
    rising edges, taken within half a tck period. The wrap gap is the step
    from code 7 to code 0 of the next UI, one UI less the move. Returns
    the moves (s) and the gaps (s), one for each clock.
    """
    period = 4 * UI
    moves = []
    for values in clocks:
        phases = []
        for start, stop in (first, second):
            rises = crossings(time, values, vdd / 2, rising=True, start=start, stop=stop)
            if rises.size == 0:
                raise MeasureError(f"a TX phase has no edge from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
            phases.append(timing.phase(rises, period))
        moves.append((phases[1] - phases[0] + period / 2) % period - period / 2)
    moves = np.array(moves)
    if np.any(moves <= 0) or np.any(moves >= UI):
        raise MeasureError(f"launch code 7 moves the TX phases by {np.round(moves * 1e12, 1)} ps, "
                           "not later by less than a UI")
    return moves, UI - moves


def sample_margins(time, ck2, tck_90, vdd, start, stop):
    """Smallest time from a ck2 edge to the tck_90 rise that samples it,
    and from a tck_90 rise to the next ck2 edge, over edges in [start, stop).

    tck_90 samples ck2 for the word clock, so the first figure is the
    settling margin of that sample and the second its hold margin.
    """
    level = vdd / 2
    edges = np.sort(np.concatenate([crossings(time, ck2, level, rising=True),
                                    crossings(time, ck2, level, rising=False)]))
    samples = crossings(time, tck_90, level, rising=True)
    taken = edges[(edges >= start) & (edges < stop)]
    held = samples[(samples >= start) & (samples < stop)]
    if taken.size < 2 or held.size < 2:
        raise MeasureError("too few ck2 or tck_90 edges for the sample margin")
    after = np.searchsorted(samples, taken, side="right")
    following = np.searchsorted(edges, held, side="right")
    if after[-1] >= samples.size or following[-1] >= edges.size:
        raise MeasureError("the run ends before the last ck2 sample")
    return float(np.min(samples[after] - taken)), float(np.min(edges[following] - held))


def narrowest_after(time, values, vdd, nominal, start, stop):
    """Narrowest whole pulse (s) that begins in [start, stop)."""
    edges, kinds, _ = net_edges(time, values, vdd / 2, nominal)
    _, widths = pulse_widths(edges, kinds, start, stop)
    if widths.size == 0:
        raise MeasureError(f"no whole pulse from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(widths.min())


def edge_check(time, tck2, vdd, on_edge):
    """Largest distance from an edge-timed pin change to the nearest tck2
    rise. Beyond EDGE_WINDOW the bench has missed the register's aperture."""
    rises = crossings(time, tck2, vdd / 2, rising=True)
    worst = 0.0
    for label, moment in on_edge:
        distance = float(np.min(np.abs(rises - moment))) if rises.size else np.inf
        if distance > EDGE_WINDOW:
            raise MeasureError(f"{label}: the pin changes {distance * 1e12:.1f} ps from tck2")
        worst = max(worst, distance)
    return worst


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def rot_run(folder, corner, header, netlist):
    vdd = quadrature.prepare(folder, corner, header, netlist)
    text, changes, moves, judged, labels, stop = rot_sequence(vdd)
    (Path(folder) / "sequence.spice").write_text(text)
    table, runs = quadrature.run_chain(folder, [f"v({name})" for name in ROT_CLOCKS], ROT_METHOD,
                                       ROT_RETRY)
    results = {}
    for name in ROT_CLOCKS:
        results[name] = judge_clock(table["time"], table[f"v({name})"], vdd / 2, changes, moves,
                                    min(stop, table["time"][-1]), quadrature.PERIOD, judged)
    return results, labels, runs


def tx_runs(runs):
    vdd = runs.vdd
    net = runs.netlist

    # tck2 delay of codes 0 and 7, and the span of the TX phases
    schedule, moment, stop = probe_schedule()
    deck, outputs = tx_deck(net, runs.setup, schedule, stop, vdd)
    runs.run("launch_probe", deck)
    table = runs.table("launch_probe", outputs)
    time = table["time"]
    delays = probe_delays(time, table["v(tck2)"], vdd, moment)
    step = (delays[7] - delays[0]) / 7
    take = take_time(time, table["v(tck2)"], vdd, moment)
    moves, gaps = launch_span(time, [table[f"v({name})"] for name in TX_CLOCKS[:4]], vdd,
                              (TX_FIRST_RISE + 2 * TCK2_PERIOD, take),
                              (take + blocks.LAUNCH_SETTLE, min(stop, time[-1])))

    # launch events
    events = launch_events()
    schedule, changes, on_edge, stop = launch_schedule(events, delays)
    deck, outputs = tx_deck(net, runs.setup, schedule, stop, vdd)
    runs.run("launch_steps", deck)
    table = runs.table("launch_steps", outputs)
    time = table["time"]
    stop = min(stop, time[-1])
    offset = edge_check(time, table["v(tck2)"], vdd, on_edge)
    moves_allowed = [MOVE_STEPS * abs(step) * abs(target - start) for _, start, target, _ in events]
    allowances = short_allowances(events, delays)
    results, jump = {}, []
    for name in TX_CLOCKS:
        nominal = TCK2_PERIOD if name == "tck2" else 4 * UI
        results[name] = judge_clock(time, table[f"v({name})"], vdd / 2, changes, moves_allowed,
                                    stop, nominal, allowances=allowances)
        jump.append(narrowest_after(time, table[f"v({name})"], vdd, nominal, changes[-1], stop)
                    / results[name][0])
    setup, hold = sample_margins(time, table["v(ck2)"], table["v(tck_90)"], vdd,
                                 changes[0] - 3 * TCK2_PERIOD, stop - TCK2_PERIOD)
    figures = {"launch_step_ps": step * 1e12, "launch_edge_offset_ps": offset * 1e12,
               "launch_span_ps": float(np.mean(moves)) * 1e12,
               "launch_wrap_gap_ps": float(np.max(gaps)) * 1e12,
               "launch_jump_narrowest_share": min(jump),
               "ck2_sample_margin_ps": setup * 1e12, "ck2_sample_hold_ps": hold * 1e12}
    return results, [event[0] for event in events], figures


def summary(families):
    """Figures over all clocks, and one line for each fault."""
    counts = {"short": 0, "missing": 0, "extra": 0}
    figures, lines = {}, []
    for family, (results, labels) in families.items():
        if not results:
            raise MeasureError(f"no {family} clock was judged")
        figures[f"{family}_faults"] = 0
        figures[f"{family}_narrowest_share"] = min(share for _, share, _ in results.values())
        for clock, (period, share, faults) in results.items():
            for kind, count in tally(faults).items():
                counts[kind] += count
            figures[f"{family}_faults"] += len(faults)
            for index, kind, moment, width in faults:
                where = labels[index] if index >= 0 else "before the first change"
                text = f"{clock} {kind} at {moment * 1e9:.4f} ns after {where}"
                lines.append(text + (f", {width:.3f} of the period" if kind == "short" else ""))
    totals = {"clock_faults": sum(counts.values()),
              "short_pulses": counts["short"],
              "missing_edges": counts["missing"],
              "extra_edges": counts["extra"],
              "narrowest_share": min(figures[f"{family}_narrowest_share"] for family in families)}
    return {**totals, **figures}, lines


def bench():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        folder, header, netlist = bench_files.signoff_files("glitch")
    except bench_files.InputError as error:
        print(f"glitch failed: {error}", file=sys.stderr)
        return 1
    try:
        rotated, rot_labels, rot_runs = rot_run(folder / "rot", corner, header, netlist)
        runs = blocks.Runs({"dir": folder, "vdd": quadrature.supply(header), "netlist": netlist,
                            "header": header})
        transmit, tx_labels, launch = tx_runs(runs)
        figures, lines = summary({"rot": (rotated, rot_labels), "launch": (transmit, tx_labels)})
    except (spice.SimulationError, WaveformError, ModelError, MeasureError,
            quadrature.MeasureError) as error:
        print(f"glitch failed: {error}", file=sys.stderr)
        return 1
    (folder / "faults.txt").write_text("".join(line + "\n" for line in lines))
    for line in lines:
        print(line, file=sys.stderr)
    figures["rot_events"] = sum(1 for label in rot_labels if not label.endswith("jump"))
    figures["launch_events"] = len(tx_labels)
    figures.update(launch)
    figures["rot_deck_runs"] = rot_runs
    figures["bench_cpu_s"] = bench_files.cpu_seconds()
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(bench())
