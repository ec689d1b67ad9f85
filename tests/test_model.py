# ----------------------------------------------------------------------------
# test_model.py : receive model, statistical eye and lane comparison
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from gemtwin import codes as registers
from gemtwin.model import ModelError, Receiver, blocks, compare, decks, tuning
from gemtwin.model.pulses import UI, Pulse, stream_sum

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
ROT_STEP = 125e-12 / 64
NO_ECHO = {name: 0.0 for name, _ in registers.REPLICA_FIELDS}
QUIET = dict(echo_weights=NO_ECHO, echo_edge=0.0, crosstalk=0.0,
             comparator_offsets=(0.0, 0.0, 0.0, 0.0), jitter=0.0, duty_residue=0.0)
BEST = {"rot": 20, "launch": 3, "trim": [32, 32, 32, 32], **registers.REPLICA_RESET}


def quiet_receiver(**changes):
    return Receiver.synthetic(**dict(QUIET, **changes))


# ----------------------------------------------------------------------------
# Statistical eye
# ----------------------------------------------------------------------------

def test_single_cursor_eye_height_and_width():
    cursor = 0.08
    receiver = quiet_receiver(cursor=cursor)
    sigma = receiver.noise
    height, width = receiver.eye(BEST, 1e-12)
    assert height == pytest.approx(2 * (cursor - norm.isf(1e-12) * sigma), rel=5e-3)
    opening = 2 * math.acos(norm.isf(2e-12) * sigma / cursor) / math.pi
    assert width == pytest.approx(opening, abs=0.01)


def test_shifted_instant_moves_eye_by_known_amount():
    cursor = 0.08
    receiver = quiet_receiver(cursor=cursor)
    moved = dict(BEST, rot=BEST["rot"] + 8)
    shift = receiver.sampling_instants(moved) - receiver.sampling_instants(BEST)
    assert shift == pytest.approx(np.full(4, 8 * ROT_STEP), abs=1e-16)
    # eight codes are a quarter UI, where the cursor falls to cos(pi/4)
    expected = 2 * (cursor * math.cos(math.pi / 4) - norm.isf(2e-12) * receiver.noise)
    assert receiver.eye(moved, 1e-12)[0] == pytest.approx(expected, rel=0.01)


def test_turn_adds_half_a_rotator_period():
    receiver = quiet_receiver()
    low = receiver.sampling_instants(dict(BEST, rot=5))
    high = receiver.sampling_instants(dict(BEST, rot=69))
    assert high - low == pytest.approx(np.full(4, 125e-12), abs=1e-16)
    assert receiver.bit_offset(0, dict(BEST, rot=BEST["rot"] + 32)) == \
        receiver.bit_offset(0, BEST) + 1


def test_jitter_closes_the_eye():
    still = quiet_receiver().eye(BEST, 1e-12)
    shaken = quiet_receiver(jitter=2e-12, duty_residue=1e-12).eye(BEST, 1e-12)
    assert shaken[0] < still[0] and shaken[1] < still[1]


# ----------------------------------------------------------------------------
# Echo as a function of the local bits
# ----------------------------------------------------------------------------

def test_echo_vanishes_for_a_known_pattern_and_returns_shifted():
    edge = 0.03
    receiver = quiet_receiver(echo_edge=edge)
    launch = 1.0e-9
    instant = launch + 6 * UI
    steady = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0])
    assert receiver.voltages([instant], BEST, local=(steady, launch))[0] == pytest.approx(0, abs=1e-9)
    shifted = np.roll(steady, 3)
    assert shifted[5] != shifted[6]
    value = receiver.voltages([instant], BEST, local=(shifted, launch))[0]
    assert value == pytest.approx(2 * edge * (2.0 * shifted[6] - 1), rel=1e-6)


def test_echo_code_away_from_best_leaks():
    receiver = quiet_receiver(echo_weights=dict(NO_ECHO, step=0.004))
    codes = dict(BEST, step=20)
    launch = receiver.launch_time(codes)
    bits = np.zeros(20, dtype=int)
    bits[10] = 1
    instant = launch + 10.5 * UI
    lone = receiver.voltages([instant], codes, local=(bits, launch))[0]
    base = receiver.voltages([instant], codes, local=(np.zeros(20, dtype=int), launch))[0]
    # symbol +1 against -1 is two steps of 4 x 4 mV
    assert lone - base == pytest.approx(2 * 4 * 0.004, rel=1e-3)


def test_best_codes_find_the_known_best():
    # every field off its reset code, some near an end
    best = {name: (registers.REPLICA_RESET[name] + 3 * (index + 1)) % (1 << width)
            for index, (name, width) in enumerate(registers.REPLICA_FIELDS)}
    receiver = Receiver.synthetic(best_replica=best)
    found = tuning.best_codes(receiver)
    assert {name: found[name] for name in best} == best
    assert found["launch"] == 3
    assert abs(found["rot"] % 64 - 20) <= 2
    offsets = [receiver.offset(comparator, found) for comparator in range(4)]
    assert max(abs(value) for value in offsets) <= 0.001 + 1e-12


# ----------------------------------------------------------------------------
# Logic-facing figures
# ----------------------------------------------------------------------------

def test_ones_fraction_follows_offsets_and_cal():
    receiver = Receiver.synthetic(comparator_offsets=(0.010, -0.006, 0.018, -0.014))
    nulled = dict(BEST, trim=[27, 35, 23, 39], cal=0)
    for comparator in range(4):
        assert receiver.ones_fraction(comparator, nulled, "mid", "mid") == pytest.approx(0.5, abs=1e-9)
    raw = dict(BEST, cal=1)
    sigma = receiver.noise
    expected = norm.cdf(0.010 / sigma)
    assert receiver.ones_fraction(0, raw, "mid", "mid") == pytest.approx(expected, rel=1e-9)
    assert receiver.ones_fraction(1, raw, "mid", "mid") < 0.01


def test_supply_difference_shows_only_with_cal_off():
    receiver = Receiver.synthetic(comparator_offsets=(0, 0, 0, 0), supply_difference=0.035,
                                  supply_offset_per_volt=0.1)
    assert receiver.offset(0, dict(BEST, cal=0)) == pytest.approx(0.0035)
    assert receiver.offset(0, dict(BEST, cal=1)) == pytest.approx(0.0)


def test_error_ratio_rises_off_centre():
    receiver = Receiver.synthetic()
    assert receiver.error_ratio(0, dict(BEST, trim=[27, 35, 23, 39])) < 1e-12
    # half a UI off, a sample between two unequal bits sits at zero
    quiet = quiet_receiver()
    edge = quiet.error_ratio(0, dict(BEST, rot=BEST["rot"] + 16))
    assert edge == pytest.approx(0.25, abs=0.03)


