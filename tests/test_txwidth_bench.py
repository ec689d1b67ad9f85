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
# Deck
# ----------------------------------------------------------------------------

def test_windows_follow_the_codes():
    rows = txwidth.windows()
    assert [row[0] for row in rows] == list(txwidth.LAUNCH_CODES)
    for code, change, begin, end in rows:
        assert end - begin == pytest.approx(8 * UI)
        assert begin - change >= 1.25 * 8 * UI - PS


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
    assert txwidth.bench() == 1
