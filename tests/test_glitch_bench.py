# ----------------------------------------------------------------------------
# test_glitch_bench.py : clock fault counting and code change schedules
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import glitch  # noqa: E402
from gemtwin import codes  # noqa: E402
from gemtwin.waveform import WaveformError, read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
PS = 1e-12
PERIOD = 250 * PS
VDD = 0.7
CHANGES = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
MOVES = np.full(4, 3 * PS)
STOP = 5e-9


def clock(edges, stop=STOP, ramp=2 * PS, step=0.25 * PS):
    """Waveform from (time, +1 or -1) edges with linear ramps, starting low."""
    time = np.arange(0.0, stop, step)
    values = np.zeros_like(time)
    for moment, sense in edges:
        values += sense * VDD * np.clip((time - moment + ramp / 2) / ramp, 0.0, 1.0)
    return time, values


def square(first=0.1e-9, period=PERIOD, high=0.5, stop=STOP):
    edges = []
    rise = first
    while rise + high * period < stop:
        edges += [(rise, 1), (rise + high * period, -1)]
        rise += period
    return edges


def rise_at(edges, moment):
    """Index of the rising edge nearest to moment."""
    return min((abs(when - moment), index) for index, (when, sense) in enumerate(edges) if sense > 0)[1]


def judge(edges, **options):
    time, values = clock(edges)
    return glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, STOP, PERIOD, **options)


# ----------------------------------------------------------------------------
# Pulses and edges
# ----------------------------------------------------------------------------

def test_clean_square_has_no_fault():
    period, narrowest, faults = judge(square())
    assert period == pytest.approx(PERIOD, abs=0.01 * PS)
    assert narrowest == pytest.approx(0.5, abs=1e-3)
    assert faults == []


def test_one_step_move_at_a_change_is_no_fault():
    edges = [(moment + (2 * PS if moment > CHANGES[1] else 0.0), sense) for moment, sense in square()]
    assert judge(edges)[2] == []


def test_runt_dropped_and_doubled_edge_count_once_each():
    edges = square()
    runt = rise_at(edges, 1.1e-9 + 2 * PERIOD)
    edges[runt + 1] = (edges[runt][0] + 0.3 * PERIOD, -1)
    dropped = rise_at(edges, 2.1e-9 + 2 * PERIOD)
    del edges[dropped:dropped + 2]
    doubled = rise_at(edges, 3.1e-9 + 2 * PERIOD)
    moment = edges[doubled][0]
    edges[doubled:doubled + 1] = [(moment, 1), (moment + 3 * PS, -1), (moment + 6 * PS, 1)]
    _, narrowest, faults = judge(edges)
    assert glitch.tally(faults) == {"short": 1, "missing": 1, "extra": 1}
    assert sorted((index, kind) for index, kind, _, _ in faults) == [
        (0, "short"), (1, "missing"), (2, "extra")]
    assert narrowest == pytest.approx(0.3, abs=1e-3)


def test_net_edges_keep_their_sense_and_merge_doubles():
    edges = [(100 * PS, 1), (225 * PS, -1), (350 * PS, 1), (475 * PS, -1), (478 * PS, 1), (481 * PS, -1)]
    time, values = clock(edges, stop=1e-9)
    moments, senses, extras = glitch.net_edges(time, values, VDD / 2, PERIOD)
    assert list(senses) == [1, -1, 1, -1]
    assert moments * 1e12 == pytest.approx([100, 225, 350, 481], abs=0.01)
    assert extras * 1e12 == pytest.approx([475], abs=0.01)


def test_short_pulse_share_and_window():
    edges = square(high=0.5)
    index = rise_at(edges, 3.1e-9 + 4 * PERIOD)
    edges[index + 1] = (edges[index][0] + 0.2 * PERIOD, -1)
    faults = judge(edges)[2]
    assert len(faults) == 1
    window, kind, moment, share = faults[0]
    assert (window, kind) == (3, "short")
    assert moment == pytest.approx(edges[index][0], abs=0.01 * PS)
    assert share == pytest.approx(0.2, abs=1e-3)


def test_low_runt_counts_as_well():
    edges = square()
    index = rise_at(edges, 2.1e-9 + PERIOD)
    edges[index] = (edges[index - 1][0] + 0.25 * PERIOD, 1)
    faults = judge(edges)[2]
    assert [(kind, round(share, 3)) for _, kind, _, share in faults] == [("short", 0.25)]


