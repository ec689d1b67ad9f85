#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py : lane logic closed round the synthetic model
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gemtwin import codes, training                   # noqa: E402
from gemtwin.model import Receiver, synthetic         # noqa: E402

LANES = 16
LOST_AFTER = 30000           # configuration cycles, inside echo calibration, which runs from 23,000 to 44,400
SUPPLY_APART = 0.035         # V, 5% of 0.7 V
SUPPLY_OFFSET_PER_VOLT = 0.17
BEYOND_TRIM = 0.09           # V, beyond the +-64 mV trim range
ROT_TOLERANCE = 3            # codes, about 6 ps
ERROR_RATIO_LIMIT = 1e-9     # model estimate at the trained codes
FAR_STEPS = ("offset", "echo", "rot", "slip", "width")
LAUNCH_GOALS = 7             # codes that launch_top writes
LAUNCH_BY_PINS = {"".join(str(codes.launch_pins(code)[f"launch{bit}"]) for bit in (2, 1, 0)): code
                  for code in range(codes.LAUNCH_CODES)}
REPLICA_NAMES = [name for name, _ in codes.REPLICA_FIELDS]
SEED_LANES = 16
SEED_BITS = 64               # bits of each lane compared after reset
SEED_LAGS = 2                # UI either way at which no two lanes may match

# best replica codes of the search case: off the coarse grids (2, 6, 10 ..) and
# away from reset at the near end, no far-pad tap at the far end
OFF_GRID = {"step": 19, "fastgain": 5, "fasttime": 1, "slowgain": 3, "slowtime": 6, "tap": 3,
            "skewrise": 5, "skewfall": 2}
NO_TAP = {"step": 13, "fastgain": 12, "fasttime": 7, "slowgain": 0, "slowtime": 2, "tap": 0,
          "skewrise": 1, "skewfall": 7}

# TX width errors at the reset trims (boundaries 0 to 3, distortion) and
# detector offsets: off centre at both ends, and a distortion beyond the
# trim's reach for the failing case
NEAR_WIDTH = {"width_boundaries": (0.0, 2.1e-12, -3.2e-12, 1.3e-12), "width_distortion": 2.3e-12,
              "width_offset": 0.012}
FAR_WIDTH = {"width_boundaries": (0.4e-12, -1.7e-12, 2.6e-12, -2.2e-12),
             "width_distortion": -3.1e-12, "width_offset": -0.021}
BEYOND_DISTORTION = -9.5e-12
WIDTH_CODE_TOLERANCE = 1     # codes from the model's nearest, for noise at a near tie
WIDTH_SPREAD_LIMIT = 1.0e-12  # UI widths at the trained codes, one boundary step either way
DISTORTION_LIMIT = 0.5e-12
WIDTH_NAMES = ("txphase1", "txphase2", "txphase3", "txdist")

# Eye scan after the clean case's training: the lower edge of the
# synthetic eye a quarter UI either side of the trained rot code (open at
# the code itself), and the upper edge at the code, where the model's
# rates give tens to thousands of checker counts.
SCAN_SWEEPS = [training.Sweep(rot=(-8, 8, 8), dac=(-67, -63, 1), dwell=1024),
               training.Sweep(rot=(0, 0, 1), dac=(94, 98, 1), dwell=512)]
SCAN_COUNTED = 10            # points that must expect 20 to 3000 counts
SCAN_SIGMAS = 5              # binomial spread allowed on the wrong bits
SCAN_SLACK = 0.12            # checker counts fall below three a wrong bit near 1e-2


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def rot_distance(code, best):
    """Codes between a rot code and the nearest code that samples a far
    cursor peak: one UI is 32 codes, and bit slip takes up whole UIs."""
    distance = (code - best) % 32
    return min(distance, 32 - distance)


def offset_misses(receiver, codes, step, skip=()):
    """Comparators whose mission offset after training exceeds one trim step."""
    return [comparator for comparator in range(4) if comparator not in skip
            and abs(receiver.offset(comparator, codes)) > step]


def step_misses(outcome, expected):
    """Steps whose status differs from the expected one."""
    return [name for name, status in expected.items() if outcome["status"].get(name) != status]


def later_steps(step):
    """Steps that the sequencer runs after the given one."""
    return training.SEQUENCE[training.SEQUENCE.index(step) + 1:]


def trained_codes(outcome):
    return {name: outcome[name] for name in ["rot", "dac", "trim", *REPLICA_NAMES, "launch",
                                              "dcc", "peak", "cal"]}


