# ----------------------------------------------------------------------------
# test_measure.py : PRBS, bit comparison, slicer, energy and timing
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from gemtwin import compare, measure, prbs, timing, waveform

UI = 62.5e-12
CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# PRBS
# ----------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = prbs.generate(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64


def test_prbs7_longest_run_is_seven():
    bits = prbs.generate(127 + 7)
    runs = np.diff(np.flatnonzero(np.diff(np.concatenate(([2], bits, [2]))) != 0))
    assert runs.max() == 7


def test_checker_counts_one_flip():
    bits = prbs.generate(200)
    assert prbs.check(bits) == (0, 193)
    bits[100] ^= 1
    errors, _ = prbs.check(bits)
    assert errors == 3


def test_checker_rejects_short_input():
    with pytest.raises(ValueError):
        prbs.check(prbs.generate(7))


def test_prbs31_checks_clean():
    assert prbs.check(prbs.generate(3000, order=31, seed=1), order=31)[0] == 0


# ----------------------------------------------------------------------------
# Lane matching
# ----------------------------------------------------------------------------

def words_from(serial, start, count, order):
    return np.array([[serial[8 * word + start + order[lane]] for lane in range(8)]
                     for word in range(count)], dtype=np.uint8)


def test_match_finds_latency_and_bit_order():
    serial = prbs.generate(600)
    order = [3, 1, 0, 2, 7, 5, 6, 4]
    words = words_from(serial, 21, 40, order)
    match = compare.match_lanes(serial, words, 0, 40, range(0, 60))
    assert match.offsets == [21 + lane for lane in order]
    assert match.errors == 0 and match.bits == 320 and match.consistent


def test_match_counts_a_single_bit_error():
    serial = prbs.generate(600)
    words = words_from(serial, 5, 40, list(range(8)))
    words[17, 3] ^= 1
    match = compare.match_lanes(serial, words, 0, 40, range(0, 30))
    assert match.errors == 1


def test_match_detects_one_bit_slip():
    serial = prbs.generate(600)
    words = words_from(serial, 5, 40, list(range(8)))
    slipped = words.copy()
    slipped[20:] = words_from(serial, 6, 40, list(range(8)))[20:]
    match = compare.match_lanes(serial, slipped, 0, 40, range(0, 30))
    assert match.errors >= 20


def test_match_flags_duplicated_lane():
    serial = prbs.generate(600)
    words = words_from(serial, 5, 40, list(range(8)))
    words[:, 2] = words[:, 1]
    match = compare.match_lanes(serial, words, 0, 40, range(0, 30))
    assert not match.consistent


@pytest.mark.parametrize("wrong_first", [True, False])
def test_match_picks_the_fewer_errors_in_either_order(wrong_first):
    serial = prbs.generate(600)
    words = words_from(serial, 10, 40, list(range(8)))
    candidates = [3, 10] if wrong_first else [10, 3]
    match = compare.match_lanes(serial, words, 0, 40, candidates)
    assert match.offsets[0] == 10 and match.errors > 0  # lanes 1..7 fit neither candidate


def test_match_rejects_uncovered_window():
    serial = prbs.generate(100)
    with pytest.raises(ValueError):
        compare.match_lanes(serial, np.zeros((40, 8), dtype=np.uint8), 0, 40, range(0, 8))


def test_words_inside_window():
    assert compare.words_inside([8, 9, 10, 11, 12, 13, 14, 15], 20, 100, 50) == (2, 11)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_reads_wrdata_table():
    table = waveform.read_table(CASES / "wrdata_small.txt", ["v(a)", "i(vdd)"])
    assert table["time"].size == 4
    assert table["v(a)"][2] == pytest.approx(0.7)
    assert table["i(vdd)"][0] == pytest.approx(-1e-3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="missing"):
        waveform.read_table(tmp_path / "none.txt", ["v(a)"])


def test_garbled_waveform_fails():
    with pytest.raises(waveform.WaveformError, match="garbled"):
        waveform.read_table(CASES / "wrdata_garbled.txt", ["v(a)"])


def test_missing_column_fails():
    with pytest.raises(waveform.WaveformError, match="no column"):
        waveform.read_table(CASES / "wrdata_small.txt", ["v(b)"])


def test_sampling_outside_waveform_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# ----------------------------------------------------------------------------
# Far slicer
# ----------------------------------------------------------------------------

def nrz_wave(bits, start, delay, low, high, step=1e-12, edge=15e-12):
    time = np.arange(0, start + (bits.size + 2) * UI, step)
    levels = np.full(time.size, low)
    for index, bit in enumerate(bits):
        begin = start + delay + index * UI
        levels[(time >= begin) & (time < begin + UI)] = high if bit else low
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return time, np.convolve(levels, kernel, mode="same")


def test_far_slicer_removes_own_drive():
    sent = prbs.generate(100, seed=0x11)
    own = prbs.generate(100, seed=0x22)
    time, incoming = nrz_wave(sent, 1e-9, 20e-12, 0.0, 0.35)
    _, own_half = nrz_wave(own, 1e-9, 0.0, 0.0, 0.35)
    bits, phase, opening = measure.far_slicer(time, incoming + own_half, own_half,
                                              1e-9 + 20e-12, UI, 90)
    assert np.array_equal(bits, sent[:90])
    assert opening > 0.3