def test_threshold_is_exactly_forty_percent():
    assert not glitch.is_short(0.4 * PERIOD, PERIOD)
    assert glitch.is_short(0.399 * PERIOD, PERIOD)
    assert judge(square(high=0.4))[2] == []
    faults = judge(square(high=0.396))[2]
    assert faults and {kind for _, kind, _, _ in faults} == {"short"}


def test_extra_rise_in_a_window_counts():
    edges = square()
    index = rise_at(edges, 2.1e-9 + PERIOD)
    middle = edges[index][0] + 0.7 * PERIOD
    edges[index + 2:index + 2] = [(middle, 1), (middle + 0.05 * PERIOD, -1)]
    edges.sort()
    counts = glitch.tally(judge(edges)[2])
    assert counts["extra"] == 1


def test_expected_range_known_answer():
    rises = np.arange(20) * PERIOD
    assert glitch.expected_range(rises, 600 * PS, 1100 * PS, PERIOD, 0.0) == (2, 2)
    assert glitch.expected_range(rises, 600 * PS, 1002 * PS, PERIOD, 3 * PS) == (1, 2)
    assert glitch.expected_range(rises, 600 * PS, 1002 * PS, PERIOD, 1 * PS) == (2, 2)


def test_jump_windows_are_not_judged():
    edges = square()
    index = rise_at(edges, 2.1e-9 + 2 * PERIOD)
    edges[index + 1] = (edges[index][0] + 0.2 * PERIOD, -1)
    assert len(judge(edges)[2]) == 1
    assert judge(edges, judged=[True, False, True, True])[2] == []


# ----------------------------------------------------------------------------
# Worst values in both orders
# ----------------------------------------------------------------------------

def results(first, second):
    return {"rck_0": (PERIOD, first, []), "rck_90": (PERIOD, second, [])}


def test_narrowest_in_both_orders():
    for first, second in ((0.45, 0.31), (0.31, 0.45)):
        figures, _ = glitch.summary({"rot": (results(first, second), ["a"])})
        assert figures["narrowest_share"] == pytest.approx(0.31)
    for rot, launch in ((0.47, 0.33), (0.33, 0.47)):
        figures, _ = glitch.summary({"rot": (results(rot, 0.5), ["a"]),
                                     "launch": ({"tck2": (500 * PS, launch, [])}, ["b"])})
        assert figures["narrowest_share"] == pytest.approx(0.33)
        assert (figures["rot_narrowest_share"], figures["launch_narrowest_share"]) == (rot, launch)


def test_summary_without_clocks_fails():
    with pytest.raises(glitch.MeasureError):
        glitch.summary({"rot": ({}, ["a"])})


def test_summary_adds_kinds_and_names_the_change():
    faults = [(0, "short", 1e-9, 0.3), (1, "missing", 2e-9, 0.0), (1, "extra", 2e-9, 0.0)]
    figures, lines = glitch.summary({"launch": ({"tck_90": (PERIOD, 0.3, faults)},
                                                ["launch 4>3 on the edge", "launch 4>5"])})
    assert (figures["clock_faults"], figures["short_pulses"], figures["missing_edges"],
            figures["extra_edges"], figures["launch_faults"]) == (3, 1, 1, 1, 3)
    assert lines[0].startswith("tck_90 short") and "launch 4>3 on the edge" in lines[0]
    assert "launch 4>5" in lines[1]


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_garbled_waveform_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "glitch_garbled.txt", ["v(tck_0)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "rotator.txt", ["v(rck_0)"])


def test_empty_or_nan_clock_fails():
    with pytest.raises(glitch.MeasureError):
        glitch.judge_clock(np.array([]), np.array([]), VDD / 2, CHANGES, MOVES, STOP, PERIOD)
    time, values = clock(square())
    values[100] = np.nan
    with pytest.raises(glitch.MeasureError):
        glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, STOP, PERIOD)


def test_dead_clock_fails():
    time = np.arange(0.0, STOP, PS)
    with pytest.raises(glitch.MeasureError):
        glitch.judge_clock(time, np.zeros_like(time), VDD / 2, CHANGES, MOVES, STOP, PERIOD)


def test_clock_at_twice_the_period_fails():
    time, values = clock(square(period=2 * PERIOD))
    with pytest.raises(glitch.MeasureError):
        glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, STOP, PERIOD)


def test_changes_out_of_order_or_past_the_end_fail():
    time, values = clock(square())
    with pytest.raises(glitch.MeasureError):
        glitch.judge_clock(time, values, VDD / 2, CHANGES[::-1], MOVES, STOP, PERIOD)
    with pytest.raises(glitch.MeasureError):
        glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, 3.5e-9, PERIOD)


