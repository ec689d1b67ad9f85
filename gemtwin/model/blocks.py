# ----------------------------------------------------------------------------
# blocks.py : block runs that give the receiver its tables
# ----------------------------------------------------------------------------
import re
import resource
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from gemtwin import prbs, spice, timing, waveform
from gemtwin.codes import REPLICA_FIELDS, REPLICA_RESET, binary_pins, launch_pins
from gemtwin.model import decks
from gemtwin.model.decks import FLOP_INPUT, PAD, SPINE, WIRE, Netlist
from gemtwin.model.pulses import UI, ModelError

GRID = 0.5e-12           # time step of every pulse table
BEFORE = 2 * UI          # pulse window before the launch
AFTER = 10 * UI          # and after it
SPACING = 12 * UI        # between flipped bits
ECHO_AFTER = 66 * UI     # local window: 64 UI past the pad edge with margin
LATE_BITS = 5            # delay of a late output whose name holds no number
SETTLE = 8              # UI of background before the first flip
MAX_STEP = "2p"
RETRY_STEP = "1p"
SHUNT = "1e9"            # ohm on every node; the ss_cold operating point needs it
NEIGHBOUR_LAUNCH = 0.3 * UI
SEEDS = {"far": 0x2F0F3A1, "local": 0x51C0DE5, "a_near": 0x1B2B3B4, "a_far": 0x63A5F0E,
         "b_near": 0x2D4C6E8, "b_far": 0x4E1D7C9}
REFERENCE = dict(REPLICA_RESET)
STAND_IN_LOAD = "5f"     # the DAC and four comparator inputs on each CTLE output
COMPARATOR_INPUTS = "3.2f"   # four comparator inputs of 0.8 fF on each CTLE output


class Runs:
    """Block runs of one corner, each in its own folder, with CPU seconds."""

    def __init__(self, setup):
        self.setup = setup
        self.folder = Path(setup["dir"])
        self.vdd = float(setup["vdd"])
        self.netlist = Netlist(setup["netlist"])
        self.cpu = {}
        # late outputs against txd in the bench sources: (shift, sign) by
        # the group's first serializer output, set from the launch run
        self.late = {}

    def run(self, name, deck, done="model_run_done"):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return self._run(name, deck, done)
        finally:
            # a run that fails and is run again counts both times
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
            self.cpu[name] = self.cpu.get(name, 0.0) + spent

    def _run(self, name, deck, done):
        try:
            found = spice.run(deck, self.folder / name)
        except spice.SimulationError as error:
            # The fast corner's clock chain can stall at power-up with a 2 ps
            # maximum step, so a stalled transient is run once more at 1 ps.
            if "timestep too small" not in str(error).lower() or f" 0 {MAX_STEP}" not in deck:
                raise ModelError(f"block run {name} failed: {error}") from None
            (self.folder / name / "deck.log").replace(self.folder / name / "deck_2p.log")
            try:
                found = spice.run(deck.replace(f" 0 {MAX_STEP}", f" 0 {RETRY_STEP}", 1), self.folder / name)
            except spice.SimulationError as retried:
                raise ModelError(f"block run {name} failed at {MAX_STEP} and {RETRY_STEP}: {retried}") from None
        if found.get(done) != 1:
            raise ModelError(f"block run {name} did not finish; see {self.folder / name}")
        return found

    def table(self, name, columns):
        try:
            return waveform.read_table(self.folder / name / "waves.txt", columns)
        except waveform.WaveformError as error:
            raise ModelError(f"block run {name}: {error}") from None


# ----------------------------------------------------------------------------
# Front end: line, hybrid, CTLE, DAC and comparators
# ----------------------------------------------------------------------------

def front_end(runs, streams, stop, schedule, loads=True):
    """Deck of the data line with both ends, the lane's receive front end and
    the four comparators as its load.

    streams maps far, local, a_near, a_far, b_near, b_far to bit arrays
    launched from time 0 (neighbours NEIGHBOUR_LAUNCH later), to None for a
    bench driver idle at mid, or to (times, levels) of its source. schedule
    is a list of (time, codes) for the replica fields.
    """
    vdd = runs.vdd
    net = runs.netlist
    lines = [decks.header(runs.setup, "model front end", channel=True),
             "vsupply vdd 0 {vdd}\n",
             "vbench vdd_bench 0 {vdd}\n",
             "xchannel pad far an af bn bf channel\n",
             f"cpad pad 0 {PAD}\n"]

    # far end and neighbours, 50 ohm bench drivers with pad capacitance, at
    # mid level where a stream is None
    for name, node, launch in (("far", "far", 0.0), ("a_near", "an", NEIGHBOUR_LAUNCH),
                               ("a_far", "af", NEIGHBOUR_LAUNCH), ("b_near", "bn", NEIGHBOUR_LAUNCH),
                               ("b_far", "bf", NEIGHBOUR_LAUNCH)):
        if streams[name] is None:
            lines.append(f"v{name} {node}_src 0 {{vdd/2}}\n")
        elif isinstance(streams[name], tuple):
            lines.append(decks.pwl(name, f"{node}_src", *streams[name]))
        else:
            lines.append(decks.pwl(name, f"{node}_src", *decks.nrz(streams[name], launch, stop, vdd)))
        lines.append(f"r{node} {node}_src {node} 50\nc{node} {node} 0 {PAD}\n")

    # local bits through the serializer's own predrivers, each mux node
    # driven by a stand-in for one mux leg
    lines.append(local_paths(runs, streams["local"], 0.0, stop))

    # the lane's receive front end
    lines.append(net.instance("driver", "tx_driver"))
    lines.append(net.instance("replica", "tx_replica"))
    lines.append(net.instance("ctle", "rx_ctle"))
    lines.append(f"cwref ref 0 {WIRE}\ncwoutp outp 0 {WIRE}\ncwoutn outn 0 {WIRE}\n"
                 f"cwtxd txd 0 {WIRE}\ncwtxdb txdb 0 {WIRE}\n")
    lines += [f"cw{pin} {pin} 0 {WIRE}\n" for pin in late_pins(net)]
    if loads:
        lines.append(net.instance("dac", "rx_margin_dac"))
        lines.append(decks.static_sources(decks.dac_levels(net, 0)))
        lines.append(comparators(net, vdd, stop))
    else:
        lines.append(f"cloadp outp 0 {{{STAND_IN_LOAD}*cap_scale}}\n"
                     f"cloadn outn 0 {{{STAND_IN_LOAD}*cap_scale}}\n")

    # codes
    fixed = {"mid": 0, "cal": 0, "peak1": 1, "peak0": 0}
    lines.append(decks.static_sources(fixed))
    levels = [(moment, code_levels(codes)) for moment, codes in schedule]
    lines.append(decks.stepped_sources(levels, stop, vdd) if len(levels) > 1
                 else decks.static_sources(levels[0][1]))
    return "".join(lines)


def late_delay(name):
    """Whole UI by which a late output trails txd, from the number that
    ends its name (LATE_BITS if none)."""
    match = re.search(r"(\d+)$", name)
    return int(match.group(1)) if match else LATE_BITS


def late_groups(net):
    """Late local bits from tx_serializer to tx_replica, pin after pin as
    the lane wires them: (serializer outputs, replica pins, UI of delay)
    for each predriver of its own mux node."""
    serial = net.pins["tx_serializer"]
    replica = net.pins["tx_replica"]
    outputs = serial[serial.index("txdb") + 1:serial.index("vdd")]
    inputs = replica[replica.index("txdb") + 1:replica.index("mid")]
    if not outputs or len(outputs) != len(inputs):
        raise ModelError(f"tx_serializer's late outputs {outputs} do not match tx_replica's {inputs}")
    wired = dict(zip(outputs, inputs))
    groups = {}
    for output in outputs:
        groups.setdefault(trace_predriver(net, (output,))[2], []).append(output)
    found = []
    for members in groups.values():
        delays = {late_delay(name) for name in members}
        if len(delays) != 1:
            raise ModelError(f"the late outputs {members} share a predriver but not a delay")
        found.append((tuple(members), tuple(wired[name] for name in members), delays.pop()))
    return found


def local_paths(runs, bits, launch, stop, prefix=""):
    """Bench sources and predriver stand-ins for txd/txdb and every late
    output of the local bits launched at `launch`.

    Each late source trails by its delay plus runs.late[name] (shift, sign),
    so that its output sits against txd as the serializer puts it. Outputs
    go to the nets of the replica pins they drive in the lane, with prefix.
    """
    vdd = runs.vdd
    net = runs.netlist
    bits = np.asarray(bits)
    rename = {"txd": prefix + "txd", "txdb": prefix + "txdb"}
    lines = [decks.pwl(f"{prefix}mux_in", f"{prefix}mux_in", *decks.nrz(1 - bits, launch, stop, vdd)),
             serializer_predriver(net, ("txd", "txdb"), f"{prefix}mux_in", f"{prefix}pre_", rename)]
    for index, (outputs, pins, delay) in enumerate(late_groups(net)):
        shift, sign = runs.late.get(outputs[0], (0.0, 1))
        late = bits if sign > 0 else 1 - bits
        source = f"{prefix}late{index}_in"
        lines.append(decks.pwl(source, source, *decks.nrz(1 - late, launch + delay * UI + shift,
                                                          stop, vdd)))
        lines.append(serializer_predriver(net, outputs, source, f"{prefix}prl{index}_",
                                          {output: prefix + pin for output, pin in zip(outputs, pins)}))
    return "".join(lines)


def late_pins(net):
    return [pin for _, pins, _ in late_groups(net) for pin in pins]


# tx_serializer's predrivers: the devices between a mux node and its outputs.
# A predriver stand-in with aligned ideal inputs put the echo's edge glitch
# about 6 ps later against the pad edge than the lane's serializer did at
# ff_cold, where training samples 7 ps ahead of a local edge.
MUX_LEG_FINS = 2         # a 3-high stack of 6 fins, as one mux leg drives
PREDRIVER_NETS = 16      # most nets a predriver may hold; more means the trace ran away
RAILS = ("vdd", "vss")


