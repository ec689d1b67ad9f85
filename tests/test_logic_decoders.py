# ----------------------------------------------------------------------------
# test_logic_decoders.py : RTL decoders and PRBS words against Python
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gemtwin import codes, prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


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
