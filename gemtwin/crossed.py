# ----------------------------------------------------------------------------
# crossed.py : block testbenches at the crossed corners
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gemtwin import spice, stimuli

OUT = spice.ROOT / "build" / "crossed"
WORKERS = 3

# Crossings most likely to break a block come first, so a partial run is useful
ORDER = ("ff_hot_lv", "ss_hot_rc_low", "ss_cold_rc_low", "ff_cold_rc_high",
         "ss_hot_hv", "ss_cold_hv", "tt_rc_low", "tt_rc_high")
LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold")

INV1, INV2, INV3, INV4 = (f"INVx{size}_ASAP7_75t_L" for size in (1, 2, 3, 4))
FLOP = "DFFHQNx1_ASAP7_75t_L"
QUADRATURE_CELLS = ("clk_receiver", "clk_dcc", "clk_divider", "clk_rotator")


# ----------------------------------------------------------------------------
# Block testbenches
# ----------------------------------------------------------------------------
# block target, testbench, cells from spice/, kit cells

DECKS = (
    ("clock",      "clock_front",        ("clk_receiver", "clk_dcc", "clk_divider"), ()),
    ("divider",    "clk_divider",        ("clk_divider",),                 ()),
    ("rotator",    "quadrature",         QUADRATURE_CELLS,                 ()),
    ("driver",     "tx_driver",          ("tx_driver",),                   (INV4,)),
    ("replica",    "tx_replica",         ("tx_driver", "tx_replica", "rx_ctle", "channel"), (INV4,)),
    ("replica",    "hybrid_tail",        ("tx_replica",),                  (INV2,)),
    ("txclock",    "tx_clock_buffer",    ("tx_clock_buffer",),             (INV2,)),
    ("serializer", "tx_serializer",      ("tx_serializer",),               (INV2, INV3, FLOP)),
    ("serializer", "tx_serializer_late", ("tx_serializer",),               (INV2, INV3, FLOP)),
    ("ctle",       "rx_ctle",            ("rx_ctle",),                     ()),
    ("ctle-cases", "ctle_local",         ("rx_ctle",),                     ()),
    ("ctle-cases", "ctle_longrun",       ("rx_ctle",),                     ()),
    ("dac",        "rx_margin_dac",      ("rx_ctle", "rx_margin_dac"),     ()),
    ("comparator", "rx_comparator",      ("rx_comparator",),               (INV1, INV2, FLOP)),
    ("comparator", "rx_cmp_trim",        ("rx_comparator",),               (INV1,)),
    ("retimer",    "rx_retimer",         ("rx_retimer",),                  (INV1, INV2)),
)

# Longest first, from the wall time of each run at ff_hot_lv
COST = ("tx_serializer_late", "tx_serializer", "quadrature", "tx_clock_buffer",
        "rx_retimer", "rx_margin_dac", "tx_replica", "rx_cmp_trim", "rx_ctle",
        "clock_front", "clk_divider", "tx_driver", "ctle_longrun", "hybrid_tail",
        "rx_comparator", "ctle_local")


def folder(deck, crossing):
    return OUT / deck / crossing


def jobs(blocks=None, corners=ORDER):
    chosen = [entry for entry in DECKS if blocks is None or entry[0] in blocks]
    if blocks is not None:
        unknown = set(blocks) - {entry[0] for entry in DECKS}
        if unknown:
            raise SystemExit(f"unknown block {', '.join(sorted(unknown))}")
    chosen.sort(key=lambda entry: COST.index(entry[1]))
    return [(crossing, entry) for crossing in corners for entry in chosen]


def block_command(deck, cells, kit, crossing):
    command = [sys.executable, "-m", "gemtwin.block",
               str(spice.ROOT / "benches" / "blocks" / f"{deck}.cir"),
               "--corner", crossing, "--cells", ",".join(cells),
               "--out", str(folder(deck, crossing))]
    if kit:
        command += ["--kit", ",".join(kit)]
    return command, None