def test_duty_fraction_crosses_at_the_known_code():
    receiver = Receiver.synthetic(best_dcc=8)
    fractions = [receiver.duty_high_fraction({"dcc": code}) for code in range(16)]
    assert all(np.diff(fractions) >= 0)
    assert fractions[8] < 0.5 < fractions[9]


def test_codes_out_of_range_fail():
    receiver = Receiver.synthetic()
    with pytest.raises(ModelError):
        receiver.ones_fraction(0, dict(BEST, rot=128))
    with pytest.raises(ModelError):
        receiver.ones_fraction(4, BEST)
    with pytest.raises(ModelError):
        receiver.ones_fraction(0, BEST, far="idle")


# ----------------------------------------------------------------------------
# Tables and block-run outputs
# ----------------------------------------------------------------------------

def test_save_and_load_round_trip(tmp_path):
    receiver = Receiver.synthetic(comparator_offsets=(0.01, 0.0, 0.0, 0.0))
    path = tmp_path / "receiver.npz"
    receiver.save(path)
    again = Receiver.load(path)
    assert again.ones_fraction(0, BEST) == pytest.approx(receiver.ones_fraction(0, BEST))
    assert again.eye(BEST) == pytest.approx(receiver.eye(BEST))


def test_garbled_or_missing_receiver_file_fails(tmp_path):
    with pytest.raises(ModelError):
        Receiver.load(tmp_path / "absent.npz")
    garbled = tmp_path / "garbled.npz"
    shutil.copy(CASES / "model_waves_garbled.txt", garbled)
    with pytest.raises(ModelError):
        Receiver.load(garbled)


def test_missing_or_bad_table_fails():
    from gemtwin.model.synthetic import tables
    values, notes = tables()
    for name in ("far_values", "sample_times", "dac_offsets"):
        broken = dict(values)
        del broken[name]
        with pytest.raises(ModelError):
            Receiver(broken, notes)
    broken = dict(values, sample_times=np.zeros((4, 63)))
    with pytest.raises(ModelError):
        Receiver(broken, notes)
    broken = dict(values, far_values=np.full(100, np.nan))
    with pytest.raises(ModelError):
        Receiver(broken, notes)


def test_missing_or_garbled_block_run_output_fails(tmp_path):
    runs = blocks.Runs.__new__(blocks.Runs)
    runs.folder = tmp_path
    with pytest.raises(ModelError):
        runs.table("pulses_a", ["v(outp)"])
    (tmp_path / "pulses_a").mkdir()
    shutil.copy(CASES / "model_waves_garbled.txt", tmp_path / "pulses_a" / "waves.txt")
    with pytest.raises(ModelError):
        runs.table("pulses_a", ["v(outp)"])
    shutil.copy(CASES / "model_waves_small.txt", tmp_path / "pulses_a" / "waves.txt")
    assert runs.table("pulses_a", ["v(outp)"])["v(outp)"].size == 4
    with pytest.raises(ModelError):
        runs.table("pulses_a", ["v(outn)"])


def test_unfinished_block_run_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* none\n.param vdd=0.7\n")
    setup = {"dir": tmp_path, "vdd": 0.7, "netlist": CASES / "model_cells.sp", "header": header}
    runs = blocks.Runs(setup)
    deck = "* no finish line\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError):
        runs.run("unfinished", deck)


def test_dac_decoder_matches_the_register_decode():
    for code in range(-128, 128):
        magnitude = min(abs(code), 127)
        for pin, condition in decks.dac_conditions():
            text = condition.replace("C", str(code)).replace("M", str(magnitude))
            text = text.replace("&&", " and ").replace("floor", "math.floor")
            assert int(eval(text, {"math": math})) == registers.dac_pins(code)[pin], (code, pin)


def test_trim_fit_recovers_binary_weights():
    weights = np.array([1.9, 3.9, 7.7, 15.6, 31.0, 62.5]) * -1e-3
    codes = np.array(blocks.TRIM_CODES)
    offsets = 0.002 + ((codes[:, None] >> np.arange(6)) & 1) @ weights
    table, miss = blocks.trim_table(codes, offsets)
    assert miss < 1e-9
    assert table[63] == pytest.approx(0.002 + weights.sum())
    assert table[0] == pytest.approx(0.002)


def test_stream_sum_places_each_bit():
    pulse = Pulse(0.0, 1e-12, np.r_[np.ones(63), np.zeros(200)])
    values = stream_sum(pulse, np.array([1.0, -1.0, 1.0]), 1e-9, 1e-9 + UI * np.array([0.5, 1.5, 2.5, 3.5]))
    assert values == pytest.approx([1, -1, 1, 0])


# ----------------------------------------------------------------------------
# Comparison with a lane run
# ----------------------------------------------------------------------------

def test_sampled_height_known_answer_and_latency():
    bits = np.tile([0, 1, 1, 0, 1, 0, 0, 1], 8)
    launch = 0.2e-9
    latency = 3
    instants = launch + UI * (np.arange(10, 50) + latency) + 0.4 * UI
    values = 0.05 * (2.0 * bits[np.arange(10, 50)] - 1) + 0.004 * np.sin(np.arange(40))
    height, found = compare.sampled_height(instants, values, bits, launch)
    assert found == latency
    ones = values[bits[np.arange(10, 50)] == 1].min()
    zeros = values[bits[np.arange(10, 50)] == 0].max()
    assert height == pytest.approx(ones - zeros)
    assert 0.08 < height < 0.1


def test_worst_height_in_both_orders():
    bits = np.tile([0, 1], 40)
    instants = UI * np.arange(20, 60) + 0.5 * UI
    wide = 0.05 * (2.0 * bits[20:60] - 1)
    narrow = 0.02 * (2.0 * bits[20:60] - 1)
    first, _ = compare.worst_height([(instants, wide), (instants, narrow)], bits, 0.0)
    second, _ = compare.worst_height([(instants, narrow), (instants, wide)], bits, 0.0)
    assert first == pytest.approx(0.04) and second == pytest.approx(0.04)


def test_model_error_sign_and_closed_eye():
    assert compare.model_error_pct(0.050, 0.055) == pytest.approx(10.0)
    assert compare.model_error_pct(0.050, 0.045) == pytest.approx(-10.0)
    with pytest.raises(ModelError):
        compare.model_error_pct(-0.01, 0.02)


