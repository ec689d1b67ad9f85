# ----------------------------------------------------------------------------
# test_offset_bench.py : trim search, bisection and offsets of the offset bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
MV = 1e-3
VDD = 0.7


def drive(flip, centre, span, count):
    """Answers of an ideal comparator with the given flip level."""
    answers, level = [], centre
    for number in range(1, count + 1):
        answers.append(level > flip)
        level += -span / 2 ** number if answers[-1] else span / 2 ** number
    return answers


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [3.3 * MV, -12.7 * MV, 40.1 * MV])
def test_known_flip_found_to_resolution(flip):
    answers = drive(flip, 0.0, offset.UNTRIMMED_SPAN, offset.UNTRIMMED_DECISIONS)
    tried, estimate = offset.bisection(0.0, offset.UNTRIMMED_SPAN, answers)
    assert estimate == pytest.approx(flip, abs=0.25 * MV)
    assert tried[:2] == pytest.approx([0.0, 32 * MV if flip > 0 else -32 * MV])


def test_high_answer_lowers_the_next_level():
    tried, estimate = offset.bisection(1 * MV, 4 * MV, [True, False, False, True])
    assert tried == pytest.approx([1 * MV, -1 * MV, 0.0, 0.5 * MV])
    assert estimate == pytest.approx(0.25 * MV)


def test_flip_outside_the_range_fails():
    with pytest.raises(offset.MeasureError):
        offset.bisection(0.0, offset.UNTRIMMED_SPAN, drive(0.07, 0.0, offset.UNTRIMMED_SPAN, 8))
    with pytest.raises(offset.MeasureError):
        offset.bisection(0.0, offset.UNTRIMMED_SPAN, [])


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("boundary", [1, 7, 20, 31, 32, 33, 50, 63])
def test_search_finds_a_known_boundary(boundary):
    tried, code, found = offset.search(lambda code: code < boundary)
    assert (code, found) == (boundary, True)
    assert tried[:2] == [0, 63]
    assert len(tried) <= offset.SEARCH_DECISIONS
    # the opposite polarity of the field gives the same code
    assert offset.search(lambda code: code >= boundary)[1] == boundary


def test_search_without_crossing_keeps_the_middle():
    assert offset.search(lambda code: True) == ([0, 63], 32, False)
    assert offset.search(lambda code: False)[1:] == (32, False)


def test_table_follows_the_search():
    table = offset.search_table()
    for boundary in range(0, 65):
        index, codes = 1, []
        for _ in range(offset.SEARCH_DECISIONS):
            codes.append(table[index])
            index = 2 * index + int(table[index] < boundary)
        tried, code, _ = offset.search(lambda value: value < boundary)
        assert codes[:len(tried)] == tried
        assert table[index] == code


# ----------------------------------------------------------------------------
# Worst and offsets
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert offset.worst([1.0, -3.0, 2.0]) == (3.0, 1)
    assert offset.worst([2.0, -3.0, 1.0][::-1]) == (3.0, 1)
    assert offset.worst([-2.5, 0.5]) == (2.5, 0)
    assert offset.worst([0.5, -2.5]) == (2.5, 1)


def test_offsets_add_the_mean_and_keep_trim_32_without_crossing():
    untrimmed, trimmed = offset.offsets(np.array([5 * MV, 5 * MV]), np.array([2 * MV, 2 * MV]),
                                        np.array([6 * MV, 6 * MV]), np.array([True, False]))
    assert untrimmed == pytest.approx([3 * MV, 3 * MV])
    assert trimmed == pytest.approx([-1 * MV, 3 * MV])


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(offset.MeasureError):
        offset.worst([])
    with pytest.raises(offset.MeasureError):
        offset.worst([1.0, np.nan])


# ----------------------------------------------------------------------------
# Mission mean
# ----------------------------------------------------------------------------

