# ----------------------------------------------------------------------------
# training.py : lane logic trained on two model receivers
# ----------------------------------------------------------------------------
import importlib
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge

from gemtwin import codes
from gemtwin.model import synthetic

ROOT = Path(__file__).resolve().parent.parent
RTL = ["sync_bit.sv", "crossing.sv", "prbs_word.sv", "decoders.sv", "clock_detector.sv",
       "lane_tx.sv", "lane_rx.sv", "lane_codes.sv", "lane.sv", "engine.sv", "gemtwin_logic.sv"]
RTL_SOURCES = [ROOT / "rtl" / name for name in RTL]
BENCH_SOURCES = [ROOT / "benches" / "rtl" / "front_end.sv",
                 ROOT / "benches" / "rtl" / "training_top.sv"]
WIDTH_SOURCES = [ROOT / "benches" / "rtl" / "width_top.sv"]
WIDTH_CYCLE_LIMIT = 2_000_000  # configuration cycles of a width run

CYCLE_LIMIT = 400_000          # configuration cycles of the leader
SCALE = 1 << 31                # threshold of a certain one or error
STEPS = ["clock", "duty", "offset", "echo", "rot", "slip", "width"]     # status bit order
STEP_BY_INDEX = dict(enumerate(STEPS))
# order of running; width runs again after echo, at echo's launch code
SEQUENCE = ["clock", "duty", "offset", "rot", "width", "echo", "slip"]


class TrainingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Register fields
# ----------------------------------------------------------------------------

LANE_WORDS = 8                 # register words of lane 0, from 0x80
GLOBAL_WORDS = (1, 9)          # status and the width detector's word
# register word and lowest bit of each width field
WIDTH_BITS = {"txphase0": (0x87, 0), "txphase1": (0x87, 5), "txphase2": (0x87, 10),
              "txphase3": (0x87, 15), "txdist": (0x87, 20), "txwen": (0x87, 28),
              "txref": (9, 16)}
WIDTH_NAMES = [name for name, _ in codes.WIDTH_FIELDS]
if sorted(WIDTH_BITS) != sorted(WIDTH_NAMES):
    raise TrainingError("the register map's width fields differ from codes.WIDTH_FIELDS")

# register word and lowest bit of each replica field
REPLICA_BITS = {"step": (0x81, 24), "fastgain": (0x86, 0), "fasttime": (0x86, 4),
                "slowgain": (0x86, 8), "slowtime": (0x86, 12), "tap": (0x86, 16),
                "skewrise": (0x86, 20), "skewfall": (0x86, 24)}
REPLICA_NAMES = [name for name, _ in codes.REPLICA_FIELDS]
if sorted(REPLICA_BITS) != sorted(REPLICA_NAMES):
    raise TrainingError("the register map's replica fields differ from codes.REPLICA_FIELDS")


def field(value, low, width):
    return (value >> low) & ((1 << width) - 1)


def decode_end(registers):
    """Trained codes and step status of one end from its register words."""
    trims, codes1, codes2 = registers[0x80], registers[0x81], registers[0x82]
    status, result, echo = registers[0x83], registers[0x84], registers[0x85]
    steps = {}
    for index, name in STEP_BY_INDEX.items():
        if field(status, 16 + index, 1):
            steps[name] = "timeout"
        elif field(status, index, 1):
            steps[name] = "pass"
        elif field(status, 8 + index, 1):
            steps[name] = "fail"
        else:
            steps[name] = "not run"
    flat = field(status, 24, 4)
    width = {name: field(registers[WIDTH_BITS[name][0]], WIDTH_BITS[name][1], size)
             for name, size in codes.WIDTH_FIELDS}
    replica = {name: field(registers[REPLICA_BITS[name][0]], REPLICA_BITS[name][1], width)
               for name, width in codes.REPLICA_FIELDS}
    return {
        "trim": [field(trims, 6 * comparator, 6) for comparator in range(4)],
        "rot": field(codes1, 0, 7),
        "launch": field(codes1, 8, 3),
        "dcc": field(codes1, 12, 4),
        "peak": field(codes1, 16, 2),
        **replica,
        **width,
        "dac": codes.dac_code(field(codes2, 0, 8)),
        "cal": field(codes2, 16, 1),
        "mid": field(codes2, 17, 1),
        "status": steps,
        "no_crossing": [comparator for comparator in range(4) if flat >> comparator & 1],
        "slip": field(result, 16, 5),
        "rot_window": field(result, 24, 6),
        "echo_spread": field(echo, 0, 8),
    }


