#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# txwidth.py : UI widths at the pad over TX mismatch seeds
# ----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gemtwin import bench as bench_files  # noqa: E402
from gemtwin import codes, spice  # noqa: E402
from gemtwin import mismatch as device_mismatch  # noqa: E402
from gemtwin.model import decks  # noqa: E402
from gemtwin.model.decks import Netlist  # noqa: E402
from gemtwin.model.pulses import UI, ModelError  # noqa: E402
from gemtwin.timing import crossings  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

CELLS = ("clk_divider", "tx_clock_buffer", "tx_serializer", "tx_driver")
SEEDS = (1, 2, 3, 4)
SIGMA_ONE_FIN = device_mismatch.SIGMA_ONE_FIN

# Codes 0 and 7 put every slice on one phase or the other, and code 4 splits
# them evenly, so every slice's mismatch shows in at least one of them.
LAUNCH_CODES = (0, 4, 7)
WORD = 8 * UI
FIRST_RISE = 100e-12
START = 1.25e-9          # divider start, tck2 and the code register settle
HOLD = 2.5 * WORD        # the register takes the code within a word, half a word settles, one is measured
SOURCE = 100             # ohm behind each bench 8 GHz source
LINE = 50                # ohm, the line seen from the pad, ending at mid level
PATTERN = "10101010"     # d7..d0: every UI boundary is an edge at the pad
MAX_STEP = "1p"
SHUNT = "1e9"

# A width further than this from 1 UI is a missing or doubled edge, not skew.
WIDTH_TOLERANCE = 0.5


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def ui_widths(time, values, level, start, stop):
    """Times between consecutive pad crossings of `level` (both senses) in
    [start, stop), for a pattern with an edge at every UI boundary."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 3 or time.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("pad waveform is empty, short or not finite")
    if time[-1] < stop:
        raise MeasureError(f"pad waveform ends at {time[-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    edges = np.sort(np.concatenate([crossings(time, values, level, rising, start, stop)
                                    for rising in (True, False)]))
    expected = int(round((stop - start) / UI))
    if edges.size < expected - 1:
        raise MeasureError(f"{edges.size} pad edges from {start * 1e9:.4f} to {stop * 1e9:.4f} ns, "
                           f"where {expected} UI were sent")
    widths = np.diff(edges)
    if np.any(np.abs(widths / UI - 1) > WIDTH_TOLERANCE):
        worst = widths[np.argmax(np.abs(widths / UI - 1))]
        raise MeasureError(f"a pad UI of {worst * 1e12:.1f} ps: an edge is missing or doubled")
    return widths


def spread(widths_by_code):
    """Largest minus smallest UI width over every code's widths."""
    if not widths_by_code:
        raise MeasureError("no launch code was measured")
    every = np.concatenate([np.asarray(widths, dtype=float) for widths in widths_by_code.values()])
    if every.size < 2 or not np.all(np.isfinite(every)):
        raise MeasureError("too few UI widths for a spread")
    return float(every.max() - every.min())


def worst_seed(spreads):
    """(worst spread, its seed) over {seed: spread}."""
    if not spreads:
        raise MeasureError("no seed gave a spread")
    seed = max(spreads, key=lambda key: spreads[key])
    return spreads[seed], seed


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def windows():
    """(code, change time, measured start, measured stop) of each code."""
    rows = []
    for index, code in enumerate(LAUNCH_CODES):
        change = START + index * HOLD
        rows.append((code, change, change + HOLD - WORD, change + HOLD))
    return rows


def seed_netlist(text, seed):
    """The TX cells with the mismatch of one seed."""
    drawn = device_mismatch.draw(text, seed, CELLS, SIGMA_ONE_FIN)
    for cell in CELLS:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\b", drawn):
            raise MeasureError(f"the netlist has no {cell}")
    return drawn


