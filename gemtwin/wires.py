# ----------------------------------------------------------------------------
# wires.py : doubled wire loads study of the hybrid front end
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from gemtwin import spice

OUT     = spice.ROOT / "build" / "wires"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CELLS   = ("clk_receiver", "clk_dcc", "clk_divider", "clk_rotator", "tx_clock_buffer",
           "tx_serializer", "tx_driver", "tx_replica", "rx_ctle", "rx_margin_dac",
           "rx_comparator", "rx_retimer")
HYBRID  = ("tx_replica", "rx_ctle")
WORKERS = 4

# variant, what is doubled
VARIANTS = (("built",  "nothing"),
            ("hybrid", "wire loads of the replica, its ladder and the CTLE"),
            ("lane",   "every wire load of the lane"))

# bench, figure, limit, sense
FIGURES = (("model", "eye_height_mv",       "mV", 30, "min"),
           ("lane",  "residue_mv",          "mV", 20, "max"),
           ("model", "rotator_step_max_ps", "ps", 3,  "max"))


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist and header of each variant
# ----------------------------------------------------------------------------

def double_hybrid(text):
    """Cells text with the wire loads inside the hybrid's subcircuits doubled."""
    out, inside, doubled = [], None, 0
    for line in text.splitlines(keepends=True):
        head = line.split()
        if head and head[0].lower() == ".subckt":
            inside = head[1].lower()
        elif head and head[0].lower() == ".ends":
            inside = None
        if inside in HYBRID and re.search(r"\bwire_scale\b", line):
            line = re.sub(r"\bwire_scale\b", "(2*wire_scale)", line)
            doubled += 1
        out.append(line)
    if doubled == 0:
        raise StudyError("no wire load found in the hybrid's subcircuits")
    return "".join(out)


def double_lane(header):
    """Header text with the corner's wire_scale parameter doubled."""
    found = re.search(r"(?im)^\.param\s+wire_scale\s*=\s*([0-9.eE+-]+)\s*$", header)
    if not found:
        raise StudyError("the header holds no wire_scale parameter")
    value = 2 * float(found.group(1))
    return header[:found.start(1)] + f"{value:g}" + header[found.end(1):]


def variant_files(corner, variant, folder):
    header, cells = spice.header_text(corner), spice.cell_files(CELLS)
    if variant == "hybrid":
        cells = double_hybrid(cells)
    elif variant == "lane":
        header = double_lane(header)
    elif variant != "built":
        raise StudyError(f"unknown variant {variant!r}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    return folder / "header.spice", folder / "cells.spice"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse_figures(text):
    """Figures a bench printed as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise StudyError(f"unparsed figure line: {line.strip()!r}") from None
    return figures


def run_bench(bench, corner, variant):
    folder = OUT / f"{corner}_{variant}"
    header, cells = variant_files(corner, variant, folder)
    run = folder / bench
    run.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(run),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                   "SIGNOFF_VDD": str(spice.corner(corner)["vdd"])}
    done = subprocess.run([sys.executable, str(spice.ROOT / "benches" / f"{bench}.py"),
                           "--corner", corner], cwd=spice.ROOT, env=environment,
                          capture_output=True, text=True)
    (run / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{bench} bench failed at {corner} ({variant}); see {run / 'bench.log'}")
    return parse_figures(done.stdout)


def study(corner, variant):
    """Lane bench, with its echo segment, then the model's eye and rotator
    step from its receiver.

    The model figures come from the receiver that the lane bench saved in
    its own run folder, at the model bench's own best codes.
    """
    lane = run_bench("lane", corner, variant)
    sys.path.insert(0, str(spice.ROOT / "benches"))
    import model as model_bench
    from gemtwin import model
    from gemtwin.model import tuning
    receiver = model.Receiver.load(OUT / f"{corner}_{variant}" / "lane" / "receiver.npz")
    codes = tuning.best_codes(receiver, model_bench.BER)
    found = {"model": model_bench.figures(receiver, codes, spice.corner(corner)["vdd"]),
             "lane": lane}
    row = {}
    for bench, name, _, _, _ in FIGURES:
        if name not in found[bench]:
            raise StudyError(f"the {bench} figures hold no {name} at {corner} ({variant})")
        row[name] = found[bench][name]
    if "residue_bits" not in lane:
        raise StudyError(f"the lane figures hold no residue_bits at {corner} ({variant})")
    row["echo_bits"] = lane["residue_bits"]
    return row


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def verdict(value, limit, sense):
    met = value >= limit if sense == "min" else value <= limit
    return "" if met else " (miss)"


def table(rows):
    """reStructuredText list table of every corner and variant."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - wires doubled"]
    lines += [f"     - {name} ({unit})" for _, name, unit, _, _ in FIGURES]
    for (corner, variant), row in rows.items():
        lines += [f"   * - {corner}", f"     - {dict(VARIANTS)[variant]}"]
        for _, name, _, limit, sense in FIGURES:
            lines.append(f"     - {row[name]:.3g}{verdict(row[name], limit, sense)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Doubled wire loads of the hybrid front end.")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    jobs = [(corner, variant) for corner in (args.corner or CORNERS) for variant, _ in VARIANTS]
    with ThreadPoolExecutor(args.workers) as pool:
        futures = {job: pool.submit(study, *job) for job in jobs}
    rows, failed = {}, []
    for job, future in futures.items():
        try:
            rows[job] = future.result()
        except (StudyError, OSError, ValueError, KeyError, spice.SimulationError) as error:
            failed.append(str(error))
    OUT.mkdir(parents=True, exist_ok=True)
    if rows:
        (OUT / "table.rst").write_text(table(rows))
        print(table(rows))
    for line in failed:
        print(f"wires study failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