def decode_global(word):
    return {"running": field(word, 0, 1), "finished": field(word, 1, 1),
            "far_pass": field(word, 3, 1), "far_timeout": field(word, 4, 1),
            "far_absent": field(word, 5, 1)}


def read_results(path):
    """Register words and run figures written by the testbench."""
    lines = Path(path).read_text().split("\n")
    figures, registers = {}, {"near": {}, "far": {}}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] in ("overrun", "cycles") and len(words) == 2:
            figures[words[0]] = int(words[1])
        elif words[0] in registers and len(words) == 3:
            registers[words[0]][int(words[1])] = int(words[2])
        else:
            raise TrainingError(f"unreadable result line {line!r}")
    needed = set(GLOBAL_WORDS) | set(range(0x80, 0x80 + LANE_WORDS))
    if set(figures) != {"overrun", "cycles"} or any(set(words) != needed
                                                    for words in registers.values()):
        raise TrainingError(f"incomplete results in {path}")
    return figures, registers


# step is the training step, tx_step the replica's step field
TRACE_FIELDS = ["cycle", "step", "rot", "launch", "tx_step", "fastgain", "fasttime", "slowgain",
                "slowtime", "tap", "skewrise", "skewfall", "dac", "dcc", "trim", "count", "failed",
                "mid", "txphase", "txdist", "txref"]


def read_trace(path):
    """Measurements in order: end, configuration cycle, step and codes, count."""
    trace = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] not in ("near", "far") or len(words) != len(TRACE_FIELDS) + 1:
            raise TrainingError(f"unreadable trace line {line!r}")
        entry = {"end": words[0]}
        entry.update({name: int(value) for name, value in zip(TRACE_FIELDS, words[1:])})
        entry["step"] = STEP_BY_INDEX.get(entry["step"], str(entry["step"]))
        entry["trim"] = [field(entry["trim"], 6 * comparator, 6) for comparator in range(4)]
        entry["txphase"] = [field(entry["txphase"], 5 * index, 5) for index in range(4)]
        trace.append(entry)
    return trace


# ----------------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------------

def model_peak(receiver):
    """CTLE peak code that the model chose for its corner."""
    peak = getattr(receiver, "tables", {}).get("peak")
    if peak is None or int(peak) != peak or not 0 <= int(peak) <= 3:
        raise TrainingError(f"the receiver gives no peak code in 0..3 ({peak})")
    return int(peak)


