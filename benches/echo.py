#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# echo.py : residual echo at the sampling instants, far end at mid
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import lane  # noqa: E402
from gemtwin import codes as registers  # noqa: E402
from gemtwin import prbs, spice, timing, waveform  # noqa: E402
from gemtwin.model import decks as model_decks  # noqa: E402

UI = lane.UI
PERIOD = 4 * UI
WINDOW = 160             # UI of counting, 40 decisions of each comparator
LEAST_BITS = 160
STOP = lane.SETTLE + (WINDOW + 2) * UI
IDLE = (lane.DATA_START - 0.3e-9, lane.DATA_START)
CLOCK_BEGIN = 0.3e-9     # first bench rck edge, once the supply is up
CLOCK_SOURCE = "100"     # ohm behind every bench rck source
FLOP_INPUT = "0.6f"      # the retimer's entry flop on each comparator output
ROTATOR_INPUT = "2f"     # the rotator's input taps on d8p and d8n, as the model's launch runs

# Lane instances of the receive clock chain and the retimer. They are left
# out, and bench clocks drive rck_0..270 at the model's sampling instants.
RECEIVE_CLOCK = ("xrotator", "xrxdivider", "xretimer")
OUTPUTS = ["v(pad)", "v(ref)", "v(outp)", "v(outn)", "v(ck2)",
           "v(rck_0)", "v(rck_90)", "v(rck_180)", "v(rck_270)"]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def comparator_inputs(path):
    """Time and outp - outn from a wrdata table."""
    try:
        table = waveform.read_table(path, ["v(outp)", "v(outn)"])
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return table["time"], table["v(outp)"] - table["v(outn)"]


def window_instants(predicted, reference, start, stop, period=PERIOD):
    """Instants of each comparator inside start..stop, given one instant of
    each (s, from the far clock launch at `reference`) and the period."""
    predicted = np.asarray(predicted, dtype=float)
    if predicted.shape != (4,) or not np.all(np.isfinite(predicted)):
        raise BenchError(f"four finite sampling instants are needed, not {predicted}")
    found = []
    for instant in predicted:
        first = reference + instant
        low = int(np.ceil((start - first) / period))
        high = int(np.ceil((stop - first) / period))
        found.append(first + period * np.arange(low, high))
    return found


def pick(time, signal, instants):
    """Signal at each instant, linear between time points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 2 or signal.shape != time.shape:
        raise BenchError("the signal does not match its time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise BenchError("the signal holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise BenchError("the time axis runs backwards")
    try:
        return waveform.sample(time, signal, instants)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


def worst(samples):
    """Largest absolute value over the comparators' samples, as (value with
    its sign, comparator, index of the sample)."""
    if len(samples) != 4:
        raise BenchError(f"samples of four comparators are needed, not {len(samples)}")
    best = None
    for comparator, values in enumerate(samples):
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            raise BenchError(f"comparator {comparator} has no sample in the window")
        if not np.all(np.isfinite(values)):
            raise BenchError(f"comparator {comparator} has samples that are not finite")
        index = int(np.argmax(np.abs(values)))
        if best is None or abs(values[index]) > abs(best[0]):
            best = (float(values[index]), comparator, index)
    return best


def residue(time, signal, predicted, reference, start, stop):
    """Residue figures of a run: the worst absolute sample, its sign and
    comparator, and the samples counted."""
    instants = window_instants(predicted, reference, start, stop)
    samples = [pick(time, signal, moments) for moments in instants]
    value, comparator, _ = worst(samples)
    every = np.concatenate(samples)
    return {"residue_mv": abs(value) * 1e3, "residue_signed_mv": value * 1e3,
            "residue_comparator": comparator, "residue_mean_mv": float(np.mean(every)) * 1e3,
            "residue_rms_mv": float(np.std(every)) * 1e3,
            "residue_ptp_mv": float(np.ptp(every)) * 1e3, "bits": int(every.size)}


def edge_clearance(edges, predicted, reference, period=UI):
    """Smallest distance (UI) of any sampling instant from the local pad
    edges, both taken modulo one UI."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4:
        raise BenchError("too few local pad edges for their phase")
    rising = timing.phase(edges, period)
    gaps = [timing.distance((reference + instant) % period, rising, period)
            for instant in predicted]
    return min(gaps) / period


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def echo_lines(path=None):
    """Lines of gemtwin_lane without the receive clock chain and the
    retimer, with the pad and wire loads of the nets that are left."""
    path = lane.LANE_NETLIST if path is None else path
    body, inside = [], False
    for line in lane._joined(path):
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1].lower() == "gemtwin_lane"
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            body.append(fields)
    instances = [fields for fields in body if fields[0][0].lower() == "x"]
    names = {fields[0].lower() for fields in instances}
    missing = [name for name in RECEIVE_CLOCK + ("xctle", "xreplica", "xdriver") if name not in names]
    if missing:
        raise BenchError(f"{path} has no instance {', '.join(missing)}")
    kept = [fields for fields in instances if fields[0].lower() not in RECEIVE_CLOCK]
    nets = {net.lower() for fields in kept for net in fields[1:-1]}
    loads = [fields for fields in body if fields[0][0].lower() == "c" and fields[1].lower() in nets]
    return [" ".join(fields) + "\n" for fields in kept + loads], nets