def test_bench_without_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert glitch.bench() == 1
    assert "glitch failed" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Code change schedules
# ----------------------------------------------------------------------------

def level_at(changes, first, moment):
    level = first
    for when, value in changes:
        if when <= moment:
            level = value
    return level


def test_rot_boundaries_move_two_pins_in_the_named_order():
    moment = 3e-9
    up = glitch.rot_pin_changes(15, 16, moment, "select")
    assert sorted(up) == [("sela", moment, 1), ("therm15", moment + glitch.SKEW, 1)]
    down = glitch.rot_pin_changes(32, 31, moment, "therm")
    assert sorted(down) == [("selb", moment + glitch.SKEW, 0), ("therm0", moment, 1)]
    assert all(when == moment for _, when, _ in glitch.rot_pin_changes(16, 31, moment, "jump"))


def test_rot_events_cover_every_quadrant_boundary_both_ways():
    steps = {(start, target) for _, start, target, order in glitch.rot_events() if order != "jump"}
    for boundary in (15, 31, 47, 63):
        assert (boundary, boundary + 1) in steps and (boundary + 1, boundary) in steps
        before, after = codes.rotator_pins(boundary), codes.rotator_pins(boundary + 1)
        assert sum(before[name] != after[name] for name in before) == 2
    # the 127 to 0 wrap drives the very pins of 63 to 64
    assert codes.rotator_pins(127) == codes.rotator_pins(63)
    assert codes.rotator_pins(0) == codes.rotator_pins(64)


def test_rot_sequence_holds_each_code_change():
    text, changes, moves, judged, labels, stop = glitch.rot_sequence(0.7)
    assert len(changes) == len(labels) == len(judged)
    assert judged.count(False) == 3 and len(changes) == 14
    assert moves[0] == pytest.approx(glitch.MOVE_STEPS * 250 * PS / 128)
    assert stop > changes[-1] + glitch.ROT_SLOT / 2
    assert text.count("vcode_") == 18 and ".tran" in text


LAUNCH_BY_PINS = {tuple(sorted(codes.launch_pins(code).items())): code for code in range(8)}


def launch_at(schedule, moment):
    pins = {name: level_at(changes, first, moment) for name, (first, changes) in schedule.items()}
    return LAUNCH_BY_PINS[tuple(sorted(pins.items()))]


def test_launch_steps_move_one_pin_and_hold_an_end():
    delays = {code: (150 + 10 * code) * PS for code in range(8)}
    events = glitch.launch_events()
    schedule, changes, on_edge, stop = glitch.launch_schedule(events, delays)
    moments = sorted(moment for _, pin_changes in schedule.values() for moment, _ in pin_changes)
    assert moments == changes
    edge = glitch.TX_LEAD
    for (label, start, target, timing), moment in zip(events, changes):
        take = glitch.TX_FIRST_RISE + edge * glitch.TCK2_PERIOD + delays[start]
        assert launch_at(schedule, moment - PS) == start
        assert launch_at(schedule, moment + PS) == target
        if timing == "edge":
            assert moment == pytest.approx(take) and (label, moment) in on_edge
            edge += 2
        else:
            assert launch_at(schedule, take) == target and take - moment > 100 * PS
            edge += 1
    assert len(on_edge) == 7 and stop > changes[-1] + glitch.TCK2_PERIOD
    steps = [(start, target) for _, start, target, _ in events]
    assert steps == [(code, code - 1) for code in range(7, 0, -1)] + \
        [(code, code + 1) for code in range(7)] + [(7, 0)]
    assert launch_at(schedule, 0.0) == 7 and launch_at(schedule, stop) == 0


def test_launch_jump_or_unknown_timing_fails():
    delays = {code: 200 * PS for code in range(8)}
    with pytest.raises(glitch.MeasureError):
        glitch.launch_schedule([("launch 3>5", 3, 5, "ahead")], delays)
    with pytest.raises(glitch.MeasureError):
        glitch.launch_schedule([("launch 3>4", 3, 4, "late")], delays)


def test_launch_probe_moves_only_the_pins_of_code_7():
    schedule, moment, stop = glitch.probe_schedule()
    assert launch_at(schedule, moment - PS) == 0 and launch_at(schedule, moment + PS) == 7
    assert sum(len(changes) for _, changes in schedule.values()) == 1
    assert stop > moment + glitch.TCK2_PERIOD


