# ----------------------------------------------------------------------------
# make_rx_margin_dac.py : writes spice/rx_margin_dac.sp
# ----------------------------------------------------------------------------
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "spice" / "rx_margin_dac.sp"
W = "{0.15f*cap_scale*wire_scale}"
lines, wires = [], []

def dev(name, d, g, s, kind, nfin, why):
    b = "vdd" if kind == "p" else "vss"
    model = "pmos_lvt" if kind == "p" else "nmos_lvt"
    lines.append(f"{name:<9} {d:<8} {g:<8} {s:<8} {b} {model} l=20n nfin={nfin:<3} $ {why}")

def wire(net):
    if net not in wires:
        wires.append(net)

def inv(name, a, y):
    dev(f"np{name}", y, a, "vdd", "p", 1, "1 fin: static code logic")
    dev(f"nn{name}", y, a, "vss", "n", 1, "1 fin: static code logic")
    wire(y)

def nand(name, a, b, y):
    dev(f"np{name}a", y, a, "vdd", "p", 1, "1 fin: static code logic")
    dev(f"np{name}b", y, b, "vdd", "p", 1, "1 fin: static code logic")
    dev(f"nn{name}a", y, a, f"x{name}", "n", 1, "1 fin: static code logic")
    dev(f"nn{name}b", f"x{name}", b, "vss", "n", 1, "1 fin: static code logic")
    wire(y); wire(f"x{name}")

def nor(name, a, b, y):
    dev(f"np{name}a", f"x{name}", a, "vdd", "p", 1, "1 fin: static code logic")
    dev(f"np{name}b", y, b, f"x{name}", "p", 1, "1 fin: static code logic")
    dev(f"nn{name}a", y, a, "vss", "n", 1, "1 fin: static code logic")
    dev(f"nn{name}b", y, b, "vss", "n", 1, "1 fin: static code logic")
    wire(y); wire(f"x{name}")

out = []
def section(title):
    lines.append("")
    lines.append("* " + "-" * 76)
    lines.append("* " + title)
    lines.append("* " + "-" * 76)

# ---------------------------------------------------------------- decoder
section("Code decoder")
lines.append("* Offset binary: the inverted sign bit is the top thermometer bit.")
inv("msb", "dac7", "msb")
for i in range(3):
    inv(f"lsb{i}", f"dac{i}", f"dac{i}b")
bits = ["dac3", "dac4", "dac5", "dac6", "msb"]
level = ["dac3"]
for n in range(1, 5):
    b = bits[n]
    final = n == 4
    new, comp = [], []
    lines.append("")
    lines.append(f"* thermometer level {n + 1}")
    size = len(level)
    for k, t in enumerate(level, 1):
        name = f"o{n + 1}_{k}"
        yb = f"t{n + 1}_{k}b" if True else None
        nor(name, b, t, yb)
        inv(name + "i", yb, f"t{n + 1}_{k}")
        new.append(f"t{n + 1}_{k}"); comp.append(yb)
    new.append(b); comp.append("dac7" if b == "msb" else None)
    for k, t in enumerate(level, 1):
        idx = size + 1 + k
        name = f"a{n + 1}_{idx}"
        yb = f"t{n + 1}_{idx}b"
        nand(name, b, t, yb)
        inv(name + "i", yb, f"t{n + 1}_{idx}")
        new.append(f"t{n + 1}_{idx}"); comp.append(yb)
    level = new
segments = list(zip(level, comp))
assert len(segments) == 31

# ---------------------------------------------------------------- bias
section("Reference")
lines.append("* The reference runs from vdd through a resistor of the CTLE load's kind,")
lines.append("* so the range in volts follows the load across corners.")
lines.append("rref      vdd      nbias    {36k*res_scale}")
dev("nnref", "nbias", "nbias", "nrefs", "n", 50, "50 fins: 25 sink units at 10 uA")
lines.append("rnref     nrefs    vss      {10k*res_scale}")
wire("nbias"); wire("nrefs")
lines.append("")
lines.append("* pmos gate from a mirrored 10 uA")
dev("nnpref", "pbias", "nbias", "npref", "n", 50, "50 fins: copy of the reference")
lines.append("rnpref    npref    vss      {10k*res_scale}")
for j, (d, s) in enumerate([("pbias", "pr3"), ("pr3", "pr2"), ("pr2", "pr1"), ("pr1", "vdd")]):
    dev(f"npref{j}", d, "pbias", s, "p", 100, "100 fins: stack of 25 source units")
    wire(d)
wire("npref")

# ---------------------------------------------------------------- units
section("Current units")
lines.append("* Each unit is a pmos source and an nmos sink of equal current. A set bit")
lines.append("* steers the source into outp and the sink onto outn, a clear bit the")
lines.append("* reverse, so the loads never see a common-mode change.")

def unit(name, weight, t, tb, note):
    lines.append("")
    lines.append(f"* {note}")
    pf = 4 * weight
    prev = "vdd"
    for j in range(4):
        d = f"p{name}" if j == 3 else f"p{name}_{j}"
        dev(f"np{name}_{j}", d, "pbias", prev, "p", pf, f"{pf} fins: stack of 4, matching over the segment carry")
        wire(d); prev = d
    sw = 2 if weight >= 8 else 1
    dev(f"np{name}p", "outp", tb, f"p{name}", "p", sw, f"{sw} fin{'s' if sw > 1 else ''}: steering at {0.4 * weight:.1f} uA")
    dev(f"np{name}n", "outn", t, f"p{name}", "p", sw, f"{sw} fin{'s' if sw > 1 else ''}: steering at {0.4 * weight:.1f} uA")
    dev(f"nn{name}p", "outp", tb, f"n{name}", "n", sw, f"{sw} fin{'s' if sw > 1 else ''}: steering at {0.4 * weight:.1f} uA")
    dev(f"nn{name}n", "outn", t, f"n{name}", "n", sw, f"{sw} fin{'s' if sw > 1 else ''}: steering at {0.4 * weight:.1f} uA")
    nf = 2 * weight
    dev(f"nn{name}", f"n{name}", "nbias", f"s{name}", "n", nf, f"{nf} fins: sink with 0.1 V degeneration")
    r = 250 / weight
    lines.append(f"r{name:<8} s{name:<7} vss      {{{r:g}k*res_scale}}")
    wire(f"n{name}"); wire(f"s{name}")

for k, (t, tb) in enumerate(segments, 1):
    unit(f"seg{k}", 8, t, tb, f"segment {k}")
for i, w in enumerate([1, 2, 4]):
    unit(f"bit{i}", w, f"dac{i}", f"dac{i}b", f"binary bit {i}")
lines.append("")
lines.append("* A fixed negative unit centres code 0 on zero.")
unit("fix", 1, "vss", "vdd", "fixed unit")

section("Wire loads")
for k, net in enumerate(wires):
    lines.append(f"cw{k:<7} {net:<8} vss      {W}")

head = ["* " + "-" * 76,
        "* rx_margin_dac.sp : segmented current-steering margin DAC",
        "* " + "-" * 76,
        "* Generated by `python3 tools/make_rx_margin_dac.py`. Edit the generator,",
        "* not this file.",
        ".subckt rx_margin_dac dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 outp outn vdd vss"]
text = "\n".join(head + lines + ["", ".ends rx_margin_dac", ""])
OUTPUT.write_text(text)