def train(near, far, workdir, seed=1, clock="present", lost_after=0, far_silent=False,
          far_training=True, cycle_limit=CYCLE_LIMIT, build_dir=None, scan=None):
    """Train both ends in Icarus and return this end's codes, status and trace.

    clock is "present", "absent" (this end's forwarded clock never runs) or
    "lost" (it stops after lost_after configuration cycles). A silent far end
    never acknowledges a sideband request. Without far_training the far
    receiver keeps its reset codes. scan, a list of Sweep, runs the near
    end's eye scan after training, and its counts come back under "scan".
    """
    from cocotb_tools.runner import get_results, get_runner

    if clock not in ("present", "absent", "lost"):
        raise ValueError(f"unknown clock case {clock!r}")
    if clock == "lost" and lost_after <= 0:
        raise ValueError("a lost clock needs lost_after > 0")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build_dir = Path(build_dir).resolve() if build_dir else workdir / "sim"

    # receivers handed to the simulation
    job = {"class": [type(near).__module__, type(near).__qualname__], "path": [str(ROOT)],
           "near": str(workdir / "near_receiver.npz"), "far": str(workdir / "far_receiver.npz")}
    if type(far) is not type(near):
        raise TypeError("both ends must be receivers of one class")
    near.save(job["near"])
    far.save(job["far"])
    (workdir / "job.json").write_text(json.dumps(job))

    runner = get_runner("icarus")
    runner.build(sources=RTL_SOURCES + BENCH_SOURCES, hdl_toplevel="training_top",
                 build_args=["-g2012"], build_dir=build_dir,
                 log_file=build_dir / "build.log")
    for name in ("trace.txt", "result.txt", "scan_plan.txt", "scan.txt"):
        (workdir / name).unlink(missing_ok=True)
    plusargs = [f"+seed={seed}", f"+cycles={cycle_limit}",
                f"+near_peak={model_peak(near)}", f"+far_peak={model_peak(far)}",
                f"+absent={int(clock == 'absent')}",
                f"+lost={lost_after if clock == 'lost' else 0}",
                f"+silent={int(far_silent)}", f"+near_only={int(not far_training)}",
                f"+trace={workdir / 'trace.txt'}", f"+result={workdir / 'result.txt'}"]
    if scan:
        (workdir / "scan_plan.txt").write_text(write_plan(scan))
        plusargs += [f"+scan_plan={workdir / 'scan_plan.txt'}",
                     f"+scan_result={workdir / 'scan.txt'}"]
    # no assertion rewriting: it costs seconds a run and the test module asserts nothing
    environment = {"GEMTWIN_TRAINING_JOB": str(workdir / "job.json"),
                   "COCOTB_REWRITE_ASSERTION_FILES": "",
                   "PYTHONPATH": os.pathsep.join(job["path"] + [os.environ.get("PYTHONPATH", "")])}
    results = runner.test(test_module="gemtwin.training", testcase="closed_loop",
                          hdl_toplevel="training_top",
                          build_dir=build_dir, test_dir=workdir, plusargs=plusargs,
                          extra_env=environment, seed=seed,
                          results_xml=str(workdir / "results.xml"),
                          log_file=workdir / "simulation.log")
    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise TrainingError(f"training simulation failed, see {workdir / 'simulation.log'}")

    figures, registers = read_results(workdir / "result.txt")
    if figures["overrun"]:
        raise TrainingError(f"training did not finish within {cycle_limit} configuration cycles")
    outcome = decode_end(registers["near"])
    outcome["far"] = decode_end(registers["far"])
    outcome["link"] = decode_global(registers["near"][1])
    outcome["cycles"] = figures["cycles"]
    outcome["trace"] = read_trace(workdir / "trace.txt")
    if scan:
        outcome["scan"] = read_scan(workdir / "scan.txt", scan)
    return outcome


# ----------------------------------------------------------------------------
# Eye scan
# ----------------------------------------------------------------------------

class Sweep:
    """One scan rectangle: rot offsets from the trained code, absolute DAC
    codes, both inclusive with their steps, and the dwell in 32-bit words."""

    def __init__(self, rot, dac, dwell, lane=0):
        self.rot, self.dac, self.dwell, self.lane = tuple(rot), tuple(dac), int(dwell), int(lane)
        (rot_low, rot_high, rot_step), (dac_low, dac_high, dac_step) = self.rot, self.dac
        if not (-64 <= rot_low <= rot_high <= 63 and 1 <= rot_step <= 15):
            raise TrainingError(f"rot sweep {self.rot} outside the register fields")
        if not (-128 <= dac_low <= dac_high <= 127 and 1 <= dac_step <= 15):
            raise TrainingError(f"dac sweep {self.dac} outside the register fields")
        if not 1 <= self.dwell <= 0xFFFF or not 0 <= self.lane <= 15:
            raise TrainingError(f"dwell {self.dwell} or lane {self.lane} outside the fields")

    def points(self):
        return [(rot, dac) for rot in range(self.rot[0], self.rot[1] + 1, self.rot[2])
                for dac in range(self.dac[0], self.dac[1] + 1, self.dac[2])]