def trace_predriver(net, outputs):
    """Devices, nets and mux node of the tx_serializer path that drives
    `outputs`, traced back through gates and stacks to the first node that a
    clocked device drives."""
    devices = [fields for fields in net.elements("tx_serializer") if fields[0].lower()[0] == "n"]
    lowered = [[item.lower() for item in fields[:5]] for fields in devices]
    inside, kept, muxes = set(), [], set()
    waiting = [name.lower() for name in outputs]
    while waiting:
        node = waiting.pop()
        if node in inside or node in RAILS:
            continue
        inside.add(node)
        attached = [index for index, (_, drain, _, source, _) in enumerate(lowered)
                    if node in (drain, source)]
        if any(lowered[index][2].startswith("tck") for index in attached):
            muxes.add(node)
            continue
        for index in attached:
            if index in kept:
                continue
            kept.append(index)
            _, drain, gate, source, _ = lowered[index]
            waiting += [item for item in (drain, source, gate) if item not in inside]
        if len(inside) > PREDRIVER_NETS:
            break
    if len(muxes) != 1 or len(inside) > PREDRIVER_NETS or \
            not all(name.lower() in inside for name in outputs):
        raise ModelError(f"tx_serializer has no predriver from one mux node to {' and '.join(outputs)}")
    return [devices[index] for index in sorted(kept)], inside, muxes.pop()


def serializer_predriver(net, outputs=("txd", "txdb"), source="mux_in", prefix="pre_", rename=None):
    """The predriver devices and wire loads of tx_serializer that drive
    `outputs`, taken from the netlist, with their mux node driven from
    `source` through a one-leg stand-in. Inner nets take `prefix`, outputs
    keep their names unless `rename` maps them."""
    rename = {name.lower(): value for name, value in (rename or {}).items()}
    devices, inside, mux = trace_predriver(net, outputs)
    names = {"vdd": "vdd", "vss": "0"}
    names.update({name.lower(): rename.get(name.lower(), name.lower()) for name in outputs})
    tag = prefix.rstrip("_")

    def node(name):
        return names.get(name.lower(), prefix + name.lower())

    lines = [" ".join([f"n{tag}{fields[0][1:].lower()}"] + [node(item) for item in fields[1:5]]
                      + fields[5:]) + "\n" for fields in devices]
    for fields in net.elements("tx_serializer"):
        if fields[0].lower()[0] == "c" and fields[1].lower() in inside:
            lines.append(" ".join([f"c{tag}{fields[0][1:].lower()}", node(fields[1]), node(fields[2])]
                                  + fields[3:]) + "\n")
    lines += [f"n{tag}muxlegp {node(mux)} {source} vdd vdd pmos_lvt l=20n nfin={MUX_LEG_FINS}\n",
              f"n{tag}muxlegn {node(mux)} {source} 0 0 nmos_lvt l=20n nfin={MUX_LEG_FINS}\n"]
    return "".join(lines)


def comparators(net, vdd, stop):
    """The four comparators on outp/outn, clocked at 4 GHz in quadrature
    through 100 ohm, each q loaded by a flip-flop input."""
    lines = []
    for index, letter in enumerate("abcd"):
        clock = f"rck_{90 * index}"
        nets = {"inp": "outp", "inn": "outn", "clk": clock, "q": f"q{index}", "qb": f"qb{index}"}
        nets.update({f"trim{bit}": f"trim{letter}{bit}" for bit in range(6)})
        lines.append(net.instance(f"slice{letter}", "rx_comparator", nets))
        lines.append(decks.static_sources({f"trim{letter}{bit}": int(bit == 5) for bit in range(6)}))
        times, levels = decks.square(4 * UI, 0.1e-9 + index * UI, stop, vdd)
        lines.append(decks.pwl(f"ck{index}", f"{clock}_src", times, levels))
        lines.append(f"rck{index} {clock}_src {clock} 100\ncw{clock} {clock} 0 {SPINE}\n")
        lines.append(f"cq{index} q{index} 0 {FLOP_INPUT}\ncwq{index} q{index} 0 {WIRE}\n"
                     f"cwqb{index} qb{index} 0 {WIRE}\n")
    return "".join(lines)


def code_levels(codes):
    """Replica pin levels of a dict of replica fields."""
    levels = {}
    for name, width in REPLICA_FIELDS:
        levels.update(binary_pins(name, codes[name], width))
    return levels


def transient(stop, outputs, klu=True, method="gear", step=MAX_STEP):
    vectors = " ".join(outputs)
    return "".join([f".options method={method} itl4=30" + (" klu" if klu else "")
                    + f" rshunt={SHUNT}\n",
                    f".tran 0.5p {stop:.5e} 0 {step}\n",
                    ".control\n",
                    "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n",
                    "run\n",
                    f"wrdata waves.txt {vectors}\n",
                    "echo model_run_done = 1\n",
                    ".endc\n.end\n"])


# ----------------------------------------------------------------------------
# Pulse responses
# ----------------------------------------------------------------------------

MAIN_PLAN = [("far", REFERENCE)]
NEIGHBOURS = ("a_near", "a_far", "b_near", "b_far")


def flip_pair(runs, tag, plan, loads=True):
    """Pulse responses from two runs that differ in one bit per window.

    The replica codes change 4 UI before a window that needs them, in both
    runs alike, so only the flipped bit differs between the two. Each
    response is that of a +1 symbol against mid level, from the launch of
    the bit at its source.
    """
    windows = [{"stream": stream, "codes": codes, "bit": SETTLE + number * int(SPACING / UI)}
               for number, (stream, codes) in enumerate(plan)]
    count = windows[-1]["bit"] + int(AFTER / UI) + 2
    stop = count * UI
    base = {name: prbs.generate(count + 8, order=31, seed=seed) for name, seed in SEEDS.items()}
    flipped = {name: bits.copy() for name, bits in base.items()}
    for window in windows:
        flipped[window["stream"]][window["bit"]] ^= 1
    schedule, current = [(0.0, REFERENCE)], REFERENCE
    for window in windows:
        if window["codes"] != current:
            current = window["codes"]
            schedule.append((window["bit"] * UI - BEFORE - 2 * UI, current))

    outputs = ["v(outp)", "v(outn)", "v(pad)", "v(ref)"]
    tables = []
    for name, streams in ((f"{tag}_a", base), (f"{tag}_b", flipped)):
        deck = front_end(runs, streams, stop, schedule, loads) + transient(stop, outputs)
        runs.run(name, deck)
        tables.append(runs.table(name, outputs))

    results = []
    for window in windows:
        stream, bit = window["stream"], window["bit"]
        grid = np.arange(-BEFORE, AFTER + GRID / 2, GRID)
        launch = bit * UI + (NEIGHBOUR_LAUNCH if stream[0] in "ab" else 0.0)
        moments = launch + grid
        symbol = 2.0 * base[stream][bit] - 1.0
        differences = {}
        for column in outputs:
            first = np.interp(moments, tables[0]["time"], tables[0][column])
            second = np.interp(moments, tables[1]["time"], tables[1][column])
            differences[column] = (first - second) / (2 * symbol)
        results.append({**window, "grid": grid,
                        "signal": differences["v(outp)"] - differences["v(outn)"],
                        "pad": differences["v(pad)"], "ref": differences["v(ref)"]})
    return results


def local_steps(runs, codes=REFERENCE, loads=False, name="echo"):
    """Echo of the local bit in the front end, far end and neighbours idle
    at mid, from one run that steps it up and one that steps it down.

    Returns per column (signal at the comparator inputs, pad, ref) the rising
    and the falling step response from the launch, each taken the way its
    step goes, on the pulse grid to ECHO_AFTER. The comparators and the DAC
    stand as capacitors unless loads is set.
    """
    launch = STEP_BIT * UI
    stop = launch + ECHO_AFTER + 2 * UI
    outputs = ["v(outp)", "v(outn)", "v(pad)", "v(ref)"]
    grid = np.arange(-BEFORE, ECHO_AFTER + GRID / 2, GRID)
    found = {}
    for way, run in ((1, f"{name}_rise"), (-1, f"{name}_fall")):
        streams = {"far": None, "a_near": None, "a_far": None, "b_near": None, "b_far": None,
                   "local": step_bits(way, stop)}
        deck = front_end(runs, streams, stop, [(0.0, codes)], loads=loads)
        runs.run(run, deck + transient(stop, outputs))
        table = runs.table(run, outputs)
        columns = {"signal": table["v(outp)"] - table["v(outn)"], "pad": table["v(pad)"],
                   "ref": table["v(ref)"]}
        for column, values in columns.items():
            moved = np.interp(launch + grid, table["time"], values)
            found.setdefault(column, []).append(way * (moved - moved[0]))
    return {column: np.array(pair) for column, pair in found.items()}


def crosstalk_pulses(runs):
    """Response at the comparator inputs to a +1 symbol of each neighbour
    against mid, from its launch at its source, on the pulse grid.

    The neighbours' bench drivers pulse one after another out of mid, with
    the far end at mid and this end's bit held low. The crosstalk is about
    a hundredth of the far signal, so the front end takes it linearly, and
    a pulse's tail 12 UI on was 0.011 mV at tt.
    """
    vdd = runs.vdd
    starts = [SETTLE + number * int(SPACING / UI) for number in range(len(NEIGHBOURS))]
    stop = (starts[-1] + int(AFTER / UI) + 2) * UI
    streams = {"far": None, "local": np.zeros(int(stop / UI) + 2, dtype=int)}
    for name, bit in zip(NEIGHBOURS, starts):
        launch = bit * UI + NEIGHBOUR_LAUNCH
        streams[name] = ([0.0, launch, launch + decks.EDGE, launch + UI, launch + UI + decks.EDGE, stop],
                         [vdd / 2, vdd / 2, vdd, vdd, vdd / 2, vdd / 2])
    outputs = ["v(outp)", "v(outn)"]
    runs.run("crosstalk", front_end(runs, streams, stop, [(0.0, REFERENCE)], loads=False)
             + transient(stop, outputs))
    table = runs.table("crosstalk", outputs)
    signal = table["v(outp)"] - table["v(outn)"]
    grid = np.arange(-BEFORE, AFTER + GRID / 2, GRID)
    pulses = []
    for bit in starts:
        moments = bit * UI + NEIGHBOUR_LAUNCH + grid
        values = np.interp(moments, table["time"], signal)
        pulses.append(values - values[0])
    return np.array(pulses)


def pad_edge(grid, pad):
    """Time of the local pad pulse's leading 50% crossing, after launch."""
    peak = int(np.argmax(pad))
    if pad[peak] <= 0:
        raise ModelError("the local pulse at the pad has no positive peak")
    rising = timing.crossings(grid[:peak + 1], pad[:peak + 1], pad[peak] / 2, True)
    if rising.size == 0:
        raise ModelError("the local pulse at the pad has no leading edge")
    return float(rising[-1])


