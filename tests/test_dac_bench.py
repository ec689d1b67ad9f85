# ----------------------------------------------------------------------------
# test_dac_bench.py : margin DAC transfer measurements
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac  # noqa: E402
from gemtwin import codes, spice  # noqa: E402
from gemtwin.waveform import WaveformError  # noqa: E402

CASES = ROOT / "tests" / "cases"
MV = 1e-3


def ramp(positive=0.8, negative=0.8, offset=5.0):
    """Levels in volts of an ideal DAC, -128 decoding as -127."""
    levels = []
    for code in dac.CODES:
        magnitude = max(code, -127)
        slope = positive if code >= 0 else negative
        levels.append((offset + slope * magnitude) * MV)
    return np.array(levels)


def index(code):
    return dac.CODES.index(code)


# ----------------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------------

def test_known_ramp():
    found = dac.transfer_figures(ramp(0.8, 0.9))
    assert found["range_pos_mv"] == pytest.approx(101.6)
    assert found["range_neg_mv"] == pytest.approx(114.3)
    assert found["range_mv"] == pytest.approx(101.6)
    assert found["step_max_mv"] == pytest.approx(0.9)
    assert found["step_min_mv"] == pytest.approx(0.8)
    assert found["monotonic"] == 1


def test_smaller_sign_in_both_orders():
    assert dac.transfer_figures(ramp(0.9, 0.8))["range_mv"] == pytest.approx(101.6)
    assert dac.transfer_figures(ramp(0.8, 0.9))["range_mv"] == pytest.approx(101.6)


def test_codes_in_any_order():
    levels = ramp(0.8, 0.9)
    backwards = dac.transfer_figures(levels[::-1], dac.CODES[::-1])
    assert backwards == dac.transfer_figures(levels)


def test_largest_step_in_both_orders():
    for first, second in ((3.0, 2.5), (2.5, 3.0)):
        levels = ramp()
        levels[index(40):] += (first - 0.8) * MV
        levels[:index(-40)] -= (second - 0.8) * MV
        found = dac.transfer_figures(levels)
        assert found["step_max_mv"] == pytest.approx(3.0)
        assert found["monotonic"] == 1


def test_saturated_code_gives_no_step():
    found = dac.transfer_figures(ramp())
    assert found["step_min_mv"] == pytest.approx(0.8)


def test_step_back_is_not_monotonic():
    levels = ramp()
    levels[index(65):] -= 1.2 * MV
    found = dac.transfer_figures(levels)
    assert found["monotonic"] == 0
    assert found["step_min_mv"] == pytest.approx(-0.4)
    assert found["step_max_mv"] == pytest.approx(0.8)


def test_large_step_back_counts_as_largest():
    levels = ramp()
    levels[index(65):] -= 3.8 * MV
    found = dac.transfer_figures(levels)
    assert found["step_max_mv"] == pytest.approx(3.0)
    assert found["monotonic"] == 0


def test_swapped_sign_fails_range_and_monotonic():
    found = dac.transfer_figures(-ramp())
    assert found["range_mv"] == pytest.approx(-101.6)
    assert found["monotonic"] == 0


def test_short_or_broken_transfer_fails():
    with pytest.raises(dac.MeasureError):
        dac.transfer_figures(ramp()[:-1])
    levels = ramp()
    levels[index(7)] = np.nan
    with pytest.raises(dac.MeasureError):
        dac.transfer_figures(levels)
    with pytest.raises(dac.MeasureError):
        dac.transfer_figures(ramp()[1:], dac.CODES[1:-1] + (200,))


# ----------------------------------------------------------------------------
# Worst over seeds
# ----------------------------------------------------------------------------

def test_worst_over_seeds_in_both_orders():
    good = {"range_mv": 90.0, "step_max_mv": 1.1, "monotonic": 1}
    bad = {"range_mv": 80.0, "step_max_mv": 1.6, "monotonic": 0}
    for per_seed in ({1: good, 2: bad}, {1: bad, 2: good}):
        found = dac.worst_over_seeds(per_seed)
        assert found == {"range_mv": 80.0, "step_max_mv": 1.6, "monotonic": 0, "seeds": 2}


def test_no_seed_fails():
    with pytest.raises(dac.MeasureError):
        dac.worst_over_seeds({})


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def staircase(holds, levels, points=20):
    """Time and level of a waveform that settles on each level within its window."""
    time, values, start = [0.0], [levels[0]], 0.0
    for hold, level in zip(holds, levels):
        grid = start + np.linspace(hold / points, hold, points)
        time += list(grid)
        values += list(level - 0.01 * np.exp(-(grid - start) / (hold / 20)))
        start += hold
    return np.array(time), np.array(values)


