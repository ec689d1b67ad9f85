#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# duty.py : 8 GHz duty error after the logic's duty calibration
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import bench, mismatch, spice  # noqa: E402
from gemtwin import search as search_tables  # noqa: E402
from gemtwin.model import decks  # noqa: E402
from gemtwin.model.pulses import ModelError  # noqa: E402
from gemtwin.timing import crossings  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

SEEDS = (1, 2, 3, 4)
CELLS = ["clk_receiver", "clk_dcc", "clk_divider", "clk_rotator"]
LANE = spice.ROOT / "spice" / "lane.sp"
D8_NETS = ("d8p", "d8n")

PERIOD = 125e-12         # forwarded 8 GHz clock
DCC_LOW, DCC_HIGH = 0, 15
DECISIONS = 6            # two ends and four halvings of 16 codes

# ----------------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------------
# Each code is held while the duty filters settle, and the detector output
# is averaged over the last part of the hold, as the engine counts it over
# duty_window configuration cycles. The filters settle with a time constant
# near 1 ns at the slow corners, far shorter than the engine's count but
# costly here, so each hold is set by the code step before it: the two ends
# need only the sign, and a step of n codes is held until its remainder is
# below a third of a code. Holds twice as long left the code unchanged and
# the duty within 0.01% for a nominal detector and seed 4 at ss_cold. The
# receiver's AC coupling settles during the first hold. After the last
# decision the code left by the search is held and the d8 duty is read over
# whole periods.
HOLDS = (2.5e-9, 1.8e-9, 3.6e-9, 3.0e-9, 2.6e-9, 2.4e-9)
WINDOW = 0.25e-9
RAMP = 2e-12
RESULT_SETTLE = 0.15e-9
RESULT_PERIODS = 4
PIN_DRIVE = 1e3          # code pins through 1 kohm, as from the logic's latches
CLOCK_SOURCE = 50        # forwarded clock behind 50 ohm into the pad
DUTY_LOAD = "{0.75f*cap_scale}"   # the engine's synchroniser input and its route
MAX_STEP = "2p"
RETRY_STEP = "1p"
SHUNT = "1e9"            # ohm on every node; off trim legs float at ss_cold


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Engine search
# ----------------------------------------------------------------------------

def engine_search(share, low=DCC_LOW, high=DCC_HIGH):
    """The engine's duty search (rtl/engine.sv, RUN_DUTY) on share(code),
    the share of samples in which the detector output is high.

    Both ends are measured first, then the range is halved. A crossing
    keeps the code of the last pair whose share lies nearer one half, the
    upper one when both lie equally far. Without a crossing the end nearer
    half is kept, or the middle when both lie equally far. Returns the codes
    tried with their shares, the code left in the register and whether a
    crossing was found.
    """
    tried = []

    def measure(code):
        value = float(share(code))
        if not 0.0 <= value <= 1.0:
            raise MeasureError(f"share {value} at dcc {code} lies outside 0..1")
        tried.append((code, value))
        return value > 0.5, abs(2 * value - 1)

    answer_low, miss_low = measure(low)
    answer_high, miss_high = measure(high)
    if answer_high == answer_low:
        if miss_low < miss_high:
            return tried, low, False
        if miss_high < miss_low:
            return tried, high, False
        return tried, (low + high + 1) >> 1, False
    while high - low > 1:
        code = (low + high) >> 1
        answer, miss = measure(code)
        if answer == answer_low:
            low, miss_low = code, miss
        else:
            high, miss_high = code, miss
    return tried, (low if miss_low < miss_high else high), True


