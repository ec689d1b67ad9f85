# ----------------------------------------------------------------------------
# make_rx_margin_dac.py : writes the margin DAC netlist and testbench
# ----------------------------------------------------------------------------
import argparse
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gemtwin import codes  # noqa: E402

NETLIST = ROOT / "spice" / "rx_margin_dac.sp"
BENCH = ROOT / "benches" / "blocks" / "rx_margin_dac.cir"
RULE = "* " + "-" * 76
WIRE = "{0.15f*cap_scale*wire_scale}"

SEGMENTS = codes.DAC_SEGMENTS
SPLIT = codes.DAC_SPLIT
SIDES = ("a", "b")
DIVIDER_STACK = 6
SOURCE_STACK = 4
SOURCE_FINS = 2
REF_RESISTOR = "4.7k"
TAP_TOP = "80k"
TAP_BOTTOM = "120k"
AMP_PAIR = 32
AMP_LOAD = 16
LOAD_STACK = 2
AMP_TAIL = "20k"
BIAS_CAP = "100f"
LEAK_SWITCH = 4
MIRROR_FINS = 192


def pin_names():
    names = list(codes.dac_pins(0))
    groups = ("dacsign", "dacfull", "dacpart", "daclsb")
    return [name for group in groups for name in names if name.rstrip("0123456789") == group]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

class Netlist:
    def __init__(self, sigma=0.0, seed=None):
        self.lines = []
        self.wires = []
        self.devices = 0
        self.sigma = sigma
        self.draw = random.Random(seed)

    def section(self, title):
        self.lines += ["", RULE, f"* {title}", RULE]

    def text(self, line=""):
        self.lines.append(line)

    def wire(self, *nets):
        for net in nets:
            if net not in self.wires and net not in ("vdd", "vss", "outp", "outn"):
                self.wires.append(net)

    def device(self, name, d, g, s, kind, nfin, why):
        bulk, model = ("vdd", "pmos_lvt") if kind == "p" else ("vss", "nmos_lvt")
        extra = ""
        if self.sigma:
            shift = self.draw.gauss(0.0, self.sigma / math.sqrt(nfin))
            extra = f" delvtrand={shift:.5f}"
        line = f"{name:<11} {d:<8} {g:<9} {s:<8} {bulk} {model} l=20n nfin={nfin}{extra}"
        self.lines.append(f"{line:<78} $ {why}")
        self.devices += 1
        self.wire(d, g, s)

    def resistor(self, name, a, b, value):
        self.lines.append(f"{name:<11} {a:<8} {b:<9} {{{value}*res_scale}}")
        self.wire(a, b)

    def capacitor(self, name, a, b, value):
        self.lines.append(f"{name:<11} {a:<8} {b:<9} {{{value}*cap_scale}}")
        self.wire(a, b)