def test_window_levels_take_window_ends():
    holds = np.array([300e-12, 900e-12, 300e-12])
    time, values = staircase(holds, [0.01, 0.02, -0.03])
    found = dac.window_levels(time, values, dac.window_ends(holds))
    assert found == pytest.approx([0.01, 0.02, -0.03], abs=2e-6)


def test_short_waveform_fails():
    holds = np.array([300e-12, 300e-12])
    time, values = staircase(holds, [0.01, 0.02])
    with pytest.raises(dac.MeasureError):
        dac.window_levels(time[:25], values[:25], dac.window_ends(holds))
    values[3] = np.nan
    with pytest.raises(dac.MeasureError):
        dac.window_levels(time, values, dac.window_ends(holds))


def write_levels(path, holds, positive, negative, zero_shift=0.0):
    columns = {}
    for sweep, levels in (("pos", positive), ("neg", negative)):
        time, values = staircase(holds, levels)
        if sweep == "neg":
            values = values + zero_shift
        columns[f"v(outp_s1{sweep})"] = 0.45 + values / 2
        columns[f"v(outn_s1{sweep})"] = 0.45 - values / 2
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    lines = [" time " + " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_levels_from_both_sweeps(tmp_path):
    holds = dac.window_holds()
    expected = dict(zip(dac.CODES, ramp(0.8, 0.9)))
    positive = [expected[code] for code in dac.SWEEPS["pos"]]
    negative = [expected[code] for code in dac.SWEEPS["neg"]]
    write_levels(tmp_path / "levels.txt", holds, positive, negative)
    found = dac.read_levels(tmp_path / "levels.txt", 1, holds)
    assert found == pytest.approx(ramp(0.8, 0.9), abs=2e-6)
    assert dac.transfer_figures(found)["range_mv"] == pytest.approx(101.6, abs=0.01)


def test_sweeps_apart_at_code_zero_fail(tmp_path):
    holds = dac.window_holds()
    levels = dict(zip(dac.CODES, ramp()))
    write_levels(tmp_path / "levels.txt", holds, [levels[code] for code in dac.SWEEPS["pos"]],
                 [levels[code] for code in dac.SWEEPS["neg"]], zero_shift=0.5 * MV)
    with pytest.raises(dac.MeasureError):
        dac.read_levels(tmp_path / "levels.txt", 1, holds)


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        dac.read_levels(CASES / "dac_levels_garbled.txt", 1, dac.window_holds())
    with pytest.raises(WaveformError):
        dac.read_levels(tmp_path / "levels.txt", 1, dac.window_holds())


def test_other_seed_column_fails(tmp_path):
    holds = dac.window_holds()
    levels = dict(zip(dac.CODES, ramp()))
    write_levels(tmp_path / "levels.txt", holds, [levels[code] for code in dac.SWEEPS["pos"]],
                 [levels[code] for code in dac.SWEEPS["neg"]])
    with pytest.raises(WaveformError):
        dac.read_levels(tmp_path / "levels.txt", 2, holds)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_sweeps_cover_every_code():
    lengths = {len(code_list) for code_list in dac.SWEEPS.values()}
    assert lengths == {len(dac.window_holds())}
    covered = set().union(*(set(code_list) for code_list in dac.SWEEPS.values()))
    assert covered == set(dac.CODES)


def pwl_level(line, moment):
    fields = line.split("pwl(")[1].rstrip(")").split()
    times = [float(field.rstrip("p")) * 1e-12 for field in fields[0::2]]
    return float(np.interp(moment, times, [float(field) for field in fields[1::2]]))


def test_pins_follow_the_decode():
    holds = dac.window_holds()
    ends = dac.window_ends(holds)
    lines = dac.pin_sources("neg", dac.SWEEPS["neg"], holds, 0.7)
    sources = {line.split()[1][len("neg_"):]: line for line in lines}
    for window in (0, 1, 9, 64, 128):
        pins = codes.dac_pins(dac.SWEEPS["neg"][window])
        for name, level in pins.items():
            assert pwl_level(sources[name], ends[window] - 2e-12) == pytest.approx(0.7 * level)


def test_seed_cells_draw_and_rename():
    text = spice.cell_files(list(dac.CELLS))
    first = dac.seed_cells(text, 3)
    assert ".subckt rx_ctle_s3 " in first and ".subckt rx_margin_dac_s3 " in first
    devices = [line for line in first.splitlines() if line[:1] == "n"]
    assert devices and all("delvtrand=" in line for line in devices)
    assert dac.seed_cells(text, 3) == first
    assert dac.seed_cells(text, 4) != first


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    (tmp_path / "header.spice").write_text("* nokit\n.param vdd=0.7\n")
    assert dac.main([]) == 1
    assert "dac bench failed" in capsys.readouterr().err


def test_netlist_without_the_dac_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* nokit\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text((ROOT / "spice" / "rx_ctle.sp").read_text())
    assert dac.main([]) == 1