def write_plan(sweeps):
    return "".join(f"{sweep.lane} {sweep.rot[0]} {sweep.rot[1]} {sweep.rot[2]} "
                   f"{sweep.dac[0]} {sweep.dac[1]} {sweep.dac[2]} {sweep.dwell}\n"
                   for sweep in sweeps)


def read_scan(path, sweeps):
    """Counts of each sweep as {(rot offset, dac): count}, one dict a sweep.
    A point missing, repeated or out of order, a failed scan or a line that
    does not parse is an error."""
    path = Path(path)
    if not path.exists():
        raise TrainingError(f"the scan wrote no results ({path})")
    found = [dict() for _ in sweeps]
    ended = set()
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [int(word) for word in words[1:]] if words[0] == "end" else \
                [int(word) for word in words]
        except ValueError:
            raise TrainingError(f"unreadable scan line {line!r}") from None
        if words[0] == "end" and len(numbers) == 3:
            sweep, points, failed = numbers
            if not 0 <= sweep < len(sweeps) or sweep in ended:
                raise TrainingError(f"scan line {line!r} names no open sweep")
            if failed:
                raise TrainingError(f"the engine ended sweep {sweep} on a failed count")
            if points != len(found[sweep]):
                raise TrainingError(f"sweep {sweep} reported {points} points, read "
                                    f"{len(found[sweep])}")
            ended.add(sweep)
        elif words[0] != "end" and len(numbers) == 4:
            sweep, rot, dac, count = numbers
            if not 0 <= sweep < len(sweeps) or sweep in ended:
                raise TrainingError(f"scan line {line!r} names no open sweep")
            expected = sweeps[sweep].points()
            if len(found[sweep]) >= len(expected) or expected[len(found[sweep])] != (rot, dac):
                raise TrainingError(f"scan point {(rot, dac)} out of order in sweep {sweep}")
            if not 0 <= count <= 0xFFFF:
                raise TrainingError(f"scan count {count} outside 16 bits")
            found[sweep][(rot, dac)] = count
        else:
            raise TrainingError(f"unreadable scan line {line!r}")
    if ended != set(range(len(sweeps))):
        raise TrainingError(f"the scan did not end every sweep ({sorted(ended)})")
    for sweep, points in zip(sweeps, found):
        if len(points) != len(sweep.points()):
            raise TrainingError("a sweep ended short of its points")
    return found


# ----------------------------------------------------------------------------
# Width step alone
# ----------------------------------------------------------------------------

def read_width_results(path, runs, lanes):
    """Width codes and status of each lane in each run from width_top's
    result file, as a list of runs of lists of lanes."""
    figures, words = {}, {}
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if not parts:
            continue
        try:
            if parts[0] in ("overrun", "cycles") and len(parts) == 2:
                figures[parts[0]] = int(parts[1])
            elif parts[0] == "run" and len(parts) == 5 and parts[2] == "global":
                words[(int(parts[1]), "global", int(parts[3]))] = int(parts[4])
            elif parts[0] == "run" and len(parts) == 6 and parts[2] == "lane":
                words[(int(parts[1]), int(parts[3]), int(parts[4]))] = int(parts[5])
            else:
                raise ValueError
        except ValueError:
            raise TrainingError(f"unreadable width result line {line!r}") from None
    needed = {(run, "global", 9) for run in range(runs)}
    needed |= {(run, lane, word) for run in range(runs) for lane in range(lanes)
               for word in (131, 135)}
    if set(figures) != {"overrun", "cycles"} or set(words) != needed:
        raise TrainingError(f"incomplete width results in {path}")
    index = STEPS.index("width")
    outcomes = []
    for run in range(runs):
        run_outcomes = []
        for lane in range(lanes):
            registers = {9: words[(run, "global", 9)], 0x87: words[(run, lane, 135)]}
            status = words[(run, lane, 131)]
            outcome = {name: field(registers[WIDTH_BITS[name][0]], WIDTH_BITS[name][1], size)
                       for name, size in codes.WIDTH_FIELDS}
            outcome["status"] = ("timeout" if field(status, 16 + index, 1) else
                                 "pass" if field(status, index, 1) else
                                 "fail" if field(status, 8 + index, 1) else "not run")
            run_outcomes.append(outcome)
        outcomes.append(run_outcomes)
    return figures, outcomes


