# ----------------------------------------------------------------------------
# test_lane_bench.py : lane testbench netlist, code pins and failure handling
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gemtwin import codes, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FLIP_FLOP = "DFFHQNx1_ASAP7_75t_L"

specification = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(specification)
specification.loader.exec_module(lane)

FIELDS = {"rot": 5, "dac": -3, "trim": [32, 31, 1, 63], "launch": 6, "dcc": 8, "peak": 2,
          **codes.REPLICA_RESET}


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
        last = codes.REPLICA_FIELDS[-1][0]
        codes.lane_pins({key: value for key, value in FIELDS.items() if key != last})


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


def test_bench_flip_flop_loads_every_inner_net_once():
    text = lane.loaded_cell(spice.bare_cell(FLIP_FLOP))
    lines = text.splitlines()
    loads = [line.split() for line in lines if line.startswith("cw")]
    nets = {net for line in lines if line.startswith("n") for net in line.split()[1:5]}
    inner = nets - {"VSS", "VDD", "CLK", "D", "QN"}
    assert sorted(fields[1] for fields in loads) == sorted(inner) and len(inner) == 12
    assert all(fields[2] == "VSS" and fields[3] == lane.NET_LOAD for fields in loads)
    assert lines[0].startswith(".subckt") and lines[-1].startswith(".ends")


def test_bench_cell_without_ground_or_inner_nets_fails():
    with pytest.raises(lane.BenchError, match="VSS"):
        lane.loaded_cell(".subckt x a b\nn1 a b a a nmos_lvt nfin=1\n.ends x\n")
    with pytest.raises(lane.BenchError, match="inner"):
        lane.loaded_cell(".subckt x a VSS\nn1 a a VSS VSS nmos_lvt nfin=1\n.ends x\n")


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
    assert lane.STOP == pytest.approx(lane.FAR_START + lane.WINDOW * lane.UI + lane.TAIL)
    assert lane.MODEL_START + lane.WINDOW * lane.UI < lane.STOP - 0.5e-9
    assert lane.STOP < 21.5e-9


def test_echo_segment_comes_first_and_holds_enough_bits():
    assert lane.DATA_START < lane.SETTLE < lane.FAR_START < lane.MODEL_START
    assert (lane.FAR_START - lane.SETTLE) / lane.UI >= lane.ECHO_BITS
    # the far data keeps the forwarded clock's grid
    assert ((lane.FAR_START - lane.DATA_START) / lane.UI) % 1 == pytest.approx(0.0)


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


# ----------------------------------------------------------------------------
# Echo segment in the deck
# ----------------------------------------------------------------------------

def source_points(deck, name):
    line = [item for item in deck.splitlines() if item.startswith(f"b{name} ")][0]
    assert line.split()[2] == "0" and "v=pwl(time, " in line
    fields = line.split("pwl(time, ")[1].rstrip(")").split(",")
    points = np.array([float(value) for value in fields])
    return points[0::2], points[1::2]


def test_far_end_and_neighbours_idle_through_the_echo_segment(tmp_path):
    setup = {"header": tmp_path / "h", "netlist": tmp_path / "n", "bench_cells": tmp_path / "b",
             "vdd": 0.7}
    words = lane.prbs.generate(8 * int(lane.STOP / lane.WORD + 4), seed=1).reshape(-1, 8)
    deck = lane.build_deck(setup, codes.lane_pins(FIELDS), lane.STOP, words, 0.2e-9, lane.OUTPUTS)
    for name in ("far", "a_near", "a_far", "b_near", "b_far"):
        times, levels = source_points(deck, name)
        before = levels[times <= lane.FAR_START]
        assert np.all(before == pytest.approx(0.35)), name
        after = levels[times > lane.FAR_START + lane.UI]
        assert {0.0, 0.7} <= set(np.round(after, 6)), name
    times, levels = source_points(deck, "mid")
    assert np.interp(lane.DATA_START - 1e-12, times, levels) == pytest.approx(0.7)
    assert np.interp(lane.DATA_START + lane.EDGE, times, levels) == pytest.approx(0.0)
    assert "rusage all" in deck and f"{lane.STOP:.5e}" in deck


