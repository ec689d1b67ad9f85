# ----------------------------------------------------------------------------
# test_lane_bench.py : lane testbench netlist, code pins and failure handling
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gemtwin import codes, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FLIP_FLOP = "DFFHQNx1_ASAP7_75t_L"

specification = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(specification)
specification.loader.exec_module(lane)

FIELDS = {"rot": 5, "dac": -3, "trim": [32, 31, 1, 63], "step": 16, "tail": 8, "launch": 6,
          "dcc": 8, "peak": 2}


# ----------------------------------------------------------------------------
# Lane instance
# ----------------------------------------------------------------------------

def test_ports_follow_continuation_lines():
    ports = lane.lane_ports(CASES / "lane_ports.sp")
    assert ports[:3] == ["pad", "ckp", "ckn"]
    assert ports[-4:] == ["step1", "step0", "vdd", "vss"]
    assert len(ports) == 29


def test_instance_lines_are_joined():
    lines = lane.lane_lines(["xdivider"], CASES / "lane_ports.sp")
    assert lines["xdivider"].split()[-3:] == ["vdd", "vss", "clk_divider"]
    with pytest.raises(lane.BenchError):
        lane.lane_lines(["xrotator"], CASES / "lane_ports.sp")


def test_instance_drives_codes_and_renames_supplies():
    ports = lane.lane_ports(CASES / "lane_ports.sp")
    line = lane.lane_instance(ports, {"cal": 0, "load": 1, "step1": 0, "step0": 1})
    nets = line.replace("+", " ").split()
    assert nets[0] == "xlane" and nets[-1] == "gemtwin_lane"
    assert nets[-3:-1] == ["vdd_lane", "0"]
    assert nets[1:-1] == [lane.SUPPLY_NETS.get(port, port) for port in ports]


def test_undriven_pin_fails():
    ports = lane.lane_ports(CASES / "lane_ports.sp")
    with pytest.raises(lane.BenchError, match="step0"):
        lane.lane_instance(ports, {"cal": 0, "load": 1, "step1": 0})


def test_code_pin_missing_from_the_lane_fails():
    ports = lane.lane_ports(CASES / "lane_ports.sp")
    with pytest.raises(lane.BenchError, match="therm0"):
        lane.lane_instance(ports, {"cal": 0, "load": 1, "step1": 0, "step0": 1, "therm0": 1})


def test_every_pin_of_the_project_lane_is_driven():
    line = lane.lane_instance(lane.lane_ports(), codes.lane_pins(FIELDS))
    assert "gemtwin_lane" in line


# ----------------------------------------------------------------------------
# Register fields to lane pins
# ----------------------------------------------------------------------------

def test_lane_pins_of_known_fields():
    pins = codes.lane_pins(FIELDS)
    assert [pins[f"therm{index}"] for index in range(6)] == [1, 1, 1, 1, 1, 0]
    assert (pins["sela"], pins["selb"]) == (0, 0)
    assert pins["dacsign"] == 1 and pins["daclsb2"] == 1 and pins["daclsb3"] == 0
    assert [pins[f"trimb{bit}"] for bit in range(6)] == [1, 1, 1, 1, 1, 0]
    assert [pins[f"trimc{bit}"] for bit in range(6)] == [1, 0, 0, 0, 0, 0]
    assert (pins["launch2"], pins["launch1"], pins["launch0"]) == (1, 1, 0)
    assert (pins["cal"], pins["load"]) == (0, 1)


def test_lane_pins_reject_bad_fields():
    with pytest.raises(ValueError):
        codes.lane_pins({**FIELDS, "trim": [32, 32, 32]})
    with pytest.raises(ValueError):
        codes.lane_pins({**FIELDS, "step": 32})
    with pytest.raises(KeyError):
        codes.lane_pins({key: value for key, value in FIELDS.items() if key != "tail"})


# ----------------------------------------------------------------------------
# Bench flip-flops without parasitics
# ----------------------------------------------------------------------------

def test_bare_cell_keeps_devices_and_drops_parasitics():
    text = spice.bare_cell(FLIP_FLOP)
    lines = [line for line in text.splitlines() if line.strip()]
    assert lines[0].split() == [".subckt", f"{FLIP_FLOP}_bare", "VSS", "VDD", "CLK", "D", "QN"]
    devices = [line.split() for line in lines[1:-1]]
    assert len(devices) == 24
    assert all(fields[0][0] == "n" and fields[5] in ("nmos_lvt", "pmos_lvt") for fields in devices)
    nets = {net for fields in devices for net in fields[1:5]}
    assert {"VSS", "VDD", "CLK", "D", "QN"} <= nets
    assert not any("%" in net or "." in net for net in nets)
    clocked = [fields for fields in devices if fields[2] == "CLK"]
    assert len(clocked) == 2 and clocked[0][3] == clocked[1][3]


def test_bare_cell_of_an_unknown_cell_fails():
    with pytest.raises(spice.SimulationError):
        spice.bare_cell("NOCELLx1_ASAP7_75t_L")


# ----------------------------------------------------------------------------
# Streams for the model comparison
# ----------------------------------------------------------------------------

def test_serial_bits_follow_the_lane_offsets():
    words = lane.np.arange(80).reshape(10, 8)
    bits = lane.serial_bits(words, [3, 2, 1, 0, 7, 6, 5, 4], 0, 10)
    assert list(bits) == [3, 2, 1, 0, 7, 6, 5, 4, 11, 10]


def test_serial_bits_with_a_duplicated_offset_fail():
    words = lane.np.zeros((10, 8), dtype=int)
    with pytest.raises(lane.BenchError):
        lane.serial_bits(words, [0, 0, 2, 3, 4, 5, 6, 7], 0, 8)


def test_local_launch_finds_a_known_delay():
    np = lane.np
    time = np.arange(0.0, 8e-9, 0.5e-12)
    own = lane.prbs.generate(80, seed=3)
    other = lane.prbs.generate(140, seed=9)
    start = 1.2345e-9
    pad = 0.5 * np.interp(time, *lane.nrz(own, start, time[-1], 0.7)) + \
        0.5 * np.interp(time, *lane.nrz(other, 0.3e-9, time[-1], 0.7))
    found = lane.local_launch(time, pad, own, start + 0.4e-9, 0.7)
    assert found == pytest.approx(start + lane.EDGE / 2, abs=0.5e-12)


def test_clock_launch_is_the_first_source_edge_after_the_start():
    assert lane.clock_launch() == pytest.approx(375e-12)


# ----------------------------------------------------------------------------
# Deck and failure path
# ----------------------------------------------------------------------------

def test_deck_uses_klu_and_the_bare_launch_cells(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
             "bench_cells": tmp_path / "bench.spice", "vdd": 0.7}
    words = lane.prbs.generate(8 * 40, seed=1).reshape(-1, 8)
    pins = {"cal": 0, "load": 1, "step1": 0, "step0": 1}
    deck = lane.build_deck(setup, pins, 3e-9, words, 0.2e-9, lane.OUTPUTS,
                           lane.lane_ports(CASES / "lane_ports.sp"))
    assert ".options method=gear klu" in deck
    assert deck.count(f"{lane.LAUNCH_CELL}\n") == 8
    assert f"{FLIP_FLOP}\n" not in deck


def test_ngspice_failure_prints_no_figure(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header_text("tt"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gemtwin_broken a b\nr1 a b\n.ends gemtwin_broken\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="0.7")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "lane bench failed" in result.stderr