def sampling_clocks(predicted, aperture, rise, reference, stop, vdd):
    """Bench rck sources whose vdd/2 crossings fall one aperture before the
    sampling instants, with the rck rise time of the model's runs."""
    lines = []
    for index, instant in enumerate(predicted):
        crossing = reference + instant - aperture
        first = crossing - rise / 2
        first -= PERIOD * np.floor((first - CLOCK_BEGIN) / PERIOD)
        times, levels = model_decks.square(PERIOD, first, stop, vdd, edge=rise)
        node = f"rck_{90 * index}"
        lines.append(lane.pwl(f"rck{index}", f"{node}_src", times, levels))
        lines.append(f"rrck{index} {node}_src {node} {CLOCK_SOURCE}\n")
    return "".join(lines)


def word_sources(near_words, word_change, stop, vdd):
    """The 32:8 stand-in of the lane bench: kit flip-flops on ck2, QN out."""
    lines = []
    for bit in range(8):
        times, levels, level = [0.0], [vdd], vdd
        for index, word in enumerate(near_words):
            edge = word_change + index * lane.WORD
            if edge + lane.EDGE >= stop:
                break
            target = 0.0 if word[bit] else vdd
            if target != level:
                times += [edge, edge + lane.EDGE]
                levels += [level, target]
                level = target
        times.append(stop)
        levels.append(level)
        lines.append(lane.pwl(f"dsrc{bit}", f"dn{bit}", times, levels))
        lines.append(f"xlaunch{bit} 0 vdd_bench ck2 dn{bit} d{bit} {lane.LAUNCH_CELL}\n")
    return "".join(lines)


def build_deck(setup, pins, clocks, near_words, word_change, stop=STOP, step=lane.MAX_STEP,
               path=None):
    vdd = setup["vdd"]
    body, nets = echo_lines(path)
    driven = {"pad", "ckp", "ckn", "ck2", "mid", "vdd", "vss", "duty"} | \
             {f"d{bit}" for bit in range(8)}
    ports = set(lane.lane_ports(path))
    undriven = sorted(net for net in nets & ports if net not in driven and net not in pins)
    if undriven:
        raise BenchError(f"no source for lane pins {', '.join(undriven)}")
    lines = ["* gemtwin echo testbench\n",
             f".include {setup['header']}\n",
             f".include {setup['netlist']}\n",
             f".include {setup['bench_cells']}\n",
             f".include {spice.ROOT / 'spice' / 'channel.sp'}\n",
             lane.supply("lane", "vdd"), lane.supply("bench", "vdd_bench"),
             "vground vss 0 0\n"]
    lines += body

    # far end and neighbours idle at mid behind 50 ohm
    lines.append("xchannel pad far an af bn bf channel\n")
    for node in ("far", "an", "af", "bn", "bf"):
        lines.append(f"v{node} {node}_src 0 {{vdd/2}}\nr{node} {node}_src {node} 50\n"
                     f"c{node} {node} 0 {{150f*cap_scale}}\n")
    lines += lane.forwarded_clock(stop, vdd)
    lines.append(word_sources(near_words, word_change, stop, vdd))
    lines.append(clocks)
    for index in range(4):
        lines.append(f"cretimer{index} q{index} 0 {{{FLOP_INPUT}*cap_scale}}\n")
    lines.append(f"crotatorp d8p 0 {{{ROTATOR_INPUT}*cap_scale}}\n"
                 f"crotatorn d8n 0 {{{ROTATOR_INPUT}*cap_scale}}\n")

    # mid-level start, then this end's data
    lines.append(lane.pwl("mid", "mid", [0, lane.DATA_START, lane.DATA_START + lane.EDGE, stop],
                          [vdd, vdd, 0, 0]))
    lines.append(lane.pin_sources({pin: level for pin, level in pins.items() if pin in nets}, vdd))

    lines.append(f".save {' '.join(OUTPUTS)}\n")
    lines += spice.transient_control(lane.SOLVER, stop, step, "waves.txt", OUTPUTS, "echo_deck_done",
                                     uic=True)
    return "".join(lines)


def run_deck(decks, folder):
    """The deck at the lane's step and its retry steps."""
    return lane.run_deck(decks, folder, "echo_deck_done", OUTPUTS)


# ----------------------------------------------------------------------------
# Echo run
# ----------------------------------------------------------------------------