def test_bench_waveforms_set_no_breakpoints(tmp_path):
    setup = {"header": tmp_path / "h", "netlist": tmp_path / "n", "bench_cells": tmp_path / "b",
             "vdd": 0.7}
    words = lane.prbs.generate(8 * 40, seed=1).reshape(-1, 8)
    deck = lane.build_deck(setup, codes.lane_pins(FIELDS), 3e-9, words, 0.2e-9, lane.OUTPUTS)
    assert "pwl(" in deck
    for line in deck.splitlines():
        if "pwl(" in line and not line.startswith(("vlane ", "vbench ")):
            assert line.startswith("b"), line[:40]
    for name in ("ckp", "ckn", "far", "dsrc0", "a_near", "mid"):
        times, _ = source_points(deck, name)
        assert np.all(np.diff(times) > 0), name


def test_far_stream_starts_at_far_start():
    bits = lane.far_stream(lane.STOP)
    assert bits.size >= (lane.STOP - lane.FAR_START) / lane.UI
    assert list(bits[:16]) == list(lane.prbs.generate(16, seed=lane.PAD_SEEDS["far"]))


def test_deck_counts_from_a_log():
    found = lane.deck_counts((CASES / "lane_deck_log.txt").read_text())
    assert found["deck_timepoints"] == 1062000 and found["deck_iterations"] == 4248000
    assert found["deck_load_share"] == pytest.approx(1043.0 / 1490.0)


def test_deck_counts_of_a_log_without_rusage_fail():
    text = (CASES / "lane_deck_log.txt").read_text()
    with pytest.raises(lane.BenchError, match="Transient load time"):
        lane.deck_counts(text.replace("Transient load time", "load"))
    with pytest.raises(lane.BenchError):
        lane.deck_counts("lane_deck_done = 1\n")


# ----------------------------------------------------------------------------
# Sampling instants of the lane
# ----------------------------------------------------------------------------

def rck_wave(time, first_rise, vdd=0.7, edge=20e-12):
    """4 GHz clock whose rising vdd/2 crossings fall at first_rise + k*PERIOD."""
    phase = (time - first_rise + edge / 2) % lane.PERIOD
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - lane.PERIOD / 2) / edge, 0.0, 1.0)
    return vdd * (rising - falling)


def test_instants_are_rck_edges_plus_the_aperture():
    time = np.arange(0.0, 3e-9, 0.5e-12)
    firsts = [7e-12 + index * lane.UI for index in range(4)]
    clocks = [rck_wave(time, first) for first in firsts]
    found = lane.sampling_instants(time, clocks, 0.7, 9e-12, 1e-9, 2e-9)
    for index, moments in enumerate(found):
        assert moments.size == 4
        assert np.allclose((moments - 9e-12 - firsts[index]) / lane.PERIOD,
                           np.round((moments - 9e-12 - firsts[index]) / lane.PERIOD), atol=1e-6)
        assert moments.min() >= 1e-9 and moments.max() < 2e-9
    every = np.sort(np.concatenate(found))
    assert np.allclose(np.diff(every), lane.UI)


def test_a_stopped_or_slow_rck_fails():
    time = np.arange(0.0, 3e-9, 0.5e-12)
    clocks = [rck_wave(time, index * lane.UI) for index in range(4)]
    stopped = clocks[:2] + [np.zeros_like(time)] + clocks[3:]
    with pytest.raises(lane.BenchError, match="rck_180"):
        lane.sampling_instants(time, stopped, 0.7, 9e-12, 1e-9, 2e-9)
    slow = clocks[:1] + [rck_wave(time / 2, 0.0)] + clocks[2:]
    with pytest.raises(lane.BenchError, match="rck_90"):
        lane.sampling_instants(time, slow, 0.7, 9e-12, 1e-9, 2e-9)
    with pytest.raises(lane.BenchError):
        lane.sampling_instants(time, clocks[:3], 0.7, 9e-12, 1e-9, 2e-9)


# ----------------------------------------------------------------------------
# Residue of known signals
# ----------------------------------------------------------------------------

def test_pick_reads_between_time_points():
    time = np.array([0.0, 1e-12, 2e-12])
    values = np.array([0.0, 10e-3, -10e-3])
    assert lane.pick(time, values, [0.5e-12, 1.5e-12]) == pytest.approx([5e-3, 0.0])


