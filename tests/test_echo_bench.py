# ----------------------------------------------------------------------------
# test_echo_bench.py : echo testbench measurement, deck and failures
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gemtwin import codes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

specification = importlib.util.spec_from_file_location("echo_bench", ROOT / "benches" / "echo.py")
echo = importlib.util.module_from_spec(specification)
specification.loader.exec_module(echo)

UI = echo.UI
PERIOD = echo.PERIOD
FIELDS = {"rot": 5, "dac": 0, "trim": [32, 31, 1, 63], "step": 16, "tail": 8, "launch": 6,
          "dcc": 8, "peak": 2}


# ----------------------------------------------------------------------------
# Instants and samples
# ----------------------------------------------------------------------------

def test_window_holds_every_instant_of_each_comparator():
    predicted = [10e-12, 72.5e-12, 135e-12, 197.5e-12]
    found = echo.window_instants(predicted, 100e-12, 1e-9, 1e-9 + 8 * PERIOD)
    assert [moments.size for moments in found] == [8, 8, 8, 8]
    assert found[0][0] == pytest.approx(110e-12 + 4 * PERIOD)
    assert np.allclose(np.diff(found[2]), PERIOD)
    every = np.sort(np.concatenate(found))
    assert np.allclose(np.diff(every), UI)


def test_window_needs_four_finite_instants():
    with pytest.raises(echo.BenchError):
        echo.window_instants([0.0, 1e-12, 2e-12], 0.0, 0.0, 1e-9)
    with pytest.raises(echo.BenchError):
        echo.window_instants([0.0, np.nan, 2e-12, 3e-12], 0.0, 0.0, 1e-9)


def test_pick_reads_between_time_points():
    time = np.array([0.0, 1e-12, 2e-12])
    values = np.array([0.0, 10e-3, -10e-3])
    assert echo.pick(time, values, [0.5e-12, 1.5e-12]) == pytest.approx([5e-3, 0.0])


def test_pick_outside_the_run_fails():
    time = np.array([0.0, 1e-12, 2e-12])
    with pytest.raises(echo.BenchError):
        echo.pick(time, np.zeros(3), [3e-12])


def test_pick_of_a_garbled_signal_fails():
    time = np.array([0.0, 1e-12, 2e-12])
    with pytest.raises(echo.BenchError):
        echo.pick(time, np.array([0.0, np.nan, 0.0]), [0.5e-12])
    with pytest.raises(echo.BenchError):
        echo.pick(time, np.zeros(2), [0.5e-12])
    with pytest.raises(echo.BenchError):
        echo.pick(time[::-1], np.zeros(3), [0.5e-12])


# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------

def test_worst_takes_the_largest_magnitude_in_either_order():
    first = [np.array([1e-3, -30e-3]), np.array([5e-3]), np.array([20e-3]), np.array([0.0])]
    assert echo.worst(first) == (pytest.approx(-30e-3), 0, 1)
    second = [np.array([0.0]), np.array([20e-3]), np.array([5e-3]), np.array([-30e-3, 1e-3])]
    assert echo.worst(second) == (pytest.approx(-30e-3), 3, 0)
    positive = [np.array([-12e-3]), np.array([15e-3]), np.array([0.0]), np.array([0.0])]
    assert echo.worst(positive) == (pytest.approx(15e-3), 1, 0)


def test_worst_with_an_empty_comparator_fails():
    with pytest.raises(echo.BenchError, match="comparator 2"):
        echo.worst([np.array([1e-3]), np.array([1e-3]), np.array([]), np.array([1e-3])])
    with pytest.raises(echo.BenchError):
        echo.worst([np.array([1e-3])] * 3)


# ----------------------------------------------------------------------------
# Residue of a known signal
# ----------------------------------------------------------------------------

def test_residue_reads_the_instants_and_not_the_edges():
    """8 mV at every instant, and 60 mV half a UI away, where local edges sit."""
    reference = 100e-12
    predicted = np.array([20e-12, 20e-12 + UI, 20e-12 + 2 * UI, 20e-12 + 3 * UI])
    time = np.arange(0.0, 3e-9, 0.5e-12)
    phase = (time - reference - 20e-12) % UI / UI
    signal = np.where(np.abs(phase - 0.5) < 0.2, 60e-3, 8e-3)
    signal[(time - reference - 20e-12 - 5 * UI) % PERIOD < 0.25e-12] = -8e-3
    found = echo.residue(time, signal, predicted, reference, 1e-9, 2e-9)
    assert found["residue_mv"] == pytest.approx(8.0)
    assert found["bits"] == 16
    shifted = echo.residue(time, signal, predicted + UI / 2, reference, 1e-9, 2e-9)
    assert shifted["residue_mv"] == pytest.approx(60.0)