def clock_waves(time, rises, vdd, duty=0.5):
    """4 GHz clocks rising at rises[c] + k*250 ps, with a given duty."""
    period = 4 * UI
    waves = []
    for rise in rises:
        phase = ((time - rise) % period) / period
        waves.append(np.where(phase < duty, vdd, 0.0))
    return waves


def test_phase_error_catches_an_offset_in_either_order():
    vdd = 0.7
    time = np.arange(0, 3e-9, 0.05e-12)
    model = np.array([10e-12, 72.5e-12, 135e-12, 197.5e-12])
    reference = 0.3e-9
    for moved in (1, 3):
        rises = reference + model - 0.0
        rises[moved] += 3e-12
        lane = compare.lane_instants(time, clock_waves(time, rises, vdd, duty=0.3), vdd, 0.0, 0.5e-9, 2.9e-9)
        assert compare.phase_error_ps(lane, model, reference) == pytest.approx(3.0, abs=0.1)
    rises = reference + model
    rises[2] -= 5e-12
    lane = compare.lane_instants(time, clock_waves(time, rises, vdd, duty=0.3), vdd, 0.0, 0.5e-9, 2.9e-9)
    assert compare.phase_error_ps(lane, model, reference) == pytest.approx(5.0, abs=0.1)


def test_phase_error_uses_rising_edges_and_aperture():
    vdd = 0.7
    time = np.arange(0, 3e-9, 0.05e-12)
    model = np.array([10e-12, 72.5e-12, 135e-12, 197.5e-12])
    reference = 0.3e-9
    aperture = 6e-12
    rises = reference + model - aperture
    waves = clock_waves(time, rises, vdd, duty=0.3)
    lane = compare.lane_instants(time, waves, vdd, aperture, 0.5e-9, 2.9e-9)
    assert compare.phase_error_ps(lane, model, reference) == pytest.approx(0.0, abs=0.1)
    # the divider's other state moves all four together and is accepted
    shifted = compare.lane_instants(time, clock_waves(time, rises + 125e-12, vdd, duty=0.3), vdd,
                                    aperture, 0.5e-9, 2.9e-9)
    assert compare.phase_error_ps(shifted, model, reference) == pytest.approx(0.0, abs=0.1)
    # a 30% duty puts the falling edges 75 ps after the rising ones
    inverted = [vdd - wave for wave in waves]
    wrong = compare.lane_instants(time, inverted, vdd, aperture, 0.5e-9, 2.9e-9)
    assert compare.phase_error_ps(wrong, model, reference) > 40


def test_compare_lane_agrees_with_its_own_model():
    receiver = Receiver.synthetic(echo_weights=NO_ECHO, echo_edge=0.0)
    receiver.notes["aperture_ps"] = 4.0
    codes = BEST
    vdd = 0.7
    reference = 0.5e-9
    bits = np.tile([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0], 10)
    time = np.arange(0, 8e-9, 0.25e-12)
    signal = receiver.voltages(time, codes, far=(bits, reference))
    rises = reference + receiver.sampling_instants(codes) - 4e-12
    run = {"time": time, "signal": signal, "clocks": clock_waves(time, rises, vdd), "vdd": vdd,
           "start": 2e-9, "stop": 7.5e-9, "reference": reference, "far": (bits, reference)}
    found = compare.compare_lane(receiver, codes, run)
    assert found["model_error_pct"] == pytest.approx(0.0, abs=0.5)
    assert found["phase_error_ps"] == pytest.approx(0.0, abs=0.2)

    # a lane eye half the model's shows as +100%, a late clock as its delay
    run_half = dict(run, signal=0.5 * signal)
    assert compare.compare_lane(receiver, codes, run_half)["model_error_pct"] == pytest.approx(100, rel=0.02)
    run_late = dict(run, clocks=clock_waves(time, rises + 4e-12, vdd))
    assert compare.compare_lane(receiver, codes, run_late)["phase_error_ps"] == pytest.approx(4.0, abs=0.2)


def test_compare_lane_without_clocks_fails():
    receiver = Receiver.synthetic()
    receiver.notes["aperture_ps"] = 4.0
    time = np.arange(0, 2e-9, 1e-12)
    run = {"time": time, "signal": np.zeros_like(time), "clocks": [np.zeros_like(time)] * 4,
           "vdd": 0.7, "start": 0.5e-9, "stop": 1.9e-9, "reference": 0.0,
           "far": (np.zeros(40, dtype=int), 0.0)}
    with pytest.raises(ModelError):
        compare.compare_lane(receiver, BEST, run)
    del run["far"]
    with pytest.raises(ModelError):
        compare.compare_lane(receiver, BEST, run)


def test_regular_sum_equals_stream_sum():
    from gemtwin.model.pulses import regular_sum
    receiver = Receiver.synthetic(isi=(0.01, -0.005))
    rng = np.random.default_rng(3)
    values = np.sign(rng.standard_normal(400))
    first = 0.31e-9 + 1.3e-12
    regular = regular_sum(receiver.far, values, 0.0, first, 4, 90)
    direct = stream_sum(receiver.far, values, 0.0, first + 4 * UI * np.arange(90))
    assert regular == pytest.approx(direct, abs=1e-12)


def rotator_waves(step, vdd=0.7, jump=None):
    """rck phases whose next rising edge moves by `step` after every code
    change, built edge by edge (jump: (phase, code, extra) moves one phase)."""
    stop = blocks.START + 64 * blocks.ROT_HOLD + 0.2e-9
    time = np.arange(0, stop, 0.1e-12)
    waves = []
    for phase in range(4):
        rise = blocks.FIRST_RISE + 30e-12 + phase * UI
        points, levels = [0.0], [0.0]
        while rise < stop:
            points += [rise, rise + 1e-12, rise + 2 * UI, rise + 2 * UI + 1e-12]
            levels += [0.0, vdd, vdd, 0.0]
            code = np.floor((rise + 4 * UI - blocks.START) / blocks.ROT_HOLD)
            moved = step if 0 <= code < 64 and code > np.floor((rise - blocks.START) / blocks.ROT_HOLD) else 0.0
            if jump and jump[0] == phase and code == jump[1] and moved:
                moved += jump[2]
            rise += 4 * UI + moved
        waves.append(np.interp(time, points, levels))
    return time, waves


def test_rotator_edges_follow_the_codes():
    for step in (1.95e-12, -1.95e-12):
        time, waves = rotator_waves(step)
        edges, filled = blocks.code_edges(time, waves, 0.7)
        moves = np.diff(edges, axis=1)[:, :60]
        # a code at a drift boundary may take its neighbour's step
        assert np.median(moves) == pytest.approx(step, abs=0.05e-12)
        assert np.all(np.abs(moves - step) <= abs(step) + 0.05e-12)
        spacing = (edges[1:, 0] - edges[:-1, 0]) % (4 * UI)
        assert spacing == pytest.approx(np.full(3, UI), abs=abs(step) + 0.05e-12)
        assert filled <= 4


