#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# txwidth.py : pad UI widths after the logic's width trims
# ----------------------------------------------------------------------------
# Simulated in transistors: the divider, TX clock buffer, serializer and
# driver of each mismatch seed, into the line at mid, in two decks a seed.
# The first gives the pad's edges at the reset trims at each launch code and
# at both ends of every trim. The logic's width step (the RTL in Icarus)
# then runs on a detector modelled from those edges, with the detector's
# step, offset and noise typed in below, and the second deck simulates the
# codes that it found. Only the second deck's figures are printed as the
# pad's; the detector is never simulated here.
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import bench as bench_files  # noqa: E402
from gemtwin import codes, prbs, spice, training  # noqa: E402
from gemtwin import mismatch as device_mismatch  # noqa: E402
from gemtwin.model import decks  # noqa: E402
from gemtwin.model.decks import Netlist  # noqa: E402
from gemtwin.model.pulses import UI, ModelError  # noqa: E402
from gemtwin.timing import crossings  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

CELLS = ("clk_divider", "tx_clock_buffer", "tx_serializer", "tx_driver")
SEEDS = (1, 2, 3, 4)
SIGMA_ONE_FIN = device_mismatch.SIGMA_ONE_FIN

# Codes 0 and 7 put every slice on one phase or the other, and code 4 splits
# them evenly, so every slice's mismatch shows in at least one of them.
LAUNCH_CODES = (0, 4, 7)
WORD = 8 * UI
FIRST_RISE = 100e-12
START = 1.25e-9          # divider start, tck2 and the code register settle
HOLD = 2.5 * WORD        # the register takes the code within a word, half a word settles, one is measured
SOURCE = 100             # ohm behind each bench 8 GHz source
LINE = 50                # ohm, the line seen from the pad, ending at mid level
SHUNT = "1e9"

# Simulator settings, chosen against gear at 0.5 ps (see METHODS)
METHOD, MAX_STEP = "trap", "2p"
METHODS = {"trap": ("trap", "2p"), "gear": ("gear", "1p"), "reference": ("gear", "0.5p")}

# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------
# Words are d0 first. The table word has a rise and a fall at boundaries 0
# and 1 and one edge at boundaries 2 and 3, so one word gives every
# boundary and the distortion: (serial position, rising) of its edges.
TABLE_BITS = (1, 0, 1, 1, 0, 1, 1, 0)
TABLE_EDGES = ((0, True), (1, False), (2, True), (4, False), (5, True), (7, False))
SPREAD_BITS = (0, 1, 0, 1, 0, 1, 0, 1)          # 10101010, an edge at every boundary
PRBS_WORDS = 18                                 # words sent
PRBS_SKIP = 2                                   # words in flight before edges count, so 128 UI count

# Trims at both ends, boundary 0 kept at reset as the reference of the
# others. With the reset codes, which are the MSB alone, every trim is known
# at three codes: the MSB's weight exactly and the lower bits' sum, taken
# as linear, because a binary trim's largest step error sits at its MSB.
TRIM_LOW = {"txphase1": 0, "txphase2": 0, "txphase3": 0, "txdist": 0}
TRIM_HIGH = {"txphase1": 31, "txphase2": 31, "txphase3": 31, "txdist": 31}
PHASE_CODES = (0, 16, 31)
DISTORTION_CODES = (0, 16, 31)

# Width detector as modelled: reference step, offset and comparator noise at
# its input
DETECTOR_STEP = 0.00055          # V a txref code
DETECTOR_OFFSET = 0.0            # V, cancels in every sum of flip codes
DETECTOR_NOISE = 0.001           # V rms
PAD_SWING = 62.5 / 112.5         # of vdd: 50 ohm driver into the line's 62.5 ohm, far at mid