def deck(net, header, netlist, vdd):
    """Divider from a bench 8 GHz pair, TX clock buffer, serializer on a
    fixed 10101010 word and driver into the line, launch codes stepped."""
    stop = windows()[-1][3] + 20e-12
    turn = 2 * UI
    lines = ["* txwidth: UI widths at the pad\n",
             f".include {header}\n", f".include {netlist}\n",
             f"vsupply vdd 0 {decks.supply_pwl()}\n"]

    # 8 GHz pair through the source resistance, loaded as in the lane
    lines.append(decks.pwl("d8p", "d8p_src", *decks.square(turn, FIRST_RISE, stop + turn, vdd)))
    lines.append(decks.pwl("d8n", "d8n_src", *decks.square(turn, FIRST_RISE, stop + turn, vdd, invert=True)))
    for node in ("d8p", "d8n"):
        lines.append(f"r{node} {node}_src {node} {SOURCE}\ncw{node} {node} 0 {decks.SPINE}\n")
    lines.append(net.instance("divider", "clk_divider"))
    lines.append(net.instance("txclock", "tx_clock_buffer"))
    lines.append(net.instance("serial", "tx_serializer"))
    lines.append(net.instance("driver", "tx_driver"))
    for node in ("ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2", "tck_0", "tck_90", "tck_180",
                 "tck_270", "tck2"):
        lines.append(f"cw{node} {node} 0 {decks.SPINE}\n")

    # replica gates on txd, txdb and the late bits, the pad, and the line to mid level
    for node in ("txd", "txdb", "txlate5", "txlate6"):
        lines.append(f"cw{node} {node} 0 {decks.WIRE}\n")
        for model, count in replica_gates(net, node):
            rail = "vdd" if model.startswith("p") else "0"
            lines.append(f"nreplica_{node}_{model[0]} {rail} {node} {rail} {rail} {model} "
                         f"l=20n nfin={count}\n")
    lines.append(f"cpad pad 0 {decks.PAD}\nrline pad line {LINE}\nvline line 0 {{vdd/2}}\n")

    levels = {f"d{bit}": int(PATTERN[7 - bit]) for bit in range(8)}
    levels["mid"] = 0
    lines.append(decks.static_sources(levels))
    schedule = [(0.0 if index == 0 else change, codes.launch_pins(code))
                for index, (code, change, _, _) in enumerate(windows())]
    lines.append(decks.stepped_sources(schedule, stop, vdd))
    lines += [f".options method=gear klu rshunt={SHUNT}\n",
              f".tran 0.5p {stop:.5e} 0 {MAX_STEP} uic\n",
              ".control\n", "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n", "run\n",
              "wrdata waves.txt v(pad)\n", "echo txwidth_run_done = 1\n", ".endc\n.end\n"]
    return "".join(lines)


def replica_gates(net, node):
    """tx_replica's gates on `node`, summed by device type."""
    fins = {}
    for model, count in net.gate_loads("tx_replica", node):
        fins[model] = fins.get(model, 0) + count
    if not fins:
        raise MeasureError(f"tx_replica has no gate on {node}")
    return sorted(fins.items())


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_seed(folder, header, text, net, seed, vdd):
    """UI widths at the pad for every covered code with one seed."""
    folder = Path(folder) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(seed_netlist(text, seed))
    found = spice.run(deck(net, header, netlist, vdd), folder)
    if found.get("txwidth_run_done") != 1:
        raise MeasureError(f"seed {seed} did not finish; see {folder}")
    table = read_table(folder / "waves.txt", ["v(pad)"])
    return {code: ui_widths(table["time"], table["v(pad)"], vdd / 2, begin, end)
            for code, _, begin, end in windows()}


def bench():
    try:
        folder, header, netlist = bench_files.signoff_files("txwidth")
    except bench_files.InputError as error:
        print(f"txwidth failed: {error}", file=sys.stderr)
        return 1
    try:
        vdd = spice.header_vdd(header)
        if vdd is None:
            raise MeasureError(f"no vdd in {header}")
        net = Netlist(netlist)
        text = Path(netlist).read_text()
        spreads, figures = {}, {}
        for seed in SEEDS:
            widths = run_seed(folder, header, text, net, seed, vdd)
            spreads[seed] = spread(widths)
            every = np.concatenate(list(widths.values()))
            figures[f"seed{seed}_spread_ps"] = spreads[seed] * 1e12
            figures[f"seed{seed}_narrowest_ps"] = every.min() * 1e12
            figures[f"seed{seed}_widest_ps"] = every.max() * 1e12
        worst, seed = worst_seed(spreads)
    except (spice.SimulationError, WaveformError, ModelError, MeasureError,
            device_mismatch.MismatchError) as error:
        print(f"txwidth failed: {error}", file=sys.stderr)
        return 1
    figures.update({"ui_spread_ps": worst * 1e12, "worst_seed": seed, "seeds": len(spreads),
                    "launch_codes": len(LAUNCH_CODES),
                    "bench_cpu_s": bench_files.cpu_seconds()})
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(bench())