def search_table(decisions=DECISIONS):
    """Code to apply after each decision path of the duty search, by heap index."""
    return search_tables.decision_table(engine_search, decisions, MeasureError, "duty")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def duty_cycle(time, positive, negative, start, stop):
    """High share and period of positive - negative over whole periods.

    Each high time runs from a rising zero crossing to the next falling one,
    and the period is the mean spacing of the rising crossings.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    if time.size != difference.size or time.size < 2 or not np.all(np.isfinite(difference)):
        raise MeasureError("the d8 waveform is empty, short or not finite")
    rises = crossings(time, difference, 0.0, True, start, stop)
    falls = crossings(time, difference, 0.0, False, start, stop)
    highs = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
    if rises.size < 3 or len(highs) < 2:
        raise MeasureError(f"too few d8 edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    if abs(period - PERIOD) > 0.05 * PERIOD:
        raise MeasureError(f"d8 period {period * 1e12:.1f} ps, not {PERIOD * 1e12:.0f} ps")
    return float(np.mean(highs) / period), float(period)


def worst(values):
    """Largest absolute value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no usable duty errors to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def flip_pair(tried, code):
    """The two neighbouring codes tried on either side of the flip, or the
    code left twice when no neighbours differ."""
    answers = {value: share > 0.5 for value, share in tried}
    for low in sorted(answers):
        if low + 1 in answers and answers[low] != answers[low + 1]:
            return [low, low + 1]
    return [code, code]


def check_codes(applied, tried, seed):
    """The codes that the run applied must be those the search tried."""
    expected = [code for code, _ in tried]
    ran = [int(round(value)) for value in applied[:len(expected)]]
    if ran != expected or np.any(np.abs(np.asarray(applied[:len(expected)]) - expected) > 0.01):
        raise MeasureError(f"seed {seed} ran dcc codes {ran} where the search tries {expected}")


# ----------------------------------------------------------------------------
# Loads on d8p and d8n
# ----------------------------------------------------------------------------

def joined(text):
    return re.sub(r"\n\s*\+", " ", text)


def lane_loads(net, lane_text, nets=D8_NETS):
    """Deck lines for what spice/lane.sp hangs on the d8 nets besides
    clk_dcc: the gates of every other block, lumped into one device of each
    type with the summed fins and drain, source and body on its rail, and
    the lane's own capacitors on those nets."""
    lines, found = [], {node: 0 for node in nets}
    inside = False
    for line in joined(lane_text).splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            block = fields[-1].lower()
            wired = [field.lower() for field in fields[1:-1] if "=" not in field]
            if block == "clk_dcc" or not set(nets) & set(wired):
                continue
            if block not in net.pins:
                raise MeasureError(f"block {block} on the d8 nets is not in the netlist")
            pins = net.pins[block]
            if len(pins) != len(wired):
                raise MeasureError(f"{fields[0]} has {len(wired)} nets for {len(pins)} pins of {block}")
            for pin, node in zip(pins, wired):
                if node not in nets:
                    continue
                fins = {}
                for model, count in net.gate_loads(block, pin):
                    fins[model] = fins.get(model, 0) + count
                for model, count in sorted(fins.items()):
                    rail = "vdd" if model.startswith("p") else "0"
                    lines.append(f"ngate_{fields[0][1:]}_{node}_{model[0]} {rail} {node} {rail} {rail} "
                                 f"{model} l=20n nfin={count}\n")
                    found[node] += count
        elif keyword.startswith("c") and len(fields) >= 4:
            ends = [field.lower() for field in fields[1:3]]
            touched = [node for node in ends if node in nets]
            if touched:
                other = [node for node in ends if node not in nets]
                if not other or other[0] not in ("vss", "0"):
                    raise MeasureError(f"capacitor {fields[0]} ties a d8 net to {other}, not to ground")
                lines.append(f"{fields[0]}_lane {touched[0]} 0 {fields[3]}\n")
    missing = [node for node, count in found.items() if count == 0]
    if missing:
        raise MeasureError(f"no gate load found on {', '.join(missing)} in {LANE.name}")
    return lines, found


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def copy_name(seed):
    return f"clk_dcc_s{seed}"


def subcircuit(text, name):
    try:
        return mismatch.subcircuit(text, name)
    except mismatch.MismatchError as error:
        raise MeasureError(str(error)) from None


def seed_cells(text, seeds):
    """A copy of clk_dcc for every seed, delvtrand on each device."""
    block = subcircuit(text, "clk_dcc")
    out = []
    for seed in seeds:
        copy = re.sub(r"(?im)^(\.subckt\s+)clk_dcc\b", rf"\g<1>{copy_name(seed)}", block)
        copy = re.sub(r"(?im)^(\.ends\s+)clk_dcc\b", rf"\g<1>{copy_name(seed)}", copy)
        out.append(mismatch.draw(copy, seed, [copy_name(seed)]))
    return "".join(out)


