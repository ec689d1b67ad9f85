#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py : 16-lane logic through the stock ORFS flow
# ----------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
THREADS = 4
LANES = 16
CORNERS = ("slow", "fast")
BIT_PERIOD_PS = 500.0
CONFIG_PERIOD_PS = 10000.0
WORD_DIVIDE = 4
DERATE_PCT = 5.0
SLACK_LIMIT_PS = 1e6         # larger is no path at all

# design: ORFS nickname
DESIGNS = {"lane": "gemtwin_lane", "gemtwin_logic": "gemtwin"}


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Clock:
    generated: bool
    period: float | None         # ps, primary clocks
    divide: int | None           # generated clocks
    source: str | None           # port of the master
    target: str                  # port or pin the clock is defined on


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def sdc_commands(text):
    """SDC lines with their continuations joined."""
    return [line.strip() for line in text.replace("\\\n", " ").splitlines() if line.strip()]


def object_name(command, kind):
    """Name inside [get_KIND {name}] or [get_KIND name]."""
    match = re.search(rf"\[get_{kind}\s+(?:\{{([^}}]*)\}}|(\S+?))\]", command)
    if not match:
        return None
    return (match.group(1) if match.group(1) is not None else match.group(2)).strip()


def option(command, name):
    match = re.search(rf"-{name}\s+(\S+)", command)
    return match.group(1) if match else None


def read_clocks(text):
    clocks = {}
    for command in sdc_commands(text):
        words = command.split()
        if words[0] not in ("create_clock", "create_generated_clock"):
            continue
        name = option(command, "name")
        if name is None:
            raise FlowError(f"clock without a name: {command}")
        if words[0] == "create_clock":
            period = option(command, "period")
            target = object_name(command, "ports")
            if period is None or target is None:
                raise FlowError(f"clock {name} unreadable: {command}")
            clocks[name] = Clock(False, float(period), None, None, target)
        else:
            source_part, _, target_part = command.partition("-divide_by")
            divide = option(command, "divide_by")
            source = object_name(source_part, "ports")
            target = object_name(target_part, "pins") or object_name(target_part, "ports")
            if divide is None or source is None or target is None:
                raise FlowError(f"generated clock {name} unreadable: {command}")
            clocks[name] = Clock(True, None, int(divide), source, target)
    return clocks


def expected_clocks(design):
    """name: (generated, period or divide, source port); primary clocks sit on the source port."""
    if design == "lane":
        return {"tx_clock": (False, BIT_PERIOD_PS, "tx_clock"),
                "rx_clock": (False, BIT_PERIOD_PS, "rx_clock"),
                "config_clock": (False, CONFIG_PERIOD_PS, "config_clock"),
                "tx_word_clock": (True, WORD_DIVIDE, "tx_clock"),
                "rx_word_clock": (True, WORD_DIVIDE, "rx_clock")}
    clocks = {"config_clock": (False, CONFIG_PERIOD_PS, "config_clock")}
    for lane in range(LANES):
        for side in ("tx", "rx"):
            clocks[f"{side}_clock_{lane}"] = (False, BIT_PERIOD_PS, f"{side}_clock[{lane}]")
            clocks[f"{side}_word_clock_{lane}"] = (True, WORD_DIVIDE, f"{side}_clock[{lane}]")
    return clocks


def check_clocks(design, after_tree, before, netlist):
    """Every clock of the design is in the SDC after the tree, unmoved since synthesis."""
    for name, (generated, value, source) in expected_clocks(design).items():
        clock = after_tree.get(name)
        if clock is None:
            raise FlowError(f"{design}: clock {name} missing after CTS")
        if clock.generated != generated:
            raise FlowError(f"{design}: clock {name} changed kind after CTS")
        if not generated:
            if not math.isclose(clock.period, value) or clock.target != source:
                raise FlowError(f"{design}: clock {name} moved: period {clock.period} ps "
                                f"on {clock.target}")
            continue
        if clock.divide != value or clock.source != source:
            raise FlowError(f"{design}: clock {name} moved: divide {clock.divide} "
                            f"from {clock.source}")
        first = before.get(name)
        if first is None or first.target != clock.target:
            raise FlowError(f"{design}: clock {name} moved from "
                            f"{first.target if first else 'nowhere'} to {clock.target}")
        instance = clock.target.rpartition("/")[0].replace("\\", "")
        cell = netlist_cell(netlist, instance)
        if cell is None:
            raise FlowError(f"{design}: clock {name} sits on {clock.target}, not in the netlist")
        if "DFF" in cell.upper():
            raise FlowError(f"{design}: clock {name} sits on a register's output ({cell})")