def test_rotator_jump_fails():
    time, waves = rotator_waves(1.95e-12, jump=(2, 40, 20e-12))
    with pytest.raises(ModelError):
        blocks.code_edges(time, waves, 0.7)


def test_rotator_edges_from_every_fourth_code():
    for step in (1.953e-12, -1.953e-12):
        # one hold a measured code, four thermometer steps apart
        time, waves = rotator_waves(4 * step)
        edges, filled = blocks.code_edges(time, waves, 0.7, range(0, 64, 4))
        assert edges.shape == (4, 64)
        moves = np.diff(edges, axis=1)
        assert np.median(moves) == pytest.approx(step, abs=0.05e-12)
        assert np.all(np.abs(moves - step) <= abs(step) + 0.05e-12)
        assert filled <= 2


def launch_waves(delays, vdd=0.7, stop_period=10):
    """tck2 and the four tck phases of a buffer that takes launch k on the
    tck2 rise after it is set; that rise and the tck_0 rise with it keep
    the old delay, and every later edge has delays[k]."""
    period = 8 * UI
    stop = blocks.FIRST_RISE + stop_period * period
    time = np.arange(0, stop, 0.1e-12)
    rises = {name: [] for name in ("tck2", 0, 1, 2, 3)}
    for index in range(stop_period):
        old = delays[min(max(index - 2, 0), len(delays) - 1)]
        new = delays[min(max(index - 1, 0), len(delays) - 1)]
        start = blocks.FIRST_RISE + index * period
        rises["tck2"].append(start + old)
        rises[0] += [start + old, start + new + 4 * UI]
        for phase in range(1, 4):
            rises[phase] += [start + new + phase * UI, start + new + phase * UI + 4 * UI]
    waves = {}
    for name, moments in rises.items():
        width = 4 * UI if name == "tck2" else 2 * UI
        points, levels = [0.0], [0.0]
        for moment in moments:
            points += [moment, moment + 1e-12, moment + width, moment + width + 1e-12]
            levels += [0.0, vdd, vdd, 0.0]
        waves[name] = np.interp(time, points, levels)
    return time, waves


def launch_inputs(time, waves, vdd=0.7):
    from gemtwin import timing
    takes = timing.crossings(time, waves["tck2"], vdd / 2, True, blocks.FIRST_RISE, time[-1])
    changes = blocks.FIRST_RISE + blocks.LAUNCH_LAG + 8 * UI * np.arange(8)
    return [waves[phase] for phase in range(4)], takes, changes


def test_launch_phases_follow_the_codes():
    for step in (14e-12, -14e-12):
        delays = 150e-12 + step * (np.arange(8) - 3.5)
        time, waves = launch_waves(delays)
        clocks, takes, changes = launch_inputs(time, waves)
        phases = blocks.launch_phases(time, clocks, takes, changes, 0.7)
        # each edge crosses mid-rail half its 1 ps ramp after it starts
        assert phases == pytest.approx((delays + 0.5e-12) % UI, abs=0.05e-12)


def test_launch_change_at_a_tck2_edge_fails():
    delays = np.full(8, 100e-12)
    time, waves = launch_waves(delays)
    clocks, takes, changes = launch_inputs(time, waves)
    changes[3] = takes[3] + 10e-12
    with pytest.raises(ModelError):
        blocks.launch_phases(time, clocks, takes, changes, 0.7)


def test_launch_without_edges_fails():
    delays = np.full(8, 100e-12)
    time, waves = launch_waves(delays)
    clocks, takes, changes = launch_inputs(time, waves)
    clocks[2] = np.zeros_like(time)
    with pytest.raises(ModelError):
        blocks.launch_phases(time, clocks, takes, changes, 0.7)
    # the run stops before the edge that ends the last code
    time, waves = launch_waves(delays, stop_period=9)
    clocks, takes, changes = launch_inputs(time, waves)
    with pytest.raises(ModelError):
        blocks.launch_phases(time, clocks, takes, changes, 0.7)


def test_gate_loads_read_the_devices_on_a_net():
    netlist = decks.Netlist(CASES / "model_gate_loads.sp")
    assert netlist.gate_loads("rx_retimer", "rck_0") == [("nmos_lvt", 2), ("pmos_lvt", 2)]
    assert netlist.gate_loads("rx_retimer", "rck_90") == []
    assert netlist.gate_loads("rx_comparator", "clk") == \
        [("nmos_lvt", 12)] + [("pmos_lvt", 2)] * 3 + [("pmos_lvt", 3)]
    with pytest.raises(ModelError):
        netlist.gate_loads("clk_rotator", "d8p")


def test_stand_ins_refuse_a_changed_block():
    netlist = decks.Netlist(CASES / "model_gate_loads.sp")
    # this comparator has no latch or output buffers
    with pytest.raises(ModelError, match="nlatchp"):
        blocks.comparator_clock_load(netlist, 0)
    # rck_90 drives no inverter here
    with pytest.raises(ModelError):
        blocks.retimer_clock_load(netlist)


def test_comparator_stand_in_comes_from_the_netlist(tmp_path):
    text = (ROOT / "spice" / "rx_comparator.sp").read_text()
    path = tmp_path / "cells.sp"
    path.write_text(text)
    netlist = decks.Netlist(path)
    cores = [blocks.comparator_clock_load(netlist, index) for index in range(4)]
    for index, core in enumerate(cores):
        devices = [line.split() for line in core.splitlines() if line.startswith("n")]
        assert len(devices) == len(blocks.COMPARATOR_CORE) + 14
        assert [fields[2] for fields in devices].count(f"rck_{90 * index}") == 5
        assert not any(fields[0].startswith(f"ncore{index}inv") for fields in devices)
        assert not any(name.startswith(("tbar", "ttrue")) for fields in devices for name in fields[1:5])
    devices = {line.split()[0]: line.split() for line in cores[0].splitlines()}
    # trim 32: the 32-fin left varactor on, the 32-fin right one off
    assert devices["ncore0varl5"][1:5] == ["0", "core0left", "0", "0"]
    assert devices["ncore0varr5"][1:5] == ["vdd", "core0right", "vdd", "0"]
    assert devices["ncore0inp"][1:5] == ["core0left", "outp", "core0tail", "0"]
    assert "nfin=12" in devices["ncore0tail"]
    assert "ccore0wleft" in devices and "ccore0wtb5" not in devices
    # a resized device in the netlist is carried into the stand-in
    path.write_text(text.replace("nrstlp   left       clk       vdd        vdd  pmos_lvt  l=20n nfin=2",
                                 "nrstlp   left       clk       vdd        vdd  pmos_lvt  l=20n nfin=3"))
    changed = blocks.comparator_clock_load(decks.Netlist(path), 0)
    assert "ncore0rstlp core0left rck_0 vdd vdd pmos_lvt l=20n nfin=3" in changed


