# ----------------------------------------------------------------------------
# spice.py : corner headers, kit cells and ngspice runs
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gemtwin.limits.toml"
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_L.sp"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\b")
FATAL = re.compile(r"(?i)(^error|\berror:|timestep too small|singular matrix|"
                   r"simulation interrupted|aborted|no such file|could not find|"
                   r"unknown subckt|fatal)")
DIRECTIVE = re.compile(r"(?m)^\*@")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Crossings of the specification's ranges that the locked corners leave out.
# They are run by gemtwin.crossed outside CI and never enter the limits file.

def _crossing(name, process, vdd, temp, passive):
    return {"name": name, "process": process, "vdd": vdd, "temp": temp,
            "params": {"res_scale": passive, "cap_scale": passive, "wire_scale": 1.0}}


CROSSED = {entry["name"]: entry for entry in (
    _crossing("ss_cold_hv",      "ss", 0.735, -40, 1.0),
    _crossing("ss_hot_hv",       "ss", 0.735, 125, 1.0),
    _crossing("ff_hot_lv",       "ff", 0.665, 125, 1.0),
    _crossing("tt_rc_low",       "tt", 0.70,   25, 0.85),
    _crossing("tt_rc_high",      "tt", 0.70,   25, 1.15),
    _crossing("ss_hot_rc_low",   "ss", 0.665, 125, 0.85),
    _crossing("ss_cold_rc_low",  "ss", 0.665, -40, 0.85),
    _crossing("ff_cold_rc_high", "ff", 0.735, -40, 1.15),
)}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    table = corners()
    if name in table:
        return table[name]
    if name in CROSSED:
        return CROSSED[name]
    known = ", ".join(list(table) + list(CROSSED))
    raise SimulationError(f"unknown corner {name!r}; known: {known}")


def header_text(name):
    entry = corner(name)
    lines = [f"* {name}",
             f".include {pdk_root() / 'asap7/models/ngspice' / MODELS[entry['process']]}",
             ".option seed=1",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def _kit_library():
    text = (pdk_root() / KIT_CELLS).read_text()
    text = re.sub(r"\n\+", " ", text)
    blocks, current, name = {}, [], None
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            name, current = head[1], [line]
        elif name is not None:
            current.append(line)
            if head and head[0].lower() == ".ends":
                blocks[name] = current
                name = None
    return blocks


def _osdi_device(line):
    # the OSDI model takes nfin and no width, and its instances start with N
    if line[:1] and line[0] in "mM":
        line = "n" + line
        line = re.sub(r"\s[Ww]=\S+", "", line)
    return line


def kit_cells(names):
    """Netlist text of the named kit cells and their parasitic subcircuits."""
    library = _kit_library()
    wanted, order = list(names), []
    while wanted:
        cell = wanted.pop()
        if cell in order:
            continue
        if cell not in library:
            raise SimulationError(f"kit cell {cell} not found in {KIT_CELLS}")
        order.append(cell)
        for line in library[cell]:
            head = line.split()
            if head and head[0][:1] in "xX":
                wanted.append(head[-1])
    out = []
    for cell in reversed(order):
        out += [_osdi_device(line) for line in library[cell]]
    return "\n".join(out) + "\n"


def _parasitic_nets(library, cell):
    """Groups of a cell's nets that its extracted resistors join."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for line in library[cell]:
        head = line.split()
        if not head or head[0][:1] not in "xX":
            continue
        inner = library[head[-1]]
        ports = inner[0].split()[2:]
        outer = dict(zip(ports, head[1:-1]))
        for element in inner[1:]:
            fields = element.split()
            if fields and fields[0][:1] in "rR":
                first, second = (outer.get(node, f"{head[0]}.{node}") for node in fields[1:3])
                parent[find(first)] = find(second)
    return find


def bare_cell(name):
    """A kit cell with its extracted R shorted and its C dropped, as {name}_bare.

    Used only for flip-flops that stand in for the logic around the lane.
    The extracted elements of eight flip-flops cost a tenth of a lane run.
    """
    library = _kit_library()
    if name not in library:
        raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
    find = _parasitic_nets(library, name)
    head = library[name][0].split()
    ports = head[2:]
    joined = {}
    for port in ports:
        joined.setdefault(find(port), []).append(port)
    shared = [group for group in joined.values() if len(group) > 1]
    if shared:
        raise SimulationError(f"kit cell {name} joins its pins {shared} through resistors")
    names = {find(port): port for port in ports}
    out = [f".subckt {name}_bare {' '.join(ports)}"]
    for line in library[name][1:]:
        fields = line.split("$")[0].split()
        if not fields or fields[0][:1] not in "mM":
            continue
        for net in fields[1:5]:
            names.setdefault(find(net), f"net{len(names) - len(ports)}")
        nets = [names[find(net)] for net in fields[1:5]]
        out.append(_osdi_device(" ".join(fields[:1] + nets + fields[5:])))
    out.append(f".ends {name}_bare")
    return "\n".join(out) + "\n"


def cell_files(names):
    return "".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n" for name in names)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def place_header(folder, header, corner):
    """The run folder's header.spice: signoff's own header, copied unless it
    is already that file, or the corner's header written afresh."""
    target = Path(folder) / "header.spice"
    if header:
        if Path(header).resolve() != target.resolve():
            shutil.copyfile(header, target)
    else:
        target.write_text(header_text(corner))
    return target


def header_vdd(header):
    """VDD of a header's parameters, or SIGNOFF_VDD; None when neither holds it."""
    found = re.search(r"(?im)^\.param\b.*?\bvdd\s*=\s*\{?\s*([0-9.eE+-]+)", Path(header).read_text())
    if found:
        return float(found.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return None


def transient_control(options, stop, step, table, vectors, done, uic=False):
    """Options, transient and control block that write `vectors` to `table`
    and echo `done` = 1 at the end of a finished run."""
    return [f".options {options}\n",
            f".tran 0.5p {stop:.5e} 0 {step}{' uic' if uic else ''}\n",
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n",
            f"wrdata {table} {' '.join(vectors)}\n",
            f"rusage all\necho {done} = 1\n.endc\n.end\n"]


def write_spiceinit(workdir):
    Path(workdir, ".spiceinit").write_text(
        f"osdi {pdk_root() / OSDI}\nset num_threads=1\n")


def run(deck, workdir):
    """Run one ngspice deck in workdir; return the figures it printed."""
    # ngspice reads a stimulus directive as a comment and would run the deck
    # with its source missing, so an unexpanded deck is refused here
    if DIRECTIVE.search(deck):
        raise SimulationError("deck holds stimulus directives; expand it with gemtwin.stimuli")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck_path = workdir / "deck.sp"
    deck_path.write_text(deck)
    log_path = workdir / "deck.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    check_log(log, result.returncode, log_path)
    return figures(log)


def check_log(log, returncode, where="log"):
    for line in log.splitlines():
        if FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"ngspice reported '{line.strip()[-160:]}'; see {where}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}; see {where}")
    lowered = log.lower()
    if "analysis time" not in lowered and "no. of data rows" not in lowered:
        raise SimulationError(f"ngspice finished no analysis; see {where}")


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