def width_misses(end, receiver, outcome):
    """Width fields off the model's nearest codes, and the model's UI widths
    and distortion at the trained codes."""
    best = receiver.notes["width_best"]
    misses = [f"{end} {name} {outcome[name]} against {best[name]}" for name in WIDTH_NAMES
              if abs(outcome[name] - best[name]) > WIDTH_CODE_TOLERANCE]
    if outcome["txphase0"] != codes.WIDTH_RESET["txphase0"]:
        misses.append(f"{end} txphase0 moved to {outcome['txphase0']}")
    widths, distortion = synthetic.ui_widths(receiver.tables, outcome)
    if widths.max() - widths.min() > WIDTH_SPREAD_LIMIT:
        misses.append(f"{end} UI widths spread {(widths.max() - widths.min()) * 1e12:.2f} ps")
    if abs(distortion) > DISTORTION_LIMIT:
        misses.append(f"{end} distortion {distortion * 1e12:.2f} ps")
    if outcome["txwen"]:
        misses.append(f"{end} width detector left running")
    return misses


def replica_misses(end, receiver, outcome):
    """Replica fields that differ from the analytic receiver's best codes."""
    best = receiver.notes["best"]
    return [f"{end} {name} {outcome[name]} against {best[name]}" for name in REPLICA_NAMES
            if outcome[name] != best[name]]


def judge_trained(end, receiver, outcome, trim_step, replica=True):
    """Misses of one end trained on an analytic receiver with known best codes,
    the replica fields left to replica_misses unless replica is set."""
    best = receiver.notes["best"]
    misses = [f"{end} {name} status" for name in step_misses(outcome, dict.fromkeys(
        training.STEPS, "pass"))]
    if rot_distance(outcome["rot"], best["rot"]) > ROT_TOLERANCE:
        misses.append(f"{end} rot {outcome['rot']} against {best['rot']}")
    for name, tolerance in (("launch", 1), ("dcc", 1)):
        if abs(outcome[name] - best[name]) > tolerance:
            misses.append(f"{end} {name} {outcome[name]} against {best[name]}")
    if replica:
        misses += replica_misses(end, receiver, outcome)
    misses += width_misses(end, receiver, outcome)
    if outcome["dac"] != 0:
        misses.append(f"{end} dac left at {outcome['dac']}")
    for comparator in offset_misses(receiver, trained_codes(outcome), trim_step):
        misses.append(f"{end} comparator {comparator} offset after trim")
    worst = worst_error_ratio(receiver, trained_codes(outcome))
    if worst > ERROR_RATIO_LIMIT:
        misses.append(f"{end} error ratio {worst:.1e} at the trained codes")
    return misses


def scan_misses(receiver, outcome):
    """Engine counts held against three checker counts for each wrong bit
    that the model's rates give at the same codes."""
    if len(outcome.get("scan", [])) != len(SCAN_SWEEPS):
        return ["the scan gave no counts"]
    codes = trained_codes(outcome)
    misses, counted = [], 0
    for sweep, counts in zip(SCAN_SWEEPS, outcome["scan"]):
        bits = 32 * sweep.dwell
        for (rot, dac), count in sorted(counts.items()):
            point = dict(codes, rot=(codes["rot"] + rot) % 128, dac=dac)
            ratio = np.mean([receiver.error_ratio(comparator, point, crosstalk=True)
                             for comparator in range(4)])
            wrong = ratio * bits
            expected = 3 * wrong
            allowed = 3 * SCAN_SIGMAS * np.sqrt(wrong + 1) + SCAN_SLACK * expected
            if 20 <= expected <= 3000:
                counted += 1
            if abs(count - expected) > allowed:
                misses.append(f"scan rot {rot:+d} dac {dac}: {count} counts against "
                              f"{expected:.0f}")
    if counted < SCAN_COUNTED:
        misses.append(f"only {counted} scan points expect 20 to 3000 counts")
    return misses


def worst_error_ratio(receiver, codes):
    """Model's estimated error ratio at the codes, worst of the four comparators."""
    return max(receiver.error_ratio(comparator, codes) for comparator in range(4))


def count_unknown(lines):
    """Largest count of unknown outputs over the reset checkpoints, and the
    lanes whose clocks were seen."""
    counts, present = {}, None
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] in ("reset", "released", "clocked"):
            counts[words[0]] = int(words[1])
        elif len(words) == 3 and words[0] == "present":
            present = int(words[1])
    if set(counts) != {"reset", "released", "clocked"} or present is None:
        raise BenchError("the reset test printed no complete result")
    return max(counts.values()), present