def test_pick_outside_the_run_or_of_a_garbled_signal_fails():
    time = np.array([0.0, 1e-12, 2e-12])
    with pytest.raises(lane.BenchError):
        lane.pick(time, np.zeros(3), [3e-12])
    with pytest.raises(lane.BenchError):
        lane.pick(time, np.array([0.0, np.nan, 0.0]), [0.5e-12])
    with pytest.raises(lane.BenchError):
        lane.pick(time, np.zeros(2), [0.5e-12])
    with pytest.raises(lane.BenchError):
        lane.pick(time[::-1], np.zeros(3), [0.5e-12])


def test_worst_takes_the_largest_magnitude_in_either_order():
    first = [np.array([1e-3, -30e-3]), np.array([5e-3]), np.array([20e-3]), np.array([0.0])]
    assert lane.worst(first) == (pytest.approx(-30e-3), 0, 1)
    second = [np.array([0.0]), np.array([20e-3]), np.array([5e-3]), np.array([-30e-3, 1e-3])]
    assert lane.worst(second) == (pytest.approx(-30e-3), 3, 0)
    positive = [np.array([-12e-3]), np.array([15e-3]), np.array([0.0]), np.array([0.0])]
    assert lane.worst(positive) == (pytest.approx(15e-3), 1, 0)


def test_worst_with_an_empty_or_missing_comparator_fails():
    with pytest.raises(lane.BenchError, match="comparator 2"):
        lane.worst([np.array([1e-3]), np.array([1e-3]), np.array([]), np.array([1e-3])])
    with pytest.raises(lane.BenchError):
        lane.worst([np.array([1e-3])] * 3)


def file_instants(start=1e-9, count=133):
    return [start + lane.UI * np.arange(index, count, 4) for index in range(4)]


def echo_table(tmp_path, monkeypatch, case):
    """A comparator-input table read through the deck runner."""
    def run(deck, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "waves.txt").write_text((CASES / case).read_text())
        return {"lane_deck_done": 1}

    monkeypatch.setattr(lane.spice, "run", run)
    table, _, _ = lane.run_deck(deck_of, tmp_path, outputs=["v(xlane.outp)", "v(xlane.outn)"])
    return table["time"], table["v(xlane.outp)"] - table["v(xlane.outn)"]


def test_residue_of_a_known_waveform(tmp_path, monkeypatch):
    time, signal = echo_table(tmp_path, monkeypatch, "lane_echo_waves.txt")
    found = lane.lane_residue(time, signal, file_instants())
    assert found["residue_mv"] == pytest.approx(21.5)
    assert found["residue_signed_mv"] == pytest.approx(-21.5)
    assert found["residue_comparator"] == 1
    assert found["residue_bits"] == 133
    # the 45 mV half a UI away, where local edges sit, is never read
    shifted = [moments + lane.UI / 2 for moments in file_instants(count=132)]
    assert lane.lane_residue(time, signal, shifted)["residue_mv"] == pytest.approx(45.0)


