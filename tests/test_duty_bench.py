# ----------------------------------------------------------------------------
# test_duty_bench.py : duty search, d8 duty and loads of the duty bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty  # noqa: E402
import offset  # noqa: E402
from gemtwin.model import decks  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
PERIOD = duty.PERIOD


def threshold(flip, high_above=True):
    """Shares of an ideal detector that flips between flip - 1 and flip."""
    return lambda code: float((code >= flip) == high_above)


# ----------------------------------------------------------------------------
# Engine search
# ----------------------------------------------------------------------------

def test_known_flip_keeps_the_upper_code():
    tried, code, crossed = duty.engine_search(threshold(5))
    assert [value for value, _ in tried] == [0, 15, 7, 3, 5, 4]
    assert (code, crossed) == (5, True)


def test_polarity_needs_no_assumption():
    assert duty.engine_search(threshold(11, high_above=False))[1:] == (11, True)
    assert duty.engine_search(threshold(11))[1:] == (11, True)


@pytest.mark.parametrize("flip", range(1, 16))
def test_whole_answers_agree_with_the_trim_search(flip):
    _, code, crossed = duty.engine_search(threshold(flip))
    _, trim, trim_crossed = offset.search(lambda value: value >= flip, 0, 15)
    assert (code, crossed) == (trim, trim_crossed)


def test_partial_share_keeps_the_nearer_code_in_both_orders():
    lower_near = {4: 0.45, 5: 1.0}
    _, code, _ = duty.engine_search(lambda value: lower_near.get(value, float(value >= 5)))
    assert code == 4
    upper_near = {4: 0.0, 5: 0.62}
    _, code, _ = duty.engine_search(lambda value: upper_near.get(value, float(value >= 5)))
    assert code == 5


def test_no_crossing_keeps_the_end_nearer_half():
    assert duty.engine_search(lambda value: 0.3 if value == 15 else 0.0)[1:] == (15, False)
    assert duty.engine_search(lambda value: 0.3 if value == 0 else 0.0)[1:] == (0, False)
    assert duty.engine_search(lambda value: 1.0)[1:] == (8, False)


def test_share_outside_range_fails():
    with pytest.raises(duty.MeasureError):
        duty.engine_search(lambda value: 1.5)


def test_table_walk_follows_the_search():
    table = duty.search_table()
    for flip in range(1, 16):
        tried, code, _ = duty.engine_search(threshold(flip))
        index = 1
        for value, share in tried:
            assert table[index] == value
            index = 2 * index + int(share > 0.5)
        assert table[index] == code


def test_search_longer_than_the_table_fails():
    with pytest.raises(duty.MeasureError):
        duty.search_table(decisions=4)


# ----------------------------------------------------------------------------
# d8 duty
# ----------------------------------------------------------------------------

def square(time, share, edge=12e-12, vdd=VDD):
    """Trapezoid clock of PERIOD with its mid-level rise at every multiple
    of PERIOD and its fall after share of a period."""
    phase = np.mod(time, PERIOD)
    phase = np.where(phase > PERIOD - edge, phase - PERIOD, phase)
    rising = phase / edge + 0.5
    falling = (share * PERIOD - phase) / edge + 0.5
    return vdd * np.clip(np.minimum(rising, falling), 0.0, 1.0)


def test_known_duty():
    time = np.arange(0, 2e-9, 0.5e-12)
    positive = square(time, 0.55)
    share, period = duty.duty_cycle(time, positive, VDD - positive, 0.5e-9, 1.5e-9)
    assert share == pytest.approx(0.55, abs=2e-4)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_swapped_pair_reads_the_complement():
    time = np.arange(0, 2e-9, 0.5e-12)
    positive = square(time, 0.55)
    share, _ = duty.duty_cycle(time, VDD - positive, positive, 0.5e-9, 1.5e-9)
    assert share == pytest.approx(0.45, abs=2e-4)


def test_wrong_period_or_flat_clock_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    slow = square(time / 2, 0.5)
    with pytest.raises(duty.MeasureError):
        duty.duty_cycle(time, slow, VDD - slow, 0.2e-9, 1.8e-9)
    with pytest.raises(duty.MeasureError):
        duty.duty_cycle(time, np.full(time.size, VDD), np.zeros(time.size), 0.2e-9, 1.8e-9)
    with pytest.raises(duty.MeasureError):
        duty.duty_cycle(time, np.full(time.size, np.nan), np.zeros(time.size), 0.2e-9, 1.8e-9)