def test_far_slicer_with_swapped_subtraction_fails():
    sent = prbs.generate(100, seed=0x11)
    own = prbs.generate(100, seed=0x22)
    time, incoming = nrz_wave(sent, 1e-9, 20e-12, 0.0, 0.35)
    _, own_half = nrz_wave(own, 1e-9, 0.0, 0.0, 0.35)
    bits, _, _ = measure.far_slicer(time, own_half, incoming + own_half, 1e-9 + 20e-12, UI, 90)
    assert not np.array_equal(bits, sent[:90])


def test_slicer_keeps_a_weak_bit_after_a_long_run():
    # a lone 1 after six 0s stays above the threshold only 15 ps either side
    # of its centre, and an opening scored on the slicer's own decisions
    # would call it 0 at a phase where the other bits look wider apart
    sent = np.array([1, 0] * 10 + [1] * 6 + [0] * 6 + [1] + [0] * 5 + [1, 1] + [0, 1] * 12,
                    dtype=np.uint8)
    time, wave = nrz_wave(sent, 1e-9, 0.0, -0.1, 0.1, edge=5e-12)
    begin = 1e-9 + 32 * UI
    weak = (time >= begin) & (time < begin + UI)
    away = np.abs(time[weak] - begin - UI / 2)
    wave[weak] = np.maximum(0.02 - 0.12 * np.clip(away - 15e-12, 0, None) / 10e-12, -0.1)
    bits, phase, opening = measure.slice_bits(time, wave, 1e-9, UI, sent.size - 2)
    assert np.array_equal(bits, sent[:sent.size - 2])
    assert abs(phase - UI / 2) < 4e-12
    assert opening == pytest.approx(0.12, abs=0.01)


def test_slicer_finds_an_eye_across_the_ui_boundary():
    sent = prbs.generate(100, seed=0x33)
    time, wave = nrz_wave(sent, 1e-9, UI / 2, -0.1, 0.1, edge=40e-12)
    bits, phase, _ = measure.slice_bits(time, wave, 1e-9, UI, 80)
    assert min(phase, UI - phase) < 8e-12
    assert np.array_equal(bits, sent[:80]) or np.array_equal(bits[1:], sent[:79])


def test_slicer_finds_the_eye_centre():
    sent = prbs.generate(100, seed=0x33)
    time, wave = nrz_wave(sent, 1e-9, 0.0, -0.1, 0.1, edge=40e-12)
    _, phase, _ = measure.slice_bits(time, wave, 1e-9, UI, 80)
    assert abs(phase - UI / 2) < 8e-12


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(time.size, -10e-3)
    power = measure.power_mw(time, current, 0.7, 1e-9, 9e-9)
    assert power == pytest.approx(7.0, rel=1e-6)
    assert measure.energy_pj_per_bit(power) == pytest.approx(0.21875, rel=1e-6)


def test_energy_rejects_a_supply_that_sinks():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(waveform.WaveformError):
        measure.power_mw(time, np.full(time.size, 10e-3), 0.7, 1e-9, 9e-9)


def test_energy_window_outside_waveform_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(waveform.WaveformError):
        measure.power_mw(time, np.full(time.size, -1e-3), 0.7, 1e-9, 11e-9)


# ----------------------------------------------------------------------------
# Edges and code choice
# ----------------------------------------------------------------------------

def test_crossings_of_a_ramp_both_senses():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert timing.crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert timing.crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def test_phase_wraps_around_the_period():
    times = np.array([0.95, 2.05, 2.97, 4.03])
    assert timing.phase(times, 1.0) == pytest.approx(0.0, abs=0.02) or \
        timing.phase(times, 1.0) == pytest.approx(1.0, abs=0.02)


def test_lag_of_a_shifted_copy():
    time = np.arange(0, 4e-9, 0.5e-12)
    first = np.sin(2 * np.pi * 3e9 * time) + 0.5 * np.sin(2 * np.pi * 0.7e9 * time)
    second = np.interp(time - 17e-12, time, first)
    assert timing.lag(time, first, second, 40e-12) == pytest.approx(17e-12, abs=1e-12)


def test_eye_by_phase_peaks_at_the_bit_centre():
    bits = prbs.generate(120, seed=0x44)
    time, wave = nrz_wave(bits, 1e-9, 100e-12, -0.1, 0.1, edge=40e-12)
    phases, openings = timing.eye_by_phase(time, wave, bits[:100], 1e-9, UI, 4 * UI)
    centre = phases[timing.plateau_centre(openings)]
    expected = (1e-9 + 100e-12 + UI / 2) % UI
    assert timing.distance(centre, expected, UI) < 8e-12
    closed = (expected + UI / 2) % UI
    assert timing.opening_at(phases, openings, closed, UI) < \
        0.25 * timing.opening_at(phases, openings, expected, UI)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_plateau_centre_takes_the_larger_run_in_either_order(first, second):
    openings = np.array([0.0] + [first] * 5 + [0.0] * 3 + [second] * 5 + [0.0])
    index = timing.plateau_centre(openings)
    assert index == (3 if first > second else 11)