def test_residue_of_a_garbled_or_missing_waveform_fails(tmp_path, monkeypatch):
    with pytest.raises(lane.BenchError):
        echo_table(tmp_path / "garbled", monkeypatch, "lane_echo_garbled.txt")
    with pytest.raises(lane.BenchError, match="no column"):
        echo_table(tmp_path / "columns", monkeypatch, "wrdata_small.txt")

    def silent(deck, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return {"lane_deck_done": 1}

    monkeypatch.setattr(lane.spice, "run", silent)
    with pytest.raises(lane.BenchError, match="missing"):
        lane.run_deck(deck_of, tmp_path / "missing", outputs=["v(xlane.outp)"])


def test_residue_in_both_orders_and_its_bit_count():
    time = np.arange(0.0, 12e-9, 0.5e-12)
    instants = file_instants(count=130)
    for big, small, comparator in ((-23e-3, 17e-3, 3), (23e-3, -17e-3, 1)):
        signal = np.full(time.size, 2e-3)
        where = {3: instants[3][5], 1: instants[1][20]}
        signal[np.argmin(np.abs(time - where[comparator]))] = big
        signal[np.argmin(np.abs(time - where[4 - comparator]))] = small
        found = lane.lane_residue(time, signal, instants)
        assert found["residue_signed_mv"] == pytest.approx(big * 1e3)
        assert found["residue_comparator"] == comparator
    with pytest.raises(lane.BenchError, match="fewer than 128"):
        lane.lane_residue(time, signal, file_instants(count=127))


def test_echo_figures_of_a_synthetic_segment():
    vdd, aperture = 0.7, 9e-12
    time = np.arange(0.0, lane.FAR_START + 0.3e-9, 0.5e-12)
    firsts = [11e-12 + index * lane.UI for index in range(4)]
    table = {"time": time}
    for index, first in enumerate(firsts):
        table[f"v(xlane.rck_{90 * index})"] = rck_wave(time, first)
    bits = lane.prbs.generate(int(time[-1] / lane.UI) + 2, seed=5)
    edges = np.arange(bits.size) * lane.UI + 40e-12
    table["v(pad)"] = 0.25 + 0.2 * np.interp(time, edges, bits.astype(float))
    residue = 4e-3 * np.cos(2 * np.pi * time / lane.UI)
    moment = firsts[2] + aperture + 20 * lane.PERIOD
    residue[np.argmin(np.abs(time - moment))] = -14e-3
    table["v(xlane.outp)"] = 0.5 + residue / 2
    table["v(xlane.outn)"] = 0.5 - residue / 2
    found, instants = lane.echo_figures(table, aperture, vdd)
    assert found["residue_mv"] == pytest.approx(14.0, abs=0.01)
    assert found["residue_comparator"] == 2
    assert lane.ECHO_BITS <= found["residue_bits"] <= lane.ECHO + 1
    assert all(moments.min() >= lane.SETTLE and moments.max() < lane.FAR_START
               for moments in instants)
    table["v(pad)"] = np.full(time.size, 0.35)
    with pytest.raises(lane.BenchError, match="not sending"):
        lane.echo_figures(table, aperture, vdd)


def test_edge_clearance_in_unit_intervals():
    edges = 100e-12 + 5e-12 + lane.UI * np.arange(10)
    instants = [np.array([105e-12 + 0.5 * lane.UI]), np.array([105e-12 + 1.4 * lane.UI]),
                np.array([105e-12 + 2.5 * lane.UI]), np.array([105e-12 + 3.5 * lane.UI])]
    assert lane.edge_clearance(edges, instants) == pytest.approx(0.4)
    with pytest.raises(lane.BenchError):
        lane.edge_clearance(edges[:2], instants)


# ----------------------------------------------------------------------------
# Model residue
# ----------------------------------------------------------------------------

class ResidueStub:
    """Receiver stand-in whose residue is given."""

    def __init__(self, at_lane, own):
        self.found = {"residue_v": at_lane, "model_residue_v": own}
        self.asked = None

    def residue(self, codes, local, instants, reference, idle_before=False):
        self.asked = (codes, local, instants, reference, idle_before)
        return dict(self.found)


def test_model_residue_error_in_both_orders():
    local = (np.array([0, 1, 1, 0]), 1.25e-9)
    instants = file_instants()
    stub = ResidueStub(14e-3, 11e-3)
    found = lane.model_residue(stub, FIELDS, local, instants, -12e-3)
    assert found["model_residue_mv"] == pytest.approx(14.0)
    assert found["model_residue_own_mv"] == pytest.approx(11.0)
    assert found["residue_model_error_mv"] == pytest.approx(2.0)
    assert stub.asked[1] is local and stub.asked[2] is instants
    assert stub.asked[3] == pytest.approx(lane.clock_launch()) and stub.asked[4] is True
    found = lane.model_residue(ResidueStub(12e-3, 11e-3), FIELDS, local, instants, 16e-3)
    assert found["residue_model_error_mv"] == pytest.approx(4.0)


def test_model_residue_without_figures_fails():
    stub = ResidueStub(14e-3, 11e-3)
    del stub.found["model_residue_v"]
    with pytest.raises(lane.BenchError):
        lane.model_residue(stub, FIELDS, (np.ones(4), 0.0), file_instants(), 1e-3)
    with pytest.raises(lane.BenchError):
        lane.model_residue(ResidueStub(np.nan, 1e-3), FIELDS, (np.ones(4), 0.0), file_instants(),
                           1e-3)


# ----------------------------------------------------------------------------
# This end's stream from the mid release
# ----------------------------------------------------------------------------

def local_pad(own, launch, vdd, time, stuck=0):
    """Pad of this end alone, at mid before DATA_START and held low for the
    first `stuck` slots after it."""
    shown = own.copy()
    first = int(np.ceil((lane.DATA_START - lane.UI / 2 - launch) / lane.UI))
    shown[first:first + stuck] = 0
    pad = np.interp(time, *lane.nrz(shown, launch, time[-1], vdd))
    return np.where(time < lane.DATA_START, vdd / 2, pad)


def word_streams(own, launch, delay=0.4e-9):
    """Words whose serial position p is own[p], bit 0 at the far slicer
    `delay` after its pad edge."""
    return {"words": own.reshape(-1, 8), "offsets": list(range(8)), "slot": launch + delay,
            "last": own.size}


def test_local_stream_starts_at_the_mid_release():
    vdd = 0.7
    time = np.arange(0.0, 12.5e-9, 0.5e-12)
    own = lane.prbs.generate(168, seed=3)
    launch = lane.DATA_START - 3.3 * lane.UI
    found, replaced = lane.local_stream(time, local_pad(own, launch, vdd, time),
                                        word_streams(own, launch), vdd)
    bits, first = found
    assert own.size - bits.size == 3 and replaced == 0
    assert list(bits) == list(own[3:])
    assert first == pytest.approx(launch + 3 * lane.UI + lane.EDGE / 2, abs=1e-12)


def test_local_stream_takes_the_first_bits_from_the_pad():
    vdd = 0.7
    time = np.arange(0.0, 12.5e-9, 0.5e-12)
    own = lane.prbs.generate(168, seed=3)
    launch = lane.DATA_START - 3.3 * lane.UI
    pad = local_pad(own, launch, vdd, time, stuck=6)
    (bits, _), replaced = lane.local_stream(time, pad, word_streams(own, launch), vdd)
    assert list(bits[:6]) == [0] * 6 and list(bits[6:]) == list(own[9:])
    assert replaced == int(np.count_nonzero(own[3:9]))


def test_local_stream_reads_slots_ahead_of_the_first_word():
    vdd = 0.7
    time = np.arange(0.0, 12.5e-9, 0.5e-12)
    own = lane.prbs.generate(176, seed=3)
    launch = lane.DATA_START - 3.3 * lane.UI
    pad = local_pad(own, launch, vdd, time)
    later = word_streams(own[8:], launch + 8 * lane.UI)
    (bits, first), replaced = lane.local_stream(time, pad, later, vdd)
    assert list(bits) == list(own[3:3 + bits.size])
    assert first == pytest.approx(launch + 3 * lane.UI + lane.EDGE / 2, abs=1e-12)
    assert replaced == 5


def test_local_stream_against_other_words_fails():
    vdd = 0.7
    time = np.arange(0.0, 12.5e-9, 0.5e-12)
    own = lane.prbs.generate(168, seed=3)
    launch = lane.DATA_START - 3.3 * lane.UI
    pad = local_pad(own, launch, vdd, time)
    wrong = own.copy()
    wrong[100] ^= 1
    with pytest.raises(lane.BenchError, match="echo segment"):
        lane.local_stream(time, pad, word_streams(wrong, launch), vdd)


def test_model_residue_of_the_synthetic_receiver_right_after_the_mid_release():
    from gemtwin import model
    receiver = model.Receiver.synthetic()
    bits = lane.prbs.generate(200, seed=3)
    instants = [lane.SETTLE + 7e-12 + index * lane.UI + lane.PERIOD * np.arange(32)
                for index in range(4)]
    found = lane.model_residue(receiver, FIELDS, (bits, lane.DATA_START), instants, 10e-3)
    assert np.isfinite(found["model_residue_mv"]) and found["model_residue_mv"] > 0
    assert found["residue_model_error_mv"] == pytest.approx(abs(found["model_residue_mv"] - 10.0))