def test_edge_check_takes_the_farthest_change():
    rises = [(1e-9 + index * glitch.TCK2_PERIOD, sense) for index in range(4)
             for sense in (1, -1)]
    edges = [(moment + (glitch.TCK2_PERIOD / 2 if sense < 0 else 0), sense) for moment, sense in rises]
    time, values = clock(edges)
    first, second = 1e-9 + 3 * PS, 1e-9 + glitch.TCK2_PERIOD - 8 * PS
    for order in ((first, second), (second, first)):
        on_edge = [("a", order[0]), ("b", order[1])]
        assert glitch.edge_check(time, values, VDD, on_edge) == pytest.approx(8 * PS, abs=0.5 * PS)
    with pytest.raises(glitch.MeasureError):
        glitch.edge_check(time, values, VDD, [("c", 1e-9 + 30 * PS)])
    with pytest.raises(glitch.MeasureError):
        glitch.edge_check(time, np.zeros_like(values), VDD, [("d", 1e-9)])


# ----------------------------------------------------------------------------
# Reset jump, span and ck2 sample
# ----------------------------------------------------------------------------

def test_jump_window_gets_the_measured_span_only():
    events = glitch.launch_events()
    for delays in ({code: (150 + 8 * code) * PS for code in range(8)},
                   {code: (150 - 8 * code) * PS for code in range(8)}):
        allowances = glitch.short_allowances(events, delays)
        assert allowances[-1] == pytest.approx(56 * PS)
        assert allowances[:-1] == [0.0] * (len(events) - 1)


def test_allowance_spares_a_jump_pulse_in_its_own_window_only():
    edges = square()
    index = rise_at(edges, 3.1e-9 + 2 * PERIOD)
    edges[index + 1] = (edges[index][0] + 0.28 * PERIOD, -1)
    time, values = clock(edges)
    spared = [0.0, 0.0, 0.15 * PERIOD, 0.0]
    _, narrowest, faults = glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, STOP, PERIOD,
                                              allowances=spared)
    assert faults == [] and narrowest == pytest.approx(0.5, abs=1e-3)
    elsewhere = [0.0, 0.0, 0.0, 0.15 * PERIOD]
    faults = glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, STOP, PERIOD,
                                allowances=elsewhere)[2]
    assert [(window, kind) for window, kind, _, _ in faults] == [(2, "short")]
    small = [0.0, 0.0, 0.1 * PERIOD, 0.0]
    assert len(glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, STOP, PERIOD,
                                  allowances=small)[2]) == 1


def test_bad_allowances_fail():
    time, values = clock(square())
    for allowances in ([0.0, 0.0, 0.0], [0.0, -PS, 0.0, 0.0], [0.0, 0.0, 0.0, 0.4 * PERIOD]):
        with pytest.raises(glitch.MeasureError):
            glitch.judge_clock(time, values, VDD / 2, CHANGES, MOVES, STOP, PERIOD,
                               allowances=allowances)


def phase_clock(offsets, move, change, stop=STOP):
    """Four 4 GHz phases, each moving later by move[k] at `change`."""
    waves = []
    for quarter, shift in zip(range(4), move):
        edges = []
        rise = 0.1e-9 + quarter * PERIOD / 4 + offsets
        while rise + PERIOD / 2 < stop:
            late = shift if rise >= change else 0.0
            edges += [(rise + late, 1), (rise + late + PERIOD / 2, -1)]
            rise += PERIOD
        waves.append(clock(edges, stop))
    return waves[0][0], [values for _, values in waves]


def test_launch_span_known_answer():
    moves = np.array([50.0, 52.0, 55.0, 51.0]) * PS
    time, clocks = phase_clock(0.0, moves, 2e-9)
    found, gaps = glitch.launch_span(time, clocks, VDD, (0.5e-9, 1.9e-9), (2.2e-9, 4.5e-9))
    assert found == pytest.approx(moves, abs=0.05 * PS)
    assert gaps == pytest.approx(glitch.UI - moves, abs=0.05 * PS)
    assert max(gaps) == pytest.approx(glitch.UI - 50 * PS, abs=0.05 * PS)


def test_launch_span_earlier_or_missing_fails():
    time, clocks = phase_clock(0.0, np.full(4, -20 * PS), 2e-9)
    with pytest.raises(glitch.MeasureError):
        glitch.launch_span(time, clocks, VDD, (0.5e-9, 1.9e-9), (2.2e-9, 4.5e-9))
    time, clocks = phase_clock(0.0, np.full(4, 50 * PS), 2e-9)
    clocks[2] = np.zeros_like(clocks[2])
    with pytest.raises(glitch.MeasureError):
        glitch.launch_span(time, clocks, VDD, (0.5e-9, 1.9e-9), (2.2e-9, 4.5e-9))