def train_width(run_tables, workdir, seed=1, cycle_limit=WIDTH_CYCLE_LIMIT, build_dir=None):
    """Run the engine's width step alone, once for each entry of run_tables,
    each a list with one table of width detector values a lane (see
    synthetic.width_high_fraction). Every run starts from the reset codes.
    Returns the codes and status of each lane in each run, and the cycles."""
    import numpy as np
    from cocotb_tools.runner import get_results, get_runner

    lanes = {len(tables) for tables in run_tables}
    if not run_tables or len(lanes) != 1 or 0 in lanes:
        raise TrainingError("every width run needs the same number of lanes, at least one")
    lanes = lanes.pop()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build_dir = Path(build_dir).resolve() if build_dir else workdir / "sim"
    paths = []
    for run, tables in enumerate(run_tables):
        paths.append([])
        for lane, table in enumerate(tables):
            path = workdir / f"run{run}_lane{lane}.npz"
            np.savez(path, **{name: np.asarray(value) for name, value in table.items()})
            paths[-1].append(str(path))
    (workdir / "width_job.json").write_text(json.dumps({"runs": paths}))

    runner = get_runner("icarus")
    runner.build(sources=RTL_SOURCES + WIDTH_SOURCES, hdl_toplevel="width_top",
                 build_args=["-g2012"], parameters={"LANES": lanes},
                 build_dir=build_dir, log_file=build_dir / "build.log")
    (workdir / "width_result.txt").unlink(missing_ok=True)
    results = runner.test(test_module="gemtwin.training", testcase="width_loop",
                          hdl_toplevel="width_top", build_dir=build_dir, test_dir=workdir,
                          plusargs=[f"+seed={seed}", f"+cycles={cycle_limit}",
                                    f"+runs={len(run_tables)}",
                                    f"+result={workdir / 'width_result.txt'}"],
                          extra_env={"GEMTWIN_WIDTH_JOB": str(workdir / "width_job.json"),
                                     "COCOTB_REWRITE_ASSERTION_FILES": "",
                                     "PYTHONPATH": os.pathsep.join(
                                         [str(ROOT), os.environ.get("PYTHONPATH", "")])},
                          seed=seed, results_xml=str(workdir / "width_results.xml"),
                          log_file=workdir / "width_simulation.log")
    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise TrainingError(f"width simulation failed, see {workdir / 'width_simulation.log'}")
    figures, outcomes = read_width_results(workdir / "width_result.txt", len(run_tables), lanes)
    if figures["overrun"]:
        raise TrainingError(f"the width runs did not finish within {cycle_limit} cycles")
    return outcomes, figures["cycles"]


# ----------------------------------------------------------------------------
# Simulation side
# ----------------------------------------------------------------------------
# Runs inside Icarus. Each end's receive path is recomputed from the model
# only when a pin that the model reads has moved.

def pin_key(pins):
    return tuple(sorted(pins.items()))


