#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py : comparator offset before and after the logic's trim
# ----------------------------------------------------------------------------
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import bench, codes, mismatch, prbs, spice  # noqa: E402
from gemtwin import search as search_tables  # noqa: E402
from gemtwin.model import decks  # noqa: E402
from gemtwin.model.pulses import ModelError  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

SEEDS = tuple(range(1, 17))
COMPARATORS = 4
CELLS = ["tx_driver", "tx_replica", "rx_ctle", "rx_comparator"]
WORKERS = 2

UI = 62.5e-12
TRIM_MID = 32
TRIM_TOP = 63
FIXED_CODES = {"cal": 0, "peak1": 1, "peak0": 0}

# The replica keeps its reset codes. Echo calibration follows offset
# calibration, and its codes depend on the rotator, so the residue here is
# larger than after training.
REPLICA_CODES = {name: (codes.REPLICA_RESET[name], width) for name, width in codes.REPLICA_FIELDS}

# ----------------------------------------------------------------------------
# Front end timeline
# ----------------------------------------------------------------------------
# One whole PRBS7 period is sampled, so that every local pattern position is
# seen once at the chosen phase and the mean is that of the endless stream.
LOCAL_SEED = 0x55
DATA_START = 0.1e-9
SETTLE_UI = 16
PATTERN_UI = 127
PHASE_STEPS = 64
FRONT_STEP = "3p"        # moves the pattern means by under 0.04 mV against 2 ps
OUTPUT_LOAD = "{5f*cap_scale}"     # the margin DAC and four comparator inputs

# ----------------------------------------------------------------------------
# Comparator timeline
# ----------------------------------------------------------------------------
# Every comparator is clocked at 4 GHz through three stages: a bisection on
# its input at trim 32, the logic's trim search at the calibration input, and
# a bisection on its input at the trim found. Bench sources sample q in a
# window after each decision and set the next input and trim code before
# the next rising edge, so one transient holds the whole sequence. The
# inputs are DC levels behind the CTLE's load resistance, because at mid the
# CTLE output is static and in mission only its pattern mean enters.
PERIOD = 4 * UI
CLOCK_START = 150e-12
WINDOW_START = 110e-12   # q settles about 65 ps after the clock edge starts
WINDOW_WIDTH = 50e-12
UPDATE_AT = 170e-12      # trim pins settle within 80 ps, before the next edge
RAMP = 2e-12
TRACKING = 2e11          # 1/s, a bit node follows q within a 5 ps time constant
UNTRIMMED_SPAN = 0.064   # V, half width of the trim-32 bisection
UNTRIMMED_DECISIONS = 8
SEARCH_DECISIONS = 8
TRIMMED_CENTRE = 0.001   # V above the calibration input, half a trim step
TRIMMED_SPAN = 0.004
TRIMMED_DECISIONS = 4
SOURCE = "{540*res_scale}"         # the CTLE load behind each comparator input
OTHER_LOADS = "{4f*cap_scale}"     # the DAC and the three other comparators
CLOCK_DRIVE = 100
COMPARATOR_STEP = "2p"   # 3 ps moved flip levels by up to 0.5 mV and changed 3 of 64 trims


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def search(decide, low=0, high=TRIM_TOP):
    """The logic's crossing search (rtl/engine.sv) on one comparator.

    decide(code) gives True for more ones than zeros. Both ends are tried
    first, then the range is halved. Every decision of a transistor run is
    all ones or all zeros, so the distances from half are equal and the
    logic keeps the upper code of the last pair. Returns the codes tried,
    the code left in the register and whether a crossing was found.
    """
    tried = [low]
    answer_low = decide(low)
    tried.append(high)
    if decide(high) == answer_low:
        return tried, (low + high + 1) >> 1, False
    while high - low > 1:
        code = (low + high) >> 1
        tried.append(code)
        if decide(code) == answer_low:
            low = code
        else:
            high = code
    return tried, high, True


def search_table(decisions=SEARCH_DECISIONS):
    """Code to apply after each decision path of the trim search, by heap index."""
    return search_tables.decision_table(search, decisions, MeasureError, "trim")