def netlist_cell(netlist, instance):
    match = re.search(rf"^\s*(\S+)\s+\\?{re.escape(instance)}\s*\(", netlist, re.MULTILINE)
    return match.group(1) if match else None


def read_derate(text):
    """Smallest early or late derate in percent; both must be set."""
    early, late = [], []
    for command in sdc_commands(text):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError as error:
            raise FlowError(f"derate unreadable: {command}") from error
        if "-early" in words:
            early.append((1.0 - factor) * 100.0)
        elif "-late" in words:
            late.append((factor - 1.0) * 100.0)
        else:
            raise FlowError(f"derate with neither -early nor -late: {command}")
    if not early or not late:
        raise FlowError("derate: early or late factor missing")
    return round(min(early + late), 6)


def read_slacks(text):
    """Worst setup and hold slack of a timing report, ps."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        try:
            slack = float(value)
        except ValueError as error:
            raise FlowError(f"worst slack {kind} unreadable: {value}") from error
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_PS:
            raise FlowError(f"worst slack {kind} is {value}: no constrained path")
        if kind in slacks:
            raise FlowError(f"worst slack {kind} given twice")
        slacks[kind] = slack
    if set(slacks) != {"max", "min"}:
        raise FlowError("timing report lacks a worst setup or hold slack")
    return slacks["max"], slacks["min"]


def read_violations(text):
    """Violations left after the router's last iteration."""
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("router log has no violation count")
    try:
        return int(counts[-1])
    except ValueError as error:
        raise FlowError(f"violation count unreadable: {counts[-1]}") from error


def read_cells(text):
    """Cell count of the top module in Yosys's statistics."""
    counts = re.findall(r"^\s*(\d+)\s+[-+0-9.eE]+\s+cells\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("synthesis statistics have no cell count")
    return int(counts[-1])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def folders(run, design):
    nickname = DESIGNS[design]
    return {kind: run / kind / "asap7" / nickname / "base"
            for kind in ("results", "reports", "logs")}


def figures(run):
    found = {}
    derates, violations, cells = [], 0, {}
    worst = {}
    for design in DESIGNS:
        where = folders(run, design)
        check_clocks(design, read_clocks(read_text(where["results"] / "4_cts.sdc")),
                     read_clocks(read_text(where["results"] / "1_synth.sdc")),
                     read_text(where["results"] / "1_2_yosys.v"))
        derates.append(read_derate(read_text(where["results"] / "6_final.sdc")))
        violations += read_violations(read_text(where["logs"] / "5_2_route.log"))
        cells[design] = read_cells(read_text(where["reports"] / "synth_stat.txt"))
        for corner in CORNERS:
            setup, hold = read_slacks(read_text(run / "timing" / f"{design}_{corner}.rpt"))
            found[f"{design}_setup_slack_{corner}_ns"] = setup / 1000.0
            found[f"{design}_hold_slack_{corner}_ns"] = hold / 1000.0
            for kind, slack in (("setup", setup), ("hold", hold)):
                key = f"{kind}_slack_{corner}_ns"
                worst[key] = min(worst.get(key, math.inf), slack / 1000.0)
    # each placed lane counts once per index, the top's own lane cells not at all
    total = cells["gemtwin_logic"] - LANES + LANES * cells["lane"]
    return {"router_violations": violations, "derate_pct": min(derates), **worst,
            "cells": total, "lane_cells": cells["lane"],
            "top_cells": cells["gemtwin_logic"] - LANES, **found}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    run.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_THREADS=str(THREADS))
    with open(run / "flow.log", "w") as log:
        result = subprocess.run(["bash", str(RUN_SCRIPT), str(run)], cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        print(f"flow failed with exit code {result.returncode}, see {run / 'flow.log'}",
              file=sys.stderr)
        return 1
    try:
        values = figures(run)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60.0:.1f}")
    print(f"peak_memory_mb = {usage.ru_maxrss / 1024.0:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