def first_bits(lines):
    """First bits sent by each lane after reset, from reset_top's "first" lines,
    bit 0 first on the line."""
    sent = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "first":
            continue
        if len(words) != 3 or not words[1].isdigit() or len(words[2]) != SEED_BITS // 4:
            raise BenchError(f"unreadable first-bits line {line!r}")
        try:
            value = int(words[2], 16)
        except ValueError:
            raise BenchError(f"unreadable first-bits line {line!r}") from None
        lane = int(words[1])
        if lane in sent:
            raise BenchError(f"lane {lane} printed its first bits twice")
        sent[lane] = [(value >> bit) & 1 for bit in range(SEED_BITS)]
    if sorted(sent) != list(range(SEED_LANES)):
        raise BenchError(f"first bits of lanes {sorted(sent)}, not of all {SEED_LANES}")
    return sent


def seed_misses(sent):
    """Pairs of lanes that send the same bits, aligned or up to SEED_LAGS UI apart."""
    misses = []
    for first in sorted(sent):
        for second in sorted(sent):
            if second <= first:
                continue
            for lag in range(-SEED_LAGS, SEED_LAGS + 1):
                one = sent[first][max(lag, 0):SEED_BITS + min(lag, 0)]
                other = sent[second][max(-lag, 0):SEED_BITS + min(-lag, 0)]
                if one == other:
                    misses.append(f"lanes {first} and {second} send the same bits "
                                  f"{abs(lag)} UI apart")
    return misses


def launch_walk_misses(lines):
    """Misses of the launch pins printed by launch_top.

    Every move of the pins must change one pin and one code, towards the
    goal last written, and both the pins and the register must stand at
    the goal when it is read back.
    """
    misses, goals, reads = [], 0, 0
    pins = code = goal = None
    for line in lines:
        words = line.split()
        if not words or "$finish" in line:
            continue
        if words == ["absent"]:
            raise BenchError("launch_top never saw its forwarded clock")
        if words[0] == "pins" and len(words) == 2 and words[1] in LAUNCH_BY_PINS:
            new = LAUNCH_BY_PINS[words[1]]
            if pins is not None:
                moved = sum(before != after for before, after in zip(pins, words[1]))
                if moved != 1 or abs(new - code) != 1:
                    misses.append(f"launch {code} to {new} moves {moved} pins")
                elif goal is None or abs(new - goal) > abs(code - goal):
                    misses.append(f"launch {code} to {new} moves away from {goal}")
            pins, code = words[1], new
        elif words[0] == "goal" and len(words) == 2 and words[1].isdigit():
            goal, goals = int(words[1]), goals + 1
        elif words[0] == "read" and len(words) == 3 and all(word.isdigit() for word in words[1:]) \
                and int(words[1]) == goal:
            reads += 1
            if code != goal:
                misses.append(f"launch pins stopped at {code}, not {goal}")
            if int(words[2]) != goal:
                misses.append(f"launch register reads {words[2]}, not {goal}")
        else:
            raise BenchError(f"unreadable launch line {line!r}")
    if pins is None or goals != LAUNCH_GOALS or reads != LAUNCH_GOALS:
        raise BenchError(f"launch_top printed {goals} goals and {reads} reads, "
                         f"not {LAUNCH_GOALS} of each")
    return misses


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