def bisection(centre, span, answers):
    """Levels tried and the final estimate of a flip level.

    A True answer (q high) means the input was above the flip level, so the
    next level is lower. The flip level lies within span / 2**len(answers)
    of the estimate. Equal answers throughout leave it outside the range.
    """
    answers = [bool(answer) for answer in answers]
    if not answers:
        raise MeasureError("a bisection needs at least one decision")
    if all(answers) or not any(answers):
        raise MeasureError(f"flip level outside {centre * 1e3:+.2f} +- {span * 1e3:.2f} mV")
    levels = [centre]
    for number, answer in enumerate(answers, start=1):
        step = span / 2 ** number
        levels.append(levels[-1] - step if answer else levels[-1] + step)
    return levels[:-1], levels[-1]


def positions(time, values, first, count=PATTERN_UI, spacing=UI):
    """Values at first + n * spacing for n below count."""
    time = np.asarray(time, dtype=float)
    instants = first + np.arange(count) * spacing
    if time.size < 2 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"sampling instants {instants[0]:.4g}..{instants[-1]:.4g} s "
                           "fall outside the waveform")
    return np.interp(instants, time, np.asarray(values, dtype=float))


def quiet_phase(time, values, start, steps=PHASE_STEPS):
    """Phase within the UI at which the values span least over the pattern,
    the criterion by which the logic's echo calibration sets the launch."""
    phases = np.arange(steps) * UI / steps
    span = [np.ptp(positions(time, values, start + phase)) for phase in phases]
    best = int(np.argmin(span))
    return float(phases[best]), float(span[best])


def phase_spread(time, values, start, phase, reach=UI / 16, steps=9):
    """Range of the pattern mean over phases within reach of phase, which
    is how far one launch step moves the local bits."""
    means = [np.mean(positions(time, values, start + phase + shift))
             for shift in np.linspace(-reach, reach, steps)]
    return float(np.ptp(means))


def worst(values):
    """Largest absolute value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no usable offsets to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def offsets(mean, untrimmed_flip, trimmed_flip, crossed):
    """Offsets adding to the signal at trim 32 and at the trim left by the
    search. A comparator with no crossing keeps trim 32."""
    untrimmed = mean - untrimmed_flip
    trimmed = np.where(crossed, mean - trimmed_flip, untrimmed)
    return untrimmed, trimmed


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    try:
        return mismatch.subcircuit(text, name)
    except mismatch.MismatchError as error:
        raise MeasureError(str(error)) from None


def renamed(text, name, new):
    block = subcircuit(text, name)
    block = re.sub(rf"(?im)^(\.subckt\s+){name}\b", rf"\g<1>{new}", block)
    return re.sub(rf"(?im)^(\.ends\s+){name}\b", rf"\g<1>{new}", block)


def copy_instance(net, name, cell, copy, nets):
    """Instance of a renamed copy of cell, wired by the cell's own pins."""
    line = net.instance(name, cell, nets)
    return re.sub(rf"\s{cell}\n$", f" {copy}\n", line)


def ctle_name(seed):
    return f"rx_ctle_s{seed}"


def comparator_name(seed, index):
    return f"rx_comparator_s{seed}_{index}"


def seed_cells(text, seeds):
    """A CTLE and four comparators for every seed, delvtrand on each device."""
    out = []
    for seed in seeds:
        names = [ctle_name(seed)] + [comparator_name(seed, index) for index in range(COMPARATORS)]
        copies = renamed(text, "rx_ctle", names[0]) + \
            "".join(renamed(text, "rx_comparator", name) for name in names[1:])
        out.append(mismatch.draw(copies, seed, names))
    return "".join(out)


# ----------------------------------------------------------------------------
# Front end decks
# ----------------------------------------------------------------------------

def code_sources(vdd, mid=None):
    levels = dict(FIXED_CODES) if mid is None else dict(FIXED_CODES, mid=mid)
    for name, (value, width) in REPLICA_CODES.items():
        levels.update({f"{name}{bit}": (value >> bit) & 1 for bit in range(width)})
    return "".join(f"vc_{pin} {pin} 0 {vdd if level else 0}\n" for pin, level in sorted(levels.items()))