def quadrature_command(cells, crossing):
    # The bench's own 8-code mode, fed a header and netlist as signoff would.
    where = folder("quadrature", crossing)
    where.mkdir(parents=True, exist_ok=True)
    header, netlist = where / "header.spice", where / "netlist.spice"
    header.write_text(spice.header_text(crossing))
    netlist.write_text(spice.cell_files(cells))
    entry = spice.corner(crossing)
    environment = dict(os.environ, SIGNOFF_DIR=str(where), SIGNOFF_CORNER=crossing,
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_PROCESS=entry["process"], SIGNOFF_VDD=str(entry["vdd"]),
                       SIGNOFF_TEMP=str(entry["temp"]))
    for key, value in entry["params"].items():
        environment[f"SIGNOFF_{key.upper()}"] = str(value)
    return [sys.executable, str(spice.ROOT / "benches" / "quadrature.py")], environment


def run_one(crossing, entry):
    block, deck, cells, kit = entry
    if deck == "quadrature":
        command, environment = quadrature_command(cells, crossing)
    else:
        command, environment = block_command(deck, cells, kit, crossing)
    where = folder(deck, crossing)
    where.mkdir(parents=True, exist_ok=True)
    (where / "result.json").unlink(missing_ok=True)
    began = time.time()
    result = subprocess.run(command, cwd=spice.ROOT, env=environment,
                            capture_output=True, text=True)
    record = {"block": block, "deck": deck, "crossing": crossing,
              "returncode": result.returncode, "wall_s": round(time.time() - began, 1),
              "stdout": result.stdout, "stderr": result.stderr[-4000:]}
    (where / "result.json").write_text(json.dumps(record, indent=1))
    print(f"{deck:20s} {crossing:16s} exit {result.returncode} "
          f"{record['wall_s']:7.1f} s", flush=True)
    return record


def check_stimuli(blocks=None):
    """Expand the stimuli of every chosen testbench once, so that a bad
    directive stops the job before hours of runs fail one by one."""
    for _, (_, deck, _, _) in jobs(blocks, ORDER[:1]):
        if deck == "quadrature":
            continue
        path = spice.ROOT / "benches" / "blocks" / f"{deck}.cir"
        try:
            stimuli.expand(path.read_text())
        except stimuli.StimulusError as error:
            raise SystemExit(f"{path.name}: {error}") from None


def run_all(blocks=None, corners=ORDER, workers=WORKERS):
    check_stimuli(blocks)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_one(*job), jobs(blocks, corners)))


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

class ResultError(RuntimeError):
    pass