# A width further than this from 1 UI is a missing or doubled edge, not skew.
WIDTH_TOLERANCE = 0.5


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def ui_widths(time, values, level, start, stop):
    """Times between consecutive pad crossings of `level` (both senses) in
    [start, stop), for a pattern with an edge at every UI boundary."""
    edges = pad_edges(time, values, level, start, stop)
    expected = int(round((stop - start) / UI))
    if edges.size < expected - 1:
        raise MeasureError(f"{edges.size} pad edges from {start * 1e9:.4f} to {stop * 1e9:.4f} ns, "
                           f"where {expected} UI were sent")
    widths = np.diff(edges)
    if np.any(np.abs(widths / UI - 1) > WIDTH_TOLERANCE):
        worst = widths[np.argmax(np.abs(widths / UI - 1))]
        raise MeasureError(f"a pad UI of {worst * 1e12:.1f} ps: an edge is missing or doubled")
    return widths


def pad_edges(time, values, level, start, stop, rising=None):
    """Sorted pad crossings in [start, stop); both senses unless rising is set."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 3 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("pad waveform is empty, short or not finite")
    if time[-1] < stop:
        raise MeasureError(f"pad waveform ends at {time[-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    senses = (True, False) if rising is None else (rising,)
    return np.sort(np.concatenate([crossings(time, values, level, sense, start, stop)
                                   for sense in senses]))


def window_widths(time, values, level, start, stop, boundary0):
    """UI widths of 10101010 by the window that each opens (0 to 3), given
    the time of one boundary 0 edge at the same launch code."""
    edges = pad_edges(time, values, level, start, stop)
    widths = ui_widths(time, values, level, start, stop)
    windows = np.rint(((edges[:-1] - boundary0) % (4 * UI)) / UI).astype(int) % 4
    found = {index: widths[windows == index] for index in range(4)}
    if any(found[index].size == 0 for index in range(4)):
        raise MeasureError("a window of the nibble has no width at the pad")
    return found


def spread(widths_by_code):
    """Largest minus smallest UI width over every code's widths."""
    if not widths_by_code:
        raise MeasureError("no launch code was measured")
    every = np.concatenate([np.asarray(widths, dtype=float) for widths in widths_by_code.values()])
    if every.size < 2 or not np.all(np.isfinite(every)):
        raise MeasureError("too few UI widths for a spread")
    return float(every.max() - every.min())


def worst_seed(figures):
    """(worst figure, its seed) over {seed: figure}."""
    if not figures:
        raise MeasureError("no seed gave a figure")
    seed = max(figures, key=lambda key: figures[key])
    return figures[seed], seed


def table_edges(time, values, level, start, stop):
    """Boundary times t0..t3 (midpoint of rise and fall, boundary k opening
    window k) and the distortion D (fall less rise at one boundary, so the
    lengthening of every high run) from one word of TABLE_BITS."""
    rises = pad_edges(time, values, level, start, stop, rising=True)
    falls = pad_edges(time, values, level, start, stop, rising=False)
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    if len(edges) != len(TABLE_EDGES):
        raise MeasureError(f"{len(edges)} pad edges in a table word, not {len(TABLE_EDGES)}")

    # position 0 is the one rise with a neighbouring edge one UI either side
    count = len(edges)
    first = [index for index, (moment, rising) in enumerate(edges) if rising
             and (edges[(index + 1) % count][0] - moment) % WORD < 1.5 * UI
             and (moment - edges[index - 1][0]) % WORD < 1.5 * UI]
    if len(first) != 1:
        raise MeasureError("the table word's first rise is not unique at the pad")
    origin = edges[first[0]][0]
    offsets = {}
    for moment, rising in edges:
        offset = (moment - origin + 0.5 * UI) % WORD - 0.5 * UI
        position = int(round(offset / UI))
        if (position, rising) not in TABLE_EDGES or position in offsets \
                or abs(offset - position * UI) > WIDTH_TOLERANCE * UI:
            raise MeasureError(f"a pad edge {offset * 1e12:.1f} ps after the table word's "
                               f"first rise fits no edge of the word")
        offsets[position] = offset
    distortion = ((offsets[4] - 4 * UI - offsets[0]) + (offsets[1] - offsets[5] + 4 * UI)) / 2
    boundaries = np.array([(offsets[0] + offsets[4] - 4 * UI) / 2,
                           (offsets[1] + offsets[5] - 4 * UI) / 2,
                           offsets[2] + distortion / 2,
                           offsets[7] - 4 * UI - distortion / 2]) + origin
    return boundaries, float(distortion)