ROTATOR_TABLE = {pin_key(codes.rotator_pins(code)): code for code in range(codes.ROT_TURN)}
DAC_TABLE = {pin_key(codes.dac_pins(code)): code for code in range(-128, 128)}
LAUNCH_TABLE = {pin_key(codes.launch_pins(code)): code for code in range(codes.LAUNCH_CODES)}
REPLICA_TABLES = {name: {pin_key(codes.binary_pins(name, code, width)): code
                         for code in range(1 << width)}
                  for name, width in codes.REPLICA_FIELDS}


def rtl_pins(read, widths):
    """Block pins named as in codes.py from RTL vectors (bit 0 is pin 0)."""
    pins = {}
    for name, width in widths.items():
        value = read(name)
        if width == 1:
            pins[name] = value
        else:
            pins.update({f"{name}{index}": (value >> index) & 1 for index in range(width)})
    return pins


class EndModel:
    def __init__(self, dut, name, other, receiver):
        self.dut, self.name, self.other, self.receiver = dut, name, other, receiver
        self.cache = {}
        self.handles = {}

    def read(self, pin, end=None):
        # The value's text is read, because a bit-by-bit check of a LogicArray
        # costs more than the model at every strobe.
        signal = f"{end or self.name}_{pin}"
        if signal not in self.handles:
            self.handles[signal] = getattr(self.dut, signal)
        text = str(self.handles[signal].value)
        if not text or text.strip("01"):
            raise TrainingError(f"{signal} is unknown: {text}")
        return int(text, 2)

    def codes(self):
        rotator = pin_key(rtl_pins(self.read, {"sela": 1, "selb": 1, "therm": 16}))
        dac = pin_key(rtl_pins(self.read, {"dacsign": 1, "dacfull": 16, "dacpart": 16,
                                           "daclsb": 7}))
        launch = pin_key(rtl_pins(self.read, {"launch": 3}))
        if rotator not in ROTATOR_TABLE or dac not in DAC_TABLE or launch not in LAUNCH_TABLE:
            return None
        replica = {}
        for name, width in codes.REPLICA_FIELDS:
            pins = pin_key(rtl_pins(self.read, {name: width}))
            if pins not in REPLICA_TABLES[name]:
                return None
            replica[name] = REPLICA_TABLES[name][pins]
        trim = self.read("trim")
        phases = self.read("txphase")
        width = {f"txphase{index}": field(phases, 5 * index, 5) for index in range(4)}
        return {"rot": ROTATOR_TABLE[rotator], "dac": DAC_TABLE[dac],
                "trim": [field(trim, 6 * comparator, 6) for comparator in range(4)],
                **replica, "launch": LAUNCH_TABLE[launch], "dcc": self.read("dcc"),
                "peak": self.read("peak"), "cal": self.read("cal"), **width,
                "txdist": self.read("txdist"), "txwen": self.read("txwen"),
                "txref": self.read("txref")}

    def levels(self, code_set, far, local, word, crosstalk):
        receiver = self.receiver
        thresholds, modes, shifts = [], [], []
        for comparator in range(4):
            if code_set["cal"] or far == "mid":
                chance = receiver.ones_fraction(comparator, code_set, far, local)
                modes.append(0)
            else:
                chance = receiver.error_ratio(comparator, code_set, local=local,
                                              crosstalk=crosstalk)
                modes.append(1)
            thresholds.append(min(SCALE, max(0, int(round(float(chance) * SCALE)))))
            shifts.append(int(receiver.bit_offset(comparator, code_set)) - comparator)
        duty = min(SCALE, max(0, int(round(float(receiver.duty_high_fraction(code_set))
                                           * SCALE))))
        # the receiver's own width detector, or one of a TX without width error
        detector = getattr(receiver, "width_high_fraction", None)
        if detector is not None:
            chance = detector(code_set, word, local)
        else:
            chance = synthetic.width_high_fraction(receiver.tables, code_set, word, local)
        width = min(SCALE, max(0, int(round(float(chance) * SCALE))))
        return thresholds, modes, shifts, duty, width

    def update(self):
        # Pins of one decoder move in successive delta cycles, so a set that
        # matches no code is passed over until its last pin has moved.
        code_set = self.codes()
        if code_set is None:
            return False
        far = "mid" if self.read_other("mid") else "prbs"
        local = "mid" if self.read("mid") else "prbs"
        word = self.read("fixed_word")
        # the eye scan's rates carry the neighbours' crosstalk, as the
        # statistical eye does; training's leave it out
        crosstalk = self.name == "near" and str(self.dut.scanning.value) == "1"
        key = json.dumps([code_set, far, local, word, crosstalk], sort_keys=True)
        if key not in self.cache:
            self.cache[key] = self.levels(code_set, far, local, word, crosstalk)
        thresholds, modes, shifts, duty, width = self.cache[key]
        dut, name = self.dut, self.name
        getattr(dut, f"{name}_threshold").value = sum(value << (32 * index)
                                                      for index, value in enumerate(thresholds))
        getattr(dut, f"{name}_data_mode").value = sum(mode << index
                                                      for index, mode in enumerate(modes))
        getattr(dut, f"{name}_shift").value = sum((shift & 0xFF) << (8 * index)
                                                  for index, shift in enumerate(shifts))
        getattr(dut, f"{name}_duty_threshold").value = duty
        getattr(dut, f"{name}_width_threshold").value = width
        return True

    def read_other(self, pin):
        return self.read(pin, self.other)

    async def follow(self):
        strobe = getattr(self.dut, f"{self.name}_strobe")
        while True:
            await strobe.value_change
            self.update()