def test_predriver_stand_in_comes_from_the_serializer(tmp_path):
    text = (ROOT / "spice" / "tx_serializer.sp").read_text()
    path = tmp_path / "cells.sp"
    path.write_text(text)
    lines = blocks.serializer_predriver(decks.Netlist(path)).splitlines()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("n")}
    # fourteen predriver devices and the one-leg stand-in on the mux node
    assert len(devices) == 16
    assert devices["nprepout"][1:5] == ["txd", "pre_early", "vdd", "vdd"]
    assert devices["nprenoutb"][1:5] == ["txdb", "pre_late", "0", "0"]
    assert devices["npremuxlegp"][1:3] == ["pre_mux", "mux_in"]
    assert not any("tck" in name for fields in devices.values() for name in fields[1:5])
    assert any(line.startswith("cpre") and "pre_early" in line for line in lines)
    # a resized output stage is carried into the stand-in
    import re
    resized = re.sub(r"^(npout\s+txd\s+early\s+vdd\s+vdd\s+pmos_lvt\s+l=20n\s+nfin=)\d+",
                     lambda match: match.group(1) + "99", text, flags=re.M)
    assert resized != text
    path.write_text(resized)
    changed = blocks.serializer_predriver(decks.Netlist(path))
    assert "nprepout txd pre_early vdd vdd pmos_lvt l=20n nfin=99" in changed


def test_predriver_stand_in_refuses_a_serializer_without_one(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt tx_serializer mux txd txdb vdd vss\n"
                    "npout txd mux vdd vdd pmos_lvt l=20n nfin=13\n.ends tx_serializer\n")
    with pytest.raises(ModelError, match="predriver"):
        blocks.serializer_predriver(decks.Netlist(path))


# ----------------------------------------------------------------------------
# Echo tables of the replica fields
# ----------------------------------------------------------------------------

def synthetic_tables(**changes):
    from gemtwin.model.synthetic import tables
    return tables(**changes)


def test_echo_term_cut_short_fails():
    values, notes = synthetic_tables()
    name = registers.REPLICA_FIELDS[2][0]
    short = dict(values)
    short[f"echo_{name}_values"] = values[f"echo_{name}_values"][:, :int(40 * UI / 0.5e-12)]
    with pytest.raises(ModelError, match="cut short"):
        Receiver(short, notes)
    # every echo table cut to 40 UI together: the tail would be dropped
    cut = int(41 * UI / 0.5e-12)
    short = {key: (value[..., :cut] if key.startswith("echo_") and np.ndim(value) >= 1
                   and np.shape(value)[-1] > 1000 else value) for key, value in values.items()}
    with pytest.raises(ModelError, match="short of 64 UI"):
        Receiver(short, notes)
    # a 64 UI table passes
    Receiver(values, notes)


def test_echo_code_beyond_the_measured_ones_fails():
    values, notes = synthetic_tables()
    name, width = registers.REPLICA_FIELDS[1]
    partial = dict(values)
    partial[f"echo_{name}_codes"] = values[f"echo_{name}_codes"][:-1]
    partial[f"echo_{name}_values"] = values[f"echo_{name}_values"][:-1]
    partial[f"echo_{name}_edges"] = values[f"echo_{name}_edges"][:-1]
    with pytest.raises(ModelError, match="both ends"):
        Receiver(partial, notes)
    from gemtwin.model.receiver import interpolate_rows
    rows = np.array([[0.0], [1.0], [3.0]])
    assert interpolate_rows([0, 4, 7], rows, 2)[0] == pytest.approx(0.5)
    assert interpolate_rows([0, 4, 7], rows, 6)[0] == pytest.approx(1 + 4 / 3)
    with pytest.raises(ModelError):
        interpolate_rows([0, 4, 7], rows, 8)


def test_time_change_scales_with_the_gain_code():
    values, notes = synthetic_tables()
    names = [name for name, _ in registers.REPLICA_FIELDS]
    gain, time = names.index("fastgain"), names.index("fasttime")
    # a term whose amplitude follows the gain code from zero
    reset = registers.REPLICA_RESET
    gains = values["echo_fastgain_codes"]
    scaled = dict(values, echo_scale=np.where(np.arange(len(names)) == time, float(gain), -1.0),
                  echo_fasttime_scale=gains / reset["fastgain"])
    receiver = Receiver(scaled, notes)
    instant = (time + 0.5) * UI           # the time field's bump
    weight = 0.002                        # synthetic weight of the time field
    for gain_code, time_code in ((reset["fastgain"], reset["fasttime"] + 2),
                                 (2 * reset["fastgain"] - 1, reset["fasttime"] - 3),
                                 (0, 0)):
        codes = dict(reset, fastgain=gain_code, fasttime=time_code)
        before = receiver.echo(dict(codes, fasttime=reset["fasttime"]))
        moved = receiver.echo(codes).at([instant])[0] - before.at([instant])[0]
        expected = gain_code / reset["fastgain"] * (time_code - reset["fasttime"]) * weight
        assert moved == pytest.approx(expected, rel=1e-4, abs=1e-9), (gain_code, time_code)


def test_edge_table_acts_on_every_transition():
    size = 0.01
    receiver = quiet_receiver(edge_asymmetry=size)
    launch = 1.0e-9
    bits = np.array([0, 0, 1, 1, 0, 0, 0])
    at = launch + UI * np.arange(7)
    values = receiver.voltages(at, BEST, local=(bits, launch))
    # a rise at bit 2, a fall at bit 4, and the half step out of mid at bit 0
    assert values == pytest.approx([size / 2, 0, size, 0, size, 0, 0], abs=1e-9)
    # the statistical eye holds the edge's mean as a shift: the eye keeps
    # its height, since the edge's half swing falls between instants here
    assert receiver.eye(BEST)[0] == pytest.approx(quiet_receiver().eye(BEST)[0], rel=1e-3)


def test_transitions_known_answer():
    from gemtwin.model.pulses import transitions
    assert transitions([1, 1, 0, 1, 1]) == pytest.approx([0.5, 0, 1, 1, 0])
    with pytest.raises(ModelError):
        transitions([0, 2, 1])