def edge_phase_pp(time, values, level, start, stop):
    """Peak to peak of the pad's edges modulo one UI, about their circular mean."""
    edges = pad_edges(time, values, level, start, stop)
    if edges.size < 16:
        raise MeasureError(f"only {edges.size} pad edges for an edge phase spread")
    angle = 2 * np.pi * edges / UI
    centre = np.angle(np.mean(np.exp(1j * angle))) * UI / (2 * np.pi)
    offsets = (edges - centre + UI / 2) % UI - UI / 2
    if np.ptp(offsets) > WIDTH_TOLERANCE * UI:
        raise MeasureError(f"pad edges spread over {np.ptp(offsets) * 1e12:.1f} ps of a UI")
    return float(np.ptp(offsets))


def detector_tables(boundaries, distortion, low, high, vdd):
    """Width detector of one seed and launch code for the logic's search:
    boundaries and distortion at the reset trims, and (boundaries,
    distortion) with every trim at its low and its high end."""
    boundaries = np.asarray(boundaries, dtype=float)
    relative = boundaries - boundaries[0] - UI * np.arange(4)

    def moves(ends):
        shift = np.asarray(ends[0], dtype=float) - boundaries
        return shift - shift[0]

    phase_shifts = np.column_stack([moves(low), np.zeros(4), moves(high)])
    if np.any(np.abs(phase_shifts) > UI / 2):
        raise MeasureError("a boundary trim moves its boundary by more than half a UI")
    return {"width_boundaries": relative, "width_distortion": distortion,
            "width_phase_codes": np.array(PHASE_CODES, dtype=float),
            "width_phase_shifts": phase_shifts,
            "width_distortion_codes": np.array(DISTORTION_CODES, dtype=float),
            "width_distortion_shifts": np.array([low[1] - distortion, 0.0, high[1] - distortion]),
            "width_swing": PAD_SWING * vdd, "width_supply": vdd,
            "width_reference_step": DETECTOR_STEP, "width_offset": DETECTOR_OFFSET,
            "noise_width": DETECTOR_NOISE}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def table_windows(trimmed=True):
    """(launch, trims, change time, measured start, measured stop) of the
    table deck: reset trims at every launch code, then both trim ends."""
    rows = [(code, {}) for code in LAUNCH_CODES]
    if trimmed:
        rows += [(LAUNCH_CODES[0], TRIM_LOW), (LAUNCH_CODES[0], TRIM_HIGH)]
    return [(code, trims, START + index * HOLD, START + (index + 1) * HOLD - WORD,
             START + (index + 1) * HOLD) for index, (code, trims) in enumerate(rows)]


def check_windows(change_phase):
    """Launch windows of the second deck: (launch, change, start, stop) for
    the 10101010 words, and the PRBS7 words' first change and edge window.
    The PRBS7 words follow launch code 0's window at its codes, their
    changes at change_phase within a word."""
    windows, change = [], START
    windows.append((LAUNCH_CODES[0], change, change + HOLD - WORD, change + HOLD))
    first = change + HOLD + (change_phase - change - HOLD) % WORD
    prbs_window = (first, first + PRBS_SKIP * WORD, first + PRBS_WORDS * WORD)
    change = first + (PRBS_WORDS + 1) * WORD
    for code in LAUNCH_CODES[1:]:
        windows.append((code, change, change + HOLD - WORD, change + HOLD))
        change += HOLD
    return windows, prbs_window


def seed_netlist(text, seed):
    """The TX cells with the mismatch of one seed."""
    drawn = device_mismatch.draw(text, seed, CELLS, SIGMA_ONE_FIN)
    for cell in CELLS:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\b", drawn):
            raise MeasureError(f"the netlist has no {cell}")
    return drawn