def same_receiver(first, second):
    import numpy as np

    tables = [getattr(end, "tables", None) for end in (first, second)]
    if not all(isinstance(table, dict) for table in tables):
        return False
    if tables[0].keys() != tables[1].keys():
        return False
    return all(np.array_equal(np.asarray(tables[0][name]), np.asarray(tables[1][name]))
               for name in tables[0])


@cocotb.test()
async def closed_loop(dut):
    job = json.loads(Path(os.environ["GEMTWIN_TRAINING_JOB"]).read_text())
    for entry in job["path"]:
        if entry not in sys.path:
            sys.path.insert(0, entry)
    module, name = job["class"]
    receiver_class = importlib.import_module(module)
    for part in name.split("."):
        receiver_class = getattr(receiver_class, part)
    ends = [EndModel(dut, "near", "far", receiver_class.load(job["near"])),
            EndModel(dut, "far", "near", receiver_class.load(job["far"]))]
    # two ends of one make share what the model has worked out
    if same_receiver(ends[0].receiver, ends[1].receiver):
        ends[1].cache = ends[0].cache
    await RisingEdge(dut.near_config)
    for end in ends:
        if not end.update():
            raise TrainingError(f"{end.name}: code pins match no code after reset")
        cocotb.start_soon(end.follow())
    await RisingEdge(dut.finished)
    for end in ends:
        if end.codes() is None:
            raise TrainingError(f"{end.name}: code pins match no code")


@cocotb.test()
async def width_loop(dut):
    import numpy as np

    job = json.loads(Path(os.environ["GEMTWIN_WIDTH_JOB"]).read_text())
    runs = []
    for paths in job["runs"]:
        runs.append([])
        for path in paths:
            with np.load(path, allow_pickle=False) as data:
                runs[-1].append({name: data[name] for name in data.files})
    cache = {}

    def value(handle):
        text = str(handle.value)
        if not text or text.strip("01"):
            raise TrainingError(f"width pins are unknown: {text}")
        return int(text, 2)

    def update():
        run = int(dut.run_index.value)
        phases, distortions, enables = value(dut.txphase), value(dut.txdist), value(dut.txwen)
        reference, words = value(dut.txref), value(dut.fixed_word)
        total = 0
        for lane, tables in enumerate(runs[min(run, len(runs) - 1)]):
            fields = {f"txphase{index}": field(phases, 20 * lane + 5 * index, 5)
                      for index in range(4)}
            fields.update(txdist=field(distortions, 5 * lane, 5),
                          txwen=field(enables, lane, 1), txref=reference)
            word = field(words, 32 * lane, 32)
            key = (run, lane, word, *sorted(fields.items()))
            if key not in cache:
                chance = synthetic.width_high_fraction(tables, fields, word)
                cache[key] = min(SCALE, max(0, int(round(chance * SCALE))))
            total |= cache[key] << (32 * lane)
        dut.threshold.value = total

    async def follow():
        while True:
            await dut.strobe.value_change
            update()

    await RisingEdge(dut.config_clock)
    update()
    cocotb.start_soon(follow())
    await RisingEdge(dut.finished)