class Cases:
    def __init__(self, folder):
        self.folder = folder
        self.build = folder / "sim"
        self.results = {}
        self.trace = None
        self.cycles = self.echo_cycles = None

    def train(self, name, near, far, **options):
        start = time.time()
        try:
            outcome = training.train(near, far, self.folder / name, build_dir=self.build,
                                     **options)
        except training.TrainingError as error:
            print(f"{name}: {error}", file=sys.stderr)
            return None
        print(f"{name}: trained in {time.time() - start:.0f} s, near {summary(outcome)}, "
              f"far {summary(outcome['far'])}, link {outcome['link']}", file=sys.stderr)
        return outcome

    def record(self, name, misses):
        self.results[name] = misses
        for miss in misses:
            print(f"{name}: miss: {miss}", file=sys.stderr)

    # training to the model's best codes
    def clean(self):
        near, far = Receiver.synthetic(), Receiver.synthetic()
        outcome = self.train("clean", near, far, scan=SCAN_SWEEPS)
        if outcome is None:
            self.record("eye_scan", ["training did not end"])
            return self.record("clean", ["training did not end"])
        self.record("eye_scan", scan_misses(near, outcome))
        step = float(near.tables["trim_offsets"][0, 1] - near.tables["trim_offsets"][0, 0])
        misses = judge_trained("near", near, outcome, step)
        misses += judge_trained("far", far, outcome["far"], step)
        if not outcome["link"]["far_pass"]:
            misses.append("far training not reported done")
        self.trace = outcome["trace"]
        self.cycles = outcome["cycles"]
        self.echo_cycles = echo_cycles(outcome["trace"])
        self.record("clean", misses)

    # The two dies 5% apart, so offset calibration at mid must take the DC
    # offset out. The same run holds the replica search's cases (the near
    # end's best replica codes lie off the coarse grids and the far end's
    # best has no far-pad tap) and the TX width case, with boundaries,
    # distortion and detector offset off centre at both ends.
    def supplies(self):
        near = Receiver.synthetic(supply_difference=SUPPLY_APART,
                                  supply_offset_per_volt=SUPPLY_OFFSET_PER_VOLT,
                                  best_replica=OFF_GRID, **NEAR_WIDTH)
        far = Receiver.synthetic(supply_difference=-SUPPLY_APART,
                                 supply_offset_per_volt=SUPPLY_OFFSET_PER_VOLT,
                                 best_replica=NO_TAP, **FAR_WIDTH)
        outcome = self.train("supplies", near, far)
        if outcome is None:
            for name in ("supplies", "off_grid", "no_tap", "tx_width"):
                self.record(name, ["training did not end"])
            return
        step = float(near.tables["trim_offsets"][0, 1] - near.tables["trim_offsets"][0, 0])
        misses = judge_trained("near", near, outcome, step, replica=False)
        misses += judge_trained("far", far, outcome["far"], step, replica=False)
        self.record("supplies", misses)
        self.record("off_grid", replica_misses("near", near, outcome))
        self.record("no_tap", replica_misses("far", far, outcome["far"]))
        self.record("tx_width", width_misses("near", near, outcome)
                    + width_misses("far", far, outcome["far"]))

    # One comparator's offset beyond the trim range, and a TX distortion
    # beyond the distortion trim's reach. Each step must report its failure.
    def beyond_trim(self):
        offsets = (0.010, -0.006, BEYOND_TRIM, -0.014)
        near = Receiver.synthetic(comparator_offsets=offsets, width_distortion=BEYOND_DISTORTION)
        outcome = self.train("beyond_trim", near, Receiver.synthetic(), far_training=False)
        if outcome is None:
            for name in ("beyond_trim", "width_beyond_trim"):
                self.record(name, ["training did not end"])
            return
        step = float(near.tables["trim_offsets"][0, 1] - near.tables["trim_offsets"][0, 0])
        width = [f"near {name} status" for name in step_misses(outcome, {"width": "fail"})]
        if outcome["txdist"] != (1 << dict(codes.WIDTH_FIELDS)["txdist"]) - 1:
            width.append(f"txdist {outcome['txdist']}, not the end nearest the need")
        self.record("width_beyond_trim", width)
        misses = [f"near {name} status" for name in step_misses(outcome, {"offset": "fail"})]
        if outcome["no_crossing"] != [2]:
            misses.append(f"comparators flagged {outcome['no_crossing']}, not [2]")
        misses += [f"comparator {comparator} offset after trim" for comparator in
                   offset_misses(near, trained_codes(outcome), step, skip=(2,))]
        if not outcome["link"]["finished"]:
            misses.append("sequencer did not finish")
        self.record("beyond_trim", misses)

    # this end's forwarded clock never runs
    def clock_absent(self):
        outcome = self.train("clock_absent", Receiver.synthetic(), Receiver.synthetic(),
                             clock="absent")
        if outcome is None:
            return self.record("clock_absent", ["training did not end"])
        misses = [f"near {name} status" for name in step_misses(outcome, {"clock": "timeout"})]
        misses += [f"near {name} passed without a clock" for name in training.STEPS
                   if outcome["status"][name] == "pass"]
        if outcome["link"]["far_pass"]:
            misses.append("far end trained without this end's transmitter")
        self.record("clock_absent", misses)

    # this end's forwarded clock stops during echo calibration
    def clock_lost(self):
        outcome = self.train("clock_lost", Receiver.synthetic(), Receiver.synthetic(),
                             clock="lost", lost_after=LOST_AFTER)
        if outcome is None:
            return self.record("clock_lost", ["training did not end"])
        misses = [f"near {name} status" for name in step_misses(
            outcome, {"clock": "pass", "echo": "timeout"})]
        misses += [f"near {name} passed after the clock was lost" for name in later_steps("echo")
                   if outcome["status"][name] == "pass"]
        self.record("clock_lost", misses)

    # a far end that never acknowledges
    def far_silent(self):
        outcome = self.train("far_silent", Receiver.synthetic(), Receiver.synthetic(),
                             far_silent=True)
        if outcome is None:
            return self.record("far_silent", ["training did not end"])
        misses = [f"near {name} status" for name in step_misses(
            outcome, {"clock": "pass", "duty": "pass", **dict.fromkeys(FAR_STEPS, "timeout")})]
        if not outcome["link"]["far_absent"] or outcome["link"]["far_pass"]:
            misses.append("far end not reported absent")
        self.record("far_silent", misses)

    # unknown outputs of the whole 16-lane top after reset
    def reset(self):
        folder = self.folder / "reset"
        folder.mkdir(parents=True, exist_ok=True)
        binary = folder / "reset.vvp"
        compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_top",
                                      *map(str, training.RTL_SOURCES),
                                      str(ROOT / "benches" / "rtl" / "reset_top.sv")],
                                     capture_output=True, text=True)
        if compile_run.returncode:
            raise BenchError(f"reset test does not compile: {compile_run.stderr[-400:]}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        (folder / "reset.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            raise BenchError("reset test did not run")
        lines = run.stdout.splitlines()
        unknown, present = count_unknown(lines)
        misses = [f"{unknown} outputs unknown after reset"] if unknown else []
        if present != LANES:
            misses.append(f"only {present} lanes left reset with their clocks running")
        self.record("reset", misses)
        self.record("seeds", seed_misses(first_bits(lines)))
        return unknown

    # launch jumps written over the bus reach the pins one Gray step at a time
    def launch_walk(self):
        folder = self.folder / "launch"
        folder.mkdir(parents=True, exist_ok=True)
        binary = folder / "launch.vvp"
        compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "launch_top",
                                      *map(str, training.RTL_SOURCES),
                                      str(ROOT / "benches" / "rtl" / "launch_top.sv")],
                                     capture_output=True, text=True)
        if compile_run.returncode:
            raise BenchError(f"launch test does not compile: {compile_run.stderr[-400:]}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        (folder / "launch.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            raise BenchError("launch test did not run")
        self.record("launch_walk", launch_walk_misses(run.stdout.splitlines()))


def echo_cycles(trace, end="near"):
    """Configuration cycles from the first to the last echo measurement of one end."""
    cycles = [entry["cycle"] for entry in trace if entry["end"] == end and entry["step"] == "echo"]
    if not cycles:
        raise BenchError(f"the {end} end made no echo measurement")
    return cycles[-1] - cycles[0]


def summary(outcome):
    status = ",".join(f"{name}:{value}" for name, value in outcome["status"].items())
    replica = " ".join(f"{name} {outcome[name]}" for name in REPLICA_NAMES)
    return (f"rot {outcome['rot']} launch {outcome['launch']} {replica} dcc {outcome['dcc']} "
            f"trim {outcome['trim']} [{status}]")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trace", type=Path, help="also write the clean-channel trace plot here")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = Cases(folder)
    try:
        unknown = cases.reset()
        for case in (cases.launch_walk, cases.clean, cases.supplies, cases.beyond_trim,
                     cases.clock_absent, cases.clock_lost, cases.far_silent):
            case()
        if cases.trace is not None:
            measured = sum(1 for entry in cases.trace if entry["end"] == "near")
            title = (f"Logic bench, clean case, synthetic receiver in Icarus\nnear end, {measured} "
                     f"measurements of 16 or 32 words, both ends trained in {cases.cycles:,} "
                     f"configuration cycles")
            training.plot_trace(cases.trace, folder / "training_trace.png", title=title)
            if args.trace:
                training.plot_trace(cases.trace, args.trace, title=title)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    failures = sum(1 for misses in cases.results.values() if misses)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {len(cases.results)}")
    print(f"unknown_outputs = {unknown}")
    if cases.cycles is not None:
        print(f"training_cycles = {cases.cycles}")
        print(f"echo_cycles = {cases.echo_cycles}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime + time.process_time():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