def test_worst_in_both_orders():
    assert duty.worst([0.003, -0.005]) == (pytest.approx(0.005), 1)
    assert duty.worst([-0.005, 0.003]) == (pytest.approx(0.005), 0)
    with pytest.raises(duty.MeasureError):
        duty.worst([])


# ----------------------------------------------------------------------------
# Readout of a whole run
# ----------------------------------------------------------------------------

def synthetic_run(share_of, duty_of, seed=1):
    """Table of one seed as the deck would write it: codes from the search
    table, answers ramping to the share in each window, filter inputs 10 mV
    a code about 5.5 and d8 at the duty of the code in force."""
    time = np.arange(0, duty.stop_time(), 0.5e-12)
    table_codes = duty.search_table()
    code = np.zeros(time.size)
    index = 1
    answers = {}
    for number in range(duty.DECISIONS):
        applied = table_codes[index]
        inside = (time >= duty.decision_start(number)) & (time < duty.decision_start(number + 1))
        code[inside] = applied
        share = share_of(applied)
        start = duty.window_start(number)
        answers[number] = share * np.clip((time - start) / duty.WINDOW, 0.0, 1.0)
        index = 2 * index + int(share > 0.5)
    code[time >= duty.decision_start(duty.DECISIONS)] = table_codes[index]
    positive = np.zeros(time.size)
    for value in np.unique(code):
        chosen = code == value
        positive[chosen] = square(time[chosen], duty_of(value))
    table = {"time": time, f"v(code_s{seed})": code, f"v(d8p_s{seed})": positive,
             f"v(d8n_s{seed})": VDD - positive,
             f"v(xdcc_s{seed}.filtp2)": VDD / 2 + (code - 5.5) * 5e-3,
             f"v(xdcc_s{seed}.filtn2)": VDD / 2 - (code - 5.5) * 5e-3}
    for number, values in answers.items():
        table[f"v(answer{number}_s{seed})"] = values
    return table


def rising_duty(code):
    return 0.46 + 0.012 * code


def test_readout_of_a_known_run():
    table = synthetic_run(threshold(5), rising_duty)
    row = duty.seed_result(table, 1, VDD)
    assert row["code"] == 5 and row["crossed"]
    assert row["duty"] == pytest.approx(0.52, abs=3e-4)
    assert row["low_end"] == pytest.approx(0.46, abs=3e-4)
    assert row["high_end"] == pytest.approx(0.64, abs=3e-4)
    assert row["bracket"] == pytest.approx([-15e-3, -5e-3], abs=1e-6)
    found = duty.figures([row])
    assert found["duty_error_max_pct"] == pytest.approx(2.0, abs=0.03)
    assert found["duty_error_max_ps"] == pytest.approx(2.5, abs=0.04)
    assert found["seeds"] == 1


def test_readout_where_the_nearer_code_ran_earlier():
    shares = {4: 0.45}
    table = synthetic_run(lambda value: shares.get(value, float(value >= 5)), rising_duty)
    row = duty.seed_result(table, 1, VDD)
    assert row["code"] == 4
    assert row["duty"] == pytest.approx(0.508, abs=3e-4)


def test_readout_with_a_wrong_code_fails():
    table = synthetic_run(threshold(5), rising_duty)
    moment = duty.window_start(2)
    table["v(code_s1)"] = np.where(np.abs(table["time"] - moment) < 10e-12, 6.0,
                                   table["v(code_s1)"])
    with pytest.raises(duty.MeasureError):
        duty.seed_result(table, 1, VDD)


def test_worst_seed_over_rows():
    rows = [duty.seed_result(synthetic_run(threshold(flip), rising_duty), 1, VDD)
            for flip in (5, 3)]
    found = duty.figures(rows)
    assert found["duty_error_max_pct"] == pytest.approx(2.0, abs=0.03)
    found = duty.figures(rows[::-1])
    assert found["duty_error_max_pct"] == pytest.approx(2.0, abs=0.03)


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "duty_garbled.txt", ["v(d8p_s1)", "v(duty_s1)"])


# ----------------------------------------------------------------------------
# Loads and netlists
# ----------------------------------------------------------------------------