def front_end(setup, seeds, bits, stop, mid):
    """Driver, replica and channel with the far end and the neighbours idle
    at mid, a nominal CTLE on the pad, and each seed's CTLE on copies of
    pad, ref and txd. Without mid, this end idles at mid until the data
    starts."""
    vdd = setup["vdd"]
    net = setup["net"]
    lines = ["* comparator offset bench front end\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {setup['seeds']}\n",
             f".include {spice.ROOT / 'spice' / 'channel.sp'}\n",
             "vsupply vdd 0 {vdd}\n",
             "vbench vdd_bench 0 {vdd}\n",
             "xchannel pad far an af bn bf channel\n",
             f"cpad pad 0 {decks.PAD}\n"]

    # far end and neighbours at mid behind 50 ohm
    for node in ("far", "an", "af", "bn", "bf"):
        lines.append(f"v{node} {node}_src 0 {{vdd/2}}\nr{node} {node}_src {node} 50\n"
                     f"c{node} {node} 0 {decks.PAD}\n")

    # local bits through a predriver of the serializer's output size
    lines.append(decks.pwl("txd_in", "txd_in", *decks.nrz(1 - bits, DATA_START, stop, vdd)))
    lines.append(decks.pwl("txdb_in", "txdb_in", *decks.nrz(bits, DATA_START, stop, vdd)))
    lines += ["rtxd_in txd_in txd_gate 100\nrtxdb_in txdb_in txdb_gate 100\n",
              "npredp txd txd_gate vdd_bench vdd_bench pmos_lvt l=20n nfin=13\n",
              "npredn txd txd_gate 0 0 nmos_lvt l=20n nfin=10\n",
              "npredbp txdb txdb_gate vdd_bench vdd_bench pmos_lvt l=20n nfin=13\n",
              "npredbn txdb txdb_gate 0 0 nmos_lvt l=20n nfin=10\n",
              f"cwtxd txd 0 {decks.WIRE}\ncwtxdb txdb 0 {decks.WIRE}\n"]

    # the replica's late bits, 5 and 6 UI behind txd, through the serializer's late output stage
    for late in (5, 6):
        lines.append(decks.pwl(f"late{late}_in", f"late{late}_in",
                               *decks.nrz(1 - bits, DATA_START + late * UI, stop, vdd)))
        lines += [f"rlate{late}_in late{late}_in late{late}_gate 100\n",
                  f"nlate{late}p txlate{late} late{late}_gate vdd_bench vdd_bench pmos_lvt l=20n nfin=4\n",
                  f"nlate{late}n txlate{late} late{late}_gate 0 0 nmos_lvt l=20n nfin=4\n",
                  f"cwtxlate{late} txlate{late} 0 {decks.WIRE}\n"]

    # the lane's own front end
    lines += [net.instance("driver", "tx_driver"), net.instance("replica", "tx_replica"),
              net.instance("ctle", "rx_ctle"),
              f"cwref ref 0 {decks.WIRE}\n",
              f"cwoutp outp 0 {decks.WIRE}\ncwoutn outn 0 {decks.WIRE}\n",
              f"cloadp outp 0 {OUTPUT_LOAD}\ncloadn outn 0 {OUTPUT_LOAD}\n"]

    # The mismatched CTLEs take their inputs through unity copies, so the
    # pad and ref carry the load of one CTLE, as in the lane.
    for seed in seeds:
        nets = {"pad": f"pad_s{seed}", "ref": f"ref_s{seed}", "txd": f"txd_s{seed}",
                "outp": f"outp_s{seed}", "outn": f"outn_s{seed}"}
        lines.append(f"epad_s{seed} pad_s{seed} 0 pad 0 1\neref_s{seed} ref_s{seed} 0 ref 0 1\n"
                     f"etxd_s{seed} txd_s{seed} 0 txd 0 1\n")
        lines.append(copy_instance(net, f"ctle_s{seed}", "rx_ctle", ctle_name(seed), nets))
        lines.append(f"cwoutp_s{seed} outp_s{seed} 0 {decks.WIRE}\n"
                     f"cwoutn_s{seed} outn_s{seed} 0 {decks.WIRE}\n"
                     f"cloadp_s{seed} outp_s{seed} 0 {OUTPUT_LOAD}\n"
                     f"cloadn_s{seed} outn_s{seed} 0 {OUTPUT_LOAD}\n")
    lines.append(code_sources(vdd, mid if mid else None))
    if not mid:
        # The line must start at mid level. Started at a rail, its dielectric
        # branches still moved the pattern mean by 2 mV 16 ns later.
        lines.append(decks.pwl("mid", "mid", [0.0, DATA_START - decks.EDGE, DATA_START, stop],
                               [vdd, vdd, 0.0, 0.0]))
    lines.append(".options method=gear klu itl4=30 rshunt=1e9\n")
    return "".join(lines)