class MissingFigure(KeyError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([A-Za-z_][\w.]*) = ({NUMBER})$")


def parse_figures(text):
    """Figures printed by gemtwin.block or the quadrature bench, one a line."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ResultError(f"garbled figure line {line.strip()[:80]!r}")
        found[match.group(1).lower()] = float(match.group(2))
    return found


def load(path):
    """One run's record, checked for the fields the summary reads."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"no result in {path.parent}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultError(f"unreadable result {path}: {error}") from None
    for key, kind in (("deck", str), ("crossing", str), ("returncode", int),
                      ("stdout", str), ("stderr", str)):
        if not isinstance(record.get(key), kind):
            raise ResultError(f"result {path} has no {key}")
    record["figures"] = parse_figures(record["stdout"])
    return record


def get(found, name):
    if name not in found:
        raise MissingFigure(name)
    return found[name]


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
# Each judge fills a verdict with key figures as text, the reasons the block
# does not work and the specification rows it misses.

class Verdict:
    def __init__(self):
        self.figures = []
        self.faults = []
        self.missed = []
        self.judged = True

    def show(self, label, value, form):
        self.figures.append(f"{label} {form.format(value)}")

    def require(self, ok, reason):
        if not ok:
            self.faults.append(reason)

    def row(self, name, value, text, low=None, high=None):
        if (low is not None and value < low) or (high is not None and value > high):
            self.missed.append(f"{name} ({text})")


def near(value, target, tolerance):
    return abs(value - target) <= tolerance


def judge_clock_front(found, vdd, verdict):
    quadrature = max(abs(get(found, f"quad_{pair}_ps"))
                     for pair in ("0_90", "90_180", "180_270", "270_360"))
    ck4_period = (get(found, "q360") - get(found, "q0")) * 1e12
    swing = get(found, "ck4_max") - get(found, "ck4_min")
    power = sum(get(found, f"current_{part}_ua") for part in ("rx", "dcc", "div")) * vdd / 1e3
    verdict.show("d8 duty", get(found, "d8_duty_code8"), "{:.3f}")
    verdict.show("ck4 quadrature", quadrature, "{:.2f} ps")
    verdict.show("ck2", get(found, "ck2_period_ps"), "{:.1f} ps")
    verdict.show("pin to ck4", get(found, "delay_pin_to_ck4_0_ps"), "{:.1f} ps")
    verdict.show("power", power, "{:.2f} mW")
    verdict.require(near(ck4_period, 250, 2.5), f"ck4 period {ck4_period:.1f} ps")
    verdict.require(near(get(found, "ck2_period_ps"), 500, 5),
                    f"ck2 period {get(found, 'ck2_period_ps'):.1f} ps")
    verdict.require(swing >= 0.8 * vdd, f"ck4 swing {swing:.3f} V")
    for code in (0, 15):
        duty = get(found, f"d8_duty_code{code}")
        decision = get(found, f"duty_code{code}") > vdd / 2
        verdict.require(decision == (duty > 0.5),
                        f"duty detector wrong at dcc code {code} (duty {duty:.3f})")
    low, high = get(found, "d8_duty_code0"), get(found, "d8_duty_code15")
    verdict.require(low < 0.5 < high, f"dcc range {low:.3f} to {high:.3f} misses 0.5")


def judge_clk_divider(found, vdd, verdict):
    starts = sorted({int(name[5:].split("_")[0]) for name in found
                     if re.match(r"start\d+_ck4_period_ps$", name)})
    if not starts:
        raise MissingFigure("start1_ck4_period_ps")
    worst = max(get(found, f"start{index}_quad_worst_ps") for index in starts)
    swing = min(get(found, f"start{index}_ck4_swing") for index in starts)
    verdict.show("starts", len(starts), "{:d}")
    verdict.show("quadrature", worst, "{:.2f} ps")
    verdict.show("ck4 swing", swing, "{:.3f} V")
    for index in starts:
        ck4 = get(found, f"start{index}_ck4_period_ps")
        ck2 = get(found, f"start{index}_ck2_period_ps")
        verdict.require(near(ck4, 250, 2.5), f"start {index} ck4 period {ck4:.1f} ps")
        verdict.require(near(ck2, 500, 5), f"start {index} ck2 period {ck2:.1f} ps")
    verdict.require(swing >= 0.8 * vdd, f"ck4 swing {swing:.3f} V")


def judge_quadrature(found, vdd, verdict):
    error = get(found, "error_max_ps")
    verdict.show("quadrature", error, "{:.2f} ps")
    verdict.show("tx quadrature", get(found, "tx_error_max_ps"), "{:.2f} ps")
    verdict.show("codes", int(get(found, "codes")), "{:d}")
    power = get(found, "rotator_uw") + get(found, "rx_divider_uw")
    verdict.show("rotator and divider", power / 1e3, "{:.2f} mW")
    verdict.require(get(found, "codes") == 8, f"{get(found, 'codes'):.0f} codes measured")
    verdict.require(get(found, "d8p_high_v") - get(found, "d8p_low_v") >= 0.8 * vdd,
                    "d8p does not reach the rails")
    verdict.row("rotator_quadrature", error, f"{error:.2f} ps", high=3)


def judge_tx_driver(found, vdd, verdict):
    high, mid, low = (get(found, f"pad_{level}") for level in ("high", "mid", "low"))
    verdict.show("pad low/mid/high", (low, mid, high), "{0[0]:.3f}/{0[1]:.3f}/{0[2]:.3f} V")
    verdict.show("zout up/down", (get(found, "zout_up"), get(found, "zout_down")),
                 "{0[0]:.1f}/{0[1]:.1f} ohm")
    verdict.show("edges", (get(found, "edge_rise_2080") * 1e12,
                           get(found, "edge_fall_2080") * 1e12), "{0[0]:.1f}/{0[1]:.1f} ps")
    verdict.show("power", get(found, "power_prbs") * 1e3, "{:.2f} mW")
    verdict.require(low < mid < high, "pad levels out of order")
    verdict.require(high - low >= 0.25 * vdd, f"pad swing {high - low:.3f} V")


def judge_tx_replica(found, vdd, verdict):
    residue = max(get(found, f"residue_ctle_{phase}") for phase in range(20, 90, 10))
    verdict.show("ref/pad step", (get(found, "ref_dc"), get(found, "pad_dc")), "{0[0]:.3f}/{0[1]:.3f}")
    verdict.show("step range", (get(found, "ref_dc_code0"), get(found, "ref_dc_code31")),
                 "{0[0]:.3f} to {0[1]:.3f}")
    verdict.show("residue", residue * 1e3, "{:.1f} mV")
    verdict.show("skew", (get(found, "skew_rise") * 1e12, get(found, "skew_fall") * 1e12),
                 "{0[0]:.1f}/{0[1]:.1f} ps")
    verdict.require(get(found, "ref_step") > 0, "ref does not follow the local bit")
    verdict.require(get(found, "ref_dc_code0") < get(found, "pad_dc") < get(found, "ref_dc_code31"),
                    "step trim does not reach the pad's step")


def judge_hybrid_tail(found, vdd, verdict):
    fast = [get(found, f"fast_{code}_early") for code in (0, 5, 10, 15)]
    slow = [get(found, f"slow_{code}_late") - get(found, f"settled_1_{code}") for code in (0, 5, 10, 15)]
    verdict.show("fast term, codes 0 to 15", fast, "{0[0]:.3f}/{0[1]:.3f}/{0[2]:.3f}/{0[3]:.3f}")
    verdict.show("slow term, codes 0 to 15", slow, "{0[0]:.3f}/{0[1]:.3f}/{0[2]:.3f}/{0[3]:.3f}")
    for name, values, sign in (("fast", fast, -1), ("slow", slow, 1)):
        steps = [second - first for first, second in zip(values, values[1:])]
        verdict.require(all(sign * step > 0 for step in steps),
                        f"{name} term not monotonic in its gain code")


def judge_tx_clock_buffer(found, vdd, verdict):
    delays = [get(found, f"delay_code{code}") for code in range(8)]
    signals = ("tck_0", "tck_90", "tck_180", "tck_270", "tck2")
    extra = max(abs(get(found, f"extra_edges_{name}")) for name in signals)
    runts = max(get(found, f"runts_{name}") for name in signals)
    verdict.show("delay code 0 to 7", (delays[0], delays[-1]), "{0[0]:.1f} to {0[1]:.1f} ps")
    verdict.show("extra edges", extra, "{:.2f}")
    verdict.show("runts", runts, "{:.0f}")
    verdict.show("power", get(found, "power_uw") / 1e3, "{:.2f} mW")
    verdict.require(all(second > first for first, second in zip(delays, delays[1:])),
                    "delay not monotonic in code")
    # Edges are counted from fall to fall, so a lost or added pulse moves the
    # count by 2, and the deck's span estimate leaves a remainder under 1.
    verdict.require(extra < 1, f"{extra:.1f} extra or missing edges")
    verdict.require(runts == 0, f"{runts:.0f} runt edges")


def judge_tx_serializer(found, vdd, verdict):
    setup = min(get(found, f"setup_stream{stream}") for stream in range(4))
    hold = min(get(found, f"hold_stream{stream}") for stream in range(4))
    errors, bits = get(found, "bit_errors"), get(found, "bits_checked")
    verdict.show("errors", (errors, bits), "{0[0]:.0f} of {0[1]:.0f}")
    verdict.show("setup/hold", (setup, hold), "{0[0]:.1f}/{0[1]:.1f} ps")
    verdict.show("jitter", get(found, "txd_jitter_pp_ps"), "{:.1f} ps pp")
    verdict.require(bits >= 64, f"{bits:.0f} bits checked")
    verdict.require(errors == 0, f"{errors:.0f} bit errors")
    verdict.require(setup > 0 and hold > 0, f"setup {setup:.1f} ps, hold {hold:.1f} ps")
    for late in (5, 6):
        late_errors, late_bits = get(found, f"late{late}_errors"), get(found, f"late{late}_checked")
        late_setup = min(get(found, f"setup_streamlate{late}_{stream}") for stream in range(4))
        late_hold = min(get(found, f"hold_streamlate{late}_{stream}") for stream in range(4))
        verdict.show(f"txlate{late} errors", (late_errors, late_bits), "{0[0]:.0f} of {0[1]:.0f}")
        verdict.require(late_bits >= 56, f"{late_bits:.0f} txlate{late} bits checked")
        verdict.require(late_errors == 0, f"{late_errors:.0f} txlate{late} bit errors")
        verdict.require(late_setup > 0 and late_hold > 0,
                        f"txlate{late} setup {late_setup:.1f} ps, hold {late_hold:.1f} ps")


def judge_rx_ctle(found, vdd, verdict):
    calibration = max(abs(get(found, f"{kind}_offset_mid_txd{bit}_mv"))
                      for kind in ("nominal", "tail", "input") for bit in (0, 1))
    peaking = [get(found, f"peak{code}_peaking_db") for code in range(4)]
    verdict.show("peak 2 DC/8 GHz", (get(found, "peak2_dc_gain"), get(found, "peak2_gain_8g")),
                 "{0[0]:.3f}/{0[1]:.3f}")
    verdict.show("out cm", get(found, "out_cm"), "{:.3f} V")
    verdict.show("mid against mission", calibration, "{:.2f} mV")
    verdict.show("power", get(found, "power_mw"), "{:.2f} mW")
    verdict.require(all(second > first for first, second in zip(peaking, peaking[1:])),
                    "peaking not monotonic in code")
    verdict.require(get(found, "peak2_gain_8g") > get(found, "peak2_dc_gain"), "no peaking")


def judge_ctle_local(found, vdd, verdict):
    change = get(found, "local_gain_change_pct")
    verdict.show("gain change", change, "{:+.2f} %")
    verdict.show("far swing", get(found, "far_swing_local0_mv"), "{:.1f} mV")
    verdict.show("echo", get(found, "echo_pp_mv"), "{:.1f} mV pp")
    verdict.require(get(found, "far_swing_local0_mv") > 0, "no far swing")
    verdict.row("ctle_local_gain", abs(change), f"{change:+.2f} %", high=1)


def judge_ctle_longrun(found, vdd, verdict):
    droop = get(found, "run_droop_pct")
    verdict.show("droop", droop, "{:+.3f} %")
    verdict.show("level", get(found, "run_start_mv"), "{:.1f} mV")
    verdict.require(get(found, "run_start_mv") != 0, "no far level")
    verdict.row("ctle_long_run_droop", abs(droop), f"{droop:+.3f} %", high=1)


def judge_rx_margin_dac(found, vdd, verdict):
    span = min(get(found, "dac_range_pos_mv"), get(found, "dac_range_neg_mv"))
    step = get(found, "dac_step_max_mv")
    monotonic = get(found, "dac_monotonic")
    verdict.show("range", span, "{:.1f} mV")
    verdict.show("largest step", step, "{:.2f} mV")
    verdict.show("monotonic", "yes" if monotonic == 1 else "no", "{}")
    verdict.show("cm change", get(found, "dac_cm_change_mv"), "{:.1f} mV")
    verdict.row("dac_range", span, f"{span:.1f} mV", low=75)
    verdict.row("dac_step", step, f"{step:.2f} mV", high=2)
    verdict.row("dac_monotonic", monotonic, "not monotonic", low=1)


def judge_rx_comparator(found, vdd, verdict):
    resolution = get(found, "resolution_mv")
    verdict.show("delay at 50/5 mV", (max(get(found, "delay_50mv_rise_ps"),
                                          get(found, "delay_50mv_fall_ps")),
                                      max(get(found, "delay_5mv_rise_ps"),
                                          get(found, "delay_5mv_fall_ps"))),
                 "{0[0]:.1f}/{0[1]:.1f} ps")
    verdict.show("resolves", resolution, "{:g} mV")
    verdict.show("power", get(found, "power_uw"), "{:.1f} uW")
    verdict.require(resolution <= 2, "does not resolve 2 mV")


def judge_rx_cmp_trim(found, vdd, verdict):
    thresholds = [get(found, name) for name in
                  ("threshold_code0_mv", "threshold_code16_mv", "threshold_code31_mv",
                   "offset_code32_mv", "threshold_code33_mv", "threshold_code63_mv")]
    steps = [second - first for first, second in zip(thresholds, thresholds[1:])]
    verdict.show("code 0/32/63", (thresholds[0], thresholds[3], thresholds[5]),
                 "{0[0]:+.1f}/{0[1]:+.1f}/{0[2]:+.1f} mV")
    verdict.show("carry steps", (steps[2], steps[3]), "{0[0]:.2f}/{0[1]:.2f} mV")
    verdict.require(all(step > 0 for step in steps) or all(step < 0 for step in steps),
                    "threshold not monotonic in trim code")
    verdict.require(max(abs(value) for value in thresholds) < 79,
                    "threshold beyond the 80 mV search")


def judge_rx_retimer(found, vdd, verdict):
    errors, bits = get(found, "bit_errors"), get(found, "bits_checked")
    verdict.show("errors", (errors, bits), "{0[0]:.0f} of {0[1]:.0f}")
    verdict.show("rxd delay", (get(found, "rxd_delay_min_ps"), get(found, "rxd_delay_max_ps")),
                 "{0[0]:.1f} to {0[1]:.1f} ps")
    verdict.show("rck2", get(found, "rck2_period_ps"), "{:.1f} ps")
    verdict.require(bits > 0, "no bits checked")
    verdict.require(errors == 0, f"{errors:.0f} bit errors")
    verdict.require(get(found, "late_changes") == 0,
                    f"{get(found, 'late_changes'):.0f} late rxd changes")
    verdict.require(near(get(found, "rck2_period_ps"), 500, 5), "rck2 period")


JUDGES = {
    "clock_front": judge_clock_front, "clk_divider": judge_clk_divider,
    "quadrature": judge_quadrature, "tx_driver": judge_tx_driver,
    "tx_replica": judge_tx_replica, "hybrid_tail": judge_hybrid_tail,
    "tx_clock_buffer": judge_tx_clock_buffer, "tx_serializer": judge_tx_serializer,
    "tx_serializer_late": judge_tx_serializer, "rx_ctle": judge_rx_ctle,
    "ctle_local": judge_ctle_local, "ctle_longrun": judge_ctle_longrun,
    "rx_margin_dac": judge_rx_margin_dac, "rx_comparator": judge_rx_comparator,
    "rx_cmp_trim": judge_rx_cmp_trim, "rx_retimer": judge_rx_retimer,
}


def judge(record):
    """Verdict on one run record from load()."""
    verdict = Verdict()
    if record["returncode"] != 0:
        reason = record["stderr"].strip().splitlines()
        reason = reason[-1].replace(f"{spice.ROOT}/", "")[:160] if reason else "no message"
        verdict.faults.append(f"run failed: {reason}")
        verdict.judged = False
        return verdict
    vdd = spice.corner(record["crossing"])["vdd"]
    try:
        JUDGES[record["deck"]](record["figures"], vdd, verdict)
    except MissingFigure as missing:
        verdict.faults.append(f"no figure {missing.args[0]}")
        verdict.judged = False
    return verdict


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary(blocks=None, corners=ORDER):
    """Markdown table of every run folder, and the count of unreadable runs."""
    lines = ["| Block | Testbench | Crossing | Key figures | Works | Row missed |",
             "|---|---|---|---|---|---|"]
    unreadable = 0
    for crossing, (block, deck, _, _) in jobs(blocks, corners):
        try:
            record = load(folder(deck, crossing) / "result.json")
        except ResultError as error:
            unreadable += 1
            lines.append(f"| {block} | {deck} | {crossing} | {error} | not run | |")
            continue
        verdict = judge(record)
        works = "yes" if not verdict.faults else "no: " + "; ".join(verdict.faults)
        missed = "; ".join(verdict.missed) or ("none" if verdict.judged else "not judged")
        lines.append(f"| {block} | {deck} | {crossing} | {', '.join(verdict.figures)} "
                     f"| {works} | {missed} |")
    return "\n".join(lines) + "\n", unreadable


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Block testbenches at the crossed corners.")
    parser.add_argument("--block", action="append", default=None,
                        help="block target of the Makefile (repeat for more)")
    parser.add_argument("--locked", action="store_true",
                        help="also run the locked corners, for comparison")
    parser.add_argument("--summary-only", action="store_true",
                        help="tabulate the run folders already in build/crossed")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    sets = [("Crossed corners", ORDER)]
    if args.locked:
        sets.append(("Locked corners, for comparison", LOCKED))
    if not args.summary_only:
        for _, corners in sets:
            run_all(args.block, corners, args.workers)

    text = ["Block testbenches at the crossed corners, from `make crossed` "
            "(gemtwin.crossed), schematic with nominal devices.", ""]
    unreadable = 0
    for title, corners in sets:
        table, missing = summary(args.block, corners)
        text += [f"## {title}", "", table]
        unreadable += missing
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "summary.md").write_text("\n".join(text))
    print("\n".join(text))
    if unreadable:
        print(f"crossed: {unreadable} runs have no readable result", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