def build(sigma=0.0, seed=None):
    net = Netlist(sigma, seed)

    net.section("Reference")
    net.text("* An amplifier holds nrefx at a fixed fraction of vdd, so the segment")
    net.text("* current is a share of vdd over a resistor of the CTLE load's kind, and")
    net.text("* the range in volts moves only with vdd. A diode-connected stack set")
    net.text("* (vdd - vgs) over the resistor instead, which lost 31% of the range at")
    net.text("* ss_hot with the passives 15% low.")
    net.resistor("rref", "vdd", "nrefx", REF_RESISTOR)
    for level in reversed(range(SOURCE_STACK)):
        high = "nrefx" if level == SOURCE_STACK - 1 else f"nref{level + 1}"
        low = "vss" if level == 0 else f"nref{level}"
        net.device(f"nnref{level}", high, "nbias", low, "n", 8 * SOURCE_FINS,
                   f"{8 * SOURCE_FINS} fins: eight segment sources, stack of {SOURCE_STACK} as in a segment")
    net.text()
    net.text("* tap at 0.6 vdd")
    net.resistor("rtaptop", "vdd", "ntap", TAP_TOP)
    net.resistor("rtapbot", "ntap", "vss", TAP_BOTTOM)
    net.text()
    net.text("* bias amplifier")
    net.text("* nbias gates every segment source as well, so its capacitor sets the")
    net.text("* loop's dominant pole and absorbs the segments' drain steps at each carry.")
    net.device("nnampx", "nampm", "nrefx", "namps", "n", AMP_PAIR,
               f"{AMP_PAIR} fins: 6.3 mV pair sigma, 2.2% of the range")
    net.device("nnampt", "nbias", "ntap", "namps", "n", AMP_PAIR, f"{AMP_PAIR} fins: matches the nrefx side")
    for name, drain in (("npampm", "nampm"), ("npampo", "nbias")):
        for level in range(LOAD_STACK):
            high = drain if level == 0 else f"{name}_{level}"
            low = "vdd" if level == LOAD_STACK - 1 else f"{name}_{level + 1}"
            net.device(f"{name}{level}", high, "nampm", low, "p", AMP_LOAD,
                       f"{AMP_LOAD} fins: stack of {LOAD_STACK}, nampm near nbias at tt")
    net.resistor("rampt", "namps", "vss", AMP_TAIL)
    net.capacitor("cbias", "nbias", "vss", BIAS_CAP)
    net.text()
    net.text("* splitter gate")
    net.text("* The divider stacks' common source sits near 0.3 V, just under the source")
    net.text("* node of a full segment, so a segment's current changes little when it")
    net.text("* moves from the divider to the bus at its carry.")
    net.resistor("rcastop", "vdd", "ncas", "50k")
    net.device("nncas1", "ncas", "ncas", "ncasm", "n", 2, "2 fins: an eighth's current density")
    net.device("nncas0", "ncasm", "ncas", "ncass", "n", 2, "2 fins: stack as in a divider branch")
    net.resistor("rcasbot", "ncass", "vss", "300k")

    net.section("Code inverters")
    net.device("npsign", "signb", "dacsign", "vdd", "p", 1, "1 fin: static level")
    net.device("nnsign", "signb", "dacsign", "vss", "n", 1, "1 fin: static level")
    for index in range(SPLIT - 1):
        net.device(f"nplsb{index}", f"lsbb{index}", f"daclsb{index}", "vdd", "p", 1, "1 fin: static level")
        net.device(f"nnlsb{index}", f"lsbb{index}", f"daclsb{index}", "vss", "n", 1, "1 fin: static level")

    net.section("Sign steering")
    net.text("* PMOS switches on both buses, because the sink bus sits near 0.4 V where")
    net.text("* an NMOS switch would have under 0.3 V of gate drive.")
    net.device("npsrcp", "outp", "dacsign", "pbus", "p", 32, "32 fins: 22 mV at full scale, ss_cold")
    net.device("npsrcn", "outn", "signb", "pbus", "p", 32, "32 fins: matches the outp side")
    net.device("npsinkn", "nbusa", "dacsign", "outn", "p", 32, "32 fins: 42 mV at full scale, ss_cold")
    net.device("npsinkp", "nbusa", "signb", "outp", "p", 32, "32 fins: matches the outn side")

    net.section("Source mirror")
    net.text("* Bank b is a copy of bank a, and its bus current is mirrored into the")
    net.text("* output that bank a does not sink, so the loads see no common mode.")
    net.device("npmirin", "nbusb", "nbusb", "vdd", "p", MIRROR_FINS,
               f"{MIRROR_FINS} fins: {25 / MIRROR_FINS ** 0.5:.1f} mV sigma, weak inversion at full scale")
    net.device("npmirout", "pbus", "nbusb", "vdd", "p", MIRROR_FINS, f"{MIRROR_FINS} fins: matches the mirror input")
    net.text()
    net.text("* leakage copy")
    net.text("* Near code 0 the mirror output still leaks its off current into the")
    net.text("* selected output, 0.7 uA at ff_hot_lv, which doubled the step across the")
    net.text("* sign change. An off copy sends the same leakage to the other output.")
    net.device("npleak", "pleak", "vdd", "vdd", "p", MIRROR_FINS, f"{MIRROR_FINS} fins: as the mirror output")
    net.device("npleakn", "outn", "dacsign", "pleak", "p", LEAK_SWITCH, f"{LEAK_SWITCH} fins: carries about 1 uA")
    net.device("npleakp", "outp", "signb", "pleak", "p", LEAK_SWITCH, "as the outn side")

    for side in SIDES:
        bus = f"nbus{side}"
        split = f"split{side}"
        net.section(f"Sink bank {side}")
        net.text("* A segment goes to the bus when full, to the divider when partial, and")
        net.text("* stays idle otherwise. Its current never passes from one path to another")
        net.text("* except at its own carry.")
        net.text("* An idle segment dumps its current into vdd through a PMOS gated by the")
        net.text("* segment below's full bit, which is low exactly when this one is idle.")
        net.text("* Without it the idle source node collapsed onto vss with no current, and")
        net.text("* the DC solution rested on leakage and shunts. Segment 0 is never idle.")
        for index in range(SEGMENTS):
            source = f"{side}src{index}"
            net.text()
            net.text(f"* segment {index}")
            for level in range(SOURCE_STACK):
                low = "vss" if level == 0 else f"{source}_{level}"
                high = source if level == SOURCE_STACK - 1 else f"{source}_{level + 1}"
                net.device(f"n{side}src{index}_{level}", high, "nbias", low, "n", SOURCE_FINS,
                           f"{SOURCE_FINS} fins: stack of {SOURCE_STACK}, 6.9 uA at tt, nbias 0.43 V")
            net.device(f"n{side}full{index}", bus, f"dacfull{index}", source, "n", 2,
                       "2 fins: cascode switch at the segment current")
            net.device(f"n{side}part{index}", split, f"dacpart{index}", source, "n", 2,
                       "2 fins: as the bus switch")
            if index > 0:
                net.device(f"n{side}idle{index}", source, f"dacfull{index - 1}", "vdd", "p", 1,
                           "1 fin: holds the idle node within 110 mV of vdd")

        net.text()
        net.text("* eight-way divider")
        net.text("* The eighth branch is always dumped, so seven eighths at most reach the bus.")
        for index in range(SPLIT):
            branch = f"{side}div{index}"
            net.text()
            for level in range(DIVIDER_STACK):
                low = split if level == 0 else f"{branch}_{level}"
                high = branch if level == DIVIDER_STACK - 1 else f"{branch}_{level + 1}"
                net.device(f"n{branch}_{level}", high, "ncas", low, "n", 1,
                           "1 fin: stack of six, gm/Id 18 at ss_cold")
            if index < SPLIT - 1:
                net.device(f"n{side}sel{index}", bus, f"daclsb{index}", branch, "n", 1,
                           "1 fin: cascode switch at an eighth")
                net.device(f"n{side}dump{index}", "vdd", f"lsbb{index}", branch, "n", 1,
                           "1 fin: matches the bus switch")
            else:
                net.device(f"n{side}dump{index}", "vdd", "vdd", branch, "n", 1,
                           "1 fin: matches the bus switches")

    net.section("Wire loads")
    for index, wire in enumerate(net.wires):
        net.text(f"cw{index:<9} {wire:<8} vss       {WIRE}")
    return net