def decision_start(number):
    """Time at which the code of decision `number` (from 0) is applied; the
    code left by the search follows decision DECISIONS - 1."""
    return float(sum(HOLDS[:number]))


def window_start(number):
    return decision_start(number + 1) - WINDOW


def stop_time():
    return decision_start(DECISIONS) + RESULT_SETTLE + (RESULT_PERIODS + 1.5) * PERIOD


def staircase(levels, stop):
    """PWL points of levels[i] = (time, value) held from that time on."""
    return search_tables.staircase(levels, stop, RAMP)


def window_pulse(number, stop):
    start = window_start(number)
    return ([0.0, start, start + RAMP, start + WINDOW - RAMP, start + WINDOW, stop],
            [0.0, 0.0, 1.0, 1.0, 0.0, 0.0])


def code_expression(seed, table):
    """dcc code from the decision count and the seed's stored answers."""
    return search_tables.table_expression(
        [f"v(answer{number}_s{seed})" for number in range(DECISIONS)], table)


def seed_unit(net, seed, table, vdd):
    lines = [f"* seed {seed}\n"]

    # answers: the share of the window in which duty is above mid-rail, on 1 F nodes
    area = WINDOW - RAMP
    for number in range(DECISIONS):
        lines.append(f"canswer{number}_s{seed} answer{number}_s{seed} 0 1\n"
                     f"banswer{number}_s{seed} 0 answer{number}_s{seed} i = v(window{number}) * "
                     f"(v(duty_s{seed}) > {vdd / 2:g} ? 1 : 0) / {area:.6e}\n")

    # code pins from the search table
    lines.append(f"bcode_s{seed} code_s{seed} 0 v = {code_expression(seed, table)}\n")
    for bit in range(4):
        lines.append(f"bdcc{bit}_s{seed} dcc_src{bit}_s{seed} 0 v = {vdd:g} * "
                     f"(floor(v(code_s{seed}) / {2 ** bit} + 1e-6) - "
                     f"2 * floor(v(code_s{seed}) / {2 ** (bit + 1)} + 1e-6))\n"
                     f"rdcc{bit}_s{seed} dcc_src{bit}_s{seed} dcc{bit}_s{seed} {PIN_DRIVE:g}\n")

    # receiver, trim and the lane's loads on its own nets
    nets = {"ckp": f"ckp_s{seed}", "ckn": f"ckn_s{seed}", "c8p": f"c8p_s{seed}",
            "c8n": f"c8n_s{seed}"}
    lines.append(f"rckp_s{seed} ckp_src ckp_s{seed} {CLOCK_SOURCE}\n"
                 f"rckn_s{seed} ckn_src ckn_s{seed} {CLOCK_SOURCE}\n"
                 f"cpadp_s{seed} ckp_s{seed} 0 {decks.PAD}\ncpadn_s{seed} ckn_s{seed} 0 {decks.PAD}\n")
    lines.append(net.instance(f"receiver_s{seed}", "clk_receiver", nets))
    dcc_nets = dict(nets, d8p=f"d8p_s{seed}", d8n=f"d8n_s{seed}", duty=f"duty_s{seed}",
                    **{f"dcc{bit}": f"dcc{bit}_s{seed}" for bit in range(4)})
    instance = net.instance(f"dcc_s{seed}", "clk_dcc", dcc_nets)
    lines.append(re.sub(r"\sclk_dcc\n$", f" {copy_name(seed)}\n", instance))
    lines.append(f"cduty_s{seed} duty_s{seed} 0 {DUTY_LOAD}\n"
                 f"cwc8p_s{seed} c8p_s{seed} 0 {decks.SPINE}\ncwc8n_s{seed} c8n_s{seed} 0 {decks.SPINE}\n")
    return "".join(lines)


