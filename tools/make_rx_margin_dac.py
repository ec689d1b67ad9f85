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


def build(sigma=0.0, seed=None):
    net = Netlist(sigma, seed)

    net.section("Reference")
    net.text("* The segment current is (vdd - vgs) over a resistor of the CTLE load's")
    net.text("* kind, so the range in volts follows the load across corners.")
    net.resistor("rref", "vdd", "nbias", "3.4k")
    for level in reversed(range(SOURCE_STACK)):
        high = "nbias" if level == SOURCE_STACK - 1 else f"nref{level + 1}"
        low = "vss" if level == 0 else f"nref{level}"
        net.device(f"nnref{level}", high, "nbias", low, "n", 8,
                   f"8 fins: eight segment sources, stack of {SOURCE_STACK} as in a segment")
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
    net.device("npmirin", "nbusb", "nbusb", "vdd", "p", 96, "96 fins: 2.6 mV sigma, nbusb above 0.35 V")
    net.device("npmirout", "pbus", "nbusb", "vdd", "p", 96, "96 fins: matches the mirror input")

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
                net.device(f"n{side}src{index}_{level}", high, "nbias", low, "n", 1,
                           f"1 fin: stack of {SOURCE_STACK}, 6.5 uA at tt, sets the carry steps")
            net.device(f"n{side}full{index}", bus, f"dacfull{index}", source, "n", 2,
                       "2 fins: cascode switch at the segment current")
            net.device(f"n{side}part{index}", split, f"dacpart{index}", source, "n", 2,
                       "2 fins: as the bus switch")
            if index > 0:
                net.device(f"n{side}idle{index}", source, f"dacfull{index - 1}", "vdd", "p", 1,
                           "1 fin: holds the idle node within 80 mV of vdd")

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

def table(name):
    """Points of one pin's level against code, for an E-source table."""
    # ngspice misreads a table whose first level is a {} expression, so
    # the first point, outside the sweep, is a plain 0
    points, level = [(-256, 0)], codes.dac_pins(-128)[name]
    points.append((-128.5, level))
    for code in range(-127, 128):
        new = codes.dac_pins(code)[name]
        if new != level:
            points += [(code - 0.9, level), (code - 0.1, new)]
            level = new
    points.append((127.5, level))
    return " ".join(f"({x:g}, {'{vdd}' if y else 0})" for x, y in points)


def bench_text():
    names = pin_names()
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
             "vpk0  pk0src 0 0",
             "rtxd  txdsrc txd   1k",
             "rcal  calsrc cal   1k",
             "rmid  midsrc mid   1k",
             "rpk1  pk1src peak1 1k",
             "rpk0  pk0src peak0 1k",
             "xctle pad ref txd cal mid peak1 peak0 outp outn vdd vss rx_ctle",
             "",
             "* code pins through 1 kohm",
             "* The DC sweep steps vcode over the signed codes, and each pin follows",
             "* its level in the logic's decode.",
             "vcode code 0 0"]
    for name in names:
        words, line = table(name).split(") ("), f"e{name} s{name} 0 table {{v(code)}} ="
        for index, word in enumerate(words):
            word = ("" if index == 0 else "(") + word + ("" if index == len(words) - 1 else ")")
            if len(line) + len(word) + 1 > 78:
                lines.append(line)
                line = "+"
            line += " " + word
        lines.append(line)
    for name in names:
        lines.append(f"r{name:<10} s{name:<10} {name:<10} 1k")
    lines += ["", *wrap("xdac", names + ["outp", "outn", "vdd", "vss", "rx_margin_dac"]),
              "",
              "* four comparators and wire",
              "coutp outp 0 8f",
              "coutn outn 0 8f",
              "",
              "* The operating point fails at the cold corners without shunts. With",
              "* 1 Gohm it fails at ff_cold and ss_cold_hv, with 100 Mohm at ss_cold and",
              "* ss_cold_rc_low; 100 Mohm gives the same figures as 1 Gohm at tt. The dac",
              "* bench steps the codes in a transient instead and runs at every corner.",
              ".options rshunt=1e8",
              "",
              ".control",
              "dc vcode -128 127 1",
              "let levels = v(outp) - v(outn)",
              "let modes = (v(outp) + v(outn)) / 2",
              "let supplies = -i(vdd)",
              "* -128 decodes as -127, so the steps start at -127",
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
              "let cm_mid = modes[128]",
              "let supply_zero_ua = 1e6 * supplies[128]",
              "let supply_max_ua = 1e6 * vecmax(supplies)",
              "echo \"dac_range_pos_mv = $&range_pos_mv\"",
              "echo \"dac_range_neg_mv = $&range_neg_mv\"",
              "echo \"dac_step_max_mv = $&step_max_mv\"",
              "echo \"dac_step_min_mv = $&step_min_mv\"",
              "echo \"dac_monotonic = $&monotonic\"",
              "echo \"dac_cm_change_mv = $&cm_change_mv\"",
              "echo \"dac_zero_code_mv = $&zero_mv\"",
              "echo \"dac_out_cm = $&cm_mid\"",
              "echo \"supply_code0_ua = $&supply_zero_ua\"",
              "echo \"supply_max_ua = $&supply_max_ua\"",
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