def idle_deck(setup, seeds):
    """Operating point with both ends idle at mid, as in offset calibration."""
    bits = np.zeros(4, dtype=int)
    lines = [front_end(setup, seeds, bits, 1e-9, mid=1), ".control\n", "op\n"]
    for seed in seeds:
        lines.append(f"let d = v(outp_s{seed}) - v(outn_s{seed})\n"
                     f"let c = (v(outp_s{seed}) + v(outn_s{seed})) / 2\n"
                     f'echo "idle_{seed} = $&d"\necho "common_{seed} = $&c"\n')
    lines += ["rusage all\necho offset_run_done = 1\n", ".endc\n.end\n"]
    return "".join(lines)


def mission_bits():
    return prbs.generate(SETTLE_UI + PATTERN_UI + 4, seed=LOCAL_SEED).astype(int)


def mission_stop():
    return DATA_START + (SETTLE_UI + PATTERN_UI + 2) * UI


def mission_deck(setup, seeds):
    """Local PRBS7 through driver, replica and hybrid, the far end at mid."""
    stop = mission_stop()
    vectors = ["v(outp)", "v(outn)"] + [f"v(out{side}_s{seed})" for seed in seeds for side in "pn"]
    lines = [front_end(setup, seeds, mission_bits(), stop, mid=0),
             f".tran 0.5p {stop:.5e} 0 {FRONT_STEP}\n",
             ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n",
             f"wrdata mission.txt {' '.join(vectors)}\n",
             "rusage all\necho offset_run_done = 1\n.endc\n.end\n"]
    return "".join(lines), vectors


# ----------------------------------------------------------------------------
# Comparator decks
# ----------------------------------------------------------------------------

def cycles():
    return UNTRIMMED_DECISIONS + SEARCH_DECISIONS + TRIMMED_DECISIONS


def edge(cycle):
    """Start of the clock edge of a cycle, counted from 1."""
    return CLOCK_START + (cycle - 1) * PERIOD


def comparator_stop():
    return edge(cycles()) + UPDATE_AT + 10e-12


def steps(levels, stop):
    """PWL points of a staircase: levels[i] from time(i) on."""
    return search_tables.staircase(levels, stop, RAMP)


def windows(cycle_heights, stop):
    """PWL points of sample windows: height h during the window after each
    listed cycle, zero elsewhere."""
    times, values = [0.0], [0.0]
    for cycle, height in cycle_heights:
        start = edge(cycle) + WINDOW_START
        times += [start, start + RAMP, start + WINDOW_WIDTH - RAMP, start + WINDOW_WIDTH]
        values += [0.0, height, height, 0.0]
    times.append(stop)
    values.append(0.0)
    return times, values


def schedule_sources(stop):
    """Stage, decision count, bisection step areas and bit windows."""
    first_search = UNTRIMMED_DECISIONS + 1
    first_trimmed = UNTRIMMED_DECISIONS + SEARCH_DECISIONS + 1
    lines = []
    stage = [(0.0, 0), (edge(first_search - 1) + UPDATE_AT, 1),
             (edge(first_trimmed - 1) + UPDATE_AT, 2)]
    lines.append(decks.pwl("stage", "stage", *steps(stage, stop)))
    count = [(0.0, 0)] + [(edge(first_search + number) + UPDATE_AT, number + 1)
                          for number in range(SEARCH_DECISIONS)]
    lines.append(decks.pwl("count", "count", *steps(count, stop)))

    # A window's height times its width is the bisection step in volts, so
    # the charge into a 1 F node moves its level by exactly that step.
    width = WINDOW_WIDTH - RAMP
    untrimmed = [(cycle, UNTRIMMED_SPAN / 2 ** cycle / width)
                 for cycle in range(1, UNTRIMMED_DECISIONS + 1)]
    trimmed = [(first_trimmed + number, TRIMMED_SPAN / 2 ** (number + 1) / width)
               for number in range(TRIMMED_DECISIONS)]
    lines.append(decks.pwl("untrimmed", "untrimmed_step", *windows(untrimmed, stop)))
    lines.append(decks.pwl("trimmed", "trimmed_step", *windows(trimmed, stop)))
    for number in range(SEARCH_DECISIONS):
        lines.append(decks.pwl(f"bit{number}", f"bit_window{number}",
                               *windows([(first_search + number, 1.0)], stop)))
    return "".join(lines)