def run_echo(setup, receiver, codes):
    vdd = setup["vdd"]
    pins = registers.lane_pins(codes)
    predicted = receiver.sampling_instants(codes)
    aperture = receiver.notes["aperture_ps"] * 1e-12
    rise = receiver.notes["rck_rise_ps"] * 1e-12
    reference = lane.clock_launch()

    before = lane.cpu_seconds()
    word_change = (lane.ck2_phase(setup, pins) + lane.CLOCK / 2) % lane.CLOCK + lane.CLOCK
    front_seconds = lane.cpu_seconds() - before
    near_words = prbs.generate(8 * int(STOP / lane.WORD + 4), seed=lane.PAD_SEEDS["near"]).reshape(-1, 8)
    clocks = sampling_clocks(predicted, aperture, rise, reference, STOP, vdd)
    table, seconds, attempts = run_deck(
        lambda step: build_deck(setup, pins, clocks, near_words, word_change, step=step),
        Path(setup["dir"]) / "echo")
    found = figures(table, Path(setup["dir"]) / "echo" / "waves.txt", predicted, aperture,
                    word_change, vdd)
    found.update({"front_cpu_s": front_seconds, "deck_cpu_s": seconds, "deck_attempts": attempts})
    return found


def figures(table, path, predicted, aperture, word_change, vdd):
    """Residue and the checks of one echo run."""
    reference = lane.clock_launch()
    time, signal = comparator_inputs(path)
    start, stop = lane.SETTLE, lane.SETTLE + WINDOW * UI

    # the words must change away from the ck2 edges that take them
    ck2_edges = timing.crossings(time, table["v(ck2)"], vdd / 2, True, lane.DATA_START, STOP)
    if ck2_edges.size < 4:
        raise BenchError("ck2 is not running in the echo deck")
    margin = min(timing.distance(edge % lane.CLOCK, word_change % lane.CLOCK, lane.CLOCK)
                 for edge in ck2_edges)
    if margin < lane.WORD_MARGIN:
        raise BenchError(f"ck2 rises {margin * 1e12:.1f} ps from a word change")

    # this end's data must run through the window
    edges = np.concatenate([timing.crossings(time, table["v(pad)"], vdd / 2, rising, start, stop)
                            for rising in (True, False)])
    if edges.size < WINDOW // 4:
        raise BenchError(f"only {edges.size} local pad edges in {WINDOW} UI: this end is not sending")

    # the bench rck edges against the instants asked of them
    instants = window_instants(predicted, reference, start, stop)
    placement = 0.0
    for index, moments in enumerate(instants):
        crossings = timing.crossings(time, table[f"v(rck_{90 * index})"], vdd / 2, True,
                                     start - PERIOD, stop)
        if crossings.size == 0:
            raise BenchError(f"rck_{90 * index} does not run in the window")
        for moment in moments:
            placement = max(placement, float(np.abs(crossings + aperture - moment).min()))

    found = residue(time, signal, predicted, reference, start, stop)
    if found["bits"] < LEAST_BITS:
        raise BenchError(f"only {found['bits']} local bits counted, fewer than {LEAST_BITS}")
    idle = waveform.mean_between(time, signal, *IDLE)
    found.update({"idle_offset_mv": idle * 1e3,
                  "edge_clearance_ui": edge_clearance(edges, predicted, reference),
                  "rck_placement_ps": placement * 1e12, "word_margin_ps": margin * 1e12})
    for index, instant in enumerate(predicted):
        found[f"instant{index}_ps"] = (instant % PERIOD) * 1e12
    return found


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Gemtwin echo testbench, far end at mid.")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    os.environ.setdefault("SIGNOFF_DIR", str(spice.ROOT / "build" / "echo" / corner))
    try:
        from gemtwin import model, training
        setup = lane.setup_paths(argparse.Namespace(corner=corner, behavioural=False))
        start = lane.cpu_seconds()
        receiver = model.build(setup)
        built = lane.cpu_seconds()
        receiver.save(Path(setup["dir"]) / "receiver.npz")
        trained = training.train(receiver, receiver, Path(setup["dir"]) / "training")
        trained_at = lane.cpu_seconds()
        codes = dict(trained, dac=0)
        result = run_echo(setup, receiver, codes)
    except (RuntimeError, ValueError, KeyError, ImportError, OSError) as error:
        print(f"echo bench failed: {error}", file=sys.stderr)
        return 1

    usage = lane.cpu_seconds()
    print(f"sampling instants from the model's rotator table at rot {codes['rot']}, "
          "far clock launch reference, bench rck sources; receive clock chain not simulated")
    for key in ("rot", "launch", "step", "tail", "dcc", "peak", "dac"):
        print(f"{key} = {codes[key]}")
    for index, value in enumerate(codes["trim"]):
        print(f"trim{index} = {value}")
    steps = trained.get("status", {})
    print(f"training_steps_failed = {sum(1 for state in steps.values() if state != 'pass')}")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print(f"model_cpu_s = {built - start:.6g}")
    print(f"training_cpu_s = {trained_at - built:.6g}")
    print(f"bench_cpu_s = {usage:.6g}")
    print(f"beyond_block_runs_cpu_s = {usage - (built - start):.6g}")
    record = {key: value for key, value in codes.items() if key != "trace"}
    (Path(setup["dir"]) / "echo.json").write_text(json.dumps({"codes": record, **result},
                                                             indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
