# ----------------------------------------------------------------------------
# test_logic_decoders.py : RTL decoders, registers and PRBS words against Python
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gemtwin import codes, prbs, training

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


REPLICA_NAMES = [name for name, _ in codes.REPLICA_FIELDS]
LANE_BASE = {name: 0 for name in ("rot", "dac", "launch", "dcc", "peak")}
SEED_LANES = 16


def simulate(top, sources, folder):
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top,
                    *[str(ROOT / "rtl" / name) for name in sources], str(CASES / f"{top}.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return [line.split() for line in run.stdout.splitlines() if line and not line.startswith("logic")]


def vector(text, name):
    """Pins name0.. from a Verilog binary string printed MSB first."""
    return {f"{name}{index}": int(bit) for index, bit in enumerate(reversed(text))}


@pytest.fixture(scope="module")
def decoder_lines(tmp_path_factory):
    return simulate("logic_decoders", ["decoders.sv"], tmp_path_factory.mktemp("decoders"))


@pytest.fixture(scope="module")
def prbs_lines(tmp_path_factory):
    return simulate("logic_prbs", ["prbs_word.sv"], tmp_path_factory.mktemp("prbs"))


@pytest.fixture(scope="module")
def seed_lines(tmp_path_factory):
    return simulate("logic_seeds", ["prbs_word.sv", "lane_tx.sv"], tmp_path_factory.mktemp("seeds"))


@pytest.fixture(scope="module")
def register_lines(tmp_path_factory):
    return simulate("logic_registers", training.RTL, tmp_path_factory.mktemp("registers"))


def replica_pins(fields):
    """Replica pins that codes.lane_pins gives for a dict of replica fields."""
    pins = codes.lane_pins({**LANE_BASE, "trim": [0] * 4, **fields})
    return {name: level for name, level in pins.items()
            if name.rstrip("0123456789") in REPLICA_NAMES}


def printed_replica_pins(texts):
    pins = {}
    for (name, _), text in zip(codes.REPLICA_FIELDS, texts):
        pins.update(vector(text, name))
    return pins


# ----------------------------------------------------------------------------
# Decoders
# ----------------------------------------------------------------------------

def test_rotator_decoder_matches_every_code(decoder_lines):
    rows = [line for line in decoder_lines if line[0] == "rot"]
    assert len(rows) == codes.ROT_CODES
    for _, code, sela, selb, therm in rows:
        pins = {"sela": int(sela), "selb": int(selb), **vector(therm, "therm")}
        assert pins == codes.rotator_pins(int(code)), f"rot {code}"


def test_dac_decoder_matches_every_code(decoder_lines):
    rows = [line for line in decoder_lines if line[0] == "dac"]
    assert len(rows) == 256
    for _, code, sign, full, part, lsb in rows:
        pins = {"dacsign": int(sign), **vector(full, "dacfull"), **vector(part, "dacpart"),
                **vector(lsb, "daclsb")}
        assert pins == codes.dac_pins(int(code)), f"dac {code}"


def test_replica_decoder_matches_every_code_of_every_field(decoder_lines):
    rows = [line for line in decoder_lines if line[0] == "replica"]
    assert len(rows) == sum(1 << width for _, width in codes.REPLICA_FIELDS)
    swept = set()
    for row in rows:
        packed, low, fields = int(row[1]), 0, {}
        for name, width in codes.REPLICA_FIELDS:
            fields[name] = (packed >> low) & ((1 << width) - 1)
            low += width
        assert printed_replica_pins(row[2:]) == replica_pins(fields), f"replica {fields}"
        swept.update((name, value) for name, value in fields.items())
    assert swept == {(name, code) for name, width in codes.REPLICA_FIELDS
                     for code in range(1 << width)}


def test_replica_comparison_catches_swapped_fields():
    fields = dict(codes.REPLICA_RESET, skewrise=1, skewfall=6)
    swapped = dict(fields, skewrise=6, skewfall=1)
    assert replica_pins(fields) != replica_pins(swapped)


def test_comparison_catches_a_swapped_select():
    pins = codes.rotator_pins(20)
    swapped = dict(pins, sela=pins["selb"], selb=pins["sela"])
    assert swapped != pins


# ----------------------------------------------------------------------------
# PRBS words
# ----------------------------------------------------------------------------

def word_bits(text):
    value = int(text, 16)
    return [(value >> index) & 1 for index in range(32)]


@pytest.mark.parametrize("order,length", [(0, 7), (1, 31)])
def test_generated_words_follow_the_polynomial(prbs_lines, order, length):
    words = [line[2] for line in prbs_lines if line[0] == "word" and line[1] == str(order)]
    assert len(words) == 12
    # the all-ones seed word is no PRBS segment, so the stream starts after it
    stream = np.array([bit for word in words[1:] for bit in word_bits(word)], dtype=np.uint8)
    errors, checked = prbs.check(stream, order=length)
    assert checked == stream.size - length
    assert errors == 0
    # the other polynomial must not pass, or the check proves nothing
    other = 31 if length == 7 else 7
    assert prbs.check(stream, order=other)[0] > 10


@pytest.mark.parametrize("order,flagged", [("0", 3), ("1", 1)])
def test_checker_expects_the_clean_word_and_flags_a_flip(prbs_lines, order, flagged):
    clean = [line for line in prbs_lines if line[0] == "clean" and line[1] == order]
    flipped = [line for line in prbs_lines if line[0] == "flipped" and line[1] == order]
    assert len(clean) == len(flipped) == 10
    for _, _, present, expected in clean:
        assert present == expected
    # bit 5 is wrong itself, and in PRBS7 it feeds bits 11 and 12 as well
    for _, _, present, expected in flipped:
        assert bin(int(present, 16) ^ int(expected, 16)).count("1") == flagged


# ----------------------------------------------------------------------------
# Lane registers
# ----------------------------------------------------------------------------

def register_stages(lines):
    """Register words and replica pins of each lane at each stage."""
    words, pins = {}, {}
    for line in lines:
        if line[0] == "read":
            lane = int(line[2])
            words.setdefault((line[1], lane), {})[int(line[3]) - 8 * lane] = int(line[4])
        elif line[0] == "pins":
            pins[(line[1], int(line[2]))] = printed_replica_pins(line[3:])
    return words, pins


def replica_of(words):
    decoded = training.decode_end({**words, 1: 0, 9: 0})
    return {name: decoded[name] for name in REPLICA_NAMES}


def width_stages(lines):
    """Width fields decoded from each lane's words and from its pins, and the
    shared reference's pins and register word, at each stage."""
    words, _ = register_stages(lines)
    decoded, pins, reference = {}, {}, {}
    for line in lines:
        if line[0] == "width":
            stage, lane = line[1], int(line[2])
            phases, distortion, enable = (int(text, 2) for text in line[3:6])
            pins[(stage, lane)] = {**{f"txphase{index}": (phases >> 5 * index) & 31
                                      for index in range(4)},
                                   "txdist": distortion, "txwen": enable}
            end = training.decode_end({**words[(stage, lane)], 1: 0, 9: 0})
            decoded[(stage, lane)] = {name: end[name] for name in pins[(stage, lane)]}
        elif line[0] == "reference":
            reference[line[1]] = (int(line[2], 2), int(line[3]))
    return decoded, pins, reference


def test_replica_fields_reset_to_their_codes(register_lines):
    words, pins = register_stages(register_lines)
    for lane in (0, 1):
        assert replica_of(words[("reset", lane)]) == codes.REPLICA_RESET
        assert pins[("reset", lane)] == replica_pins(codes.REPLICA_RESET)


def test_replica_fields_read_back_and_reach_their_pins(register_lines):
    words, pins = register_stages(register_lines)
    tops = {name: (1 << width) - 1 for name, width in codes.REPLICA_FIELDS}
    written = {"ones": dict(tops, step=19),
               "pattern": {"step": 19, "fastgain": 5, "fasttime": 0, "slowgain": 3,
                           "slowtime": 6, "tap": 5, "skewrise": 1, "skewfall": 2}}
    for stage, fields in written.items():
        assert replica_of(words[(stage, 1)]) == fields, stage
        assert pins[(stage, 1)] == replica_pins(fields), stage
        # the other lane keeps its reset codes
        assert replica_of(words[(stage, 0)]) == codes.REPLICA_RESET
        assert pins[(stage, 0)] == replica_pins(codes.REPLICA_RESET)
    # bits between the fields and the old tail bits read zero
    assert words[("ones", 1)][0x86] == 0x0777_7F7F
    assert training.decode_end({**words[("ones", 1)], 1: 0, 9: 0})["dac"] == 5
    assert words[("ones", 1)][0x82] == 5


def test_width_fields_reset_read_back_and_reach_their_pins(register_lines):
    decoded, pins, reference = width_stages(register_lines)
    reset = {name: value for name, value in codes.WIDTH_RESET.items() if name != "txref"}
    written = {"ones": dict.fromkeys(("txphase0", "txphase1", "txphase2", "txphase3"), 31),
               "pattern": {"txphase0": 12, "txphase1": 20, "txphase2": 10, "txphase3": 6,
                           "txdist": 19, "txwen": 0}}
    written["ones"].update(txdist=31, txwen=1)
    for lane in (0, 1):
        assert decoded[("reset", lane)] == reset and pins[("reset", lane)] == reset
    for stage, fields in written.items():
        assert decoded[(stage, 1)] == fields and pins[(stage, 1)] == fields, stage
        assert decoded[(stage, 0)] == reset and pins[(stage, 0)] == reset, stage
    # one reference for every lane, beside the width window in word 9
    assert reference["reset"] == (256, (256 << 16) | 16)
    assert reference["ones"] == (0xC3, 0x00C3_0040) == reference["pattern"]
    words, _ = register_stages(register_lines)
    assert words[("ones", 1)][0x87] == 0x11FF_FFFF
    assert training.decode_end({**words[("ones", 1)], 1: 0, 9: 0x00C3_0040})["txref"] == 0xC3


# ----------------------------------------------------------------------------
# Lane seeds
# ----------------------------------------------------------------------------

def seed_runs(lines):
    """Each lane's words grouped into runs of one mode, in order."""
    runs = {}
    for line in lines:
        if line[0] != "word":
            continue
        mode, lane, word = int(line[1]), int(line[2]), int(line[3], 16)
        lane_runs = runs.setdefault(lane, [])
        if not lane_runs or lane_runs[-1][0] != mode:
            lane_runs.append((mode, []))
        lane_runs[-1][1].append(word)
    return runs


def bits_of(words):
    return np.array([(word >> index) & 1 for word in words for index in range(32)],
                    dtype=np.uint8)


def test_every_lane_runs_through_the_modes(seed_lines):
    runs = seed_runs(seed_lines)
    assert sorted(runs) == list(range(SEED_LANES))
    for lane_runs in runs.values():
        assert [mode for mode, _ in lane_runs] == [0, 2, 1, 2, 0]
        assert all(word == 0x0000FFFF for word in lane_runs[1][1] + lane_runs[3][1])


def test_prbs7_lanes_start_eight_bits_apart(seed_lines):
    runs = seed_runs(seed_lines)
    streams = {lane: bits_of(lane_runs[0][1][1:]) for lane, lane_runs in runs.items()}
    for lane, stream in streams.items():
        assert prbs.check(stream, order=7)[0] == 0, f"lane {lane}"
        # lane n is lane 0 advanced by 8n bits, so at least 7 bits from any other
        assert np.array_equal(stream[:-8 * lane or None], streams[0][8 * lane:]), f"lane {lane}"
    seeds = [lane_runs[0][1][0] for lane_runs in runs.values()]
    assert len(set(seeds)) == SEED_LANES
    assert len({seed >> 25 for seed in seeds}) == SEED_LANES and 0 not in {seed >> 25 for seed in seeds}


def test_each_mode_entry_reloads_the_seed(seed_lines):
    for lane, lane_runs in seed_runs(seed_lines).items():
        seed = lane_runs[0][1][0]
        assert lane_runs[2][1][0] == seed, f"lane {lane} PRBS31"
        # back in PRBS7 the lane repeats its first run word for word
        assert lane_runs[4][1] == lane_runs[0][1][:len(lane_runs[4][1])], f"lane {lane}"


def test_prbs31_lanes_differ_at_every_small_lag(seed_lines):
    runs = seed_runs(seed_lines)
    streams = {lane: bits_of(lane_runs[2][1][1:]) for lane, lane_runs in runs.items()}
    for lane, stream in streams.items():
        assert prbs.check(stream, order=31)[0] == 0, f"lane {lane}"
        assert prbs.check(stream, order=7)[0] > 10
    for first in range(SEED_LANES):
        for second in range(first + 1, SEED_LANES):
            for lag in range(-64, 65):
                one = streams[first][max(lag, 0):streams[first].size + min(lag, 0)]
                other = streams[second][max(-lag, 0):streams[second].size + min(-lag, 0)]
                assert not np.array_equal(one, other), f"lanes {first}, {second} at lag {lag}"