def test_symbol_and_edge_from_steps():
    steps = int(round(UI / blocks.GRID))
    grid = np.arange(20 * steps)
    mean = 0.02 * (1 - np.exp(-grid / 90.0))
    asymmetry = 0.004 * np.exp(-((grid - 30) / 8.0) ** 2)
    symbol, edge = blocks.symbol_and_edge(mean + asymmetry, mean - asymmetry)
    assert edge == pytest.approx(asymmetry)
    later = np.concatenate([np.zeros(steps), mean[:-steps]])
    assert symbol == pytest.approx((mean - later) / 2)
    # swapped rise and fall turn the edge table over and keep the symbol
    swapped, turned = blocks.symbol_and_edge(mean - asymmetry, mean + asymmetry)
    assert turned == pytest.approx(-asymmetry) and swapped == pytest.approx(symbol)


def test_through_ref_follows_the_ref_step():
    size = 400
    response = np.where(np.arange(size) >= 10, 0.7, 0.0)
    weights = np.diff(response, prepend=0.0)
    change = np.zeros(size)
    change[50:60] = 1.0
    mapped = blocks.through_ref(change, weights)
    assert mapped[60:70] == pytest.approx(np.full(10, 0.7))
    assert mapped[:60] == pytest.approx(np.zeros(60)) and mapped[70:] == pytest.approx(np.zeros(size - 70))
    with pytest.raises(ModelError):
        blocks.through_ref(change, weights[:100])


def test_echo_terms_combine_the_code_deck():
    size = 6 * int(round(UI / blocks.GRID))
    rng = np.random.default_rng(5)
    names = [name for name, _ in registers.REPLICA_FIELDS]
    shapes = {name: rng.standard_normal(size) * 1e-3 for name in names}
    reference = blocks.REFERENCE

    # a fast term of amplitude 0.5 + gain / 16, its shape set by its time code
    def amplitude(gain):
        return (0.5 + gain / 16) / (0.5 + reference["fastgain"] / 16)

    def change(move):
        codes = dict(reference, **move)
        total = np.zeros(size)
        for name in names:
            moved = codes[name] - reference[name]
            if name == "fasttime":
                total += amplitude(codes["fastgain"]) * moved * shapes[name]
            elif name == "slowtime":
                total += moved * shapes[name]
            else:
                total += moved * shapes[name]
        return total

    # every copy falls at half its rise
    changes = {}
    for codes, way, _ in blocks.replica_states():
        move = {name: code for name, code in codes.items() if code != reference[name]}
        changes[tuple(sorted(move.items())), way] = change(move) * (0.5 if way < 0 else 1.0)
    weights = np.zeros(size)
    weights[0] = 1.0
    tables, held_out = blocks.echo_terms(changes, weights)
    for name, width in registers.REPLICA_FIELDS:
        codes = tables[f"echo_{name}_codes"]
        assert codes[0] == 0 and codes[-1] == (1 << width) - 1
        moved = change({name: int(codes[-1])})
        way = blocks.EDGE_FIELDS.get(name)
        # every copy falls at half its rise; an edge field moves one edge alone
        rise = moved if way != -1 else 0 * moved
        fall = 0.5 * moved if way != 1 else 0 * moved
        symbol, edge = blocks.symbol_and_edge(rise, fall)
        assert tables[f"echo_{name}_values"][-1] == pytest.approx(symbol, abs=1e-12), name
        assert tables[f"echo_{name}_edges"][-1] == pytest.approx(edge, abs=1e-12), name
    # the fitted scale follows the fast term's amplitude at the gain's ends,
    # and stays 1 for a term whose amplitude does not move
    gains = tables["echo_fastgain_codes"]
    assert tables["echo_fasttime_scale"] == pytest.approx([amplitude(gain) for gain in gains])
    assert tables["echo_slowtime_scale"] == pytest.approx(np.ones(gains.size))
    assert tables["echo_scale"][names.index("fasttime")] == names.index("fastgain")
    assert tables["echo_scale"][names.index("step")] == -1
    tops = {name: (1 << width) - 1 for name, width in registers.REPLICA_FIELDS}
    # the held-out corner follows the gain-time product here, so the
    # prediction meets the measured copy
    guess, found = held_out
    corner = change({"fastgain": tops["fastgain"], "fasttime": tops["fasttime"]})
    assert found == pytest.approx(blocks.symbol_and_edge(corner, corner)[0])
    assert guess == pytest.approx(found, abs=1e-12)
    # a missing copy fails
    del changes[(("tap", 7),), 1]
    with pytest.raises(ModelError):
        blocks.echo_terms(changes, weights)


def test_late_outputs_follow_the_lane_wiring():
    netlist = decks.Netlist(CASES / "model_late_paths.sp")
    groups = blocks.late_groups(netlist)
    assert groups == [(("txlate5",), ("tap5in",), 5), (("txlate6",), ("tap6in",), 6)]
    text = blocks.serializer_predriver(netlist, ("txlate6",), "source", "prl1_", {"txlate6": "k_tap6in"})
    devices = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("n")}
    assert devices["nprl1pl6a"][1:5] == ["k_tap6in", "prl1_late6", "vdd", "vdd"]
    assert devices["nprl1nl6b"][1:5] == ["prl1_s6", "vdd", "0", "0"]
    assert devices["nprl1muxlegn"][1:3] == ["prl1_late6", "source"]
    assert not any(name.startswith("tck") for fields in devices.values() for name in fields[1:5])
    # a replica with fewer late pins than the serializer has outputs
    broken = CASES.parent / "cases" / "model_late_paths.sp"
    text = broken.read_text().replace("txd txdb tap5in tap6in mid", "txd txdb tap5in mid")
    path = Path(pytest.importorskip("tempfile").mkdtemp()) / "cells.sp"
    path.write_text(text)
    with pytest.raises(ModelError, match="late outputs"):
        blocks.late_groups(decks.Netlist(path))


def late_waves(delay, inverted=False, vdd=0.7):
    time = np.arange(0, 3e-9, 0.1e-12)
    period = 2 * UI
    txd = np.where(((time - 0.3e-9) % period) < UI, vdd, 0.0)
    shifted = np.where(((time - 0.3e-9 - delay) % period) < UI, vdd, 0.0)
    return time, txd, (vdd - shifted) if inverted else shifted


