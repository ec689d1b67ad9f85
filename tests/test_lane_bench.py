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
    assert (pins["launch2"], pins["launch1"], pins["launch0"]) == (1, 0, 1)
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
    assert lane.clock_launch() == pytest.approx(625e-12)


# ----------------------------------------------------------------------------
# Supply ramp and timeline
# ----------------------------------------------------------------------------

def test_supply_ramp_is_soft_and_ends_at_vdd():
    line = lane.supply("lane", "vdd_lane")
    fields = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(value) for value in fields[0::2]]
    assert fields[1] == "{0*vdd}" and fields[-1] == "{1*vdd}"
    assert times == sorted(times) and times[-1] == pytest.approx(500e-12)
    fractions = [float(value.strip("{}").split("*")[0]) for value in fields[1::2]]
    slopes = [(high - low) / (later - earlier) for low, high, earlier, later
              in zip(fractions, fractions[1:], times, times[1:])]
    assert max(slopes) < 1 / 250e-12
    assert slopes[0] < slopes[1] and slopes[-1] < slopes[-2]


def test_first_clock_edge_survives_rounding_of_the_grid():
    first = 1.25e-9 % lane.CLOCK
    assert first < lane.CLOCK
    times, _ = lane.square(lane.CLOCK, first, 2e-9, 0.7, begin=625e-12)
    assert times[1] == pytest.approx(625e-12)


def test_clock_starts_after_the_supply_is_up():
    ramp_end = lane.SUPPLY_RAMP[-1][0]
    square = lane.square(lane.CLOCK, lane.DATA_START % lane.CLOCK, 2e-9, 0.7,
                         begin=lane.CLOCK_START)
    first_edge = square[0][1]
    assert first_edge >= ramp_end
    assert lane.clock_launch() == pytest.approx(first_edge)


def test_window_checks_enough_bits():
    words = lane.WINDOW // 8 - 1
    assert 8 * words >= 127
    assert lane.SETTLE + lane.WINDOW * lane.UI + lane.TAIL < 13e-9


# ----------------------------------------------------------------------------
# CPU accounting
# ----------------------------------------------------------------------------

BURN = """
import resource
def user():
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime
start = user()
while user() - start < {seconds}:
    sum(range(100000))
"""


def test_cpu_seconds_count_a_child_process():
    before = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", BURN.format(seconds=0.4)], check=True)
    assert 0.35 < lane.cpu_seconds() - before < 0.7


def test_cpu_seconds_count_the_bench_itself():
    before = lane.cpu_seconds()
    exec(BURN.format(seconds=0.3), {})
    assert 0.28 < lane.cpu_seconds() - before < 0.5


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


def fake_runs(monkeypatch, failures):
    """spice.run stand-in that fails with each of `failures` in turn, then writes waves."""
    calls = []

    def run(deck, folder):
        calls.append(deck)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("log\n")
        if len(calls) <= len(failures):
            raise spice.SimulationError(failures[len(calls) - 1])
        names = ["time"] + lane.OUTPUTS
        rows = [" ".join(f"{index * 1e-12 + column * 0.01:.6e}" for column in range(len(names)))
                for index in range(4)]
        (folder / "waves.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
        return {"lane_deck_done": 1}

    monkeypatch.setattr(lane.spice, "run", run)
    return calls


def deck_of(step):
    return f".options {lane.SOLVER}\n.tran 0.5p 3n 0 {step} uic\n"


def test_deck_runs_once_when_it_converges(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [])
    table, _, attempts = lane.run_deck(deck_of, tmp_path)
    assert attempts == 1 and len(calls) == 1
    assert f".options {lane.SOLVER}" in calls[0] and f" {lane.MAX_STEP} uic" in calls[0]
    assert table["v(pad)"][1] == pytest.approx(1e-12 + 0.01)


def test_time_step_too_small_retries_at_the_smaller_steps(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 8.8e-10"])
    _, _, attempts = lane.run_deck(deck_of, tmp_path / "once")
    assert attempts == 2
    assert f".options {lane.SOLVER}" in calls[1] and " 1.5p uic" in calls[1]
    assert lane.SOLVER.startswith("method=gear") and lane.RETRY_STEPS == ("1.5p", "1p")
    assert (tmp_path / "once" / f"deck_{lane.MAX_STEP}.log").is_file()
    calls = fake_runs(monkeypatch, ["timestep too small"] * 2)
    _, _, attempts = lane.run_deck(deck_of, tmp_path / "twice")
    assert attempts == 3 and " 1p uic" in calls[2]
    assert (tmp_path / "twice" / "deck_1.5p.log").is_file()


def test_other_failures_and_a_second_stop_are_not_retried(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, ["ngspice exited with 1"])
    with pytest.raises(spice.SimulationError):
        lane.run_deck(deck_of, tmp_path / "first")
    assert len(calls) == 1
    calls = fake_runs(monkeypatch, ["timestep too small"] * 3)
    with pytest.raises(spice.SimulationError):
        lane.run_deck(deck_of, tmp_path / "second")
    assert len(calls) == 3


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