def trim_pins(net, fields):
    """Width trim pins of the deck's TX blocks, at the fields' codes or
    reset; none where a block has none."""
    pins = set(net.pins["tx_clock_buffer"]) | set(net.pins["tx_serializer"])
    return {pin: level for pin, level in codes.width_pins(fields).items() if pin in pins}


def has_trims(net):
    """True when the clock buffer and serializer carry every trim pin."""
    return len(trim_pins(net, {})) == sum(width for name, width in codes.WIDTH_FIELDS
                                          if name.startswith(("txphase", "txdist")))


def word_levels(bits):
    return {f"d{index}": int(bit) for index, bit in enumerate(bits)}


def deck(net, header, netlist, vdd, code_schedule, data_schedule, stop, method, vectors):
    """Divider from a bench 8 GHz pair, TX clock buffer, serializer and driver
    into the line; code and data pins follow their schedules."""
    turn = 2 * UI
    lines = ["* txwidth: pad edges of the TX path\n",
             f".include {header}\n", f".include {netlist}\n",
             f"vsupply vdd 0 {decks.supply_pwl()}\n"]

    # 8 GHz pair through the source resistance, loaded as in the lane
    lines.append(decks.pwl("d8p", "d8p_src", *decks.square(turn, FIRST_RISE, stop + turn, vdd)))
    lines.append(decks.pwl("d8n", "d8n_src", *decks.square(turn, FIRST_RISE, stop + turn, vdd, invert=True)))
    for node in ("d8p", "d8n"):
        lines.append(f"r{node} {node}_src {node} {SOURCE}\ncw{node} {node} 0 {decks.SPINE}\n")
    lines.append(net.instance("divider", "clk_divider"))
    lines.append(net.instance("txclock", "tx_clock_buffer"))
    lines.append(net.instance("serial", "tx_serializer"))
    lines.append(net.instance("driver", "tx_driver"))
    for node in ("ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2", "tck_0", "tck_90", "tck_180",
                 "tck_270", "tck2"):
        lines.append(f"cw{node} {node} 0 {decks.SPINE}\n")

    # replica gates on txd, txdb and the late bits, the pad, and the line to mid level
    for node in ("txd", "txdb", "txlate5", "txlate6"):
        lines.append(f"cw{node} {node} 0 {decks.WIRE}\n")
        for model, count in replica_gates(net, node):
            rail = "vdd" if model.startswith("p") else "0"
            lines.append(f"nreplica_{node}_{model[0]} {rail} {node} {rail} {rail} {model} "
                         f"l=20n nfin={count}\n")
    lines.append(f"cpad pad 0 {decks.PAD}\nrline pad line {LINE}\nvline line 0 {{vdd/2}}\n")

    lines.append(decks.static_sources({"mid": 0}))
    lines.append(decks.stepped_sources(code_schedule, stop, vdd))
    lines.append(decks.stepped_sources(data_schedule, stop, vdd))
    integration, largest = METHODS[method]
    lines += [f".options method={integration} klu rshunt={SHUNT}\n",
              f".tran 0.5p {stop:.5e} 0 {largest} uic\n",
              ".control\n", "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n", "run\n",
              f"wrdata waves.txt {' '.join(f'v({name})' for name in vectors)}\n",
              "echo txwidth_run_done = 1\n", ".endc\n.end\n"]
    return "".join(lines)


def replica_gates(net, node):
    """tx_replica's gates on `node`, summed by device type."""
    fins = {}
    for model, count in net.gate_loads("tx_replica", node):
        fins[model] = fins.get(model, 0) + count
    if not fins:
        raise MeasureError(f"tx_replica has no gate on {node}")
    return sorted(fins.items())


def code_levels(net, launch, fields):
    return {**codes.launch_pins(launch), **trim_pins(net, fields)}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder, text, method, vectors):
    found = spice.run(text, folder)
    if found.get("txwidth_run_done") != 1:
        raise MeasureError(f"the deck in {folder} did not finish")
    return read_table(Path(folder) / "waves.txt", [f"v({name})" for name in vectors])