def test_pattern_mean_at_the_quiet_phase():
    # two levels 16 mV apart that change inside a residue pulse near 0.7 UI
    time = np.arange(0, 12e-9, 0.5e-12)
    bits = np.tile([1, 0, 0, 1, 1], 2000)
    index = ((time - 0.7 * offset.UI) // offset.UI).astype(int)
    level = np.where(bits[index] == 1, 10 * MV, -6 * MV)
    phase = (time % offset.UI) / offset.UI
    signal = level + np.where(np.abs(phase - 0.7) < 0.1, -40 * MV, 0.0)
    found, span = offset.quiet_phase(time, signal, 1e-9)
    assert abs(found / offset.UI - 0.7) > 0.15
    assert span == pytest.approx(16 * MV, abs=1e-6)
    first = int(round(1e-9 / offset.UI)) - (1 if found / offset.UI < 0.7 else 0)
    expected = np.mean(np.where(bits[first:first + offset.PATTERN_UI] == 1, 10 * MV, -6 * MV))
    assert np.mean(offset.positions(time, signal, 1e-9 + found)) == pytest.approx(expected, abs=1e-9)


def test_instants_outside_the_waveform_fail():
    with pytest.raises(offset.MeasureError):
        offset.positions(np.array([0.0, 1e-9]), np.array([0.0, 0.0]), 0.5e-9)


# ----------------------------------------------------------------------------
# Readout of a comparator run
# ----------------------------------------------------------------------------

def synthetic_run(flip_at_32, step, idle, invert=False):
    """Waveforms of one comparator unit whose flip level moves by step per
    trim code, driven through the bench's three stages."""
    def flip(code):
        return flip_at_32 + (code - 32) * step

    answers0 = drive(flip_at_32, 0.0, offset.UNTRIMMED_SPAN, offset.UNTRIMMED_DECISIONS)
    levels, _ = offset.bisection(0.0, offset.UNTRIMMED_SPAN, answers0)
    codes, answers = [32] * len(answers0), list(answers0)
    tried, code, found = offset.search(lambda value: idle > flip(value))
    tried = tried + [code] * (offset.SEARCH_DECISIONS - len(tried))
    codes += tried
    levels = list(levels) + [idle] * len(tried)
    answers += [idle > flip(value) for value in tried]
    centre = idle + offset.TRIMMED_CENTRE
    answers2 = drive(flip(code), centre, offset.TRIMMED_SPAN, offset.TRIMMED_DECISIONS)
    levels += list(offset.bisection(centre, offset.TRIMMED_SPAN, answers2)[0])
    codes += [code] * len(answers2)
    answers += answers2

    time = np.arange(0.0, offset.comparator_stop(), 1e-12)
    number = np.clip(((time - offset.CLOCK_START - offset.UPDATE_AT) // offset.PERIOD).astype(int) + 1,
                     0, offset.cycles() - 1)
    decided = np.clip(((time - offset.CLOCK_START - 70e-12) // offset.PERIOD).astype(int),
                      0, offset.cycles() - 1)
    q = np.where(np.array(answers)[decided] != invert, VDD, 0.0)
    table = {"time": time, "v(q_1_0)": q, "v(code_1_0)": np.array(codes, float)[number],
             "v(level_1_0)": np.array(levels)[number]}
    return table, code, flip


def test_readout_of_a_known_comparator():
    table, code, flip = synthetic_run(12.3 * MV, 1.9 * MV, -3.0 * MV)
    result = offset.comparator_results(table, "1_0", -3.0 * MV, VDD)
    assert result["untrimmed_flip"] == pytest.approx(12.3 * MV, abs=0.25 * MV)
    assert result["code"] == code == 24
    assert result["crossed"]
    assert result["trimmed_flip"] == pytest.approx(flip(code), abs=0.25 * MV)


def test_readout_with_swapped_decisions_fails():
    table, _, _ = synthetic_run(12.3 * MV, 1.9 * MV, -3.0 * MV, invert=True)
    with pytest.raises(offset.MeasureError):
        offset.comparator_results(table, "1_0", -3.0 * MV, VDD)


def test_undecided_comparator_fails():
    table, _, _ = synthetic_run(12.3 * MV, 1.9 * MV, -3.0 * MV)
    table["v(q_1_0)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(offset.MeasureError):
        offset.comparator_results(table, "1_0", -3.0 * MV, VDD)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "comparators.txt", ["v(q_1_0)"])
    with pytest.raises(WaveformError):
        read_table(CASES / "offset_garbled.txt", ["v(q_1_0)", "v(code_1_0)", "v(level_1_0)"])
    with pytest.raises(WaveformError):
        read_table(CASES / "offset_garbled.txt", ["v(q_2_0)"])


def test_netlist_without_the_cell_fails():
    with pytest.raises(offset.MeasureError):
        offset.seed_cells(".subckt rx_ctle a b\nna a b a a nmos_lvt l=20n nfin=2\n.ends rx_ctle\n", [1])


def test_seed_copies_differ_and_repeat():
    text = (ROOT / "spice" / "rx_ctle.sp").read_text() + (ROOT / "spice" / "rx_comparator.sp").read_text()
    first = offset.seed_cells(text, [1])
    assert first == offset.seed_cells(text, [1])
    assert first != offset.seed_cells(text, [2])
    assert ".subckt rx_comparator_s1_3 " in first and ".ends rx_ctle_s1" in first
    assert first.count("delvtrand=") == 31 + 4 * 65


def test_bench_without_its_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert offset.main([]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert offset.main([]) == 1