# ----------------------------------------------------------------------------
# Replica code changes at ref
# ----------------------------------------------------------------------------

# Each replica field is measured at its ends, its middle and its reference,
# the others at reference, and interpolated between. The step legs are
# linear in the code (0, 8, 24 and 31 against 16 moved ref by 63.5, 31.7,
# 31.4 and 59.3 mV at tt).
# A term's time-constant change is measured at the reference gain and is
# taken to scale with the gain alone: change(g, t) = gain change(g) + s(g) *
# time change(t). The measured s is not the gain over the reference gain:
# the terms keep a fixed group at gain 0, and at tt the fast term's s was
# 0.54 at gain 0 but 1.03 at gain 15. So s is measured at both ends of the
# gain, each term with a copy at (gain 0, top time) and (top gain, time 0),
# and interpolated between; the fast term's (top gain, top time) is held out.
SCALED_BY = {"fasttime": "fastgain", "slowtime": "slowgain"}
HELD_OUT = ("fasttime", "fastgain")

# tx_replica's skew legs act on ref edges of one direction only, so each is
# measured on that direction's step and moves no edge of the other. Every
# other field moves rise and fall apart: at tt, half the rise-fall
# difference at ref half a UI after the edge moved by up to 5.2 mV with
# fasttime, and the step legs and the slow term left tails of 0.4 to 1.3 mV
# over tens of UI, which add up over a PRBS. So those copies step both ways.
EDGE_FIELDS = {"skewrise": 1, "skewfall": -1}

# A copy's change settles at a pace of its field's: within 16 UI for the
# skew legs and the tap, 24 UI for the fast term, and not within 64 UI for
# the step legs and the slow term (the ladder and the CTLE's input network
# keep a 0.1 mV drift per 2 UI at ref at 62 UI at tt). So the code decks run
# in three lengths, each copy in its field's, and a copy whose change has
# not settled (SETTLED over its last 2 UI) runs again in the next length.
# A settled step response is held at its last value beyond its deck, which
# gives a symbol change of zero there.
DECK_LENGTHS = (16 * UI, 24 * UI, ECHO_AFTER)
FIELD_LENGTH = {"skewrise": 0, "skewfall": 0, "tap": 0, "fastgain": 1, "fasttime": 1,
                "step": 2, "slowgain": 2, "slowtime": 2}
SETTLED = 100e-6         # V of drift at ref allowed over a copy's last 2 UI
STEP_BIT = 2             # the local step of the code and echo decks

# The code decks take the trapezoidal rule at 4 ps. Against gear at 0.25 ps
# on a code deck at tt, a change at ref moved by at most 0.43 mV 0.2 UI from
# the edge and 0.04 mV half a UI from it (gear at 2 ps: 0.21 and 0.02 mV),
# for three quarters of the CPU time.
CODE_STEPPING = {"method": "trap", "step": "4p"}
REF_STEP = 0.02          # V of the ref step that maps ref to the comparator inputs
REF_EDGE = 1e-12