def test_late_path_delay_and_sign():
    window = (0.5e-9, 2.9e-9)
    for extra in (3e-12, -4e-12):
        time, txd, late = late_waves(5 * UI + extra)
        delay, sign = blocks.late_path(time, txd, late, 0.7, window, 5)
        assert delay == pytest.approx(extra, abs=0.2e-12) and sign == 1
        time, txd, late = late_waves(6 * UI + extra)
        delay, sign = blocks.late_path(time, txd, late, 0.7, window, 6)
        assert delay == pytest.approx(extra, abs=0.2e-12) and sign == 1
    time, txd, late = late_waves(5 * UI + 2e-12, inverted=True)
    assert blocks.late_path(time, txd, late, 0.7, window, 5)[1] == -1
    with pytest.raises(ModelError):
        blocks.late_path(time, txd, np.zeros_like(time), 0.7, window, 5)


def test_late_timing_after_one_step():
    vdd = 0.7
    time = np.arange(0, 1.5e-9, 0.1e-12)
    launch = blocks.STEP_BIT * UI
    txd = np.where(time > launch + 20e-12, vdd, 0.0)
    late = np.where(time > launch + 5 * UI + 23e-12, 0.0, vdd)
    delay, sign = blocks.late_timing(time, txd, late, vdd, launch, 5)
    assert delay == pytest.approx(3e-12, abs=0.2e-12) and sign == -1
    with pytest.raises(ModelError):
        blocks.late_timing(time, txd, np.full_like(time, vdd), vdd, launch, 5)


# ----------------------------------------------------------------------------
# Echo residue at given instants
# ----------------------------------------------------------------------------

def residue_setup():
    receiver = quiet_receiver(echo_weights=dict(NO_ECHO, step=0.004))
    codes = dict(BEST, step=registers.REPLICA_RESET["step"] + 2)
    launch = 1.0e-9
    bits = np.zeros(200, dtype=int)
    bits[100] = 1
    # instants half a UI after each bit's pad edge, where the step bump peaks
    instants = [launch + UI * (70 + comparator + 4 * np.arange(30)) + UI / 2 for comparator in range(4)]
    return receiver, codes, (bits, launch), instants


def test_residue_known_answer():
    receiver, codes, local, instants = residue_setup()
    found = receiver.residue(codes, local, instants, reference=0.0)
    # a lone one against zeros: +2 steps of 4 mV above the -8 mV of the rest
    assert found["residue_v"] == pytest.approx(0.008, rel=1e-6)
    assert found["samples"] == 120 and found["offset_v"] == pytest.approx(0.0)
    # the instant after bit 100 belongs to comparator 2 (100 = 70 + 2 + 4 * 7)
    bits = local[0].copy()
    bits[100] = 0
    assert receiver.residue(codes, (bits, local[1]), instants, 0.0)["residue_signed_v"] == \
        pytest.approx(-0.008, rel=1e-6)


def test_residue_worst_comparator_in_both_orders():
    size = 0.006
    receiver = quiet_receiver(edge_asymmetry=size)
    launch = 1.0e-9
    bits = np.zeros(200, dtype=int)
    bits[101] = 1
    instants = [launch + UI * (70 + comparator + 4 * np.arange(30)) + UI / 2 for comparator in range(4)]
    # comparator 3 also samples right on the rising pad edge of bit 101
    instants[3] = np.sort(np.append(instants[3], launch + 101 * UI))
    found = receiver.residue(BEST, (bits, launch), instants, 0.0)
    assert found["residue_comparator"] == 3
    assert found["residue_signed_v"] == pytest.approx(size, rel=1e-6)
    swapped = receiver.residue(BEST, (bits, launch), instants[::-1], 0.0)
    assert swapped["residue_comparator"] == 0 and swapped["residue_v"] == found["residue_v"]


def test_residue_at_the_model_instants():
    receiver, codes, local, instants = residue_setup()
    found = receiver.residue(codes, local, instants, reference=0.0)
    start, stop = min(map(min, instants)), max(map(max, instants))
    own = receiver.own_instants(codes, 0.0, start, stop)
    assert all(np.all(np.diff(moments) == pytest.approx(4 * UI)) for moments in own)
    assert all(start <= moments.min() and moments.max() <= stop for moments in own)
    expected = max(abs(value) for moments in own
                   for value in receiver.voltages(moments, codes, local=local))
    assert found["model_residue_v"] == pytest.approx(expected)
    # the model's instants move with the far clock launch
    later = receiver.own_instants(codes, 10e-12, start, stop)
    assert later[1][1] - own[1][1] == pytest.approx(10e-12)


def test_residue_missing_input_fails():
    receiver, codes, local, instants = residue_setup()
    with pytest.raises(ModelError):
        receiver.residue(codes, None, instants, 0.0)
    with pytest.raises(ModelError):
        receiver.residue(codes, (np.zeros(0, dtype=int), local[1]), instants, 0.0)
    with pytest.raises(ModelError):
        receiver.residue(codes, local, instants[:3], 0.0)
    with pytest.raises(ModelError):
        receiver.residue(codes, local, instants[:3] + [np.zeros(0)], 0.0)
    with pytest.raises(ModelError):
        receiver.residue(codes, local, instants, None)
    with pytest.raises(ModelError):
        receiver.residue(codes, local, instants[:3] + [np.append(instants[3], np.nan)], 0.0)
    with pytest.raises(ModelError):
        receiver.residue(dict(codes, cal=1), local, instants, 0.0)
    # instants before the echo table is covered, unless the stream left mid idle
    early = [moments - 50 * UI for moments in instants]
    with pytest.raises(ModelError, match="outside"):
        receiver.residue(codes, local, early, 0.0)
    assert receiver.residue(codes, local, early, 0.0, idle_before=True)["samples"] == 120
    # instants past the last bit's echo
    with pytest.raises(ModelError, match="outside"):
        receiver.residue(codes, (local[0][:150], local[1]), instants, 0.0)


# ----------------------------------------------------------------------------
# Correlated neighbours
# ----------------------------------------------------------------------------