def run_table(folder, header, netlist, net, vdd, method):
    """Table deck of one seed: {launch: (boundaries, distortion)} at reset
    trims, (boundaries, distortion) at both trim ends at launch code 0 (None
    without trims), and tck2's phase in a word."""
    trimmed = has_trims(net)
    windows = table_windows(trimmed)
    stop = windows[-1][4] + 20e-12
    schedule = [(0.0 if index == 0 else change, code_levels(net, code, trims))
                for index, (code, trims, change, _, _) in enumerate(windows)]
    data = [(0.0, word_levels(TABLE_BITS))]
    table = simulate(folder, deck(net, header, netlist, vdd, schedule, data, stop, method,
                                  ("pad", "tck2")), method, ("pad", "tck2"))
    time, pad = table["time"], table["v(pad)"]
    measured = [table_edges(time, pad, vdd / 2, begin, end) for _, _, _, begin, end in windows]
    resets = dict(zip(LAUNCH_CODES, measured[:len(LAUNCH_CODES)]))
    ends = tuple(measured[len(LAUNCH_CODES):]) if trimmed else None
    rises = crossings(time, table["v(tck2)"], vdd / 2, True, START, START + HOLD)
    if rises.size < 2:
        raise MeasureError("tck2 does not run in the first launch window")
    return resets, ends, circular_phase(rises, WORD)


def circular_phase(times, period):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return float((angle % (2 * np.pi)) * period / (2 * np.pi))


def run_check(folder, header, netlist, net, vdd, method, found, tck2_phase, boundary0):
    """Second deck of one seed at the found codes: UI widths of 10101010 at
    every launch code and the edge phase spread over PRBS7 at launch 0."""
    # The serializer takes its word a quarter period after tck2 rises, so
    # words change half a period away from that.
    change_phase = (tck2_phase - WORD / 4) % WORD
    windows, (first, begin, end) = check_windows(change_phase)
    stop = windows[-1][3] + 20e-12
    schedule = [(0.0 if index == 0 else change, code_levels(net, code, found[code]))
                for index, (code, change, _, _) in enumerate(windows)]
    bits = prbs.generate(8 * PRBS_WORDS)
    data = [(0.0, word_levels(SPREAD_BITS))]
    data += [(first + index * WORD, word_levels(bits[8 * index:8 * index + 8]))
             for index in range(PRBS_WORDS)]
    data.append((first + PRBS_WORDS * WORD, word_levels(SPREAD_BITS)))
    table = simulate(folder, deck(net, header, netlist, vdd, schedule, data, stop, method,
                                  ("pad", "tck2")), method, ("pad", "tck2"))
    time, pad = table["time"], table["v(pad)"]
    rises = crossings(time, table["v(tck2)"], vdd / 2, True, first, end)
    if rises.size < 2:
        raise MeasureError("tck2 does not run during the PRBS7 words")
    moved = (circular_phase(rises, WORD) - tck2_phase + WORD / 2) % WORD - WORD / 2
    if abs(moved) > WORD / 8:
        raise MeasureError(f"tck2 moved {moved * 1e12:.0f} ps from the table deck's phase")
    widths = {code: window_widths(time, pad, vdd / 2, start, stop_time, boundary0[code])
              for code, _, start, stop_time in windows}
    return widths, edge_phase_pp(time, pad, vdd / 2, begin, end), 8 * (PRBS_WORDS - PRBS_SKIP)


def search(folder, tables_by_seed):
    """The logic's width step on every (seed, launch) table, one run each."""
    keys = [(seed, code) for seed in sorted(tables_by_seed) for code in LAUNCH_CODES]
    outcomes, cycles = training.train_width([[tables_by_seed[seed][code]] for seed, code in keys],
                                            Path(folder) / "logic")
    found = {}
    for (seed, code), (outcome,) in zip(keys, outcomes):
        found.setdefault(seed, {})[code] = outcome
    return found, cycles


