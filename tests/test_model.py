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
QUIET = dict(echo_step=0.0, echo_tail=0.0, echo_edge=0.0, crosstalk=0.0,
             comparator_offsets=(0.0, 0.0, 0.0, 0.0), jitter=0.0, duty_residue=0.0)
BEST = {"rot": 20, "launch": 3, "step": 16, "tail": 8, "trim": [32, 32, 32, 32]}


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
    receiver = quiet_receiver(echo_step=0.004)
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
    receiver = Receiver.synthetic(echo_step=0.004, echo_tail=0.003)
    found = tuning.best_codes(receiver)
    assert (found["step"], found["tail"]) == (16, 8)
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


def test_tail_rows_follow_amplitude_and_time_constant():
    rows = {8: np.zeros(3), 12: np.array([1.0, 0, 0]), 15: np.array([0, 0, 1.0])}
    table = blocks.echo_tail_rows(rows, {})
    assert table[8] == pytest.approx([0, 0, 0])
    assert table[12] == pytest.approx([1, 0, 0])
    assert table[15] == pytest.approx([0, 0, 1])
    assert table[0] == pytest.approx([-2, 0, 0])
    assert table[5] == pytest.approx([-2 / 3, 0, -1 / 3])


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
    receiver = Receiver.synthetic(echo_step=0.0, echo_tail=0.0, echo_edge=0.0)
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
    assert devices["nmuxlegp"][1:3] == ["pre_mux", "mux_in"]
    assert not any("tck" in name for fields in devices.values() for name in fields[1:5])
    assert any(line.startswith("cpre") and "pre_early" in line for line in lines)
    # a resized output stage is carried into the stand-in
    path.write_text(text.replace("npout           txd          early       vdd          vdd pmos_lvt l=20n nfin=13",
                                 "npout           txd          early       vdd          vdd pmos_lvt l=20n nfin=14"))
    changed = blocks.serializer_predriver(decks.Netlist(path))
    assert "nprepout txd pre_early vdd vdd pmos_lvt l=20n nfin=14" in changed


def test_predriver_stand_in_refuses_a_serializer_without_one(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt tx_serializer mux txd txdb vdd vss\n"
                    "npout txd mux vdd vdd pmos_lvt l=20n nfin=13\n.ends tx_serializer\n")
    with pytest.raises(ModelError, match="predriver"):
        blocks.serializer_predriver(decks.Netlist(path))