def test_lane_loads_sum_the_gates_on_each_net():
    net = decks.Netlist(CASES / "duty_cells.sp")
    lines, fins = duty.lane_loads(net, (CASES / "duty_lane.sp").read_text())
    assert fins == {"d8p": 12, "d8n": 8}
    text = "".join(lines)
    assert "ngate_divider_d8p_n 0 d8p 0 0 nmos_lvt l=20n nfin=4" in text
    assert "ngate_rotator_d8p_p vdd d8p vdd vdd pmos_lvt l=20n nfin=4" in text
    assert "ngate_divider_d8n_p vdd d8n vdd vdd pmos_lvt l=20n nfin=1" in text
    assert "cwd8p_lane d8p 0 {3f*cap_scale*wire_scale}" in text
    assert "cwck4" not in text and "nnd" not in text


def test_lane_block_missing_from_the_netlist_fails():
    net = decks.Netlist(CASES / "duty_cells.sp")
    lane = (CASES / "duty_lane.sp").read_text().replace("clk_divider", "clk_other")
    with pytest.raises(duty.MeasureError):
        duty.lane_loads(net, lane)


def test_capacitor_between_signals_fails():
    net = decks.Netlist(CASES / "duty_cells.sp")
    lane = (CASES / "duty_lane.sp").read_text().replace("cwd8n    d8n  vss", "cwd8n    d8n  ck4")
    with pytest.raises(duty.MeasureError):
        duty.lane_loads(net, lane)


def test_seed_copies_are_fixed_and_distinct():
    cells = (CASES / "duty_cells.sp").read_text()
    first = duty.seed_cells(cells, (1, 2))
    assert first == duty.seed_cells(cells, (1, 2))
    copies = first.split(".ends")
    assert "clk_dcc_s1" in copies[0] and "delvtrand" in copies[0]
    shift = [line.split("delvtrand=")[1].split()[0] for line in first.splitlines() if "delvtrand" in line]
    assert len(shift) == 2 and shift[0] != shift[1]
    assert "clk_divider" not in first


def test_bench_without_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert duty.main([]) == 1
    assert "duty failed" in capsys.readouterr().err


def test_deck_wires_each_seed_to_its_own_copy(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(duty.spice.cell_files(duty.CELLS))
    seeds = tmp_path / "seeds.spice"
    seeds.write_text(duty.seed_cells(cells.read_text(), (1, 2)))
    setup = {"header": "header.spice", "netlist": str(cells), "seeds": str(seeds),
             "net": decks.Netlist(cells), "vdd": VDD}
    text, vectors = duty.deck(setup, (1, 2))
    instances = [line for line in text.splitlines() if line.startswith("xdcc_s")]
    assert len(instances) == 2
    assert instances[0].split()[-1] == "clk_dcc_s1" and "d8p_s1" in instances[0]
    assert instances[1].split()[-1] == "clk_dcc_s2" and "duty_s2" in instances[1]
    assert text.count("banswer") == 2 * duty.DECISIONS
    assert "(v(duty_s2) > 0.35 ? 1 : 0)" in text
    gates = [line for line in text.splitlines() if line.startswith("ngate_") and "_s2 " in line]
    assert gates and all(" d8p_s2 " in line or " d8n_s2 " in line for line in gates)
    assert "v(xdcc_s1.filtp2)" in vectors


def test_stalled_run_is_retried_once_at_the_smaller_step(monkeypatch, tmp_path):
    decks_run = []

    def fake_run(text, folder):
        decks_run.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("log\n")
        if len(decks_run) == 1:
            raise duty.spice.SimulationError("ngspice reported 'Timestep too small'")
        return {}

    monkeypatch.setattr(duty.spice, "run", fake_run)
    with pytest.raises(duty.MeasureError):
        duty.measure(tmp_path, "tt", None, None, (1,))
    assert len(decks_run) == 2
    assert f" 0 {duty.MAX_STEP} uic" in decks_run[0]
    assert f" 0 {duty.RETRY_STEP} uic" in decks_run[1]
    assert (tmp_path / "run" / "deck_2p.log").is_file()


def test_other_simulation_failures_are_not_retried(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, folder):
        calls.append(text)
        raise duty.spice.SimulationError("ngspice reported 'singular matrix'")

    monkeypatch.setattr(duty.spice, "run", fake_run)
    with pytest.raises(duty.spice.SimulationError):
        duty.measure(tmp_path, "tt", None, None, (1,))
    assert len(calls) == 1
