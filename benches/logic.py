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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gemtwin import codes, training                   # noqa: E402
from gemtwin.model import Receiver                    # noqa: E402

LANES = 16
LOST_AFTER = 3000            # configuration cycles, inside echo calibration
SUPPLY_APART = 0.035         # V, 5% of 0.7 V
SUPPLY_OFFSET_PER_VOLT = 0.17
BEYOND_TRIM = 0.09           # V, beyond the +-64 mV trim range
ROT_TOLERANCE = 3            # codes, about 6 ps
ERROR_RATIO_LIMIT = 1e-9     # model estimate at the trained codes
FAR_STEPS = ("offset", "echo", "rot", "slip")
LAUNCH_GOALS = 7             # codes that launch_top writes
LAUNCH_BY_PINS = {"".join(str(codes.launch_pins(code)[f"launch{bit}"]) for bit in (2, 1, 0)): code
                  for code in range(codes.LAUNCH_CODES)}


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
    return {name: outcome[name] for name in ("rot", "dac", "trim", "step", "tail", "launch",
                                              "dcc", "peak", "cal")}


def judge_trained(end, receiver, outcome, trim_step):
    """Misses of one end trained on an analytic receiver with known best codes."""
    best = receiver.notes["best"]
    misses = [f"{end} {name} status" for name in step_misses(outcome, dict.fromkeys(
        training.STEPS, "pass"))]
    if rot_distance(outcome["rot"], best["rot"]) > ROT_TOLERANCE:
        misses.append(f"{end} rot {outcome['rot']} against {best['rot']}")
    for name, tolerance in (("launch", 1), ("step", 2), ("tail", 2), ("dcc", 1)):
        if abs(outcome[name] - best[name]) > tolerance:
            misses.append(f"{end} {name} {outcome[name]} against {best[name]}")
    if outcome["dac"] != 0:
        misses.append(f"{end} dac left at {outcome['dac']}")
    for comparator in offset_misses(receiver, trained_codes(outcome), trim_step):
        misses.append(f"{end} comparator {comparator} offset after trim")
    worst = worst_error_ratio(receiver, trained_codes(outcome))
    if worst > ERROR_RATIO_LIMIT:
        misses.append(f"{end} error ratio {worst:.1e} at the trained codes")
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
        outcome = self.train("clean", near, far)
        if outcome is None:
            return self.record("clean", ["training did not end"])
        step = float(near.tables["trim_offsets"][0, 1] - near.tables["trim_offsets"][0, 0])
        misses = judge_trained("near", near, outcome, step)
        misses += judge_trained("far", far, outcome["far"], step)
        if not outcome["link"]["far_pass"]:
            misses.append("far training not reported done")
        self.trace = outcome["trace"]
        self.record("clean", misses)

    # the two dies 5% apart: offset calibration at mid takes the DC offset out
    def supplies(self):
        near = Receiver.synthetic(supply_difference=SUPPLY_APART,
                                  supply_offset_per_volt=SUPPLY_OFFSET_PER_VOLT)
        far = Receiver.synthetic(supply_difference=-SUPPLY_APART,
                                 supply_offset_per_volt=SUPPLY_OFFSET_PER_VOLT)
        outcome = self.train("supplies", near, far)
        if outcome is None:
            return self.record("supplies", ["training did not end"])
        step = float(near.tables["trim_offsets"][0, 1] - near.tables["trim_offsets"][0, 0])
        misses = judge_trained("near", near, outcome, step)
        misses += judge_trained("far", far, outcome["far"], step)
        self.record("supplies", misses)

    # one comparator's offset beyond the trim range
    def beyond_trim(self):
        offsets = (0.010, -0.006, BEYOND_TRIM, -0.014)
        near = Receiver.synthetic(comparator_offsets=offsets)
        outcome = self.train("beyond_trim", near, Receiver.synthetic(), far_training=False)
        if outcome is None:
            return self.record("beyond_trim", ["training did not end"])
        step = float(near.tables["trim_offsets"][0, 1] - near.tables["trim_offsets"][0, 0])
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
        unknown, present = count_unknown(run.stdout.splitlines())
        misses = [f"{unknown} outputs unknown after reset"] if unknown else []
        if present != LANES:
            misses.append(f"only {present} lanes left reset with their clocks running")
        self.record("reset", misses)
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


def summary(outcome):
    status = ",".join(f"{name}:{value}" for name, value in outcome["status"].items())
    return (f"rot {outcome['rot']} launch {outcome['launch']} step {outcome['step']} "
            f"tail {outcome['tail']} dcc {outcome['dcc']} trim {outcome['trim']} [{status}]")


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
            training.plot_trace(cases.trace, folder / "training_trace.png")
            if args.trace:
                training.plot_trace(cases.trace, args.trace)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    failures = sum(1 for misses in cases.results.values() if misses)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {len(cases.results)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime + time.process_time():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