def test_correlated_neighbours_against_independent_ones():
    cursor, crosstalk = 0.08, 0.004
    receiver = quiet_receiver(cursor=cursor, far_crosstalk=crosstalk)
    sigma = receiver.noise
    margin = norm.isf(1e-12) * sigma
    independent = receiver.eye(BEST)[0]
    aligned = receiver.eye(BEST, neighbours=0)[0]
    early = receiver.eye(BEST, neighbours=-1)[0]
    late = receiver.eye(BEST, neighbours=1)[0]
    # two far-end neighbours: +-2 cursors when independent or a UI apart,
    # and on the victim's own bits when aligned
    assert independent == pytest.approx(2 * (cursor - 2 * crosstalk - margin), rel=5e-3)
    assert aligned == pytest.approx(2 * (cursor + 2 * crosstalk - margin), rel=5e-3)
    assert early == pytest.approx(independent, rel=5e-3) and late == pytest.approx(independent, rel=5e-3)
    # near-end neighbours sending this end's bits land on the echo's cursors
    near = quiet_receiver(cursor=cursor, crosstalk=crosstalk,
                          echo_weights=dict(NO_ECHO, step=crosstalk))
    codes = dict(BEST, step=registers.REPLICA_RESET["step"] - 2)
    with pytest.raises(ModelError):
        near.eye(codes, neighbours=0.5)
    heights = {alignment: near.eye(codes, neighbours=alignment)[0] for alignment in (None, -1, 0, 1)}
    assert heights[None] < quiet_receiver(cursor=cursor).eye(BEST)[0]
    assert len({round(value, 6) for value in heights.values()}) > 1


def test_code_decks_move_an_unsettled_copy_to_a_longer_deck(monkeypatch):
    launch = blocks.STEP_BIT * UI
    called = {}

    def response(codes, way, time):
        elapsed = np.clip(time - launch, 0.0, None)
        level = 0.2 * (1 - np.exp(-elapsed / (2 * UI)))
        if codes["tap"] != blocks.REFERENCE["tap"]:
            level += 1e-3 * codes["tap"] * (1 - np.exp(-elapsed / UI))
        if codes["step"] != blocks.REFERENCE["step"]:
            level += 1e-3 * (codes["step"] - 16) * (1 - np.exp(-elapsed / (30 * UI)))
        return way * level

    def fake_run(runs, name, group, stop):
        called[name] = group
        time = np.arange(0.0, stop, 0.5e-12)
        table = {"time": time}
        for index, (codes, way) in enumerate(group):
            table[f"v(k{index}_ref)"] = response(codes, way, time)
        return table, {"txlate5": (1e-12, 1)}

    monkeypatch.setattr(blocks, "code_run", fake_run)
    changes, references, _ = blocks.replica_changes(None)
    assert set(called) == {f"codes_{int(round(length / UI))}" for length in blocks.DECK_LENGTHS}
    longest = [codes for codes, _ in called[f"codes_{int(round(blocks.ECHO_AFTER / UI))}"]]
    assert dict(blocks.REFERENCE, step=0) in longest
    assert dict(blocks.REFERENCE, tap=7) not in longest
    grid = np.arange(-blocks.BEFORE, blocks.ECHO_AFTER + blocks.GRID / 2, blocks.GRID)
    elapsed = np.clip(grid, 0.0, None)
    # the slow step change is measured to the end, not held after 16 or 32 UI
    assert changes[(("step", 0),), 1] == pytest.approx(-16e-3 * (1 - np.exp(-elapsed / (30 * UI))),
                                                    abs=1e-9)
    # the settled tap change is held at its last value beyond its 16 UI deck
    tap = changes[(("tap", 7),), 1]
    assert tap[-1] == pytest.approx(7e-3, rel=1e-6)
    assert tap[grid > 20 * UI] == pytest.approx(np.full(np.count_nonzero(grid > 20 * UI), tap[-1]))
    # the falling skew copies are taken the way they step, against a falling reference
    assert np.abs(changes[(("skewfall", 0),), -1]).max() == pytest.approx(0.0, abs=1e-12)
    assert references[0] == pytest.approx(references[1])


def test_driver_input_stage_from_the_netlist():
    netlist = decks.Netlist(ROOT / "spice" / "tx_driver.sp")
    text = blocks.driver_inputs(netlist, {"txd": "k1_txd", "txdb": "k1_txdb"}, "k1_")
    devices = [line.split() for line in text.splitlines() if line.startswith("n")]
    gates = sorted(fields[2] for fields in devices)
    assert sum(gate in ("k1_txd", "k1_txdb") for gate in gates) == 4
    assert len(devices) == 8
    assert all(fields[0].startswith("nk1_drv") for fields in devices)
    assert not any(name in ("txd", "txdb", "pad") for fields in devices for name in fields[1:5])


def test_code_deck_stopped_by_a_small_step_runs_again_with_gear(tmp_path, monkeypatch):
    class Stub:
        folder = tmp_path
        vdd = 0.7
        netlist = None

        def __init__(self):
            self.decks = []

        def run(self, name, deck):
            self.decks.append(deck)
            if len(self.decks) == 1:
                (tmp_path / name).mkdir()
                (tmp_path / name / "deck.log").write_text("stopped")
                raise ModelError("block run codes failed: doAnalyses: TRAN:  Timestep too small")
            return {"model_run_done": 1}

        def table(self, name, columns):
            time = np.arange(0, 1e-9, 1e-12)
            return {"time": time, **{column: np.zeros(time.size) for column in columns}}

    monkeypatch.setattr(blocks, "code_deck", lambda runs, states, stop: "* deck\n")
    monkeypatch.setattr(blocks, "late_groups", lambda netlist: [])
    stub = Stub()
    blocks.code_run(stub, "codes", [(dict(blocks.REFERENCE), 1)], 1e-9)
    assert "method=trap" in stub.decks[0] and " 0 4p" in stub.decks[0]
    assert "method=gear" in stub.decks[1] and f" 0 {blocks.MAX_STEP}" in stub.decks[1]
    assert (tmp_path / "codes" / "deck_trap.log").read_text() == "stopped"
    # any other failure is not run again
    stub = Stub()
    stub.run = lambda name, deck: (_ for _ in ()).throw(ModelError("block run codes failed: singular matrix"))
    with pytest.raises(ModelError, match="singular"):
        blocks.code_run(stub, "codes", [(dict(blocks.REFERENCE), 1)], 1e-9)


def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_bench_takes_the_trained_codes():
    bench = model_bench()
    trained = {"rot": 34, "launch": 7, "trim": [31, 32, 33, 34], "dac": 0, "dcc": 9, "peak": 2,
               "cal": 1, "mid": 0, "status": {}, **registers.REPLICA_RESET, "step": 13}
    codes = bench.trained_codes(trained)
    assert codes["step"] == 13 and codes["rot"] == 34 and codes["cal"] == 1
    assert "status" not in codes
    # training that leaves cal asserted gives no eye
    with pytest.raises(ModelError):
        Receiver.synthetic().eye(codes)
    rows = bench.code_rows(codes, "best_")
    assert rows["best_step"] == 13 and rows["best_trim3"] == 34
    del trained["fastgain"]
    with pytest.raises(KeyError, match="fastgain"):
        bench.trained_codes(trained)