def code_expression(unit, table):
    """Trim code from the decision count and the stored search answers."""
    answers = [f"v(answer{number}_{unit})" for number in range(SEARCH_DECISIONS)]
    return f"v(stage) < 0.5 ? {TRIM_MID} : {search_tables.table_expression(answers, table)}"


def comparator_unit(setup, seed, index, idle, common, table):
    vdd = setup["vdd"]
    net = setup["net"]
    unit = f"{seed}_{index}"
    decided = f"(v(q_{unit}) > {vdd / 2:g})"
    lines = [f"* seed {seed} comparator {index}\n"]

    # bisection levels and search answers, held on 1 F nodes
    lines.append(f"clevel0_{unit} level0_{unit} 0 1\n"
                 f"blevel0_{unit} 0 level0_{unit} i = v(untrimmed_step) * ({decided} ? -1 : 1)\n"
                 f"clevel2_{unit} level2_{unit} 0 1\n"
                 f"blevel2_{unit} 0 level2_{unit} i = v(trimmed_step) * ({decided} ? -1 : 1)\n")
    for number in range(SEARCH_DECISIONS):
        lines.append(f"canswer{number}_{unit} answer{number}_{unit} 0 1\n"
                     f"banswer{number}_{unit} 0 answer{number}_{unit} i = {TRACKING:g} * "
                     f"v(bit_window{number}) * (({decided} ? 1 : 0) - v(answer{number}_{unit}))\n")

    # input level and trim code
    lines.append(f"blevel_{unit} level_{unit} 0 v = v(stage) < 0.5 ? v(level0_{unit}) : "
                 f"(v(stage) < 1.5 ? {idle:.7g} : {idle + TRIMMED_CENTRE:.7g} + v(level2_{unit}))\n")
    lines.append(f"bcode_{unit} code_{unit} 0 v = {code_expression(unit, table)}\n")
    for bit in range(6):
        lines.append(f"btrim{bit}_{unit} trim_src{bit}_{unit} 0 v = {vdd:g} * "
                     f"(floor(v(code_{unit}) / {2 ** bit} + 1e-6) - "
                     f"2 * floor(v(code_{unit}) / {2 ** (bit + 1)} + 1e-6))\n"
                     f"rtrim{bit}_{unit} trim_src{bit}_{unit} trim{bit}_{unit} 1k\n")

    # inputs behind the CTLE load, clock from the spine, q into a flip-flop
    lines.append(f"binp_{unit} inp_src_{unit} 0 v = {common:.7g} + v(level_{unit}) / 2\n"
                 f"binn_{unit} inn_src_{unit} 0 v = {common:.7g} - v(level_{unit}) / 2\n"
                 f"rinp_{unit} inp_src_{unit} inp_{unit} {SOURCE}\n"
                 f"rinn_{unit} inn_src_{unit} inn_{unit} {SOURCE}\n"
                 f"cinp_{unit} inp_{unit} 0 {OTHER_LOADS}\ncinn_{unit} inn_{unit} 0 {OTHER_LOADS}\n"
                 f"rck_{unit} clock_src rck_{unit} {CLOCK_DRIVE}\n"
                 f"cwck_{unit} rck_{unit} 0 {decks.SPINE}\n"
                 f"cq_{unit} q_{unit} 0 {decks.FLOP_INPUT}\n"
                 f"cwq_{unit} q_{unit} 0 {decks.WIRE}\ncwqb_{unit} qb_{unit} 0 {decks.WIRE}\n")
    nets = {"inp": f"inp_{unit}", "inn": f"inn_{unit}", "clk": f"rck_{unit}",
            "q": f"q_{unit}", "qb": f"qb_{unit}"}
    nets.update({f"trim{bit}": f"trim{bit}_{unit}" for bit in range(6)})
    lines.append(copy_instance(net, f"slice_{unit}", "rx_comparator",
                               comparator_name(seed, index), nets))
    return "".join(lines)