# ----------------------------------------------------------------------------
# Trace plot
# ----------------------------------------------------------------------------

STEP_COLOURS = {"duty": "#f2f2f2", "offset": "#e4ecf7", "echo": "#f7ede4", "rot": "#e6f4e6",
                "width": "#f4f4dc",
                "slip": "#f4e6f4"}


def plot_trace(trace, path, end="near", title=None):
    """Codes and counts of one end's measurements against measurement number."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    entries = [entry for entry in trace if entry["end"] == end]
    if not entries:
        raise TrainingError(f"the trace holds no measurement of the {end} end")
    index = list(range(len(entries)))
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(7.5, 7.4), dpi=80,
                                gridspec_kw={"height_ratios": [3, 1.6, 3, 2, 2]})
    codes_axis, reference_axis, replica_axis, dac_axis, count_axis = axes

    # shade each step, names staggered so that short steps stay legible
    start, label = 0, 0
    for position in range(1, len(entries) + 1):
        if position == len(entries) or entries[position]["step"] != entries[start]["step"]:
            colour = STEP_COLOURS.get(entries[start]["step"], "white")
            for axis in axes:
                axis.axvspan(start - 0.5, position - 0.5, color=colour, lw=0)
            codes_axis.text((start + position - 1) / 2, 1.03 + 0.09 * (label % 3),
                            entries[start]["step"], transform=codes_axis.get_xaxis_transform(),
                            ha="center", fontsize=7)
            start, label = position, label + 1

    # lane codes
    series = {name: [entry[name] for entry in entries] for name in ("rot", "launch", "dcc")}
    for comparator in range(4):
        series[f"trim{comparator}"] = [entry["trim"][comparator] for entry in entries]
    series["txdist"] = [entry["txdist"] for entry in entries]
    for name, values in series.items():
        codes_axis.plot(index, values, lw=0.8, label=name, drawstyle="steps-post",
                        ls="--" if name.startswith("trim") else "-")
    codes_axis.set_ylabel("code")

    # width detector reference, 0 to 511
    reference_axis.plot(index, [entry["txref"] for entry in entries], lw=0.8, color="C8",
                        drawstyle="steps-post")
    reference_axis.set_ylabel("txref")
    codes_axis.legend(fontsize=6, ncol=7, loc="lower center", bbox_to_anchor=(0.5, 1.3),
                      frameon=False)

    # replica fields
    for name in REPLICA_NAMES:
        values = [entry["tx_step" if name == "step" else name] for entry in entries]
        replica_axis.plot(index, values, lw=0.8, label=name, drawstyle="steps-post")
    replica_axis.set_ylabel("replica")
    replica_axis.legend(fontsize=6, ncol=8, loc="lower center", bbox_to_anchor=(0.5, 1.0),
                        frameon=False)

    dac_axis.plot(index, [entry["dac"] for entry in entries], ".", ms=1.5, color="C1")
    dac_axis.set_ylabel("dac")

    count_axis.plot(index, [entry["count"] for entry in entries], ".", ms=1.5, color="k")
    count_axis.set_yscale("symlog", linthresh=1)
    count_axis.set_ylabel("count")
    count_axis.set_xlabel("measurement")
    if title:
        figure.suptitle(title, fontsize=8, y=0.995)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
