# ----------------------------------------------------------------------------
# test_txwidth_bench.py : pad UI width measurements of the TX mismatch bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import txwidth  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
UI = txwidth.UI
VDD = 0.7


def pad_wave(widths, start=0.0, repeats=4, step=0.5 * PS, edge=10 * PS):
    """Pad waveform toggling after each width in turn, with linear edges."""
    edges = start + 100 * PS + np.cumsum(np.tile(widths, repeats))
    time = np.arange(0.0, edges[-1] + 100 * PS, step)
    values = np.zeros_like(time)
    level = 0.0
    for moment in edges:
        level = VDD - level
        ramp = np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
        values = np.where(time >= moment - edge / 2, values * (1 - ramp) + level * ramp, values)
    return time, values


# ----------------------------------------------------------------------------
# UI widths
# ----------------------------------------------------------------------------

def test_known_widths():
    pattern = np.array([60, 65, 62.5, 62.5, 62.5, 62.5, 62.5, 62.5]) * PS
    time, values = pad_wave(pattern)
    widths = txwidth.ui_widths(time, values, VDD / 2, 150 * PS, 150 * PS + 3 * 8 * UI)
    assert widths.min() == pytest.approx(60 * PS, abs=0.1 * PS)
    assert widths.max() == pytest.approx(65 * PS, abs=0.1 * PS)
    assert txwidth.spread({0: widths}) == pytest.approx(5 * PS, abs=0.2 * PS)


def test_spread_spans_codes_in_both_orders():
    narrow = np.array([61.0, 62.0, 63.0]) * PS
    wide = np.array([58.0, 62.5, 66.0]) * PS
    assert txwidth.spread({0: narrow, 7: wide}) == pytest.approx(8 * PS)
    assert txwidth.spread({7: wide, 0: narrow}) == pytest.approx(8 * PS)
    assert txwidth.spread({0: narrow, 4: np.array([64.0]) * PS}) == pytest.approx(3 * PS)


def test_worst_seed_in_both_orders():
    assert txwidth.worst_seed({1: 3 * PS, 2: 7 * PS}) == (7 * PS, 2)
    assert txwidth.worst_seed({2: 7 * PS, 1: 3 * PS}) == (7 * PS, 2)
    assert txwidth.worst_seed({3: 2 * PS, 4: 9 * PS, 1: 5 * PS}) == (9 * PS, 4)


def test_a_missing_edge_fails():
    pattern = np.array([62.5, 125.0, 62.5, 62.5, 62.5, 62.5, 62.5]) * PS
    time, values = pad_wave(pattern)
    with pytest.raises(txwidth.MeasureError):
        txwidth.ui_widths(time, values, VDD / 2, 150 * PS, 150 * PS + 2 * 8 * UI)


def test_a_flat_pad_fails():
    time = np.arange(0.0, 2e-9, PS)
    with pytest.raises(txwidth.MeasureError):
        txwidth.ui_widths(time, np.full_like(time, VDD / 2 - 0.1), VDD / 2, 0.2e-9, 1.5e-9)


def test_a_short_or_broken_wave_fails():
    time, values = pad_wave(np.full(8, UI))
    with pytest.raises(txwidth.MeasureError):
        txwidth.ui_widths(time, values, VDD / 2, 150 * PS, time[-1] + UI)
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(txwidth.MeasureError):
        txwidth.ui_widths(time, broken, VDD / 2, 150 * PS, 1e-9)


def test_nothing_measured_fails():
    with pytest.raises(txwidth.MeasureError):
        txwidth.spread({})
    with pytest.raises(txwidth.MeasureError):
        txwidth.worst_seed({})


def test_garbled_waveform_file_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "txwidth_pad_garbled.txt", ["v(pad)"])


# ----------------------------------------------------------------------------
# Table word, edge phases and windows
# ----------------------------------------------------------------------------

def edge_wave(edges, stop, step=0.5 * PS, edge=10 * PS):
    """Pad waveform through (time, rising) edges in time order, linear edges."""
    time = np.arange(0.0, stop, step)
    values = np.full_like(time, 0.0 if edges[0][1] else VDD)
    for moment, rising in edges:
        level = VDD if rising else 0.0
        ramp = np.clip((time - moment) / edge + 0.5, 0.0, 1.0)
        values = np.where(time >= moment - edge / 2, values * (1 - ramp) + level * ramp, values)
    return time, values