def field_codes(name, width):
    top = (1 << width) - 1
    return tuple(sorted({0, top, (top + 1) // 2, REFERENCE[name]}))


def cross_sets():
    """(time field, codes) of each term's two scale copies, and the
    held-out copy."""
    tops = {name: (1 << width) - 1 for name, width in REPLICA_FIELDS}
    scales = []
    for time, gain in SCALED_BY.items():
        scales += [(time, {gain: 0, time: tops[time]}), (time, {gain: tops[gain], time: 0})]
    time, gain = HELD_OUT
    return scales, {gain: tops[gain], time: tops[time]}


def replica_states():
    """(codes, way, length) of every code deck copy: way +1 steps the local
    bit up and -1 down, length indexes DECK_LENGTHS. The scale and held-out
    copies step up alone, since the scale is fitted on rising steps. The
    reference copies are left to the decks themselves."""
    calibrations, held_out = cross_sets()
    moves = [{name: code} for name, width in REPLICA_FIELDS for code in field_codes(name, width)
             if code != REFERENCE[name]] + [codes for _, codes in calibrations] + [held_out]
    states = []
    for move in moves:
        length = max(FIELD_LENGTH.get(name, len(DECK_LENGTHS) - 1) for name in move)
        if len(move) == 1 and next(iter(move)) not in EDGE_FIELDS:
            ways = (1, -1)
        else:
            ways = (EDGE_FIELDS.get(next(iter(move)), 1) if len(move) == 1 else 1,)
        states += [(dict(REFERENCE, **move), way, length) for way in ways]
    return states


def driver_inputs(net, nets, prefix):
    """tx_driver's input stage as the load on txd and txdb: the devices
    gated by them and the keepers between their outputs, taken from the
    netlist. The slices behind are left out, which only lightens the
    stage's own outputs."""
    devices = [fields for fields in net.elements("tx_driver") if fields[0].lower()[0] == "n"]
    first = [fields for fields in devices if fields[2].lower() in ("txd", "txdb")]
    outputs = {fields[1].lower() for fields in first}
    keepers = [fields for fields in devices if fields not in first
               and fields[1].lower() in outputs and fields[2].lower() in outputs]
    if not first or len(outputs) != 2:
        raise ModelError("tx_driver has no input stage on txd and txdb")
    names = {"vdd": "vdd", "vss": "0", "txd": nets["txd"], "txdb": nets["txdb"]}
    lines = []
    for fields in first + keepers:
        terminals = [names.get(item.lower(), f"{prefix}drv_{item.lower()}") for item in fields[1:5]]
        lines.append(" ".join([f"n{prefix}drv{fields[0][1:].lower()}"] + terminals + fields[5:]) + "\n")
    lines += [f"cw{prefix}drv_{output} {prefix}drv_{output} 0 {WIRE}\n" for output in sorted(outputs)]
    return "".join(lines)


def code_deck(runs, states, stop):
    """One copy for each code set of the local path as in the lane (the
    predrivers, tx_driver's input stage, tx_replica and rx_ctle as the ref
    load), each sent its local step."""
    net = runs.netlist
    pins = late_pins(net)
    lines = [decks.header(runs.setup, "model replica codes at ref"),
             "vsupply vdd 0 {vdd}\n", "vpadmid pad 0 {vdd/2}\n",
             decks.static_sources({"mid": 0, "cal": 0, "peak1": 1, "peak0": 0})]
    for index, (codes, way) in enumerate(states):
        bits = step_bits(way, stop)
        prefix = f"k{index}_"
        nets = {name: prefix + name for name in ["txd", "txdb", "ref", "outp", "outn"] + pins}
        lines.append(local_paths(runs, bits, 0.0, stop, prefix))
        lines.append(driver_inputs(net, nets, prefix))
        tied = {pin: "vdd" if level else "0" for pin, level in code_levels(codes).items()}
        lines.append(net.instance(f"{prefix}replica", "tx_replica", {**nets, **tied}))
        lines.append(net.instance(f"{prefix}ctle", "rx_ctle", nets))
        lines.append(f"c{prefix}loadp {prefix}outp 0 {{{STAND_IN_LOAD}*cap_scale}}\n"
                     f"c{prefix}loadn {prefix}outn 0 {{{STAND_IN_LOAD}*cap_scale}}\n")
        lines += [f"cw{prefix}{name} {prefix}{name} 0 {WIRE}\n"
                  for name in ["txd", "txdb", "ref", "outp", "outn"] + pins]
    return "".join(lines)


def replica_changes(runs):
    """Change of ref's step response for every code deck copy against its
    deck's reference copy stepped the same way, each taken the way its step
    goes, from the launch, on the pulse grid to ECHO_AFTER.

    Returns (changes, references, late): changes maps (((field, code),
    ...), way) to its change, references the first deck's reference stepped
    up and down, late its late outputs' timing (code_run).
    """
    launch = STEP_BIT * UI
    grid = np.arange(-BEFORE, ECHO_AFTER + GRID / 2, GRID)
    waiting = replica_states()
    changes, references = {}, None
    for length, after in enumerate(DECK_LENGTHS):
        here = [(codes, way) for codes, way, start in waiting if start <= length]
        waiting = [state for state in waiting if state[2] > length]
        if not here:
            continue
        ways = sorted({way for _, way in here} | ({1, -1} if references is None else set()))
        group = [(dict(REFERENCE), way) for way in ways] + here
        table, timing_found = code_run(runs, f"codes_{int(round(after / UI))}", group,
                                       launch + after + UI)
        reach = grid <= after
        rows = []
        for index, (_, way) in enumerate(group):
            values = np.interp(launch + grid[reach], table["time"], table[f"v(k{index}_ref)"])
            rows.append(way * (values - values[0]))
        baseline = dict(zip(ways, rows))
        if references is None:
            references, late = [baseline[1], baseline[-1]], timing_found
        tail = grid[reach] >= after - 2 * UI
        for (codes, way), row in zip(here, rows[len(ways):]):
            change = row - baseline[way]
            if after < ECHO_AFTER and np.ptp(change[tail]) > SETTLED:
                waiting.append((codes, way, length + 1))
                continue
            key = tuple(sorted((name, code) for name, code in codes.items() if code != REFERENCE[name]))
            changes[key, way] = np.concatenate([change, np.full(np.count_nonzero(~reach), change[-1])])
    return changes, references, late


def code_run(runs, name, states, stop):
    """Run a code deck; returns its table and the late outputs' timing."""
    groups = late_groups(runs.netlist)
    outputs = [f"v(k{index}_ref)" for index in range(len(states))] + ["v(k0_txd)"] + \
              [f"v(k0_{pins[0]})" for _, pins, _ in groups]
    deck = code_deck(runs, states, stop)
    try:
        runs.run(name, deck + transient(stop, outputs, **CODE_STEPPING))
    except ModelError as error:
        # The trapezoidal rule at 4 ps stopped on a time step too small in
        # one code set at tt, so such a deck runs again with gear at 2 ps.
        if "timestep too small" not in str(error).lower():
            raise
        (runs.folder / name / "deck.log").replace(runs.folder / name / "deck_trap.log")
        runs.run(name, deck + transient(stop, outputs))
    table = runs.table(name, outputs)
    late = {outputs[0]: late_timing(table["time"], table["v(k0_txd)"], table[f"v(k0_{pins[0]})"],
                                    runs.vdd, STEP_BIT * UI, delay)
            for outputs, pins, delay in groups}
    return table, late


def align_late(runs, lane):
    """Set runs.late so that every late output trails txd in the stand-ins
    as it does in the lane's TX path (lane: output -> (delay, sign) from the
    launch run). The stand-in predrivers differ in delay, so a short code
    deck measures them once and the bench sources take up the difference;
    the code decks measure them again. Returns the first measurement."""
    runs.late = dict(lane)
    longest = max(late_delay(outputs[0]) for outputs, _, _ in late_groups(runs.netlist))
    stop = (STEP_BIT + longest + 3) * UI
    _, found = code_run(runs, "late", [(dict(REFERENCE), 1)], stop)
    for name, (delay, sign) in found.items():
        shift, used = runs.late[name]
        target, target_sign = lane[name]
        runs.late[name] = (shift - (delay - target), used * sign * target_sign)
    return found


def step_bits(way, stop):
    """Local bits of a step at STEP_BIT, up for way +1 and down for -1."""
    bits = np.zeros(int(stop / UI) + 2, dtype=int)
    bits[STEP_BIT:] = 1
    return bits if way > 0 else 1 - bits


def late_timing(time, txd, late, vdd, launch, delay):
    """Delay of a late output's edge against the txd edge less `delay` UI,
    after one local step, and +1 if both go the same way."""
    found = []
    for values, start in ((txd, launch - UI / 2), (late, launch + (delay - 0.5) * UI)):
        rises = timing.crossings(time, values, vdd / 2, True, start, start + 2 * UI)
        falls = timing.crossings(time, values, vdd / 2, False, start, start + 2 * UI)
        if rises.size + falls.size != 1:
            raise ModelError("the code deck's txd or a late output has no single edge")
        found.append((rises[0], 1) if rises.size else (falls[0], -1))
    (txd_time, txd_way), (late_time, late_way) = found
    return late_time - txd_time - delay * UI, txd_way * late_way


def ref_pulse(runs):
    """Response of the comparator inputs to a unit step of ref (V/V), on
    the pulse grid from the step, in the front end with both ends and the
    neighbours idle at mid and ref driven by a bench source."""
    vdd = runs.vdd
    net = runs.netlist
    step_at = 3 * UI
    span = BEFORE + ECHO_AFTER + 2 * UI
    stop = step_at + span
    level = vdd / 2
    lines = [decks.header(runs.setup, "model ref to comparator inputs", channel=True),
             "vsupply vdd 0 {vdd}\n",
             *idle_line()]
    lines += ["vtxd txd 0 0\nvtxdb txdb 0 {vdd}\n",
              decks.pwl("ref", "ref", [0.0, step_at, step_at + REF_EDGE, stop],
                        [level, level, level + REF_STEP, level + REF_STEP]),
              net.instance("driver", "tx_driver"),
              net.instance("ctle", "rx_ctle"),
              f"cwoutp outp 0 {WIRE}\ncwoutn outn 0 {WIRE}\n",
              f"cloadp outp 0 {{{STAND_IN_LOAD}*cap_scale}}\n"
              f"cloadn outn 0 {{{STAND_IN_LOAD}*cap_scale}}\n",
              decks.static_sources({"mid": 1, "cal": 0, "peak1": 1, "peak0": 0})]
    outputs = ["v(outp)", "v(outn)"]
    runs.run("ref_pulse", "".join(lines) + transient(stop, outputs))
    table = runs.table("ref_pulse", outputs)
    signal = table["v(outp)"] - table["v(outn)"]
    grid = np.arange(0.0, span, GRID)
    before = np.interp(step_at - GRID, table["time"], signal)
    response = (np.interp(step_at + REF_EDGE / 2 + grid, table["time"], signal) - before) / REF_STEP
    return np.diff(response, prepend=0.0)


def through_ref(change, weights):
    """A change of ref, on the pulse grid, at the comparator inputs: its
    convolution with the ref step's increments."""
    if weights.size < change.size:
        raise ModelError("the ref pulse is shorter than the echo table")
    return fftconvolve(change, weights)[:change.size]


# ----------------------------------------------------------------------------
# DC tables and noise
# ----------------------------------------------------------------------------

FAR_SUPPLY_STEP = 0.05   # far die supply above this one, as a share of vdd
NOISE_BAND = ("1e6", "100e9")


def idle_line(far_source="{vdd/2}"):
    """Channel with the far end and the four neighbour ends idle at mid
    behind 50 ohm and pad capacitance."""
    lines = ["xchannel pad far an af bn bf channel\n", f"cpad pad 0 {PAD}\n",
             f"vfar far_src 0 {far_source}\n", f"rfar far_src far 50\ncfar far 0 {PAD}\n"]
    for node in ("an", "af", "bn", "bf"):
        lines.append(f"v{node} {node}_src 0 {{vdd/2}}\nr{node} {node}_src {node} 50\n"
                     f"c{node} {node} 0 {PAD}\n")
    return lines


def idle_front_end(runs):
    """The front end with both ends and the neighbours idle at mid level."""
    net = runs.netlist
    lines = [decks.header(runs.setup, "model front end at mid level", channel=True),
             "vsupply vdd 0 {vdd}\n",
             *idle_line("dc {vdd/2} ac 1")]
    lines += [f"vtxd txd 0 0\nvtxdb txdb 0 {{vdd}}\n",
              "".join(f"v{pin} {pin} 0 0\n" for pin in late_pins(net)),
              f"cwref ref 0 {WIRE}\ncwoutp outp 0 {WIRE}\ncwoutn outn 0 {WIRE}\n",
              net.instance("driver", "tx_driver"),
              net.instance("replica", "tx_replica"),
              net.instance("ctle", "rx_ctle"),
              net.instance("dac", "rx_margin_dac")]
    # comparator inputs are gates, so capacitors stand for them here
    lines.append(f"ccmpp outp 0 {{{COMPARATOR_INPUTS}*cap_scale}}\n"
                 f"ccmpn outn 0 {{{COMPARATOR_INPUTS}*cap_scale}}\n")
    levels = {"mid": 1, "cal": 0, "peak1": 1, "peak0": 0}
    levels.update(code_levels(REFERENCE))
    levels.update(decks.dac_levels(net, 0))
    lines.append(decks.static_sources(levels))
    lines.append(f".options rshunt={SHUNT}\n")
    return "".join(lines), levels


def dc_runs(runs):
    """Offsets at the comparator inputs from operating points, and the
    CTLE's output noise."""
    vdd = runs.vdd
    body, levels = idle_front_end(runs)
    control = [".control\n", "op\n",
               "let offset = v(outp) - v(outn)\n",
               "let common = (v(outp) + v(outn)) / 2\n",
               'echo "dc_offset = $&offset"\n',
               'echo "common_mode = $&common"\n',
               f"alter vfar dc = {vdd * (1 + FAR_SUPPLY_STEP) / 2:.6f}\n", "op\n",
               "let offset = v(outp) - v(outn)\n",
               'echo "supply_offset = $&offset"\n',
               f"alter vfar dc = {vdd / 2:.6f}\n",
               f"alter vc_cal dc = {vdd}\n", "op\n",
               "let offset = v(outp) - v(outn)\n",
               'echo "cal_offset = $&offset"\n',
               "alter vc_cal dc = 0\n"]
    control += ["echo model_run_done = 1\n", ".endc\n.end\n"]
    found = runs.run("dc", body + "".join(control))
    if any(name not in found for name in ("dc_offset", "supply_offset", "cal_offset", "common_mode")):
        raise ModelError("the dc run printed no offset")
    dac = dac_run(runs)

    # noise without KLU, which breaks .noise
    noise_control = [".control\n", f"noise v(outp,outn) vfar dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}\n",
                     "setplot noise2\n", 'echo "onoise_total = $&onoise_total"\n',
                     "echo model_run_done = 1\n", ".endc\n.end\n"]
    noise = runs.run("noise", body + "".join(noise_control))
    if "onoise_total" not in noise:
        raise ModelError("the noise run printed no output noise")
    return {"dc_offset": found["dc_offset"],
            "supply_offset_per_volt": (found["supply_offset"] - found["dc_offset"])
            / (FAR_SUPPLY_STEP * vdd),
            "cal_offset": found["cal_offset"], "common_mode": found["common_mode"],
            "dac_offsets": dac, "noise_ctle": noise["onoise_total"]}


DAC_HOLD = 90e-12
DAC_NEAR_HOLD = 250e-12  # codes within DAC_NEAR of 0, which the offset searches use most
DAC_NEAR = 8
DAC_RETURN = 600e-12     # back at code 0 between the two climbs
DAC_STEP = "10p"
DAC_EDGES = (10e-12, 5e-12, 20e-12)   # code pin edges, each tried after a stopped run


def dac_schedule():
    """(time, code) of the DAC sweep and the time each code is read.

    Both signs climb from code 0, because a falling magnitude settles far
    slower than a rising one (1.6 mV off after 90 ps, against a long hold),
    and the codes nearest 0 are held longer, as they settle slowest.
    """
    climbs = [list(range(0, 128)), list(range(0, -129, -1))]
    schedule, reads, moment = [], {}, 0.0
    for climb in climbs:
        for index, code in enumerate(climb):
            hold = DAC_RETURN if index == 0 else DAC_NEAR_HOLD if index <= DAC_NEAR else DAC_HOLD
            schedule.append((moment, code))
            moment += hold
            reads.setdefault(code, moment - 1e-12)
    return schedule, reads, moment


def dac_run(runs):
    """Margin DAC offset at every code, stepped in one transient.

    The DAC's operating point needs gmin stepping at every code, which
    made a DC sweep cost over a CPU second a code, so the codes step in
    time instead. The CTLE sits at mid level with its inputs behind the
    line's and the ladder's source resistance.
    """
    vdd = runs.vdd
    net = runs.netlist
    schedule, reads, stop = dac_schedule()
    stop += 10e-12
    lines = [decks.header(runs.setup, "model margin DAC codes"),
             "vsupply vdd 0 {vdd}\n",
             "vpad pad_src 0 {vdd/2}\nrpad pad_src pad 25\n", f"cpad pad 0 {PAD}\n",
             "vref ref_src 0 {vdd/2}\nrref ref_src ref 200\n",
             "vtxd txd 0 0\n",
             net.instance("ctle", "rx_ctle"),
             net.instance("dac", "rx_margin_dac"),
             f"cwoutp outp 0 {WIRE}\ncwoutn outn 0 {WIRE}\n",
             f"ccmpp outp 0 {{{COMPARATOR_INPUTS}*cap_scale}}\n"
             f"ccmpn outn 0 {{{COMPARATOR_INPUTS}*cap_scale}}\n",
             decks.static_sources({"mid": 1, "cal": 0, "peak1": 1, "peak0": 0})]
    levels = [(moment, decks.dac_levels(net, code)) for moment, code in schedule]
    outputs = ["v(outp)", "v(outn)"]
    tran = transient(stop, outputs).replace(f" {MAX_STEP}\n", f" {DAC_STEP}\n", 1)
    # Some pin edge times stop the step at a switching segment, and which
    # ones moves with the corner, so a stopped run takes the next edge time.
    for attempt, edge in enumerate(DAC_EDGES):
        deck = "".join(lines) + decks.stepped_sources(levels, stop, vdd, edge) + tran
        try:
            runs.run("dac", deck)
            break
        except ModelError as error:
            if attempt == len(DAC_EDGES) - 1 or "timestep too small" not in str(error).lower():
                raise
            (runs.folder / "dac" / "deck.log").replace(runs.folder / "dac" / f"deck_{attempt}.log")
    table = runs.table("dac", outputs)
    moments = np.array([reads[code] for code in range(-128, 128)])
    values = np.interp(moments, table["time"], table["v(outp)"] - table["v(outn)"])
    return values - values[128]


# ----------------------------------------------------------------------------
# Comparator offset against trim, and aperture
# ----------------------------------------------------------------------------

TRIM_CODES = (32, 33, 34, 36, 40, 48, 0, 16, 63, 45)     # mid, each bit alone, then held out
FITTED_TRIMS = 8
BISECTIONS = 11
APERTURE_BISECTIONS = 8
CLOCK_EDGE = 60e-12      # start of the comparator clock ramp
TRIM_SPAN = 0.16         # V, bisection range of the input
SOURCE = 540             # ohm, the CTLE load each comparator input sees
APERTURE_SPAN = (-30e-12, 40e-12)
APERTURE_STEP = 0.02     # V, differential step around the mid-trim flip level
OFFSET_STEP = "2p"       # offset runs; the aperture runs keep 1 ps


def comparator_deck(runs, inputs, steps, common, rise, name, centre=0.0, step="1p"):
    """Comparators with DC inputs (one per trim code) and ones whose input
    steps at a time near the clock edge (aperture), one clock edge each."""
    vdd = runs.vdd
    net = runs.netlist
    edge = CLOCK_EDGE
    stop = edge + rise + 120e-12
    lines = [decks.header(runs.setup, name), "vsupply vdd 0 {vdd}\n"]
    units = [(code, level, None) for code, level in inputs] + \
            [(32, None, moment) for moment in steps]
    for index, (code, level, moment) in enumerate(units):
        if moment is None:
            lines.append(f"vinp{index} inp_src{index} 0 {common + level / 2:.6f}\n"
                         f"vinn{index} inn_src{index} 0 {common - level / 2:.6f}\n")
        else:
            when = edge + moment
            low = common + centre / 2 - APERTURE_STEP / 2
            high = common + centre / 2 + APERTURE_STEP / 2
            lines.append(decks.pwl(f"inp{index}", f"inp_src{index}",
                                   [0, when - 1e-12, when + 1e-12, stop], [low, low, high, high]))
            low_n, high_n = 2 * common - high, 2 * common - low
            lines.append(decks.pwl(f"inn{index}", f"inn_src{index}",
                                   [0, when - 1e-12, when + 1e-12, stop], [high_n, high_n, low_n, low_n]))
        lines.append(f"rinp{index} inp_src{index} inp{index} {SOURCE}\n"
                     f"rinn{index} inn_src{index} inn{index} {SOURCE}\n")
        lines.append(decks.pwl(f"clk{index}", f"clk_src{index}",
                               [0, edge, edge + rise, stop], [0, 0, vdd, vdd]))
        lines.append(f"rclk{index} clk_src{index} clk{index} 100\n")
        nets = {"inp": f"inp{index}", "inn": f"inn{index}", "clk": f"clk{index}",
                "q": f"q{index}", "qb": f"qb{index}"}
        nets.update({f"trim{bit}": f"trim{index}_{bit}" for bit in range(6)})
        lines.append(net.instance(f"cmp{index}", "rx_comparator", nets))
        lines.append(decks.static_sources({f"trim{index}_{bit}": (code >> bit) & 1
                                           for bit in range(6)}))
        lines.append(f"cq{index} q{index} 0 {FLOP_INPUT}\n")
    lines += [f".options method=gear klu rshunt={SHUNT}\n", f".tran 0.5p {stop:.4e} 0 {step}\n",
              ".control\nrun\n"]
    lines += [f"meas tran decision{index} find v(q{index}) at={stop - 2e-12:.4e}\n"
              for index in range(len(units))]
    lines += [f"meas tran crossing{index} when v(clk{index})={vdd / 2:.4f} rise=1\n"
              for index in range(len(units))]
    lines += ["echo model_run_done = 1\n.endc\n.end\n"]
    return "".join(lines), len(units)


def comparator_runs(runs, common, rise):
    """Flip level of a comparator at each of TRIM_CODES, by bisection of
    parallel instances, then its aperture at mid trim. The offset that adds
    to the input is minus the flip level."""
    vdd = runs.vdd
    low = np.full(len(TRIM_CODES), -TRIM_SPAN)
    high = np.full(len(TRIM_CODES), TRIM_SPAN)
    for iteration in range(BISECTIONS):
        levels = (low + high) / 2
        deck, count = comparator_deck(runs, list(zip(TRIM_CODES, levels)), [], common, rise,
                                      "comparator offset against trim", step=OFFSET_STEP)
        ones, _ = decisions(runs, f"comparator_{iteration}", deck, count)
        high = np.where(ones, levels, high)
        low = np.where(ones, low, levels)
    flips = (low + high) / 2
    if np.any(np.abs(flips) > TRIM_SPAN * (1 - 2.0 ** (1 - BISECTIONS))):
        raise ModelError("a comparator flip level lies at the edge of the bisection range")

    # a step before the aperture decides for the later level
    early, late = APERTURE_SPAN
    centre = flips[TRIM_CODES.index(32)]
    for iteration in range(APERTURE_BISECTIONS):
        moment = (early + late) / 2
        deck, count = comparator_deck(runs, [], [moment], common, rise, "comparator aperture",
                                      centre=centre)
        ones, found = decisions(runs, f"aperture_{iteration}", deck, count)
        if ones[0]:
            early = moment
        else:
            late = moment
    if early == APERTURE_SPAN[0] or late == APERTURE_SPAN[1]:
        raise ModelError("the aperture lies at the edge of its bisection range")

    # from the clock pin's own vdd/2 crossing, as the lane's rck edges are read
    if "crossing0" not in found:
        raise ModelError("the aperture run printed no clock crossing")
    return -flips, CLOCK_EDGE + (early + late) / 2 - found["crossing0"]


def decisions(runs, name, deck, count):
    found = runs.run(name, deck)
    ones = []
    for index in range(count):
        key = f"decision{index}"
        if key not in found:
            raise ModelError(f"comparator run {name} printed no {key}")
        ones.append(found[key] > runs.vdd / 2)
    return np.array(ones), found


def trim_table(codes, offsets):
    """Offset at every trim code from a binary-weighted fit to the first
    FITTED_TRIMS codes; returns the table and the worst held-out miss."""
    codes = np.asarray(codes)
    bits = ((codes[:, None] >> np.arange(6)) & 1).astype(float)
    design = np.hstack([np.ones((codes.size, 1)), bits])
    weights, *_ = np.linalg.lstsq(design[:FITTED_TRIMS], offsets[:FITTED_TRIMS], rcond=None)
    every = ((np.arange(64)[:, None] >> np.arange(6)) & 1).astype(float)
    table = weights[0] + every @ weights[1:]
    miss = float(np.max(np.abs(design[FITTED_TRIMS:] @ weights - offsets[FITTED_TRIMS:])))
    return table, miss


# ----------------------------------------------------------------------------
# Forwarded clock chain
# ----------------------------------------------------------------------------

TURN = 125e-12           # one 8 GHz period
START = 1.5e-9           # power-up and clock receiver settling
ROT_HOLD = 500e-12       # two 4 GHz periods; the second gives the code's edges
ROT_SETTLE = ROT_HOLD - 4 * UI   # an rck edge this soon after a code change may be unsettled
ROT_MEASURED = range(0, 64, 4)   # thermometer steps interpolate between these
DCC_HOLD = 250e-12
LAUNCH_LAG = 430e-12     # code change after a ck2 source edge, clear of every tck2 edge
LAUNCH_LATE = 350e-12    # slowest tck2 delay and margin
LAUNCH_SETTLE = 280e-12  # tck edges this long after the tck2 edge that took the code
LAUNCH_CLEARANCE = 60e-12
LAUNCH_KEEP = 40e-12     # tck edges this soon after the next take still hold the code
# The TX path starts from rest, and at ff_cold its divider and tck2 came up
# as late as 1.8 ns, so every TX path window opens after this.
TX_START = 2.5e-9
LATE_START = TX_START
LATE_SAMPLE = 6 * UI
DIVIDER_LOAD = "{2f*cap_scale}"    # tx_clock_buffer input on each ck4 and ck2
HELD_INPUT = 0.02        # V between the comparator inputs while only their clocks matter


# rx_retimer's clock inverters on each rck phase: fins of the first and the
# second, then the load on each output (0.2 fF a flop clock pin, 0.15 fF of
# wire, and on clock180 the 5-fin third inverter and the 3 fF spine)
RETIMER_CLOCKS = {"rck_0":   (2, 2, "0.55f", "0.55f"),
                  "rck_90":  (1, 1, "0.35f", "0.35f"),
                  "rck_180": (2, 5, "0.15f", "5.9f"),
                  "rck_270": (2, 2, "0.55f", "0.55f")}


def trim_nets(net):
    """tx_clock_buffer's width trim pins at their reset codes, the top bit of
    each field set and the rest clear."""
    fields = [pin for pin in net.pins["tx_clock_buffer"] if pin.startswith(("txphase", "txdist"))]
    return {pin: "vdd" if pin[-1] == "4" else "0" for pin in fields}


def clock_front(runs, stop, dcc_schedule):
    """Forwarded clock from the far bench source through the clock pair,
    the pads, clk_receiver, clk_dcc and the TX clk_divider."""
    vdd = runs.vdd
    net = runs.netlist
    lines = [decks.header(runs.setup, "model clock chain", channel=True),
             f"vsupply vdd 0 {decks.supply_pwl()}\n",
             "xclocks ckp ckpf ckn cknf clock_pair\n",
             decks.pwl("ckp", "ckp_src", *decks.square(2 * UI, FIRST_RISE, stop, vdd)),
             decks.pwl("ckn", "ckn_src", *decks.square(2 * UI, FIRST_RISE, stop, vdd, invert=True)),
             "rckp ckp_src ckpf 50\nrckn ckn_src cknf 50\n",
             f"cckp ckpf 0 {PAD}\ncckn cknf 0 {PAD}\ncpadckp ckp 0 {PAD}\ncpadckn ckn 0 {PAD}\n",
             net.instance("receiver", "clk_receiver"),
             net.instance("dcc", "clk_dcc"),
             net.instance("divider", "clk_divider")]
    for node in ("c8p", "c8n", "d8p", "d8n", "ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2"):
        lines.append(f"cw{node} {node} 0 {SPINE}\n")
    lines.append(f"cwduty duty 0 {WIRE}\n")
    levels = [(moment, {f"dcc{bit}": (code >> bit) & 1 for bit in range(4)})
              for moment, code in dcc_schedule]
    lines.append(decks.stepped_sources(levels, stop, vdd) if len(levels) > 1
                 else decks.static_sources(levels[0][1]))
    return "".join(lines)


FIRST_RISE = 100e-12


def uic_transient(stop, outputs, klu=True):
    return transient(stop, outputs, klu).replace(f" {MAX_STEP}\n", f" {MAX_STEP} uic\n", 1)


def rotator_run(runs, common):
    """Sampling clocks for rot 0..63, one measured code each ROT_HOLD after START.

    The rotator drives the RX clk_divider, whose outputs carry the clock
    loads of the four comparators and the retimer as in the lane, built
    from their cores and first clock inverters. Returns rck rising edges
    (s, from the far clock launch) per phase and code, and the mean 0-100%
    rise time of the rck edges.
    """
    vdd = runs.vdd
    net = runs.netlist
    if "d8p" not in net.pins["clk_rotator"]:
        raise ModelError("clk_rotator has the old pins; the model needs the 8 GHz rotator")
    stop = START + len(ROT_MEASURED) * ROT_HOLD + 10e-12
    lines = [clock_front(runs, stop, [(0.0, 8)])]
    lines.append(net.instance("rotator", "clk_rotator"))
    lines.append(net.instance("rxdivider", "clk_divider",
                              {"d8p": "clk8", "d8n": "clk8b", "ck4_0": "rck_0", "ck4_90": "rck_90",
                               "ck4_180": "rck_180", "ck4_270": "rck_270", "ck2": "rxck2"}))
    for node in ("clk8", "clk8b", "rck_0", "rck_90", "rck_180", "rck_270", "rxck2"):
        lines.append(f"cw{node} {node} 0 {SPINE}\n")
    lines.append(f"vcommonp outp 0 {common + HELD_INPUT / 2:.5f}\n"
                 f"vcommonn outn 0 {common - HELD_INPUT / 2:.5f}\n")
    lines += [comparator_clock_load(net, index) for index in range(4)]
    lines.append(retimer_clock_load(net))
    schedule = [(0.0 if slot == 0 else START + slot * ROT_HOLD, decks.rotator_levels(net, code))
                for slot, code in enumerate(ROT_MEASURED)]
    lines.append(decks.stepped_sources(schedule, stop, vdd))
    lines.append("vc_load load 0 {vdd}\n")
    outputs = ["v(rck_0)", "v(rck_90)", "v(rck_180)", "v(rck_270)", "v(d8p)", "v(clk8)"]
    runs.run("rotator", "".join(lines) + uic_transient(stop, outputs))
    table = runs.table("rotator", outputs)
    time = table["time"]

    edges, filled = code_edges(time, [table[name] for name in outputs[:4]], vdd, ROT_MEASURED)
    rise = rise_time(time, table["v(rck_0)"], vdd, START, stop)
    return edges, rise, filled


def retimer_clock_load(net):
    """The retimer's load on each rck phase: its first clock inverter, the
    inverter after it, and capacitors for the flop clock pins behind them."""
    lines = []
    for node, (first, second, middle, far) in RETIMER_CLOCKS.items():
        expected = [("nmos_lvt", first), ("pmos_lvt", first)]
        if net.gate_loads("rx_retimer", node) != expected:
            raise ModelError(f"rx_retimer no longer loads {node} with one {first}-fin inverter")
        name = node.replace("rck_", "retimer")
        lines += [f"np{name}a {name}b {node} vdd vdd pmos_lvt l=20n nfin={first}\n",
                  f"nn{name}a {name}b {node} 0 0 nmos_lvt l=20n nfin={first}\n",
                  f"np{name}b {name}c {name}b vdd vdd pmos_lvt l=20n nfin={second}\n",
                  f"nn{name}b {name}c {name}b 0 0 nmos_lvt l=20n nfin={second}\n",
                  f"c{name}b {name}b 0 {{{middle}*cap_scale}}\n",
                  f"c{name}c {name}c 0 {{{far}*cap_scale}}\n"]
    return "".join(lines)


# rx_comparator devices kept as the rotator run's clock load: the StrongARM
# core, the first inverter of each output buffer and the trim varactors. The
# trim decode, the second inverters and the SR latch never see rck.
COMPARATOR_CORE = ("ninp", "ninn", "ntail", "nlatchp", "nlatchn", "nloadp", "nloadn",
                   "nrstop", "nrston", "nrstlp", "nrstln", "nbufs1p", "nbufs1n",
                   "nbufr1p", "nbufr1n")
COMPARATOR_BUFFER_LOAD = "{0.35f*cap_scale}"   # second inverter on sethigh and resethigh


def comparator_clock_load(net, index):
    """rx_comparator's core at trim 32 on rck_(90 index), taken from the
    netlist itself, with its inputs on outp/outn.

    Only the clock edge is measured here, and the core alone gives the same
    rck edges as the whole comparator, for a third of the devices.
    """
    elements = net.elements("rx_comparator")
    names = {fields[0].lower() for fields in elements}
    missing = [name for name in COMPARATOR_CORE if name not in names]
    if missing:
        raise ModelError(f"rx_comparator has no {', '.join(missing)}, which the rotator run keeps")
    prefix = f"core{index}"
    # trim 32: bit 5 set, bits 4 to 0 clear
    fixed = {"inp": "outp", "inn": "outn", "clk": f"rck_{90 * index}", "vdd": "vdd", "vss": "0"}
    for bit in range(6):
        fixed[f"tbar{bit}"] = "0" if bit == 5 else "vdd"
        fixed[f"ttrue{bit}"] = "vdd" if bit == 5 else "0"

    def node(name):
        return fixed.get(name.lower(), prefix + name.lower())

    lines, kept_nets = [], set()
    for fields in elements:
        name = fields[0].lower()
        if name[0] == "n" and (name in COMPARATOR_CORE or name.startswith("nvar")):
            nodes = [node(item) for item in fields[1:5]]
            kept_nets.update(item for item in nodes if item.startswith(prefix))
            lines.append(" ".join([f"n{prefix}{name[1:]}"] + nodes + fields[5:]) + "\n")
    for fields in elements:
        if fields[0].lower()[0] == "c" and node(fields[1]) in kept_nets:
            lines.append(" ".join([f"c{prefix}{fields[0][1:]}", node(fields[1]), node(fields[2])]
                                  + fields[3:]) + "\n")
    for output in ("sethigh", "resethigh"):
        lines.append(f"c{prefix}{output}load {prefix}{output} 0 {COMPARATOR_BUFFER_LOAD}\n")
    return "".join(lines)


def code_edges(time, clocks, vdd, measured=None):
    """Rising edge of each rck phase for each rot code, from the far clock launch.

    The codes in `measured` (all 64 by default) were held in turn. Each
    code's edges are those of the last 4 GHz period of its hold, at least
    ROT_SETTLE after the change. A hold that holds none of a phase is
    filled in from the codes either side, and codes between the measured
    ones are interpolated. Returns the edges of all 64 codes and the count
    of measured codes filled in.
    """
    measured = np.arange(64) if measured is None else np.asarray(measured)
    stride = int(measured[1] - measured[0])
    slots = len(measured)
    changes = START + ROT_HOLD * np.arange(slots)
    edges = np.full((4, slots), np.nan)
    for phase, values in enumerate(clocks):
        found = timing.crossings(time, values, vdd / 2, True, START, changes[-1] + ROT_HOLD)
        owner = np.searchsorted(changes, found, side="right") - 1
        settled = found - changes[owner] >= ROT_SETTLE
        for code, moment in zip(owner[settled], found[settled]):
            edges[phase, code] = moment - FIRST_RISE
    filled = int(np.count_nonzero(np.isnan(edges)))
    if filled > max(2, slots // 8) or np.any(np.isnan(edges[:, 0])) or np.any(np.isnan(edges[:, -1])):
        raise ModelError(f"{filled} rot codes gave no rck edge")
    # take out the whole periods between codes, then fill the gaps
    period = 4 * UI
    for phase in range(4):
        known = ~np.isnan(edges[phase])
        values = edges[phase, known]
        moves = np.diff(values)
        moves -= period * np.round(moves / period)
        values = values[0] + np.concatenate([[0.0], np.cumsum(moves)])
        edges[phase] = np.interp(measured, measured[known], values)
    steps = np.abs(np.diff(edges, axis=1))
    if np.any(steps > 12e-12 * stride):
        raise ModelError(f"an rck edge moves {steps.max() * 1e12:.1f} ps between adjacent rot codes")
    # code 64 shares the weights of code 0, one 8 GHz period further on
    codes = np.arange(64)
    turn = 2 * UI
    every = np.array([np.interp(codes, np.append(measured, 64),
                                np.append(row, row[0] + np.sign(row[-1] - row[0]) * turn))
                      for row in edges])
    return every, filled


def rise_time(time, values, vdd, start, stop):
    low = timing.crossings(time, values, 0.2 * vdd, True, start, stop)
    high = timing.crossings(time, values, 0.8 * vdd, True, start, stop)
    pairs = [high[high > moment][0] - moment for moment in low if np.any(high > moment)]
    if not pairs:
        raise ModelError("no rising edge to take a rise time from")
    return float(np.median(pairs)) / 0.6


def duty_run(runs):
    """Duty of d8p and the duty detector input for each dcc code."""
    vdd = runs.vdd
    stop = START + 16 * DCC_HOLD + 10e-12
    schedule = [(0.0 if code == 0 else START + code * DCC_HOLD, code) for code in range(16)]
    lines = [clock_front(runs, stop, schedule)]
    lines.append(f"crotator_in_p d8p 0 {DIVIDER_LOAD}\ncrotator_in_n d8n 0 {DIVIDER_LOAD}\n")
    for node in ("ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2"):
        lines.append(f"cbuffer_{node} {node} 0 {DIVIDER_LOAD}\n")
    outputs = ["v(d8p)", "v(d8n)"]
    runs.run("duty", "".join(lines) + uic_transient(stop, outputs))
    table = runs.table("duty", outputs)
    time = table["time"]
    inputs, highs = np.zeros(16), np.zeros(16)
    for code in range(16):
        start = START + code * DCC_HOLD + TURN
        rises = timing.crossings(time, table["v(d8p)"], vdd / 2, True, start - TURN / 2, start + TURN)
        if rises.size == 0:
            raise ModelError(f"d8p has no edge at dcc {code}")
        first = rises[0]
        falls = timing.crossings(time, table["v(d8p)"], vdd / 2, False, first, first + TURN)
        if falls.size != 1:
            raise ModelError(f"d8p has no single falling edge in a period at dcc {code}")
        highs[code] = (falls[0] - first) / TURN
        grid = np.linspace(first, first + TURN, 501)
        inputs[code] = float(np.mean(np.interp(grid, time, table["v(d8p)"])
                                     - np.interp(grid, time, table["v(d8n)"])))
    return inputs, highs


def launch_runs(runs):
    """Local pad edges for every launch code, referenced to the far clock launch.

    One run drives the whole TX path at launch 0 from the forwarded clock
    and gives the delay from the tck edges to the pad edges. A second run
    steps the TX clock buffer alone, driven by bench quadrature with real
    edges, through the eight codes, which moves the tck edges. Returns the
    pad phase of every code and notes with the span and the largest and
    smallest step of the trim.
    """
    vdd = runs.vdd
    net = runs.netlist
    sample = 2 * UI * 4
    stop = TX_START + max(sample, LATE_SAMPLE) + 10e-12

    # whole TX path at launch 0, the replica's late pins on the serializer's
    # late outputs as in the lane
    groups = late_groups(net)
    late_outputs = [output for outputs, _, _ in groups for output in outputs]
    wired = {pin: output for outputs, pins, _ in groups for output, pin in zip(outputs, pins)}
    lines = [clock_front(runs, stop, [(0.0, 8)]),
             f"crotator_in_p d8p 0 {DIVIDER_LOAD}\ncrotator_in_n d8n 0 {DIVIDER_LOAD}\n",
             net.instance("txclock", "tx_clock_buffer", trim_nets(net)),
             net.instance("serial", "tx_serializer"),
             net.instance("driver", "tx_driver"),
             net.instance("replica", "tx_replica", wired),
             net.instance("ctle", "rx_ctle"),
             *idle_line()]
    for node in ("tck_0", "tck_90", "tck_180", "tck_270", "tck2"):
        lines.append(f"cw{node} {node} 0 {SPINE}\n")
    lines.append(f"cwtxd txd 0 {WIRE}\ncwtxdb txdb 0 {WIRE}\ncwref ref 0 {WIRE}\n"
                 + "".join(f"cw{name} {name} 0 {WIRE}\n" for name in late_outputs) +
                 f"coutp outp 0 {{{STAND_IN_LOAD}*cap_scale}}\ncoutn outn 0 {{{STAND_IN_LOAD}*cap_scale}}\n")
    levels = {f"d{bit}": bit % 2 for bit in range(8)}
    levels.update({"mid": 0, "cal": 0, "peak1": 1, "peak0": 0, "launch2": 0, "launch1": 0,
                   "launch0": 0})
    levels.update(code_levels(REFERENCE))
    lines.append(decks.static_sources(levels))
    outputs = ["v(pad)", "v(tck_0)", "v(tck_90)", "v(tck_180)", "v(tck_270)", "v(txd)"] + \
              [f"v({outputs[0]})" for outputs, _, _ in groups]
    runs.run("launch_path", "".join(lines) + uic_transient(stop, outputs))
    table = runs.table("launch_path", outputs)
    time = table["time"]
    window = (TX_START, TX_START + sample)
    late = {outputs[0]: late_path(time, table["v(txd)"], table[f"v({outputs[0]})"], vdd,
                                  (LATE_START, LATE_START + LATE_SAMPLE + 10e-12), delay)
            for outputs, _, delay in groups}
    pad_edges = np.concatenate([timing.crossings(time, table["v(pad)"], vdd / 2, rising, *window)
                                for rising in (True, False)])
    tck_edges = np.concatenate([timing.crossings(time, table[name], vdd / 2, True, *window)
                                for name in outputs[1:5]])
    if pad_edges.size < 4 or tck_edges.size < 4:
        raise ModelError("the TX path gave too few pad or tck edges at launch 0")
    pad_phase = timing.phase(pad_edges - FIRST_RISE, UI)
    tck_phase = timing.phase(tck_edges - FIRST_RISE, UI)
    path_delay = (pad_phase - tck_phase) % UI

    # TX clock buffer alone, launch codes stepped
    tck2_period = 8 * UI
    stop = FIRST_RISE + 10 * tck2_period + LAUNCH_LATE
    lines = [decks.header(runs.setup, "model TX clock buffer codes"),
             "vsupply vdd 0 pwl(0 0 100p {vdd})\n"]
    for index, name in enumerate(("ck4_0", "ck4_90", "ck4_180", "ck4_270")):
        lines.append(decks.pwl(f"src{index}", f"{name}_src",
                               *decks.square(4 * UI, FIRST_RISE + index * UI, stop, vdd)))
        lines.append(f"rsrc{index} {name}_src {name} 100\ncw{name} {name} 0 {SPINE}\n")
    lines.append(decks.pwl("srcck2", "ck2_src", *decks.square(tck2_period, FIRST_RISE, stop, vdd)))
    lines.append(f"rsrcck2 ck2_src ck2 100\ncwck2 ck2 0 {SPINE}\n")
    lines.append(net.instance("txclock", "tx_clock_buffer", trim_nets(net)))
    for node in ("tck_0", "tck_90", "tck_180", "tck_270", "tck2"):
        lines.append(f"cw{node} {node} 0 {SPINE}\ncserial_{node} {node} 0 {DIVIDER_LOAD}\n")
    # the first cycle is left out, because at ss_cold tck2 starts late
    changes = FIRST_RISE + LAUNCH_LAG + tck2_period * np.arange(1, 9)
    schedule = [(0.0 if code == 0 else changes[code], launch_pins(code)) for code in range(8)]
    lines.append(decks.stepped_sources(schedule, stop, vdd))
    outputs = ["v(tck_0)", "v(tck_90)", "v(tck_180)", "v(tck_270)", "v(tck2)"]
    runs.run("launch_codes", "".join(lines) + uic_transient(stop, outputs))
    table = runs.table("launch_codes", outputs)
    time = table["time"]
    takes = timing.crossings(time, table["v(tck2)"], vdd / 2, True, FIRST_RISE, stop)
    phases = launch_phases(time, [table[name] for name in outputs[:4]], takes, changes, vdd)
    moved = (phases - phases[0] + UI / 2) % UI - UI / 2
    moved = np.unwrap(moved * 2 * np.pi / UI) * UI / (2 * np.pi)
    steps = np.diff(moved)
    return (pad_phase + moved) % UI, {"tx_path_delay_ps": path_delay * 1e12,
                                      "late": {name: [delay * 1e12, sign]
                                               for name, (delay, sign) in late.items()},
                                      "launch_span_ps": float(moved[-1] - moved[0]) * 1e12,
                                      "launch_step_max_ps": float(steps.max()) * 1e12,
                                      "launch_step_min_ps": float(steps.min()) * 1e12}


def late_path(time, txd, txlate, vdd, window, delay):
    """A late output against txd in the TX path, which sends 1010: the time
    of each of its edges from the txd edge `delay` UI before it, less those
    UI, and +1 when that edge goes the same way as the txd edge.

    1010 repeats every 2 UI, so the txd edge `delay` mod 2 UI before stands
    for it, which keeps the run short. The whole UI come from the output's
    name (late_delay) and are not measured here."""
    rises = timing.crossings(time, txd, vdd / 2, True, *window)
    falls = timing.crossings(time, txd, vdd / 2, False, *window)
    late_rises = timing.crossings(time, txlate, vdd / 2, True, *window)
    late_falls = timing.crossings(time, txlate, vdd / 2, False, *window)
    if min(rises.size, falls.size, late_rises.size, late_falls.size) < 2:
        raise ModelError("the TX path gave too few txd or txlate edges")
    edges = np.sort(np.concatenate([rises, falls]))
    if np.any(np.abs(np.diff(edges) - UI) > UI / 4):
        raise ModelError("txd does not toggle every UI in the launch run")
    late = np.concatenate([late_rises, late_falls])
    ways = np.concatenate([np.ones(late_rises.size), -np.ones(late_falls.size)])
    delays, signs = [], []
    for edge in edges:
        target = edge + (delay % 2) * UI
        if target + UI / 2 > window[1]:
            break
        nearest = int(np.argmin(np.abs(late - target)))
        if abs(late[nearest] - target) > UI / 2:
            continue
        delays.append(late[nearest] - target)
        signs.append(ways[nearest] * (1 if edge in rises else -1))
    if len(delays) < 2 or abs(sum(signs)) != len(signs):
        raise ModelError(f"a late output does not follow txd {delay} UI later")
    return float(np.mean(delays)), int(signs[0])


def launch_phases(time, clocks, takes, changes, vdd):
    """Phase of the tck edges for each launch code, each code set at its
    time in `changes`.

    The buffer takes a code on the first tck2 rise after it changes and
    keeps it until the next change is taken. The last rising edge of each
    phase from LAUNCH_SETTLE after the take up to LAUNCH_KEEP after the next
    take is used, a window longer than one tck period. Edges up to then
    still belong to the code, because the slices move only after the
    register and the decode.
    """
    phases = []
    for code, moment in enumerate(changes):
        if takes.size and np.min(np.abs(takes - moment)) < LAUNCH_CLEARANCE:
            raise ModelError(f"launch {code} changes within {LAUNCH_CLEARANCE * 1e12:.0f} ps of a tck2 edge")
        later = takes[takes > moment]
        following = takes[takes > moment + 8 * UI] if code == len(changes) - 1 else \
            takes[takes > changes[code + 1]]
        if later.size == 0 or following.size == 0:
            raise ModelError(f"no tck2 edge took launch {code} or the code after it")
        start, end = later[0] + LAUNCH_SETTLE, following[0] + LAUNCH_KEEP
        edges = [timing.crossings(time, values, vdd / 2, True, start, end) for values in clocks]
        if any(found.size == 0 for found in edges):
            raise ModelError(f"the TX clock buffer gave no edge on a phase at launch {code}")
        edges = np.array([found[-1] for found in edges])
        phases.append(timing.phase(edges - FIRST_RISE, UI))
    return np.array(phases)


# ----------------------------------------------------------------------------
# Receiver from the runs
# ----------------------------------------------------------------------------

EDGE_CLEARANCE = 0.25 * UI  # echo checks skip phases this near a local edge
COMPARATOR_NOISE = 1.0e-3    # V rms at the comparator inputs, stated
DUTY_NOISE = 2.0e-3          # V rms at the duty detector inputs, stated
JITTER_RMS = 0.5e-12         # s rms random jitter of every sampling instant, stated


def symbol_and_edge(rise, fall):
    """Symbol pulse and edge table from a rising and a falling step
    response, each taken the way its step goes, on the pulse grid.

    The echo of bits b is sum d_k m(t - kT) + sum |d_k| a(t - kT), d_k the
    move of bit k, with m the mean of the two steps and a half their
    difference; the symbol pulse (m(t) - m(t - T))/2 carries the first sum.
    """
    mean = (rise + fall) / 2
    steps = int(round(UI / GRID))
    earlier = np.concatenate([np.zeros(steps), mean[:-steps]])
    return (mean - earlier) / 2, (rise - fall) / 2


def echo_terms(changes, weights):
    """Change tables of every replica field at the comparator inputs.

    changes maps (((field, code), ...), way) to ref's step response change
    against the reference codes, taken the way the step goes; weights are
    the ref step's increments at the comparator inputs. A field's copies
    stepped both ways give its rise and fall, and a field of EDGE_FIELDS
    moves its own direction's edges alone. Each time
    field's change is scaled by s(gain), fitted on the rising steps at the
    ends of the gain on the scale copies. Returns the tables and the
    held-out copy's rising change against its prediction, both as symbols
    at the comparator inputs.
    """
    def row(move, way=1):
        key = tuple(sorted(move.items()))
        if (key, way) not in changes:
            raise ModelError(f"the code decks hold no copy of {move} stepped {way:+d}")
        return changes[key, way]

    def mapped(move, only=None):
        if only is None:
            rise, fall = row(move, 1), row(move, -1)
        else:
            moved = row(move, only)
            rise = moved if only == 1 else np.zeros(moved.size)
            fall = moved if only == -1 else np.zeros(moved.size)
        symbol, edge = symbol_and_edge(rise, fall)
        return through_ref(symbol, weights), through_ref(edge, weights)

    names = [name for name, _ in REPLICA_FIELDS]
    size = next(iter(changes.values())).size
    scales, held_out = cross_sets()
    tables = {"echo_reference": np.array([float(REFERENCE[name]) for name in names]),
              "echo_scale": np.array([float(names.index(SCALED_BY[name])) if name in SCALED_BY
                                      else -1.0 for name in names])}
    for name in names:
        tables[f"echo_{name}_scale"] = np.ones(1)
    for time, gain in SCALED_BY.items():
        found = {REFERENCE[gain]: 1.0}
        for _, move in [entry for entry in scales if entry[0] == time]:
            shape = row({time: move[time]})
            rest = row(move) - row({gain: move[gain]})
            found[move[gain]] = float(np.dot(rest, shape) / np.dot(shape, shape))
        gains = field_codes(gain, dict(REPLICA_FIELDS)[gain])
        measured = sorted(found)
        tables[f"echo_{time}_scale"] = np.interp(gains, measured, [found[code] for code in measured])
    for name, width in REPLICA_FIELDS:
        codes = field_codes(name, width)
        found = [mapped({name: code}, EDGE_FIELDS.get(name)) if code != REFERENCE[name]
                 else (np.zeros(size), np.zeros(size)) for code in codes]
        tables[f"echo_{name}_codes"] = np.array(codes, dtype=float)
        tables[f"echo_{name}_values"] = np.array([symbol for symbol, _ in found])
        tables[f"echo_{name}_edges"] = np.array([edge for _, edge in found])
    time, gain = HELD_OUT
    scale = np.interp(held_out[gain], field_codes(gain, dict(REPLICA_FIELDS)[gain]),
                      tables[f"echo_{time}_scale"])
    guess = row({gain: held_out[gain]}) + scale * row({time: held_out[time]})
    found = row(held_out)
    return tables, (through_ref(symbol_and_edge(guess, guess)[0], weights),
                    through_ref(symbol_and_edge(found, found)[0], weights))


def build_receiver(setup, log=None):
    from gemtwin.model.receiver import Receiver
    runs = Runs(setup)
    say = log or (lambda text: None)

    dc = dc_runs(runs)
    say("dc and noise runs done")
    edges, rise, filled = rotator_run(runs, dc["common_mode"])
    say("rotator run done")
    launch_times, launch_notes = launch_runs(runs)
    lane_late = {name: (delay * 1e-12, sign) for name, (delay, sign) in launch_notes.pop("late").items()}
    align_late(runs, lane_late)
    say("launch runs done")
    changes, references, late = replica_changes(runs)
    late_miss = max(abs(delay - lane_late[name][0]) if sign == lane_late[name][1] else np.inf
                    for name, (delay, sign) in late.items())
    weights = ref_pulse(runs)
    say("replica code runs done")
    steps = local_steps(runs)
    neighbours = crosstalk_pulses(runs)
    far = flip_pair(runs, "pulses", MAIN_PLAN, loads=True)[0]
    say("pulse runs done")
    trim_offsets, aperture = comparator_runs(runs, dc["common_mode"], rise)
    say("comparator runs done")
    duty_inputs, duty_highs = duty_run(runs)
    say("duty run done")

    # echo from the local pad edge: the reference from the front end, the
    # code changes from the code decks through the ref step
    grid = np.arange(-BEFORE, ECHO_AFTER + GRID / 2, GRID)
    symbol, edge_table = symbol_and_edge(*steps["signal"])
    pad_symbol, _ = symbol_and_edge(*steps["pad"])
    ref_symbol, _ = symbol_and_edge(*steps["ref"])
    edge = pad_edge(grid, pad_symbol)
    terms, cross = echo_terms(changes, weights)
    trims, trim_miss = trim_table(TRIM_CODES, trim_offsets)

    # each comparator after comparator 0 by less than a 4 GHz period, as the
    # divider orders its outputs
    sample_times = edges + aperture
    period = 4 * UI
    sample_times -= period * np.floor((sample_times[:, :1] - sample_times[0, 0]) / period)
    turn = TURN if sample_times[0, -1] > sample_times[0, 0] else -TURN

    # duty trim step where the detector input crosses zero
    crossing = int(np.clip(np.searchsorted(duty_inputs, 0.0), 1, 15))
    highs_step = abs(duty_highs[crossing] - duty_highs[crossing - 1]) * TURN
    if np.any(np.diff(duty_inputs) <= 0):
        raise ModelError("the duty detector input does not rise with the dcc code")

    tables = {"pulse_step": GRID, "far_start": -BEFORE, "far_values": far["signal"],
              "echo_start": -BEFORE - edge, "echo_values": symbol, "echo_edge_values": edge_table,
              **terms,
              "neighbour_starts": np.full(4, -BEFORE), "neighbour_values": neighbours,
              "neighbour_launches": np.full(4, NEIGHBOUR_LAUNCH),
              "launch_times": launch_times, "sample_times": sample_times,
              "dac_offsets": dc["dac_offsets"], "trim_offsets": np.tile(trims, (4, 1)),
              "duty_inputs": duty_inputs, "cal_offset": dc["cal_offset"],
              "dc_offset": dc["dc_offset"], "supply_offset_per_volt": dc["supply_offset_per_volt"],
              "supply_difference": float(setup.get("supply_difference", 0.0)),
              "noise_ctle": dc["noise_ctle"], "noise_comparator": COMPARATOR_NOISE,
              "noise_duty": DUTY_NOISE, "jitter_rms": JITTER_RMS, "duty_residue": highs_step / 2,
              "peak": 2.0, "turn": turn}
    notes = {"source": "block runs", "corner": setup["corner"],
             "cpu_seconds": runs.cpu, "aperture_ps": aperture * 1e12,
             "rck_rise_ps": rise * 1e12, "rot_codes_filled": filled,
             "trim_held_out_miss_mv": trim_miss * 1e3,
             "pad_edge_ps": edge * 1e12, "common_mode_v": dc["common_mode"],
             "duty_high": list(duty_highs), "late_miss_ps": late_miss * 1e12,
             "late": {name: [delay * 1e12, sign] for name, (delay, sign) in runs.late.items()},
             **launch_notes}
    receiver = Receiver(tables, notes)

    # held-out copy against its prediction, away from the local edges
    guess, found = cross
    away = edge_clear(grid, symbol)
    receiver.notes["echo_held_out_miss_mv"] = float(np.max(np.abs(guess - found)[away])) * 1e3
    receiver.notes["echo_held_out_peak_mv"] = float(np.max(np.abs(found)[away])) * 1e3
    receiver.notes["echo_scales"] = {name: [float(value) for value in receiver.tables[f"echo_{name}_scale"]]
                                     for name in SCALED_BY}

    # the first code deck's reference copies against the front end's ref,
    # away from the local edges, where 2 ps steps leave some 20 mV of edge
    # placement between any two decks
    deck_symbol, _ = symbol_and_edge(*references)
    reach = (grid[:deck_symbol.size] <= DECK_LENGTHS[0] - UI) & away[:deck_symbol.size]
    receiver.notes["echo_ref_deck_miss_mv"] = float(
        np.max(np.abs(deck_symbol - ref_symbol[:deck_symbol.size])[reach])) * 1e3
    return receiver


def edge_clear(grid, symbol):
    """Grid points at least EDGE_CLEARANCE from every local edge, the edges
    placed by the echo's largest glitch."""
    glitch = grid[int(np.argmax(np.abs(symbol)))]
    return np.abs((grid - glitch + UI / 2) % UI - UI / 2) > EDGE_CLEARANCE