def comparator_deck(setup, seeds, idle, common):
    vdd = setup["vdd"]
    stop = comparator_stop()
    table = search_table()
    lines = ["* comparator offset bench comparators\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {setup['seeds']}\n",
             "vsupply vdd 0 {vdd}\n",
             decks.pwl("clock", "clock_src", *decks.square(PERIOD, CLOCK_START, stop, vdd)),
             schedule_sources(stop)]
    vectors = []
    for seed in seeds:
        for index in range(COMPARATORS):
            lines.append(comparator_unit(setup, seed, index, idle[seed], common[seed], table))
            vectors += [f"v(q_{seed}_{index})", f"v(code_{seed}_{index})",
                        f"v(level_{seed}_{index})"]
    lines += spice.transient_control("method=gear klu itl4=30 rshunt=1e9", stop, COMPARATOR_STEP,
                                     "comparators.txt", vectors, "offset_run_done")
    return "".join(lines), vectors


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------

def decisions(table, unit, vdd):
    """q of every cycle, read in the middle of its sample window."""
    moments = [edge(cycle) + WINDOW_START + WINDOW_WIDTH / 2 for cycle in range(1, cycles() + 1)]
    values = np.interp(moments, table["time"], table[f"v(q_{unit})"])
    undecided = np.abs(values - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise MeasureError(f"comparator {unit} has no settled decision in cycle "
                           f"{int(np.argmax(undecided)) + 1}")
    return values > vdd / 2


def applied(table, unit):
    """Trim code and input level in force at each clock edge."""
    moments = [edge(cycle) for cycle in range(1, cycles() + 1)]
    codes = np.interp(moments, table["time"], table[f"v(code_{unit})"])
    levels = np.interp(moments, table["time"], table[f"v(level_{unit})"])
    return codes, levels


def comparator_results(table, unit, idle, vdd):
    """Flip level at trim 32, the search's codes and its result, and the flip
    level at that result, each checked against what the run applied."""
    answers = decisions(table, unit, vdd)
    codes, levels = applied(table, unit)
    first, second = UNTRIMMED_DECISIONS, UNTRIMMED_DECISIONS + SEARCH_DECISIONS

    tried0, untrimmed = bisection(0.0, UNTRIMMED_SPAN, answers[:first])
    replay = iter(answers[first:second])
    tried, code, crossed = search(lambda _: next(replay))
    expected_codes = [TRIM_MID] * first + tried + [code] * (second - first - len(tried))
    expected_codes += [code] * (cycles() - second)
    expected_levels = list(tried0) + [idle] * (second - first)
    if crossed:
        tried2, trimmed = bisection(idle + TRIMMED_CENTRE, TRIMMED_SPAN, answers[second:])
        expected_levels += list(tried2)
    else:
        trimmed = untrimmed
        expected_levels += list(levels[second:])
    if np.any(np.abs(codes - np.array(expected_codes)) > 0.01):
        raise MeasureError(f"comparator {unit} ran trim codes {np.round(codes).astype(int).tolist()}"
                           f" where the search gives {expected_codes}")
    if np.any(np.abs(levels - np.array(expected_levels)) > 20e-6):
        raise MeasureError(f"comparator {unit} ran input levels off the bisection by "
                           f"{np.max(np.abs(levels - expected_levels)) * 1e6:.1f} uV")
    return {"untrimmed_flip": untrimmed, "trimmed_flip": trimmed, "code": code,
            "crossed": crossed}


def mission_means(table, seeds):
    """Mean CTLE output of every seed over one pattern period at the phase
    where the nominal CTLE's residue spans least."""
    start = DATA_START + SETTLE_UI * UI
    nominal = table["v(outp)"] - table["v(outn)"]
    phase, span = quiet_phase(table["time"], nominal, start)
    means = {}
    for seed in seeds:
        signal = table[f"v(outp_s{seed})"] - table[f"v(outn_s{seed})"]
        means[seed] = float(np.mean(positions(table["time"], signal, start + phase)))
    extra = {"phase": phase, "residue": span,
             "nominal": float(np.mean(positions(table["time"], nominal, start + phase))),
             "phase_spread": phase_spread(table["time"], nominal, start, phase)}
    return means, extra


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck, folder):
    found = spice.run(deck, folder)
    if found.get("offset_run_done") != 1:
        raise MeasureError(f"the deck in {folder} did not finish")
    return found


def prepare(folder, corner, header, netlist, seeds):
    setup = bench.seeded_folder(folder, corner, header, netlist, CELLS,
                                lambda text: seed_cells(text, seeds))
    setup["vdd"] = float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])
    return setup