def test_residue_keeps_its_sign_and_comparator():
    reference = 0.0
    predicted = np.array([10e-12, 10e-12 + UI, 10e-12 + 2 * UI, 10e-12 + 3 * UI])
    time = np.arange(0.0, 2e-9, 0.5e-12)
    signal = np.where(np.abs((time - 10e-12 - 2 * UI) % PERIOD) < 0.25e-12, -12e-3, 3e-3)
    found = echo.residue(time, signal, predicted, reference, 0.5e-9, 1.5e-9)
    assert found["residue_signed_mv"] == pytest.approx(-12.0)
    assert found["residue_comparator"] == 2


def test_comparator_inputs_from_a_small_table():
    time, signal = echo.comparator_inputs(CASES / "echo_waves_small.txt")
    assert time.size == 4
    assert signal == pytest.approx([0.0, 24e-3, -20e-3, 6e-3])


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(echo.BenchError):
        echo.comparator_inputs(CASES / "echo_waves_garbled.txt")
    with pytest.raises(echo.BenchError):
        echo.comparator_inputs(tmp_path / "waves.txt")
    with pytest.raises(echo.BenchError, match="no column"):
        echo.comparator_inputs(CASES / "wrdata_small.txt")


def test_edge_clearance_in_unit_intervals():
    edges = 100e-12 + 5e-12 + UI * np.arange(10)
    predicted = [5e-12 + 0.5 * UI, 5e-12 + 1.4 * UI, 5e-12 + 2.5 * UI, 5e-12 + 3.5 * UI]
    assert echo.edge_clearance(edges, predicted, 100e-12) == pytest.approx(0.4)
    with pytest.raises(echo.BenchError):
        echo.edge_clearance(edges[:2], predicted, 100e-12)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_echo_lines_leave_out_the_receive_clock_chain():
    lines, nets = echo.echo_lines()
    names = {line.split()[0] for line in lines}
    assert {"xctle", "xreplica", "xdriver", "xserial", "xslicea", "xdac", "cpad"} <= names
    assert not names & {"xrotator", "xrxdivider", "xretimer", "cwrck2", "cwclk8"}
    assert {"rck_0", "rck_270", "outp", "ref"} <= nets


def test_echo_lines_of_a_lane_without_its_front_end_fail():
    with pytest.raises(echo.BenchError, match="xctle"):
        echo.echo_lines(CASES / "lane_ports.sp")


def test_deck_drives_every_pin_it_keeps(tmp_path):
    setup = {"vdd": 0.7, "header": tmp_path / "h", "netlist": tmp_path / "n",
             "bench_cells": tmp_path / "b"}
    pins = codes.lane_pins(FIELDS)
    clocks = echo.sampling_clocks([10e-12, 72.5e-12, 135e-12, 197.5e-12], 8e-12, 30e-12,
                                  100e-12, 2e-9, 0.7)
    words = np.zeros((40, 8), dtype=np.uint8)
    deck = echo.build_deck(setup, pins, clocks, words, 200e-12, stop=2e-9)
    assert "xrotator" not in deck and "vc_sela" not in deck
    assert "vc_step4" in deck and "vc_trimd0" in deck
    assert "vfar far_src 0 {vdd/2}" in deck
    del pins["step4"]
    with pytest.raises(echo.BenchError, match="step4"):
        echo.build_deck(setup, pins, clocks, words, 200e-12, stop=2e-9)


def test_bench_rck_crosses_one_aperture_before_each_instant():
    vdd, rise, aperture, reference = 0.7, 30e-12, 8e-12, 100e-12
    predicted = [10e-12, 72.5e-12, 135e-12, 197.5e-12]
    text = echo.sampling_clocks(predicted, aperture, rise, reference, 3e-9, vdd)
    line = [item for item in text.splitlines() if item.startswith("vrck2 ")][0]
    points = np.array([float(value) for value in line.split("pwl(")[1].rstrip(")").split()])
    times, levels = points[0::2], points[1::2]
    from gemtwin import timing
    rises = timing.crossings(times, levels, vdd / 2, True)
    assert rises[0] >= echo.CLOCK_BEGIN
    gaps = (rises + aperture - reference - predicted[2]) % PERIOD
    assert np.allclose(np.minimum(gaps, PERIOD - gaps), 0.0, atol=1e-15)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_unknown_corner_fails_and_prints_no_figure(tmp_path):
    environment = dict(os.environ, SIGNOFF_CORNER="nokit", SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_HEADER", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "echo.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "residue_mv" not in result.stdout
    assert "echo bench failed" in result.stderr
