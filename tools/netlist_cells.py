# ----------------------------------------------------------------------------
# netlist_cells.py : latch, flop and inverter writers for generators
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

WIRE = "{0.15f*cap_scale*wire_scale}"

def wire(w, nets):
    for net in nets:
        w(f"cw_{net:10s} {net:10s} vss {WIRE}")

def latch(w, name, d, clk, clkb, q, why, out_fins=1):
    """Static latch, transparent while clk is high; x is the inverted state."""
    x = f"{name}_x"
    w(f"np{name}_in  {name}_pi {d} vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: {why}")
    w(f"np{name}_on  {x} {clkb} {name}_pi vdd pmos_lvt l=20n nfin=1  $ 1 fin: {why}")
    w(f"nn{name}_on  {x} {clk} {name}_ni vss nmos_lvt l=20n nfin=1   $ 1 fin: {why}")
    w(f"nn{name}_in  {name}_ni {d} vss vss nmos_lvt l=20n nfin=1        $ 1 fin: {why}")
    w(f"np{name}_q   {q} {x} vdd vdd pmos_lvt l=20n nfin={out_fins}            $ {out_fins} {'fin' if out_fins == 1 else 'fins'}: output stage")
    w(f"nn{name}_q   {q} {x} vss vss nmos_lvt l=20n nfin={out_fins}            $ {out_fins} {'fin' if out_fins == 1 else 'fins'}: output stage")
    w(f"np{name}_fb  {name}_pf {q} vdd vdd pmos_lvt l=20n nfin=1        $ 1 fin: clocked keeper, off while open")
    w(f"np{name}_off {x} {clk} {name}_pf vdd pmos_lvt l=20n nfin=1   $ 1 fin: keeper switch")
    w(f"nn{name}_off {x} {clkb} {name}_nf vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper switch")
    w(f"nn{name}_fb  {name}_nf {q} vss vss nmos_lvt l=20n nfin=1        $ 1 fin: clocked keeper, off while open")
    return [x, f"{name}_pi", f"{name}_ni", f"{name}_pf", f"{name}_nf"]

def flop(w, name, d, clk, clkb, q, why, out_fins=1):
    """Rising-edge flop from a low-transparent master and high-transparent slave."""
    m = f"{name}_m"
    nets = latch(w, f"{name}m", d, clkb, clk, m, why)
    nets += latch(w, f"{name}s", m, clk, clkb, q, why, out_fins)
    return nets + [m]

def inv(w, name, a, y, fins, why):
    unit = "fin" if fins == 1 else "fins"
    w(f"np{name} {y} {a} vdd vdd pmos_lvt l=20n nfin={fins}   $ {fins} {unit}: {why}")
    w(f"nn{name} {y} {a} vss vss nmos_lvt l=20n nfin={fins}   $ {fins} {unit}: {why}")

def align(lines):
    """Line up device, capacitor and instance fields in columns."""
    rows = []
    for line in lines:
        if line[:1] in "ncx" and not line.startswith("*"):
            code, _, note = line.partition(" $ ")
            rows.append((code.split(), note))
        else:
            rows.append((None, line))
    widths = {}
    for tokens, _ in rows:
        if tokens:
            for i, tok in enumerate(tokens):
                widths[(len(tokens), i)] = max(widths.get((len(tokens), i), 0), len(tok))
    out = []
    for tokens, note in rows:
        if tokens is None:
            out.append(note)
            continue
        text = " ".join(tok.ljust(widths[(len(tokens), i)]) for i, tok in enumerate(tokens))
        out.append(f"{text}  $ {note}" if note else text.rstrip())
    return out


def overrides(arguments, sizes, output):
    """name=value arguments override sizes in place, and out=PATH the
    netlist, for sizing runs. Returns the netlist path."""
    for argument in arguments:
        key, _, value = argument.partition("=")
        if key == "out":
            output = Path(value)
        elif key in sizes:
            sizes[key] = type(sizes[key])(value)
        else:
            sys.exit(f"unknown size {key}")
    return output
