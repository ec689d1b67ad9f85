# ----------------------------------------------------------------------------
# test_block_stimuli.py : run-time bit stimuli of the block testbenches
# ----------------------------------------------------------------------------
import re
from fractions import Fraction
from pathlib import Path

import pytest

from gemtwin import crossed, spice, stimuli

CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = spice.ROOT / "benches" / "blocks"
SOURCE = re.compile(r"(?m)^(v\S*)[ \t]+(\S+)[ \t]+(\S+)[ \t]*(.*?)pwl\((.*?)\)[ \t]*(.*?)$")


def pwl_sources(text):
    """Name, nodes, prefix and suffix of every PWL source, with its points
    as exact times and level text."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for name, plus, minus, prefix, inner, suffix in SOURCE.findall(text):
        tokens = inner.split()
        assert len(tokens) % 2 == 0, f"{name} has an odd number of PWL fields"
        points = [(stimuli.seconds(time, "time"), level)
                  for time, level in zip(tokens[::2], tokens[1::2])]
        found[name] = (plus, minus, prefix.split(), suffix.split(), points)
    return found


def other_lines(text):
    return [line for line in text.splitlines() if "pwl(" not in line and not line.startswith("+")]


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_expander_matches_the_hand_written_sources():
    deck = (CASES / "stimulus_bits.cir").read_text()
    expected = (CASES / "stimulus_bits_expected.cir").read_text()
    expanded = stimuli.expand(deck)
    assert pwl_sources(expanded) == pwl_sources(expected)
    assert other_lines(expanded) == other_lines(expected)


def test_deck_without_directives_is_left_alone():
    deck = "* plain\nv1 a 0 pwl(0 0 1n 1)\n.end\n"
    assert stimuli.expand(deck) == deck


def test_times_are_written_exactly():
    assert stimuli.time_text(Fraction(625, 10**13)) == "62.5p"
    assert stimuli.time_text(Fraction(385, 10**9)) == "385000p"
    assert stimuli.time_text(Fraction(2015, 10**12), 1) == "2015.0p"
    assert stimuli.seconds("4.4375n", "at") == Fraction(44375, 10**13)


# ----------------------------------------------------------------------------
# Garbled or missing fields
# ----------------------------------------------------------------------------

GOOD_HEAD = "*@nrz vdata data 0 high={vdd} low=0 edge=10p ui=100p"
GOOD_BITS = "*@bits bits=0110 at=50p"


@pytest.mark.parametrize("head, bits", [
    ("*@nrz vdata data 0 high={vdd} low=0 ui=100p", GOOD_BITS),
    ("*@nrz vdata data", GOOD_BITS),
    ("*@nrz vdata data 0 high={vdd} low=0 edge=ten ui=100p", GOOD_BITS),
    ("*@nrz vdata data 0 high={vdd} low=0 edge=10p ui=100p slope=2", GOOD_BITS),
    ("*@nrz vdata data 0 high={vdd} low=0 edge=10p ui=100p lead='0 0 1n'", GOOD_BITS),
    ("*@nrz vdata data 0 high={vdd} low=0 edge=10p ui=100p stop=100p", GOOD_BITS),
    ("*@nrz vdata data 0 high={vdd} low=0 edge=10p ui=100p prefix='dc 0", GOOD_BITS),
    ("*@nrz vdata data 0 high={vdd} low=0 edge=10p ui=100p decimals=one", GOOD_BITS),
    ("*@nrz vdata data 0 high={vdd} low=0 edge=10p ui=62.5p decimals=0", GOOD_BITS),
    (GOOD_HEAD, "*@bits bits=01x0 at=50p"),
    (GOOD_HEAD, "*@bits bits=0110"),
    (GOOD_HEAD, "*@bits bits=0m10 at=50p"),
    (GOOD_HEAD, "*@bits bits=prbs7 at=50p"),
    (GOOD_HEAD, "*@bits bits=prbs7 count=eight at=50p"),
    (GOOD_HEAD, "*@bits bits=prbs7 count=8 seed=0 at=50p"),
    (GOOD_HEAD, "*@bits bits=prbs9 count=8 at=50p"),
    (GOOD_HEAD, "*@bits bits=0110 seed=3 at=50p"),
    (GOOD_HEAD, "*@bits bits=0110 at=50p edges=some"),
    (GOOD_HEAD, "*@bits bits=0110 at=50p every"),
    (GOOD_HEAD, "*@bits bits=0110 at=50p at=60p"),
    (GOOD_HEAD, "*@bits bits=0110 at=-5p edges=every"),
    (GOOD_HEAD, "*@bits bits=0110 at=50p\n*@bits bits=1 at=100p"),
])
def test_garbled_or_missing_field_is_refused(head, bits):
    with pytest.raises(stimuli.StimulusError):
        stimuli.expand(f"* deck\n{head}\n{bits}\n.end\n")


def test_directive_out_of_place_is_refused():
    with pytest.raises(stimuli.StimulusError):
        stimuli.expand(f"* deck\n{GOOD_BITS}\n.end\n")
    with pytest.raises(stimuli.StimulusError):
        stimuli.expand(f"* deck\n{GOOD_HEAD}\n.end\n")
    with pytest.raises(stimuli.StimulusError):
        stimuli.expand(f"* deck\n{GOOD_HEAD}\n* note\n{GOOD_BITS}\n.end\n")
    with pytest.raises(stimuli.StimulusError):
        stimuli.expand("* deck\n*@nzr vdata data 0\n.end\n")


def test_unexpanded_deck_is_not_simulated(tmp_path):
    with pytest.raises(spice.SimulationError, match="directives"):
        spice.run(f"* deck\n{GOOD_HEAD}\n{GOOD_BITS}\n.end\n", tmp_path)
    assert not (tmp_path / "deck.sp").exists()


# ----------------------------------------------------------------------------
# Block testbenches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(BLOCKS.glob("*.cir")), ids=lambda path: path.stem)
def test_every_block_deck_expands(path):
    deck = path.read_text()
    expanded = stimuli.expand(deck)
    assert not re.search(r"(?m)^\*@", expanded)
    sources = pwl_sources(expanded)
    for directive in stimuli.parse(deck):
        points = sources[directive.name][4]
        times = [time for time, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times), directive.name


def test_crossed_corners_check_every_deck_first(monkeypatch, tmp_path):
    crossed.check_stimuli()
    blocks = tmp_path / "benches" / "blocks"
    blocks.mkdir(parents=True)
    for path in BLOCKS.glob("*.cir"):
        (blocks / path.name).write_text(path.read_text())
    garbled = (blocks / "ctle_local.cir").read_text().replace("edge=15p", "edge=fast", 1)
    (blocks / "ctle_local.cir").write_text(garbled)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="ctle_local.cir"):
        crossed.check_stimuli(["ctle-cases"])