def wrap(first, words, width=78):
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def netlist_text(net):
    head = [RULE,
            "* rx_margin_dac.sp : split-segment current-steering margin DAC",
            RULE,
            "* Generated by `python3 tools/make_rx_margin_dac.py`. Edit the generator,",
            "* not this file.",
            *wrap(".subckt rx_margin_dac", pin_names() + ["outp", "outn", "vdd", "vss"])]
    return "\n".join(head + net.lines + ["", ".ends rx_margin_dac", ""])


# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# Each sign climbs from code 0 in its own copy, as in the dac bench, because
# carries downwards and sign flips settle over 400 ps and more. The first
# codes off zero hold longer while the source mirror starts from no current.
CLIMBS = {"pos": tuple(range(0, 128)) + (127,), "neg": tuple(range(0, -129, -1))}
HOLDS = (350, 1000, 600)
HOLD = 350
EDGE = 10
STEP = 0.5


def hold(index):
    return HOLDS[index] if index < len(HOLDS) else HOLD


def pwl(climb, name):
    """PWL points of one pin over a climb, in ps, a code a window."""
    points, level, start = [("0", codes.dac_pins(0)[name])], codes.dac_pins(0)[name], 0
    for index, code in enumerate(CLIMBS[climb]):
        new = codes.dac_pins(code)[name]
        if new != level:
            points += [(f"{start}p", level), (f"{start + EDGE}p", new)]
            level = new
        start += hold(index)
    return " ".join(f"{time} {'{vdd}' if value else 0}" for time, value in points)