def deck(setup, seeds):
    vdd = setup["vdd"]
    net = setup["net"]
    stop = stop_time()
    table = search_table()
    loads, _ = lane_loads(net, LANE.read_text())
    lines = ["* duty calibration over mismatch seeds\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {setup['seeds']}\n",
             f"vsupply vdd 0 {decks.supply_pwl()}\n",
             decks.pwl("ckp", "ckp_src", *decks.square(PERIOD, 100e-12, stop + PERIOD, vdd)),
             decks.pwl("ckn", "ckn_src", *decks.square(PERIOD, 100e-12, stop + PERIOD, vdd, invert=True))]

    # decision count and averaging windows, shared by every seed
    count = [(0.0, 0)] + [(decision_start(number), number) for number in range(1, DECISIONS + 1)]
    lines.append(decks.pwl("count", "count", *staircase(count, stop)))
    for number in range(DECISIONS):
        lines.append(decks.pwl(f"window{number}", f"window{number}", *window_pulse(number, stop)))

    vectors = []
    for seed in seeds:
        lines.append(seed_unit(net, seed, table, vdd))
        for line in loads:
            lines.append(re.sub(r"\b(d8[pn])\b", rf"\g<1>_s{seed}",
                                re.sub(r"^(\S+)", rf"\g<1>_s{seed}", line)))
        vectors += [f"v(d8p_s{seed})", f"v(d8n_s{seed})", f"v(duty_s{seed})", f"v(code_s{seed})",
                    f"v(xdcc_s{seed}.filtp2)", f"v(xdcc_s{seed}.filtn2)"]
        vectors += [f"v(answer{number}_s{seed})" for number in range(DECISIONS)]

    # The filters start at mid-rail, as after a long run near code 8.
    for seed in seeds:
        lines.append(" ".join([".ic"] + [f"v(xdcc_s{seed}.{node})={vdd / 2:.4g}"
                                         for node in ("filtp1", "filtp2", "filtn1", "filtn2")]) + "\n")
    lines += spice.transient_control(f"method=gear itl4=30 klu rshunt={SHUNT}", stop, MAX_STEP,
                                     "duty.txt", vectors, "duty_run_done", uic=True)
    return "".join(lines), vectors


# ----------------------------------------------------------------------------
# Readout
# ----------------------------------------------------------------------------

def seed_result(table, seed, vdd):
    time = table["time"]
    shares, applied, inputs = [], [], []
    for number in range(DECISIONS):
        start = window_start(number)
        end = start + WINDOW
        shares.append(float(np.interp(end + RAMP, time, table[f"v(answer{number}_s{seed})"])))
        applied.append(float(np.interp(start, time, table[f"v(code_s{seed})"])))
        inside = (time >= start) & (time < end)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"window {number} holds too few time points")
        inputs.append(float(np.mean(table[f"v(xdcc_s{seed}.filtp2)"][inside]
                                    - table[f"v(xdcc_s{seed}.filtn2)"][inside])))
    shares = np.clip(shares, 0.0, 1.0)
    by_code = {}
    for number, code in enumerate(int(round(value)) for value in applied):
        by_code.setdefault(code, number)

    def share(code):
        if code not in by_code:
            raise MeasureError(f"seed {seed}: the search asks for dcc {code}, which the run never held")
        return shares[by_code[code]]

    tried, code, crossed = engine_search(share)
    check_codes(applied, tried, seed)

    # d8 duty at the code left by the search, read where it was held
    start = decision_start(DECISIONS) + RESULT_SETTLE
    final_code = float(np.interp(start, time, table[f"v(code_s{seed})"]))
    if abs(final_code - code) < 0.01:
        span = (start, start + (RESULT_PERIODS + 1) * PERIOD)
    elif code in by_code:
        end = decision_start(by_code[code] + 1)
        span = (end - (RESULT_PERIODS + 1) * PERIOD, end)
    else:
        raise MeasureError(f"seed {seed}: dcc {code} left by the search was never held")
    duty, _ = duty_cycle(time, table[f"v(d8p_s{seed})"], table[f"v(d8n_s{seed})"], *span)
    single = []
    for node in ("d8p", "d8n"):
        values = table[f"v({node}_s{seed})"]
        single.append(duty_cycle(time, values, np.full(time.size, vdd / 2), *span)[0])

    # ends of the trim range, decisions 0 and 1
    ends = []
    for number in (0, 1):
        end = decision_start(number + 1)
        ends.append(duty_cycle(time, table[f"v(d8p_s{seed})"], table[f"v(d8n_s{seed})"],
                               end - (RESULT_PERIODS + 1) * PERIOD, end)[0])
    bracket = [inputs[by_code[value]] for value in flip_pair(tried, code)]
    drift = []
    for number in range(DECISIONS - 2, DECISIONS):
        start = window_start(number)
        values = [float(np.interp(moment, time, table[f"v(xdcc_s{seed}.filtp2)"])
                        - np.interp(moment, time, table[f"v(xdcc_s{seed}.filtn2)"]))
                  for moment in (start, start + WINDOW)]
        drift.append(abs(values[1] - values[0]))
    return {"seed": seed, "code": code, "crossed": crossed, "duty": duty,
            "d8p": single[0], "d8n": single[1], "low_end": ends[0], "high_end": ends[1],
            "tried": tried, "bracket": bracket, "drift": max(drift)}


