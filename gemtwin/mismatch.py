# ----------------------------------------------------------------------------
# mismatch.py : threshold mismatch drawn onto netlist devices
# ----------------------------------------------------------------------------
import re

import numpy as np

SIGMA_ONE_FIN = 0.025    # V, one fin; the kit has no mismatch models


class MismatchError(ValueError):
    pass


def draw(text, seed, cells=None, sigma=SIGMA_ONE_FIN):
    """Netlist text with a delvtrand on every transistor inside the named
    subcircuits (all of them when cells is None), drawn from a fixed seed
    with sigma over the square root of the device's fins."""
    generator = np.random.default_rng(seed)
    wanted = None if cells is None else {name.lower() for name in cells}
    out, inside, touched = [], False, 0
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            inside = wanted is None or head[1].lower() in wanted
        elif head and head[0].lower() == ".ends":
            inside = False
        elif inside and head and head[0][:1] in "nN":
            fins = re.search(r"\bnfin=(\d+)", line)
            if fins is None:
                raise MismatchError(f"device {head[0]} has no nfin")
            shift = generator.normal(0.0, sigma / np.sqrt(int(fins.group(1))))
            body, _, note = line.partition("$")
            line = f"{body.rstrip()} delvtrand={shift:.5f}" + (f" ${note}" if note else "")
            touched += 1
        out.append(line)
    if touched == 0:
        raise MismatchError(f"no transistor found in {sorted(wanted) if wanted else 'the netlist'}")
    return "\n".join(out) + "\n"


def subcircuit(text, name):
    """One .subckt of a netlist, continuation lines joined."""
    found, inside = [], False
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt" and len(head) > 1 and head[1].lower() == name:
            inside = True
        if inside:
            found.append(line)
            if head and head[0].lower().startswith(".ends"):
                return "\n".join(found) + "\n"
    raise MismatchError(f"the netlist holds no complete subcircuit {name}")