def bench_text():
    names = pin_names()
    count = len(CLIMBS["pos"])
    stop = sum(hold(index) for index in range(count))
    lines = ["* rx_margin_dac: range, steps and common mode over all 256 codes",
             ".include header.spice",
             ".include cells.spice",
             "",
             RULE,
             "* rx_margin_dac.cir : DAC transfer on the CTLE loads, code by code",
             RULE,
             "* Generated by `python3 tools/make_rx_margin_dac.py` from the logic's",
             "* decode in gemtwin/codes.py.",
             "",
             "vdd   vdd    0 {vdd}",
             "vss   vss    0 0",
             "",
             "* CTLE as the load, both ends idle at mid",
             "vpad  pad    0 {vdd/2}",
             "vref  ref    0 {vdd/2}",
             "vtxd  txdsrc 0 0",
             "vcal  calsrc 0 0",
             "vmid  midsrc 0 {vdd}",
             "vpk1  pk1src 0 {vdd}",
             "vpk0  pk0src 0 0"]
    for name, source in (("txd", "txdsrc"), ("cal", "calsrc"), ("mid", "midsrc"),
                         ("peak1", "pk1src"), ("peak0", "pk0src")):
        lines.append(f"r{name:<5} {source} {name} 1k")
    for climb in CLIMBS:
        lines += ["", f"* {climb} climb, code pins through 1 kohm"]
        for name in names:
            lines += wrap(f"v{climb}_{name} {climb}_{name} 0 pwl(", pwl(climb, name).split() + [")"])
            lines.append(f"r{climb}_{name} {climb}_{name} {name}_{climb} 1k")
        lines += [f"xctle_{climb} pad ref txd cal mid peak1 peak0 outp_{climb} outn_{climb} vdd vss rx_ctle",
                  *wrap(f"xdac_{climb}", [f"{name}_{climb}" for name in names]
                        + [f"outp_{climb}", f"outn_{climb}", "vdd", "vss", "rx_margin_dac"]),
                  f"coutp_{climb} outp_{climb} 0 8f",
                  f"coutn_{climb} outn_{climb} 0 8f"]
    lines += ["",
              "* The DC sweep found no operating point at some cold corners, with",
              "* 100 Mohm or 1 Gohm shunts, once Newton had to jump a carry. Stepping",
              "* the codes in a transient needs only the operating point at code 0.",
              ".options method=gear klu rshunt=1e9",
              "",
              ".control",
              "op",
              "let supply_zero_ua = -1e6 * i(vdd) / 2",
              "echo \"supply_code0_ua = $&supply_zero_ua\"",
              f"tran {STEP}p {stop}p 0 200p",
              "linearize v(outp_pos) v(outn_pos) v(outp_neg) v(outn_neg)",
              "let pos = v(outp_pos) - v(outn_pos)",
              "let neg = v(outp_neg) - v(outn_neg)",
              "let pos_cm = (v(outp_pos) + v(outn_pos)) / 2",
              "let neg_cm = (v(outp_neg) + v(outn_neg)) / 2",
              "",
              "* level 1 ps before the end of each window",
              f"let ends = vector({count})",
              f"let climb_pos = vector({count})",
              f"let climb_neg = vector({count})",
              f"let modes = vector({2 * count})",
              "let elapsed = 0",
              "let k = 0",
              f"while k < {count}",
              f"  let elapsed = elapsed + {HOLD}"]
    for index, value in enumerate(HOLDS):
        if value != HOLD:
            lines += [f"  if k = {index}", f"    let elapsed = elapsed + {value - HOLD}", "  end"]
    lines += [f"  let at = (elapsed - 1) / {STEP}",
              "  let climb_pos[k] = pos[at]",
              "  let climb_neg[k] = neg[at]",
              "  let modes[k] = pos_cm[at]",
              f"  let modes[k + {count}] = neg_cm[at]",
              "  let k = k + 1",
              "end",
              "",
              "* codes -128 to 127; -128 decodes as -127, so the steps start at -127",
              "let levels = vector(256)",
              "let k = 0",
              "while k < 128",
              "  let levels[k] = climb_neg[128 - k]",
              "  let levels[k + 128] = climb_pos[k]",
              "  let k = k + 1",
              "end",
              "let zero = levels[128]",
              "let range_pos_mv = 1000 * (levels[255] - zero)",
              "let range_neg_mv = 1000 * (zero - levels[1])",
              "let steps = levels[2,255] - levels[1,254]",
              "let step_max_mv = 1000 * vecmax(steps)",
              "let step_min_mv = 1000 * vecmin(steps)",
              "let monotonic = 0",
              "if step_min_mv > 0",
              "  let monotonic = 1",
              "end",
              "let cm_change_mv = 1000 * (vecmax(modes) - vecmin(modes))",
              "let zero_mv = 1000 * zero",
              "let cm_mid = modes[0]",
              "echo \"dac_range_pos_mv = $&range_pos_mv\"",
              "echo \"dac_range_neg_mv = $&range_neg_mv\"",
              "echo \"dac_step_max_mv = $&step_max_mv\"",
              "echo \"dac_step_min_mv = $&step_min_mv\"",
              "echo \"dac_monotonic = $&monotonic\"",
              "echo \"dac_cm_change_mv = $&cm_change_mv\"",
              "echo \"dac_zero_code_mv = $&zero_mv\"",
              "echo \"dac_out_cm = $&cm_mid\"",
              "let levels_mv = 1000 * levels",
              "print levels_mv > levels.txt",
              "rusage time",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the margin DAC netlist and testbench.")
    parser.add_argument("--sigma", type=float, default=0.0,
                        help="threshold sigma of a 1-fin device in volts, 0 for nominal devices")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--bench", type=Path, default=BENCH)
    args = parser.parse_args(argv)
    net = build(args.sigma, args.seed)
    args.netlist.write_text(netlist_text(net))
    if not args.sigma:
        args.bench.write_text(bench_text())
    print(f"{args.netlist}: {net.devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