def figures(rows):
    errors = np.array([row["duty"] - 0.5 for row in rows])
    largest, at = worst(errors)
    single, _ = worst([value - 0.5 for row in rows for value in (row["d8p"], row["d8n"])])
    return {"duty_error_max_pct": largest * 100,
            "duty_error_max_ps": largest * PERIOD * 1e12,
            "seeds": len(rows),
            "worst_seed": rows[at]["seed"],
            "duty_error_rms_pct": float(np.sqrt(np.mean(errors ** 2))) * 100,
            "single_ended_error_max_pct": single * 100,
            "dcc_code_min": min(row["code"] for row in rows),
            "dcc_code_max": max(row["code"] for row in rows),
            "no_crossing": sum(not row["crossed"] for row in rows),
            "filter_drift_max_mv": max(row["drift"] for row in rows) * 1e3,
            "range_low_pct": max(row["low_end"] for row in rows) * 100,
            "range_high_pct": min(row["high_end"] for row in rows) * 100}


def write_table(path, rows):
    lines = ["seed code duty_pct d8p_pct d8n_pct code0_pct code15_pct bracket_low_mv bracket_high_mv"]
    for row in rows:
        lines.append(f"{row['seed']} {row['code']} {row['duty'] * 100:.3f} {row['d8p'] * 100:.3f} "
                     f"{row['d8n'] * 100:.3f} {row['low_end'] * 100:.3f} {row['high_end'] * 100:.3f} "
                     f"{row['bracket'][0] * 1e3:.2f} {row['bracket'][1] * 1e3:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def prepare(folder, corner, header, netlist, seeds):
    setup = bench.seeded_folder(folder, corner, header, netlist, CELLS,
                                lambda text: seed_cells(text, seeds))
    setup["vdd"] = spice.header_vdd(folder / "header.spice")
    if setup["vdd"] is None:
        raise MeasureError(f"no vdd in {folder / 'header.spice'}")
    return setup


def measure(folder, corner, header, netlist, seeds):
    folder = Path(folder)
    setup = prepare(folder, corner, header, netlist, seeds)
    text, vectors = deck(setup, seeds)

    # A detector held at its trip can stall a 2 ps run at ff_cold, so a
    # stalled transient is run once more at 1 ps, as the model's block runs do.
    try:
        found = spice.run(text, folder / "run")
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        (folder / "run" / "deck.log").replace(folder / "run" / "deck_2p.log")
        found = spice.run(text.replace(f" 0 {MAX_STEP} uic", f" 0 {RETRY_STEP} uic", 1), folder / "run")
    if found.get("duty_run_done") != 1:
        raise MeasureError(f"the deck in {folder / 'run'} did not finish")
    table = read_table(folder / "run" / "duty.txt", vectors)
    return [seed_result(table, seed, setup["vdd"]) for seed in seeds]


ERRORS = (spice.SimulationError, WaveformError, MeasureError, ModelError, OSError)


def run_seeds(folder, corner, header, netlist, seeds):
    rows = measure(folder, corner, header, netlist, seeds)
    found = figures(rows)
    write_table(folder / "duty.txt", rows)
    return found


def main(argv=None):
    return bench.seeded_main("duty", "Duty error after duty calibration, mismatch seeds.", SEEDS,
                             run_seeds, ERRORS, argv)


if __name__ == "__main__":
    sys.exit(main())