def bench(argv=None):
    parser = argparse.ArgumentParser(description="UI widths at the pad after the width trims")
    parser.add_argument("--method", choices=sorted(METHODS), default=METHOD)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = bench_files.signoff_files("txwidth")
    except bench_files.InputError as error:
        print(f"txwidth failed: {error}", file=sys.stderr)
        return 1
    try:
        vdd = spice.header_vdd(header)
        if vdd is None:
            raise MeasureError(f"no vdd in {header}")
        text = Path(netlist).read_text()
        seeds = SEEDS[:args.seeds]
        net = Netlist(netlist)
        trimmed = has_trims(net)
        if not trimmed:
            print("txwidth: the TX blocks have no width trims; codes stay at reset",
                  file=sys.stderr)

        # tables in transistors, then the logic's search on them
        tables, phases, nets, origins = {}, {}, {}, {}
        for seed in seeds:
            seed_folder = Path(folder) / f"seed{seed}"
            seed_folder.mkdir(parents=True, exist_ok=True)
            nets[seed] = seed_folder / "netlist.spice"
            nets[seed].write_text(seed_netlist(text, seed))
            resets, ends, phases[seed] = run_table(seed_folder / "table", header, nets[seed],
                                                   net, vdd, args.method)
            origins[seed] = {code: resets[code][0][0] for code in LAUNCH_CODES}
            if trimmed:
                tables[seed] = {code: detector_tables(*resets[code], *ends, vdd)
                                for code in LAUNCH_CODES}
        table_cpu = bench_files.cpu_seconds()
        if trimmed:
            found, cycles = search(folder, tables)
        else:
            found = {seed: {code: dict(codes.WIDTH_RESET, status="not run")
                            for code in LAUNCH_CODES} for seed in seeds}
            cycles = 0
        search_cpu = bench_files.cpu_seconds() - table_cpu

        # found codes in transistors
        spreads, edges, figures = {}, {}, {}
        for seed in seeds:
            windows, edges[seed], bits = run_check(Path(folder) / f"seed{seed}" / "check",
                                                   header, nets[seed], net, vdd, args.method,
                                                   found[seed], phases[seed], origins[seed])
            widths = {code: np.concatenate(list(windows[code].values())) for code in windows}
            spreads[seed] = spread(widths)
            every = np.concatenate(list(widths.values()))
            figures[f"seed{seed}_spread_ps"] = spreads[seed] * 1e12
            figures[f"seed{seed}_narrowest_ps"] = every.min() * 1e12
            figures[f"seed{seed}_widest_ps"] = every.max() * 1e12
            figures[f"seed{seed}_edge_phase_pp_ps"] = edges[seed] * 1e12
            for code in LAUNCH_CODES:
                for index in range(4):
                    figures[f"seed{seed}_launch{code}_ui{index}_ps"] = \
                        windows[code][index].mean() * 1e12
                fields = found[seed][code]
                figures[f"seed{seed}_launch{code}_width_pass"] = int(fields["status"] == "pass")
                for name in ("txphase1", "txphase2", "txphase3", "txdist"):
                    figures[f"seed{seed}_launch{code}_{name}"] = fields[name]
        worst, seed = worst_seed(spreads)
        worst_edges, edge_seed = worst_seed(edges)
    except (spice.SimulationError, WaveformError, ModelError, MeasureError,
            training.TrainingError, device_mismatch.MismatchError) as error:
        print(f"txwidth failed: {error}", file=sys.stderr)
        return 1
    figures.update({"ui_spread_ps": worst * 1e12, "worst_seed": seed,
                    "edge_phase_pp_ps": worst_edges * 1e12, "edge_worst_seed": edge_seed,
                    "prbs_bits": bits, "seeds": len(spreads), "launch_codes": len(LAUNCH_CODES),
                    "trimmed": int(trimmed), "search_cycles": cycles,
                    "table_cpu_s": table_cpu, "search_cpu_s": search_cpu,
                    "bench_cpu_s": bench_files.cpu_seconds()})
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(bench())