def table_wave(offsets, distortion, origin=300 * PS, words=4):
    """Pad waveform of TABLE_BITS with boundary k at k UI + offsets[k] and
    every high run longer by the distortion."""
    edges = []
    for word in range(words):
        for position, rising in txwidth.TABLE_EDGES:
            moment = (origin + word * txwidth.WORD + (position // 4) * 4 * UI
                      + (position % 4) * UI + offsets[position % 4])
            edges.append((moment + (-distortion / 2 if rising else distortion / 2), rising))
    return edge_wave(edges, origin + (words + 1) * txwidth.WORD)


@pytest.mark.parametrize("distortion", [2.0 * PS, -1.5 * PS])
@pytest.mark.parametrize("phase", [0.0, 0.4, 0.8])
def test_table_word_gives_boundaries_and_distortion(distortion, phase):
    offsets = np.array([0.3, 1.5, -0.8, 0.9]) * PS
    time, values = table_wave(offsets, distortion)
    start = 300 * PS + (1 + phase) * txwidth.WORD
    boundaries, found = txwidth.table_edges(time, values, VDD / 2, start, start + txwidth.WORD)
    assert found == pytest.approx(distortion, abs=0.05 * PS)
    relative = boundaries - boundaries[0] - UI * np.arange(4)
    assert relative == pytest.approx(offsets - offsets[0], abs=0.05 * PS)
    assert (boundaries[0] - 300 * PS - offsets[0]) % txwidth.WORD == pytest.approx(0, abs=0.05 * PS)


def test_a_wrong_or_broken_table_word_fails():
    time, values = pad_wave(np.full(8, UI))                  # 10101010, eight edges a word
    with pytest.raises(txwidth.MeasureError):
        txwidth.table_edges(time, values, VDD / 2, 150 * PS, 150 * PS + txwidth.WORD)
    time, values = table_wave(np.zeros(4), 0.0)
    start = 300 * PS + txwidth.WORD
    with pytest.raises(txwidth.MeasureError):                 # a window short of a word
        txwidth.table_edges(time, values, VDD / 2, start, start + 0.7 * txwidth.WORD)
    with pytest.raises(txwidth.MeasureError):
        txwidth.table_edges(time, values, VDD / 2, start, time[-1] + UI)


def test_edge_phase_peak_to_peak_in_both_orders():
    grid = 200 * PS + UI * np.arange(40)
    for late, early in ((5, 17), (17, 5)):
        moments = grid.copy()
        moments[late] += 2.0 * PS
        moments[early] -= 1.5 * PS
        edges = [(moment, index % 2 == 0) for index, moment in enumerate(moments)]
        time, values = edge_wave(edges, moments[-1] + 200 * PS)
        found = txwidth.edge_phase_pp(time, values, VDD / 2, 150 * PS, moments[-1] + 100 * PS)
        assert found == pytest.approx(3.5 * PS, abs=0.1 * PS)
    with pytest.raises(txwidth.MeasureError):
        txwidth.edge_phase_pp(time, values, VDD / 2, 150 * PS, 400 * PS)


def test_widths_are_filed_by_window():
    widths = np.array([60.0, 65.0, 62.5, 62.5]) * PS
    time, values = pad_wave(widths, repeats=6)
    first = 100 * PS + widths[0]                             # an edge that opens window 1
    start, stop = 150 * PS, 150 * PS + 2 * txwidth.WORD
    found = txwidth.window_widths(time, values, VDD / 2, start, stop, first - UI - 5 * PS)
    assert found[1] == pytest.approx(np.full(found[1].size, 65 * PS), abs=0.1 * PS)
    assert found[0] == pytest.approx(np.full(found[0].size, 60 * PS), abs=0.1 * PS)
    shifted = txwidth.window_widths(time, values, VDD / 2, start, stop, first)
    assert shifted[1] == pytest.approx(np.full(shifted[1].size, 62.5 * PS), abs=0.1 * PS)
    assert shifted[3] == pytest.approx(np.full(shifted[3].size, 60 * PS), abs=0.1 * PS)


def test_detector_tables_hold_each_boundary_to_boundary_zero():
    reset = 1e-9 + UI * np.arange(4) + np.array([0.0, 1.0, -2.0, 0.5]) * PS
    low = (reset + np.array([0.4, -3.6, -4.0, -3.0]) * PS + 3 * txwidth.WORD, 1.0 * PS)
    high = (reset + np.array([-0.2, 3.3, 3.8, 3.1]) * PS - txwidth.WORD, 9.0 * PS)
    tables = txwidth.detector_tables(reset, 4.0 * PS, low, high, VDD)
    assert tables["width_boundaries"] * 1e12 == pytest.approx([0.0, 1.0, -2.0, 0.5])
    assert tables["width_phase_shifts"][:, 0] * 1e12 == pytest.approx([0.0, -4.0, -4.4, -3.4])
    assert tables["width_phase_shifts"][:, 2] * 1e12 == pytest.approx([0.0, 3.5, 4.0, 3.3])
    assert tables["width_distortion_shifts"] * 1e12 == pytest.approx([-3.0, 0.0, 5.0])
    from gemtwin.model import synthetic
    widths, distortion = synthetic.ui_widths(tables, dict(txphase1=31, txphase2=16, txdist=31))
    assert widths * 1e12 == pytest.approx([62.5 + 1.0 + 3.5, 62.5 - 3.0 - 3.5, 65.0, 62.0])
    assert distortion == pytest.approx(9.0 * PS)
    with pytest.raises(txwidth.MeasureError):
        txwidth.detector_tables(reset, 0.0, (reset + np.array([0, 40, 0, 0]) * PS, 0.0), high, VDD)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_table_windows_hold_each_code():
    rows = txwidth.table_windows()
    assert [row[0] for row in rows] == [*txwidth.LAUNCH_CODES, 0, 0]
    assert rows[3][1] == txwidth.TRIM_LOW and rows[4][1] == txwidth.TRIM_HIGH
    for _, _, change, begin, end in rows:
        assert end - begin == pytest.approx(8 * UI)
        assert begin - change >= 1.25 * 8 * UI - PS
    assert len(txwidth.table_windows(trimmed=False)) == len(txwidth.LAUNCH_CODES)


def test_check_windows_put_prbs_on_the_word_phase():
    for phase in (10 * PS, 300 * PS):
        windows, (first, begin, end) = txwidth.check_windows(phase)
        assert [row[0] for row in windows] == list(txwidth.LAUNCH_CODES)
        assert first >= windows[0][3] and first - windows[0][3] < txwidth.WORD
        apart = (first - phase) % txwidth.WORD
        assert min(apart, txwidth.WORD - apart) == pytest.approx(0, abs=1e-15)
        assert end - begin == pytest.approx((txwidth.PRBS_WORDS - txwidth.PRBS_SKIP) * txwidth.WORD)
        assert (end - begin) / UI >= 127
        assert windows[1][1] - end >= txwidth.WORD - 1e-15
        for _, change, start, stop in windows:
            assert stop - start == pytest.approx(8 * UI) and start - change >= 1.25 * 8 * UI - PS


def test_trim_pins_follow_the_blocks(tmp_path):
    with_trims = tmp_path / "with.sp"
    phases = " ".join(f"txphase{index}_{bit}" for index in range(4) for bit in (4, 3, 2, 1, 0))
    with_trims.write_text(
        f".subckt tx_clock_buffer ck4_0 launch0 {phases} txdist4 txdist3 txdist2 txdist1 txdist0"
        " tck_0 vdd vss\n.ends\n.subckt tx_serializer d0 tck_270 txd vdd vss\n.ends\n")
    net = txwidth.Netlist(with_trims)
    assert txwidth.has_trims(net)
    pins = txwidth.trim_pins(net, {"txphase2": 5, "txdist": 17})
    assert len(pins) == 25 and "txref0" not in pins and "txwen" not in pins
    assert [pins[f"txphase2_{bit}"] for bit in (4, 3, 2, 1, 0)] == [0, 0, 1, 0, 1]
    assert [pins[f"txdist{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 0, 1]
    assert pins["txphase0_4"] == 1 and pins["txphase0_0"] == 0
    without = tmp_path / "without.sp"
    without.write_text(".subckt tx_clock_buffer ck4_0 launch0 tck_0 vdd vss\n.ends\n"
                       ".subckt tx_serializer d0 tck_270 txd vdd vss\n.ends\n")
    net = txwidth.Netlist(without)
    assert not txwidth.has_trims(net) and txwidth.trim_pins(net, {}) == {}


def test_mismatch_reaches_the_tx_cells_only():
    text = "\n".join(f".subckt {cell} a b\nnm1 a b 0 0 nmos_lvt l=20n nfin=2\n.ends {cell}"
                     for cell in txwidth.CELLS + ("rx_ctle",))
    drawn = txwidth.seed_netlist(text, 1)
    assert drawn.count("delvtrand=") == len(txwidth.CELLS)
    assert drawn == txwidth.seed_netlist(text, 1)
    assert drawn != txwidth.seed_netlist(text, 2)
    ctle = drawn.split(".subckt rx_ctle")[1]
    assert "delvtrand" not in ctle


def test_a_netlist_without_a_tx_cell_fails():
    text = ".subckt clk_divider a b\nnm1 a b 0 0 nmos_lvt l=20n nfin=2\n.ends clk_divider\n"
    with pytest.raises(txwidth.MeasureError):
        txwidth.seed_netlist(text, 1)


def test_bench_without_signoff_files_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert txwidth.bench([]) == 1