def word_clocks(high, sample, stop=STOP):
    """ck2 (500 ps, high for `high`) and tck_90 rising `sample` after each ck2 edge pair."""
    ck2, tck = [], []
    rise = 0.1e-9
    while rise + 500 * PS < stop:
        ck2 += [(rise, 1), (rise + high, -1)]
        tck += [(rise + sample, 1), (rise + sample + PERIOD / 2, -1),
                (rise + sample + PERIOD, 1), (rise + sample + 1.5 * PERIOD, -1)]
        rise += 500 * PS
    time, ck2_values = clock(ck2, stop)
    return time, ck2_values, clock(tck, stop)[1]


def test_sample_margins_known_answer_both_sides():
    # samples at 120 and 370 ps after the ck2 rise: 120 after the rise and
    # 118 after the fall; 132 before the fall and 130 before the next rise
    time, ck2, tck = word_clocks(252 * PS, 120 * PS)
    setup, hold = glitch.sample_margins(time, ck2, tck, VDD, 0.5e-9, 4.0e-9)
    assert (setup, hold) == (pytest.approx(118 * PS, abs=0.05 * PS), pytest.approx(130 * PS, abs=0.05 * PS))
    # with ck2 high for 248 ps the worst setup comes from the rise instead
    time, ck2, tck = word_clocks(248 * PS, 120 * PS)
    setup, hold = glitch.sample_margins(time, ck2, tck, VDD, 0.5e-9, 4.0e-9)
    assert (setup, hold) == (pytest.approx(120 * PS, abs=0.05 * PS), pytest.approx(128 * PS, abs=0.05 * PS))
    # a later sample trades setup for hold
    time, ck2, tck = word_clocks(252 * PS, 200 * PS)
    setup, hold = glitch.sample_margins(time, ck2, tck, VDD, 0.5e-9, 4.0e-9)
    assert (setup, hold) == (pytest.approx(198 * PS, abs=0.05 * PS), pytest.approx(50 * PS, abs=0.05 * PS))


def test_sample_margins_without_edges_fail():
    time, ck2, tck = word_clocks(252 * PS, 120 * PS)
    with pytest.raises(glitch.MeasureError):
        glitch.sample_margins(time, np.zeros_like(ck2), tck, VDD, 0.5e-9, 4.0e-9)
    with pytest.raises(glitch.MeasureError):
        glitch.sample_margins(time, ck2, np.zeros_like(tck), VDD, 0.5e-9, 4.0e-9)


def test_narrowest_after_takes_the_window():
    edges = square()
    index = rise_at(edges, 3.1e-9)
    edges[index + 1] = (edges[index][0] + 0.3 * PERIOD, -1)
    time, values = clock(edges)
    assert glitch.narrowest_after(time, values, VDD, PERIOD, 3.0e-9, 4.0e-9) == \
        pytest.approx(0.3 * PERIOD, abs=0.05 * PS)
    assert glitch.narrowest_after(time, values, VDD, PERIOD, 1.0e-9, 2.5e-9) == \
        pytest.approx(0.5 * PERIOD, abs=0.05 * PS)


class PinsOnly:
    def __init__(self, extra):
        self.pins = {"tx_clock_buffer": ["ck4_0", "ck4_90", "ck4_180", "ck4_270", "ck2", "launch2",
                                         "launch1", "launch0"] + extra +
                     ["tck_0", "tck_90", "tck_180", "tck_270", "tck2", "vdd", "vss"]}


def test_trim_pins_take_their_reset_levels(monkeypatch):
    assert glitch.trim_sources(PinsOnly([]), VDD) == ""
    monkeypatch.setattr(codes, "width_pins", lambda found: {"txphase0_1": 1, "txphase0_0": 0, "txref0": 1},
                        raising=False)
    lines = glitch.trim_sources(PinsOnly(["txphase0_1", "txphase0_0"]), VDD).splitlines()
    assert lines == ["vtrim_txphase0_1 txphase0_1 0 0.7", "vtrim_txphase0_0 txphase0_0 0 0.0"]
    with pytest.raises(glitch.MeasureError):
        glitch.trim_sources(PinsOnly(["txphase9_0"]), VDD)
