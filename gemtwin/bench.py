# ----------------------------------------------------------------------------
# bench.py : shared start and end of the seeded command benches
# ----------------------------------------------------------------------------
import argparse
import os
import resource
from pathlib import Path

from gemtwin import spice


class InputError(ValueError):
    pass


def cpu_seconds():
    """CPU time of the bench and of its finished child processes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def seeded_setup(name, description, seed_count, argv=None):
    """Corner, run folder, header, netlist and seed count of one run."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=seed_count, help="first N of the fixed seeds")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / name / corner)).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    if not 1 <= args.seeds <= seed_count:
        raise InputError(f"--seeds must lie in 1..{seed_count}")
    return corner, folder, header, netlist, args.seeds


def print_figures(found):
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")


def seeded_folder(folder, corner, header, netlist, cells, seeded):
    """Header, netlist and the seeded copies (seeded(text) gives them) in
    the run folder; the netlist is written from spice/ without signoff's."""
    from gemtwin.model import decks
    folder.mkdir(parents=True, exist_ok=True)
    spice.place_header(folder, header, corner)
    text = Path(netlist).read_text() if netlist else spice.cell_files(cells)
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text(text)
    (folder / "seeds.spice").write_text(seeded(text))
    return {"header": str(folder / "header.spice"), "netlist": str(Path(netlist).resolve()),
            "seeds": str(folder / "seeds.spice"), "net": decks.Netlist(netlist)}


def seeded_main(name, description, seeds, run, errors, argv=None):
    """Exit status of one seeded bench run; run(folder, corner, header,
    netlist, seeds) returns the figures, and errors are the failures it may
    raise."""
    import sys
    try:
        corner, folder, header, netlist, count = seeded_setup(name, description, len(seeds), argv)
        found = run(folder, corner, header, netlist, seeds[:count])
    except (InputError,) + tuple(errors) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


def signoff_files(name):
    """Run folder, header and netlist of a bench that runs only under signoff."""
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / name)).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not header:
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    return folder, header, netlist