def measure(folder, corner, header, netlist, seeds):
    folder = Path(folder)
    setup = prepare(folder, corner, header, netlist, seeds)
    vdd = setup["vdd"]
    found = run(idle_deck(setup, seeds), folder / "idle")
    missing = [seed for seed in seeds if f"idle_{seed}" not in found or f"common_{seed}" not in found]
    if missing:
        raise MeasureError(f"the idle run printed no level for seeds {missing}")
    idle = {seed: found[f"idle_{seed}"] for seed in seeds}
    common = {seed: found[f"common_{seed}"] for seed in seeds}

    # one mission run and the comparators in two halves, two at a time
    halves = [seeds[:(len(seeds) + 1) // 2], seeds[(len(seeds) + 1) // 2:]]
    halves = [half for half in halves if half]
    mission, mission_vectors = mission_deck(setup, seeds)
    jobs = [(mission, folder / "mission")]
    comparator_vectors = []
    for number, half in enumerate(halves):
        deck, vectors = comparator_deck(setup, half, idle, common)
        jobs.append((deck, folder / f"comparators{number}"))
        comparator_vectors.append(vectors)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in [pool.submit(run, deck, path) for deck, path in jobs]:
            result.result()

    table = read_table(folder / "mission" / "mission.txt", mission_vectors)
    means, extra = mission_means(table, seeds)
    rows = []
    for number, half in enumerate(halves):
        table = read_table(folder / f"comparators{number}" / "comparators.txt",
                           comparator_vectors[number])
        for seed in half:
            for index in range(COMPARATORS):
                result = comparator_results(table, f"{seed}_{index}", idle[seed], vdd)
                rows.append({"seed": seed, "comparator": index, "idle": idle[seed],
                             "mean": means[seed], **result})
    return rows, extra


def figures(rows, extra):
    mean = np.array([row["mean"] for row in rows])
    untrimmed, trimmed = offsets(mean, np.array([row["untrimmed_flip"] for row in rows]),
                                 np.array([row["trimmed_flip"] for row in rows]),
                                 np.array([row["crossed"] for row in rows]))
    trimmed_max, trimmed_at = worst(trimmed)
    untrimmed_max, _ = worst(untrimmed)
    shift = np.array([row["mean"] - row["idle"] for row in rows])
    codes = [row["code"] for row in rows]
    return {"trimmed_max_mv": trimmed_max * 1e3,
            "untrimmed_max_mv": untrimmed_max * 1e3,
            "samples": len(rows),
            "trimmed_worst_seed": rows[trimmed_at]["seed"],
            "trimmed_worst_comparator": rows[trimmed_at]["comparator"],
            "trimmed_rms_mv": float(np.sqrt(np.mean(trimmed ** 2))) * 1e3,
            "untrimmed_rms_mv": float(np.sqrt(np.mean(untrimmed ** 2))) * 1e3,
            "mission_shift_max_mv": float(np.max(np.abs(shift))) * 1e3,
            "trim_code_min": min(codes),
            "trim_code_max": max(codes),
            "no_crossing": sum(not row["crossed"] for row in rows),
            "sample_phase_ui": extra["phase"] / UI,
            "residue_pp_mv": extra["residue"] * 1e3,
            "nominal_mean_mv": extra["nominal"] * 1e3,
            "nominal_phase_spread_mv": extra["phase_spread"] * 1e3}, untrimmed, trimmed


def write_table(path, rows, untrimmed, trimmed):
    lines = ["seed comparator idle_mv mean_mv code untrimmed_mv trimmed_mv"]
    for row, before, after in zip(rows, untrimmed, trimmed):
        lines.append(f"{row['seed']} {row['comparator']} {row['idle'] * 1e3:.3f} "
                     f"{row['mean'] * 1e3:.3f} {row['code']} {before * 1e3:.3f} {after * 1e3:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


ERRORS = (spice.SimulationError, WaveformError, MeasureError, ModelError, OSError)


def run_seeds(folder, corner, header, netlist, seeds):
    rows, extra = measure(folder, corner, header, netlist, seeds)
    found, untrimmed, trimmed = figures(rows, extra)
    write_table(folder / "offsets.txt", rows, untrimmed, trimmed)
    return found


def main(argv=None):
    return bench.seeded_main("offset", "Comparator offset before and after trim.", SEEDS,
                             run_seeds, ERRORS, argv)


if __name__ == "__main__":
    sys.exit(main())
